# Characteriser tests

# Drives the arithmetic of char/measure.tcl, the timeline of char/deck.tcl and
# the Liberty writer and reader of char/liberty.tcl with written inputs. No
# simulator runs here.

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
source [file join $root tests check.tcl]
source [file join $root char measure.tcl]
source [file join $root char deck.tcl]
source [file join $root char liberty.tcl]

# Measures
puts "== measures of a log"
set log [read_case setup_typ.log]
set measures [attempt {char::measures $log {y0 yb0 y1 yb1}}]
check "measures: four values read" [expr {[llength $measures] == 8}] "($measures)"
check "measures: y0 read as a number" [near [dict get $measures y0] 6.982877e-08 1e-12]
expect_error "measures: a name missing from the log" {char::measures $log {y0 y9}} "no measure y9"
expect_error "measures: a value that is not a number" \
    {char::measures "y0                  =  nan\n" {y0}} "not a number"
expect_error "measures: a garbled value" {char::measures "y0 = 1.2x3\n" {y0}} "not a number"
expect_error "measures: an ngspice error" {char::measures "Error: no such vector v(q)\ny0 = 1\n" {y0}} "ngspice reported"
expect_error "measures: a failed measure" \
    {char::measures " meas tran dy1 trig v(e) val=0.6 rise=1 failed!\ny0 = 1\n" {y0}} "measure failed"
expect_error "measures: an empty log" {char::measures "" {y0}} "no measure y0"

set failing "Error: measure  first2  when(WHEN) : out of interval\n meas tran first2 when v(y)=0.6 cross=1 from=1e-09 to=2e-09 failed!\ny0 = 1\n"
check "measures: an optional measure that failed is left out" \
    [expr {[attempt {char::measures $failing {y0} {first2}}] eq {y0 1.0}}] "([attempt {char::measures $failing {y0} {first2}}])"
expect_error "measures: the same failure of a required measure" {char::measures $failing {y0 first2}} "ngspice reported"

# Levels, just past each rail's 10%
puts "== logic levels"
check "level: 0.901 of the supply is a one" [expr {[char::level 1.0812 1.2] eq "1"}]
check "level: 0.899 of the supply is undecided" [expr {[char::level 1.0788 1.2] eq "x"}]
check "level: 0.099 of the supply is a zero" [expr {[char::level 0.1188 1.2] eq "0"}]
check "level: 0.101 of the supply is undecided" [expr {[char::level 0.1212 1.2] eq "x"}]
expect_error "level: a garbled value" {char::level abc 1.2} "level of"
expect_error "level: no supply" {char::level 0.5 0} "supply"

# Function and vectors
puts "== function"
check "fires: maj3 at two ones" [expr {[char::fires {1 1 1} 2 {1 0 1}] == 1}]
check "fires: maj3 at one one" [expr {[char::fires {1 1 1} 2 {0 0 1}] == 0}]
check "fires: NOR2 at no ones" [expr {[char::fires {-1 -1} 0 {0 0}] == 1}]
expect_error "fires: a bit that is not 0 or 1" {char::fires {1 1} 1 {1 2}} "not 0 or 1"
expect_error "fires: too few bits" {char::fires {1 1 1} 1 {1 0}} "2 bits for 3 weights"
check "vectors: three inputs give eight, A0 first" \
    [expr {[char::vectors 3] eq {{0 0 0} {1 0 0} {0 1 0} {1 1 0} {0 0 1} {1 0 1} {0 1 1} {1 1 1}}}]
expect_error "vectors: 17 inputs" {char::vectors 17} "from 1 to 16"
check "when: a state with E and the outputs" \
    [expr {[char::when {A0 A1} {1 0} 1 1] eq "A0&!A1&E&Y&!YB"}] "([char::when {A0 A1} {1 0} 1 1])"

# Slowest side state, in both orders
puts "== slowest side state"
set earlier {{{1 1 0} 1.10e-9} {{0 1 1} 1.25e-9}}
check "slowest: the larger delay second" [expr {[lindex [char::slowest $earlier] 0] eq {0 1 1}}]
check "slowest: the larger delay first" [expr {[lindex [char::slowest [lreverse $earlier]] 0] eq {0 1 1}}]
check "slowest: a tie keeps the first" \
    [expr {[lindex [char::slowest {{{1 1 0} 1e-9} {{0 1 1} 1e-9}}] 0] eq {1 1 0}}]
