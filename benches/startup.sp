bias start-up from a supply ramp
* BENCH FEEDS
.csparam vdd={vdd}
Vdd vdd 0 pwl(0 0 100n {vdd})
Vrt vrt_s 0 0.35
Rrt vrt_s vrt_l 10
Lrt vrt_l vrt 1n
Vrb vrb_s 0 0.05
Rrb vrb_s vrb_l 10
Lrb vrb_l vrb 1n
Vcm cm 0 0.2
Vck ck 0 0
Vckb ckb vdd 0

* BIAS AND ITS LOADS
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 0 ladder
Xbias vdd 0 t4 t5 vbp vbp vbtrim bias
Xbuf vdd 0 cm cm vbp outp outn buffer
X1 vdd 0 outp outn t1 t7 ck ckb 0 vbp vbtrim 0 0 0 0 0 o1 comparator
X2 vdd 0 outp outn t2 t6 ck ckb 0 vbp vbtrim 0 0 0 0 0 o2 comparator
X3 vdd 0 outp outn t3 t5 ck ckb 0 vbp vbtrim 0 0 0 0 0 o3 comparator
X4 vdd 0 outp outn t4 t4 ck ckb 0 vbp vbtrim 0 0 0 0 0 o4 comparator
X5 vdd 0 outp outn t5 t3 ck ckb 0 vbp vbtrim 0 0 0 0 0 o5 comparator
X6 vdd 0 outp outn t6 t2 ck ckb 0 vbp vbtrim 0 0 0 0 0 o6 comparator
X7 vdd 0 outp outn t7 t1 ck ckb 0 vbp vbtrim 0 0 0 0 0 o7 comparator
XCw vbp 0 cparasitic c=50f

.control
set num_threads=1
option method=gear reltol=1e-4
let worst = 0
let failures = 0
save v(vdd) v(t4) v(xbias.x) @n.xbias.xmref.nsg13_lv_pmos[ids]
foreach ramp 1e-7 1e-5
  * The ramp is set in place, because a reset would read the kit's libraries again and
  * drop the options above.
  let wave = vector(4)*0
  let wave[2] = $ramp
  let wave[3] = const.vdd
  alter @Vdd[pwl] = wave
  let tstop = $ramp + 3e-6
  let tend = tstop - 10e-9
  * 1 ns steps along the 100 ns ramp and 5 ns along the 10 us one, a hundredth of the 1 us limit
  let tstep = 1e-9 + 4e-9*($ramp gt 1e-6)
  tran $&tstep $&tstop uic
  let ibias = -@n.xbias.xmref.nsg13_lv_pmos[ids]
  meas tran vfinal find v(vdd) at=$&tend
  let v95 = 0.95*vfinal
  meas tran t95 when v(vdd)=$&v95 cross=1
  meas tran ifinal find ibias at=$&tend

  * the loop holds x at t4, so the reference is V(t4)/R_ref only while x/t4 is near 1
  meas tran xfinal find v(xbias.x) at=$&tend
  meas tran t4final find v(t4) at=$&tend
  let ratio = xfinal/t4final
  echo "bias_ratio = $&ratio"
  let wrong = abs(ratio - 1) gt 0.2
  let failures = failures + wrong

  * latest time the reference current lies outside 2% of its final value
  let outside = abs(ibias - ifinal) gt 0.02*abs(ifinal)
  let tlast = vecmax(time*outside)
  let settle = (tlast - t95)*(tlast gt t95)
  echo "settle_$ramp = $&settle"
  if settle gt worst
    let worst = settle
  end
  destroy tran1
end
* a bias that settles away from V(t4)/R_ref prints no figure, so the row fails
if failures gt 0
  echo "startup: final bias current outside 20% of V(t4)/R_ref"
else
  let settle_us = worst*1e6
  echo "settle_us = $&settle_us"
end
.endc
.end
