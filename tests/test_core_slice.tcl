# crtl_core_slice network test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/check.tcl
fconfigure stdout -buffering line

# crtl_core alone, in an interpreter of its own
set alone [interp create]
$alone eval [list source [file join $root gen crtl_core.tcl]]
set core [$alone eval {set crtl_core::devices}]
interp delete $alone
puts "test_core_slice: crtl_core has [llength $core] devices"

source gen/crtl_core_slice.tcl
set slice $crtl_core_slice::devices
puts "test_core_slice: crtl_core_slice has [llength $slice] devices"

# Helpers

proc by_name {devices} {
    set found [dict create]
    foreach record $devices {
        dict set found [lindex $record 0] $record
    }
    return $found
}

# Names of the devices whose gate is on a net
proc readers {devices net} {
    return [lmap record $devices {expr {[lindex $record 6] eq $net ? [lindex $record 0] : [continue]}}]
}

# Names of the devices with a diffusion on a net
proc diffusions {devices net} {
    return [lmap record $devices {expr {$net in [list [lindex $record 5] [lindex $record 7]] ? [lindex $record 0] : [continue]}}]
}

# Returns the names of a NAND2 of a and b onto out, found by its
# connections alone, or "" when the list has none: two NMOS in series from
# out to VSS and two PMOS from VDD to out, one of each on a and on b.
proc nand2 {devices out a b} {
    foreach top $devices {
        lassign $top name kind width length fingers drain gate source
        if {$kind ne "nmos" || $drain ne $out || $gate ni [list $a $b]} {
            continue
        }
        set other [expr {$gate eq $a ? $b : $a}]
        foreach bottom $devices {
            if {[lindex $bottom 1] eq "nmos" && [lindex $bottom 5] eq $source && [lindex $bottom 6] eq $other
                    && [lindex $bottom 7] eq "VSS"} {
                set pull_up {}
                foreach up $devices {
                    if {[lindex $up 1] eq "pmos" && [lindex $up 5] eq $out && [lindex $up 7] eq "VDD"
                            && [lindex $up 6] in [list $a $b]} {
                        dict set pull_up [lindex $up 6] [lindex $up 0]
                    }
                }
                if {[dict size $pull_up] == 2} {
                    return [list $name [lindex $bottom 0] {*}[dict values $pull_up]]
                }
            }
        }
    }
    return ""
}

# Returns the names of an inverter from in onto out, or ""
proc inverter {devices in out} {
    set pair {}
    foreach record $devices {
        lassign $record name kind width length fingers drain gate source
        if {$gate eq $in && $drain eq $out && ($kind eq "nmos" && $source eq "VSS" || $kind eq "pmos" && $source eq "VDD")} {
            dict set pair $kind $name
        }
    }
    return [expr {[dict size $pair] == 2 ? [dict values $pair] : ""}]
}

# Pins
check "pins are I1 I2 E R P D DB VDD VSS" [expr {$crtl_core_slice::pins eq {I1 I2 E R P D DB VDD VSS}}] \
    "(found $crtl_core_slice::pins)"

# Dropped devices
set slice_names [dict keys [by_name $slice]]
foreach name {MRN1 MRN2 MRP1 MRP2 MC1N MC1P MC2N MC2P MC3N MC3P} {
    check "$name of crtl_core is dropped" [expr {$name ni $slice_names}]
}
check "no net EB or RA is left" [expr {[diffusions $slice EB] eq "" && [readers $slice EB] eq ""
    && [diffusions $slice RA] eq ""}]
check "nothing inside drives R" [expr {[diffusions $slice R] eq ""}] "([diffusions $slice R])"
check "R drives MR1 and MR2 only" [expr {[lsort [readers $slice R]] eq {MR1 MR2}}] "([readers $slice R])"
check "64 devices, 68 less 10 plus 6" [expr {[llength $slice] == 64}] "([llength $slice])"

# NAND and inverter
set nand [nand2 $slice PB E P]
check "PB is a NAND2 of E and P" [expr {[llength $nand] == 4}] "($nand)"
set sizes [lmap name $nand {lindex [dict get [by_name $slice] $name] 2}]
check "NAND devices are 4.00 um each" [expr {$nand ne "" && [lsort -unique $sizes] eq {4.00}}] "($sizes)"
set buffer [inverter $slice PB PL]
check "PL is an inverter of PB" [expr {[llength $buffer] == 2}] "($buffer)"
check "PB drives MRR, MIN1, MIP1 and PL's inverter" \
    [expr {[lsort [readers $slice PB]] eq [lsort [concat {MRR MIN1 MIP1} $buffer]]}] "([readers $slice PB])"