expect_error "slowest: no delays" {char::slowest {}} "no delays"
expect_error "slowest: a garbled delay" {char::slowest {{{1 1 0} abc}}} "not a positive number"
expect_error "slowest: a negative delay" {char::slowest {{{1 1 0} -1e-9}}} "not a positive number"

# Sensitising side state
puts "== side states"
check "side state: maj3 input 0 sees one other input high" [expr {[char::side_state {1 1 1} 2 0] eq {0 1 0}}]
check "side state: and4 input 2 sees all others high" [expr {[char::side_state {1 1 1 1} 4 2] eq {1 1 0 1}}]
check "side state: NOR2 input 1 sees input 0 low" [expr {[char::side_state {-1 -1} 0 1] eq {0 0}}]
expect_error "side state: an input that never decides" {char::side_state {1 1 5} 5 0} "never decides"
expect_error "side state: an input past the last" {char::side_state {1 1} 1 2} "input 2"

# Wire loads and the heaviest input of a group
puts "== wire loads"
set netlist [read_case loads.spice]
set loads [char::wire_loads $netlist]
check "wire loads: pa0 sums its two cards" [near [dict get $loads pa0] 12.5e-15 1e-20] "([dict get $loads pa0])"
check "wire loads: names are read in lower case" [dict exists $loads a0]
check "wire loads: a MIM device is not counted" [expr {![dict exists $loads i1]}]
set nets {A0 {A0 na0 pa0} A1 {A1 na1 pa1}}
check "heaviest: the heavier input second" [expr {[dict get [char::heaviest {A0 A1} {1 1} $nets $loads] 1] eq "A1"}]
set swapped [dict create a0 [dict get $loads a1] na0 [dict get $loads na1] pa0 [dict get $loads pa1] \
    a1 [dict get $loads a0] na1 [dict get $loads na0] pa1 [dict get $loads pa0]]
check "heaviest: the heavier input first" [expr {[dict get [char::heaviest {A0 A1} {1 1} $nets $swapped] 1] eq "A0"}]
check "heaviest: unequal weights are two groups" \
    [expr {[char::heaviest {A0 A1} {1 2} $nets $loads] eq {1 A0 2 A1}}]
expect_error "heaviest: a net with no capacitance" {char::heaviest {A0} {1} {A0 {A0 nb0}} $loads} "nb0"
expect_error "wire loads: a netlist without capacitors" {char::wire_loads "X1 a b c d sg13_lv_nmos w=1u l=0.13u"} "no capacitor"
expect_error "wire loads: a garbled value" {char::wire_loads "C1 a b 1.2.3f"} "not a SPICE number"
check "SPICE number: 3.5f" [near [char::spice_number 3.5f] 3.5e-15 1e-25]
check "SPICE number: 2meg" [near [char::spice_number 2meg] 2e6 1e-6]

# Bisection
puts "== bisection"
expect_error "bisection: passing end below the failing end" {char::bisection_start -1e-9 1e-9 8} "not above"
expect_error "bisection: no steps" {char::bisection_start 1e-9 -1e-9 0} "number of steps"
expect_error "bisection: a garbled end" {char::bisection_start 1e-9 x 8} "not a number"
set state [char::bisection_start 1e-9 -1e-9 2]
check "bisection: first try at the middle" [near [char::bisection_next $state] 0 1e-18]
set state [char::bisection_step $state 1]
check "bisection: a pass moves the passing end down" [expr {[lindex $state 0] == 0 && [lindex $state 1] == -1e-9}]
set state [char::bisection_step $state 0]
check "bisection: a fail moves the failing end up" [expr {[lindex $state 0] == 0 && [lindex $state 1] == -0.5e-9}]
expect_error "bisection: a step past the last" {char::bisection_step $state 1} "no steps left"
expect_error "bracket: the passing end fails" {char::bisection_bracket setup 1e-9 0 -1e-9 1} "fails even at"
expect_error "bracket: the failing end passes" {char::bisection_bracket setup 1e-9 1 -1e-9 0} "passes even at"
check "bracket: both ends as they should be" [expr {[attempt {char::bisection_bracket setup 1e-9 1 -1e-9 1}] eq ""}]

