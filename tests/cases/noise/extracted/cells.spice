* one strip per device; R_H is X0, X1-X2 and the leg X7 to the switch X6
.subckt vtia_core in ig out pg vbp enh tg0 gate vdd vss
X0 xtia_mh in vss rsil l=31u w=0.5u
X1 xtia_mh net_1 vss rsil l=31u w=0.5u
X2 net_1 out vss rsil l=31u w=0.5u
X3 xtia_ml in vss rsil l=31u w=0.5u
X4 xtia_ml x vss rsil l=31u w=0.5u
X5 x gate out vss sg13_hv_nmos w=10u l=0.45u pre_layout=0
X6 xtia_zh0 tg0 out vss sg13_hv_nmos w=3u l=0.45u
X7 xtia_mh xtia_zh0 vss rsil l=31u w=0.5u
X8 out ig vss vss sg13_lv_nmos w=4u l=0.13u
X9 out pg xtia_vp vdd sg13_lv_pmos w=2u l=0.13u
X10 vdd enh xtia_vp vss sg13_hv_nmos w=10u l=0.45u
X11 pg net_2 vss rhigh l=30.8u w=0.5u
X12 net_2 vbp vss rhigh l=30.8u w=0.5u
X13 pg ig cap_cmim l=26u w=26u
X14 vss vss vss rsil l=31u w=0.5u
Rfloat0 net_3 0 1e15
.ends vtia_core

.subckt vtia_wakeup in out pg vbp pre vss
xmpb vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrref vbp ref vss rppd w=2u l=30u b=0
xmsw ref en vss vss sg13_lv_nmos w=4u l=0.13u
xpgn pg pre vbp vss sg13_lv_nmos w=4u l=0.13u    ; precharge of the pmos gate
xrfbn rfsb rfs vss vss sg13_lv_nmos w=0.5u l=0.13u
xpon out pre vpre vss sg13_lv_nmos w=4u l=0.13u
.ends vtia_wakeup
