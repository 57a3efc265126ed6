# Verilog model writer

# Writes the functional model of a threshold gate: a positive-edge flip-flop
# clocked by E whose next state is the weighted sum of the inputs at or above
# the threshold. Y is unknown until the first rising edge of E, and an input
# that is not 0 or 1 when it is taken makes Y unknown. With Liberty files, the
# model gets a specify block whose delays, setup, hold and pulse widths are
# the first file's, and takes its inputs after E at an instant inside the
# setup and hold window of every file.

namespace eval verilog {
    # Grid point of the delay tables that the specify block takes: the
    # middle transition of E and the middle load
    variable slew_index 1
    variable load_index 1
}

# Timing from Liberty

# Reads the cell's figures from parsed Liberty (liberty::read) and returns a
# dict: the library's name, delays {OUTPUT {rise fall}}, checks {INPUT {setup hold}} with the
# larger of the rise and fall constraints, window {after before} with the
# latest instant after E at which any input may still change and the
# earliest at which one may change again, and widths {high low}, all in ns.
proc verilog::timing {groups name inputs} {
    variable slew_index
    variable load_index
    set library [lindex $groups 0]
    set cell [liberty::child $library cell $name]
    set template [liberty::child $library lu_table_template delay_template]
    set columns [llength [regexp -all -inline {[^\s,]+} [liberty::attribute $template index_2]]]
    set rows [llength [regexp -all -inline {[^\s,]+} [liberty::attribute $template index_1]]]
    if {$slew_index >= $rows || $load_index >= $columns} {
        error "the delay template of $name has no point ($slew_index, $load_index)"
    }
    set point [expr {$slew_index * $columns + $load_index}]

    set delays {}
    foreach output {Y YB} {
        set arc [arc [liberty::child $cell pin $output] E rising_edge]
        set pair {}
        foreach kind {cell_rise cell_fall} {
            set values [liberty::values [liberty::child $arc $kind delay_template]]
            if {[llength $values] != $rows * $columns} {
                error "$kind of $name/$output holds [llength $values] values, not [expr {$rows * $columns}]"
            }
            lappend pair [lindex $values $point]
        }
        dict set delays $output $pair
    }

    set checks {}
    set after {}
    set before {}
    foreach input $inputs {
        set pin [liberty::child $cell pin $input]
        set pair {}
        foreach type {setup_rising hold_rising} {
            set arc [arc $pin E $type]
            set values {}
            foreach kind {rise_constraint fall_constraint} {
                lappend values {*}[liberty::values [liberty::child $arc $kind scalar]]
            }
            lappend pair [tcl::mathfunc::max {*}$values]
            if {$type eq "setup_rising"} {
                lappend after {*}[lmap value $values {expr {-$value}}]
            } else {
                lappend before {*}$values
            }
        }
        dict set checks $input $pair
    }
    set window [list [tcl::mathfunc::max {*}$after] [tcl::mathfunc::min {*}$before]]

    set arc [arc [liberty::child $cell pin E] E min_pulse_width]
    set widths [list [liberty::values [liberty::child $arc rise_constraint scalar]] \
        [liberty::values [liberty::child $arc fall_constraint scalar]]]
    return [dict create library [lindex $library 1] delays $delays checks $checks window $window widths $widths]
}

# Instant of sampling

# Returns the time after E, in ns, at which the model takes its inputs: the
# middle of the part of the window that every corner's timing leaves, and
# not before E. A change inside the setup of any corner is then taken, and
# one after the hold of any corner is not.
proc verilog::sample {timings} {
    if {[llength $timings] == 0} {
        error "no Liberty timing to take the instant of sampling from"
    }
    set after {}
    set before {}
    foreach timing $timings {
        lassign [dict get $timing window] latest earliest
        lappend after $latest
        lappend before $earliest
    }
    set after [tcl::mathfunc::max {*}$after]
    set before [tcl::mathfunc::min {*}$before]
    set instant [expr {max(0.0, ($after + $before) / 2.0)}]
    if {$after >= $before || $instant >= $before} {
        error [format "no instant after E lies inside every corner's window: inputs may change until %.3f ns and again from %.3f ns" \
            $after $before]
    }
    return $instant
}

# The timing group of a pin with the related pin and type
proc verilog::arc {pin related type} {
    foreach timing [liberty::children $pin timing] {
        if {[liberty::attribute $timing related_pin] eq $related && [liberty::attribute $timing timing_type] eq $type} {
            return $timing
        }
    }
    error "pin [lindex $pin 1] has no $type arc from $related"
}

