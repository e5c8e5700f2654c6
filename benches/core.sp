vtia core bench, the drawn core alone in its high range
* the bench stands in for the channel around the core: a bias diode of the wake-up's size,
* static gate levels at the rails, the photodiode and the next stage

xcore in in out pg vbp vth set 0 gate vdd vddio 0 0 vddio ibc vdd vddio 0 vtia_core

* supplies
vdd vdd 0 {vdd}
vio vddio 0 {vddio}

* pmos bias as the wake-up block sets it
xbias vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xref vbp 0 0 rppd w=2u l=30u b=0
cvbp vbp 0 1p

* comparator bias
xrbias ibc 0 0 rppd w=1u l=62u b=0

* comparator reference below its trip level, so the range stays high
vth vth 0 {vdd/4}

* photodiode and load
iph 0 in dc 10u ac 1
cpd in 0 0.5p
rpd in 0 100meg
cout out 0 0.3p

.control
set num_threads=1
option reltol=1e-4
op
ac dec 40 100k 20g
let zt = mag(v(out))
meas ac z1m find zt at=1meg
let z3db = z1m/sqrt(2)
meas ac bw when zt=z3db fall=last
let core_dbohm = 20*log10(z1m)
let bw_high_mhz = bw/1e6
print core_dbohm bw_high_mhz
.endc
.end
