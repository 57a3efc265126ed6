# Enable driver second simulation

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/check.tcl
set argv0 test
source char/characterise.tcl
fconfigure stdout -buffering line

namespace eval second {
    variable cell enbuf_x2
    variable exact 0.01
    variable between 0.05
    variable floor 2e-12
    variable limit_share 0.03
}

# Straight lines between the grid points, as STA reads a table
proc second::interpolate {slews loads values slew load} {
    set row [locate $slews $slew]
    set column [locate $loads $load]
    set corners {}
    foreach i [list $row [expr {$row + 1}]] {
        foreach j [list $column [expr {$column + 1}]] {
            lappend corners [lindex $values [expr {$i * [llength $loads] + $j}]]
        }
    }
    set x [expr {double($slew - [lindex $slews $row]) / ([lindex $slews $row+1] - [lindex $slews $row])}]
    set y [expr {double($load - [lindex $loads $column]) / ([lindex $loads $column+1] - [lindex $loads $column])}]
    lassign $corners a b c d
    return [expr {(1 - $x) * ((1 - $y) * $a + $y * $b) + $x * ((1 - $y) * $c + $y * $d)}]
}

proc second::locate {index value} {
    for {set at 0} {$at < [llength $index] - 2} {incr at} {
        if {$value <= [lindex $index $at+1]} {
            break
        }
    }
    return $at
}

# One deck a corner: A rises and falls once for each point, with alterparam
proc second::deck {corner points folder} {
    variable cell
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set lines [list "* $cell second simulation" ".include \"[file join $folder header.spice]\"" \
        ".include \"[file join [pwd] build extracted $cell.spice]\"" "xdut a e eb vdd vss $cell" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        ".param ramp=100p load=10f" "va a 0 pwl(0 0 1n 0 {1n+ramp} $vdd 5n $vdd {5n+ramp} 0)" "cl1 e 0 {load}" "cl2 eb 0 {load}" \
        ".option klu method=gear reltol=1e-4" ".control" "set noaskquit"]
    set index 0
    foreach point $points {
        lassign $point slew load

        # A straight ramp whose 20% to 80% time is the slew
        lappend lines "alterparam ramp=[expr {$slew / 0.6}]" "alterparam load=$load" "reset" "tran 1p 9n 0 10p"
        foreach node {a e eb} {
            foreach {level edge} [list $half rise $half fall [expr {0.2 * $vdd}] rise [expr {0.8 * $vdd}] rise \
                    [expr {0.8 * $vdd}] fall [expr {0.2 * $vdd}] fall] {
                set name ${node}_[expr {round($level / $vdd * 100)}]_$edge
                lappend lines "meas tran ${name}_$index when v($node)=$level $edge=1"
            }
        }
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Delays and transitions of each point from the crossing times
proc second::figures {measures count} {
    set figures {}
    for {set index 0} {$index < $count} {incr index} {
        foreach key [dict keys $measures *_$index] {
            set $key [dict get $measures $key]
        }
        set a_rise [set a_50_rise_$index]
        set a_fall [set a_50_fall_$index]
        dict set figures $index E cell_rise [expr {[set e_50_rise_$index] - $a_rise}]
        dict set figures $index E cell_fall [expr {[set e_50_fall_$index] - $a_fall}]
        dict set figures $index EB cell_rise [expr {[set eb_50_rise_$index] - $a_fall}]
        dict set figures $index EB cell_fall [expr {[set eb_50_fall_$index] - $a_rise}]
        foreach output {E EB} node {e eb} {
            dict set figures $index $output rise_transition [expr {[set ${node}_80_rise_$index] - [set ${node}_20_rise_$index]}]
            dict set figures $index $output fall_transition [expr {[set ${node}_20_fall_$index] - [set ${node}_80_fall_$index]}]
        }
    }
    return $figures
}

# The worst share of its allowance of any figure at the point, and its text
proc second::worst {kind slews loads tables simulated slew load} {
    variable exact
    variable between
    variable floor
    set share [expr {$kind eq "design" ? $exact : $between}]
    set worst 0.0
    set text ""
    foreach output {E EB} {
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            set stated [interpolate $slews $loads [dict get $tables $output $table] $slew $load]
            set measured [dict get $simulated $output $table]
            set allowed [expr {$kind eq "design" ? $share * $measured : max($share * $measured, $floor)}]
            set error [expr {abs($stated - $measured) / $allowed}]
            if {$error >= $worst} {
                set worst $error
                set text [format "%s %s %.4g ps against %.4g ps in ngspice" $output $table [expr {$stated * 1e12}] [expr {$measured * 1e12}]]
            }
        }
    }
    return [list $worst $text]
}

proc second::names {count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        foreach node {a e eb} {
            foreach tag {50_rise 50_fall 20_rise 80_rise 80_fall 20_fall} {
                lappend names ${node}_${tag}_$index
            }
        }
    }
    return $names
}

