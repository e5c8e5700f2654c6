.subckt vtia_switch x out range gate en vdd vddio vss

* range and enable
xpg1 on_b range vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpg2 on_b en vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xng1 on_b range ng vss sg13_lv_nmos w=2u l=0.13u
xng2 ng en vss vss sg13_lv_nmos w=2u l=0.13u
xpo on on_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xno on on_b vss vss sg13_lv_nmos w=2u l=0.13u

* range switch
xsr on gate vdd vddio vss vtia_shifter
xsw x gate out vss sg13_hv_nmos w=80u l=0.45u ng=8 ; 31 ohm at slow, 21 ohm at typ
.ends vtia_switch
