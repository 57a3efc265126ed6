# Counter margin and settle benches

# Run by signoff as the commands of benches margin_73s and settle_73s, once
# for each corner, from the project root: tclsh bench/counter.tcl cnt73_s
# margin (or settle). It includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its
# deck, works in $SIGNOFF_DIR and prints figures as "name = number". One
# ngspice run applies every count s = 0..7 in turn, one evaluation each, with
# the input vector of counter::vector.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here margin_measure.tcl]
source [file join $here counter_measure.tcl]
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "counter bench: $message"
    exit 1
}

# Counter

if {[catch {counter::setup counter $argv {margin settle}} setup]} {
    fail $setup
}
dict with setup {}
set counts [expr {$inputs + 1}]
set unit [dict get $network unit_ff]
puts "counter bench: $cell $mode, $inputs inputs, unit $unit fF, corner $corner, vdd $vdd V"

# Netlist form

# The schematic netlist keeps each comparator as an instance (xg2), and the
# extracted netlist is flat with the comparator's nets renamed xg2_NET.
set channel [open $env(SIGNOFF_NETLIST)]
set text [read $channel]
close $channel
if {[catch {
    set subcircuits [margin::subcircuits [margin::cards $text]]
    set ports [counter::connections $subcircuits $cell $inputs]
    set probes [counter::probes $subcircuits $network]
} problem]} {
    fail "$env(SIGNOFF_NETLIST): $problem"
}
puts "counter bench: latch enables probed as [join [lmap gate $counter::gates {dict get $probes $gate se}] {, }]"

# Evaluations

# The margin bench runs every count once. The settle bench runs every count
# with the deciding first-layer gate 10 mV towards its slower decision, then
# again with it four offset sigmas away, for the timing of E2.
set shifts [list 10e-3]
if {$mode eq "settle"} {
    lappend shifts [expr {4 * $counter::offset_sigma}]
}
set plan {}
foreach shift $shifts {
    for {set count 0} {$count < $counts} {incr count} {
        lappend plan [list $count $shift]
    }
}
set windows [counter::windows [llength $plan]]
set stop [lindex $windows end 1]
set edge $counter::edge
set low $counter::low
puts "counter bench: count s sets s inputs high from A(3s mod $inputs) upwards, wrapping past A[expr {$inputs - 1}]"

# Stimulus

# Rises and falls E once for each evaluation
set points [list 0 0]
foreach window $windows {
    lassign $window rise fall
    lappend points [counter::seconds $rise] 0 [counter::seconds [expr {$rise + $edge}]] $vdd \
        [counter::seconds $fall] $vdd [counter::seconds [expr {$fall + $edge}]] 0
}
set sources "ve e 0 pwl([join $points { }])\n"

# Moves each input, and each offset amplitude, halfway through E's low time
proc steps {levels windows} {
    set edge $counter::edge
    set level [lindex $levels 0]
    set points [list 0 $level]
    foreach next [lrange $levels 1 end] window [lrange $windows 1 end] {
        set change [expr {[lindex $window 0] - $counter::low / 2.0}]
        lappend points [counter::seconds $change] $level [counter::seconds [expr {$change + $edge}]] $next
        set level $next
    }
    return "pwl([join $points { }])"
}
for {set bit 0} {$bit < $inputs} {incr bit} {
    set levels [lmap step $plan {expr {[lindex [counter::vector [lindex $step 0] $inputs] $bit] * $vdd}}]
    append sources "va$bit a$bit 0 [steps $levels $windows]\n"
}

# Offsets of the deciding gate

# A capacitor from a step source puts the offset on the deciding gate's I2
# as its plates rise. The step follows P, and the source's other side follows
# I2 itself, so that the capacitor moves charge only with the step and adds
# no load to the node. It is sized from the node's total capacitance, which
# the network gives as I1's: the MIM of the shared units plus the non-MIM
# load, which each I2 replicates.
if {$mode eq "settle"} {
    if {[catch {
        set total [expr {([dict get $network shared_units] * $unit + [dict get $network load_ff]) * 1e-15}]
    } problem]} {
        fail "build/net/$cell.tcl gives no shared_units and load_ff for the offset: $problem"
    }
    set offset_c [counter::offset_capacitance [lindex $shifts 0] $total $vdd]
    puts [format "counter bench: offset capacitor %.3f fF on I2 of %.1f fF, stepped by up to %.3f V with P" \
        [expr {$offset_c * 1e15}] [expr {$total * 1e15}] [expr {[lindex $shifts end] / [lindex $shifts 0] * $vdd}]]
    foreach gate $counter::first_layer {
        set levels {}
        foreach step $plan {
            lassign $step count shift
            lassign [counter::deciding $count] deciding sign
            lappend levels [expr {$deciding eq $gate ? $sign * $shift / [lindex $shifts 0] * $vdd : 0}]
        }
        set i2 [dict get $probes $gate i2]
        append sources "vamp_$gate amp_$gate 0 [steps $levels $windows]
boffset_$gate offset_$gate 0 v = v(xdut.$i2) + v(xdut.p) / $vdd * v(amp_$gate)
coffset_$gate offset_$gate xdut.$i2 [format %.6g $offset_c]\n"
    }
}

# Measures

set body "tran 10p [counter::seconds $stop]\n[counter::vectors_text $probes]"
set index 0
foreach window $windows {
    incr index
    append body [counter::measures_text $index $window $probes $vdd]
}

# Deck

set deck "* $cell $mode, every count in turn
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
set path [file join $folder $mode.spice]
set channel [open $path w]
puts -nonewline $channel $deck
close $channel

# Run

