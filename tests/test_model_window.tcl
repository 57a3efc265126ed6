# Model window bench test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/measure.tcl
source bench/margin_measure.tcl
source bench/model_window_measure.tcl
source char/characterise.tcl
source tests/check.tcl
fconfigure stdout -buffering line

set cases tests/cases/model_window
set vdd 1.2

# Run folder
set run [file join /tmp test_model_window.[pid]]
file delete -force $run
file mkdir $run
puts "test_model_window: run folder $run"

# Liberty limits
puts "test_model_window: Liberty limits"
set library [read_case maj3_limits.lib]
set limits [attempt {model_window::limits [liberty::read $library] crtl_tg_maj3 A1}]
check "limits: the setup of A1 is -12.5 ps rising and -64.5 ps falling" \
    [expr {![catch {dict get $limits setup} pair] && [near [lindex $pair 0] -12.5e-12 1e-18] \
        && [near [lindex $pair 1] -64.5e-12 1e-18]}] "(returned '$limits')"
check "limits: the hold of A1 is 205.5 ps rising and 235.2 ps falling" \
    [expr {![catch {dict get $limits hold} pair] && [near [lindex $pair 0] 205.5e-12 1e-18] \
        && [near [lindex $pair 1] 235.2e-12 1e-18]}] "(returned '$limits')"
set unhold [regsub -all {timing_type : hold_rising} $library {timing_type : hold_falling}]
expect_error "limits: a pin without a hold arc" {model_window::limits [liberty::read $unhold] crtl_tg_maj3 A1} \
    "0 hold_rising arcs"
set twice [regsub -all {timing_type : hold_rising} $library {timing_type : setup_rising}]
expect_error "limits: a pin with two setup arcs" {model_window::limits [liberty::read $twice] crtl_tg_maj3 A1} \
    "2 setup_rising arcs"
set picoseconds [regsub {"1ns"} $library {"1ps"}]
expect_error "limits: a library in ps" {model_window::limits [liberty::read $picoseconds] crtl_tg_maj3 A1} "in 1ns"
set garbled [regsub {"-0.0645"} $library {"-0.06x5"}]
expect_error "limits: a garbled constraint" {model_window::limits [liberty::read $garbled] crtl_tg_maj3 A0} "not a number"
expect_error "limits: a pin the cell lacks" {model_window::limits [liberty::read $library] crtl_tg_maj3 A3} "no pin (A3)"

# Offsets inside the window
puts "test_model_window: offsets"
check "inside: a setup of -12.5 ps becomes -6.25 ps, a change 6.25 ps after E" \
    [near [model_window::inside -12.5e-12] -6.25e-12 1e-18]
check "inside: a setup of 20 ps becomes 30 ps before E" [near [model_window::inside 20e-12] 30e-12 1e-18]
check "inside: a hold of 205.5 ps becomes 308.25 ps" [near [model_window::inside 205.5e-12] 308.25e-12 1e-18]
expect_error "inside: a garbled limit" {model_window::inside 1x} "not a number"

# Crossings of a wave
puts "test_model_window: crossings"
set steps [attempt {model_window::steps {0 0 1e-9 0 1.1e-9 1.2 2e-9 1.2 2.3e-9 0} 1.2}]
check "steps: a wave from 0 V starts low" [expr {[lindex $steps 0] eq "0"}] "(returned '$steps')"
check "steps: the rise crosses at 1.05 ns and the fall at 2.15 ns" \
    [expr {[llength [lindex $steps 1]] == 2 && [near [lindex $steps 1 0 0] 1.05e-9 1e-18] \
        && [lindex $steps 1 0 1] == 1 && [near [lindex $steps 1 1 0] 2.15e-9 1e-18] && [lindex $steps 1 1 1] == 0}] \
    "(returned '$steps')"
set steps [attempt {model_window::steps {0 1.2 1e-9 1.2 1.2e-9 0.5} 1.2}]
check "steps: a wave from the supply that falls to 0.5 V crosses once, at 1 + 0.2 * 0.6 / 0.7 ns" \
    [expr {[lindex $steps 0] eq "1" && [llength [lindex $steps 1]] == 1 && [near [lindex $steps 1 0 0] [expr {1.2e-9 - 0.2e-9 / 7}] 1e-18]}] \
    "(returned '$steps')"
expect_error "steps: a wave that goes back in time" {model_window::steps {0 0 2e-9 0 1e-9 1.2} 1.2} "goes back"
expect_error "steps: an odd number of values" {model_window::steps {0 0 1e-9} 1.2} "not pairs"
expect_error "steps: a garbled level" {model_window::steps {0 0 1e-9 1.2V} 1.2} "not a number"

