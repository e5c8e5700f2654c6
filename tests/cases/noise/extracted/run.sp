* a tiny tia deck: the core as Magic extracts it, the wake-up block from its schematic
.include cells.spice
xcore in ig out pg vbp enh tg0 gate vdd 0 vtia_core
xwake in out pg vbp pre 0 vtia_wakeup
rpd in 0 100meg
cload out 0 0.3p
.control
noise v(out) iph dec 20 1k 150meg 1
print all > noise_summary.txt
.endc
.end
