vtia bright-train bench, 0.6 us of 1 mA windows, then 10 uA windows
.include $ROOT/benches/host.inc

* supplies
vdd vdd 0 {vdd}
vio vddio 0 {vddio}

* enable
ven en0 0 pwl(0 0 10.5n 0 10.6n {vdd})
ren en0 en 50

* photodiode
* 10 uA base from 150 ns, 30 windows of 1 mA from 200 ns, then the base alone
cpd iin 0 0.5p
rpd iin 0 100meg
ibase 0 iin pwl(0 0 150n 0 150.5n 10u)
itrain 0 iin pulse(0 990u 200n 0.5n 0.5n 9.5n 20n 30)

.control
set num_threads=1
option reltol=1e-4 method=gear
save out
tran 10p 910n 0 200p

* output at the sampling instant of each window, before and after the train
meas tran before1 find v(out) at=169.7n
meas tran before2 find v(out) at=189.7n
let before = (before1+before2)/2
meas tran after1 find v(out) at=809.7n
meas tran after2 find v(out) at=829.7n
meas tran after3 find v(out) at=849.7n
meas tran after4 find v(out) at=869.7n
meas tran after5 find v(out) at=889.7n
let shift = vector(5)
let shift[0] = abs(after1-before)
let shift[1] = abs(after2-before)
let shift[2] = abs(after3-before)
let shift[3] = abs(after4-before)
let shift[4] = abs(after5-before)
let baseline_mv = vecmax(shift)*1e3
let first_mv = shift[0]*1e3
print first_mv baseline_mv
.endc
.end