# ngspice may exit non-zero or write to stderr after a deck that ran. Keep
# such a run only if it echoed evaluation lines, which are then counted and
# checked.
puts "counter bench: running [llength $plan] evaluations in $path"
set started [clock seconds]
if {[catch {exec ngspice -b $path 2>@1} log]} {
    if {![regexp -line {^count } $log]} {
        fail "ngspice failed on $path: [string range $log end-400 end]"
    }
}
set channel [open [file join $folder $mode.log] w]
puts $channel $log
close $channel
puts "counter bench: ngspice took [expr {[clock seconds] - $started}] s"

# Evaluations read

if {[catch {
    counter::check_log $log
    set evaluations [counter::evaluations $log $windows $counter::gates]
} problem]} {
    fail "[file join $folder $mode.log]: $problem"
}
set first [lrange $evaluations 0 [expr {$counts - 1}]]

# Figures common to both benches

proc mv {volts} {
    return [format %.3f [expr {$volts * 1e3}]]
}
if {[catch {
    lassign [counter::shifts $first $counter::first_layer] step shift_rows
    set margins [counter::margins $first]
    set errors [counter::errors $first $vdd]
} problem]} {
    fail $problem
}
puts [format "counter bench: unit step %.3f mV, from V(I1) at the first layer's INT of counts 0 and %d" \
    [expr {$step * 1e3}] [expr {$counts - 1}]]

# Margin figures

proc print_margin {evaluations margins shift_rows step vdd counts network} {
    set count 0
    foreach evaluation $evaluations row $shift_rows {
        set line {}
        foreach gate $counter::gates {
            set record [dict get $evaluation gates $gate]
            lappend line [format "%s %s %.2f" $gate [counter::fires $gate $count] \
                [expr {[dict get $margins margins $gate $count] * 1e3}]]
        }
        set values [dict get $evaluation count]
        puts "counter bench: s $count, S2 S1 S0 [format %.2f [dict get $values s2]] [format %.2f [dict get $values s1]]\
            [format %.2f [dict get $values s0]] V, gate, expected output and margin in mV: [join $line {, }]"
        incr count
    }
    set count 0
    foreach row $shift_rows {
        lassign $row at_int shift deviation
        puts [format "counter bench: s %d, V(I1) %.2f mV at INT, %.2f unit from s unit steps, shifted %.2f mV by the\
            first layer's latch enable" $count [expr {$at_int * 1e3}] $deviation [expr {$shift * 1e3}]]
        puts [format "shift%d_mv = %.3f" $count [expr {$shift * 1e3}]]
        incr count
    }
    lassign [counter::losing $evaluations $vdd] percent gate at
    lassign [counter::latency $evaluations {g4 s1 s0}] delay slowest
    puts "counter bench: least margin at gate [lindex [dict get $margins where] 0], s [lindex [dict get $margins where] 1]"
    puts "counter bench: losing output peaks highest at gate $gate, s $at; latency longest at s $slowest"
    puts [format "min_mv = %.3f" [expr {[dict get $margins min] * 1e3}]]
    puts [format "latency_ns = %.4f" [expr {$delay * 1e9}]]
    puts [format "losing_pct = %.2f" $percent]

    # Margin before calibration
    set calibration [expr {[dict exists $network calibration] ? [dict get $network calibration] : ""}]
    if {$calibration eq "" || ![dict exists $calibration margins]} {
        puts "counter bench: build/net/[dict get $network name].tcl carries no calibration, so this netlist is nominal"
    } else {
        set nominal [dict get $calibration margins]
        if {![dict exists $nominal min_mv]} {
            error "the calibration's margins hold no min_mv"
        }
        puts [format "counter bench: margin before calibration %.3f mV, after %.3f mV" \
            [dict get $nominal min_mv] [expr {[dict get $margins min] * 1e3}]]
        puts [format "nominal_min_mv = %.3f" [dict get $nominal min_mv]]
    }
}

# Settle figures

proc print_settle {evaluations counts step first_layer} {
    set tenmv [lrange $evaluations 0 [expr {$counts - 1}]]
    set sigmas [lrange $evaluations $counts end]
    set count 0
    foreach evaluation $tenmv {
        set line {}
        foreach gate {s1 s0} {
            set record [dict get $evaluation gates $gate]
            lappend line [format "%s %.4f" $gate [counter::settle_units [dict get $record i2late] [dict get $record i2le] $step]]
        }
        lassign [counter::deciding $count] deciding sign
        puts "counter bench: s $count, $deciding offset [expr {$sign > 0 ? "up" : "down"}] 10 mV, units still to\
            arrive at the latch enable: [join $line {, }]"
        incr count
    }
    lassign [counter::settle $tenmv {s1 s0} $step] units gate at
    lassign [counter::settle $sigmas {s1 s0} $step] sigma_units sigma_gate sigma_at
    lassign [counter::e2_margin $sigmas $first_layer] e2 e2_at
    puts "counter bench: most charge still to arrive at $gate, s $at (10 mV), and at $sigma_gate, s $sigma_at (4 sigma)"
    puts "counter bench: least time from the first layer's last decision to E2 at s $e2_at"
    puts [format "max_units = %.4f" [expr {abs($units)}]]
    puts [format "sigma_max_units = %.4f" [expr {abs($sigma_units)}]]
    puts [format "e2_margin_ns = %.4f" [expr {$e2 * 1e9}]]
}

puts "errors = $errors"
if {[catch {
    if {$mode eq "margin"} {
        print_margin $first $margins $shift_rows $step $vdd $counts $network
    } else {
        print_settle $evaluations $counts $step $counter::first_layer
    }
} problem]} {
    fail $problem
}
