# Slice cell build

# Builds one cell from a network description (its pins and device records) in
# Magic, and writes its .mag, GDS and LEF views.

# Network check

proc slice::read_network {name pins records} {
    set devices {}
    set names {}
    foreach record $records {
        set device [devices::check $record]
        if {[dict get $device name] in $names} {
            error "device [dict get $device name] appears twice in $name"
        }
        lappend names [dict get $device name]
        lappend devices $device
    }
    foreach supply {VDD VSS} {
        if {$supply ni $pins} {
            error "$name has no $supply pin"
        }
    }
    return $devices
}

# Pin direction

# A pin that the network names as an output, or that reaches only sources
# and drains, is driven by the cell. Every other signal pin, one on a gate or
# on nothing, is an input.
proc slice::direction {pin devices} {
    variable outputs
    if {$pin eq "VDD"} {
        return {inout power}
    }
    if {$pin eq "VSS"} {
        return {inout ground}
    }
    if {$pin in $outputs} {
        return {output signal}
    }
    set gate 0
    set diffusion 0
    foreach device $devices {
        if {[dict get $device gate] eq $pin} {
            set gate 1
        }
        if {$pin in [list [dict get $device drain] [dict get $device source]]} {
            set diffusion 1
        }
    }
    return [list [expr {$diffusion && !$gate ? "output" : "input"}] signal]
}

# Build

# Draw the cell into a new edit cell. Returns a summary of the plan.
proc slice::build {name pins records} {
    set devices [slice::read_network $name $pins $records]
    puts "$name: read [llength $devices] devices and [llength $pins] pins"

    # A row cell has no inner VDD rail, whose NWell band would hold an island.
    variable row_cell
    if {$row_cell} {
        foreach device $devices {
            if {[dict get $device kind] eq "pmos" && [dict get $device bulk] ne "VDD"} {
                error "device [dict get $device name]: a row cell has no NWell island, so its PMOS bulk must be VDD,\
                    not [dict get $device bulk]"
            }
        }
    }

    # Slots
    set slots {}
    foreach device $devices {
        lappend slots [slice::slot $device]
    }
    set slots [slice::pair_up $slots]
    set pairs 0
    set fingers 0
    foreach slot $slots {
        if {[dict get $slot type] eq "pair"} {
            incr pairs
            foreach part [dict get $slot parts] {
                incr fingers [dict get $part count]
            }
        } else {
            incr fingers [dict get $slot count]
        }
    }
    puts "$name: drew [llength [dict get $devices::cells]] transistor cells, $fingers fingers in all,\
        and paired $pairs NMOS with PMOS"

    # Plan
    set nets [dict create]
    foreach pin $pins {
        dict set nets $pin $pin
    }
    set plan [slice::plan $slots $pins $nets [expr {$row_cell ? 1 : 60}]]
    set placement [dict get $plan placement]
    set routing [dict get $plan routing]
    if {$row_cell} {
        set plan [slice::clear_sides $plan]
        set placement [dict get $plan placement]
    }
    set width [dict get $placement width]
    set count [dict get $placement count]
    set height [expr {$count * [slice::get row]}]
    puts [format "%s: placed in %d rows, %.2f by %.2f um, using %s of %d Metal3 tracks by row" \
        $name $count [slice::microns $width] [slice::microns $height] \
        [join [dict get $routing needed] /] [slice::get tracks]]

    # Drawing
    cellname create $name
    load $name
    set shapes [slice::draw $plan]
    if {$row_cell} {
        slice::implant_band $width
    }
    set routed [dict size [dict get $routing tracks]]
    set upper [dict size [dict get $routing verticals]]
    puts "$name: routed $routed nets, $upper of them across rows on Metal4"

    slice::make_ports $pins $devices $shapes $width $height $count
    return [dict create width $width height $height count $count]
}

# Side clearance

# A Metal3 track that ends near a row cell's side would come within its
# spacing of a mirrored neighbour's track, since both lie at the same height.
# Widen the cell by whole sites until every track ends half a spacing inside.
proc slice::clear_sides {plan} {
    set placement [dict get $plan placement]
    set width [dict get $placement width]
    set keep [expr {([slice::get wire_space] + 1) / 2}]
    set reach 0
    dict for {net by_row} [dict get $plan routing tracks] {
        dict for {row segment} $by_row {
            if {[dict get $segment lo] < $keep} {
                error "the Metal3 track of $net starts within [slice::microns $keep] um of the left side"
            }
            set reach [expr {max($reach, [dict get $segment hi])}]
        }
    }
    while {$width - $reach < $keep} {
        incr width [slice::get site]
    }
    dict set placement width $width
    dict set plan placement $placement
    return $plan
}

