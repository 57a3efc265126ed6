# Counter bench arithmetic

# Procedures of the counter benches and the calibration that write the
# measures of a deck, read the lines its ngspice run echoes and turn them into
# figures. They hold no simulator state, so tests/test_counter_bench.tcl drives
# them with written text. Every procedure raises an error on an input it can't
# read, and the bench then exits non-zero. They read netlists with the
# procedures of bench/margin_measure.tcl and numbers with bench/measure.tcl.

namespace eval counter {
    # E stays high for 8 ns, which the slow corner needs. After E falls, D
    # and DB return to VSS through equalize, the W plates follow, and R
    # closes only then, so E stays low for 6 ns.
    variable first_rise 2e-9
    variable high 8e-9
    variable low 6e-9
    variable edge 50e-12

    # The outputs and the late levels are read this long before E falls
    variable read_before_fall 0.1e-9

    # Gates in the order of the deck, and those of the first layer
    variable gates {g2 g4 g6 s1 s0}
    variable first_layer {g2 g4 g6}
    variable second_layer {s1 s0}

    # Output bits, most significant first, and the gate whose D drives each
    variable outputs {s2 g4 s1 s1 s0 s0}

    # Offset sigma of crtl_core from the offset bench, in volts
    variable offset_sigma 2.79e-3

    # Fields of a gate line and of a count line, after the tag
    variable gate_fields {index gate tint tle dmin dmax i1int i1le i2le i2late dpeak dbpeak tdecide}
    variable count_fields {index s0 s1 s2 te te2}

    # Runs ended and not yet read, and each running channel's output
    variable finished {}
    variable output
}

# Bench set-up

