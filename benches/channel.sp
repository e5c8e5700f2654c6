vtia channel bench, wake-up and a train of windows
.include $ROOT/benches/host.inc

* supplies
vdd vdd 0 {vdd}
vio vddio 0 {vddio}

* enable
ven en0 0 pwl(0 0 10.5n 0 10.6n {vdd})
ren en0 en 50

* photodiode
* dark to 190 ns, then the 10 uA base and windows opening every 20 ns from 200 ns;
* levels 10, 1000, 200, 0 and 100 uA, on time, then 1 ns early, then 1 ns late
cpd iin 0 0.5p
rpd iin 0 100meg
vsense nph iin 0
iph 0 nph pwl(
+ 0 0 190n 0 190.5n 10u
+ 200n 10u 200.5n 10u 210n 10u 210.5n 10u
+ 220n 10u 220.5n 1m 230n 1m 230.5n 10u
+ 240n 10u 240.5n 200u 250n 200u 250.5n 10u
+ 260n 10u 260.5n 0 270n 0 270.5n 10u
+ 280n 10u 280.5n 100u 290n 100u 290.5n 10u
+ 299n 10u 299.5n 10u 309n 10u 309.5n 10u
+ 319n 10u 319.5n 1m 329n 1m 329.5n 10u
+ 339n 10u 339.5n 200u 349n 200u 349.5n 10u
+ 359n 10u 359.5n 0 369n 0 369.5n 10u
+ 379n 10u 379.5n 100u 389n 100u 389.5n 10u
+ 401n 10u 401.5n 10u 411n 10u 411.5n 10u
+ 421n 10u 421.5n 1m 431n 1m 431.5n 10u
+ 441n 10u 441.5n 200u 451n 200u 451.5n 10u
+ 461n 10u 461.5n 0 471n 0 471.5n 10u
+ 481n 10u 481.5n 100u 491n 100u 491.5n 10u)

.control
set num_threads=1
option reltol=1e-4 method=gear
save out en win clk pre rel rfs rdy rng range vsense#branch vdd#branch vio#branch vdd vddio xchannel.vth xchannel.vpre
tran 10p 520n 0 200p

* quiescent current and dark level after the wake-up
meas tran idd_avg avg vdd#branch from=120n to=180n
let idd_ma = -idd_avg*1e3
meas tran iio_avg avg vio#branch from=120n to=180n
meas tran vdd_avg avg v(vdd) from=120n to=180n
meas tran vddio_avg avg v(vddio) from=120n to=180n
let p_mw = (-idd_avg*vdd_avg-iio_avg*vddio_avg)*1e3
meas tran out_dc_v avg v(out) from=160n to=180n
print idd_ma p_mw out_dc_v

linearize out en win pre rel rdy rng range vsense#branch xchannel.vth xchannel.vpre
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata channel.dat v(out) v(en) v(win) v(pre) v(rel) v(rdy) v(rng) v(range) i(vsense) v(xchannel.vth) v(xchannel.vpre)
.endc
.end
