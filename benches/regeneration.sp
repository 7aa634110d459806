comparator 7 regeneration: smallest overdrive that reaches the logic in time after a large opposite decision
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
* Sample 0 is large and of the opposite sign, sample 1 is the test level and
* sample 2 is large again, so the preamplifier swings against the decision
* while the master regenerates. Each level starts at the return to track. The
* searches rewrite both waves in place with the measured return to track,
* because a reset would read the kit's libraries again and drop the options of
* the control block.
Vp inp_s 0 pwl(0 0.05 0.75n 0.05 0.78n 0.3125 1.75n 0.3125 1.78n 0.05)
Vn inn_s 0 pwl(0 0.35 0.75n 0.35 0.78n 0.0875 1.75n 0.0875 1.78n 0.35)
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
save v(clk_th) v(clk_logic) v(out) v(vdd) v(x7.mp) v(x7.mn)
let supply = 0
let vh = 0
let setup = 0
let rise = 0
let when = 0
let decided = 0
let crossed = 0
let regenerated = 0
let margin = 0

* RETURN TO TRACK
tran 10p 1.2n 0 10p
meas tran vsupply find v(vdd) at=0.1n
let supply = vsupply
let vh = supply/2
meas tran th_rise when v(clk_th)=$&vh rise=1
let rise = th_rise
destroy tran1
let wavep = vector(10)*0
let waven = vector(10)*0
let wavep[2] = rise
let wavep[4] = rise + 30p
let wavep[6] = rise + 1n
let wavep[8] = rise + 1.03n
let waven[2] = rise
let waven[4] = rise + 30p
let waven[6] = rise + 1n
let waven[8] = rise + 1.03n
let settled = rise + 0.75n

* The searches integrate with the trapezoidal rule at reltol 1e-3. That came within 0.2 ps
* of margin and 0.6 ps of time constant of gear at reltol 1e-5, as close as gear at 1e-4,
* in little more than half the time.
option method=trap reltol=1e-3

* SETUP TIME
* sg13g2_dfrbp_1 at its fastest slews: 188 ps in the kit's slow library at the low supply, else
* 115 ps from the typical library; the kit has no library at 85 C
let setup = 115e-12
if supply lt 1.17
  let setup = 188e-12
end

* POLARITIES
* side 0 decides positive after a large negative sample, side 1 the reverse
let od_mv = vector(2)
let at_1mv = vector(2)
let at_10mv = vector(2)
let tau = vector(2)
let valid = vector(2)
let tau_valid = vector(2)
let side = 0
while side lt 2
  let sign = 1 - 2*side
  let large = -0.3*sign
  let wavep[1] = 0.2 + large/2
  let wavep[3] = 0.2 + large/2
  let wavep[9] = 0.2 + large/2
  let waven[1] = 0.2 - large/2
  let waven[3] = 0.2 - large/2
  let waven[9] = 0.2 - large/2

  * threshold of this sequence
  let low = 0.213
  let high = 0.237
  let step = 0
  while step lt 10
    let mid = (low + high)/2
    let wavep[5] = 0.2 + mid/2
    let wavep[7] = 0.2 + mid/2
    let waven[5] = 0.2 - mid/2
    let waven[7] = 0.2 - mid/2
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
    destroy tran1
    let step = step + 1
  end
  let threshold = (low + high)/2
  let inside = min(threshold - 0.213, 0.237 - threshold) - 2*(high - low)

  * margin at fixed overdrives, then the smallest passing overdrive by bisection of its logarithm
  let lowest = -4.301
  let highest = -2.301
  let master = vector(2)
  let timed = vector(2)*0
  let trial = 0
  while trial lt 7
    let exponent = -3
    if trial eq 1
      let exponent = -2
    end
    if trial gt 1
      let exponent = (lowest + highest)/2
    end
    let level = threshold + sign*10^exponent
    let wavep[5] = 0.2 + level/2
    let wavep[7] = 0.2 + level/2
    let waven[5] = 0.2 - level/2
    let waven[7] = 0.2 - level/2
    alter @Vp[pwl] = wavep
    alter @Vn[pwl] = waven
    tran 10p 3.1n 0 10p
    meas tran sample when v(clk_logic)=$&vh rise=3
    let when = sample
    meas tran decision find v(out) at=$&when
    let decided = decision
    let margin = -1
    if sign*(decided - vh) gt 0
      if sign gt 0
        meas tran edge_time when v(out)=$&vh rise=last
      else
        meas tran edge_time when v(out)=$&vh fall=last
      end
      let crossed = edge_time
      let margin = when - crossed - setup
    end
    * A wrong decision has no swing to time, and at 1 mV a slow master may leave the slave to
    * finish the decision before it reaches 0.2 V; either way that trial leaves no time constant.
    if trial lt 2
      if sign*(decided - vh) gt 0
        let vm = sign*(v(x7.mp) - v(x7.mn))
        let swing = 0
        meas tran swing when vm=0.2 rise=1 td=$&settled
        let regenerated = swing
        if regenerated gt 0
          let master[trial] = regenerated
          let timed[trial] = 1
        end
      end
    end
    if trial eq 0
      let at_1mv[side] = margin
      if margin ge 0
        let highest = -3
      else
        let lowest = -3
      end
    end
    if trial eq 1
      let at_10mv[side] = margin
    end
    if trial gt 1
      if margin ge 0
        let highest = exponent
      else
        let lowest = exponent
      end
    end
    destroy tran1
    let trial = trial + 1
  end
  let tau[side] = (master[0] - master[1])/ln(10)
  let tau_valid[side] = min(timed[0], timed[1])
  let od_mv[side] = 1000*10^highest
  let valid[side] = 0
  if inside gt 0
    if highest lt -2.302
      let valid[side] = 1
    end
  end
  let side = side + 1
end

* FIGURES
* the overdrive is printed only when the threshold was found inside its window and an
* overdrive under 5 mV arrived in time
let margin_1mv_ps = 1e12*min(at_1mv[0], at_1mv[1])
let margin_10mv_ps = 1e12*min(at_10mv[0], at_10mv[1])
let latch_tau_ps = 1e12*max(tau[0], tau[1])
let setup_ps = 1e12*setup
echo "setup_ps = $&setup_ps"
echo "margin_1mv_ps = $&margin_1mv_ps"
echo "margin_10mv_ps = $&margin_10mv_ps"
if min(tau_valid[0], tau_valid[1]) gt 0
  echo "latch_tau_ps = $&latch_tau_ps"
end
if min(valid[0], valid[1]) gt 0
  let overdrive_mv = max(od_mv[0], od_mv[1])
  echo "overdrive_mv = $&overdrive_mv"
end
.endc
.end
