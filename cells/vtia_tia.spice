.subckt vtia_tia in ig out x pg vbp en enh tg0 tg1 tg2 vdd vss

* clamp control
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* header
* an hv nmos driven to vddio cuts the inverter from vdd in power-down, so neither
* inverter device can leak through out, the feedback legs and the clamp
xhdr vdd enh vp vss sg13_hv_nmos w=400u l=0.45u ng=40    ; about 10 ohm, 20 mV at 2 mA

* inverter
xmn out ig vss vss sg13_lv_nmos w=128u l=0.13u ng=32    ; 2 mA near vgs 0.55 V, 15 uA/um
xmp out pg vp vdd sg13_lv_pmos w=64u l=0.13u ng=32      ; 16 times the bias diode, 2 um fingers

* pmos gate coupling
xcc pg ig cap_cmim w=26u l=26u                          ; 1 pF, 7 times the pmos gate
xrb pg vbp vss rhigh w=0.5u l=154u b=0                   ; 0.5 Mohm, corner 0.3 MHz with xcc

* high range
* half of r_h is tapped by the trim legs, so legs of a few r_h trim the whole network
* by 4 to 5 % a step, and codes 0 to 7 raise its conductance by 1.27 times
xrha in mh vss rsil w=1u l=91.8u b=0                     ; 638 ohm, r_h at code 0 is 1276 ohm
xrhb mh out vss rsil w=1u l=91.8u b=0
xrh0 mh zh0 vss rsil w=0.5u l=477.1u b=0                 ; 5.1 r_h
xrh1 mh zh1 vss rsil w=0.5u l=224.5u b=0                 ; 2.4 r_h
xrh2 mh zh2 vss rsil w=0.5u l=88.9u b=0                  ; 0.95 r_h
xth0 zh0 tg0 out vss sg13_hv_nmos w=3.5u l=0.45u         ; on-resistance under 10 % of its leg
xth1 zh1 tg1 out vss sg13_hv_nmos w=7.5u l=0.45u
xth2 zh2 tg2 out vss sg13_hv_nmos w=15u l=0.45u

* low range, closed to out by the range switch at x
xrla in ml vss rsil w=1u l=44.6u b=0                     ; 310 ohm, sized from z_l with the loop gain
xrlb ml x vss rsil w=1u l=44.6u b=0
xrl0 ml zl0 vss rsil w=0.5u l=231.8u b=0
xrl1 ml zl1 vss rsil w=0.5u l=109.1u b=0
xrl2 ml zl2 vss rsil w=0.5u l=43.2u b=0
xtl0 zl0 tg0 x vss sg13_hv_nmos w=7.5u l=0.45u
xtl1 zl1 tg1 x vss sg13_hv_nmos w=15u l=0.45u
xtl2 zl2 tg2 x vss sg13_hv_nmos w=30u l=0.45u

* power-down clamp
xclamp in enb vss vss sg13_lv_nmos w=4u l=0.13u          ; 10 uA base at a few mV

* wire loads
xwin in vss cparasitic c=20f
xwig ig vss cparasitic c=15f
xwout out vss cparasitic c=20f
xwx x vss cparasitic c=10f
xwmh mh vss cparasitic c=10f
xwml ml vss cparasitic c=10f
xwpg pg vss cparasitic c=10f
xwvp vp vss cparasitic c=30f
.ends vtia_tia