# Reads the bench's command line, the network that gen/sumweigh wrote for the
# counter and signoff's environment. Returns a dict of cell, network, inputs,
# vdd, folder and corner, or raises an error that the bench prints.
proc counter::setup {bench arguments modes} {
    global env
    if {[llength $arguments] ni {2 3} || ![regexp {^[a-z][a-z0-9_]*$} [lindex $arguments 0]] \
            || [lindex $arguments 1] ni $modes} {
        error "usage: tclsh bench/$bench.tcl CELL [join $modes |] \[CALIBRATION_FILE\] \[-jobs N\]"
    }
    lassign $arguments cell mode calibration_file
    set network [load_network [file join build net $cell.tcl]]
    set fault [measure::environment_fault]
    if {$fault ne ""} {
        error $fault
    }
    if {[catch {measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"} vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD of '$env(SIGNOFF_VDD)' is not a positive supply"
    }
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
    set nominal {}
    if {$calibration_file ne ""} {
        set nominal [nominal_margins $calibration_file $network]
    }
    return [dict create cell $cell mode $mode network $network inputs [dict get $network inputs] \
        vdd $vdd folder $env(SIGNOFF_DIR) corner $corner nominal $nominal]
}

# Margins before calibration

# Reads the calibration file that the counter was drawn with and returns its
# nominal margins, gate and mV. The file's plates must be the network's
# calibration, so that the margins belong to the netlist under test.
proc counter::nominal_margins {path network} {
    if {![file readable $path]} {
        error "calibration file $path can't be read; make writes it when it calibrates the counter"
    }
    set file [network::read_calibration $path]
    if {![dict exists $file margins]} {
        error "$path sets no margins"
    }
    set drawn [expr {[dict exists $network calibration] ? [dict get $network calibration] : {}}]
    dict for {gate pairs} [dict get $file calibration] {
        dict for {plate value} $pairs {
            if {[catch {dict get $drawn $gate $plate} other] || abs($other - $value) > 1e-6 * abs($value)} {
                error "$path gives $gate $plate $value fF, but [dict get $network name] was drawn with\
                    '[expr {[llength $drawn] ? $other : "no calibration"}]'"
            }
        }
    }
    set margins [dict get $file margins]
    foreach gate [dict keys $margins] {
        measure::number [dict get $margins $gate] "nominal margin of $gate"
    }
    return $margins
}

# Network of a counter

# Loads the network file and checks that it has the gates that the benches
# read, each with its instance, I2 and plates.
proc counter::load_network {path} {
    variable gates
    if {![file readable $path]} {
        error "$path can't be read; run make to generate the counter"
    }
    if {[catch {apply {{path} {source $path; return $network}} $path} network]} {
        error "$path does not load: $network"
    }
    foreach key {name inputs unit_ff gates} {
        if {![dict exists $network $key]} {
            error "$path holds no $key"
        }
    }
    set found {}
    foreach gate [dict get $network gates] {
        foreach key {name instance i2 plates} {
            if {![dict exists $gate $key]} {
                error "$path: a gate has no $key"
            }
        }
        lappend found [dict get $gate name]
    }
    if {[lsort $found] ne [lsort $gates]} {
        error "$path has gates '$found' where '$gates' were expected"
    }
    return $network
}

# Returns the record of one gate of the network
proc counter::gate_record {network name} {
    foreach gate [dict get $network gates] {
        if {[dict get $gate name] eq $name} {
            return $gate
        }
    }
    error "the network has no gate $name"
}

# Capacitance of each plate of a gate in fF, by the plate's name without the
# gate's suffix (ONE_g2 is ONE)
proc counter::plates {network name} {
    set result [dict create]
    foreach plate [dict get [gate_record $network $name] plates] {
        set net [dict get $plate net]
        set short [regsub {_[a-z0-9]+$} $net ""]
        dict set result $short [measure::number [dict get $plate capacitance_ff] "capacitance of $net"]
    }
    return $result
}

# Counts and vectors

# Returns the input vector of count s, a list of bits with A0 first. Count s
# sets s inputs high, starting at A(3s mod n) and wrapping past the last
# input, so that the inputs that are high differ from one count to the next
# and every input is used: s = 1 sets A3, s = 2 sets A6 and A0, s = 3 sets A2
# to A4 for seven inputs.
proc counter::vector {count inputs} {
    if {![string is integer -strict $inputs] || $inputs < 1} {
        error "'$inputs' is not a number of inputs"
    }
    if {![string is integer -strict $count] || $count < 0 || $count > $inputs} {
        error "count '$count' is not from 0 to $inputs"
    }
    set bits [lrepeat $inputs 0]
    set start [expr {(3 * $count) % $inputs}]
    for {set index 0} {$index < $count} {incr index} {
        lset bits [expr {($start + $index) % $inputs}] 1
    }
    return $bits
}

# Function of each gate

# Whether a gate of the (7,3) counter fires at count s, by the architecture's
# table of counters: g2, g4 and g6 are s >= k, S1 is s - 4 g4 >= 2 and S0 is
# s - 2 g2 - 2 g4 - 2 g6 >= 1.
proc counter::fires {gate count} {
    if {![string is integer -strict $count] || $count < 0 || $count > 7} {
        error "count '$count' is not from 0 to 7"
    }
    set g [dict create]
    foreach k {2 4 6} {
        dict set g $k [expr {$count >= $k}]
    }
    switch -- $gate {
        g2 - g4 - g6 {
            return [dict get $g [string range $gate 1 end]]
        }
        s1 {
            return [expr {$count - 4 * [dict get $g 4] >= 2}]
        }
        s0 {
            return [expr {$count - 2 * ([dict get $g 2] + [dict get $g 4] + [dict get $g 6]) >= 1}]
        }
    }
    error "'$gate' is not a gate of the (7,3) counter"
}

# Deciding gate

# Returns {gate sign} of the first-layer gate nearest its threshold at count
# s, the one whose threshold midpoint k - 1/2 lies closest to s (g_k with
# k = s or s + 1, and g2 at s = 0 and g6 at s = 7, which lie 1.5 units
# away). Sign is +1 where the gate fires, so that raising its I2 slows its
# decision, and -1 where it does not.
proc counter::deciding {count} {
    if {![string is integer -strict $count] || $count < 0 || $count > 7} {
        error "count '$count' is not from 0 to 7"
    }
    set best ""
    foreach k {2 4 6} {
        set distance [expr {abs($count - ($k - 0.5))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set gate g$k
        }
    }
    return [list $gate [expr {[fires $gate $count] ? 1 : -1}]]
}

# Windows of E

# Returns {rise fall} of E for each of count evaluations, in seconds
proc counter::windows {count} {
    variable first_rise
    variable high
    variable low
    return [margin::windows $count [list $first_rise $high $low]]
}

# Writes a time for the deck without the binary fraction's tail
proc counter::seconds {time} {
    return [format %.6g $time]
}

# Netlist of the counter

# Returns the ports of the cell in the order of its .subckt line, in lower
# case. They must be A0 to A(n-1), E, S0 to S2, VDD and VSS, in any order.
proc counter::connections {subcircuits cell inputs} {
    return [margin::connections $subcircuits $cell $inputs {s0 s1 s2}]
}

# Reads the netlist file and returns {ports probes}: the cell's ports in the
# order of its .subckt line and the probes of every gate
proc counter::read_netlist {path network cell inputs} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set subcircuits [margin::subcircuits [margin::cards $text]]
    return [list [connections $subcircuits $cell $inputs] [probes $subcircuits $network]]
}

# Returns a dict of each gate and its probes below the cell's instance: the
# top nets i2, d and db, int, se and seb inside its comparator, in the
# schematic's or the extracted netlist's form, and plates, the nets of the
# plates on its I2. The cell must also hold I1, P and E2.
proc counter::probes {subcircuits network} {
    set cell [string tolower [dict get $network name]]
    if {![dict exists $subcircuits $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set body [lindex [dict get $subcircuits $cell] 1]
    foreach net {i1 p e2} {
        if {![margin::has_net $body $net]} {
            error "subcircuit $cell has no net [string toupper $net]"
        }
    }
    set result [dict create]
    foreach gate [dict get $network gates] {
        set name [dict get $gate name]
        set instance [dict get $gate instance]
        foreach net [list i2 d db] default [list i2_$name d_$name db_$name] {
            set top [string tolower [expr {[dict exists $gate $net] ? [dict get $gate $net] : $default}]]
            if {![margin::has_net $body $top]} {
                error "subcircuit $cell has no net [string toupper $top] of gate $name"
            }
            dict set result $name $net $top
        }
        foreach net {int se seb} {
            dict set result $name $net [margin::inner_probe $subcircuits $cell $instance $net]
        }
        set plates {}
        foreach plate [dict get $gate plates] {
            set net [string tolower [dict get $plate net]]
            if {![margin::has_net $body $net]} {
                error "subcircuit $cell has no net [string toupper $net] of a plate of gate $name"
            }
            lappend plates $net
        }
        dict set result $name plates $plates
    }
    return $result
}

# Measures of one evaluation

# Returns the deck's lines that let the difference and the output sum of each
# gate, once after the transient
proc counter::vectors_text {probes} {
    variable gates
    set text ""
    foreach gate $gates {
        dict with probes $gate {}
        append text "let dif_$gate = v(xdut.i1) - v(xdut.$i2)\n"
        append text "let sum_$gate = v(xdut.$d) + v(xdut.$db)\n"
    }
    return $text
}

# Returns the measures and the echo lines of evaluation index in the window
# {rise fall}. Each gate's line holds the rise of its INT, its latch enable
# (the earlier of SE rising and SEB falling), the least and greatest of
# V(I1) - V(I2) between them, V(I1) at INT and at the latch enable, V(I2) at
# the latch enable and late in the evaluation, the peaks of D and DB while E
# is high, and the time that D or DB rose. A second-layer gate also has a
# plate line for each plate on its I2, with the plate's level at INT, at the
# latch enable and late in the evaluation. The count line holds S0, S1 and S2
# before E falls, and the rises of E and E2.
proc counter::measures_text {index window probes vdd} {
    variable read_before_fall
    variable gates
    variable second_layer
    lassign $window rise fall
    set half [expr {$vdd / 2.0}]
    set from [seconds $rise]
    set late [seconds [expr {$fall - $read_before_fall}]]
    set text ""
    foreach gate $gates {
        dict with probes $gate {}
        set tag ${gate}_$index
        append text "meas tran tint$tag when v(xdut.$int)=$half rise=1 td=$from
meas tran tse$tag when v(xdut.$se)=$half rise=1 td=$from
meas tran tseb$tag when v(xdut.$seb)=$half fall=1 td=$from
let tle$tag = (tse$tag + tseb$tag - abs(tse$tag - tseb$tag)) / 2
meas tran dmin$tag min dif_$gate from=\$&tint$tag to=\$&tle$tag
meas tran dmax$tag max dif_$gate from=\$&tint$tag to=\$&tle$tag
meas tran ionint$tag find v(xdut.i1) at=\$&tint$tag
meas tran ionle$tag find v(xdut.i1) at=\$&tle$tag
meas tran itwole$tag find v(xdut.$i2) at=\$&tle$tag
meas tran itwolate$tag find v(xdut.$i2) at=$late
meas tran dpeak$tag max v(xdut.$d) from=$from to=[seconds $fall]
meas tran dbpeak$tag max v(xdut.$db) from=$from to=[seconds $fall]
meas tran tdec$tag when sum_$gate=$half rise=1 td=$from
echo gate $index $gate \$&tint$tag \$&tle$tag \$&dmin$tag \$&dmax$tag \$&ionint$tag \$&ionle$tag\
 \$&itwole$tag \$&itwolate$tag \$&dpeak$tag \$&dbpeak$tag \$&tdec$tag\n"
        if {$gate in $second_layer} {
            foreach net $plates {
                append text "meas tran pint${tag}_$net find v(xdut.$net) at=\$&tint$tag
meas tran ple${tag}_$net find v(xdut.$net) at=\$&tle$tag
meas tran plate${tag}_$net find v(xdut.$net) at=$late
echo plate $index $gate $net \$&pint${tag}_$net \$&ple${tag}_$net \$&plate${tag}_$net\n"
            }
        }
    }
    append text "meas tran sz$index find v(s0) at=$late
meas tran so$index find v(s1) at=$late
meas tran st$index find v(s2) at=$late
meas tran te$index when v(e)=$half rise=1 td=[seconds [expr {$rise - 0.5e-9}]]
meas tran tetwo$index when v(xdut.e2)=$half rise=1 td=$from
echo count $index \$&sz$index \$&so$index \$&st$index \$&te$index \$&tetwo$index\n"
    return $text
}

# Log lines

# Raises an error on the first line where ngspice reported an error or a
# failed measure
proc counter::check_log {log} {
    margin::check_log $log
}

# Reads the gate and count lines of a log for the given windows, with the
# gates in the given order in each. Returns a list, one element a window, of
# dicts {gates {NAME {field value ...} ...} count {field value ...}}. Every
# time must lie inside its own window, INT must rise before the latch
# enable, and the lines must come in order, one of each kind for each window.
proc counter::evaluations {log windows gates} {
    variable gate_fields
    variable count_fields
    set gate_lines [measure::lines $log gate [llength $gate_fields]]
    set count_lines [measure::lines $log count [llength $count_fields]]
    set expected [expr {[llength $windows] * [llength $gates]}]
    if {[llength $gate_lines] != $expected} {
        error "[llength $gate_lines] gate lines, not $expected"
    }
    if {[llength $count_lines] != [llength $windows]} {
        error "[llength $count_lines] count lines, not [llength $windows]"
    }
    set result {}
    set position 0
    set index 1
    foreach window $windows count_line $count_lines {
        lassign $window rise fall
        set records [dict create]
        foreach gate $gates {
            set line [lindex $gate_lines $position]
            incr position
            if {[lindex $line 0] ne $index || [lindex $line 1] ne $gate} {
                error "gate line '[lrange $line 0 1]' where '$index $gate' was expected"
            }
            set record [dict create]
            foreach field [lrange $gate_fields 2 end] value [lrange $line 2 end] {
                dict set record $field [measure::number $value "$field of gate $gate in evaluation $index"]
            }
            foreach field {tint tle tdecide} {
                set time [dict get $record $field]
                if {$time <= $rise || $time >= $fall} {
                    error "$field of gate $gate in evaluation $index at $time s lies outside E's high time\
                        from $rise to $fall s"
                }
            }
            if {[dict get $record tint] >= [dict get $record tle]} {
                error "gate $gate in evaluation $index: INT rose at [dict get $record tint] s, not before its\
                    latch enable at [dict get $record tle] s"
            }
            dict set records $gate $record
        }
        if {[lindex $count_line 0] ne $index} {
            error "count line [lindex $count_line 0] where $index was expected"
        }
        set values [dict create]
        foreach field [lrange $count_fields 1 end] value [lrange $count_line 1 end] {
            dict set values $field [measure::number $value "$field of evaluation $index"]
        }
        foreach field {te te2} {
            set time [dict get $values $field]
            if {$time < $rise || $time >= $fall} {
                error "$field of evaluation $index at $time s lies outside E's high time from $rise to $fall s"
            }
        }
        lappend result [dict create gates $records count $values]
        incr index
    }
    return $result
}

# Signed margin over the window

# The worst of V(I1) - V(I2) from INT to the latch enable, signed so that
# positive is correct: the least difference where the gate fires and the
# least of V(I2) - V(I1) where it does not
proc counter::signed_worst {dmin dmax fires} {
    set dmin [measure::number $dmin "least V(I1) - V(I2)"]
    set dmax [measure::number $dmax "greatest V(I1) - V(I2)"]
    if {$fires ni {0 1}} {
        error "the expected output '$fires' is not 0 or 1"
    }
    if {$dmin > $dmax} {
        error "the least difference $dmin V is above the greatest $dmax V"
    }
    return [expr {$fires ? $dmin : -$dmax}]
}

# Margins

# Takes the evaluations of counts 0 to n in order and returns a dict of min
# (least signed margin in volts), where ({gate count} of it), and margins
# (gate, then count, then its signed margin)
proc counter::margins {evaluations} {
    set least ""
    set table [dict create]
    set count 0
    foreach evaluation $evaluations {
        dict for {gate record} [dict get $evaluation gates] {
            set value [signed_worst [dict get $record dmin] [dict get $record dmax] [fires $gate $count]]
            dict set table $gate $count $value
            if {$least eq "" || $value < $least} {
                set least $value
                set where [list $gate $count]
            }
        }
        incr count
    }
    if {$least eq ""} {
        error "no evaluations to take the margin of"
    }
    return [dict create min $least where $where margins $table]
}

# Margin at the latch enable alone

# Returns {volts gate count}: the least signed V(I1) - V(I2) at each gate's
# latch enable, without the window before it
proc counter::least_at_latch {evaluations} {
    set least ""
    set count 0
    foreach evaluation $evaluations {
        dict for {gate record} [dict get $evaluation gates] {
            set difference [expr {[dict get $record i1le] - [dict get $record i2le]}]
            set value [signed_worst $difference $difference [fires $gate $count]]
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $gate $count]
            }
        }
        incr count
    }
    if {$least eq ""} {
        error "no evaluations to take the margin of"
    }
    return $least
}

# Output errors

# Returns the number of evaluations whose S2 S1 S0, read before E falls, are
# not the binary count, or sit between a tenth and nine tenths of the supply
proc counter::errors {evaluations vdd} {
    set errors 0
    set count 0
    foreach evaluation $evaluations {
        set values [dict get $evaluation count]
        set wrong 0
        foreach bit {2 1 0} {
            set level [dict get $values s$bit]
            if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
                set wrong 1
            } elseif {($level > 0.5 * $vdd) != (($count >> $bit) & 1)} {
                set wrong 1
            }
        }
        incr errors $wrong
        incr count
    }
    return $errors
}

# Losing output

# Returns {percent gate count}: the highest peak of the losing output over
# every gate and count, in percent of the supply. The losing output is the one
# of D and DB with the lower peak, whichever way the gate decided, since a
# completion that reads both high fires early either way; a wrong decision
# counts among the errors.
proc counter::losing {evaluations vdd} {
    set worst ""
    set count 0
    foreach evaluation $evaluations {
        dict for {gate record} [dict get $evaluation gates] {
            set peak [expr {min([dict get $record dpeak], [dict get $record dbpeak])}]
            set percent [expr {100.0 * $peak / $vdd}]
            if {$worst eq "" || $percent > [lindex $worst 0]} {
                set worst [list $percent $gate $count]
            }
        }
        incr count
    }
    if {$worst eq ""} {
        error "no evaluations to take the losing output of"
    }
    return $worst
}

# Latency

# Returns {seconds count}: the longest time from E's rise to the last rise of
# D or DB among the given gates, over every count
proc counter::latency {evaluations gates} {
    set worst ""
    set count 0
    foreach evaluation $evaluations {
        set start [dict get $evaluation count te]
        foreach gate $gates {
            set delay [expr {[dict get $evaluation gates $gate tdecide] - $start}]
            if {$delay <= 0} {
                error "gate $gate at count $count decided before E rose"
            }
            if {$worst eq "" || $delay > [lindex $worst 0]} {
                set worst [list $delay $count]
            }
        }
        incr count
    }
    if {$worst eq ""} {
        error "no evaluations to take the latency of"
    }
    return $worst
}

# Curve of V(I1)

# For each count, returns {at_int at_first at_second}: V(I1) at the rise of
# the first layer's INT (the earliest of its gates), at the first layer's
# latch enable and at the second layer's (the latest of each layer's gates)
proc counter::curve {evaluations first_layer second_layer} {
    set rows {}
    foreach evaluation $evaluations {
        set row {}
        foreach gates [list $first_layer $first_layer $second_layer] field {tint tle tle} value {i1int i1le i1le} \
                prefer {{a b} {expr {$a < $b}}} {
            set best ""
            foreach gate $gates {
                set record [dict get $evaluation gates $gate]
                set time [dict get $record $field]
                if {$best eq "" || ($field eq "tint" ? $time < $best : $time > $best)} {
                    set best $time
                    set level [dict get $record $value]
                }
            }
            lappend row $level
        }
        lappend rows $row
    }
    return $rows
}

# Unit step

# The rise of one column of the curve from count 0 to the last count, over
# that count
proc counter::unit_step {rows column} {
    set last [expr {[llength $rows] - 1}]
    if {$last < 1} {
        error "[llength $rows] counts are too few for a unit step"
    }
    set step [expr {([lindex $rows end $column] - [lindex $rows 0 $column]) / $last}]
    if {$step <= 0} {
        error "V(I1) did not rise from count 0 to count $last"
    }
    return $step
}

# Charge still to arrive

# Plate lines are {index gate net at_int at_latch late}. Returns a list, one
# element a window, of dicts of gate, then net, then {at_int at_latch late},
# for the given gates, each of which must have a line for each of its plates
# in every window.
proc counter::plate_levels {log windows plates} {
    set lines [measure::lines $log plate 6]
    set result {}
    set index 1
    foreach window $windows {
        set levels [dict create]
        foreach line $lines {
            lassign $line number gate net
            if {$number ne $index} {
                continue
            }
            if {![dict exists $plates $gate] || $net ni [dict get $plates $gate]} {
                error "plate line of '$gate $net' in evaluation $index, which is no plate of a second-layer gate"
            }
            if {[dict exists $levels $gate $net]} {
                error "two plate lines of $gate $net in evaluation $index"
            }
            set values {}
            foreach value [lrange $line 3 end] what {"at INT" "at the latch enable" "late"} {
                lappend values [measure::number $value "$net of $gate $what in evaluation $index"]
            }
            dict set levels $gate $net $values
        }
        dict for {gate nets} $plates {
            foreach net $nets {
                if {![dict exists $levels $gate $net]} {
                    error "no plate line of $gate $net in evaluation $index"
                }
            }
        }
        lappend result $levels
        incr index
    }
    set expected [tcl::mathop::+ {*}[lmap nets [dict values $plates] {llength $nets}]]
    if {[llength $lines] != $expected * [llength $windows]} {
        error "[llength $lines] plate lines, not [expr {$expected * [llength $windows]}]"
    }
    return $result
}

# Returns the charge still to arrive on an I2 at its gate's latch enable, in
# units of Cu VDD: the sum over its plates of each plate's capacitance times
# the swing still ahead of it, from its level at the latch enable to its level
# late in the evaluation. The plates are driven by logic that no latch event
# moves, so their late level is the level I2 was heading for, and the charge
# over Cu VDD is the shortfall of V(I2) over the unit step. Levels is a dict
# of net and {at_int at_latch late}, capacitances one of net and fF. With
# from "int", the swing is taken from INT instead, which gives the charge that
# arrives while the gate integrates.
proc counter::settle_units {levels capacitances unit vdd {from latch}} {
    set unit [measure::number $unit "unit"]
    set vdd [measure::number $vdd "supply"]
    if {$unit <= 0 || $vdd <= 0} {
        error "the unit of $unit fF or the supply of $vdd V is not positive"
    }
    if {$from ni {int latch}} {
        error "'$from' is neither int nor latch"
    }
    set charge 0.0
    dict for {net pair} $levels {
        if {![dict exists $capacitances $net]} {
            error "no capacitance of plate $net"
        }
        if {[llength $pair] != 3} {
            error "levels '$pair' of plate $net are not at INT, at the latch enable and late"
        }
        lassign $pair at_int at_latch late
        set start [expr {$from eq "int" ? $at_int : $at_latch}]
        set charge [expr {$charge + [dict get $capacitances $net] * ($late - $start)}]
    }
    return [expr {$charge / ($unit * $vdd)}]
}

# Returns {units gate count}: the largest charge still to arrive over the
# given gates and every count, by magnitude with its sign. Levels is the
# list that plate_levels returns, capacitances a dict of gate, net and fF.
# From lists the times to read it at, int or latch or both: the worst from
# INT to the latch enable is read at both, since the plates only rise and it
# then lies at INT.
proc counter::settle {levels gates capacitances unit vdd {from latch}} {
    if {[llength $from] == 0 || [llength [lsearch -all -inline -not -regexp $from {^(int|latch)$}]]} {
        error "'$from' names no time to read the charge at"
    }
    set worst ""
    set count 0
    foreach evaluation $levels {
        foreach gate $gates {
            foreach start $from {
                set units [settle_units [dict get $evaluation $gate] [dict get $capacitances $gate] $unit $vdd $start]
                if {$worst eq "" || abs($units) > abs([lindex $worst 0])} {
                    set worst [list $units $gate $count]
                }
            }
        }
        incr count
    }
    if {$worst eq ""} {
        error "no evaluations to take the settling of"
    }
    return $worst
}

# Returns the change of V(I2) from the latch enable to late in the
# evaluation, over the unit step. Unlike settle_units, it holds what the
# gate's own latch does to I2 after its latch enable.
proc counter::i2_units {i2late i2le step} {
    set i2late [measure::number $i2late "V(I2) late"]
    set i2le [measure::number $i2le "V(I2) at the latch enable"]
    set step [measure::number $step "unit step"]
    if {$step <= 0} {
        error "the unit step of $step V is not positive"
    }
    return [expr {($i2late - $i2le) / $step}]
}

# Margin of E2

# Returns {seconds count}: the least time from the last decision of the first
# layer (D or DB of its last gate rising) to the rise of E2, over every count.
# Negative where E2 rose first.
proc counter::e2_margin {evaluations first_layer} {
    set least ""
    set count 0
    foreach evaluation $evaluations {
        set last ""
        foreach gate $first_layer {
            set time [dict get $evaluation gates $gate tdecide]
            if {$last eq "" || $time > $last} {
                set last $time
            }
        }
        set value [expr {[dict get $evaluation count te2] - $last}]
        if {$least eq "" || $value < [lindex $least 0]} {
            set least [list $value $count]
        }
        incr count
    }
    if {$least eq ""} {
        error "no evaluations to take the margin of E2 from"
    }
    return $least
}

# Offset capacitor

# Returns the capacitance in F that a step of amplitude V puts as shift V on
# a node of total capacitance total F, with the capacitor's other plate
# following the node so that it adds no load of its own
proc counter::offset_capacitance {shift total amplitude} {
    foreach name {shift total amplitude} {
        set $name [measure::number [set $name] $name]
    }
    if {$shift <= 0 || $total <= 0 || $amplitude <= 0} {
        error "the shift, the node's capacitance and the step must be positive"
    }
    return [expr {$shift * $total / $amplitude}]
}

# Calibration

# Gathers what counter::calibrate reads from the evaluations of every count:
# V(I1) and V(I2) at each gate's latch enable, each gate's nominal plates from
# the network, and the first layer's decisions
proc counter::calibration_inputs {evaluations network} {
    variable gates
    variable first_layer
    set i1 [dict create]
    set i2 [dict create]
    foreach evaluation $evaluations {
        foreach gate $gates {
            dict lappend i1 $gate [dict get $evaluation gates $gate i1le]
            dict lappend i2 $gate [dict get $evaluation gates $gate i2le]
        }
    }
    set plates [dict create]
    foreach gate $gates {
        dict set plates $gate [plates $network $gate]
    }
    return [dict create i1 $i1 i2 $i2 plates $plates decisions [decisions $evaluations $first_layer]]
}

# Takes V(I1) at each gate's latch enable for counts 0 to 7 (a dict of gate
# and list), V(I2) at the same time (likewise), each gate's nominal plate
# capacitances (gate, then plate, in fF) and the decisions that g2, g4 and g6
# made at each count (gate and list of 0 or 1). Each level of I2 lands after
# calibration at the midpoint of V(I1) at the two counts that it separates:
# ONE of g_k between k - 1 and k, ONE of S1 between 1 and 2 and ONE with W4
# between 5 and 6, ONE of S0 between 0 and 1 and each further W between the
# next pair. A level is read as the mean of V(I2) at those two counts, or, where
# the first layer decided otherwise there, at every count whose decisions
# drive that level's plates, since a nominal gate near its threshold may decide
# wrongly. A plate's contribution is its level less the level below it, and it
# is scaled by the wanted step over that contribution, since the node's total
# capacitance stays fixed. Returns a dict of gate, then plate, then calibrated
# capacitance in fF.
proc counter::calibrate {i1 i2 plates decisions} {
    foreach gate {g2 g4 g6 s1 s0} {
        foreach what {i1 i2} {
            if {![dict exists [set $what] $gate] || [llength [dict get [set $what] $gate]] != 8} {
                error "V([string toupper $what]) of gate $gate is not 8 counts"
            }
        }
    }
    foreach gate {g2 g4 g6} {
        if {![dict exists $decisions $gate] || [llength [dict get $decisions $gate]] != 8} {
            error "the decisions of gate $gate are not 8 counts"
        }
        foreach decision [dict get $decisions $gate] {
            if {$decision ni {0 1}} {
                error "decision '$decision' of gate $gate is not 0 or 1"
            }
        }
    }

    # Plates in the order of the levels they add, each with the two counts
    # whose midpoint its level must reach and the first-layer decisions
    # that drive the level
    set plan {
        g2 {{ONE {1 2} {}}}
        g4 {{ONE {3 4} {}}}
        g6 {{ONE {5 6} {}}}
        s1 {{ONE {1 2} {g4 0}} {W4 {5 6} {g4 1}}}
        s0 {{ONE {0 1} {g2 0 g4 0 g6 0}} {W2 {2 3} {g2 1 g4 0 g6 0}} {W4 {4 5} {g2 1 g4 1 g6 0}}
            {W6 {6 7} {g2 1 g4 1 g6 1}}}
    }
    set result [dict create]
    foreach {gate levels} $plan {
        set below_level 0.0
        set below_target 0.0
        foreach level $levels {
            lassign $level plate counts pattern
            if {![dict exists $plates $gate $plate]} {
                error "gate $gate has no nominal capacitance of plate $plate"
            }
            set nominal [measure::number [dict get $plates $gate $plate] "capacitance of $plate of $gate"]

            # Counts whose decisions drive this level
            set matching {}
            for {set count 0} {$count < 8} {incr count} {
                set same 1
                dict for {driver value} $pattern {
                    if {[lindex [dict get $decisions $driver] $count] != $value} {
                        set same 0
                    }
                }
                if {$same} {
                    lappend matching $count
                }
            }
            set read [lmap count $counts {expr {$count in $matching ? $count : [continue]}}]
            if {[llength $read] == 0} {
                set read $matching
            }
            if {[llength $read] == 0} {
                error "gate $gate, plate $plate: no count gave the decisions '$pattern' of its level"
            }

            set values [lmap count $read {measure::number [lindex [dict get $i2 $gate] $count] "V(I2) of $gate"}]
            set measured [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
            set target [expr {([lindex [dict get $i1 $gate] [lindex $counts 0]] \
                + [lindex [dict get $i1 $gate] [lindex $counts 1]]) / 2.0}]
            set contribution [expr {$measured - $below_level}]
            set wanted [expr {$target - $below_target}]
            if {$contribution <= 0 || $wanted <= 0} {
                error "gate $gate, plate $plate: a step of [format %.4g $contribution] V on I2 cannot be scaled to\
                    [format %.4g $wanted] V"
            }
            dict set result $gate $plate [expr {$nominal * $wanted / $contribution}]
            set below_level $measured
            set below_target $target
        }
    }
    return $result
}

# First-layer decisions

# Returns a dict of each first-layer gate and its decision at each count, 1
# where D peaked above DB while E was high
proc counter::decisions {evaluations first_layer} {
    set result [dict create]
    foreach evaluation $evaluations {
        foreach gate $first_layer {
            set record [dict get $evaluation gates $gate]
            dict lappend result $gate [expr {[dict get $record dpeak] > [dict get $record dbpeak]}]
        }
    }
    return $result
}

# Stimulus

# Returns a PWL that starts at the first level and moves to each next level
# halfway through E's low time before the next window
proc counter::steps {levels windows} {
    variable edge
    variable low
    if {[llength $levels] != [llength $windows]} {
        error "[llength $levels] levels for [llength $windows] windows"
    }
    set level [lindex $levels 0]
    set points [list 0 $level]
    foreach next [lrange $levels 1 end] window [lrange $windows 1 end] {
        set change [expr {[lindex $window 0] - $low / 2.0}]
        lappend points [seconds $change] $level [seconds [expr {$change + $edge}]] $next
        set level $next
    }
    return "pwl([join $points { }])"
}

# Returns the sources of E, which rises and falls once in each window, and of
# each input, which takes the vector of each evaluation's count
proc counter::stimulus {counts windows inputs vdd} {
    variable edge
    set points [list 0 0]
    foreach window $windows {
        lassign $window rise fall
        lappend points [seconds $rise] 0 [seconds [expr {$rise + $edge}]] $vdd \
            [seconds $fall] $vdd [seconds [expr {$fall + $edge}]] 0
    }
    set text "ve e 0 pwl([join $points { }])\n"
    for {set bit 0} {$bit < $inputs} {incr bit} {
        set levels [lmap count $counts {expr {[lindex [vector $count $inputs] $bit] * $vdd}}]
        append text "va$bit a$bit 0 [steps $levels $windows]\n"
    }
    return $text
}

# Returns the whole deck of a run over the windows
proc counter::deck {title header netlist vdd sources ports cell windows probes} {
    set body "tran 10p [seconds [lindex $windows end 1]]\n[vectors_text $probes]"
    set index 0
    foreach window $windows {
        incr index
        append body [measures_text $index $window $probes $vdd]
    }
    return "* $title
.include \"$header\"
.include \"$netlist\"
vdd vdd 0 $vdd
vss vss 0 0
$sources
xdut $ports $cell
.control
set noaskquit
$body.endc
.end
"
}

# Runs

# Reads the option -jobs N from a command line. Returns {jobs arguments}, the
# number of ngspice runs at a time and the arguments without the option. The
# machine's core count stands where the option is absent.
proc counter::jobs_option {arguments} {
    set index [lsearch -exact $arguments -jobs]
    if {$index < 0} {
        if {[catch {exec nproc} jobs] || ![string is integer -strict [string trim $jobs]]} {
            error "nproc gave no core count for -jobs: $jobs"
        }
        return [list [string trim $jobs] $arguments]
    }
    set jobs [lindex $arguments $index+1]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs '$jobs' is not a positive number of runs"
    }
    return [list $jobs [lreplace $arguments $index $index+1]]
}

# Runs ngspice on each deck of a list in the deck's own folder, at most jobs
# at a time, and writes each log beside its deck with the extension .log.
# ngspice may exit non-zero or write to stderr after a deck that ran, so such
# a run is kept only if it echoed count lines, which read_runs then counts
# and checks. After a run fails no other starts, and once the runs under way
# have ended the error names every failed deck.
proc counter::run_all {paths jobs} {
    variable finished
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "'$jobs' is not a positive number of runs"
    }
    set finished {}
    set waiting $paths
    set active 0
    set failures {}
    while {[llength $waiting] || $active} {

        # Start runs up to the limit
        while {$active < $jobs && [llength $waiting] && ![llength $failures]} {
            set waiting [lassign $waiting path]
            if {[catch {start $path} problem]} {
                lappend failures $problem
            } else {
                incr active
            }
        }
        if {!$active} {
            break
        }

        # Wait for one to end
        vwait [namespace current]::finished
        foreach record $finished {
            lassign $record path status log
            incr active -1
            if {$status && ![regexp -line {^count } $log]} {
                lappend failures "ngspice failed on $path: [string range $log end-400 end]"
                continue
            }
            set channel [open [file rootname $path].log w]
            puts $channel $log
            close $channel
        }
        set finished {}
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

# Starts ngspice on one deck in the deck's folder
proc counter::start {path} {
    variable output
    set previous [pwd]
    set failed [catch {
        cd [file dirname $path]
        open |[list ngspice -b [file tail $path] 2>@1] r
    } channel]
    cd $previous
    if {$failed} {
        error "ngspice failed on $path: $channel"
    }
    fconfigure $channel -blocking 0
    set output($channel) ""
    fileevent $channel readable [list [namespace current]::collect $channel $path]
}

# Collects a run's output, and its exit status once it ends
proc counter::collect {channel path} {
    variable output
    variable finished
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log $output($channel)
    unset output($channel)
    if {$status && ![regexp {child process exited abnormally} $message]} {
        append log \n$message
    }
    lappend finished [list $path $status $log]
}

# Reads the log of each run from its folder, the deck's path with the
# extension .log, each run one evaluation in the given window. Returns a dict
# of evaluations, a list with one element a run as evaluations returns it,
# and levels, one element a run as plate_levels returns it for the given
# plates (empty where no plates are given). A missing, failed or garbled log
# raises an error that names it.
proc counter::read_runs {paths window gates {plates {}}} {
    set evaluations {}
    set levels {}
    foreach path $paths {
        set log_path [file rootname $path].log
        if {[catch {
            if {![file readable $log_path]} {
                error "the log can't be read"
            }
            set channel [open $log_path]
            set log [read $channel]
            close $channel
            check_log $log
            lappend evaluations {*}[evaluations $log [list $window] $gates]
            if {[dict size $plates]} {
                lappend levels {*}[plate_levels $log [list $window] $plates]
            }
        } problem]} {
            error "$log_path: $problem"
        }
    }
    return [dict create evaluations $evaluations levels $levels]
}
