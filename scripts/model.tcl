set root [pwd]

# --raw-only prints the 117.1875 MHz SNDR with every trim at zero alone, for the converter bench
set raw_only [expr {[lsearch -exact $argv --raw-only] >= 0}]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set run $::env(SIGNOFF_DIR)
set seed 1
if {[info exists ::env(SIGNOFF_SEED)] && [string is integer -strict $::env(SIGNOFF_SEED)]} {
    set seed $::env(SIGNOFF_SEED)
}

# BLOCK RUNS
source [file join $root scripts spice_deck.tcl]

proc simulate {name deck {parameters {}}} {
    global root run
    set text [spice_run $root $run $name $deck $parameters]
    if {[regexp -line {^.*(Error|error:|Simulation interrupted|timestep too small).*$} $text line]} {
        fail "$name: $line"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z0-9_]+)\s+=\s+(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} { fail "$name: $key reads '$value'" }
            dict set figures $key $value
        }
    }
    return $figures
}

proc need {figures keys} {
    foreach key $keys {
        if {![dict exists $figures $key]} { fail "the block runs printed no $key" }
    }
}

set thresholds [simulate thresholds model_thresholds.sp]
set keys {tap_1 tap_2 tap_3 tap_5 tap_6 tap_7}
foreach k {1 2 3 4 5 6 7} {
    foreach name {cal_master codem16_master crossing slope} {
        lappend keys ${name}_$k
    }
}
need $thresholds $keys
dict set thresholds tap_4 0.0

set offset7 [expr {[dict get $thresholds crossing_7] - [dict get $thresholds tap_7]}]
set dynamics [simulate dynamics model_dynamics.sp [list offset7 [format %.6f $offset7]]]
set dynamic_keys {track_f3db buffer_f3db master_noise held_1 held_2 held_3 held_4 held_5 held_6
    master_2 master_4 master_6 grow50_2 grow50_4 grow50_6 grow150_2 grow150_4 grow150_6
    open_time_2 open_time_4 open_time_6}
need $dynamics $dynamic_keys

# PARAMETERS
proc value {figures key} { return [dict get $figures $key] }
proc mv {volts} { return [format %.4f [expr {1000.0 * $volts}]] }

set slices {1 2 3 4 5 6 7}
set tap {}
set conversion {}
set calibration {}
foreach k $slices {
    set slope [value $thresholds slope_$k]
    if {$slope <= 0} { fail "slice $k has a master slope of $slope" }
    lappend tap [mv [value $thresholds tap_$k]]
    lappend conversion [mv [expr {[value $thresholds crossing_$k] - [value $thresholds tap_$k]}]]
    lappend calibration [mv [expr {-[value $thresholds cal_master_$k] / $slope}]]
}

# The sign bit alone sets code -16, and every code is the same step by design,
# so each bit weighs its power of two in steps and the sign bit minus sixteen.
for {set bit 0} {$bit < 5} {incr bit} { set weight($bit) {} }
foreach k $slices {
    set shift [expr {-([value $thresholds codem16_master_$k] - [value $thresholds cal_master_$k]) / [value $thresholds slope_$k]}]
    set step [expr {-$shift / 16.0}]
    if {$step <= 0} { fail "slice $k has a trim step of [mv $step] mV" }
    foreach bit {0 1 2 3} { lappend weight($bit) [mv [expr {$step * (1 << $bit)}]] }
    lappend weight(4) [mv $shift]
}

# Held transfer: the offset is the mean of the symmetric levels, and gain and
# cubic term come from a least-squares fit of the odd part.
set levels {0.3 -0.3 0.15 -0.15 0.225 -0.225}
set sum 0.0
foreach index {1 2 3 4 5 6} { set sum [expr {$sum + [value $dynamics held_$index]}] }
set buffer_offset [expr {$sum / 6.0}]
set s2 0.0; set s4 0.0; set s6 0.0; set sy 0.0; set sy3 0.0
foreach {positive negative level} {1 2 0.3 3 4 0.15 5 6 0.225} {
    set odd [expr {([value $dynamics held_$positive] - [value $dynamics held_$negative]) / 2.0}]
    set s2 [expr {$s2 + $level ** 2}]
    set s4 [expr {$s4 + $level ** 4}]
    set s6 [expr {$s6 + $level ** 6}]
    set sy [expr {$sy + $level * $odd}]
    set sy3 [expr {$sy3 + $level ** 3 * $odd}]
}
set det [expr {$s2 * $s6 - $s4 * $s4}]
set buffer_gain [expr {($sy * $s6 - $sy3 * $s4) / $det}]
set buffer_cubic [expr {($s2 * $sy3 - $s4 * $sy) / $det}]

# Hysteresis of comparator 7: its master is read at the start of regeneration
# at its threshold after a high and after a low decision, and with +3 mV after
# a low one, which gives the master's gain at that instant.
set gain [expr {([value $dynamics master_6] - [value $dynamics master_4]) / 3.0}]
if {$gain <= 0} { fail "comparator 7's master gain at regeneration reads $gain V/mV" }
set hysteresis [expr {-([value $dynamics master_2] - [value $dynamics master_4]) / $gain}]

