calibration mux: trim code where each slice flips, through its own taps and through the signal path
* BENCH FEEDS
Vdd vdd 0 {vdd}
.csparam vdd={vdd}
Vrt vrt_s 0 0.35
Rrt vrt_s vrt_l 10
Lrt vrt_l vrt 1n
Vrb vrb_s 0 0.05
Rrb vrb_s vrb_l 10
Lrb vrb_l vrb 1n
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 0 ladder
Xbias vdd 0 t4 t5 vbp vbp vbtrim bias
* master tracking: clk low
Vck ck 0 0
Vckb ckb 0 {vdd}
Vcal cal 0 0

* TRIM CODE
* The code is a swept voltage shared by all seven slices, so one DC sweep steps
* through the codes from one operating point. Bit k of its two's complement
* drives trim k.
Vcode code 0 0
.include $ROOT/benches/trim_code.inc
Xcode code b0 b1 b2 b3 b4 trim_code

* SIGNAL PATH INPUTS
* each slice gets its own differential input equal to its tap difference, through 50 ohm
Bp1 inp1_s 0 v=0.2+(v(t1)-v(t7))/2
Bn1 inn1_s 0 v=0.2-(v(t1)-v(t7))/2
Rp1 inp1_s inp1 50
Rn1 inn1_s inn1 50
Bp2 inp2_s 0 v=0.2+(v(t2)-v(t6))/2
Bn2 inn2_s 0 v=0.2-(v(t2)-v(t6))/2
Rp2 inp2_s inp2 50
Rn2 inn2_s inn2 50
Bp3 inp3_s 0 v=0.2+(v(t3)-v(t5))/2
Bn3 inn3_s 0 v=0.2-(v(t3)-v(t5))/2
Rp3 inp3_s inp3 50
Rn3 inn3_s inn3 50
Bp4 inp4_s 0 v=0.2+(v(t4)-v(t4))/2
Bn4 inn4_s 0 v=0.2-(v(t4)-v(t4))/2
Rp4 inp4_s inp4 50
Rn4 inn4_s inn4 50
Bp5 inp5_s 0 v=0.2+(v(t5)-v(t3))/2
Bn5 inn5_s 0 v=0.2-(v(t5)-v(t3))/2
Rp5 inp5_s inp5 50
Rn5 inn5_s inn5 50
Bp6 inp6_s 0 v=0.2+(v(t6)-v(t2))/2
Bn6 inn6_s 0 v=0.2-(v(t6)-v(t2))/2
Rp6 inp6_s inp6 50
Rn6 inn6_s inn6 50
Bp7 inp7_s 0 v=0.2+(v(t7)-v(t1))/2
Bn7 inn7_s 0 v=0.2-(v(t7)-v(t1))/2
Rp7 inp7_s inp7 50
Rn7 inn7_s inn7 50

* SLICES
X1 vdd 0 inp1 inn1 t1 t7 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o1 comparator
X2 vdd 0 inp2 inn2 t2 t6 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o2 comparator
X3 vdd 0 inp3 inn3 t3 t5 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o3 comparator
X4 vdd 0 inp4 inn4 t4 t4 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o4 comparator
X5 vdd 0 inp5 inn5 t5 t3 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o5 comparator
X6 vdd 0 inp6 inn6 t6 t2 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o6 comparator
X7 vdd 0 inp7 inn7 t7 t1 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o7 comparator

* Without a shunt most DC points on the extracted slices fell back to gmin stepping.
* 1 Gohm from every node to ground, 1 nA at most, cuts a run to less than half.
.option rshunt=1e9

.control
set num_threads=1
option itl2=300

* FLIP CODES
* A slice's flip code is the lowest code with a negative master output. Each
* slice flips within a few codes of 0 without mismatch, so the sweep covers -8
* to 7; a slice that flips at either end of it gives no figure, and the run
* fails. The outer sweep runs the signal path first and the calibration taps
* second.
dc Vcode -8 7 1 Vcal 0 $&vdd $&vdd
let flips = vector(14)
let decision = v(x1.mp) - v(x1.mn)
let positive = decision gt 0
let flips[0] = -8 + 16*mean(positive[0,15])
let flips[7] = -8 + 16*mean(positive[16,31])
let decision = v(x2.mp) - v(x2.mn)
let positive = decision gt 0
let flips[1] = -8 + 16*mean(positive[0,15])
let flips[8] = -8 + 16*mean(positive[16,31])
let decision = v(x3.mp) - v(x3.mn)
let positive = decision gt 0
let flips[2] = -8 + 16*mean(positive[0,15])
let flips[9] = -8 + 16*mean(positive[16,31])
let decision = v(x4.mp) - v(x4.mn)
let positive = decision gt 0
let flips[3] = -8 + 16*mean(positive[0,15])
let flips[10] = -8 + 16*mean(positive[16,31])
let decision = v(x5.mp) - v(x5.mn)
let positive = decision gt 0
let flips[4] = -8 + 16*mean(positive[0,15])
let flips[11] = -8 + 16*mean(positive[16,31])
let decision = v(x6.mp) - v(x6.mn)
let positive = decision gt 0
let flips[5] = -8 + 16*mean(positive[0,15])
let flips[12] = -8 + 16*mean(positive[16,31])
let decision = v(x7.mp) - v(x7.mn)
let positive = decision gt 0
let flips[6] = -8 + 16*mean(positive[0,15])
let flips[13] = -8 + 16*mean(positive[16,31])
let signal_flips = flips[0,6]
let cal_flips = flips[7,13]
print signal_flips cal_flips
let flip_code_gap = vecmax(abs(cal_flips - signal_flips))
let inside = min(vecmin(flips) + 8, 8 - vecmax(flips))
if inside gt 0
  echo "flip_code_gap = $&flip_code_gap"
end
.endc
.end
