# Schematic writer test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source gen/schematic.tcl
source gen/network.tcl
source tests/check.tcl
fconfigure stdout -buffering line

# Run folder
set run [file join /tmp test_schematic.[pid]]
file delete -force $run
file mkdir $run
puts "test_schematic: run folder $run"

# Case files

proc write_network {name pins devices} {
    global run
    set folder [file join $run cases $name]
    file mkdir $folder
    set path [file join $folder crtl_core.tcl]
    set channel [open $path w]
    puts $channel "namespace eval crtl_core {"
    puts $channel "    variable pins [list $pins]"
    puts $channel "    variable devices {"
    foreach record $devices {
        puts $channel "        [list $record]"
    }
    puts $channel "    }"
    puts $channel "}"
    close $channel
    return $path
}

proc folder_contents {folder} {
    set contents {}
    foreach path [lsort [glob -nocomplain -directory $folder *]] {
        set channel [open $path r]
        lappend contents [file tail $path] [read $channel]
        close $channel
    }
    return $contents
}

# Run the writer on a case and expect a message that names the device,
# with the views already in the output folder left as they were.
proc expect_failure {label network expected} {
    global run
    set output [file join $run keep]
    set before [folder_contents $output]
    set code [catch {schematic::write_views $network $output} message]
    set after [folder_contents $output]
    check "$label fails" [expr {$code == 1}] "(returned '$message')"
    check "$label names $expected" [string match "*$expected*" $message] "(message '$message')"
    check "$label writes nothing" [expr {$before eq $after}]
}

proc expect_success {label network} {
    global run
    set output [file join $run cases [file tail [file dirname $network]] views]
    set code [catch {schematic::write_views $network $output} message]
    check "$label passes" [expr {$code == 0 && [file isfile [file join $output crtl_core.sch]]}] \
        "(error '$message')"
}

proc replace_field {record field value} {
    set index [lsearch $schematic::fields $field]
    return [lreplace $record $index $index $value]
}

proc number_of {text} {
    if {![regexp {^([0-9.eE+-]+)u$} $text -> value] || ![string is double -strict $value]} {
        return ""
    }
    return $value
}

# Network
set network gen/crtl_core.tcl
lassign [schematic::load_network $network] cell pins devices
puts "test_schematic: $cell has [llength $devices] devices and pins $pins"

