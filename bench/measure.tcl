# Bench arithmetic

# Procedures that turn the lines an ngspice run echoes into the figures of the
# offset bench. They hold no simulator state, so tests/test_measure.tcl drives
# them with written logs. Every procedure raises an error on an input it can't
# read, and the bench then exits non-zero.

namespace eval measure {}

# Number check

proc measure::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

# Tagged lines

# Returns the fields of every line that starts with the tag, in order. A line
# that starts with the tag but has the wrong number of fields is an error.
proc measure::lines {log tag count} {
    set found {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        if {[llength $words] != $count + 1} {
            error "garbled '$tag' line: $line"
        }
        lappend found [lrange $words 1 end]
    }
    return $found
}

# Decision

# Reads the two rail outputs at the end of an evaluation. Exactly one of D and
# DB must be above half the supply; otherwise the comparator made no decision.
proc measure::decision {d db vdd} {
    set d [number $d "D"]
    set db [number $db "DB"]
    set half [expr {$vdd / 2.0}]
    if {($d > $half) == ($db > $half)} {
        error "no decision: D = $d V and DB = $db V"
    }
    return [expr {$d > $half}]
}

# Bisection

# Checks a bisection that the deck ran and returns the input-referred offset.
# Each step is {index vd d db vin}: the plate differential that was applied,
# the outputs at the end, and V(I1) - V(I2) measured at the latch enable. The
# deck starts from the bracket lo..hi, halves it at each step, and moves hi down after a
# one (I1 won) and lo up after a zero. The offset is the mean of the measured
# input differentials at the last one and the last zero.
proc measure::bisection {steps lo hi count vdd} {
    if {[llength $steps] != $count} {
        error "the bisection ran [llength $steps] steps, not $count"
    }
    set last(1) ""
    set last(0) ""
    set index 0
    foreach step $steps {
        lassign $step number vd d db vin
        if {$number != $index} {
            error "step $number is out of order, step $index was expected"
        }
        set vd [number $vd "applied differential of step $index"]
        set middle [expr {($lo + $hi) / 2.0}]

        # ngspice echoes six significant digits, so allow for that rounding
        # and carry the exact middle on.
        if {abs($vd - $middle) > 1e-12 + 6e-6 * abs($middle)} {
            error "step $index applied $vd V where the bisection needs $middle V"
        }
        set one [decision $d $db $vdd]
        set last($one) [number $vin "input differential at the latch enable of step $index"]
        if {$one} {
            set hi $middle
        } else {
            set lo $middle
        }
        incr index
    }
    if {$last(1) eq "" || $last(0) eq ""} {
        set side [expr {$last(1) eq "" ? "zero" : "one"}]
        error "every step decided $side, so the offset lies outside the bracket"
    }
    return [expr {($last(1) + $last(0)) / 2.0}]
}

# Worst and least of a list

# Returns the value that the comparison prefers over every other, keeping its
# sign. The first of equal values wins.
proc measure::pick {values prefer what} {
    if {[llength $values] == 0} {
        error "no values to take the $what of"
    }
    set best ""
    foreach value $values {
        set value [number $value "value"]
        if {$best eq "" || [apply $prefer $value $best]} {
            set best $value
        }
    }
    return $best
}

# The value of largest magnitude
proc measure::worst {values} {
    return [pick $values {{a b} {expr {abs($a) > abs($b)}}} worst]
}

# The smallest value
proc measure::least {values} {
    return [pick $values {{a b} {expr {$a < $b}}} least]
}

# Pre-gain

# Each line is {k d db sn tn vin}, with I1 above I2 by half a unit, and there
# must be one line for each of the count thresholds, in order. The correct
# outcome is a one, so SN should be the lower node at the latch enable and
# the pre-gain is TN - SN, negative when TN is the lower. Returns the pre-gain of each
# threshold and the number of thresholds that decided zero.
proc measure::pregain {lines vdd count} {
    if {[llength $lines] != $count} {
        error "[llength $lines] pre-gain lines, not $count"
    }
    set result {}
    set wrong 0
    set expected 1
    foreach line $lines {
        if {[llength $line] != 6} {
            error "garbled pre-gain line: $line"
        }
        lassign $line k d db sn tn vin
        if {$k != $expected} {
            error "pre-gain line of threshold $k where $expected was expected"
        }
        incr expected
        if {![decision $d $db $vdd]} {
            incr wrong
        }
        set gain [expr {[number $tn "TN of threshold $k"] - [number $sn "SN of threshold $k"]}]
        lappend result $k $gain
    }
    return [list $result $wrong]
}

