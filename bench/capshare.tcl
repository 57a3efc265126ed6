# Shared input network coupling bench

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here margin_measure.tcl]
source [file join $here capshare_measure.tcl]
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "capshare bench: $message"
    exit 1
}

# Cell and environment
if {[llength $argv] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $argv 0]]} {
    fail "usage: tclsh bench/capshare.tcl CELL"
}
set cell [lindex $argv 0]
set fault [measure::environment_fault]
if {$fault ne ""} {
    fail $fault
}
if {[catch {measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"} vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD of '$env(SIGNOFF_VDD)' is not a positive supply"
}
set folder $env(SIGNOFF_DIR)
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]

# Ports of the netlist
set channel [open $env(SIGNOFF_NETLIST)]
set text [read $channel]
close $channel
if {[catch {
    set subcircuits [margin::subcircuits [margin::cards $text]]
    if {![dict exists $subcircuits $cell]} {
        error "no subcircuit $cell"
    }
    set ports [lindex [dict get $subcircuits $cell] 0]
    set count [capshare::inputs $ports]
} problem]} {
    fail "$env(SIGNOFF_NETLIST): $problem"
}
puts "capshare bench: $cell, $count inputs, corner $corner, vdd $vdd V"

# Stimulus: one input at a time steps to VDD and back, SUM held at 0 V
set windows [capshare::windows $count]
set edge $capshare::edge
set sources ""
set measures ""
set index 0
foreach window $windows {
    lassign $window rise fall from to
    set points [format "0 0 %.6g 0 %.6g %.6g %.6g %.6g %.6g 0" $rise [expr {$rise + $edge}] $vdd $fall $vdd \
        [expr {$fall + $edge}]]
    append sources "va$index a$index 0 pwl($points)\n"
    append measures [format "meas tran charge%d integ i(vsum) from=%.6g to=%.6g\necho capshare %d \$&charge%d\n" \
        $index $from $to $index $index]
    incr index
}
set stop [format %.6g [expr {[lindex $windows end 1] + $capshare::low}]]

# Deck
set deck "* $cell coupling of each input to SUM
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
vdd vdd 0 $vdd
vss vss 0 0
vsum sum 0 0
$sources
xdut $ports $cell
.control
set noaskquit
tran 1p $stop
$measures.endc
.end
"
set path [file join $folder capshare.spice]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel

# Run, and keep a run that exits non-zero only if it echoed its lines
puts "capshare bench: stepping $count inputs in $path"
if {[catch {exec ngspice -b $path 2>@1} log]} {
    if {![regexp -line {^capshare } $log]} {
        fail "ngspice failed on $path: [string range $log end-400 end]"
    }
}
set channel [open [file join $folder capshare.log] w]
puts $channel $log
close $channel

# Figures
if {[catch {
    margin::check_log $log
    set couplings [capshare::couplings [measure::lines $log capshare 2] $count $vdd]
    set figures [capshare::deviation $couplings]
} problem]} {
    fail "[file join $folder capshare.log]: $problem"
}
set index 0
foreach value $couplings {
    puts [format "c_a%d_ff = %.4f" $index $value]
    incr index
}
puts [format "mean_ff = %.4f" [dict get $figures mean]]
puts "capshare bench: A[dict get $figures worst] deviates most"
puts [format "max_dev_pct = %.4f" [dict get $figures max_dev_pct]]
