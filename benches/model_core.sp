vtia core blocks for the real-number model
.include $ROOT/benches/tia_core.inc
.include $ROOT/benches/trim_search.inc

.control
* levels at the 10 uA base
op
let base_v = v(out)
let vpre_v = v(vpre)
set base = $&base_v
set vpre = $&vpre_v

* high range
ac dec 40 100k 20g
let zt = mag(v(out))
meas ac zt_high find zt at=1meg
let z3db = zt_high/sqrt(2)
meas ac pole_high when zt=z3db fall=last
let pole_high_mhz = pole_high/1e6
set zt_high = $&zt_high
set pole_high = $&pole_high_mhz

* low range
alterparam rsel=1
reset
ac dec 40 100k 20g
let zt = mag(v(out))
meas ac zt_low find zt at=1meg
let z3db = zt_low/sqrt(2)
meas ac pole_low when zt=z3db fall=last
let pole_low_mhz = pole_low/1e6
set zt_low = $&zt_low
set pole_low = $&pole_low_mhz

* range switch out of overload: a 1 mA step at 5 ns, range driven at 6.5 ns, about
* when the comparator and latch would set it
alterparam rsel=0
alterparam ipeak=1m
alterparam rstep=1
reset
tran 10p 15n 0 20p
let vmid = v(vdd)[0]/2
let gmid = v(vddio)[0]/2
meas tran floor_v min v(out) from=5n to=6.5n
meas tran t_range when v(range)=$&vmid rise=1
meas tran t_gate when v(gate)=$&gmid rise=1
meas tran final_v find v(out) at=14.7n
let leave_v = floor_v + 0.1*(final_v - floor_v)
meas tran t_leave when v(out)=$&leave_v rise=1 from=6.5n
let band = 0.02*abs($base - final_v)
let error = abs(v(out) - final_v)
meas tran t_settled when error=$&band cross=last from=6.5n to=14.7n

let shift_ns = (t_gate - t_range)*1e9
let recover_ns = (t_leave - t_gate)*1e9
let switch_settle_ns = (t_settled - t_gate)*1e9
echo "base_v = $base"
echo "vpre_v = $vpre"
echo "zt_high_ohm = $zt_high"
echo "zt_low_ohm = $zt_low"
echo "pole_high_mhz = $pole_high"
echo "pole_low_mhz = $pole_low"
echo "floor_v = $&floor_v"
echo "shift_ns = $&shift_ns"
echo "recover_ns = $&recover_ns"
echo "switch_settle_ns = $&switch_settle_ns"
.endc
.end