# Plate scales

# Each line is {index v1 v2}, V(I1) and V(I2) at the rise of INT in a run of
# the mode of that index, with half a unit between the plates and the plates
# scaled by that mode's element of previous, {common differential}. The node
# divides the plate swing between the coupling and everything else on it, the
# comparator's own input among it, so the scales that reach the mode and half
# a unit at the window are the previous ones times the wanted level over the
# level reached. Returns the new {common differential} of each mode, in order.
proc measure::plate_scales {lines modes halfunit previous} {
    if {[llength $lines] != [llength $modes] || [llength $previous] != [llength $modes]} {
        error "[llength $lines] level lines and [llength $previous] previous scales for [llength $modes] common modes"
    }
    set halfunit [number $halfunit "half a unit"]
    set scales {}
    set index 0
    foreach line $lines mode $modes pair $previous {
        lassign $line number v1 v2
        if {$number != $index} {
            error "level line $number where $index was expected"
        }
        lassign $pair common difference
        set common [number $common "previous common scale of $mode V"]
        set difference [number $difference "previous differential scale of $mode V"]
        set v1 [number $v1 "V(I1) of common mode $mode"]
        set v2 [number $v2 "V(I2) of common mode $mode"]
        set reached [expr {($v1 + $v2) / 2.0}]
        set split [expr {$v1 - $v2}]
        if {$reached <= 0 || $split <= 0} {
            error "at a common mode of $mode V the nodes reached $v1 and $v2 V, so they did not follow their plates"
        }
        lappend scales [list [expr {$common * $mode / $reached}] [expr {$difference * $halfunit / $split}]]
        incr index
    }
    return $scales
}

# Node levels at the window

# Each line is {k sign v1 v2}: V(I1) and V(I2) at the rise of INT for the
# threshold k, whose common mode is element k - 1 of modes, with sign times
# half a unit between the nodes. Both signs of every threshold must be there,
# the positive first, as in the delay lines. Returns the largest departure of
# the common mode or of the difference from what the bench set, in volts.
proc measure::level_error {lines modes halfunit} {
    set count [llength $modes]
    if {[llength $lines] != 2 * $count} {
        error "[llength $lines] level lines, not [expr {2 * $count}]"
    }
    set errors {}
    set index 0
    foreach line $lines {
        if {[llength $line] != 4} {
            error "garbled level line: $line"
        }
        lassign $line k sign v1 v2
        set want_k [expr {$index / 2 + 1}]
        set want_sign [expr {$index % 2 ? -1 : 1}]
        if {$k ne $want_k || $sign ne $want_sign} {
            error "level line of threshold $k, sign $sign, where threshold $want_k, sign $want_sign was expected"
        }
        incr index
        set v1 [number $v1 "V(I1) of threshold $k"]
        set v2 [number $v2 "V(I2) of threshold $k"]
        lappend errors [expr {($v1 + $v2) / 2.0 - [lindex $modes $k-1]}]
        lappend errors [expr {$v1 - $v2 - $sign * $halfunit}]
    }
    return [expr {abs([worst $errors])}]
}

# Delays of the sweep

