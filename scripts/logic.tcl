#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build logic]
}
file mkdir $run

set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
set model [file join $root model adc_model.sv]

# CASES
# name, parameter file, plusargs
set cases {
    offsets_near_zero offsets_near_zero.par {}
    trim_limit_high   trim_limit_high.par   {}
    trim_limit_low    trim_limit_low.par    {}
    beyond_reach      beyond_reach.par      {}
    weights_uneven    weights_uneven.par    {}
    noisy             noisy.par             {}
    hysteresis_high   hysteresis_high.par   {}
    hysteresis_sticky hysteresis_sticky.par {}
    reset_midway      reset_midway.par      {+reset_cycle=1100}
}

# A case listed here still runs and prints, but its failures are not counted.
# name, reason
set known_misses {}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc run_tool {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        fail "[lindex $args 0] failed, see $log: $message"
    }
}

# Compiles one testbench and runs it, and returns its log.
proc simulate {name top sources {options {}} {plusargs {}}} {
    global run
    set vvp [file join $run $name.vvp]
    set log [file join $run $name.log]
    run_tool [file join $run ${name}_compile.log] iverilog -g2012 {*}$options -s $top -o $vvp {*}$sources
    run_tool $log vvp -n $vvp {*}$plusargs
    return $log
}

# Takes the last value printed as "name = integer" in a log.
proc figure {log name} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^$name = (-?\\d+)\\s*\$" $line -> number]} {
            set value $number
        }
    }
    if {$value eq ""} {
        fail "no '$name = N' line in $log"
    }
    return $value
}

# RESET TEST
set log [simulate reset reset_tb [list [file join $root tests logic reset_tb.sv] {*}$rtl] -Wall]
set unknown_outputs [figure $log unknown_outputs]
set failures [figure $log sequence_failures]
if {[figure $log reset_checks] < 100} {
    fail "the reset test made too few checks, see $log"
}
puts "reset test: $unknown_outputs unknown output bits, $failures sequence failures"

# VOTE TEST
set log [simulate votes votes_tb [list [file join $root tests logic votes_tb.sv] {*}$rtl] -Wall]
set count [figure $log failures]
if {[figure $log checks] < 40} {
    fail "the vote test made too few checks, see $log"
}
puts "vote test: $count failed checks"
incr failures $count

# CALIBRATION CASES
if {![file exists $model]} {
    fail "the converter model $model is missing"
}
set listed 0
foreach {name file plusargs} $cases {
    set parameters [file join $root tests cases $file]
    if {![file readable $parameters]} {
        fail "case file $parameters is missing"
    }
    set log [simulate $name calibration_tb [list [file join $root tests logic calibration_tb.sv] $model {*}$rtl] \
        [list "-DCASE_FILE=\"$parameters\""] $plusargs]
    set count [figure $log failures]
    if {[figure $log checks] < 30} {
        fail "case $name made too few checks, see $log"
    }
    if {[dict exists $known_misses $name]} {
        puts "case $name: $count failed checks, a listed miss ([dict get $known_misses $name])"
        incr listed
        continue
    }
    puts "case $name: $count failed checks"
    incr failures $count
}
if {$listed > 0} {
    puts "$listed listed misses not counted"
}

puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
