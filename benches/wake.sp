vtia wake-up of the core from its precharge, sequencer edges from sources

xcore iin iin out pg vbp vth set range gate en enh tg0 tg1 tg2 ibc vdd vddio 0 vtia_core
xwake iin out pg vbp vpre pre rfs en vdd 0 vtia_wakeup
xbias vbp ibc pre en vdd 0 vtia_bias
xdivider vpre vth en 0 vtia_divider
xshiften en enh vdd vddio 0 vtia_shifter
xshift0 0 tg0 vdd vddio 0 vtia_shifter
xshift1 0 tg1 vdd vddio 0 vtia_shifter
xshift2 vdd tg2 vdd vddio 0 vtia_shifter

* supplies
vdd vdd 0 {vdd}
vio vddio 0 {vddio}

* enable, and the sequencer's edges as the channel bench shows them: the precharge
* releases at 75.1 ns, rfs is high for the last 5 ns of every gap, the latch stays armed.
* the second run releases at 55.6 ns, the earliest that the sequencer allows
.param release=75.1n
ven en0 0 pwl(0 0 10.5n 0 10.6n {vdd})
ren en0 en 50
vpre pre0 0 pwl(0 {vdd} {release} {vdd} {release+50p} 0)
rpre pre0 pre 50
vrfs rfs0 0 pulse(0 {vdd} {release} 50p 50p 4.95n 20n)
rrfs rfs0 rfs 50
vrange range0 0 0
rrange range0 range 50

* photodiode at its base and the next stage
iph 0 iin dc 10u
cpd iin 0 0.5p
rpd iin 0 100meg
cout out 0 0.3p

.control
set num_threads=1
option reltol=1e-4 method=gear
save out en
tran 20p 200n 0 200p
meas tran dark avg v(out) from=160n to=180n
meas tran t_enable when v(en)=0.6 rise=1
let error = abs(v(out)-dark)
meas tran t_woken when error=4m cross=last from=10n to=180n
let wake_ns = (t_woken-t_enable)*1e9
meas tran out_at_100 find v(out) at=110.5n
let residue_mv = (out_at_100-dark)*1e3
print wake_ns residue_mv dark

* precharge alone, before the release
meas tran held avg v(out) from=60n to=74n
let pre_error = abs(v(out)-held)
meas tran t_held when pre_error=4m cross=last from=10n to=74n
let precharge_ns = (t_held-t_enable)*1e9
print precharge_ns held

* earliest release, from the power-down operating point
alterparam release=55.6n
reset
tran 20p 200n 0 200p
meas tran dark_early avg v(out) from=160n to=180n
let error = abs(v(out)-dark_early)
meas tran t_enable_early when v(en)=0.6 rise=1
meas tran t_woken_early when error=4m cross=last from=10n to=180n
let early_wake_ns = (t_woken_early-t_enable_early)*1e9
print early_wake_ns
.endc
.end