# Each line is {k sign d db te td}: the outputs at the decision, the 50%
# crossing of E's rise and the rise of D or DB, for threshold k with I1 above
# I2 (sign 1) or below (sign -1). Both signs of every threshold must be there,
# the positive first. Returns the longer delay of the two signs of each
# threshold, in seconds, and the number of evaluations that decided against
# their input.
proc measure::delays {lines vdd count} {
    if {[llength $lines] != 2 * $count} {
        error "[llength $lines] delay lines, not [expr {2 * $count}]"
    }
    set result {}
    set wrong 0
    set index 0
    foreach line $lines {
        if {[llength $line] != 6} {
            error "garbled delay line: $line"
        }
        lassign $line k sign d db te td
        set want_k [expr {$index / 2 + 1}]
        set want_sign [expr {$index % 2 ? -1 : 1}]
        if {$k != $want_k || $sign != $want_sign} {
            error "delay line of threshold $k, sign $sign, where threshold $want_k, sign $want_sign was expected"
        }
        incr index
        if {[decision $d $db $vdd] != ($sign > 0)} {
            incr wrong
        }
        set te [number $te "E rise of threshold $k"]
        set td [number $td "D or DB rise of threshold $k"]
        if {$td <= $te} {
            error "D or DB of threshold $k, sign $sign, rose at $td s, not after E at $te s"
        }
        set delay [expr {$td - $te}]
        if {![dict exists $result $k] || $delay > [dict get $result $k]} {
            dict set result $k $delay
        }
    }
    return [list $result $wrong]
}

# Kick in units

# The charge that an event puts on a floating node, in units of Cu * VDD. The
# node's whole capacitance comes from its response to the plate step: a plate
# swing of amplitude through the coupling capacitance raised the node by rise.
proc measure::kick_units {shift coupling amplitude rise unit vdd} {
    foreach name {shift coupling amplitude rise unit vdd} {
        set $name [number [set $name] $name]
    }
    if {$rise <= 0 || $unit <= 0 || $vdd <= 0 || $coupling <= 0 || $amplitude <= 0} {
        error "the node did not rise with its plate, or a capacitance, amplitude or supply is not positive"
    }
    set total [expr {$coupling * $amplitude / $rise}]
    return [expr {$shift * $total / ($unit * $vdd)}]
}

# Parts of the latency

# Splits the output delay at the events of one evaluation: the start of E's
# rise, INT rising, the latch enable, SN and TN apart by half the supply, and D or DB
# rising. Returns the start, integration, regeneration and output parts in
# seconds, which add up to the output delay. Every part must be positive, so
# events out of order are an error.
proc measure::latency_parts {enable integrate latch split output} {
    set times {}
    foreach name {enable integrate latch split output} what {"E rise" "INT rise" "latch enable" "SN and TN split" "D or DB rise"} {
        lappend times $what [number [set $name] "time of $what"]
    }
    set parts {}
    foreach {what time} [lrange $times 2 end] {earlier before} [lrange $times 0 end-2] {
        if {$time <= $before} {
            error "events out of order: $what at $time s is not after $earlier at $before s"
        }
        lappend parts [expr {$time - $before}]
    }
    return $parts
}

# Energy

# Converts the charge drawn from the supply over one evaluation cycle into
# energy in fJ.
proc measure::energy {charge vdd} {
    set charge [number $charge "charge drawn from VDD"]
    set vdd [number $vdd "supply"]
    if {$vdd <= 0} {
        error "the supply of $vdd V is not positive"
    }
    if {$charge < 0} {
        error "the charge of $charge C is negative, so VDD took charge back"
    }
    return [expr {$charge * $vdd * 1e15}]
}

# Interval between two events

# Returns how long the later event follows the earlier one, in ps, negative
# when it comes first. Both times are in seconds.
proc measure::interval {earlier later what} {
    set earlier [number $earlier "time of [lindex $what 0]"]
    set later [number $later "time of [lindex $what 1]"]
    return [expr {($later - $earlier) * 1e12}]
}

# Decisions of evaluations in a row

# Each line is {index d db}, one for each expected decision, in order. A line
# whose outputs differ from the expected decision, or that made no decision,
# counts as wrong. Returns the number of wrong lines.
proc measure::wrong_decisions {lines expected vdd} {
    if {[llength $lines] != [llength $expected]} {
        error "[llength $lines] evaluations, not [llength $expected]"
    }
    set wrong 0
    set index 1
    foreach line $lines want $expected {
        lassign $line number d db
        if {[number $number "evaluation index"] != $index} {
            error "evaluation $number where $index was expected"
        }
        if {[catch {decision $d $db $vdd} got]} {
            if {![string match "no decision*" $got]} {
                error "evaluation $index: $got"
            }
            incr wrong
        } elseif {$got != $want} {
            incr wrong
        }
        incr index
    }
    return $wrong
}

