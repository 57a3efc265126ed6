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

# Minnick's thresholds against the architecture's Counters table
puts "test_counter: thresholds and negative weights of the Counters table"

# Each gate: threshold, output and negative weights, from the sumweigh
# architecture, section Counters
set table {
    3 {
        g2 {2 S1 {}}
        s0 {1 S0 {g2 -2}}
    }
    7 {
        g2 {2 {} {}} g4 {4 S2 {}} g6 {6 {} {}}
        s1 {2 S1 {g4 -4}}
        s0 {1 S0 {g2 -2 g4 -2 g6 -2}}
    }
    15 {
        g2 {2 {} {}} g4 {4 {} {}} g6 {6 {} {}} g8 {8 S3 {}} g10 {10 {} {}} g12 {12 {} {}} g14 {14 {} {}}
        s2 {4 S2 {g8 -8}}
        s1 {2 S1 {g4 -4 g8 -4 g12 -4}}
        s0 {1 S0 {g2 -2 g4 -2 g6 -2 g8 -2 g10 -2 g12 -2 g14 -2}}
    }
}
dict for {inputs gates} $table {
    set cell [attempt [list network::counter_cell cnt$inputs $inputs]]
    if {[string match "error: *" $cell]} {
        check "counter_cell of $inputs inputs gives a network" 0 "($cell)"
        continue
    }
    set found [dict create]
    foreach gate [dict get $cell gates] {
        set negative [concat {*}[lmap pair [dict get $gate weights] {expr {[lindex $pair 1] < 0 ? $pair : [continue]}}]]
        set ones [llength [lmap pair [dict get $gate weights] {expr {[lindex $pair 1] == 1 ? 1 : [continue]}}]]
        dict set found [dict get $gate name] [list [dict get $gate threshold] [dict get $gate output] $negative]
        check "($inputs) [dict get $gate name] takes every input with weight 1" [expr {$ones == $inputs}] "($ones)"
    }
    check "($inputs) has the table's gates" [expr {[lsort [dict keys $found]] eq [lsort [dict keys $gates]]}] \
        "(found [dict keys $found])"
    dict for {name expected} $gates {
        set value [expr {[dict exists $found $name] ? [dict get $found $name] : "none"}]
        check "($inputs) $name has threshold, output and negative weights {$expected}" \
            [expr {$value eq $expected}] "(found {$value})"
    }
}

# Units and MIMs of cnt73_s by hand
puts "test_counter: units and MIMs of cnt73_s by hand"

# The design's table: each I2 holds 7 units, its plates and the balance to
# VSS, a whole unit in one MIM and a half unit in one MIM of half the
# capacitance. g2: ONE 1.5 (2 MIMs), balance 5.5 (6). g4: ONE 3.5 (4),
# balance 3.5 (4). g6: ONE 5.5 (6), balance 1.5 (2). s1: ONE 1.5 (2), W4 4
# (4), balance 1.5 (2). s0: ONE 0.5 (1), W2, W4 and W6 2 each (2 each),
# balance 0.5 (1). That is 8 MIMs on each of 5 nodes, 40 in all.
set hand {
    g2 {ONE_g2 {1.5 2} VSS {5.5 6}}
    g4 {ONE_g4 {3.5 4} VSS {3.5 4}}
    g6 {ONE_g6 {5.5 6} VSS {1.5 2}}
    s1 {ONE_s1 {1.5 2} W4 {4 4} VSS {1.5 2}}
    s0 {ONE_s0 {0.5 1} W2 {2 2} W4 {2 2} W6 {2 2} VSS {0.5 1}}
}
set cell [network::counter_cell cnt73_s 7]
check "cnt73_s draws 40 MIMs" [expr {[llength [dict get $cell capacitors]] == 40}] \
    "([llength [dict get $cell capacitors]])"
