# Gate network test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source gen/network.tcl
source gen/verilog.tcl
source tests/check.tcl
fconfigure stdout -buffering line

# Run folder
set run [file join /tmp test_network.[pid]]
file delete -force $run
file mkdir $run
puts "test_network: run folder $run"

# Units that a network puts on a node from the plates whose net matches
proc units {network node pattern} {
    set halves 0
    foreach plate [dict get $network plates] {
        if {[dict get $plate node] eq $node && [string match $pattern [dict get $plate net]]} {
            incr halves [dict get $plate halves]
        }
    }
    return [expr {$halves / 2.0}]
}

# Units that the capacitors draw between a node and a net, a half unit as 0.5
proc drawn_units {network node net} {
    set units 0.0
    foreach capacitor [dict get $network capacitors] {
        if {[dict get $capacitor top] eq $node && [dict get $capacitor bottom] eq $net} {
            set units [expr {$units + ([dict get $capacitor kind] eq "half" ? 0.5 : 1.0)}]
        }
    }
    return $units
}

# Network arithmetic
puts "test_network: network arithmetic"

# Each case gives, for I1 and then I2, the units of the inputs, of ONE and of
# the balance to VSS.
set arithmetic_cases {
    crtl_tg_maj3 {1 1 1}     2 {3 0 0}     {0 1.5 1.5}
    crtl_tg_and4 {1 1 1 1}   4 {4 0 0}     {0 3.5 0.5}
    tg_nor2      {-1 -1}     0 {0 0.5 1.5} {2 0 0}
    tg_nand2     {-1 -1}    -1 {0 1.5 0.5} {2 0 0}
    tg_mixed     {2 -1 1}    2 {3 0 0}     {1 1.5 0.5}
    tg_inhibit   {1 -2 -1}   1 {1 0 2.5}   {3 0.5 0}
}
foreach {name weights threshold first second} $arithmetic_cases {
    set label "$name (weights $weights, threshold $threshold)"
    if {[catch {network::gate $name $weights $threshold} network]} {
        check "$label is accepted" 0 "(error '$network')"
        continue
    }
    foreach node {I1 I2} expected [list $first $second] {
        set found [lmap pattern {PA* ONE VSS} {units $network $node $pattern}]
        set same [expr {[llength $found] == 3}]
        foreach value $found wanted $expected {
            set same [expr {$same && abs($value - $wanted) < 1e-9}]
        }
        lassign $expected inputs one balance
        check "$label: $node holds $inputs units of inputs, $one of ONE and $balance of balance" $same \
            "(found $found)"
    }

    # Check both nodes against the larger one
    set largest [format %g [expr {max([tcl::mathop::+ {*}$first], [tcl::mathop::+ {*}$second])}]]
    check "$label: both nodes hold $largest units" \
        [expr {[units $network I1 *] == $largest && [units $network I2 *] == $largest
            && [dict get $network largest] == $largest}] \
        "(I1 [units $network I1 *], I2 [units $network I2 *], largest [dict get $network largest])"

    # Find each input's plate on the node of its sign
    set wrong {}
    set index 0
    foreach weight $weights {
        set plate ""
        foreach candidate [dict get $network plates] {
            if {[dict get $candidate net] eq "PA$index"} {
                set plate $candidate
            }
        }
        set node [expr {$weight > 0 ? "I1" : "I2"}]
        if {$plate eq "" || [dict get $plate input] ne "A$index" || [dict get $plate node] ne $node
                || [dict get $plate halves] != 2 * abs($weight)} {
            lappend wrong "A$index ($plate)"
        }
        incr index
    }
    check "$label: every input's plate is on the node of its sign with its weight" \
        [expr {[llength $wrong] == 0}] "([join $wrong {; }])"

    # Compare the capacitors with the plates
    set wrong {}
    foreach plate [dict get $network plates] {
        set node [dict get $plate node]
        set net [dict get $plate net]
        if {[drawn_units $network $node $net] != [dict get $plate halves] / 2.0} {
            lappend wrong "$node to $net draws [drawn_units $network $node $net] units"
        }
    }
    foreach capacitor [dict get $network capacitors] {
        set side [dict get $network [expr {[dict get $capacitor kind] eq "half" ? "half_side" : "unit_side"}]]
        if {[dict get $capacitor side] != $side} {
            lappend wrong "[dict get $capacitor name] has side [dict get $capacitor side]"
        }
    }
    check "$label: the capacitors draw the plates' units" [expr {[llength $wrong] == 0}] "([join $wrong {; }])"
}