# Testbench text
puts "test_model_window: testbench"
set context [dict create weights {1 1 1} threshold 2]
lassign [char::constraint_plan $context setup rise 2 [model_window::inside -12.5e-12]] plan due
set timeline [char::timeline $plan $vdd $model_window::slew]
set text [attempt {model_window::testbench crtl_tg_maj3 {A0 A1 A2} $timeline $vdd}]
check "testbench: it instantiates the cell by port names" \
    [string match "*crtl_tg_maj3 dut (.A0(A0), .A1(A1), .A2(A2), .E(E), .Y(Y), .YB(YB));*" $text] "(wrote '$text')"
check "testbench: A0 starts high and A1 and A2 low, from the side state of A2" \
    [string match "*A0 = 1;\n        A1 = 0;\n        A2 = 0;*" $text] "(wrote '$text')"

# Adds up the waits of the testbench and returns {time statement} of each
# timed line, in ns
proc timed {text} {
    set now 0.0
    set found {}
    foreach {line wait statement} [regexp -all -inline -line {^\s*#([0-9.]+) (.*)$} $text] {
        set now [expr {$now + $wait}]
        lappend found [list $now $statement]
    }
    return $found
}
set events [timed $text]
set second [expr {[lindex [dict get $timeline rises] 1] * 1e9}]
set index [lsearch -exact -index 1 $events "A2 = 1;"]
check "testbench: A2 rises 6.25 ps after the second rise of E" \
    [expr {$index >= 0 && [near [lindex $events $index 0] [expr {$second + 0.00625}] 1e-6]}] "(wrote '$text')"
set index [lsearch -all -exact -index 1 $events "E = 1;"]
check "testbench: E rises twice, the second time at the timeline's second rise" \
    [expr {[llength $index] == 2 && [near [lindex $events [lindex $index 1] 0] $second 1e-6]}] "(wrote '$text')"
set reads [lsearch -all -glob -index 1 $events {$display*}]
lassign [dict get $timeline reads] first last
check "testbench: it reads at the timeline's two reads" \
    [expr {[llength $reads] == 2 && [near [lindex $events [lindex $reads 0] 0] [expr {$first * 1e9}] 1e-6] \
        && [near [lindex $events [lindex $reads 1] 0] [expr {$last * 1e9}] 1e-6]}] "(wrote '$text')"
expect_error "testbench: a timeline without reads" \
    {model_window::testbench crtl_tg_maj3 {A0 A1 A2} [dict remove $timeline reads] $vdd} "no reads"
expect_error "testbench: a timeline of two inputs for three" \
    {model_window::testbench crtl_tg_maj3 {A0 A1 A2} [dict replace $timeline inputs [lrange [dict get $timeline inputs] 0 1]] $vdd} \
    "drives 2 inputs"

# Model lines
puts "test_model_window: model lines"
check "model lines: two reads in order" \
    [expr {[attempt {model_window::model_reads "VCD info\nmodel 0 0 1\nmodel 1 1 0\n" 2}] eq {{0 1} {1 0}}}]
check "model lines: unknown outputs are kept as x" \
    [expr {[attempt {model_window::model_reads "model 0 X x\n" 1}] eq {{x x}}}]
expect_error "model lines: a read missing" {model_window::model_reads "model 0 0 1\n" 2} "1 model reads, not 2"
expect_error "model lines: reads out of order" {model_window::model_reads "model 1 0 1\nmodel 0 1 0\n" 2} "model read 1 where 0"
expect_error "model lines: a garbled line" {model_window::model_reads "model 0 0 2\n" 1} "garbled"

# Differences, in both orders
puts "test_model_window: differences"
check "differences: equal outputs give none" [expr {[attempt {model_window::differences {{0 1} {1 0}} {{0 1} {1 0}}}] eq ""}]
check "differences: a model that kept Y in the second read differs on Y and YB" \
    [expr {[attempt {model_window::differences {{0 1} {1 0}} {{0 1} {0 1}}}] eq {{1 Y 1 0} {1 YB 0 1}}}]
check "differences: the same in the first read" \
    [expr {[attempt {model_window::differences {{1 0} {1 0}} {{0 1} {1 0}}}] eq {{0 Y 1 0} {0 YB 0 1}}}]
check "differences: an undecided gate output differs even from x" \
    [expr {[attempt {model_window::differences {{x 1}} {{x 1}}}] eq {{0 Y x x}}}]
check "differences: an unknown model output differs" [expr {[attempt {model_window::differences {{0 1}} {{0 z}}}] eq {{0 YB 1 z}}}]
expect_error "differences: unequal counts" {model_window::differences {{0 1}} {{0 1} {1 0}}} "1 gate reads against 2"
expect_error "differences: a read without YB" {model_window::differences {{0}} {{0 1}}} "not a pair"
expect_error "differences: a gate level of 2" {model_window::differences {{2 1}} {{0 1}}} "not 0, 1 or x"

# The bench end to end

# Each run works in a folder of its own that holds the cell's network, the
# Liberty of its corner, a netlist and a case model, with the stand-in of
# tests/cases/model_window/ngspice in place of ngspice, a gate that takes a
# change on the setup side of its window and not on the hold side. Icarus
# Verilog runs the case models: one takes the inputs at the rise of E and
# misses the change after E of each input's setup cases, one takes them
# 0.16 ns later, and so does a model that gen/verilog.tcl writes.
puts "test_model_window: the bench end to end with a stand-in for ngspice"
source gen/verilog.tcl
set generated [verilog::text {name crtl_tg_maj3 inputs {A0 A1 A2} weights {1 1 1} threshold 2} tests/test_model_window.tcl {} 0.161]
foreach {where model} [list edge [read_case crtl_tg_maj3_edge.v] late [read_case crtl_tg_maj3_late.v] generated $generated] {
    write_run $where/build/net/crtl_tg_maj3.tcl "set network {name crtl_tg_maj3 weights {1 1 1} threshold 2}\n"
    write_run $where/lib/sumweigh_typ_1p20V_25C.lib $library
    write_run $where/verilog/crtl_tg_maj3.v $model
}
set header [write_run header.spice "* no models\n"]
set netlist [write_run cells.spice ".subckt crtl_tg_maj3 VDD VSS Y YB E A2 A1 A0\nR1 Y VSS 1k\n.ends\n"]
write_run spiceinit/.spiceinit "set num_threads=4\n"
file mkdir [file join $run stand_in]
file copy [file join $cases ngspice] [file join $run stand_in ngspice]
foreach tool {iverilog vvp} {
    file mkdir [file join $run verilog_only]
    file link -symbolic [file join $run verilog_only $tool] [auto_execok $tool]
}
proc bench_run {where settings} {
    return [stand_in_bench bench/model_window.tcl crtl_tg_maj3 $where $settings]
}
lassign [bench_run late {}] status output folder
puts "test_model_window: the bench printed [llength [split $output \n]] lines"
check "the bench on the late model exits 0" [expr {$status == 0}] "(printed '$output')"
check "the bench runs 12 cases, 4 for each input" [regexp -line {^cases = 12$} $output] "(printed '$output')"
check "the late model agrees with the stand-in gate" [regexp -line {^disagreements = 0$} $output] "(printed '$output')"
check "the bench prints A2's setup fall changing 32.3 ps after E" \
    [string match "*A2 setup fall, limit -64.5 ps, change at +32.3 ps, gate Y 0, model Y 0, Liberty's outcome 0, agree*" $output] \
    "(printed '$output')"
check "the bench prints A0's hold rise changing 308.2 ps after E" \
    [string match "*A0 hold rise, limit 205.5 ps, change at +308.2 ps, gate Y 0, model Y 0*" $output] "(printed '$output')"
check "the bench writes the deck, log and testbench of a2_setup_rise" \
    [expr {[file exists [file join $folder a2_setup_rise.spice]] && [file exists [file join $folder a2_setup_rise.log]] \
        && [file exists [file join $folder a2_setup_rise.tb.v]]}]

lassign [bench_run generated {}] status output
check "a model of gen/verilog.tcl that waits 0.161 ns agrees with the stand-in gate" \
    [expr {$status == 0 && [regexp -line {^disagreements = 0$} $output]}] "(printed '$output')"

lassign [bench_run edge {}] status output folder
check "the bench on the model sampled at E exits 0" [expr {$status == 0}] "(printed '$output')"
check "the model sampled at E differs on Y and YB in the six setup cases" \
    [regexp -line {^disagreements = 12$} $output] "(printed '$output')"
check "the bench names A1's setup rise, where the model keeps Y low" \
    [string match "*a1_setup_rise evaluation 2 Y: gate 1, model 0*" $output] "(printed '$output')"

foreach {label settings pattern} [list \
    "SIGNOFF_NETLIST unset" {SIGNOFF_NETLIST ""} "SIGNOFF_NETLIST is not set" \
    "SIGNOFF_CORNER unset" {SIGNOFF_CORNER ""} "SIGNOFF_CORNER is not set" \
    "a corner without a Liberty" {SIGNOFF_CORNER slow_1p08V_125C} "lib/sumweigh_slow_1p08V_125C.lib" \
    "no Icarus Verilog on the PATH" [list PATH [file join $run stand_in]] "iverilog is not on the PATH" \
    "no ngspice on the PATH" [list PATH [file join $run verilog_only]] "ngspice status 1" \
] {
    lassign [bench_run late $settings] status output
    check "the bench with $label exits non-zero" [expr {$status != 0}] "(printed '$output')"
    check "the bench with $label says so" [string match "*$pattern*" $output] "(printed '$output')"
}
file delete [file join $run late verilog crtl_tg_maj3.v]
lassign [bench_run late {}] status output
check "the bench without the model exits non-zero and says so" \
    [expr {$status != 0 && [string match "*verilog/crtl_tg_maj3.v can't be read*" $output]}] "(printed '$output')"

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
