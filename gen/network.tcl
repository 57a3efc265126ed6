# Threshold gate network

# Derives a gate's capacitor network, drivers and output latch from its
# integer weights and threshold, by the rules of the sumweigh architecture,
# sections Signalling and The CRTL gate. network::gate returns a dict that
# the schematic writer, the layout script and the Verilog writer all read.

package require Tcl 8.6

namespace eval network {
    # Non-MIM capacitance on crtl_core's I1, in fF. The extracted crtl_core
    # showed 52 fF at the slow corner, from V(I1) at the rise of INT with 20 fF
    # between I1 and a plate stepped to VDD (doc/crtl_tg.rst, section Unit
    # size). The gate's riser and top plate add about 4 fF.
    variable core_load_ff 52.0
    variable wiring_ff 4.0

    # The unit is sized so that the largest sum reaches this level at the
    # slow corner's supply.
    variable swing 0.5
    variable slow_vdd 1.08

    # cap_cmim area and edge capacitance of the kit's model, in fF/um2 and
    # fF/um, and the kit's MIM rules in um. A half unit needs a Vmim contact
    # region of 1.14 um inside a 0.2 um ring.
    variable mim_ff_per_um2 1.5
    variable mim_ff_per_um 0.04
    variable mim_contact_min 1.14
    variable mim_ring 0.2
    variable grid 0.005

    variable most_inputs 31

    # Least predicted margin at the slow corner, in V (design review case R6)
    variable least_margin 0.012

    # Drivers, in um of width for each fF of plate load
    variable pmos_per_ff 0.2
    variable nmos_per_ff 0.08
    variable plate_wiring_ff 3.0
}

proc network::refuse {parameter message} {
    return -code error -errorcode [list NETWORK $parameter] "$parameter: $message"
}

# Parameter checks

proc network::check_name {name} {
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        refuse name "cell name '$name' must start with a letter and hold only lower-case letters, digits and underscores"
    }
}

proc network::check_weights {weights} {
    variable most_inputs
    if {[catch {llength $weights} count]} {
        refuse weights "'$weights' is not a list of integers"
    }
    if {$count == 0} {
        refuse weights "no weights given, so the gate has no inputs"
    }
    if {$count > $most_inputs} {
        refuse weights "$count inputs, more than the $most_inputs that a gate may have"
    }
    set index 0
    foreach weight $weights {
        if {![regexp {^[+-]?[0-9]+$} $weight] || [regexp {^[+-]?0[0-9]} $weight]} {
            refuse weights "weight of A$index is '$weight', which is not a decimal integer"
        }
        if {$weight == 0} {
            refuse weights "weight of A$index is zero, so A$index does not bear on the function"
        }
        incr index
    }
}

proc network::check_threshold {threshold weights} {
    if {![regexp {^[+-]?[0-9]+$} $threshold] || [regexp {^[+-]?0[0-9]} $threshold]} {
        refuse threshold "'$threshold' is not a decimal integer"
    }
    set positive 0
    set negative 0
    foreach weight $weights {
        if {$weight > 0} {
            incr positive $weight
        } else {
            incr negative [expr {-$weight}]
        }
    }
    if {$threshold > $positive} {
        refuse threshold "$threshold is above $positive, the sum of the positive weights, so the gate is constant 0"
    }
    if {$threshold <= -$negative} {
        refuse threshold "$threshold is at or below -$negative, minus the sum of the negative weights, so the gate is constant 1"
    }
}

# Predicted margin

# The largest sum reaches the swing at the slow corner, so half a unit step
# is the swing over twice the units of the larger node (sumweigh
# architecture, section Signalling).
proc network::margin {largest} {
    variable swing
    return [expr {$swing / (2.0 * $largest)}]
}

# Returns the predicted margin in V, or refuses the parameter below the
# least that design review case R6 allows
proc network::check_margin {largest parameter} {
    variable least_margin
    set margin [margin $largest]
    if {$margin < $least_margin} {
        refuse $parameter [format "%s units on the larger node give a predicted margin of %.2f mV at the slow corner,\
            below the %.0f mV of design review case R6" [units_text $largest] [expr {1000 * $margin}] \
            [expr {1000 * $least_margin}]]
    }
    return $margin
}

proc network::units_text {units} {
    return [expr {$units == round($units) ? [format %d [expr {round($units)}]] : [format %.1f $units]}]
}

# Sizes

proc network::on_grid {microns} {
    variable grid
    return [format %.3f [expr {ceil($microns / $grid - 1e-6) * $grid}]]
}

# Unit capacitance for the largest node of M units, in fF, by the rule
# Cu = swing C_load / ((VDD - swing) M) at the slow corner. C_load is one
# gate's unless a load in fF is given.
proc network::unit_ff {largest {load ""}} {
    variable core_load_ff
    variable wiring_ff
    variable swing
    variable slow_vdd
    if {$load eq ""} {
        set load [expr {$core_load_ff + $wiring_ff}]
    }
    return [expr {$swing * $load / (($slow_vdd - $swing) * $largest)}]
}