# Unit size of maj3
puts "test_network: unit size of crtl_tg_maj3"

# C_load is crtl_core's 52 fF on I1 and 4 fF of riser and top plate, 56 fF.
# Cu = 0.5 * 56 / ((1.08 - 0.5) * 3) = 28 / 1.74 = 16.092 fF. The kit's
# cap_cmim holds 1.5 fF/um2 and 0.04 fF/um of edge, so a square of side s
# holds 1.5 s^2 + 0.16 s, which is 16.092 fF at s = 3.223 um.
set hand_unit_ff [expr {0.5 * 56.0 / ((1.08 - 0.5) * 3)}]
set mim_ff_per_um2 1.5
set mim_ff_per_um 0.04
set grid 0.005
set network [network::gate crtl_tg_maj3 {1 1 1} 2]
proc mim {side} {
    return [expr {$::mim_ff_per_um2 * $side * $side + 4 * $::mim_ff_per_um * $side}]
}

check "C_load is the 56 fF of the hand calculation" \
    [expr {abs($::network::core_load_ff + $::network::wiring_ff - 56.0) < 1e-9}] \
    "(core_load_ff $::network::core_load_ff, wiring_ff $::network::wiring_ff)"
check "unit of crtl_tg_maj3 is [format %.3f $hand_unit_ff] fF within 1%" \
    [near [dict get $network unit_ff] $hand_unit_ff [expr {0.01 * $hand_unit_ff}]] \
    "(unit_ff [dict get $network unit_ff])"

set unit_side [dict get $network unit_side]
set half_side [dict get $network half_side]
check "drawn unit side $unit_side um holds [format %.3f $hand_unit_ff] fF within 1%" \
    [near [mim $unit_side] $hand_unit_ff [expr {0.01 * $hand_unit_ff}]] \
    "(unit [mim $unit_side] fF)"
check "drawn half unit side $half_side um holds half the unit's capacitance within 0.5%" \
    [near [mim $half_side] [expr {[mim $unit_side] / 2}] [expr {0.005 * [mim $unit_side] / 2}]] \
    "(half unit [mim $half_side] fF, unit [mim $unit_side] fF)"
foreach {what side} [list unit $unit_side "half unit" $half_side] {
    check "$what side $side um lies on the $grid um grid" \
        [expr {abs($side / $grid - round($side / $grid)) < 1e-6}]
}

# Refusals
puts "test_network: refusals"

# Expect a refusal with the NETWORK error code of the parameter and a message
# that starts with its name and holds the reason.
proc expect_refusal {label weights threshold parameter {reason ""} {name tg_case}} {
    set code [catch {network::gate $name $weights $threshold} message options]
    set errorcode [expr {$code == 1 ? [dict get $options -errorcode] : ""}]
    check "$label is refused on $parameter" \
        [expr {$code == 1 && $errorcode eq [list NETWORK $parameter]}] \
        "(returned '$message', error code '$errorcode')"
    check "$label message names $parameter" [string match "$parameter: *$reason*" $message] \
        "(message '$message')"
}

proc expect_accepted {label weights threshold} {
    set code [catch {network::gate tg_case $weights $threshold} message]
    check "$label is accepted" [expr {$code == 0}] "(error '$message')"
}

# Use weights 1 -2 -1, whose positive weights sum to 1 and negative to 3
expect_refusal "threshold 2, above the positive sum 1 (constant 0)," {1 -2 -1} 2 threshold "constant 0"
expect_accepted "threshold 1, at the positive sum 1," {1 -2 -1} 1
expect_refusal "threshold -3, at minus the negative sum 3 (constant 1)," {1 -2 -1} -3 threshold "constant 1"
expect_accepted "threshold -2, one above minus the negative sum 3," {1 -2 -1} -2