# Implant band of a row cell

# The kit's cells draw pSD as one band over the PMOS half of the row, a
# little beyond both sides, so that it merges with the neighbour's band. A
# row cell draws the same band, or its own PMOS implant would end within
# the pSD spacing of the neighbour's. Magic has no layer for the implant
# alone, so the band is a mask hint that Magic adds to pSD in the GDS.
proc slice::implant_band {width} {
    set side [slice::units $template::psd_beyond_side]
    set low [slice::units $template::psd_above_vss]
    set high [expr {[slice::get row] - [slice::units $template::psd_below_vdd]}]
    property MASKHINTS_PSD "[expr {-$side}] $low [expr {$width + $side}] $high"
}

# Ports

# Each rail is labelled at its right end, clear of the tap contacts and
# vias along it, so that Magic keeps the label on plain Metal1.
proc slice::make_ports {pins devices shapes width height count} {
    variable pin_shapes $shapes
    variable outline [list $width $height $count]
    variable directions [dict create]
    set end [expr {$width - [slice::get via] / 2}]
    set index 0
    foreach pin $pins {
        incr index
        lassign [slice::direction $pin $devices] class use
        dict set directions $pin [list $class $use]
        foreach shape $shapes {
            lassign $shape text layer rectangle
            if {$text ne $pin} {
                continue
            }
            if {$pin in {VDD VSS}} {
                lset rectangle 0 $end
            }
            box values {*}$rectangle
            label $pin c $layer
            select clear
            select area label
            port make $index
            port class $class
            port use $use
        }
    }
    select clear
    property FIXED_BBOX "0 0 $width $height"
    variable row_cell
    if {$row_cell} {
        property LEFclass CORE
        property LEFsite $template::site_name
        property LEFsymmetry "X Y"
    } else {
        property LEFclass BLOCK
    }
}

# Views

proc slice::write_views {name network mag gds lef} {
    foreach folder [list $mag [file dirname $gds] [file dirname $lef]] {
        file mkdir $folder
    }
    cellname filepath $name $mag
    writeall force $name
    puts "$name: wrote [file join $mag $name.mag]"

    gds write $gds
    puts "$name: wrote $gds"

    slice::write_lef $name $network $lef
    puts "$name: wrote $lef"
}

# Views folder

# The views go to build, or to the folder that SUMWEIGH_OUT names
proc slice::views_folder {root} {
    if {[info exists ::env(SUMWEIGH_OUT)]} {
        return [file normalize $::env(SUMWEIGH_OUT)]
    }
    return [file join $root build]
}

# Block abstract

# Magic's abstract of a block, headed by the script that drew it. An edit
# command, where given, takes the abstract's text and returns it changed.
proc slice::write_abstract {name lef script {edit {}}} {
    lef write $lef -hide
    set channel [open $lef]
    set text [read $channel]
    close $channel
    if {$edit ne ""} {
        set text [{*}$edit $text]
    }
    set channel [open $lef w]
    puts $channel "# $name abstract, generated by $script from gen/sumweigh's network. Do not edit."
    puts -nonewline $channel $text
    close $channel
    puts "$name: wrote $lef"
}

# LEF abstract

