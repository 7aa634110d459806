#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# CONVERSION
set out build/sine
file delete -force $out
# a failed run still leaves its record for the plot, but make must see the failure
set status 0
if {[catch {exec signoff sim signoff/doovik.toml converter --corner tt --out $out >@ stdout 2>@ stderr} message options]} {
    set status 1
    set code [lindex [dict get $options -errorcode] 0]
    if {$code eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    puts stderr "sine: signoff sim failed ($message)"
}

# SPECTRUM
set record [file join $out spec converter tt codes.txt]
if {![file exists $record]} {
    puts stderr "sine: no record at $record; see [file join $out spec converter tt run.log]"
    exit 1
}
set plot [file join $out spectrum_tt.png]
if {[catch {exec python3 measure/plot_spectrum.py $record $plot --cycles 15 >@ stdout 2>@ stderr}]} {
    exit 1
}
puts "sine: spectrum in $plot"
exit $status
