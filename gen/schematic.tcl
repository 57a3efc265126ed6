# xschem schematic writer

package require Tcl 8.6

namespace eval schematic {
    variable header "xschem version=3.4.7 file_version=1.2"
    variable writer gen/schematic.tcl

    # Kit symbols and the smallest sizes the kit draws and models. The models clamp
    # a finger narrower than 0.15 um up to that width, so the schematic would
    # simulate a device that the layout does not have.
    variable kinds {
        pmos {symbol sg13g2_pr/sg13_lv_pmos.sym model sg13_lv_pmos rank 0 finger_width 0.15 length 0.13}
        nmos {symbol sg13g2_pr/sg13_lv_nmos.sym model sg13_lv_nmos rank 1 finger_width 0.15 length 0.13}
    }
    variable fields {name kind width length fingers drain gate source bulk}

    # Grid of the drawing, in xschem units
    variable pitch_x 320
    variable pitch_y 200
    variable port_pitch 40
    variable port_margin 200
    variable stub 20

    # Run a stub to the right past the size text that the kit's symbols print
    # there, so that a bulk label stays readable.
    variable stub_right 60
}

proc schematic::fail {message} {
    return -code error -errorcode {SCHEMATIC INPUT} $message
}

# Kit and project symbols

proc schematic::kit_library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit's xschem symbols cannot be found"
    }
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]
    if {![file isdirectory $library]} {
        fail "no xschem library for ihp-sg13g2 at $library"
    }
    return $library
}

proc schematic::find_symbol {symbol search} {
    foreach folder $search {
        set path [file join $folder $symbol]
        if {[file isfile $path]} {
            return $path
        }
    }
    fail "symbol $symbol is in none of: [join $search {, }]"
}

# Return the pins of a symbol in file order, with their centres and the
# bounding box of the pins and the drawn lines.
proc schematic::read_symbol {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set pins {}
    set xs {}
    set ys {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $line -> x0 y0 x1 y1 attributes]} {
            if {![regexp {(?:^|\s)name=(\S+)} $attributes -> pin]} {
                continue
            }
            set x [expr {($x0 + $x1) / 2.0}]
            set y [expr {($y0 + $y1) / 2.0}]
            dict set pins $pin [list $x $y]
            lappend xs $x
            lappend ys $y
        } elseif {[regexp {^L \d+ (\S+) (\S+) (\S+) (\S+) } $line -> x0 y0 x1 y1]} {
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    if {[dict size $pins] == 0} {
        fail "symbol $path has no pins"
    }

    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return [dict create pins $pins \
        box [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]]
}

# Network records

proc schematic::is_net {name} {
    return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]
}

# Check every record and return one instance per device. Nothing is written
# by this step, so a bad record stops the writer before any file changes.
proc schematic::mos_instances {cell devices} {
    variable kinds
    variable fields

    set instances {}
    set seen {}
    foreach record $devices {
        set name [lindex $record 0]
        if {$name eq ""} {
            fail "$cell: a device record has no name: {$record}"
        }
        if {[llength $record] != [llength $fields]} {
            fail "$cell: device $name has [llength $record] fields, expected\
                [llength $fields] ($fields)"
        }
        lassign $record name kind width length fingers drain gate source bulk

        if {![is_net $name]} {
            fail "$cell: device name '$name' is not a plain identifier"
        }
        if {[dict exists $seen $name]} {
            fail "$cell: device $name appears twice"
        }
        dict set seen $name 1

        if {![dict exists $kinds $kind]} {
            fail "$cell: device $name has kind '$kind', expected one of: [dict keys $kinds]"
        }
        set limits [dict get $kinds $kind]

        foreach field {width length} value [list $width $length] {
            if {![string is double -strict $value]} {
                fail "$cell: device $name has $field '$value', which is not a number"
            }
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            fail "$cell: device $name has fingers '$fingers', expected a whole number of 1 or more"
        }
        if {$width / $fingers < [dict get $limits finger_width] - 1e-9} {
            fail "$cell: device $name has [format %g $width] um in $fingers fingers,\
                below [dict get $limits finger_width] um a finger"
        }
        if {$length < [dict get $limits length] - 1e-9} {
            fail "$cell: device $name has length [format %g $length] um,\
                below [dict get $limits length] um"
        }
        foreach field {drain gate source bulk} net [list $drain $gate $source $bulk] {
            if {![is_net $net]} {
                fail "$cell: device $name has $field net '$net', which is not a plain identifier"
            }
        }

        # Write the total width: the kit's models divide w by ng for each finger.
        lappend instances [dict create \
            name $name \
            symbol [dict get $limits symbol] \
            rank [dict get $limits rank] \
            attributes [list \
                l [number $length]u \
                w [number $width]u \
                ng $fingers \
                m 1 \
                model [dict get $limits model] \
                spiceprefix X] \
            nets [dict create D $drain G $gate S $source B $bulk]]
    }
    if {[llength $instances] == 0} {
        fail "$cell: the network has no devices"
    }
    return $instances
}

