# crtl_core_slice window check

# Two crtl_core_slice comparators on shared R and P at schematic level, one
# deck a corner: xa on E and xb on E2, which rises 1.2 ns after E when P is
# already high. R falls three stages and P rises four stages after E, the
# plates two stages after P, at 30 ps a stage. Each run gives xa and xb
# opposite 12 mV inputs, and a second run swaps them.
# Run it as tclsh bench/core_slice.tcl after make schematics. Its decks and
# logs go to build/core_slice.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source char/characterise.tcl
source bench/measure.tcl

set stage 30e-12
set edge 50e-12
set enable_at 0.5e-9
set second_at [expr {$enable_at + 1.2e-9}]
set stop 4.5e-9
set node_capacitance 280e-15
set common 0.25
set difference 0.012
set netlist [file normalize build/xschem/crtl_core_slice.spice]

proc fail {message} {
    puts stderr "core_slice bench: $message"
    exit 1
}

# Ramps of an ideal source, each from its time with one edge
proc ramp {from to at} {
    global edge
    return "pwl(0 $from [format %.4g $at] $from [format %.4g [expr {$at + $edge}]] $to)"
}

# Plate capacitors that put a node at level when the plates rise to vdd
proc plates {name level vdd} {
    global node_capacitance
    set plate [expr {$level * $node_capacitance / $vdd}]
    return "cp$name plate $name [format %.5g $plate]\ncg$name $name 0 [format %.5g [expr {$node_capacitance - $plate}]]"
}

