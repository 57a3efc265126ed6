# crtl_core_slice window check

# Two crtl_core_slice comparators on shared R and P at schematic level, one
# deck a corner: xa on E and xb on E2, which rises 1.2 ns after E when P is
# already high. R falls three stages and P rises four stages after E, the
# plates two stages after P, at 30 ps a stage. Each run gives xa and xb
# opposite 12 mV inputs, and a second run swaps them.
# Run from the project root after make schematics: tclsh bench/core_slice.tcl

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
if {![file exists $netlist]} {
    fail "$netlist is missing, run make schematics first"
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
            "echo result $gate \$&${m}en \$&${m}pl \$&${m}int \$&${m}se \$&${m}vin \$&${m}early \$&${m}earlyb\
                \$&${m}d \$&${m}db" \
            "meas tran ${m}out when v(d$gate)=$half rise=1" "meas tran ${m}outb when v(db$gate)=$half rise=1"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Runs
set corners [char::corners signoff/sumweigh.limits.toml]
set wrong 0
foreach corner $corners {
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    foreach sign {1 -1} {
        set folder [file join build core_slice $name [expr {$sign > 0 ? "plus" : "minus"}]]
        file mkdir $folder
        char::write_file [file join $folder .spiceinit] [char::spiceinit]
        char::write_file [file join $folder deck.spice] [deck $corner $sign]
        puts "core_slice bench: $name, xa's I1 [expr {$sign > 0 ? "above" : "below"}] its I2, in $folder"
        catch {exec sh -c "cd $folder && ngspice -b deck.spice" 2>@1} log
        char::write_file [file join $folder deck.log] $log
        set results [regexp -all -line -inline {^result .*$} $log]
        if {[llength $results] != 2} {
            fail "$folder: ngspice gave [llength $results] result lines, not 2, see deck.log"
        }
        foreach line $results {
            lassign [lrange [regexp -all -inline {\S+} $line] 1 end] gate enable pl int se vin early earlyb d db
            foreach value [list $enable $pl $int $se $vin $early $earlyb $d $db] {
                measure::number $value "a figure of $gate in $folder"
            }
            set polarity [expr {$gate eq "a" ? $sign : -$sign}]
            set expected [expr {$polarity > 0 ? "D" : "DB"}]
            set decided [expr {$d > $half && $db < $half ? "D" : ($db > $half && $d < $half ? "DB" : "none")}]
            set out [lindex [regexp -inline -line "^m${gate}out[expr {$decided eq {D} ? {} : {b}}]\\s*=\\s*(\\S+)" $log] 1]
            set delay [expr {[string is double -strict $out] ? ($out - $enable) * 1e9 : "none"}]
            set ok [expr {$decided eq $expected && $pl > $enable && $int > $enable && $early < $half && $earlyb < $half}]
            incr wrong [expr {!$ok}]
            puts [format "  x%s: %s expected, %s high, E to %s %s ns, E to PL %.0f ps, E to INT %.0f ps, E to SE %.0f ps,\
                V(I1)-V(I2) at SE %.1f mV, %s" $gate $expected $decided $decided $delay \
                [expr {($pl - $enable) * 1e12}] [expr {($int - $enable) * 1e12}] [expr {($se - $enable) * 1e12}] \
                [expr {$vin * 1e3}] [expr {$ok ? "correct" : "WRONG"}]]
        }
    }
}
if {$wrong > 0} {
    fail "$wrong evaluations wrong"
}
puts "core_slice bench: every evaluation correct"
