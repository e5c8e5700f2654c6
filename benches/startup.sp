vtia start-up bench, supplies ramped in either order with en low, then en high, and a wake after 10 us of power-down
.include $ROOT/benches/host.inc
.param iofirst=0 code=4 relow=0

* supplies, 100 ns ramps one after the other
vdd vdd 0 pwl(0 0 {(iofirst*100n)+1n} 0 {(iofirst*100n)+101n} {vdd})
vio vddio 0 pwl(0 0 {((1-iofirst)*100n)+1n} 0 {((1-iofirst)*100n)+101n} {vddio})

* enable, and in the third run low again from 420 ns for 10 us, with the host's clock and
* window stopped from 440 ns to 10.3 us
ven en1 0 pwl(0 0 250.5n 0 250.6n {vdd})
vlow en0 en1 pwl(0 0 420n 0 420.1n {-relow*vdd} 10.42u {-relow*vdd} 10.4201u 0)
ren en0 en 50

* photodiode
iph 0 iin dc 10u
cpd iin 0 0.5p
rpd iin 0 100meg

.control
set num_threads=1
option reltol=1e-4 method=gear
save out range rdy xchannel.vpre xchannel.vbp xchannel.enh xchannel.gate vdd vddio
let ok = 1
let order = 0
while order lt 3
  if order = 1
    alterparam iofirst=1
    reset
  end
  if order = 2
    alterparam iofirst=0
    alterparam relow=1
    alterparam clkpulses=44
    alterparam clkresume=10.3u
    reset
  end
  if order lt 2
    tran 50p 420n 0 200p
    let tend = 410e-9
  else
    tran 50p 10.6u 0 1n
    let tend = 10.59e-6
  end

  * before en: hv gate and latch low through the ramps
  meas tran gate_pd max v(xchannel.gate) from=0 to=250n
  meas tran range_pd max v(range) from=0 to=250n
  * after the wake-up: bias, replica, header enable, high range, rdy
  meas tran vdd_end find v(vdd) at=$&tend
  meas tran vio_end find v(vddio) at=$&tend
  meas tran vbp_end find v(xchannel.vbp) at=$&tend
  meas tran vpre_end find v(xchannel.vpre) at=$&tend
  meas tran out_end find v(out) at=$&tend
  meas tran enh_end find v(xchannel.enh) at=$&tend
  meas tran gate_end find v(xchannel.gate) at=$&tend
  meas tran range_end find v(range) at=$&tend
  meas tran rdy_end find v(rdy) at=$&tend
  let vsg = vdd_end - vbp_end
  let fine = (gate_pd lt 0.3) * (range_pd lt 0.3) * (vsg gt 0.45) * (vsg lt 0.95)
  let fine = fine * (vpre_end gt 0.35) * (vpre_end lt 0.8) * (abs(out_end - vpre_end) lt 0.05)
  let fine = fine * (enh_end gt 0.9*vio_end) * (gate_end lt 0.3) * (range_end lt 0.3) * (rdy_end gt 0.5*vdd_end)
  print order fine vsg vpre_end out_end enh_end gate_end range_end rdy_end gate_pd range_pd
  let ok = ok * fine
  let order = order + 1
end
print ok
.endc
.end