# Regeneration: the master grows from 50 to 150 mV in ln 3 time constants. Of the
# cycles that start under 40 mV and reach 150 mV before the latch opens, the one
# that starts nearest zero gives tau. An overdrive whose master value reaches
# 200 mV exactly when the latch opens again is the smallest that resolves.
proc latch_tau {dynamics} {
    set tau 0
    set best 0.04
    foreach cycle {2 4 6} {
        set start [expr {abs([value $dynamics master_$cycle])}]
        set from [value $dynamics grow50_$cycle]
        set to [value $dynamics grow150_$cycle]
        if {$from >= 1 || $to >= 1 || $to <= $from || $start >= $best} continue
        set best $start
        set tau [expr {($to - $from) / log(3.0)}]
    }
    return $tau
}
set tau [latch_tau $dynamics]

# A slice whose threshold in transient lies far from its DC one starts every cycle
# too far out to read. Its run is repeated once with the input moved by the error
# that cycles 2 and 4 show.
if {$tau <= 0} {
    set error [expr {-([value $dynamics master_2] + [value $dynamics master_4]) / 2.0 / $gain / 1000.0}]
    set dynamics [simulate dynamics model_dynamics.sp [list offset7 [format %.6f [expr {$offset7 + $error}]]]]
    need $dynamics $dynamic_keys
    set gain [expr {([value $dynamics master_6] - [value $dynamics master_4]) / 3.0}]
    if {$gain <= 0} { fail "comparator 7's master gain at regeneration reads $gain V/mV" }
    set hysteresis [expr {-([value $dynamics master_2] - [value $dynamics master_4]) / $gain}]
    set tau [latch_tau $dynamics]
}
if {$tau <= 0} { fail "no cycle of comparator 7 gave a latch time constant" }
set metastable [expr {0.2 / $gain * exp(-[value $dynamics open_time_6] / $tau)}]

set noise [expr {[value $dynamics master_noise] / [value $thresholds slope_7]}]

set par [open [file join $run model.par] w]
puts $par "# corner $::env(SIGNOFF_CORNER), seed $seed; written by scripts/model.tcl from the block runs in this folder"
puts $par "track_bandwidth_ghz [format %.4f [expr {[value $dynamics track_f3db] / 1e9}]]"
puts $par "buffer_bandwidth_ghz [format %.4f [expr {[value $dynamics buffer_f3db] / 1e9}]]"
puts $par "buffer_offset_mv [mv $buffer_offset]"
puts $par "buffer_gain [format %.5f $buffer_gain]"
puts $par "buffer_cubic_per_v2 [format %.5f $buffer_cubic]"
puts $par "tap_mv $tap"
puts $par "conversion_offset_mv $conversion"
puts $par "calibration_offset_mv $calibration"
for {set bit 0} {$bit < 5} {incr bit} { puts $par "trim_weight_mv_b$bit $weight($bit)" }
puts $par "# comparator 7's hysteresis stands for every slice"
puts $par "hysteresis_mv [lrepeat 7 [format %.4f $hysteresis]]"
puts $par "# an estimate from .noise of the transparent master"
puts $par "noise_mv [mv $noise]"
puts $par "latch_tau_ps [format %.2f [expr {$tau * 1e12}]]"
puts $par "metastable_mv [format %.6f $metastable]"
close $par

# MODEL RUN
set records [file join $run model]
file mkdir $records
set vvp [file join $run model.vvp]
set sources [list model/adc_model.sv model/converter_tb.sv]
foreach file [lsort [glob rtl/*.sv]] {
    if {![string match *cosim* $file]} { lappend sources $file }
}
if {[catch {exec iverilog -g2012 -s converter_tb -Pconverter_tb.SEED=$seed \
        -Pconverter_tb.PARAMETERS="[file join $run model.par]" -o $vvp {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $vvp +folder=$records > [file join $run model_run.log] 2>@1} message]} {
    fail "vvp: $message"
}
set in [open [file join $run model_run.log]]
set text [read $in]
close $in
if {[regexp -line {^.*(FATAL|ERROR|Error).*$} $text line]} { fail "model run: $line" }

# FIGURES
puts "hysteresis_mv = [format %.4f $hysteresis]"
puts "noise_mv = [mv $noise]"
puts "latch_tau_ps = [format %.2f [expr {$tau * 1e12}]]"
if {[catch {exec python3 [file join $root measure model_post.py] $records 2>@1} output]} {
    fail "model_post: $output"
}
if {$raw_only} {
    if {![regexp -line {^sndr_117_db = (\S+)$} $output -> sndr]} { fail "model_post printed no sndr_117_db" }
    puts "model_sndr_db = $sndr"
} else {
    puts $output
}
