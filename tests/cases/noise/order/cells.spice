.subckt vtia_core in ig out pg vbp tg0 vdd vss
xtia in ig out pg vbp tg0 vdd vss vtia_tia
.ends vtia_core

.subckt vtia_tia in ig out pg vbp tg0 vdd vss
xrha in mh vss rsil w=0.5u l=31u b=0
xth0 mh tg0 out vss sg13_hv_nmos w=3u l=0.45u
xrla in ml vss rsil w=0.5u l=31u b=0
xrb pg vbp vss rhigh w=0.5u l=154u b=0
xbias mh vbp vss vbias
.ends vtia_tia

* a strip on mh and a gate-resistor strip, both setting vbp
.subckt vbias mh vbp vss
xrs mh bx vss rsil w=0.5u l=31u b=0
xr bx vbp vss rhigh w=0.5u l=30u b=0
.ends vbias

.subckt vtia_wakeup pg vbp rfs vdd vss
xmpb2 vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.13u
xrfp pg rfsb vbp vdd sg13_lv_pmos w=2u l=0.13u
xrfbn rfsb rfs vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends vtia_wakeup
