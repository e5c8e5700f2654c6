.subckt vtia_tia in ig out x pg vbp en enh tg0 tg1 tg2 vdd vss

* clamp control
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* header
* an hv nmos driven to vddio cuts the inverter from vdd in power-down, so neither
* inverter device can leak through out, the feedback legs and the clamp
xhdr vdd enh vp vss sg13_hv_nmos w=400u l=0.45u ng=40    ; about 10 ohm, 20 mV at 2 mA

* inverter
xmn out ig vss vss sg13_lv_nmos w=128u l=0.13u ng=32    ; 1.5 mA near vgs 0.55 V, 12 uA/um
xmp out pg vp vdd sg13_lv_pmos w=64u l=0.13u ng=32      ; 20 times the stack diode, 2 um fingers

* pmos gate coupling
xcc pg ig cap_cmim w=37u l=37u                          ; 2 pF, halves the kT/C of the gate
xrb pg vbp vss rhigh w=0.5u l=154u b=0                   ; 0.5 Mohm, corner 0.15 MHz with xcc

* high range
* every element is built from one rsil strip, 0.5 x 31 um, 435 ohm at typ with its two
* contact heads, so the array interdigitates strips of one size. the trim legs tap the
* network at mh and weigh 1, 2 and 4, and codes 0 to 7 lower r_h by 1.43 times
xrha in mh vss rsil w=0.5u l=31u b=0                     ; main, one strip
xrhb1 mh hb vss rsil w=0.5u l=31u b=0                    ; main, two strips
xrhb2 hb out vss rsil w=0.5u l=31u b=0
* legs of r_h, typed out by cells/tia_strips.py
xrh0_1 mh h0_1 vss rsil w=0.5u l=31u b=0                 ; 16 strips
xrh0_2 h0_1 h0_2 vss rsil w=0.5u l=31u b=0
xrh0_3 h0_2 h0_3 vss rsil w=0.5u l=31u b=0
xrh0_4 h0_3 h0_4 vss rsil w=0.5u l=31u b=0
xrh0_5 h0_4 h0_5 vss rsil w=0.5u l=31u b=0
xrh0_6 h0_5 h0_6 vss rsil w=0.5u l=31u b=0
xrh0_7 h0_6 h0_7 vss rsil w=0.5u l=31u b=0
xrh0_8 h0_7 h0_8 vss rsil w=0.5u l=31u b=0
xrh0_9 h0_8 h0_9 vss rsil w=0.5u l=31u b=0
xrh0_10 h0_9 h0_10 vss rsil w=0.5u l=31u b=0
xrh0_11 h0_10 h0_11 vss rsil w=0.5u l=31u b=0
xrh0_12 h0_11 h0_12 vss rsil w=0.5u l=31u b=0
xrh0_13 h0_12 h0_13 vss rsil w=0.5u l=31u b=0
xrh0_14 h0_13 h0_14 vss rsil w=0.5u l=31u b=0
xrh0_15 h0_14 h0_15 vss rsil w=0.5u l=31u b=0
xrh0_16 h0_15 zh0 vss rsil w=0.5u l=31u b=0
xrh1_1 mh h1_1 vss rsil w=0.5u l=31u b=0                 ; 8 strips
xrh1_2 h1_1 h1_2 vss rsil w=0.5u l=31u b=0
xrh1_3 h1_2 h1_3 vss rsil w=0.5u l=31u b=0
xrh1_4 h1_3 h1_4 vss rsil w=0.5u l=31u b=0
xrh1_5 h1_4 h1_5 vss rsil w=0.5u l=31u b=0
xrh1_6 h1_5 h1_6 vss rsil w=0.5u l=31u b=0
xrh1_7 h1_6 h1_7 vss rsil w=0.5u l=31u b=0
xrh1_8 h1_7 zh1 vss rsil w=0.5u l=31u b=0
xrh2_1 mh h2_1 vss rsil w=0.5u l=31u b=0                 ; 4 strips
xrh2_2 h2_1 h2_2 vss rsil w=0.5u l=31u b=0
xrh2_3 h2_2 h2_3 vss rsil w=0.5u l=31u b=0
xrh2_4 h2_3 zh2 vss rsil w=0.5u l=31u b=0
xth0 zh0 tg0 out vss sg13_hv_nmos w=3u l=0.45u             ; 8 % of its leg
xth1 zh1 tg1 out vss sg13_hv_nmos w=6u l=0.45u
xth2 zh2 tg2 out vss sg13_hv_nmos w=12u l=0.45u

* low range, closed to out by the range switch at x
* the same strips at half the resistance, so r_l tracks r_h at every code
xrla1 in ml vss rsil w=0.5u l=31u b=0                    ; main, two strips in parallel
xrla2 in ml vss rsil w=0.5u l=31u b=0
xrlb1 ml lb vss rsil w=0.5u l=31u b=0                    ; main, two by two strips
xrlb2 ml lb vss rsil w=0.5u l=31u b=0
xrlb3 lb x vss rsil w=0.5u l=31u b=0
xrlb4 lb x vss rsil w=0.5u l=31u b=0
* legs of r_l, typed out by cells/tia_strips.py
xrl0_1 ml l0_1 vss rsil w=0.5u l=31u b=0                 ; 8 strips
xrl0_2 l0_1 l0_2 vss rsil w=0.5u l=31u b=0
xrl0_3 l0_2 l0_3 vss rsil w=0.5u l=31u b=0
xrl0_4 l0_3 l0_4 vss rsil w=0.5u l=31u b=0
xrl0_5 l0_4 l0_5 vss rsil w=0.5u l=31u b=0
xrl0_6 l0_5 l0_6 vss rsil w=0.5u l=31u b=0
xrl0_7 l0_6 l0_7 vss rsil w=0.5u l=31u b=0
xrl0_8 l0_7 zl0 vss rsil w=0.5u l=31u b=0
xrl1_1 ml l1_1 vss rsil w=0.5u l=31u b=0                 ; 4 strips
xrl1_2 l1_1 l1_2 vss rsil w=0.5u l=31u b=0
xrl1_3 l1_2 l1_3 vss rsil w=0.5u l=31u b=0
xrl1_4 l1_3 zl1 vss rsil w=0.5u l=31u b=0
xrl2_1 ml l2_1 vss rsil w=0.5u l=31u b=0                 ; 2 strips
xrl2_2 l2_1 zl2 vss rsil w=0.5u l=31u b=0
xtl0 zl0 tg0 x vss sg13_hv_nmos w=6u l=0.45u
xtl1 zl1 tg1 x vss sg13_hv_nmos w=12u l=0.45u
xtl2 zl2 tg2 x vss sg13_hv_nmos w=24u l=0.45u

* power-down clamp
xclamp in enb vss vss sg13_lv_nmos w=4u l=0.13u          ; 10 uA base at a few mV
.ends vtia_tia
