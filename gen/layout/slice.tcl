# Slice placer and router

# Places the transistors of a network in standard-cell rows of the slice
# template and routes them on a fixed scheme. Every NMOS sits near its row's
# VSS rail and every PMOS near its VDD rail, every other row flipped, each
# device at its own x range, or an NMOS and a PMOS of one gate net together
# as a pair. Each contact column and each gate gets its own Metal2 vertical,
# which meets a horizontal Metal3 track of its net in that row. Nets in several rows join their tracks on a Metal4 vertical. Supplies
# reach the rails on Metal1, or on Metal2 where the rail is across the row.
# A PMOS whose bulk is another net than VDD gets an NWell island of its own,
# cut out of the NWell band of an inner VDD rail. Metal5 and TopMetal1 stay
# free for the capacitor arrays.
#
# Lengths are in Magic's internal units, whole numbers of 5 nm, unless a name
# says um.

namespace eval slice {
    variable size [dict create]

    # Options of a cell drawn in parts (see the mirror and gate builders): the
    # edge that takes every pin or the edge of each named pin, points of nets that lie outside the part's own rows or
    # beyond its width, Metal4 columns that another part already holds, and
    # the row count of the whole cell, whose straps every part keeps free.
    variable pin_edge ""
    variable pin_sides [dict create]
    variable extra {}
    variable held {}
    variable strap_rows 0

    # Metal4 columns sit this many track pitches apart at least. A part whose
    # columns run side by side for several rows spaces them wider.
    variable column_pitches 1

    # A row cell is one row tall and has neighbours on every side, so its
    # pins stand inside it and its LEF is a CORE macro on the site.
    variable row_cell 0

    # Pins that the network names as outputs
    variable outputs {}
}

# Grid units

proc slice::units {microns} {
    variable size
    return [expr {round($microns / [dict get $size grid_um])}]
}

proc slice::microns {units} {
    variable size
    return [expr {$units * [dict get $size grid_um]}]
}

proc slice::ceiling {value step} {
    return [expr {(($value + $step - 1) / $step) * $step}]
}

# Dimensions

# Turn the template and the rules into whole grid units once, and derive the
# band that each kind of transistor may use, measured from its own rail.
proc slice::dimensions {grid_um} {
    variable size
    set size [dict create grid_um [expr {round($grid_um * 1000) / 1000.0}]]
    foreach {key value} [list \
        row $template::row_height \
        site $template::site_width \
        rail_half [expr {$template::rail_width / 2.0}] \
        tap_half [expr {$template::tap_height / 2.0}] \
        nwell_above_vss $template::nwell_above_vss \
        nwell_beyond_vdd $template::nwell_beyond_vdd \
        nwell_beyond_side $template::nwell_beyond_side \
        metal1_space $rules::metal1_space \
        via $rules::via_square \
        endcap [expr {$rules::via_endcap - ($rules::via_square - $rules::via_cut) / 2.0}] \
        metal1_enclose [expr {$rules::metal1_via_enclose - ($rules::via_square - $rules::via_cut) / 2.0}] \
        contact $rules::contact_size \
        contact_space $rules::contact_space \
        poly_enclose $rules::poly_enclose_contact \
        contact_endcap $rules::metal1_contact_endcap \
        wire $rules::metal_width \
        wire_space $rules::metal_space \
        wire_length [expr {$rules::metal_min_area / $rules::metal_width}] \
        device_space $rules::device_space \
        tap_enclose $rules::nwell_enclose_ntap \
        nwell_width $rules::nwell_width \
        well_gap $rules::pwell_between_nwells \
        contact_enclose $rules::contact_enclose \
        pactiv_enclose $rules::nwell_enclose_pactiv] {
        dict set size $key [slice::units $value]
    }

    # Bands from the rail
    set tap [expr {$template::tap_height / 2.0}]
    dict set size band nmos [dict create \
        gate [slice::units [expr {$tap + $rules::psd_enclose_tap + $rules::psd_space_ngate}]] \
        near [slice::units [expr {$tap + $rules::activ_space}]] \
        far [slice::units [expr {$template::nwell_above_vss - $rules::nwell_space_nactiv}]]]
    dict set size band pmos [dict create \
        gate [slice::units [expr {$tap + $rules::psd_space_nactiv + $rules::psd_enclose_pgate}]] \
        near [slice::units [expr {$tap + $rules::psd_space_nactiv + $rules::psd_enclose_pactiv}]] \
        far [slice::units [expr {$template::row_height - $template::nwell_above_vss - $rules::nwell_enclose_pactiv}]]]

    # Wiring pitches
    set via [dict get $size via]
    dict set size pad [expr {$via / 2 + [dict get $size endcap]}]
    dict set size pad_side [expr {$via / 2 + [dict get $size metal1_enclose]}]
    set strip [expr {$rules::contact_size + 2 * $rules::metal1_contact_endcap}]
    dict set size via_pad [slice::ceiling [expr {max([slice::units [expr {$rules::via_cut + 2 * $rules::via_endcap}]], \
        [slice::units [expr {$rules::metal1_min_area / $strip}]] + 1)}] 2]
    dict set size activ_strip [expr {int(ceil($rules::activ_min_area / $template::tap_height / [dict get $size grid_um]))}]
    dict set size track_pitch [expr {[dict get $size wire] + [dict get $size wire_space]}]
    dict set size track_margin [expr {[dict get $size pad] + [dict get $size wire_space] + $via / 2}]

    # Hold a row cell's Metal2 clear of the power grid's vias on its rails
    variable row_cell
    if {$row_cell} {
        set clear [slice::units [expr {$template::rail_via_pad_reach + $rules::metal_space}]]
        dict set size track_margin [expr {max([dict get $size track_margin], $clear + [dict get $size pad])}]
    }
    set span [expr {[dict get $size row] - 2 * [dict get $size track_margin]}]
    dict set size tracks [expr {$span / [dict get $size track_pitch] + 1}]
    return $size
}

