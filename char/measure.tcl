# Characteriser arithmetic

# Procedures that turn the measures of the characteriser's ngspice runs into
# Liberty figures. They hold no simulator state, so tests/test_char.tcl
# drives them with written text. Each raises an error on an input it can't
# read, and the characteriser then stops without writing a library.

namespace eval char {}

# Measures

# Reads every "name = value" line that ngspice's meas prints, with the
# trig, targ, from or to times that may follow. A line for a name that was
# not asked for is ignored, a name asked for that is missing or not a number
# is an error, and so is any error or failed measure in the log. The
# optional names may fail or be missing, and are then left out.
proc char::measures {log names {optional {}}} {
    foreach line [split $log \n] {
        set mentioned ""
        regexp -nocase {measure\s+(\w+)} $line -> mentioned
        if {$mentioned eq ""} {
            regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)} $line -> mentioned
        }
        if {[lsearch -exact -nocase $optional $mentioned] >= 0} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR)\M} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
        if {[regexp -nocase {\mfailed!\s*$} $line]} {
            error "a measure failed: '[string trim $line]'"
        }
    }
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s+=\s+(\S+)(\s+\w+=\s*\S+)*\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set result {}
    foreach name [concat $names $optional] {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            if {$name in $optional} {
                continue
            }
            error "no measure $name in the log"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "measure $name is not a number: '$value'"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# Logic level

# Returns 1 above 90% of the supply, 0 below 10%, and x between them
proc char::level {value vdd} {
    if {![string is double -strict $value] || ![string is double -strict $vdd] || $vdd <= 0} {
        error "level of '$value' V with a supply of '$vdd' V"
    }
    if {$value > 0.9 * $vdd} {
        return 1
    }
    if {$value < 0.1 * $vdd} {
        return 0
    }
    return x
}

# Function and vectors

# The margin bench's readers of the gate function serve here too
source [file join [file dirname [file dirname [file normalize [info script]]]] bench margin_measure.tcl]

proc char::fires {weights threshold bits} {
    if {[llength $bits] == 0} {
        error "an empty vector"
    }
    return [margin::fires $weights $threshold $bits]
}

proc char::vectors {count} {
    return [margin::vectors $count]
}

# Liberty's condition for a state: inputs, then E, then the outputs
proc char::when {inputs bits enable state} {
    set terms {}
    foreach input $inputs bit $bits {
        lappend terms [expr {$bit ? $input : "!$input"}]
    }
    lappend terms [expr {$enable ? "E" : "!E"}]
    if {$state ne ""} {
        lappend terms [expr {$state ? "Y" : "!Y"}] [expr {$state ? "!YB" : "YB"}]
    }
    return [join $terms &]
}

# Slowest side state

# Takes {vector delay} pairs and returns the pair of the largest delay. On a
# tie the first one stays.
proc char::slowest {pairs} {
    if {[llength $pairs] == 0} {
        error "no delays to take the slowest of"
    }
    set best {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "'$pair' is not a vector and a delay"
        }
        lassign $pair vector delay
        if {![string is double -strict $delay] || $delay <= 0} {
            error "delay '$delay' of vector {$vector} is not a positive number"
        }
        if {$best eq "" || $delay > [lindex $best 1]} {
            set best [list $vector $delay]
        }
    }
    return $best
}

# Works

# Decides a try of a constraint or a pulse width as signoff does: every
# outcome as due, and each output change a single crossing no later than
# its reference delay by more than the push-out share. measures holds first
# and last crossings of Y (firstN, lastN) for each evaluation N whose outcome
# differs from the one before, rises the 50% times of E. With no reference,
# only the outcomes and glitches count. Returns {works delays}.
proc char::works {outcomes due measures rises reference pushout} {
    if {![judge $outcomes $due]} {
        return [list 0 {}]
    }
    set delays {}
    foreach index [range 1 [llength $due] 1] {
        if {[lindex $due $index] == [lindex $due $index-1]} {
            continue
        }
        if {![dict exists $measures first$index] || ![dict exists $measures last$index]} {
            return [list 0 {}]
        }
        if {abs([dict get $measures last$index] - [dict get $measures first$index]) > 1e-12} {
            return [list 0 {}]
        }
        set delay [expr {[dict get $measures first$index] - [lindex $rises $index]}]
        if {$reference ne "" && $delay > (1 + $pushout) * [dict get $reference $index]} {
            return [list 0 {}]
        }
        dict set delays $index $delay
    }
    return [list 1 $delays]
}

