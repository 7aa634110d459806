#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
set run [file join $root build logic_smoke]
file delete -force $run
file mkdir $run

# DECK
set source [open [file join $root benches logic_smoke.sp]]
set deck [string map [list {$ROOT} $root] [read $source]]
close $source
set target [open [file join $run run.sp] w]
puts -nonewline $target $deck
close $target

# RUN
cd $run
if {[catch {exec ngspice -b run.sp > run.log 2>@1} message]} {
    puts stderr "logic_smoke: ngspice failed: $message"
    exit 1
}

# FIGURES
set figures [dict create]
set log [open run.log]
foreach line [split [read $log] \n] {
    if {[regexp {^(smoke_\w+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
close $log

set wanted {smoke_checks smoke_errors smoke_stuck_outputs smoke_latency_cycles}
foreach name $wanted {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        puts stderr "logic_smoke: $name missing or unreadable in $run/run.log"
        exit 1
    }
}
dict with figures {
    puts "logic smoke: $smoke_checks checks, $smoke_errors errors, $smoke_stuck_outputs stuck outputs, latency $smoke_latency_cycles"
    if {$smoke_checks < 1 || $smoke_errors != 0 || $smoke_stuck_outputs != 0 || $smoke_latency_cycles != 2} {
        exit 1
    }
}