# Device records as a subcircuit

# Returns a subcircuit of the kit's low-voltage devices from records in the
# form of gen/network.tcl. devices::check of gen/layout/devices.tcl, which the
# caller sources, refuses a garbled record. Every pin must reach a device, so
# that a misspelt net can't leave a load off.
proc measure::subcircuit {name pins records} {
    set lines [list ".subckt $name $pins"]
    set used {}
    foreach record $records {
        devices::check $record
        lassign $record device kind width length fingers drain gate source bulk
        lappend lines "X$device $drain $gate $source $bulk sg13_lv_$kind w=${width}u l=${length}u ng=$fingers m=1"
        lappend used $drain $gate $source $bulk
    }
    foreach pin $pins {
        if {$pin ni $used} {
            error "pin $pin of $name reaches no device"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Signoff's environment

# Return why a bench can't run when signoff has not set a variable that it
# needs, or when a file it names can't be read, and "" when all is there.
proc measure::environment_fault {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            return "$name is not set; run this bench through signoff"
        }
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file readable $::env($name)]} {
            return "$name names $::env($name), which can't be read"
        }
    }
    return ""
}

# Simulator start-up file

# Returns the start-up file for the bench's runs, the lines of the one that
# signoff wrote with every num_threads setting replaced by a single thread,
# since several runs share the machine at once.
proc measure::spiceinit {text} {
    set lines [list "set num_threads=1"]
    foreach line [split $text \n] {
        if {[regexp {^\s*set\s+num_threads\M} $line]} {
            continue
        }
        lappend lines $line
    }
    return "[string trimright [join $lines \n]]\n"
}

# Writes that start-up file into the run folder and points ngspice at it.
# signoff names its own, with the kit's device libraries, in
# SPICE_USERINIT_DIR.
proc measure::single_thread {folder} {
    global env
    if {![info exists env(SPICE_USERINIT_DIR)] || ![file readable [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "SPICE_USERINIT_DIR names no readable .spiceinit; run this bench through signoff"
    }
    set channel [open [file join $env(SPICE_USERINIT_DIR) .spiceinit]]
    set startup [spiceinit [read $channel]]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $startup
    close $channel
    set env(SPICE_USERINIT_DIR) $folder
    set env(OMP_NUM_THREADS) 1
}

# Parallel runs

# Runs ngspice on each deck, jobs at a time with one process each, and
# returns a dict of deck path to {status output}. A run that can't start has
# status 1 and the reason as its output. progress is a command prefix that
# takes one line as each run ends.
proc measure::run_decks {paths jobs progress} {
    variable queue $paths
    variable running [dict create]
    variable results [dict create]
    variable report $progress
    variable total [llength $paths]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "'$jobs' is not a number of parallel runs"
    }
    for {set slot 0} {$slot < $jobs} {incr slot} {
        start_deck
    }
    while {[dict size $running] > 0} {
        vwait [namespace current]::running
    }
    return $results
}

# Starts the next deck, if one is left
proc measure::start_deck {} {
    variable queue
    variable running
    variable results
    while {[llength $queue] > 0} {
        set queue [lassign $queue path]
        if {[catch {open |[list ngspice -b $path 2>@1] r} channel]} {
            dict set results $path [list 1 $channel]
            continue
        }
        fconfigure $channel -blocking 0
        dict set running $path [list $channel ""]
        fileevent $channel readable [list [namespace current]::collect_deck $path $channel]
        return
    }
}

# Reads a run's output and, at its end, keeps its exit status
proc measure::collect_deck {path channel} {
    variable running
    variable results
    variable report
    variable total
    lassign [dict get $running $path] channel output
    append output [read $channel]
    if {![eof $channel]} {
        dict set running $path [list $channel $output]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    if {$status} {
        append output "\n$message"
    }
    dict set results $path [list $status $output]
    start_deck
    dict unset running $path
    {*}$report "[file rootname [file tail $path]] ended, [dict size $results] of $total"
}
