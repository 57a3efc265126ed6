# Power-up bench arithmetic test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/measure.tcl
source bench/margin_measure.tcl
source bench/powerup_measure.tcl
source tests/check.tcl
fconfigure stdout -buffering line

set cases tests/cases/powerup
set vdd 1.08

# Run folder
set run [file join /tmp test_powerup.[pid]]
file delete -force $run
file mkdir $run
puts "test_powerup: run folder $run"

# Times of a case
puts "test_powerup: times of a case"
set times [attempt {powerup::times 1e-9}]
foreach {key value} {rise 1e-9 fall 5e-9 read 4.9e-9 hold 6.05e-9 stop 6.15e-9} {
    check "with 1 ns of E low, $key is at $value s" \
        [expr {![catch {dict get $times $key} found] && [near $found $value 1e-15]}] "(returned '$times')"
}
set times [attempt {powerup::times 1e-6}]
check "with 1 us of E low, E rises at 1 us and falls 4 ns later" \
    [expr {![catch {dict get $times fall} found] && [near $found 1.004e-6 1e-15]}] "(returned '$times')"
expect_error "an E low time of zero fails" {powerup::times 0} "not positive"
expect_error "an E low time of 'x' fails" {powerup::times x} "not a number"

# Cases of maj3 and and4
puts "test_powerup: cases"
set maj3 [attempt {powerup::cases {1 1 1} 2}]
set short [lmap case $maj3 {expr {[dict get $case low] == 1e-9 ? $case : [continue]}}]
set long [lmap case $maj3 {expr {[dict get $case low] == 1e-6 ? $case : [continue]}}]
check "maj3 has 56 cases" [expr {[llength $maj3] == 56}] "(returned [llength $maj3])"
check "maj3 has 32 cases with 1 ns of E low, every vector from four states" [expr {[llength $short] == 32}]
check "maj3 has 24 cases with 1 us of E low" [expr {[llength $long] == 24}]
set counts [lsort -unique [lmap case $long {tcl::mathop::+ {*}[dict get $case bits]}]]
check "the cases with 1 us of E low take input counts 1 and 2 only" [expr {$counts eq {1 2}}] "(took '$counts')"
set states [lsort -unique [lmap case $maj3 {list [dict get $case sn] [dict get $case tn]}]]
check "the cases start SN and TN at all four pairs of rails" [expr {$states eq {{0 0} {0 1} {1 0} {1 1}}}] "(took '$states')"
set names [lmap case $maj3 {dict get $case name}]
check "the case names are unique" [expr {[llength [lsort -unique $names]] == 56}]
set case [lsearch -inline -index 1 $maj3 low1ns_sn1_tn0_a110]
check "case low1ns_sn1_tn0_a110 starts SN high and TN low with A0 and A1 high and fires" \
    [expr {$case ne "" && [dict get $case sn] == 1 && [dict get $case tn] == 0 && [dict get $case bits] eq {1 1 0} \
        && [dict get $case due] == 1}] "(found '$case')"
set and4 [attempt {powerup::cases {1 1 1 1} 4}]
check "and4 has 64 cases with 1 ns and 20 with 1 us of E low" [expr {[llength $and4] == 84}] "(returned [llength $and4])"
expect_error "cases with a weight 'x' fail" {powerup::cases {1 x 1} 2} "weight 'x' is not an integer"
expect_error "cases with a threshold of 1.5 fail" {powerup::cases {1 1 1} 1.5} "threshold '1.5' is not an integer"

