# Row cell layout test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/check.tcl
source gen/layout/devices.tcl
fconfigure stdout -buffering line

set cases [file join $root tests cases row_layout]
set run [file join /tmp test_row_layout.[pid]]
file delete -force $run
file mkdir $run
puts "test_row_layout: run folder $run"

# Draw a row cell from a network file and return the exit status and the output
proc draw {name network} {
    global run
    set folder [file join $run $name]
    file mkdir $folder
    set ::env(SUMWEIGH_OUT) $folder
    set code [catch {exec gen/layout/run_magic.sh $name row $network 2>@1} output]
    unset ::env(SUMWEIGH_OUT)
    set log [file join $folder mag $name.log]
    if {[file readable $log]} {
        set channel [open $log]
        append output \n [read $channel]
        close $channel
    }
    return [list $code $output]
}

# LEF reader

# Returns a dict of the macro's header statements, its pins with their
# uses and rectangles by layer, and its obstruction rectangles by layer.
proc read_lef {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set lef [dict create header {} pins {} obstructions {}]
    set pin ""
    set section ""
    set layer ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^(CLASS|SITE|SYMMETRY|SIZE) (.*) ;$} $line -> key value]} {
            dict set lef header $key $value
        } elseif {[regexp {^PIN (\S+)$} $line -> pin]} {
            set section pin
            dict set lef pins $pin [dict create use "" rectangles {}]
        } elseif {[regexp {^USE (\S+) ;$} $line -> use] && $section eq "pin"} {
            dict set lef pins $pin use $use
        } elseif {[regexp {^(ANTENNA(?:GATE|DIFF)AREA) (\S+) ;$} $line -> key value] && $section eq "pin"} {
            dict set lef pins $pin $key $value
        } elseif {$line eq "OBS"} {
            set section obstructions
        } elseif {[regexp {^LAYER (\S+) ;$} $line -> layer]} {
            continue
        } elseif {[regexp {^RECT (\S+) (\S+) (\S+) (\S+) ;$} $line -> x1 y1 x2 y2]} {
            set rectangle [list $x1 $y1 $x2 $y2]
            if {$section eq "pin"} {
                set list [dict get $lef pins $pin rectangles]
                dict set lef pins $pin rectangles [linsert $list end [list $layer $rectangle]]
            } elseif {$section eq "obstructions"} {
                set list [expr {[dict exists $lef obstructions $layer] ? [dict get $lef obstructions $layer] : {}}]
                dict set lef obstructions $layer [linsert $list end $rectangle]
            } else {
                error "RECT outside a PIN or OBS: $line"
            }
        } elseif {[regexp {^END (\S+)$} $line -> what] && $what eq $pin} {
            set section ""
        }
    }
    return $lef
}

# Least distance of a rectangle from the four sides of the cell
proc clearance {rectangle width height} {
    lassign $rectangle x1 y1 x2 y2
    return [format %.3f [expr {min($x1, $y1, $width - $x2, $height - $y2)}]]
}

# Shared finger counts

# The bands hold NMOS fingers up to 0.96 um and PMOS fingers up to 1.24 um.
puts "test_row_layout: finger counts that an NMOS and a PMOS share"
set nmos [dict create width 4.00 fingers 2]
set pmos [dict create width 8.00 fingers 4]
check "4/8 um shares 8 fingers in the template's bands" \
    [expr {[devices::shared_fingers $nmos $pmos 0.96 1.24 0.15 0.01] == 8}]
check "4/8 um shares 8 fingers with the PMOS band at exactly 1.00 um" \
    [expr {[devices::shared_fingers $nmos $pmos 0.96 1.00 0.15 0.01] == 8}]
check "4/8 um shares 10 fingers with the PMOS band at 0.99 um" \
    [expr {[devices::shared_fingers $nmos $pmos 0.96 0.99 0.15 0.01] == 10}]
check "8/4 um in the other order shares the same 10 fingers" \
    [expr {[devices::shared_fingers $pmos $nmos 0.99 0.96 0.15 0.01] == 10}]
check "no count is shared when the narrower device falls below the least finger" \
    [expr {[devices::shared_fingers [dict create width 0.30 fingers 1] [dict create width 8.00 fingers 1] \
        0.96 1.24 0.15 0.01] eq ""}]