expect_refusal "a zero weight" {1 0 1} 1 weights "zero"
expect_refusal "weight 1.5" {1 1.5 1} 2 weights "1.5"
expect_refusal "threshold 1.5" {1 1 1} 1.5 threshold "1.5"
expect_refusal "cell name Maj3" {1 1 1} 2 name "Maj3" Maj3

# Design review case R6 refuses a predicted margin, 0.5 V over twice the
# larger node's units, below 12 mV. That allows 20.8 units, so 20 inputs of
# weight 1 (12.50 mV) are the largest gate of ones, and 21 (11.90 mV) are
# refused. A 31-input gate, accepted before R6, gives 8.06 mV. The weights
# are named where they alone pass the limit, the threshold otherwise: 12
# inputs and one of weight -10 hold 12 units on I1, and threshold 12 puts
# 11.5 units of ONE beside the 10 on I2 (21.5 units, 11.63 mV), while
# threshold 11 puts 10.5 (20.5 units, 12.20 mV).
expect_accepted "20 inputs of weight 1, threshold 11 (12.50 mV)," [lrepeat 20 1] 11
expect_refusal "21 inputs of weight 1, threshold 11 (11.90 mV)," [lrepeat 21 1] 11 weights "11.90 mV"
expect_refusal "31 inputs of weight 1, threshold 16 (8.06 mV)," [lrepeat 31 1] 16 weights "below the 12 mV"
expect_accepted "12 inputs of 1 and one of -10, threshold 11 (12.20 mV)," [concat [lrepeat 12 1] -10] 11
expect_refusal "12 inputs of 1 and one of -10, threshold 12 (11.63 mV)," [concat [lrepeat 12 1] -10] 12 threshold "11.63 mV"
expect_refusal "weights 1 -21, threshold 1, 21.5 units on I2 (11.63 mV)," {1 -21} 1 weights "21.5 units"
expect_accepted "weights 1 -20, threshold 1, 20.5 units on I2 (12.20 mV)," {1 -20} 1
expect_refusal "32 inputs of weight 1, threshold 16," [lrepeat 32 1] 16 weights "32 inputs"
expect_accepted "7 inputs of weight 1, threshold 4 (maj7)," [lrepeat 7 1] 4
set network [network::gate tg_case [lrepeat 20 1] 11]
check "20 inputs of weight 1 predict a margin of 12.50 mV" [near [dict get $network margin_mv] 12.5 1e-9] \
    "(margin_mv [dict get $network margin_mv])"

# Garbled parameters
expect_refusal "an empty weight list" {} 1 weights
expect_refusal "weights '1,1'" 1,1 1 weights "1,1"
expect_refusal "weights 'x'" x 1 weights "'x'"
expect_refusal "weights '1 010 1'" {1 010 1} 2 weights "010"
expect_refusal "weights '\{1 1' with an open brace" "\{1 1" 1 weights
expect_refusal "threshold 'x'" {1 1 1} x threshold "'x'"
expect_refusal "threshold '010'" {1 1 1} 010 threshold "010"
expect_refusal "an empty threshold" {1 1 1} "" threshold "''"

# Generator command line
puts "test_network: generator command line"

