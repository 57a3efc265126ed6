# Model window bench arithmetic

# Procedures of the model window bench that read the Liberty limits, turn the
# characteriser's waveforms into a Verilog testbench and compare the model's
# outputs with the gate's. They hold no simulator state, so
# tests/test_model_window.tcl drives them with written text. Every procedure
# raises an error on an input it can't read, and the bench then exits
# non-zero.

namespace eval model_window {
    # E and the inputs switch in 50 ps from 20% to 80%, and Y and YB each
    # carry 10 fF, the characteriser's settings for its constraints
    variable slew 50e-12
    variable load 10e-15

    # Runs that go at once, one thread each
    variable jobs 3
}

# Liberty limits

# Returns the setup and hold of a pin to E as a dict {setup {rise fall} hold
# {rise fall}} in seconds, from parsed Liberty (liberty::read) in ns
proc model_window::limits {groups cell pin} {
    set library [lindex $groups 0]
    if {[catch {liberty::attribute $library time_unit} unit] || $unit ne "1ns"} {
        error "library [lindex $library 1] does not give its times in 1ns"
    }
    set pin_group [liberty::child [liberty::child $library cell $cell] pin $pin]
    set limits {}
    foreach {kind type} {setup setup_rising hold hold_rising} {
        set found {}
        foreach timing [liberty::children $pin_group timing] {
            if {![catch {liberty::attribute $timing related_pin} related] && $related eq "E"
                    && ![catch {liberty::attribute $timing timing_type} given] && $given eq $type} {
                lappend found $timing
            }
        }
        if {[llength $found] != 1} {
            error "pin $pin of $cell has [llength $found] $type arcs from E, not one"
        }
        set pair {}
        foreach edge {rise fall} {
            set values [liberty::values [liberty::child [lindex $found 0] ${edge}_constraint scalar]]
            if {[llength $values] != 1} {
                error "the ${edge}_constraint of the $type arc of $cell/$pin holds [llength $values] values, not one"
            }
            lappend pair [expr {[lindex $values 0] * 1e-9}]
        }
        dict set limits $kind $pair
    }
    return $limits
}

# A limit moved half its size into the legal side. A setup or a hold grows,
# so the change comes earlier than the setup allows or later than the hold.
proc model_window::inside {limit} {
    if {![string is double -strict $limit]} {
        error "limit '$limit' is not a number"
    }
    return [expr {$limit + abs($limit) / 2.0}]
}

# Digital waveforms

# Turns a piecewise-linear wave {time level ...} into its start level and
# its crossings of half the supply, {start {{time level} ...}}, each time
# interpolated on its segment
proc model_window::steps {wave vdd} {
    if {[llength $wave] < 2 || [llength $wave] % 2} {
        error "the wave {$wave} is not pairs of time and level"
    }
    foreach value $wave {
        if {![string is double -strict $value]} {
            error "'$value' in the wave {$wave} is not a number"
        }
    }
    set half [expr {$vdd / 2.0}]
    lassign $wave time level
    set state [expr {$level > $half}]
    set start $state
    set steps {}
    foreach {next value} [lrange $wave 2 end] {
        if {$next < $time} {
            error "the wave goes back from $time s to $next s"
        }
        set rises [expr {$value > $half}]
        if {$rises != $state} {
            set crossing [expr {$time + ($next - $time) * ($half - $level) / ($value - $level)}]
            lappend steps [list $crossing $rises]
            set state $rises
        }
        set time $next
        set level $value
    }
    return [list $start $steps]
}

# Testbench

# Writes a Verilog testbench that drives the model with the 50% crossings of
# the timeline of char::timeline and prints "model INDEX Y YB" at each of its
# reads. Times are written to the femtosecond, so the model's own timescale
# sets the resolution of its delays alone.
proc model_window::testbench {cell inputs timeline vdd} {
    foreach key {enable inputs reads} {
        if {![dict exists $timeline $key]} {
            error "the timeline has no $key"
        }
    }
    if {[llength [dict get $timeline inputs]] != [llength $inputs]} {
        error "the timeline drives [llength [dict get $timeline inputs]] inputs, not [llength $inputs]"
    }

    # Events by time
    set events {}
    set starts {}
    lassign [steps [dict get $timeline enable] $vdd] start changes
    lappend starts "E = $start;"
    foreach change $changes {
        lappend events [list {*}$change E]
    }
    foreach input $inputs wave [dict get $timeline inputs] {
        lassign [steps $wave $vdd] start changes
        lappend starts "$input = $start;"
        foreach change $changes {
            lappend events [list {*}$change $input]
        }
    }
    set index 0
    foreach read [dict get $timeline reads] {
        lappend events [list $read $index read]
        incr index
    }

    # Statements at their times, from femtosecond counts so that no
    # rounding builds up
    set ports [lmap port [concat $inputs E Y YB] {format ".%s(%s)" $port $port}]
    set lines [list "// model window testbench of $cell" "" "`timescale 1ns/1fs" "" "module model_window_bench;" \
        "    reg [join [concat $inputs E] {, }];" "    wire Y, YB;" "" "    $cell dut ([join $ports {, }]);" "" \
        "    initial begin"]
    foreach statement $starts {
        lappend lines "        $statement"
    }
    set now 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event time value name
        set at [expr {round($time * 1e15)}]
        set wait [format %.6f [expr {($at - $now) * 1e-6}]]
        set now $at
        if {$name eq "read"} {
            lappend lines "        #$wait \$display(\"model $value %b %b\", Y, YB);"
        } else {
            lappend lines "        #$wait $name = $value;"
        }
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    return "[join $lines \n]\n"
}

# Model output

# Returns {y yb} of each read from the lines the testbench printed, in
# order, each 0, 1, x or z
proc model_window::model_reads {output count} {
    set reads {}
    foreach line [split $output \n] {
        if {![regexp {^model\M} $line]} {
            continue
        }
        if {![regexp {^model (\d+) ([01xzXZ]) ([01xzXZ])$} [string trim $line] -> index y yb]} {
            error "garbled model line: $line"
        }
        if {$index != [llength $reads]} {
            error "model read $index where [llength $reads] was expected"
        }
        lappend reads [list [string tolower $y] [string tolower $yb]]
    }
    if {[llength $reads] != $count} {
        error "[llength $reads] model reads, not $count"
    }
    return $reads
}

# Comparison

# Compares the gate's outputs at each read, levels from char::level, with
# the model's, and returns the reads that differ as {index output gate
# model}. An undecided level of the gate or an unknown one of the model
# differs from everything.
proc model_window::differences {gate model} {
    if {[llength $gate] != [llength $model]} {
        error "[llength $gate] gate reads against [llength $model] model reads"
    }
    set found {}
    set index 0
    foreach circuit $gate verilog $model {
        if {[llength $circuit] != 2 || [llength $verilog] != 2} {
            error "read $index is not a pair of Y and YB"
        }
        foreach output {Y YB} level $circuit value $verilog {
            if {$level ni {0 1 x}} {
                error "the gate's $output at read $index is '$level', not 0, 1 or x"
            }
            if {$level eq "x" || $value ne $level} {
                lappend found [list $index $output $level $value]
            }
        }
        incr index
    }
    return $found
}
