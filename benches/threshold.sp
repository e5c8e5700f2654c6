threshold chain: wake-up, divider, the core's comparator and range latch

.include $ROOT/cells/vtia_wakeup.spice
.include $ROOT/cells/vtia_bias.spice
.include $ROOT/cells/vtia_divider.spice
.include $ROOT/cells/vtia_latch.spice

.option reltol=1e-4 method=gear

* first run: slow ramp down, release, then back up at 1 mV/ns through the release
.param t1=20n d1=0.6 t2=220n d2=0.1 t3=240n d3=0.1 t4=260n d4=0.15 t5=410n d5=0.3 t6=420n d6=0.6
.param r1=20n r2=230n r3=235n

* supplies, core and divider on their own sources for the current
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vssd vssd 0 0

* logic through kit buffers
vrelsrc relsrc 0 pwl(0 {vdd} {r1} {vdd} {r1+50p} 0 {r2} 0 {r2+50p} {vdd} {r3} {vdd} {r3+50p} 0)
xbrel rel relsrc vdd 0 sg13g2_buf_2
xben en vdd vdd 0 sg13g2_buf_2

* out through the tia output impedance
vdrive drive 0 pwl(0 {d1} {t1} {d1} {t2} {d2} {t3} {d3} {t4} {d4} {t5} {d5} {t6} {d6})
rdrive drive out 60
cout out 0 0.5p

xwake in tiaout pg vbp vpre 0 0 en vdd 0 vtia_wakeup
xbias vbp ibc 0 en vdd 0 vtia_bias
cin in 0 50f
ctiaout tiaout 0 50f
cpg pg 0 20f
cvbp vbp 0 20f

xdiv vpre vth en vssd vtia_divider
* core with its header off and its input at vss, so only the bench drives out
vio vddio 0 {vddio}
xcore 0 0 out corepg vbp vth set range gate en 0 0 0 0 ibc vddc vddio 0 vtia_core
xlatch set rel en range vdd 0 vtia_latch
crange range 0 10f

.control
set num_threads=1
save v(out) v(vth) v(vpre) v(set) v(range) v(vdd) i(vddc) i(vssd)

tran 0.5n 410n
let vmid = v(vdd)[0] / 2
let depth = -1e30
let vset = -1e30
let vclear = -1e30
let iq = -1e30
let vpreq = -1e30
let rangelow = -1e30
let vthlow = -1e30
let vthhigh = -1e30
let isupply = i(vssd) - i(vddc)
let margin = v(vpre) - v(out)
meas tran depth find margin when v(range)=$&vmid rise=1
meas tran vset find v(out) when v(set)=$&vmid rise=1
* release read on the rising ramp only, since the range switch closing kicks out, which
* only the bench holds here, and glitches set for 0.7 ns at fast while the latch is set
meas tran vclear find v(out) when v(set)=$&vmid fall=1 td=236n
meas tran iq avg isupply from=60n to=100n
meas tran vpreq find v(vpre) at=100n
meas tran rangelow max v(range) from=232n to=235n
meas tran vthlow find v(vth) at=150n
meas tran vthhigh find v(vth) at=258n
if depth > -1e29
  echo "depth_v = $&depth"
end
if vset > -1e29
  if vclear > -1e29
    let hyst = 1000 * (vclear - vset)
    echo "hyst_mv = $&hyst"
  end
end
if vthlow > -1e29
  if vthhigh > -1e29
    let hystdc = 1000 * (vthhigh - vthlow)
    echo "hyst_dc_mv = $&hystdc"
  end
end
if rangelow > -1e29
  echo "reset_range_v = $&rangelow"
end
if iq > -1e29
  let idd = 1000 * iq
  echo "idd_ma = $&idd"
end

* second run: step from vpre at 1 V/ns, then the 0.3 V/ns budget case
if vpreq > -1e29
  let vlow = vpreq - 0.5
  alterparam t1=20n
  alterparam d1=$&vpreq
  alterparam t2=20.5n
  alterparam d2=$&vlow
  alterparam t3=30n
  alterparam d3=$&vlow
  alterparam t4=32n
  alterparam d4=$&vpreq
  alterparam t5=60n
  alterparam d5=$&vpreq
  alterparam t6=61.667n
  alterparam d6=$&vlow
  alterparam r1=10n
  alterparam r2=40n
  alterparam r3=45n
  reset
  tran 20p 75n
  let vmid = v(vdd)[0] / 2
  let vthstep = -1e30
  let vthslew = -1e30
  let tcross = -1e30
  let tset = -1e30
  let trange = -1e30
  let tcross2 = -1e30
  let tset2 = -1e30
  meas tran vthstep find v(vth) at=19.9n
  meas tran vthslew find v(vth) at=59.9n
  meas tran tset when v(set)=$&vmid rise=1 from=19.9n
  meas tran trange when v(range)=$&vmid rise=1 from=19.9n
  meas tran tset2 when v(set)=$&vmid rise=1 from=59.9n
  if vthstep > -1e29
    meas tran tcross when v(out)=$&vthstep fall=1 from=19.9n
  end
  if vthslew > -1e29
    meas tran tcross2 when v(out)=$&vthslew fall=1 from=59.9n
  end
  if tcross > -1e29
    if tset > -1e29
      let tcmp = 1e9 * (tset - tcross)
      echo "tcmp_ns = $&tcmp"
    end
  end
  if tset > -1e29
    if trange > -1e29
      let tlatch = 1e9 * (trange - tset)
      echo "tlatch_ns = $&tlatch"
    end
  end
  if tcross2 > -1e29
    if tset2 > -1e29
      let tslew = 1e9 * (tset2 - tcross2)
      echo "tcmp_slew_ns = $&tslew"
    end
  end
end
.endc
.end
