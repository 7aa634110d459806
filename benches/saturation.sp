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
* 10 mV above and below comparator 7's taps in turn, changing at the return
* to track, so every stage flips each cycle. Pair a has its gates at the top
* of the range there.
Vp inp_s 0 pulse(0.3225 0.3125 0.75n 30p 30p 0.97n 2n)
Vn inn_s 0 pulse(0.0775 0.0875 0.75n 30p 30p 0.97n 2n)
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
option method=gear reltol=1e-4
save v(x7.co) v(ck) v(vdd) v(x7.mp) v(x7.mn) v(x7.sp) v(x7.sn) @n.x7.xmta.nsg13_lv_pmos[vds] @n.x7.xmta.nsg13_lv_pmos[vdss] @n.x7.xmta.nsg13_lv_pmos[ids] @n.x7.xmtb.nsg13_lv_pmos[vds] @n.x7.xmtb.nsg13_lv_pmos[vdss] @n.x7.xmtb.nsg13_lv_pmos[ids] @n.x7.xmtm.nsg13_lv_pmos[vds] @n.x7.xmtm.nsg13_lv_pmos[vdss] @n.x7.xmtm.nsg13_lv_pmos[ids] @n.x7.xmts.nsg13_lv_pmos[vds] @n.x7.xmts.nsg13_lv_pmos[vdss] @n.x7.xmts.nsg13_lv_pmos[ids] @n.x7.xmtc.nsg13_lv_pmos[vds] @n.x7.xmtc.nsg13_lv_pmos[vdss] @n.x7.xmtc.nsg13_lv_pmos[ids] @n.x7.xmbr.nsg13_lv_pmos[vds] @n.x7.xmbr.nsg13_lv_pmos[vdss] @n.x7.xmbr.nsg13_lv_pmos[ids] @n.x7.xmbn.nsg13_lv_nmos[vds] @n.x7.xmbn.nsg13_lv_nmos[vdss] @n.x7.xmbn.nsg13_lv_nmos[ids] @n.x7.xmbm.nsg13_lv_nmos[vds] @n.x7.xmbm.nsg13_lv_nmos[vdss] @n.x7.xmbm.nsg13_lv_nmos[ids] @n.x7.xmbd.nsg13_lv_pmos[vds] @n.x7.xmbd.nsg13_lv_pmos[vdss] @n.x7.xmbd.nsg13_lv_pmos[ids] @n.x7.xmbs.nsg13_lv_nmos[vds] @n.x7.xmbs.nsg13_lv_nmos[vdss] @n.x7.xmbs.nsg13_lv_nmos[ids] @n.x7.xmbe.nsg13_lv_pmos[vds] @n.x7.xmbe.nsg13_lv_pmos[vdss] @n.x7.xmbe.nsg13_lv_pmos[ids] @n.x7.xmkp.nsg13_lv_nmos[vds] @n.x7.xmkp.nsg13_lv_nmos[vdss] @n.x7.xmkp.nsg13_lv_nmos[ids] @n.x7.xmkn.nsg13_lv_nmos[vds] @n.x7.xmkn.nsg13_lv_nmos[vdss] @n.x7.xmkn.nsg13_lv_nmos[ids] @n.x7.xmc5.nsg13_lv_nmos[vds] @n.x7.xmc5.nsg13_lv_nmos[vdss] @n.x7.xmc5.nsg13_lv_nmos[ids] @n.x7.xmc6.nsg13_lv_nmos[vds] @n.x7.xmc6.nsg13_lv_nmos[vdss] @n.x7.xmc6.nsg13_lv_nmos[ids] @n.x7.xtrim.xmuh.nsg13_lv_pmos[vds] @n.x7.xtrim.xmuh.nsg13_lv_pmos[vdss] @n.x7.xtrim.xmuh.nsg13_lv_pmos[ids] @n.x7.xtrim.xmu0_0.nsg13_lv_pmos[vds] @n.x7.xtrim.xmu0_0.nsg13_lv_pmos[vdss] @n.x7.xtrim.xmu0_0.nsg13_lv_pmos[ids] @n.x7.xtrim.xmu1_0.nsg13_lv_pmos[vds] @n.x7.xtrim.xmu1_0.nsg13_lv_pmos[vdss] @n.x7.xtrim.xmu1_0.nsg13_lv_pmos[ids] @n.x7.xtrim.xmu2_0.nsg13_lv_pmos[vds] @n.x7.xtrim.xmu2_0.nsg13_lv_pmos[vdss] @n.x7.xtrim.xmu2_0.nsg13_lv_pmos[ids] @n.x7.xtrim.xmu3_0.nsg13_lv_pmos[vds] @n.x7.xtrim.xmu3_0.nsg13_lv_pmos[vdss] @n.x7.xtrim.xmu3_0.nsg13_lv_pmos[ids] @n.x7.xtrim.xmu4_0.nsg13_lv_pmos[vds] @n.x7.xtrim.xmu4_0.nsg13_lv_pmos[vdss] @n.x7.xtrim.xmu4_0.nsg13_lv_pmos[ids] @n.x7.xma1.nsg13_lv_pmos[vds] @n.x7.xma1.nsg13_lv_pmos[vdss] @n.x7.xma1.nsg13_lv_pmos[ids] @n.x7.xma2.nsg13_lv_pmos[vds] @n.x7.xma2.nsg13_lv_pmos[vdss] @n.x7.xma2.nsg13_lv_pmos[ids] @n.x7.xmb1.nsg13_lv_pmos[vds] @n.x7.xmb1.nsg13_lv_pmos[vdss] @n.x7.xmb1.nsg13_lv_pmos[ids] @n.x7.xmb2.nsg13_lv_pmos[vds] @n.x7.xmb2.nsg13_lv_pmos[vdss] @n.x7.xmb2.nsg13_lv_pmos[ids] @n.x7.xmm1.nsg13_lv_pmos[vds] @n.x7.xmm1.nsg13_lv_pmos[vdss] @n.x7.xmm1.nsg13_lv_pmos[ids] @n.x7.xmm2.nsg13_lv_pmos[vds] @n.x7.xmm2.nsg13_lv_pmos[vdss] @n.x7.xmm2.nsg13_lv_pmos[ids] @n.x7.xmq1.nsg13_lv_pmos[vds] @n.x7.xmq1.nsg13_lv_pmos[vdss] @n.x7.xmq1.nsg13_lv_pmos[ids] @n.x7.xmq2.nsg13_lv_pmos[vds] @n.x7.xmq2.nsg13_lv_pmos[vdss] @n.x7.xmq2.nsg13_lv_pmos[ids] @n.x7.xmm3.nsg13_lv_pmos[vds] @n.x7.xmm3.nsg13_lv_pmos[vdss] @n.x7.xmm3.nsg13_lv_pmos[ids] @n.x7.xmm4.nsg13_lv_pmos[vds] @n.x7.xmm4.nsg13_lv_pmos[vdss] @n.x7.xmm4.nsg13_lv_pmos[ids] @n.x7.xms3.nsg13_lv_pmos[vds] @n.x7.xms3.nsg13_lv_pmos[vdss] @n.x7.xms3.nsg13_lv_pmos[ids] @n.x7.xms4.nsg13_lv_pmos[vds] @n.x7.xms4.nsg13_lv_pmos[vdss] @n.x7.xms4.nsg13_lv_pmos[ids] @n.x7.xmu1.nsg13_lv_pmos[vds] @n.x7.xmu1.nsg13_lv_pmos[vdss] @n.x7.xmu1.nsg13_lv_pmos[ids] @n.x7.xmu2.nsg13_lv_pmos[vds] @n.x7.xmu2.nsg13_lv_pmos[vdss] @n.x7.xmu2.nsg13_lv_pmos[ids] @n.x7.xms5.nsg13_lv_pmos[vds] @n.x7.xms5.nsg13_lv_pmos[vdss] @n.x7.xms5.nsg13_lv_pmos[ids] @n.x7.xms6.nsg13_lv_pmos[vds] @n.x7.xms6.nsg13_lv_pmos[vdss] @n.x7.xms6.nsg13_lv_pmos[ids] @n.x7.xmc3.nsg13_lv_pmos[vds] @n.x7.xmc3.nsg13_lv_pmos[vdss] @n.x7.xmc3.nsg13_lv_pmos[ids] @n.x7.xmc4.nsg13_lv_pmos[vds] @n.x7.xmc4.nsg13_lv_pmos[vdss] @n.x7.xmc4.nsg13_lv_pmos[ids]
tran 5p 4.2n 0 5p
meas tran vsupply find v(vdd) at=0.1n
let vh = vsupply/2
let vm = abs(v(x7.mp) - v(x7.mn))
let vs = abs(v(x7.sp) - v(x7.sn))
let late = time gt 1.2n
let hold = late * (v(ck) lt 0.1*vsupply)
let track = late * (v(ck) gt 0.9*vsupply)

