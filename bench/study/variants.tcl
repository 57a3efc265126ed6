# Comparator study variants

# Each variant is the network of gen/crtl_core.tcl with a few edits, and
# stands for one step of the study in doc/crtl_core.rst. An edit is
#   set DEVICE FIELD VALUE   change one field of a device record
#   drop DEVICE              remove a device
#   join NET INTO            merge a net into another one
# Fields are named as in the records: kind width length fingers drain gate source bulk.

namespace eval study {
    variable variants {
        final {
            about "the network as drawn"
            edits {}
        }
        cascode_bulk_vdd {
            about "cascodes MC5 and MC6 in the shared NWell, bulk at VDD"
            edits {{set MC5 bulk VDD} {set MC6 bulk VDD}}
        }
        no_cascode {
            about "no cascodes, the pair's drains integrate directly"
            edits {{drop MC5} {drop MC6} {join DN CN} {join DT CT}}
        }
        small_cascode {
            about "cascodes of 4/0.13 instead of 12/0.13"
            edits {{set MC5 width 4.00} {set MC5 fingers 2} {set MC6 width 4.00} {set MC6 fingers 2}}
        }
        long_latch {
            about "latch NMOS 3/1 and PMOS 1/0.5"
            edits {{set MN3 width 3.00} {set MN3 length 1.00} {set MN4 width 3.00} {set MN4 length 1.00}
                   {set MP1 width 1.00} {set MP1 length 0.50} {set MP2 width 1.00} {set MP2 length 0.50}}
        }
        early_integration {
            about "INT and the replica start two inverter pairs earlier"
            edits {{drop MD1N} {drop MD1P} {drop MD2N} {drop MD2P} {drop MD3N} {drop MD3P}
                   {drop MD4N} {drop MD4P} {join PD4 PB}}
        }
    }
}

# Apply a variant

proc study::apply {records edits} {
    set fields {name kind width length fingers drain gate source bulk}
    foreach edit $edits {
        lassign $edit verb first second third
        switch -- $verb {
            set {
                set index [lsearch $fields $second]
                set position [lsearch -index 0 $records $first]
                if {$index < 1 || $position < 0} {
                    error "edit '$edit' names no device or field"
                }
                lset records $position $index $third
            }
            drop {
                set position [lsearch -index 0 $records $first]
                if {$position < 0} {
                    error "edit '$edit' names no device"
                }
                set records [lreplace $records $position $position]
            }
            join {
                set joined {}
                foreach record $records {
                    for {set index 5} {$index <= 8} {incr index} {
                        if {[lindex $record $index] eq $first} {
                            lset record $index $second
                        }
                    }
                    lappend joined $record
                }
                set records $joined
            }
            default {
                error "unknown edit '$edit'"
            }
        }
    }
    return $records
}

# Write a variant's network

# usage: tclsh bench/study/variants.tcl NAME FOLDER
if {[info script] eq $argv0} {
    lassign $argv name folder
    source gen/crtl_core.tcl
    if {![dict exists $study::variants $name]} {
        puts stderr "variants: no variant '$name'; there are [dict keys $study::variants]"
        exit 1
    }
    set records [study::apply $crtl_core::devices [dict get $study::variants $name edits]]
    file mkdir $folder
    set channel [open [file join $folder crtl_core.tcl] w]
    puts $channel "# crtl_core network, study variant $name (written by bench/study/variants.tcl)"
    puts $channel "namespace eval crtl_core {\n    variable pins [list $crtl_core::pins]\n    variable devices {"
    foreach record $records {
        puts $channel "        {[join $record { }]}"
    }
    puts $channel "    }\n}"
    close $channel
    puts "variants: wrote $name with [llength $records] devices"
}
