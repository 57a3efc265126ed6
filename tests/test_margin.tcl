# Margin bench arithmetic test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/measure.tcl
source bench/margin_measure.tcl
source gen/network.tcl
source tests/check.tcl
fconfigure stdout -buffering line

set cases tests/cases/margin
set vdd 1.2

# Run folder
set run [file join /tmp test_margin.[pid]]
file delete -force $run
file mkdir $run
puts "test_margin: run folder $run"

# Vectors and function
puts "test_margin: vectors and function"
set vectors [attempt {margin::vectors 3}]
check "three inputs give 8 vectors" [expr {[llength $vectors] == 8}] "(returned '$vectors')"
check "vector 3 of three inputs has A0 and A1 high" [expr {[lindex $vectors 3] eq {1 1 0}}] "(returned '[lindex $vectors 3]')"
check "four inputs give 16 vectors ending with all high" \
    [expr {[llength [margin::vectors 4]] == 16 && [lindex [margin::vectors 4] end] eq {1 1 1 1}}]
expect_error "vectors of no input fail" {margin::vectors 0} "not a number of inputs"
expect_error "vectors of 'x' inputs fail" {margin::vectors x} "not a number of inputs"
check "maj3 with a sum of 1, one below the threshold, does not fire" [expr {[attempt {margin::fires {1 1 1} 2 {1 0 0}}] eq "0"}]
check "maj3 with a sum of 2, at the threshold, fires" [expr {[attempt {margin::fires {1 1 1} 2 {0 1 1}}] eq "1"}]
check "and4 with a sum of 3, one below the threshold, does not fire" [expr {[attempt {margin::fires {1 1 1 1} 4 {1 1 0 1}}] eq "0"}]
check "and4 with all inputs high fires" [expr {[attempt {margin::fires {1 1 1 1} 4 {1 1 1 1}}] eq "1"}]
expect_error "a vector of 2 bits for 3 weights fails" {margin::fires {1 1 1} 2 {1 1}} "2 bits for 3 weights"
expect_error "a bit '2' fails" {margin::fires {1 1 1} 2 {1 2 0}} "not 0 or 1"

# Signed margin
puts "test_margin: signed margin"
check "firing with I1 70 mV above I2 is +70 mV" [near [attempt {margin::signed 0.47 0.40 1}] 0.07 1e-12]
check "firing with I1 70 mV below I2 is -70 mV" [near [attempt {margin::signed 0.40 0.47 1}] -0.07 1e-12]
check "not firing with I2 70 mV above I1 is +70 mV" [near [attempt {margin::signed 0.27 0.34 0}] 0.07 1e-12]
check "not firing with I2 70 mV below I1 is -70 mV" [near [attempt {margin::signed 0.34 0.27 0}] -0.07 1e-12]
check "equal nodes give a margin of zero" [near [attempt {margin::signed 0.3 0.3 1}] 0 0]
expect_error "a V(I1) of 'nan' fails" {margin::signed nan 0.3 1} "V(I1) is not a number"
expect_error "an empty V(I2) fails" {margin::signed 0.3 "" 0} "V(I2) is not a number"
expect_error "an expected output of 2 fails" {margin::signed 0.3 0.2 2} "not 0 or 1"

# Least of each input count
puts "test_margin: least of each input count"
foreach {order pairs} {
    "smaller last" {{0 0.2} {1 0.07} {1 0.05} {2 0.08}}
    "smaller first" {{0 0.2} {1 0.05} {1 0.07} {2 0.08}}
} {
    set least [attempt [list margin::least_by_count $pairs 2]]
    check "least of count 1 over 70 and 50 mV, $order, is 50 mV" \
        [expr {![catch {dict get $least 1} found] && [near $found 0.05 0]}] "(returned '$least')"
}
foreach {order pairs} {
    "negative last" {{0 0.2} {1 0.01} {1 -0.002} {2 0.08}}
    "negative first" {{0 0.2} {1 -0.002} {1 0.01} {2 0.08}}
} {
    set least [attempt [list margin::least_by_count $pairs 2]]
    check "least of count 1 over +10 and -2 mV, $order, is -2 mV" \
        [expr {![catch {dict get $least 1} found] && [near $found -0.002 0]}] "(returned '$least')"
}
check "least of each count holds every count from 0 to 2" \
    [expr {[dict keys [attempt {margin::least_by_count {{2 0.08} {0 0.2} {1 0.05}} 2}]] eq {0 1 2}}]