# The abstract holds the pins as drawn, the rails as VDD and VSS pins across
# the whole width, one Metal1 obstruction over the devices of each row and
# the router's own Metal2 to Metal4 wires. Metal5 and above stay open.
proc slice::write_lef {name network path} {
    variable shapes
    variable pin_shapes
    variable outline
    variable directions
    lassign $outline width height count
    set lef_layers {metal1 Metal1 metal2 Metal2 metal3 Metal3 metal4 Metal4}
    variable row_cell
    if {$row_cell} {
        set antennas [slice::antenna_areas $name $path.magic]
    }

    set channel [open $path w]
    puts $channel "# $name abstract, generated by gen/layout from $network. Do not edit."
    puts $channel "VERSION 5.8 ;"
    puts $channel "BUSBITCHARS \"\[\]\" ;"
    puts $channel "DIVIDERCHAR \"/\" ;"
    puts $channel ""
    puts $channel "MACRO $name"
    puts $channel "  CLASS [expr {$row_cell ? "CORE" : "BLOCK"}] ;"
    puts $channel "  FOREIGN $name 0 0 ;"
    puts $channel "  ORIGIN 0 0 ;"
    puts $channel "  SIZE [slice::lef_number $width] BY [slice::lef_number $height] ;"
    if {$row_cell} {
        puts $channel "  SYMMETRY X Y ;"
        puts $channel "  SITE $template::site_name ;"
    }

    # Pins
    set drawn {}
    dict for {pin direction} $directions {
        lassign $direction class use
        puts $channel "  PIN $pin"
        puts $channel "    DIRECTION [string toupper $class] ;"
        puts $channel "    USE [string toupper $use] ;"
        if {$use ne "signal"} {
            puts $channel "    SHAPE ABUTMENT ;"
        }
        if {$row_cell && [dict exists $antennas $pin]} {
            foreach statement [dict get $antennas $pin] {
                puts $channel "    $statement ;"
            }
        }
        puts $channel "    PORT"
        set layer ""
        foreach shape $pin_shapes {
            lassign $shape text magic_layer rectangle
            if {$text ne $pin} {
                continue
            }
            if {$magic_layer ne $layer} {
                set layer $magic_layer
                puts $channel "      LAYER [dict get $lef_layers $layer] ;"
            }
            puts $channel "        RECT [slice::lef_rectangle $rectangle] ;"
            lappend drawn $rectangle
        }
        puts $channel "    END"
        puts $channel "  END $pin"
    }

    # Obstructions
    puts $channel "  OBS"
    puts $channel "    LAYER Metal1 ;"
    set rail [slice::get rail_half]
    set row [slice::get row]
    for {set index 0} {$index < $count} {incr index} {
        puts $channel "      RECT [slice::lef_rectangle [list 0 [expr {$index * $row + $rail}] $width [expr {($index + 1) * $row - $rail}]]] ;"
    }
    foreach layer {metal2 metal3 metal4} {
        if {![dict exists $shapes $layer]} {
            continue
        }
        puts $channel "    LAYER [dict get $lef_layers $layer] ;"
        foreach rectangle [dict get $shapes $layer] {
            if {$rectangle ni $drawn} {
                puts $channel "      RECT [slice::lef_rectangle $rectangle] ;"
            }
        }
    }
    puts $channel "  END"
    puts $channel "END $name"
    puts $channel ""
    puts $channel "END LIBRARY"
    close $channel
}

# Antenna areas

# The router's antenna check needs each pin's gate and diffusion area. Magic
# measures both when it writes its own abstract, so write one aside and keep
# its ANTENNAGATEAREA and ANTENNADIFFAREA statements by pin.
proc slice::antenna_areas {name path} {
    lef write $path -hide
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    set found [dict create]
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN (\S+)\s*$} $line -> pin]} {
            continue
        }
        if {[regexp {^\s*(ANTENNA(GATE|DIFF)AREA [0-9.]+)\s*;} $line -> statement] && $pin ne ""} {
            dict lappend found $pin $statement
        }
    }

    # Refuse an abstract that leaves out an input's gates or an output's drains.
    variable directions
    dict for {pin direction} $directions {
        set wanted [dict get {input GATE output DIFF inout ""} [lindex $direction 0]]
        if {$wanted ne "" && ![regexp "ANTENNA${wanted}AREA" [expr {[dict exists $found $pin] ? [dict get $found $pin] : ""}]]} {
            error "Magic's abstract of $name gives pin $pin no ANTENNA${wanted}AREA"
        }
    }
    return $found
}

proc slice::lef_number {units} {
    return [format %.3f [slice::microns $units]]
}

proc slice::lef_rectangle {rectangle} {
    return [join [lmap value $rectangle {slice::lef_number $value}]]
}

# Magic DRC

# Count the errors of Magic's own rules, and name each kind where there are
# any. The kit's KLayout deck, which signoff runs, remains the judge.
proc slice::check_drc {name} {
    drc on
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "$name: Magic finds $count DRC errors"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes] of $why, the first at [lmap value [lindex $boxes 0] {slice::microns $value}] um"
    }
    drc off
    return $count
}

