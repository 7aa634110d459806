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
Vd vdiff 0 0
Bp inp_s 0 v=0.2+v(vdiff)/2
Bn inn_s 0 v=0.2-v(vdiff)/2
Rp inp_s inp 50
Rn inn_s inn 50
* master tracking: clk low
Vck ck 0 0
Vckb ckb 0 {vdd}
Vcal cal 0 0
.param code=0
.param unsigned={code < 0 ? code + 32 : code}
Vb0 b0 0 {vdd*(floor(unsigned/1) - 2*floor(unsigned/2))}
Vb1 b1 0 {vdd*(floor(unsigned/2) - 2*floor(unsigned/4))}
Vb2 b2 0 {vdd*(floor(unsigned/4) - 2*floor(unsigned/8))}
Vb3 b3 0 {vdd*(floor(unsigned/8) - 2*floor(unsigned/16))}
Vb4 b4 0 {vdd*(floor(unsigned/16) - 2*floor(unsigned/32))}

* SLICES
X1 vdd 0 inp inn t1 t7 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o1 comparator
X4 vdd 0 inp inn t4 t4 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o4 comparator
X7 vdd 0 inp inn t7 t1 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o7 comparator
XCo1 o1 0 cparasitic c=21.7f
XCo4 o4 0 cparasitic c=21.7f
XCo7 o7 0 cparasitic c=21.7f

.control
set num_threads=1

* CODES
* -16, 0 and 15 set the reach. The carries that swap the most units are -1 to 0 (31 units),
* 7 to 8 and -9 to -8 (15 units each). Each sweep is 10 mV a point; the master's output is
* smooth there, so the linear interpolation of its zero crossing costs under 0.05 mV.
compose codes values (-16) (-9) (-8) (-1) 0 7 8 15
let th1 = vector(8)
let th4 = vector(8)
let th7 = vector(8)
let index = 0
while index lt 8
  let c = codes[index]
  alterparam code = $&c
  reset
  dc Vd -0.33 0.33 0.01
  let m1 = v(x1.mp) - v(x1.mn)
  let m4 = v(x4.mp) - v(x4.mn)
  let m7 = v(x7.mp) - v(x7.mn)
  meas dc x1 when m1=0
  meas dc x4 when m4=0
  meas dc x7 when m7=0
  let th1[index] = x1
  let th4[index] = x4
  let th7[index] = x7
  destroy dc1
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
