# Datasheet tables from Liberty

# Usage: tclsh char/datasheet.tcl [-drivers] OUT.rst LIBERTY ...
#
# Writes reStructuredText tables of the threshold gates' timing, constraints,
# capacitance, energy and leakage, one column a corner, read from the Liberty
# files that char/characterise.tcl wrote. doc/crtl_tg.rst includes the file.
# With -drivers, the tables are the enable drivers' instead, for doc/enbuf.rst.

set here [file dirname [file normalize [info script]]]
source [file join $here liberty.tcl]
source [file join [file dirname $here] gen verilog.tcl]

namespace eval datasheet {}

proc datasheet::fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc datasheet::table {title header rows} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1" ""]
    set first 1
    foreach row [concat [list $header] $rows] {
        set mark "   * - "
        foreach cell $row {
            lappend lines "$mark$cell"
            set mark "     - "
        }
    }
    return [join $lines \n]
}

# Figures of one cell in one library
proc datasheet::figures {library name} {
    set cell [liberty::child $library cell $name]
    set inputs {}
    foreach pin [liberty::children $cell pin] {
        if {[liberty::attribute $pin direction] eq "input" && [lindex $pin 1] ne "E"} {
            lappend inputs [lindex $pin 1]
        }
    }
    set timing [verilog::timing [list $library] $name $inputs]

    # Slews at the middle of the grid
    set slews {}
    foreach output {Y YB} {
        set arc [verilog::arc [liberty::child $cell pin $output] E rising_edge]
        foreach kind {rise_transition fall_transition} {
            set values [liberty::values [liberty::child $arc $kind delay_template]]
            dict set slews $output $kind [lindex $values [expr {[llength $values] / 2}]]
        }
    }

    # Setup and hold over every input and edge
    set setup {}
    set hold {}
    foreach input $inputs {
        lassign [dict get $timing checks $input] one two
        lappend setup $one
        lappend hold $two
    }

    # Capacitance, energy and leakage
    set pin [liberty::child $cell pin E]
    set capacitance_e [liberty::attribute $pin capacitance]
    set power [lindex [liberty::children $pin internal_power] 0]
    set energy_e [expr {[liberty::values [liberty::child $power rise_power scalar]] + [liberty::values [liberty::child $power fall_power scalar]]}]
    set capacitance_a {}
    set energy_a {}
    foreach input $inputs {
        set pin [liberty::child $cell pin $input]
        lappend capacitance_a [liberty::attribute $pin capacitance]
        foreach power [liberty::children $pin internal_power] {
            set when [liberty::attribute $power when]
            dict lappend energy_a $when [expr {[liberty::values [liberty::child $power rise_power scalar]] \
                + [liberty::values [liberty::child $power fall_power scalar]]}]
        }
    }
    foreach when {E !E} {
        if {![dict exists $energy_a $when]} {
            error "no input energy when $when"
        }
    }
    set high {}
    set low {}
    foreach group [liberty::children $cell leakage_power] {
        set when [liberty::attribute $group when]
        set value [liberty::attribute $group value]
        if {[regexp {(^|&)E(&|$)} $when]} {
            lappend high $value
        } else {
            lappend low $value
        }
    }
    return [dict create timing $timing slews $slews setup [tcl::mathfunc::max {*}$setup] hold [tcl::mathfunc::max {*}$hold] \
        capacitance_e $capacitance_e capacitance_a [tcl::mathfunc::max {*}$capacitance_a] energy_e $energy_e \
        energy_high [tcl::mathfunc::max {*}[dict get $energy_a E]] energy_low [tcl::mathfunc::max {*}[dict get $energy_a !E]] \
        leakage_high [mean $high] leakage_low [mean $low]]
}

