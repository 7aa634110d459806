Doovik logic link smoke test

.param vdd=1.2
.param logic_vvp="$ROOT/build/rtl/adc_logic.vvp"
.csparam vdd={vdd}
.include $ROOT/benches/logic_link.inc
.options noinit

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk_logic 0 pulse(0 {vdd} 0.475n 50p 50p 0.45n 1n)
vrst rst_n 0 pwl(0 0 2.2n 0 2.25n {vdd})

* THERMOMETER CODE
* One pattern a nanosecond, changing on the falling clock edge. The first
* four arrive during reset and must never reach code.
vtherm1 therm1 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 16n 0
+ 16.05n {vdd} 18n {vdd} 18.05n 0 19n 0 19.05n {vdd} 20n {vdd} 20.05n 0)
vtherm2 therm2 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n
+ {vdd} 13n {vdd} 13.05n 0 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0 16n 0 16.05n {vdd} 20n
+ {vdd} 20.05n 0)
vtherm3 therm3 0 pwl(0 {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n
+ {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd} 15n {vdd} 15.05n 0 17n 0 17.05n {vdd} 18n {vdd}
+ 18.05n 0 19n 0 19.05n {vdd} 20n {vdd} 20.05n 0)
vtherm4 therm4 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n
+ {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd} 10n {vdd}
+ 10.05n 0 11n 0 11.05n {vdd} 13n {vdd} 13.05n 0 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0 16n
+ 0 16.05n {vdd} 18n {vdd} 18.05n 0)
vtherm5 therm5 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n
+ {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0 9n 0 9.05n {vdd} 10n {vdd}
+ 10.05n 0 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0 17n 0 17.05n {vdd} 18n {vdd} 18.05n 0 19n
+ 0 19.05n {vdd} 20n {vdd} 20.05n 0)
vtherm6 therm6 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 5n 0 5.05n
+ {vdd} 6n {vdd} 6.05n 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0 12n 0 12.05n {vdd} 13n {vdd}
+ 13.05n 0 14n 0 14.05n {vdd} 15n {vdd} 15.05n 0)
vtherm7 therm7 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd} 6n {vdd} 6.05n 0 14n 0
+ 14.05n {vdd} 15n {vdd} 15.05n 0 17n 0 17.05n {vdd} 18n {vdd} 18.05n 0)

xlogic clk_logic rst_n therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ code0 code1 code2 cal_en cal_done vdd 0
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
+ adc_logic_link

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 when a deck holds XSPICE devices, which only adds
* rejected steps here, so it is set back
set xtrtol=7
save clk_logic code0 code1 code2 cal_en cal_done trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
tran 10p 24n

* CLOCK TO CODE
let half = vdd / 2
meas tran clk_to_code trig v(clk_logic) val=$&half td=6n rise=1 targ v(code0) val=$&half td=6n rise=1
let delay_ps = clk_to_code * 1e12
set delay_ps = "$&delay_ps"

* STATIC OUTPUTS
let quiet = 0
foreach name cal_en cal_done trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
  let quiet = quiet + (vecmax(v($name)) lt half)
end
let stuck = 37 - quiet
set stuck = "$&stuck"

* CODES
* Pattern k is sampled on the edge at k + 0.5 ns. Code is read 0.2 ns after
* each edge, for latencies of zero to three cycles. Checks count passes so
* that a missing vector reads as a failure.
linearize code0 code1 code2
let half = vdd / 2
let code = (code0 gt half) + 2 * (code1 gt half) + 4 * (code2 gt half)
compose counts values 7 5 3 6 0 7 1 6 2 5 3 4 5 2 7 0 3 6 1 4 0
let first = 4
let latency = -1
let cycles = 0
while cycles lt 4
  let passes = 0
  let k = first
  while k lt length(counts)
    let index = floor((k + 0.7 + cycles) * 100 + 0.5)
    let passes = passes + (code[index] eq counts[k])
    let k = k + 1
  end
  if passes eq length(counts) - first
    let latency = cycles
  end
  let cycles = cycles + 1
end

* Zero until the first pattern after reset lands, then two cycles behind therm.
let passes = 0
let checks = 0
let m = 0
while m lt length(counts) + 2
  let expected = 0
  if m - 2 ge first
    let expected = counts[m - 2]
  end
  let index = floor((m + 0.7) * 100 + 0.5)
  let passes = passes + (code[index] eq expected)
  let checks = checks + 1
  let m = m + 1
end
let errors = checks - passes + $stuck

echo "smoke_checks = $&checks"
echo "smoke_errors = $&errors"
echo "smoke_stuck_outputs = $stuck"
echo "smoke_latency_cycles = $&latency"
echo "smoke_clk_to_code_ps = $delay_ps"
.endc

.end