# Nodes of the cell
puts "test_powerup: nodes of the cell"
set flat "* crtl_tg_maj3, extracted and flattened
.subckt crtl_tg_maj3 A0 A1 A2 E Y YB VDD VSS
X0 I1 PA0 cap_cmim w=3.225u l=3.225u
X1 I2 ONE cap_cmim w=3.225u l=3.225u
X2 xcore_FN xcore_SE VSS VSS sg13_lv_nmos w=6u l=0.13u
X3 xcore_SN xcore_EQ xcore_TN VSS sg13_lv_nmos w=0.5u l=0.13u
X4 L LB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X5 LB L VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends"
set core ".subckt crtl_core I1 I2 E D DB VDD VSS
XMN8 FN SE VSS VSS sg13_lv_nmos w=6u l=0.13u
XMEQ SN EQ TN VSS sg13_lv_nmos w=0.5u l=0.13u
.ends crtl_core"
set hierarchical ".subckt crtl_tg_maj3 A0 A1 A2 E Y YB VDD VSS
XCPA0_1 I1 PA0 cap_cmim w=3.225u l=3.225u m=1
XCONE_1 I2 ONE cap_cmim w=3.225u l=3.225u m=1
xcore I1 I2 E D DB VDD VSS crtl_core
XMLSN2 L LB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMLRN2 LB L VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
$core"
proc nodes_of {text} {
    return [powerup::nodes [margin::subcircuits [margin::cards $text]] crtl_tg_maj3]
}
set nodes [attempt [list nodes_of $flat]]
check "the flat netlist is probed at xcore_sn, xcore_tn, xcore_se, l and lb" \
    [expr {$nodes eq {se xcore_se sn xcore_sn tn xcore_tn l l lb lb}}] "(returned '$nodes')"
set found [attempt [list nodes_of $hierarchical]]
check "the schematic netlist is probed at xcore.sn, xcore.tn and xcore.se" \
    [expr {$found eq {se xcore.se sn xcore.sn tn xcore.tn l l lb lb}}] "(returned '$found')"
expect_error "a flat netlist without xcore_TN fails" [list nodes_of [string map {xcore_TN xcore_XN} $flat]] "no net xcore_TN"
expect_error "a schematic netlist whose core has no TN fails" \
    [list nodes_of [string map {"SN EQ TN" "SN EQ XN"} $hierarchical]] "no nets SN and TN"
expect_error "a netlist without the latch net LB fails" \
    [list nodes_of [string map {"L LB VSS" "L LX VSS" "LB L VSS" "LX L VSS"} $flat]] "no output latch net LB"
expect_error "a netlist without SE fails" [list nodes_of [string map {xcore_SE xcore_LE} $flat]] "neither"

# Corners of the step source
puts "test_powerup: corners of the step source"
set corners [attempt {powerup::corners {{0 1e-9}} 0.25e-9}]
check "0 to 1 ns at 0.25 ns gives five corners" [expr {[llength $corners] == 5 && [near [lindex $corners end] 1e-9 1e-18]}] \
    "(returned '$corners')"
set corners [attempt {powerup::corners {{0 1e-9}} 0.3e-9}]
check "0 to 1 ns at 0.3 ns ends on 1 ns with no gap above 0.3 ns" \
    [expr {[llength $corners] == 5 && [near [lindex $corners end] 1e-9 1e-18] \
        && [near [expr {[lindex $corners end] - [lindex $corners end-1]}] 0.1e-9 1e-18]}] "(returned '$corners')"
foreach {order intervals} {"wide first" {{0 5e-9} {1e-9 3e-9}} "narrow first" {{1e-9 3e-9} {0 5e-9}}} {
    set corners [attempt [list powerup::corners $intervals 1e-9]]
    check "an interval inside another, $order, gives the outer one's corners" \
        [expr {[llength $corners] == 6 && [near [lindex $corners end] 5e-9 1e-18]}] "(returned '$corners')"
}
set corners [attempt {powerup::corners {{10e-9 11e-9} {0 1e-9}} 0.5e-9}]
check "two apart intervals give their corners in order with the gap left open" \
    [expr {[llength $corners] == 6 && [near [lindex $corners 2] 1e-9 1e-18] && [near [lindex $corners 3] 10e-9 1e-18]}] \
    "(returned '$corners')"
expect_error "an interval that ends where it starts fails" {powerup::corners {{1e-9 1e-9}} 0.1e-9} "empty"
expect_error "a step of zero fails" {powerup::corners {{0 1e-9}} 0} "not positive"
expect_error "an interval end of 'x' fails" {powerup::corners {{0 x}} 0.1e-9} "not a number"