# Figures of one enable driver in one library, at the middle transition of
# the grid and the design load
proc datasheet::driver_figures {library name} {
    set cell [liberty::child $library cell $name]
    set timing [verilog::driver_timing [list $library] $name]
    set template [liberty::child $library lu_table_template driver_template]
    set loads [regexp -all -inline {[^\s,]+} [liberty::attribute $template index_2]]
    set point [expr {$verilog::slew_index * [llength $loads] + [lsearch -exact $loads [dict get $timing load]]}]
    set figures [dict create timing $timing area [liberty::attribute $cell area] energy 0.0]
    foreach output {E EB} {
        set pin [liberty::child $cell pin $output]
        set arc [verilog::arc $pin A combinational]
        foreach kind {rise_transition fall_transition} {
            dict set figures slews $output $kind [lindex [liberty::values [liberty::child $arc $kind driver_template]] $point]
        }
        dict set figures max_capacitance_[string tolower $output] [liberty::attribute $pin max_capacitance]

        # Both outputs share each edge's energy
        set power [lindex [liberty::children $pin internal_power] 0]
        if {$power eq ""} {
            error "$output has no internal power"
        }
        foreach kind {rise_power fall_power} {
            dict set figures energy [expr {[dict get $figures energy] + [liberty::values [liberty::child $power $kind scalar]]}]
        }
    }
    dict set figures capacitance_a [liberty::attribute [liberty::child $cell pin A] capacitance]
    foreach group [liberty::children $cell leakage_power] {
        dict set figures leakage,[liberty::attribute $group when] [liberty::attribute $group value]
    }
    foreach when {!A A} {
        if {![dict exists $figures leakage,$when]} {
            error "no leakage state $when"
        }
    }
    return $figures
}

proc datasheet::driver_tables {names corners figures} {
    set header [list cell {*}$corners]
    set rows {}
    foreach name $names {
        foreach output {E EB} {
            foreach edge {rise fall} index {0 1} {
                set row [list "$name, A to $output, $output $edge (ns)"]
                foreach corner $corners {
                    lappend row [format %.3f [lindex [dict get $figures $name $corner timing delays $output] $index]]
                }
                lappend rows $row
            }
        }
        foreach output {E EB} {
            foreach kind {rise_transition fall_transition} edge {rise fall} {
                set row [list "$name, $output $edge transition (ns)"]
                foreach corner $corners {
                    lappend row [format %.3f [dict get $figures $name $corner slews $output $kind]]
                }
                lappend rows $row
            }
        }
    }
    set first [dict get $figures [lindex $names 0] [lindex $corners 0] timing]
    set sections [list [table "Delay from 50% of A to 50% of the output and output transition, 20% to 80%,\
        at [dict get $first slew] ns on A and [format %g [expr {[dict get $first load] * 1000}]] fF on E and EB" $header $rows]]

    set rows {}
    foreach name $names {
        foreach {label key scale format} {
            "largest load on E (fF)" max_capacitance_e 1000 %.0f
            "largest load on EB (fF)" max_capacitance_eb 1000 %.0f
            "A capacitance (fF)" capacitance_a 1000 %.2f
            "energy of a rise and a fall of A (fJ)" energy 1000 %.1f
            "leakage, A low (nW)" leakage,!A 1e-3 %.2f
            "leakage, A high (nW)" leakage,A 1e-3 %.2f
            "area (um2)" area 1 %.2f
        } {
            set row [list "$name, $label"]
            foreach corner $corners {
                lappend row [format $format [expr {[dict get $figures $name $corner $key] * $scale}]]
            }
            lappend rows $row
        }
    }
    lappend sections [table "Load, capacitance, energy, leakage and area" $header $rows]
    return $sections
}

