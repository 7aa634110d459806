codes of the whole converter at code centres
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

* CODE CENTRES 0 7 1 6 2 5 3 4
* each level is held for three samples and changes 250 ps into a hold phase, with 30 ps edges
Vinp vinp_s 0 pwl(0.000n 0.06875 7.235n 0.06875 7.265n 0.33125 10.235n 0.33125 10.265n 0.10625 13.235n 0.10625 13.265n 0.29375 16.235n 0.29375 16.265n 0.14375 19.235n 0.14375 19.265n 0.25625 22.235n 0.25625 22.265n 0.18125 25.235n 0.18125 25.265n 0.21875)
Vinn vinn_s 0 pwl(0.000n 0.33125 7.235n 0.33125 7.265n 0.06875 10.235n 0.06875 10.265n 0.29375 13.235n 0.29375 13.265n 0.10625 16.235n 0.10625 16.265n 0.25625 19.235n 0.25625 19.265n 0.14375 22.235n 0.14375 22.265n 0.21875 25.235n 0.21875 25.265n 0.18125)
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
save v(code0) v(code1) v(code2) v(vdd)
* the inputs sit at code centres, so steps of up to 20 ps read the same codes as 10 ps
tran 2p 33n 0 20p
meas tran vsupply find v(vdd) at=1n

* CHECK
* conversion k is sampled on the clock's falling edge at k+1 ns; clk_logic captures its therm at
* about k+2.85 ns and its code appears two edges later, so it is read at k+5.4 ns
compose expected values 0 0 0 7 7 7 1 1 1 6 6 6 2 2 2 5 5 5 3 3 3 4 4 4
let errors = 0
let n = 0
while n lt 24
  let tread = (n + 4 + 5.4)*1e-9
  meas tran b0 find v(code0) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  let bits = vector(3)
  let bits[0] = b0/vsupply
  let bits[1] = b1/vsupply
  let bits[2] = b2/vsupply
  let code = bits[0] + 2*bits[1] + 4*bits[2]
  let want = expected[n]

  * a bit more than 10% of the supply away from both rails is unknown and counts as an error
  let unknown = vecmin(abs(bits - 0.5)) lt 0.4
  let wrong = abs(code - want) gt 0.5
  let bad = unknown + wrong
  if bad gt 0
    let errors = errors + 1
  end
  echo "conversion $&n expected $&want read $&code unknown $&unknown"
  let n = n + 1
end
echo "code_errors = $&errors"
.endc
.end
