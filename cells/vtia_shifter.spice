.subckt vtia_shifter a y vdd vddio vss

* input phase
xpi ab a vdd vdd sg13_lv_pmos w=2u l=0.13u
xni ab a vss vss sg13_lv_nmos w=1u l=0.13u

* pull-downs, lv under hv cascodes
* the cascode gate sits at vdd, so it sees only vdd minus its threshold and must be wide
xca na vdd ma vss sg13_hv_nmos w=16u l=0.45u ng=4 ; na falls in 0.2 ns at slow
xla ma a vss vss sg13_lv_nmos w=5u l=0.13u ; 2.5x the cascode's current
xcb nb vdd mb vss sg13_hv_nmos w=16u l=0.45u ng=4
xlb mb ab vss vss sg13_lv_nmos w=5u l=0.13u

* self-limited pull-ups
* each pull-up pair is cut by its own node's buffered copy once the node is high,
* so a pull-down fights only the keeper
xpa pa nb vddio vddio sg13_hv_pmos w=3u l=0.45u ; na rise sets the gate fall
xqa na d2 pa vddio sg13_hv_pmos w=3u l=0.45u
xpb pb na vddio vddio sg13_hv_pmos w=2u l=0.45u
xqb nb e2 pb vddio sg13_hv_pmos w=2u l=0.45u
xka na nb vddio vddio sg13_hv_pmos w=0.5u l=1u ; keeper, also lifts na on a vdd-first ramp
xkb nb na vddio vddio sg13_hv_pmos w=0.5u l=1u

* wake low without vdd
* pg follows vddio through the cap while vdd is absent and holds nb and d1 low until
* the pair has resolved, then vdd clears it, so it draws no current once both rails are up
xcp vddio pg cap_cmim w=4u l=4u ; 24 fF against a few fF on pg
xnr pg vdd vss vss sg13_hv_nmos w=0.3u l=0.45u
xnf nb pg vss vss sg13_hv_nmos w=1u l=0.45u
xnd d1 pg vss vss sg13_hv_nmos w=1u l=0.45u
xnh nb na vss vss sg13_hv_nmos w=0.3u l=4u ; weak, off as na falls

* b-side cut-off copy
xpe1 e1 nb vddio vddio sg13_hv_pmos w=0.5u l=0.45u
xne1 e1 nb vss vss sg13_hv_nmos w=0.3u l=0.45u
xpe2 e2 e1 vddio vddio sg13_hv_pmos w=0.5u l=0.45u
xne2 e2 e1 vss vss sg13_hv_nmos w=0.3u l=0.45u

* driver, skewed for the rising output
xp1 d1 na vddio vddio sg13_hv_pmos w=5u l=0.45u ; trips early on na falling
xn1 d1 na vss vss sg13_hv_nmos w=1u l=0.45u
xp2 d2 d1 vddio vddio sg13_hv_pmos w=5u l=0.45u
xn2 d2 d1 vss vss sg13_hv_nmos w=5u l=0.45u
xp3 y d2 vddio vddio sg13_hv_pmos w=28u l=0.45u ng=4 ; 137 fF switch gate plus wire
xn3 y d2 vss vss sg13_hv_nmos w=10u l=0.45u ng=2

.ends vtia_shifter
