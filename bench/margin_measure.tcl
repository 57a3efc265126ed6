# Margin bench arithmetic

# Procedures of the margin bench that read the netlist and the lines its
# ngspice run echoes, and turn them into figures. They hold no simulator
# state, so tests/test_margin.tcl drives them with written text. Every
# procedure raises an error on an input it can't read, and the bench then
# exits non-zero. They use the number and line readers of bench/measure.tcl.

namespace eval margin {
    # crtl_core decides 0.9 ns (typical) to 1.5 ns (slow) after E rises. E
    # stays high for 4 ns, as in the offset bench, so that a decision near
    # the threshold has slack to resolve. E stays low for 4 ns, which lets
    # the plates return, R reset I1 and I2, and EQ equalize the sense nodes
    # before the next rise. The first rise follows the DC operating point,
    # a settled equalize, after 2 ns.
    variable first_rise 2e-9
    variable high 4e-9
    variable low 4e-9
    variable edge 50e-12

    # Y and YB are read this long before E falls
    variable read_before_fall 0.1e-9
}

# Gate of a bench

# Reads the bench's command line, the network that gen/sumweigh wrote for the
# cell and signoff's environment. Returns a dict of cell, weights, threshold,
# vdd, folder and corner, or raises an error that the bench prints.
proc margin::setup {bench arguments} {
    global env
    if {[llength $arguments] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $arguments 0]]} {
        error "usage: tclsh bench/$bench.tcl CELL"
    }
    set cell [lindex $arguments 0]
    set network_file [file join build net $cell.tcl]
    if {![file readable $network_file]} {
        error "$network_file can't be read; run make to generate $cell"
    }
    if {[catch {apply {{path} {source $path; return $network}} $network_file} network]} {
        error "$network_file does not load: $network"
    }
    if {[catch {dict get $network weights} weights] || [catch {dict get $network threshold} threshold]} {
        error "$network_file holds no weights and threshold"
    }
    set fault [measure::environment_fault]
    if {$fault ne ""} {
        error $fault
    }
    if {[catch {measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"} vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD of '$env(SIGNOFF_VDD)' is not a positive supply"
    }
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
    return [dict create cell $cell weights $weights threshold $threshold vdd $vdd folder $env(SIGNOFF_DIR) corner $corner]
}

# Windows of E

# Returns {rise fall} of E for each of count evaluations, in seconds, with
# the first rise, the high time and the low time of timing or of this bench
proc margin::windows {count {timing {}}} {
    variable first_rise
    variable high
    variable low
    if {[llength $timing] == 3} {
        lassign $timing first_rise high low
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "'$count' is not a number of evaluations"
    }
    set windows {}
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {$first_rise + $index * ($high + $low)}]
        lappend windows [list $rise [expr {$rise + $high}]]
    }
    return $windows
}

# Input vectors

# Returns every vector of the given number of inputs in counting order, each
# a list of bits with A0 first, so that vector k has bit i of k on Ai.
proc margin::vectors {inputs} {
    if {![string is integer -strict $inputs] || $inputs < 1 || $inputs > 16} {
        error "'$inputs' is not a number of inputs from 1 to 16"
    }
    set vectors {}
    for {set index 0} {$index < (1 << $inputs)} {incr index} {
        set bits {}
        for {set bit 0} {$bit < $inputs} {incr bit} {
            lappend bits [expr {($index >> $bit) & 1}]
        }
        lappend vectors $bits
    }
    return $vectors
}

# Function

# Whether the gate fires for a vector, first bit A0
proc margin::fires {weights threshold bits} {
    if {[llength $weights] != [llength $bits]} {
        error "a vector of [llength $bits] bits for [llength $weights] weights"
    }
    set sum 0
    foreach weight $weights bit $bits {
        if {$bit ni {0 1}} {
            error "bit '$bit' of vector {$bits} is not 0 or 1"
        }
        incr sum [expr {$weight * $bit}]
    }
    return [expr {$sum >= $threshold}]
}

# Signed margin

# The gate fires when V(I1) is above V(I2), so the margin is V(I1) - V(I2)
# where it should fire and V(I2) - V(I1) where it should not. Positive is
# correct either way.
proc margin::signed {i1 i2 fires} {
    set i1 [measure::number $i1 "V(I1)"]
    set i2 [measure::number $i2 "V(I2)"]
    if {$fires ni {0 1}} {
        error "the expected output '$fires' is not 0 or 1"
    }
    return [expr {$fires ? $i1 - $i2 : $i2 - $i1}]
}

