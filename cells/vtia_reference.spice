.subckt vtia_reference vbp ibc pre en vdd vss

* control inverters
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u            ; logic only
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u              ; logic only
xprbn preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u          ; logic only
xprbp preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u            ; logic only
xpr2n pre2 preb vss vss sg13_lv_nmos w=0.5u l=0.13u         ; logic only
xpr2p pre2 preb vdd vdd sg13_lv_pmos w=1u l=0.13u           ; logic only
xpr3n preb2 pre2 vss vss sg13_lv_nmos w=0.5u l=0.13u        ; logic only
xpr3p preb2 pre2 vdd vdd sg13_lv_pmos w=1u l=0.13u          ; logic only

* reference loop, i = vgs(xm2)/xr less the current of xrv
* xp1 drives xr directly and xgain turns y into the gate line, so no diode sits above x
* and the mirror has room for its degeneration at 1.08 v. xrv takes current from x as vdd
* rises; this cancels the sinks' rise with vbp, which follows vdd
xr x vss vss rppd w=0.5u l=96.8u b=0                        ; 50 kohm, 8.8 uA at typ
xrv rtop x vss rppd w=0.5u l=1554u b=0                      ; 0.8 Mohm, sets the supply slope
xrvsw rtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u            ; opens xrv in power-down
xm2 y x vss vss sg13_lv_nmos w=1.4u l=2.8u                  ; strong inversion, flattest over corners; area for flicker
xgain gate y gainfoot vss sg13_lv_nmos w=2u l=0.5u          ; inverts y onto the gate line
xgatediode gate gate ps vdd sg13_lv_pmos w=0.7u l=1.5u ng=2 ; load of xgain, about 4 uA; its noise is inside the loop
xmiller y gate cap_cmim w=12u l=12u                         ; 0.2 pF, splits the y and gate poles

* degenerated pmos mirror, 0.3 v across each resistor
* units of 2u/1u with a 0.5u/336u rppd each; bulks on their sources against body effect
xp1 x gate s1 s1 sg13_lv_pmos w=8u l=1u ng=4               ; four units, the reference current
xr1 ps s1 vdd rppd w=2u l=336.5u b=0                        ; four units
xp2 y gate s2 s2 sg13_lv_pmos w=4u l=1u ng=2               ; two units, half the current into xm2
xr2 ps s2 vdd rppd w=1u l=336.5u b=0                        ; two units
xp4 nd gate s4 s4 sg13_lv_pmos w=12u l=1u ng=6             ; six units, 12 uA to the output diode
xr4 ps s4 vdd rppd w=3u l=336.5u b=0                        ; six units

* output diode and sinks, 0.1 v across each resistor
* units of 2u/3u at 3 uA with a 0.5u/64u rppd each; 0.1 v is what the sink keeps at cold,
* where vbp is 0.29 v
xmd nd nd mds vss sg13_lv_nmos w=8u l=3u ng=4               ; four units
xrmd mds nf vss rppd w=2u l=64.1u b=0                       ; four units
xsink vbp nd sinks vss sg13_lv_nmos w=50u l=3u ng=25        ; 25 units, 75 uA
xrsink sinks nf vss rppd w=12.5u l=64.1u b=0                ; 25 units
xsinkc ibc nd sinkcs vss sg13_lv_nmos w=16u l=3u ng=8       ; eight units, 24 uA
xrsinkc sinkcs nf vss rppd w=4u l=64.1u b=0                 ; eight units

* precharge group, on only while pre is high
* the extra sinks are copies of xsink on their own gate np, tied to nd while pre is high;
* the charging leg adds twice xp4's current into nd and np so the sink gates charge faster
xsinkp sp np sinkps vss sg13_lv_nmos w=150u l=3u ng=75      ; three times xsink, drains at vbp so the ratio holds
xrsinkp sinkps nfp vss rppd w=37.5u l=64.1u b=0             ; 75 units
xsinkps vbp preslow sp vss sg13_lv_nmos w=8u l=0.13u        ; drain switch, cuts the extra sinks at once
xpc np gatep sc sc sg13_lv_pmos w=24u l=1u ng=12           ; twice xp4
xrpc ps sc vdd rppd w=6u l=336.5u b=0                       ; twelve units
xmdc np np mdcs vss sg13_lv_nmos w=16u l=3u ng=8            ; twice xmd
xrmdc mdcs nfp vss rppd w=4u l=64.1u b=0                    ; eight units
xtgn gatep pre gate vss sg13_lv_nmos w=1u l=0.13u           ; small, little charge onto the gate line
xtgp gatep preb gate vdd sg13_lv_pmos w=2u l=0.13u          ; passes the gate line at cold
xpcoff gatep pre vdd vdd sg13_lv_pmos w=0.5u l=1u           ; slow, so the gate opens first
xshort nd pre np vss sg13_lv_nmos w=1u l=0.13u              ; carries no current once settled
xdummy nd preb nd vss sg13_lv_nmos w=0.5u l=0.13u           ; half of xshort, cancels its charge
xnpoff np preb2 vss vss sg13_lv_nmos w=0.5u l=0.3u          ; on preb2, so xshort opens first

* slow release of the drain switch
* the extra stacks of the load keep pushing charge into vbp for some ns after their switch
* opens; a drain switch that closes slowly takes part of it
xslowp preslow preb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; fast on
xslown preslow preb vss vss sg13_lv_nmos w=0.15u l=6u       ; weak, sets the release ramp

* power-down holds
xhead ps enb vdd vdd sg13_lv_pmos w=24u l=0.5u              ; long, leaks 0.3 na/um
xfoot nf en vss vss sg13_lv_nmos w=12u l=0.13u              ; 111 uA
xfootp nfp pre vss vss sg13_lv_nmos w=24u l=0.13u           ; same drop at twice the current
xgainfoot gainfoot en vss vss sg13_lv_nmos w=1u l=0.13u     ; stops xgain while the gate line is held high
xgateoff gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; minimum
xndoff nd enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; minimum

* start-up
* xstart also holds y high through power-down
xstart y s vdd vdd sg13_lv_pmos w=0.15u l=1u                ; weak, just lifts y past xgain's threshold
xsense s gate ssense ssense sg13_lv_pmos w=2u l=1u          ; one unit, 2 uA, outruns xsload at every corner
xrsense ps ssense vdd rppd w=0.5u l=336.5u b=0              ; one unit
xsload s vss vss rhigh w=0.5u l=370u b=0                    ; 1 Mohm, holds s low from the first 0.1 v of the supply ramp
xgatekeep gate s ps vdd sg13_lv_pmos w=1u l=0.5u            ; holds the gate line through the supply ramp; loses to xgain
xsbn sb s vss vss sg13_lv_nmos w=0.5u l=0.13u               ; logic only
xsbp sb s vdd vdd sg13_lv_pmos w=1u l=0.13u                 ; logic only
xykeep y sb ykeep vss sg13_lv_nmos w=0.15u l=20u            ; holds y against xmiller through the ramp; loses to xstart
xykeepen ykeep en vss vss sg13_lv_nmos w=0.5u l=0.13u       ; off in power-down, where xstart holds y high

.ends vtia_reference
