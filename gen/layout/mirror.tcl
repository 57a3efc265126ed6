# Mirror-symmetric slice cell

# Draws a cell whose differential part is two mirror images. One device of
# every pair goes into a half, placed and routed by the slice router in the
# bottom rows. The half is drawn right of the cell's vertical centre line,
# with the start of its rows facing the line, and its image left of it. A
# shared device of the differential part, one
# whose nets are its own partners, is split into two parallel devices of half
# its width, one in each half, and LVS merges them again. The shared nets that
# stay in the differential part cross the centre line on straight Metal3
# bridges, and the two nets that each half reads from its partner, the sense
# nodes of a cross-coupled latch, cross there on a twist. The other devices
# sit in rows above, and every net they share with the halves comes down on a
# pair of Metal4 columns, one in each half.

namespace eval mirror {
    # Characters that tell the two devices of a pair apart. The first of each
    # goes into the routed half and the second into its image.
    variable marks {1 2 3 4 5 6 D B N T}
}

# Wiring drawn apart

# Draws a plan's wiring shifted by shift, apart from the shapes drawn so far,
# and returns its pins and its shapes without adding them.
proc mirror::draw_apart {plan shift} {
    set kept $slice::shapes
    set slice::shapes [dict create]
    set slice::shift $shift
    set native [slice::draw_wiring $plan]
    set slice::shift 0
    set drawn $slice::shapes
    set slice::shapes $kept
    return [list $native $drawn]
}

# Pairs from the records

# Two devices pair when they are of one kind and size, their names differ in
# one character that the marks pair, and each terminal of one is on the same
# net as the other's or on a partner net. Partner nets grow from the signal
# pins that pair by name, and a pair joins only when it touches a net that is
# already paired, so that look-alike stages of a logic chain stay out.
# Returns a dict with the device partners, the net partners and the first
# device of each pair.
proc mirror::pairs {devices pins} {
    variable marks
    set first [dict create]
    foreach {left right} $marks {
        dict set first $left $right
    }

    # Candidates
    set candidates {}
    foreach a $devices {
        foreach b $devices {
            set name_a [dict get $a name]
            set name_b [dict get $b name]
            if {[string length $name_a] != [string length $name_b]} {
                continue
            }
            set differ {}
            for {set index 0} {$index < [string length $name_a]} {incr index} {
                if {[string index $name_a $index] ne [string index $name_b $index]} {
                    lappend differ $index
                }
            }
            if {[llength $differ] != 1} {
                continue
            }
            set left_mark [string index $name_a $differ]
            if {![dict exists $first $left_mark] || [dict get $first $left_mark] ne [string index $name_b $differ]} {
                continue
            }
            set same 1
            foreach field {kind width length fingers} {
                if {[dict get $a $field] ne [dict get $b $field]} {
                    set same 0
                }
            }
            if {$same} {
                lappend candidates [list $a $b]
            }
        }
    }

    # Seed nets
    set nets [dict create]
    foreach pin $pins {
        foreach other $pins {
            if {$pin ne $other && [regexp {^(.*)1$} $pin -> stem] && $other eq "${stem}2"} {
                dict set nets $pin $other
                dict set nets $other $pin
            }
        }
    }

    # Grow
    set partners [dict create]
    set first_devices {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach candidate $candidates {
            lassign $candidate a b
            if {[dict exists $partners [dict get $a name]] || [dict exists $partners [dict get $b name]]} {
                continue
            }
            set trial $nets
            set touches 0
            set fits 1
            foreach field {drain gate source bulk} {
                set x [dict get $a $field]
                set y [dict get $b $field]
                if {[mirror::partner $trial $x] ne $x} {
                    set touches 1
                }
                if {[dict exists $trial $x] && [dict get $trial $x] ne $y
                        || [dict exists $trial $y] && [dict get $trial $y] ne $x} {
                    set fits 0
                    break
                }
                dict set trial $x $y
                dict set trial $y $x
            }
            if {$fits && $touches} {
                set nets $trial
                dict set partners [dict get $a name] [dict get $b name]
                dict set partners [dict get $b name] [dict get $a name]
                lappend first_devices [dict get $a name]
                set grown 1
            }
        }
    }
    return [dict create partners $partners nets $nets first $first_devices]
}