# Least margin of each input count

# Pairs is a list of {count margin}, one for each vector. Returns a dict of
# every count from 0 to inputs and its least margin. A count that no vector
# has, or a count out of that range, is an error.
proc margin::least_by_count {pairs inputs} {
    set margins [dict create]
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "'$pair' is not a count and a margin"
        }
        lassign $pair count value
        if {![string is integer -strict $count] || $count < 0 || $count > $inputs} {
            error "input count '$count' is not from 0 to $inputs"
        }
        dict lappend margins $count [measure::number $value "margin of count $count"]
    }
    set least [dict create]
    for {set count 0} {$count <= $inputs} {incr count} {
        if {![dict exists $margins $count]} {
            error "no vector has an input count of $count"
        }
        dict set least $count [measure::least [dict get $margins $count]]
    }
    return $least
}

# Output after the decision

# Returns 1 when Y disagrees with the function, or when Y and YB are not
# complementary, and 0 otherwise.
proc margin::wrong_output {y yb fires vdd} {
    if {[catch {measure::decision $y $yb $vdd} got]} {
        if {[string match "no decision*" $got]} {
            return 1
        }
        error "output: $got"
    }
    return [expr {$got != $fires}]
}

# Netlist cards

# Returns the netlist's cards as lists of lower-case words, with continuation
# lines joined and comment lines dropped.
proc margin::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set line [regsub {\s[;$].*$} $line ""]
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "the netlist starts with a continuation line"
            }
            lset cards end [concat [lindex $cards end] [regexp -all -inline {\S+} [string range $line 1 end]]]
            continue
        }
        lappend cards [regexp -all -inline {\S+} $line]
    }
    return $cards
}

# Subcircuits

