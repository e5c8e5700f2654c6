.subckt vtia_wakeup in out pg vbp vpre pre rfs en vdd vss

* control inverters
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xprbn preb pre vss vss sg13_lv_nmos w=1u l=0.13u
xprbp preb pre vdd vdd sg13_lv_pmos w=2u l=0.13u
xrfbn rfsb rfs vss vss sg13_lv_nmos w=0.5u l=0.13u
xrfbp rfsb rfs vdd vdd sg13_lv_pmos w=1u l=0.13u
xbsp1 boostb pre vdd vdd sg13_lv_pmos w=1u l=0.13u
xbsp2 boostb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xbsn1 boostb pre bsn vss sg13_lv_nmos w=1u l=0.13u
xbsn2 bsn en vss vss sg13_lv_nmos w=1u l=0.13u

* bias diode
* eight of the inverter's own 2 um fingers in series track its threshold and saturation
* over the corners within 8 %, and the 33 um2 of gate cut the flicker at vbp seven times
xtopa topa enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4   ; matches the pre legs' switch drop
* stack a, typed out by cells/wakeup_stacks.py
xmpba1 vbp vbp as1 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpba2 as1 vbp as2 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpba3 as2 vbp as3 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpba4 as3 vbp as4 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpba5 as4 vbp as5 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpba6 as5 vbp as6 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpba7 as6 vbp as7 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpba8 as7 vbp topa vdd sg13_lv_pmos w=32u l=0.13u ng=16

* pre-only columns
* three more stacks carry the sink's pre leg, so vbp keeps its level while its impedance
* falls four times and xcc's charge moves within the precharge
xtopb topb boostb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* stack b, typed out by cells/wakeup_stacks.py
xmpbb1 vbp vbp bs1 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbb2 bs1 vbp bs2 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbb3 bs2 vbp bs3 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbb4 bs3 vbp bs4 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbb5 bs4 vbp bs5 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbb6 bs5 vbp bs6 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbb7 bs6 vbp bs7 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbb8 bs7 vbp topb vdd sg13_lv_pmos w=32u l=0.13u ng=16
xtopc topc boostb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* stack c, typed out by cells/wakeup_stacks.py
xmpbc1 vbp vbp cs1 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbc2 cs1 vbp cs2 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbc3 cs2 vbp cs3 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbc4 cs3 vbp cs4 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbc5 cs4 vbp cs5 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbc6 cs5 vbp cs6 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbc7 cs6 vbp cs7 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbc8 cs7 vbp topc vdd sg13_lv_pmos w=32u l=0.13u ng=16
xtopd topd boostb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* stack d, typed out by cells/wakeup_stacks.py
xmpbd1 vbp vbp ds1 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbd2 ds1 vbp ds2 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbd3 ds2 vbp ds3 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbd4 ds3 vbp ds4 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbd5 ds4 vbp ds5 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbd6 ds5 vbp ds6 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbd7 ds6 vbp ds7 vdd sg13_lv_pmos w=32u l=0.13u ng=16
xmpbd8 ds7 vbp topd vdd sg13_lv_pmos w=32u l=0.13u ng=16

* power-down
* vbp, pg, in and out all rest at vss, so xcc holds almost its working charge and the
* precharge need not move 2 pC through the replica
xoff vbp enb vss vss sg13_lv_nmos w=1u l=0.13u

* replica inverter
xmpr vpre vbp rtop vdd sg13_lv_pmos w=2u l=0.13u         ; one finger of 32
xmprs rtop enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2     ; off in power-down, 32 times the header's 10 ohm
xmnr vpre vpre vss vss sg13_lv_nmos w=4u l=0.13u         ; one finger of 32, vpre at the trip point

* precharge of in and out
* with in and out both on vpre the inverter is diode-connected at its own trip point,
* so release starts within a few mV of the operating point
* xpin and xpip are three times the first cut's: a 1 mA window that ends 5 ns before the
* release moves in, and through xcc pg and vbp, less, so the stored bias is nearer its level
xpin in pre vpre vss sg13_lv_nmos w=12u l=0.13u
xpip in preb vpre vdd sg13_lv_pmos w=24u l=0.13u
xpon out pre vpre vss sg13_lv_nmos w=4u l=0.13u
xpop out preb vpre vdd sg13_lv_pmos w=8u l=0.13u

* precharge of the pmos gate
xpgn pg pre vbp vss sg13_lv_nmos w=12u l=0.13u           ; holds pg on vbp against that window's kick
xpgp pg preb vbp vdd sg13_lv_pmos w=24u l=0.13u

* bias refresh
* the rppd leg on the gate side lengthens the time constant, so the refresh samples the bias
* reference's wideband noise on vbp over a narrower band, and it smooths the switch's edges;
* a longer leg corrects pg more slowly after the wake (wake_train)
xrfr pg rfv vss rppd w=1u l=10u b=0                      ; 2.7 kohm; 2.2 kohm left 19.8 na of refresh step at fast
xrfn rfv rfs vbp vss sg13_lv_nmos w=1u l=0.13u            ; small, so its edges move pg little
xrfp rfv rfsb vbp vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
xwvpre vpre vss cparasitic c=20f
xwvbp vbp vss cparasitic c=20f
xwpre preb vss cparasitic c=5f
.ends vtia_wakeup
