#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set benches {stability startup settle hold shift trim calmux codes}
set jobs 2
set out [file join build crossings]
set notes [file join doc crossings.rst]
foreach {option value} $argv {
    switch -- $option {
        --benches {set benches $value}
        --jobs {set jobs $value}
        --out {set out $value}
        --notes {set notes $value}
        default {
            puts stderr "crossings: unknown option $option"
            exit 2
        }
    }
}
if {[llength $benches] == 0 || ![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "crossings: give --benches \"NAME ...\" and --jobs N"
    exit 2
}

# CORNERS
# Slow and cold is the locked ss_cold. The others are the crossings that the
# supply and temperature ranges allow, named apart from the locked corners.
set corners {
    ss_cold     {}
    ss_hot      {process ss vdd 1.14 temp 85 passives wcs}
    ff_hot_low  {process ff vdd 1.14 temp 85 passives bcs}
    ff_cold     {process ff vdd 1.26 temp -20 passives bcs}
    ss_bcs_cold {process ss vdd 1.14 temp -20 passives bcs}
    ff_wcs_hot  {process ff vdd 1.26 temp 85 passives wcs}
}
set about {
    ss_cold     "ss, wcs passives, 1.14 V, -20 C"
    ss_hot      "ss, wcs passives, 1.14 V, 85 C"
    ff_hot_low  "ff, bcs passives, 1.14 V, 85 C"
    ff_cold     "ff, bcs passives, 1.26 V, -20 C"
    ss_bcs_cold "ss MOS, bcs passives, 1.14 V, -20 C"
    ff_wcs_hot  "ff MOS, wcs passives, 1.26 V, 85 C"
}

# CONFIGURATION
file delete -force $out
file mkdir $out
set config [file join $out crossings.toml]
set channel [open $config w]
puts $channel "include = \"signoff/doovik.toml\""
foreach {name settings} $corners {
    if {[llength $settings] == 0} continue
    dict with settings {
        puts $channel "\n\[\[corner\]\]"
        puts $channel "name = \"$name\""
        puts $channel "process = \"$process\""
        puts $channel "vdd = $vdd"
        puts $channel "temp = $temp"
        puts $channel "res = \"$passives\""
        puts $channel "cap = \"$passives\""
        puts $channel "hbt = \"$passives\""
    }
}
close $channel

# RUNS
# Each run is one bench at one corner without mismatch. bash's time gives the
# CPU seconds of signoff and its ngspice together.
set queue {}
foreach bench $benches {
    foreach {corner settings} $corners {
        lappend queue [list $bench $corner]
    }
}
set running 0
set results [dict create]

proc start {bench corner} {
    global out config running
    set folder [file join $out runs $bench-$corner]
    set command "signoff sim $config $bench --corner $corner --samples 0 -j 1 --out $folder"
    set script "TIMEFORMAT=%U; time $command"
    set pipe [open |[list bash -c $script 2>@1] r]
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list collect $pipe $bench $corner $command]
    dict set ::results $bench,$corner [dict create command $command text ""]
    incr running
}

proc collect {pipe bench corner command} {
    global results running
    set text [read $pipe]
    dict set results $bench,$corner text [string cat [dict get $results $bench,$corner text] $text]
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    set status ok
    if {[catch {close $pipe}]} {set status failed}
    dict set results $bench,$corner status $status
    incr running -1
    puts "crossings: $bench $corner $status"
    set ::wake 1
}

while {[llength $queue] > 0 || $running > 0} {
    while {$running < $jobs && [llength $queue] > 0} {
        set queue [lassign $queue next]
        start {*}$next
    }
    vwait ::wake
}

