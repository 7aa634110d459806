Doovik calibration-to-conversion shift of the seven thresholds through the track-and-hold and buffer

.csparam vdd={vdd}

* SUPPLIES
vdd vdd 0 {vdd}

* REFERENCES
vtop top 0 0.35
vbottom bottom 0 0.05
rtop top topfeed 10
ltop topfeed vreft 1n
rbottom bottom bottomfeed 10
lbottom bottomfeed vrefb 1n
Xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 0 ladder
Xbias vdd 0 t4 t5 vbp vbp vbtrim bias
XCwvbp vbp 0 cparasitic c=50f
XCwvbt vbtrim 0 cparasitic c=50f
XCwt1 t1 0 cparasitic c=20f
XCwt2 t2 0 cparasitic c=20f
XCwt3 t3 0 cparasitic c=20f
XCwt4 t4 0 cparasitic c=20f
XCwt5 t5 0 cparasitic c=20f
XCwt6 t6 0 cparasitic c=20f
XCwt7 t7 0 cparasitic c=20f

* CLOCK
* The clock starts high, so the DC runs are in track.
vclk clksource 0 pulse({vdd} 0 0 50p 50p 450p 1n)
rclk clksource clk 50
Xclock vdd 0 clk clk_th clk_latch clkb_latch clk_logic clock_driver
XCwth clk_th 0 cparasitic c=20f
XCwl clk_latch 0 cparasitic c=60f
XCwlb clkb_latch 0 cparasitic c=60f
XCwg clk_logic 0 cparasitic c=98f

* CALIBRATION ENABLE
* Calibrating for the first two cycles of the transient, converting after.
vcal cal 0 dc 0 pwl(0 {vdd} 2.3n {vdd} 2.33n 0)

* INPUT
* In the transient the input visits the levels of comparators 1, 4 and 7 for
* two cycles each, changing 0.3 ns into a hold. Level k is where the buffer's
* DC output equals comparator k's tap difference. The DC runs set the levels.
.param level1=0 level2=0 level3=0 level4=0 level5=0 level6=0 level7=0
vx x 0 dc 0 pwl(0 0 2.3n 0 2.33n {level1} 4.3n {level1} 4.33n {level4} 6.3n {level4} 6.33n {level7})
bsourcep sourcep 0 v=0.2+v(x)/2
bsourcen sourcen 0 v=0.2-v(x)/2
rsourcep sourcep vinp 50
rsourcen sourcen vinn 50

* TRACK-AND-HOLD AND BUFFER
Xth vdd 0 vinp vinn clk_th hp hn track_hold
Xbuffer vdd 0 hp hn vbp outp outn buffer
XCwp outp 0 cparasitic c=100f
XCwn outn 0 cparasitic c=100f

* COMPARATOR SLICES
* Trim code +1 puts every slice one step above its taps, so each decides low
* without metastability in both modes. The trim current is the same in both, so
* it drops out of the shift.
Xcmp1 vdd 0 outp outn t1 t7 clk_latch clkb_latch cal vbp vbtrim vdd 0 0 0 0 therm1 comparator
Xcmp2 vdd 0 outp outn t2 t6 clk_latch clkb_latch cal vbp vbtrim vdd 0 0 0 0 therm2 comparator
Xcmp3 vdd 0 outp outn t3 t5 clk_latch clkb_latch cal vbp vbtrim vdd 0 0 0 0 therm3 comparator
Xcmp4 vdd 0 outp outn t4 t4 clk_latch clkb_latch cal vbp vbtrim vdd 0 0 0 0 therm4 comparator
Xcmp5 vdd 0 outp outn t5 t3 clk_latch clkb_latch cal vbp vbtrim vdd 0 0 0 0 therm5 comparator
Xcmp6 vdd 0 outp outn t6 t2 clk_latch clkb_latch cal vbp vbtrim vdd 0 0 0 0 therm6 comparator
Xcmp7 vdd 0 outp outn t7 t1 clk_latch clkb_latch cal vbp vbtrim vdd 0 0 0 0 therm7 comparator

.options method=gear reltol=1e-4

.control
set num_threads=1
let half = vdd / 2
save outp outn t1 t2 t3 t4 t5 t6 t7
save xcmp1.po xcmp1.pn xcmp2.po xcmp2.pn xcmp3.po xcmp3.pn xcmp4.po xcmp4.pn
save xcmp5.po xcmp5.pn xcmp6.po xcmp6.pn xcmp7.po xcmp7.pn

