# Characteriser decks

# A plan is a list of evaluations of the gate, each a dict with the input
# vector (A0 first), E's high and low times that follow its rise, and
# optional input events {input offset level} timed from the 50% point of
# its rise of E. The vector arrives halfway through the low time before the
# rise, or the time arrive before it. char::timeline turns a plan into
# source waveforms and the times that the measures read, and char::deck
# writes the ngspice deck.

namespace eval char {
    # E first rises this long after the operating point, a settled equalize
    variable first_rise 0.5e-9

    # A new vector arrives halfway through the low time before its rise,
    # with this 20% to 80% transition
    variable data_slew 50e-12

    # Y and YB are read this long before the next rise of E
    variable read_before 50e-12

    # Run options, as in signoff's own timing decks
    variable options ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=3.4e-10"
}

# Full ramp of a 20% to 80% transition
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}

# Timeline

# Returns a dict with the E points, the points of each input, the 50% rise
# and fall times of E for each evaluation, the read time of each, and the
# stop time. levels are in volts, times in seconds.
proc char::timeline {plan vdd enable_slew} {
    variable first_rise
    variable data_slew
    variable read_before
    if {[llength $plan] == 0} {
        error "the plan has no evaluations"
    }
    set enable_ramp [ramp $enable_slew]
    set data_ramp [ramp $data_slew]
    set count [llength [dict get [lindex $plan 0] vector]]

    # Edges of E
    set rises {}
    set falls {}
    set reads {}
    set rise $first_rise
    foreach evaluation $plan {
        foreach key {vector high low} {
            if {![dict exists $evaluation $key]} {
                error "an evaluation has no $key"
            }
        }
        if {[llength [dict get $evaluation vector]] != $count} {
            error "vector {[dict get $evaluation vector]} is not $count bits"
        }
        set high [dict get $evaluation high]
        set low [dict get $evaluation low]
        if {$high <= $enable_ramp || $low <= $enable_ramp} {
            error "E high [format %.3g $high] s or low [format %.3g $low] s is no longer than its edge"
        }
        lappend rises $rise
        lappend falls [expr {$rise + $high}]
        set rise [expr {$rise + $high + $low}]
        lappend reads [expr {$rise - $read_before}]
    }
    set stop $rise
    set points [list 0 0]
    foreach up $rises down $falls {
        lappend points [expr {$up - $enable_ramp / 2}] 0 [expr {$up + $enable_ramp / 2}] $vdd \
            [expr {$down - $enable_ramp / 2}] $vdd [expr {$down + $enable_ramp / 2}] 0
    }

    # Input changes by input: {time level}, from the vectors and the events
    set changes {}
    for {set bit 0} {$bit < $count} {incr bit} {
        dict set changes $bit {}
    }
    set index 0
    foreach evaluation $plan {
        set vector [dict get $evaluation vector]
        set rise [lindex $rises $index]
        if {$index > 0} {
            set arrive [expr {($rise + [lindex $falls $index-1]) / 2}]
            if {[dict exists $evaluation arrive]} {
                set arrive [expr {$rise - [dict get $evaluation arrive]}]
            }
            for {set bit 0} {$bit < $count} {incr bit} {
                dict lappend changes $bit [list $arrive [lindex $vector $bit]]
            }
        }
        if {[dict exists $evaluation events]} {
            foreach event [dict get $evaluation events] {
                lassign $event bit offset level
                if {![dict exists $changes $bit] || $level ni {0 1} || ![string is double -strict $offset]} {
                    error "event {$event} is not an input, an offset and a level"
                }
                dict lappend changes $bit [list [expr {$rise + $offset}] $level]
            }
        }
        incr index
    }

    # Input waveforms
    set inputs {}
    set first [dict get [lindex $plan 0] vector]
    for {set bit 0} {$bit < $count} {incr bit} {
        set level [lindex $first $bit]
        set wave [list 0 [expr {$level * $vdd}]]
        set last 0
        foreach change [lsort -real -index 0 [dict get $changes $bit]] {
            lassign $change time next
            if {$next == $level} {
                continue
            }
            set start [expr {$time - $data_ramp / 2}]
            if {$start <= $last} {
                error "input $bit changes at [format %.4g $time] s, before its previous edge ended"
            }
            set last [expr {$time + $data_ramp / 2}]
            lappend wave $start [expr {$level * $vdd}] $last [expr {$next * $vdd}]
            set level $next
        }
        lappend inputs $wave
    }
    return [dict create enable $points inputs $inputs rises $rises falls $falls reads $reads stop $stop]
}