# MIM capacitors, one record each: name, side of the square in um, top plate
# net and bottom plate net. The kit's cap_cmim takes the top plate on c0.
proc schematic::capacitor_instances {cell capacitors} {
    set instances {}
    foreach record $capacitors {
        if {[llength $record] != 4} {
            fail "$cell: capacitor record {$record} has [llength $record] fields, expected 4 (name side top bottom)"
        }
        lassign $record name side top bottom
        if {![is_net $name]} {
            fail "$cell: capacitor name '$name' is not a plain identifier"
        }
        if {![string is double -strict $side] || $side <= 0} {
            fail "$cell: capacitor $name has side '$side', expected a positive number of um"
        }
        foreach field {top bottom} net [list $top $bottom] {
            if {![is_net $net]} {
                fail "$cell: capacitor $name has $field net '$net', which is not a plain identifier"
            }
        }
        lappend instances [dict create \
            name $name \
            symbol sg13g2_pr/cap_cmim.sym \
            rank 2 \
            attributes [list model cap_cmim w [number $side]u l [number $side]u m 1 spiceprefix X] \
            nets [dict create c0 $top c1 $bottom]]
    }
    return $instances
}

# Subcells, one record each: instance name, cell, and pairs of its pin and
# the net it joins. The cell's own symbol must lie in the output folder.
proc schematic::subcell_instances {cell records} {
    set instances {}
    foreach record $records {
        if {[llength $record] != 3} {
            fail "$cell: subcell record {$record} has [llength $record] fields, expected 3 (name cell pins)"
        }
        lassign $record name subcell pins
        if {![is_net $name] || ![is_net $subcell]} {
            fail "$cell: subcell record {$record} has a name that is not a plain identifier"
        }
        if {[catch {dict size $pins}]} {
            fail "$cell: subcell $name has pins '$pins', expected pairs of pin and net"
        }
        lappend instances [dict create name $name symbol $subcell.sym rank 3 attributes {} nets $pins]
    }
    return $instances
}

# Name a port's direction as the pin table of the sumweigh architecture,
# section Cells, does: supplies are inout, results are outputs and every
# other pin is an input. A pin that reaches transistor drains and sources
# only, as an enable driver's E and EB do, is an output too.
proc schematic::direction {port} {
    variable driven
    if {$port in {VDD VSS}} {
        return inout
    }
    if {$port in {D DB Y YB} || [regexp {^S[0-9]+$} $port] || $port in $driven} {
        return out
    }
    return in
}

proc schematic::driven_ports {ports devices} {
    variable fields
    set gates {}
    set diffusions {}
    foreach record $devices {
        foreach field $fields value $record {
            if {$field eq "gate"} {
                lappend gates $value
            } elseif {$field in {drain source}} {
                lappend diffusions $value
            }
        }
    }
    return [lmap port $ports {expr {$port in $diffusions && $port ni $gates ? $port : [continue]}}]
}