dict for {gate plates} $hand {
    dict for {net expected} $plates {
        set units 0.0
        set count 0
        foreach record [dict get $cell capacitors] {
            if {[dict get $record top] eq "I2_$gate" && [dict get $record bottom] eq $net} {
                set units [expr {$units + ([dict get $record kind] eq "half" ? 0.5 : 1.0)}]
                incr count
            }
        }
        check "cnt73_s I2_$gate takes [lindex $expected 0] units from $net in [lindex $expected 1] MIMs" \
            [expr {$units == [lindex $expected 0] && $count == [lindex $expected 1]}] "(found $units units in $count)"
    }
}
set tops [lsort -unique [lmap record [dict get $cell capacitors] {dict get $record top}]]
check "every MIM of cnt73_s has an I2 on top" [expr {$tops eq {I2_g2 I2_g4 I2_g6 I2_s0 I2_s1}}] "(tops $tops)"
foreach record [dict get $cell capacitors] {
    set side [dict get $cell [expr {[dict get $record kind] eq "half" ? "half_side" : "unit_side"}]]
    if {[dict get $record side] != $side} {
        check "nominal MIM [dict get $record name] has the side of its kind" 0 "(side [dict get $record side])"
    }
}

# The unit: five gates of 56 fF on I1, 0.5 * 280 / (0.58 * 7) = 34.48 fF,
# takes the 4.745 um MIM, 1.5 * 4.745^2 + 0.16 * 4.745 = 34.532 fF. The
# predicted margin is 0.5 V / (2 * 7) = 35.71 mV.
check "cnt73_s unit side is 4.745 um" [expr {[dict get $cell unit_side] == 4.745}] "([dict get $cell unit_side])"
check "cnt73_s unit is 34.532 fF" [near [dict get $cell unit_ff] 34.532 0.001] "([dict get $cell unit_ff])"
check "cnt73_s predicts 35.71 mV" [near [dict get $cell margin_mv] 35.714 0.001] "([dict get $cell margin_mv])"
foreach {inputs millivolts} {3 83.333 15 16.667} {
    check "the counter of $inputs inputs predicts $millivolts mV" \
        [near [dict get [network::counter_cell c$inputs $inputs] margin_mv] $millivolts 0.001]
}

# Keys, pins and subcells that the layout and the benches read
foreach key {name inputs bits pins unit_ff unit_side half_side gates instances devices capacitors bands calibration} {
    check "cnt73_s network has key $key" [dict exists $cell $key]
}
check "cnt73_s pins are A0 to A6, E, S0 to S2, VDD and VSS" \
    [expr {[dict get $cell pins] eq {A0 A1 A2 A3 A4 A5 A6 E S0 S1 S2 VDD VSS}}] "([dict get $cell pins])"
set subcells [dict create]
foreach instance [dict get $cell instances] {
    dict set subcells [lindex $instance 0] [lrange $instance 1 2]
}
set hand_subcells {
    xshare {cap_share7 {A0 PA0 A1 PA1 A2 PA2 A3 PA3 A4 PA4 A5 PA5 A6 PA6 SUM I1 VDD VDD VSS VSS}}
    xg2 {crtl_core_slice {I1 I1 I2 I2_g2 E E R R P PLATED D D_g2 DB DB_g2 VDD VDD VSS VSS}}
    xg4 {crtl_core_slice {I1 I1 I2 I2_g4 E E R R P PLATED D D_g4 DB DB_g4 VDD VDD VSS VSS}}
    xg6 {crtl_core_slice {I1 I1 I2 I2_g6 E E R R P PLATED D D_g6 DB DB_g6 VDD VDD VSS VSS}}
    xs1 {crtl_core_slice {I1 I1 I2 I2_s1 E E2 R R P PLATED D D_s1 DB DB_s1 VDD VDD VSS VSS}}
    xs0 {crtl_core_slice {I1 I1 I2 I2_s0 E E2 R R P PLATED D D_s0 DB DB_s0 VDD VDD VSS VSS}}
    xenable {enbuf_x2 {A DONE E E2 EB EB2 VDD VDD VSS VSS}}
}
check "cnt73_s has the design's seven subcells" [expr {[lsort [dict keys $subcells]] eq [lsort [dict keys $hand_subcells]]}] \
    "([dict keys $subcells])"
