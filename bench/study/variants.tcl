# Comparator study variants

# Each variant is the network of gen/crtl_core.tcl with one part changed, so
# that the study shows what that part costs and gains against the final
# network. An edit is
#   set DEVICE FIELD VALUE   change one field of a device record
#   drop DEVICE              remove a device
#   join NET INTO            merge a net into another one
# Fields are named as in the records: kind width length fingers drain gate source bulk.
# Width is the total width of all fingers.

namespace eval study {
    variable variants {
        final {
            about "the network as drawn"
            edits {}
        }
        bias_switched {
            about "the tail bias and the replica bias switched on with E, as in the first revision, with MCB and MCR kept"
            edits {{set MB2 gate E} {set MB4 gate E}}
        }
        shared_replica_bias {
            about "the replica MRP biased from the tail's own bias TAILB"
            edits {{set MRP gate TAILB} {drop MB3} {drop MB4} {drop MCR}}
        }
        no_bias_decap {
            about "no decoupling capacitor on TAILB"
            edits {{drop MCB}}
        }
        slow_latch {
            about "the first revision's latch, MN3 and MN4 2/0.5, MP1 and MP2 2/0.25, one finger each"
            edits {{set MN3 width 2.00} {set MN3 length 0.50} {set MN3 fingers 1}
                   {set MN4 width 2.00} {set MN4 length 0.50} {set MN4 fingers 1}
                   {set MP1 width 2.00} {set MP1 length 0.25} {set MP1 fingers 1}
                   {set MP2 width 2.00} {set MP2 length 0.25} {set MP2 fingers 1}}
        }
        fast_latch {
            about "latch MN3 and MN4 4/0.13, MP1 and MP2 6/0.13"
            edits {{set MN3 length 0.13} {set MN4 length 0.13} {set MP1 length 0.13} {set MP2 length 0.13}}
        }
        long_pair {
            about "the first revision's pair, MP5 and MP6 16/0.5 in 8 fingers"
            edits {{set MP5 width 16.00} {set MP5 length 0.50} {set MP5 fingers 8}
                   {set MP6 width 16.00} {set MP6 length 0.50} {set MP6 fingers 8}}
        }
        short_pair {
            about "pair MP5 and MP6 16/0.25 in 8 fingers, half the gate area"
            edits {{set MP5 width 16.00} {set MP5 fingers 8} {set MP6 width 16.00} {set MP6 fingers 8}}
        }
        narrow_cascode {
            about "cascodes MC5 and MC6 12/0.13 in 6 fingers"
            edits {{set MC5 width 12.00} {set MC5 fingers 6} {set MC6 width 12.00} {set MC6 fingers 6}}
        }
        wide_cascode {
            about "cascodes MC5 and MC6 36/0.13 in 18 fingers"
            edits {{set MC5 width 36.00} {set MC5 fingers 18} {set MC6 width 36.00} {set MC6 fingers 18}}
        }
        long_window {
            about "replica MRP 3.00 wide, so the replica trips later"
            edits {{set MRP width 3.00}}
        }
        short_window {
            about "replica MRP 5.50 wide, so the replica trips earlier"
            edits {{set MRP width 5.50}}
        }
    }
}

# Apply a variant

# An edit that names no device, field or net, or that sets a field to the
# value it already holds, is an error, so that a variant can't silently
# simulate the final network after the network changes.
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
                if {[lindex $records $position $index] eq $third} {
                    error "edit '$edit' changes nothing"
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
                set found 0
                foreach record $records {
                    for {set index 5} {$index <= 8} {incr index} {
                        if {[lindex $record $index] eq $first} {
                            lset record $index $second
                            incr found
                        }
                    }
                    lappend joined $record
                }
                if {$found == 0} {
                    error "edit '$edit' names no net"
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
