# Enable order arithmetic

namespace eval order {
    # Loads on E and EB in fF, one driver for each pair. They span an idle
    # output, a counter layer's enable (about 215 fF) and 300 fF, past the
    # largest load that the driver's Liberty gives at the slow corner.
    variable loads {{20 5} {215 5} {300 5} {215 215} {20 300}}

    # A rises at 1 ns and falls at 4 ns, each over 100 ps
    variable rise 1e-9
    variable fall 4e-9
    variable edge 100e-12
    variable stop 7e-9
}

# Lags of EB behind E

# Reads one "order INDEX E_RISE EB_FALL E_FALL EB_RISE" line for each driver
# and returns {on off} for each, in seconds: the time from E's 50% crossing
# to EB's, after A rises and after A falls.
proc order::lags {log count} {
    set lines [measure::lines $log order 5]
    if {[llength $lines] != $count} {
        error "[llength $lines] order lines where $count drivers were run"
    }
    set lags {}
    set expected 0
    foreach fields $lines {
        incr expected
        set values [lassign $fields index]
        if {$index ne $expected} {
            error "order line $index where driver $expected was due"
        }
        lassign [lmap value $values {measure::number $value "a crossing of driver $index"}] e_rise eb_fall e_fall eb_rise
        lappend lags [list [expr {$eb_fall - $e_rise}] [expr {$eb_rise - $e_fall}]]
    }
    return $lags
}

# Least lag

# Returns {lag driver edge} of the least lag, where driver counts from 1 and
# edge is rise or fall of A
proc order::least {lags} {
    if {[llength $lags] == 0} {
        error "no lags to compare"
    }
    set best {}
    set driver 0
    foreach pair $lags {
        incr driver
        foreach lag $pair edge {rise fall} {
            if {$best eq "" || $lag < [lindex $best 0]} {
                set best [list $lag $driver $edge]
            }
        }
    }
    return $best
}
