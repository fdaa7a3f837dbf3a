* driver_settling: each driver steps the extracted array in its conversion direction

* Written by benches/make_driver_settling.py; edit the script, not this file.
* The top plates float at their sampled VREF/2. The P side steps first as in a conversion of
* code 128 (BP7 falls, then BP6 to BP1 rise), then the N side does the same. Each step's error is
* the differential top-plate voltage at the end of the window against its value at the end of the
* slot, in LSB_q = 0.85 * 2 * VREF / 256. Window 6 ns, slot 25 ns.
Xdrv DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 vref 0 driver
Xdac topp topn BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 0 cdac8
Vref vref 0 {vdd}
* sampled top plates: held only by 10 TOhm, so that they float over the run
Vcm cm 0 {vdd/2}
Rtp topp cm 1e13
Rtn topn cm 1e13
.ic v(topp)={vdd/2} v(topn)={vdd/2}
VDP7 DP7 0 pwl(0 0 2n 0 2.1n {vdd})
VDP6 DP6 0 pwl(0 {vdd} 27n {vdd} 27.1n 0)
VDP5 DP5 0 pwl(0 {vdd} 52n {vdd} 52.1n 0)
VDP4 DP4 0 pwl(0 {vdd} 77n {vdd} 77.1n 0)
VDP3 DP3 0 pwl(0 {vdd} 102n {vdd} 102.1n 0)
VDP2 DP2 0 pwl(0 {vdd} 127n {vdd} 127.1n 0)
VDP1 DP1 0 pwl(0 {vdd} 152n {vdd} 152.1n 0)
VDP0 DP0 0 {vdd}
VDN7 DN7 0 pwl(0 0 177n 0 177.1n {vdd})
VDN6 DN6 0 pwl(0 {vdd} 202n {vdd} 202.1n 0)
VDN5 DN5 0 pwl(0 {vdd} 227n {vdd} 227.1n 0)
VDN4 DN4 0 pwl(0 {vdd} 252n {vdd} 252.1n 0)
VDN3 DN3 0 pwl(0 {vdd} 277n {vdd} 277.1n 0)
VDN2 DN2 0 pwl(0 {vdd} 302n {vdd} 302.1n 0)
VDN1 DN1 0 pwl(0 {vdd} 327n {vdd} 327.1n 0)
VDN0 DN0 0 {vdd}

.control
tran 10p 352n 0 50p
let vd = v(topp) - v(topn)
let vrail = v(vref)[0]
let lsb = 0.85 * 2 * vrail / 256
let ok = 1

* every driven plate must have reached its rail
meas tran rail_p7 find v(BP7) at=26.95n
if rail_p7 > 0.02 * vrail
  echo "driver_settling: BP7 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_p6 find v(BP6) at=51.95n
if rail_p6 < 0.98 * vrail
  echo "driver_settling: BP6 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_p5 find v(BP5) at=76.95n
if rail_p5 < 0.98 * vrail
  echo "driver_settling: BP5 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_p4 find v(BP4) at=101.95n
if rail_p4 < 0.98 * vrail
  echo "driver_settling: BP4 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_p3 find v(BP3) at=126.95n
if rail_p3 < 0.98 * vrail
  echo "driver_settling: BP3 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_p2 find v(BP2) at=151.95n
if rail_p2 < 0.98 * vrail
  echo "driver_settling: BP2 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_p1 find v(BP1) at=176.95n
if rail_p1 < 0.98 * vrail
  echo "driver_settling: BP1 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_n7 find v(BN7) at=201.95n
if rail_n7 > 0.02 * vrail
  echo "driver_settling: BN7 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_n6 find v(BN6) at=226.95n
if rail_n6 < 0.98 * vrail
  echo "driver_settling: BN6 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_n5 find v(BN5) at=251.95n
if rail_n5 < 0.98 * vrail
  echo "driver_settling: BN5 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_n4 find v(BN4) at=276.95n
if rail_n4 < 0.98 * vrail
  echo "driver_settling: BN4 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_n3 find v(BN3) at=301.95n
if rail_n3 < 0.98 * vrail
  echo "driver_settling: BN3 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_n2 find v(BN2) at=326.95n