expect_error "a count with no vector fails" {margin::least_by_count {{0 0.2} {2 0.08}} 2} "input count of 1"
expect_error "a count of 3 with two inputs fails" {margin::least_by_count {{0 0.2} {1 0.05} {2 0.08} {3 0.1}} 2} "not from 0 to 2"
expect_error "a margin 'x' fails" {margin::least_by_count {{0 0.2} {1 x} {2 0.08}} 2} "not a number"
expect_error "a pair without its margin fails" {margin::least_by_count {{0 0.2} {1} {2 0.08}} 2} "not a count and a margin"

# Gaps of the mutation draw over bench/margin_measure.tcl (seed 1222)
puts "test_margin: gaps of the margin mutation draw"
expect_error "least_by_count with a count of -1 fails" {margin::least_by_count {{-1 0.1} {0 0.2} {1 0.05} {2 0.08}} 2} "not from 0 to 2"
expect_error "least_by_count with a count of 1.5 fails" {margin::least_by_count {{0 0.2} {1.5 0.1} {1 0.05} {2 0.08}} 2} "not from 0 to 2"
expect_error "least_by_count with a count of 1.0 fails" {margin::least_by_count {{0 0.2} {1.0 0.1} {1 0.05} {2 0.08}} 2} "not from 0 to 2"
foreach {label line} {
    "params: and name=value" ".subckt cell A B params: w=1 l=2"
    "name=value" ".subckt cell A B w=1"
    "PARAMS: and name = value" ".subckt cell A B PARAMS: w = 1"
    "name = value" ".subckt cell A B w = 1"
    "name =value" ".subckt cell A B w =1"
} {
    set found [attempt [list margin::subcircuits [margin::cards "$line\nR1 A B 1k\n.ends"]]]
    check "a subcircuit line with $label after its ports has ports A and B only" \
        [expr {![catch {lindex [dict get $found cell] 0} ports] && $ports eq {a b}}] "(returned '$found')"
}

# Output after the decision
puts "test_margin: output after the decision"
check "Y high where the gate fires is right" [expr {[attempt {margin::wrong_output 1.2 0 1 1.2}] eq "0"}]
check "Y low where the gate fires is wrong" [expr {[attempt {margin::wrong_output 0 1.2 1 1.2}] eq "1"}]
check "Y high where the gate does not fire is wrong" [expr {[attempt {margin::wrong_output 1.2 0 0 1.2}] eq "1"}]
check "Y and YB both high is wrong" [expr {[attempt {margin::wrong_output 1.2 1.2 1 1.2}] eq "1"}]
check "Y just below half the supply where the gate fires is wrong" [expr {[attempt {margin::wrong_output 0.5999 0.0001 1 1.2}] eq "1"}]
expect_error "a Y of 'nan' fails" {margin::wrong_output nan 0 1 1.2} "not a number"

# Figures of a made-up AND2
# Vectors 00, 10, 01 and 11 with margins of 250, 70, 60 and 250 mV
puts "test_margin: figures of a made-up AND2"
proc and2 {evaluations} {
    return [margin::figures $evaluations {1 1} 2 $::vdd]
}
set low_first {{2.5e-9 0.03 0.28 0 1.2} {10.5e-9 0.27 0.34 0 1.2} {18.5e-9 0.27 0.33 0 1.2} {26.5e-9 0.67 0.42 1.2 0}}
set low_second [lreplace $low_first 1 2 [lindex $low_first 2] [lindex $low_first 1]]
foreach {order evaluations vector} [list "60 mV at vector 01" $low_first {0 1} "60 mV at vector 10" $low_second {1 0}] {
    set figures [attempt [list and2 $evaluations]]
    check "least margin with $order is 60 mV" \
        [expr {![catch {dict get $figures min} found] && [near $found 0.06 1e-12]}] "(returned '$figures')"
    check "least margin with $order names that vector" \
        [expr {![catch {dict get $figures least_vector} found] && $found eq $vector}] "(returned '$figures')"
}
set figures [attempt [list and2 $low_first]]
check "AND2 counts hold 250, 60 and 250 mV" \
    [expr {![catch {dict get $figures counts} found] && [near [dict get $found 0] 0.25 1e-12] \
        && [near [dict get $found 1] 0.06 1e-12] && [near [dict get $found 2] 0.25 1e-12]}] "(returned '$figures')"
