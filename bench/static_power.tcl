# Threshold gate static power bench

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here margin_measure.tcl]
source [file join $here powerup_measure.tcl]
source [file join $here static_power_measure.tcl]
source [file join [file dirname $here] char measure.tcl]
source [file join [file dirname $here] char liberty.tcl]
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "static_power bench: $message"
    exit 1
}

# Gate function

# Take the weights and the threshold from the network that gen/sumweigh
# wrote for the cell, so that the bench judges the gate that was drawn.
if {[catch {margin::setup static_power $argv} gate]} {
    fail $gate
}
dict with gate {}
set inputs [llength $weights]
puts "static_power bench: $cell, weights $weights, threshold $threshold, corner $corner, vdd $vdd V"

# Liberty states

# Look every state up before the runs, so that a library without one fails
# at once.
if {$corner eq "?"} {
    fail "SIGNOFF_CORNER is not set; run this bench through signoff"
}
set library [file join lib sumweigh_$corner.lib]
if {[catch {static_power::states $library $cell} states]} {
    fail $states
}
set vectors [margin::vectors $inputs]
set expected {}
set liberty {}
foreach bits $vectors {
    set due [margin::fires $weights $threshold $bits]
    lappend expected $due
    if {[catch {static_power::lookup $states $bits $due} value]} {
        fail "$library, cell $cell: $value"
    }
    lappend liberty [expr {$value * 1e-12}]
}
puts "static_power bench: $library holds the E-high state of every vector of $cell"

# Netlist form

set channel [open $env(SIGNOFF_NETLIST)]
set text [read $channel]
close $channel
if {[catch {
    set ports [margin::connections [margin::subcircuits [margin::cards $text]] $cell $inputs]
} problem]} {
    fail "$env(SIGNOFF_NETLIST): $problem"
}

# Start-up file

# Give the runs a copy of signoff's start-up file with one thread
if {[catch {measure::single_thread $folder} problem]} {
    fail $problem
}

# Decks

foreach bits $vectors {
    set name [static_power::label $bits]
    set channel [open [file join $folder static_power_$name.spice] w]
    puts -nonewline $channel [static_power::deck $cell $ports $bits $vdd $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
    close $channel
}

# Runs

set began [clock milliseconds]
set paths [lmap name [lmap bits $vectors {static_power::label $bits}] {file join $folder static_power_$name.spice}]
puts "static_power bench: running [llength $paths] vectors, $static_power::jobs at a time, in $folder"
set runs [measure::run_decks $paths $static_power::jobs {puts "static_power bench:"}]
puts [format "static_power bench: the runs took %.0f s" [expr {([clock milliseconds] - $began) / 1000.0}]]

# Results

# ngspice may exit non-zero or write to stderr after a deck that ran. Keep
# such a run only if it echoed its result line, which is then checked.
set rows {}
puts "static_power bench: vectors are written A0 first, powers in uW, the difference is Liberty - simulated"
foreach bits $vectors due $expected value $liberty {
    set name [static_power::label $bits]
    lassign [dict get $runs [file join $folder static_power_$name.spice]] status log
    set path [file join $folder static_power_$name.log]
    set channel [open $path w]
    puts $channel $log
    close $channel
    if {$status && ![regexp -line {^static_power } $log]} {
        fail "ngspice failed on vector $name: [string range $log end-400 end]"
    }
    if {[catch {static_power::result $log $bits $due $vdd} result]} {
        fail "$path: $result"
    }
    set power [dict get $result power]
    puts [format "static_power bench: vector %s, function %d, simulated %.2f uW, Liberty %.2f uW, difference %+.2f%%,\
        halves of the window %.3f and %.3f uA" [join $bits ""] $due [expr {$power * 1e6}] [expr {$value * 1e6}] \
        [expr {($value - $power) / $power * 100}] [expr {[dict get $result first] * 1e6}] [expr {[dict get $result second] * 1e6}]]
    lappend rows [list $bits $power $value]
}

# Figures

if {[catch {static_power::figures $rows} figures]} {
    fail $figures
}
puts "static_power bench: largest error at vector [join [dict get $figures worst_vector] {}]"
puts [format "error_max_pct = %.3f" [dict get $figures error_max_pct]]
puts [format "power_min_uw = %.3f" [expr {[dict get $figures power_min] * 1e6}]]
puts [format "power_max_uw = %.3f" [expr {[dict get $figures power_max] * 1e6}]]
