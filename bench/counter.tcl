# Counter margin and settle benches

# Run by signoff as the commands of benches margin_73s and settle_73s, once
# for each corner, from the project root: tclsh bench/counter.tcl cnt73_s
# margin (or settle), with the calibration file that the counter was drawn
# with as a third argument where there is one, and -jobs N for the number of
# ngspice runs at a time (the machine's core count by default). It includes
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks, works in $SIGNOFF_DIR
# and prints figures as "name = number". Each evaluation, one count s = 0..7
# with the input vector of counter::vector, is its own ngspice run in its own
# folder.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join [file dirname $here] gen network.tcl]
source [file join $here margin_measure.tcl]
source [file join $here counter_measure.tcl]
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "counter bench: $message"
    exit 1
}

# Counter

if {[catch {
    lassign [counter::jobs_option $argv] jobs arguments
    counter::setup counter $arguments {margin settle}
} setup]} {
    fail $setup
}
dict with setup {}
set counts [expr {$inputs + 1}]
set unit [dict get $network unit_ff]
puts "counter bench: $cell $mode, $inputs inputs, unit $unit fF, corner $corner, vdd $vdd V"

# Netlist form

# The schematic netlist keeps each comparator as an instance (xg2), and the
# extracted netlist is flat with the comparator's nets renamed xg2_NET.
if {[catch {lassign [counter::read_netlist $env(SIGNOFF_NETLIST) $network $cell $inputs] ports probes} problem]} {
    fail "$env(SIGNOFF_NETLIST): $problem"
}
puts "counter bench: latch enables probed as [join [lmap gate $counter::gates {dict get $probes $gate se}] {, }]"

# Evaluations

# The margin bench runs every count once. The settle bench runs every count
# with the deciding first-layer gate 10 mV towards its slower decision, then
# again with it four offset sigmas away, for the timing of E2. Each
# evaluation is one window of E in its own run and folder.
set shifts [list 10e-3]
if {$mode eq "settle"} {
    lappend shifts [expr {4 * $counter::offset_sigma}]
}
set plan {}
foreach shift $shifts suffix [lrange {"" _4sigma} 0 [llength $shifts]-1] {
    for {set count 0} {$count < $counts} {incr count} {
        lappend plan [list $count $shift s$count$suffix]
    }
}
set window [lindex [counter::windows 1] 0]
puts "counter bench: count s sets s inputs high from A(3s mod $inputs) upwards, wrapping past A[expr {$inputs - 1}]"

# Offsets of the deciding gate

# A capacitor from a step source puts the offset on the deciding gate's I2
# as its plates rise. The step follows P, and the source's other side follows
# I2 itself, so that the capacitor moves charge only with the step and adds
# no load to the node. It is sized from the node's total capacitance, which
# the network gives as I1's: the MIM of the shared units plus the non-MIM
# load, which each I2 replicates.
if {$mode eq "settle"} {
    if {[catch {
        set total [expr {([dict get $network i1_ff] + [dict get $network load_ff]) * 1e-15}]
    } problem]} {
        fail "build/net/$cell.tcl gives no i1_ff and load_ff for the offset: $problem"
    }
    set offset_c [counter::offset_capacitance [lindex $shifts 0] $total $vdd]
    puts [format "counter bench: offset capacitor %.3f fF on I2 of %.1f fF, stepped by up to %.3f V with P" \
        [expr {$offset_c * 1e15}] [expr {$total * 1e15}] [expr {[lindex $shifts end] / [lindex $shifts 0] * $vdd}]]
}

# Returns the sources that put one evaluation's offset on its deciding gate
proc offsets {count shift} {
    global probes vdd shifts offset_c window
    set text ""
    foreach gate $counter::first_layer {
        lassign [counter::deciding $count] deciding sign
        set level [expr {$deciding eq $gate ? $sign * $shift / [lindex $shifts 0] * $vdd : 0}]
        set i2 [dict get $probes $gate i2]
        append text "vamp_$gate amp_$gate 0 [counter::steps [list $level] [list $window]]
boffset_$gate offset_$gate 0 v = v(xdut.$i2) + v(xdut.p) / $vdd * v(amp_$gate)
coffset_$gate offset_$gate xdut.$i2 [format %.6g $offset_c]\n"
    }
    return $text
}

