.subckt vtia_comparator out vth set ibc en vdd vss

* enable
xpenb enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnenb enb en vss vss sg13_lv_nmos w=0.4u l=0.13u

* bias
xpbias ibc ibc vdd vdd sg13_lv_pmos w=2u l=0.5u          ; unit finger of the tail
xpoff ibc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* input pair
* mirrors match only finger for finger in this kit, so every mirror keeps the unit finger of its diode
xptail src ibc vdd vdd sg13_lv_pmos w=26u l=0.5u ng=13   ; 13 units, 320 uA at typ
xpin left out src src sg13_lv_pmos w=24u l=0.35u ng=4    ; 8.4 um2, and long enough that dl mismatch fades
xpref right vth src src sg13_lv_pmos w=24u l=0.35u ng=4
xpbleedl left ibc vdd vdd sg13_lv_pmos w=0.5u l=0.5u     ; keeps the idle side near threshold
xpbleedr right ibc vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xnleft left left vss vss sg13_lv_nmos w=12u l=0.5u ng=4  ; low enough for the pair to stay saturated at cold
xnright right right vss vss sg13_lv_nmos w=12u l=0.5u ng=4

* current-mirror output, gain 2
xnup mirror left vss vss sg13_lv_nmos w=24u l=0.5u ng=8
xpmd mirror mirror vdd vdd sg13_lv_pmos w=32u l=0.35u ng=4 ; the mirrors' mismatch reaches the input at unit gain
xpup second mirror vdd vdd sg13_lv_pmos w=32u l=0.35u ng=4
xndown second right vss vss sg13_lv_nmos w=24u l=0.5u ng=8

* power-down holds
xpmoff mirror en vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; a floating mirror diode leaks 0.3 uA at ff, 85 C
xnoff second enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* output, set low while en is low
xptrip1 trip second vdd vdd sg13_lv_pmos w=1u l=0.13u
xptrip2 trip en vdd vdd sg13_lv_pmos w=1u l=0.13u
xntrip1 trip second stack vss sg13_lv_nmos w=2u l=0.13u  ; low threshold, trips early on the rising edge
xntrip2 stack en vss vss sg13_lv_nmos w=2u l=0.13u
xpset set trip vdd vdd sg13_lv_pmos w=3u l=0.13u
xnset set trip vss vss sg13_lv_nmos w=1u l=0.13u

* hysteresis
* the leg pulls vth down until the comparator trips and is then opened,
* so the step is a fixed fraction of vth and tracks vpre (17 to 19 mv)
xnhys sink trip vss vss sg13_lv_nmos w=2u l=0.13u        ; 1 kohm against 307 kohm
xrhys1 vth hys1 vss rppd w=0.5u l=99.5u b=0            ; 307 kohm in six strips, same material as the divider
xrhys2 hys1 hys2 vss rppd w=0.5u l=99.5u b=0
xrhys3 hys2 hys3 vss rppd w=0.5u l=99.5u b=0
xrhys4 hys3 hys4 vss rppd w=0.5u l=99.5u b=0
xrhys5 hys4 hys5 vss rppd w=0.5u l=99.5u b=0
xrhys6 hys5 sink vss rppd w=0.5u l=99.5u b=0
.ends vtia_comparator