# Energy and capacitance, by hand: 100 fC from 1.2 V over 1 ns with 20 uW
# steady and a 10 fF load charged is 120 fJ - 20 fJ - 14.4 fJ = 85.6 fJ.
puts "== energy and capacitance"
check "energy: a hand figure of 85.6 fJ" [near [char::switching_energy -100e-15 1.2 1e-9 20e-6 10e-15] 85.6e-15 1e-18]
check "energy: twice the charge is not the same energy" \
    [expr {abs([char::switching_energy -200e-15 1.2 1e-9 20e-6 10e-15] - 85.6e-15) > 50e-15}]
expect_error "energy: a garbled charge" {char::switching_energy abc 1.2 1e-9 0 0} "not a number"
expect_error "energy: a negative window" {char::switching_energy -1e-15 1.2 -1e-9 0 0} "must be positive"
check "capacitance: 2.4 fC drawn by a 1.2 V rise is 2 fF" [near [char::capacitance -2.4e-15 1.2 rise] 2e-15 1e-21]
check "capacitance: 2.4 fC returned by a fall is 2 fF" [near [char::capacitance 2.4e-15 1.2 fall] 2e-15 1e-21]
expect_error "capacitance: a rise that returns charge" {char::capacitance 2.4e-15 1.2 rise} "no capacitance"
expect_error "capacitance: an edge of neither kind" {char::capacitance 1e-15 1.2 up} "neither"

# Timeline
puts "== timeline"
set plan [list [dict create vector {0 1} high 3e-9 low 2e-9] \
    [dict create vector {1 1} high 3e-9 low 2e-9 events {{1 0.5e-9 0}}]]
set timeline [char::timeline $plan 1.2 60e-12]
check "timeline: rises at 0.5 ns and 5.5 ns" \
    [expr {abs([lindex [dict get $timeline rises] 1] - 5.5e-9) < 1e-15 && abs([lindex [dict get $timeline rises] 0] - 0.5e-9) < 1e-15}]
check "timeline: stop after the last low" [near [dict get $timeline stop] 10.5e-9 1e-15]
check "timeline: the new vector arrives halfway through the low time" \
    [near [lindex [dict get $timeline inputs] 0 2] [expr {4.5e-9 - 50e-12 / 0.6 / 2}] 1e-15] "([lindex [dict get $timeline inputs] 0])"
check "timeline: an event 0.5 ns after the rise" \
    [near [lindex [dict get $timeline inputs] 1 2] [expr {6e-9 - 50e-12 / 0.6 / 2}] 1e-15] "([lindex [dict get $timeline inputs] 1])"
set early [list [dict create vector {0} high 3e-9 low 2e-9] [dict create vector {1} high 3e-9 low 2e-9 arrive 1.5e-9]]
check "timeline: a vector that arrives early" \
    [near [lindex [dict get [char::timeline $early 1.2 60e-12] inputs] 0 2] [expr {4e-9 - 50e-12 / 0.6 / 2}] 1e-15]
check "timeline: E reaches the supply one ramp after it starts" \
    [near [expr {[lindex [dict get $timeline enable] 4] - [lindex [dict get $timeline enable] 2]}] 1e-10 1e-15]
set clash [list [dict create vector {0} high 3e-9 low 2e-9] [dict create vector {1} high 3e-9 low 2e-9 events {{0 -0.99e-9 0}}]]
expect_error "timeline: an event on top of the arrival" {char::timeline $clash 1.2 60e-12} "before its previous edge ended"
expect_error "timeline: a pulse no longer than its edge" \
    {char::timeline [list [dict create vector {0} high 0.05e-9 low 2e-9]] 1.2 60e-12} "no longer than its edge"
expect_error "timeline: an empty plan" {char::timeline {} 1.2 60e-12} "no evaluations"
expect_error "timeline: an event on a missing input" \
    {char::timeline [list [dict create vector {0} high 3e-9 low 2e-9 events {{3 0 1}}]] 1.2 60e-12} "is not an input"

