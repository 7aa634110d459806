proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

proc read_lines {path} {
    if {[catch {open $path} source]} { fail "cannot read $path" }
    set lines {}
    foreach line [split [read $source] \n] {
        set line [string trim $line]
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $source
    return $lines
}

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|mil|[tgkmunpf])?[a-z]*$} $text -> value suffix]} {
        fail "not a number: $text"
    }
    if {![string is double -strict $value]} { fail "not a number: $text" }
    if {$suffix eq ""} { return [expr {double($value)}] }
    return [expr {$value * [dict get $scale [string tolower $suffix]]}]
}

# name nets... model key=value...
proc split_device {line} {
    set words [split [regsub -all {\s+} [lindex [split $line ";"] 0] " "] " "]
    set nets {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] > 0} {
            lassign [split $word =] key value
            dict set parameters [string tolower $key] $value
        } elseif {$word ne ""} {
            lappend nets [string tolower $word]
        }
    }
    return [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $parameters]
}

proc is_mos {model} { return [string match sg13_*_?mos $model] }

# SCHEMATIC
# Subcircuits of every schematic file; the top one is flattened with Magic's names (x1/n is x1_n).
proc read_subcircuits {paths} {
    set subcircuits {}
    foreach path $paths {
        set name ""
        foreach line [read_lines $path] {
            set lower [string tolower $line]
            if {[string match .subckt* $lower]} {
                set words [regsub -all {\s+} $lower " "]
                set name [lindex $words 1]
                dict set subcircuits $name ports [lrange [split $words " "] 2 end]
                dict set subcircuits $name devices {}
            } elseif {[string match .ends* $lower]} {
                set name ""
            } elseif {$name ne "" && [string match -nocase x* $line]} {
                dict with subcircuits $name { lappend devices [split_device $line] }
            }
        }
    }
    return $subcircuits
}

proc flatten {subcircuits name prefix map} {
    set flat {}
    foreach device [dict get $subcircuits $name devices] {
        lassign $device instance nets model parameters
        set local {}
        foreach net $nets {
            if {[dict exists $map $net]} {
                lappend local [dict get $map $net]
            } else {
                lappend local $prefix$net
            }
        }
        set path $prefix[string tolower $instance]
        if {[dict exists $subcircuits $model]} {
            set inner [dict create]
            foreach port [dict get $subcircuits $model ports] net $local {
                dict set inner $port $net
            }
            lappend flat {*}[flatten $subcircuits $model ${path}_ $inner]
        } else {
            lappend flat [list $path $local $model $parameters]
        }
    }
    return $flat
}

# FINGER KEYS
# A finger is known by its model, gate, bulk, the unordered pair of drain and source, w and l.
proc finger_key {model nets width length} {
    lassign $nets drain gate source bulk
    set ends [lsort [list $drain $source]]
    return [list $model $gate $bulk {*}$ends [format %.4g $width] [format %.4g $length]]
}

proc parameter {parameters key default} {
    if {[dict exists $parameters $key]} { return [spice_number [dict get $parameters $key]] }
    return $default
}

# MAIN
if {[llength $argv] < 3} { fail "usage: merge_fingers.tcl MAGIC_NETLIST OUTPUT SCHEMATIC..." }
set schematics [lassign $argv magic output]

set header {}
set fingers [dict create]
set passives {}
set others {}
set top ""
foreach line [read_lines $magic] {
    set lower [string tolower $line]
    if {$line eq "" || [string match {\**} $line]} continue
    if {[string match .subckt* $lower]} {
        set top [lindex [regsub -all {\s+} $lower " "] 1]
        set header $line
        continue
    }
    if {[string match .ends* $lower]} continue
    if {[string match -nocase x* $line]} {
        lassign [split_device $line] instance nets model parameters
        if {[is_mos $model]} {
            if {[llength [lsort -unique $nets]] == 1} continue
            set key [finger_key $model $nets [parameter $parameters w 0] [parameter $parameters l 0]]
            dict lappend fingers $key [list $nets $parameters]
        } else {
            lappend passives [list $line $nets $model $parameters]
        }
        continue
    }
    lappend others $line
}
if {$top eq ""} { fail "$magic has no .subckt" }

