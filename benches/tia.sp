vtia tia small-signal bench
.include $ROOT/cells/vtia_core.spice
.param rsel=0 code=4

xcore in ig out pg vbp vth set range en trim0 trim1 trim2 vdd vddio 0 vtia_core
xwake in out pg vbp vpre pre rfs en vdd 0 vtia_wakeup
xdivider vpre vth en 0 vtia_divider

* supplies
vdd vdd 0 {vdd}
vio vddio 0 {vddio}

* controls
ven en0 0 {vdd}
ren en0 en 1k
vpre pre0 0 0
rpre pre0 pre 1k
vrfs rfs0 0 0
rrfs rfs0 rfs 1k
vrng range0 0 {rsel*vdd}
rrng range0 range 1k
vt0 trim00 0 {vdd*(code-2*floor(code/2))}
rt0 trim00 trim0 1k
vt1 trim10 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 trim10 trim1 1k
vt2 trim20 0 {vdd*floor(code/4)}
rt2 trim20 trim2 1k

* photodiode and load
iph 0 in dc 10u ac 1
cpd in 0 0.5p
rpd in 0 100meg
cload out 0 0.3p

* loop probe
vprobe ig in dc 0 ac 0
iprobe 0 in dc 0 ac 0

.control
set num_threads=1
option reltol=1e-4
op
print v(in) v(out) v(pg) v(vbp) v(vpre)
let idd = -i(vdd)*1e3
print idd

* high range: transimpedance and bandwidth
ac dec 40 100k 20g
let zt = mag(v(out))
meas ac z1m find zt at=1meg
meas ac zpk max zt
let high_dbohm = 20*log10(z1m)
let peak_db = 20*log10(zpk/z1m)
let z3db = z1m/sqrt(2)
meas ac bw_high when zt=z3db fall=last
let bw_high_mhz = bw_high/1e6
print high_dbohm bw_high_mhz peak_db

* high range: loop gain by double injection
alter iph acmag=0
alter vprobe acmag=1
ac dec 40 100k 20g
set injection = $curplot
let vf1 = v(ig)
let vr1 = v(in)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100k 20g
let if2 = -i(vprobe)
let tv = -{$injection}.vr1/{$injection}.vf1
let ti = (1-if2)/if2
let tloop = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac fu when tmag=1 fall=1
meas ac phu find tph when tmag=1 fall=1
meas ac t1m find tmag at=1meg
let pm_high_deg = 180+phu
print pm_high_deg t1m fu

* high range: input-referred noise
alter iprobe acmag=0
alter iph acmag=1
noise v(out) iph dec 20 1k 150meg
let in_rms_na = inoise_total*1e9
print in_rms_na

* low range through the level shifter
alterparam rsel=1
reset
op
alter iph acmag=1
alter vprobe acmag=0
alter iprobe acmag=0
ac dec 40 100k 20g
let zt = mag(v(out))
meas ac z1m find zt at=1meg
let low_dbohm = 20*log10(z1m)
let vsw = mag(v(xcore.x)-v(out))
let vleg = mag(v(in)-v(xcore.x))
meas ac vsw1 find vsw at=1meg
meas ac vleg1 find vleg at=1meg
let ron_ratio = vsw1/vleg1
print low_dbohm ron_ratio

alter iph acmag=0
alter vprobe acmag=1
ac dec 40 100k 20g
set injection = $curplot
let vf1 = v(ig)
let vr1 = v(in)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 100k 20g
let if2 = -i(vprobe)
let tv = -{$injection}.vr1/{$injection}.vf1
let ti = (1-if2)/if2
let tloop = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac phu find tph when tmag=1 fall=1
meas ac t1m find tmag at=1meg
let pm_low_deg = 180+phu
print pm_low_deg t1m
.endc
.end
