# clock
create_clock -name clk -period 10.0 [get_ports clk]

# host clock jitter
set_clock_uncertainty -setup 0.1 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en win range}]
set outputs [get_ports {pre rel rfs rdy rng}]
set_load 0.01 $outputs

# window, sampled at the pin
set_input_delay -clock clk -max 9.0 [get_ports win]
set_input_delay -clock clk -min 0.5 [get_ports win]

# The range is captured at E1, and the rise of rel at that same edge clears
# the latch, so range falls after a loop through gap, the rel decode, the
# output buffer and the latch. The delays count from the clock pin of gap, so
# the tree latency to gap is part of the arrival as it is on the chip. The
# minimum takes no credit for the loop itself, which is the strictest bound
# that the loop can have. The maximum lets the latch set from a pulse that
# crosses the threshold up to 1 ns before E1.
set gap_clock [get_pins {gap$_DFF_PN0_/CLK}]
set_input_delay -clock clk -reference_pin $gap_clock -max 9.0 [get_ports range]
set_input_delay -clock clk -reference_pin $gap_clock -min 0.0 [get_ports range]

# en clears the synchroniser without a clock and its rise is resynchronised,
# so it is an asynchronous reset with no clocked budget and no removal
# check. The bound stands in for the recovery check at the synchroniser.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# The analog blocks take these levels without a clock. rel must be low 2 ns
# before a window opens, 1 ns ahead of a pulse that arrives 1 ns early, and
# no block has a hold need on them.
set_output_delay -clock clk -max 2.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

# derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