# Deck of one case
puts "test_powerup: deck of one case"
proc deck_of {name} {
    set case [lsearch -inline -index 1 $::maj3 $name]
    return [powerup::deck $case crtl_tg_maj3 {a0 a1 a2 e y yb vdd vss} $::nodes $::vdd header.spice cells.spice]
}
set deck [attempt {deck_of low1ns_sn1_tn0_a110}]
check "a firing case starts SN at VDD, TN at VSS and the latch with L low and LB high" \
    [string match "*\n.ic v(xdut.xcore_sn)=1.08 v(xdut.xcore_tn)=0.0 v(xdut.l)=0 v(xdut.lb)=1.08\n*" $deck] "(wrote '$deck')"
set deck [attempt {deck_of low1ns_sn0_tn1_a100}]
check "a case that does not fire starts the latch with L high and LB low" \
    [string match "*\n.ic v(xdut.xcore_sn)=0.0 v(xdut.xcore_tn)=1.08 v(xdut.l)=1.08 v(xdut.lb)=0\n*" $deck] "(wrote '$deck')"
check "vector 100 drives A0 high and A1 and A2 low" \
    [string match "*\nva0 a0 0 1.08\nva1 a1 0 0.0\nva2 a2 0 0.0\n*" $deck] "(wrote '$deck')"
check "E rises at 1 ns and falls at 5 ns" [string match "*ve e 0 pwl(0 0 1e-09 0 1.05e-09 1.08 5e-09 1.08 5.05e-09 0)*" $deck]
check "the deck sets the bench's simulator options" \
    [string match "*\n.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.5 abstol=3.6e-10\n*" $deck]
set deck [attempt {deck_of low1us_sn1_tn1_a011}]
check "a case with 1 us of E low runs to 1.00515 us with steps of up to 10 ns" [string match "*\ntran 10p 1.00515e-06 0 1e-08\n*" $deck]
set points [expr {[regexp {vpace pace 0 pwl\(([^)]*)\)} $deck -> pace] ? [llength $pace] / 2 : 0}]
check "the step source of that case has 21 corners over the first 2 ns and 58 from 0.5 ns before the rise to the end" \
    [expr {$points == 79}] "(has $points)"

# Level of an output, with the band at 10% of 1.08 V
puts "test_powerup: level of an output"
foreach {value level} {0.9721 1 0.9719 none 0.1079 0 0.1081 none 1.08 1 0 0 -0.01 0 0.54 none} {
    set got [attempt [list powerup::level $value $vdd Y]]
    check "a Y of $value V is at level $level" [expr {$got eq $level}] "(returned '$got')"
}
expect_error "a Y of 'nan' fails" {powerup::level nan 1.08 Y} "Y is not a number"
expect_error "an empty YB fails" {powerup::level "" 1.08 YB} "YB is not a number"

# Judging the outputs
puts "test_powerup: judging the outputs"
foreach {y yb due wrong label} {
    1.08 0 1 0 "Y high and YB low where the gate fires is right"
    0 1.08 0 0 "Y low and YB high where the gate does not fire is right"
    0 1.08 1 1 "Y low where the gate fires is wrong"
    1.08 0 0 1 "Y high where the gate does not fire is wrong"
    0.9719 0 1 1 "Y just below 90% where the gate fires is wrong"
    0.9721 0 1 0 "Y just above 90% where the gate fires is right"
    1.08 0.1081 1 1 "YB just above 10% where the gate fires is wrong"
    1.08 0.1079 1 0 "YB just below 10% where the gate fires is right"
    0.1081 1.08 0 1 "Y just above 10% where the gate does not fire is wrong"
    1.08 1.08 1 1 "Y and YB both high is wrong"
    0 0 0 1 "Y and YB both low is wrong"
} {
    set got [attempt [list powerup::wrong $y $yb $due $vdd]]
    check $label [expr {$got eq $wrong}] "(returned '$got')"
}
expect_error "an expected output of 2 fails" {powerup::wrong 1.08 0 2 1.08} "not 0 or 1"

# Result of one case
# Written lines of case low1ns_sn1_tn0_a110, which fires
puts "test_powerup: result of one case"
set case [lsearch -inline -index 1 $maj3 low1ns_sn1_tn0_a110]
set good {snstart 1.08 tnstart 0 ystart 9.0e-07 ybstart 1.08 snrise 0.001 tnrise 0.001 tse 1.957e-09
    ione 0.396 itwo 0.324 yread 1.08 ybread 9.0e-07 yhold 1.08 ybhold -8.3e-05}
