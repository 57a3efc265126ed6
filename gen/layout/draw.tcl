# Slice drawing

# Draws a plan of the slice placer and router into the edit cell: the row
# template, the transistor cells and their wiring, and the pin shapes that
# the ports are labelled on. Shapes are collected first and painted layer by
# layer, metals before the vias and contacts that join them.

namespace eval slice {
    variable shapes [dict create]
    variable instances {}
    variable shift 0
}

proc slice::add {layer x1 y1 x2 y2} {
    variable shapes
    dict lappend shapes $layer [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc slice::square {layer x y size} {
    set half [expr {$size / 2}]
    slice::add $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc slice::paint_all {} {
    variable shapes
    foreach layer {nwell psd nsd poly metal1 metal2 metal3 metal4 psc nsc via1 via2 via3} {
        if {![dict exists $shapes $layer]} {
            continue
        }
        foreach rectangle [dict get $shapes $layer] {
            box values {*}$rectangle
            paint $layer
        }
    }
}

# Wiring pieces

# Via1 from a rail up to a Metal2 drop that arrives from one side (toward is
# +1 when the drop comes from above). The via sits beside the rail, on a
# Metal1 tab, so that its Metal2 stays clear of the rail's other side, where
# a drop from the next row or a neighbouring cell may land at any x.
proc slice::rail_via {x y toward} {
    set half [expr {[slice::get via] / 2}]
    set pad [slice::get pad]
    set offset [expr {$pad + ([slice::get wire_space] + 1) / 2}]
    set centre [expr {$y + $toward * $offset}]
    set reach [expr {$centre + $toward * ($half + [slice::get metal1_enclose])}]
    slice::add metal1 [expr {$x - $pad}] $y [expr {$x + $pad}] $reach
    slice::add metal2 [expr {$x - $half}] [expr {$centre - $pad}] [expr {$x + $half}] [expr {$centre + $pad}]
    slice::square via1 $x $centre [slice::get via]
    return $centre
}

# Metal2 vertical between two heights, no shorter than the minimum area allows.
# A short piece grows towards the middle of its row, away from the rails.
proc slice::vertical {layer x low high middle} {
    set half [expr {[slice::get wire] / 2}]
    set length [slice::get wire_length]
    if {$high - $low < $length} {
        if {($low + $high) / 2 < $middle} {
            set high [expr {$low + $length}]
        } else {
            set low [expr {$high - $length}]
        }
    }
    slice::add $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# Wire on a layer between two points on one line, padded at both ends for the
# vias there, and grown to the layer's minimum area
proc slice::wire {layer x1 y1 x2 y2} {
    set half [expr {[slice::get wire] / 2}]
    set pad [slice::get pad]
    set grow [expr {max(0, ([slice::get wire_length] - abs($x2 - $x1) - abs($y2 - $y1) - 2 * $pad + 1) / 2)}]
    if {$x1 == $x2} {
        slice::add $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $pad - $grow}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $pad + $grow}]
    } else {
        slice::add $layer [expr {min($x1, $x2) - $pad - $grow}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $pad + $grow}] [expr {$y1 + $half}]
    }
}

# Climb from Metal2 at (x, y) to Metal5, one via a step of dy so that no two
# vias of the stack overlap, and return the height of the Metal5 end.
proc slice::climb {x y dy} {
    set via [slice::get via]
    slice::square via2 $x $y $via
    slice::wire metal3 $x $y $x [expr {$y + $dy}]
    slice::square via3 $x [expr {$y + $dy}] $via
    slice::wire metal4 $x [expr {$y + $dy}] $x [expr {$y + 2 * $dy}]
    slice::square via4 $x [expr {$y + 2 * $dy}] $via
    return [expr {$y + 2 * $dy}]
}

# Row template

