* sequencer through d_cosim, with its bridges and output buffers

.subckt vtia_seq_io clk en win range pre rel rfs rdy rng vdd vss

* input thresholds at half the corner's vdd
.model seq_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aclk  [clk]   [clk_d]   seq_in
aen   [en]    [en_d]    seq_in
awin  [win]   [win_d]   seq_in
arange [range] [range_d] seq_in

.model seq_logic d_cosim (simulation="$ROOT/build/cosim/vtia_sequencer.so" delay=10p)
aseq [clk_d en_d win_d range_d] [pre_d rel_d rfs_d rdy_d rng_d] seq_logic

.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p)
apre [pre_d] [pre_a] seq_out
arel [rel_d] [rel_a] seq_out
arfs [rfs_d] [rfs_a] seq_out
ardy [rdy_d] [rdy_a] seq_out
arng [rng_d] [rng_a] seq_out

* standard-cell drivers
xpre pre pre_a vdd vss sg13g2_buf_2
xrel rel rel_a vdd vss sg13g2_buf_2
xrfs rfs rfs_a vdd vss sg13g2_buf_2
xrdy rdy rdy_a vdd vss sg13g2_buf_1
xrng rng rng_a vdd vss sg13g2_buf_1

.ends vtia_seq_io