check "AND2 V(I1) and V(I2) with all inputs high are 670 and 420 mV" \
    [expr {![catch {list [dict get $figures i1_all] [dict get $figures i2_all]} found] && $found eq {0.67 0.42}}] \
    "(returned '$figures')"
check "AND2 with right outputs has no error" [expr {![catch {dict get $figures errors} found] && $found == 0}]
set wrong [lreplace $low_first 3 3 {26.5e-9 0.67 0.42 0 1.2}]
check "AND2 with Y low at vector 11 has one error" \
    [expr {![catch {dict get [and2 $wrong] errors} found] && $found == 1}]
set wrong [lreplace $low_first 0 0 {2.5e-9 0.03 0.28 1.2 1.2}]
check "AND2 with Y and YB high at vector 00 has one error" \
    [expr {![catch {dict get [and2 $wrong] errors} found] && $found == 1}]
set wrong [lreplace $low_first 1 1 {10.5e-9 0.35 0.34 0 1.2}]
check "AND2 with I1 10 mV above I2 at vector 10 gives a least margin of -10 mV" \
    [expr {![catch {dict get [and2 $wrong] min} found] && [near $found -0.01 1e-12]}]
expect_error "AND2 with three evaluations fails" [list and2 [lrange $low_first 0 2]] "3 evaluations for 4 vectors"

# Evaluation lines
# Four windows of E: rises at 2, 10, 18 and 26 ns, each high for 4 ns
puts "test_margin: evaluation lines"
set windows [margin::windows 4]
check "windows rise 8 ns apart and stay high 4 ns" \
    [expr {[llength $windows] == 4 && [near [lindex $windows 1 0] 10e-9 1e-18] && [near [lindex $windows 3 1] 30e-9 1e-18]}] \
    "(returned '$windows')"
set good "margin 1 2.46943E-09 0.0939733 0.298428 6.19611E-08 1.2
margin 2 1.04694E-08 0.273219 0.338452 6.75445E-08 1.2
margin 3 1.84694E-08 0.273218 0.338451 6.75424E-08 1.2
margin 4 2.64693E-08 0.461244 0.393014 1.2 6.2749E-08"
set lines [split $good \n]
proc evaluations_of {log} {
    return [margin::evaluations $log $::windows]
}
set found [attempt [list evaluations_of $good]]
check "four good lines give four evaluations" [expr {[llength $found] == 4}] "(returned '$found')"
check "evaluation 4 reads V(I1) 461.244 mV" [near [lindex $found 3 1] 0.461244 1e-12]
expect_error "a line missing fails" [list evaluations_of [join [lreplace $lines 2 2] \n]] "3 evaluation lines, not 4"
expect_error "a fifth line fails" [list evaluations_of "$good\nmargin 5 3.4e-08 0.27 0.33 0 1.2"] "5 evaluation lines, not 4"
expect_error "lines 2 and 3 swapped fail" \
    [list evaluations_of [join [lreplace $lines 1 2 [lindex $lines 2] [lindex $lines 1]] \n]] "line 3 where 2"
expect_error "a line without V(I1) and V(I2), as a failed measure leaves it, fails" \
    [list evaluations_of [join [lreplace $lines 2 2 "margin 3 6.75424E-08 1.2"] \n]] "garbled"
expect_error "a line with an unexpanded \$&ione3 fails" \
    [list evaluations_of [join [lreplace $lines 2 2 {margin 3 1.84694E-08 $&ione3 0.338451 6.75424E-08 1.2}] \n]] \
    "V(I1) at SE of evaluation 3 is not a number"
expect_error "a line with V(I2) 'nan' fails" \
    [list evaluations_of [join [lreplace $lines 2 2 "margin 3 1.84694E-08 0.273218 nan 6.75424E-08 1.2"] \n]] \
    "V(I2) at SE of evaluation 3 is not a number"

