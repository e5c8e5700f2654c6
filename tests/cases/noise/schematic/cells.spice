.subckt vtia_core in ig out pg vbp enh tg0 gate vdd vss
xtia in ig out x pg vbp enh tg0 vdd vss vtia_tia
xswitch x out gate vss vtia_switch
.ends vtia_core

.subckt vtia_tia in ig out x pg vbp enh tg0 vdd vss
xhdr vdd enh vp vss sg13_hv_nmos w=400u l=0.45u ng=40
xmn out ig vss vss sg13_lv_nmos w=128u l=0.13u ng=32
xmp out pg vp vdd sg13_lv_pmos w=64u l=0.13u ng=32
xcc pg ig cap_cmim w=26u l=26u
xrb pg vbp vss rhigh w=0.5u l=154u b=0
xrha in mh vss rsil w=0.5u l=31u b=0
xrhb1 mh hb vss rsil w=0.5u l=31u b=0
xrhb2 hb out vss rsil w=0.5u l=31u b=0
xrh0_1 mh zh0 vss rsil w=0.5u l=31u b=0
xth0 zh0 tg0 out vss sg13_hv_nmos w=3u l=0.45u
xrla in ml vss rsil w=0.5u l=31u b=0
xrlb ml x vss rsil w=0.5u l=31u b=0
.ends vtia_tia

.subckt vtia_switch x out gate vss
xsw x gate out vss sg13_hv_nmos w=80u l=0.45u ng=8
.ends vtia_switch

.subckt vtia_wakeup in out pg vbp pre vss
xmpb vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrref vbp ref vss rppd w=2u l=30u b=0
xmsw ref en vss vss sg13_lv_nmos w=4u l=0.13u
xpgn pg pre vbp vss sg13_lv_nmos w=4u l=0.13u
xrfbn rfsb rfs vss vss sg13_lv_nmos w=0.5u l=0.13u
xpon out pre vpre vss sg13_lv_nmos w=4u l=0.13u
.ends vtia_wakeup
