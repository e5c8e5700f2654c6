sequencer co-simulation through d_cosim, bridges and standard-cell buffers

.include $ROOT/benches/sequencer_io.inc

vdd vdd 0 {vdd}

* host clock, rising edges at 5 + 10k ns
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk 50

* windows close at 15 + 20k ns, launched 0.5 ns after the opening edge
vwin win_src 0 pulse(0 {vdd} 5.5n 50p 50p 9.95n 20n)
rwin win_src win 50

* enable mid-cycle, power-down again at 287 ns
ven en 0 pulse(0 {vdd} 23n 50p 50p 264n 1)

* latch stand-in, set inside the window at 125..135 ns and cleared after rel
vrange range 0 pulse(0 {vdd} 127n 50p 50p 8.45n 1)

xseq clk en win range pre rel rfs rdy rng vdd 0 vtia_seq_io

cload_pre pre 0 10f
cload_rel rel 0 10f
cload_rfs rfs 0 10f
cload_rdy rdy 0 5f
cload_rng rng 0 5f

.option reltol=1e-4 method=gear

.control
set num_threads=1
save v(vdd) v(clk) v(en) v(win) v(range) v(pre) v(rel) v(rfs) v(rdy) v(rng)
tran 10p 300n

let vhalf = v(vdd)[0] / 2
let errors = 0

* release and output valid
meas tran pre_fall when v(pre)=$&vhalf fall=1
meas tran rdy_rise when v(rdy)=$&vhalf rise=1
if pre_fall > 0 & rdy_rise > 0
  let pre_fall_ns = pre_fall * 1e9
  let rdy_rise_ns = rdy_rise * 1e9
  let rdy_delay_ns = rdy_rise_ns - pre_fall_ns
  if abs(pre_fall_ns - 80) > 0.2 | abs(rdy_delay_ns - 15) > 0.2
    let errors = errors + 1
  end
else
  let pre_fall_ns = -1
  let rdy_rise_ns = -1
  let errors = errors + 1
end

* before the release rel is high, rfs and rng low
meas tran rel_min min v(rel) from=6n to=79n
meas tran rfs_max max v(rfs) from=6n to=79n
meas tran rng_max max v(rng) from=6n to=79n
if rel_min < vhalf | rfs_max > vhalf | rng_max > vhalf
  let errors = errors + 1
end

* release and refresh pulses of the windows closing at 115..275 ns
let rel_sum = 0
let rfs_sum = 0
let pulses = 0
let closing = 115n
repeat 9
  let start = closing - 2n
  meas tran rel_up when v(rel)=$&vhalf rise=1 td=$&start
  meas tran rel_down when v(rel)=$&vhalf fall=1 td=$&start
  meas tran rfs_up when v(rfs)=$&vhalf rise=1 td=$&start
  meas tran rfs_down when v(rfs)=$&vhalf fall=1 td=$&start
  if rel_up > 0 & rel_down > 0 & rfs_up > 0 & rfs_down > 0
    let rel_width = (rel_down - rel_up) * 1e9
    let rfs_width = (rfs_down - rfs_up) * 1e9
    let rel_delay = (rel_up - closing) * 1e9
    let rfs_gap = (rfs_up - rel_down) * 1e9
    if abs(rel_width - 5) > 0.1 | abs(rfs_width - 5) > 0.1 | abs(rel_delay) > 0.2 | abs(rfs_gap) > 0.1
      let errors = errors + 1
    end
    let rel_sum = rel_sum + rel_width
    let rfs_sum = rfs_sum + rfs_width
    let pulses = pulses + 1
  else
    let errors = errors + 1
  end
  let closing = closing + 20n
end
if pulses > 0
  let rel_width_ns = rel_sum / pulses
  let rfs_width_ns = rfs_sum / pulses
else
  let rel_width_ns = -1
  let rfs_width_ns = -1
end

* rng read 2 ns after each window's next opening edge, low range only for the window closing at 135 ns
let rng_ok = 1
let closing = 95n
repeat 10
  let probe = closing + 12n
  meas tran rng_now find v(rng) at=$&probe
  if closing = 135n
    if rng_now < vhalf
      let rng_ok = 0
    end
  else
    if rng_now > vhalf
      let rng_ok = 0
    end
  end
  let closing = closing + 20n
end

* power-down state 1.5 ns after en falls
meas tran pre_off find v(pre) at=288.5n
meas tran rel_off find v(rel) at=288.5n
meas tran rdy_off find v(rdy) at=288.5n
if pre_off < vhalf | rel_off < vhalf | rdy_off > vhalf
  let errors = errors + 1
end

if errors = 0 & rng_ok = 1
  let ok = 1
else
  let ok = 0
end

print pre_fall_ns rdy_rise_ns rel_width_ns rfs_width_ns rng_ok errors ok
.endc

.end