proc second::library {path} {
    if {![file readable $path]} {
        error "$path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [lindex [liberty::read $text] 0]
}

proc second::run {corner} {
    variable cell
    variable exact
    variable between
    variable floor
    variable limit_share
    set name [dict get $corner name]
    puts "== $cell at $name"
    set library [library lib/sumweigh_$name.lib]
    set liberty_cell [liberty::child $library cell $cell]
    set template [liberty::child $library lu_table_template driver_template]
    set slews [lmap value [regexp -all -inline {[^\s,]+} [liberty::attribute $template index_1]] {expr {$value * 1e-9}}]
    set loads [lmap value [regexp -all -inline {[^\s,]+} [liberty::attribute $template index_2]] {expr {$value * 1e-12}}]
    set tables {}
    set largest {}
    foreach output {E EB} {
        set pin [liberty::child $liberty_cell pin $output]
        dict set largest $output [expr {[liberty::attribute $pin max_capacitance] * 1e-12}]
        set timing [lindex [liberty::children $pin timing] 0]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            dict set tables $output $kind [lmap value [liberty::values [liberty::child $timing $kind driver_template]] {expr {$value * 1e-9}}]
        }
    }

    # The design point, every point halfway between grid points up to the
    # largest load, and each output's largest load at the slowest edge of A
    set design [expr {$liberty::design_load * 1e-12}]
    set points [list [list [lindex $slews 1] $design design]]
    foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] {
        foreach light [lrange $loads 0 end-1] heavy [lrange $loads 1 end] {
            if {$heavy <= [tcl::mathfunc::max {*}[dict values $largest]] * 1.001} {
                lappend points [list [expr {($low + $high) / 2}] [expr {($light + $heavy) / 2}] between]
            }
        }
    }
    foreach output {E EB} {
        lappend points [list [lindex $slews end] [dict get $largest $output] largest_$output]
    }

    set folder [file join build test_driver_sim $name]
    file mkdir $folder
    char::write_file [file join $folder header.spice] [char::header $corner]
    char::write_file [file join $folder .spiceinit] [char::spiceinit]
    char::write_file [file join $folder deck.spice] [deck $corner $points [file normalize $folder]]
    puts "second: $cell at $name, [llength $points] points in one ngspice run"
    if {[catch {exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" ngspice -b deck.spice > deck.log 2>&1} sh [file normalize $folder]} problem]} {
        puts "second: ngspice ended with '$problem'; the log decides"
    }
    set channel [open [file join $folder deck.log]]
    set log [read $channel]
    close $channel
    set figures [char::measures $log [names [llength $points]]]
    set figures [figures $figures [llength $points]]

    # Compare point by point
    set index 0
    foreach point $points {
        lassign $point slew load kind
        set where [format "%.3g ns on A and %.4g fF" [expr {$slew * 1e9}] [expr {$load * 1e15}]]
        switch -- $kind {
            design - between {
                set simulated [dict get $figures $index]
                lassign [worst $kind $slews $loads $tables $simulated $slew $load] worst worst_text
                set label [expr {$kind eq "design" ? "the design point within 1%" : "halfway between grid points within 5% or 2 ps"}]
                check "$name: $label, at $where" [expr {$worst <= 1}] "(worst: $worst_text, [format %.2f $worst] of the allowance)"
                puts [format "second: %s %s point at %s, worst %s, %.2f of the allowance" $name $kind $where $worst_text $worst]

                # The design point catches E's edges swapped and a factor of 2
                if {$kind eq "design"} {
                    set swapped [dict replace $tables E [dict create cell_rise [dict get $tables E cell_fall] \
                        cell_fall [dict get $tables E cell_rise] rise_transition [dict get $tables E fall_transition] \
                        fall_transition [dict get $tables E rise_transition]]]
                    check "$name: the design point catches E's rise and fall swapped" \
                        [expr {[lindex [worst $kind $slews $loads $swapped $simulated $slew $load] 0] > 1}]
                    set doubled [dict replace $tables EB [dict map {table values} [dict get $tables EB] {lmap value $values {expr {2 * $value}}}]]
                    check "$name: the design point catches EB's tables doubled" \
                        [expr {[lindex [worst $kind $slews $loads $doubled $simulated $slew $load] 0] > 1}]
                }
            }
            default {
                set output [lindex [split $kind _] 1]
                set slowest [expr {max([dict get $figures $index $output rise_transition], [dict get $figures $index $output fall_transition])}]
                set limit [lindex $slews end]
                if {$load < [lindex $loads end] * 0.999} {
                    check "$name: $output at its max_capacitance, at $where, reaches the 0.3 ns limit within 3%" \
                        [expr {abs($slowest - $limit) <= $limit_share * $limit}] "([format %.4g [expr {$slowest * 1e12}]] ps)"
                } else {
                    check "$name: $output at its max_capacitance, the grid's last load, at $where, stays within 0.3 ns" \
                        [expr {$slowest <= $limit}] "([format %.4g [expr {$slowest * 1e12}]] ps)"
                }
                puts [format "second: %s %s at %s, slowest transition %.4g ps" $name $output $where [expr {$slowest * 1e12}]]
            }
        }
        incr index
    }
}

# Hand checks of the interpolation
puts "== interpolation"
check "interpolate: the middle of four corners is their mean" \
    [near [second::interpolate {1 2} {10 20} {1 2 3 4} 1.5 15] 2.5 1e-12]
check "interpolate: a slew on the grid, a load halfway" [near [second::interpolate {1 2 3} {10 20} {1 2 3 4 5 6} 2 15] 3.5 1e-12]
check "interpolate: past the last interval uses it" [near [second::interpolate {1 2 3} {10 20} {1 2 3 4 5 6} 3 20] 6 1e-12]

if {![file readable build/extracted/$second::cell.spice]} {
    check "netlist: build/extracted/$second::cell.spice exists (run make first)" 0
} else {
    foreach corner [char::corners signoff/sumweigh.limits.toml] {
        if {[catch {second::run $corner} problem]} {
            check "[dict get $corner name]: the second simulation ran" 0 "($problem)"
        }
    }
}

puts "$passed passed, $failed failed"