# SE at the edges of its window, 18 to 22 ns for evaluation 3
lassign [lindex $windows 2] rise fall
foreach {label time pass} [list \
    "at E's rise" $rise 0 "1 ps after E's rise" [expr {$rise + 1e-12}] 1 \
    "1 ps before E's fall" [expr {$fall - 1e-12}] 1 "at E's fall" $fall 0 \
    "in the next evaluation" 26.4e-9 0 \
] {
    set time [format %.17g $time]
    set log [join [lreplace $lines 2 2 "margin 3 $time 0.273218 0.338451 6.75424E-08 1.2"] \n]
    if {$pass} {
        check "SE of evaluation 3 $label passes" [expr {[llength [attempt [list evaluations_of $log]]] == 4}]
    } else {
        expect_error "SE of evaluation 3 $label fails" [list evaluations_of $log] "outside E's high time"
    }
}

# Log check
puts "test_margin: log check"
check "a log without errors passes" [expr {[attempt [list margin::check_log "Note: x\n$good"]] eq ""}]
expect_error "a log with an Error line fails" \
    [list margin::check_log "$good\nError: no such vector xdut.xcore.se"] "no such vector"
expect_error "a log with a failed measure fails" \
    [list margin::check_log " meas tran tse3 when v(xdut.xcore.se)=5 rise=1 td=1.800000e-08 failed!\n$good"] "a measure failed"

# Netlists
puts "test_margin: netlist forms"
set core ".subckt crtl_core I1 I2 E D DB VDD VSS
XMN8 FN SE VSS VSS sg13_lv_nmos w=6u l=0.13u ng=3 m=1
.ends crtl_core"
set hierarchical "** sch_path: crtl_tg_maj3.sch
.subckt crtl_tg_maj3 A0 A1 A2 E Y YB VDD VSS
*.PININFO A0:I A1:I A2:I E:I Y:O YB:O VDD:B VSS:B
XCPA0_1 I1 PA0 cap_cmim w=3.225u l=3.225u m=1
XCONE_1 I2 ONE cap_cmim w=3.225u l=3.225u m=1
xcore I1 I2 E D DB VDD VSS crtl_core
.ends
$core"
set flat "* crtl_tg_maj3, extracted and flattened
.subckt crtl_tg_maj3 VDD VSS Y YB E A2 A1 A0
X0 I1 PA0 cap_cmim w=3.225u l=3.225u
X1 I2 ONE cap_cmim w=3.225u l=3.225u
X2 xcore_FN xcore_SE VSS VSS sg13_lv_nmos w=6u l=0.13u
.ends"
proc probe_of {text {cell crtl_tg_maj3}} {
    return [margin::latch_enable_probe [margin::subcircuits [margin::cards $text]] $cell]
}
proc ports_of {text inputs {cell crtl_tg_maj3}} {
    return [margin::connections [margin::subcircuits [margin::cards $text]] $cell $inputs]
}
check "the schematic netlist is probed at xcore.se" [expr {[attempt [list probe_of $hierarchical]] eq "xcore.se"}] \
    "(returned '[attempt [list probe_of $hierarchical]]')"
check "the flat netlist is probed at xcore_se" [expr {[attempt [list probe_of $flat]] eq "xcore_se"}] \
    "(returned '[attempt [list probe_of $flat]]')"
check "the flat netlist in upper case is probed at xcore_se" [expr {[attempt [list probe_of [string toupper $flat]]] eq "xcore_se"}]
set continued [string map {"X2 xcore_FN xcore_SE VSS" "X2 xcore_FN\n+ xcore_SE VSS"} $flat]
check "the flat netlist with xcore_SE on a continuation line is probed at xcore_se" \
    [expr {[attempt [list probe_of $continued]] eq "xcore_se"}] "(returned '[attempt [list probe_of $continued]]')"
expect_error "a netlist with neither form fails" \
    [list probe_of [string map {xcore_SE xcore_LE} $flat]] "neither"
expect_error "a netlist whose xcore subcircuit has no SE fails" \
    [list probe_of [string map {" SE " " LE "} $hierarchical]] "neither"
expect_error "a netlist without the subcircuit of xcore fails" \
    [list probe_of [string map [list $core ""] $hierarchical]] "neither"
