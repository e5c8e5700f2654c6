vtia tia small-signal bench
.include $ROOT/benches/tia_core.inc
.include $ROOT/benches/trim_search.inc

.control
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

* curves for the datasheet
set wr_singlescale
set wr_vecnames
let zt_high_dbohm = db(v(out))
wrdata response_high.dat zt_high_dbohm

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
* one summary point: each device's integrated noise, for benches/noise_summary.py
noise v(out) iph dec 20 1k 150meg 1
set noise_integrated = $curplot
print all > noise_summary.txt
let in_rms_na = inoise_total*1e9
print in_rms_na
echo noise summary from plot $noise_integrated
setplot previous
wrdata noise.dat inoise_spectrum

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
let zt_low_dbohm = db(v(out))
wrdata response_low.dat zt_low_dbohm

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
* refresh of the pmos gate, high range: gate capacitance with rfs low, refresh
* resistance with rfs high, and vbp's noise up to the refresh bandwidth
alterparam rsel=0
reset
op
let vsupply = v(vdd)
set supply = "$&vsupply"
alter iph acmag=0
alter vprobe acmag=0
alter iprobe acmag=0
alter ipg acmag=1
ac dec 10 100k 100meg
let zpg = mag(v(pg))
let pg_gain = mag(v(out)/v(pg))
meas ac zpg30 find zpg at=30meg
meas ac gain_pg find pg_gain at=1meg
let c_pg_pf = 1e12/(2*pi*30e6*zpg30)
set cpg = "$&c_pg_pf"
set gpg = "$&gain_pg"
alter vrfs dc=$supply
op
ac dec 10 1k 100k
let rpg = real(v(pg))
meas ac r_on find rpg at=10k
let r_refresh_kohm = r_on/1e3
let tau_refresh_ns = r_on*$cpg*1e-3
let f_refresh = 1e9/(2*pi*tau_refresh_ns)
set fr = "$&f_refresh"
set rr = "$&r_refresh_kohm"
set tr = "$&tau_refresh_ns"
alter vrfs dc=0
alter ipg acmag=0
alter iph acmag=1
noise v(vbp) iph dec 20 1k $fr
let vbp_noise_uv = onoise_total*1e6
let c_pg_pf = $cpg
let r_refresh_kohm = $rr
let tau_refresh_ns = $tr
print c_pg_pf r_refresh_kohm tau_refresh_ns vbp_noise_uv
let pg_gain = $gpg
print pg_gain
.endc
.end
