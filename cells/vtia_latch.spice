.subckt vtia_latch set rel en range vdd vss

* release inverter
xprel reln rel vdd vdd sg13_lv_pmos w=2u l=0.13u
xnrel reln rel vss vss sg13_lv_nmos w=0.4u l=0.13u

* set or hold, gated by en and reln
* qn = not((set or range) and en and reln), so rel high or en low always wins
xpset hold set vdd vdd sg13_lv_pmos w=2u l=0.13u
xpkeep qn range hold vdd sg13_lv_pmos w=2u l=0.13u
xpen qn en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpreln qn reln vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnset qn set mid vss sg13_lv_nmos w=3u l=0.13u           ; three in series, 0.17 ns at slow
xnkeep qn range mid vss sg13_lv_nmos w=3u l=0.13u
xnen mid en tail vss sg13_lv_nmos w=3u l=0.13u
xnreln tail reln vss vss sg13_lv_nmos w=3u l=0.13u

* output
xpout range qn vdd vdd sg13_lv_pmos w=4u l=0.13u         ; 10 fF shifter input and wire
xnout range qn vss vss sg13_lv_nmos w=1.5u l=0.13u

xwqn qn vss cparasitic c=2f
xwrange range vss cparasitic c=10f
xwreln reln vss cparasitic c=2f
.ends vtia_latch