proc datasheet::mean {values} {
    if {[llength $values] == 0} {
        error "no leakage states to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

proc datasheet::main {arguments} {
    set drivers [expr {[lindex $arguments 0] eq "-drivers"}]
    if {$drivers} {
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] < 2} {
        fail "usage: tclsh char/datasheet.tcl \[-drivers\] OUT.rst LIBERTY ..."
    }
    set arguments [lassign $arguments out]
    set libraries {}
    set corners {}
    set names {}
    foreach path $arguments {
        if {![file readable $path]} {
            fail "$path can't be read"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        if {[catch {lindex [liberty::read $text] 0} library]} {
            fail "$path: $library"
        }
        lappend libraries $library
        set corner [regsub {^sumweigh_} [lindex $library 1] ""]
        lappend corners $corner
        # A gate is clocked, a driver is not
        foreach cell [liberty::children $library cell] {
            set clocked [expr {[llength [liberty::children $cell ff]] > 0}]
            if {$clocked != $drivers && [lindex $cell 1] ni $names} {
                lappend names [lindex $cell 1]
            }
        }
    }
    if {[llength $names] == 0} {
        fail "[join $arguments {, }] hold no [expr {$drivers ? "enable drivers" : "threshold gates"}]"
    }

    # Figures by cell and corner
    set figures {}
    foreach name $names {
        foreach library $libraries corner $corners {
            if {[catch {[expr {$drivers ? "driver_figures" : "figures"}] $library $name} result]} {
                fail "$name at $corner: $result"
            }
            dict set figures $name $corner $result
        }
    }
    if {$drivers} {
        write $out $arguments [driver_tables $names $corners $figures]
        return
    }

    set header [list cell]
    foreach corner $corners {
        lappend header $corner
    }
    set sections {}

    # Delays and slews
    set rows {}
    foreach name $names {
        foreach output {Y YB} {
            foreach edge {rise fall} index {0 1} {
                set row [list "$name, E to $output $edge (ns)"]
                foreach corner $corners {
                    lappend row [format %.3f [lindex [dict get $figures $name $corner timing delays $output] $index]]
                }
                lappend rows $row
            }
        }
    }
    lappend sections [table "Delay from the rise of E, at 0.1 ns on E and 10 fF on the output" $header $rows]

    set rows {}
    foreach name $names {
        foreach output {Y YB} {
            foreach kind {rise_transition fall_transition} edge {rise fall} {
                set row [list "$name, $output $edge (ns)"]
                foreach corner $corners {
                    lappend row [format %.3f [dict get $figures $name $corner slews $output $kind]]
                }
                lappend rows $row
            }
        }
    }
    lappend sections [table "Output transition, 20% to 80%, at 0.1 ns on E and 10 fF" $header $rows]

    # Constraints
    set rows {}
    foreach name $names {
        foreach {label key format} {"setup of an input to E (ns)" setup %.3f "hold of an input after E (ns)" hold %.3f} {
            set row [list "$name, $label"]
            foreach corner $corners {
                lappend row [format $format [dict get $figures $name $corner $key]]
            }
            lappend rows $row
        }
        foreach label {"least E high (ns)" "least E low (ns)"} index {0 1} {
            set row [list "$name, $label"]
            foreach corner $corners {
                lappend row [format %.3f [lindex [dict get $figures $name $corner timing widths] $index]]
            }
            lappend rows $row
        }
    }
    lappend sections [table "Setup, hold and pulse widths" $header $rows]

    # Capacitance, energy, leakage
    set rows {}
    foreach name $names {
        foreach {label key scale format} {
            "E capacitance (fF)" capacitance_e 1000 %.1f
            "input capacitance (fF)" capacitance_a 1000 %.1f
            "energy of E, rise and fall (fJ)" energy_e 1000 %.0f
            "energy of an input, rise and fall, E high (fJ)" energy_high 1000 %.1f
            "energy of an input, rise and fall, E low (fJ)" energy_low 1000 %.1f
            "supply power, E high (uW)" leakage_high 1e-6 %.0f
            "supply power, E low (uW)" leakage_low 1e-6 %.0f
        } {
            set row [list "$name, $label"]
            foreach corner $corners {
                lappend row [format $format [expr {[dict get $figures $name $corner $key] * $scale}]]
            }
            lappend rows $row
        }
    }
    lappend sections [table "Capacitance, energy and static power" $header $rows]

    write $out $arguments $sections
}

proc datasheet::write {out paths sections} {
    set sources [lmap path $paths {file tail $path}]
    set text ".. Generated by char/datasheet.tcl from [join $sources {, }]. Edit the characteriser, not this file.\n\n[join $sections \n\n]\n"
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "datasheet: wrote $out"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    datasheet::main $argv
}
