source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name clk_logic -period 1.0 [get_ports clk_logic]

# The Johnson count divides clk_logic by four, and a named gate drives the
# calibration registers. The clock is created on the gate, not on the
# register, because the tree builder crashes on a divider's own output.
create_generated_clock -name cal_clk -source [get_ports clk_logic] -divide_by 4 \
  [get_pins cal_clk_driver/X]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR INPUTS
# therm counts from the clk_logic port, not from the registers, because the analog
# benches time the decisions against clk_logic at the clock driver. The tree's
# latency therefore comes out of the hold margin. A new decision reaches therm no
# sooner than 0.30 ns after the edge, and a 1 mV decision at ss_cold settles 0.29 ns
# before the next edge on the extracted slice (regeneration bench).
set therm_ports [get_ports {therm[*]}]
set_input_delay -clock clk_logic -max 0.70 $therm_ports
set_input_delay -clock clk_logic -min 0.30 $therm_ports

# RESET
# rst_n is asynchronous and is released through the reset synchroniser.
set_input_delay -clock clk_logic 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# CROSSINGS
# The synchronised reset is released two clk_logic cycles before the first
# cal_clk edge, because the Johnson count leaves reset with it and needs two
# edges to raise cal_clk. Recovery is checked over those two cycles. cal_clk
# stays low through the reset, so no edge comes with the release, and removal
# is checked against the edge two cycles before it, the nearest that a
# running count could have made.
set reset_release [get_cells {reset_synchroniser.rst_sync_n$*}]
set_multicycle_path 2 -setup -start -from $reset_release -to [get_clocks cal_clk]
set_multicycle_path 3 -hold -start -from $reset_release -to [get_clocks cal_clk]

# The Johnson count reads cal_done only in state 00, which it enters two
# clk_logic cycles after the cal_clk edge and leaves one cycle later.
set divider_registers [get_cells {divider*}]
set_multicycle_path 3 -setup -from [get_clocks cal_clk] -to $divider_registers
set_multicycle_path 2 -hold -end -from [get_clocks cal_clk] -to $divider_registers

# cal_clk reaches its registers more than a clk_logic cycle after the edge
# that made it, so the vote samples would need about 0.8 ns of hold delay at
# the slow corner. Any cycle's therm_q serves as a vote, because the search
# waits several cycles longer than the converter's latency after each trim
# change, and a sample that goes metastable has a whole cal_clk cycle to
# resolve before it is counted. The crossing is bounded instead of held.
set vote_samples [get_cells {calibrator.sample*}]
set_max_delay 1.0 -ignore_clock_latency -from [get_clocks clk_logic] -to $vote_samples
set_false_path -hold -from [get_clocks clk_logic] -to $vote_samples

# A pattern that matches nothing would drop its exception without a word.
foreach group [list $reset_release $divider_registers $vote_samples] {
  if {![llength $group]} { error "a crossing exception matches no register" }
}

# OUTPUTS
# The receivers are clocked by trees of their own, so outputs count from the mean
# clock arrival at these registers, leaving a flip-flop's setup and hold.
set code_ports [get_ports {code[*]}]
set registers [at_mean_arrival clk_logic]
set_output_delay {*}$registers -max 0.25 $code_ports
set_output_delay {*}$registers -min -0.05 $code_ports

# The calibration outputs change only on cal_clk edges, so they are timed against
# cal_clk. trim and cal_en feed the static mux and trim DACs, whose change the
# search waits out for at least eleven clk_logic cycles.
set calibration_ports [get_ports {trim[*] cal_en cal_done cal_range[*]}]
set calibration_registers [at_mean_arrival cal_clk]
set_output_delay {*}$calibration_registers -max 0.25 $calibration_ports
set_output_delay {*}$calibration_registers -min -0.05 $calibration_ports
