vtia power-down bench, en low with the photodiode at its base
.include $ROOT/benches/host.inc
.param code=4

* supplies
vdd vdd 0 {vdd}
vio vddio 0 {vddio}

* enable held low
ven en0 0 0
ren en0 en 50

* photodiode
iph 0 iin dc 10u
cpd iin 0 0.5p
rpd iin 0 100meg

.control
set num_threads=1
option reltol=1e-4 method=gear
save out range vdd#branch vio#branch xchannel.gate xchannel.enh
tran 50p 300n 0 200p
meas tran gate_max max v(xchannel.gate) from=200n to=300n
meas tran range_max max v(range) from=200n to=300n
meas tran enh_max max v(xchannel.enh) from=200n to=300n
meas tran idd_avg avg vdd#branch from=250n to=300n
meas tran iio_avg avg vio#branch from=250n to=300n
let i_ua = (abs(idd_avg)+abs(iio_avg))*1e6
let idd_ua = -idd_avg*1e6
let iio_ua = -iio_avg*1e6
print idd_ua iio_ua
* the current counts only with the channel held off
if (gate_max lt 0.3) & (range_max lt 0.3) & (enh_max lt 0.3)
  print i_ua
else
  echo "channel not held off in power-down: range switch gate, latch or header enable is high"
end
.endc
.end
