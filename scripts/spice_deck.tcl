# RUN A BENCH DECK
# The deck in benches/ gets the corner's header and netlist after its title line,
# its .param lines named in parameters set to their values, and $ROOT replaced by
# the project's root. It runs in the run folder, and the log's text is returned.
# The caller supplies fail.
proc spice_run {root run name deck {parameters {}}} {
    set source [open [file join $root benches $deck]]
    set lines [split [read $source] \n]
    close $source
    set text [lindex $lines 0]\n
    append text ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    foreach line [lrange $lines 1 end] {
        foreach {key value} $parameters {
            if {[string match ".param $key=*" $line]} { set line ".param $key=$value" }
        }
        append text [string map [list {$ROOT} $root] $line]\n
    }
    set out [open [file join $run $name.cir] w]
    puts -nonewline $out $text
    close $out

    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b $name.cir > $name.log 2>@1} message]
    cd $here
    if {$failed} { fail "ngspice $name: $message" }
    set in [open [file join $run $name.log]]
    set text [read $in]
    close $in
    return $text
}