proc written {changes} {
    set values [dict merge $::good $changes]
    return "Note: a written line\npowerup [join [dict values $values] { }]\n"
}
proc result_of {changes} {
    return [powerup::result [written $changes] $::case $::vdd]
}
set result [attempt {result_of {}}]
check "the right outputs give a right evaluation" [expr {![catch {dict get $result wrong} found] && $found == 0}] \
    "(returned '$result')"
check "the result keeps SE's rise" [expr {![catch {dict get $result tse} found] && [near $found 1.957e-9 1e-18]}]
foreach {changes label} {
    {yread 0 ybread 1.08} "Y low after the decision"
    {yhold 0.5 ybhold 0.5} "Y and YB at mid-rail after E's fall"
    {yread 0.97 ybread 0} "Y just below 90% after the decision"
} {
    set result [attempt [list result_of $changes]]
    check "$label is a wrong evaluation" [expr {![catch {dict get $result wrong} found] && $found == 1}] \
        "(returned '$result')"
}
set result [attempt {result_of {yread 0.973 ybread 0.107}}]
check "Y and YB just inside their bands after the decision are right" \
    [expr {![catch {dict get $result wrong} found] && $found == 0}] "(returned '$result')"
set result [attempt {result_of {snstart 0.973 tnstart 0.107}}]
check "SN and TN starting just inside their bands are taken" [expr {![catch {dict get $result wrong} found] && $found == 0}] \
    "(returned '$result')"
expect_error "SN starting just outside its band fails" {result_of {snstart 0.971}} "SN starts at 0.971 V"
expect_error "TN starting just outside its band fails" {result_of {tnstart 0.109}} "TN starts at 0.109 V"
expect_error "a latch that starts at the function's state fails" {result_of {ystart 1.08 ybstart 0}} "not at the state opposite"
expect_error "a latch that starts at mid-rail fails" {result_of {ystart 0.54 ybstart 0.54}} "not at the state opposite"
expect_error "SE rising before E fails" {result_of {tse 0.99e-9}} "outside E's high time"
expect_error "SE rising after E's fall fails" {result_of {tse 5.01e-9}} "outside E's high time"
check "SE rising just after E's rise is taken" [expr {![string match "error:*" [attempt {result_of {tse 1.01e-9}}]]}]
expect_error "a Y of 'nan' fails" {result_of {yhold nan}} "yhold of case low1ns_sn1_tn0_a110 is not a number"
expect_error "a log without a result line fails" [list powerup::result "Note: nothing\n" $case $vdd] "0 result lines"
expect_error "a log with two result lines fails" [list powerup::result [written {}][written {}] $case $vdd] "2 result lines"
set short_line "powerup [join [lrange [dict values $good] 0 end-1] { }]"
expect_error "a result line with 12 fields fails" [list powerup::result $short_line $case $vdd] "garbled 'powerup' line"

# Number of wrong first evaluations
puts "test_powerup: number of wrong first evaluations"
check "two wrong of four give 2" [expr {[attempt {powerup::errors {{wrong 0} {wrong 1} {wrong 0} {wrong 1}}}] eq "2"}]
check "none wrong gives 0" [expr {[attempt {powerup::errors {{wrong 0} {wrong 0}}}] eq "0"}]
expect_error "a wrong flag of 2 fails" {powerup::errors {{wrong 0} {wrong 2}}} "not 0 or 1"
expect_error "a result without its wrong flag fails" {powerup::errors {{tse 1e-9}}} "not known in dictionary"

# Simulator start-up file
puts "test_powerup: simulator start-up file"
set startup [attempt {measure::spiceinit "set num_threads=8\nset ng_nomodcheck\nosdi /kit/psp103.osdi\n"}]
check "eight threads become one" [expr {$startup eq "set num_threads=1\nset ng_nomodcheck\nosdi /kit/psp103.osdi\n"}] \
    "(returned '$startup')"
set startup [attempt {measure::spiceinit "osdi /kit/psp103.osdi"}]
check "a start-up file without a thread setting gets one thread" \
    [expr {$startup eq "set num_threads=1\nosdi /kit/psp103.osdi\n"}] "(returned '$startup')"

