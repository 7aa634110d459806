trim steps of one slice at comparator 7's taps
* BENCH FEEDS
Vdd vdd 0 {vdd}
.csparam vdd={vdd}
Vrt vrt_s 0 0.35
Rrt vrt_s vrt_l 10
Lrt vrt_l vrt 1n
Vrb vrb_s 0 0.05
Rrb vrb_s vrb_l 10
Lrb vrb_l vrb 1n
Xl vrt vrb t1 t2 t3 t4 t5 t6 t7 0 ladder
Xb vdd 0 t4 t5 vbp vbp vbtrim bias
Vd vdiff 0 0
Bp inp_s 0 v=0.2+v(vdiff)/2
Bn inn_s 0 v=0.2-v(vdiff)/2
Rp inp_s inp 50
Rn inn_s inn 50
* master tracking: clk low
Vck ck 0 0
Vckb ckb 0 {vdd}
Vcal cal 0 0
* trim bits, set by the search
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0

* SLICE
X7 vdd 0 inp inn t7 t1 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o7 comparator
XCo7 o7 0 cparasitic c=10f

.include $ROOT/cells/ladder.sp
.include $ROOT/cells/bias.sp

.control
set num_threads=1
let th = vector(32)
let lo = 0.08
let hi = 0.38
let dv = 0.002
let code = -16
while code lt 16
  * Bit k of the code's two's complement drives trim k. The bits are set in place, because
  * a reset would read the kit's libraries again for every code.
  let unsigned = code + 32*(code lt 0)
  let bit = 0
  while bit lt 5
    let level = const.vdd*(floor(unsigned/2^bit) - 2*floor(unsigned/2^(bit + 1)))
    alter Vb$&bit dc = level
    let bit = bit + 1
  end
  dc Vd $&lo $&hi $&dv
  let m7 = v(x7.mp) - v(x7.mn)
  meas dc x7 when m7=0
  let th[code + 16] = x7
  destroy dc1

  * the next threshold is searched from 10 mV below to 20 mV above this one
  let lo = th[code + 16] - 0.01
  let hi = th[code + 16] + 0.02
  let dv = 0.001
  let code = code + 1
end
print th

* LARGEST STEP BETWEEN ADJACENT CODES
let step_mv = 1000*vecmax(abs(th[1,31] - th[0,30]))
echo "step_mv = $&step_mv"
.endc
.end