# A try passes when every evaluation gave its outcome. The first one runs
# from a settled start with normal times, so a wrong first outcome is a
# broken run, not a fail.
proc char::judge {outcomes due} {
    if {[llength $outcomes] != [llength $due]} {
        error "[llength $outcomes] outcomes for [llength $due] evaluations"
    }
    if {[lindex $outcomes 0] ne [lindex $due 0]} {
        error "the first evaluation gave Y = [lindex $outcomes 0] where the function is [lindex $due 0]"
    }
    foreach outcome $outcomes expected $due {
        if {$outcome ne $expected} {
            return 0
        }
    }
    return 1
}

proc char::range {start stop step} {
    set values {}
    for {set value $start} {$value < $stop} {incr value $step} {
        lappend values $value
    }
    return $values
}

# Sensitising side state

# Returns the other inputs' bits for which the pin decides the function, as a
# whole vector with the pin at 0, choosing the one whose sum lies closest to
# the threshold. An input that never decides is an error.
proc char::side_state {weights threshold pin} {
    set count [llength $weights]
    if {![string is integer -strict $pin] || $pin < 0 || $pin >= $count} {
        error "input $pin of a gate with $count inputs"
    }
    set best ""
    set distance ""
    foreach bits [vectors $count] {
        if {[lindex $bits $pin] != 0} {
            continue
        }
        set other [lreplace $bits $pin $pin 1]
        if {[fires $weights $threshold $bits] == [fires $weights $threshold $other]} {
            continue
        }
        set sum 0
        foreach weight $weights bit $bits {
            incr sum [expr {$weight * $bit}]
        }
        set gap [expr {abs(2 * $sum + [lindex $weights $pin] - 2 * $threshold)}]
        if {$best eq "" || $gap < $distance} {
            set best $bits
            set distance $gap
        }
    }
    if {$best eq ""} {
        error "input $pin never decides the function"
    }
    return $best
}

# Wire loads

# Sums the extracted netlist's capacitors (C cards) on each net, by lower-case
# name. MIM and device capacitance are not C cards and are not counted.
proc char::wire_loads {text} {
    set loads {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        set farads [spice_number $value]
        foreach net [list [string tolower $first] [string tolower $second]] {
            set sum [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0.0}]
            dict set loads $net [expr {$sum + $farads}]
        }
    }
    if {[dict size $loads] == 0} {
        error "the netlist has no capacitor cards"
    }
    return $loads
}