check "the schematic's larger count is the least that is tried" \
    [expr {[devices::shared_fingers [dict create width 1.50 fingers 4] [dict create width 3.00 fingers 1] \
        0.96 1.24 0.15 0.01] == 5}]

# enbuf_x2
puts "test_row_layout: drawing enbuf_x2"
lassign [draw enbuf_x2 gen/enbuf_x2.tcl] code output
check "enbuf_x2 is drawn" [expr {$code == 0}] "(output: [string range $output end-400 end])"
check "enbuf_x2 is placed in one row" [regexp {enbuf_x2: placed in 1 rows} $output]
check "enbuf_x2 has no Magic DRC error" [regexp {enbuf_x2: Magic finds 0 DRC errors} $output]
set lef_path [file join $run enbuf_x2 lef enbuf_x2.lef]
check "enbuf_x2 writes its LEF" [file exists $lef_path]

if {[file exists $lef_path]} {
    set lef [read_lef $lef_path]
    set header [dict get $lef header]
    check "LEF says CLASS CORE" [expr {[dict get $header CLASS] eq "CORE"}]
    check "LEF says SITE CoreSite" [expr {[dict get $header SITE] eq "CoreSite"}]
    check "LEF says SYMMETRY X Y" [expr {[dict get $header SYMMETRY] eq "X Y"}]
    lassign [dict get $header SIZE] width - height
    check "height is one row of 3.78 um" [expr {abs($height - 3.78) < 1e-6}]
    set sites [expr {$width / 0.48}]
    check "width $width um is a whole number of sites" [expr {abs($sites - round($sites)) < 1e-6}]

    # Rails
    foreach {supply use low} {VSS GROUND -0.22 VDD POWER 3.56} {
        set pin [dict get $lef pins $supply]
        check "$supply has USE $use" [expr {[dict get $pin use] eq $use}]
        set across 0
        foreach entry [dict get $pin rectangles] {
            lassign $entry layer rectangle
            lassign $rectangle x1 y1 x2 y2
            if {$layer eq "Metal1" && $x1 == 0 && abs($x2 - $width) < 1e-6 && abs($y1 - $low) < 1e-6} {
                set across 1
            }
        }
        check "$supply is a Metal1 rail across the whole width, centred on its boundary" $across
    }

    # Signal pins clear of every side, by half the Metal2 spacing at least
    foreach pin {A E EB} {
        check "pin $pin is in the LEF" [dict exists $lef pins $pin]
        if {![dict exists $lef pins $pin]} {
            continue
        }
        set least Inf
        foreach entry [dict get $lef pins $pin rectangles] {
            lassign $entry layer rectangle
            set least [expr {min($least, [clearance $rectangle $width $height])}]
        }
        check "pin $pin stays 0.105 um or more inside every side ($least um)" \
            [expr {$least >= 0.105 - 1e-6}]
    }

    # Antenna areas

    # The gate area of A is the sum of W L over the gates on A in the network.
    # The diffusion of E and of EB, by hand: each output pair has 8 fingers
    # and 9 contact columns, of which 5 are drains, the 2 outer ones 0.34 um
    # long and the 3 inner ones 0.38 um, under 1.0 um PMOS and 0.5 um NMOS
    # fingers, so (2 * 0.34 + 3 * 0.38) * 1.5 = 2.73 um2.
    namespace eval network [list source gen/enbuf_x2.tcl]
    set gate_area 0.0
    foreach record $network::enbuf_x2::devices {
        lassign $record - - device_width length - - gate
        if {$gate eq "A"} {
            set gate_area [expr {$gate_area + $device_width * $length}]
        }
    }
    set given [expr {[dict exists $lef pins A ANTENNAGATEAREA] ? [dict get $lef pins A ANTENNAGATEAREA] : ""}]
    check "A's ANTENNAGATEAREA '$given' is the network's [format %.3f $gate_area] um2" \
        [expr {$given ne "" && abs($given - $gate_area) < 0.001}]
    foreach pin {E EB} {
        set given [expr {[dict exists $lef pins $pin ANTENNADIFFAREA] ? [dict get $lef pins $pin ANTENNADIFFAREA] : ""}]
        check "$pin's ANTENNADIFFAREA '$given' is the hand count of 2.73 um2" \
            [expr {$given ne "" && abs($given - 2.73) < 0.001}]
    }

    # Metal2 clear of the power grid's via pads on the rails
    source gen/template.tcl
    set keep [expr {$::template::rail_via_pad_reach + 0.21}]
    set nearest Inf
    foreach pin {A E EB} {
        if {[dict exists $lef pins $pin]} {
            foreach entry [dict get $lef pins $pin rectangles] {
                lassign $entry layer rectangle
                if {$layer eq "Metal2"} {
                    lassign $rectangle - y1 - y2
                    set nearest [expr {min($nearest, $y1, $height - $y2)}]
                }
            }
        }
    }
    if {[dict exists $lef obstructions Metal2]} {
        foreach rectangle [dict get $lef obstructions Metal2] {
            lassign $rectangle - y1 - y2
            set nearest [expr {min($nearest, $y1, $height - $y2)}]
        }
    }
    check "every Metal2 stays [format %.3f $keep] um or more from the rails' boundaries ($nearest um)" \
        [expr {$nearest >= $keep - 1e-6}]

    # Obstructions of the router's own wires
    set least Inf
    foreach layer {Metal2 Metal3 Metal4} {
        if {[dict exists $lef obstructions $layer]} {
            foreach rectangle [dict get $lef obstructions $layer] {
                set least [expr {min($least, [clearance $rectangle $width $height])}]
            }
        }
    }
    check "every Metal2 to Metal4 obstruction stays 0.105 um or more inside ($least um)" \
        [expr {$least >= 0.105 - 1e-6}]
}