# Deck of one corner and one sign, +1 when xa's I1 is the higher
proc deck {corner sign} {
    global stage enable_at second_at stop common difference netlist
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set lines [list "* crtl_core_slice window check, [dict get $corner name], sign $sign" [char::header $corner] \
        ".include $netlist" "vdd vdd 0 $vdd" "vss vss 0 0" \
        "ve e 0 [ramp 0 $vdd $enable_at]" "ve2 e2 0 [ramp 0 $vdd $second_at]" \
        "vr r 0 [ramp $vdd 0 [expr {$enable_at + 3 * $stage}]]" \
        "vp p 0 [ramp 0 $vdd [expr {$enable_at + 4 * $stage}]]" \
        "vplate plate 0 [ramp 0 $vdd [expr {$enable_at + 6 * $stage}]]"]
    foreach gate {a b} polarity [list $sign [expr {-$sign}]] {
        lappend lines [plates i1$gate [expr {$common + $polarity * $difference / 2}] $vdd] \
            [plates i2$gate [expr {$common - $polarity * $difference / 2}] $vdd] \
            "x$gate i1$gate i2$gate [expr {$gate eq {a} ? {e} : {e2}}] r p d$gate db$gate vdd vss crtl_core_slice"
    }
    lappend lines ".control" "set noaskquit" "tran 5p $stop"

    # Measure names start with m, since the outputs da and dba are nodes too.
    set read_at [expr {$stop - 0.1e-9}]
    foreach gate {a b} enable {e e2} {
        set m m$gate
        lappend lines "meas tran ${m}en when v($enable)=$half rise=1" \
            "meas tran ${m}pl when v(x$gate.pl)=$half rise=1" \
            "meas tran ${m}int when v(x$gate.int)=$half rise=1" \
            "meas tran ${m}se when v(x$gate.se)=$half rise=1" \
            "let ${m}dv = v(i1$gate) - v(i2$gate)" \
            "meas tran ${m}vin find ${m}dv at=${m}se" \
            "meas tran ${m}early max v(d$gate) from=0 to=${m}en" \
            "meas tran ${m}earlyb max v(db$gate) from=0 to=${m}en" \
            "meas tran ${m}d find v(d$gate) at=$read_at" "meas tran ${m}db find v(db$gate) at=$read_at" \
            "meas tran ${m}peak max v(d$gate) from=${m}en to=$stop" \
            "meas tran ${m}peakb max v(db$gate) from=${m}en to=$stop" \
            "echo result $gate \$&${m}en \$&${m}pl \$&${m}int \$&${m}se \$&${m}vin \$&${m}early \$&${m}earlyb\
                \$&${m}d \$&${m}db \$&${m}peak \$&${m}peakb" \
            "meas tran ${m}out when v(d$gate)=$half rise=1" "meas tran ${m}outb when v(db$gate)=$half rise=1"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Reading a run

# Returns the figures of comparator gate from a run's log, polarity +1 when
# its I1 was the higher: which output rose, the delay from its enable to that
# output in ns, the times from its enable to PL, INT and SE in ps, V(I1) -
# V(I2) at SE in mV, the peak of the output that should stay low after the
# enable in percent of VDD, and whether the evaluation was correct. It is correct
# when the expected output alone is high at the end, neither output rose
# before the enable, and PL and INT rose after it. A missing or garbled line
# is an error.
proc judge {log gate polarity vdd} {
    set half [expr {$vdd / 2.0}]
    set found [regexp -all -line -inline "^result $gate .*\$" $log]
    if {[llength $found] != 1} {
        error "[llength $found] result lines of x$gate, not 1"
    }
    set fields [lrange [regexp -all -inline {\S+} [lindex $found 0]] 2 end]
    if {[llength $fields] != 11} {
        error "garbled result line of x$gate: [lindex $found 0]"
    }
    set names {enable pl int se vin early earlyb d db peak peakb}
    foreach name $names value $fields {
        set $name [measure::number $value "$name of x$gate"]
    }
    set expected [expr {$polarity > 0 ? "D" : "DB"}]
    set decided [expr {$d > $half && $db < $half ? "D" : ($db > $half && $d < $half ? "DB" : "none")}]
    set delay none
    if {$decided ne "none"} {
        set tag m${gate}out[expr {$decided eq "D" ? "" : "b"}]
        if {![regexp -line "^$tag\\s+=\\s+(\\S+)" $log -> out]} {
            error "no rise of $decided of x$gate in the log"
        }
        set delay [expr {([measure::number $out "rise of $decided of x$gate"] - $enable) * 1e9}]
    }
    set loser [expr {$expected eq "D" ? $peakb : $peak}]
    set ok [expr {$decided eq $expected && $pl > $enable && $int > $enable && $early < $half && $earlyb < $half}]
    return [dict create loser_percent [expr {100.0 * $loser / $vdd}] expected $expected decided $decided delay_ns $delay pl_ps [expr {($pl - $enable) * 1e12}] \
        int_ps [expr {($int - $enable) * 1e12}] se_ps [expr {($se - $enable) * 1e12}] vin_mv [expr {$vin * 1e3}] ok $ok]
}

# Runs

proc main {} {
    set wrong 0
    foreach corner [char::corners signoff/sumweigh.limits.toml] {
        set name [dict get $corner name]
        foreach sign {1 -1} {
            set folder [file join build core_slice $name [expr {$sign > 0 ? "plus" : "minus"}]]
            file mkdir $folder
            char::write_file [file join $folder .spiceinit] [char::spiceinit]
            char::write_file [file join $folder deck.spice] [deck $corner $sign]
            puts "core_slice bench: $name, xa's I1 [expr {$sign > 0 ? "above" : "below"}] its I2, in $folder"
            catch {exec sh -c "cd $folder && ngspice -b deck.spice" 2>@1} log
            char::write_file [file join $folder deck.log] $log
            foreach gate {a b} polarity [list $sign [expr {-$sign}]] {
                if {[catch {judge $log $gate $polarity [dict get $corner vdd]} figures]} {
                    fail "$folder: $figures, see deck.log"
                }
                dict with figures {}
                incr wrong [expr {!$ok}]
                puts [format "  x%s: %s expected, %s high, E to %s %s ns, E to PL %.0f ps, E to INT %.0f ps,\
                    E to SE %.0f ps, V(I1)-V(I2) at SE %.1f mV, losing output at most %.1f%% of VDD, %s" \
                    $gate $expected $decided $decided [expr {$delay_ns eq "none" ? "none" : [format %.3f $delay_ns]}] \
                    $pl_ps $int_ps $se_ps $vin_mv $loser_percent \
                    [expr {$ok ? "correct" : "WRONG"}]]
            }
        }
    }
    if {$wrong > 0} {
        fail "$wrong evaluations wrong"
    }
    puts "core_slice bench: every evaluation correct"
}

# Run only as a script, so that the test can source the procedures
if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {![file exists $netlist]} {
        fail "$netlist is missing, run make schematics first"
    }
    main
}