# Rails, tap strips and NWell on every boundary. The NWell band of an inner
# VDD rail, and its tap strip, leave out each island with its PWell gaps. A
# strip ends one NWell enclosure inside its band piece, or at the cell's edge.
proc slice::draw_template {width count islands} {
    set row [slice::get row]
    set site [slice::get site]
    set rail [slice::get rail_half]
    set tap [slice::get tap_half]
    set contact [slice::get contact]
    set side [slice::get nwell_beyond_side]
    set inside [expr {$row - [slice::get nwell_above_vss]}]
    set gap [slice::get well_gap]
    set enclose [slice::get tap_enclose]
    set reach [expr {$contact / 2 + [slice::get contact_enclose]}]

    for {set boundary 0} {$boundary <= $count} {incr boundary} {
        set y [expr {$boundary * $row}]
        slice::add metal1 0 [expr {$y - $rail}] $width [expr {$y + $rail}]
        set supply [expr {$boundary % 2 == 0 ? "VSS" : "VDD"}]

        # Band pieces
        set ends [list [expr {-$side}]]
        if {$supply eq "VDD" && [dict exists $islands $boundary]} {
            foreach slot [dict get $islands $boundary] {
                lassign [dict get $slot well] well_left well_right
                set x [dict get $slot x]
                lappend ends [expr {$x + $well_left - $gap}] [expr {$x + $well_right + $gap}]
            }
        }
        lappend ends [expr {$width + $side}]
        set pieces {}
        foreach {left right} $ends {
            if {$right > $left} {
                lappend pieces [list $left $right]
            }
        }

        # Tap strips
        set diffusion [dict get {VSS psd VDD nsd} $supply]
        set cut [dict get {VSS psc VDD nsc} $supply]
        foreach piece $pieces {
            lassign $piece left right
            set strip_left [expr {max(0, $left + $enclose)}]
            set strip_right [expr {min($width, $right - $enclose)}]
            if {$strip_right <= $strip_left} {
                continue
            }
            slice::add $diffusion $strip_left [expr {$y - $tap}] $strip_right [expr {$y + $tap}]
            for {set x [expr {$site / 2}]} {$x < $width} {incr x $site} {
                if {$x - $reach >= $strip_left && $x + $reach <= $strip_right} {
                    slice::square $cut $x $y $contact
                }
            }
        }

        # NWell around a VDD rail
        if {$supply eq "VDD"} {
            set above [expr {$boundary < $count ? $inside : [slice::get nwell_beyond_vdd]}]
            foreach piece $pieces {
                lassign $piece left right
                slice::add nwell $left [expr {$y - $inside}] $right [expr {$y + $above}]
            }
        }
    }
}

# Join the rails of each supply on its strap column. Inside the cell the
# strap passes its rails and its via sits on the rail itself.
proc slice::draw_straps {width count reserved} {
    set row [slice::get row]
    set height [expr {$count * $row}]
    set via [slice::get via]
    set half [expr {[slice::get wire] / 2}]
    foreach x $reserved supply {VSS VDD} {
        if {$x eq ""} {
            continue
        }
        set heights {}
        for {set boundary [expr {$supply eq "VSS" ? 0 : 1}]} {$boundary <= $count} {incr boundary 2} {
            set y [expr {$boundary * $row}]
            if {$boundary == 0} {
                lappend heights [slice::rail_via $x $y 1]
            } elseif {$boundary == $count} {
                lappend heights [slice::rail_via $x $y -1]
            } else {
                slice::square via1 $x $y $via
                lappend heights $y
            }
        }
        set pad [slice::get pad]
        slice::add metal2 [expr {$x - $half}] [expr {[lindex $heights 0] - $pad}] \
            [expr {$x + $half}] [expr {[lindex $heights end] + $pad}]
    }
}

# Contact columns

# Connect one contact column, with its Metal1 strip, as its way says: a drop
# to the rail beside it, a via and a Metal2 drop to the rail across the row,
# or a via for the column's vertical, whose height is returned. The via pad
# keeps the strip's end that faces the gate and grows towards the rail. The
# context is {row rail toward middle} of the device.
proc slice::draw_column {x strip way context} {
    lassign $strip x1 y1 x2 y2
    lassign $context row rail toward middle
    if {[dict get $way way] eq "near"} {
        slice::add metal1 $x1 $rail $x2 [expr {$toward > 0 ? $y2 : $y1}]
        return ""
    }
    set length [slice::get via_pad]
    if {$toward > 0} {
        set low [expr {min($y1, $y2 - $length)}]
        set high [expr {$low + $length}]
    } else {
        set high [expr {max($y2, $y1 + $length)}]
        set low [expr {$high - $length}]
    }
    slice::add metal1 $x1 $low $x2 $high
    set y [expr {($low + $high) / 2}]
    switch [dict get $way way] {
        far {
            set pad [slice::get pad]
            slice::square via1 $x $y [slice::get via]
            set target [slice::supply_rail $row [dict get $way net]]
            set end [slice::rail_via $x $target [expr {$target < $y ? 1 : -1}]]
            slice::vertical metal2 $x [expr {min($end, $y - $pad)}] [expr {max($end, $y + $pad)}] $middle
        }
        wire {
            slice::square via1 $x $y [slice::get via]
            return $y
        }
    }
    return ""
}

