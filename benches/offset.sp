comparator 7 offset before trim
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
Vp inp_s 0 0.3125
Vn inn_s 0 0.0875
Rp inp_s inp 50
Rn inn_s inn 50
Vclk clk_s 0 pulse(0 {vdd} 0.475n 50p 50p 0.45n 1n)
Rclk clk_s clk 50
Vcal cal 0 0
Vz z 0 0

* CLOCKS
* the spine and the clock pins of the other six slices, 42 fF a phase each, and the logic's clock load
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
XCo out 0 cparasitic c=21.7f

.control
set num_threads=1
* The trapezoidal rule at reltol 1e-3 moves no threshold by more than the search's last step
option method=trap reltol=1e-3
save v(out) v(clk_logic) v(vdd) v(t7) v(t1)
let when = 0
let decided = 0
let low = 0.161
let high = 0.289
let taps = 0

* SEARCH
* The input keeps within 64 mV of the 225 mV taps, and the decision is the second one,
* as the logic takes it at the third rising edge of clk_logic. The sources are altered in
* place, because a reset would read the kit's libraries again at every step and drop the
* options above.
let step = 0
while step lt 8
  let mid = (low + high)/2
  let plus = 0.2 + mid/2
  let minus = 0.2 - mid/2
  alter Vp dc = plus
  alter Vn dc = minus
  tran 10p 3.1n 0 10p
  meas tran vsupply find v(vdd) at=0.1n
  let vh = vsupply/2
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
let threshold = (low + high)/2

* FIGURES
* A slice that never flips ends its search at a window edge. A threshold within two
* steps of either edge is no threshold, so then no offset is printed and the run fails.
* The taps are read from the operating point that starts the last transient.
let threshold_mv = 1000*threshold
let offset_mv = 1000*(threshold - taps)
let edge = min(threshold - 0.161, 0.289 - threshold)
echo "threshold_mv = $&threshold_mv"
if edge gt 2*(high - low)
  echo "offset_mv = $&offset_mv"
end
.endc
.end
