# Counter network test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source gen/network.tcl
source gen/schematic.tcl
source tests/check.tcl
fconfigure stdout -buffering line

set run [file join /tmp test_counter.[pid]]
file delete -force $run
file mkdir $run
puts "test_counter: run folder $run"

# Gate of a counter by name
proc gate_of {counter name} {
    foreach gate [dict get $counter gates] {
        if {[dict get $gate name] eq $name} {
            return $gate
        }
    }
    error "no gate $name"
}

# Weight of one source on a gate, 0 where the gate has none
proc weight_of {gate source} {
    foreach pair [dict get $gate weights] {
        if {[lindex $pair 0] eq $source} {
            return [lindex $pair 1]
        }
    }
    return 0
}

# Minnick's scheme
puts "test_counter: gates of the (7,3) counter"
set counter [network::counter 7]
set names [lmap gate [dict get $counter gates] {dict get $gate name}]
check "(7,3) has gates g2 g4 g6 s0 s1" [expr {$names eq {g2 g4 g6 s0 s1}}] "(gates $names)"
foreach {name layer threshold output} {g2 1 2 "" g4 1 4 S2 g6 1 6 "" s0 2 1 S0 s1 2 2 S1} {
    set gate [gate_of $counter $name]
    check "$name is on layer $layer with threshold $threshold and output '$output'" \
        [expr {[dict get $gate layer] == $layer && [dict get $gate threshold] == $threshold \
            && [dict get $gate output] eq $output}] "(gate $gate)"
}
check "S1 = \[s - 4 g4 >= 2\]" [expr {[weight_of [gate_of $counter s1] g4] == -4 \
    && [weight_of [gate_of $counter s1] g2] == 0 && [weight_of [gate_of $counter s1] A6] == 1}]
check "S0 = \[s - 2 g2 - 2 g4 - 2 g6 >= 1\]" [expr {[lmap source {g2 g4 g6 A0} {weight_of [gate_of $counter s0] $source}] eq {-2 -2 -2 1}}]

# Every vector of the counter's function, by its own weights
proc evaluate {counter bits} {
    set values [dict create]
    foreach index [lsearch -all $bits *] {
        dict set values A$index [lindex $bits $index]
    }
    foreach gate [dict get $counter gates] {
        set sum 0
        foreach pair [dict get $gate weights] {
            incr sum [expr {[lindex $pair 1] * [dict get $values [lindex $pair 0]]}]
        }
        dict set values [dict get $gate name] [expr {$sum >= [dict get $gate threshold]}]
    }
    set result 0
    foreach gate [dict get $counter gates] {
        if {[regexp {^S([0-9]+)$} [dict get $gate output] -> bit]} {
            incr result [expr {[dict get $values [dict get $gate name]] << $bit}]
        }
    }
    return $result
}
foreach inputs {3 7 15} {
    set counter [network::counter $inputs]
    set wrong 0
    set vectors 0
    for {set s 0} {$s <= $inputs} {incr s} {

        # Ones first and ones last, since only the count matters
        foreach bits [list [concat [lrepeat $s 1] [lrepeat [expr {$inputs - $s}] 0]] \
                [concat [lrepeat [expr {$inputs - $s}] 0] [lrepeat $s 1]]] {
            incr vectors
            if {[evaluate $counter $bits] != $s} {
                incr wrong
            }
        }
    }
    check "($inputs,[dict get $counter bits]) counts every input count right ($vectors vectors)" [expr {$wrong == 0}] \
        "($wrong wrong)"
}

# Unit count by hand
puts "test_counter: unit counts by hand"

# (7,3): 7 inputs on I1; I2 of g2, g4 and g6 hold 1.5, 3.5 and 5.5 units of
# ONE; S1's holds 4 of g4 and 1.5 of ONE, and S0's 2 each of g2, g4 and g6
# and 0.5 of ONE. With balance, each of the 5 I2 nodes holds 7.
set hand [expr {7 + (1.5 + 3.5 + 5.5) + (4 + 1.5) + (2 + 2 + 2 + 0.5)}]
set counter [network::counter 7]
check "(7,3) holds $hand units without balance" [expr {[dict get $counter units] == $hand}] \
    "(units [dict get $counter units])"
check "(7,3) holds [expr {7 * 6}] units with balance" [expr {[dict get $counter balanced_units] == 42}] \
    "(balanced [dict get $counter balanced_units])"
check "(15,4) holds 107 units without balance and 165 with" \
    [expr {[dict get [network::counter 15] units] == 107 && [dict get [network::counter 15] balanced_units] == 165}]
check "(3,2) holds 7 units without balance and 9 with" \
    [expr {[dict get [network::counter 3] units] == 7 && [dict get [network::counter 3] balanced_units] == 9}]

# Unit size by hand: five gates of 52 fF of crtl_core input and 4 fF of riser
set unit [expr {0.5 * 5 * 56.0 / ((1.08 - 0.5) * 7)}]
set side [dict get $counter unit_side]
check [format "(7,3) unit of %.2f fF takes a %.3f um MIM that holds at least it" $unit $side] \
    [expr {[network::mim_ff $side] >= $unit && [network::mim_ff [expr {$side - 0.005}]] < $unit}] \
    "(MIM of $side um holds [network::mim_ff $side] fF)"

