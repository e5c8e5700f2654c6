.subckt vtia_wakeup in out pg vbp vpre pre rfs en vdd vss

* control inverters
xenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xprbn preb pre vss vss sg13_lv_nmos w=1u l=0.13u
xprbp preb pre vdd vdd sg13_lv_pmos w=2u l=0.13u
xrfbn rfsb rfs vss vss sg13_lv_nmos w=0.5u l=0.13u
xrfbp rfsb rfs vdd vdd sg13_lv_pmos w=1u l=0.13u

* bias reference
xmpb vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; two fingers of the inverter pmos, 125 uA
xrref vbp ref vss rppd w=2u l=30u b=0                    ; 4 kohm
xmsw ref en vss vss sg13_lv_nmos w=4u l=0.13u            ; 20 mV at 125 uA
xoff vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; holds the mirror off in power-down

* replica inverter
xmpr vpre vbp vdd vdd sg13_lv_pmos w=2u l=0.13u          ; one finger of 32
xmnr vpre vpre vss vss sg13_lv_nmos w=4u l=0.13u         ; one finger of 32, vpre at the trip point

* precharge of in and out
* with in and out both on vpre the inverter is diode-connected at its own trip point,
* so release starts within a few mV of the operating point
xpin in pre vpre vss sg13_lv_nmos w=4u l=0.13u
xpip in preb vpre vdd sg13_lv_pmos w=8u l=0.13u
xpon out pre vpre vss sg13_lv_nmos w=4u l=0.13u
xpop out preb vpre vdd sg13_lv_pmos w=8u l=0.13u

* precharge of the pmos gate
xpgn pg pre vbp vss sg13_lv_nmos w=4u l=0.13u            ; with the diode, 1.5 ns into xcc
xpgp pg preb vbp vdd sg13_lv_pmos w=8u l=0.13u

* bias refresh
* a weaker switch, so a pulse that arrives early in the refresh still sees most of the pmos gm
xrfn pg rfs vbp vss sg13_lv_nmos w=1u l=0.13u            ; about 3 ns into xcc
xrfp pg rfsb vbp vdd sg13_lv_pmos w=2u l=0.13u

* wire loads
xwvpre vpre vss cparasitic c=20f
xwvbp vbp vss cparasitic c=20f
xwpre preb vss cparasitic c=5f
.ends vtia_wakeup