# Transistors

# Place one device cell in its row and draw the connection of each of its
# terminals: a Metal1 drop to the near rail, a Metal2 drop to the far rail, a
# Metal1 tie from the gate to a rail, or a via up to its Metal2 vertical.
# Returns {ways gate}: the ways with the height of each new via, and the gate
# bar and contacts, which a pair's join needs.
proc slice::draw_device {slot row ways} {
    set device [dict get $slot device]
    set kind [dict get $device kind]
    lassign [slice::seat $slot $row] geometry y0 rail toward
    set side [expr {$toward > 0 ? "top" : "bottom"}]
    set x0 [dict get $slot x]

    variable instances
    variable shift
    box values 0 0 0 0
    getcell [dict get $geometry cell] child 0 0 parent [expr {$x0 + $shift}] $y0
    identify [dict get $device name]
    lappend instances [list [dict get $geometry cell] [expr {$x0 + $shift}] $y0 [dict get $device name]]

    set middle [expr {$row * [slice::get row] + [slice::get row] / 2}]
    set pad [slice::get pad]
    set pad_side [slice::get pad_side]
    set half [expr {[slice::get wire] / 2}]
    set context [list $row $rail $toward $middle]

    # Source and drain columns
    set edge [expr {$toward > 0 ? -1000000 : 1000000}]
    set index 0
    foreach column [dict get $geometry columns] {
        set x [expr {$x0 + [dict get $column x]}]
        set strip [list [expr {$x0 + [dict get $column x1]}] [expr {$y0 + [dict get $column y1]}] \
            [expr {$x0 + [dict get $column x2]}] [expr {$y0 + [dict get $column y2]}]]
        set placed [lindex [dict get $slot columns] $index]
        if {$x != $x0 + [dict get $placed x]} {
            error "device [dict get $slot name]: its $side cell moves the contact columns"
        }
        incr index
        set edge [expr {$toward > 0 ? max($edge, [lindex $strip 3]) : min($edge, [lindex $strip 1])}]
        set key "$x [dict get $placed role] $kind"
        set y [slice::draw_column $x $strip [dict get $ways $key] $context]
        if {$y ne ""} {
            dict set ways $key y $y
        }
    }

    # Island tap and well
    if {[dict get $slot island]} {
        set x [expr {$x0 + [dict get $slot tap_x]}]
        set first [lindex [dict get $geometry columns] 0]
        set y1 [expr {$y0 + [dict get $first y1]}]
        set y2 [expr {$y0 + [dict get $first y2]}]
        set half_contact [expr {[slice::get contact] / 2}]
        set enclose [slice::get contact_enclose]
        set strip_half [expr {$half_contact + [slice::get contact_endcap]}]
        set tap_half [dict get $slot tap_half]
        slice::add nsd [expr {$x - $tap_half}] [expr {$y1 - $enclose}] [expr {$x + $tap_half}] [expr {$y2 + $enclose}]
        slice::add nsc [expr {$x - $half_contact}] $y1 [expr {$x + $half_contact}] $y2
        set strip [list [expr {$x - $strip_half}] $y1 [expr {$x + $strip_half}] $y2]
        slice::add metal1 {*}$strip
        lassign [dict get $slot well] well_left well_right
        lassign [dict get $geometry active] - active_low - active_high
        set pactiv [slice::get pactiv_enclose]
        slice::add nwell [expr {$x0 + $well_left}] [expr {$y0 + $active_low - $pactiv}] \
            [expr {$x0 + $well_right}] [expr {$y0 + $active_high + $pactiv}]
        set y [slice::draw_column $x $strip [dict get $ways "$x bulk $kind"] $context]
        if {$y ne ""} {
            dict set ways "$x bulk $kind" y $y
        }
    }

    # Gate bar
    set gates {}
    foreach gate [dict get $geometry gates] {
        lassign $gate a b c d
        lappend gates [list [expr {$x0 + $a}] [expr {$y0 + $b}] [expr {$x0 + $c}] [expr {$y0 + $d}]]
    }
    set space [slice::get metal1_space]
    if {$toward > 0} {
        set low [expr {max([tcl::mathfunc::min {*}[lmap gate $gates {lindex $gate 1}]], $edge + $space)}]
        set high [expr {$low + 2 * $pad_side}]
    } else {
        set high [expr {min([tcl::mathfunc::max {*}[lmap gate $gates {lindex $gate 3}]], $edge - $space)}]
        set low [expr {$high - 2 * $pad_side}]
    }
    set gate_x [expr {$x0 + [dict get $slot gate_x]}]
    slice::add metal1 [lindex $gates 0 0] $low [expr {$gate_x + $pad}] $high
    foreach gate $gates {
        lassign $gate a b c d
        slice::add metal1 $a [expr {min($b, $low)}] $c [expr {max($d, $high)}]
    }
    set y [expr {($low + $high) / 2}]

    # The PMOS half of a pair has no gate terminal of its own.
    set key "$gate_x gate $kind"
    if {[dict exists $ways $key]} {
        set way [dict get $ways $key]
        switch [dict get $way way] {
            tie {
                set target [slice::supply_rail $row [dict get $way net]]
                slice::add metal1 [expr {$gate_x - $half}] $target [expr {$gate_x + $half}] $y
            }
            wire {
                slice::square via1 $gate_x $y [slice::get via]
                dict set ways $key y $y
            }
        }
    }
    set endcap [slice::get contact_endcap]
    set cuts [lmap gate $gates {
        lassign $gate a b c d
        list [expr {$a + $endcap}] $b [expr {$c - $endcap}] $d
    }]
    return [list $ways [dict create low $low high $high left [lindex $gates 0 0] \
        right [expr {$gate_x + $pad}] cuts $cuts]]
}