# Capacitance in fF of a square MIM of a side in um, edge included
proc network::mim_ff {side} {
    variable mim_ff_per_um2
    variable mim_ff_per_um
    return [expr {$mim_ff_per_um2 * $side * $side + 4 * $mim_ff_per_um * $side}]
}

# Side in um of a square MIM of a capacitance in fF, the next one up on the
# grid, or the nearest one
proc network::side {capacitance {way up}} {
    variable mim_ff_per_um2
    variable mim_ff_per_um
    variable grid
    set edge [expr {4 * $mim_ff_per_um}]
    set exact [expr {(-$edge + sqrt($edge * $edge + 4 * $mim_ff_per_um2 * $capacitance)) / (2 * $mim_ff_per_um2)}]
    if {$way eq "up"} {
        return [on_grid $exact]
    }
    return [format %.3f [expr {round($exact / $grid) * $grid}]]
}

# Network

# Returns the gate's network as a dict. Nothing is written, so a refusal
# leaves every file as it was.
proc network::gate {name weights threshold} {
    variable mim_contact_min
    variable mim_ring
    variable mim_ff_per_um2
    variable core_load_ff
    variable wiring_ff
    variable least_margin

    check_name $name
    check_weights $weights
    check_threshold $threshold $weights
    set weights [lmap weight $weights {expr {$weight + 0}}]
    set threshold [expr {$threshold + 0}]

    # Units on each node, counted in half units
    set halves [dict create I1 0 I2 0]
    set plates {}
    set index 0
    foreach weight $weights {
        set node [expr {$weight > 0 ? "I1" : "I2"}]
        set units [expr {abs($weight)}]
        dict incr halves $node [expr {2 * $units}]
        lappend plates [dict create net PA$index input A$index node $node halves [expr {2 * $units}] weight $weight]
        incr index
    }

    # Threshold on ONE
    if {$threshold >= 1} {
        set one_node I2
        set one_halves [expr {2 * $threshold - 1}]
    } else {
        set one_node I1
        set one_halves [expr {1 - 2 * $threshold}]
    }
    dict incr halves $one_node $one_halves
    lappend plates [dict create net ONE input "" node $one_node halves $one_halves weight ""]

    # Unit and half unit

    # A network of many units would need a unit whose half is below the
    # kit's smallest MIM with a Vmim contact. It takes the smallest unit
    # instead, and both nodes take MIM to VSS until the largest sum is back
    # at the swing at the slow corner.
    set larger [expr {max([dict get $halves I1], [dict get $halves I2])}]
    set largest [expr {$larger / 2.0}]

    # Refuse by design review case R6, naming the weights where they alone
    # fill a node past the limit and the threshold otherwise
    set weighted [dict create I1 0 I2 0]
    foreach plate $plates {
        if {[dict get $plate net] ne "ONE"} {
            dict incr weighted [dict get $plate node] [dict get $plate halves]
        }
    }
    set parameter [expr {[margin [expr {max([dict get $weighted I1], [dict get $weighted I2]) / 2.0}]] \
        < $least_margin ? "weights" : "threshold"}]
    set margin [check_margin $largest $parameter]
    set unit [unit_ff $largest]
    set smallest [expr {$mim_contact_min + 2 * $mim_ring}]
    set least [expr {2 * [mim_ff $smallest]}]
    set ground 0
    if {$unit < $least} {
        variable swing
        variable slow_vdd
        set unit $least
        set needed [expr {$slow_vdd / $swing * $largest - ($core_load_ff + $wiring_ff) / $unit}]
        set ground [expr {int(ceil(2 * ($needed - $largest) - 1e-9))}]
    }
    set unit_side [side $unit]
    set unit [mim_ff $unit_side]
    set half_side [side [expr {$unit / 2.0}] nearest]

    # Balance to the larger node, and ground on both
    foreach node {I1 I2} {
        set missing [expr {$larger - [dict get $halves $node] + $ground}]
        if {$missing > 0} {
            lappend plates [dict create net VSS input "" node $node halves $missing weight ""]
        }
    }

    # Capacitors, one MIM for each whole unit and one for a half
    set capacitors {}
    set count 0
    foreach plate $plates {
        set whole [expr {[dict get $plate halves] / 2}]
        set half [expr {[dict get $plate halves] % 2}]
        set stem [expr {[dict get $plate net] eq "VSS" ? "CB[dict get $plate node]" : "C[dict get $plate net]"}]
        for {set part 1} {$part <= $whole + $half} {incr part} {
            set size [expr {$part > $whole ? $half_side : $unit_side}]
            lappend capacitors [dict create name ${stem}_$part top [dict get $plate node] \
                bottom [dict get $plate net] side $size kind [expr {$part > $whole ? "half" : "unit"}]]
        }
        incr count [dict get $plate halves]
    }

    set network [dict create name $name weights $weights threshold $threshold \
        unit_ff $unit unit_side $unit_side half_side $half_side half_ff [mim_ff $half_side] \
        largest $largest margin_mv [expr {1000 * $margin}] ground_units [expr {$ground / 2.0}] \
        load_ff [expr {$core_load_ff + $wiring_ff}] \
        units_total [expr {$count / 2.0}] plates $plates capacitors $capacitors]
    dict set network inputs [lmap plate $plates {expr {[dict get $plate input] ne "" ? [dict get $plate input] : [continue]}}]
    dict set network pins [concat [dict get $network inputs] E Y YB VDD VSS]
    dict set network devices [devices $network]
    dict set network instances [list [list xcore crtl_core {I1 I1 I2 I2 E E D D DB DB VDD VDD VSS VSS}]]
    return $network
}

