.subckt adc_core vdd vss vinp vinn vreft vrefb clk cal_en
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 clk_logic
* CLOCKS
Xclock vdd vss clk clk_th clk_latch clkb_latch clk_logic clock_driver
XCwl clk_latch vss cparasitic c=60f  ; latch clock spine along seven slices
XCwlb clkb_latch vss cparasitic c=60f
XCwg clk_logic vss cparasitic c=50f  ; wire to the logic
XCfg clk_logic vss cparasitic c=48f  ; clock pins of 16 sg13g2_dfrbp_1, 3 fF each from the kit's typical Liberty

* SAMPLING
XCwth clk_th vss cparasitic c=20f  ; sampling clock to the switches
Xth vdd vss vinp vinn clk_th hp hn track_hold
Xbuf vdd vss hp hn vbp outp outn buffer
XCwp outp vss cparasitic c=100f  ; buffer output to the far slice
XCwn outn vss cparasitic c=100f

* REFERENCES
Xladder vreft vrefb t1 t2 t3 t4 t5 t6 t7 vss ladder
Xbias vdd vss t4 t5 vbp vbp vbtrim bias
XCwvbp vbp vss cparasitic c=50f
XCwvbt vbtrim vss cparasitic c=50f
XCwt1 t1 vss cparasitic c=20f
XCwt2 t2 vss cparasitic c=20f
XCwt3 t3 vss cparasitic c=20f
XCwt4 t4 vss cparasitic c=20f
XCwt5 t5 vss cparasitic c=20f
XCwt6 t6 vss cparasitic c=20f
XCwt7 t7 vss cparasitic c=20f

* COMPARATORS
Xcmp1 vdd vss outp outn t1 t7 clk_latch clkb_latch cal_en vbp vbtrim trim0 trim1 trim2 trim3 trim4 therm1 comparator
Xcmp2 vdd vss outp outn t2 t6 clk_latch clkb_latch cal_en vbp vbtrim trim5 trim6 trim7 trim8 trim9 therm2 comparator
Xcmp3 vdd vss outp outn t3 t5 clk_latch clkb_latch cal_en vbp vbtrim trim10 trim11 trim12 trim13 trim14 therm3 comparator
Xcmp4 vdd vss outp outn t4 t4 clk_latch clkb_latch cal_en vbp vbtrim trim15 trim16 trim17 trim18 trim19 therm4 comparator
Xcmp5 vdd vss outp outn t5 t3 clk_latch clkb_latch cal_en vbp vbtrim trim20 trim21 trim22 trim23 trim24 therm5 comparator
Xcmp6 vdd vss outp outn t6 t2 clk_latch clkb_latch cal_en vbp vbtrim trim25 trim26 trim27 trim28 trim29 therm6 comparator
Xcmp7 vdd vss outp outn t7 t1 clk_latch clkb_latch cal_en vbp vbtrim trim30 trim31 trim32 trim33 trim34 therm7 comparator
XCth1 therm1 vss cparasitic c=21.7f  ; 20 fF of wire and the D pin of a flip-flop
XCth2 therm2 vss cparasitic c=21.7f
XCth3 therm3 vss cparasitic c=21.7f
XCth4 therm4 vss cparasitic c=21.7f
XCth5 therm5 vss cparasitic c=21.7f
XCth6 therm6 vss cparasitic c=21.7f
XCth7 therm7 vss cparasitic c=21.7f
.ends adc_core