# Decks

# Each run's folder lies in the run's folder, and its deck reaches the
# header and the netlist by their whole paths
set header [file normalize $env(SIGNOFF_HEADER)]
set netlist [file normalize $env(SIGNOFF_NETLIST)]
set paths {}
foreach step $plan {
    lassign $step count shift name
    set sources [counter::stimulus [list $count] [list $window] $inputs $vdd]
    if {$mode eq "settle"} {
        append sources [offsets $count $shift]
    }
    set path [file join [file normalize $folder] $name $mode.spice]
    file delete -force [file dirname $path]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [counter::deck "$cell $mode, count $count" $header $netlist $vdd $sources $ports $cell \
        [list $window] $probes]
    close $channel
    lappend paths $path
}

# Runs

puts "counter bench: running [llength $plan] evaluations, $jobs at a time, in [join [lmap step $plan {lindex $step 2}] {, }]\
    under $folder"
set started [clock seconds]
if {[catch {counter::run_all $paths $jobs} problem]} {
    fail $problem
}
puts "counter bench: ngspice took [expr {[clock seconds] - $started}] s"

# Evaluations read

set plates [dict create]
foreach gate $counter::second_layer {
    dict set plates $gate [dict get $probes $gate plates]
}
if {[catch {counter::read_runs $paths $window $counter::gates $plates} runs]} {
    fail $runs
}
set evaluations [dict get $runs evaluations]
set levels [dict get $runs levels]
set first [lrange $evaluations 0 [expr {$counts - 1}]]

# Figures common to both benches

# The unit step is read at the second layer's latch enable, where the plates
# have settled. The charge equation's step, VDD Cu / C_tot with the network's
# unit and load, is printed beside it.
if {[catch {
    set curve [counter::curve $first $counter::first_layer $counter::second_layer]
    set step [counter::unit_step $curve 2]
    set margins [counter::margins $first]
    set errors [counter::errors $first $vdd]
} problem]} {
    fail $problem
}
set hand [expr {$vdd * $unit / ([dict get $network i1_ff] + [dict get $network load_ff])}]
puts [format "counter bench: unit step %.3f mV from V(I1) at the second layer's latch enable of counts 0 and %d,\
    %.3f mV by the charge equation" [expr {$step * 1e3}] [expr {$counts - 1}] [expr {$hand * 1e3}]]

# Margin figures

