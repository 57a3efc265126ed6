# Counter slice layout

# Run inside Magic from the project root, with SUMWEIGH_NETWORK naming the
# network file that gen/sumweigh counter wrote and SUMWEIGH_OUT the folder of
# the views, build unless it is set. It draws the counter from that network,
# from the bottom edge up:
#
#   rows           contents
#   replica tier   under each comparator its gate's ONE driver band, a
#                  channel row and the replica band, drawn once for all gates,
#                  with S0, S1 and S2 on the bottom edge between them
#   channel B      E, E2, R and P up to the comparators, each plate up to its
#                  MIMs, each I2 down to its replicas, PB to the ONE drivers
#   comparators    xg2, xg4, xg6, xs1 and xs0 side by side and upside down,
#                  so that I1, I2, D and DB face channel A
#   channel A      I1 and I2 up to TopMetal1, the I1 bus, D and DB to the
#                  bands above
#   band tier      the control band, cap_share7, the output band and enbuf_x2
#   channel P      each plate down to cap_share7, E, EB and PB to the spine
#   input band     the input latches and plate drivers, with A0 to A6 and E
#                  on the top edge
#
# A spine of five sites at the left edge holds the supply straps and the
# Metal4 columns of E, EB and PB. The other nets between channels A and B,
# and the sum bits on to the bottom edge, run on Metal4 columns over the
# comparators' edges, which the comparator keeps free of Metal4. I1 runs on
# a TopMetal1 bus along channel A, below its tracks, where no switching wire
# runs under it. Every I2 takes the same path: up to TopMetal1 at its pin,
# down over its comparator on a TopMetal1 strip to its MIM row over the
# comparator's upper rows, which lie next to channel B, away from the
# differential half, and on down a Metal5 drop to its replica band, which is
# the same band for every gate.
# The script writes mag/NAME.mag, gds/NAME.gds and lef/NAME.lef in the views
# folder. crtl_core_slice, cap_share7 and enbuf_x2 are read from build/mag
# and build/lef.

namespace eval counter {
    # Sites of the spine, and its columns of E, EB and PB
    variable spine 5
    variable spine_nets {E EB PB}

    # Height of the MIM row's plates above the comparator's lower edge, in um,
    # which leaves room below them for the TopMetal1 of I2's drop
    variable mim_lift 2.4

    # Least spacing of a MIM's Vmim to a TopVia1, in um (MIM.c + MIM.d + M5.b)
    variable mim_via_space 1.17

    # Height between the vias of a stack, in um
    variable step 0.5

    # Order of the comparators from the left
    variable order {g2 g4 g6 s1 s0}
}

# Network

# Device records of a band, by the names that the network lists for it
proc counter::band_records {network bands} {
    set records [dict create]
    foreach record [dict get $network devices] {
        dict set records [lindex $record 0] $record
    }
    set found {}
    foreach band $bands {
        foreach name [concat {*}[dict get $network bands $band]] {
            lappend found {*}[split_device [dict get $records $name]]
        }
    }
    return $found
}

# A wide driver whose width splits into no whole count of fingers that the
# row holds is drawn as two devices in parallel, one of fingers as wide as
# the row holds and one of the rest, which LVS merges again.
proc counter::split_device {record} {
    lassign $record name kind width length fingers drain gate source bulk
    set widest [slice::widest $kind]
    set grid [slice::finger_grid]
    if {![catch {devices::fingers [devices::check $record] $widest $rules::finger_min $grid}]} {
        return [list $record]
    }
    set finger [expr {floor($widest / $grid + 1e-9) * $grid}]
    set count [expr {int(floor($width / $finger + 1e-9))}]
    set rest [expr {$width - $count * $finger}]
    if {$rest < $rules::finger_min - 1e-9} {
        incr count -1
        set rest [expr {$rest + $finger}]
    }
    set whole [format %.2f [expr {$count * $finger}]]
    set rest [format %.2f $rest]
    return [list [list ${name}_1 $kind $whole $length $count $drain $gate $source $bulk] \
        [list ${name}_2 $kind $rest $length 1 $drain $gate $source $bulk]]
}