# Returns a dict of each subcircuit's name and {ports cards}, from the
# cards of a netlist. The ports end at params: or at the first parameter,
# name=value or name = value.
proc margin::subcircuits {cards} {
    set found [dict create]
    set name ""
    foreach card $cards {
        set word [lindex $card 0]
        if {$word eq ".subckt"} {
            if {$name ne ""} {
                error "subcircuit [lindex $card 1] starts inside subcircuit $name"
            }
            set name [lindex $card 1]
            set ports {}
            foreach port [lrange $card 2 end] {
                if {[string index $port 0] eq "="} {
                    # Drops the name of a parameter written "name = value"
                    set ports [lrange $ports 0 end-1]
                    break
                }
                if {[string first = $port] >= 0 || $port eq "params:"} {
                    break
                }
                lappend ports $port
            }
            set body {}
        } elseif {$word eq ".ends"} {
            if {$name eq ""} {
                error ".ends outside a subcircuit"
            }
            dict set found $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $card
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $found
}

# Whether a net appears on any card of a subcircuit body
proc margin::has_net {body net} {
    foreach card $body {
        if {$net in [lrange $card 1 end]} {
            return 1
        }
    }
    return 0
}

# Probe of the core's latch enable

# Returns the path of the core's SE inside the cell, for a probe below the
# cell's own instance, as margin::inner_probe finds it for the instance
# xcore. A cell without I1 and I2 is an error.
proc margin::latch_enable_probe {subcircuits cell} {
    set cell [string tolower $cell]
    if {![dict exists $subcircuits $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set body [lindex [dict get $subcircuits $cell] 1]
    foreach net {i1 i2} {
        if {![has_net $body $net]} {
            error "subcircuit $cell has no net [string toupper $net]"
        }
    }
    return [inner_probe $subcircuits $cell xcore se]
}

# Probe of a net inside a subcell

# Returns instance.net where the cell holds an instance of a subcircuit that
# has the net (the schematic netlist), or instance_net where the cell holds
# that net itself (the flattened extracted netlist). A netlist with both or
# neither is an error.
proc margin::inner_probe {subcircuits cell instance net} {
    set cell [string tolower $cell]
    set instance [string tolower $instance]
    set net [string tolower $net]
    if {![dict exists $subcircuits $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set body [lindex [dict get $subcircuits $cell] 1]
    set flat [has_net $body ${instance}_$net]
    set hierarchical 0
    foreach card $body {
        if {[lindex $card 0] ne $instance} {
            continue
        }
        set words [lmap word [lrange $card 1 end] {expr {[string first = $word] >= 0 ? [continue] : $word}}]
        set model [lindex $words end]
        if {[dict exists $subcircuits $model] && [has_net [lindex [dict get $subcircuits $model] 1] $net]} {
            set hierarchical 1
        }
    }
    set upper [string toupper $net]
    if {$flat && $hierarchical} {
        error "subcircuit $cell has both a net ${instance}_$upper and an instance $instance with a net $upper,\
            so the probe is ambiguous"
    }
    if {$flat} {
        return ${instance}_$net
    }
    if {$hierarchical} {
        return $instance.$net
    }
    error "subcircuit $cell has neither an instance $instance of a subcircuit with a net $upper (schematic\
        netlist) nor a net ${instance}_$upper (flattened extracted netlist)"
}

# Connections of the cell

# Returns the bench's net for each port of the cell in the order of its
# .subckt line, the port's own name in lower case. The ports must be A0 to
# A(n-1), E, the outputs (Y and YB unless named), VDD and VSS, each once, in
# any order.
proc margin::connections {subcircuits cell inputs {outputs {y yb}}} {
    set cell [string tolower $cell]
    if {![dict exists $subcircuits $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set ports [lindex [dict get $subcircuits $cell] 0]
    set expected {}
    for {set index 0} {$index < $inputs} {incr index} {
        lappend expected a$index
    }
    lappend expected e {*}$outputs vdd vss
    if {[lsort $ports] ne [lsort $expected]} {
        error "subcircuit $cell has ports '[string toupper $ports]' where\
            '[string toupper $expected]' were expected in some order"
    }
    return $ports
}

# Log check

# Raises an error on the first line where ngspice reported an error or a
# failed measure. A failed measure leaves its result line short, which the
# line reader also catches.
proc margin::check_log {log} {
    if {[regexp -line {^\s*(Error|ERROR)\M.*$} $log problem]} {
        error "ngspice reported '[string trim $problem]'"
    }
    if {[regexp -line -nocase {^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!\s*$} $log problem]} {
        error "a measure failed: '[string trim $problem]'"
    }
}

# Evaluation lines

# Each line is {index tse i1 i2 y yb}: the time of SE's rise, V(I1) and V(I2)
# at that time, and Y and YB before E falls. There must be one line for each
# window {rise fall} of E, in order, and SE must rise inside its own window.
# Returns {tse i1 i2 y yb} of each evaluation, as numbers.
proc margin::evaluations {log windows} {
    set lines [measure::lines $log margin 6]
    if {[llength $lines] != [llength $windows]} {
        error "[llength $lines] evaluation lines, not [llength $windows]"
    }
    set result {}
    set expected 1
    foreach line $lines window $windows {
        lassign $line index tse i1 i2 y yb
        if {$index ne $expected} {
            error "evaluation line $index where $expected was expected"
        }
        set values {}
        foreach name {tse i1 i2 y yb} what {"SE rise" "V(I1) at SE" "V(I2) at SE" "Y" "YB"} {
            lappend values [measure::number [set $name] "$what of evaluation $index"]
        }
        lassign $window rise fall
        set tse [lindex $values 0]
        if {$tse <= $rise || $tse >= $fall} {
            error "SE of evaluation $index rose at $tse s, outside E's high time from $rise to $fall s"
        }
        lappend result $values
        incr expected
    }
    return $result
}

# Figures

# Takes the evaluations in counting order of vectors and returns a dict of
# the figures in volts: min (least signed margin of all), counts (least of
# each input count), least_vector, i1_all and i2_all (at SE with every input
# high), i1_none and i2_none (with every input low), and errors (evaluations whose output is wrong).
proc margin::figures {evaluations weights threshold vdd} {
    set vectors [vectors [llength $weights]]
    if {[llength $evaluations] != [llength $vectors]} {
        error "[llength $evaluations] evaluations for [llength $vectors] vectors"
    }
    set pairs {}
    set errors 0
    set least ""
    foreach values $evaluations bits $vectors {
        lassign $values tse i1 i2 y yb
        set due [fires $weights $threshold $bits]
        set value [signed $i1 $i2 $due]
        lappend pairs [list [tcl::mathop::+ {*}$bits] $value]
        incr errors [wrong_output $y $yb $due $vdd]
        if {$least eq "" || $value < $least} {
            set least $value
            set least_vector $bits
        }
    }
    lassign [lindex $evaluations 0] tse i1_none i2_none
    lassign [lindex $evaluations end] tse i1 i2
    return [dict create min $least least_vector $least_vector counts [least_by_count $pairs [llength $weights]] \
        i1_all $i1 i2_all $i2 i1_none $i1_none i2_none $i2_none errors $errors]
}