# Liberty function
puts "== Liberty function"
check "function: maj3" [expr {[liberty::function {A0 A1 A2} {1 1 1} 2] eq "(A0&A1)|(A0&A2)|(A1&A2)"}]
check "function: and4" [expr {[liberty::function {A0 A1 A2 A3} {1 1 1 1} 4] eq "(A0&A1&A2&A3)"}]
check "function: NOR2" [expr {[liberty::function {A0 A1} {-1 -1} 0] eq "(!A0&!A1)"}]
check "function: a weight of 2 stands alone" [expr {[liberty::function {A0 A1 A2} {2 1 1} 2] eq "(A0)|(A1&A2)"}]
expect_error "function: a threshold above the sum" {liberty::function {A0 A1} {1 1} 3} "constant"
expect_error "function: a threshold of zero with positive weights" {liberty::function {A0 A1} {1 1} 0} "constant"
expect_error "function: a garbled weight" {liberty::function {A0 A1} {1 x} 1} "not a non-zero integer"

# Liberty written and read back
puts "== Liberty text"
set table {{1.0 1.1 1.2} {1.05 1.15 1.25} {1.1 1.2 1.3}}
set arcs [dict create cell_rise $table rise_transition $table cell_fall $table fall_transition $table]
set record [dict create name crtl_tg_test area 100.5 inputs {A0 A1} function [liberty::function {A0 A1} {1 1} 2] \
    leakage {A0&A1&E&Y&!YB 1.5e8 !A0&!A1&!E&!Y&YB 2.5e8} \
    capacitance {E {0.03 0.031} A0 {0.002 0.0021} A1 {0.002 0.0022}} pulse {high 1.2 low 0.4} \
    energy {E {0.4 0.1} A0 {E {0.02 0.021} !E {0.002 0.002}} A1 {E {0.02 0.021} !E {0.002 0.002}}} \
    constraints {A0 {setup {-0.1 -0.12} hold {0.5 0.55}} A1 {setup {-0.1 -0.12} hold {0.5 0.55}}} \
    arcs [dict create Y $arcs YB $arcs]]
set corner {name typ_1p20V_25C vdd 1.2 temp 25 slews {0.02 0.1 0.3} loads {0.001 0.01 0.04}}
set text [attempt {liberty::text sumweigh_test $corner [list $record] tests/test_char.tcl}]
check "Liberty: the first lines say it is generated" [string match "*Generated by tests/test_char.tcl*" [lindex [split $text \n] 1]]
set groups [attempt {liberty::read $text}]
set library [lindex $groups 0]
check "Liberty: one library read back" [expr {[llength $groups] == 1 && [lindex $library 1] eq "sumweigh_test"}]
set cell [liberty::child $library cell crtl_tg_test]
check "Liberty: the cell's leakage is the mean of its states" [near [liberty::attribute $cell cell_leakage_power] 2e8 1]
set ff [lindex [liberty::children $cell ff] 0]
check "Liberty: next state of the function" [expr {[liberty::attribute $ff next_state] eq "(A0&A1)"}]
set pin [liberty::child $cell pin A1]
set setup {}
foreach timing [liberty::children $pin timing] {
    if {[liberty::attribute $timing timing_type] eq "setup_rising"} {
        set setup [liberty::values [liberty::child $timing fall_constraint scalar]]
    }
}
check "Liberty: the setup of a falling A1 reads back" [expr {$setup == -0.12}] "($setup)"
set timing [lindex [liberty::children [liberty::child $cell pin Y] timing] 0]
check "Liberty: a delay table reads back row after row" \
    [expr {[liberty::values [liberty::child $timing cell_rise delay_template]] eq {1.0 1.1 1.2 1.05 1.15 1.25 1.1 1.2 1.3}}]
expect_error "Liberty: a record with a garbled figure" \
    {liberty::text sumweigh_test $corner [list [dict replace $record area abc]] test} "not a number"
expect_error "Liberty: a corner without loads" \
    {liberty::text sumweigh_test [dict remove $corner loads] [list $record] test} "no loads"
expect_error "Liberty: an unclosed group" {liberty::read "library (x) \{ cell (y) \{ area : 1;"} "not closed"
expect_error "Liberty: an attribute without its semicolon" {liberty::read "library (x) \{ area : 1 \}"} "no ';'"