# Join the gates of a pair's halves: poly between the facing gate contacts of
# each finger, and Metal1 between the two gate bars.
proc slice::join_gates {first second} {
    if {[dict get $first low] > [dict get $second low]} {
        lassign [list $first $second] second first
    }
    if {[dict get $second low] > [dict get $first high]} {
        slice::add metal1 [dict get $first left] [dict get $first high] [dict get $first right] [dict get $second low]
    }
    set enclose [slice::get poly_enclose]
    foreach lower [dict get $first cuts] upper [dict get $second cuts] {
        lassign $lower x1 - x2 top
        lassign $upper - bottom
        set top [expr {$top + $enclose}]
        set bottom [expr {$bottom - $enclose}]
        if {$bottom > $top} {
            slice::add poly [expr {$x1 - $enclose}] $top [expr {$x2 + $enclose}] $bottom
        }
    }
}

# Whole slice

# Draw a plan into the edit cell and return the pin shapes, {name layer rect}.
proc slice::draw {plan} {
    variable shapes
    set shapes [dict create]
    set placement [dict get $plan placement]
    set width [dict get $placement width]
    set count [dict get $placement count]
    set row_height [slice::get row]

    slice::draw_template $width $count [dict get $placement islands]
    slice::draw_straps $width $count [dict get $placement reserved]
    set found [slice::draw_wiring $plan]

    # Rails as ports
    set rail [slice::get rail_half]
    for {set boundary 0} {$boundary <= $count} {incr boundary} {
        set y [expr {$boundary * $row_height}]
        set supply [expr {$boundary % 2 == 0 ? "VSS" : "VDD"}]
        lappend found [list $supply metal1 [list 0 [expr {$y - $rail}] $width [expr {$y + $rail}]]]
    }

    slice::paint_all
    return $found
}

