comparator 7 saturation margins of tails, pairs and mirrors in track and in hold, input 10 mV either side of its threshold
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
* 235 mV and 215 mV in turn, 10 mV above and below comparator 7's tap
* difference of 225 mV, changing at the return to track, so every stage
* flips each cycle. Pair a has its gates at the top of the range there.
Vp inp_s 0 pulse(0.3175 0.3075 0.75n 30p 30p 0.97n 2n)
Vn inn_s 0 pulse(0.0825 0.0925 0.75n 30p 30p 0.97n 2n)
Rp inp_s inp 50
Rn inn_s inn 50

* CLOCKS
* the spine and the clock pins of the other six slices, 42 fF a phase each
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
set altshow
option method=gear reltol=1e-4
save v(ck) v(vdd) v(x7.mp) v(x7.mn) v(x7.sp) v(x7.sn)

* OPERATING POINTS
* The extracted slice renumbers its devices, so the run stops every 25 ps
* over two and a half cycles and writes every device's operating point with
* the clock and the latch outputs; measure/saturation.py finds each device's
* role from its nets in cells.spice.
let instants = 1.25n + 25p*vector(90)
let count = length(instants)
let k = 0
while k lt count
  let t = instants[k]
  stop when time = $&t
  let k = k + 1
end
echo > ops.txt
tran 5p 3.5n 0 5p
let k = 0
while k lt count
  let last = length(time) - 1
  let now = time[last]
  let clock = v(ck)[last]
  let supply = v(vdd)[last]
  let mp = v(x7.mp)[last]
  let mn = v(x7.mn)[last]
  let sp = v(x7.sp)[last]
  let sn = v(x7.sn)[last]
  echo "instant $&k time $&now clock $&clock supply $&supply mp $&mp mn $&mn sp $&sp sn $&sn" >> ops.txt
  show n : vds vdss ids vgs >> ops.txt
  resume
  let k = k + 1
end
.endc
.end
