.subckt adc_logic_link clk_logic rst_n therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ code0 code1 code2 cal_en cal_done vdd vss
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ trim12 trim13 trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23
+ trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31 trim32 trim33 trim34

* MODELS
* Bridge levels follow the vdd parameter, not the vdd pin.
* The deck sets logic_vvp to the compiled RTL. ngspice lowercases that string,
* so the path must not contain capitals.
* d_cosim holds its outputs back 1 ns by default, so its delay matches the bridges.
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.model logic_cosim d_cosim simulation="ivlng" delay=10p sim_args=[{logic_vvp}]

* INPUTS
ain [
+ %vd(clk_logic vss) %vd(rst_n vss) %vd(therm7 vss) %vd(therm6 vss) %vd(therm5 vss)
+ %vd(therm4 vss) %vd(therm3 vss) %vd(therm2 vss) %vd(therm1 vss)
+ ] [
+ d_clk_logic d_rst_n d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1
+ ] logic_in

* LOGIC
* d_cosim takes the first pin of each vector port as its MSB. The range flags
* stay inside the link, because no deck reads them.
alogic [
+ d_clk_logic d_rst_n d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1
+ ] [
+ d_code2 d_code1 d_code0 d_cal_en d_cal_done
+ d_cal_range7 d_cal_range6 d_cal_range5 d_cal_range4 d_cal_range3 d_cal_range2 d_cal_range1
+ d_trim34 d_trim33 d_trim32 d_trim31 d_trim30
+ d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20
+ d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10
+ d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ ] logic_cosim

* OUTPUTS
aout [
+ d_code2 d_code1 d_code0 d_cal_en d_cal_done d_trim34 d_trim33 d_trim32 d_trim31 d_trim30
+ d_trim29 d_trim28 d_trim27 d_trim26 d_trim25 d_trim24 d_trim23 d_trim22 d_trim21 d_trim20
+ d_trim19 d_trim18 d_trim17 d_trim16 d_trim15 d_trim14 d_trim13 d_trim12 d_trim11 d_trim10
+ d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ ] [
+ %vd(code2 vss) %vd(code1 vss) %vd(code0 vss) %vd(cal_en vss) %vd(cal_done vss)
+ %vd(trim34 vss) %vd(trim33 vss) %vd(trim32 vss) %vd(trim31 vss) %vd(trim30 vss)
+ %vd(trim29 vss) %vd(trim28 vss) %vd(trim27 vss) %vd(trim26 vss) %vd(trim25 vss)
+ %vd(trim24 vss) %vd(trim23 vss) %vd(trim22 vss) %vd(trim21 vss) %vd(trim20 vss)
+ %vd(trim19 vss) %vd(trim18 vss) %vd(trim17 vss) %vd(trim16 vss) %vd(trim15 vss)
+ %vd(trim14 vss) %vd(trim13 vss) %vd(trim12 vss) %vd(trim11 vss) %vd(trim10 vss)
+ %vd(trim9 vss) %vd(trim8 vss) %vd(trim7 vss) %vd(trim6 vss) %vd(trim5 vss)
+ %vd(trim4 vss) %vd(trim3 vss) %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss)
+ ] logic_out
.ends adc_logic_link