# Drivers and latch

# Round a width to 0.2 um. The layout splits such a width into equal fingers
# up to 24.8 um of PMOS or 19.2 um of NMOS. A wider one may have no finger
# count that a row holds, and the counter layout then draws it as two
# devices in parallel, which LVS merges.
proc network::width {microns} {
    return [format %.2f [expr {max(0.4, round($microns * 5) / 5.0)}]]
}

# Fingers of a PMOS, one for each 2 um
proc network::fingers {microns} {
    return [expr {max(1, int(ceil($microns / 2.0)))}]
}

# Plate driver NOR(DATA, ENABLE) of STEM for a load in fF: NMOS N1 and N2 in
# parallel, PMOS P1 and P2 in series through DA<stem>
proc network::driver {stem data net enable load} {
    variable pmos_per_ff
    variable nmos_per_ff
    set wp [width [expr {$pmos_per_ff * $load}]]
    set wn [width [expr {$nmos_per_ff * $load}]]
    set fp [fingers $wp]
    return [list \
        [list MD${stem}N1 nmos $wn 0.13 1 $net $data VSS VSS] \
        [list MD${stem}N2 nmos $wn 0.13 1 $net $enable VSS VSS] \
        [list MD${stem}P1 pmos $wp 0.13 $fp DA$stem $data VDD VDD] \
        [list MD${stem}P2 pmos $wp 0.13 $fp $net $enable DA$stem VDD]]
}

# Inverter STEM from INPUT to OUTPUT, NMOS of WN um and PMOS twice as wide
# unless WP is given
proc network::inverter {stem input output wn {wp ""}} {
    if {$wp eq ""} {
        set wp [width [expr {2 * $wn}]]
    }
    return [list \
        [list ${stem}N nmos $wn 0.13 1 $output $input VSS VSS] \
        [list ${stem}P pmos $wp 0.13 [fingers $wp] $output $input VDD VDD]]
}

# NMOS width of an inverter that drives a gate width in um with a fan-out of
# about four, its PMOS being twice as wide
proc network::fan_out {load} {
    return [width [expr {max(0.5, $load / 12.0)}]]
}

# Width of gate in um that records put on a net
proc network::gate_width {records net} {
    set total 0.0
    foreach record $records {
        if {[lindex $record 6] eq $net} {
            set total [expr {$total + [lindex $record 2]}]
        }
    }
    return $total
}

# Each plate is driven by NOR(not A, not E), which is A AND E, and ONE by
# NOR(VSS, not E), the same gate with its data held at one, so that ONE and
# the inputs rise and fall together. The plates follow E through two stages
# and start to rise just after crtl_core's R, one stage after E, has turned
# the reset switches off. When E falls they are still partly high as R rises,
# and the switches pull I1 and I2 back from below VSS within about 1.4 ns at
# the slow corner (design review rows G5 to G7).
proc network::devices {network} {
    variable plate_wiring_ff
    set unit [dict get $network unit_ff]
    set records {}
    set enable_load 0
    foreach plate [dict get $network plates] {
        set net [dict get $plate net]
        if {$net eq "VSS"} {
            continue
        }
        set load [expr {[dict get $plate halves] * $unit / 2.0 + $plate_wiring_ff}]
        set stem [expr {$net eq "ONE" ? "O" : [string range [dict get $plate input] 1 end]}]
        if {$net eq "ONE"} {
            set data VSS
        } else {
            set data NA$stem
            set input [dict get $plate input]
            lappend records \
                [list MI${stem}N nmos 0.50 0.13 1 $data $input VSS VSS] \
                [list MI${stem}P pmos 1.00 0.13 1 $data $input VDD VDD]
        }
        set driver [driver $stem $data $net NE $load]
        lappend records {*}$driver
        set enable_load [expr {$enable_load + [gate_width $driver NE]}]
    }

    # Local enable complement, sized for a fan-out of about four
    lappend records {*}[inverter ME E NE [fan_out $enable_load]]

    # Output latch
    lappend records {*}[gate_latch]
    return $records
}

