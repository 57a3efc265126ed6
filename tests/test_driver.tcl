# Enable driver characteriser tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root tests check.tcl]
set argv0 test
source [file join $root char characterise.tcl]
source [file join $root gen verilog.tcl]
source [file join $root char datasheet.tcl]
fconfigure stdout -buffering line

set scratch [file join $root build test_driver]
file delete -force $scratch
file mkdir $scratch

proc write_scratch {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Largest load, by straight lines between the grid's loads
puts "== largest load"
set loads {0.005 0.05 0.1 0.2 0.3 0.4}
set rise {{0.03 0.07 0.11 0.19 0.28 0.37} {0.03 0.07 0.11 0.19 0.27 0.36}}
set fall {{0.02 0.06 0.10 0.18 0.26 0.34} {0.02 0.06 0.10 0.18 0.26 0.34}}
check "max load: 0.3 ns reached a fifth of the way from 0.3 to 0.4 pF" \
    [near [attempt {char::max_load $loads [list $rise $fall] 0.3}] [expr {0.3 + 0.02 / 0.09 * 0.1}] 1e-9] \
    "([attempt {char::max_load $loads [list $rise $fall] 0.3}])"
check "max load: the slower table second" \
    [near [attempt {char::max_load $loads [list $fall $rise] 0.3}] [expr {0.3 + 0.02 / 0.09 * 0.1}] 1e-9]
set late {{0.02 0.06 0.10 0.18 0.26 0.34} {0.03 0.07 0.11 0.19 0.28 0.37}}
check "max load: the slower row last" [near [attempt {char::max_load $loads [list $late] 0.3}] [expr {0.3 + 0.02 / 0.09 * 0.1}] 1e-9]
check "max load: the slower row first" \
    [near [attempt {char::max_load $loads [list [lreverse $late]] 0.3}] [expr {0.3 + 0.02 / 0.09 * 0.1}] 1e-9]
set under {{0.03 0.07 0.11 0.19 0.25 0.2999}}
check "max load: 0.2999 ns at the last load keeps the last load" [expr {[attempt {char::max_load $loads [list $under] 0.3}] == 0.4}]
set over {{0.03 0.07 0.11 0.19 0.25 0.3001}}
set found [attempt {char::max_load $loads [list $over] 0.3}]
check "max load: 0.3001 ns at the last load gives a load just below it" \
    [expr {[string is double -strict $found] && $found < 0.4 && $found > 0.399}] "($found)"
expect_error "max load: past the limit at the first load" {char::max_load $loads [list {{0.31 0.4 0.5 0.6 0.7 0.8}}] 0.3} "first load"
expect_error "max load: a garbled transition" {char::max_load $loads [list {{0.03 x 0.11 0.19 0.28 0.37}}] 0.3} "not a positive number"
expect_error "max load: a short row" {char::max_load $loads [list {{0.03 0.07}}] 0.3} "for 6 loads"
expect_error "max load: no tables" {char::max_load $loads {} 0.3} "no transition tables"
expect_error "max load: a garbled limit" {char::max_load $loads [list $rise] abc} "not a positive number"

# Which cells are drivers
puts "== drivers"
check "driver: enbuf_x2 is one" [char::is_driver enbuf_x2]
check "driver: crtl_tg_maj3 is not" [expr {![char::is_driver crtl_tg_maj3]}]

# Output levels at the three reads
puts "== driver levels"
set good {e0 0.0 eb0 1.2 e1 1.2 eb1 0.0 e2 0.0 eb2 1.2}
check "levels: E follows A and EB is its complement" [expr {[attempt {char::driver_levels $good 1.2}] eq ""}]
expect_error "levels: E stays low while A is high" {char::driver_levels [dict replace $good e1 0.0] 1.2} "A = 1 the driver holds E = 0"
expect_error "levels: EB undecided" {char::driver_levels [dict replace $good eb2 0.6] 1.2} "EB = x"
expect_error "levels: E and EB swapped" {char::driver_levels [dict replace $good e0 1.2 eb0 0.0] 1.2} "A = 0"

# Grid, energy and leakage runs from their logs
puts "== driver runs from their logs"
set context [dict create cell enbuf_x2 corner typ_1p20V_25C vdd 1.2]
char::store $context table {}
attempt {char::driver_grid_done $context 1e-10 2e-13 [read_case driver_grid.log]}
check "grid: A to E rise from the rise of A" [near [attempt {char::stored $context table E cell_rise 1e-10 2e-13}] 0.1908115 1e-9]
check "grid: A to E fall from the fall of A" [near [attempt {char::stored $context table E cell_fall 1e-10 2e-13}] 0.1985618 1e-9]
check "grid: EB rises after the fall of A" [near [attempt {char::stored $context table EB cell_rise 1e-10 2e-13}] 0.2607678 1e-9]
check "grid: EB falls after the rise of A" [near [attempt {char::stored $context table EB cell_fall 1e-10 2e-13}] 0.2714127 1e-9]
check "grid: EB rise transition" [near [attempt {char::stored $context table EB rise_transition 1e-10 2e-13}] 0.1279259 1e-9]
expect_error "grid: an empty log" {char::driver_grid_done $context 1e-10 2e-13 ""} "no measure"
set garbled [string map {"1.908115e-10" "1.90x115e-10"} [read_case driver_grid.log]]
expect_error "grid: a garbled delay" {char::driver_grid_done $context 1e-10 2e-13 $garbled} "not a number"
set stuck [regsub {e1\s+=\s+1.200000e\+00} [read_case driver_grid.log] "e1 = 0.0"]
expect_error "grid: E stuck low" {char::driver_grid_done $context 1e-10 2e-13 $stuck} "A = 1"

# Energy by hand from the log: A's rise draws 55.775 fC from 1.2 V over
# 3.542 ns with 0.937 nW of leakage and 5 fF charged on E, which leaves
# 66.93 - 0.0033 - 7.2 = 59.73 fJ, half of it on each output.
char::store $context energy {}
attempt {char::driver_energy_done $context 5e-15 [read_case driver_energy.log]}
set energy [attempt {char::stored $context energy}]
check "energy: E's rise takes half of A's rise, 29.86 fJ" [near [lindex [dict get $energy E] 0] 0.029864 0.00001] "($energy)"
check "energy: EB's fall takes the same half" [expr {[lindex [dict get $energy EB] 1] == [lindex [dict get $energy E] 0]}]
check "energy: A's fall is more than its rise" [expr {[lindex [dict get $energy E] 1] > [lindex [dict get $energy E] 0]}]
set capacitance [attempt {char::stored $context capacitance A}]
check "capacitance: 10.62 fC over 1.2 V is 8.85 fF on both edges" \
    [expr {[near [lindex $capacitance 0] 0.0088522 1e-6] && [near [lindex $capacitance 1] 0.0088523 1e-6]}] "($capacitance)"
expect_error "energy: an empty log" {char::driver_energy_done $context 5e-15 ""} "no measure"
set backwards [string map {"-5.57750e-14" "5.57750e-14"} [read_case driver_energy.log]]
expect_error "energy: a rise that returns charge to the supply" {char::driver_energy_done $context 5e-15 $backwards} "no internal energy"

char::store $context leakage {}
attempt {char::driver_leakage_done $context [read_case driver_leakage.log]}
set leakage [attempt {char::stored $context leakage}]
check "leakage: A low from VDD alone, 944.5 pW" [near [dict get $leakage !A] 944.498 0.01] "($leakage)"
check "leakage: A high from VDD and A, 980.8 pW" [near [dict get $leakage A] 980.75 0.01]
expect_error "leakage: an empty log" {char::driver_leakage_done $context ""} "no measure"
expect_error "leakage: a garbled current" \
    {char::driver_leakage_done $context [string map {"-7.87082e-10" "abc"} [read_case driver_leakage.log]]} "not a number"
expect_error "leakage: E high with A low" \
    {char::driver_leakage_done $context [string map {"e0 = 6.989600e-08" "e0 = 1.2"} [read_case driver_leakage.log]]} "A = 0 holds E = 1"

# Record: the largest load against the design load
puts "== driver record"
proc filled {context values} {
    foreach output {E EB} {
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            foreach slew $char::driver_slews {
                foreach load $char::driver_loads value $values {
                    char::store $context table $output $kind $slew $load $value
                }
            }
        }
    }
    char::store $context leakage {!A 944.5 A 980.8}
    char::store $context capacitance A {0.0088 0.0089}
    char::store $context energy {E {0.03 0.035} EB {0.035 0.03}}
}
set context [dict create cell enbuf_x2 corner typ_1p20V_25C vdd 1.2 area 63.504]
filled $context {0.02 0.04 0.06 0.1 0.2999 0.35 0.4}
set record [attempt {char::driver_record $context}]
check "record: 0.2999 ns at the design load passes" [string match "kind driver *" $record] "($record)"
check "record: the largest load just above the design load" \
    [expr {[dict get $record max_capacitance E] > 0.2 && [dict get $record max_capacitance E] < 0.2002}] "([dict get $record max_capacitance E])"
