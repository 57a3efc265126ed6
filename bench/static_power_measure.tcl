# Static power bench arithmetic

namespace eval static_power {
    # E crosses half the supply at 1 ns, and its 50 ps edge from 20% to 80%
    # is a ramp of 50/0.6 ps from 0 to 100%. The supply is averaged from
    # 15 ns to 20 ns after that crossing, long after the decision, and the
    # run stops at the window's end.
    variable cross 1e-9
    variable edge 50e-12
    variable window_start 15e-9
    variable window_end 20e-9

    # E's crossing must land within this of its time
    variable cross_tolerance 1e-12

    # Load on each of Y and YB
    variable load 10e-15

    # The two halves of the window agree within this part of the power
    variable flat 0.01

    variable step 10e-12
    variable max_step 0.1e-9

    # Runs that go at once, one thread each
    variable jobs 3
}

# Times of a run

# Returns a dict of E's ramp start and end, the window's start, middle and
# end, and the end of the run, in seconds
proc static_power::times {} {
    variable cross
    variable edge
    variable window_start
    variable window_end
    set ramp [expr {$edge / 0.6}]
    set start [expr {$cross + $window_start}]
    set end [expr {$cross + $window_end}]
    return [dict create ramp_start [expr {$cross - $ramp / 2.0}] ramp_end [expr {$cross + $ramp / 2.0}] \
        start $start middle [expr {($start + $end) / 2.0}] end $end stop $end]
}

# Writes a time for the deck without the binary fraction's tail
proc static_power::seconds {time} {
    return [format %.6g $time]
}

# Name of a vector, A0 first
proc static_power::label {bits} {
    return a[join $bits ""]
}

# Deck of one vector

# The inputs are DC levels and E is low at the operating point, so the run
# starts from a gate at rest and takes its one evaluation from E's rise.
proc static_power::deck {cell ports bits vdd header netlist} {
    variable load
    variable step
    variable max_step
    set vdd [measure::number $vdd "supply"]
    if {$vdd <= 0} {
        error "the supply of $vdd V is not positive"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "bit '$bit' of vector {$bits} is not 0 or 1"
        }
    }
    set times [times]
    dict with times {}
    set half [expr {$vdd / 2.0}]

    # Sources and loads

    # E's source has corners at the window's bounds as well. ngspice
    # averages up to the first time point past a bound, and a corner keeps
    # that within a short step of it rather than up to the largest step.
    set lines [list "* $cell static power, vector [join $bits {}] (A0 first)" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "vdd vdd 0 $vdd" "vss vss 0 0" \
        "ve e 0 pwl(0 0 [seconds $ramp_start] 0 [seconds $ramp_end] $vdd [seconds $start] $vdd\
            [seconds $middle] $vdd [seconds $end] $vdd)"]
    set index 0
    foreach bit $bits {
        lappend lines "va$index a$index 0 [expr {$bit * $vdd}]"
        incr index
    }
    lappend lines "cy y 0 [seconds $load]" "cyb yb 0 [seconds $load]" "xdut $ports $cell"

    # Run and measures
    lappend lines ".control" "set noaskquit" \
        "tran [seconds $step] [seconds $stop] 0 [seconds $max_step]" \
        "meas tran ecross when v(e)=$half rise=1" \
        "meas tran ifirst avg i(vdd) from=[seconds $start] to=[seconds $middle]" \
        "meas tran isecond avg i(vdd) from=[seconds $middle] to=[seconds $end]" \
        "meas tran yend find v(y) at=[seconds $end]" \
        "meas tran ybend find v(yb) at=[seconds $end]" \
        "echo static_power \$&ecross \$&ifirst \$&isecond \$&yend \$&ybend" \
        ".endc" ".end"
    return "[join $lines \n]\n"
}

# Result of one vector