proc mirror::partner {nets net} {
    return [expr {[dict exists $nets $net] ? [dict get $nets $net] : $net}]
}

# Shared devices

# An unpaired device belongs to the differential part when the mirror keeps
# it as it is (with its source and drain swapped, perhaps) and one of its
# signal diffusions is a partner net or a diffusion of a paired device.
proc mirror::shared {devices found} {
    set partners [dict get $found partners]
    set nets [dict get $found nets]
    set diffusions {}
    foreach device $devices {
        if {[dict exists $partners [dict get $device name]]} {
            lappend diffusions [dict get $device drain] [dict get $device source]
        }
    }
    set shared {}
    foreach device $devices {
        if {[dict exists $partners [dict get $device name]]} {
            continue
        }
        lassign [lmap field {drain gate source bulk} {dict get $device $field}] drain gate source bulk
        set image [lmap net [list $drain $gate $source $bulk] {mirror::partner $nets $net}]
        if {$image ne [list $drain $gate $source $bulk] && $image ne [list $source $gate $drain $bulk]} {
            continue
        }
        foreach net [list $drain $source] {
            if {$net ni {VDD VSS} && ($net in $diffusions || [mirror::partner $nets $net] ne $net)} {
                lappend shared [dict get $device name]
                break
            }
        }
    }
    return $shared
}

# Mirror of the drawn shapes

proc mirror::move {rectangle offset} {
    lassign $rectangle x1 y1 x2 y2
    return [list [expr {$x1 + $offset}] $y1 [expr {$x2 + $offset}] $y2]
}