filled $context {0.02 0.04 0.06 0.1 0.3001 0.35 0.4}
expect_error "record: 0.3001 ns at the design load" {char::driver_record $context} "below the design load"
filled $context {0.02 0.04 0.06 0.1 0.2 0.25 0.29}
set record [attempt {char::driver_record $context}]
check "record: every transition below the limit gives the grid's last load" [expr {[dict get $record max_capacitance EB] == 0.4}]
check "record: the grid in ns and pF" [expr {[dict get $record loads] eq {0.005 0.02 0.05 0.1 0.2 0.3 0.4}}] "([dict get $record loads])"
dict unset char::results typ_1p20V_25C enbuf_x2 table EB
expect_error "record: a missing table" {char::driver_record $context} "no cell_rise of EB"

# Liberty written and read back
puts "== driver Liberty"
filled $context {0.02 0.04 0.06 0.1 0.2 0.25 0.29}
set record [char::driver_record $context]
set corner {name typ_1p20V_25C vdd 1.2 temp 25 slews {0.02 0.1 0.3} loads {0.001 0.01 0.04}}
set text [attempt {liberty::text sumweigh_test $corner [list $record] tests/test_driver.tcl}]
set library [lindex [attempt {liberty::read $text}] 0]
set cell [attempt {liberty::child $library cell enbuf_x2}]
set template [attempt {liberty::child $library lu_table_template driver_template}]
check "Liberty: the driver's loads in its own template" \
    [expr {[regexp -all -inline {[^\s,]+} [attempt {liberty::attribute $template index_2}]] eq "0.005 0.02 0.05 0.1 0.2 0.3 0.4"}]