# Nets of a band's records that anything outside the band uses
proc counter::outside_nets {network records} {
    set inside [lmap record $records {lindex $record 0}]
    set used [dict create]
    foreach record [dict get $network devices] {
        set name [lindex $record 0]
        if {$name in $inside || "${name}_1" in $inside} {
            continue
        }
        foreach net [lrange $record 5 8] {
            dict set used $net 1
        }
    }
    foreach instance [dict get $network instances] {
        foreach {pin net} [lindex $instance 2] {
            dict set used $net 1
        }
    }
    foreach capacitor [dict get $network capacitors] {
        dict set used [dict get $capacitor top] 1
        dict set used [dict get $capacitor bottom] 1
    }
    foreach pin [dict get $network pins] {
        dict set used $pin 1
    }
    set nets {}
    foreach record $records {
        foreach net [lrange $record 5 8] {
            if {$net ni {VDD VSS} && [dict exists $used $net] && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Plates of each I2, {net sides} in the order of the capacitors, with ONE
# first and the balance to VSS last
proc counter::plates {network} {
    set rows [dict create]
    foreach capacitor [dict get $network capacitors] {
        set node [dict get $capacitor top]
        set net [dict get $capacitor bottom]
        dict lappend sides $node $net [slice::units [dict get $capacitor side]]
        if {![dict exists $rows $node] || $net ni [dict get $rows $node]} {
            dict lappend rows $node $net
        }
    }
    set found [dict create]
    dict for {node nets} $rows {
        set ordered [concat [lsearch -all -inline -glob $nets ONE*] \
            [lsearch -all -inline -not -glob [lsearch -all -inline -not $nets VSS] ONE*] \
            [lsearch -all -inline $nets VSS]]
        set plates {}
        foreach net $ordered {
            set list {}
            foreach {other side} [dict get $sides $node] {
                if {$other eq $net} {
                    lappend list $side
                }
            }
            lappend plates [list $net $list]
        }
        dict set found $node $plates
    }
    return $found
}

# Instance of a gate, {instance pins}
proc counter::instance {network gate} {
    foreach entry [dict get $network instances] {
        if {[lindex $entry 0] eq "x$gate"} {
            return [list [lindex $entry 0] [lindex $entry 2]]
        }
    }
    error "the network has no instance x$gate"
}

# Channels

# Route the nets of a channel, each on a Metal3 track between its points.
# A point is {pin x y top}, a Metal2 pin end on the channel's top or bottom
# edge (top is 1 or 0), {trunk x}, a Metal4 column that passes the channel,
# or {riser x y}, a stack up to a Metal5 riser that ends at height y. Nets
# share a track where their spans leave a spacing between them. A pin from
# the top edge and a pin from the bottom edge at nearly the same x need the
# top one's track two above the other's, so that their Metal2 does not meet.
# Nets named in first take their tracks before the others, from the lowest
# up. Returns the track index of each net and the count of tracks.
proc counter::plan_channel {name nets {first {}}} {
    set pitch [slice::get track_pitch]
    set pad [slice::get pad]
    set space [slice::get wire_space]
    set length [slice::get wire_length]

    # Spans and pins
    set spans [dict create]
    set tops [dict create]
    set bottoms [dict create]
    dict for {net points} $nets {
        set xs [lmap point $points {lindex $point 1}]
        set lo [expr {[tcl::mathfunc::min {*}$xs] - $pad}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + $pad}]
        if {$hi - $lo < $length} {
            set grow [expr {($length - ($hi - $lo) + 1) / 2}]
            set lo [expr {$lo - $grow}]
            set hi [expr {$hi + $grow}]
        }
        dict set spans $net [list $lo $hi]
        foreach point $points {
            if {[lindex $point 0] eq "pin"} {
                dict lappend [expr {[lindex $point 3] ? "tops" : "bottoms"}] $net [lindex $point 1]
            }
        }
    }

    # Nets that must lie lower than each net
    set below [dict create]
    dict for {net points} $nets {
        dict set below $net {}
    }
    dict for {upper xs} $tops {
        dict for {lower others} $bottoms {
            if {$upper eq $lower} {
                continue
            }
            foreach x $xs {
                foreach other $others {
                    if {abs($x - $other) < $pitch} {
                        dict lappend below $upper $lower
                    }
                }
            }
        }
    }

    # Tracks, each net after the nets below it, leftmost first
    set order [lsort -integer -index 1 [lmap net [dict keys $nets] {list $net [lindex [dict get $spans $net] 0]}]]
    set order [concat [lmap entry $order {expr {[lindex $entry 0] in $first ? $entry : [continue]}}] \
        [lmap entry $order {expr {[lindex $entry 0] ni $first ? $entry : [continue]}}]]
    set tracks [dict create]
    set ends {}
    while {[llength $order] > 0} {
        set chosen ""
        foreach entry $order {
            set net [lindex $entry 0]
            set ready 1
            foreach other [dict get $below $net] {
                if {![dict exists $tracks $other]} {
                    set ready 0
                }
            }
            if {$ready} {
                set chosen $net
                break
            }
        }
        if {$chosen eq ""} {
            error "$name: the nets [join [lmap entry $order {lindex $entry 0}] {, }] cross each other's pins"
        }
        set order [lsearch -all -inline -not -index 0 $order $chosen]
        set least 0
        foreach other [dict get $below $chosen] {
            set least [expr {max($least, [dict get $tracks $other] + 2)}]
        }
        lassign [dict get $spans $chosen] lo hi
        set track $least
        while {1} {
            if {$track >= [llength $ends]} {
                lappend ends {}
            }
            set free 1
            foreach span [lindex $ends $track] {
                lassign $span other_lo other_hi
                if {$lo < $other_hi + $space && $other_lo < $hi + $space} {
                    set free 0
                }
            }
            if {$free} {
                break
            }
            incr track
        }
        lset ends $track [concat [lindex $ends $track] [list [list $lo $hi]]]
        dict set tracks $chosen $track
    }
    return [dict create tracks $tracks count [llength $ends]]
}

# Draw a planned channel whose track 0 lies at y0. Returns each net's track
# height.
proc counter::draw_channel {nets plan y0} {
    variable step
    set pitch [slice::get track_pitch]
    set via [slice::get via]
    set pad [slice::get pad]
    set dy [slice::units $step]
    set half_riser [expr {[slice::units $slice::riser] / 2}]
    set heights [dict create]
    dict for {net points} $nets {
        set y [expr {$y0 + [dict get $plan tracks $net] * $pitch}]
        dict set heights $net $y
        set xs [lmap point $points {lindex $point 1}]
        slice::wire metal3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        foreach point $points {
            lassign $point kind x end
            switch $kind {
                pin {
                    slice::wire metal2 $x $end $x $y
                    slice::square via2 $x $y $via
                }
                trunk {
                    slice::square via3 $x $y $via
                }
                riser {
                    slice::square via3 $x $y $via
                    slice::wire metal4 $x $y $x [expr {$y + $dy}]
                    slice::square via4 $x [expr {$y + $dy}] $via
                    slice::add metal5 [expr {$x - $half_riser}] [expr {$y + $dy - $pad}] [expr {$x + $half_riser}] $end
                }
            }
        }
    }
    return $heights
}

# Row template

# Rails, tap strips and NWell over rows [first, last) between x1 and x2. A
# template starts with VSS at its lower edge, so one that starts on a VDD
# boundary is drawn a row lower and keeps only its shapes of the rows asked.
proc counter::fill {x1 x2 first last} {
    if {$x2 <= $x1 || $last <= $first} {
        return
    }
    set row [slice::get row]
    if {$first % 2 == 0} {
        slice::draw_moved [expr {$first * $row}] {slice::draw_template [expr {$x2 - $x1}] [expr {$last - $first}] {}} $x1
        return
    }
    set kept $slice::shapes
    set slice::shapes [dict create]
    slice::draw_template [expr {$x2 - $x1}] [expr {$last - $first + 1}] {}
    set drawn $slice::shapes
    set slice::shapes $kept
    set lowest [slice::get nwell_above_vss]
    dict for {layer list} $drawn {
        foreach rectangle $list {
            if {[lindex $rectangle 1] >= $lowest} {
                slice::add $layer {*}[slice::moved $rectangle $x1 [expr {($first - 1) * $row}]]
            }
        }
    }
}

# Band of device records, with a pin for every net that anything outside it
# uses, on the edge that facing names. The input band faces both ways: its
# top-level pins go on the top edge and every other net on the bottom edge.
proc counter::band {network name records widest facing} {
    set pins {}
    set sides [dict create]
    foreach net [outside_nets $network $records] {
        lappend pins [list $net $net]
        if {$facing eq "inputs"} {
            dict set sides $net [expr {$net in [dict get $network pins] ? "top" : "bottom"}]
        } else {
            dict set sides $net $facing
        }
    }
    if {$facing eq "inputs"} {
        lappend pins {EC E}
        dict set sides EC bottom
    }
    lappend pins {VDD VDD} {VSS VSS}
    return [slice::band $name $records $pins $sides $widest]
}

# Fill every row of [first, last) between x1 and x2 where no cell lies. Each
# cell is {x1 x2 first last}, in rows.
proc counter::fill_around {x1 x2 first last occupied} {
    for {set row $first} {$row < $last} {incr row} {
        set taken {}
        foreach cell $occupied {
            lassign $cell left right low high
            if {$row >= $low && $row < $high} {
                lappend taken [list $left $right]
            }
        }
        set x $x1
        foreach span [lsort -integer -index 0 $taken] {
            lassign $span left right
            counter::fill $x $left $row [expr {$row + 1}]
            set x [expr {max($x, $right)}]
        }
        counter::fill $x $x2 $row [expr {$row + 1}]
    }
}

# Place of a balance plate's way down to VSS, {x way}: the site nearest the
# plate's centre whose Metal2, stepping the way given, keeps its spacing
# from the Metal2 of every pin that comes down from the comparator there
proc counter::staircase {centre pin_xs} {
    set site [slice::get site]
    set pad [slice::get pad]
    set reach [expr {[slice::get wire] / 2 + [slice::get wire_space]}]
    set step [slice::units $counter::step]
    set x0 [expr {($centre / $site) * $site + $site / 2}]
    for {set shift 0} {$shift < 8} {incr shift} {
        foreach x [list [expr {$x0 + $shift * $site}] [expr {$x0 - $shift * $site}]] {
            foreach way {1 -1} {
                set lo [expr {min($x, $x + $way * $step) - $pad}]
                set hi [expr {max($x, $x + $way * $step) + $pad}]
                set clear 1
                foreach pin_x $pin_xs {
                    if {$pin_x + $reach > $lo && $pin_x - $reach < $hi} {
                        set clear 0
                    }
                }
                if {$clear} {
                    return [list $x $way]
                }
            }
        }
    }
    return ""
}

# Build

proc counter::build {network} {
    variable spine
    variable spine_nets
    variable mim_lift
    variable mim_via_space
    variable step
    variable order
    set name [dict get $network name]
    set row [slice::get row]
    set site [slice::get site]
    set via [slice::get via]
    set pad [slice::get pad]
    set pitch [slice::get track_pitch]
    set margin [slice::get track_margin]
    set half [expr {[slice::get wire] / 2}]
    set dy [slice::units $step]
    set top_half [expr {[slice::units $slice::top_width] / 2}]
    set via5 [slice::units $slice::via5_square]

    # Subcells
    set core_pins [slice::lef_pins build/lef/crtl_core_slice.lef]
    set share_pins [slice::lef_pins build/lef/cap_share7.lef]
    set enable_pins [slice::lef_pins build/lef/enbuf_x2.lef]
    # Take their sizes from their LEF, and load them only after the bands
    # are drawn, so that no transistor cell of theirs is in memory while the
    # generator draws the counter's own
    lassign [slice::lef_size build/lef/enbuf_x2.lef] enable_width -
    lassign [slice::lef_size build/lef/cap_share7.lef] share_width share_height
    lassign [slice::lef_size build/lef/crtl_core_slice.lef] core_width core_height
    set left [expr {$spine * $site}]
    set width [expr {$left + [llength $order] * $core_width}]
    set share_x [expr {(($width - $share_width) / 2 / $site) * $site}]
    set origins {}
    foreach gate $order {
        lappend origins $gate [expr {$left + [llength $origins] / 2 * $core_width}]
    }

    # Bands
    set input_band [band $network ${name}_inputs [band_records $network inputs] $share_width inputs]
    set control_x [expr {$left + $site}]
    set control_band [band $network ${name}_control [band_records $network control] \
        [expr {$share_x - $control_x - 2 * $site}] bottom]
    set outputs_x [expr {$share_x + $share_width + 2 * $site}]
    set enable_x [expr {$width - $enable_width}]
    set outputs_band [band $network ${name}_outputs [band_records $network outputs] \
        [expr {$enable_x - $outputs_x - 2 * $site}] bottom]

    # Replica tier. Every comparator gets the same replica band, drawn once
    # from the first gate's replicas, so that every I2 sees the same wiring
    # around its replicas. It lies on top of the tier, under channel B, and
    # the gate's ONE driver band lies below it. ONE and PB come up from the
    # driver band through a channel row and on Metal4 columns right of the
    # replica band.
    set tier_width [expr {$core_width - $left - $site}]
    set records [band_records $network i2_[lindex $order 0]]
    set replica_records [lsearch -all -inline -regexp $records {^M(RY|PY)_}]
    set replica_band [band $network ${name}_replicas $replica_records $tier_width top]

    # Check that every gate's replicas are the first gate's but for their names
    set first [lindex $order 0]
    foreach gate [lrange $order 1 end] {
        set records [lsearch -all -inline -regexp [band_records $network i2_$gate] {^M(RY|PY)_}]
        set same [expr {[llength $records] == [llength $replica_records]}]
        foreach record $records other $replica_records {
            set record [string map [list _${gate} _${first}] $record]
            set same [expr {$same && [lrange $record 1 end] eq [lrange $other 1 end]}]
        }
        if {!$same} {
            error "the replicas of $gate differ from those of $first, and the layout draws one replica band for all"
        }
    }
    set driver_bands [dict create]
    set drivers 0
    foreach gate $order {
        set records [lsearch -all -inline -not -regexp [band_records $network i2_$gate] {^M(RY|PY)_}]
        set band [band $network ${name}_$gate $records $tier_width top]
        dict set driver_bands $gate $band
        set drivers [expr {max($drivers, [dict get $band count])}]
    }
    set rows_g [expr {$drivers % 2 ? 1 : 2}]
    set replica_row [expr {$drivers + $rows_g}]
    set lower [expr {$replica_row + [dict get $replica_band count]}]
    set lower_top [expr {$lower * $row}]
    set replica_x $left
    set driver_columns [list ONE [expr {$left + [dict get $replica_band width] + 2 * $site + $site / 2}] \
        PB [expr {$left + [dict get $replica_band width] + 3 * $site + $site / 2}]]
    if {[lindex $driver_columns end] > $core_width - $site} {
        error "the replica band leaves no room beside it for the ONE and PB columns"
    }
    set replica_pins [dict create]
    foreach shape [dict get $replica_band found] {
        lassign $shape pin layer rectangle
        if {$layer eq "metal2"} {
            dict set replica_pins [expr {[string match I2_* $pin] ? "I2" : $pin}] [slice::centre_x $rectangle]
        }
    }

    # Plates of each I2 in one row over its comparator
    set plates [plates $network]
    set first_x $site
    set room [expr {$core_width - 2 * $site}]
    set rows_of [dict create]
    set largest 0
    foreach gate $order {
        lassign [instance $network $gate] - connections
        set node [dict get $connections I2]
        set mims [slice::mim_row [dict get $plates $node] 0 1 0]
        set length [lindex [dict get [lindex $mims end] plate] 2]
        if {$length > $room} {
            error [format "the MIMs of %s need %.2f um in a row, more than the %.2f um over its comparator;\
                the layout draws one row of MIMs a node" $node [slice::microns $length] [slice::microns $room]]
        }
        dict set rows_of $gate $mims
        foreach plate $mims {
            lassign [dict get $plate plate] - bottom - top
            set largest [expr {max($largest, $top - $bottom)}]
        }
    }
    set i2_x [slice::centre_x [lindex [dict get $core_pins I2] 0]]

    # I2's drop to channel B lands two sites beside the replica band's I2
    # pin, on the side clear of every gate's plate risers
    set drop_x ""
    set pin_x [expr {$replica_x + [dict get $replica_pins I2]}]
    foreach candidate [list [expr {$pin_x + 2 * $site}] [expr {$pin_x - 2 * $site}]] {
        set clear 1
        dict for {gate mims} $rows_of {
            foreach plate $mims {
                lassign [dict get $plate plate] x1 - x2 -
                if {abs($first_x + ($x1 + $x2) / 2 - $candidate) < 2 * $site} {
                    set clear 0
                }
            }
        }
        if {$clear && $drop_x eq ""} {
            set drop_x $candidate
        }
    }
    if {$drop_x eq ""} {
        error "the drop of I2 finds no place beside the replica band's I2 pin clear of the plate risers"
    }

    # Points of channel A, below the bands
    set channel_a [dict create]
    foreach gate $order {
        lassign [instance $network $gate] - connections
        foreach pin {D DB} {
            dict lappend channel_a [dict get $connections $pin] \
                [list pin [expr {[dict get $origins $gate] + [slice::centre_x [lindex [dict get $core_pins $pin] 0]]}] core 0]
        }
    }
    foreach band [list $control_band $outputs_band] x [list $control_x $outputs_x] {
        foreach shape [dict get $band found] {
            lassign $shape pin layer rectangle
            if {$layer eq "metal2"} {
                dict lappend channel_a $pin [list pin [expr {[slice::centre_x $rectangle] + $x}] band 1]
            }
        }
    }
    lassign [instance $network enable] - enable_connections
    foreach pin {A E} {
        dict lappend channel_a [dict get $enable_connections $pin] \
            [list pin [expr {$enable_x + [slice::centre_x [lindex [dict get $enable_pins $pin] 0]]}] enable 1]
    }

    # Points of channel B, above the replica bands
    set channel_b [dict create]
    foreach gate $order {
        set origin [dict get $origins $gate]
        lassign [instance $network $gate] - connections
        foreach pin {E R P} {
            set pin_x [expr {$origin + [slice::centre_x [lindex [dict get $core_pins $pin] 0]]}]
            dict lappend channel_b [dict get $connections $pin] [list pin $pin_x core 1]
        }
        dict lappend channel_b [dict get $connections I2] [list riser [expr {$origin + $drop_x}] drop_$gate]
        foreach plate [dict get $rows_of $gate] {
            lassign [dict get $plate plate] x1 - x2 -
            if {[dict get $plate net] ne "VSS"} {
                dict lappend channel_b [dict get $plate net] \
                    [list riser [expr {$origin + $first_x + ($x1 + $x2) / 2}] plate_$gate]
            }
        }
        dict for {pin x} $replica_pins {
            dict lappend channel_b [dict get [list I2 [dict get $connections I2] R R] $pin] \
                [list pin [expr {$origin + $replica_x + $x}] $lower_top 0]
        }
        foreach {net x} $driver_columns {
            dict lappend channel_b [expr {$net eq "ONE" ? "ONE_$gate" : $net}] [list trunk [expr {$origin + $x}]]
        }
    }

    # Columns: the spine's, and the Metal4 columns over the comparators'
    # edges for the nets between channels A and B. A sum bit goes on down
    # between the replica bands to the bottom edge.
    set columns [dict create]
    set index 0
    foreach net $spine_nets {
        dict set columns $net [expr {2 * $site + $index * $site + $site / 2}]
        incr index
    }
    set free {}
    foreach gate [lrange $order 1 end] {
        set origin [dict get $origins $gate]
        foreach offset {-1.68 -1.20 -0.72 -0.24 0.24 0.72 1.20 1.68} {
            lappend free [list [expr {$origin + [slice::units $offset]}] [expr {$offset > 0}]]
        }
    }
    foreach net [lsort [dict keys $channel_a]] {
        if {[dict exists $columns $net] || (![dict exists $channel_b $net] && ![regexp {^S[0-9]+$} $net])} {
            continue
        }
        set xs [lmap point [concat [dict get $channel_a $net] \
            [expr {[dict exists $channel_b $net] ? [dict get $channel_b $net] : {}}]] {lindex $point 1}]
        set want [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
        set best ""
        foreach candidate $free {
            lassign $candidate x gap
            if {[regexp {^S[0-9]+$} $net] && !$gap} {
                continue
            }
            if {$best eq "" || abs($x - $want) < abs([lindex $best 0] - $want)} {
                set best $candidate
            }
        }
        if {$best eq ""} {
            error "no Metal4 column is free for $net"
        }
        set free [lsearch -all -inline -not -exact $free $best]
        dict set columns $net [lindex $best 0]
    }
    dict for {net x} $columns {
        foreach channel {channel_a channel_b} {
            if {[dict exists [set $channel] $net]} {
                dict lappend $channel $net [list trunk $x]
            }
        }
    }
    set plan_a [plan_channel "channel A" $channel_a]
    set i2_nets [lmap gate $order {dict get [lindex [instance $network $gate] 1] I2}]
    set plan_b [plan_channel "channel B" $channel_b $i2_nets]

    # Channel rows of the replica tier, one a gate, from the driver band's
    # pins to the ONE and PB columns
    set channels_g [dict create]
    foreach gate $order {
        set origin [dict get $origins $gate]
        set band [dict get $driver_bands $gate]
        set nets [dict create]
        foreach shape [dict get $band found] {
            lassign $shape pin layer rectangle
            if {$layer eq "metal2"} {
                dict lappend nets $pin [list pin [expr {$origin + $left + [slice::centre_x $rectangle]}] \
                    [expr {[dict get $band count] * $row}] 0]
            }
        }
        foreach {net x} $driver_columns {
            dict lappend nets [expr {$net eq "ONE" ? "ONE_$gate" : $net}] [list trunk [expr {$origin + $x}]]
        }
        set plan [plan_channel "the channel of ${name}_$gate" $nets]
        if {2 * $margin + [dict get $plan count] * $pitch > $rows_g * $row + ($drivers - [dict get $band count]) * $row} {
            error "the channel of ${name}_$gate needs [dict get $plan count] tracks"
        }
        dict set channels_g $gate [list $nets $plan]
    }

    # Points of channel P, between cap_share7 and the input band
    set channel_p [dict create]
    foreach shape [dict get $input_band found] {
        lassign $shape pin layer rectangle
        if {$layer eq "metal2" && $pin ni [dict get $network pins]} {
            dict lappend channel_p [expr {$pin eq "EC" ? "E" : $pin}] \
                [list pin [expr {[slice::centre_x $rectangle]}] band 1]
        }
    }
    lassign [instance $network share] - share_connections
    foreach {pin net} $share_connections {
        if {[dict exists $share_pins $pin] && [dict exists $channel_p $net]} {
            dict lappend channel_p $net [list pin [expr {$share_x + [slice::centre_x [lindex [dict get $share_pins $pin] 0]]}] share 0]
        }
    }
    foreach net $spine_nets {
        dict lappend channel_p $net [list trunk [dict get $columns $net]]
    }

    # Rows. Channel B keeps a free track below the comparators, where the
    # balance plates meet the VSS rail. Channel A keeps the I1 and I2 stacks
    # and the I1 bus below its tracks, the bus a micron clear of the lowest,
    # so that no switching track runs under I1, and the stack of cap_share7's
    # SUM above them.
    set rows_b [expr {(2 * $margin + ([dict get $plan_b count] + 1) * $pitch + $row - 1) / $row}]
    if {($lower + $rows_b) % 2} {
        incr rows_b
    }
    set core_y [expr {($lower + $rows_b) * $row}]
    set core_top [expr {$core_y + $core_height}]
    set stack_rise [expr {$margin + 2 * $pitch}]
    set pad_rise [expr {$stack_rise + 3 * $dy + [slice::units 0.2]}]
    set bus_rise [expr {$pad_rise + 4 * $top_half}]
    set below_a [expr {$bus_rise + $top_half + [slice::units 1.0]}]
    set above_a [slice::units 2.0]
    set rows_a [expr {max(2, ($below_a + $above_a + [dict get $plan_a count] * $pitch + $row - 1) / $row)}]
    if {$rows_a % 2} {
        incr rows_a
    }
    set share_y [expr {$core_top + $rows_a * $row}]
    set tier [expr {max($share_height / $row, [dict get $control_band count], [dict get $outputs_band count])}]

    # Keep the tier an even count of rows, so that the input band above it
    # starts on a VSS rail like every cell of the template
    if {$tier % 2} {
        incr tier
    }
    set tier_top [expr {$share_y + $tier * $row}]
    set input_x [expr {$share_x + (($share_width - [dict get $input_band width]) / 2 / $site) * $site}]
    dict for {net points} $channel_p {
        dict set channel_p $net [lmap point $points {
            if {[lindex $point 2] eq "band"} {
                lset point 1 [expr {[lindex $point 1] + $input_x}]
            }
            set point
        }]
    }
    set plan_p [plan_channel "channel P" $channel_p]
    set rows_p [expr {(2 * $margin + [dict get $plan_p count] * $pitch + $row - 1) / $row}]
    if {$rows_p % 2} {
        incr rows_p
    }
    set input_y [expr {$tier_top + $rows_p * $row}]
    set count [expr {$input_y / $row + [dict get $input_band count]}]
    set height [expr {$count * $row}]
    puts [format "%s: %d rows, %.2f by %.2f um, comparators from row %d, channels A, B and P of %d, %d and %d tracks" \
        $name $count [slice::microns $width] [slice::microns $height] [expr {$core_y / $row}] \
        [dict get $plan_a count] [dict get $plan_b count] [dict get $plan_p count]]

    # Top cell
    cellname create $name
    load $name
    set slice::shapes [dict create]
    box values 0 0 0 0
    foreach gate $order {
        getcell ${name}_$gate child 0 0 parent [expr {[dict get $origins $gate] + $left}] 0
        identify drivers_$gate
        getcell ${name}_replicas child 0 0 parent [expr {[dict get $origins $gate] + $replica_x}] [expr {$replica_row * $row}]
        identify replicas_$gate
        getcell crtl_core_slice v child 0 0 parent [dict get $origins $gate] $core_top
        identify x$gate
    }
    getcell cap_share7 child 0 0 parent $share_x $share_y
    identify [lindex [instance $network share] 0]
    getcell ${name}_control child 0 0 parent $control_x $share_y
    identify control
    getcell ${name}_outputs child 0 0 parent $outputs_x $share_y
    identify outputs
    getcell enbuf_x2 child 0 0 parent $enable_x $share_y
    identify [lindex [instance $network enable] 0]
    getcell ${name}_inputs child 0 0 parent $input_x $input_y
    identify inputs

    # Template around the cells, and the straps in the spine
    set occupied [list [list $share_x [expr {$share_x + $share_width}] [expr {$share_y / $row}] [expr {$share_y / $row + $share_height / $row}]]]
    foreach band [list $control_band $outputs_band] x [list $control_x $outputs_x] {
        lappend occupied [list $x [expr {$x + [dict get $band width]}] [expr {$share_y / $row}] [expr {$share_y / $row + [dict get $band count]}]]
    }
    lappend occupied [list $enable_x $width [expr {$share_y / $row}] [expr {$share_y / $row + 1}]]
    lappend occupied [list $input_x [expr {$input_x + [dict get $input_band width]}] [expr {$input_y / $row}] $count]
    lappend occupied [list $left $width [expr {$core_y / $row}] [expr {$core_top / $row}]]
    foreach gate $order {
        set x [expr {[dict get $origins $gate] + $left}]
        lappend occupied [list $x [expr {$x + [dict get $driver_bands $gate width]}] 0 [dict get $driver_bands $gate count]]
        set x [expr {[dict get $origins $gate] + $replica_x}]
        lappend occupied [list $x [expr {$x + [dict get $replica_band width]}] $replica_row $lower]
    }
    fill_around 0 $width 0 $count $occupied
    slice::draw_straps $width $count [list [expr {$site / 2}] [expr {$site / 2 + $site}]]

    # MIM rows and the I2 strips, which meet the I2 stacks of channel A
    set lift [slice::units $mim_lift]
    set y_stack [expr {$core_top + $stack_rise}]
    set y5 [expr {$core_top + $pad_rise}]
    set y_mims [expr {$core_y + $lift + $largest / 2}]
    set y_drop [expr {$core_y + $lift + [slice::units $slice::mim_enclose] - 3 * $top_half}]
    if {$y_drop + $via5 / 2 > $core_y + $lift + [slice::units [expr {$slice::mim_enclose + $slice::mim_ring - $mim_via_space}]]} {
        error "the drop of I2 lies too near the MIMs"
    }
    set ends [dict create]
    foreach gate $order {
        set origin [dict get $origins $gate]
        set placed [slice::mim_row [lmap plate [dict get $rows_of $gate] {list [dict get $plate net] \
            [lmap mim [dict get $plate mims] {expr {[lindex $mim 2] - [lindex $mim 0]}}]}] \
            [expr {$origin + $first_x}] 1 $y_mims]
        slice::draw_mims $placed
        set mims [concat {*}[lmap plate $placed {dict get $plate mims}]]
        set low [tcl::mathfunc::min {*}[lmap mim $mims {lindex $mim 1}]]
        set high [tcl::mathfunc::max {*}[lmap mim $mims {lindex $mim 3}]]
        set mim_left [tcl::mathfunc::min {*}[lmap mim $mims {lindex $mim 0}]]
        set mim_right [tcl::mathfunc::max {*}[lmap mim $mims {lindex $mim 2}]]
        slice::add metal6 $mim_left $low $mim_right $high
        set strip [expr {$origin + $i2_x}]
        slice::add metal6 [expr {min($mim_left, $strip - $top_half)}] [expr {$y_mims - $top_half}] \
            [expr {max($mim_right, $strip + $top_half)}] [expr {$y_mims + $top_half}]
        slice::add metal6 [expr {$strip - $top_half}] [expr {$y_drop - $top_half}] \
            [expr {$strip + $top_half}] [expr {$y5 + $top_half}]
        set drop [expr {$origin + $drop_x}]
        slice::add metal6 [expr {min($strip, $drop) - $top_half}] [expr {$y_drop - $top_half}] \
            [expr {max($strip, $drop) + $top_half}] [expr {$y_drop + $top_half}]
        slice::square via5 $drop $y_drop $via5
        dict set ends drop_$gate $y_drop
        foreach plate $placed {
            lassign [dict get $plate plate] x1 bottom x2 -
            dict set ends plate_$gate [dict get $plate net] [list [expr {($x1 + $x2) / 2}] $bottom]
        }
    }

    # Balance plates: down to the VSS rail on the comparator's lower edge,
    # staggered sideways away from the comparator's pins
    set half_riser [expr {[slice::units $slice::riser] / 2}]
    set pin_xs {}
    foreach point [concat {*}[dict values $channel_b]] {
        if {[lindex $point 0] eq "pin" && [lindex $point 2] eq "core"} {
            lappend pin_xs [lindex $point 1]
        }
    }
    foreach gate $order {
        if {![dict exists $ends plate_$gate VSS]} {
            continue
        }
        lassign [dict get $ends plate_$gate VSS] centre bottom
        set place [staircase $centre $pin_xs]
        if {$place eq ""} {
            error "the balance plate of x$gate finds no place beside the comparator's pins for its way down to VSS"
        }
        lassign $place x way
        set y [slice::rail_via $x $core_y -1]
        set x2 [expr {$x + $way * $dy}]
        set x3 [expr {$x + 2 * $way * $dy}]
        slice::wire metal2 $x $y $x2 $y
        slice::square via2 $x2 $y $via
        slice::wire metal3 $x2 $y $x3 $y
        slice::square via3 $x3 $y $via
        slice::wire metal4 $x3 $y $x $y
        slice::square via4 $x $y $via
        slice::add metal5 [expr {$x - $half_riser}] [expr {$y - $pad}] [expr {$x + $half_riser}] $bottom
    }

    # Channel B
    set nets [dict create]
    dict for {net points} $channel_b {
        dict set nets $net [lmap point $points {
            lassign $point kind x end
            switch $kind {
                pin {
                    list pin $x [expr {$end eq "core" ? $core_y : $end}] [lindex $point 3]
                }
                riser {
                    if {[string match plate_* $end]} {
                        lassign [dict get $ends $end $net] x end
                    } else {
                        set end [dict get $ends $end]
                    }
                    list riser $x $end
                }
                default {
                    set point
                }
            }
        }]
    }
    set heights_b [draw_channel $nets $plan_b [expr {$lower_top + $margin}]]

    # Replica tier: its channels and the ONE and PB columns up to channel B
    foreach gate $order {
        lassign [dict get $channels_g $gate] nets plan
        set heights [draw_channel $nets $plan [expr {[dict get $driver_bands $gate count] * $row + $margin}]]
        foreach {net x} $driver_columns {
            set net [expr {$net eq "ONE" ? "ONE_$gate" : $net}]
            set x [expr {[dict get $origins $gate] + $x}]
            slice::add metal4 [expr {$x - $half}] [expr {[dict get $heights $net] - $pad}] \
                [expr {$x + $half}] [expr {[dict get $heights_b $net] + $pad}]
        }
    }

    # Channel A: I1 and I2 up to TopMetal1 below the tracks
    set i1_points {}
    foreach gate $order {
        set origin [dict get $origins $gate]
        foreach pin {I1 I2} {
            set pin_x [expr {$origin + [slice::centre_x [lindex [dict get $core_pins $pin] 0]]}]
            slice::wire metal2 $pin_x $core_top $pin_x $y_stack
            set y4 [slice::climb $pin_x $y_stack $dy]
            if {$pin eq "I2"} {
                slice::wire metal5 $pin_x $y4 $pin_x $y5
                slice::square via5 $pin_x $y5 $via5
            } else {
                lappend i1_points $pin_x $y4
            }
        }
    }

    # Channel A: the I1 bus, which cap_share7's SUM joins from above
    set y_bus [expr {$core_top + $bus_rise}]
    set sum_x [expr {$share_x + [slice::centre_x [lindex [dict get $share_pins SUM] 0]]}]
    set y_sum [expr {$share_y - $dy}]
    slice::wire metal2 $sum_x $share_y $sum_x $y_sum
    lappend i1_points $sum_x [slice::climb $sum_x $y_sum [expr {-$dy}]]
    set xs {}
    foreach {x y4} $i1_points {
        slice::wire metal5 $x $y4 $x $y_bus
        slice::square via5 $x $y_bus $via5
        lappend xs $x
    }
    slice::add metal6 [expr {[tcl::mathfunc::min {*}$xs] - $top_half}] [expr {$y_bus - $top_half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + $top_half}] [expr {$y_bus + $top_half}]

    # Channel A: tracks
    set nets [dict create]
    dict for {net points} $channel_a {
        dict set nets $net [lmap point $points {
            lassign $point kind x end
            if {$kind eq "pin"} {
                set end [dict get [list core $core_top band $share_y \
                    enable [expr {$share_y + [lindex [dict get $enable_pins A] 0 1]}]] $end]
                list pin $x $end [lindex $point 3]
            } else {
                set point
            }
        }]
    }
    set heights_a [draw_channel $nets $plan_a [expr {$core_top + $below_a}]]

    # Channel P
    set nets [dict create]
    dict for {net points} $channel_p {
        dict set nets $net [lmap point $points {
            lassign $point kind x end
            if {$kind eq "pin"} {
                list pin $x [expr {$end eq "band" ? $input_y : $share_y + $share_height}] [lindex $point 3]
            } else {
                set point
            }
        }]
    }
    set heights_p [draw_channel $nets $plan_p [expr {$tier_top + $margin}]]

    # Metal4 columns, and each sum bit down to its pin on the bottom edge
    set found {}
    dict for {net x} $columns {
        set heights {}
        foreach channel {heights_a heights_b heights_p} {
            if {[dict exists [set $channel] $net]} {
                lappend heights [dict get [set $channel] $net]
            }
        }
        if {[regexp {^S[0-9]+$} $net]} {
            set low [expr {[slice::units 0.9] + $dy}]
            slice::square via3 $x $low $via
            slice::wire metal3 $x $low $x [expr {$low - $dy}]
            slice::square via2 $x [expr {$low - $dy}] $via
            slice::add metal2 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$low - $dy + $pad}]
            lappend found [list $net metal2 [list [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$low - $dy + $pad}]]]
            lappend heights $low
        }
        slice::add metal4 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$heights] - $pad}] \
            [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$heights] + $pad}]
    }

    slice::paint_all
    slice::paint_upper

    # Ports
    foreach shape [dict get $input_band found] {
        lassign $shape pin layer rectangle
        if {$layer eq "metal2" && $pin in [dict get $network pins]} {
            lappend found [list $pin metal2 [slice::moved $rectangle $input_x $input_y]]
        }
    }
    set rail [slice::get rail_half]
    for {set boundary 0} {$boundary <= $count} {incr boundary} {
        set y [expr {$boundary * $row}]
        lappend found [list [expr {$boundary % 2 == 0 ? "VSS" : "VDD"}] metal1 \
            [list [expr {$width - $via / 2}] [expr {$y - $rail}] $width [expr {$y + $rail}]]]
    }
    set directions {}
    foreach pin [dict get $network pins] {
        if {[string match S* $pin]} {
            dict set directions $pin output
        }
    }
    slice::label_ports [dict get $network pins] $found $directions
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass BLOCK
    return [dict create width $width height $height count $count]
}


