converter: 128 conversions of a full-scale 117.1875 MHz sine at mid-code trims
* BENCH FEEDS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrt vrt_s 0 0.35
Rrt vrt_s vrt_l 10
Lrt vrt_l vrt 1n
Vrb vrb_s 0 0.05
Rrb vrb_s vrb_l 10
Lrb vrb_l vrb 1n
Vclk clk_s 0 pulse(0 {vdd} 0.475n 50p 50p 0.45n 1n)
Rclk clk_s clk 50
Vrst rst_n 0 pwl(0 0 2.975n 0 3.025n {vdd})
Vcal cal_en 0 0

* INPUT
* 15 cycles in 128 samples; the phase puts every sample half a step of 2 pi/128 away from a zero crossing
Vinp vinp_s 0 sin(0.2 0.15 117.1875meg 0 0 150.46875)
Vinn vinn_s 0 sin(0.2 -0.15 117.1875meg 0 0 150.46875)
Rinp vinp_s vinp 50
Rinn vinn_s vinn 50

* CONVERTER
.include $ROOT/cells/adc_core.sp
Xcore vdd vss vinp vinn vrt vrb clk cal_en
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 clk_logic adc_core

* LOGIC
.param logic_vvp="$ROOT/build/rtl/adc_logic.vvp"
.include $ROOT/benches/logic_link.inc
Xlogic clk_logic rst_n therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ code0 code1 code2 logic_cal_en cal_done vdd vss
+ logic_trim0 logic_trim1 logic_trim2 logic_trim3 logic_trim4 logic_trim5 logic_trim6 logic_trim7 logic_trim8 logic_trim9 logic_trim10 logic_trim11 logic_trim12 logic_trim13 logic_trim14 logic_trim15 logic_trim16 logic_trim17 logic_trim18 logic_trim19 logic_trim20 logic_trim21 logic_trim22 logic_trim23 logic_trim24 logic_trim25 logic_trim26 logic_trim27 logic_trim28 logic_trim29 logic_trim30 logic_trim31 logic_trim32 logic_trim33 logic_trim34
+ adc_logic_link

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices, which only adds
* rejected steps here, so it is set back
set xtrtol=7
* reltol 1e-3 runs the record in a third of the time of 1e-4; the two differ only in
* samples that land within a few mV of a threshold
option method=gear reltol=1e-3
save v(code0) v(code1) v(code2) v(vdd) i(vdd) i(vrt) i(vrb)
* steps of up to 15 ps read the same 128 codes as 10 ps at tt, where 20 ps moved one
tran 2p 137n 0 15p
meas tran vsupply find v(vdd) at=1n

* POWER OVER THE RECORD
meas tran idd avg i(vdd) from=4n to=132n
meas tran irt avg i(vrt) from=4n to=132n
meas tran irb avg i(vrb) from=4n to=132n
let power_mw = -1000*(vsupply*idd + 0.35*irt + 0.05*irb)
echo "power_mw = $&power_mw"

* RECORD
* conversion k is sampled on the clock's falling edge at k+1 ns; clk_logic captures its therm at
* about k+2.85 ns and its code appears two edges later, so it is read at k+5.4 ns
let latency = 4
let k = 4
while k lt 132
  let tsample = (k + 1)*1e-9
  let tread = (k + latency + 1.4)*1e-9
  meas tran b0 find v(code0) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  let bit0 = b0/vsupply
  let bit1 = b1/vsupply
  let bit2 = b2/vsupply
  echo "$&tsample $&bit0 $&bit1 $&bit2" >> codes.txt
  let k = k + 1
end
.endc
.end
