# Power-up bench arithmetic

# Procedures of the power-up bench that plan its cases, write their decks and
# judge the line that each ngspice run echoes. They hold no simulator state,
# so tests/test_powerup.tcl drives them with written text. Every procedure
# raises an error on an input it can't read, and the bench then exits
# non-zero. They use bench/measure.tcl and bench/margin_measure.tcl.

namespace eval powerup {
    # A rail case holds E low for 1 ns before its first rise, the shortest E
    # low that the specification judges (core_short_equalize). An idle case
    # holds E low for 1 us. E then stays high for 4 ns, as in the margin
    # bench, and its fall is followed for 1 ns to see the latch hold.
    variable short_low 1e-9
    variable long_low 1e-6
    variable high 4e-9
    variable edge 50e-12
    variable read_before_fall 0.1e-9
    variable hold_after_fall 1e-9
    variable tail 0.1e-9

    # The simulator may take 10 ns steps through the idle time. A source of
    # corners every 0.1 ns holds the step to that over the release of the
    # initial state and from 0.5 ns before each rise of E to the end.
    variable fine_step 0.1e-9
    variable coarse_step 10e-9
    variable settle 2e-9
    variable lead 0.5e-9

    # A level within 10% of the supply from a rail counts as that rail
    variable band 0.1

    # Starting states of SN and TN, 0 for VSS and 1 for VDD
    variable states {{0 0} {1 1} {1 0} {0 1}}

    variable options "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=3.6e-10"

    # Runs that go at once, one thread each
    variable jobs 3
}

# Times of a case

# Returns a dict of the rise and fall of E, the reads of Y and YB after the
# decision and after E's fall, and the end of the run, in seconds, for a
# case with the given E low time before the first rise.
proc powerup::times {low} {
    variable high
    variable edge
    variable read_before_fall
    variable hold_after_fall
    variable tail
    set low [measure::number $low "E low time"]
    if {$low <= 0} {
        error "an E low time of $low s is not positive"
    }
    set fall [expr {$low + $high}]
    set hold [expr {$fall + $edge + $hold_after_fall}]
    return [dict create rise $low fall $fall read [expr {$fall - $read_before_fall}] hold $hold \
        stop [expr {$hold + $tail}]]
}

# Cases

# Returns the cases as dicts of name, low, sn, tn, bits and due, where due
# is the function of the vector. The rail cases take every vector from every
# state with 1 ns of E low. The idle cases take 1 us of E low from every
# state and only the vectors that decide closest, whose weighted sum is at
# the threshold or one below it.
proc powerup::cases {weights threshold} {
    variable short_low
    variable long_low
    variable states
    foreach weight $weights {
        if {![string is integer -strict $weight]} {
            error "weight '$weight' is not an integer"
        }
    }
    if {![string is integer -strict $threshold]} {
        error "threshold '$threshold' is not an integer"
    }
    set cases {}
    foreach {low every} [list $short_low 1 $long_low 0] {
        set label [expr {$low < 1e-6 ? "low[expr {round($low * 1e9)}]ns" : "low[expr {round($low * 1e6)}]us"}]
        foreach state $states {
            lassign $state sn tn
            foreach bits [margin::vectors [llength $weights]] {
                set sum 0
                foreach weight $weights bit $bits {
                    incr sum [expr {$weight * $bit}]
                }
                if {!$every && $sum != $threshold && $sum != $threshold - 1} {
                    continue
                }
                lappend cases [dict create name ${label}_sn${sn}_tn${tn}_a[join $bits ""] low $low \
                    sn $sn tn $tn bits $bits due [margin::fires $weights $threshold $bits]]
            }
        }
    }
    return $cases
}

# Nodes of the cell