# Output latch of a gate, set by D and reset by DB, and its output inverters.
# The offset bench loads crtl_core's D and DB with the same records.
proc network::gate_latch {} {
    return [list \
        [list MLSN1 nmos 0.50 0.13 1 L DB VSS VSS] \
        [list MLSN2 nmos 0.50 0.13 1 L LB VSS VSS] \
        [list MLSP1 pmos 1.00 0.13 1 LA DB VDD VDD] \
        [list MLSP2 pmos 1.00 0.13 1 L LB LA VDD] \
        [list MLRN1 nmos 0.50 0.13 1 LB D VSS VSS] \
        [list MLRN2 nmos 0.50 0.13 1 LB L VSS VSS] \
        [list MLRP1 pmos 1.00 0.13 1 LBA D VDD VDD] \
        [list MLRP2 pmos 1.00 0.13 1 LB L LBA VDD] \
        [list MYN nmos 1.00 0.13 1 Y LB VSS VSS] \
        [list MYP pmos 2.00 0.13 1 Y LB VDD VDD] \
        [list MYBN nmos 1.00 0.13 1 YB L VSS VSS] \
        [list MYBP pmos 2.00 0.13 1 YB L VDD VDD]]
}

# Counters

namespace eval network {
    # Inputs and sum bits of each counter of this release
    variable counter_sizes {3 2 7 3 15 4}
}

# Returns the counter's network by Minnick's scheme (sumweigh architecture,
# section Counters) as a dict: every gate of both layers with its threshold,
# its weights from the inputs and from the first layer, its units on I2 and
# its balance, the unit-capacitor counts and the unit. With s the number of
# ones, the first layer computes g_k = [s >= k] for every even k, and sum bit
# j of the second layer subtracts 2^(j+1) for every g_k with k a multiple of
# 2^(j+1). The top sum bit is a first-layer gate. Every input has weight 1
# on the shared I1, and every threshold is 1 or more, so I1 holds one unit
# per input and each gate's threshold goes on its own I2.
proc network::counter {inputs} {
    variable counter_sizes
    variable core_load_ff
    variable wiring_ff

    if {![regexp {^[0-9]+$} $inputs]} {
        refuse inputs "'$inputs' is not a whole number of inputs"
    }
    set inputs [scan $inputs %d]
    if {$inputs == 31} {
        refuse inputs "31 inputs belong to the next release, whose (31,5) counter needs offset cancellation or a wider swing"
    }
    if {![dict exists $counter_sizes $inputs]} {
        refuse inputs "$inputs inputs, but this release builds counters of 3, 7 and 15 inputs only"
    }
    set bits [dict get $counter_sizes $inputs]
    set top [expr {1 << ($bits - 1)}]
    set data {}
    for {set index 0} {$index < $inputs} {incr index} {
        lappend data A$index
    }

    # First layer
    set gates {}
    for {set k 2} {$k < $inputs} {incr k 2} {
        set weights [lmap input $data {list $input 1}]
        lappend gates [dict create name g$k layer 1 threshold $k weights $weights \
            output [expr {$k == $top ? "S[expr {$bits - 1}]" : ""}]]
    }

    # Second layer
    for {set bit 0} {$bit < $bits - 1} {incr bit} {
        set step [expr {1 << ($bit + 1)}]
        set weights [lmap input $data {list $input 1}]
        for {set k $step} {$k < $inputs} {incr k $step} {
            lappend weights [list g$k [expr {-$step}]]
        }
        lappend gates [dict create name s$bit layer 2 threshold [expr {1 << $bit}] weights $weights output S$bit]
    }

    # Units of each I2: T - 1/2 on ONE and the negative weights
    set larger $inputs
    set counted {}
    foreach gate $gates {
        set negative 0
        foreach pair [dict get $gate weights] {
            if {[lindex $pair 1] < 0} {
                incr negative [expr {-[lindex $pair 1]}]
            }
        }
        set units [expr {[dict get $gate threshold] - 0.5 + $negative}]
        dict set gate i2_units $units
        set larger [expr {max($larger, $units)}]
        lappend counted $gate
    }

    # Balance of every node to the largest
    set gates {}
    set units $inputs
    foreach gate $counted {
        dict set gate balance_units [expr {$larger - [dict get $gate i2_units]}]
        set units [expr {$units + [dict get $gate i2_units]}]
        lappend gates $gate
    }
    set balanced [expr {$larger * (1 + [llength $gates])}]

    # Unit: the shared I1 carries every gate's crtl_core input and its riser
    set load [expr {[llength $gates] * ($core_load_ff + $wiring_ff)}]
    set unit_side [side [unit_ff $larger $load]]

    return [dict create inputs $inputs bits $bits gates $gates shared_units $inputs largest $larger \
        i1_balance_units [expr {$larger - $inputs}] units $units balanced_units $balanced \
        load_ff $load unit_side $unit_side unit_ff [mim_ff $unit_side]]
}

# Shared input network

# Returns cap_share's network as a dict: one unit from each input's bottom
# plate A0 ... A(n-1) to the shared top plate SUM, which is the counter's I1.
proc network::share {name inputs} {
    check_name $name
    set counter [counter $inputs]
    if {[dict get $counter i1_balance_units] != 0} {
        refuse inputs "an I2 of the counter holds more units than I1, so cap_share would need balance units"
    }
    set side [dict get $counter unit_side]
    set data [lmap pair [dict get [lindex [dict get $counter gates] 0] weights] {lindex $pair 0}]
    set capacitors [lmap input $data {dict create name C$input top SUM bottom $input side $side kind unit}]
    return [dict create name $name inputs $data unit_side $side unit_ff [dict get $counter unit_ff] \
        load_ff [dict get $counter load_ff] capacitors $capacitors pins [concat $data SUM VDD VSS] \
        directions {SUM inout} counter $counter]
}