# Views

proc counter::write_views {name mag gds lef} {
    variable order
    set cells [list $name ${name}_inputs ${name}_control ${name}_outputs {*}[lmap gate $order {list ${name}_$gate}]]
    slice::write_cells $cells $mag $gds $lef gen/layout/counter.tcl
}

proc main {root} {
    foreach part {gen/template.tcl gen/layout/rules.tcl gen/layout/devices.tcl
                  gen/layout/slice.tcl gen/layout/draw.tcl gen/layout/build.tcl} {
        uplevel #0 [list source [file join $root $part]]
    }
    set network [slice::network_from_environment]
    set name [dict get $network name]
    cd $root

    # The counter's own transistor cells go into a folder of their own, as
    # the gate's do, and it writes no other cell, so it needs no locks.
    set out [slice::views_folder $root]
    set mag [file join $out mag]
    set devices::folder [file join $mag $name]
    set devices::prefix ${name}_
    file mkdir $devices::folder
    addpath [file join $root build mag]
    locking disable

    units internal
    drc off
    slice::dimensions [cif scale out]

    counter::build $network
    slice::check_drc $name
    counter::write_views $name $mag [file join $out gds $name.gds] [file join $out lef $name.lef]
}

if {[catch {main [file normalize [file join [file dirname [info script]] .. ..]]} message]} {
    puts stderr "counter layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