# Returns a dict of the paths below the cell's instance of the core's SE, SN
# and TN and of the output latch's L and LB. The core's nets are xcore.NET in
# the schematic netlist and xcore_NET in the flattened extracted one, and
# every one of them must be there.
proc powerup::nodes {subcircuits cell} {
    set probe [margin::latch_enable_probe $subcircuits $cell]
    set cell [string tolower $cell]
    set body [lindex [dict get $subcircuits $cell] 1]
    if {$probe eq "xcore_se"} {
        foreach net {xcore_sn xcore_tn} {
            if {![margin::has_net $body $net]} {
                error "subcircuit $cell has a net xcore_SE but no net [string toupper $net 6 end]"
            }
        }
        set core xcore_
    } else {
        set found 0
        foreach card $body {
            if {[lindex $card 0] ne "xcore"} {
                continue
            }
            set words [lmap word [lrange $card 1 end] {expr {[string first = $word] >= 0 ? [continue] : $word}}]
            set inside [lindex [dict get $subcircuits [lindex $words end]] 1]
            set found [expr {[margin::has_net $inside sn] && [margin::has_net $inside tn]}]
        }
        if {!$found} {
            error "the subcircuit of xcore in $cell has no nets SN and TN"
        }
        set core xcore.
    }
    foreach net {l lb} {
        if {![margin::has_net $body $net]} {
            error "subcircuit $cell has no output latch net [string toupper $net]"
        }
    }
    return [dict create se ${core}se sn ${core}sn tn ${core}tn l l lb lb]
}

# Corners of the step source

# Returns the times of the corners, every fine step over each interval
# {start end}, with overlapping intervals merged.
proc powerup::corners {intervals step} {
    set step [measure::number $step "step"]
    if {$step <= 0} {
        error "a step of $step s is not positive"
    }
    set merged {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval start end
        set start [measure::number $start "start of a paced interval"]
        set end [measure::number $end "end of a paced interval"]
        if {$end <= $start} {
            error "the paced interval from $start to $end s is empty"
        }
        if {[llength $merged] && $start <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $end)}]
        } else {
            lappend merged [list $start $end]
        }
    }
    set times {}
    foreach interval $merged {
        lassign $interval start end
        set count [expr {int(ceil(($end - $start) / $step - 1e-9))}]
        for {set index 0} {$index <= $count} {incr index} {
            lappend times [expr {min($start + $index * $step, $end)}]
        }
    }
    return $times
}

# Writes a time for the deck without the binary fraction's tail
proc powerup::seconds {time} {
    return [format %.6g $time]
}

# Deck of one case

# The initial conditions hold SN and TN at their rails and the output latch
# at the state opposite to the function, so the first evaluation must set it.
# Y is not LB, so a due one starts with LB high and L low.
proc powerup::deck {case cell ports nodes vdd header netlist} {
    variable edge
    variable fine_step
    variable coarse_step
    variable settle
    variable lead
    variable options
    set vdd [measure::number $vdd "supply"]
    dict with case {}
    set times [times $low]
    dict with times {}
    set half [expr {$vdd / 2.0}]

    # Apply the vector from the start and E once
    set sources "ve e 0 pwl(0 0 [seconds $rise] 0 [seconds [expr {$rise + $edge}]] $vdd\
        [seconds $fall] $vdd [seconds [expr {$fall + $edge}]] 0)\n"
    set index 0
    foreach bit $bits {
        append sources "va$index a$index 0 [expr {$bit * $vdd}]\n"
        incr index
    }

    # Pace the step over the active times
    set points {}
    set level 0
    foreach time [corners [list [list 0 $settle] [list [expr {$rise - $lead}] $stop]] $fine_step] {
        lappend points [seconds $time] $level
        set level [expr {1 - $level}]
    }
    append sources "vpace pace 0 pwl([join $points { }])\nrpace pace 0 1meg\n"

    set start_l [expr {$due ? 0 : $vdd}]
    set start_lb [expr {$due ? $vdd : 0}]
    set ic ".ic v(xdut.[dict get $nodes sn])=[expr {$sn * $vdd}] v(xdut.[dict get $nodes tn])=[expr {$tn * $vdd}]\
        v(xdut.[dict get $nodes l])=$start_l v(xdut.[dict get $nodes lb])=$start_lb"

    set se xdut.[dict get $nodes se]
    set sn_node xdut.[dict get $nodes sn]
    set tn_node xdut.[dict get $nodes tn]
    set body "tran 10p [seconds $stop] 0 [seconds $coarse_step]
meas tran snstart find v($sn_node) at=0
meas tran tnstart find v($tn_node) at=0
meas tran ystart find v(y) at=0
meas tran ybstart find v(yb) at=0
meas tran snrise find v($sn_node) at=[seconds $rise]
meas tran tnrise find v($tn_node) at=[seconds $rise]
meas tran tse when v($se)=$half rise=1 td=[seconds $rise]
meas tran ione find v(xdut.i1) at=\$&tse
meas tran itwo find v(xdut.i2) at=\$&tse
meas tran yread find v(y) at=[seconds $read]
meas tran ybread find v(yb) at=[seconds $read]
meas tran yhold find v(y) at=[seconds $hold]
meas tran ybhold find v(yb) at=[seconds $hold]
echo powerup \$&snstart \$&tnstart \$&ystart \$&ybstart \$&snrise \$&tnrise \$&tse \$&ione \$&itwo\
 \$&yread \$&ybread \$&yhold \$&ybhold
"
    return "* $cell power-up case $name
.include \"$header\"
.include \"$netlist\"
.option $options
vdd vdd 0 $vdd
vss vss 0 0
$sources
xdut $ports $cell
$ic
.control
set noaskquit
$body.endc
.end
"
}

