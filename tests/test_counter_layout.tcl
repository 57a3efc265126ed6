# Counter layout test

# Draws the (7,3) counter into a scratch folder, with the subcells that make
# has built, and checks what the layout script reports and writes. It also
# gives the script a network whose bands are taller than cap_share7, which
# must be drawn clean, and a network whose MIM row is wider than a
# comparator, one whose gates have different replicas, and one that does not
# exist, all of which must be refused.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/check.tcl
fconfigure stdout -buffering line
set cases [file join $root tests cases counter_layout]

set run [file join /tmp test_counter_layout.[pid]]
file delete -force $run
file mkdir $run
puts "test_counter_layout: run folder $run"

# Run a command and return its exit status and its output, with Magic's log
# where the layout script wrote one
proc run_logged {log args} {
    set code [catch {exec {*}$args 2>@1} output]
    if {[file readable $log]} {
        set channel [open $log]
        append output \n [read $channel]
        close $channel
    }
    return [list $code $output]
}

# Contents of the built subcells' .mag files, by path
proc subcell_views {} {
    set found [dict create]
    foreach path [concat [glob -nocomplain build/mag/crtl_core_slice.mag build/mag/cap_share7.mag build/mag/enbuf_x2.mag] \
            [glob -nocomplain build/mag/crtl_core_slice/*.mag build/mag/enbuf_x2/*.mag]] {
        set channel [open $path]
        dict set found $path [read $channel]
        close $channel
    }
    return $found
}

# Pin rectangles of a LEF file, {pin {x1 y1 x2 y2} ...}, and its size
proc lef_read {path} {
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
        }
        if {$pin ne "" && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x1 y1 x2 y2]} {
            dict lappend pins $pin [list $x1 $y1 $x2 $y2]
        }
    }
    set size ""
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $text -> width height
    return [dict create text $text pins $pins width $width height $height]
}

foreach needed {build/mag/crtl_core_slice.mag build/lef/crtl_core_slice.lef build/mag/cap_share7.mag
                build/lef/cap_share7.lef build/mag/enbuf_x2.mag build/lef/enbuf_x2.lef} {
    check "$needed is built" [file exists $needed] "(run make schematics layout first)"
}

# The counter of 7 inputs
set before [subcell_views]
set folder [file join $run cnt]
puts "test_counter_layout: drawing cnt73_t, the counter of 7 inputs"
lassign [run_logged [file join $folder mag cnt73_t.log] \
    tclsh gen/sumweigh counter cnt73_t -inputs 7 -out $folder -views layout] code output
check "cnt73_t is drawn" [expr {$code == 0}] "(output: [string range $output end-400 end])"
check "cnt73_t has no Magic DRC error" [regexp {cnt73_t: Magic finds 0 DRC errors} $output] \
    "(no line 'Magic finds 0 DRC errors')"
foreach view {mag/cnt73_t.mag gds/cnt73_t.gds lef/cnt73_t.lef} {
    check "cnt73_t writes $view" [file exists [file join $folder $view]]
}
check "cnt73_t writes nothing into build" [expr {![file exists build/gds/cnt73_t.gds] && ![file exists build/mag/cnt73_t.mag]}]
set after [subcell_views]
check "cnt73_t leaves the subcells' .mag files as they were" \
    [expr {[dict size $before] > 0 && $before eq $after}] "([dict size $before] files before, [dict size $after] after)"
set written [lsort [lmap path [glob -nocomplain -directory [file join $folder mag] *.mag] {file tail $path}]]
set own [lsearch -all -inline -not -glob $written cnt73_t*]
check "cnt73_t writes only its own cells beside its .mag" [expr {[llength $written] > 1 && $own eq ""}] \
    "(other cells: $own)"

# The generator's names are short hashes, so a transistor cell of the counter
# that kept its name could stand in for a subcell's of another size
set drawn [lsort [lmap path [glob -nocomplain -directory [file join $folder mag cnt73_t] *.mag] {file tail $path}]]
set unprefixed [lsearch -all -inline -not -glob $drawn cnt73_t_sg13_lv_*]
check "cnt73_t's transistor cells carry its name" [expr {[llength $drawn] > 10 && $unprefixed eq ""}] \
    "([llength $drawn] cells, without the prefix: $unprefixed)"

# Pins of the abstract
if {[file exists [file join $folder lef cnt73_t.lef]]} {
    set lef [lef_read [file join $folder lef cnt73_t.lef]]
    check "cnt73_t's abstract is a block" [regexp {CLASS BLOCK ;} [dict get $lef text]]
    set height [dict get $lef height]

    # Magic's abstract ends a pin on the top edge 0.105 um short of it, as
    # the gates' abstracts show, so a top pin may end up to 0.2 um below it.
    foreach pin {A0 A1 A2 A3 A4 A5 A6 E} {
        set top 0
        if {[dict exists $lef pins $pin]} {
            foreach rectangle [dict get $lef pins $pin] {
                set top [expr {$top || ([lindex $rectangle 3] <= $height && [lindex $rectangle 3] > $height - 0.2)}]
            }
        }
        check "$pin is on the top edge" $top
    }
    foreach pin {S0 S1 S2} {
        set bottom 0
        if {[dict exists $lef pins $pin]} {
            foreach rectangle [dict get $lef pins $pin] {
                set bottom [expr {$bottom || abs([lindex $rectangle 1]) < 1e-6}]
            }
        }
        check "$pin is on the bottom edge" $bottom
    }
    check "every pin is on Metal2 or a rail" \
        [expr {[regexp -all {LAYER Metal2 ;} [dict get $lef text]] >= 11}] "(fewer than 11 Metal2 pins)"
}

# Bands taller than cap_share7
set folder [file join $run tall]
set ::env(SUMWEIGH_OUT) $folder
puts "test_counter_layout: drawing cnt73_tall, whose control and output bands take three rows"
lassign [run_logged [file join $folder mag cnt73_tall.log] \
    gen/layout/run_magic.sh cnt73_tall counter [file join $cases cnt73_tall.tcl]] code output
check "cnt73_tall is drawn" [expr {$code == 0}] "(output: [string range $output end-400 end])"
set tier 0
foreach band {control outputs} {
    if {[regexp "cnt73_tall_$band: \\d+ devices in (\\d+) rows" $output -> rows]} {
        set tier [expr {max($tier, $rows)}]
    }
}
check "cnt73_tall's bands take an odd count of rows, more than cap_share7's two" \
    [expr {$tier > 2 && $tier % 2 == 1}] "(tallest band of $tier rows)"
check "cnt73_tall has no Magic DRC error" [regexp {cnt73_tall: Magic finds 0 DRC errors} $output] \
    "(no line 'Magic finds 0 DRC errors')"

# Check that every subcell starts on a VSS rail, an even count of 3.78 um
# rows up, in Magic's units of 5 nm at magscale 1 2
set path [file join $folder mag cnt73_tall.mag]
if {[file readable $path]} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    check "cnt73_tall.mag is at magscale 1 2" [regexp {\nmagscale 1 2\n} $text]
    set odd {}
    set uses 0
    foreach {- cell y} [regexp -all -inline {\nuse (\S+)[^\n]*\n[^\n]*\ntransform -?1 0 -?\d+ 0 -?1 (-?\d+)} $text] {
        incr uses
        if {$y % 756 != 0 || ($y / 756) % 2 != 0} {
            lappend odd $cell
        }
    }
    check "cnt73_tall places its subcells" [expr {$uses >= 10}] "($uses placed)"
    check "every subcell of cnt73_tall starts on a VSS rail" [expr {$odd eq ""}] "(off a VSS rail: $odd)"
} else {
    check "cnt73_tall writes mag/cnt73_tall.mag" 0
}

# A MIM row wider than the comparator
set folder [file join $run wide]
set ::env(SUMWEIGH_OUT) $folder
puts "test_counter_layout: drawing cnt73_wide, whose I2_s0 holds a balance MIM of 8 um"
lassign [run_logged [file join $folder mag cnt73_wide.log] \
    gen/layout/run_magic.sh cnt73_wide counter [file join $cases cnt73_wide.tcl]] code output
check "cnt73_wide is refused by the layout" [expr {$code != 0}] "(exit status 0)"
check "cnt73_wide's refusal names I2_s0, its width and the room over the comparator" \
    [regexp {the MIMs of I2_s0 need ([0-9.]+) um in a row, more than the 48.00 um over its comparator} $output -> needed] \
    "(output: [string range $output 0 400])"
# Check the width against the row by hand: ONE_s0 of half a unit (3.34 um),
# W2, W4 and W6 of two units (4.745 um) each and the 8 um balance MIM, each
# plate 1.2 um wider than its MIMs, 0.6 um between MIMs of a plate and 0.3 um
# between plates: 4.54 + 3 * 11.29 + 9.2 + 4 * 0.3 = 48.81 um
if {[info exists needed]} {
    check "the width named is the row's, 48.81 um" [near $needed 48.81 0.005] "(named $needed um)"
}
check "cnt73_wide writes no GDS" [expr {![file exists [file join $folder gds cnt73_wide.gds]]}]

# Replicas that differ between gates
set folder [file join $run odd]
set ::env(SUMWEIGH_OUT) $folder
puts "test_counter_layout: drawing cnt73_odd, whose s0 has a smaller pair replica"
lassign [run_logged [file join $folder mag cnt73_odd.log] \
    gen/layout/run_magic.sh cnt73_odd counter [file join $cases cnt73_odd.tcl]] code output
check "cnt73_odd is refused by the layout" [expr {$code != 0}] "(exit status 0)"
check "cnt73_odd's refusal names s0 and the shared replica band" \
    [regexp {the replicas of s0 differ from those of g2, and the layout draws one replica band for all} $output] \
    "(output: [string range $output 0 400])"
check "cnt73_odd writes no GDS" [expr {![file exists [file join $folder gds cnt73_odd.gds]]}]

# No network
set folder [file join $run none]
set ::env(SUMWEIGH_OUT) $folder
puts "test_counter_layout: drawing from a network file that does not exist"
lassign [run_logged [file join $folder mag cnt73_none.log] \
    gen/layout/run_magic.sh cnt73_none counter [file join $run missing.tcl]] code output
check "a missing network file is refused" \
    [expr {$code != 0 && [regexp {SUMWEIGH_NETWORK names no readable network file} $output]}] \
    "(status $code, output: [string range $output end-300 end])"
unset ::env(SUMWEIGH_OUT)

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
