Doovik track-and-hold and buffer in hold: full scale, transfer and saturation margins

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

* CLOCK
* The clock starts high, so the DC sweep and the operating point are in track.
vclk clksource 0 pulse({vdd} 0 0 50p 50p 450p 1n)
rclk clksource clk 50
Xclock vdd 0 clk clk_th clk_latch clkb_latch clk_logic clock_driver
XCwth clk_th 0 cparasitic c=20f
XCwl clk_latch 0 cparasitic c=60f
XCwlb clkb_latch 0 cparasitic c=60f
XCwg clk_logic 0 cparasitic c=98f

* INPUT
* vx is the differential input. The DC sweep steps its DC value. In the
* transient each level lasts two clock cycles and changes 0.3 ns into a hold:
* 0, full scale, minus full scale, then comparator 7's threshold and its mirror.
vx x 0 dc 0 pwl(0 0 2.3n 0 2.33n 0.3 4.3n 0.3 4.33n -0.3 6.3n -0.3 6.33n 0.225 8.3n 0.225 8.33n -0.225)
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
Xcmp1 vdd 0 outp outn t1 t7 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm1 comparator
Xcmp2 vdd 0 outp outn t2 t6 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm2 comparator
Xcmp3 vdd 0 outp outn t3 t5 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm3 comparator
Xcmp4 vdd 0 outp outn t4 t4 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm4 comparator
Xcmp5 vdd 0 outp outn t5 t3 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm5 comparator
Xcmp6 vdd 0 outp outn t6 t2 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm6 comparator
Xcmp7 vdd 0 outp outn t7 t1 clk_latch clkb_latch 0 vbp vbtrim 0 0 0 0 0 therm7 comparator

.options method=gear reltol=1e-4

.control
set num_threads=1
let half = vdd / 2

* BUFFER TRANSFER IN TRACK
* 121 points from -300 to +300 mV. Odd and even parts give the cubic and square
* terms. cm_offset is the output common mode less t4 at zero input. INL is read at the seven thresholds against the line through the outer
* two, as the converter sees it, and referred to the input.
save outp outn t4
dc vx -0.3 0.3 0.005
let vout = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2 - v(t4)
let cm_offset_mv = common[60] * 1000
let gain_track = (vout[120] - vout[0]) / 0.6
let offset_mv = vout[60] * 1000
let odd_fs = (vout[120] - vout[0]) / 2
let odd_half = (vout[90] - vout[30]) / 2
let even_fs = (vout[120] + vout[0]) / 2 - vout[60]
let cubic = (odd_fs / 0.3 - odd_half / 0.15) / (0.09 - 0.0225)
let linear = odd_half / 0.15 - cubic * 0.0225
let square = even_fs / 0.09
let outer = (vout[105] - vout[15]) / 0.45
let inl = vector(7)
let k = 0
while k lt 7
  let point = 15 * (k + 1)
  let inl[k] = (vout[point] - vout[15] - outer * 0.075 * k) / (outer * 0.075)
  let k = k + 1
end
let inl_lsb = vecmax(abs(inl))
echo "buffer_gain = $&gain_track"
echo "buffer_linear_gain = $&linear"
echo "buffer_offset_mv = $&offset_mv"
echo "buffer_square_per_v = $&square"
echo "buffer_cubic_per_v2 = $&cubic"
echo "buffer_inl_lsb = $&inl_lsb"
echo "cm_offset_mv = $&cm_offset_mv"
destroy all

* HOLD
* Each level is read at its second hold: the held common-mode step from just
* before the sampling edge, and the output at the end of hold, 5 ps before
* clk_latch crosses mid-supply. Saturation margin is vds - vdss of the kit's
* model, for the tail and for the pair device nearer triode.
save clk_th clk_latch hp hn outp outn
save @n.xbuffer.xmt.nsg13_lv_pmos[vds] @n.xbuffer.xmt.nsg13_lv_pmos[vdss]
save @n.xbuffer.xmp.nsg13_lv_pmos[vds] @n.xbuffer.xmp.nsg13_lv_pmos[vdss]
save @n.xbuffer.xmn.nsg13_lv_pmos[vds] @n.xbuffer.xmn.nsg13_lv_pmos[vdss]
tran 5p 11n
let vout = v(outp) - v(outn)
let common = (v(hp) + v(hn)) / 2
let tail = @n.xbuffer.xmt.nsg13_lv_pmos[vds] - @n.xbuffer.xmt.nsg13_lv_pmos[vdss]
let pairp = @n.xbuffer.xmp.nsg13_lv_pmos[vds] - @n.xbuffer.xmp.nsg13_lv_pmos[vdss]
let pairn = @n.xbuffer.xmn.nsg13_lv_pmos[vds] - @n.xbuffer.xmn.nsg13_lv_pmos[vdss]
let held = vector(5)
let steps = vector(5)
let margins = vector(20)
let level = 0
while level lt 5
  let fall = 2 * level + 3
  meas tran sample when v(clk_th)=$&half fall=$&fall
  let before = sample - 20p
  meas tran decide when v(clk_latch)=$&half rise=1 td=$&sample
  let late = decide - 5p
  meas tran cm_track find common at=$&before
  meas tran cm_hold find common at=$&late
  meas tran out_hold find vout at=$&late
  meas tran tail_t find tail at=$&before
  meas tran tail_h find tail at=$&late
  meas tran pairp_t find pairp at=$&before
  meas tran pairn_t find pairn at=$&before
  meas tran pairp_h find pairp at=$&late
  meas tran pairn_h find pairn at=$&late
  let min_pair_t = pairp_t
  if pairn_t < pairp_t
    let min_pair_t = pairn_t
  end
  let min_pair_h = pairp_h
  if pairn_h < pairp_h
    let min_pair_h = pairn_h
  end
  let held[level] = out_hold
  let steps[level] = (cm_hold - cm_track) * 1000
  let margins[level] = tail_t
  let margins[level + 5] = tail_h
  let margins[level + 10] = min_pair_t
  let margins[level + 15] = min_pair_h
  let level = level + 1
end

* FIGURES
let fs_gain = (held[1] - held[2]) / 0.6
let fs_error_pct = (1 / fs_gain - 1) * 100
let outer_gain = (held[3] - held[4]) / 0.45
let cm_step_mv = steps[0]
let index = 1
while index lt 5
  if abs(steps[index]) > abs(cm_step_mv)
    let cm_step_mv = steps[index]
  end
  let index = index + 1
end
let tail_track_mv = vecmin(margins[0,4]) * 1000
let tail_hold_mv = vecmin(margins[5,9]) * 1000
let pair_track_mv = vecmin(margins[10,14]) * 1000
let pair_hold_mv = vecmin(margins[15,19]) * 1000
let margin_mv = vecmin(margins) * 1000
echo "fs_gain = $&fs_gain"
echo "fs_error_pct = $&fs_error_pct"
echo "outer_gain = $&outer_gain"
echo "cm_step_mv = $&cm_step_mv"
echo "pair_track_mv = $&pair_track_mv"
echo "pair_hold_mv = $&pair_hold_mv"
echo "tail_track_mv = $&tail_track_mv"
echo "tail_hold_mv = $&tail_hold_mv"
echo "margin_mv = $&margin_mv"
.endc
.end
