# Enable driver characterisation

namespace eval char {
    variable drivers {enbuf_x2 enbuf_x4 enbuf_x8}

    # Grid of A's transitions and loads on E and EB. The loads hold the
    # design load and go past the load at which the slow corner's transition
    # reaches the gates' E limit. Delays bend with A's transition and
    # transitions with light loads, and the points at 0.2 ns and 20 fF keep
    # the delays within 1% and the transitions within 2 ps halfway between
    # the grid's points.
    variable driver_slews {0.02e-9 0.1e-9 0.2e-9 0.3e-9}
    variable driver_loads {5e-15 20e-15 50e-15 100e-15 200e-15 300e-15 400e-15}

    # A rises this long after the operating point and falls this long after
    # its rise, and the run stops as long after the fall. The slowest output
    # settles within 1 ns of an edge of A.
    variable driver_edge 1e-9
    variable driver_gap 4e-9

    # Outputs are read this long before the next edge of A
    variable driver_read 0.4e-9

    # Quiet windows: each edge's energy is counted up to this long before
    # the next edge, and the steady current over that last stretch is its
    # leakage.
    variable driver_quiet 0.5e-9
}

proc char::is_driver {cell} {
    variable drivers
    return [expr {$cell in $drivers}]
}

# Returns the dict that every run of a driver and corner reads
proc char::driver_context {cell corner out} {
    global root
    set netlist [file join $root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "$netlist can't be read; run make first"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    set ports [regexp -all -inline {\S+} $ports]
    foreach port {A E EB VDD VSS} {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            error "subcircuit $cell of $netlist has no port $port"
        }
    }
    variable driver_loads
    set design [expr {$liberty::design_load * 1e-12}]
    if {![tcl::mathop::+ {*}[lmap load $driver_loads {expr {abs($load - $design) < 1e-18}}]]} {
        error "the driver grid's loads do not hold the design load of $liberty::design_load pF"
    }
    set area [area [file join $root build lef $cell.lef]]
    set folder [file join $out [dict get $corner name] $cell]
    file mkdir $folder
    write_file [file join $folder header.spice] [header $corner]
    return [dict create cell $cell corner [dict get $corner name] ports $ports header [file join $folder header.spice] \
        netlist $netlist vdd [dict get $corner vdd] folder $folder area $area]
}

# Timeline of a run: the 50% times of A's rise and fall, the read times
# and the stop
proc char::driver_timeline {} {
    variable driver_edge
    variable driver_gap
    variable driver_read
    set rise $driver_edge
    set fall [expr {$rise + $driver_gap}]
    set stop [expr {$fall + $driver_gap}]
    return [dict create rise $rise fall $fall stop $stop \
        reads [list [expr {$rise - $driver_read}] [expr {$fall - $driver_read}] $stop]]
}