if rail_n2 < 0.98 * vrail
  echo "driver_settling: BN2 did not reach its rail, so no error is measured"
  let ok = 0
end
meas tran rail_n1 find v(BN1) at=351.95n
if rail_n1 < 0.98 * vrail
  echo "driver_settling: BN1 did not reach its rail, so no error is measured"
  let ok = 0
end

if ok > 0
  let worst = 0
  meas tran win_p7 find vd at=8.05n
  meas tran fin_p7 find vd at=26.95n
  let err_p7 = abs(win_p7 - fin_p7) / lsb
  if err_p7 > worst
    let worst = err_p7
  end
  echo "settle_p7_lsb = $&err_p7"
  let far_p7 = fin_p7 + 2 * lsb
  let near_p7 = fin_p7 + 0.25 * lsb
  meas tran t1_p7 when vd=$&far_p7 fall=1 from=2n to=26.95n
  meas tran t2_p7 when vd=$&near_p7 fall=1 from=2n to=26.95n
  let tau_p7 = (t2_p7 - t1_p7) / ln(8) * 1e9
  echo "tau_p7_ns = $&tau_p7"
  meas tran win_p6 find vd at=33.05n
  meas tran fin_p6 find vd at=51.95n
  let err_p6 = abs(win_p6 - fin_p6) / lsb
  if err_p6 > worst
    let worst = err_p6
  end
  echo "settle_p6_lsb = $&err_p6"
  let far_p6 = fin_p6 - 2 * lsb
  let near_p6 = fin_p6 - 0.25 * lsb
  meas tran t1_p6 when vd=$&far_p6 rise=1 from=27n to=51.95n
  meas tran t2_p6 when vd=$&near_p6 rise=1 from=27n to=51.95n
  let tau_p6 = (t2_p6 - t1_p6) / ln(8) * 1e9
  echo "tau_p6_ns = $&tau_p6"
  meas tran win_p5 find vd at=58.05n
  meas tran fin_p5 find vd at=76.95n
  let err_p5 = abs(win_p5 - fin_p5) / lsb
  if err_p5 > worst
    let worst = err_p5
  end
  echo "settle_p5_lsb = $&err_p5"
  let far_p5 = fin_p5 - 2 * lsb
  let near_p5 = fin_p5 - 0.25 * lsb
  meas tran t1_p5 when vd=$&far_p5 rise=1 from=52n to=76.95n
  meas tran t2_p5 when vd=$&near_p5 rise=1 from=52n to=76.95n
  let tau_p5 = (t2_p5 - t1_p5) / ln(8) * 1e9
  echo "tau_p5_ns = $&tau_p5"
  meas tran win_p4 find vd at=83.05n
  meas tran fin_p4 find vd at=101.95n
  let err_p4 = abs(win_p4 - fin_p4) / lsb
  if err_p4 > worst
    let worst = err_p4
  end
  echo "settle_p4_lsb = $&err_p4"
  let far_p4 = fin_p4 - 2 * lsb
  let near_p4 = fin_p4 - 0.25 * lsb
  meas tran t1_p4 when vd=$&far_p4 rise=1 from=77n to=101.95n
  meas tran t2_p4 when vd=$&near_p4 rise=1 from=77n to=101.95n
  let tau_p4 = (t2_p4 - t1_p4) / ln(8) * 1e9
  echo "tau_p4_ns = $&tau_p4"
  meas tran win_p3 find vd at=108.05n
  meas tran fin_p3 find vd at=126.95n
  let err_p3 = abs(win_p3 - fin_p3) / lsb
  if err_p3 > worst
    let worst = err_p3
  end
  echo "settle_p3_lsb = $&err_p3"
  meas tran win_p2 find vd at=133.05n
  meas tran fin_p2 find vd at=151.95n
  let err_p2 = abs(win_p2 - fin_p2) / lsb
  if err_p2 > worst
    let worst = err_p2
  end
  echo "settle_p2_lsb = $&err_p2"
  meas tran win_p1 find vd at=158.05n
  meas tran fin_p1 find vd at=176.95n
  let err_p1 = abs(win_p1 - fin_p1) / lsb
  if err_p1 > worst
    let worst = err_p1
  end
  echo "settle_p1_lsb = $&err_p1"
  meas tran win_n7 find vd at=183.05n
  meas tran fin_n7 find vd at=201.95n
  let err_n7 = abs(win_n7 - fin_n7) / lsb
  if err_n7 > worst
    let worst = err_n7
  end
  echo "settle_n7_lsb = $&err_n7"
  let far_n7 = fin_n7 - 2 * lsb
  let near_n7 = fin_n7 - 0.25 * lsb
  meas tran t1_n7 when vd=$&far_n7 rise=1 from=177n to=201.95n
  meas tran t2_n7 when vd=$&near_n7 rise=1 from=177n to=201.95n
  let tau_n7 = (t2_n7 - t1_n7) / ln(8) * 1e9
  echo "tau_n7_ns = $&tau_n7"
  meas tran win_n6 find vd at=208.05n
  meas tran fin_n6 find vd at=226.95n
  let err_n6 = abs(win_n6 - fin_n6) / lsb
  if err_n6 > worst
    let worst = err_n6
  end
  echo "settle_n6_lsb = $&err_n6"
  let far_n6 = fin_n6 + 2 * lsb
  let near_n6 = fin_n6 + 0.25 * lsb
  meas tran t1_n6 when vd=$&far_n6 fall=1 from=202n to=226.95n
  meas tran t2_n6 when vd=$&near_n6 fall=1 from=202n to=226.95n
  let tau_n6 = (t2_n6 - t1_n6) / ln(8) * 1e9
  echo "tau_n6_ns = $&tau_n6"
  meas tran win_n5 find vd at=233.05n
  meas tran fin_n5 find vd at=251.95n
  let err_n5 = abs(win_n5 - fin_n5) / lsb
  if err_n5 > worst
    let worst = err_n5
  end
  echo "settle_n5_lsb = $&err_n5"
  let far_n5 = fin_n5 + 2 * lsb
  let near_n5 = fin_n5 + 0.25 * lsb
  meas tran t1_n5 when vd=$&far_n5 fall=1 from=227n to=251.95n
  meas tran t2_n5 when vd=$&near_n5 fall=1 from=227n to=251.95n
  let tau_n5 = (t2_n5 - t1_n5) / ln(8) * 1e9
  echo "tau_n5_ns = $&tau_n5"
  meas tran win_n4 find vd at=258.05n
  meas tran fin_n4 find vd at=276.95n
  let err_n4 = abs(win_n4 - fin_n4) / lsb
  if err_n4 > worst
    let worst = err_n4
  end
  echo "settle_n4_lsb = $&err_n4"
  let far_n4 = fin_n4 + 2 * lsb
  let near_n4 = fin_n4 + 0.25 * lsb
  meas tran t1_n4 when vd=$&far_n4 fall=1 from=252n to=276.95n
  meas tran t2_n4 when vd=$&near_n4 fall=1 from=252n to=276.95n
  let tau_n4 = (t2_n4 - t1_n4) / ln(8) * 1e9
  echo "tau_n4_ns = $&tau_n4"
  meas tran win_n3 find vd at=283.05n
  meas tran fin_n3 find vd at=301.95n
  let err_n3 = abs(win_n3 - fin_n3) / lsb
  if err_n3 > worst
    let worst = err_n3
  end
  echo "settle_n3_lsb = $&err_n3"
  meas tran win_n2 find vd at=308.05n
  meas tran fin_n2 find vd at=326.95n
  let err_n2 = abs(win_n2 - fin_n2) / lsb
  if err_n2 > worst
    let worst = err_n2
  end
  echo "settle_n2_lsb = $&err_n2"
  meas tran win_n1 find vd at=333.05n
  meas tran fin_n1 find vd at=351.95n
  let err_n1 = abs(win_n1 - fin_n1) / lsb
  if err_n1 > worst
    let worst = err_n1
  end
  echo "settle_n1_lsb = $&err_n1"
  meas tran charge integ i(vref) from=1.5n to=176.95n
  let energy = -charge * vrail * 1e12
  echo "settling_lsb = $&worst"
  echo "energy_pj = $&energy"
end
.endc
.end