check "only the NAND drives PB and only the inverter PL" \
    [expr {[lsort [diffusions $slice PB]] eq [lsort [lreplace $nand 1 1]] && [lsort [diffusions $slice PL]] eq [lsort $buffer]}] \
    "([diffusions $slice PB]; [diffusions $slice PL])"

# Readers of P
set on_p [readers $slice P]
check "no device but the NAND reads P" [expr {$nand ne "" && [lsort $on_p] eq [lsort [lmap name $nand {
    expr {[lindex [dict get [by_name $slice] $name] 6] eq "P" ? $name : [continue]}}]]}] "($on_p)"
check "nothing inside drives P" [expr {[diffusions $slice P] eq ""}] "([diffusions $slice P])"
set moved [lmap name [readers $core P] {expr {$name in {MC3N MC3P MRN2 MRP2} ? [continue] : $name}}]
check "crtl_core's other readers of P read PL" [expr {[lsort [readers $slice PL]] eq [lsort $moved]
    && [llength $moved] == 3}] "([readers $slice PL] against $moved)"

# Every other device as in crtl_core
set core_names [by_name $core]
set changed {}
foreach record $slice {
    set name [lindex $record 0]
    if {![dict exists $core_names $name]} {
        continue
    }
    set original [dict get $core_names $name]
    if {[lindex $original 6] eq "P"} {
        lset original 6 PL
    }
    if {$record ne $original} {
        lappend changed $name
    }
}
check "every kept device is crtl_core's record" [expr {$changed eq ""}] "($changed)"

# crtl_core unchanged
check "crtl_core keeps its 68 devices" [expr {[llength $crtl_core::devices] == 68 && $crtl_core::devices eq $core}]
check "crtl_core keeps its pins" [expr {$crtl_core::pins eq {I1 I2 E D DB VDD VSS}}] "($crtl_core::pins)"
check "crtl_core's PB is still an inverter of P" [expr {[inverter $core P PB] ne ""}]

# Checks of this test on wrong lists
set wrong [lmap record $slice {expr {[lindex $record 0] eq "MDTR" ? [lreplace $record 6 6 P] : $record}}]
check "a device left on P is seen" [expr {"MDTR" in [readers $wrong P]}]
set wrong [lmap record $slice {expr {[lindex $record 0] eq "MPBP2" ? [lreplace $record 6 6 PL] : $record}}]
check "a NAND without its second input is no NAND" [expr {[nand2 $wrong PB E P] eq ""}]

# Refused crtl_core lists
expect_error "a crtl_core without MRN1 is refused" {
    crtl_core_slice::derive [lmap record $core {expr {[lindex $record 0] eq "MRN1" ? [continue] : $record}}]
} "no device MRN1"
expect_error "a garbled crtl_core record is refused" {
    crtl_core_slice::derive [concat $core [list {MX nmos 1.00 0.13 1 P E}]]
} "has 7 fields"
expect_error "a crtl_core device driving P is refused" {
    crtl_core_slice::derive [concat $core [list {MX nmos 1.00 0.13 1 P E VSS VSS}]]
} "MX drives P"
expect_error "a crtl_core device driving R is refused" {
    crtl_core_slice::derive [concat $core [list {MX nmos 1.00 0.13 1 VSS E R VSS}]]
} "MX drives R"

# Schematic and symbol
set run [file join /tmp test_core_slice.[pid]]
file delete -force $run
puts "test_core_slice: writing the schematic into $run"
set status [catch {exec tclsh gen/schematic.tcl gen/crtl_core_slice.tcl $run 2>@1} output]
check "gen/schematic.tcl writes crtl_core_slice" [expr {$status == 0 && [file exists $run/crtl_core_slice.sch]}] "($output)"
if {[file exists $run/crtl_core_slice.sym]} {
    set channel [open $run/crtl_core_slice.sym]
    set symbol [read $channel]
    close $channel
    set order [regexp -all -inline {name=(\S+) dir=} $symbol]
    set order [lmap {match pin} $order {set pin}]
    check "symbol pins in the network's order" [expr {$order eq $crtl_core_slice::pins}] "($order)"
} else {
    check "symbol pins in the network's order" 0 "(no symbol)"
}
file delete -force $run

puts "test_core_slice: $passed passed, $failed failed"
exit [expr {$failed > 0}]
