comparator 7 hysteresis: threshold after a clear decision of each sign, and after a full-scale sample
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
Vclk clk_s 0 pulse(0 {vdd} 0.475n 50p 50p 0.45n 1n)
Rclk clk_s clk 50
Vcal cal 0 0
Vz z 0 0

* INPUT
* Sample 0 is the previous one. The test level follows it from the return to
* track of cycle 0 and is held, so that only sample 0 differs between
* searches. The searches rewrite both waves in place with the measured return
* to track, because a reset would read the kit's libraries again and drop the
* options of the control block.
Vp inp_s 0 pwl(0 0.3225 0.75n 0.3225 0.78n 0.3125)
Vn inn_s 0 pwl(0 0.0775 0.75n 0.0775 0.78n 0.0875)
Rp inp_s inp 50
Rn inn_s inn 50

* CLOCKS
* The latch phases carry the spine and the measured clock pins of the other
* six slices (42 fF a phase each, charge over swing). clk_logic carries the
* wire to the logic and 16 flip-flop clock pins of 3 fF.
Xclock vdd 0 clk clk_th ck ckb clk_logic clock_driver
XCwl ck 0 cparasitic c=60f
XCwlb ckb 0 cparasitic c=60f
XCsl ck 0 cparasitic c=252f
XCslb ckb 0 cparasitic c=252f
XCwth clk_th 0 cparasitic c=20f
XCwg clk_logic 0 cparasitic c=50f
XCfg clk_logic 0 cparasitic c=48f

* SLICE
X7 vdd 0 inp inn t7 t1 ck ckb cal vbp vbtrim z z z z z out comparator
XCwo out 0 cparasitic c=21.7f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(clk_th) v(clk_logic) v(out) v(vdd) v(t7) v(t1)
let supply = 0
let vh = 0
let rise = 0
let when = 0
let decided = 0
let taps = 0

* RETURN TO TRACK
tran 10p 1.2n 0 10p
meas tran vsupply find v(vdd) at=0.1n
let supply = vsupply
let vh = supply/2
meas tran th_rise when v(clk_th)=$&vh rise=1
let rise = th_rise
destroy tran1
let wavep = vector(6)*0
let waven = vector(6)*0
let wavep[2] = rise
let wavep[4] = rise + 30p
let waven[2] = rise
let waven[4] = rise + 30p

* The searches integrate with the trapezoidal rule at reltol 1e-3. That gave the same four
* thresholds as gear at reltol 1e-5, where gear at 1e-4 moved one by a search step and took
* half as long again.
option method=trap reltol=1e-3

* SEARCHES
* Previous samples 20 mV either side of comparator 7's taps give a clear
* decision with the preamplifier in its linear range; these two set the
* hysteresis. The full-scale pair adds the preamplifier's recovery and the
* kick on the taps. The decision is the one the logic takes.
let threshold = vector(4)
let width = vector(4)
let side = 0
while side lt 4
  let level = 0.245
  let steps = 9
  if side eq 1
    let level = 0.205
  end
  if side eq 2
    let level = 0.3
    let steps = 7
  end
  if side eq 3
    let level = -0.3
    let steps = 7
  end
  let wavep[1] = 0.2 + level/2
  let wavep[3] = 0.2 + level/2
  let waven[1] = 0.2 - level/2
  let waven[3] = 0.2 - level/2
  let low = 0.213
  let high = 0.237
  let step = 0
  while step lt steps
    let mid = (low + high)/2
    let wavep[5] = 0.2 + mid/2
    let waven[5] = 0.2 - mid/2
    alter @Vp[pwl] = wavep
    alter @Vn[pwl] = waven
    tran 10p 3.1n 0 10p
    meas tran sample when v(clk_logic)=$&vh rise=3
    let when = sample
    meas tran decision find v(out) at=$&when
    let decided = decision
    if decided gt vh
      let high = mid
    else
      let low = mid
    end
    let taps = v(t7)[0] - v(t1)[0]
    destroy tran1
    let step = step + 1
  end
  let found = (low + high)/2
  let span = high - low
  if side eq 0
    let threshold[0] = found
    let width[0] = span
  end
  if side eq 1
    let threshold[1] = found
    let width[1] = span
  end
  if side eq 2
    let threshold[2] = found
    let width[2] = span
  end
  if side eq 3
    let threshold[3] = found
    let width[3] = span
  end
  let side = side + 1
end

* FIGURES
* A search that ends within two steps of its window edge found no threshold, so it prints
* none. The taps are read from the operating point that starts the last transient.
let positive_mv = 1000*(threshold[0] - taps)
let negative_mv = 1000*(threshold[1] - taps)
let full_positive_mv = 1000*(threshold[2] - taps)
let full_negative_mv = 1000*(threshold[3] - taps)
let margin = vector(4)
let margin = min(threshold - 0.213, 0.237 - threshold) - 2*width
let clear = 0
if min(margin[0], margin[1]) gt 0
  let clear = 1
end
let full = 0
if min(margin[2], margin[3]) gt 0
  let full = 1
end
if clear gt 0
  let hysteresis_mv = abs(positive_mv - negative_mv)
  echo "threshold_after_positive_mv = $&positive_mv"
  echo "threshold_after_negative_mv = $&negative_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
if full gt 0
  let memory_mv = abs(full_positive_mv - full_negative_mv)
  echo "full_scale_memory_mv = $&memory_mv"
end
.endc
.end
