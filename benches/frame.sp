vtia channel, wake-up and one frame with a 1 mA window
.include $ROOT/benches/host.inc

* supplies
vdd vdd 0 {vdd}
vio vddio 0 {vddio}

* enable
ven en0 0 pwl(0 0 10.5n 0 10.6n {vdd})
ren en0 en 50

* photodiode at its base, then one 1 mA pulse on time in the window opening at 100 ns
cpd iin 0 0.5p
rpd iin 0 100meg
vsense nph iin 0
iph 0 nph pwl(0 10u 100n 10u 100.5n 1m 110n 1m 110.5n 10u)

.control
set num_threads=1
option reltol=1e-4 method=gear
save out iin en win clk pre rel rfs rdy rng range vsense#branch xchannel.vth xchannel.vpre xchannel.gate xchannel.set
tran 10p 116n 0 200p
linearize out iin en win pre rel rdy rng range vsense#branch xchannel.vth xchannel.vpre xchannel.gate xchannel.set
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata frame.dat v(out) v(en) v(win) v(pre) v(rel) v(rdy) v(rng) v(range) i(vsense) v(xchannel.vth) v(xchannel.vpre) v(iin) v(xchannel.gate) v(xchannel.set)
.endc
.end