# Devices and wiring of a plan, without the row template. Returns the pin
# shapes, {name layer rect}.
proc slice::draw_wiring {plan} {
    set placement [dict get $plan placement]
    set routing [dict get $plan routing]
    set count [dict get $placement count]
    set row_height [slice::get row]
    set height [expr {$count * $row_height}]
    set pad [slice::get pad]
    set half [expr {[slice::get wire] / 2}]

    # Devices and pins, row by row
    set pins {}
    set row 0
    foreach slots [dict get $placement rows] columns [dict get $routing columns] {
        set ways [dict create]
        foreach column $columns {
            dict set ways "[dict get $column x] [dict get $column role] [dict get $column part]" $column
        }
        foreach slot $slots {
            switch [dict get $slot type] {
                device {
                    set ways [lindex [slice::draw_device $slot $row $ways] 0]
                    continue
                }
                pair {
                    set bars {}
                    foreach part [dict get $slot parts] {
                        dict set part x [dict get $slot x]
                        lassign [slice::draw_device $part $row $ways] ways bar
                        lappend bars $bar
                    }
                    slice::join_gates {*}$bars
                    continue
                }
            }
            set x [dict get $slot x]
            set key "$x pin pin"
            set way [dict get $ways $key]
            set bottom [expr {[dict get $slot side] eq "bottom"}]
            dict set ways $key y [expr {$bottom ? 0 : $height}]
            dict set ways $key edge 1
            lappend pins [list [dict get $slot name] $x $bottom [dict get $way way] [dict get $slot net]]
        }

        # Metal2 verticals to the tracks
        set middle [expr {$row * $row_height + $row_height / 2}]
        foreach way [dict values $ways] {
            if {[dict get $way way] ne "wire"} {
                continue
            }
            set x [dict get $way x]
            set net [dict get $way net]
            set track [dict get $routing tracks $net $row track]
            set y_track [slice::track_y $row $track]
            set y [dict get $way y]
            slice::square via2 $x $y_track [slice::get via]
            if {[dict exists $way edge]} {
                continue
            }
            slice::vertical metal2 $x [expr {min($y, $y_track) - $pad}] [expr {max($y, $y_track) + $pad}] $middle
        }
        incr row
    }

    # Metal3 tracks
    dict for {net by_row} [dict get $routing tracks] {
        dict for {row segment} $by_row {
            set y [slice::track_y $row [dict get $segment track]]
            slice::add metal3 [dict get $segment lo] [expr {$y - $half}] [dict get $segment hi] [expr {$y + $half}]
        }
    }

    # Metal4 verticals
    dict for {net vertical} [dict get $routing verticals] {
        set x [dict get $vertical x]
        set heights {}
        dict for {row segment} [dict get $routing tracks $net] {
            set y [slice::track_y $row [dict get $segment track]]
            slice::square via3 $x $y [slice::get via]
            lappend heights $y
        }
        slice::add metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$heights] - $pad}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$heights] + $pad}]
    }

    # Pin shapes

    # A row cell's pin stands inside its row over the height of every track,
    # clear of the rails, where the router reaches it from Metal3 above or
    # below the cell's own tracks.
    variable row_cell
    set length [slice::get wire_length]
    set found {}
    foreach pin $pins {
        lassign $pin name x bottom way net
        if {$row_cell} {
            set margin [slice::get track_margin]
            set rectangle [list [expr {$x - $half}] [expr {$margin - $pad}] \
                [expr {$x + $half}] [expr {$height - $margin + $pad}]]
            slice::add metal2 {*}$rectangle
            lappend found [list $name metal2 $rectangle]
            continue
        }
        if {$way eq "wire"} {
            set edge_row [expr {$bottom ? 0 : $count - 1}]
            set y_track [slice::track_y $edge_row [dict get $routing tracks $net $edge_row track]]
            set reach [expr {$bottom ? max($y_track + $pad, $length) : min($y_track - $pad, $height - $length)}]
        } else {
            set reach [expr {$bottom ? $length : $height - $length}]
        }
        set y [expr {$bottom ? 0 : $height}]
        set rectangle [list [expr {$x - $half}] [expr {min($y, $reach)}] [expr {$x + $half}] [expr {max($y, $reach)}]]
        slice::add metal2 {*}$rectangle
        lappend found [list $name metal2 $rectangle]
    }
    return $found
}