expect_error "a netlist with xcore_SE only in a comment fails" \
    [list probe_of [string map {"X2 xcore_FN xcore_SE" "* X2 xcore_FN xcore_SE"} $flat]] "neither"
expect_error "a netlist with both forms fails" \
    [list probe_of [string map [list "X2 xcore_FN" "xcore I1 I2 E D DB VDD VSS crtl_core\nX2 xcore_FN"] $flat]\n$core] \
    "ambiguous"
expect_error "a netlist without I2 fails" [list probe_of [string map {"I2 ONE" "IX ONE"} $flat]] "no net I2"
expect_error "a netlist of another cell fails" [list probe_of $flat crtl_tg_and4] "no subcircuit crtl_tg_and4"
expect_error "a subcircuit without .ends fails" [list probe_of [string map {.ends ""} $flat]] "no .ends"

# Ports
puts "test_margin: ports"
check "the schematic's ports keep their order" \
    [expr {[attempt [list ports_of $hierarchical 3]] eq {a0 a1 a2 e y yb vdd vss}}]
check "the flat netlist's reordered ports keep their order" \
    [expr {[attempt [list ports_of $flat 3]] eq {vdd vss y yb e a2 a1 a0}}]
expect_error "a cell without YB fails" [list ports_of [string map {" YB " " "} $flat] 3] "were expected"
expect_error "a cell with an extra port VNW fails" [list ports_of [string map {"VSS Y" "VSS VNW Y"} $flat] 3] "were expected"
expect_error "three inputs where and4 needs four fail" [list ports_of $flat 4] "were expected"

# The bench itself on a broken set-up
# Each case stops before ngspice runs, except the last, which has no ngspice
# on its PATH.
puts "test_margin: the bench on a broken set-up"
foreach {name text} [list hierarchical.spice $hierarchical neither.spice [string map {xcore_SE xcore_LE} $flat]] {
    set channel [open [file join $run $name] w]
    puts $channel $text
    close $channel
}
set channel [open [file join $run header.spice] w]
puts $channel "* no models"
close $channel
proc bench_run {arguments settings} {
    global run
    return [run_bench bench/margin.tcl $arguments [list SIGNOFF_HEADER [file join $run header.spice] \
        SIGNOFF_NETLIST [file join $run hierarchical.spice] SIGNOFF_DIR $run SIGNOFF_VDD 1.2] $settings]
}
foreach {label arguments settings pattern} [list \
    "a cell without a network" nokit_gate {} "build/net/nokit_gate.tcl can't be read" \
    "no cell" {} {} "usage" \
    "SIGNOFF_NETLIST unset" crtl_tg_maj3 {SIGNOFF_NETLIST ""} "SIGNOFF_NETLIST is not set" \
    "a netlist that can't be read" crtl_tg_maj3 [list SIGNOFF_NETLIST [file join $run none.spice]] "can't be read" \
    "SIGNOFF_VDD 'high'" crtl_tg_maj3 {SIGNOFF_VDD high} "not a positive supply" \
    "a netlist with neither form" crtl_tg_maj3 [list SIGNOFF_NETLIST [file join $run neither.spice]] "neither" \
    "no ngspice on the PATH" crtl_tg_maj3 [list PATH [file join $run nothing]] "ngspice failed" \
] {
    lassign [bench_run $arguments $settings] status output
    check "the bench with $label exits non-zero" [expr {$status != 0}] "(printed '$output')"
    check "the bench with $label says so" [string match "*$pattern*" $output] "(printed '$output')"
}

# Logs as ngspice printed them
puts "test_margin: committed logs"
proc figures_of {name weights threshold} {
    set log [read_case $name]
    margin::check_log $log
    set evaluations [margin::evaluations $log [margin::windows [expr {1 << [llength $weights]}]]]
    return [margin::figures $evaluations $weights $threshold $::vdd]
}

