# Threshold gate power-up bench

# Run by signoff as the command of bench powerup_maj3, once for each corner,
# from the project root, with the cell's name as argument: tclsh
# bench/powerup.tcl crtl_tg_maj3. It includes $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST in its decks, works in $SIGNOFF_DIR and prints figures as
# "name = number". Each case is one ngspice run of the first evaluation after
# the start, with SN and TN set to a pair of rails and the output latch set
# opposite to the function. Up to three runs go at once, one thread each.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here margin_measure.tcl]
source [file join $here powerup_measure.tcl]
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "powerup bench: $message"
    exit 1
}

# Gate function

# Take the weights and the threshold from the network that gen/sumweigh
# wrote for the cell, so that the bench judges the gate that was drawn.
if {[catch {margin::setup powerup $argv} gate]} {
    fail $gate
}
dict with gate {}
puts "powerup bench: $cell, weights $weights, threshold $threshold, corner $corner, vdd $vdd V"

# Netlist nodes

set channel [open $env(SIGNOFF_NETLIST)]
set text [read $channel]
close $channel
if {[catch {
    set subcircuits [margin::subcircuits [margin::cards $text]]
    set nodes [powerup::nodes $subcircuits $cell]
    set ports [margin::connections $subcircuits $cell [llength $weights]]
} problem]} {
    fail "$env(SIGNOFF_NETLIST): $problem"
}
puts "powerup bench: SN, TN and SE probed as xdut.[dict get $nodes sn], xdut.[dict get $nodes tn]\
    and xdut.[dict get $nodes se]"

# Start-up file

# Give the runs a copy of signoff's start-up file with one thread
if {[catch {measure::single_thread $folder} problem]} {
    fail $problem
}

# Decks

set cases [powerup::cases $weights $threshold]
foreach case $cases {
    set name [dict get $case name]
    set channel [open [file join $folder powerup_$name.spice] w]
    puts -nonewline $channel [powerup::deck $case $cell $ports $nodes $vdd $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    close $channel
}

# Runs

set began [clock milliseconds]
set paths [lmap name [lmap case $cases {dict get $case name}] {file join $folder powerup_$name.spice}]
puts "powerup bench: running [llength $paths] cases, $powerup::jobs at a time, in $folder"
set runs [measure::run_decks $paths $powerup::jobs {puts "powerup bench:"}]
puts [format "powerup bench: the runs took %.0f s" [expr {([clock milliseconds] - $began) / 1000.0}]]

# Results

# ngspice may exit non-zero or write to stderr after a deck that ran. Keep
# such a run only if it echoed its result line, which is then checked.
set results {}
foreach case $cases {
    set name [dict get $case name]
    lassign [dict get $runs [file join $folder powerup_$name.spice]] status log
    set path [file join $folder powerup_$name.log]
    set channel [open $path w]
    puts $channel $log
    close $channel
    if {$status && ![regexp -line {^powerup } $log]} {
        fail "ngspice failed on case $name: [string range $log end-400 end]"
    }
    if {[catch {
        margin::check_log $log
        set values [powerup::result $log $case $vdd]
    } problem]} {
        fail "$path: $problem"
    }
    lappend results $values
}

# Figures

puts "powerup bench: a case is named by its E low time, SN and TN at the start, and the vector, A0 first"
foreach case $cases values $results {
    dict with values {}
    set due [dict get $case due]
    puts [format "powerup bench: %-18s function %d, SN %s TN %s at the start, %s at E's rise,\
        SE %.3f ns after E, margin %.2f mV, Y %.3f V YB %.3f V decided, Y %.3f V YB %.3f V held, %s" \
        [dict get $case name] $due [expr {[dict get $case sn] ? "VDD" : "VSS"}] \
        [expr {[dict get $case tn] ? "VDD" : "VSS"}] \
        [format "%.1f and %.1f mV" [expr {$snrise * 1e3}] [expr {$tnrise * 1e3}]] \
        [expr {($tse - [dict get $case low]) * 1e9}] [expr {[margin::signed $ione $itwo $due] * 1e3}] \
        $yread $ybread $yhold $ybhold [expr {$wrong ? "WRONG" : "right"}]]
}
puts "cases = [llength $cases]"
puts "errors = [powerup::errors $results]"
