# Shared input network layout

namespace eval share {
    # MIM rules of the kit, in um: MIM.c Metal5 enclosure, the Vmim ring
    # inside the MIM, TM1.a width, M5.b spacing of wide plates
    variable mim_enclose 0.60
    variable mim_ring 0.20
    variable top_width 1.64
    variable plate_space 0.30
    variable via5_square 0.62

    # Rows of the cell, and the distance from the cell's sides to the plates
    variable rows 2
    variable margin 0.48

    # Height between the vias of a stack, so that no two of them overlap
    variable step 0.5
}

# Plan

# Places one Metal5 plate for each input between two dummy plates on VSS,
# all at one pitch of whole sites, so that every input plate has a plate on
# either side at the same distance and its wire and via stack at the same
# place under it. Returns the plates, each {net centre}, the pitch and the
# plate's size, in grid units.
proc share::plan {network} {
    variable mim_enclose
    variable plate_space
    variable margin
    set site [slice::get site]
    set side [slice::units [dict get $network unit_side]]
    set plate [expr {$side + 2 * [slice::units $mim_enclose]}]
    set pitch [slice::ceiling [expr {$plate + [slice::units $plate_space]}] $site]

    # First centre on a site's middle, a margin in from the left side
    set first [expr {[slice::units $margin] + $plate / 2}]
    set first [expr {[slice::ceiling [expr {$first - $site / 2}] $site] + $site / 2}]
    set nets [concat VSS [dict get $network inputs] VSS]
    set plates {}
    set index 0
    foreach net $nets {
        lappend plates [list $net [expr {$first + $index * $pitch}]]
        incr index
    }
    return [dict create plates $plates pitch $pitch plate $plate side $side]
}

# Build

proc share::build {network} {
    variable mim_ring
    variable top_width
    variable via5_square
    variable rows
    variable step
    set name [dict get $network name]
    set row [slice::get row]
    set site [slice::get site]
    set via [slice::get via]
    set pad [slice::get pad]
    set height [expr {$rows * $row}]
    set dy [slice::units $step]

    set plan [plan $network]
    set plate [dict get $plan plate]
    set side [dict get $plan side]
    set half_plate [expr {$plate / 2}]
    set half_side [expr {$side / 2}]
    set ring [slice::units $mim_ring]

    # The MIMs sit on the middle rail, and each stack starts below it
    set y_mid [expr {$height / 2}]
    set y_stack [expr {$y_mid - $dy}]

    # SUM comes down beside the right dummy
    set last [lindex [dict get $plan plates] end 1]
    set sum_x [expr {[slice::ceiling [expr {$last + $half_plate + [slice::units $share::plate_space] \
        + [slice::units $via5_square] / 2 - $site / 2}] $site] + $site / 2}]
    set width [slice::ceiling [expr {$sum_x + [slice::units $top_width] / 2 + [slice::units $share::margin]}] $site]
    puts [format "%s: %d units of %.3f um in a row at a pitch of %.2f um, %.2f by %.2f um" $name \
        [llength [dict get $network capacitors]] [slice::microns $side] [slice::microns [dict get $plan pitch]] \
        [slice::microns $width] [slice::microns $height]]

    cellname create $name
    load $name
    set slice::shapes [dict create]
    box values 0 0 0 0
    slice::draw_template $width $rows {}

    # Units on each input's plate, from the network's capacitors
    set units [dict create]
    foreach capacitor [dict get $network capacitors] {
        if {[dict get $capacitor top] ne "SUM"} {
            error "capacitor [dict get $capacitor name] has its top plate on [dict get $capacitor top], not SUM"
        }
        dict lappend units [dict get $capacitor bottom] [slice::units [dict get $capacitor side]]
    }
    dict for {net sides} $units {
        if {$net ni [dict get $network inputs]} {
            error "a unit has its bottom plate on $net, which is no input"
        }
        if {[llength $sides] != 1} {
            error "$net carries [llength $sides] units; cap_share draws one unit on each input"
        }
    }

    # Plates, MIMs, wires and stacks
    set found {}
    set index 0
    foreach entry [dict get $plan plates] {
        lassign $entry net x
        slice::add metal5 [expr {$x - $half_plate}] [expr {$y_mid - $half_plate}] \
            [expr {$x - $half_plate + $plate}] [expr {$y_mid - $half_plate + $plate}]
        if {[dict exists $units $net]} {

            # Keep the MIM square when its side is an odd number of grid units
            set unit [lindex [dict get $units $net] 0]
            set left [expr {$x - $unit / 2}]
            set bottom [expr {$y_mid - $unit / 2}]
            slice::add mimcap $left $bottom [expr {$left + $unit}] [expr {$bottom + $unit}]
            slice::add mimcc [expr {$left + $ring}] [expr {$bottom + $ring}] \
                [expr {$left + $unit - $ring}] [expr {$bottom + $unit - $ring}]
        }
        slice::climb $x $y_stack $dy
        if {$net eq "VSS"} {

            # Dummy plate: its strap joins the VSS rails at both edges
            slice::draw_straps $width $rows [list $x ""]
        } else {
            set half [expr {[slice::get wire] / 2}]
            slice::add metal2 [expr {$x - $half}] [expr {$y_stack - $pad}] [expr {$x + $half}] $height
            set rectangle [list [expr {$x - $half}] [expr {$height - [slice::get wire_length]}] [expr {$x + $half}] $height]
            lappend found [list $net metal2 $rectangle]
        }
        incr index
    }

    # SUM: one TopMetal1 plate over every MIM and dummy, and down to Metal2
    set first [lindex [dict get $plan plates] 0 1]
    set top_half [expr {max($half_side, [slice::units $top_width] / 2)}]
    slice::add metal6 [expr {$first - $half_side}] [expr {$y_mid - $top_half}] \
        [expr {$sum_x + [slice::units $top_width] / 2}] [expr {$y_mid + $top_half}]
    set y5 [expr {$y_mid + 2 * $dy}]
    slice::square via5 $sum_x $y5 [slice::units $via5_square]
    slice::wire metal5 $sum_x $y5 $sum_x $y_mid
    slice::square via4 $sum_x $y_mid $via
    slice::wire metal4 $sum_x $y_mid $sum_x $y_stack
    slice::square via3 $sum_x $y_stack $via
    slice::wire metal3 $sum_x $y_stack $sum_x [expr {$y_stack - $dy}]
    slice::square via2 $sum_x [expr {$y_stack - $dy}] $via
    set half [expr {[slice::get wire] / 2}]
    slice::add metal2 [expr {$sum_x - $half}] 0 [expr {$sum_x + $half}] [expr {$y_stack - $dy + $pad}]
    lappend found [list SUM metal2 [list [expr {$sum_x - $half}] 0 [expr {$sum_x + $half}] [slice::get wire_length]]]

    slice::paint_all
    foreach layer {metal5 metal6 mimcap mimcc via4 via5} {
        if {[dict exists $slice::shapes $layer]} {
            foreach rectangle [dict get $slice::shapes $layer] {
                box values {*}$rectangle
                paint $layer
            }
        }
    }

    # Ports
    set rail [slice::get rail_half]
    for {set boundary 0} {$boundary <= $rows} {incr boundary} {
        set y [expr {$boundary * $row}]
        lappend found [list [expr {$boundary % 2 == 0 ? "VSS" : "VDD"}] metal1 \
            [list [expr {$width - $via / 2}] [expr {$y - $rail}] $width [expr {$y + $rail}]]]
    }
    slice::label_ports [dict get $network pins] $found [dict get $network directions]
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass BLOCK
    return [dict create width $width height $height]
}