proc print_margin {evaluations margins curve step vdd network nominal} {
    set count 0
    foreach evaluation $evaluations {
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
    # Shift from INT to the latch enable, and each level's distance from s
    # unit steps above count 0, in units
    set count 0
    foreach row $curve {
        lassign $row at_int at_first at_second
        set off {}
        foreach column {0 1 2} {
            lappend off [expr {([lindex $row $column] - [lindex $curve 0 $column]) / $step - $count}]
        }
        puts [format "counter bench: s %d, V(I1) %.2f mV at INT, %.2f mV at the first layer's latch enable, %.2f mV\
            at the second's, %.2f, %.2f and %.2f units from s unit steps" $count [expr {$at_int * 1e3}] \
            [expr {$at_first * 1e3}] [expr {$at_second * 1e3}] {*}$off]
        puts [format "shift%d_mv = %.3f" $count [expr {($at_first - $at_int) * 1e3}]]
        incr count
    }
    lassign [counter::losing $evaluations $vdd] percent gate at
    lassign [counter::latency $evaluations {g4 s1 s0}] delay slowest
    puts "counter bench: least margin at gate [lindex [dict get $margins where] 0], s [lindex [dict get $margins where] 1]"
    puts "counter bench: losing output peaks highest at gate $gate, s $at; latency longest at s $slowest"
    lassign [counter::least_at_latch $evaluations] at_latch latch_gate latch_count
    puts "counter bench: least margin at the latch enable alone at gate $latch_gate, s $latch_count"
    puts [format "min_mv = %.3f" [expr {[dict get $margins min] * 1e3}]]
    puts [format "latch_min_mv = %.3f" [expr {$at_latch * 1e3}]]
    puts [format "latency_ns = %.4f" [expr {$delay * 1e9}]]
    puts [format "losing_pct = %.2f" $percent]

    # Margin before calibration

    # The nominal margins come from the calibration file given on the
    # command line, which must hold the network's calibration
    if {[llength $nominal] == 0} {
        set calibrated [expr {[dict exists $network calibration] && [llength [dict get $network calibration]] > 0}]
        puts "counter bench: no calibration file given, and build/net/[dict get $network name].tcl is\
            [expr {$calibrated ? "calibrated" : "nominal"}]"
    } else {
        set before [measure::least [dict values $nominal]]
        puts [format "counter bench: margin before calibration %.3f mV, after %.3f mV" $before \
            [expr {[dict get $margins min] * 1e3}]]
        puts [format "nominal_min_mv = %.3f" $before]
    }
}

# Settle figures

# The charge still to arrive is read from the plates of each second-layer
# I2: each plate's capacitance times its swing from the gate's INT, or from
# its latch enable, to 0.1 ns before E falls, over Cu VDD. The figure is the
# worst from INT to the latch enable, which lies at INT since the plates
# only rise, and the value at the latch enable is printed beside it. V(I2)
# itself is no reference after the latch enable, since the gate's own latch
# moves it there. Its change over the same time, in unit steps, is printed
# as well.
proc print_settle {evaluations levels counts step unit vdd network} {
    set capacitances [dict create]
    foreach gate $counter::second_layer {
        foreach plate [dict get [counter::gate_record $network $gate] plates] {
            dict set capacitances $gate [string tolower [dict get $plate net]] [dict get $plate capacitance_ff]
        }
    }
    set tenmv [lrange $levels 0 [expr {$counts - 1}]]
    set sigmas [lrange $levels $counts end]
    set count 0
    foreach evaluation [lrange $evaluations 0 [expr {$counts - 1}]] plates $tenmv {
        set line {}
        foreach gate $counter::second_layer {
            set record [dict get $evaluation gates $gate]
            lappend line [format "%s %.4f at INT, %.4f at the latch enable, %.4f in V(I2) after it" $gate \
                [counter::settle_units [dict get $plates $gate] [dict get $capacitances $gate] $unit $vdd int] \
                [counter::settle_units [dict get $plates $gate] [dict get $capacitances $gate] $unit $vdd latch] \
                [counter::i2_units [dict get $record i2late] [dict get $record i2le] $step]]
        }
        lassign [counter::deciding $count] deciding sign
        puts "counter bench: s $count, $deciding offset [expr {$sign > 0 ? "up" : "down"}] 10 mV, units still to\
            arrive: [join $line {, }]"
        incr count
    }
    set figures {}
    foreach group [list $tenmv $sigmas] {
        foreach from {{int latch} latch} {
            lappend figures [counter::settle $group $counter::second_layer $capacitances $unit $vdd $from]
        }
    }
    lassign $figures window latch sigma_window sigma_latch
    lassign [counter::e2_margin [lrange $evaluations $counts end] $counter::first_layer] e2 e2_at
    puts "counter bench: most charge still to arrive from INT at [lindex $window 1], s [lindex $window 2] (10 mV),\
        and at [lindex $sigma_window 1], s [lindex $sigma_window 2] (4 sigma)"
    puts "counter bench: most charge still to arrive at the latch enable at [lindex $latch 1], s [lindex $latch 2]\
        (10 mV), and at [lindex $sigma_latch 1], s [lindex $sigma_latch 2] (4 sigma)"
    puts "counter bench: least time from the first layer's last decision to E2 at s $e2_at (4 sigma)"
    foreach name {max_units at_latch_units sigma_max_units sigma_at_latch_units} figure $figures {
        puts [format "%s = %.4f" $name [expr {abs([lindex $figure 0])}]]
    }
    puts [format "e2_margin_ns = %.4f" [expr {$e2 * 1e9}]]
}

puts "errors = $errors"
if {[catch {
    if {$mode eq "margin"} {
        print_margin $first $margins $curve $step $vdd $network $nominal
    } else {
        puts [format "counter bench: the offset capacitor puts about %.2f mV on I2, by the measured unit step" \
            [expr {$offset_c * $step / ($unit * 1e-15) * 1e3}]]
        print_settle $evaluations $levels $counts $step $unit $vdd $network
    }
} problem]} {
    fail $problem
}