# Refusals
puts "test_counter: refusals"
proc expect_refusal {label inputs reason} {
    set code [catch {network::counter $inputs} message options]
    set errorcode [expr {$code == 1 ? [dict get $options -errorcode] : ""}]
    check "$label is refused on inputs" [expr {$code == 1 && $errorcode eq {NETWORK inputs}}] \
        "(returned '$message', error code '$errorcode')"
    check "$label message says '$reason'" [string match "inputs: *$reason*" $message] "(message '$message')"
}
expect_refusal "31 inputs" 31 "next release"
expect_refusal "5 inputs" 5 "3, 7 and 15 inputs only"
expect_refusal "0 inputs" 0 "3, 7 and 15 inputs only"
expect_refusal "inputs 'seven'" seven "'seven' is not a whole number"
expect_refusal "inputs '7.0'" 7.0 "'7.0' is not a whole number"
check "inputs '07' reads as 7" [expr {[dict get [attempt {network::counter 07}] inputs] == 7}]

# Generator
puts "test_counter: generator"
set code [catch {exec tclsh gen/sumweigh share cap_share31 -inputs 31 -out $run -views schematic 2>@1} output]
check "share of 31 inputs exits non-zero" [expr {$code == 1}] "(output '$output')"
check "its message names the next release" [string match "*refused cap_share31, nothing written*next release*" $output] \
    "(output '$output')"
check "it writes nothing" [expr {[glob -nocomplain -directory $run *] eq ""}] "(found [glob -nocomplain -directory $run *])"
set code [catch {exec tclsh gen/sumweigh share cap_share7 -out $run 2>@1} output]
check "share without -inputs is refused" [expr {$code == 1 && [string match "*inputs: not given*" $output]}] "(output '$output')"

# Shared network and its schematic
puts "test_counter: cap_share7 network and schematic"
set share [network::share cap_share7 7]
check "cap_share7 has pins A0 to A6, SUM, VDD and VSS" \
    [expr {[dict get $share pins] eq {A0 A1 A2 A3 A4 A5 A6 SUM VDD VSS}}] "(pins [dict get $share pins])"
set tops [lsort -unique [lmap capacitor [dict get $share capacitors] {dict get $capacitor top}]]
set bottoms [lmap capacitor [dict get $share capacitors] {dict get $capacitor bottom}]
check "cap_share7 has one unit from each input to SUM" \
    [expr {$tops eq "SUM" && $bottoms eq {A0 A1 A2 A3 A4 A5 A6}}] "(tops $tops, bottoms $bottoms)"
expect_error "a name with a capital fails" {network::share Cap_share7 7} "name:"

set folder [file join $run xschem]
set capacitors [lmap record [dict get $share capacitors] {
    list [dict get $record name] [dict get $record side] [dict get $record top] [dict get $record bottom]
}]
set written [attempt {schematic::write_cell cap_share7 [dict get $share pins] {} $capacitors {} test $folder \
    [dict get $share directions]}]
check "a schematic of capacitors alone is written" [expr {$written eq "cap_share7"}] "(returned '$written')"
if {[file exists [file join $folder cap_share7.sym]]} {
    set channel [open [file join $folder cap_share7.sym]]
    set symbol [read $channel]
    close $channel
    check "SUM is inout on the symbol" [string match "*name=SUM dir=inout*" $symbol]
    check "A0 is an input on the symbol" [string match "*name=A0 dir=in\}*" $symbol]
}
expect_error "a direction of no pin fails" {schematic::write_cell cap_share7 {A0 SUM VDD VSS} {} \
    {{CA0 4 SUM A0}} {} test $folder {B0 inout}} "names no pin"
expect_error "a direction that is none fails" {schematic::write_cell cap_share7 {A0 SUM VDD VSS} {} \
    {{CA0 4 SUM A0}} {} test $folder {SUM both}} "names no pin or no direction"
check "a refused direction leaves the rule by name in place" [expr {[schematic::direction SUM] eq "in"}]

# Report
puts "test_counter: unit-capacitor report"
set report [file join $run unit_capacitors.rst]
set code [catch {exec tclsh gen/sumweigh units $report 2>@1} output]
check "the report is written" [expr {$code == 0 && [file exists $report]}] "(output '$output')"
if {[file exists $report]} {
    set channel [open $report]
    set text [read $channel]
    close $channel
    check "its first line says it is generated" [string match ".. Generated by gen/sumweigh units*" $text]
    check "its (7,3) row reads 29.5 without balance, 42 with and 61 in the paper" \
        [regexp {\* - \(7,3\)\n\s+- 5\n\s+- 7\n\s+- 29.5\n\s+- 42\n\s+- 61\n} $text]
    check "its (15,4) row reads 107 without balance, 165 with and 152 in the paper" \
        [regexp {\* - \(15,4\)\n\s+- 10\n\s+- 15\n\s+- 107\n\s+- 165\n\s+- 152\n} $text]
}

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