set subcircuits [read_subcircuits $schematics]
if {![dict exists $subcircuits $top]} { fail "no schematic holds .subckt $top" }
set map [dict create]
foreach port [dict get $subcircuits $top ports] { dict set map $port $port }
set devices [flatten $subcircuits $top "" $map]

# MERGE
# The fingers of one schematic instance become ng=1 and m=N with w per finger. The kit divides
# the outer gate fringe by ng, so only this form keeps the fringe of N drawn fingers. Separate
# instances (the trim units, matched copies) stay separate because m copies share one mismatch
# draw. The devices follow the schematic's order, so a change of routing never reorders them.
set out_lines {}
foreach device $devices {
    lassign $device path nets model parameters
    set name [string toupper [string index $path 0]][string range $path 1 end]

    if {![is_mos $model]} {
        # the resistor or capacitor of Magic's netlist on the same nets, in the schematic's place
        set found -1
        set index 0
        foreach passive $passives {
            if {[lindex $passive 2] eq $model && [lsort [lindex $passive 1]] eq [lsort $nets]} {
                set found $index
                break
            }
            incr index
        }
        if {$found < 0} { fail "$path ($model on $nets) is not in $magic" }
        set words [split [regsub -all {\s+} [lindex $passives $found 0] " "] " "]
        lappend out_lines [join [list $name {*}[lrange $words 1 end]] " "]
        set passives [lreplace $passives $found $found]
        continue
    }

    set count [expr {round([parameter $parameters ng 1] * [parameter $parameters m 1])}]
    set width [expr {[parameter $parameters w 0] / [parameter $parameters ng 1]}]
    set key [finger_key $model $nets $width [parameter $parameters l 0]]
    if {![dict exists $fingers $key] || [llength [dict get $fingers $key]] < $count} {
        fail "$path wants $count fingers of $key, $magic has [expr {[dict exists $fingers $key] ? [llength [dict get $fingers $key]] : 0}]"
    }
    set taken [lrange [dict get $fingers $key] 0 $count-1]
    dict set fingers $key [lrange [dict get $fingers $key] $count end]

    # junction area and perimeter summed on each net, then shared by the m copies
    lassign $nets drain gate source bulk
    set area [dict create $drain 0.0 $source 0.0]
    set perimeter [dict create $drain 0.0 $source 0.0]
    foreach finger $taken {
        lassign $finger finger_nets finger_parameters
        foreach end {d s} net [list [lindex $finger_nets 0] [lindex $finger_nets 2]] {
            dict set area $net [expr {[dict get $area $net] + [parameter $finger_parameters a$end 0]}]
            dict set perimeter $net [expr {[dict get $perimeter $net] + [parameter $finger_parameters p$end 0]}]
        }
    }
    set first [lindex $taken 0 1]
    set line [list $name $drain $gate $source $bulk $model]
    if {$drain eq $source} {
        set share 0.5
    } else {
        set share 1.0
    }
    lappend line [format ad=%.6g [expr {$share * [dict get $area $drain] / $count}]]
    lappend line [format pd=%.6g [expr {$share * [dict get $perimeter $drain] / $count}]]
    lappend line [format as=%.6g [expr {$share * [dict get $area $source] / $count}]]
    lappend line [format ps=%.6g [expr {$share * [dict get $perimeter $source] / $count}]]
    lappend line w=[dict get $first w] l=[dict get $first l]
    if {$count > 1} { lappend line m=$count }
    dict for {key value} $first {
        if {$key ni {w l ad as pd ps m ng}} { lappend line $key=$value }
    }
    lappend out_lines [join $line " "]
}

# every finger and passive of Magic's netlist must have found its schematic instance
dict for {key left} $fingers {
    if {[llength $left]} { fail "[llength $left] fingers of $key have no schematic instance" }
}
if {[llength $passives]} { fail "[llength $passives] passives have no schematic instance, first [lindex $passives 0 0]" }

set out [open $output w]
puts $out "* $top, Magic's extraction with the fingers of each schematic instance merged (scripts/merge_fingers.tcl)"
puts $out $header
puts $out [join $out_lines \n]
puts $out [join $others \n]
puts $out ".ends $top"
close $out
