# Capshare bench arithmetic

namespace eval capshare {
    # Each input rises this long after the previous one has fallen, stays
    # high for high, and its charge is summed from lead before its rise to
    # settle after it, well before it falls.
    variable first_rise 1e-9
    variable high 2e-9
    variable low 2e-9
    variable edge 50e-12
    variable lead 0.2e-9
    variable settle 1.5e-9
}

# Ports

# Returns the number of inputs of a cell whose .subckt ports are A0 to
# A(n-1), SUM, VDD and VSS, each once in any order, in lower case as
# margin::subcircuits gives them.
proc capshare::inputs {ports} {
    set seen {}
    set count 0
    foreach port $ports {
        if {[dict exists $seen $port]} {
            error "port $port appears twice"
        }
        dict set seen $port 1
        if {[regexp {^a([0-9]+)$} $port]} {
            incr count
        } elseif {$port ni {sum vdd vss}} {
            error "port $port is none of A0 ... A(n-1), SUM, VDD and VSS"
        }
    }
    foreach port {sum vdd vss} {
        if {![dict exists $seen $port]} {
            error "the cell has no port [string toupper $port]"
        }
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $seen a$index]} {
            error "the inputs are not A0 to A[expr {$count - 1}]: A$index is missing"
        }
    }
    if {$count == 0} {
        error "the cell has no inputs"
    }
    return $count
}

# Windows of the inputs

# Returns {rise fall from to} of each input in seconds: its step up and
# down, and the span of the charge measure around its rise.
proc capshare::windows {count} {
    variable first_rise
    variable high
    variable low
    variable lead
    variable settle
    if {![string is integer -strict $count] || $count < 1} {
        error "'$count' is not a number of inputs"
    }
    set windows {}
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {$first_rise + $index * ($high + $low)}]
        lappend windows [list $rise [expr {$rise + $high}] [expr {$rise - $lead}] [expr {$rise + $settle}]]
    }
    return $windows
}

# Couplings

# Each line is {index charge}: the charge in coulombs that SUM's source took
# while input index rose from 0 to vdd. There must be one line for each
# input, in order. Returns each input's coupling in fF. A coupling must be
# positive, since the source takes the charge that a rising plate pushes
# onto SUM.
proc capshare::couplings {lines count vdd} {
    set vdd [measure::number $vdd "supply"]
    if {$vdd <= 0} {
        error "the supply of $vdd V is not positive"
    }
    if {[llength $lines] != $count} {
        error "[llength $lines] coupling lines, not $count"
    }
    set result {}
    set expected 0
    foreach line $lines {
        if {[llength $line] != 2} {
            error "garbled coupling line: $line"
        }
        lassign $line index charge
        if {$index ne $expected} {
            error "coupling line of input $index where input $expected was expected"
        }
        set charge [measure::number $charge "charge of A$index"]
        if {$charge <= 0} {
            error "A$index put a charge of $charge C on SUM, which is not positive"
        }
        lappend result [expr {$charge / $vdd * 1e15}]
        incr expected
    }
    return $result
}

# Deviation

# Returns a dict of the mean coupling, the largest deviation of one input
# from it in percent of the mean, and the input that deviates most. The
# first of equal deviations wins.
proc capshare::deviation {couplings} {
    if {[llength $couplings] == 0} {
        error "no couplings"
    }
    set sum 0.0
    foreach value $couplings {
        set sum [expr {$sum + [measure::number $value "coupling"]}]
    }
    set mean [expr {$sum / [llength $couplings]}]
    if {$mean <= 0} {
        error "the mean coupling of $mean fF is not positive"
    }
    set largest -1
    set worst ""
    set index 0
    foreach value $couplings {
        set percent [expr {abs($value - $mean) / $mean * 100}]
        if {$percent > $largest} {
            set largest $percent
            set worst $index
        }
        incr index
    }
    return [dict create mean $mean max_dev_pct $largest worst $worst]
}