dict for {instance expected} $hand_subcells {
    set found [expr {[dict exists $subcells $instance] ? [dict get $subcells $instance] : "none"}]
    check "cnt73_s $instance is {$expected}" [expr {$found eq $expected}] "(found {$found})"
}

# Every device is in one band, and every band's device exists
set names [lmap record [dict get $cell devices] {lindex $record 0}]
set banded [concat {*}[dict get $cell bands inputs]]
dict for {band members} [dict get $cell bands] {
    if {$band ne "inputs"} {
        lappend banded {*}$members
    }
}
check "cnt73_s bands hold each of its [llength $names] devices once" \
    [expr {[lsort $banded] eq [lsort $names] && [llength [lsort -unique $names]] == [llength $names]}] \
    "([llength $banded] in bands)"
check "cnt73_s bands are inputs, control, outputs and one for each I2" \
    [expr {[lsort [dict keys [dict get $cell bands]]] eq {control i2_g2 i2_g4 i2_g6 i2_s0 i2_s1 inputs outputs}}] \
    "([dict keys [dict get $cell bands]])"
check "cnt73_s inputs band has one group of 12 devices for each input" \
    [expr {[llength [dict get $cell bands inputs]] == 7 && [lsort -unique [lmap group [dict get $cell bands inputs] {llength $group}]] eq 12}]

# Device sizes by hand
puts "test_counter: device sizes of cnt73_s by hand"