# Cells drawn in parts

# The gate and the counter place crtl_core or its variant as drawn, route
# their other devices as bands of their own, and put MIM rows over the
# comparator's upper rows.

namespace eval slice {
    # MIM rules of the kit, in um: MIM.b spacing, MIM.c Metal5 enclosure,
    # the Vmim ring inside the MIM, TM1.a width, M5.b spacing of wide plates
    variable mim_space 0.60
    variable mim_enclose 0.60
    variable mim_ring 0.20
    variable top_width 1.64
    variable plate_space 0.30
    variable via5_square 0.62

    # Metal5 width of a plate's riser
    variable riser 0.40
}

# Label each pin's shapes as a port, in the order of pins. Supplies are
# inout, and every other pin takes its direction from directions or is an
# input.
proc slice::label_ports {pins found directions} {
    set index 0
    foreach pin $pins {
        incr index
        switch -- $pin {
            VDD {set class inout; set use power}
            VSS {set class inout; set use ground}
            default {
                set class [expr {[dict exists $directions $pin] ? [dict get $directions $pin] : "input"}]
                set use signal
            }
        }
        set labelled 0
        foreach shape $found {
            lassign $shape text layer rectangle
            if {$text ne $pin} {
                continue
            }
            box values {*}$rectangle
            label $pin c $layer
            select clear
            select area label
            port make $index
            port class $class
            port use $use
            incr labelled
        }
        if {$labelled == 0} {
            error "pin $pin has no shape"
        }
    }
    select clear
}

# Write a block's own cells into mag, its GDS and its abstract. Only the
# cells named are written, so that no subcell's .mag is rewritten to point at
# the block's copies of its transistor cells.
proc slice::write_cells {cells mag gds lef script {edit {}}} {
    set name [lindex $cells 0]
    foreach folder [list $mag [file dirname $gds] [file dirname $lef]] {
        file mkdir $folder
    }
    foreach cell $cells {
        cellname filepath $cell $mag
    }
    writeall force {*}$cells
    puts "$name: wrote [file join $mag $name.mag]"

    gds write $gds
    puts "$name: wrote $gds"

    slice::write_abstract $name $lef $script $edit
}

# Source the network file that SUMWEIGH_NETWORK names, and return its network
proc slice::network_from_environment {} {
    if {![info exists ::env(SUMWEIGH_NETWORK)] || ![file readable $::env(SUMWEIGH_NETWORK)]} {
        error "SUMWEIGH_NETWORK names no readable network file"
    }
    source $::env(SUMWEIGH_NETWORK)
    return $network
}

# Read the size of a LEF abstract, {width height} in grid units
proc slice::lef_size {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "$path holds no SIZE"
    }
    return [list [slice::units $width] [slice::units $height]]
}

# Read the pin rectangles of a LEF abstract, in grid units
proc slice::lef_pins {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set pins [dict create]
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            continue
        }
        if {[regexp {^\s*END\s+(\S+)} $line -> ended] && $ended eq $pin} {
            set pin ""
            continue
        }
        if {$pin ne "" && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend pins $pin [lmap value [list $x1 $y1 $x2 $y2] {slice::units $value}]
        }
    }
    return $pins
}

proc slice::centre_x {rectangle} {
    lassign $rectangle x1 - x2 -
    return [expr {($x1 + $x2) / 2}]
}

# Bands

# Place and route a band of devices as a cell of its own, in the fewest rows
# that keep it within widest, with each pin on the edge that sides names, and
# return its pin shapes and its size.
proc slice::band {name records pins sides widest} {
    set devices [lmap record $records {devices::check $record}]
    set slots [slice::pair_up [lmap device $devices {slice::slot $device}]]
    set names [dict create]
    foreach pin $pins {
        lassign $pin label net
        dict set names $label $net
    }
    set slice::pin_sides $sides
    set plan ""
    for {set count 1} {$count <= 8 && $plan eq ""} {incr count} {
        set placement [slice::place $slots [dict keys $names] $names $count]
        if {$placement eq "" || [dict get $placement width] > $widest} {
            continue
        }
        set routing [slice::route $placement]
        if {[tcl::mathfunc::max {*}[dict get $routing needed]] <= [slice::get tracks]} {
            set plan [dict create placement $placement routing $routing]
        }
    }
    set slice::pin_sides [dict create]
    if {$plan eq ""} {
        error "$name fits no count of rows up to 8 within [slice::microns $widest] um"
    }
    set placement [dict get $plan placement]
    cellname create $name
    load $name
    set slice::instances {}
    set found [slice::draw $plan]
    property FIXED_BBOX "0 0 [dict get $placement width] [expr {[dict get $placement count] * [slice::get row]}]"
    puts [format "%s: %d devices in %d rows, %.2f um wide" $name [llength $devices] \
        [dict get $placement count] [slice::microns [dict get $placement width]]]
    return [dict create found $found width [dict get $placement width] count [dict get $placement count]]
}

