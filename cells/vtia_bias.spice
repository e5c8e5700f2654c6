.subckt vtia_bias vbp ibc pre en vdd vss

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
* rises; this cancels the sinks' rise with vbp, which follows vdd. it is rhigh because the
* same value in rppd, 777 um2 of poly, loaded x and slowed the loop
xr x vss vss rppd w=0.5u l=96.8u b=0                        ; 50 kohm, 8.8 uA at typ
xrv rtop x vss rhigh w=0.5u l=260u b=0                      ; 0.84 Mohm at typ, sets the supply slope
xrvsw rtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u            ; opens xrv in power-down
xm2 y x vss vss sg13_lv_nmos w=1.4u l=2.8u                  ; strong inversion, flattest over corners; area for flicker
xgain gate y gainfoot vss sg13_lv_nmos w=2u l=0.5u          ; inverts y onto the gate line
xgatediode gate gate ps vdd sg13_lv_pmos w=0.7u l=1.5u ng=2 ; load of xgain, about 4 uA; its noise is inside the loop
xmiller y zero cap_cmim w=8.5u l=8.5u                       ; 0.1 pF, splits the y and gate poles
xzero zero gate vss rppd w=0.5u l=96u b=0                   ; 50 kohm, damps the loop at slow and cold; 25 kohm left the sink 1 % high at 50 ns at slow

* second gain stage, on only while pre is high
* the charging leg puts four times the mirror's gate area on the gate line; twice the gain
* stage and twice the diode keep the gate pole in place, and at the same gain the line does
* not move when they switch off
xgainpre gate y gainfootpre vss sg13_lv_nmos w=4u l=0.5u    ; twice xgain
* pre is high in power-down, so the stage's foot also needs en: on pre alone it fought
* xgateoff there and drew 169 ua at fast and 85 c
xgainfootpre gainfootpre pre gainfootpren vss sg13_lv_nmos w=2u l=0.13u ; twice xgainfoot
xgainfootpren gainfootpren en vss vss sg13_lv_nmos w=4u l=0.13u ; twice xgainfootpre, adds half its drop
xgatediodepre gate gate diodepre vdd sg13_lv_pmos w=1.4u l=1.5u ng=4 ; twice xgatediode
xdiodepreon diodepre preb ps vdd sg13_lv_pmos w=4u l=0.13u ; small drop at 8 uA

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
xsink vbp nd sinks vss sg13_lv_nmos w=48u l=3u ng=24        ; 24 units, 72 uA; 25 put the channel at 3.03 mw at fast
xrsink sinks nf vss rppd w=12u l=64.1u b=0                  ; 24 units
xsinkc ibc nd sinkcs vss sg13_lv_nmos w=16u l=3u ng=8       ; eight units, 24 uA
xrsinkc sinkcs nf vss rppd w=4u l=64.1u b=0                 ; eight units

* precharge group, on only while pre is high
* the extra sinks are copies of xsink on their own gate np, tied to nd while pre is high;
* the charging leg adds eight times xp4's current into nd and np so the sink gates charge
* faster. it has its own head switch: on ps its 96 uA dropped ps by 24 mv at slow, and the
* loop had to follow ps back up after pre
xsinkp sp np sinkps vss sg13_lv_nmos w=126u l=3u ng=63      ; 63 of the 72 units, drains at vbp so the ratio holds
xrsinkp sinkps nfp vss rppd w=31.5u l=64.1u b=0             ; 63 units
xsinkps vbp pre2 sp vss sg13_lv_nmos w=14u l=0.13u          ; drain switch; at half the width they lost 2 % at cold
xsinktail sptail np sinktails vss sg13_lv_nmos w=18u l=3u ng=9 ; the other nine units
xrsinktail sinktails nfp vss rppd w=4.5u l=64.1u b=0        ; nine units
xsinktails vbp preslow sptail vss sg13_lv_nmos w=2u l=0.13u ; drain switch of the nine, same density
xpc np gatep sc sc sg13_lv_pmos w=96u l=1u ng=48           ; eight times xp4
xrpc pc sc vdd rppd w=24u l=336.5u b=0                      ; 48 units
xmdc np np mdcs vss sg13_lv_nmos w=64u l=3u ng=32           ; eight times xmd
xrmdc mdcs nfp vss rppd w=16u l=64.1u b=0                   ; 32 units
xtgn gatep pre gate vss sg13_lv_nmos w=1u l=0.13u           ; small, little charge onto the gate line
xtgp gatep preb gate vdd sg13_lv_pmos w=2u l=0.13u          ; passes the gate line at cold
xpcoff gatep pre vdd vdd sg13_lv_pmos w=1u l=0.13u          ; fast, the leg stops with pre
xshort nd pre np vss sg13_lv_nmos w=4u l=0.13u              ; nd lagged np by 7 mv at 1u
xdummy nd preb nd vss sg13_lv_nmos w=2u l=0.13u             ; half of xshort, cancels its charge
xnpoff np preb2 vss vss sg13_lv_nmos w=0.5u l=0.3u          ; on preb2, so xshort opens first

* slow release of the tail sinks
* the extra stacks of the load keep pushing charge into vbp for some ns after their switch
* opens; most extra sinks stop with pre, and nine units on a switch that closes slowly take
* that charge. all 75 on the slow switch doubled the stack's current for 2 ns, all 75 on
* pre cut it by 20 %
xslowp preslow preb vdd vdd sg13_lv_pmos w=1u l=0.13u       ; fast on
xslown preslow preb vss vss sg13_lv_nmos w=0.15u l=20u      ; weak, sets the release ramp

* power-down holds
xhead ps enb vdd vdd sg13_lv_pmos w=96u l=0.5u              ; long, leaks 0.3 na/um
xheadc pc enb vdd vdd sg13_lv_pmos w=264u l=0.5u            ; same drop as xhead at the leg's 96 uA
xfoot nf en vss vss sg13_lv_nmos w=12u l=0.13u              ; 111 uA
xfootp nfp pre vss vss sg13_lv_nmos w=30u l=0.13u           ; about the current density of xfoot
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

.ends vtia_bias
