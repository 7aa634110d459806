bias loop phase margin, broken at the OTA output
* BENCH FEEDS
Vdd vdd 0 {vdd}
Vrt vrt_s 0 0.35
Rrt vrt_s vrt_l 10
Lrt vrt_l vrt 1n
Vrb vrb_s 0 0.05
Rrb vrb_s vrb_l 10
Lrb vrb_l vrb 1n
Vcm cm 0 0.2
Vck ck 0 0
Vckb ckb 0 {vdd}

* BIAS WITH PROBE
* double injection at the cut between the OTA output and the vbp line
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 0 ladder
Xbias vdd 0 t4 t5 ota vbp vbtrim bias
Vprobe vbp ota dc 0 ac 0
Iprobe 0 ota dc 0 ac 0

* TAIL LOADS ON VBP
Xbuf vdd 0 cm cm vbp outp outn buffer
X1 vdd 0 outp outn t1 t7 ck ckb 0 vbp vbtrim 0 0 0 0 0 o1 comparator
X2 vdd 0 outp outn t2 t6 ck ckb 0 vbp vbtrim 0 0 0 0 0 o2 comparator
X3 vdd 0 outp outn t3 t5 ck ckb 0 vbp vbtrim 0 0 0 0 0 o3 comparator
X4 vdd 0 outp outn t4 t4 ck ckb 0 vbp vbtrim 0 0 0 0 0 o4 comparator
X5 vdd 0 outp outn t5 t3 ck ckb 0 vbp vbtrim 0 0 0 0 0 o5 comparator
X6 vdd 0 outp outn t6 t2 ck ckb 0 vbp vbtrim 0 0 0 0 0 o6 comparator
X7 vdd 0 outp outn t7 t1 ck ckb 0 vbp vbtrim 0 0 0 0 0 o7 comparator
XCw vbp 0 cparasitic c=50f

.control
set num_threads=1
alter Vprobe ac = 1
ac dec 20 1k 10g
let tv = -v(ota)/v(vbp)
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 20 1k 10g
let iy = -i(vprobe)
let ix = 1 - iy
let ti = ix/iy
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0
meas ac phase_deg find loop_deg when loop_db=0
let phase_margin_deg = 180 + phase_deg
echo "dc_gain_db = $&dc_gain_db"

* a loop with positive feedback reads above 180 deg, and one with no DC gain never crossed unity
let positive = phase_margin_deg gt 180
let weak = dc_gain_db lt 0
let broken = positive + weak
if broken gt 0
  echo "stability: loop gain of the wrong sign or under 0 dB at DC"
else
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
.end