# Verilog timing from the Liberty text
puts "== Verilog specify from Liberty"
source [file join $root gen verilog.tcl]
set timing [attempt {verilog::timing $groups crtl_tg_test {A0 A1}}]
check "specify: Y's delays at the middle of the grid" [expr {[dict get $timing delays Y] eq {1.15 1.15}}] "($timing)"
check "specify: setup is the larger of rise and fall" [expr {[lindex [dict get $timing checks A1] 0] == -0.1}]
check "specify: hold is the larger of rise and fall" [expr {[lindex [dict get $timing checks A1] 1] == 0.55}]
set swapped [dict replace $record constraints {A0 {setup {-0.12 -0.1} hold {0.55 0.5}} A1 {setup {-0.12 -0.1} hold {0.55 0.5}}}]
set other [attempt {verilog::timing [liberty::read [liberty::text sumweigh_test $corner [list $swapped] test]] crtl_tg_test {A0 A1}}]
check "specify: the larger setup when it is the fall constraint" [expr {[lindex [dict get $other checks A0] 0] == -0.1}] "($other)"
check "specify: the larger hold when it is the rise constraint" [expr {[lindex [dict get $other checks A0] 1] == 0.55}]
check "specify: pulse widths high then low" [expr {[dict get $timing widths] eq {1.2 0.4}}]
check "window: inputs may change until the larger negative setup, 0.12 ns, and again from the smaller hold, 0.5 ns" \
    [expr {[dict get $timing window] eq {0.12 0.5}}] "([dict get $timing window])"
check "window: the same with the constraints swapped" [expr {[dict get $other window] eq {0.12 0.5}}] "([dict get $other window])"
set mixed [dict replace $record constraints {A0 {setup {-0.1 -0.12} hold {0.5 0.55}} A1 {setup {-0.2 -0.05} hold {0.6 0.45}}}]
set third [attempt {verilog::timing [liberty::read [liberty::text sumweigh_test $corner [list $mixed] test]] crtl_tg_test {A0 A1}}]
check "window: A1's rise setup and fall hold bound it when A1 is the later input" \
    [expr {[dict get $third window] eq {0.2 0.45}}] "($third)"
set typical [dict create window {0.12 0.5}]
set slow [dict create window {0.2 0.45}]
foreach {order timings} [list "typical first" [list $typical $slow] "slow first" [list $slow $typical]] {
    check "sample: with the $order, halfway from 0.2 to 0.45 ns" [near [attempt [list verilog::sample $timings]] 0.325 1e-12]
}
check "sample: just inside a window of 0.3 to 0.301 ns" \
    [near [attempt {verilog::sample [list [dict create window {0.3 0.301}]]}] 0.3005 1e-12]
expect_error "sample: a window that closes where it opens" {verilog::sample [list [dict create window {0.3 0.3}]]} "no instant"
expect_error "sample: corners whose windows miss each other" \
    {verilog::sample [list [dict create window {0.3 0.5}] [dict create window {0.1 0.25}]]} "no instant"
check "sample: positive setups everywhere take the inputs at E" \
    [near [attempt {verilog::sample [list [dict create window {-0.3 0.1}]]}] 0 1e-12]
expect_error "sample: no corner" {verilog::sample {}} "no Liberty timing"
set sampled [verilog::text {name crtl_tg_test inputs {A0 A1} weights {1 1} threshold 2} test $timing 0.325]
check "sample: the model waits 0.325 ns after the edge" \
    [string match "*always @(posedge E) begin\n        #0.325;\n        sum = 0;*" $sampled] "($sampled)"
check "sample: without an instant the model takes its inputs at the edge" \
    [string match "*always @(posedge E) begin\n        sum = 0;*" [verilog::text {name crtl_tg_test inputs {A0 A1} weights {1 1} threshold 2} test $timing]]
set model [verilog::text {name crtl_tg_test inputs {A0 A1} weights {1 1} threshold 2} test $timing]
check "specify: the model holds the delay line" [string match "*(E => YB) = (1.150, 1.150);*" $model]
check "specify: the model holds the setup and hold of A0" [string match {*$setuphold(posedge E, A0, -0.100, 0.550);*} $model]
check "specify: the model holds both widths" \
    [expr {[string match {*$width(posedge E, 1.200);*} $model] && [string match {*$width(negedge E, 0.400);*} $model]}]
check "specify: no timing, no specify block" \
    [expr {![string match *specify* [verilog::text {name crtl_tg_test inputs {A0 A1} weights {1 1} threshold 2} test]]}]
