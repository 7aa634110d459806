Doovik settling of the track-and-hold and buffer into seven comparator slices

.csparam vdd={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vclock vddclock 0 {vdd}  ; clock driver alone, for its power
vbuffer vddbuffer 0 {vdd}  ; buffer alone, for its power
vbias vddbias 0 {vdd}  ; bias alone, for its power
vslices vddslices 0 {vdd}  ; seven slices, for their power

* REFERENCES
vtop top 0 0.35
vbottom bottom 0 0.05
rtop top topfeed 10
ltop topfeed vreft 1n
rbottom bottom bottomfeed 10
lbottom bottomfeed vrefb 1n
Xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 0 ladder
Xbias vddbias 0 t4 t5 vbp vbp vbtrim bias
XCwvbp vbp 0 cparasitic c=50f
XCwvbt vbtrim 0 cparasitic c=50f

* CLOCK
* The clock starts high so that the operating point is taken in track. Started
* in hold, the first return to track kicked vbp by 50 mV and the bias took
* 50 ns to recover.
vclk clksource 0 pulse({vdd} 0 0 50p 50p 450p 1n)
rclk clksource clk 50
Xclock vddclock 0 clk clk_th clk_latch clkb_latch clk_logic clock_driver
XCwth clk_th 0 cparasitic c=20f
XCwl clk_latch 0 cparasitic c=60f  ; latch clock spine along seven slices
XCwlb clkb_latch 0 cparasitic c=60f
XCwg clk_logic 0 cparasitic c=98f  ; wire and flip-flop clock pins, as in adc_core

* INPUT
* The held phase walks back 1.406 degrees a sample, so a peak to a zero crossing
* takes 68 samples. Seven segments of two cycles cover the walk instead: each
* segment advances the sine's phase so that its second hold lands on step 0,
* 11, 23, 34, 45, 57 or 68 of the walk, and its first hold rebuilds the history
* of the previous sample. The sine changes segment 0.85 ns after every second
* falling clock edge, after that segment's decision, through a 30 ps cross-fade.
.param radians = {3.14159265358979 / 180}
.param phase0 = 0.00000
.param phase1 = 167.34375
.param phase2 = 153.28125
.param phase3 = 320.62500
.param phase4 = 127.96875
.param phase5 = 113.90625
.param phase6 = 281.25000
vwindow0 window0 0 pwl(0 1 2.85n 1 2.88n 0)
vwindow1 window1 0 pwl(0 0 2.85n 0 2.88n 1 4.85n 1 4.88n 0)
vwindow2 window2 0 pwl(0 0 4.85n 0 4.88n 1 6.85n 1 6.88n 0)
vwindow3 window3 0 pwl(0 0 6.85n 0 6.88n 1 8.85n 1 8.88n 0)
vwindow4 window4 0 pwl(0 0 8.85n 0 8.88n 1 10.85n 1 10.88n 0)
vwindow5 window5 0 pwl(0 0 10.85n 0 10.88n 1 12.85n 1 12.88n 0)
vwindow6 window6 0 pwl(0 0 12.85n 0 12.88n 1)
bsinep sinep 0 v=0.2 + 0.15 * (
+ v(window0) * sin(2 * 3.14159265358979 * 496.09375e6 * time + (63.9 + phase0) * radians) +
+ v(window1) * sin(2 * 3.14159265358979 * 496.09375e6 * time + (63.9 + phase1) * radians) +
+ v(window2) * sin(2 * 3.14159265358979 * 496.09375e6 * time + (63.9 + phase2) * radians) +
+ v(window3) * sin(2 * 3.14159265358979 * 496.09375e6 * time + (63.9 + phase3) * radians) +
+ v(window4) * sin(2 * 3.14159265358979 * 496.09375e6 * time + (63.9 + phase4) * radians) +
+ v(window5) * sin(2 * 3.14159265358979 * 496.09375e6 * time + (63.9 + phase5) * radians) +
+ v(window6) * sin(2 * 3.14159265358979 * 496.09375e6 * time + (63.9 + phase6) * radians))
bsinen sinen 0 v=0.4 - v(sinep)
rsinep sinep vinp 50
rsinen sinen vinn 50

* TRACK-AND-HOLD AND BUFFER
Xth vdd 0 vinp vinn clk_th hp hn track_hold
Xbuffer vddbuffer 0 hp hn vbp outp outn buffer
XCwp outp 0 cparasitic c=100f  ; buffer output to the far slice
XCwn outn 0 cparasitic c=100f

* COMPARATOR SLICES
* Converting, trims at code 0.
Xcmp1 vddslices 0 outp outn t1 t7 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm1 comparator
Xcmp2 vddslices 0 outp outn t2 t6 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm2 comparator
Xcmp3 vddslices 0 outp outn t3 t5 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm3 comparator
Xcmp4 vddslices 0 outp outn t4 t4 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm4 comparator
Xcmp5 vddslices 0 outp outn t5 t3 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm5 comparator
Xcmp6 vddslices 0 outp outn t6 t2 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm6 comparator
Xcmp7 vddslices 0 outp outn t7 t1 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm7 comparator

* TRACK BANDWIDTH COPY
* A second T/H and buffer held in track, vinp at the top of the swing and vinn
* at the bottom. Its buffer carries the lumped 400 fF of slices and wire.
vacp acsourcep 0 dc 0.35 ac 0.5
vacn acsourcen 0 dc 0.05 ac -0.5
racp acsourcep acinp 50
racn acsourcen acinn 50
Xthac vdd 0 acinp acinn vdd achp achn track_hold
Xbufferac vdd 0 achp achn vbp acoutp acoutn buffer
XCacp acoutp 0 cparasitic c=400f
XCacn acoutn 0 cparasitic c=400f

.options method=gear reltol=1e-4

.control
set num_threads=1
save clk_th clk_latch outp outn achp vclock#branch vbuffer#branch vbias#branch vslices#branch
let half = vdd / 2

* TRACK BANDWIDTH
ac dec 50 10meg 20g
let gain = db(mag(v(achp)) / 0.5)
meas ac gain_dc find gain at=10meg
let gain_3db = gain_dc - 3
meas ac track_bw when gain=gain_3db fall=1
let track_bw_ghz = track_bw / 1e9
echo "track_bw_ghz = $&track_bw_ghz"

tran 5p 15.2n
let vout = v(outp) - v(outn)

* HOLD ERROR
* Each hold runs from the falling edge of clk_th to the rising edge of
* clk_latch, where the master latch decides. Hold 2j + 3 of segment j is read.
* worst_phase_deg is the phase of the worst held sample, 90 at a peak and 0 at a
* zero crossing.
let worst = 0
let worst_step = 0
compose steps values 0 11 23 34 45 57 68
let segment = 0
while segment < 7
  let hold = 2 * segment + 3
  meas tran hold_start when v(clk_th)=$&half fall=$&hold
  let early = hold_start + 250p
  meas tran hold_end when v(clk_latch)=$&half rise=1 td=$&hold_start
  meas tran vout_early find vout at=$&early
  meas tran vout_end find vout at=$&hold_end
  let difference = abs(vout_early - vout_end)
  if difference > worst
    let worst = difference
    let worst_step = steps[segment]
  end
  let segment = segment + 1
end
let error_mv = worst * 1000
let worst_phase_deg = 95.0 - 1.40625 * worst_step
echo "error_mv = $&error_mv"
echo "worst_phase_deg = $&worst_phase_deg"

* CLOCK TIMING
meas tran latch_rise when v(clk_latch)=$&half rise=1 td=10n
meas tran th_rise when v(clk_th)=$&half rise=1 td=10n
let th_to_latch_ps = (th_rise - latch_rise) * 1e12
echo "th_to_latch_ps = $&th_to_latch_ps"

* POWER
meas tran clock_current avg vclock#branch from=5n to=15n
meas tran buffer_current avg vbuffer#branch from=5n to=15n
let clock_mw = -clock_current * vdd * 1000
meas tran bias_current avg vbias#branch from=5n to=15n
meas tran slices_current avg vslices#branch from=5n to=15n
let buffer_mw = -buffer_current * vdd * 1000
let bias_mw = -bias_current * vdd * 1000
let slices_mw = -slices_current * vdd * 1000
echo "clock_mw = $&clock_mw"
echo "buffer_mw = $&buffer_mw"
echo "bias_mw = $&bias_mw"
echo "slices_mw = $&slices_mw"
.endc
.end