proc schematic::check_ports {cell ports instances} {
    if {[llength $ports] == 0} {
        fail "$cell: the network has no pins"
    }
    set seen {}
    foreach port $ports {
        if {![is_net $port]} {
            fail "$cell: pin '$port' is not a plain identifier"
        }
        if {[dict exists $seen $port]} {
            fail "$cell: pin $port appears twice"
        }
        dict set seen $port 1
    }

    # Report pins that no device uses yet
    set used {}
    foreach instance $instances {
        foreach net [dict values [dict get $instance nets]] {
            dict set used $net 1
        }
    }
    foreach port $ports {
        if {![dict exists $used $port]} {
            puts "schematic: note: $cell pin $port joins no device"
        }
    }
}

# Placement

# Put the symbols on a grid of rows, one group of rows for each kind in the
# order of their rank (PMOS above NMOS), and the devices of a kind in record order.
proc schematic::place {instances} {
    variable pitch_x
    variable pitch_y

    set columns [expr {max(1, int(ceil(sqrt([llength $instances]))))}]
    set ordered [lsort -integer -index 1 [lmap instance $instances {
        list $instance [dict get $instance rank]
    }]]

    set placed {}
    set row -1
    set column $columns
    set rank ""
    foreach pair $ordered {
        lassign $pair instance
        if {$column == $columns || [dict get $instance rank] ne $rank} {
            incr row
            set column 0
            set rank [dict get $instance rank]
        }
        dict set instance x [expr {$column * $pitch_x}]
        dict set instance y [expr {$row * $pitch_y}]
        lappend placed $instance
        incr column
    }
    return [list $placed $columns]
}

# Choose the way a pin's stub leaves the symbol: straight out of the side of
# the box that the pin lies on, vertical where a pin sits on a corner.
proc schematic::stub_direction {pin box} {
    lassign $pin x y
    lassign $box x0 y0 x1 y1
    set half_width [expr {max(($x1 - $x0) / 2.0, 1e-9)}]
    set half_height [expr {max(($y1 - $y0) / 2.0, 1e-9)}]
    set dx [expr {($x - ($x0 + $x1) / 2.0) / $half_width}]
    set dy [expr {($y - ($y0 + $y1) / 2.0) / $half_height}]
    if {abs($dy) >= abs($dx)} {
        return [expr {$dy < 0 ? "up" : "down"}]
    }
    return [expr {$dx < 0 ? "left" : "right"}]
}

# Text of the views

proc schematic::number {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "-0" ? 0 : $text}]
}

proc schematic::attribute_block {pairs} {
    set lines {}
    foreach {key value} $pairs {
        lappend lines "$key=$value"
    }
    return "\{[join $lines \n]\n\}"
}

proc schematic::version_block {note} {
    variable header
    return "v \{$header\n* $note\n\}"
}

