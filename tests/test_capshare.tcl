# Capshare bench test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/measure.tcl
source bench/margin_measure.tcl
source bench/capshare_measure.tcl
source gen/network.tcl
source tests/check.tcl
fconfigure stdout -buffering line
set cases tests/cases/capshare

# Deviation from the mean
puts "test_capshare: deviation from the mean"

# Six inputs at 100 fF and one at 100 + x: the mean is 100 + x / 7 and the
# odd one deviates by (6 x / 7) / (100 + x / 7), which is 3% at x = 3.518.
set over [attempt {capshare::deviation {103.6 100 100 100 100 100 100}}]
check "one input 3.6% high is past 3%" \
    [expr {[string match {*max_dev_pct*} $over] && [dict get $over max_dev_pct] > 3}] "(returned '$over')"
set under [attempt {capshare::deviation {100 100 100 100 100 100 103.5}}]
check "one input 3.5% high is within 3%" \
    [expr {[string match {*max_dev_pct*} $under] && [dict get $under max_dev_pct] < 3}] "(returned '$under')"
check "3.6% high reads [format %.4f [expr {(6 * 3.6 / 7) / (100 + 3.6 / 7) * 100}]]%" \
    [near [dict get $over max_dev_pct] [expr {(6 * 3.6 / 7) / (100 + 3.6 / 7) * 100}] 1e-9]
check "worst input first is A0" [expr {[dict get $over worst] == 0}] "(worst [dict get $over worst])"
check "worst input last is A6" [expr {[dict get $under worst] == 6}] "(worst [dict get $under worst])"

# A low input deviates as much as a high one, in either order
set low_first [attempt {capshare::deviation {96 100 102 100}}]
set low_last [attempt {capshare::deviation {102 100 100 96}}]
check "a low input first is the worst" [expr {[dict get $low_first worst] == 0}] "(returned '$low_first')"
check "a low input last is the worst" [expr {[dict get $low_last worst] == 3}] "(returned '$low_last')"
check "mean of 96, 100, 102 and 100 is 99.5" [near [dict get $low_first mean] 99.5 1e-9]
check "both orders give the same deviation" \
    [near [dict get $low_first max_dev_pct] [dict get $low_last max_dev_pct] 1e-12]
expect_error "no couplings fail" {capshare::deviation {}} "no couplings"
expect_error "a garbled coupling fails" {capshare::deviation {100 1o0}} "not a number"

# Coupling lines
puts "test_capshare: coupling lines"
set good "capshare 0 3.6e-14\ncapshare 1 3.6e-14\ncapshare 2 3.5e-14\n"
set result [attempt {capshare::couplings [measure::lines $good capshare 2] 3 1.2}]
check "three lines give three couplings" [expr {[llength $result] == 3 && [near [lindex $result 2] [expr {3.5e-14 / 1.2 * 1e15}] 1e-9]}] \
    "(returned '$result')"
expect_error "a missing line fails" {capshare::couplings [measure::lines "capshare 0 3.6e-14\ncapshare 1 3.6e-14\n" capshare 2] 3 1.2} \
    "2 coupling lines, not 3"
expect_error "a line with a missing field fails" {capshare::couplings [measure::lines "capshare 0\ncapshare 1 3.6e-14\ncapshare 2 3.6e-14\n" capshare 2] 3 1.2} \
    "garbled 'capshare' line"
expect_error "a failed measure fails" {capshare::couplings [measure::lines "capshare 0 3.6e-14\ncapshare 1 failed\ncapshare 2 3.6e-14\n" capshare 2] 3 1.2} \
    "not a number"
expect_error "a nan charge fails" {capshare::couplings [measure::lines "capshare 0 3.6e-14\ncapshare 1 nan\ncapshare 2 3.6e-14\n" capshare 2] 3 1.2} \
    "not a number"
expect_error "lines out of order fail" {capshare::couplings [measure::lines "capshare 0 3.6e-14\ncapshare 2 3.6e-14\ncapshare 1 3.6e-14\n" capshare 2] 3 1.2} \
    "input 2 where input 1 was expected"
expect_error "a negative charge fails" {capshare::couplings [measure::lines "capshare 0 3.6e-14\ncapshare 1 -3.6e-14\ncapshare 2 3.6e-14\n" capshare 2] 3 1.2} \
    "not positive"
expect_error "a zero supply fails" {capshare::couplings [measure::lines $good capshare 2] 3 0} "not positive"
expect_error "an ngspice error line fails" {margin::check_log "Error: unknown subckt: cap_share7\ncapshare 0 3e-14"} \
    "ngspice reported"

# Ports
puts "test_capshare: ports"
check "A0 to A6, SUM, VDD and VSS are 7 inputs" \
    [expr {[attempt {capshare::inputs {a0 a1 a2 a3 a4 a5 a6 sum vdd vss}}] == 7}]
check "ports in another order are accepted" [expr {[attempt {capshare::inputs {vss sum a1 vdd a0}}] == 2}]
expect_error "a missing SUM fails" {capshare::inputs {a0 a1 vdd vss}} "no port SUM"
expect_error "a gap in the inputs fails" {capshare::inputs {a0 a2 sum vdd vss}} "A1 is missing"
expect_error "a port twice fails" {capshare::inputs {a0 a0 sum vdd vss}} "appears twice"
expect_error "a foreign port fails" {capshare::inputs {a0 e sum vdd vss}} "port e is none"
expect_error "no inputs fail" {capshare::inputs {sum vdd vss}} "no inputs"

# Windows
set windows [capshare::windows 3]
set apart 1
foreach window $windows {
    lassign $window rise fall from to
    if {!($from < $rise && $rise + $capshare::edge < $to && $to < $fall)} {
        set apart 0
    }
}
check "each charge window holds its rise and ends before its fall" $apart "(windows $windows)"
check "the next input rises after the last one fell" \
    [expr {[lindex $windows 1 2] > [lindex $windows 0 1] + $capshare::edge}]

# Bench without signoff
puts "test_capshare: bench outside signoff"
set saved {}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {[info exists env($name)]} {
        dict set saved $name $env($name)
        unset env($name)
    }
}
set code [catch {exec tclsh bench/capshare.tcl cap_share7 2>@1} output]
check "the bench fails outside signoff" [expr {$code == 1}] "(exit status 0)"
check "its message names SIGNOFF_HEADER" [string match "*SIGNOFF_HEADER is not set*" $output] "(output '$output')"
dict for {name value} $saved {
    set env($name) $value
}

# Hand check of the coupling

# The committed log is the bench's typical-corner run on the extracted
# cap_share7 (signoff sim signoff/sumweigh.toml capshare7). Each coupling is
# one MIM unit by the kit's area and edge figures plus the extracted wiring
# between the plate and SUM, which the layout keeps under 5% of a unit.
puts "test_capshare: hand check of the coupling"
set unit_side [dict get [network::share cap_share7 7] unit_side]
set hand [network::mim_ff $unit_side]
set log [read_case cap_share7_typ.log]
set couplings [attempt {capshare::couplings [measure::lines $log capshare 2] 7 1.2}]
check "the committed log gives 7 couplings" [expr {[llength $couplings] == 7}] "(returned '$couplings')"
foreach index {0 3 6} {
    set value [lindex $couplings $index]
    check [format "coupling of A%d lies within 0 to 5%% above the hand figure of %.2f fF (%.3f um MIM)" $index $hand $unit_side] \
        [expr {[string is double -strict $value] && $value >= $hand && $value <= 1.05 * $hand}] "(simulated $value fF)"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
