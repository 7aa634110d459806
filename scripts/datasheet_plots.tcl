#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

# ARGUMENTS
set folder build/signoff/doovik
set options [dict create --commit "" --output doc --model-run tt_sample_1 --trim-run tt --run sign-off]
set rest $argv
if {[llength $rest] % 2 == 1} {
    set folder [lindex $rest 0]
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
set output [dict get $options --output]
set run [dict get $options --run]
if {![file isdirectory $folder]} { fail "$folder: no such sign-off folder" }
file mkdir $output

# A run folder is CORNER or CORNER_sample_N
proc run_words {name} {
    if {[regexp {^([a-z0-9_]+?)_sample_([0-9]+)$} $name -> corner draw]} {
        return "$corner, draw $draw"
    }
    return $name
}

proc need {path} {
    if {![file exists $path]} { fail "$path is missing" }
    return $path
}

# Which slice the trim bench held, from the cell netlist of its run. The netlist
# column of values.csv reads "schematic" in a configuration of kind models even
# where the slice was extracted, so it cannot tell.
proc trim_netlist {folder corner} {
    set cells [need [file join $folder spec trim $corner cells.spice]]
    set in [open $cells]
    set text [read $in]
    close $in
    if {[regexp -line {^\* comparator, extracted} $text]} { return "drawn slice" }
    if {[regexp -line {^\.subckt comparator } $text]} { return "slice schematic" }
    fail "$cells holds no comparator"
}

# INPUTS
set model_name [dict get $options --model-run]
set model [file join $folder spec model $model_name model]
set nyquist [need [file join $model nyquist.txt]]
need [file join $model ramp_raw.txt]
need [file join $model ramp_calibrated.txt]
set trim_name [dict get $options --trim-run]
set trim_log [need [file join $folder spec trim $trim_name run.log]]
set model_label "model, [run_words $model_name], $run of $commit"
set trim_label "[trim_netlist $folder $trim_name], [run_words $trim_name], $run of $commit"

# PLOTS
set plots [list \
    spectrum_nyquist.png [list measure/plot_spectrum.py $nyquist --format model --points 256 --cycles 127 \
        --rate-ghz 1 --label $model_label] \
    linearity.png [list measure/plot_linearity.py $model --label $model_label] \
    trim_transfer.png [list measure/plot_trim.py $trim_log --label $trim_label]]
set failed 0
foreach {name command} $plots {
    set png [file join $output $name]
    set script [lindex $command 0]
    file delete -force $png
    if {[catch {exec python3 $script {*}[linsert [lrange $command 1 end] 1 $png] >@ stdout 2>@ stderr}]} {
        puts stderr "datasheet_plots: $script failed, $png not written"
        set failed 1
    } else {
        puts "datasheet_plots: $png"
    }
}
exit $failed
