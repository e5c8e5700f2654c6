* channel with its sequencer, driven by the host

.include $ROOT/benches/sequencer_io.inc
.include $ROOT/cells/vtia_channel.spice

xsequencer clk en win range pre rel rfs rdy rng vdd 0 vtia_seq_io
xchannel iin out pre rel rfs range en trim0 trim1 trim2 vdd vddio 0 vtia_channel

* clock and window
* a bench may stop both after clkpulses cycles and start them again at clkresume, as a host
* does while en is low; the stopped sources set no time steps
.param clkpulses=0 clkresume=1
vclk clk0 clkr pulse(0 {vdd} 0 50p 50p 4.95n 10n {clkpulses})
vclkr clkr 0 pulse(0 {vdd} {clkresume} 50p 50p 4.95n 10n)
rclk clk0 clk 50
vwin win0 winr pulse(0 {vdd} 0.2n 50p 50p 9.95n 20n {clkpulses/2})
vwinr winr 0 pulse(0 {vdd} {clkresume+0.2n} 50p 50p 9.95n 20n)
rwin win0 win 50

* trim code
vt0 trim00 0 {vdd*(code-2*floor(code/2))}
rt0 trim00 trim0 1k
vt1 trim10 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 trim10 trim1 1k
vt2 trim20 0 {vdd*floor(code/4)}
rt2 trim20 trim2 1k

* next-stage loads
cout out 0 0.3p
crdy rdy 0 10f
crng rng 0 10f