# Views of the network
set views [file join $run views]
check "writer runs on $network" [expr {![catch {schematic::write_views $network $views} message]}] $message
proc read_text {path} {
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

foreach view {sch sym} {
    set fresh [read_text [file join $views $cell.$view]]
    set committed [file join xschem $cell.$view]
    check "committed $committed matches the network" \
        [expr {$fresh ne "" && $fresh eq [read_text $committed]}] \
        "(run make, then make views)"
}

# Netlist from xschem
puts "test_schematic: netlisting with xschem"
set netlist_folder [file join $run netlist]
set code [catch {exec -ignorestderr sh gen/netlist.sh -o $netlist_folder [file join $views $cell.sch]} output]
set netlist [file join $netlist_folder $cell.spice]
check "netlist step runs" [expr {$code == 0 && [file isfile $netlist]}] $output

set subckt ""
set lines {}
if {[file isfile $netlist]} {
    set channel [open $netlist r]
    foreach line [split [read $channel] \n] {
        if {[string match -nocase ".subckt *" $line]} {
            set subckt [lrange $line 1 end]
        } elseif {[string match X* $line]} {
            dict set lines [string range [lindex $line 0] 1 end] $line
        }
    }
    close $channel
}
check "subcircuit $cell has ports $pins" [expr {$subckt eq [list $cell {*}$pins]}] "(found '$subckt')"

# Every record in the netlist
set models {nmos sg13_lv_nmos pmos sg13_lv_pmos}
set missing {}
set wrong {}
foreach record $devices {
    lassign $record name kind width length fingers drain gate source bulk
    if {![dict exists $lines $name]} {
        lappend missing $name
        continue
    }
    set line [dict get $lines $name]
    set terms [lrange $line 1 4]
    set parameters {}
    foreach word [lrange $line 6 end] {
        lassign [split $word =] key value
        dict set parameters $key $value
    }
    set ok [expr {$terms eq [list $drain $gate $source $bulk]
        && [lindex $line 5] eq [dict get $models $kind]
        && [dict exists $parameters w] && [dict exists $parameters l]
        && [dict exists $parameters ng] && [dict exists $parameters m]}]
    if {$ok} {
        set w [number_of [dict get $parameters w]]
        set l [number_of [dict get $parameters l]]
        set ok [expr {$w ne "" && $l ne ""
            && abs($w - $width) < 1e-9 && abs($l - $length) < 1e-9
            && [dict get $parameters ng] == $fingers && [dict get $parameters m] == 1}]
    }
    if {!$ok} {
        lappend wrong "$name ($line)"
    }
}
set extra [lmap name [dict keys $lines] {
    expr {[lsearch -index 0 $devices $name] < 0 ? $name : [continue]}
}]
check "netlist holds every device" [expr {[llength $missing] == 0}] "(missing $missing)"
check "netlist nets and sizes match the records" [expr {[llength $wrong] == 0}] "([join $wrong {; }])"
check "netlist holds no other device" [expr {[llength $extra] == 0}] "(extra $extra)"

# Placement
set placed [lindex [schematic::place [schematic::mos_instances $cell $devices]] 0]
set positions [lsort -unique [lmap instance $placed {list [dict get $instance x] [dict get $instance y]}]]
check "every device has its own place" [expr {[llength $positions] == [llength $devices]}]

set pmos {MP1 pmos 1.0 0.13 1 Y A VDD VDD}
set nmos {MN1 nmos 1.0 0.13 1 Y A VSS VSS}
foreach order [list [list $pmos $nmos] [list $nmos $pmos]] {
    set rows {}
    foreach instance [lindex [schematic::place [schematic::mos_instances order $order]] 0] {
        dict set rows [dict get $instance name] [dict get $instance y]
    }
    check "PMOS above NMOS with [lindex $order 0 0] first" \
        [expr {[dict get $rows MP1] < [dict get $rows MN1]}]
}

# Garbled and bad records
puts "test_schematic: bad records"
file mkdir [file join $run keep]
schematic::write_views $network [file join $run keep]

set first [lindex $devices 0]
set second [lindex $devices 1]
set third [lindex $devices 2]
set rest [lrange $devices 3 end]
set name1 [lindex $first 0]
set name2 [lindex $second 0]
set name3 [lindex $third 0]

expect_failure "missing field" \
    [write_network missing_field $pins [list $first [lrange $second 0 end-1] $third {*}$rest]] $name2
expect_failure "width not a number" \
    [write_network width_text $pins [list $first [replace_field $second width 2.0x] $third {*}$rest]] $name2
expect_failure "length not a number" \
    [write_network length_text $pins [list $first $second [replace_field $third length {}] {*}$rest]] $name3
expect_failure "fingers not whole" \
    [write_network fingers_fraction $pins [list [replace_field $first fingers 1.5] $second $third {*}$rest]] $name1
expect_failure "unknown kind" \
    [write_network kind_unknown $pins [list $first [replace_field $second kind xmos] $third {*}$rest]] $name2
expect_failure "bad net name" \
    [write_network net_name $pins [list $first $second [replace_field $third gate 1N] {*}$rest]] $name3
expect_failure "device twice" \
    [write_network device_twice $pins [list $first $second $third $second {*}$rest]] $name2
expect_failure "missing network file" [file join $run cases none crtl_core.tcl] "does not exist"
expect_failure "network without devices" [write_network no_devices $pins {}] "no devices"

# Limits, at and just past
puts "test_schematic: size limits"
set limit_cases {
    finger_width_at   {pmos 0.15 0.13 1 pass}
    finger_width_past {pmos 0.149 0.13 1 fail}
    two_fingers_at    {nmos 0.30 0.13 2 pass}
    two_fingers_past  {nmos 0.299 0.13 2 fail}
    length_at         {nmos 0.15 0.13 1 pass}
    length_past       {nmos 0.15 0.129 1 fail}
    fingers_zero      {nmos 0.15 0.13 0 fail}
}
foreach {label values} $limit_cases {
    lassign $values kind width length fingers expected
    set record [list MLIMIT $kind $width $length $fingers Y A VSS VSS]
    set path [write_network $label $pins [list $first $record]]
    if {$expected eq "pass"} {
        expect_success $label $path
    } else {
        expect_failure $label $path MLIMIT
    }
}

# Command line
puts "test_schematic: command line"
set path [write_network command_line $pins [list [replace_field $first width wide]]]
set output [file join $run cases command_line views]
set code [catch {exec tclsh gen/schematic.tcl $path $output} message]
check "command line exits non-zero on a bad record" [expr {$code == 1}]
check "command line names $name1" [string match "*$name1*" $message] "(message '$message')"
check "command line writes nothing" [expr {![file exists $output]}]

# Netlist step on broken input
puts "test_schematic: netlist step on broken input"
set broken [file join $run broken]
file mkdir $broken
set text [read_text [file join $views $cell.sch]]
set channel [open [file join $broken $cell.sch] w]
puts -nonewline $channel [string map {sg13_lv_nmos.sym sg13_lv_nokit.sym} $text]
close $channel
file copy -force [file join $views $cell.sym] [file join $broken $cell.sym]
set code [catch {exec sh gen/netlist.sh -o $broken [file join $broken $cell.sch] 2>@1} output]
check "netlist step fails on a missing kit symbol" \
    [expr {$code == 1 && [string match "*sg13_lv_nokit*" $output]}] "(output '$output')"
set lone [file join $run lone]
file mkdir $lone
file copy -force [file join $views $cell.sch] [file join $lone $cell.sch]
set code [catch {exec sh gen/netlist.sh -o $lone [file join $lone $cell.sch] 2>@1} output]
check "netlist step fails without the cell's own symbol" \
    [expr {$code == 1 && [string match "*$cell.sym does not exist*" $output]}] "(output '$output')"
set code [catch {exec sh gen/netlist.sh -o $broken [file join $broken none.sch] 2>@1} output]
check "netlist step fails on a missing schematic" [expr {$code == 1}] "(output '$output')"

# Gate records
puts "test_schematic: gate records"
set gate [network::gate crtl_tg_maj3 {1 1 1} 2]
set gate_cell [dict get $gate name]
set gate_capacitors [lmap record [dict get $gate capacitors] {
    list [dict get $record name] [dict get $record side] [dict get $record top] [dict get $record bottom]
}]
set gate_subcells [dict get $gate instances]

# Write the gate into its own folder, which holds crtl_core's committed views
# for the subcell's symbol and for the netlist of the hierarchy.
proc write_gate {label capacitors subcells} {
    global run gate gate_cell
    set folder [file join $run gates $label]
    file mkdir $folder
    foreach view {sch sym} {
        file copy -force [file join xschem crtl_core.$view] $folder
    }
    set before [folder_contents $folder]
    set code [catch {schematic::write_cell $gate_cell [dict get $gate pins] [dict get $gate devices] \
        $capacitors $subcells tests/test_schematic.tcl $folder} message]
    return [list $code $message $folder $before]
}

proc expect_gate_failure {label capacitors subcells expected} {
    lassign [write_gate $label $capacitors $subcells] code message folder before
    check "$label fails" [expr {$code == 1}] "(returned '$message')"
    check "$label names $expected" [string match "*$expected*" $message] "(message '$message')"
    check "$label writes nothing" [expr {$before eq [folder_contents $folder]}]
}

# Put a side into the half unit of ONE
proc with_side {side} {
    global gate_capacitors
    set index [lsearch -index 0 $gate_capacitors CONE_2]
    return [lreplace $gate_capacitors $index $index [lreplace [lindex $gate_capacitors $index] 1 1 $side]]
}
check "crtl_tg_maj3 has the half unit CONE_2" [expr {[lsearch -index 0 $gate_capacitors CONE_2] >= 0}]
expect_gate_failure "capacitor side 0" [with_side 0] $gate_subcells CONE_2
expect_gate_failure "capacitor side 2.32u" [with_side 2.32u] $gate_subcells CONE_2
expect_gate_failure "subcell with an odd pin list" $gate_capacitors \
    {{xcore crtl_core {I1 I1 I2 I2 E E D D DB DB VDD VDD VSS}}} xcore

lassign [write_gate good $gate_capacitors $gate_subcells] code message folder
set schematic [file join $folder $gate_cell.sch]
check "gate crtl_tg_maj3 passes" [expr {$code == 0 && [file isfile $schematic]}] "(error '$message')"

# Pin centres of a symbol, read from its B 5 boxes
proc symbol_pins {path} {
    set pins {}
    foreach {-> x0 y0 x1 y1 pin} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} [read_text $path]] {
        dict set pins $pin [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    return $pins
}

proc point {x y} {
    return [format "%.3f %.3f" $x $y]
}

# Net of each wire end in the schematic, and its instances of a symbol
set text [read_text $schematic]
set ends {}
foreach {-> x0 y0 x1 y1 net} [regexp -all -inline -line {^N (\S+) (\S+) (\S+) (\S+) \{lab=(\w+)\}$} $text] {
    dict set ends [point $x0 $y0] $net
    dict set ends [point $x1 $y1] $net
}
proc instances_of {text symbol} {
    set found {}
    set pattern [format {\nC \{%s\} (\S+) (\S+) (\S+) (\S+) \{name=(\w+)\n([^\}]*)\}} [string map {. \\.} $symbol]]
    foreach {-> x y rotation flip name attributes} [regexp -all -inline $pattern $text] {
        set pairs {}
        foreach line [split [string trim $attributes] \n] {
            lassign [split $line =] key value
            dict set pairs $key $value
        }
        lappend found [dict create name $name x $x y $y turned [expr {$rotation != 0 || $flip != 0}] \
            attributes $pairs]
    }
    return $found
}

