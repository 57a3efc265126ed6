# Enable driver order bench

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here order_measure.tcl]
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "order bench: $message"
    exit 1
}

# Cell and environment
if {[llength $argv] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $argv 0]]} {
    fail "usage: tclsh bench/enbuf_order.tcl CELL"
}
set cell [lindex $argv 0]
set fault [measure::environment_fault]
if {$fault ne ""} {
    fail $fault
}
if {[catch {measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD} vdd] || $vdd <= 0} {
    fail "SIGNOFF_VDD of '$env(SIGNOFF_VDD)' is not a positive supply"
}
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
puts "order bench: $cell, corner $corner, vdd $vdd V, [llength $order::loads] drivers"

# Drivers and loads

# Every driver gets the same input from one ideal source, so their lags
# differ by their loads alone.
set half [expr {$vdd / 2.0}]
set drivers ""
set body "tran 1p $order::stop\n"
set index 0
foreach pair $order::loads {
    incr index
    lassign $pair e_load eb_load
    append drivers "x$index a e$index eb$index vdd vss $cell\n"
    append drivers "ce$index e$index vss ${e_load}f\ncb$index eb$index vss ${eb_load}f\n"
    append body "meas tran erise$index when v(e$index)=$half rise=1
meas tran ebfall$index when v(eb$index)=$half fall=1
meas tran efall$index when v(e$index)=$half fall=1
meas tran ebrise$index when v(eb$index)=$half rise=1
echo order $index \$&erise$index \$&ebfall$index \$&efall$index \$&ebrise$index\n"
}
set rise $order::rise
set fall $order::fall
set edge $order::edge
set source "va a vss pwl(0 0 $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0)"

# Deck
set deck "* $cell enable order, E and EB under several loads
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
vdd vdd 0 $vdd
vss vss 0 0
$source
$drivers
.control
set noaskquit
$body.endc
.end
"
set path [file join $env(SIGNOFF_DIR) order.spice]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel

# Run

# Keep a run that ended with a non-zero status only if it echoed its lines,
# which are then counted and read.
puts "order bench: running $path"
if {[catch {exec ngspice -b $path 2>@1} log]} {
    if {![regexp -line {^order } $log]} {
        fail "ngspice failed on $path: [string range $log end-400 end]"
    }
}
set channel [open [file join $env(SIGNOFF_DIR) order.log] w]
puts $channel $log
close $channel

# Figures
if {[catch {
    set lags [order::lags $log [llength $order::loads]]
    lassign [order::least $lags] least driver edge
} problem]} {
    fail "[file join $env(SIGNOFF_DIR) order.log]: $problem"
}
foreach pair $order::loads lag $lags {
    lassign $pair e_load eb_load
    lassign $lag on off
    puts [format "order bench: E %d fF, EB %d fF, EB after E by %.1f ps as A rises and %.1f ps as A falls" \
        $e_load $eb_load [expr {$on * 1e12}] [expr {$off * 1e12}]]
}
lassign [lindex $order::loads [expr {$driver - 1}]] e_load eb_load
puts "order bench: least lag with E at $e_load fF and EB at $eb_load fF as A ${edge}s"
puts [format "lag_min_ps = %.2f" [expr {$least * 1e12}]]