# The bench printed these figures from each log, in mV to three decimals
foreach {name weights threshold printed} {
    maj3_typ.log {1 1 1} 2 {min 65.215 0 204.455 1 65.215 2 68.230 3 248.651 i1_all 664.210 i2_all 415.559 errors 0}
    and4_typ.log {1 1 1 1} 4 {min 57.083 0 443.295 1 307.550 2 169.940 3 57.083 4 61.022 i1_all 699.817 i2_all 638.795 errors 0}
} {
    set figures [attempt [list figures_of $name $weights $threshold]]
    if {[string match "error: *" $figures]} {
        check "$name gives figures" 0 "($figures)"
        continue
    }
    foreach {figure value} $printed {
        if {$figure eq "errors"} {
            set got [dict get $figures errors]
            check "$name has $value errors" [expr {$got == $value}] "(returned $got)"
        } elseif {[string is integer $figure]} {
            set got [expr {[dict get $figures counts $figure] * 1e3}]
            check "$name count $figure is $value mV" [near $got $value 0.0006] "(returned $got)"
        } else {
            set got [expr {[dict get $figures $figure] * 1e3}]
            check "$name $figure is $value mV" [near $got $value 0.0006] "(returned $got)"
        }
    }
}
expect_error "the log with evaluation 3's SE measure failed fails its log check" \
    [list margin::check_log [read_case missing_measure.log]] "measure  tse3"
expect_error "the log with evaluation 3's SE measure failed fails its line check" \
    [list margin::evaluations [read_case missing_measure.log] [margin::windows 8]] "garbled 'margin' line: margin 3"

# Hand check of V(I1) with every input high
# The architecture's charge equation, V(I) = VDD sum(C_j d_j) / C_tot, with
# the unit and load that gen/network.tcl gives crtl_tg_maj3. Each node
# carries half of the MIM total.
puts "test_margin: hand check of V(I1) with every input high"
set network [network::gate crtl_tg_maj3 {1 1 1} 2]
set unit [dict get $network unit_ff]
set total [expr {[dict get $network units_total] / 2.0 * $unit + [dict get $network load_ff]}]
set coupled 0
foreach plate [dict get $network plates] {
    if {[dict get $plate node] eq "I1" && [dict get $plate input] ne ""} {
        set coupled [expr {$coupled + [dict get $plate halves] / 2.0 * $unit}]
    }
}
set hand [expr {$vdd * $coupled / $total}]
set log [read_case maj3_typ.log]
set measured [lindex [attempt [list margin::evaluations $log [margin::windows 8]]] end 1]
puts [format "test_margin: %.2f fF of %.2f fF on I1 gives %.1f mV by the charge equation, and the log has %s V at SE" \
    $coupled $total [expr {$hand * 1e3}] $measured]
check "hand check: V(I1) of maj3 at SE with every input high is within 15% of the charge equation" \
    [expr {[string is double -strict $measured] && abs($measured - $hand) <= 0.15 * $hand}] \
    [format "(%.1f mV by the charge equation, %s V at SE)" [expr {$hand * 1e3}] $measured]

# Hand check of the unit step on the extracted gate

# The charge equation gives each unit's step of V(I1), VDD Cu / C_tot. With
# every input low V(I1) is not at VSS at SE, since the pair carries I2's rise
# to I1 through its common source, so the step is read as the difference
# between every input high and every input low, over the three units.
puts "test_margin: hand check of the unit step of maj3 on the extracted netlist"
set step_hand [expr {$vdd * $unit / $total}]
set figures [attempt [list figures_of maj3_typ_extracted.log {1 1 1} 2]]
if {[string match "error: *" $figures]} {
    check "maj3_typ_extracted.log gives figures" 0 "($figures)"
} else {
    set step [expr {([dict get $figures i1_all] - [dict get $figures i1_none]) / 3.0}]
    puts [format "test_margin: %.2f fF in %.2f fF gives %.1f mV a unit by the charge equation, the extracted gate %.1f mV" \
        $unit $total [expr {$step_hand * 1e3}] [expr {$step * 1e3}]]
    check "hand check: the unit step of maj3 on the extracted netlist is within 15% of the charge equation" \
        [expr {abs($step - $step_hand) <= 0.15 * $step_hand}] \
        [format "(%.1f mV by the charge equation, %.1f mV extracted)" [expr {$step_hand * 1e3}] [expr {$step * 1e3}]]
    check "the extracted maj3 log reads 64.384 mV of least margin, as signoff printed" \
        [near [expr {[dict get $figures min] * 1e3}] 64.384 0.0006] "(returned [dict get $figures min])"
}

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
