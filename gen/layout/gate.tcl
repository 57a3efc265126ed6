# Threshold gate layout

# Run inside Magic from the project root, with SUMWEIGH_NETWORK naming the
# network file that gen/sumweigh wrote and SUMWEIGH_OUT the folder of the
# views, build unless it is set. It draws the gate from that network:
#
#   rows          contents
#   latch band    the output latch and its inverters, with Y and YB on the bottom edge
#   channel A     D and DB down to the latch, I1 and I2 up to TopMetal1
#   crtl_core     the comparator, as drawn for its own cell
#   channel B     E down to the core, each plate up to Metal5
#   drive band    the input inverters, the plate drivers and the local enable
#                 complement, with the inputs and E on the top edge
#
# The MIM units lie over the upper five rows of crtl_core, which hold its
# delay chain and replica, away from the differential half below them. Each
# node's units form one row, I1 right of the centre line and I2 left of it,
# each joined by a TopMetal1 strip that comes up from channel A. Every plate
# comes down on Metal5 from channel B. The script writes mag/NAME.mag,
# gds/NAME.gds and lef/NAME.lef in the views folder. crtl_core is read from
# build/mag and build/lef.

namespace eval gate {}

# Supply straps

# Join the rails of the rows below and above the core on the strap columns
# that the core keeps free, the VSS column at the left edge and the VDD one
# beside it. A VDD strap runs on to the core's nearest VDD rail, where the
# core's own strap takes over, and a VSS strap ends on the core's edge rail.
proc gate::straps {lower core_rows upper} {
    set row [slice::get row]
    set site [slice::get site]
    set via [slice::get via]
    set pad [slice::get pad]
    set half [expr {[slice::get wire] / 2}]
    set core_y [expr {$lower * $row}]
    set core_top [expr {($lower + $core_rows) * $row}]
    set top [expr {($lower + $core_rows + $upper) * $row}]
    foreach supply {VSS VDD} x [list [expr {$site / 2}] [expr {$site / 2 + $site}]] {
        foreach {first last join} [list 0 $lower [expr {$core_y + $row}] \
                [expr {$lower + $core_rows}] [expr {$lower + $core_rows + $upper}] [expr {$core_top - $row}]] {
            set heights {}
            for {set boundary $first} {$boundary <= $last} {incr boundary} {
                if {($boundary % 2 == 0) != ($supply eq "VSS")} {
                    continue
                }
                set y [expr {$boundary * $row}]
                if {$y == $core_y || $y == $core_top} {
                    lappend heights $y
                } elseif {$boundary == 0} {
                    lappend heights [slice::rail_via $x $y 1]
                } elseif {$y == $top} {
                    lappend heights [slice::rail_via $x $y -1]
                } else {
                    slice::square via1 $x $y $via
                    lappend heights $y
                }
            }
            if {$supply eq "VDD"} {
                lappend heights $join
            }
            if {[llength $heights] > 1} {
                slice::add metal2 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$heights] - $pad}] \
                    [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$heights] + $pad}]
            }
        }
    }
}

# MIM row of one node

# Lays out the node's plates in one row from x0 outward (way +1 to the
# right, -1 to the left), centred on height y, each whole unit at the unit's
# side and a half unit at the half unit's.
proc gate::node_row {network node x0 way y} {
    set unit [slice::units [dict get $network unit_side]]
    set half [slice::units [dict get $network half_side]]
    set plates {}
    foreach plate [dict get $network plates] {
        if {[dict get $plate node] ne $node} {
            continue
        }
        set sides [lrepeat [expr {[dict get $plate halves] / 2}] $unit]
        if {[dict get $plate halves] % 2} {
            lappend sides $half
        }
        lappend plates [list [dict get $plate net] $sides]
    }
    return [slice::mim_row $plates $x0 $way $y]
}

# Build

