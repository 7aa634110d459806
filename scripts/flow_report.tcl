set sta_recovery_removal_checks_enabled 1
report_parasitic_annotation -report_unannotated
check_setup -verbose

# SLACK
report_checks -path_delay max -group_path_count 3 -fields {fanout slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {fanout slew cap} -digits 3
puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"

# ANTENNAS AND OPEN NETS
puts "figure antenna [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set ends [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$ends > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "figure unrouted $unrouted"

# POWER
# The figure is the power after calibration, the state in which the converter runs.
# The Johnson count is parked at 00 with cal_clk low, and every calibration register
# keeps its value, so none of them toggles. The state is set by activities, because
# report_power crashes once case analysis stops cal_clk. Each therm bit toggles in
# 0.7 of the cycles and rst_n stays high. A full-scale input near Nyquist flips a
# comparator in the share of cycles in which its envelope passes the threshold (1,
# 0.84, 0.67 and 0.46 from the middle out), 0.7 averaged over the seven.
set_power_activity -pins [get_pins cal_clk_driver/X] -activity 0 -duty 0
set_power_activity -pins [get_pins -of_objects [get_cells {divider*}] -filter "direction == output"] \
  -activity 0 -duty 0
set_power_activity -pins [get_pins -of_objects [get_cells {calibrator.*}] -filter "direction == output"] \
  -activity 0
set_power_activity -pins [get_pins {calibrator.cal_en$*/Q}] -activity 0 -duty 0
set_power_activity -pins [get_pins {calibrator.cal_done$*/Q}] -activity 0 -duty 1
set_power_activity -input_ports [get_ports {therm[*]}] -activity 0.7
set_power_activity -input_ports [get_ports rst_n] -activity 0
report_power -digits 4
puts "figure power [lindex [sta::design_power [sta::cmd_scene]] 3]"