# Nets that a placed instance's pins meet, in pin order
proc pin_nets {instance pins} {
    global ends
    set nets {}
    dict for {pin centre} $pins {
        set end [point [expr {[dict get $instance x] + [lindex $centre 0]}] \
            [expr {[dict get $instance y] + [lindex $centre 1]}]]
        lappend nets $pin [expr {[dict exists $ends $end] ? [dict get $ends $end] : "none"}]
    }
    return $nets
}

set kit_symbols [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem]
set mim_pins [symbol_pins [file join $kit_symbols sg13g2_pr cap_cmim.sym]]
set mims [instances_of $text sg13g2_pr/cap_cmim.sym]
check "kit's cap_cmim has pins c0 and c1" [expr {[lsort [dict keys $mim_pins]] eq {c0 c1}}] "(pins $mim_pins)"
check "gate schematic holds [llength $gate_capacitors] cap_cmim, one for each MIM" \
    [expr {[lsort [lmap mim $mims {dict get $mim name}]] eq [lsort [lmap record $gate_capacitors {lindex $record 0}]]}] \
    "(found [lmap mim $mims {dict get $mim name}])"
set wrong {}
foreach record $gate_capacitors {
    lassign $record name side top bottom
    set mim [lsearch -inline -index 1 $mims $name]
    if {$mim eq ""} {
        continue
    }
    set nets [pin_nets $mim $mim_pins]
    set attributes [dict get $mim attributes]
    set sized [expr {[dict exists $attributes w] && [dict exists $attributes l]
        && [near [string trimright [dict get $attributes w] u] $side 1e-9]
        && [near [string trimright [dict get $attributes l] u] $side 1e-9]}]
    if {[dict get $mim turned] || [dict get $nets c0] ne $top || [dict get $nets c1] ne $bottom || !$sized} {
        lappend wrong "$name ($nets, $attributes)"
    }
}
check "every cap_cmim has its top plate on c0, its bottom plate on c1 and its side" \
    [expr {[llength $wrong] == 0}] "([join $wrong {; }])"

