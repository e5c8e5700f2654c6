.include cells/vtia_tia.spice
.include cells/vtia_switch.spice
.include cells/vtia_shifter.spice
.include cells/vtia_comparator.spice

.subckt vtia_core in ig out pg vbp vth set range gate en enh tg0 tg1 tg2 ibc vdd vddio vss
xtia in ig out x pg vbp en enh tg0 tg1 tg2 vdd vss vtia_tia
xswitch x out range gate en vdd vddio vss vtia_switch
xcomparator out vth set ibc en vdd vss vtia_comparator
.ends vtia_core
