# Threshold gate model window bench

# Run by signoff as the command of benches model_window_maj3 and
# model_window_and4, once for each corner, from the project root, with the
# cell's name as argument. For every input, each edge and each side of the
# Liberty's setup and hold window, it runs the characteriser's two
# evaluations of a constraint on the extracted gate in ngspice and the same
# inputs on the committed Verilog model in Icarus Verilog, and compares Y
# and YB at the end of each evaluation. The input changes half its limit
# inside the legal side, so on the setup side it changes after E wherever
# the setup is negative.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here margin_measure.tcl]
source [file join $here model_window_measure.tcl]
source [file join [file dirname $here] char characterise.tcl]
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "model_window bench: $message"
    exit 1
}

# Gate function

if {[catch {margin::setup model_window $argv} gate]} {
    fail $gate
}
dict with gate {}
set inputs [lmap index [lsearch -all $weights *] {format A%d $index}]
puts "model_window bench: $cell, weights $weights, threshold $threshold, corner $corner, vdd $vdd V"
if {$corner eq "?"} {
    fail "SIGNOFF_CORNER is not set; run this bench through signoff"
}

# Tools and model

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
set model [file join verilog $cell.v]
if {![file readable $model]} {
    fail "$model can't be read"
}

# Liberty limits

set library [file join lib sumweigh_$corner.lib]
if {[catch {
    set channel [open $library]
    set groups [liberty::read [read $channel]]
    close $channel
    set limits [dict create]
    foreach input $inputs {
        dict set limits $input [model_window::limits $groups $cell $input]
    }
} problem]} {
    fail "$library: $problem"
}

# Netlist form

set channel [open $env(SIGNOFF_NETLIST)]
set text [read $channel]
close $channel
if {[catch {
    set ports [margin::connections [margin::subcircuits [margin::cards $text]] $cell [llength $inputs]]
} problem]} {
    fail "$env(SIGNOFF_NETLIST): $problem"
}
if {[catch {measure::single_thread $folder} problem]} {
    fail $problem
}

# Cases

# Each case is the characteriser's plan of a setup or hold try: a first
# evaluation that leaves Y at the other outcome, then the evaluation whose
# input changes at the given offset from E.
set context [dict create cell $cell ports $ports inputs $inputs weights $weights threshold $threshold \
    header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) vdd $vdd load $model_window::load]
set cases {}
foreach input $inputs {
    set bit [string range $input 1 end]
    foreach kind {setup hold} {
        foreach edge {rise fall} position {0 1} {
            set limit [lindex [dict get $limits $input $kind] $position]
            set value [model_window::inside $limit]
            set offset [expr {$kind eq "setup" ? -$value : $value}]
            if {[catch {
                lassign [char::constraint_plan $context $kind $edge $bit $value] plan due
                set timeline [char::timeline $plan $vdd $model_window::slew]
            } problem]} {
                fail "$input $kind $edge: $problem"
            }
            set name [string tolower $input]_${kind}_$edge
            lappend cases [dict create name $name input $input kind $kind edge $edge limit $limit offset $offset \
                due $due timeline $timeline count [llength $plan]]
            set deck [char::deck "$cell model window, $input $kind $edge" $context $timeline [char::read_all $timeline]]
            set channel [open [file join $folder $name.spice] w]
            puts -nonewline $channel $deck
            close $channel
            set channel [open [file join $folder $name.tb.v] w]
            puts -nonewline $channel [model_window::testbench $cell $inputs $timeline $vdd]
            close $channel
        }
    }
}

# Gate runs

set began [clock milliseconds]
set paths [lmap case $cases {file join $folder [dict get $case name].spice}]
puts "model_window bench: running [llength $paths] cases on the extracted gate, $model_window::jobs at a time, in $folder"
set runs [measure::run_decks $paths $model_window::jobs {apply {{line} {puts "model_window bench: $line"}}}]
puts [format "model_window bench: the gate runs took %.0f s" [expr {([clock milliseconds] - $began) / 1000.0}]]

# Model runs

# Icarus applies the model's specify delays only with -gspecify, as a
# timing simulation of a user's design does
puts "model_window bench: running [llength $cases] cases on $model in Icarus Verilog"
set outputs [dict create]
foreach case $cases {
    set name [dict get $case name]
    set bench [file join $folder $name.tb.v]
    set image [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -gspecify -o $image $bench $model 2>@1} message]} {
        fail "iverilog failed on $bench: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        fail "vvp failed on $image: $output"
    }
    dict set outputs $name $output
}

# Comparison

# ngspice may exit non-zero or write to stderr after a deck that ran. Keep
# such a run only if its measures can all be read.
set disagreements 0
puts "model_window bench: offsets are from the 50% rise of E, positive after it"
foreach case $cases {
    dict with case {}
    set path [file join $folder $name.spice]
    lassign [dict get $runs $path] status log
    set channel [open [file join $folder $name.log] w]
    puts $channel $log
    close $channel
    if {[catch {
        set measures [char::measures $log [char::read_names $count]]
        set gate {}
        for {set index 0} {$index < $count} {incr index} {
            lappend gate [list [char::level [dict get $measures y$index] $vdd] [char::level [dict get $measures yb$index] $vdd]]
        }
        set reads [model_window::model_reads [dict get $outputs $name] $count]
        set found [model_window::differences $gate $reads]
    } problem]} {
        fail "$name (ngspice status $status): $problem"
    }
    incr disagreements [llength $found]
    set sampled [lindex $due end]
    puts [format "model_window bench: %s %s %s, limit %.1f ps, change at %+.1f ps, gate Y %s, model Y %s, Liberty's outcome %s, %s" \
        $input $kind $edge [expr {$limit * 1e12}] [expr {$offset * 1e12}] [lindex $gate end 0] [lindex $reads end 0] \
        $sampled [expr {[llength $found] ? "[llength $found] outputs differ" : "agree"}]]
    foreach difference $found {
        lassign $difference index output level value
        puts "model_window bench: $name evaluation [expr {$index + 1}] $output: gate $level, model $value"
    }
}

# Figures

puts "cases = [llength $cases]"
puts "disagreements = $disagreements"
