.subckt vtia_core in ig out pg vbp vth set range en trim0 trim1 trim2 vdd vddio vss
xtia in ig out x pg vbp en enh tg0 tg1 tg2 vdd vss vtia_tia
xswitch x out range en trim0 trim1 trim2 enh tg0 tg1 tg2 vdd vddio vss vtia_switch
xcomparator out vth set en vdd vss vtia_comparator
.ends vtia_core
