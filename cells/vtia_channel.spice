.subckt vtia_channel iin out pre rel rfs range en trim0 trim1 trim2 vdd vddio vss
xcore iin iin out pg vbp vth set range gate en enh tg0 tg1 tg2 ibc vdd vddio vss vtia_core
xdivider vpre vth en vss vtia_divider
xlatch set rel en range vdd vss vtia_latch
xwakeup iin out pg vbp vpre pre rfs en vdd vss vtia_wakeup
xbias vbp ibc pre en vdd vss vtia_bias

* static gates to the switch rail
xshiften en enh vdd vddio vss vtia_shifter
xshift0 trim0 tg0 vdd vddio vss vtia_shifter
xshift1 trim1 tg1 vdd vddio vss vtia_shifter
xshift2 trim2 tg2 vdd vddio vss vtia_shifter
.ends vtia_channel
