set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
  puts stderr "flow: $message"
  exit 1
}

if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME does not name the OpenROAD flow scripts" }
set platform $env(FLOW_HOME)/platforms/ihp-sg13g2

proc read_text {path} {
  if {![file readable $path]} { fail "$path is missing" }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

proc write_text {path text} {
  set channel [open $path w]
  puts -nonewline $channel $text
  close $channel
}

# RUN FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
  set run [file normalize $env(SIGNOFF_DIR)]
} else {
  set run $root/build/flow
}
file mkdir $run
foreach folder {logs objects reports results sta} {
  file delete -force $run/$folder
}
set log $run/flow.log
set results $run/results/ihp-sg13g2/adc_logic/base
set reports $run/reports/ihp-sg13g2/adc_logic/base

# DESIGN CONFIG
set sources [lsort [glob -nocomplain $root/rtl/*.sv]]
if {![llength $sources]} { fail "no RTL under $root/rtl" }
file copy -force $root/scripts/adc_logic.sdc $run/adc_logic.sdc
write_text $run/config.mk [join [list \
  "export FLOW_SCRIPTS  = $root/scripts" \
  "export VERILOG_FILES = [join $sources]" \
  "export SDC_FILE      = $run/adc_logic.sdc" \
  "export LOGIC_SDC     = $run/adc_logic.sdc" \
  "include $root/scripts/flow_config.mk" \
  ""] \n]

# FLOW
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$run/config.mk \
  WORK_HOME=$run FLOW_VARIANT=base NUM_CORES=2 finish]
set here [pwd]
cd $run
if {[catch {exec {*}$make >& $log}]} {
  set lines [split [string trimright [read_text $log]] \n]
  puts stderr [join [lrange $lines end-30 end] \n]
  fail "the flow stopped, see $log"
}
cd $here
foreach name {6_final.odb 6_final.spef} {
  if {![file exists $results/$name]} { fail "the flow left no $name" }
}

# ROUTING DRC
set metrics [read_text $run/logs/ihp-sg13g2/adc_logic/base/5_2_route.json]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $metrics -> drc]} {
  fail "no DRC count in the routing metrics"
}
if {![regexp {"detailedroute__antenna__violating__nets"\s*:\s*(\d+)} $metrics -> antenna]} {
  fail "no antenna count in the routing metrics"
}
set listed 0
foreach line [split [read_text $reports/5_route_drc.rpt] \n] {
  if {[string match "violation type:*" $line]} { incr listed }
}
set drc [expr {max($drc, $listed)}]

# TIMING AND POWER
# One library a session, so that no figure mixes corners. The SPEF is read again
# after the SDC, because OpenSTA times a set_load made after the parasitics wrongly
# until they are read once more.
proc session {corner library} {
  global root run results
  set script [join [list \
    "read_db $results/6_final.odb" \
    "read_liberty $library" \
    "read_spef $results/6_final.spef" \
    "set ::clock_tree_built 1" \
    "read_sdc $root/scripts/adc_logic.sdc" \
    "set_timing_derate -early 0.95" \
    "set_timing_derate -late 1.05" \
    "set_propagated_clock \[all_clocks\]" \
    "read_spef $results/6_final.spef" \
    "source $root/scripts/flow_report.tcl" \
    ""] \n]
  file mkdir $run/sta
  write_text $run/sta/$corner.tcl $script
  if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $run/sta/$corner.tcl \
      >& $run/sta/$corner.log}]} {
    fail "the $corner timing session stopped, see $run/sta/$corner.log"
  }
  set figures {}
  foreach line [split [read_text $run/sta/$corner.log] \n] {
    if {[regexp {^Warning: There (is|are) \d+ } $line]} { fail "$corner: $line" }
    if {[regexp {^figure (\S+) (\S+)$} $line -> name value]} {
      if {![string is double -strict $value] || abs($value) > 1e3} {
        fail "$corner: $name reads $value"
      }
      dict set figures $name $value
    }
  }
  return $figures
}

set slow [session slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib]
set fast [session fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set typical [session typical $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
set timing {setup hold antenna unrouted}
foreach {corner figures names} [list slow $slow $timing fast $fast $timing typical $typical power] {
  foreach name $names {
    if {![dict exists $figures $name]} { fail "the $corner session printed no $name" }
  }
}
set setup [expr {min([dict get $slow setup], [dict get $fast setup])}]
set hold [expr {min([dict get $slow hold], [dict get $fast hold])}]
set antenna [expr {max($antenna, [dict get $slow antenna])}]
set violations [expr {$drc + $antenna + [dict get $slow unrouted]}]

# FIGURES
puts "violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts [format "power_mw = %.4f" [expr {1e3 * [dict get $typical power]}]]