proc slice::get {args} {
    variable size
    return [dict get $size {*}$args]
}

# Rails of a row

# Row r spans [r * row, (r + 1) * row]. Boundary k carries VSS when k is even.
proc slice::rail_of {row kind} {
    set bottom [expr {$row % 2 == 0 ? "VSS" : "VDD"}]
    set supply [dict get {nmos VSS pmos VDD} $kind]
    set height [slice::get row]
    if {$supply eq $bottom} {
        return [list [expr {$row * $height}] 1]
    }
    return [list [expr {($row + 1) * $height}] -1]
}

proc slice::supply_rail {row net} {
    set bottom [expr {$row % 2 == 0 ? "VSS" : "VDD"}]
    set height [slice::get row]
    return [expr {$net eq $bottom ? $row * $height : ($row + 1) * $height}]
}

# Device height

# Seat a device in its row: generate its cell with the gate contacts facing
# the row's middle, and move it as close to its own rail as the band allows.
# A via pad on a short contact column reaches past it towards the rail, so a
# narrow device moves off the rail until its pads clear the rail. Returns
# {geometry y0 rail toward}, where toward is +1 when the rail is below.
proc slice::seat {slot row} {
    set device [dict get $slot device]
    set kind [dict get $device kind]
    set band [slice::get band $kind]
    lassign [slice::rail_of $row $kind] rail toward
    set side [expr {$toward > 0 ? "top" : "bottom"}]
    set geometry [devices::cell $kind [dict get $slot finger] [dict get $device length] \
        [dict get $slot count] $side [slice::get contact_endcap]]

    set length [slice::get via_pad]
    set clear [expr {[slice::get rail_half] + [slice::get metal1_space]}]
    lassign [dict get $geometry channel] - channel_low - channel_high
    lassign [dict get $geometry active] - active_low - active_high
    set pads {}
    foreach column [dict get $geometry columns] {
        set y1 [dict get $column y1]
        set y2 [dict get $column y2]
        lappend pads [expr {$toward > 0 ? min($y1, $y2 - $length) : max($y2, $y1 + $length)}]
    }
    if {$toward > 0} {
        set y0 [expr {max($rail + [dict get $band gate] - $channel_low, $rail + [dict get $band near] - $active_low, \
            $rail + $clear - [tcl::mathfunc::min {*}$pads])}]
        set fits [expr {$active_high + $y0 <= $rail + [dict get $band far]}]
    } else {
        set y0 [expr {min($rail - [dict get $band gate] - $channel_high, $rail - [dict get $band near] - $active_high, \
            $rail - $clear - [tcl::mathfunc::max {*}$pads])}]
        set fits [expr {$active_low + $y0 >= $rail - [dict get $band far]}]
    }
    if {!$fits} {
        error "device [dict get $device name] does not fit its band in row $row"
    }
    return [list $geometry $y0 $rail $toward]
}

# Device slots

