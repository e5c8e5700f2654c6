vtia start-up bench, supplies ramped in either order with en low, then en high, a wake after 10 us of power-down, and a start from the bias reference's zero-current state
.include $ROOT/benches/host.inc
.param iofirst=0 code=4 relow=0 held=0

* supplies, 100 ns ramps one after the other; in the fourth run (held=1) both are up from t=0
vdd vdd 0 pwl(0 {held*vdd} {(iofirst*100n)+1n} {held*vdd} {(iofirst*100n)+101n} {vdd})
vio vddio 0 pwl(0 {held*vddio} {((1-iofirst)*100n)+1n} {held*vddio} {((1-iofirst)*100n)+101n} {vddio})

* enable, and in the third run low again from 420 ns for 10 us, with the host's clock and
* window stopped from 440 ns to 10.3 us. in the fourth run en is high from t=0
ven en1 0 pwl(0 {held*vdd} 250.5n {held*vdd} 250.6n {vdd})
vlow en0 en1 pwl(0 0 420n 0 420.1n {-relow*vdd} 10.42u {-relow*vdd} 10.4201u 0)
ren en0 en 50

* the fourth run starts from the reference's zero-current state: its loop nodes are held
* there for the initial point (gate line at vdd, loop resistor, gain node and output diode at
* vss) and let go at t=0, so only the start-up device can take the loop out of it. in the
* other runs every node starts at vss with the supplies, and these values change nothing
.ic v(xchannel.xbias.gate)={held*vdd} v(xchannel.xbias.x)=0 v(xchannel.xbias.y)=0 v(xchannel.xbias.nd)=0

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
while order lt 4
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
  if order = 3
    alterparam relow=0
    alterparam clkpulses=0
    alterparam clkresume=1
    alterparam held=1
    reset
  end
  if order ne 2
    tran 50p 420n 0 200p
    let tend = 410e-9
  else
    tran 50p 10.6u 0 1n
    let tend = 10.59e-6
  end

  * before en: hv gate and latch low through the ramps (the fourth run has no time before en)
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
  let fine = ((((gate_pd lt 0.3) * (range_pd lt 0.3)) + (order = 3)) gt 0) * (vsg gt 0.45) * (vsg lt 0.95)
  let fine = fine * (vpre_end gt 0.35) * (vpre_end lt 0.8) * (abs(out_end - vpre_end) lt 0.05)
  let fine = fine * (enh_end gt 0.9*vio_end) * (gate_end lt 0.3) * (range_end lt 0.3) * (rdy_end gt 0.5*vdd_end)
  print order fine vsg vpre_end out_end enh_end gate_end range_end rdy_end gate_pd range_pd
  let ok = ok * fine
  let order = order + 1
end
print ok
.endc
.end