# FIGURES
# A run counts only with its figure line. signoff's exit status also reflects
# missed rows, so it goes to the log and is not taken as a crash.
set failures 0
set lines {}
foreach bench $benches {
    foreach {corner settings} $corners {
        set run [dict get $results $bench,$corner]
        set text [dict get $run text]
        set figures ""
        set rows {}
        set cpu ""
        foreach line [split $text \n] {
            if {[regexp "^$bench $corner: (.*)\$" $line -> body]} {
                set figures $body
            } elseif {[regexp {^row (\S+), (met|missed) on the schematic: (.*) at \S+$} $line -> row verdict detail]} {
                lappend rows "$row $verdict: $detail"
                if {$verdict eq "missed"} {incr failures}
            } elseif {[regexp {^\d+(\.\d+)?$} [string trim $line]]} {
                set cpu [string trim $line]
            }
        }
        set verdict ok
        if {$figures eq "" || [string match "*ngspice: Error*" $figures]} {
            set verdict failed
        }
        if {$verdict ne "ok"} {
            incr failures
            set figures [lindex [split [string trim $text] \n] 0]
        }
        lappend lines [list $bench $corner $verdict $cpu $figures $rows [dict get $run command]]
    }
}

# TABLE
# The table goes between the markers in the crossing notes. Only the figures
# that the notes discuss are shown; the full lines are in build/crossings.
set shown {
    stability {phase_margin_deg}
    startup {settle_us}
    settle {error_mv worst_hold track_bw_ghz th_to_latch_ps}
    hold {fs_error_pct margin_mv pair_hold_mv tail_track_mv cm_step_mv buffer_inl_lsb}
    shift {shift_max_mv cm_shift_max_mv}
    trim {range_mv step_mv}
    calmux {flip_code_gap}
    codes {code_errors}
}
set commit [string trim [exec git rev-parse --short HEAD]]
if {[string trim [exec git status --porcelain --untracked-files=no]] ne ""} {
    append commit " with uncommitted changes"
}
set table {}
lappend table ".. list-table::" "   :header-rows: 1" "   :widths: 10 12 8 8 62" ""
lappend table "   * - Bench" "     - Corner" "     - Result" "     - CPU s" "     - Figures and rows"
set log [open [file join $out crossings.log] w]
foreach entry $lines {
    lassign $entry bench corner verdict cpu figures rows command
    set status [dict get $results $bench,$corner status]
    puts $log "$command\n  $verdict, exit $status, $cpu s CPU\n  $figures"
    foreach row $rows {puts $log "  row $row"}
    set picked {}
    if {$verdict eq "ok"} {
        set names [expr {[dict exists $shown $bench] ? [dict get $shown $bench] : {}}]
        foreach pair [split $figures ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value] && $name in $names} {
                lappend picked "$name $value"
            }
        }
        foreach row $rows {
            if {[string match "* missed:*" $row]} {lappend picked "row [lindex $row 0] missed"}
        }
        set result [expr {[llength [lsearch -all $rows "* missed:*"]] > 0 ? "row missed" : "met"}]
        if {[llength $rows] == 0} {set result "ran"}
    } else {
        set picked [list [string range $figures 0 120]]
        set result failed
    }
    lappend table "   * - $bench" "     - $corner" "     - $result" "     - $cpu" "     - [join $picked {, }]"
}
close $log
lappend table "" "Commit $commit, \`\`tclsh scripts/crossings.tcl --benches \"$benches\" --jobs $jobs\`\`"
lappend table "(\`\`make crossings\`\`), each run as"
lappend table "\`\`signoff sim $config BENCH --corner CORNER --samples 0 -j 1\`\`."
lappend table "Corners: [join [lmap {name text} $about {string cat $name " (" $text ")"}] {, }]."

set channel [open $notes]
set document [read $channel]
close $channel
set begin ".. figures begin"
set end ".. figures end"
set first [string first $begin $document]
set last [string first $end $document]
if {$first < 0 || $last < $first} {
    puts stderr "crossings: $notes has no '$begin' and '$end' markers"
    exit 1
}
set document [string cat [string range $document 0 [expr {$first + [string length $begin]}]] \
    "\n" [join $table \n] "\n\n" [string range $document $last end]]
set channel [open $notes w]
puts -nonewline $channel $document
close $channel

puts "crossings: [llength $lines] runs, $failures failed runs or missed rows; table in $notes"
exit [expr {$failures > 0}]