# An input plate carries a unit and 3 fF, 37.532 fF: PMOS 0.2 * 37.532 =
# 7.51, rounded to 7.60 um in 4 fingers, NMOS 0.08 * 37.532 = 3.00 um.
# ONE_g4 carries 3 units and a half of 3.340 um (1.5 * 3.34^2 + 0.16 * 3.34
# = 17.268 fF), 120.863 fF, and 3 fF: PMOS 24.77 to 24.80 um in 13 fingers,
# NMOS 9.91 to 10.00 um. W4 drives 4 units on I2_s1 and 2 on I2_s0,
# 207.19 fF, and 3 fF on each: PMOS 42.64 to 42.60 um in 22 fingers, NMOS
# 17.06 to 17.00 um. PB loads 7 * (7.6 + 3.0) of input drivers and 15.4,
# 34.8, 54.0, 5.6 and 15.4 um of ONE drivers (g2, g4, g6, s0, s1), 199.4 um:
# NMOS 199.4 / 12 = 16.62 to 16.60 um, PMOS 33.20 um in 17 fingers. R loads
# MR1 and MR2 of five cores and four replica switches on each of five I2
# nodes, 30 um: NMOS 2.5 to 2.60 um (round half up), PMOS 5.20 um in 3.
# P loads PB's inverter of 49.8 um and RA's NOR3 input of 2.0 um, 51.8 um:
# NMOS 4.32 to 4.40 um and PMOS 8.80 um in 5. PD2 loads those 13.2 um, NMOS
# 1.10 um, half way between two steps, which rounds up to 1.20 um, PMOS
# 2.40 um in 2. PD1 loads 3.6 um, below the 0.5 um floor, which rounds to
# 0.60 um. W6 drives 2 units on I2_s0, 69.06 fF, and 3 fF: NMOS 5.76 to
# 5.80 um and PMOS 14.41 to 14.40 um, so WB6 loads 20.2 um and takes NMOS
# 1.68 to 1.60 um.
set hand_devices {
    MD3N1 {nmos 3.00 0.13 1 PA3 XB3 VSS VSS}
    MD3N2 {nmos 3.00 0.13 1 PA3 PB VSS VSS}
    MD3P1 {pmos 7.60 0.13 4 DA3 XB3 VDD VDD}
    MD3P2 {pmos 7.60 0.13 4 PA3 PB DA3 VDD}
    MDO_g4N1 {nmos 10.00 0.13 1 ONE_g4 VSS VSS VSS}
    MDO_g4N2 {nmos 10.00 0.13 1 ONE_g4 PB VSS VSS}
    MDO_g4P1 {pmos 24.80 0.13 13 DAO_g4 VSS VDD VDD}
    MDO_g4P2 {pmos 24.80 0.13 13 ONE_g4 PB DAO_g4 VDD}
    MW4N {nmos 17.00 0.13 1 W4 WB4 VSS VSS}
    MW4P {pmos 42.60 0.13 22 W4 WB4 VDD VDD}
    MPBN {nmos 16.60 0.13 1 PB P VSS VSS}
    MPBP {pmos 33.20 0.13 17 PB P VDD VDD}
    MPN {nmos 4.40 0.13 1 P PD2 VSS VSS}
    MPP {pmos 8.80 0.13 5 P PD2 VDD VDD}
    MPD2N {nmos 1.20 0.13 1 PD2 PD1 VSS VSS}
    MPD2P {pmos 2.40 0.13 2 PD2 PD1 VDD VDD}
    MPD1N {nmos 0.60 0.13 1 PD1 EB VSS VSS}
    MPD1P {pmos 1.20 0.13 1 PD1 EB VDD VDD}
    MRN {nmos 2.60 0.13 1 R RN VSS VSS}
    MRP {pmos 5.20 0.13 3 R RN VDD VDD}
    MEBN {nmos 1.00 0.13 1 EB E VSS VSS}
    MEBP {pmos 2.00 0.13 1 EB E VDD VDD}
    MLA5N {nmos 0.50 0.13 1 X5 EB A5 VSS}
    MLA5P {pmos 1.00 0.13 1 X5 E A5 VDD}
    MLD5N {nmos 0.50 0.13 1 X5 E XF5 VSS}
    MLD5P {pmos 1.00 0.13 1 X5 EB XF5 VDD}
    MRY_s1_4 {nmos 1.00 0.13 1 I2_s1 R VSS VSS}
    MPY_s1 {pmos 56.00 0.25 28 VDD I2_s1 VDD VDD}
    MWB6N {nmos 1.60 0.13 1 WB6 D_g6 VSS VSS}
    MW6N {nmos 5.80 0.13 1 W6 WB6 VSS VSS}
    MW6P {pmos 14.40 0.13 8 W6 WB6 VDD VDD}
    MS1N {nmos 1.00 0.13 1 S1 LB1 VSS VSS}
    MLS1N1 {nmos 0.50 0.13 1 L1 DB_s1 VSS VSS}
    MLR1N1 {nmos 0.50 0.13 1 LB1 D_s1 VSS VSS}
}
set records [dict create]
foreach record [dict get $cell devices] {
    dict set records [lindex $record 0] [lrange $record 1 end]
}
dict for {name expected} $hand_devices {
    set found [expr {[dict exists $records $name] ? [dict get $records $name] : "none"}]
    check "cnt73_s $name is {$expected}" [expr {$found eq $expected}] "(found {$found})"
}
foreach gate {g2 g4 g6 s0 s1} {
    set drivers [lsort [lmap name [dict keys $records] {expr {[string match MDO_* $name] && [string match *_$gate* $name] ? $name : [continue]}}]]
    check "ONE_$gate is driven by MDO_${gate}N1, N2, P1 and P2" \
        [expr {$drivers eq [list MDO_${gate}N1 MDO_${gate}N2 MDO_${gate}P1 MDO_${gate}P2]}] "(found $drivers)"
    check "MDO_${gate}P1 drains into DAO_$gate" [expr {[lindex [dict get $records MDO_${gate}P1] 4] eq "DAO_$gate"}]
}
check "cnt73_s has 269 transistors" [expr {[dict size $records] == 269}] "([dict size $records])"

# Control nets of the design
foreach {name gate output} {MRAN2 P RA MRWN3 W6 RW MDNN1 E DN MDONEN DN DONE MPD1N EB PD1 MPN PD2 P MC4N2 AN4 C4
        MNO4N1 W4 NO4 MNA4N1 W4 NA4 MNO4N2 DB_g4 NO4 MPLATEDBN ONE_g4 PLATEDB MPLATEDN PLATEDB PLATED
        MDECIDED2N1 D_s1 WAIT2 MSET2N1 WB4 SET2 MCLEAR2N1 DBN4 CLEAR2 MLS2N1 CLEAR2 L2 MLR2N1 SET2 LB2} {
    check "$name reads $gate and drives $output" \
        [expr {[dict exists $records $name] && [lindex [dict get $records $name] 5] eq $gate \
            && [lindex [dict get $records $name] 4] eq $output}]
}

