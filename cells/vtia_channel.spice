.subckt vtia_channel iin out pre rel rfs range en trim0 trim1 trim2 vdd vddio vss
xcore iin iin out pg vbp vth set range en trim0 trim1 trim2 vdd vddio vss vtia_core
xdivider vpre vth en vss vtia_divider
xlatch set rel en range vdd vss vtia_latch
xwakeup iin out pg vbp vpre pre rfs en vdd vss vtia_wakeup
.ends vtia_channel