# Run gen/sumweigh into an empty folder and return its exit status and output
proc generate {folder arguments} {
    file mkdir $folder
    set code [catch {exec tclsh gen/sumweigh {*}$arguments -out $folder 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set errorcode [dict get $options -errorcode]
    if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
        return [list [lindex $errorcode 2] $output]
    }
    return [list -1 $output]
}

proc folder_entries {folder} {
    set entries {}
    foreach path [glob -nocomplain -directory $folder -types hidden *] {
        if {[file tail $path] ni {. ..}} {
            lappend entries [file tail $path]
        }
    }
    return [concat $entries [lmap path [glob -nocomplain -directory $folder *] {file tail $path}]]
}

# Each case gives its arguments, the exit status (any for a non-zero one)
# and a text that the message must hold.
set command_cases {
    "name Maj3"          {gate Maj3 -weights "1 1 1" -threshold 2}                   any "name:"
    "weights 1 0 1"      {gate tg_case -weights "1 0 1" -threshold 1}                any "weights:"
    "threshold 4 of maj3" {gate crtl_tg_maj3 -weights "1 1 1" -threshold 4}          any "threshold:"
    "view gds"           {gate crtl_tg_maj3 -weights "1 1 1" -threshold 2 -views "schematic gds"} any "views:"
    "unknown option -wieghts" {gate crtl_tg_maj3 -wieghts "1 1 1" -threshold 2}      2   "-wieghts"
    "missing -threshold" {gate crtl_tg_maj3 -weights "1 1 1"}                        2   "threshold:"
    "a folder without crtl_core's symbol" {gate crtl_tg_maj3 -weights "1 1 1" -threshold 2 -views schematic} any "crtl_core.sym is missing"
}
set index 0
foreach {label arguments expected text} $command_cases {
    set folder [file join $run generate [incr index]]
    lassign [generate $folder $arguments] status output
    if {$expected eq "any"} {
        check "generator on $label exits non-zero" [expr {$status > 0}] "(status $status, output '$output')"
    } else {
        check "generator on $label exits with $expected" [expr {$status == $expected}] \
            "(status $status, output '$output')"
    }
    check "generator on $label says '$text'" [expr {[string first $text $output] >= 0}] "(output '$output')"
    set entries [folder_entries $folder]
    check "generator on $label writes nothing" [expr {[llength $entries] == 0}] "(found $entries)"
}

# Verilog model
puts "test_network: Verilog model"

# Read the module name, ports, signed weight of each input and the threshold
# from a model's text. A model without a threshold line is an error.
proc model_terms {text} {
    if {![regexp -line {^module (\w+) \(([^)]*)\);$} $text -> module ports]} {
        error "no module line"
    }
    set weights {}
    foreach {-> sign weight input} [regexp -all -inline -line {^\s*sum = sum ([+-]) (\d+) \* (\w+);$} $text] {
        if {[dict exists $weights $input]} {
            error "input $input is summed twice"
        }
        dict set weights $input [expr {$sign eq "-" ? -$weight : $weight}]
    }
    set thresholds [regexp -all -inline -line {^\s*state <= \(sum >= (-?\d+)\);$} $text]
    if {[llength $thresholds] != 2} {
        error "[expr {[llength $thresholds] / 2}] threshold lines, expected one"
    }
    return [dict create module $module ports [split [string map {" " ""} $ports] ,] \
        weights $weights threshold [lindex $thresholds 1]]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set yosys [auto_execok yosys]
set model_cases {
    crtl_tg_maj3 {1 1 1}  2 {A0 1 A1 1 A2 1}
    tg_mixed     {2 -1 1} 2 {A0 2 A1 -1 A2 1}
    tg_nand2     {-1 -1} -1 {A0 -1 A1 -1}
}
foreach {name weights threshold expected} $model_cases {
    set path [file join $run verilog $name.v]
    verilog::write [network::gate $name $weights $threshold] "tests/test_network.tcl" $path
    if {[catch {model_terms [read_text $path]} terms]} {
        check "model of $name states its sum and threshold" 0 "($terms)"
        continue
    }
    set ports [concat [dict keys $expected] E Y YB]
    check "model of $name is module $name with ports $ports" \
        [expr {[dict get $terms module] eq $name && [dict get $terms ports] eq $ports}] \
        "(module [dict get $terms module], ports [dict get $terms ports])"
    check "model of $name sums $expected" [expr {[dict get $terms weights] eq $expected}] \
        "(sums [dict get $terms weights])"
    check "model of $name compares the sum with $threshold" \
        [expr {[dict get $terms threshold] eq $threshold}] "(threshold [dict get $terms threshold])"

    if {$yosys eq ""} {
        check "yosys reads the model of $name" 0 "(yosys is not on the PATH)"
        continue
    }
    set code [catch {exec {*}$yosys -q -p "read_verilog $path" 2>@1} output]
    check "yosys reads the model of $name" [expr {$code == 0}] "(output '$output')"
}

# Models with the timing of two corners

# Two Liberty files of crtl_tg_maj3 whose windows differ: the typical
# corner's inputs may change until 0.05 ns and again from 0.2 ns after E, the
# slow corner's until 0.1 ns and again from 0.35 ns. The model takes the
# typical corner's delays, the first file's, and its inputs at 0.15 ns.
source char/liberty.tcl
puts "test_network: models from two corners"
proc corner_library {corner setup hold delay} {
    set table [lrepeat 3 [lrepeat 3 $delay]]
    set arcs [dict create cell_rise $table rise_transition $table cell_fall $table fall_transition $table]
    set constraints {}
    foreach input {A0 A1 A2} {
        dict set constraints $input [dict create setup $setup hold $hold]
    }
    set record [dict create name crtl_tg_maj3 area 100 inputs {A0 A1 A2} \
        function [liberty::function {A0 A1 A2} {1 1 1} 2] leakage {A0&A1&A2&E&Y&!YB 1e8} \
        capacitance {E {0.03 0.03} A0 {0.002 0.002} A1 {0.002 0.002} A2 {0.002 0.002}} pulse {high 0.6 low 0.5} \
        energy {E {0.4 0.1} A0 {E {0.02 0.02} !E {0.002 0.002}} A1 {E {0.02 0.02} !E {0.002 0.002}} \
            A2 {E {0.02 0.02} !E {0.002 0.002}}} \
        constraints $constraints arcs [dict create Y $arcs YB $arcs]]
    return [liberty::text sumweigh_$corner [dict create name $corner vdd 1.2 temp 25 slews {0.02 0.1 0.3} \
        loads {0.001 0.01 0.04}] [list $record] tests/test_network.tcl]
}
file mkdir [file join $run corners]
foreach {name setup hold delay} {typical {-0.01 -0.05} {0.25 0.2} 0.9 slow {-0.1 -0.02} {0.35 0.4} 1.5 late {-0.3 -0.3} {0.4 0.4} 1.5} {
    set channel [open [file join $run corners $name.lib] w]
    puts -nonewline $channel [corner_library $name $setup $hold $delay]
    close $channel
}
set libraries [lmap name {typical slow} {file join $run corners $name.lib}]
lassign [generate [file join $run corners both] [list gate crtl_tg_maj3 -weights "1 1 1" -threshold 2 -views verilog \
    -liberty $libraries]] status output
set path [file join $run corners both verilog crtl_tg_maj3.v]
set text [expr {[file exists $path] ? [read_text $path] : ""}]
check "a model from two corners is written" [expr {$status == 0 && $text ne ""}] "(status $status, output '$output')"
check "the model from two corners takes its inputs at 0.150 ns" [string match "*begin\n        #0.150;\n*" $text] "(wrote '$text')"
check "the model from two corners has the first corner's delays" [string match "*(E => Y) = (0.900, 0.900);*" $text] \
    "(wrote '$text')"
lassign [generate [file join $run corners reversed] [list gate crtl_tg_maj3 -weights "1 1 1" -threshold 2 -views verilog \
    -liberty [lreverse $libraries]]] status output
set path [file join $run corners reversed verilog crtl_tg_maj3.v]
set text [expr {[file exists $path] ? [read_text $path] : ""}]
check "with the slow corner first, the model takes its inputs at the same 0.150 ns and the slow delays" \
    [expr {[string match "*#0.150;*" $text] && [string match "*(E => Y) = (1.500, 1.500);*" $text]}] "(wrote '$text')"
lassign [generate [file join $run corners missed] [list gate crtl_tg_maj3 -weights "1 1 1" -threshold 2 -views verilog \
    -liberty [list [lindex $libraries 0] [file join $run corners late.lib]]]] status output
check "corners whose windows miss each other are refused" \
    [expr {$status > 0 && [string match "*no instant after E*" $output] \
        && ![file exists [file join $run corners missed verilog crtl_tg_maj3.v]]}] "(status $status, output '$output')"
if {$yosys ne ""} {
    set code [catch {exec {*}$yosys -q -p "read_verilog [file join $run corners both verilog crtl_tg_maj3.v]" 2>@1} output]
    check "yosys reads the model that waits after E" [expr {$code == 0}] "(output '$output')"
} else {
    check "yosys reads the model that waits after E" 0 "(yosys is not on the PATH)"
}

# Garbled models
set text [read_text [file join $run verilog crtl_tg_maj3.v]]
set code [catch {model_terms [regsub -line {^\s*state <= \(sum >= .*$} $text ""]} message]
check "model without its threshold line is refused" [expr {$code == 1}] "(returned '$message')"
set truncated [file join $run verilog truncated.v]
set channel [open $truncated w]
puts -nonewline $channel [string range $text 0 [expr {[string first "endmodule" $text] - 1}]]
close $channel
if {$yosys eq ""} {
    check "yosys refuses a model without endmodule" 0 "(yosys is not on the PATH)"
} else {
    set code [catch {exec {*}$yosys -q -p "read_verilog $truncated" 2>@1} output]
    check "yosys refuses a model without endmodule" [expr {$code == 1}] "(output '$output')"
}

# Unit count of crtl_tg_and4 by hand
puts "test_network: unit count of crtl_tg_and4 by hand"

# By the architecture's gate rules, weights 1 1 1 1 put one unit for each
# input on I1, 4 units. Threshold 4 puts 4 - 1/2 = 3.5 units of ONE on I2,
# and I2 takes half a unit to VSS to match I1's 4. The unit for 4 units,
# 0.5 * 56 / ((1.08 - 0.5) * 4) = 12.07 fF, is above the smallest unit of
# 7.6 fF, so neither node takes ground units. That is 8 units in 9
# capacitors, 4 whole ones on I1 and 3 whole ones and 2 halves on I2.
set hand_count {
    I1 {units 4 whole 4 halves 0}
    I2 {units 4 whole 3 halves 2}
}
set hand_total 8
set hand_drawn {I1 {PA0 1 PA1 1 PA2 1 PA3 1} I2 {ONE 3.5 VSS 0.5}}

if {[catch {network::gate crtl_tg_and4 {1 1 1 1} 4} network]} {
    check "crtl_tg_and4 by hand: the network is made" 0 "(error '$network')"
} else {
    check "crtl_tg_and4 by hand: units_total is $hand_total" \
        [expr {[dict get $network units_total] == $hand_total}] "(units_total [dict get $network units_total])"
    check "crtl_tg_and4 by hand: no ground units" \
        [expr {[dict get $network ground_units] == 0}] "(ground_units [dict get $network ground_units])"

    # Count the capacitors of each node, a half unit as 0.5
    set found [dict create]
    set elsewhere {}
    foreach capacitor [dict get $network capacitors] {
        set node [dict get $capacitor top]
        if {$node ni {I1 I2}} {
            lappend elsewhere [dict get $capacitor name]
            continue
        }
        set kind [expr {[dict get $capacitor kind] eq "half" ? "halves" : "whole"}]
        foreach {field step} [list $kind 1 units [expr {$kind eq "halves" ? 0.5 : 1}]] {
            set value [expr {[dict exists $found $node $field] ? [dict get $found $node $field] : 0}]
            dict set found $node $field [expr {$value + $step}]
        }
    }
    check "crtl_tg_and4 by hand: every capacitor has I1 or I2 as its top" \
        [expr {[llength $elsewhere] == 0}] "(elsewhere $elsewhere)"

    set total 0
    dict for {node expected} $hand_count {
        foreach field {units whole halves} what {units "capacitors of a whole unit" "capacitors of a half unit"} {
            set value [expr {[dict exists $found $node $field] ? [dict get $found $node $field] : 0}]
            check "crtl_tg_and4 by hand: $node holds [dict get $expected $field] $what" \
                [expr {$value == [dict get $expected $field]}] "(found $value)"
        }
        set total [expr {$total + ([dict exists $found $node units] ? [dict get $found $node units] : 0)}]
    }
    check "crtl_tg_and4 by hand: the capacitors add up to $hand_total units" \
        [expr {$total == $hand_total}] "(found $total)"

    # Check each node's units by the net of their bottom plate
    dict for {node nets} $hand_drawn {
        dict for {net units} $nets {
            set value [drawn_units $network $node $net]
            check "crtl_tg_and4 by hand: $node draws $units of its units from $net" \
                [expr {$value == $units}] "(found $value)"
        }
    }
}

# Grid and width rounding
puts "test_network: grid and width rounding"

# A value already on the 5 nm grid stays as it is, and one just above moves
# up a step.
foreach {value expected} {1.54 1.540 4.745 4.745 3.0 3.000 1.541 1.545 4.7451 4.750 0.001 0.005} {
    check "on_grid $value is $expected" [expr {[network::on_grid $value] eq $expected}] \
        "(returned [network::on_grid $value])"
}

# network::width rounds to 0.2 um and never goes below 0.4 um. 0.29 would
# round to 0.2 and 0.3 and 0.31 to 0.4. 1.09 rounds down to 1.00 and 1.11
# up to 1.20, and 1.10, half way, up.
foreach {value expected} {0.29 0.40 0.3 0.40 0.31 0.40 1.09 1.00 1.11 1.20 1.1 1.20 7.5 7.60 2.48 2.40} {
    check "width $value is $expected" [expr {[network::width $value] eq $expected}] \
        "(returned [network::width $value])"
}

# Predicted margin
foreach {largest millivolts} {7 35.714 20 12.5 15 16.667} {
    check "a larger node of $largest units predicts $millivolts mV" \
        [near [expr {1000 * [network::margin $largest]}] $millivolts 0.001]
}
check "20.5 units pass R6 at 12.20 mV" [expr {[catch {network::check_margin 20.5 weights}] == 0}]
expect_error "21 units fail R6 at 11.90 mV, naming the parameter" {network::check_margin 21 inputs} "inputs: 21 units*11.90 mV"

# Plate drivers of crtl_tg_maj3 by hand
puts "test_network: drivers of crtl_tg_maj3 by hand"

# The unit of 16.092 fF takes the MIM of 3.225 um on the grid above it,
# 1.5 * 3.225^2 + 0.16 * 3.225 = 16.117 fF. An input's plate carries one
# unit and 3 fF of wiring, 19.117 fF, so its PMOS is 0.2 * 19.117 = 3.82,
# rounded to 3.80 um in 2 fingers, and its NMOS 0.08 * 19.117 = 1.53,
# rounded to 1.60 um. ONE carries 1.5 units and 3 fF, 27.18 fF: PMOS 5.44
# to 5.40 um in 3 fingers and NMOS 2.17 to 2.20 um.
# NE drives 3 * (3.8 + 1.6) + 5.4 + 2.2 = 23.8 um of gate, so its NMOS is
# 23.8 / 12 = 1.98, rounded to 2.00 um, and its PMOS 4.00 um in 2 fingers.
set network [network::gate crtl_tg_maj3 {1 1 1} 2]
check "maj3 unit side is 3.225 um" [expr {[dict get $network unit_side] == 3.225}] "(unit_side [dict get $network unit_side])"
set hand_devices {
    MD0N1 {nmos 1.60 0.13 1 PA0 NA0 VSS VSS}
    MD0N2 {nmos 1.60 0.13 1 PA0 NE VSS VSS}
    MD0P1 {pmos 3.80 0.13 2 DA0 NA0 VDD VDD}
    MD0P2 {pmos 3.80 0.13 2 PA0 NE DA0 VDD}
    MDON1 {nmos 2.20 0.13 1 ONE VSS VSS VSS}
    MDON2 {nmos 2.20 0.13 1 ONE NE VSS VSS}
    MDOP1 {pmos 5.40 0.13 3 DAO VSS VDD VDD}
    MDOP2 {pmos 5.40 0.13 3 ONE NE DAO VDD}
    MEN   {nmos 2.00 0.13 1 NE E VSS VSS}
    MEP   {pmos 4.00 0.13 2 NE E VDD VDD}
}
set records [dict create]
foreach record [dict get $network devices] {
    dict set records [lindex $record 0] [lrange $record 1 end]
}
dict for {name expected} $hand_devices {
    set found [expr {[dict exists $records $name] ? [dict get $records $name] : "none"}]
    check "maj3 $name is {$expected}" [expr {$found eq $expected}] "(found {$found})"
}
set drivers [lsort [lmap name [dict keys $records] {expr {[string match MDO* $name] ? $name : [continue]}}]]
check "maj3 ONE is driven by MDON1, MDON2, MDOP1 and MDOP2 alone" [expr {$drivers eq {MDON1 MDON2 MDOP1 MDOP2}}] \
    "(found $drivers)"

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