# Calibration
puts "test_counter: calibration"
set cases [file join $root tests cases counter]
set file [network::read_calibration [file join $cases calibration_73s.tcl]]
set calibrated [attempt {network::counter_cell cnt73_s 7 [dict get $file calibration]}]
check "the case's calibration is accepted" [expr {![string match "error: *" $calibrated]}] "($calibrated)"

# ONE_g2 of 49.0 fF keeps its unit and half: the unit takes 2/3, 32.667 fF,
# and the half 1/3, 16.333 fF. By 1.5 s^2 + 0.16 s = C, the sides are
# (-0.16 + sqrt(0.0256 + 6 C)) / 3, 4.6136 and 3.2471 um, on the 5 nm grid
# 4.615 and 3.245 um, which hold 32.685 and 16.314 fF, 48.999 fF together.
# The balance keeps I1's 241.722 fF: 192.723 fF in five units of 35.041 fF
# and a half of 17.520 fF.
set hand_sides {CONE_g2_1 4.615 CONE_g2_2 3.245}
foreach record [dict get $calibrated capacitors] {
    set name [dict get $record name]
    if {[dict exists $hand_sides $name]} {
        check "calibrated $name has side [dict get $hand_sides $name] um" \
            [expr {[dict get $record side] == [dict get $hand_sides $name]}] "(side [dict get $record side])"
    }
}
set drawn 0.0
set total 0.0
foreach record [dict get $calibrated capacitors] {
    if {[dict get $record top] eq "I2_g2"} {
        set total [expr {$total + [network::mim_ff [dict get $record side]]}]
        if {[dict get $record bottom] eq "ONE_g2"} {
            set drawn [expr {$drawn + [network::mim_ff [dict get $record side]]}]
        }
    }
}
check "calibrated ONE_g2 holds 48.999 fF by network::mim_ff" [near $drawn 48.999 0.002] "($drawn)"
check "calibrated I2_g2 holds I1's 241.722 fF within 0.2 fF" [near $total 241.722 0.2] "($total)"
set gate [lindex [dict get $calibrated gates] 0]
check "the network reports ONE_g2 at 49.00 fF" [expr {[dict get [lindex [dict get $gate plates] 0] capacitance_ff] == 49.00}]
foreach gate [dict get $calibrated gates] {
    check "calibrated I2_[dict get $gate name] keeps I1's MIM total within 0.3 fF" \
        [near [dict get $gate mim_ff] [dict get $calibrated i1_ff] 0.3] "([dict get $gate mim_ff])"
}
check "the calibration is kept in the network" \
    [expr {[dict get $calibrated calibration] eq [dict get $file calibration]}]
check "ONE_g2's driver follows its calibrated load, 52.0 fF: PMOS 10.40 um" \
    [expr {[lindex [dict get [dict create {*}[concat {*}[lmap r [dict get $calibrated devices] {list [lindex $r 0] $r}]]] MDO_g2P1] 2] eq "10.40"}]

# Calibrations that fail. I1 holds 241.72 fF and the smallest MIM 3.80 fF,
# so s0's plates of 18 + 70 + 68 fF leave its half unit of balance 85.7 fF
# less W6: 81.9 fF of W6 leaves 3.82 fF (a 1.545 um MIM), 82.0 fF 3.72 fF.
proc calibration_with {gate plate value} {
    set calibration [dict get [network::read_calibration [file join $::cases calibration_73s.tcl]] calibration]
    dict set calibration $gate $plate $value
    return $calibration
}
proc expect_calibration_refusal {label calibration reason} {
    set code [catch {network::counter_cell cnt73_s 7 $calibration} message options]
    set errorcode [expr {$code == 1 ? [dict get $options -errorcode] : ""}]
    check "$label is refused on calibration" [expr {$code == 1 && $errorcode eq {NETWORK calibration}}] \
        "(returned '$message', error code '$errorcode')"
    check "$label message says '$reason'" [string match "calibration: *$reason*" $message] "(message '$message')"
}
check "s0's W6 at 81.8 fF leaves a balance that can be drawn" \
    [expr {[catch {network::counter_cell cnt73_s 7 [calibration_with s0 W6 81.8]}] == 0}]
