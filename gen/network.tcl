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
        largest $largest ground_units [expr {$ground / 2.0}] \
        load_ff [expr {$core_load_ff + $wiring_ff}] \
        units_total [expr {$count / 2.0}] plates $plates capacitors $capacitors]
    dict set network inputs [lmap plate $plates {expr {[dict get $plate input] ne "" ? [dict get $plate input] : [continue]}}]
    dict set network pins [concat [dict get $network inputs] E Y YB VDD VSS]
    dict set network devices [devices $network]
    dict set network instances [list [list xcore crtl_core {I1 I1 I2 I2 E E D D DB DB VDD VDD VSS VSS}]]
    return $network
}

# Drivers and latch

# Round a width to 0.2 um, which the layout can always split into fingers on
# its 10 nm grid
proc network::width {microns} {
    return [format %.2f [expr {max(0.4, round($microns * 5) / 5.0)}]]
}

# Each plate is driven by NOR(not A, not E), which is A AND E, and ONE by
# NOR(VSS, not E), the same gate with its data held at one, so that ONE and
# the inputs rise and fall together. The plates follow E through two stages
# and start to rise just after crtl_core's R, one stage after E, has turned
# the reset switches off. When E falls they are still partly high as R rises,
# and the switches pull I1 and I2 back from below VSS within about 1.4 ns at
# the slow corner (design review rows G5 to G7).
proc network::devices {network} {
    variable pmos_per_ff
    variable nmos_per_ff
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
        set wp [width [expr {$pmos_per_ff * $load}]]
        set wn [width [expr {$nmos_per_ff * $load}]]
        set fp [expr {max(1, int(ceil($wp / 2.0)))}]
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
        lappend records \
            [list MD${stem}N1 nmos $wn 0.13 1 $net $data VSS VSS] \
            [list MD${stem}N2 nmos $wn 0.13 1 $net NE VSS VSS] \
            [list MD${stem}P1 pmos $wp 0.13 $fp DA$stem $data VDD VDD] \
            [list MD${stem}P2 pmos $wp 0.13 $fp $net NE DA$stem VDD]
        set enable_load [expr {$enable_load + $wp + $wn}]
    }

    # Local enable complement, sized for a fan-out of about four
    set wn [width [expr {max(0.5, $enable_load / 12.0)}]]
    set wp [width [expr {2 * $wn}]]
    lappend records \
        [list MEN nmos $wn 0.13 1 NE E VSS VSS] \
        [list MEP pmos $wp 0.13 [expr {max(1, int(ceil($wp / 2.0)))}] NE E VDD VDD]

    # Output latch, set by D and reset by DB, and its output inverters
    lappend records \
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
        [list MYBP pmos 2.00 0.13 1 YB L VDD VDD]
    return $records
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

    return [dict create inputs $inputs bits $bits gates $gates shared_units $inputs \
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
