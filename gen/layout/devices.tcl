# Transistor cells from the kit's generators

# Each transistor of a network becomes one cell drawn by the kit's
# sg13_lv_nmos or sg13_lv_pmos generator, with its gate contacts on one side
# only and no vias. The cell is saved and read back, so that the router knows
# where every contact landed. Lengths here are in Magic's internal units.

namespace eval devices {
    variable cells [dict create]
    variable folder ""

    # Prefix of the cells' names, empty to keep the generator's. The
    # generator's names are short hashes of the parameters, and two sizes
    # can share one: a 0.7 um and a 0.6 um finger pair were both
    # sg13_lv_nmos_BBNXHJ, and the counter's cell replaced the one that its
    # comparators had placed. A drawing that places other cells' transistors
    # names its own with a prefix.
    variable prefix ""
}

# Record check

proc devices::check {record} {
    set fields {name kind width length fingers drain gate source bulk}
    if {[llength $record] != [llength $fields]} {
        error "device record '$record' has [llength $record] fields, not [llength $fields] ($fields)"
    }
    lassign $record name kind width length fingers drain gate source bulk
    if {$kind ni {nmos pmos}} {
        error "device $name: kind '$kind' is neither nmos nor pmos"
    }
    foreach {field value} [list width $width length $length] {
        if {![string is double -strict $value] || $value <= 0} {
            error "device $name: $field '$value' is not a positive number of um"
        }
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "device $name: fingers '$fingers' is not a positive whole number"
    }
    if {$kind eq "nmos" && $bulk ne "VSS"} {
        error "device $name: an nmos bulk must be VSS, the substrate, not '$bulk'"
    }
    foreach net [list $drain $gate $source $bulk] {
        if {$net eq ""} {
            error "device $name: a terminal has no net"
        }
    }
    return [dict create name $name kind $kind width $width length $length \
        fingers $fingers drain $drain gate $gate source $source bulk $bulk]
}

# Fingers in a row

# Split a device into fingers whose width fits the row's band for its kind,
# is no narrower than the generator allows, and lies on the 10 nm grid, so
# that each half finger falls on Magic's 5 nm grid and the drawn total equals
# the schematic's width. The fewest such fingers at or above the schematic's
# count are taken, else the most below it. LVS merges parallel fingers, so a
# count that differs from the schematic's still matches.
proc devices::fingers {device widest narrowest grid} {
    set width [dict get $device width]
    set base [dict get $device fingers]
    set above ""
    set below ""
    for {set count 1} {$count <= 64} {incr count} {
        set finger [expr {$width / $count}]
        set steps [expr {$finger / $grid}]
        if {$finger > $widest + 1e-9 || $finger < $narrowest - 1e-9 || abs($steps - round($steps)) > 1e-6} {
            continue
        }
        if {$count >= $base && $above eq ""} {
            set above $count
        }
        if {$count < $base} {
            set below $count
        }
    }
    set count [expr {$above ne "" ? $above : $below}]
    if {$count eq ""} {
        error "device [dict get $device name]: width $width um splits into no fingers of\
            $narrowest to $widest um on the $grid um grid"
    }
    return [list $count [expr {round($width / $count / $grid) * $grid}]]
}

# Fewest fingers, at or above both schematic counts, into which two devices
# both split within their own widest finger, or an empty string
proc devices::shared_fingers {first second widest_first widest_second narrowest grid} {
    set base [expr {max([dict get $first fingers], [dict get $second fingers])}]
    for {set count $base} {$count <= 64} {incr count} {
        set fits 1
        foreach device [list $first $second] widest [list $widest_first $widest_second] {
            set finger [expr {[dict get $device width] / $count}]
            set steps [expr {$finger / $grid}]
            if {$finger > $widest + 1e-9 || $finger < $narrowest - 1e-9 || abs($steps - round($steps)) > 1e-6} {
                set fits 0
            }
        }
        if {$fits} {
            return $count
        }
    }
    return ""
}