# Logs as ngspice printed them
# Two logs of signoff's runs, whose margins the bench printed to two decimals
# in mV, a log of the slow one cut off after its SE measure, and one of the
# same deck with E held low, so that SE never rose.
puts "test_powerup: committed logs"
foreach {name supply printed} {slow_low1ns_sn1_tn1_a001.log 1.08 65.55 typ_low1us_sn0_tn1_a110.log 1.2 70.28} {
    set case [lsearch -inline -index 1 $maj3 [regsub {^[a-z]+_(.*)\.log$} $name {\1}]]
    set log [read_case $name]
    check "$name has no ngspice error" [expr {[attempt [list margin::check_log $log]] eq ""}]
    set result [attempt [list powerup::result $log $case $supply]]
    if {[catch {dict get $result wrong} wrong]} {
        check "$name gives a result" 0 "($result)"
        continue
    }
    check "$name reads as a right evaluation" [expr {$wrong == 0}] "(returned '$result')"
    set margin [expr {[margin::signed [dict get $result ione] [dict get $result itwo] [dict get $case due]] * 1e3}]
    check "$name reads a margin of $printed mV at SE, as the bench printed" [near $margin $printed 0.006] "(read $margin mV)"
}
set case [lsearch -inline -index 1 $maj3 low1ns_sn1_tn1_a001]
set log [read_case stuck_enable.log]
expect_error "the log of the run with E held low fails its log check" [list margin::check_log $log] "ngspice reported"
expect_error "the log of the run with E held low fails its result line" [list powerup::result $log $case 1.08] \
    "garbled 'powerup' line"
set log [read_case cut_short.log]
check "the log cut off after its SE measure passes the log check, which reads errors only" \
    [expr {[attempt [list margin::check_log $log]] eq ""}]
expect_error "the log cut off after its SE measure fails its result line" [list powerup::result $log $case 1.08] \
    "0 result lines"

# The bench itself on a broken set-up
# Each case stops before ngspice runs, except the last, which has no ngspice
# on its PATH.
puts "test_powerup: the bench on a broken set-up"
foreach {name text} [list flat.spice $flat no_tn.spice [string map {xcore_TN xcore_XN} $flat] header.spice "* no models" \
    .spiceinit "set num_threads=4"] {
    set channel [open [file join $run $name] w]
    puts $channel $text
    close $channel
}
file mkdir [file join $run empty]
proc bench_run {arguments settings} {
    global run env
    set saved [array get env]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SPICE_USERINIT_DIR} {
        unset -nocomplain env($name)
    }
    array set env [list SIGNOFF_HEADER [file join $run header.spice] SIGNOFF_NETLIST [file join $run flat.spice] \
        SIGNOFF_DIR $run SIGNOFF_VDD 1.08 SPICE_USERINIT_DIR $run]
    array set env $settings
    foreach {name value} $settings {
        if {$value eq ""} {
            unset env($name)
        }
    }
    set status [catch {exec [info nameofexecutable] bench/powerup.tcl {*}$arguments 2>@1} output]

    # Unset names one by one, since unsetting the whole array would cut env
    # off from the environment of later child processes.
    foreach name [array names env] {
        if {![dict exists $saved $name]} {
            unset env($name)
        }
    }
    array set env $saved
    return [list $status $output]
}
foreach {label arguments settings pattern} [list \
    "a cell without a network" nokit_gate {} "build/net/nokit_gate.tcl can't be read" \
    "no cell" {} {} "usage" \
    "SIGNOFF_NETLIST unset" crtl_tg_maj3 {SIGNOFF_NETLIST ""} "SIGNOFF_NETLIST is not set" \
    "a netlist that can't be read" crtl_tg_maj3 [list SIGNOFF_NETLIST [file join $run none.spice]] "can't be read" \
    "SIGNOFF_VDD 'high'" crtl_tg_maj3 {SIGNOFF_VDD high} "not a positive supply" \
    "a netlist without xcore_TN" crtl_tg_maj3 [list SIGNOFF_NETLIST [file join $run no_tn.spice]] "no net xcore_TN" \
    "SPICE_USERINIT_DIR unset" crtl_tg_maj3 {SPICE_USERINIT_DIR ""} "names no readable .spiceinit" \
    "SPICE_USERINIT_DIR without .spiceinit" crtl_tg_maj3 [list SPICE_USERINIT_DIR [file join $run empty]] \
        "names no readable .spiceinit" \
    "no ngspice on the PATH" crtl_tg_maj3 [list PATH [file join $run nothing]] "ngspice failed" \
] {
    lassign [bench_run $arguments $settings] status output
    check "the bench with $label exits non-zero" [expr {$status != 0}] "(printed '$output')"
    check "the bench with $label says so" [string match "*$pattern*" $output] "(printed '$output')"
}