proc gate::build {network core_lef} {
    set top_width $slice::top_width
    set riser $slice::riser
    set name [dict get $network name]
    set row [slice::get row]
    set via [slice::get via]
    set pad [slice::get pad]

    # Devices of each band
    set latch_nets {D DB L LB LA LBA Y YB}
    set latch {}
    set drive {}
    foreach record [dict get $network devices] {
        lassign $record - - - - - drain gate
        if {$drain in $latch_nets || $gate in $latch_nets} {
            lappend latch $record
        } else {
            lappend drive $record
        }
    }

    # Core
    set core [slice::lef_pins $core_lef]
    load crtl_core
    lassign [property FIXED_BBOX] - - width core_height
    set core_rows [expr {$core_height / $row}]
    set site [slice::get site]
    set widest [expr {$width - 4 * $site}]

    # Latch band
    set latch_band [slice::band ${name}_latch $latch {{D D} {DB DB} {Y Y} {YB YB} {VDD VDD} {VSS VSS}} \
        {D top DB top Y bottom YB bottom} $widest]

    # Drive band
    set pins {}
    set sides [dict create]
    foreach input [dict get $network inputs] {
        lappend pins [list $input $input]
        dict set sides $input top
    }
    lappend pins {E E} {EC E}
    dict set sides E top
    dict set sides EC bottom
    foreach plate [dict get $network plates] {
        if {[dict get $plate net] ne "VSS"} {
            lappend pins [list [dict get $plate net] [dict get $plate net]]
            dict set sides [dict get $plate net] bottom
        }
    }
    lappend pins {VDD VDD} {VSS VSS}
    set drive_band [slice::band ${name}_drive $drive $pins $sides $widest]

    # Rows
    set latch_rows [dict get $latch_band count]
    set lower [expr {$latch_rows + ($latch_rows % 2 ? 1 : 2)}]
    set core_y [expr {$lower * $row}]
    set core_top [expr {$core_y + $core_height}]
    set upper [expr {2 + [dict get $drive_band count]}]
    set drive_y [expr {$core_top + 2 * $row}]
    set count [expr {$lower + $core_rows + $upper}]
    set height [expr {$count * $row}]
    set latch_x [expr {(($width - [dict get $latch_band width]) / 2 / $site) * $site}]
    set drive_x [expr {(($width - [dict get $drive_band width]) / 2 / $site) * $site}]
    puts [format "%s: %d rows, %.2f by %.2f um, crtl_core from row %d" $name $count \
        [slice::microns $width] [slice::microns $height] $lower]

    # Top cell
    cellname create $name
    load $name
    set slice::shapes [dict create]
    box values 0 0 0 0
    getcell ${name}_latch child 0 0 parent $latch_x 0
    identify latch
    getcell crtl_core child 0 0 parent 0 $core_y
    identify xcore
    getcell ${name}_drive child 0 0 parent $drive_x $drive_y
    identify drive

    # Template of the rows around the core, and the straps of the whole cell
    slice::draw_template $width $lower {}
    slice::draw_moved $core_top {slice::draw_template $width $upper {}}
    straps $lower $core_rows $upper

    # Channel A
    set track_a [expr {$lower - 1}]
    foreach {pin track} {D 1 DB 3} {
        set core_x [slice::centre_x [lindex [dict get $core $pin] 0]]
        set band_x [expr {[slice::centre_x [slice::pin_shape $latch_band $pin]] + $latch_x}]
        slice::jog $core_x $core_y $band_x [expr {$latch_rows * $row}] [slice::track_y $track_a $track]
    }
    set step [slice::units 0.5]
    foreach node {I1 I2} {
        set x [slice::centre_x [lindex [dict get $core $node] 0]]
        set y [slice::track_y $track_a 0]
        slice::wire metal2 $x $y $x $core_y
        set top [slice::climb $x $y $step]
        set y5 [expr {$top + $step + [slice::units 0.2]}]
        slice::wire metal5 $x $top $x $y5
        slice::square via5 $x $y5 [slice::units $slice::via5_square]
        dict set risers $node [list $x $y5]
    }

    # MIM rows over the core's upper half
    set centre [expr {$width / 2}]
    set unit [slice::units [dict get $network unit_side]]
    set enclose [slice::units $slice::mim_enclose]
    set y_mims [expr {$core_y + ($core_rows / 2) * $row + $unit / 2 + $enclose + [slice::units 0.5]}]
    set start [slice::units 0.5]
    set rows_of [dict create]
    dict set rows_of I1 [node_row $network I1 [expr {$centre + $start}] 1 $y_mims]
    dict set rows_of I2 [node_row $network I2 [expr {$centre - $start}] -1 $y_mims]
    set top_half [expr {[slice::units $top_width] / 2}]
    foreach node {I1 I2} {
        set plates [dict get $rows_of $node]
        set ends [concat {*}[lmap plate $plates {lmap index {0 2} {lindex [dict get $plate plate] $index}}]]
        if {[tcl::mathfunc::min {*}$ends] < $site || [tcl::mathfunc::max {*}$ends] > $width - $site} {
            error [format "the MIMs of %s need %.2f um beside the centre line, more than the %.2f um there;\
                the layout draws one row of MIMs a node" $node \
                [slice::microns [expr {max($centre - [tcl::mathfunc::min {*}$ends], [tcl::mathfunc::max {*}$ends] - $centre)}]] \
                [slice::microns [expr {$centre - $site}]]]
        }
        slice::draw_mims $plates
        lassign [dict get $risers $node] x y5
        set mims [concat {*}[lmap plate $plates {dict get $plate mims}]]
        set left [tcl::mathfunc::min {*}[lmap mim $mims {lindex $mim 0}]]
        set right [tcl::mathfunc::max {*}[lmap mim $mims {lindex $mim 2}]]
        set low [tcl::mathfunc::min {*}[lmap mim $mims {lindex $mim 1}]]
        set high [tcl::mathfunc::max {*}[lmap mim $mims {lindex $mim 3}]]
        slice::add metal6 $left $low $right $high
        slice::add metal6 [expr {min($left, $x - $top_half)}] [expr {$y_mims - $top_half}] \
            [expr {max($right, $x + $top_half)}] [expr {$y_mims + $top_half}]
        slice::add metal6 [expr {$x - $top_half}] [expr {$y5 - $top_half}] [expr {$x + $top_half}] $y_mims
    }

    # Channel B: E down to the core
    set lower_b [expr {$core_top / $row}]
    set core_x [slice::centre_x [lindex [dict get $core E] 0]]
    set band_x [expr {[slice::centre_x [slice::pin_shape $drive_band EC]] + $drive_x}]
    slice::jog $core_x $core_top $band_x $drive_y [slice::track_y $lower_b 3]

    # Channel B: each plate up to Metal5 and down to its plate
    set track 0
    set half_riser [expr {[slice::units $riser] / 2}]
    foreach node {I1 I2} {
        foreach plate [dict get $rows_of $node] {
            lassign [dict get $plate plate] left bottom right top
            set x [expr {($left + $right) / 2}]
            set net [dict get $plate net]
            if {$net eq "VSS"} {

                # Balance plate: up from the VSS rail on the core's top
                # edge, staggered sideways so that no two vias overlap
                set y [slice::rail_via $x $core_top 1]
                slice::wire metal2 $x $y [expr {$x + $step}] $y
                slice::square via2 [expr {$x + $step}] $y $via
                slice::wire metal3 [expr {$x + $step}] $y [expr {$x + 2 * $step}] $y
                slice::square via3 [expr {$x + 2 * $step}] $y $via
                slice::wire metal4 [expr {$x + 2 * $step}] $y $x $y
                slice::square via4 $x $y $via
                set y_end $y
            } else {
                set band_x [expr {[slice::centre_x [slice::pin_shape $drive_band $net]] + $drive_x}]
                set y [slice::track_y [expr {$lower_b + 1}] $track]
                incr track
                slice::wire metal2 $band_x $y $band_x $drive_y
                slice::square via2 $band_x $y $via
                slice::wire metal3 $band_x $y $x $y
                slice::square via3 $x $y $via
                slice::wire metal4 $x $y $x [expr {$y - $step}]
                set y_end [expr {$y - $step}]
                slice::square via4 $x $y_end $via
            }
            slice::add metal5 [expr {$x - $half_riser}] $top [expr {$x + $half_riser}] [expr {$y_end + $pad}]
        }
    }
    if {$track > [slice::get tracks] - 2} {
        error "$name has $track plates, more than channel B's tracks hold"
    }

    slice::paint_all
    slice::paint_upper

    # Ports
    set found {}
    foreach pin {Y YB} {
        lappend found [list $pin metal2 [slice::moved [slice::pin_shape $latch_band $pin] $latch_x 0]]
    }
    foreach pin [concat [dict get $network inputs] E] {
        lappend found [list $pin metal2 [slice::moved [slice::pin_shape $drive_band $pin] $drive_x $drive_y]]
    }
    set rail [slice::get rail_half]
    for {set boundary 0} {$boundary <= $count} {incr boundary} {
        set y [expr {$boundary * $row}]
        lappend found [list [expr {$boundary % 2 == 0 ? "VSS" : "VDD"}] metal1 [list 0 [expr {$y - $rail}] $width [expr {$y + $rail}]]]
    }
    set devices [lmap record [dict get $network devices] {devices::check $record}]
    slice::make_ports [dict get $network pins] $devices $found $width $height $count
    return [dict create width $width height $height count $count]
}

