vtia start-up bench, supplies ramped in either order with en low, then en high
.include $ROOT/benches/host.inc
.param iofirst=0 code=4

* supplies, 100 ns ramps one after the other
vdd vdd 0 pwl(0 0 {(iofirst*100n)+1n} 0 {(iofirst*100n)+101n} {vdd})
vio vddio 0 pwl(0 0 {((1-iofirst)*100n)+1n} 0 {((1-iofirst)*100n)+101n} {vddio})

* enable
ven en0 0 pwl(0 0 250.5n 0 250.6n {vdd})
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
while order lt 2
  if order = 1
    alterparam iofirst=1
    reset
  end
  tran 50p 420n 0 200p

  * before en: hv gate and latch low through the ramps
  meas tran gate_pd max v(xchannel.gate) from=0 to=250n
  meas tran range_pd max v(range) from=0 to=250n
  * after the wake-up: bias, replica, header enable, high range, rdy
  meas tran vdd_end find v(vdd) at=410n
  meas tran vio_end find v(vddio) at=410n
  meas tran vbp_end find v(xchannel.vbp) at=410n
  meas tran vpre_end find v(xchannel.vpre) at=410n
  meas tran out_end find v(out) at=410n
  meas tran enh_end find v(xchannel.enh) at=410n
  meas tran gate_end find v(xchannel.gate) at=410n
  meas tran range_end find v(range) at=410n
  meas tran rdy_end find v(rdy) at=410n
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