proc schematic::schematic_text {cell ports instances symbols source} {
    variable writer
    variable pitch_x
    variable port_pitch
    variable port_margin
    variable stub
    variable stub_right

    lassign [place $instances] placed columns

    set lines [list \
        [version_block "Generated by $writer from $source. Edit the network, not this file."] \
        "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]

    # Wires and net labels
    set wires {}
    set labels {}
    set count 0
    foreach instance $placed {
        set symbol [dict get $symbols [dict get $instance symbol]]
        set box [dict get $symbol box]
        set x [dict get $instance x]
        set y [dict get $instance y]
        dict for {pin net} [dict get $instance nets] {
            lassign [dict get $symbol pins $pin] px py
            set px [expr {$x + $px}]
            set py [expr {$y + $py}]
            set way [stub_direction [dict get $symbol pins $pin] $box]
            switch $way {
                up    {set ex $px; set ey [expr {$py - $stub}]; set flip 1}
                down  {set ex $px; set ey [expr {$py + $stub}]; set flip 1}
                left  {set ex [expr {$px - $stub}]; set ey $py; set flip 0}
                right {set ex [expr {$px + $stub_right}]; set ey $py; set flip 1}
            }
            lappend wires "N [number $px] [number $py] [number $ex] [number $ey] \{lab=$net\}"
            incr count
            lappend labels "C \{lab_pin.sym\} [number $ex] [number $ey] 0 $flip\
                \{name=l$count lab=$net\}"
        }
    }
    lappend lines {*}$wires

    # Ports, in pin order so that the subcircuit keeps it
    set left [expr {-$port_margin}]
    set right [expr {($columns - 1) * $pitch_x + $port_margin}]
    set inputs 0
    set others 0
    set index 0
    foreach port $ports {
        incr index
        switch [direction $port] {
            in {
                set symbol ipin.sym
                set px $left
                set py [expr {$inputs * $port_pitch}]
                incr inputs
            }
            out - inout {
                set symbol [expr {[direction $port] eq "out" ? "opin.sym" : "iopin.sym"}]
                set px $right
                set py [expr {$others * $port_pitch}]
                incr others
            }
        }
        lappend lines "C \{$symbol\} [number $px] [number $py] 0 0 \{name=p$index lab=$port\}"
    }

    # Devices
    foreach instance $placed {
        lappend lines "C \{[dict get $instance symbol]\} [dict get $instance x] [dict get $instance y] 0 0\
            [attribute_block [list name [dict get $instance name] {*}[dict get $instance attributes]]]"
    }
    lappend lines {*}$labels

    return "[join $lines \n]\n"
}

# Give each port a side of the symbol: inputs on the left, outputs on the
# right, and the supplies split between the top and the bottom edge.
proc schematic::symbol_sides {ports} {
    set inouts {}
    foreach port $ports {
        if {[direction $port] eq "inout"} {
            lappend inouts $port
        }
    }
    set top_count [expr {([llength $inouts] + 1) / 2}]

    set sides {}
    foreach port $ports {
        switch [direction $port] {
            in    {set side left}
            out   {set side right}
            inout {set side [expr {[lsearch $inouts $port] < $top_count ? "top" : "bottom"}]}
        }
        dict lappend sides $side $port
    }
    return $sides
}

proc schematic::symbol_text {cell ports source} {
    variable writer

    set spacing 20
    set lead 20
    set sides [symbol_sides $ports]
    foreach side {left right top bottom} {
        dict lappend sides $side
    }
    set side_count [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]])}]
    set edge_count [expr {max([llength [dict get $sides top]], [llength [dict get $sides bottom]])}]
    set w [expr {max(60, ($edge_count + 1) * $spacing)}]
    set h [expr {max(40, ($side_count + 1) * $spacing / 2)}]

    set lines [list \
        [version_block "Generated by $writer from $source. Edit the network, not this file."] \
        "G \{\}" \
        "K \{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\}" \
        "V \{\}" "S \{\}" "E \{\}" \
        "L 4 -$w -$h $w -$h \{\}" \
        "L 4 -$w $h $w $h \{\}" \
        "L 4 -$w -$h -$w $h \{\}" \
        "L 4 $w -$h $w $h \{\}"]

    # Pins in port order, so that @pinlist follows the subcircuit
    foreach port $ports {
        dict for {side members} $sides {
            set position [lsearch $members $port]
            if {$position >= 0} {
                break
            }
        }
        set offset [expr {($position - ([llength $members] - 1) / 2.0) * $spacing}]
        set label_y [number [expr {$offset - 6}]]
        set offset [number $offset]
        switch $side {
            left {
                set x [expr {-$w - $lead}]; set y $offset; set pin_direction in
                set line "L 7 $x $y -$w $y \{\}"
                set text "T \{$port\} [expr {-$w + 5}] $label_y 0 0 0.2 0.2 \{\}"
            }
            right {
                set x [expr {$w + $lead}]; set y $offset; set pin_direction out
                set line "L 7 $w $y $x $y \{\}"
                set text "T \{$port\} [expr {$w - 5}] $label_y 0 1 0.2 0.2 \{\}"
            }
            top {
                set x $offset; set y [expr {-$h - $lead}]; set pin_direction inout
                set line "L 7 $x $y $x -$h \{\}"
                set text "T \{$port\} $x [expr {-$h + 5}] 0 0 0.2 0.2 \{hcenter=true\}"
            }
            bottom {
                set x $offset; set y [expr {$h + $lead}]; set pin_direction inout
                set line "L 7 $x $h $x $y \{\}"
                set text "T \{$port\} $x [expr {$h - 17}] 0 0 0.2 0.2 \{hcenter=true\}"
            }
        }
        set box [lmap value [list [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]] {
            number $value
        }]
        lappend lines "B 5 [join $box] \{name=$port dir=$pin_direction\}" $line $text
    }
    lappend lines \
        "T \{@symname\} -$w [expr {-$h - $lead - 20}] 0 0 0.25 0.25 \{\}" \
        "T \{@name\} -$w [expr {$h + $lead + 4}] 0 0 0.25 0.25 \{\}"

    return "[join $lines \n]\n"
}