* MARGINS
* Vds - Vdsat of each device while it carries at least a fifth of its largest current, away
* from the clock edges. Tails, the local bias, the sinks, the trim units and the output mirror
* count throughout. A pair counts while its own stage is within 50 mV of balance, since a
* latch that has decided drives its pairs into triode by design. The output stage's tail counts
* while co is low, since with co pulled to vdd its output device and tail run dry by design.
let worst_track = 1
let worst_hold = 1
let on = abs(@n.x7.xmta.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmta.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xmta.nsg13_lv_pmos[vds]) - abs(@n.x7.xmta.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mta track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mta"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mta"
end
let on = abs(@n.x7.xmtb.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmtb.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xmtb.nsg13_lv_pmos[vds]) - abs(@n.x7.xmtb.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mtb track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mtb"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mtb"
end
let on = abs(@n.x7.xmtm.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmtm.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xmtm.nsg13_lv_pmos[vds]) - abs(@n.x7.xmtm.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mtm track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mtm"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mtm"
end
let on = abs(@n.x7.xmts.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmts.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xmts.nsg13_lv_pmos[vds]) - abs(@n.x7.xmts.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mts track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mts"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mts"
end
let on = (abs(@n.x7.xmtc.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmtc.nsg13_lv_pmos[ids]))) * (v(x7.co) lt 0.5*vsupply)
let m = abs(@n.x7.xmtc.nsg13_lv_pmos[vds]) - abs(@n.x7.xmtc.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mtc track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mtc"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mtc"
end
let on = abs(@n.x7.xmbr.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmbr.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xmbr.nsg13_lv_pmos[vds]) - abs(@n.x7.xmbr.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mbr track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mbr"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mbr"
end
let on = abs(@n.x7.xmbn.nsg13_lv_nmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmbn.nsg13_lv_nmos[ids]))
let m = abs(@n.x7.xmbn.nsg13_lv_nmos[vds]) - abs(@n.x7.xmbn.nsg13_lv_nmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mbn track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mbn"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mbn"
end
let on = abs(@n.x7.xmbm.nsg13_lv_nmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmbm.nsg13_lv_nmos[ids]))
let m = abs(@n.x7.xmbm.nsg13_lv_nmos[vds]) - abs(@n.x7.xmbm.nsg13_lv_nmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mbm track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mbm"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mbm"
end
let on = abs(@n.x7.xmbd.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmbd.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xmbd.nsg13_lv_pmos[vds]) - abs(@n.x7.xmbd.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mbd track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mbd"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mbd"
end
let on = abs(@n.x7.xmbs.nsg13_lv_nmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmbs.nsg13_lv_nmos[ids]))
let m = abs(@n.x7.xmbs.nsg13_lv_nmos[vds]) - abs(@n.x7.xmbs.nsg13_lv_nmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mbs track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mbs"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mbs"
end
let on = abs(@n.x7.xmbe.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmbe.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xmbe.nsg13_lv_pmos[vds]) - abs(@n.x7.xmbe.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mbe track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mbe"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mbe"
end
let on = abs(@n.x7.xmkp.nsg13_lv_nmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmkp.nsg13_lv_nmos[ids]))
let m = abs(@n.x7.xmkp.nsg13_lv_nmos[vds]) - abs(@n.x7.xmkp.nsg13_lv_nmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mkp track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mkp"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mkp"
end
let on = abs(@n.x7.xmkn.nsg13_lv_nmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmkn.nsg13_lv_nmos[ids]))
let m = abs(@n.x7.xmkn.nsg13_lv_nmos[vds]) - abs(@n.x7.xmkn.nsg13_lv_nmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mkn track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mkn"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mkn"
end
let on = abs(@n.x7.xmc5.nsg13_lv_nmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmc5.nsg13_lv_nmos[ids]))
let m = abs(@n.x7.xmc5.nsg13_lv_nmos[vds]) - abs(@n.x7.xmc5.nsg13_lv_nmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mc5 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mc5"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mc5"
end
let on = abs(@n.x7.xmc6.nsg13_lv_nmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmc6.nsg13_lv_nmos[ids]))
let m = abs(@n.x7.xmc6.nsg13_lv_nmos[vds]) - abs(@n.x7.xmc6.nsg13_lv_nmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mc6 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mc6"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mc6"
end
let on = abs(@n.x7.xtrim.xmuh.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xtrim.xmuh.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xtrim.xmuh.nsg13_lv_pmos[vds]) - abs(@n.x7.xtrim.xmuh.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin trim.muh track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: trim.muh"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: trim.muh"
end
let on = abs(@n.x7.xtrim.xmu0_0.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xtrim.xmu0_0.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xtrim.xmu0_0.nsg13_lv_pmos[vds]) - abs(@n.x7.xtrim.xmu0_0.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin trim.mu0_0 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: trim.mu0_0"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: trim.mu0_0"
end
let on = abs(@n.x7.xtrim.xmu1_0.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xtrim.xmu1_0.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xtrim.xmu1_0.nsg13_lv_pmos[vds]) - abs(@n.x7.xtrim.xmu1_0.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin trim.mu1_0 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: trim.mu1_0"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: trim.mu1_0"
end
let on = abs(@n.x7.xtrim.xmu2_0.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xtrim.xmu2_0.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xtrim.xmu2_0.nsg13_lv_pmos[vds]) - abs(@n.x7.xtrim.xmu2_0.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin trim.mu2_0 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: trim.mu2_0"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: trim.mu2_0"
end
let on = abs(@n.x7.xtrim.xmu3_0.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xtrim.xmu3_0.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xtrim.xmu3_0.nsg13_lv_pmos[vds]) - abs(@n.x7.xtrim.xmu3_0.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin trim.mu3_0 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: trim.mu3_0"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: trim.mu3_0"
end
let on = abs(@n.x7.xtrim.xmu4_0.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xtrim.xmu4_0.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xtrim.xmu4_0.nsg13_lv_pmos[vds]) - abs(@n.x7.xtrim.xmu4_0.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin trim.mu4_0 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: trim.mu4_0"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: trim.mu4_0"
end
let on = abs(@n.x7.xma1.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xma1.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xma1.nsg13_lv_pmos[vds]) - abs(@n.x7.xma1.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin ma1 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: ma1"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: ma1"
end
let on = abs(@n.x7.xma2.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xma2.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xma2.nsg13_lv_pmos[vds]) - abs(@n.x7.xma2.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin ma2 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: ma2"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: ma2"
end
let on = abs(@n.x7.xmb1.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmb1.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xmb1.nsg13_lv_pmos[vds]) - abs(@n.x7.xmb1.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mb1 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mb1"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mb1"
end
let on = abs(@n.x7.xmb2.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmb2.nsg13_lv_pmos[ids]))
let m = abs(@n.x7.xmb2.nsg13_lv_pmos[vds]) - abs(@n.x7.xmb2.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mb2 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mb2"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mb2"
end
let on = abs(@n.x7.xmm1.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmm1.nsg13_lv_pmos[ids]))
let on = on * (vm lt 0.05)
let m = abs(@n.x7.xmm1.nsg13_lv_pmos[vds]) - abs(@n.x7.xmm1.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mm1 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mm1"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mm1"
end
let on = abs(@n.x7.xmm2.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmm2.nsg13_lv_pmos[ids]))
let on = on * (vm lt 0.05)
let m = abs(@n.x7.xmm2.nsg13_lv_pmos[vds]) - abs(@n.x7.xmm2.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mm2 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mm2"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mm2"
end
let on = abs(@n.x7.xmq1.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmq1.nsg13_lv_pmos[ids]))
let on = on * (vm lt 0.05)
let m = abs(@n.x7.xmq1.nsg13_lv_pmos[vds]) - abs(@n.x7.xmq1.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mq1 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mq1"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mq1"
end
let on = abs(@n.x7.xmq2.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmq2.nsg13_lv_pmos[ids]))
let on = on * (vm lt 0.05)
let m = abs(@n.x7.xmq2.nsg13_lv_pmos[vds]) - abs(@n.x7.xmq2.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mq2 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mq2"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mq2"
end
let on = abs(@n.x7.xmm3.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmm3.nsg13_lv_pmos[ids]))
let on = on * (vm lt 0.05)
let m = abs(@n.x7.xmm3.nsg13_lv_pmos[vds]) - abs(@n.x7.xmm3.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mm3 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mm3"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mm3"
end
let on = abs(@n.x7.xmm4.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmm4.nsg13_lv_pmos[ids]))
let on = on * (vm lt 0.05)
let m = abs(@n.x7.xmm4.nsg13_lv_pmos[vds]) - abs(@n.x7.xmm4.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mm4 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mm4"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mm4"
end
let on = abs(@n.x7.xms3.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xms3.nsg13_lv_pmos[ids]))
let on = on * (vs lt 0.05)
let m = abs(@n.x7.xms3.nsg13_lv_pmos[vds]) - abs(@n.x7.xms3.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin ms3 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: ms3"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: ms3"
end
let on = abs(@n.x7.xms4.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xms4.nsg13_lv_pmos[ids]))
let on = on * (vs lt 0.05)
let m = abs(@n.x7.xms4.nsg13_lv_pmos[vds]) - abs(@n.x7.xms4.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin ms4 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: ms4"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: ms4"
end
let on = abs(@n.x7.xmu1.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmu1.nsg13_lv_pmos[ids]))
let on = on * (vs lt 0.05)
let m = abs(@n.x7.xmu1.nsg13_lv_pmos[vds]) - abs(@n.x7.xmu1.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mu1 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mu1"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mu1"
end
let on = abs(@n.x7.xmu2.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmu2.nsg13_lv_pmos[ids]))
let on = on * (vs lt 0.05)
let m = abs(@n.x7.xmu2.nsg13_lv_pmos[vds]) - abs(@n.x7.xmu2.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mu2 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mu2"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mu2"
end
let on = abs(@n.x7.xms5.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xms5.nsg13_lv_pmos[ids]))
let on = on * (vs lt 0.05)
let m = abs(@n.x7.xms5.nsg13_lv_pmos[vds]) - abs(@n.x7.xms5.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin ms5 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: ms5"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: ms5"
end
let on = abs(@n.x7.xms6.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xms6.nsg13_lv_pmos[ids]))
let on = on * (vs lt 0.05)
let m = abs(@n.x7.xms6.nsg13_lv_pmos[vds]) - abs(@n.x7.xms6.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin ms6 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: ms6"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: ms6"
end
let on = abs(@n.x7.xmc3.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmc3.nsg13_lv_pmos[ids]))
let on = on * (vs lt 0.05)
let m = abs(@n.x7.xmc3.nsg13_lv_pmos[vds]) - abs(@n.x7.xmc3.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mc3 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mc3"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mc3"
end
let on = abs(@n.x7.xmc4.nsg13_lv_pmos[ids]) gt 0.2*vecmax(abs(@n.x7.xmc4.nsg13_lv_pmos[ids]))
let on = on * (vs lt 0.05)
let m = abs(@n.x7.xmc4.nsg13_lv_pmos[vds]) - abs(@n.x7.xmc4.nsg13_lv_pmos[vdss]) + 2*(1 - on)
let mt = vecmin(m + 2*(1 - track))
let mh = vecmin(m + 2*(1 - hold))
echo "margin mc4 track $&mt hold $&mh"
if mt lt worst_track
  let worst_track = mt
  echo "worst in track so far: mc4"
end
if mh lt worst_hold
  let worst_hold = mh
  echo "worst in hold so far: mc4"
end

* FIGURES
let track_margin_mv = 1000*worst_track
let hold_margin_mv = 1000*worst_hold
let saturation_margin_mv = min(track_margin_mv, hold_margin_mv)
echo "track_margin_mv = $&track_margin_mv"
echo "hold_margin_mv = $&hold_margin_mv"
echo "saturation_margin_mv = $&saturation_margin_mv"
.endc
.end
