* devices that two rules could claim: a bias block on mh and vbp, and switches of the wake-up block on vbp
.include cells.spice
xcore in ig out pg vbp tg0 vdd 0 vtia_core
xwake pg vbp rfs vdd 0 vtia_wakeup
.end