# Views

proc gate::write_views {name mag gds lef} {

    # Magic's abstract obstructs every metal over the whole cell but for the
    # pins, which covers the MIM array on Metal5 and TopMetal1. It leaves out
    # the cut layers, so no TopVia1 obstruction is written.
    slice::write_cells [list $name ${name}_latch ${name}_drive] $mag $gds $lef gen/layout/gate.tcl
}

proc main {root} {
    foreach part {gen/template.tcl gen/layout/rules.tcl gen/layout/devices.tcl
                  gen/layout/slice.tcl gen/layout/draw.tcl gen/layout/build.tcl} {
        uplevel #0 [list source [file join $root $part]]
    }
    set network [slice::network_from_environment]
    set name [dict get $network name]

    # The gate's own transistor cells go into a folder of their own, so that
    # gates drawn at the same time never rewrite each other's cells or the
    # ones that crtl_core reads.
    set out [slice::views_folder $root]
    set mag [file join $out mag]
    set devices::folder [file join $mag $name]
    file mkdir $devices::folder
    addpath [file join $root build mag]

    # Magic locks the .mag file of every cell that it edits. A gate drawn at
    # the same time as another finds crtl_core's transistor cells locked, reads
    # them read-only, and cannot save its own cells of the same names. Gates
    # write only into their own folders, so they need no locks.
    locking disable

    units internal
    drc off
    slice::dimensions [cif scale out]

    gate::build $network [file join $root build lef crtl_core.lef]
    slice::check_drc $name
    gate::write_views $name $mag [file join $out gds $name.gds] [file join $out lef $name.lef]
}

if {[catch {main [file normalize [file join [file dirname [info script]] .. ..]]} message]} {
    puts stderr "gate layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