proc verilog::specify {timing} {
    set lines [list "" "    // Timing of library [dict get $timing library], delays at the middle of its grid" "    specify"]
    dict for {output pair} [dict get $timing delays] {
        lappend lines [format "        (E => %s) = (%.3f, %.3f);" $output {*}$pair]
    }
    dict for {input pair} [dict get $timing checks] {
        lappend lines [format "        \$setuphold(posedge E, %s, %.3f, %.3f);" $input {*}$pair]
    }
    lassign [dict get $timing widths] high low
    lappend lines [format "        \$width(posedge E, %.3f);" $high] [format "        \$width(negedge E, %.3f);" $low] \
        "    endspecify"
    return $lines
}

# The model takes its inputs sample ns after the rising edge of E, or at the
# edge when sample is empty
proc verilog::text {network source {timing {}} {sample {}}} {
    set name [dict get $network name]
    set inputs [dict get $network inputs]
    set lines [list \
        "// $name functional model" \
        "// Generated by gen/verilog.tcl for $source. Edit the parameters, not this file." \
        "" \
        "`timescale 1ns/1ps" \
        "" \
        "module $name ([join [concat $inputs E Y YB] {, }]);" \
        "    input [join [concat $inputs E] {, }];" \
        "    output Y, YB;" \
        "" \
        "    reg state;" \
        "    integer sum;" \
        "" \
        "    // Weighted sum at the rising edge of E" \
        "    always @(posedge E) begin"]
    if {$sample ne ""} {
        set lines [lreplace $lines end-1 end-1 \
            [format "    // Weighted sum %.3f ns after the rising edge of E, inside every corner's setup and hold window" $sample]]
        lappend lines [format "        #%.3f;" $sample]
    }
    lappend lines "        sum = 0;"
    foreach input $inputs weight [dict get $network weights] {
        set sign [expr {$weight < 0 ? "-" : "+"}]
        lappend lines "        sum = sum $sign [expr {abs($weight)}] * $input;"
    }
    lappend lines \
        "        if (^{[join $inputs {, }]} === 1'bx)" \
        "            state <= 1'bx;" \
        "        else" \
        "            state <= (sum >= [dict get $network threshold]);" \
        "    end" \
        "" \
        "    assign Y = state;" \
        "    assign YB = ~state;"
    if {$timing ne ""} {
        lappend lines {*}[specify $timing]
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

proc verilog::write {network source path {timing {}} {sample {}}} {
    file mkdir [file dirname $path]
    set scratch $path.[pid]
    set channel [open $scratch w]
    puts -nonewline $channel [text $network $source $timing $sample]
    close $channel
    file rename -force $scratch $path
    puts "verilog: wrote $path"
}

# Enable drivers

# Reads A to E and A to EB of a driver from parsed Liberty at the middle
# transition of the grid and the design load, and returns a dict: the
# library's name and delays {OUTPUT {rise fall}} in ns.
proc verilog::driver_timing {groups name} {
    variable slew_index
    set library [lindex $groups 0]
    set cell [liberty::child $library cell $name]
    set template [liberty::child $library lu_table_template driver_template]
    set slews [regexp -all -inline {[^\s,]+} [liberty::attribute $template index_1]]
    set loads [regexp -all -inline {[^\s,]+} [liberty::attribute $template index_2]]
    set column [lsearch -exact [lmap load $loads {expr {abs($load - $liberty::design_load) < 1e-9}}] 1]
    if {$column < 0 || $slew_index >= [llength $slews]} {
        error "the driver template of $name holds no point at slew index $slew_index and $liberty::design_load pF"
    }
    set point [expr {$slew_index * [llength $loads] + $column}]
    set delays {}
    foreach output {E EB} {
        set arc [arc [liberty::child $cell pin $output] A combinational]
        set pair {}
        foreach kind {cell_rise cell_fall} {
            set values [liberty::values [liberty::child $arc $kind driver_template]]
            if {[llength $values] != [llength $slews] * [llength $loads]} {
                error "$kind of $name/$output holds [llength $values] values, not [expr {[llength $slews] * [llength $loads]}]"
            }
            lappend pair [lindex $values $point]
        }
        dict set delays $output $pair
    }
    return [dict create library [lindex $library 1] slew [lindex $slews $slew_index] load [lindex $loads $column] delays $delays]
}

proc verilog::driver_text {name source timing} {
    set lines [list \
        "// $name functional model" \
        "// Generated by gen/driver.tcl from $source. Edit the writer or the characteriser, not this file." \
        "" \
        "`timescale 1ns/1ps" \
        "" \
        "module $name (A, E, EB);" \
        "    input A;" \
        "    output E, EB;" \
        "" \
        "    buf (E, A);" \
        "    not (EB, A);" \
        "" \
        "    // Timing of library [dict get $timing library], delays at [dict get $timing slew] ns on A and [dict get $timing load] pF" \
        "    specify"]
    dict for {output pair} [dict get $timing delays] {
        lappend lines [format "        (A => %s) = (%.3f, %.3f);" $output {*}$pair]
    }
    lappend lines "    endspecify" "endmodule"
    return "[join $lines \n]\n"
}