# Give each device its fingers and contact columns, and lay out its columns
# in its own coordinates: the source and drain columns of the cell, then one
# column for the gate to the right of them. Where the right-hand column drops
# to the device's own rail on Metal1, it carries no Metal2, so the gate's
# vertical takes that column and the slot is one column narrower. Source and
# drain swap where that brings such a column to the right.
proc slice::slot {device {count ""}} {
    set kind [dict get $device kind]
    set widest [slice::widest $kind]

    # Draw every width and length on twice the grid, since the generator
    # centres the gate on the origin and halves both.
    set grid [slice::finger_grid]
    set steps [expr {[dict get $device length] / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "device [dict get $device name]: length [dict get $device length] um is off the $grid um grid"
    }
    if {$count eq ""} {
        lassign [devices::fingers $device $widest $rules::finger_min $grid] count finger
    } else {
        set finger [expr {round([dict get $device width] / $count / $grid) * $grid}]
    }
    set geometry [devices::cell $kind $finger [dict get $device length] $count top \
        [slice::get contact_endcap]]

    # Orientation
    set own [dict get {nmos VSS pmos VDD} $kind]
    set signal_gate [expr {[dict get $device gate] ni {VDD VSS}}]
    set right [expr {$count % 2 ? "source" : "drain"}]
    set swap [expr {$count % 2 && [dict get $device drain] eq $own && [dict get $device source] ne $own}]
    set shared [expr {$signal_gate && [dict get $device [expr {$swap ? "drain" : $right}]] eq $own}]

    set columns {}
    set index 0
    foreach column [dict get $geometry columns] {
        set role [expr {($index + $swap) % 2 == 0 ? "drain" : "source"}]
        lappend columns [dict create x [dict get $column x] role $role]
        incr index
    }
    set last [dict get [lindex $columns end] x]
    set gate [expr {$shared ? $last : $last + [slice::get site]}]
    lassign [dict get $geometry extent] x1 - x2 -
    set x2 [expr {max($x2, $gate + [slice::get pad])}]
    set slot [dict create type device name [dict get $device name] device $device \
        count $count finger $finger columns $columns gate_x $gate \
        first [dict get [lindex $columns 0] x] last $gate left $x1 right $x2 island 0]

    # Well of its own

    # A PMOS whose bulk is not VDD sits in an NWell island of its own, with a
    # tap column to the left of its diffusion for the bulk net. The tap is as
    # wide as the least Activ area needs at the height of a narrow finger.
    if {$kind eq "pmos" && [dict get $device bulk] ne "VDD"} {
        lassign [dict get $geometry active] active_left - active_right -
        set tap_half [expr {[slice::ceiling [slice::get activ_strip] 2] / 2}]
        set tap [expr {$active_left - [slice::get device_space] - $tap_half}]
        set well_left [expr {$tap - $tap_half - [slice::get tap_enclose]}]
        set well_right [expr {$active_right + [slice::get pactiv_enclose]}]
        dict set slot island 1
        dict set slot tap_x $tap
        dict set slot tap_half $tap_half
        dict set slot well [list $well_left $well_right]
        dict set slot first $tap
        dict set slot left [expr {min($x1, $well_left)}]
    }
    return $slot
}

# Widest finger that a kind's band holds, in um
proc slice::widest {kind} {
    set band [slice::get band $kind]
    return [slice::microns [expr {[dict get $band far] - [dict get $band gate]}]]
}

proc slice::finger_grid {} {
    return [expr {2 * [slice::get grid_um]}]
}

proc slice::pin_slot {pin net} {
    set half [expr {[slice::get wire] / 2}]
    return [dict create type pin name $pin net $net first 0 last 0 \
        left [expr {-$half}] right $half]
}

# Terminals of a placed slot: {x net role part}, where the part is the kind
# of the device that holds the terminal, or pin. The gate of a pair is one
# terminal, on its NMOS.
proc slice::terminals {slot} {
    set x0 [dict get $slot x]
    switch [dict get $slot type] {
        pin {
            return [list [list $x0 [dict get $slot net] pin pin]]
        }
        pair {
            set parts [dict get $slot parts]
        }
        default {
            set parts [list $slot]
        }
    }
    set found {}
    foreach part $parts {
        set device [dict get $part device]
        set kind [dict get $device kind]
        foreach column [dict get $part columns] {
            set role [dict get $column role]
            lappend found [list [expr {$x0 + [dict get $column x]}] [dict get $device $role] $role $kind]
        }
        if {[dict get $slot type] ne "pair" || $kind eq "nmos"} {
            lappend found [list [expr {$x0 + [dict get $part gate_x]}] [dict get $device gate] gate $kind]
        }
        if {[dict get $part island]} {
            lappend found [list [expr {$x0 + [dict get $part tap_x]}] [dict get $device bulk] bulk $kind]
        }
    }
    return $found
}

# Complementary pairs

# An NMOS and a PMOS that share a gate net, a length and a finger count may
# share one x range, the NMOS near the VSS rail and the PMOS near the VDD
# rail, as in a standard cell. Their contact columns then line up, so a
# column may carry Metal2 for one net only: the same net in both halves, or a
# net in one half over a drop to its own rail in the other. Their gates join
# in poly and Metal1 between the halves, and one gate column serves both.
# The gate contacts of the halves, which face each other, must keep the
# contact spacing or the pair is refused. Returns the pair's slot, or an
# empty list when the two do not go together.
proc slice::pair {nmos pmos} {
    set n [dict get $nmos device]
    set p [dict get $pmos device]
    if {[dict get $nmos island] || [dict get $pmos island]
            || [dict get $n gate] ne [dict get $p gate] || [dict get $n gate] in {VDD VSS}
            || [dict get $n length] != [dict get $p length]
            || [dict get $nmos count] != [dict get $pmos count]} {
        return ""
    }
    set xs [lmap column [dict get $nmos columns] {dict get $column x}]
    if {$xs ne [lmap column [dict get $pmos columns] {dict get $column x}]} {
        return ""
    }

    # Gate contact spacing
    lassign [slice::seat $nmos 0] n_geometry n_y0
    lassign [slice::seat $pmos 0] p_geometry p_y0
    set n_top [expr {$n_y0 + [tcl::mathfunc::max {*}[lmap gate [dict get $n_geometry gates] {lindex $gate 3}]]}]
    set p_bottom [expr {$p_y0 + [tcl::mathfunc::min {*}[lmap gate [dict get $p_geometry gates] {lindex $gate 1}]]}]
    if {$p_bottom - $n_top < [slice::get contact_space]} {
        return ""
    }

    # Column nets
    foreach {n_swap p_swap} {0 0 1 0 0 1 1 1} {
        set fits 1
        set n_columns {}
        set p_columns {}
        set index 0
        foreach x $xs {
            set n_role [expr {($index + $n_swap) % 2 == 0 ? "drain" : "source"}]
            set p_role [expr {($index + $p_swap) % 2 == 0 ? "drain" : "source"}]
            set n_net [dict get $n $n_role]
            set p_net [dict get $p $p_role]
            if {$n_net eq "VDD" || $p_net eq "VSS" || ($n_net ne $p_net && $n_net ne "VSS" && $p_net ne "VDD")} {
                set fits 0
                break
            }
            lappend n_columns [dict create x $x role $n_role]
            lappend p_columns [dict create x $x role $p_role]
            incr index
        }
        if {$fits} {
            break
        }
    }
    if {!$fits} {
        return ""
    }

    # Gate column
    set last [lindex $xs end]
    set shared [expr {[dict get $n [dict get [lindex $n_columns end] role]] eq "VSS"
        && [dict get $p [dict get [lindex $p_columns end] role]] eq "VDD"}]
    set gate [expr {$shared ? $last : $last + [slice::get site]}]
    set halves {}
    foreach half [list $nmos $pmos] columns [list $n_columns $p_columns] {
        dict set half columns $columns
        dict set half gate_x $gate
        lappend halves $half
    }
    set right [expr {max([dict get $nmos right], [dict get $pmos right], $gate + [slice::get pad])}]
    return [dict create type pair name "[dict get $n name] [dict get $p name]" parts $halves \
        first [lindex $xs 0] last $gate island 0 \
        left [expr {min([dict get $nmos left], [dict get $pmos left])}] right $right]
}

# Gather pairs in the order of the devices: each NMOS takes the nearest
# later PMOS that goes with it, and the pair takes the NMOS's place. In a row
# cell, an NMOS and a PMOS of one gate net whose finger counts differ are
# split again into the fewest fingers that both can share, since a pair
# takes about half the width of its two devices side by side.
proc slice::pair_up {slots} {
    variable row_cell
    set taken {}
    set result {}
    set count [llength $slots]
    for {set index 0} {$index < $count} {incr index} {
        if {$index in $taken} {
            continue
        }
        set slot [lindex $slots $index]
        set device [dict get $slot device]
        if {[dict get $device kind] eq "nmos"} {
            for {set other [expr {$index + 1}]} {$other < $count} {incr other} {
                set candidate [lindex $slots $other]
                if {$other in $taken || [dict get $candidate device kind] ne "pmos"} {
                    continue
                }
                set pair [slice::pair $slot $candidate]
                if {$pair eq "" && $row_cell} {
                    set pair [slice::pair_shared $slot $candidate]
                }
                if {$pair ne ""} {
                    lappend taken $other
                    set slot $pair
                    break
                }
            }
        }
        lappend result $slot
    }
    return $result
}

# Pair of an NMOS and a PMOS split into one finger count, or an empty list
proc slice::pair_shared {nmos pmos} {
    set n [dict get $nmos device]
    set p [dict get $pmos device]
    if {[dict get $n gate] ne [dict get $p gate] || [dict get $n length] != [dict get $p length]} {
        return ""
    }
    set count [devices::shared_fingers $n $p [slice::widest nmos] [slice::widest pmos] \
        $rules::finger_min [slice::finger_grid]]
    if {$count eq ""} {
        return ""
    }
    return [slice::pair [slice::slot $n $count] [slice::slot $p $count]]
}

# Row layout

# Place slots left to right from a start, {edge column}: the edge that the
# first footprint keeps its spacing from and the column that its first column
# keeps its pitch from. Pins land on the site grid so that they meet the
# routing tracks above the cell.
proc slice::lay_row {slots start} {
    set site [slice::get site]
    set pitch $site
    set space [slice::get device_space]
    lassign $start edge column
    set placed {}
    foreach slot $slots {
        set x [expr {max($edge + $space - [dict get $slot left], $column + $pitch - [dict get $slot first])}]
        if {[dict get $slot type] eq "pin"} {
            set x [slice::ceiling $x $site]
        }
        dict set slot x $x
        lappend placed $slot
        set edge [expr {$x + [dict get $slot right]}]
        set column [expr {$x + [dict get $slot last]}]
    }
    set width [expr {max($edge + $space, $column + $site / 2)}]
    return [list $placed $width]
}

# Split an ordered list of slots into rows, every other row reversed so that
# a row's end sits above the next row's end. The split is the one of least
# width: the narrowest whole number of sites into which the slots still fill
# no more than the given number of rows, each row as full as it goes. Each
# row starts where its list of starts says.
proc slice::split_rows {slots count starts} {
    set site [slice::get site]
    set widest [lindex [slice::lay_row $slots [lindex $starts 0]] 1]
    foreach start $starts {
        set widest [expr {max($widest, [lindex [slice::lay_row $slots $start] 1])}]
    }
    set low [slice::ceiling [expr {$widest / $count}] $site]
    set high [slice::ceiling $widest $site]
    while {$low < $high} {
        set middle [slice::ceiling [expr {($low + $high) / 2}] $site]
        if {$middle >= $high} {
            set middle [expr {$high - $site}]
        }
        if {[llength [slice::fill_rows $slots $middle $starts]] <= $count} {
            set high $middle
        } else {
            set low [expr {$middle + $site}]
        }
    }
    set rows [slice::fill_rows $slots $high $starts]
    while {[llength $rows] < $count} {
        lappend rows {}
    }
    set ordered {}
    set index 0
    foreach row $rows {
        lappend ordered [expr {$index % 2 ? [lreverse $row] : $row}]
        incr index
    }
    return $ordered
}

proc slice::fill_rows {slots width starts} {
    set rows {}
    set current {}
    foreach slot $slots {
        set start [lindex $starts [expr {min([llength $rows], [llength $starts] - 1)}]]
        if {$current ne "" && [lindex [slice::lay_row [concat $current [list $slot]] $start] 1] > $width} {
            lappend rows $current
            set current {}
        }
        lappend current $slot
    }
    lappend rows $current
    return $rows
}

# NWell islands

# Give each island a band, the NWell around an inner VDD rail, taking the
# bands in turn. Islands sit at the left of the row below their rail, one
# after another, after a short stretch of the band that keeps the template's
# NWell at the cell's edge, and with the PWell gap between wells of different
# nets on either side. Both rows of the band start after the last gap.
# Returns {islands starts}, where islands maps each band's boundary to its
# placed slots, or an empty list when the rows have no inner VDD rail.
proc slice::place_islands {slots count reserved} {
    set base [expr {$reserved eq "" ? [list 0 -1000000] \
        : [list [expr {[lindex $reserved end] + [slice::get pad]}] [lindex $reserved end]]}]
    set starts [lrepeat $count $base]
    if {$slots eq ""} {
        return [list [dict create] $starts]
    }
    set bands {}
    for {set boundary 1} {$boundary < $count} {incr boundary 2} {
        lappend bands $boundary
    }
    if {$bands eq ""} {
        return ""
    }

    # The stretch of band at the edge holds a tap strip with one contact.
    set gap [slice::get well_gap]
    set strip [expr {max([slice::get site] / 2 + [slice::get contact] / 2 + [slice::get contact_enclose], \
        [slice::get activ_strip])}]
    set first [expr {max([slice::get nwell_width] - [slice::get nwell_beyond_side], \
        $strip + [slice::get tap_enclose]) + $gap}]
    set islands [dict create]
    set cursor [dict create]
    set index 0
    foreach slot $slots {
        set boundary [lindex $bands [expr {$index % [llength $bands]}]]
        incr index
        set from [expr {[dict exists $cursor $boundary] ? [dict get $cursor $boundary] : $first}]
        lassign [dict get $slot well] well_left well_right
        set x [expr {$from - $well_left}]
        dict set slot x $x
        dict lappend islands $boundary $slot
        dict set cursor $boundary [expr {$x + $well_right + $gap}]
        set edge [expr {$x + $well_right + $gap + [slice::get pactiv_enclose]}]
        set column [expr {max($x + [dict get $slot last], [lindex $base 1])}]
        foreach row [list [expr {$boundary - 1}] $boundary] {
            lset starts $row [list [expr {max($edge, [lindex $starts $row 0])}] \
                [expr {max($column, [lindex $starts $row 1])}]]
        }
    }
    return [list $islands $starts]
}

# Placement

# Place the islands and then the other slots in a number of rows, and put
# each signal pin on the bottom or top row, whichever is nearer its net,
# close to the net's columns. Returns an empty plan when the islands find no
# band in that many rows.
proc slice::place {slots pins nets count} {
    variable pin_edge
    variable pin_sides
    set reserved [slice::reserved $count]
    set plain {}
    set island_slots {}
    foreach slot $slots {
        if {[dict get $slot island]} {
            lappend island_slots $slot
        } else {
            lappend plain $slot
        }
    }
    set placed_islands [slice::place_islands $island_slots $count $reserved]
    if {$placed_islands eq ""} {
        return ""
    }
    lassign $placed_islands islands starts
    set fixed [lrepeat $count {}]
    dict for {boundary list} $islands {
        lset fixed [expr {$boundary - 1}] $list
    }

    set rows [slice::split_rows $plain $count $starts]
    set laid {}
    set widths {}
    foreach row $rows start $starts {
        lassign [slice::lay_row $row $start] placed width
        lappend laid $placed
        lappend widths $width
    }

    # Net centres
    set centre [dict create]
    set rows_of [dict create]
    set index 0
    foreach row $laid extra $fixed {
        set row [concat $extra $row]
        foreach slot $row {
            foreach terminal [slice::terminals $slot] {
                lassign $terminal x net
                dict lappend centre $net $x
                dict lappend rows_of $net $index
            }
        }
        incr index
    }

    # Pins on an edge row
    foreach pin $pins {
        set net [dict get $nets $pin]
        if {$net in {VDD VSS}} {
            continue
        }
        set edge 0
        set target 0
        if {[dict exists $centre $net]} {
            set list [dict get $rows_of $net]
            set mean [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
            if {$count > 1 && $mean > ($count - 1) / 2.0} {
                set edge [expr {$count - 1}]
            }
            set xs [dict get $centre $net]
            set target [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        }
        switch $pin_edge {
            bottom {set edge 0}
            top {set edge [expr {$count - 1}]}
        }
        set side [expr {$edge == 0 ? "bottom" : "top"}]
        if {[dict exists $pin_sides $pin]} {
            set side [dict get $pin_sides $pin]
            set edge [expr {$side eq "top" ? $count - 1 : 0}]
        }
        set row [lindex $laid $edge]
        set at 0
        foreach slot $row {
            if {[dict get $slot x] + ([dict get $slot left] + [dict get $slot right]) / 2.0 > $target} {
                break
            }
            incr at
        }
        set slot [slice::pin_slot $pin $net]
        dict set slot side $side
        lassign [slice::lay_row [linsert $row $at $slot] [lindex $starts $edge]] placed width
        lset laid $edge $placed
        lset widths $edge $width
    }

    set width [slice::ceiling [tcl::mathfunc::max {*}$widths] [slice::get site]]
    set rows {}
    foreach row $laid extra $fixed {
        lappend rows [concat $extra $row]
    }
    return [dict create rows $rows width $width count $count reserved $reserved islands $islands]
}

# Supply straps

# A cell of several rows joins its VSS rails, and its VDD rails, with Metal2
# straps at the left edge. Their columns are kept free in every row.
proc slice::reserved {count} {
    variable strap_rows
    set count [expr {max($count, $strap_rows)}]
    set site [slice::get site]
    set found {}
    if {$count >= 2} {
        lappend found [expr {$site / 2}]
    }
    if {$count >= 3} {
        lappend found [expr {$site / 2 + $site}]
    }
    return $found
}

# Routing plan

# Sort every terminal into its way of connecting, gather each net's columns
# by row, choose Metal4 columns for nets in several rows, and pack the Metal3
# segments of each row onto its tracks, the leftmost first. The plan records
# how many tracks each row needs, and the caller rejects a plan that needs
# more than a row holds.
proc slice::route {placement} {
    variable extra
    variable held
    variable column_pitches
    set rows [dict get $placement rows]
    set width [dict get $placement width]
    set height [slice::get row]
    set pad [slice::get pad]

    # Points of each net
    set points [dict create]
    set index 0
    foreach row $rows {
        foreach slot $row {
            foreach terminal [slice::terminals $slot] {
                lassign $terminal x net role
                dict lappend points $net [list $index $x $role]
            }
        }
        incr index
    }
    foreach point $extra {
        dict lappend points [lindex $point 0] [list extra]
    }

    # Ways of connecting
    set columns {}
    set index 0
    foreach row $rows {
        set list {}
        foreach slot $row {
            foreach terminal [slice::terminals $slot] {
                lassign $terminal x net role kind
                if {$net in {VDD VSS}} {
                    if {$role eq "gate"} {
                        set way tie
                    } elseif {[dict get {nmos VSS pmos VDD} $kind] eq $net} {
                        set way near
                    } else {
                        set way far
                    }
                } elseif {[llength [dict get $points $net]] < 2} {
                    set way [expr {$role eq "pin" ? "stub" : "open"}]
                } else {
                    set way wire
                }
                lappend list [dict create x $x net $net role $role part $kind way $way \
                    slot [dict get $slot name]]
            }
        }
        lappend columns $list
        incr index
    }

    # Spans of each net by row
    set spans [dict create]
    set index 0
    foreach list $columns {
        foreach column $list {
            if {[dict get $column way] ne "wire"} {
                continue
            }
            set net [dict get $column net]
            set x [dict get $column x]
            if {[dict exists $spans $net $index]} {
                lassign [dict get $spans $net $index] lo hi
                dict set spans $net $index [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set spans $net $index [list $x $x]
            }
        }
        incr index
    }

    # Outside points

    # A point's row is a number, top for the row above the part, or a list of
    # nets, for the highest row in which each of them has a span.
    foreach point $extra {
        lassign $point net where x
        if {$where eq "top"} {
            set where [llength $rows]
        } elseif {![string is integer -strict $where]} {
            set common ""
            for {set row 0} {$row < [llength $rows]} {incr row} {
                set all 1
                foreach other $where {
                    if {![dict exists $spans $other $row]} {
                        set all 0
                    }
                }
                if {$all} {
                    set common $row
                }
            }
            if {$common eq ""} {
                error "nets $where share no row"
            }
            set where $common
        }
        if {[dict exists $spans $net $where]} {
            lassign [dict get $spans $net $where] lo hi
            dict set spans $net $where [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net $where [list $x $x]
        }
    }

    # Metal4 columns
    set verticals [dict create]
    set taken $held
    set pitch [expr {[slice::get track_pitch] * $column_pitches}]
    set multi {}
    dict for {net by_row} $spans {
        if {[dict size $by_row] > 1} {
            set used [lsort -integer [dict keys $by_row]]
            lappend multi [list $net [lindex $used 0] [lindex $used end]]
        }
    }
    foreach entry [lsort -index 0 $multi] {
        lassign $entry net low high
        set by_row [dict get $spans $net]
        set candidates {}
        dict for {row span} $by_row {
            lappend candidates {*}$span
        }
        set ranked {}
        foreach x [lsort -integer -unique $candidates] {
            lappend ranked [list $x [slice::reach $by_row $x]]
        }
        set ranked [lsort -integer -index 1 [lsort -integer -index 0 $ranked]]
        set chosen ""
        foreach entry_x $ranked {
            set x [lindex $entry_x 0]
            if {![slice::crossing $taken $x $low $high $pitch]} {
                set chosen $x
                break
            }
        }
        if {$chosen eq ""} {
            set best [lindex $ranked 0 0]
            set lowest [expr {[slice::get site] / 2}]
            set highest [expr {$width - [slice::get site] / 2}]
            for {set step 1} {$chosen eq "" && $step < 1000} {incr step} {
                foreach x [list [expr {$best + $step * $pitch}] [expr {$best - $step * $pitch}]] {
                    if {$x >= $lowest && $x <= $highest && ![slice::crossing $taken $x $low $high $pitch]} {
                        set chosen $x
                        break
                    }
                }
            }
            if {$chosen eq ""} {
                error "no Metal4 column is free for net $net"
            }
        }
        lappend taken [list $chosen $low $high]
        dict set verticals $net [dict create x $chosen low $low high $high]
        dict for {row span} $by_row {
            lassign $span lo hi
            dict set spans $net $row [list [expr {min($lo, $chosen)}] [expr {max($hi, $chosen)}]]
        }
    }

    # Tracks of each row
    set tracks [dict create]
    set needed {}
    set length [slice::get wire_length]
    set space [slice::get wire_space]
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set segments {}
        dict for {net by_row} $spans {
            if {![dict exists $by_row $row]} {
                continue
            }
            lassign [dict get $by_row $row] lo hi
            set lo [expr {$lo - $pad}]
            set hi [expr {$hi + $pad}]
            if {$hi - $lo < $length} {
                set grow [slice::ceiling [expr {($length - ($hi - $lo) + 1) / 2}] 1]
                set lo [expr {$lo - $grow}]
                set hi [expr {$hi + $grow}]
            }
            lappend segments [list $net $lo $hi]
        }
        set ends {}
        foreach segment [lsort -integer -index 1 [lsort -index 0 $segments]] {
            lassign $segment net lo hi
            set track 0
            while {$track < [llength $ends] && [lindex $ends $track] + $space > $lo} {
                incr track
            }
            if {$track == [llength $ends]} {
                lappend ends $hi
            } else {
                lset ends $track $hi
            }
            dict set tracks $net $row [dict create track $track lo $lo hi $hi]
        }
        lappend needed [llength $ends]
    }

    return [dict create columns $columns spans $spans verticals $verticals \
        tracks $tracks needed $needed]
}

# Metal3 that a Metal4 column at x adds to a net's segments
proc slice::reach {by_row x} {
    set total 0
    dict for {row span} $by_row {
        lassign $span lo hi
        set total [expr {$total + max(0, $lo - $x, $x - $hi)}]
    }
    return $total
}

proc slice::crossing {taken x low high pitch} {
    foreach entry $taken {
        lassign $entry other from to
        if {abs($other - $x) < $pitch && $from <= $high && $low <= $to} {
            return 1
        }
    }
    return 0
}

# Track height in a row
proc slice::track_y {row track} {
    return [expr {$row * [slice::get row] + [slice::get track_margin] + $track * [slice::get track_pitch]}]
}

# Plan

# Try row counts from one upwards and keep, among the plans whose rows all
# fit their tracks, the one of least half perimeter, which keeps the cell
# near square. No taller plan can win once the rows alone are as tall as the
# best half perimeter. A part that is drawn twice side by side counts its
# width that many times.
proc slice::plan {slots pins nets {most 60} {copies 1}} {
    set best ""
    for {set count 1} {$count <= $most} {incr count} {
        set height [expr {$count * [slice::get row]}]
        if {$best ne "" && $height >= [dict get $best perimeter]} {
            break
        }
        set placement [slice::place $slots $pins $nets $count]
        if {$placement eq ""} {
            continue
        }
        set routing [slice::route $placement]
        if {[tcl::mathfunc::max {*}[dict get $routing needed]] > [slice::get tracks]} {
            continue
        }
        set area [expr {[dict get $placement width] * $height}]
        set perimeter [expr {$copies * [dict get $placement width] + $height}]
        if {$best eq "" || $perimeter < [dict get $best perimeter]
                || ($perimeter == [dict get $best perimeter] && $area < [dict get $best area])} {
            set best [dict create placement $placement routing $routing area $area perimeter $perimeter]
        }
    }
    if {$best eq ""} {
        error "no count of rows up to $most fits the nets on [slice::get tracks] tracks a row"
    }
    return $best
}