# Deck

# Each port of the subcircuit to its own node, the supplies to vdd and vss
proc char::nodes {ports} {
    set nodes {}
    foreach port $ports {
        switch -- [string toupper $port] {
            VDD { lappend nodes vdd }
            VSS { lappend nodes vss }
            default { lappend nodes [string tolower $port] }
        }
    }
    return $nodes
}

proc char::seconds {time} {
    return [format %.6g $time]
}

# Writes the deck text. context holds cell, ports (the subcircuit's ports in
# order), inputs, header and netlist (paths), vdd, load (F on Y and YB) and
# enable_slew; cards are the meas lines, written by the caller against the
# timeline.
proc char::deck {title context timeline cards} {
    variable options
    foreach key {cell ports inputs header netlist vdd load} {
        if {![dict exists $context $key]} {
            error "the deck's context has no $key"
        }
    }
    set vdd [dict get $context vdd]
    set inputs [dict get $context inputs]
    set lines [list "* $title" ".include \"[dict get $context header]\"" ".include \"[dict get $context netlist]\""]

    lappend lines "xdut [join [nodes [dict get $context ports]]] [dict get $context cell]" "vvdd vdd 0 $vdd" "vvss vss 0 0"

    # Sources and loads
    set points {}
    foreach value [dict get $timeline enable] {
        lappend points [seconds $value]
    }
    lappend lines "ve e 0 pwl([join $points])"
    foreach input $inputs wave [dict get $timeline inputs] {
        set points {}
        foreach value $wave {
            lappend points [seconds $value]
        }
        lappend lines "v[string tolower $input] [string tolower $input] 0 pwl([join $points])"
    }
    set load [dict get $context load]
    lappend lines "cload_y y 0 [seconds $load]" "cload_yb yb 0 [seconds $load]"

    # Run
    set step [expr {[dict exists $context step] ? [dict get $context step] : 20e-12}]
    lappend lines $options ".control" "set noaskquit" \
        "tran [seconds $step] [seconds [dict get $timeline stop]] 0 [seconds [expr {10 * $step}]]"
    foreach card $cards {
        lappend lines $card
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Measure cards

proc char::read_cards {name node time} {
    return [list "meas tran $name find v($node) at=[seconds $time]"]
}

# Delay from the 50% rise of E to the output's 50% crossing after it
proc char::delay_card {name output edge rise vdd enable_slew} {
    set half [expr {$vdd / 2}]
    set from [seconds [expr {$rise - [ramp $enable_slew]}]]
    return "meas tran $name trig v(e) val=$half rise=1 td=$from targ v($output) val=$half $edge=1 td=$from"
}

# Output transition from 20% to 80% of the supply, after the rise of E
proc char::slew_card {name output edge rise vdd} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set from [seconds $rise]
    if {$edge eq "rise"} {
        return "meas tran $name trig v($output) val=$low rise=1 td=$from targ v($output) val=$high rise=1 td=$from"
    }
    return "meas tran $name trig v($output) val=$high fall=1 td=$from targ v($output) val=$low fall=1 td=$from"
}

proc char::integral_card {name current from to} {
    return "meas tran $name integ i($current) from=[seconds $from] to=[seconds $to]"
}

proc char::average_card {name current from to} {
    return "meas tran $name avg i($current) from=[seconds $from] to=[seconds $to]"
}