expect_error "specify: a cell the library lacks" {verilog::timing $groups crtl_tg_none {A0 A1}} "no cell (crtl_tg_none)"
expect_error "specify: an input the cell lacks" {verilog::timing $groups crtl_tg_test {A0 A1 A2}} "no pin (A2)"
set short [string map {"index_2 (\"0.001, 0.01, 0.04\");" "index_2 (\"0.001\");"} $text]
expect_error "specify: a grid without a middle load" {verilog::timing [liberty::read $short] crtl_tg_test {A0 A1}} "no point"
set missing [regsub {timing_type : min_pulse_width;} $text {timing_type : minimum_period;}]
expect_error "specify: no pulse width arc" {verilog::timing [liberty::read $missing] crtl_tg_test {A0 A1}} "no min_pulse_width arc"

# Datasheet figures from the Liberty text, the worst input in both orders
puts "== datasheet figures"
source [file join $root char datasheet.tcl]
set figures [attempt {datasheet::figures $library crtl_tg_test}]
check "datasheet: the larger setup of the two inputs" [expr {[dict get $figures setup] == -0.1}] "($figures)"
check "datasheet: the larger hold of the two inputs" [expr {[dict get $figures hold] == 0.55}]
check "datasheet: E high and E low leakage apart" \
    [expr {[dict get $figures leakage_high] == 1.5e8 && [dict get $figures leakage_low] == 2.5e8}]
set later [dict replace $record constraints {A0 {setup {-0.1 -0.12} hold {0.5 0.55}} A1 {setup {-0.02 -0.3} hold {0.6 0.1}}}]
set figures [datasheet::figures [lindex [liberty::read [liberty::text sumweigh_test $corner [list $later] test]] 0] crtl_tg_test]
check "datasheet: the larger setup on the second input" [expr {[dict get $figures setup] == -0.02}]
check "datasheet: the larger hold on the second input" [expr {[dict get $figures hold] == 0.6}]
set earlier [dict replace $record constraints {A0 {setup {-0.02 -0.3} hold {0.6 0.1}} A1 {setup {-0.1 -0.12} hold {0.5 0.55}}}]
set figures [datasheet::figures [lindex [liberty::read [liberty::text sumweigh_test $corner [list $earlier] test]] 0] crtl_tg_test]
check "datasheet: the larger setup on the first input" [expr {[dict get $figures setup] == -0.02}]
check "datasheet: the larger hold on the first input" [expr {[dict get $figures hold] == 0.6}]
set no_energy [dict replace $record energy {E {0.4 0.1} A0 {!E {0.002 0.002}} A1 {!E {0.002 0.002}}}]
expect_error "datasheet: no input energy with E high" \
    {datasheet::figures [lindex [liberty::read [liberty::text sumweigh_test $corner [list $no_energy] test]] 0] crtl_tg_test} \
    "no input energy when E"

# Parallel device reduction
puts "== parallel device reduction"
source [file join $root char reduce.tcl]
lassign [reduce::text [read_case fingers.spice]] reduced counts
check "reduce: seven transistors as four" [expr {$counts eq {7 4}}] "($counts)"
set cards {}
foreach line [split $reduced \n] {
    dict set cards [lindex $line 0] $line
}
check "reduce: three fingers, one turned round, as m=3" [string match "*m=3" [dict get $cards X1]] "([dict get $cards X1])"
check "reduce: the turned finger's drain area counts as source" \
    [string match "* ad=1.66667e-13 as=2.66667e-13 *" [dict get $cards X1]] "([dict get $cards X1])"
check "reduce: a finger of another length stays apart" [string match "*l=0.25u*m=1" [dict get $cards X4]]
check "reduce: a finger on another gate stays apart" [dict exists $cards X5]
check "reduce: an existing m counts its devices" [string match "*ad=3e-13 *m=3" [dict get $cards X6]] "([dict get $cards X6])"
check "reduce: merged cards are gone" [expr {![dict exists $cards X2] && ![dict exists $cards X3] && ![dict exists $cards X7]}]
check "reduce: the MIM and the capacitor stay" \
    [expr {[dict get $cards X8] eq "X8 Y VSS cap_cmim l=3u w=3u" && [dict get $cards C1] eq "C1 Y VSS 1.5f"}]
expect_error "reduce: a transistor without a width" {reduce::text "X1 Y A VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=1u"} "no w"
expect_error "reduce: a garbled area" {reduce::text "X1 Y A VSS VSS sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=1u l=1u"} "not a number"
expect_error "reduce: a multiplier of zero" {reduce::text "X1 Y A VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u m=0"} "m = 0"
expect_error "reduce: a leading continuation" {reduce::text "+ w=1u"} "continuation"