# Level of an output

# Returns 1 for a level within the band of VDD, 0 for one within the band of
# VSS, and "none" for a level in between.
proc powerup::level {value vdd what} {
    variable band
    set value [measure::number $value $what]
    if {$value >= (1 - $band) * $vdd} {
        return 1
    }
    if {$value <= $band * $vdd} {
        return 0
    }
    return none
}

# Returns 1 unless Y is at the rail of the function and YB at the other
proc powerup::wrong {y yb due vdd} {
    if {$due ni {0 1}} {
        error "the expected output '$due' is not 0 or 1"
    }
    set y [level $y $vdd Y]
    set yb [level $yb $vdd YB]
    return [expr {$y ne $due || $yb ne (1 - $due)}]
}

# Result of one case

# Reads the one line that the case's run echoed, {sn tn y yb} at the start,
# SN and TN at E's rise, SE's rise, V(I1) and V(I2) at it, and Y and YB
# after the decision and after E's fall. The start must show the state that
# the deck set, since a case whose initial conditions did not take tests
# nothing, and SE must rise while E is high. Returns a dict of the values
# and of wrong, 1 when either reading of the outputs is wrong.
proc powerup::result {log case vdd} {
    variable band
    set vdd [measure::number $vdd "supply"]
    set name [dict get $case name]
    set lines [measure::lines $log powerup 13]
    if {[llength $lines] != 1} {
        error "case $name: [llength $lines] result lines, not 1"
    }
    set values [dict create]
    foreach key {snstart tnstart ystart ybstart snrise tnrise tse ione itwo yread ybread yhold ybhold} field [lindex $lines 0] {
        dict set values $key [measure::number $field "$key of case $name"]
    }
    foreach node {sn tn} {
        set rail [expr {[dict get $case $node] * $vdd}]
        set start [dict get $values ${node}start]
        if {abs($start - $rail) > $band * $vdd} {
            error "case $name: [string toupper $node] starts at $start V, not at its rail of $rail V"
        }
    }
    set due [dict get $case due]
    if {[wrong [dict get $values ystart] [dict get $values ybstart] [expr {1 - $due}] $vdd]} {
        error "case $name: Y and YB start at [dict get $values ystart] and [dict get $values ybstart] V,\
            not at the state opposite to the function $due"
    }
    set times [times [dict get $case low]]
    set tse [dict get $values tse]
    if {$tse <= [dict get $times rise] || $tse >= [dict get $times fall]} {
        error "case $name: SE rose at $tse s, outside E's high time from [dict get $times rise] to\
            [dict get $times fall] s"
    }
    set decided [wrong [dict get $values yread] [dict get $values ybread] $due $vdd]
    set held [wrong [dict get $values yhold] [dict get $values ybhold] $due $vdd]
    dict set values wrong [expr {$decided || $held}]
    return $values
}

# Number of wrong first evaluations
proc powerup::errors {results} {
    set count 0
    foreach values $results {
        set wrong [dict get $values wrong]
        if {$wrong ni {0 1}} {
            error "a result's wrong flag '$wrong' is not 0 or 1"
        }
        incr count $wrong
    }
    return $count
}