set pin [attempt {liberty::child $cell pin E}]
check "Liberty: E is A" [expr {[attempt {liberty::attribute $pin function}] eq "A"}]
set timing [lindex [liberty::children $pin timing] 0]
check "Liberty: E is positive unate" [expr {[attempt {liberty::attribute $timing timing_sense}] eq "positive_unate"}]
set pin [attempt {liberty::child $cell pin EB}]
check "Liberty: EB is not A" [expr {[attempt {liberty::attribute $pin function}] eq "!A"}]
set timing [lindex [liberty::children $pin timing] 0]
check "Liberty: EB is negative unate" [expr {[attempt {liberty::attribute $timing timing_sense}] eq "negative_unate"}]
check "Liberty: EB's largest load" [expr {[attempt {liberty::attribute $pin max_capacitance}] == 0.4}]
set pin [attempt {liberty::child $cell pin A}]
check "Liberty: A's capacitance is the larger, the fall's" [expr {[attempt {liberty::attribute $pin capacitance}] == 0.0089}]
set swapped [dict replace $record capacitance {A {0.0091 0.0089}}]
set other [lindex [liberty::read [liberty::text sumweigh_test $corner [list $swapped] test]] 0]
check "Liberty: A's capacitance is the larger, the rise's" \
    [expr {[liberty::attribute [liberty::child [liberty::child $other cell enbuf_x2] pin A] capacitance] == 0.0091}]
