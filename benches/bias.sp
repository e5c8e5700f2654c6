vtia bias bench, the supply-independent reference with its stack and comparator loads, a power-down of 10 us, then a wake
.param tpd=10u

.subckt stack8 top bot vdd
x1 top bot n1 vdd sg13_lv_pmos w=32u l=0.13u ng=16
x2 n1 bot n2 vdd sg13_lv_pmos w=32u l=0.13u ng=16
x3 n2 bot n3 vdd sg13_lv_pmos w=32u l=0.13u ng=16
x4 n3 bot n4 vdd sg13_lv_pmos w=32u l=0.13u ng=16
x5 n4 bot n5 vdd sg13_lv_pmos w=32u l=0.13u ng=16
x6 n5 bot n6 vdd sg13_lv_pmos w=32u l=0.13u ng=16
x7 n6 bot n7 vdd sg13_lv_pmos w=32u l=0.13u ng=16
x8 n7 bot bot vdd sg13_lv_pmos w=32u l=0.13u ng=16
.ends stack8

* supplies, with the cell's own pins measured
vdd vdd 0 {vdd}
vcell vdd vddcell 0
vground vsscell 0 0

* enable and precharge: a first wake at 100 ns, power-down from 400 ns, the second wake after tpd
* pre is high whenever en is low, as the sequencer holds it, and falls 64 ns after each wake
* the dc values hold the channel awake for the noise analysis
ven en 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 {400n+tpd} 0 {400.1n+tpd} {vdd})
vpre pre 0 dc 0 pwl(0 {vdd} 164n {vdd} 164.1n 0 400n 0 400.1n {vdd} {464n+tpd} {vdd} {464.1n+tpd} 0)
vpreb preb 0 dc {vdd} pwl(0 0 164n 0 164.1n {vdd} 400n {vdd} 400.1n 0 {464n+tpd} 0 {464.1n+tpd} {vdd})

xbias vbp ibc pre en vddcell vsscell vtia_bias

* stack diode of the inverter, always on, with its own top switch like the extra stacks
xinvn enb en 0 0 sg13_lv_nmos w=0.5u l=0.13u
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
vstack vdd head0 0
xswitch0 top0 enb head0 vdd sg13_lv_pmos w=8u l=0.13u
xstack0 top0 vbp vdd stack8

* three stacks switched in during pre
xswitch1 top1 preb vdd vdd sg13_lv_pmos w=8u l=0.13u
xswitch2 top2 preb vdd vdd sg13_lv_pmos w=8u l=0.13u
xswitch3 top3 preb vdd vdd sg13_lv_pmos w=8u l=0.13u
vpre1 top1 tap1 0
xstack1 tap1 vbp vdd stack8
xstack2 top2 vbp vdd stack8
xstack3 top3 vbp vdd stack8

* comparator diode and its tail
vdiode vdd cdtop 0
xdiode ibc ibc cdtop vdd sg13_lv_pmos w=2u l=0.5u
vtail tail 0 0.6
xtail tail ibc vdd vdd sg13_lv_pmos w=26u l=0.5u ng=13

* power-down pull-ups of the other blocks
xvbpoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u
xibcoff ibc en vdd vdd sg13_lv_pmos w=0.5u l=0.5u

* noise input, no current
inoise 0 vbp dc 0 ac 1

.control
set num_threads=1
option reltol=1e-4 method=gear
save vbp ibc en pre vstack#branch vpre1#branch vdiode#branch vtail#branch vcell#branch vground#branch vdd#branch
let twake = 400.1e-9 + 10e-6
let tstop = twake + 300e-9
tran 100p $&tstop 0 1n

* measure windows
let tplus250 = twake + 250e-9
let tplus290 = twake + 290e-9
let tplus50 = twake + 50e-9
let tplus60 = twake + 60e-9
let tminus100 = twake - 100e-9
let tminus10 = twake - 10e-9

* power-down at the end of the long low
meas tran ipd avg vground#branch from=$&tminus100 to=$&tminus10
let pd_ua = ipd*1e6

* with pre high, after the charging leg
meas tran ispre avg vstack#branch from=$&tplus50 to=$&tplus60
meas tran isleg avg vpre1#branch from=$&tplus50 to=$&tplus60
meas tran vbppre avg v(vbp) from=$&tplus50 to=$&tplus60

* normal operation
meas tran isfinal avg vstack#branch from=$&tplus250 to=$&tplus290
meas tran icfinal avg vdiode#branch from=$&tplus250 to=$&tplus290
meas tran itailfinal avg vtail#branch from=$&tplus250 to=$&tplus290
meas tran ireffinal avg vcell#branch from=$&tplus250 to=$&tplus290
meas tran itotal avg vdd#branch from=$&tplus250 to=$&tplus290
meas tran vbpfinal avg v(vbp) from=$&tplus250 to=$&tplus290
meas tran isfirst avg vstack#branch from=350n to=390n

* settling after the second wake
let error = abs(vstack#branch - isfinal)/abs(isfinal)
meas tran tsettle when error=0.01 cross=last from=$&twake
* settling before pre releases at 64 ns
let trelease = twake + 63.9e-9
let late = time * (error gt 0.01) * (time lt trelease)
let tsettlepre = vecmax(late)

let is_ua = isfinal*1e6
let is_first_ua = isfirst*1e6
let is_pre_ua = ispre*1e6
let is_leg_pre_ua = isleg*1e6
let ic_ua = icfinal*1e6
let tail_ua = itailfinal*1e6
let iref_ua = ireffinal*1e6
let itotal_ua = -itotal*1e6
let vbp_v = vbpfinal
let vbp_pre_v = vbppre
let settle_ns = (tsettle - twake)*1e9
let settle_pre_ns = (tsettlepre - twake)*1e9
print is_ua is_first_ua is_pre_ua is_leg_pre_ua ic_ua tail_ua iref_ua itotal_ua vbp_v vbp_pre_v settle_ns settle_pre_ns pd_ua

* noise of vbp with the stack as load, en high and pre low
delete all
noise v(vbp) inoise dec 20 1k 300k
setplot noise2
let vbp_noise_uv = onoise_total*1e6
print vbp_noise_uv
.endc
.end