# Reads the one line that the vector's run echoed: E's crossing, the average
# current of VDD over each half of the window, and Y and YB at its end.
# ngspice gives the current into the source's positive end, so the supply
# draws its negative. Returns a dict of the power in watts and the drawn
# currents of the halves in amperes. A run whose E crossed elsewhere, whose
# supply drew nothing, whose current had not settled or whose outputs do not
# hold the function is an error.
proc static_power::result {log bits due vdd} {
    variable cross
    variable cross_tolerance
    variable flat
    set vdd [measure::number $vdd "supply"]
    set vector [join $bits ""]
    margin::check_log $log
    set lines [measure::lines $log static_power 5]
    if {[llength $lines] != 1} {
        error "vector $vector: [llength $lines] result lines, not 1"
    }
    set values [dict create]
    foreach key {ecross ifirst isecond yend ybend} field [lindex $lines 0] {
        dict set values $key [measure::number $field "$key of vector $vector"]
    }
    dict with values {}

    # E's crossing
    if {abs($ecross - $cross) > $cross_tolerance} {
        error "vector $vector: E crossed half the supply at $ecross s, not at $cross s"
    }

    # Supply
    set first [expr {-$ifirst}]
    set second [expr {-$isecond}]
    if {$first <= 0 || $second <= 0} {
        error "vector $vector: VDD drew $first A and $second A over the halves of the window, not a positive current"
    }
    set current [expr {($first + $second) / 2.0}]
    set change [expr {abs($second - $first) / $current}]
    if {$change > $flat} {
        error [format "vector %s: the supply current has not settled, its halves of the window differ by %.3f%%,\
            more than %.3g%%" $vector [expr {$change * 100}] [expr {$flat * 100}]]
    }

    # Outputs
    if {$due ni {0 1}} {
        error "the expected output '$due' is not 0 or 1"
    }
    if {[powerup::wrong $yend $ybend $due $vdd]} {
        error "vector $vector: Y and YB end at $yend V and $ybend V, where the function is $due"
    }
    return [dict create power [expr {$current * $vdd}] first $first second $second]
}

# Liberty states

# Reads the cell's leakage states from a Liberty file. Returns a dict of each
# state's sorted literals and its value in pW. A file that can't be read or
# parsed, a unit other than pW, a missing cell, a state without a number and
# a state given twice are errors.
proc static_power::states {path cell} {
    if {[catch {open $path} channel]} {
        error "the Liberty $path can't be read"
    }
    set text [read $channel]
    close $channel
    if {[catch {liberty::read $text} groups]} {
        error "$path: $groups"
    }
    set library [lindex $groups 0]
    if {[llength $groups] != 1 || [lindex $library 0] ne "library"} {
        error "$path holds no single library group"
    }
    if {[catch {liberty::attribute $library leakage_power_unit} unit] || $unit ne "1pW"} {
        error "$path gives leakage in '$unit', not in 1pW"
    }
    if {[catch {liberty::child $library cell $cell} found]} {
        error "$path has no cell $cell"
    }
    set states [dict create]
    foreach group [liberty::children $found leakage_power] {
        if {[catch {liberty::attribute $group when} when]} {
            error "$path: a leakage_power group of $cell has no when"
        }
        if {[catch {liberty::attribute $group value} value] || [catch {measure::number $value "value"} value]} {
            error "$path: the leakage_power of $cell when \"$when\" has no number"
        }
        set key [literals $when]
        if {[dict exists $states $key]} {
            error "$path: $cell gives the leakage when \"$when\" twice"
        }
        dict set states $key $value
    }
    return $states
}

# Returns the literals of a when string, sorted, so that their order does not count
proc static_power::literals {when} {
    return [lsort [split [string map {" " ""} $when] &]]
}

# Returns the Liberty's leakage of the vector's E-high state, in pW
proc static_power::lookup {states bits due} {
    set inputs {}
    foreach bit $bits {
        lappend inputs A[llength $inputs]
    }
    set when [char::when $inputs $bits 1 $due]
    set key [literals $when]
    if {![dict exists $states $key]} {
        error "the Liberty has no leakage_power when \"$when\""
    }
    return [dict get $states $key]
}

# Figures

# Each row is {bits simulated liberty}, both powers in watts. Returns a dict
# of error_max_pct, the largest |liberty - simulated| / simulated in per
# cent, worst_vector, where it occurs (the first of equal errors), and
# power_min and power_max, the least and greatest simulated power in watts.
proc static_power::figures {rows} {
    if {[llength $rows] == 0} {
        error "no vectors to take the figures of"
    }
    set worst ""
    set powers {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "'$row' is not a vector and two powers"
        }
        lassign $row bits simulated liberty
        set simulated [measure::number $simulated "simulated power of vector [join $bits {}]"]
        set liberty [measure::number $liberty "Liberty power of vector [join $bits {}]"]
        if {$simulated <= 0} {
            error "the simulated power of vector [join $bits {}] is not positive"
        }
        set error [expr {abs($liberty - $simulated) / $simulated * 100}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
            set worst_vector $bits
        }
        lappend powers $simulated
    }
    return [dict create error_max_pct $worst worst_vector $worst_vector \
        power_min [measure::least $powers] power_max [tcl::mathfunc::max {*}$powers]]
}
