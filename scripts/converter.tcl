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
# The deck writes codes.txt into the run folder.
source [file join $root scripts spice_deck.tcl]
file delete -force [file join $run codes.txt]
set log [spice_run $root $run converter converter.sp]
if {[regexp -line {^.*(Error|Simulation interrupted|timestep too small).*$} $log line]} { fail $line }
if {![regexp -line {^power_mw = (\S+)\s*$} $log -> power] || ![string is double -strict $power]} {
    fail "the run printed no power"
}

# FIGURES
if {[catch {exec python3 [file join $root measure converter_post.py] --model [file join $run model] 2>@1} figures]} {
    fail "converter_post: $figures"
}
puts "power_mw = $power"
puts "model_sndr_db = $model_sndr"
puts $figures
