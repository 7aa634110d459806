set root [pwd]

proc fail {message} {
    puts stderr "converter: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set run $::env(SIGNOFF_DIR)
if {![file exists [file join $root build rtl adc_logic.vvp]]} { fail "build/rtl/adc_logic.vvp is missing: run make rtl" }

# MODEL AT THIS CORNER
# The model's own block runs and its 117.1875 MHz record with every trim at zero.
if {[catch {exec tclsh [file join $root scripts model.tcl] --raw-only 2>@1} output]} {
    fail "model run: $output"
}
if {![regexp -line {^model_sndr_db = (\S+)$} $output -> model_sndr]} { fail "the model run printed no SNDR" }

# TRANSISTORS
set source [open [file join $root benches converter.sp]]
set lines [split [read $source] \n]
close $source
set text [lindex $lines 0]\n
append text ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
append text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
set cir [file join $run converter.cir]
set out [open $cir w]
puts $out $text
close $out

cd $run
file delete -force codes.txt
if {[catch {exec ngspice -b converter.cir > converter.log 2>@1} message]} { fail "ngspice: $message" }
set in [open converter.log]
set log [read $in]
close $in
if {[regexp -line {^.*(Error|Simulation interrupted|timestep too small).*$} $log line]} { fail $line }
if {![regexp -line {^power_mw = (\S+)\s*$} $log -> power] || ![string is double -strict $power]} {
    fail "the run printed no power"
}
cd $root

# FIGURES
if {[catch {exec python3 [file join $root measure converter_post.py] --model [file join $run model] 2>@1} figures]} {
    fail "converter_post: $figures"
}
puts "power_mw = $power"
puts "model_sndr_db = $model_sndr"
puts $figures
