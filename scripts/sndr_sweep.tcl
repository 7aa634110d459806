#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "sndr_sweep: $message"
    exit 1
}

# ARGUMENTS
set run build/signoff/doovik/spec/model/tt_sample_1
set options [dict create --commit "" --output doc/sndr_frequency.png --work build/sndr_sweep --run sign-off \
    --cycles {15 31 47 63 79 95 111 127} --same-sources yes]
set rest $argv
if {[llength $rest] % 2 == 1} {
    set run [lindex $rest 0]
    set rest [lrange $rest 1 end]
}
foreach {name value} $rest {
    if {![dict exists $options $name]} { fail "unknown option $name" }
    dict set options $name $value
}
set commit [dict get $options --commit]
if {$commit eq ""} {
    if {[catch {exec git rev-parse --short HEAD} commit]} { fail "cannot read the commit: $commit" }
}
set work [file normalize [dict get $options --work]]
set output [dict get $options --output]
file delete -force $output
file mkdir [file dirname $output]

# PARAMETERS
# The draw's seed sits in the first line of model.par. The sweep reuses it so that its
# metastable decisions follow the same random sequence as the sign-off record.
set par [file normalize [file join $run model.par]]
if {![file exists $par]} { fail "$par is missing" }
set in [open $par]
set first [gets $in]
close $in
if {![regexp {^# corner (\S+), seed ([0-9]+);} $first -> corner seed]} {
    fail "$par: no corner and seed in its first line"
}
set draw [expr {[regexp {_sample_([0-9]+)$} [file tail $run] -> number] ? "draw $number" : "no mismatch"}]
set label "model, $corner, $draw, [dict get $options --run] of $commit"

# BUILD
file mkdir $work
foreach old [glob -nocomplain -directory $work sweep_*.txt sweep_*.log records.txt converter_tb.vvp] {
    file delete $old
}
set vvp [file join $work converter_tb.vvp]
set sources [list model/adc_model.sv model/converter_tb.sv]
foreach file [lsort [glob rtl/*.sv]] {
    if {[file tail $file] ne "adc_logic_cosim.sv"} { lappend sources $file }
}
if {[catch {exec iverilog -g2012 -s converter_tb -Pconverter_tb.SEED=$seed \
        -Pconverter_tb.PARAMETERS="$par" -o $vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}

# SWEEP
set list [open [file join $work records.txt] w]
foreach cycles [dict get $options --cycles] {
    set log [file join $work sweep_$cycles.log]
    if {[catch {exec vvp -n $vvp +folder=$work +sweep_cycles=$cycles > $log 2>@1} message]} {
        fail "vvp at $cycles cycles failed ($message); see $log"
    }
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp -line {^.*(FATAL|ERROR|Error).*$} $text line]} { fail "vvp at $cycles cycles: $line" }
    if {![file exists [file join $work sweep_$cycles.txt]]} { fail "vvp at $cycles cycles wrote no record; see $log" }
    puts $list "$cycles sweep_$cycles.txt"
    puts "sndr_sweep: $cycles cycles done"
}
close $list

# SAME SOURCES
# The sweep recompiles the model and the logic from the work tree. Its 127-cycle record must
# equal the run's own nyquist.txt, or the plot would be labelled with a run it did not come from.
set nyquist [file join $run model nyquist.txt]
set swept [file join $work sweep_127.txt]
if {[dict get $options --same-sources] eq "yes"} {
    if {![file exists $swept]} { fail "no 127-cycle record to hold against the run's nyquist.txt" }
    if {![file exists $nyquist]} { fail "$nyquist is missing" }
    set records {}
    foreach path [list $nyquist $swept] {
        set in [open $path]
        lappend records [read $in]
        close $in
    }
    if {[lindex $records 0] ne [lindex $records 1]} {
        fail "$swept differs from $nyquist: the model or the logic changed since that run"
    }
}

# PLOT
if {[catch {exec python3 measure/plot_sndr_frequency.py [file join $work records.txt] $output --points 256 \
        --rate-ghz 1 --label $label >@ stdout 2>@ stderr}]} {
    fail "plot_sndr_frequency failed, $output not written"
}
puts "sndr_sweep: $output"