# Mag file reader

# A .mag file holds whole lambdas unless its magscale line says otherwise, and
# Magic drops that line when every coordinate of a cell is a whole lambda.
# Coordinates come back in internal units either way.
proc devices::shapes {path} {
    lassign [tech lambda] lambda_units internal_units
    set numerator $internal_units
    set denominator $lambda_units
    set found [dict create]
    set layer ""
    set channel [open $path r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> scale_up scale_down]} {
            set numerator [expr {$internal_units * $scale_up}]
            set denominator [expr {$lambda_units * $scale_down}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [lmap value [list $x1 $y1 $x2 $y2] {
                expr {$value * $numerator / $denominator}
            }]
        }
    }
    close $channel
    return $found
}

proc devices::bounds {rectangles} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach rectangle $rectangles {
        lassign $rectangle a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Device cell

# Draw (or reuse) the cell for a kind, finger width, length and finger count,
# with the gate contacts on the top or bottom side, and return its geometry:
# the source and drain contact columns from left to right, the gate contacts,
# the channel, the diffusion and the extent of everything drawn.
proc devices::cell {kind finger length count side endcap} {
    variable cells
    variable folder
    variable prefix
    set key [list $kind $finger $length $count $side]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }

    # Generate and save
    set parameters [list w $finger l $length m 1 nf $count guard 0 \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}] \
        viasrc 0 viadrn 0 viagate 0 doports 0]

    # The generator names a cell by a hash of its parameters. Refuse a name
    # that is already taken, since the generator would draw over that cell.
    set taken [lmap geometry [dict values $cells] {dict get $geometry cell}]
    set name [magic::gencell_makecell sg13g2::sg13_lv_$kind {*}$parameters]
    if {$prefix ne ""} {
        cellname rename $name $prefix$name
        set name $prefix$name
    }
    if {$name in $taken} {
        error "the generator named two different $kind cells $name"
    }
    cellname filepath $name $folder
    writeall force $name
    set shapes [devices::shapes [file join $folder $name.mag]]

    # Contact columns
    set contact [dict get {nmos ndiffc pmos pdiffc} $kind]
    set columns {}
    foreach rectangle [lsort -integer -index 0 [dict get $shapes $contact]] {
        lassign $rectangle x1 y1 x2 y2
        lappend columns [dict create x [expr {($x1 + $x2) / 2}] \
            x1 [expr {$x1 - $endcap}] x2 [expr {$x2 + $endcap}] y1 $y1 y2 $y2]
    }
    if {[llength $columns] != $count + 1} {
        error "cell $name has [llength $columns] contact columns for $count fingers"
    }

    # Gate contacts
    set gates {}
    foreach rectangle [lsort -integer -index 0 [dict get $shapes polycont]] {
        lassign $rectangle x1 y1 x2 y2
        lappend gates [list [expr {$x1 - $endcap}] $y1 [expr {$x2 + $endcap}] $y2]
    }
    if {[llength $gates] != $count} {
        error "cell $name has [llength $gates] gate contacts for $count fingers"
    }

    # Outlines
    set gate [dict get {nmos nmos pmos pmos} $kind]
    set diffusion [dict get {nmos ndiff pmos pdiff} $kind]
    set channel [devices::bounds [dict get $shapes $gate]]
    set active [devices::bounds [concat [dict get $shapes $diffusion] \
        [dict get $shapes $gate] [dict get $shapes $contact]]]
    set drawn {}
    foreach layer [list $diffusion $gate $contact poly polycont metal1] {
        if {[dict exists $shapes $layer]} {
            lappend drawn {*}[dict get $shapes $layer]
        }
    }

    set geometry [dict create cell $name columns $columns gates $gates \
        channel $channel active $active extent [devices::bounds $drawn]]
    dict set cells $key $geometry
    return $geometry
}