expect_calibration_refusal "s0's W6 at 82.0 fF, leaving 3.72 fF of balance," [calibration_with s0 W6 82.0] "gate s0: plates*W6 82.0 fF"

# g6's balance of a unit and a half splits into thirds, so it needs 3 *
# 3.80 = 11.4 fF for its half to be drawn. ONE_g6 at 229 fF leaves 12.7 fF
# (a half of 4.24 fF), at 231 fF 10.7 fF (a half of 3.57 fF).
check "g6's ONE at 229 fF leaves a balance that can be drawn" \
    [expr {[catch {network::counter_cell cnt73_s 7 [calibration_with g6 ONE 229]}] == 0}]
expect_calibration_refusal "g6's ONE at 231 fF, leaving a half of 3.57 fF," [calibration_with g6 ONE 231] "less the 11.4 fF of the smallest balance"
expect_calibration_refusal "s0's W6 at 90 fF, overfilling I2_s0," [calibration_with s0 W6 90] "gate s0: plates*more than I1's 241.7 fF"
expect_calibration_refusal "g6's ONE at 250 fF" [calibration_with g6 ONE 250] "gate g6: plates ONE_g6 249.9 fF"
expect_calibration_refusal "a plate of no gate" [calibration_with s1 W2 60] "gate s1: 'W2' is not one of its plates"
expect_calibration_refusal "a gate of no counter" [calibration_with s2 ONE 60] "gate 's2' is not a gate"
expect_calibration_refusal "a capacitance 'big'" [calibration_with g2 ONE big] "'big' is not a positive capacitance"
expect_calibration_refusal "a capacitance of 0" [calibration_with g2 ONE 0] "'0' is not a positive capacitance"
set partial [dict get $file calibration]
dict unset partial s0 W4
expect_calibration_refusal "a calibration without s0's W4" $partial "gate s0, plate W4: no capacitance given"
expect_calibration_refusal "a calibration of odd length" {g2 {ONE 50} g4} "is not pairs"

# Counter cell refusals
puts "test_counter: counter cell refusals"
foreach {label inputs reason} {"2 inputs" 2 "3, 7 and 15 inputs only" "6 inputs" 6 "3, 7 and 15 inputs only"
        "8 inputs" 8 "3, 7 and 15 inputs only" "31 inputs" 31 "next release" "inputs 'seven'" seven "not a whole number"} {
    set code [catch {network::counter_cell cnt_case $inputs} message options]
    check "counter_cell of $label is refused on inputs, saying '$reason'" \
        [expr {$code == 1 && [dict get $options -errorcode] eq {NETWORK inputs} && [string match "inputs: *$reason*" $message]}] \
        "(message '$message')"
}

# The predicted margin just under and just over 12 mV. With the swing of
# 0.1666 V the 7 units of cnt73_s predict 11.90 mV, with 0.1694 V 12.10 mV.
set swing $::network::swing
set ::network::swing 0.1666
set code [catch {network::counter_cell cnt73_s 7} message options]
check "a swing of 0.1666 V (11.90 mV) is refused on inputs" \
    [expr {$code == 1 && [dict get $options -errorcode] eq {NETWORK inputs} && [string match "*11.90 mV*12 mV*" $message]}] \
    "(message '$message')"
set ::network::swing 0.1694
check "a swing of 0.1694 V (12.10 mV) is accepted" [expr {[catch {network::counter_cell cnt73_s 7} message] == 0}] "($message)"
set ::network::swing $swing