# The bench with a stand-in for ngspice
# The stand-in reads the deck's supply, E's rise and initial conditions and
# echoes the result line of a right evaluation, Y following LB's start. With
# FAKE_MODE wrong it turns Y and YB over in case low1us_sn1_tn0_a110, and
# with FAKE_MODE crash it prints an error and exits 1 in case low1ns_sn0_tn1_a011.
puts "test_powerup: the bench with a stand-in for ngspice"
file mkdir [file join $run fake]
set channel [open [file join $run fake ngspice] w]
puts $channel "#!/bin/sh
exec [info nameofexecutable] [file normalize [file join $run fake ngspice.tcl]] \"\$@\"
"
close $channel
file attributes [file join $run fake ngspice] -permissions 0755
set channel [open [file join $run fake ngspice.tcl] w]
puts $channel {
    set channel [open [lindex $argv end]]
    set deck [read $channel]
    close $channel
    regexp {power-up case (\S+)} $deck -> name
    regexp {\nvdd vdd 0 (\S+)} $deck -> vdd
    regexp {\nve e 0 pwl\(0 0 (\S+)} $deck -> rise
    regexp {\n\.ic v\(\S+\)=(\S+) v\(\S+\)=(\S+) v\(\S+\)=(\S+) v\(\S+\)=(\S+)} $deck -> sn tn l lb
    set mode [expr {[info exists env(FAKE_MODE)] ? $env(FAKE_MODE) : ""}]
    if {$mode eq "crash" && $name eq "low1ns_sn0_tn1_a011"} {
        puts "Error: no such model sg13_lv_nmos"
        exit 1
    }
    set y $lb
    set yb $l
    if {$mode eq "wrong" && $name eq "low1us_sn1_tn0_a110"} {
        lassign [list $yb $y] y yb
    }
    puts "powerup $sn $tn [expr {$vdd - $lb}] [expr {$vdd - $l}] 0.001 0.001 [expr {$rise + 0.95e-9}] 0.3 0.2 $y $yb $y $yb"
}
close $channel
set fake_path [file join $run fake]
lassign [bench_run crtl_tg_maj3 [list PATH $fake_path FAKE_MODE right]] status output
check "the bench with right evaluations exits zero" [expr {$status == 0}] "(printed '$output')"
check "the bench with right evaluations prints errors = 0" [regexp -line {^errors = 0$} $output] "(printed '$output')"
check "the bench prints cases = 56" [regexp -line {^cases = 56$} $output] "(printed '$output')"
lassign [bench_run crtl_tg_maj3 [list PATH $fake_path FAKE_MODE wrong]] status output
check "the bench with one wrong evaluation exits zero" [expr {$status == 0}] "(printed '$output')"
check "the bench with one wrong evaluation prints errors = 1" [regexp -line {^errors = 1$} $output] "(printed '$output')"
check "the bench names the wrong case" \
    [regexp -line {^powerup bench: low1us_sn1_tn0_a110 .*WRONG$} $output] "(printed '$output')"
set wrong_lines [llength [regexp -all -line -inline {WRONG$} $output]]
check "the bench marks one case wrong" [expr {$wrong_lines == 1}] "(marked $wrong_lines)"
lassign [bench_run crtl_tg_maj3 [list PATH $fake_path FAKE_MODE crash]] status output
check "the bench with a crashed run exits non-zero" [expr {$status != 0}] "(printed '$output')"
check "the bench with a crashed run names its case" \
    [string match "*ngspice failed on case low1ns_sn0_tn1_a011*no such model*" $output] "(printed '$output')"
check "the bench with a crashed run prints no errors figure" [expr {![regexp -line {^errors = } $output]}]

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