check "Liberty: leakage by state" [string match {*value : 944.5;*when : "!A";*value : 980.8;*when : "A";*} $text]
set gates_only [liberty::text sumweigh_test $corner {} test]
check "Liberty: no driver template without a driver" [expr {![string match *driver_template* $gates_only]}]
set wider [dict replace $record name enbuf_x4 loads {0.01 0.04 0.1 0.2 0.4 0.6 0.8}]
expect_error "Liberty: two drivers on two grids" {liberty::text sumweigh_test $corner [list $record $wider] test} "another grid"

# Verilog model from the Liberty text
puts "== driver Verilog"
set timing [attempt {verilog::driver_timing [list $library] enbuf_x2}]
check "specify: delays at 0.1 ns and the design load" \
    [expr {[dict get $timing slew] == 0.1 && [dict get $timing load] == 0.2 && [dict get $timing delays E] eq {0.2 0.2}}] "($timing)"
set model [verilog::driver_text enbuf_x2 test $timing]
check "model: E is a buffer and EB an inverter of A" [string match "*buf (E, A);*not (EB, A);*" $model]
check "model: the specify line of EB" [string match "*(A => EB) = (0.200, 0.200);*" $model]
set moved [string map {"0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4" "0.005, 0.02, 0.05, 0.1, 0.15, 0.3, 0.4"} $text]
expect_error "specify: a grid without the design load" {verilog::driver_timing [liberty::read $moved] enbuf_x2} "no point"
set untemplated [regsub {lu_table_template \(driver_template\) \{[^\}]*\}} $text ""]
expect_error "specify: no driver template" {verilog::driver_timing [liberty::read $untemplated] enbuf_x2} "no lu_table_template"

# Datasheet figures
puts "== driver datasheet"
set figures [attempt {datasheet::driver_figures $library enbuf_x2}]
check "datasheet: a rise and a fall of A take all four halves, 0.13 pJ" [near [dict get $figures energy] 0.13 1e-9] "($figures)"
check "datasheet: leakage with A high" [expr {[dict get $figures leakage,A] == 980.8}]
set single [regsub {leakage_power \(\) \{\s+value : 980.8;\s+when : "A";\s+\}} $text ""]
expect_error "datasheet: a missing leakage state" {datasheet::driver_figures [lindex [liberty::read $single] 0] enbuf_x2} "no leakage state A"

# Driver context from the extracted netlist and the LEF
puts "== driver context"
set corner [lindex [char::corners [file join $root signoff sumweigh.limits.toml]] 0]
set ::root $scratch
file mkdir [file join $scratch build extracted] [file join $scratch build lef]
expect_error "context: no netlist" {char::driver_context enbuf_x2 $corner [file join $scratch runs]} "can't be read"
write_scratch build/extracted/enbuf_x2.spice ".subckt enbuf_x2 A E VDD VSS\n.ends\n"
expect_error "context: a netlist without EB" {char::driver_context enbuf_x2 $corner [file join $scratch runs]} "no port EB"
write_scratch build/extracted/enbuf_x2.spice ".subckt enbuf_x2 A E EB VDD VSS\n.ends\n"
write_scratch build/lef/enbuf_x2.lef "MACRO enbuf_x2\n  SIZE 16.8 BY ;\nEND enbuf_x2\n"
expect_error "context: a LEF with a garbled size" {char::driver_context enbuf_x2 $corner [file join $scratch runs]} "gives no SIZE"
write_scratch build/lef/enbuf_x2.lef "MACRO enbuf_x2\n  SIZE 16.8 BY 3.78 ;\nEND enbuf_x2\n"
set context [attempt {char::driver_context enbuf_x2 $corner [file join $scratch runs]}]
check "context: the area from the LEF" [near [dict get $context area] 63.504 1e-9] "($context)"
set saved $char::driver_loads
set char::driver_loads {5e-15 50e-15 100e-15 150e-15 300e-15}
expect_error "context: a grid without the design load" {char::driver_context enbuf_x2 $corner [file join $scratch runs]} "design load"
set char::driver_loads $saved

puts "$passed passed, $failed failed"
