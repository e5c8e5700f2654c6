.subckt vtia_divider vpre vth en vss

* divider, 116 kohm
xrtop vpre vth vss rppd w=1u l=278u b=0                  ; 71.8 kohm, 4.7 uA from vpre
xrbot vth foot vss rppd w=1u l=170u b=0                  ; 43.9 kohm, with the comparator's 307 kohm leg vth sits at 0.35 vpre
xnen foot en vss vss sg13_lv_nmos w=2u l=0.13u           ; about 0.6 kohm, 1% of the lower leg

* the comparator's input pair kicks vth on a fast step, so vth is held by a cap (12 ns with the divider)
xchold vth vss cap_cmim w=18u l=18u                      ; 0.5 pF

xwvth vth vss cparasitic c=10f
xwfoot foot vss cparasitic c=2f
.ends vtia_divider