proc char::driver_deck {context title slew load cards} {
    variable options
    set vdd [dict get $context vdd]
    set timeline [driver_timeline]
    set half [expr {[ramp $slew] / 2}]
    set points {}
    foreach {time level} [list 0 0 [expr {[dict get $timeline rise] - $half}] 0 [expr {[dict get $timeline rise] + $half}] $vdd \
            [expr {[dict get $timeline fall] - $half}] $vdd [expr {[dict get $timeline fall] + $half}] 0] {
        lappend points [seconds $time] $level
    }
    set lines [list "* $title" ".include \"[dict get $context header]\"" ".include \"[dict get $context netlist]\"" \
        "xdut [join [nodes [dict get $context ports]]] [dict get $context cell]" "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        "va a 0 pwl([join $points])" "cload_e e 0 [seconds $load]" "cload_eb eb 0 [seconds $load]"]

    # Outputs at each read, then the caller's cards
    foreach time [dict get $timeline reads] index {0 1 2} {
        lappend cards "meas tran e$index find v(e) at=[seconds $time]" "meas tran eb$index find v(eb) at=[seconds $time]"
    }
    lappend lines $options ".control" "set noaskquit" "tran 2p [seconds [dict get $timeline stop]] 0 20p" {*}$cards \
        "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# E follows A and EB is its complement at every read: low A, high A, low A
proc char::driver_levels {measures vdd} {
    foreach index {0 1 2} due {0 1 0} {
        set e [level [dict get $measures e$index] $vdd]
        set eb [level [dict get $measures eb$index] $vdd]
        if {$e ne $due || $eb ne [expr {!$due}]} {
            error "with A = $due the driver holds E = $e and EB = $eb"
        }
    }
}

proc char::driver_read_names {} {
    return {e0 eb0 e1 eb1 e2 eb2}
}

# Runs

proc char::driver {context} {
    variable options
    variable driver_slews
    variable driver_loads
    variable nominal_slew
    store $context table {}
    set vdd [dict get $context vdd]
    set half [expr {$vdd / 2}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set timeline [driver_timeline]

    # Delay and transition tables: A rises, then falls
    set cards {}
    foreach output {e eb} rise_edge {rise fall} fall_edge {fall rise} {
        lappend cards "meas tran d${output}_a_rise trig v(a) val=$half rise=1 targ v($output) val=$half $rise_edge=1" \
            "meas tran d${output}_a_fall trig v(a) val=$half fall=1 targ v($output) val=$half $fall_edge=1" \
            "meas tran s${output}_rise trig v($output) val=$low rise=1 targ v($output) val=$high rise=1" \
            "meas tran s${output}_fall trig v($output) val=$high fall=1 targ v($output) val=$low fall=1"
    }
    foreach slew $driver_slews {
        foreach load $driver_loads {
            set name grid_[format %g [expr {$slew * 1e12}]]ps_[format %g [expr {$load * 1e15}]]ff
            set deck [driver_deck $context "[dict get $context cell] $name" $slew $load $cards]
            pool::submit [file join [dict get $context folder] $name] $deck [list char::driver_grid_done $context $slew $load]
        }
    }

    # Energy and A's capacitance with the nominal edge and the lightest load
    set load [lindex $driver_loads 0]
    set ramp [ramp $nominal_slew]
    set rise [dict get $timeline rise]
    set fall [dict get $timeline fall]
    set stop [dict get $timeline stop]
    variable driver_quiet
    set cards [list \
        [integral_card energy_rise vvdd [expr {$rise - $ramp / 2}] [expr {$fall - $driver_quiet}]] \
        [integral_card energy_fall vvdd [expr {$fall - $ramp / 2}] [expr {$stop - $driver_quiet}]] \
        [average_card steady_high vvdd [expr {$fall - $driver_quiet}] [expr {$fall - $ramp}]] \
        [average_card steady_low vvdd [expr {$stop - $driver_quiet}] $stop] \
        [integral_card charge_rise va [expr {$rise - $ramp}] [expr {$rise + $ramp + 0.3e-9}]] \
        [integral_card charge_fall va [expr {$fall - $ramp}] [expr {$fall + $ramp + 0.3e-9}]]]
    set deck [driver_deck $context "[dict get $context cell] energy" $nominal_slew $load $cards]
    pool::submit [file join [dict get $context folder] energy] $deck [list char::driver_energy_done $context $load]

    # Leakage of both states at the operating point, from VDD and from A,
    # whose gates leak when it is high
    set lines [list "* [dict get $context cell] leakage" ".include \"[dict get $context header]\"" \
        ".include \"[dict get $context netlist]\"" "xdut [join [nodes [dict get $context ports]]] [dict get $context cell]" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" "va a 0 dc 0" $options ".control" "set noaskquit"]
    foreach state {0 1} {
        lappend lines "alter va dc = [expr {$state * $vdd}]" "op" "let leak$state = i(vvdd)" "let input$state = i(va)" \
            "let e$state = v(e)" "let eb$state = v(eb)" "print leak$state input$state e$state eb$state"
    }
    lappend lines "quit" ".endc" ".end"
    pool::submit [file join [dict get $context folder] leakage] "[join $lines \n]\n" [list char::driver_leakage_done $context]
}

proc char::driver_grid_done {context slew load log} {
    set names {}
    foreach output {e eb} {
        lappend names d${output}_a_rise d${output}_a_fall s${output}_rise s${output}_fall
    }
    set measures [measures $log [concat $names [driver_read_names]]]
    driver_levels $measures [dict get $context vdd]

    # E rises with A and EB falls with it
    foreach output {E EB} prefix {e eb} rise {a_rise a_fall} fall {a_fall a_rise} {
        store $context table $output cell_rise $slew $load [expr {[dict get $measures d${prefix}_$rise] * 1e9}]
        store $context table $output cell_fall $slew $load [expr {[dict get $measures d${prefix}_$fall] * 1e9}]
        store $context table $output rise_transition $slew $load [expr {[dict get $measures s${prefix}_rise] * 1e9}]
        store $context table $output fall_transition $slew $load [expr {[dict get $measures s${prefix}_fall] * 1e9}]
    }
}

# Each edge of A switches both outputs, so its internal energy is shared
# equally by them: E's rise and EB's fall each take half of A's rise.
proc char::driver_energy_done {context load log} {
    variable nominal_slew
    variable driver_quiet
    set names {energy_rise energy_fall steady_high steady_low charge_rise charge_fall}
    set measures [measures $log [concat $names [driver_read_names]]]
    set vdd [dict get $context vdd]
    driver_levels $measures $vdd
    set timeline [driver_timeline]
    set ramp [ramp $nominal_slew]
    set window [expr {[dict get $timeline fall] - [dict get $timeline rise] - $driver_quiet + $ramp / 2}]

    # The output that rises charges its load from the supply
    set rise [switching_energy [dict get $measures energy_rise] $vdd $window [expr {-[dict get $measures steady_high] * $vdd}] $load]
    set fall [switching_energy [dict get $measures energy_fall] $vdd $window [expr {-[dict get $measures steady_low] * $vdd}] $load]
    foreach value [list $rise $fall] edge {rise fall} {
        if {$value <= 0} {
            error "A's $edge takes no internal energy: [format %.3g $value] J"
        }
    }
    set rise [expr {$rise / 2 * 1e12}]
    set fall [expr {$fall / 2 * 1e12}]
    store $context energy [dict create E [list $rise $fall] EB [list $fall $rise]]
    store $context capacitance A [list [expr {[capacitance [dict get $measures charge_rise] $vdd rise] * 1e12}] \
        [expr {[capacitance [dict get $measures charge_fall] $vdd fall] * 1e12}]]
}

proc char::driver_leakage_done {context log} {
    set vdd [dict get $context vdd]
    set measures [measures $log {leak0 input0 e0 eb0 leak1 input1 e1 eb1}]
    set leakage {}
    foreach state {0 1} when {!A A} {
        set e [level [dict get $measures e$state] $vdd]
        set eb [level [dict get $measures eb$state] $vdd]
        if {$e ne $state || $eb ne [expr {!$state}]} {
            error "the operating point with A = $state holds E = $e and EB = $eb"
        }
        set watts [expr {-([dict get $measures leak$state] + $state * [dict get $measures input$state]) * $vdd}]
        if {$watts <= 0} {
            error "state $when draws no current from VDD"
        }
        lappend leakage $when [expr {$watts * 1e12}]
    }
    store $context leakage $leakage
}

# Cell record for the Liberty writer

proc char::driver_record {context} {
    variable slews
    variable driver_slews
    variable driver_loads
    set cell [dict get $context cell]
    set arcs {}
    set limits {}
    foreach output {E EB} {
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            set rows {}
            foreach slew $driver_slews {
                set row {}
                foreach load $driver_loads {
                    if {[catch {stored $context table $output $kind $slew $load} value]} {
                        error "$cell: no $kind of $output at [format %g [expr {$slew * 1e12}]] ps and [format %g [expr {$load * 1e15}]] fF"
                    }
                    lappend row $value
                }
                lappend rows $row
            }
            dict set arcs $output $kind $rows
        }

        # The gates' E pins take at most the last slew of their grid
        set loads [lmap load $driver_loads {expr {$load * 1e12}}]
        set tables [list [dict get $arcs $output rise_transition] [dict get $arcs $output fall_transition]]
        if {[catch {max_load $loads $tables [expr {[lindex $slews end] * 1e9}]} limit]} {
            error "$cell, $output: $limit"
        }
        if {$limit < $liberty::design_load} {
            error "$cell, $output: transitions reach [format %.3g [expr {[lindex $slews end] * 1e9}]] ns at\
                [format %.4g $limit] pF, below the design load of $liberty::design_load pF"
        }
        dict set limits $output $limit
    }
    return [dict create kind driver name $cell area [dict get $context area] \
        slews [lmap slew $driver_slews {expr {$slew * 1e9}}] loads [lmap load $driver_loads {expr {$load * 1e12}}] \
        leakage [stored $context leakage] capacitance [stored $context capacitance] \
        energy [stored $context energy] arcs $arcs max_capacitance $limits]
}