proc mirror::flip {rectangle width} {
    lassign $rectangle x1 y1 x2 y2
    return [list [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2]
}

# Build

proc mirror::build {name pins records} {
    set devices [slice::read_network $name $pins $records]
    set found [mirror::pairs $devices $pins]
    set partners [dict get $found partners]
    set nets [dict get $found nets]
    set shared [mirror::shared $devices $found]
    set net_pairs [lmap net [dict keys $nets] {expr {$net ne [dict get $nets $net] ? $net : [continue]}}]
    puts "$name: [llength [dict get $found first]] device pairs, net pairs [join $net_pairs {, }],\
        shared [join $shared {, }]"

    # Half and rest
    set half {}
    set rest {}
    set first [dict get $found first]
    foreach record $records device $devices {
        set device_name [dict get $device name]
        if {$device_name in $first} {
            lappend half $record
        } elseif {$device_name in $shared} {
            lset record 2 [format %.3f [expr {[lindex $record 2] / 2.0}]]
            lappend half $record
        } elseif {![dict exists $partners $device_name]} {
            lappend rest $record
        }
    }
    set half_devices [lmap record $half {devices::check $record}]
    set rest_devices [lmap record $rest {devices::check $record}]

    # Nets of the half
    set inside {}
    set outside {}
    foreach device $rest_devices {
        foreach field {drain gate source} {
            lappend outside [dict get $device $field]
        }
    }
    foreach device $half_devices {
        foreach field {drain gate source} {
            lappend inside [dict get $device $field]
        }
    }
    set inside [lsort -unique $inside]
    set outside [lsort -unique $outside]

    # A pin that only the half reads, such as crtl_core_slice's R, comes
    # down from the top edge like the nets of the rows above.
    set upward {}
    set bridged {}
    set twisted {}
    foreach net $inside {
        if {$net in {VDD VSS}} {
            continue
        }
        set other [mirror::partner $nets $net]
        if {$other ne $net} {
            if {$other in $inside} {
                lappend twisted $net
            }
        } elseif {$net in $outside || $net in $pins} {
            lappend upward $net
        } else {
            lappend bridged $net
        }
    }
    if {[llength $twisted] ni {0 2}} {
        error "$name: the half reads [llength $twisted] partner nets ($twisted), and only one twist is drawn"
    }
    puts "$name: half crosses the centre with [join $bridged {, }] and the twist of [join $twisted { and }],\
        and meets the rows above with [join $upward {, }]"

    # Half plan

    # The half takes the first pin of each pair that it holds.
    set half_pins {}
    foreach pin $pins {
        set other [mirror::partner $nets $pin]
        if {$pin in $inside && $other ne $pin && [lsearch -exact $pins $pin] < [lsearch -exact $pins $other]} {
            lappend half_pins $pin
        }
    }
    lappend half_pins VDD VSS
    set slots [slice::pair_up [lmap device $half_devices {slice::slot $device}]]
    set names [dict create]
    foreach pin $half_pins {
        dict set names $pin $pin
    }
    set slice::pin_edge bottom
    set slice::extra {}
    foreach net $bridged {
        lappend slice::extra [list $net [list $net] 0]
    }
    foreach net $twisted {
        lappend slice::extra [list $net $twisted 0]
    }
    foreach net $upward {
        lappend slice::extra [list $net top 0]
    }
    set slice::held {}
    set slice::column_pitches 2
    set plan_half [slice::plan $slots $half_pins $names 60 2]
    set placement_half [dict get $plan_half placement]
    set routing_half [dict get $plan_half routing]
    set slice::column_pitches 1
    set rows_half [dict get $placement_half count]
    set width_half [dict get $placement_half width]

    # Centre line

    # The start of the half's rows, where its shared nets end, faces the
    # centre line, and the strap columns that the placer keeps free there stay
    # empty. The right half is the plan moved by an offset and the left half
    # is its image. Between them lie the bridges and the twist, which needs
    # two columns a Metal3 spacing apart beyond the ends of the half's tracks.
    # The cell's own straps take the two sites at each outer edge.
    set site [slice::get site]
    set pad [slice::get pad]
    set pitch [slice::get track_pitch]
    set step [expr {2 * $pad + [slice::get wire_space]}]
    set gap [slice::ceiling [expr {$step + $pitch}] $site]
    set centre [expr {$gap + $width_half + 2 * $site}]
    set width [expr {2 * $centre}]
    set offset [expr {$centre + $gap}]
    set inner [expr {$centre - $gap}]
    puts [format "%s: half of %d rows and %.2f um, mirrored about x = %.2f um" \
        $name $rows_half [slice::microns $width_half] [slice::microns $centre]]

    # Rows above
    set columns {}
    foreach net $upward {
        set x [expr {[dict get $routing_half verticals $net x] + $offset}]
        lappend columns [list $net $x] [list $net [expr {$width - $x}]]
    }
    set rest_slots [slice::pair_up [lmap device $rest_devices {slice::slot $device}]]
    set rest_pins [lmap pin $pins {expr {$pin in $outside || $pin in $upward || $pin in {VDD VSS} ? $pin : [continue]}}]
    set names [dict create]
    foreach pin $rest_pins {
        dict set names $pin $pin
    }
    set slice::pin_edge top

    # The rows above are centred on the centre line. Their row count is the
    # one of least Metal3 and Metal4 length, because the weak stages of the
    # delay chain and the replica drive their wiring, and it sets the time
    # from E to SE at the slow corner. Only counts that make the cell an even
    # number of rows are tried, since the gates and the counters stack their
    # own rows on it and expect its top rail to be the one at its bottom.
    set plan_rest ""
    set least ""
    for {set count 1} {$count <= 12} {incr count} {
        if {($rows_half + $count) % 2} {
            continue
        }
        set slice::strap_rows [expr {$rows_half + $count}]
        set placement [slice::place $rest_slots $rest_pins $names $count]
        if {$placement eq ""} {
            continue
        }
        set shift [expr {(($width - [dict get $placement width]) / 2 / $site) * $site}]
        if {$shift < 0 || $shift + [dict get $placement width] > $width - 2 * $site} {
            continue
        }
        set slice::extra [lmap column $columns {list [lindex $column 0] $rows_half [expr {[lindex $column 1] - $shift}]}]
        set slice::held [lmap column $columns {list [expr {[lindex $column 1] - $shift}] $rows_half $rows_half}]
        dict set placement rows [concat [lrepeat $rows_half {}] [dict get $placement rows]]
        dict set placement count [expr {$rows_half + $count}]
        if {[catch {slice::route $placement} routing]} {
            continue
        }
        if {[tcl::mathfunc::max {*}[dict get $routing needed]] > [slice::get tracks]} {
            continue
        }
        set length 0
        dict for {net by_row} [dict get $routing tracks] {
            dict for {row segment} $by_row {
                incr length [expr {[dict get $segment hi] - [dict get $segment lo]}]
            }
        }
        dict for {net vertical} [dict get $routing verticals] {
            incr length [expr {([dict get $vertical high] - [dict get $vertical low]) * [slice::get row]}]
        }
        if {$least eq "" || $length < $least} {
            set least $length
            set plan_rest [dict create placement $placement routing $routing shift $shift]
        }
    }
    if {$plan_rest eq ""} {
        error "$name: the other devices fit no rows above the halves"
    }
    set count [dict get $plan_rest placement count]
    set height [expr {$count * [slice::get row]}]
    puts [format "%s: placed in %d rows, %.2f by %.2f um, using %s of %d Metal3 tracks by row" \
        $name $count [slice::microns $width] [slice::microns $height] \
        [join [concat [dict get $routing_half needed] [lrange [dict get $plan_rest routing needed] $rows_half end]] /] \
        [slice::get tracks]]

    # Drawing
    cellname create $name
    load $name
    set slice::shapes [dict create]
    set slice::instances {}

    # Template of the whole cell, with the islands of both halves
    set islands [dict create]
    dict for {boundary list} [dict get $placement_half islands] {
        foreach slot $list {
            lassign [dict get $slot well] well_left well_right
            dict set slot x [expr {[dict get $slot x] + $offset}]
            set image $slot
            dict set image x [expr {$width - [dict get $slot x]}]
            dict set image well [list [expr {-$well_right}] [expr {-$well_left}]]
            dict lappend islands $boundary $slot $image
        }
    }

    # Sort each band's islands from left to right, as the template needs.
    dict for {boundary list} $islands {
        set order [lsort -integer -index 1 [lmap slot $list {list $slot [dict get $slot x]}]]
        dict set islands $boundary [lmap entry $order {lindex $entry 0}]
    }
    set reserved [slice::reserved $count]
    slice::draw_template $width $count $islands
    slice::draw_straps $width $count $reserved
    slice::draw_straps $width $count [lmap x $reserved {expr {$width - $x}}]
    set template $slice::shapes

    # Right half and its image
    lassign [mirror::draw_apart $plan_half $offset] native drawn
    set slice::shapes [dict create]
    dict for {layer list} $drawn {
        foreach rectangle $list {
            set moved [mirror::move $rectangle $offset]
            slice::add $layer {*}$moved
            slice::add $layer {*}[mirror::flip $moved $width]
        }
    }
    set found_pins {}
    foreach pin $native {
        lassign $pin text layer rectangle
        set moved [mirror::move $rectangle $offset]
        lappend found_pins [list $text $layer $moved] [list [dict get $nets $text] $layer [mirror::flip $moved $width]]
    }
    foreach device $slice::instances {
        lassign $device cell x0 y0 device_name
        box values 0 0 0 0
        getcell $cell h child 0 0 parent [expr {$width - $x0}] $y0
        identify [expr {[dict exists $partners $device_name] ? [dict get $partners $device_name] : "${device_name}_image"}]
    }

    # Shared nets across the centre
    set half_wire [expr {[slice::get wire] / 2}]
    set via [slice::get via]
    set tracks [dict get $routing_half tracks]
    foreach net $bridged {
        dict for {row segment} [dict get $tracks $net] {
            if {[dict get $segment lo] > 0} {
                continue
            }
            set y [slice::track_y $row [dict get $segment track]]
            slice::add metal3 $inner [expr {$y - $half_wire}] $offset [expr {$y + $half_wire}]
        }
    }

    # Twist

    # Each net leaves its track half a step before the centre line, changes track
    # on the centre line and comes back a step after it, the first net on
    # Metal4 and the second on Metal2 under it, so that the two paths are
    # mirror images of each other in all but their layer.
    if {$twisted ne ""} {
        lassign $twisted first second
        set row ""
        dict for {candidate segment} [dict get $tracks $first] {
            if {[dict get $segment lo] <= 0} {
                set row $candidate
            }
        }
        set y_first [slice::track_y $row [dict get $tracks $first $row track]]
        set y_second [slice::track_y $row [dict get $tracks $second $row track]]
        set before [expr {$centre - $step / 2}]
        set after [expr {$centre + $step / 2}]
        foreach {x1 x2 y} [list $inner [expr {$before + $pad}] $y_first \
                $inner [expr {$before + $pad}] $y_second \
                [expr {$after - $pad}] $offset $y_first \
                [expr {$after - $pad}] $offset $y_second] {
            slice::add metal3 $x1 [expr {$y - $half_wire}] $x2 [expr {$y + $half_wire}]
        }
        foreach {layer cut x_start y_start x_end y_end} [list \
                metal4 via3 $before $y_first $after $y_second \
                metal2 via2 $after $y_first $before $y_second] {
            slice::square $cut $x_start $y_start $via
            slice::square $cut $x_end $y_end $via
            foreach x [list $x_start $x_end] y [list $y_start $y_end] {
                set outward [expr {$x < $centre ? -1 : 1}]
                slice::add $layer [expr {$x + $outward * $pad}] [expr {$y - $half_wire}] \
                    [expr {$centre - $outward * $half_wire}] [expr {$y + $half_wire}]
            }
            slice::add $layer [expr {$centre - $half_wire}] [expr {min($y_start, $y_end) - $half_wire}] \
                [expr {$centre + $half_wire}] [expr {max($y_start, $y_end) + $half_wire}]
        }
    }

    # Rows above and the columns that reach them
    set shift [dict get $plan_rest shift]
    lassign [mirror::draw_apart $plan_rest $shift] native drawn
    dict for {layer list} $drawn {
        foreach rectangle $list {
            slice::add $layer {*}[mirror::move $rectangle $shift]
        }
    }
    foreach pin $native {
        lassign $pin text layer rectangle
        lappend found_pins [list $text $layer [mirror::move $rectangle $shift]]
    }
    set upper [dict get $plan_rest routing tracks]
    foreach net $upward {
        set x [expr {[dict get $routing_half verticals $net x] + $offset}]
        set low ""
        dict for {row segment} [dict get $tracks $net] {
            set y [slice::track_y $row [dict get $segment track]]
            set low [expr {$low eq "" ? $y : min($low, $y)}]
        }
        set top [slice::track_y $rows_half [dict get $upper $net $rows_half track]]
        foreach column [list $x [expr {$width - $x}]] {
            slice::square via3 $column $top $via
            slice::add metal4 [expr {$column - $half_wire}] [expr {$low - $pad}] \
                [expr {$column + $half_wire}] [expr {$top + $pad}]
        }
    }

    # Rails as ports
    set rail [slice::get rail_half]
    set row_height [slice::get row]
    for {set boundary 0} {$boundary <= $count} {incr boundary} {
        set y [expr {$boundary * $row_height}]
        set supply [expr {$boundary % 2 == 0 ? "VSS" : "VDD"}]
        lappend found_pins [list $supply metal1 [list 0 [expr {$y - $rail}] $width [expr {$y + $rail}]]]
    }

    dict for {layer list} $template {
        foreach rectangle $list {
            slice::add $layer {*}$rectangle
        }
    }
    slice::paint_all
    slice::make_ports $pins $devices $found_pins $width $height $count
    set slice::pin_edge ""
    set slice::extra {}
    set slice::held {}
    set slice::strap_rows 0
    return [dict create width $width height $height count $count]
}
