Doovik model parameters: held transfer, bandwidths, hysteresis, regeneration and noise

.csparam vdd={vdd}
* set by the driver from the threshold run: comparator 7's conversion threshold less its taps
.param offset7=0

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

* SAMPLING PATH
* Its clock starts high, so the operating point for the AC run is in track with
* the input at the top of the swing. The input then steps at every rising edge
* through nine levels, each held for one cycle.
Vclka clka_s 0 pulse({vdd} 0 0 50p 50p 0.45n 1n)
Rclka clka_s clka 50
Xclocka vdd 0 clka clk_th cka ckba clk_logica clock_driver
XCwth clk_th 0 cparasitic c=20f
XCwla cka 0 cparasitic c=312f
XCwlba ckba 0 cparasitic c=312f
XCwga clk_logica 0 cparasitic c=98f
Vx x 0 dc 0 pwl(0 0.3 0.55n 0.3 0.58n -0.3 1.55n -0.3 1.58n 0.15 2.55n 0.15 2.58n -0.15
+ 3.55n -0.15 3.58n 0.225 4.55n 0.225 4.58n -0.225) ac 1
Bp sp 0 v=0.2+v(x)/2
Bn sn 0 v=0.2-v(x)/2
Rp sp vinp 50
Rn sn vinn 50
Xth vdd 0 vinp vinn clk_th hp hn track_hold
Xbuf vdd 0 hp hn vbp outp outn buffer
* seven drawn slices load each output with 37.6 fF (AC input current at 1 GHz, tt),
* and the spine adds 100 fF
XCp outp 0 cparasitic c=363f
XCn outn 0 cparasitic c=363f

* SLICE
* Comparator 7 on its own clock, which starts low so that the operating point for
* the noise run has the master transparent. Relative to its threshold the input
* visits +100 mV, 0, -100 mV, 0, -100 mV and +3 mV, one cycle each.
Vclkb clkb_s 0 pulse(0 {vdd} 0.475n 50p 50p 0.45n 1n)
Rclkb clkb_s clkb 50
Xclockb vdd 0 clkb clk_thb ck ckb clk_logic clock_driver
XCwl ck 0 cparasitic c=60f
XCwlb ckb 0 cparasitic c=60f
XCsl ck 0 cparasitic c=252f
XCslb ckb 0 cparasitic c=252f
XCwthb clk_thb 0 cparasitic c=20f
XCwg clk_logic 0 cparasitic c=98f
Vd d 0 dc 0.1 pwl(0 0.1 0.6n 0.1 0.63n 0 1.6n 0 1.63n -0.1 2.6n -0.1 2.63n 0 3.6n 0 3.63n -0.1
+ 4.6n -0.1 4.63n 0.003) ac 1
Bsp ssp 0 v=0.2+(v(t7)-v(t1)+{offset7}+v(d))/2
Bsn ssn 0 v=0.2-(v(t7)-v(t1)+{offset7}+v(d))/2
Rsp ssp inp 50
Rsn ssn inn 50
Vcal cal 0 0
X7 vdd 0 inp inn t7 t1 ck ckb cal vbp vbtrim 0 0 0 0 0 out comparator
XCo out 0 cparasitic c=21.7f

.control
set num_threads=1
option method=gear reltol=1e-4

* BANDWIDTHS
* The track bandwidth is taken at the top of the swing, where the switch has the least drive.
ac dec 20 1e8 2e10
let track = abs((v(hp) - v(hn)) / (v(sp) - v(sn)))
let buffered = abs((v(outp) - v(outn)) / (v(hp) - v(hn)))
let track_db = db(track / track[0])
let buffered_db = db(buffered / buffered[0])
meas ac track_f3db when track_db=-3.0103 fall=1
meas ac buffer_f3db when buffered_db=-3.0103 fall=1
echo "track_f3db = $&track_f3db"
echo "buffer_f3db = $&buffer_f3db"

* COMPARATOR NOISE
* An estimate: ngspice has no periodic noise analysis, so this is the noise of
* comparator 7 with its master transparent at its threshold, integrated at the
* master output. The driver refers it to the input by the DC slope.
noise v(x7.mp, x7.mn) vd dec 10 1e6 1e11
setplot noise2
echo "master_noise = $&onoise_total"

* TRANSIENT
* reltol 1e-3 as in the converter run, for a third of the time
option reltol=1e-3
save clk_th ck outp outn x7.mp x7.mn vdd
tran 10p 6.6n 0 10p
let half = vdd[0] / 2
let vout = v(outp) - v(outn)
let m = v(x7.mp) - v(x7.mn)

* HELD TRANSFER
* The held output is read 10 ps before clk_th rises again, at the end of each hold.
foreach level 1 2 3 4 5 6
  meas tran hold_end when v(clk_th)=$&half rise=$level
  let read = hold_end - 10p
  meas tran held find vout at=$&read
  echo "held_{$level} = $&held"
end

* HYSTERESIS AND REGENERATION
* The master is read 10 ps before clk_latch rises in the cycles that follow a high
* decision (2), a low one (4), and the +3 mV input after a low one (6). While the
* latch is closed the master grows as exp(t/tau) once the clock edge's kick of a
* few millivolts has passed, and tau comes from the time it takes to grow from 50
* to 150 mV. The crossings are found on the vectors, interpolated between points,
* because a cycle that starts above 50 mV or never reaches 150 mV must not void the
* run. The driver picks the cycles it can read.
let am = abs(m)
foreach cycle 2 4 6
  meas tran decide when v(ck)=$&half rise=$cycle
  meas tran release when v(ck)=$&half fall=1 td=$&decide
  let read = decide - 10p
  meas tran master find m at=$&read
  echo "master_{$cycle} = $&master"
  let open = (time gt decide) * (time lt release)
  let later = time gt decide
  let first = length(time) - floor(mean(later) * length(later) + 0.5)
  foreach level 50 150
    let threshold = $level * 1e-3
    let low = open * (am lt threshold)
    let below = floor(mean(low) * length(low) + 0.5)
    let after = first + below
    let crossing = 1
    if after lt length(time)
      if am[after] ge threshold
        let before = after - 1
        let crossing = time[before] + (threshold - am[before]) * (time[after] - time[before]) / (am[after] - am[before])
      end
    end
    echo "grow{$level}_{$cycle} = $&crossing"
  end
  let open_time = release - decide
  echo "open_time_{$cycle} = $&open_time"
  echo "decide_{$cycle} = $&decide"
end
.endc
.end
