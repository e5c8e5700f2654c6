vtia_switch level shifter, range switch and wake-up
.include $ROOT/cells/vtia_switch.spice

* supplies, vddio first on the main instance
vdd vdd 0 pwl(0 0 100n 0 200n {vdd})
vio vddio 0 pwl(0 0 100n {vddio})
vdrive vdrive 0 pwl(0 0 100n 0 200n {vdd})

* stimulus through kit buffers
* the first range pulse comes while en is still low and must leave the switch off
vrange prange 0 pwl(0 0 210n 0 210.1n {vdd} 220n {vdd} 220.1n 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0)
ven pen 0 pulse(0 {vdd} 250n 0.1n 0.1n 1u 2u)
vtrim ptrim 0 pulse(0 {vdd} 250n 0.1n 0.1n 1u 2u)
xbr range prange vdrive 0 sg13g2_buf_2
xbe en pen vdrive 0 sg13g2_buf_2
xbt0 trim0 ptrim vdrive 0 sg13g2_buf_2
xbt1 trim1 0 vdrive 0 sg13g2_buf_2
xbt2 trim2 ptrim vdrive 0 sg13g2_buf_2

* block under test
xdut x outpin range gate en vdd vddio 0 vtia_switch
xshiften en enh vdd vddio 0 vtia_shifter
xshift0 trim0 tg0 vdd vddio 0 vtia_shifter
xshift1 trim1 tg1 vdd vddio 0 vtia_shifter
xshift2 trim2 tg2 vdd vddio 0 vtia_shifter
cenh enh 0 2p
ctg0 tg0 0 30f
ctg1 tg1 0 30f
ctg2 tg2 0 30f

* low-range leg and output
xleg x in 0 rsil w=1u l=47.1u b=0
cin in 0 0.3p
rin in bias 10k
vbias bias 0 pwl(0 0 100n 0 200n 0.6)
vmeter outpin out 0
cout out 0 0.5p
rout out bias 20
iforce 0 x pwl(0 0 330n 0 331n 200u 340n 200u 341n 0)

* second instance, vdd first, all inputs low
vdd2 vdd2 0 pwl(0 0 100n {vdd})
vio2 vddio2 0 pwl(0 0 100n 0 200n {vddio})
xrev x2 out2 0 gate2 0 vdd2 vddio2 0 vtia_switch
xrevshiften 0 enh2 vdd2 vddio2 0 vtia_shifter
xrevshift0 0 tg20 vdd2 vddio2 0 vtia_shifter
xrevshift1 0 tg21 vdd2 vddio2 0 vtia_shifter
xrevshift2 0 tg22 vdd2 vddio2 0 vtia_shifter
cenh2 enh2 0 2p
ctg20 tg20 0 30f
ctg21 tg21 0 30f
ctg22 tg22 0 30f
rx2 x2 0 330
rout2 out2 0 20

.option reltol=1e-4 method=gear

.control
set num_threads=1
save v(range) v(en) v(gate) v(xdut.xsr.ma) v(xdut.xsr.mb) v(enh) v(tg0) v(tg1) v(tg2) v(x) v(out) i(vmeter) i(vdd) i(vio) v(vdd) v(vddio)
+ v(gate2) v(in) v(enh2) v(tg20) v(tg21) v(tg22)
tran 20p 390n 0 50p uic

let vdd_level = v(vdd)[length(v(vdd))-1]
let vddio_level = v(vddio)[length(v(vddio))-1]
let half = vdd_level/2
let high90 = 0.9*vddio_level
let low10 = 0.1*vddio_level
let ok = 1

* gate edges
meas tran t_range_rise when v(range)=$&half rise=1 td=290n
meas tran t_gate_rise when v(gate)=$&high90 rise=1 td=290n
meas tran t_range_fall when v(range)=$&half fall=1 td=340n
meas tran t_gate_fall when v(gate)=$&low10 fall=1 td=340n
if (t_range_rise < 299n) or (t_gate_rise < t_range_rise) or (t_range_fall < 349n) or (t_gate_fall < t_range_fall)
  let ok = 0
end
let rise_ns = (t_gate_rise - t_range_rise)*1e9
let fall_ns = (t_gate_fall - t_range_fall)*1e9

* on-resistance from the forced step
let drop = v(x) - v(out)
meas tran v_base avg drop from=326n to=329n
meas tran i_base avg i(vmeter) from=326n to=329n
meas tran v_on avg drop from=336n to=339n
meas tran i_on avg i(vmeter) from=336n to=339n
meas tran v_source avg v(out) from=336n to=339n
let ron_ohm = (v_on - v_base)/(i_on - i_base)

* static current, both rails, power-down and both range states
let i_total = abs(i(vdd)) + abs(i(vio))
meas tran iq_pd avg i_total from=230n to=245n
meas tran iq_high avg i_total from=315n to=325n
meas tran iq_low avg i_total from=375n to=388n
let iq = max(iq_pd, max(iq_high, iq_low))
let iq_ua = iq*1e6
let iq_pd_ua = iq_pd*1e6

* wake-up in the low state
meas tran w_gate max v(gate) from=0 to=249n
meas tran w_enh max v(enh) from=0 to=249n
meas tran w_tg0 max v(tg0) from=0 to=249n
meas tran w_tg1 max v(tg1) from=0 to=249n
meas tran w_tg2 max v(tg2) from=0 to=249n
let w_max = max(w_gate, max(w_enh, max(w_tg0, max(w_tg1, w_tg2))))
let wake_low = 0
if w_max < 0.3
  let wake_low = 1
end
meas tran r_gate max v(gate2) from=0 to=389n
meas tran r_enh max v(enh2) from=0 to=389n
meas tran r_tg0 max v(tg20) from=0 to=389n
meas tran r_tg1 max v(tg21) from=0 to=389n
meas tran r_tg2 max v(tg22) from=0 to=389n
let r_max = max(r_gate, max(r_enh, max(r_tg0, max(r_tg1, r_tg2))))
let wake_low_vdd_first = 0
if r_max < 0.3
  let wake_low_vdd_first = 1
end

* gated off by en, lv stack below vdd
meas tran g_pd max v(gate) from=205n to=249n
if g_pd > low10
  let ok = 0
end
meas tran m_a max v(xdut.xsr.ma) from=0 to=389n
meas tran m_b max v(xdut.xsr.mb) from=0 to=389n
let lv_max_v = max(m_a, m_b)

* enable and trims reached vddio
meas tran t_en when v(en)=$&half rise=1 td=240n
meas tran t_enh when v(enh)=$&high90 rise=1 td=240n
let enh_ns = (t_enh - t_en)*1e9
meas tran h_enh min v(enh) from=300n to=389n
meas tran h_tg0 min v(tg0) from=300n to=389n
meas tran l_tg1 max v(tg1) from=300n to=389n
if (h_enh < high90) or (h_tg0 < high90) or (l_tg1 > low10)
  let ok = 0
end

if ok = 1
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
end
echo "enh_ns = $&enh_ns"
echo "ron_ohm = $&ron_ohm"
echo "source_v = $&v_source"
echo "iq_ua = $&iq_ua"
echo "iq_pd_ua = $&iq_pd_ua"
echo "wake_low = $&wake_low"
echo "wake_low_vdd_first = $&wake_low_vdd_first"
echo "lv_max_v = $&lv_max_v"
echo "function_ok = $&ok"
.endc
.end
