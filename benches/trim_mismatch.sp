trim reach and carry steps of comparators 1, 4 and 7 under mismatch, DC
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
* Each slice sees its own tap difference plus the swept deviation, so one
* sweep holds every slice's threshold.
Vd vdiff 0 0
Bp1 inp1_s 0 v=0.2+(v(t1)-v(t7)+v(vdiff))/2
Bn1 inn1_s 0 v=0.2-(v(t1)-v(t7)+v(vdiff))/2
Rp1 inp1_s inp1 50
Rn1 inn1_s inn1 50
Bp4 inp4_s 0 v=0.2+v(vdiff)/2
Bn4 inn4_s 0 v=0.2-v(vdiff)/2
Rp4 inp4_s inp4 50
Rn4 inn4_s inn4 50
Bp7 inp7_s 0 v=0.2+(v(t7)-v(t1)+v(vdiff))/2
Bn7 inn7_s 0 v=0.2-(v(t7)-v(t1)+v(vdiff))/2
Rp7 inp7_s inp7 50
Rn7 inn7_s inn7 50
* master tracking: clk low
Vck ck 0 0
Vckb ckb 0 {vdd}
Vcal cal 0 0

* TRIM CODES
* A swept index picks the code, so one DC sweep runs every code from one
* operating point. Bit k of the code's two's complement drives trim k. -16, 0
* and 15 set the reach. The carries that swap the most units are -1 to 0 (31
* units), 7 to 8 and -9 to -8 (15 units each).
Vindex index 0 0
Bcode code 0 v=pwl(v(index), 0,-16, 1,-9, 2,-8, 3,-1, 4,0, 5,7, 6,8, 7,15)
.include $ROOT/benches/trim_code.inc
Xcode code b0 b1 b2 b3 b4 trim_code

* SLICES
X1 vdd 0 inp1 inn1 t1 t7 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o1 comparator
X4 vdd 0 inp4 inn4 t4 t4 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o4 comparator
X7 vdd 0 inp7 inn7 t7 t1 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o7 comparator
XCo1 o1 0 cparasitic c=21.7f
XCo4 o4 0 cparasitic c=21.7f
XCo7 o7 0 cparasitic c=21.7f

.control
set num_threads=1

* THRESHOLDS
* Every code is swept 130 mV either side of the taps, 10 mV a point, so the
* master output crosses zero rising once in each code's stretch. The window
* holds the full reach and a 5 sigma offset; a threshold outside it loses a
* crossing, which fails the last measure and voids the run. The master's
* output is smooth there, so the linear interpolation of its zero crossing
* costs under 0.05 mV. The code changes cost far more Newton iterations than
* the points between them, so a finer second pass would cost more than it saves.
let th1 = vector(8)
let th4 = vector(8)
let th7 = vector(8)
dc Vd -0.13 0.13 0.01 Vindex 0 7 1
let m1 = v(x1.mp) - v(x1.mn)
let m4 = v(x4.mp) - v(x4.mn)
let m7 = v(x7.mp) - v(x7.mn)
let index = 0
while index lt 8
  let crossing = index + 1
  meas dc x1 when m1=0 rise=$&crossing
  meas dc x4 when m4=0 rise=$&crossing
  meas dc x7 when m7=0 rise=$&crossing
  let th1[index] = x1
  let th4[index] = x4
  let th7[index] = x7
  let index = index + 1
end

* REACH AND CARRY STEPS, WORST OF THE THREE
let reach1 = min(th1[7] - th1[4], th1[4] - th1[0])
let reach4 = min(th4[7] - th4[4], th4[4] - th4[0])
let reach7 = min(th7[7] - th7[4], th7[4] - th7[0])
let reach_mv = 1000*min(reach1, min(reach4, reach7))
let carry1 = max(abs(th1[4] - th1[3]), max(abs(th1[6] - th1[5]), abs(th1[2] - th1[1])))
let carry4 = max(abs(th4[4] - th4[3]), max(abs(th4[6] - th4[5]), abs(th4[2] - th4[1])))
let carry7 = max(abs(th7[4] - th7[3]), max(abs(th7[6] - th7[5]), abs(th7[2] - th7[1])))
let carry_mv = 1000*max(carry1, max(carry4, carry7))
echo "reach_mv = $&reach_mv"
echo "carry_mv = $&carry_mv"
.endc
.end
