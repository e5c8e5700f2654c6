vtia wake-up under a train of 1 mA windows, enable at two frame phases
.include $ROOT/benches/host.inc
.param ten=10.5n

* supplies
vdd vdd 0 {vdd}
vio vddio 0 {vddio}

* enable
ven en0 0 pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
ren en0 en 50

* photodiode
* 10 uA base and 1 mA in every window from the start, so the enable meets the pulses
cpd iin 0 0.5p
rpd iin 0 100meg
ibase 0 iin dc 10u
itrain 0 iin pulse(0 990u 0 0.5n 0.5n 9.5n 20n)

.control
set num_threads=1
option reltol=1e-4 method=gear
save out
let worst = 0
let phase = 0
while phase lt 2
  if phase = 1
    alterparam ten=20.5n
    reset
  end
  tran 10p 500n 0 200p
  * gap level late in the gap, near 100 ns after enable and at the end
  meas tran late find v(out) at=498n
  meas tran early find v(out) at=118n
  let miss = abs(early-late)
  print phase miss
  if miss gt worst
    let worst = miss
  end
  let phase = phase + 1
end
let gap_error_mv = worst*1e3
print gap_error_mv
.endc
.end
