Doovik model parameters: thresholds and trim steps of seven slices behind the track-and-hold and buffer

.csparam vdd={vdd}
* KLU halves the cost of each Newton iteration here; the deck runs no .noise
.options klu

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
XCwvbp vbp 0 cparasitic c=50f
XCwvbt vbtrim 0 cparasitic c=50f

* STATIC CLOCKS
* Track-and-hold in track and every master transparent, so that one operating
* point holds the whole path from the input to the master outputs.
Vth clk_th 0 {vdd}
Vck ck 0 0
Vckb ckb 0 {vdd}

* SWEEP
* One DC sweep of the index s visits every state from a single operating point,
* because a fresh operating point of seven drawn slices costs 200 to 400 Newton
* iterations. A trim bit set in quarter-supply steps cost up to 140 iterations
* a step at ss_cold, and in twelfth-supply steps about 5, so only the sign bit
* is set, in twelve steps. By design every code moves the threshold by the same
* step, so the sign bit gives it.
*   s = 0 to 36   conversion, input -0.27 V to +0.27 V in 15 mV steps
*   s = 40        calibration, code 0
*   s = 52        calibration, code -16
Vs s 0 0
Bx x 0 v=pwl(v(s), 0,-0.27, 36,0.27, 52,0.27)
Bcal cal 0 v={vdd}*pwl(v(s), 0,0, 36,0, 40,1, 52,1)
Bb4 b4 0 v={vdd}*pwl(v(s), 0,0, 40,0, 52,1)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* INPUT
Bp sp 0 v=0.2+v(x)/2
Bn sn 0 v=0.2-v(x)/2
Rp sp vinp 50
Rn sn vinn 50

* SAMPLING PATH
Xth vdd 0 vinp vinn clk_th hp hn track_hold
Xbuf vdd 0 hp hn vbp outp outn buffer
XCwp outp 0 cparasitic c=100f
XCwn outn 0 cparasitic c=100f

* SLICES
X1 vdd 0 outp outn t1 t7 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o1 comparator
X2 vdd 0 outp outn t2 t6 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o2 comparator
X3 vdd 0 outp outn t3 t5 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o3 comparator
X4 vdd 0 outp outn t4 t4 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o4 comparator
X5 vdd 0 outp outn t5 t3 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o5 comparator
X6 vdd 0 outp outn t6 t2 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o6 comparator
X7 vdd 0 outp outn t7 t1 ck ckb cal vbp vbtrim b0 b1 b2 b3 b4 o7 comparator
XCo1 o1 0 cparasitic c=10f
XCo2 o2 0 cparasitic c=10f
XCo3 o3 0 cparasitic c=10f
XCo4 o4 0 cparasitic c=10f
XCo5 o5 0 cparasitic c=10f
XCo6 o6 0 cparasitic c=10f
XCo7 o7 0 cparasitic c=10f

.control
set num_threads=1
* reltol 1e-3 moves no threshold by more than 0.05 mV and saves a third of the iterations
option method=gear reltol=1e-3
dc vs 0 52 1
let vout = v(outp) - v(outn)

* CALIBRATION
let tap = v(t1) - v(t7)
meas dc tap_1 find tap at=40
let tap = v(t2) - v(t6)
meas dc tap_2 find tap at=40
let tap = v(t3) - v(t5)
meas dc tap_3 find tap at=40
let tap = v(t5) - v(t3)
meas dc tap_5 find tap at=40
let tap = v(t6) - v(t2)
meas dc tap_6 find tap at=40
let tap = v(t7) - v(t1)
meas dc tap_7 find tap at=40
foreach k 1 2 3 4 5 6 7
  let m = v(x{$k}.mp) - v(x{$k}.mn)
  meas dc code0 find m at=40
  meas dc codem16 find m at=52
  echo "cal_master_{$k} = $&code0"
  echo "codem16_master_{$k} = $&codem16"
end

* CONVERSION
* A slice's threshold is where its master output crosses zero, and the slope
* there turns master volts into comparator-input volts.
foreach k 1 2 3 4 5 6 7
  let m = v(x{$k}.mp) - v(x{$k}.mn)
  meas dc at_zero when m=0 to=36
  meas dc out_zero find vout when m=0 to=36
  let above = at_zero + 0.5
  let below = at_zero - 0.5
  meas dc m_above find m at=$&above
  meas dc m_below find m at=$&below
  meas dc out_above find vout at=$&above
  meas dc out_below find vout at=$&below
  let slope = (m_above - m_below) / (out_above - out_below)
  echo "crossing_{$k} = $&out_zero"
  echo "slope_{$k} = $&slope"
end
.endc
.end