# Views

proc share::write_views {name mag gds lef} {
    slice::write_cells [list $name] $mag $gds $lef gen/layout/share.tcl [list share::obstruct_vias $name]
}

# Magic's abstract obstructs every routing layer over the whole cell but for
# the pins, which covers the array on Metal5 and TopMetal1. It leaves out the
# cut layers, so TopVia1 takes TopMetal1's obstruction.
proc share::obstruct_vias {name text} {
    set start [string first "\n  OBS\n" $text]
    if {$start < 0 || ![regexp -start $start -indices {\n      LAYER TopMetal1 ;\n((?:        RECT [^\n]*\n)+)} \
            $text found rectangles]} {
        error "Magic's abstract of $name has no TopMetal1 obstruction"
    }
    set rectangles [string range $text {*}$rectangles]
    set at [expr {[lindex $found 0] + 1}]
    return "[string range $text 0 [expr {$at - 1}]]      LAYER TopVia1 ;\n$rectangles[string range $text $at end]"
}

proc main {root} {
    foreach part {gen/template.tcl gen/layout/rules.tcl gen/layout/devices.tcl
                  gen/layout/slice.tcl gen/layout/draw.tcl gen/layout/build.tcl} {
        uplevel #0 [list source [file join $root $part]]
    }
    set network [slice::network_from_environment]
    set name [dict get $network name]

    set out [slice::views_folder $root]
    set mag [file join $out mag]
    units internal
    drc off
    slice::dimensions [cif scale out]

    share::build $network
    slice::check_drc $name
    share::write_views $name $mag [file join $out gds $name.gds] [file join $out lef $name.lef]
}

if {[catch {main [file normalize [file join [file dirname [info script]] .. ..]]} message]} {
    puts stderr "cap_share layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