# Writer

proc schematic::load_network {path} {
    if {![file isfile $path]} {
        fail "network file $path does not exist"
    }
    set cell [file rootname [file tail $path]]
    if {[namespace exists ::$cell]} {
        namespace delete ::$cell
    }
    if {[catch {uplevel #0 [list source $path]} message]} {
        fail "network file $path does not load: $message"
    }
    foreach variable {pins devices} {
        if {![info exists ::${cell}::$variable]} {
            fail "network file $path defines no ${cell}::$variable"
        }
    }
    return [list $cell [set ::${cell}::pins] [set ::${cell}::devices]]
}

proc schematic::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Write <cell>.sch and <cell>.sym into a folder from a network file, or
# nothing if any record is bad.
proc schematic::write_views {network folder} {
    lassign [load_network $network] cell ports devices
    return [write_cell $cell $ports $devices {} {} $network $folder]
}

# Write <cell>.sch and <cell>.sym from device, capacitor and subcell records,
# or nothing if any record is bad.
proc schematic::write_cell {cell ports devices capacitors subcells source folder} {
    variable driven [driven_ports $ports $devices]
    puts "schematic: $cell from $source, [llength $devices] transistors, [llength $capacitors] capacitors,\
        [llength $subcells] subcells, [llength $ports] pins"

    set instances [concat [mos_instances $cell $devices] [capacitor_instances $cell $capacitors] \
        [subcell_instances $cell $subcells]]
    check_ports $cell $ports $instances

    # Read the pin positions of every symbol used
    set search [list [kit_library] $folder]
    set symbols {}
    foreach instance $instances {
        set symbol [dict get $instance symbol]
        if {![dict exists $symbols $symbol]} {
            dict set symbols $symbol [read_symbol [find_symbol $symbol $search]]
        }
        foreach pin [dict keys [dict get $instance nets]] {
            if {![dict exists $symbols $symbol pins $pin]} {
                fail "$cell: symbol $symbol of device [dict get $instance name] has no pin $pin"
            }
        }
    }

    set schematic [schematic_text $cell $ports $instances $symbols $source]
    set symbol [symbol_text $cell $ports $source]

    # Write both views beside their final names first, so that a failure
    # leaves the old views in place.
    file mkdir $folder
    set targets [list [file join $folder $cell.sch] $schematic [file join $folder $cell.sym] $symbol]
    if {[catch {
        foreach {path text} $targets {
            write_file $path.new $text
        }
    } message]} {
        foreach {path text} $targets {
            file delete $path.new
        }
        fail "$cell: cannot write the views into $folder: $message"
    }
    foreach {path text} $targets {
        file rename -force $path.new $path
        puts "schematic: wrote $path"
    }
    return $cell
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh gen/schematic.tcl NETWORK.tcl FOLDER"
        exit 2
    }
    fconfigure stdout -buffering line
    if {[catch {schematic::write_views {*}$argv} message]} {
        puts stderr "schematic: error: $message"
        exit 1
    }
}