set cores [instances_of $text crtl_core.sym]
set core_pins {I1 I1 I2 I2 E E D D DB DB VDD VDD VSS VSS}
check "gate schematic holds one crtl_core" [expr {[llength $cores] == 1}] "(found [llength $cores])"
if {[llength $cores] == 1} {
    set nets [pin_nets [lindex $cores 0] [symbol_pins [file join $folder crtl_core.sym]]]
    check "crtl_core joins $core_pins" [expr {[lsort -stride 2 $nets] eq [lsort -stride 2 $core_pins]}] \
        "(joins $nets)"
}

# Netlist of the gate
puts "test_schematic: netlisting crtl_tg_maj3 with xschem"
set code [catch {exec -ignorestderr sh gen/netlist.sh -o $folder $schematic} output]
set netlist [file join $folder $gate_cell.spice]
check "gate netlist step runs" [expr {$code == 0 && [file isfile $netlist]}] $output
set body {}
if {[file isfile $netlist]} {
    regexp "\n\\.subckt $gate_cell \[^\n\]*\n(.*?)\n\\.ends" [read_text $netlist] -> body
}
set lines [split $body \n]
set found [lsearch -all -inline $lines "* cap_cmim *"]
set wrong {}
foreach record $gate_capacitors {
    lassign $record name side top bottom
    set line [lsearch -all -inline $found "X$name *"]
    if {[llength $line] != 1 || ![regexp {^X\w+ (\w+) (\w+) cap_cmim w=(\S+)u l=(\S+)u m=1$} [lindex $line 0] -> c0 c1 w l]
            || $c0 ne $top || $c1 ne $bottom || ![near $w $side 1e-9] || ![near $l $side 1e-9]} {
        lappend wrong "$name ($line)"
    }
}
check "gate netlist has each MIM from its top plate to its bottom plate with its side" \
    [expr {[llength $wrong] == 0 && [llength $found] == [llength $gate_capacitors]}] \
    "([join $wrong {; }]; [llength $found] cap_cmim lines)"
set found [lsearch -all -inline $lines "* crtl_core"]
check "gate netlist has one crtl_core on I1 I2 E D DB VDD VSS" \
    [expr {$found eq [list "xcore I1 I2 E D DB VDD VSS crtl_core"]}] "(found $found)"

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