# Generator: a copy of the generator whose build folder is empty, so that
# only the subcells placed in the output folder can be found
puts "test_counter: counter generator"
set copy [file join $run copy]
file mkdir [file join $copy gen]
foreach part {sumweigh network.tcl schematic.tcl verilog.tcl netlist.sh} {
    file copy [file join $root gen $part] [file join $copy gen $part]
}
file mkdir [file join $copy char]
file copy [file join $root char liberty.tcl] [file join $copy char liberty.tcl]
set generator [file join $copy gen sumweigh]

proc counter_run {folder arguments} {
    file mkdir $folder
    set code [catch {exec tclsh $::generator counter {*}$arguments -out $folder 2>@1} output options]
    if {$code == 0} {
        return [list 0 $output]
    }
    set errorcode [dict get $options -errorcode]
    return [list [expr {[lindex $errorcode 0] eq "CHILDSTATUS" ? [lindex $errorcode 2] : -1}] $output]
}
set index 0
foreach {label arguments text} [list \
    "2 inputs" {cnt_case -inputs 2} "3, 7 and 15 inputs only" \
    "6 inputs" {cnt_case -inputs 6} "3, 7 and 15 inputs only" \
    "8 inputs" {cnt_case -inputs 8} "3, 7 and 15 inputs only" \
    "31 inputs" {cnt_case -inputs 31} "next release" \
    "inputs 'seven'" {cnt_case -inputs seven} "'seven' is not a whole number" \
    "no inputs" {cnt_case} "inputs: not given" \
    "a capital in the name" {Cnt73_s -inputs 7} "name:" \
    "a view gds" {cnt73_s -inputs 7 -views gds} "views: unknown view" \
    "a calibration that overfills I2_s0" [list cnt73_s -inputs 7 -calibration [file join $cases overfilled_73s.tcl]] "gate s0: plates" \
    "a calibration file that does not load" [list cnt73_s -inputs 7 -calibration [file join $cases garbled_73s.tcl]] "does not load" \
    "a calibration file that is missing" [list cnt73_s -inputs 7 -calibration [file join $cases none.tcl]] "can't be read" \
    "15 inputs drawn" {cnt154 -inputs 15 -views schematic} "only the counter of 7 inputs is drawn" \
    "missing subcell views" {cnt73_s -inputs 7 -views schematic} "make build/xschem/cap_share7.spice" \
    ] {
    set folder [file join $run refused [incr index]]
    lassign [counter_run $folder $arguments] status output
    check "counter generator on $label exits non-zero" [expr {$status > 0}] "(status $status, output '$output')"
    check "counter generator on $label says '$text'" [expr {[string first $text $output] >= 0}] "(output '$output')"
    set entries [glob -nocomplain -directory $folder *]
    check "counter generator on $label writes nothing" [expr {[llength $entries] == 0}] "(found $entries)"
}
set folder [file join $run network15]
lassign [counter_run $folder {cnt154 -inputs 15 -views {}}] status output
check "the counter of 15 inputs writes its network alone" \
    [expr {$status == 0 && [file exists [file join $folder net cnt154.tcl]]}] "(status $status, output '$output')"

# Schematic of cnt73_s, with a stand-in crtl_core_slice of the design's pins
set folder [file join $run drawn]
set views [file join $folder xschem]
file mkdir $views
foreach subcell {cap_share7 enbuf_x2} {
    foreach view {sch sym} {
        file copy [file join $root xschem $subcell.$view] [file join $views $subcell.$view]
    }
}
schematic::write_cell crtl_core_slice {I1 I2 E R P D DB VDD VSS} {
    {MR1 nmos 1.00 0.13 1 I1 R VSS VSS} {MR2 nmos 1.00 0.13 1 I2 R VSS VSS}
    {MPLN nmos 0.50 0.13 1 D P E VSS} {MPLP pmos 1.00 0.13 1 DB P E VDD}
} {} {} "tests/test_counter.tcl as a stand-in" $views
lassign [counter_run $folder {cnt73_s -inputs 7 -views schematic}] status output
check "cnt73_s schematic is written" [expr {$status == 0}] "(status $status, output '$output')"
check "the generator prints unit, MIMs and margin" \
    [regexp {unit 34\.53 fF \(4\.745 um\), 40 MIM, 269 transistors, predicted margin 35\.7 mV} $output] "(output '$output')"