# Refused networks
foreach {name pattern} {
    row_garbled {has 8 fields, not 9}
    row_no_vss {has no VSS pin}
    row_island {a row cell has no NWell island, so its PMOS bulk must be VDD}
    row_misnamed {defines no row_misnamed::pins}
} {
    puts "test_row_layout: drawing $name"
    lassign [draw $name [file join $cases $name.tcl]] code output
    check "$name is refused" [expr {$code != 0}] "(exit status 0)"
    check "$name's refusal says '$pattern'" [string match "*$pattern*" $output] \
        "(output: [string range $output 0 400])"
    check "$name writes no GDS" [expr {![file exists [file join $run $name gds $name.gds]]}]
}
puts "test_row_layout: drawing row_unused_input"
lassign [draw row_unused_input [file join $cases row_unused_input.tcl]] code output
check "row_unused_input is refused" [expr {$code != 0}] "(exit status 0)"
check "row_unused_input's refusal says that B has no gate area" \
    [string match "*gives pin B no ANTENNAGATEAREA*" $output] "(output: [string range $output 0 400])"
check "row_unused_input writes no LEF" \
    [expr {![file exists [file join $run row_unused_input lef row_unused_input.lef]]}]

puts "test_row_layout: drawing a network file that does not exist"
lassign [draw row_missing [file join $cases row_missing.tcl]] code output
check "a missing network file is refused" [expr {$code != 0}] "(exit status 0)"
check "the refusal names the network file" [string match "*names no readable network file*" $output] \
    "(output: [string range $output 0 400])"

# Routing among kit cells
if {[file exists $lef_path]} {
    puts "test_row_layout: routing three enbuf_x2 among kit cells in OpenROAD"
    set folder [file join $run route]
    file mkdir $folder
    file copy [file join $cases route_top.v] $folder
    set ::env(ROW_LEF) $lef_path
    cd $folder
    set code [catch {exec openroad -exit -no_init [file join $cases route.tcl] >& route.log} message]
    cd $root
    set channel [open [file join $folder route.log]]
    set log [read $channel]
    close $channel
    check "OpenROAD finishes the route" [expr {$code == 0 && [string match "*route: done*" $log]}] \
        "(status $code, log [string range $log end-400 end])"
    check "enbuf_x2 is placed both upright and flipped" \
        [expr {[regexp {placed u\d enbuf_x2 R0} $log] && [regexp {placed u\d enbuf_x2 MX} $log]}]
    set report [file join $folder route_drc.rpt]
    check "the detailed route leaves no violation" \
        [expr {[file exists $report] && [file size $report] == 0 && [string match "*Complete detail routing*" $log]}] \
        "(see $report)"
}

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
