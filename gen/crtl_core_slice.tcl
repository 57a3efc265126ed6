# crtl_core_slice network

# crtl_core with its reset R and plate enable P taken as pins, for the
# comparators of a counter slice, which share one R gate and one P chain.
# The list is crtl_core's, changed by the steps of derive below, so that a
# change to the comparator reaches both cells. Its local window starts at
# PL, the AND of E and P, so that a comparator whose E rises after P starts
# its window at its own E.

source [file join [file dirname [info script]] crtl_core.tcl]

namespace eval crtl_core_slice {
    variable pins {I1 I2 E R P D DB VDD VSS}

    # crtl_core's own R gate and its E to P chain
    variable dropped {MRN1 MRN2 MRP1 MRP2 MC1N MC1P MC2N MC2P}

    # crtl_core's PB inverter, which the NAND of E and P replaces
    variable replaced {MC3N MC3P}

    # PB drives MRR, MIN1, MIP1 and PL's inverter, as P's inverter did.
    variable added {
        {MPBN1 nmos 4.00 0.13 1 PB   E    PBN  VSS}
        {MPBN2 nmos 4.00 0.13 1 PBN  P    VSS  VSS}
        {MPBP1 pmos 4.00 0.13 1 PB   E    VDD  VDD}
        {MPBP2 pmos 4.00 0.13 1 PB   P    VDD  VDD}
        {MPLN  nmos 2.00 0.13 1 PL   PB   VSS  VSS}
        {MPLP  pmos 4.00 0.13 1 PL   PB   VDD  VDD}
    }
}

# Returns crtl_core's records without the dropped and replaced devices, with
# every gate on P moved to PL, and with the NAND and inverter put where the
# replaced inverter stood.
proc crtl_core_slice::derive {core} {
    variable dropped
    variable replaced
    variable added

    # Check the records
    foreach record $core {
        if {[llength $record] != 9} {
            error "crtl_core record '$record' has [llength $record] fields, not 9"
        }
    }
    set names [lmap record $core {lindex $record 0}]
    foreach name [concat $dropped $replaced] {
        if {$name ni $names} {
            error "crtl_core has no device $name to drop"
        }
    }

    set devices {}
    foreach record $core {
        set name [lindex $record 0]
        if {$name in $dropped} {
            continue
        }
        if {$name in $replaced} {
            if {$name eq [lindex $replaced 0]} {
                lappend devices {*}$added
            }
            continue
        }

        # Move a gate on P to PL. R and P are pins here, so nothing inside may drive them.
        foreach pin {R P} {
            if {$pin in [list [lindex $record 5] [lindex $record 7]]} {
                error "crtl_core device $name drives $pin, which is a pin of crtl_core_slice"
            }
        }
        if {[lindex $record 6] eq "P"} {
            lset record 6 PL
        }
        lappend devices $record
    }
    return $devices
}

set crtl_core_slice::devices [crtl_core_slice::derive $crtl_core::devices]