# Works: outcomes, glitches and push-out against the reference delays
puts "== works"
set rises {1e-9 5e-9}
set reference {1 1.000e-9}
set clean {first1 6.000e-9 last1 6.000e-9}
set result [char::works {0 1} {0 1} $clean $rises {} 0.01]
check "works: one clean change with no reference gives its delay" \
    [expr {[lindex $result 0] == 1 && abs([dict get [lindex $result 1] 1] - 1e-9) < 1e-15}] "($result)"
check "works: 0.9% later than the reference" \
    [lindex [char::works {0 1} {0 1} {first1 6.009e-9 last1 6.009e-9} $rises $reference 0.01] 0]
check "works: 1.1% later than the reference is pushed out" \
    [expr {![lindex [char::works {0 1} {0 1} {first1 6.011e-9 last1 6.011e-9} $rises $reference 0.01] 0]}]
check "works: earlier than the reference" [lindex [char::works {0 1} {0 1} {first1 5.9e-9 last1 5.9e-9} $rises $reference 0.01] 0]
check "works: a glitch, three crossings" \
    [expr {![lindex [char::works {0 1} {0 1} {first1 5.8e-9 last1 6.0e-9} $rises {} 0.01] 0]}]
check "works: no crossing where the output must change" [expr {![lindex [char::works {0 1} {0 1} {} $rises {} 0.01] 0]}]
check "works: a wrong outcome" [expr {![lindex [char::works {0 0} {0 1} $clean $rises {} 0.01] 0]}]
check "works: no change, nothing to cross" [lindex [char::works {1 1} {1 1} {} $rises $reference 0.01] 0]

# Plans, outcomes and corners of the characteriser
puts "== plans and outcomes"
set argv0 test
source [file join $root char characterise.tcl]
lassign [char::crossings {0 1 1 0} [dict create rises {1e-9 5e-9 9e-9 13e-9} reads {5e-9 9e-9 13e-9 17e-9}] 1.2] cards names
check "crossings: measured where the due outcome changes" [expr {$names eq {first1 last1 first3 last3}}] "($names)"
check "crossings: the last crossing within the evaluation" \
    [expr {[lindex $cards 3] eq "meas tran last3 when v(y)=0.6 cross=LAST from=1.3e-08 to=1.7e-08"}] "([lindex $cards 3])"

set gate [dict create weights {1 1 1} threshold 2 inputs {A0 A1 A2}]
lassign [char::constraint_plan $gate setup rise 0 0.1e-9] plan due
check "setup plan: A0 rises 0.1 ns before E" \
    [expr {[dict get [lindex $plan 1] events] eq [list [list 0 -1e-10 1]]}] "([dict get [lindex $plan 1] events])"
check "setup plan: Y goes from 0 to the sampled 1" [expr {$due eq {0 1}}] "($due)"
lassign [char::constraint_plan $gate hold fall 0 2e-10] plan due
check "hold plan: A0 falls 0.2 ns after E" [expr {[dict get [lindex $plan 1] events] eq [list [list 0 2e-10 0]]}]
check "hold plan: the vector before the fall is sampled" [expr {$due eq {0 1}}] "($due)"
expect_error "constraint plan: an unknown kind" {char::constraint_plan $gate recovery rise 0 0} "no constraint"
lassign [char::pulse_plan $gate high 1 0.5e-9] plan due
check "pulse plan: E high, one count after the other and the same outcome" \
    [expr {[llength $plan] == 4 && $due eq {1 0 0 0}}] "($due)"
check "pulse plan: E high for the width on the count's evaluations" \
    [expr {[dict get [lindex $plan 1] high] == 0.5e-9 && [dict get [lindex $plan 3] vector] eq {1 0 0} && [dict get [lindex $plan 2] high] == 2.5e-9}]
lassign [char::pulse_plan $gate high 2 0.5e-9] plan due
check "pulse plan: two high inputs after zeros, then after ones" \
    [expr {$due eq {0 1 1 1} && [dict get [lindex $plan 0] vector] eq {0 0 0}}] "($due)"