* CALIBRATION, DC
* A slice decides on its preamplifier output, so the conversion threshold for
* the trim that calibration finds is the input that gives the same po - pn.
alter vcal dc = $&vdd
op
let d1 = v(xcmp1.po) - v(xcmp1.pn)
let d2 = v(xcmp2.po) - v(xcmp2.pn)
let d3 = v(xcmp3.po) - v(xcmp3.pn)
let d4 = v(xcmp4.po) - v(xcmp4.pn)
let d5 = v(xcmp5.po) - v(xcmp5.pn)
let d6 = v(xcmp6.po) - v(xcmp6.pn)
let d7 = v(xcmp7.po) - v(xcmp7.pn)
let taps1 = v(t1) - v(t7)
let taps2 = v(t2) - v(t6)
let taps3 = v(t3) - v(t5)
let taps4 = 0
let taps5 = v(t5) - v(t3)
let taps6 = v(t6) - v(t2)
let taps7 = v(t7) - v(t1)

* CONVERSION, DC
* level is the input whose buffer output equals the slice's tap difference.
alter vcal dc = 0
dc vx -0.3 0.3 0.005
let vout = v(outp) - v(outn)
let d1 = v(xcmp1.po) - v(xcmp1.pn)
let d2 = v(xcmp2.po) - v(xcmp2.pn)
let d3 = v(xcmp3.po) - v(xcmp3.pn)
let d4 = v(xcmp4.po) - v(xcmp4.pn)
let d5 = v(xcmp5.po) - v(xcmp5.pn)
let d6 = v(xcmp6.po) - v(xcmp6.pn)
let d7 = v(xcmp7.po) - v(xcmp7.pn)
foreach slice 1 2 3 4 5 6 7
  let target = op1.d$slice
  let d = d$slice - target
  let tap = op1.taps$slice
  let vfromtap = vout - tap
  meas dc threshold when d=0
  meas dc level when vfromtap=0
  let above = threshold + 2.5m
  let below = threshold - 2.5m
  meas dc d_above find d at=$&above
  meas dc d_below find d at=$&below
  let slope$slice = (d_above - d_below) / 5m
  let dc_shift$slice = (threshold - level) * 1000
  alterparam level$slice = $&level
end
let dc_shifts = vector(7)
foreach slice 1 2 3 4 5 6 7
  let index = $slice - 1
  let dc_shifts[index] = dc_shift$slice
end

* CLOCKED
* po - pn is read 10 ps before clk_latch crosses mid-supply, at the second
* calibration decision and at the second decision on each conversion level.
* The kickback depends on the decisions before, so this figure holds for a
* level held two cycles; a level held one cycle gave up to twice as much.
reset
save clk_th clk_latch
save xcmp1.po xcmp1.pn xcmp4.po xcmp4.pn xcmp7.po xcmp7.pn
tran 10p 9n
meas tran sample when v(clk_th)=$&half fall=2
meas tran decide when v(clk_latch)=$&half rise=1 td=$&sample
let calibration_read = decide - 10p
let d1 = v(xcmp1.po) - v(xcmp1.pn)
let d4 = v(xcmp4.po) - v(xcmp4.pn)
let d7 = v(xcmp7.po) - v(xcmp7.pn)
let fall = 5
foreach slice 1 4 7
  let d = d$slice
  meas tran d_cal find d at=$&calibration_read
  meas tran sample when v(clk_th)=$&half fall=$&fall
  meas tran decide when v(clk_latch)=$&half rise=1 td=$&sample
  let read = decide - 10p
  meas tran d_conv find d at=$&read
  let slope = dc1.slope$slice
  let shift$slice = -(d_conv - d_cal) / slope * 1000
  let fall = fall + 2
end

* FIGURES
* cm_shift is the DC part alone, from the common-mode difference between the
* buffer output and the taps. shift adds the kickback at the decision.
let cm_shift1_mv = dc1.dc_shifts[0]
let cm_shift2_mv = dc1.dc_shifts[1]
let cm_shift3_mv = dc1.dc_shifts[2]
let cm_shift4_mv = dc1.dc_shifts[3]
let cm_shift5_mv = dc1.dc_shifts[4]
let cm_shift6_mv = dc1.dc_shifts[5]
let cm_shift7_mv = dc1.dc_shifts[6]
let cm_shift_max_mv = vecmax(abs(dc1.dc_shifts))
let shift1_mv = shift1
let shift4_mv = shift4
let shift7_mv = shift7
let shifts = vector(3)
let shifts[0] = shift1
let shifts[1] = shift4
let shifts[2] = shift7
let shift_max_mv = vecmax(abs(shifts))
echo "cm_shift1_mv = $&cm_shift1_mv"
echo "cm_shift2_mv = $&cm_shift2_mv"
echo "cm_shift3_mv = $&cm_shift3_mv"
echo "cm_shift4_mv = $&cm_shift4_mv"
echo "cm_shift5_mv = $&cm_shift5_mv"
echo "cm_shift6_mv = $&cm_shift6_mv"
echo "cm_shift7_mv = $&cm_shift7_mv"
echo "cm_shift_max_mv = $&cm_shift_max_mv"
echo "shift1_mv = $&shift1_mv"
echo "shift4_mv = $&shift4_mv"
echo "shift7_mv = $&shift7_mv"
echo "shift_max_mv = $&shift_max_mv"
.endc
.end
