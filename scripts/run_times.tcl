#!/usr/bin/env tclsh
proc fail {message} {
    puts stderr "run_times: $message"
    exit 1
}

# A run's time runs from the command file that starts it (NAME.log.cmd) to the last write of
# its logs. With no more runs than cores it is also the run's CPU time.
proc span {folder {pattern *}} {
    set starts [glob -nocomplain -directory $folder $pattern.log.cmd]
    if {![llength $starts]} { return {} }
    set first [lindex [lsort -integer [lmap file $starts { file mtime $file }]] 0]
    set last $first
    foreach file [glob -nocomplain -directory $folder $pattern.log] {
        set last [expr {max($last, [file mtime $file])}]
    }
    return [expr {$last - $first}]
}

# The bench runs under a spec folder, each with its corner's or sample's run folder
proc bench_rows {top label} {
    set rows {}
    foreach bench [lsort [glob -nocomplain -types d -directory [file join $top spec] *]] {
        set seconds {}
        foreach run [glob -nocomplain -types d -directory $bench *] {
            set time [span $run]
            if {$time ne ""} { lappend seconds $time }
        }
        if {[llength $seconds]} {
            lappend rows [list "$label [file tail $bench]" [llength $seconds] [tcl::mathop::+ {*}$seconds]]
        }
    }
    return $rows
}

if {![llength $argv]} { fail "usage: run_times.tcl SIGNOFF_FOLDER..." }

set rows {}
foreach top $argv {
    if {![file isdirectory [file join $top spec]]} { fail "$top has no spec folder" }
    set name [file tail $top]

    lappend rows {*}[bench_rows $top $name]

    # FAULTS
    # The fault's whole span, or its build and the runs of its rows where these ran side by side
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $top faults] *]] {
        set build [span $fault build]
        if {$build eq ""} { set build 0 }
        set seconds $build
        set runs 0
        foreach row [bench_rows [file join $fault run] ""] {
            incr runs [lindex $row 1]
            set seconds [expr {$seconds + [lindex $row 2]}]
        }
        set whole [span $fault]
        if {$whole eq ""} { fail "fault [file tail $fault] left no command file" }
        set seconds [expr {max($seconds, $whole)}]
        lappend rows [list "$name fault [file tail $fault]" [expr {max($runs, 1)}] $seconds]
    }
}
if {![llength $rows]} { fail "no run found under $argv" }

# TABLE
puts ".. list-table::"
puts "   :header-rows: 1"
puts ""
puts "   * - Bench or fault"
puts "     - Runs"
puts "     - Seconds a run"
puts "     - Minutes in all"
set total 0
foreach row [lsort -index 2 -integer -decreasing $rows] {
    lassign $row label runs seconds
    set total [expr {$total + $seconds}]
    puts "   * - $label"
    puts "     - $runs"
    puts "     - [expr {round(double($seconds) / $runs)}]"
    puts "     - [format %.1f [expr {$seconds / 60.0}]]"
}
puts "   * - all"
puts "     -"
puts "     -"
puts "     - [format %.1f [expr {$total / 60.0}]]"