set netlist [file join $views cnt73_s.spice]
if {![file exists $netlist]} {
    check "cnt73_s netlist is written" 0 "(no $netlist)"
} else {
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    # Count in cnt73_s's own subcircuit, apart from the subcells'
    regexp {\n\.subckt cnt73_s .*?\n\.ends} $text text
    check "cnt73_s netlist has the design's pins in order" \
        [regexp -line {^\.subckt cnt73_s A0 A1 A2 A3 A4 A5 A6 E S0 S1 S2 VDD VSS$} $text]
    check "cnt73_s netlist has 269 transistors" \
        [expr {[llength [regexp -all -inline -line {^XM\S+ .* sg13_lv_[np]mos } $text]] == 269}]
    check "cnt73_s netlist has 40 MIMs" [expr {[llength [regexp -all -inline -line {^XC\S+ .* cap_cmim } $text]] == 40}]
    check "cnt73_s netlist places xs1 on I2_s1 with E2" \
        [regexp -line {^xs1 I1 I2_s1 E2 R PLATED D_s1 DB_s1 VDD VSS crtl_core_slice$} $text]
    check "cnt73_s netlist draws CONE_g2_2 of 3.34 um from I2_g2 to ONE_g2" \
        [regexp -line {^XCONE_g2_2 I2_g2 ONE_g2 cap_cmim w=3.34u l=3.34u} $text]
}
set network [file join $folder net cnt73_s.tcl]
if {[file exists $network]} {
    set channel [open $network]
    set text [read $channel]
    close $channel
    check "the network file says it is generated" [string match "# cnt73_s network\n\n# Generated by gen/sumweigh*" $text]
    set reader [interp create -safe]
    $reader eval $text
    set loaded [$reader eval {set network}]
    set differ [lmap key [dict keys $cell] {expr {[dict exists $loaded $key] && [dict get $loaded $key] eq [dict get $cell $key] ? [continue] : $key}}]
    check "the network file holds the network" [expr {[llength $differ] == 0 && [dict size $loaded] == [dict size $cell]}] "(keys that differ: $differ)"
    interp delete $reader
}

# Unit report with the calibration
puts "test_counter: unit report with the calibration"
set report [file join $run calibrated.rst]
set code [catch {exec tclsh gen/sumweigh units $report -calibration [file join $cases calibration_73s.tcl] 2>@1} output]
check "the report with the calibration is written" [expr {$code == 0 && [file exists $report]}] "(output '$output')"
if {[file exists $report]} {
    set channel [open $report]
    set text [read $channel]
    close $channel
    check "its ONE_g2 row reads 51.8 fF nominal, 49.0 calibrated and 49.0 drawn" \
        [regexp {\* - g2\n\s+- ONE_g2\n\s+- 2\n\s+- 51.8\n\s+- 49.0\n\s+- 49.0\n} $text]
    check "its g2 balance reads 189.9 fF nominal and 192.7 calibrated" \
        [regexp {\* - g2\n\s+- balance to VSS\n\s+- 6\n\s+- 189.9\n\s+- 192.7\n\s+- 192.7\n} $text]
    check "its curve row of 3 ones reads 237.0 and 236.0 mV" [regexp {\* - 3\n\s+- 237.0\n\s+- 236.0\n} $text]
    check "it keeps the counts, 61 in the paper" [regexp {\* - \(7,3\)\n\s+- 5\n\s+- 7\n\s+- 29.5\n\s+- 42\n\s+- 61\n} $text]
}
foreach {label case reason} {"a calibration without a curve" no_curve_73s.tcl "sets no curve"
        "a curve of 7 counts" short_curve_73s.tcl "has 7 values, expected 8"} {
    set report [file join $run [file rootname $case].rst]
    set code [catch {exec tclsh gen/sumweigh units $report -calibration [file join $cases $case] 2>@1} output]
    check "the report with $label fails, saying '$reason'" [expr {$code == 1 && [string first $reason $output] >= 0}] \
        "(output '$output')"
    check "the report with $label is not written" [expr {![file exists $report]}]
}

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