# Counter cell

namespace eval network {
    # Gate width in um that a comparator's P pin loads. crtl_core_slice reads
    # P only at the NAND2 that starts its local window (design review row V1),
    # MPBN2 and MPBP2 of 4.00 um each.
    variable slice_p_gate 8.0

    # Each I2 carries replicas of I1's non-MIM loads (sumweigh architecture,
    # section Signalling): a reset switch and a pair replica for every other
    # core on I1. A 32/0.25 PMOS with source, drain and bulk at VDD measured
    # 97 fF at 0.25 V, while a core's pair loads I1 with about 42 fF because
    # its source follows (a schematic run of the nominal cnt73_s at the
    # typical corner), so each other core takes 14 um in 7 fingers.
    variable replica_switch {nmos 1.00 0.13 1}
    variable replica_pair_width 14.0
    variable replica_pair_fingers 7
    variable replica_pair_length 0.25
}

# Names of the gates of a counter that a second-layer gate reads, in order
proc network::weighted_gates {counter} {
    set sources {}
    foreach gate [dict get $counter gates] {
        foreach pair [dict get $gate weights] {
            if {[lindex $pair 1] < 0 && [lindex $pair 0] ni $sources} {
                lappend sources [lindex $pair 0]
            }
        }
    }
    return [lsort -dictionary $sources]
}

