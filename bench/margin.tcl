# Threshold gate margin bench

# Run by signoff as the command of benches margin_maj3 and margin_and4, once
# for each corner, from the project root, with the cell's name as argument:
# tclsh bench/margin.tcl crtl_tg_maj3. It includes $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST in its deck, works in $SIGNOFF_DIR and prints figures as
# "name = number". One ngspice run applies every input vector in counting
# order, one evaluation each, and reads V(I1) and V(I2) at the rise of the
# core's SE.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here margin_measure.tcl]
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "margin bench: $message"
    exit 1
}

# Gate function

# Take the weights and the threshold from the network that gen/sumweigh
# wrote for the cell, so that the bench judges the gate that was drawn.
if {[catch {margin::setup margin $argv} gate]} {
    fail $gate
}
dict with gate {}
set inputs [llength $weights]
puts "margin bench: $cell, weights $weights, threshold $threshold, corner $corner, vdd $vdd V"

# Netlist form

# The schematic netlist keeps crtl_core as the instance xcore, and the
# extracted netlist is flat with the core's nets renamed xcore_NET.
set channel [open $env(SIGNOFF_NETLIST)]
set text [read $channel]
close $channel
if {[catch {
    set subcircuits [margin::subcircuits [margin::cards $text]]
    set probe [margin::latch_enable_probe $subcircuits $cell]
    set ports [margin::connections $subcircuits $cell $inputs]
} problem]} {
    fail "$env(SIGNOFF_NETLIST): $problem"
}
puts "margin bench: latch enable probed as xdut.$probe"

# Stimulus

set vectors [margin::vectors $inputs]
set windows [margin::windows [llength $vectors]]
set stop [lindex $windows end 1]
set edge $margin::edge
set low $margin::low

# Writes a time for the deck without the binary fraction's tail
proc seconds {time} {
    return [format %.6g $time]
}

# Rises and falls E once for each vector
set points [list 0 0]
foreach window $windows {
    lassign $window rise fall
    lappend points [seconds $rise] 0 [seconds [expr {$rise + $edge}]] $vdd [seconds $fall] $vdd [seconds [expr {$fall + $edge}]] 0
}
set sources "ve e 0 pwl([join $points { }])\n"

# Moves each input to its next bit halfway through E's low time
for {set bit 0} {$bit < $inputs} {incr bit} {
    set level [expr {[lindex $vectors 0 $bit] * $vdd}]
    set points [list 0 $level]
    foreach bits [lrange $vectors 1 end] window [lrange $windows 1 end] {
        set change [expr {[lindex $window 0] - $low / 2.0}]
        set next [expr {[lindex $bits $bit] * $vdd}]
        lappend points [seconds $change] $level [seconds [expr {$change + $edge}]] $next
        set level $next
    }
    append sources "va$bit a$bit 0 pwl([join $points { }])\n"
}

# Measures

set half [expr {$vdd / 2.0}]
set body "tran 10p [seconds $stop]\n"
set index 0
foreach window $windows {
    incr index
    lassign $window rise fall
    set read [expr {$fall - $margin::read_before_fall}]
    append body "meas tran tse$index when v(xdut.$probe)=$half rise=1 td=[seconds $rise]
meas tran ione$index find v(xdut.i1) at=\$&tse$index
meas tran itwo$index find v(xdut.i2) at=\$&tse$index
meas tran yout$index find v(y) at=[seconds $read]
meas tran ybout$index find v(yb) at=[seconds $read]
echo margin $index \$&tse$index \$&ione$index \$&itwo$index \$&yout$index \$&ybout$index\n"
}

# Deck

set deck "* $cell margin, every input vector in turn
.include \"$env(SIGNOFF_HEADER)\"
.include \"$env(SIGNOFF_NETLIST)\"
vdd vdd 0 $vdd
vss vss 0 0
$sources
xdut $ports $cell
.control
set noaskquit
$body.endc
.end
"
set path [file join $folder margin.spice]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel

# Run

# ngspice may exit non-zero or write to stderr after a deck that ran. Keep
# such a run only if it echoed evaluation lines, which are then counted and
# checked.
puts "margin bench: running [llength $vectors] evaluations in $path"
if {[catch {exec ngspice -b $path 2>@1} log]} {
    if {![regexp -line {^margin } $log]} {
        fail "ngspice failed on $path: [string range $log end-400 end]"
    }
}
set channel [open [file join $folder margin.log] w]
puts $channel $log
close $channel

# Figures

if {[catch {
    margin::check_log $log
    set evaluations [margin::evaluations $log $windows]
    set figures [margin::figures $evaluations $weights $threshold $vdd]
} problem]} {
    fail "[file join $folder margin.log]: $problem"
}
puts "margin bench: vectors are written A0 first"
foreach bits $vectors values $evaluations {
    lassign $values tse i1 i2 y
    set due [margin::fires $weights $threshold $bits]
    puts [format "margin bench: vector %s, function %d, SE at %.3f ns, I1 %.2f mV, I2 %.2f mV, margin %.2f mV, Y %.3f V" \
        [join $bits ""] $due [expr {$tse * 1e9}] [expr {$i1 * 1e3}] [expr {$i2 * 1e3}] \
        [expr {[margin::signed $i1 $i2 $due] * 1e3}] $y]
}
puts "margin bench: least margin at vector [join [dict get $figures least_vector] {}]"
puts [format "min_mv = %.3f" [expr {[dict get $figures min] * 1e3}]]
dict for {count value} [dict get $figures counts] {
    puts [format "count%d_mv = %.3f" $count [expr {$value * 1e3}]]
}
puts [format "i1_all_mv = %.3f" [expr {[dict get $figures i1_all] * 1e3}]]
puts [format "i2_all_mv = %.3f" [expr {[dict get $figures i2_all] * 1e3}]]
puts [format "i1_none_mv = %.3f" [expr {[dict get $figures i1_none] * 1e3}]]
puts [format "i2_none_mv = %.3f" [expr {[dict get $figures i2_none] * 1e3}]]
puts "errors = [dict get $figures errors]"