proc char::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number scale]} {
        error "'$text' is not a SPICE number"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# Returns, for each group of inputs of equal weight, the input whose nets
# carry the most wire capacitance. Each input's load is the sum over its pin
# net and its gate's own nets, named in nets as input -> list of nets. On a
# tie the first input stays.
proc char::heaviest {inputs weights nets loads} {
    set chosen {}
    set heaviest {}
    foreach input $inputs weight $weights {
        set load 0.0
        foreach net [dict get $nets $input] {
            set key [string tolower $net]
            if {![dict exists $loads $key]} {
                error "net $net of input $input has no wire capacitance in the netlist"
            }
            set load [expr {$load + [dict get $loads $key]}]
        }
        if {![dict exists $chosen $weight] || $load > [dict get $heaviest $weight]} {
            dict set chosen $weight $input
            dict set heaviest $weight $load
        }
    }
    return $chosen
}

# Bisection

# A search for the least passing value of a time that passes when long
# enough: a setup, a hold or a pulse width. It starts from a bracket whose
# upper end must pass and lower end must fail, both simulated first, then
# halves it a fixed number of steps. The state is {pass fail steps}.
proc char::bisection_start {pass fail steps} {
    foreach value [list $pass $fail] {
        if {![string is double -strict $value]} {
            error "bracket end '$value' is not a number"
        }
    }
    if {$pass <= $fail} {
        error "the passing end $pass of the bracket is not above the failing end $fail"
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "'$steps' is not a number of steps"
    }
    return [list $pass $fail $steps]
}

proc char::bisection_next {state} {
    lassign $state pass fail
    return [expr {($pass + $fail) / 2.0}]
}

proc char::bisection_step {state passed} {
    lassign $state pass fail steps
    if {$steps < 1} {
        error "the bisection has no steps left"
    }
    set middle [expr {($pass + $fail) / 2.0}]
    if {$passed} {
        set pass $middle
    } else {
        set fail $middle
    }
    return [list $pass $fail [expr {$steps - 1}]]
}

# Checks the bracket's two end runs before the steps
proc char::bisection_bracket {what pass_end passed fail_end failed} {
    if {!$passed} {
        error "$what fails even at [format %.3f [expr {$pass_end * 1e9}]] ns, the passing end of the search"
    }
    if {!$failed} {
        error "$what passes even at [format %.3f [expr {$fail_end * 1e9}]] ns, the failing end of the search"
    }
}

# Energy and capacitance

# Energy drawn from the supply over a window, less the leakage over it and
# the load's C V^2 where the edge charged the load. charge is the integral
# of the current into the supply source, which is negative while the source
# delivers.
proc char::switching_energy {charge vdd window leakage_watts load_farads} {
    foreach {name value} [list charge $charge vdd $vdd window $window leakage $leakage_watts load $load_farads] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    if {$vdd <= 0 || $window <= 0 || $load_farads < 0} {
        error "supply $vdd V, window $window s and load $load_farads F must be positive"
    }
    return [expr {-$charge * $vdd - $leakage_watts * $window - $load_farads * $vdd * $vdd}]
}

# Input capacitance from the charge that the source delivered over an edge.
# A rising edge draws charge out of the source, which ngspice reports as a
# negative current, so the sign is taken from the edge.
proc char::capacitance {charge swing edge} {
    if {![string is double -strict $charge] || ![string is double -strict $swing] || $swing <= 0} {
        error "charge '$charge' C over a swing of '$swing' V"
    }
    switch -- $edge {
        rise { set farads [expr {-$charge / $swing}] }
        fall { set farads [expr {$charge / $swing}] }
        default { error "edge '$edge' is neither rise nor fall" }
    }
    if {$farads <= 0} {
        error "an input $edge drew [format %.3g $charge] C, which is no capacitance"
    }
    return $farads
}

# Largest load

# Returns the largest load at which no transition of the tables exceeds the
# limit, by straight lines between the grid's loads, or the grid's last load
# when none does. Each table is a list of rows, one an input transition, of
# values at the loads. A limit passed already at the first load is an error.
proc char::max_load {loads tables limit} {
    if {![string is double -strict $limit] || $limit <= 0} {
        error "limit '$limit' is not a positive number"
    }
    if {[llength $tables] == 0} {
        error "no transition tables"
    }
    set worst {}
    foreach load $loads {
        if {![string is double -strict $load]} {
            error "load '$load' is not a number"
        }
        lappend worst -Inf
    }
    foreach table $tables {
        foreach row $table {
            if {[llength $row] != [llength $loads]} {
                error "a row of [llength $row] values for [llength $loads] loads"
            }
            set index 0
            foreach value $row {
                if {![string is double -strict $value] || $value <= 0} {
                    error "transition '$value' is not a positive number"
                }
                lset worst $index [expr {max([lindex $worst $index], $value)}]
                incr index
            }
        }
    }
    if {[lindex $worst 0] > $limit} {
        error "the transition is [lindex $worst 0] already at the first load, above the limit of $limit"
    }
    foreach load $loads value $worst index [range 0 [llength $loads] 1] {
        if {$value > $limit} {
            set lighter [lindex $loads $index-1]
            set below [lindex $worst $index-1]
            return [expr {$lighter + ($limit - $below) / ($value - $below) * ($load - $lighter)}]
        }
    }
    return [lindex $loads end]
}
