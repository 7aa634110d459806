trim dac transfer of comparators 1, 4 and 7
* BENCH FEEDS
Vdd vdd 0 {vdd}
Vrt vrt_s 0 0.35
Rrt vrt_s vrt_l 10
Lrt vrt_l vrt 1n
Vrb vrb_s 0 0.05
Rrb vrb_s vrb_l 10
Lrb vrb_l vrb 1n
Xl vrt vrb t1 t2 t3 t4 t5 t6 t7 0 ladder
Xb vdd 0 t4 t5 vbp vbp vbtrim bias
* Each slice's input is its own tap difference, plus the swept deviation,
* plus a line through the expected thresholds (step and offset set by the
* search below).
.param step=0 base=0
Vd vdiff 0 0
Vcode code 0 0
Bline line 0 v={step}*v(code)+{base}
Bp1 inp1_s 0 v=0.2+(v(t1)-v(t7)+v(vdiff)+v(line))/2
Bn1 inn1_s 0 v=0.2-(v(t1)-v(t7)+v(vdiff)+v(line))/2
Rp1 inp1_s inp1 50
Rn1 inn1_s inn1 50
Bp4 inp4_s 0 v=0.2+(v(vdiff)+v(line))/2
Bn4 inn4_s 0 v=0.2-(v(vdiff)+v(line))/2
Rp4 inp4_s inp4 50
Rn4 inn4_s inn4 50
Bp7 inp7_s 0 v=0.2+(v(t7)-v(t1)+v(vdiff)+v(line))/2
Bn7 inn7_s 0 v=0.2-(v(t7)-v(t1)+v(vdiff)+v(line))/2
Rp7 inp7_s inp7 50
Rn7 inn7_s inn7 50
* master tracking: clk low
Vck ck 0 0
Vckb ckb 0 {vdd}
Vcal cal 0 0

* TRIM CODE
* The code is a swept voltage, so one DC sweep steps through all 32 codes
* from one operating point. Bit k of its two's complement drives trim k.
.include $ROOT/benches/trim_code.inc
Xcode code b0 b1 b2 b3 b4 trim_code

* SLICES
X1 vdd 0 inp1 inn1 t1 t7 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o1 comparator
X4 vdd 0 inp4 inn4 t4 t4 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o4 comparator
X7 vdd 0 inp7 inn7 t7 t1 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o7 comparator
XCo1 o1 0 cparasitic c=10f
XCo4 o4 0 cparasitic c=10f
XCo7 o7 0 cparasitic c=10f

.control
set num_threads=1
let guide = vector(2)

* EXPECTED THRESHOLDS
* codes -16 and 15 on a coarse 5 mV grid give the line
dc Vd -0.1 0.1 0.005 Vcode -16 15 31
let m4 = v(x4.mp) - v(x4.mn)
meas dc low when m4=0 rise=1
meas dc high when m4=0 rise=2
let guide[0] = (high - low)/31
let guide[1] = low + 16*guide[0]
destroy dc1
let slope = guide[0]
let offset = guide[1]
alterparam step = $&slope
alterparam base = $&offset
reset

* THRESHOLD SEARCH
* Every code is swept from 6 mV below the line to 6 mV above it, 2 mV a point,
* so the master output crosses zero rising exactly once in each code's
* stretch. A threshold outside its stretch loses a crossing and fails the
* measure of code 15 at least, which voids the run.
let th1 = vector(32)
let th4 = vector(32)
let th7 = vector(32)
dc Vd -0.006 0.006 0.002 Vcode -16 15 1
let m1 = v(x1.mp) - v(x1.mn)
let m4 = v(x4.mp) - v(x4.mn)
let m7 = v(x7.mp) - v(x7.mn)
let index = 0
while index lt 32
  let crossing = index + 1
  meas dc x1 when m1=0 rise=$&crossing
  meas dc x4 when m4=0 rise=$&crossing
  meas dc x7 when m7=0 rise=$&crossing
  let th1[index] = x1 + offset + slope*(index - 16)
  let th4[index] = x4 + offset + slope*(index - 16)
  let th7[index] = x7 + offset + slope*(index - 16)
  let index = index + 1
end
print th1 th4 th7

* REACH AND STEP, WORST OF THE THREE
let reach1 = min(th1[31] - th1[16], th1[16] - th1[0])
let reach4 = min(th4[31] - th4[16], th4[16] - th4[0])
let reach7 = min(th7[31] - th7[16], th7[16] - th7[0])
let range_mv = 1000*min(reach1, min(reach4, reach7))
let step1 = vecmax(abs(th1[1,31] - th1[0,30]))
let step4 = vecmax(abs(th4[1,31] - th4[0,30]))
let step7 = vecmax(abs(th7[1,31] - th7[0,30]))
let step_mv = 1000*max(step1, max(step4, step7))
echo "range_mv = $&range_mv"
echo "step_mv = $&step_mv"
.endc
.end
