.subckt vtia_bias vbp ibc pre en vdd vss

* inverter bias
xrref vbp ref vss rppd w=2u l=48u b=0                    ; 6.2 kohm, 85 uA at typ
xmsw ref en vss vss sg13_lv_nmos w=4u l=0.13u
xrrefp vbp refp vss rppd w=6u l=48u b=0                  ; three times the sink while pre is high
xmswp refp pre refq vss sg13_lv_nmos w=12u l=0.13u
xmswq refq en vss vss sg13_lv_nmos w=12u l=0.13u

* comparator bias
xrbias ibc rfoot vss rppd w=1u l=62u b=0                 ; 16 kohm, 27 uA at typ
xnbias rfoot en vss vss sg13_lv_nmos w=2u l=0.13u
.ends vtia_bias