proc slice::pin_shape {band pin} {
    foreach shape [dict get $band found] {
        lassign $shape text layer rectangle
        if {$text eq $pin && $layer eq "metal2"} {
            return $rectangle
        }
    }
    error "band has no pin $pin"
}

# Moved shapes

proc slice::moved {rectangle dx dy} {
    lassign $rectangle x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Draw shapes into a fresh dict and add them moved up by dy and right by dx
proc slice::draw_moved {dy script {dx 0}} {
    set kept $slice::shapes
    set slice::shapes [dict create]
    uplevel 1 $script
    set drawn $slice::shapes
    set slice::shapes $kept
    dict for {layer list} $drawn {
        foreach rectangle $list {
            slice::add $layer {*}[slice::moved $rectangle $dx $dy]
        }
    }
}

# Jog from a Metal2 pin end at (x1, y1) to another at (x2, y2) on a Metal3
# track at y
proc slice::jog {x1 y1 x2 y2 y} {
    set via [slice::get via]
    slice::wire metal2 $x1 $y1 $x1 $y
    slice::wire metal2 $x2 $y2 $x2 $y
    slice::square via2 $x1 $y $via
    slice::square via2 $x2 $y $via
    slice::wire metal3 $x1 $y $x2 $y
}

# MIM row of one node

# Lays out plates, each {net sides} with the sides of its MIMs in grid
# units, in one row from x0 outward (way +1 to the right, -1 to the left),
# centred on height y. Returns the plates with their Metal5 extents.
proc slice::mim_row {plates x0 way y} {
    variable mim_space
    variable mim_enclose
    variable plate_space
    set enclose [slice::units $mim_enclose]
    set space [slice::units $mim_space]
    set gap [slice::units $plate_space]
    set placed {}
    set x $x0
    foreach plate $plates {
        lassign $plate net sides
        set length [expr {[tcl::mathop::+ {*}$sides] + ([llength $sides] - 1) * $space + 2 * $enclose}]
        set left [expr {$way > 0 ? $x : $x - $length}]
        set right [expr {$left + $length}]
        set mims {}
        set at [expr {$left + $enclose}]
        # Keep each MIM square when its side is an odd number of grid units
        foreach side $sides {
            set bottom [expr {$y - $side / 2}]
            lappend mims [list $at $bottom [expr {$at + $side}] [expr {$bottom + $side}]]
            incr at [expr {$side + $space}]
        }
        set largest [tcl::mathfunc::max {*}$sides]
        set bottom [expr {$y - $largest / 2 - $enclose}]
        set top [expr {$y - $largest / 2 + $largest + $enclose}]
        lappend placed [dict create net $net plate [list $left $bottom $right $top] mims $mims]
        set x [expr {$way > 0 ? $right + $gap : $left - $gap}]
    }
    return $placed
}

proc slice::draw_mims {plates} {
    variable mim_ring
    set ring [slice::units $mim_ring]
    foreach plate $plates {
        slice::add metal5 {*}[dict get $plate plate]
        foreach mim [dict get $plate mims] {
            lassign $mim x1 y1 x2 y2
            slice::add mimcap {*}$mim
            slice::add mimcc [expr {$x1 + $ring}] [expr {$y1 + $ring}] [expr {$x2 - $ring}] [expr {$y2 - $ring}]
        }
    }
}

# Paint the layers above Metal4, which slice::paint_all leaves out
proc slice::paint_upper {} {
    variable shapes
    foreach layer {metal5 metal6 mimcap mimcc via4 via5} {
        if {[dict exists $shapes $layer]} {
            foreach rectangle [dict get $shapes $layer] {
                box values {*}$rectangle
                paint $layer
            }
        }
    }
}