check "counts: one vector of each count" [expr {[char::counts 3] eq {{0 0 0} {1 0 0} {1 1 0} {1 1 1}}}]
lassign [char::pulse_plan $gate low {} 0.3e-9] plan due
check "pulse plan: E low for the width between ones and zeros" \
    [expr {[dict get [lindex $plan 1] low] == 0.3e-9 && [dict get [lindex $plan 2] low] == 0.3e-9 && $due eq {0 1 0 1}}]
set searches [dict create {high E count0} {done 1 value 0.6e-9} {high E count1} {done 1 value 0.7e-9} {low E both} {done 1 value 0.4e-9}]
check "widest: the larger width second" [expr {[char::widest $searches high] == 0.7e-9}]
set searches [dict create {high E count0} {done 1 value 0.8e-9} {high E count1} {done 1 value 0.7e-9} {low E both} {done 1 value 0.4e-9}]
check "widest: the larger width first" [expr {[char::widest $searches high] == 0.8e-9}]
check "widest: E low on its own" [expr {[char::widest $searches low] == 0.4e-9}]
expect_error "widest: a search that did not finish" {char::widest {{high E count0} {done 0}} high} "did not finish"
expect_error "widest: no search" {char::widest {{low E both} {done 1 value 1e-9}} high} "no pulse width search"
check "judge: every outcome as due" [expr {[char::judge {0 1 0 1} {0 1 0 1}] == 1}]
check "judge: an undecided outcome fails" [expr {[char::judge {0 1 x 1} {0 1 0 1}] == 0}]
check "judge: a wrong last outcome fails" [expr {[char::judge {0 1 0 0} {0 1 0 1}] == 0}]
expect_error "judge: a wrong first outcome is a broken run" {char::judge {1 1} {0 1}} "first evaluation"
expect_error "judge: too few outcomes" {char::judge {0} {0 1}} "outcomes for 2"
set reads {y0 1.2 yb0 0.0 y1 0.6 yb1 0.6 y2 0.0 yb2 0.0 y3 0.01 yb3 1.19}
check "outcomes: one, undecided, both low, zero" [expr {[char::outcomes $reads 4 1.2] eq {1 x x 0}}] "([char::outcomes $reads 4 1.2])"
set corners [attempt {char::corners [file join $root signoff sumweigh.limits.toml]}]
check "corners: both of the specification's, slow with wcs parasitics" \
    [expr {[llength $corners] == 2 && [dict get [lindex $corners 1] cap] eq "wcs"}] "($corners)"
set scratch [file join [pwd] build test_char]
file mkdir $scratch
set channel [open [file join $scratch garbled.toml] w]
puts $channel "\[\[corner\]\]\nname = \"typ\"\nprocess = \"tt\"\nvdd = one\ntemp = 25"
close $channel
expect_error "corners: a supply that is not a number" {char::corners [file join $scratch garbled.toml]} "not a number"
expect_error "corners: a missing file" {char::corners [file join $scratch none.toml]} "can't be read"
set gate [dict create cell crtl_tg_maj3 vdd 1.2 inputs {A0 A1} ports {A0 A1 E Y YB VDD VSS} header h.spice netlist n.spice]
set deck [char::leakage_deck $gate test 1 1 {{1 1}}]
check "leakage deck, E high: the latch starts at the other level" [string match "*.ic v(xdut.l)=0.0 v(xdut.lb)=1.2\n*" $deck] "($deck)"
check "leakage deck, E high: no decision held by .ic" [expr {![string match "*v(xdut.d)=*" $deck]}]
check "leakage deck, E high: E rises once at 0.5 ns over 83 ps" \
    [string match "*ve e 0 pwl(0 0 4.58333e-10 0 5.41667e-10 1.2)\n*" $deck]
check "leakage deck, E high: read 9.5 ns to 10 ns after E rises" \
    [string match "*meas tran leak0 avg i(vvdd) from=1e-08 to=1.05e-08\n*" $deck]
set deck [char::leakage_deck $gate test 0 1 {{0 1} {1 1}}]
check "leakage deck, E low: the latch held at the state" [string match "*.ic v(xdut.l)=1.2 v(xdut.lb)=0.0\n*" $deck]
check "leakage deck, E low: E held low" [string match "*ve e 0 dc 0\n*" $deck]
check "leakage deck, E low: 5 ns a state, read over the last 0.5 ns" \
    [string match "*meas tran leak1 avg i(vvdd) from=4.5e-09 to=5e-09\n*" $deck]

puts "$passed passed, $failed failed"