# Reads a calibration file in a safe interpreter and returns a dict with the
# calibration and, where the file gives them, the curve and the margins
proc network::read_calibration {path} {
    if {![file readable $path]} {
        refuse calibration "$path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    set failed [catch {$reader eval $text} message]
    set result [dict create]
    if {!$failed} {
        foreach key {calibration curve margins} {
            if {[$reader eval [list info exists $key]]} {
                dict set result $key [$reader eval [list set $key]]
            }
        }
    }
    interp delete $reader
    if {$failed} {
        refuse calibration "$path does not load: $message"
    }
    if {![dict exists $result calibration]} {
        refuse calibration "$path sets no calibration"
    }
    return $result
}

# Checks a calibration against the counter's plates: every gate and every
# plate once, each a positive capacitance in fF
proc network::check_calibration {calibration plates} {
    if {[catch {dict size $calibration}]} {
        refuse calibration "'$calibration' is not pairs of a gate and its plates"
    }
    dict for {gate values} $calibration {
        if {![dict exists $plates $gate]} {
            refuse calibration "gate '$gate' is not a gate of this counter ([join [dict keys $plates] {, }])"
        }
        if {[catch {dict size $values}]} {
            refuse calibration "gate $gate: '$values' is not pairs of a plate and its capacitance"
        }
        dict for {plate value} $values {
            if {$plate ni [dict get $plates $gate]} {
                refuse calibration "gate $gate: '$plate' is not one of its plates ([join [dict get $plates $gate] {, }])"
            }
            if {![string is double -strict $value] || $value <= 0} {
                refuse calibration "gate $gate, plate $plate: '$value' is not a positive capacitance in fF"
            }
        }
    }
    dict for {gate names} $plates {
        foreach plate $names {
            if {![dict exists $calibration $gate $plate]} {
                refuse calibration "gate $gate, plate $plate: no capacitance given"
            }
        }
    }
}

# MIM records of a plate of HALVES half units and a capacitance in fF, split
# in the nominal proportions, a half unit taking half of a whole one. Sides
# are nominal when CAPACITANCE is empty.
proc network::plate_mims {stem top bottom halves capacitance unit_side half_side} {
    set whole [expr {$halves / 2}]
    set half [expr {$halves % 2}]
    set records {}
    for {set part 1} {$part <= $whole + $half} {incr part} {
        set kind [expr {$part > $whole ? "half" : "unit"}]
        if {$capacitance eq "" && $kind eq "half"} {
            set size $half_side
        } elseif {$capacitance eq ""} {
            set size $unit_side
        } else {
            set share [expr {$capacitance * ($kind eq "half" ? 1 : 2) / double($halves)}]
            set size [side $share nearest]
        }
        lappend records [dict create name ${stem}_$part top $top bottom $bottom side $size kind $kind]
    }
    return $records
}

proc network::drawn_ff {records} {
    set total 0.0
    foreach record $records {
        set total [expr {$total + [mim_ff [dict get $record side]]}]
    }
    return $total
}

# Gates of NAND and NOR of any number of inputs. NAND stacks its NMOS from
# the output down through <stem>1, <stem>2 and so on, and NOR its PMOS from
# VDD down.
proc network::nand {stem inputs output wn wp} {
    set records {}
    set count [llength $inputs]
    set above $output
    set index 0
    foreach input $inputs {
        incr index
        set below [expr {$index == $count ? "VSS" : "$output$index"}]
        lappend records [list M${stem}N$index nmos $wn 0.13 1 $above $input $below VSS]
        set above $below
    }
    set index 0
    foreach input $inputs {
        incr index
        lappend records [list M${stem}P$index pmos $wp 0.13 [fingers $wp] $output $input VDD VDD]
    }
    return $records
}

proc network::nor {stem inputs output wn wp} {
    set records {}
    set count [llength $inputs]
    set index 0
    foreach input $inputs {
        incr index
        lappend records [list M${stem}N$index nmos $wn 0.13 1 $output $input VSS VSS]
    }
    set above VDD
    set index 0
    foreach input $inputs {
        incr index
        set below [expr {$index == $count ? $output : "$output$index"}]
        lappend records [list M${stem}P$index pmos $wp 0.13 [fingers $wp] $below $input $above VDD]
        set above $below
    }
    return $records
}

# Output latch of bit J, set by D and reset by DB like the gate's, and its
# output inverter
proc network::output_latch {bit d db} {
    return [list \
        [list MLS${bit}N1 nmos 0.50 0.13 1 L$bit $db VSS VSS] \
        [list MLS${bit}N2 nmos 0.50 0.13 1 L$bit LB$bit VSS VSS] \
        [list MLS${bit}P1 pmos 1.00 0.13 1 LA$bit $db VDD VDD] \
        [list MLS${bit}P2 pmos 1.00 0.13 1 L$bit LB$bit LA$bit VDD] \
        [list MLR${bit}N1 nmos 0.50 0.13 1 LB$bit $d VSS VSS] \
        [list MLR${bit}N2 nmos 0.50 0.13 1 LB$bit L$bit VSS VSS] \
        [list MLR${bit}P1 pmos 1.00 0.13 1 LBA$bit $d VDD VDD] \
        [list MLR${bit}P2 pmos 1.00 0.13 1 LB$bit L$bit LBA$bit VDD] \
        {*}[inverter MS$bit LB$bit S$bit 1.00 2.00]]
}

# Returns the counter cell's network as a dict: the counter of network::counter
# drawn as one slice of cap_share, one crtl_core_slice for each gate, an
# enbuf_x2 for the second layer, and the latches, drivers and control around
# them. A calibration, pairs of a gate and pairs of its plates (without the
# gate suffix) and their capacitance in fF, redraws every plate of each I2.
# Nothing is written, so a refusal leaves every file as it was.
proc network::counter_cell {name inputs {calibration {}}} {
    variable plate_wiring_ff
    variable pmos_per_ff
    variable nmos_per_ff
    variable slice_p_gate
    variable replica_switch
    variable replica_pair_width
    variable replica_pair_fingers
    variable replica_pair_length
    variable mim_contact_min
    variable mim_ring

    check_name $name
    set counter [counter $inputs]
    set inputs [dict get $counter inputs]
    set bits [dict get $counter bits]
    set largest [dict get $counter largest]
    set margin [check_margin $largest inputs]
    set unit_side [dict get $counter unit_side]
    set unit [mim_ff $unit_side]
    set half_side [side [expr {$unit / 2.0}] nearest]
    set sources [weighted_gates $counter]

    # Plates of each gate's I2
    set nominal {}
    foreach gate [dict get $counter gates] {
        set gate_name [dict get $gate name]
        set list [list ONE [expr {2 * [dict get $gate threshold] - 1}]]
        foreach pair [dict get $gate weights] {
            if {[lindex $pair 1] < 0} {
                lappend list W[string range [lindex $pair 0] 1 end] [expr {-2 * [lindex $pair 1]}]
            }
        }
        dict set nominal $gate_name $list
    }
    if {[llength $calibration] > 0} {
        check_calibration $calibration [dict map {gate list} $nominal {dict keys $list}]
    }

    # Capacitors of each I2, and the balance to VSS that brings its MIM
    # total to I1's
    set i1_ff [expr {$inputs * $unit}]
    set smallest [mim_ff [expr {$mim_contact_min + 2 * $mim_ring}]]
    set gates {}
    set capacitors {}
    set plate_load {}
    foreach gate [dict get $counter gates] {
        set gate_name [dict get $gate name]
        set i2 I2_$gate_name
        set records {}
        set plates {}
        set halves 0
        dict for {plate count} [dict get $nominal $gate_name] {
            set net [expr {$plate eq "ONE" ? "ONE_$gate_name" : $plate}]
            set stem [expr {$plate eq "ONE" ? "CONE_$gate_name" : "C${plate}_$gate_name"}]
            set target [expr {[llength $calibration] > 0 ? [dict get $calibration $gate_name $plate] : ""}]
            set mims [plate_mims $stem $i2 $net $count $target $unit_side $half_side]
            set drawn [drawn_ff $mims]
            lappend records {*}$mims
            lappend plates [dict create net $net halves $count capacitance_ff [format %.2f $drawn]]
            dict set plate_load $net [expr {([dict exists $plate_load $net] ? [dict get $plate_load $net] : 0) \
                + $drawn + $plate_wiring_ff}]
            incr halves $count
        }
        set plate_ff [drawn_ff $records]
        set balance_halves [expr {int(round(2 * $largest)) - $halves}]
        set balance_ff [expr {$i1_ff - $plate_ff}]
        set words [join [lmap plate $plates {format "%s %.1f fF" [dict get $plate net] [dict get $plate capacitance_ff]}] {, }]
        if {$balance_halves == 0 && abs($balance_ff) > 0.5 * $smallest} {
            refuse calibration [format "gate %s: plates %s hold %.1f fF, but its I2 has no balance to redraw towards I1's %.1f fF" \
                $gate_name $words $plate_ff $i1_ff]
        }
        if {$balance_halves > 0 && [llength $calibration] == 0} {
            lappend records {*}[plate_mims CB_$gate_name $i2 VSS $balance_halves "" $unit_side $half_side]
        } elseif {$balance_halves > 0} {

            # Refuse a balance whose smallest MIM the kit can't draw
            set least [expr {$smallest * $balance_halves / ($balance_halves % 2 ? 1.0 : 2.0)}]
            if {$balance_ff < $least} {
                refuse calibration [format "gate %s: plates %s hold %.1f fF, more than I1's %.1f fF less the\
                    %.1f fF of the smallest balance that can be drawn" $gate_name $words $plate_ff $i1_ff $least]
            }
            lappend records {*}[plate_mims CB_$gate_name $i2 VSS $balance_halves $balance_ff $unit_side $half_side]
        }
        lappend capacitors {*}$records
        lappend gates [dict create name $gate_name layer [dict get $gate layer] \
            threshold [dict get $gate threshold] weights [dict get $gate weights] output [dict get $gate output] \
            instance x[expr {[dict get $gate layer] == 1 ? "g" : "s"}][string range $gate_name 1 end] \
            enable [expr {[dict get $gate layer] == 1 ? "E" : "E2"}] \
            i2 $i2 d D_$gate_name db DB_$gate_name plates $plates \
            balance_halves $balance_halves balance_ff [format %.2f [expr {[drawn_ff $records] - $plate_ff}]] \
            mim_ff [format %.2f [drawn_ff $records]]]
    }

    # Input latches and plate drivers, one group for each input
    set cores [llength $gates]
    set share_load [expr {$unit + $plate_wiring_ff}]
    set input_groups {}
    set records {}
    for {set index 0} {$index < $inputs} {incr index} {
        set group [list \
            [list MLA${index}N nmos 0.50 0.13 1 X$index EB A$index VSS] \
            [list MLA${index}P pmos 1.00 0.13 1 X$index E A$index VDD] \
            {*}[inverter MLB$index X$index XB$index 0.50 1.00] \
            {*}[inverter MLC$index XB$index XF$index 0.50 1.00] \
            [list MLD${index}N nmos 0.50 0.13 1 X$index E XF$index VSS] \
            [list MLD${index}P pmos 1.00 0.13 1 X$index EB XF$index VDD] \
            {*}[driver $index XB$index PA$index PB $share_load]]
        lappend input_groups [lmap record $group {lindex $record 0}]
        lappend records {*}$group
    }
    set input_records $records

    # ONE drivers and replicas of each I2
    set i2_bands {}
    set i2_records {}
    foreach gate $gates {
        set gate_name [dict get $gate name]
        set group [driver O_$gate_name VSS ONE_$gate_name PB [dict get $plate_load ONE_$gate_name]]
        for {set part 1} {$part < $cores} {incr part} {
            lappend group [list MRY_${gate_name}_$part {*}$replica_switch I2_$gate_name R VSS VSS]
        }
        lappend group [list MPY_$gate_name pmos [format %.2f [expr {($cores - 1) * $replica_pair_width}]] \
            $replica_pair_length [expr {($cores - 1) * $replica_pair_fingers}] VDD I2_$gate_name VDD VDD]
        dict set i2_bands i2_$gate_name [lmap record $group {lindex $record 0}]
        lappend i2_records {*}$group
    }

    # Second-layer plate drivers, each a taper of two inverters. A minimum
    # first stage left W4 at 90% only after E2 had started the second layer
    # (design review table, section Counters).
    set output_records {}
    foreach source $sources {
        set k [string range $source 1 end]
        set load [dict get $plate_load W$k]
        set last [inverter MW$k WB$k W$k [width [expr {$nmos_per_ff * $load}]] \
            [width [expr {$pmos_per_ff * $load}]]]
        lappend output_records {*}[inverter MWB$k D_$source WB$k [fan_out [gate_width $last WB$k]]] {*}$last
    }

    # Output latches. The top bit comes from the first layer, so its latch
    # takes D and DB only once the second layer's top gate has decided, and a
    # pulse of E too short for the second layer leaves the whole word as it
    # was.
    set aligned [lindex [lmap gate $gates {expr {[dict get $gate output] eq "S[expr {$bits - 2}]" ? $gate : [continue]}}] 0]
    foreach gate $gates {
        if {![regexp {^S([0-9]+)$} [dict get $gate output] -> bit]} {
            continue
        }
        if {[dict get $gate layer] == 2} {
            lappend output_records {*}[output_latch $bit [dict get $gate d] [dict get $gate db]]
            continue
        }
        set k [string range [dict get $gate name] 1 end]
        lappend output_records \
            {*}[nor DECIDED$bit [list [dict get $aligned d] [dict get $aligned db]] WAIT$bit 0.50 1.00] \
            {*}[inverter MDBN$k [dict get $gate db] DBN$k 0.50 1.00] \
            {*}[nor SET$bit [list WB$k WAIT$bit] SET$bit 0.50 1.00] \
            {*}[nor CLEAR$bit [list DBN$k WAIT$bit] CLEAR$bit 0.50 1.00] \
            {*}[output_latch $bit SET$bit CLEAR$bit]
    }

    # Enable complement and plate enable chain, each stage sized for a
    # fan-out of about four of the next
    set control [inverter MEB E EB 1.00 2.00]
    set reset_a [nor RA {E P E2} RA 0.50 1.50]
    set plate_enable [inverter MPB P PB [fan_out [gate_width [concat $input_records $i2_records] PB]]]
    set load [expr {[gate_width $plate_enable P] + [gate_width $reset_a P]}]
    set plate [inverter MP PD2 P [fan_out $load]]
    set second [inverter MPD2 PD1 PD2 [fan_out [gate_width $plate PD2]]]
    set first [inverter MPD1 EB PD1 [fan_out [gate_width $second PD1]]]
    lappend control {*}$first {*}$second {*}$plate {*}$plate_enable

    # Window start of the comparators, from a replica of the plates: ONE of
    # the middle first-layer gate, whose driver is sized per fF like every
    # plate's, through two inverters. With P itself the first layer began to
    # integrate while its plates stood at 37 to 57% (design review table,
    # section Counters).
    set replica ONE_[dict get [lindex $gates [expr {([llength $sources] - 1) / 2}]] name]
    set plated [inverter MPLATED PLATEDB PLATED [fan_out [expr {$cores * $slice_p_gate}]]]
    lappend control {*}[inverter MPLATEDB $replica PLATEDB [fan_out [gate_width $plated PLATEDB]]] {*}$plated

    # Reset of the slice, held low until E, P and E2 are low and every
    # second-layer plate is back at VSS. R drives MR1 and MR2 of every core
    # and the replica switches.
    set reset_load [expr {2 * $cores * [lindex $replica_switch 1]}]
    set reset_load [expr {$reset_load + [gate_width $i2_records R]}]
    lappend control {*}$reset_a \
        {*}[nor RW [lmap source $sources {string cat W [string range $source 1 end]}] RW 0.50 1.50] \
        {*}[nand RN {RA RW} RN 1.00 1.00] \
        {*}[inverter MR RN R [fan_out $reset_load]]

    # Completion: each first-layer gate with exactly one of D and DB high,
    # read from D's plate driver W, so that E2 waits for the second layer's
    # plates
    set complete {}
    foreach source $sources {
        set k [string range $source 1 end]
        lappend control \
            {*}[nor NO$k [list W$k DB_$source] NO$k 0.50 1.00] \
            {*}[nand NA$k [list W$k DB_$source] NA$k 0.50 1.00] \
            {*}[inverter MAN$k NA$k AN$k 0.50 1.00] \
            {*}[nor C$k [list NO$k AN$k] C$k 0.50 1.00]
        lappend complete C$k
    }
    lappend control {*}[nand DN [list E {*}$complete] DN 1.00 1.00] {*}[inverter MDONE DN DONE 1.00 2.00]

    # Subcells
    set data {}
    for {set index 0} {$index < $inputs} {incr index} {
        lappend data A$index
    }
    set share_pins {}
    foreach input $data index [lsearch -all $data *] {
        lappend share_pins $input PA$index
    }
    set instances [list [list xshare cap_share$inputs [list {*}$share_pins SUM I1 VDD VDD VSS VSS]]]
    foreach gate $gates {
        lappend instances [list [dict get $gate instance] crtl_core_slice [list I1 I1 I2 [dict get $gate i2] \
            E [dict get $gate enable] R R P PLATED D [dict get $gate d] DB [dict get $gate db] VDD VDD VSS VSS]]
    }
    lappend instances [list xenable enbuf_x2 {A DONE E E2 EB EB2 VDD VDD VSS VSS}]

    set devices [concat $input_records $control $i2_records $output_records]
    set bands [dict create inputs $input_groups control [lmap record $control {lindex $record 0}] \
        outputs [lmap record $output_records {lindex $record 0}] {*}$i2_bands]
    set outputs {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend outputs S$bit
    }
    return [dict create name $name inputs $inputs bits $bits pins [concat $data E $outputs VDD VSS] \
        unit_ff $unit unit_side $unit_side half_side $half_side half_ff [mim_ff $half_side] \
        largest $largest margin_mv [expr {1000 * $margin}] i1_ff $i1_ff \
        units [dict get $counter units] balanced_units [dict get $counter balanced_units] \
        load_ff [dict get $counter load_ff] gates $gates instances $instances devices $devices \
        capacitors $capacitors bands $bands calibration $calibration]
}
