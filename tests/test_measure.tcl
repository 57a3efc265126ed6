# Offset bench arithmetic test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/measure.tcl
source tests/check.tcl
fconfigure stdout -buffering line

set cases tests/cases/offset
set vdd 1.2

# A bracket and step count like the deck's, and the width of the final bracket
set low -0.0199
set high 0.0201
set count 10
set final_step [expr {($high - $low) / 2**$count}]

# Bench steps

proc offset_of {log} {
    global low high count vdd
    return [measure::bisection [measure::lines $log step 5] $low $high $count $vdd]
}

# Writes the step lines that the deck echoes for a comparator that decides one
# when vd is above truth, and returns them with the final bracket. Moves is a
# dict of step index and offset added to the printed vd; the rule goes on from
# the exact middle, as the deck's own arithmetic does. Print is the format of
# vd and vin.
proc bisection_log {truth {steps 10} {moves {}} {print %.17g}} {
    global low high
    set lo $low
    set hi $high
    set log ""
    for {set index 0} {$index < $steps} {incr index} {
        set middle [expr {($lo + $hi) / 2.0}]
        set vd $middle
        if {[dict exists $moves $index]} {
            set vd [expr {$vd + [dict get $moves $index]}]
        }
        set shown [format $print $vd]
        if {$middle > $truth} {
            append log "step $index $shown 1.19968 0.000301 $shown\n"
            set hi $middle
        } else {
            append log "step $index $shown 0.000301 1.19968 $shown\n"
            set lo $middle
        }
    }
    return [list $log $lo $hi]
}

# Replaces field of the step line with index by the words of value; an
# empty value removes the field. Fields count from the tag, so vd is 2.
proc with_field {log index field value} {
    set edited {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "step" && [lindex $words 1] eq $index} {
            set line [join [lreplace $words $field $field {*}$value] " "]
        }
        lappend edited $line
    }
    return [join $edited \n]
}

# Bisection against the rule
puts "test_measure: bisection of a made-up comparator"
foreach truth {0.001234 -0.0035} {
    set label [format "bisection of a %+.3f mV offset" [expr {$truth * 1e3}]]
    lassign [bisection_log $truth] log lo hi
    set offset [attempt [list offset_of $log]]
    check "$label passes" [string is double -strict $offset] "(returned '$offset')"
    check "$label lies in the final bracket" \
        [expr {[string is double -strict $offset] && $lo <= $offset && $offset <= $hi}] \
        "(returned '$offset', bracket $lo to $hi)"
    check "$label is within one final step of the truth" [near $offset $truth $final_step] \
        "(returned '$offset', step $final_step)"
}

# Tolerance of the applied vd
# The bench allows for ngspice's six printed digits: 1 pV plus 6e-6 of the
# middle. Step 4 of a 1.234 mV offset applies the middle below.
set middle4 [lindex [regexp -all -inline {\S+} [lindex [split [lindex [bisection_log 0.001234 5] 0] \n] 4]] 2]
set tolerance [expr {1e-12 + 6e-6 * abs($middle4)}]
set log [lindex [bisection_log 0.001234 10 [list 4 [expr {1.05 * $tolerance}]]] 0]
expect_error "bisection with step 4 off by just more than the tolerance fails" [list offset_of $log] "step 4 applied"
set log [lindex [bisection_log 0.001234 10 [list 4 [expr {-0.95 * $tolerance}]]] 0]
check "bisection with step 4 off by just less than the tolerance passes" \
    [near [attempt [list offset_of $log]] 0.001234 $final_step]

# Steps missing, out of order or extra
puts "test_measure: bisection logs with wrong steps"
set good [lindex [bisection_log 0.001234] 0]
set rows [split [string trim $good] \n]
expect_error "bisection with step 5 missing fails" [list offset_of [join [lreplace $rows 5 5] \n]] "ran 9 steps"
expect_error "bisection with steps 3 and 4 swapped fails" \
    [list offset_of [join [lreplace $rows 3 4 [lindex $rows 4] [lindex $rows 3]] \n]] "out of order"
expect_error "bisection with an eleventh step fails" [list offset_of [lindex [bisection_log 0.001234 11] 0]] "ran 11 steps"

# Offset beyond the bracket
expect_error "bisection where every step decided one fails" [list offset_of [lindex [bisection_log -0.025] 0]] "every step decided one"
expect_error "bisection where every step decided zero fails" [list offset_of [lindex [bisection_log 0.025] 0]] "every step decided zero"

# Steps without a decision
expect_error "bisection with D and DB both high at step 6 fails" \
    [list offset_of [with_field [with_field $good 6 3 1.19968] 6 4 1.19968]] "no decision"
expect_error "bisection with D and DB both low at step 6 fails" \
    [list offset_of [with_field [with_field $good 6 3 0.000301] 6 4 0.000301]] "no decision"

# Garbled step lines
puts "test_measure: garbled step lines"
expect_error "bisection with vin missing from step 2 fails" [list offset_of [with_field $good 2 5 {}]] "garbled"
expect_error "bisection with vin 'nan' at step 2 fails" [list offset_of [with_field $good 2 5 nan]] "not a number"
expect_error "bisection with D 'NaN' at step 2 fails" [list offset_of [with_field $good 2 3 NaN]] "not a number"
expect_error "bisection with vd 'high' at step 2 fails" [list offset_of [with_field $good 2 2 high]] "not a number"
expect_error "bisection with vin '\$&vin' left unexpanded at step 2 fails" \
    [list offset_of [with_field $good 2 5 {$&vin}]] "not a number"
expect_error "bisection with index 'x' at step 2 fails" [list offset_of [with_field $good 2 1 x]] "out of order"

# Logs as ngspice prints them
# Echo prints six significant digits whatever numdgt says, so an applied vd
# near 20 mV is rounded by up to 50 nV, more than the tolerance above.
puts "test_measure: bisection logs at ngspice's six digits"
set offset [attempt [list offset_of [read_case bisection_ngspice.log]]]
check "bisection of the ngspice log of a 12.3 mV offset is within one final step" \
    [near $offset 0.0123 $final_step] "(returned '$offset')"
set misses {}
for {set tenth -195} {$tenth <= 195} {incr tenth 10} {
    set truth [expr {$tenth * 1e-4}]
    set offset [attempt [list offset_of [lindex [bisection_log $truth 10 {} %g] 0]]]
    if {![near $offset $truth $final_step]} {
        lappend misses [format "%.1f mV" [expr {$truth * 1e3}]]
    }
}
check "bisection at six digits passes from -19.5 to +19.5 mV in 1 mV steps" [expr {[llength $misses] == 0}] \
    "([llength $misses] of 40 offsets failed: [join $misses {, }])"

# Decision
puts "test_measure: decision"
check "decision with D just above half the supply is one" [expr {[attempt {measure::decision 0.6001 0.0003 1.2}] eq "1"}]
check "decision with D just below half the supply is zero" [expr {[attempt {measure::decision 0.5999 1.1997 1.2}] eq "0"}]
check "decision with D high and DB low is one" [expr {[attempt {measure::decision 1.19968 0.000301 1.2}] eq "1"}]
check "decision with DB high and D low is zero" [expr {[attempt {measure::decision 0.000301 1.19968 1.2}] eq "0"}]
expect_error "decision with D and DB both just above half fails" {measure::decision 0.6001 0.6001 1.2} "no decision"
expect_error "decision with D and DB both just below half fails" {measure::decision 0.5999 0.5999 1.2} "no decision"
expect_error "decision with DB 'inf' fails" {measure::decision 1.19968 inf 1.2} "not a number"

# Worst and least
puts "test_measure: worst and least"
foreach {values expected} {{1 -3} -3 {-3 1} -3 {3 -1} 3 {-1 3} 3} {
    check "worst of {$values} is $expected" [near [attempt [list measure::worst $values]] $expected 0]
}
expect_error "worst of an empty list fails" {measure::worst {}} "no values"
expect_error "worst of {1 nan} fails" {measure::worst {1 nan}} "not a number"
expect_error "worst of {1 x3} fails" {measure::worst {1 x3}} "not a number"
foreach {values expected} {{2 -1} -1 {-1 2} -1 {0.7 0.5} 0.5 {0.5 0.7} 0.5} {
    check "least of {$values} is $expected" [near [attempt [list measure::least $values]] $expected 0]
}
expect_error "least of an empty list fails" {measure::least {}} "no values"
expect_error "least of {2 -inf} fails" {measure::least {2 -inf}} "not a number"

# Pre-gain
puts "test_measure: pre-gain"
proc pregain_of {log} {
    return [measure::pregain [measure::lines $log gain 6] $::vdd 4]
}
# TN - SN of each threshold of the written log
set expected {1 0.055355 2 0.048321 3 0.033456 4 0.052875}
set result [attempt [list pregain_of [read_case pregain.log]]]
check "pre-gain of four thresholds passes with no wrong decision" \
    [expr {![string match "error: *" $result] && [lindex $result 1] == 0}] "(returned '$result')"
set gains [lindex $result 0]
foreach {k gain} $expected {
    check "pre-gain of threshold $k is TN - SN" \
        [expr {![catch {dict get $gains $k} found] && [near $found $gain 1e-9]}] "(returned '$gains')"
}
check "least pre-gain is threshold 3's" [near [attempt [list measure::least [dict values $gains]]] 0.033456 1e-9]
set result [attempt [list pregain_of [read_case pregain_zero.log]]]
check "pre-gain where threshold 3 decided zero counts one wrong decision" [expr {[lindex $result 1] eq "1"}] "(returned '$result')"
expect_error "pre-gain log with the SN of threshold 2 missing fails" [list pregain_of [read_case pregain_missing_sn.log]] "garbled"
expect_error "pre-gain line with SN missing fails" \
    {measure::pregain {{1 1.19958 0.000341 0.449873 0.0113}} 1.2 1} "garbled"
expect_error "pre-gain without lines fails" {measure::pregain {} 1.2 15} "0 pre-gain lines"
set lines [measure::lines [read_case pregain.log] gain 6]
expect_error "pre-gain with threshold 4 missing fails" [list measure::pregain [lrange $lines 0 2] 1.2 4] "3 pre-gain lines"
expect_error "pre-gain with thresholds 2 and 3 swapped fails" \
    [list measure::pregain [lreplace $lines 1 2 [lindex $lines 2] [lindex $lines 1]] 1.2 4] "threshold 3 where 2"

# Kick in units
# With 200 fF of coupling, a plate amplitude of 0.4625 V and a node rise of
# 0.25 V, the whole node is 200 fF * 0.4625 / 0.25 = 370 fF. A shift of 1 mV
# is 0.37 fC, and 0.37 fC / (12 fF * 1.2 V) = 0.025694 unit.
puts "test_measure: kick in units"
check "kick of 1 mV on a 370 fF node is 0.025694 unit" \
    [near [attempt {measure::kick_units 1e-3 200e-15 0.4625 0.25 12e-15 1.2}] 0.025694 1e-6]
expect_error "kick with a zero rise fails" {measure::kick_units 1e-3 200e-15 0.4625 0 12e-15 1.2} "did not rise"
expect_error "kick with a negative rise fails" {measure::kick_units 1e-3 200e-15 0.4625 -0.25 12e-15 1.2} "did not rise"
expect_error "kick with a negative plate amplitude fails" {measure::kick_units 1e-3 200e-15 -0.4625 0.25 12e-15 1.2} "not positive"
expect_error "kick with a shift 'nan' fails" {measure::kick_units nan 200e-15 0.4625 0.25 12e-15 1.2} "not a number"

# Each of unit, supply and coupling not positive on its own
foreach {name script} {
    "a zero unit" {measure::kick_units 1e-3 200e-15 0.4625 0.25 0 1.2}
    "a negative unit" {measure::kick_units 1e-3 200e-15 0.4625 0.25 -12e-15 1.2}
    "a zero supply" {measure::kick_units 1e-3 200e-15 0.4625 0.25 12e-15 0}
    "a negative supply" {measure::kick_units 1e-3 200e-15 0.4625 0.25 12e-15 -1.2}
    "a zero coupling" {measure::kick_units 1e-3 0 0.4625 0.25 12e-15 1.2}
    "a negative coupling" {measure::kick_units 1e-3 -200e-15 0.4625 0.25 12e-15 1.2}
} {
    expect_error "kick with $name fails" $script "not positive"
}

# Parts of the latency
# E rises at 0.5 ns, INT at 0.62 ns, SE at 0.81 ns, SN and TN split at
# 1.05 ns and D rises at 1.19 ns. The parts are 0.12, 0.19, 0.24 and 0.14 ns
# and add up to the 0.69 ns output delay.
puts "test_measure: parts of the latency"
set parts [attempt {measure::latency_parts 0.5e-9 0.62e-9 0.81e-9 1.05e-9 1.19e-9}]
check "latency parts of events in order pass" [expr {[llength $parts] == 4 && ![string match "error: *" $parts]}] "(returned '$parts')"
foreach name {start integration regeneration output} expected {0.12e-9 0.19e-9 0.24e-9 0.14e-9} part $parts {
    check "latency part $name is [format %g [expr {$expected * 1e9}]] ns" [near $part $expected 1e-18] "(returned '$part')"
}
check "latency parts add up to the output delay" \
    [expr {[llength $parts] == 4 && [near [tcl::mathop::+ {*}$parts] 0.69e-9 1e-18]}] "(returned '$parts')"
check "latency parts with a part of 1 fs pass" \
    [expr {[llength [attempt {measure::latency_parts 0.5e-9 0.62e-9 0.81e-9 0.810001e-9 1.19e-9}]] == 4}]
expect_error "latency parts with SE and the split swapped fail" \
    {measure::latency_parts 0.5e-9 0.62e-9 1.05e-9 0.81e-9 1.19e-9} "out of order"
expect_error "latency parts with INT before E fail" \
    {measure::latency_parts 0.5e-9 0.42e-9 0.81e-9 1.05e-9 1.19e-9} "out of order"
expect_error "latency parts with D before the split fail" \
    {measure::latency_parts 0.5e-9 0.62e-9 0.81e-9 1.19e-9 1.05e-9} "out of order"
expect_error "latency parts with the split at the time of SE fail" \
    {measure::latency_parts 0.5e-9 0.62e-9 0.81e-9 0.81e-9 1.19e-9} "out of order"
expect_error "latency parts with a split time 'nan' fail" \
    {measure::latency_parts 0.5e-9 0.62e-9 0.81e-9 nan 1.19e-9} "not a number"
expect_error "latency parts with an empty INT time fail" \
    {measure::latency_parts 0.5e-9 "" 0.81e-9 1.05e-9 1.19e-9} "not a number"
expect_error "latency parts with a D time 'abc' fail" \
    {measure::latency_parts 0.5e-9 0.62e-9 0.81e-9 1.05e-9 abc} "not a number"

# Plate scales
# With previous scales of 1.85, a common mode of 0.25 V that reached 0.225 V
# and half a unit of 12 mV that reached 10 mV need scales of
# 1.85 * 0.25 / 0.225 = 2.05556 and 1.85 * 12 / 10 = 2.22. A second pass from
# scales of 2 that reached 0.05 V and 12 mV keeps them.
puts "test_measure: plate scales"
set previous {{1.85 1.85} {2 2}}
set scales [attempt {measure::plate_scales {{0 0.23 0.22} {1 0.056 0.044}} {0.25 0.05} 0.012 $previous}]
check "plate scales of two modes pass" [expr {[llength $scales] == 2}] "(returned '$scales')"
check "common scale of 0.25 V is 2.05556" [near [lindex $scales 0 0] 2.055556 1e-6] "(returned '$scales')"
check "differential scale of 0.25 V is 2.22" [near [lindex $scales 0 1] 2.22 1e-9] "(returned '$scales')"
check "scales of 0.05 V that reached their levels stay 2" \
    [expr {[near [lindex $scales 1 0] 2 1e-9] && [near [lindex $scales 1 1] 2 1e-9]}] "(returned '$scales')"
expect_error "plate scales with a mode missing fail" {measure::plate_scales {{0 0.23 0.22}} {0.25 0.05} 0.012 $previous} "1 level lines and 2"
expect_error "plate scales with a previous scale missing fail" \
    {measure::plate_scales {{0 0.23 0.22} {1 0.056 0.044}} {0.25 0.05} 0.012 {{1.85 1.85}}} "1 previous scales"
expect_error "plate scales with lines swapped fail" \
    {measure::plate_scales {{1 0.056 0.044} {0 0.23 0.22}} {0.25 0.05} 0.012 $previous} "line 1 where 0"
expect_error "plate scales with I2 above I1 fail" {measure::plate_scales {{0 0.22 0.23}} {0.25} 0.012 {{1.85 1.85}}} "did not follow"
expect_error "plate scales with both nodes at zero fail" {measure::plate_scales {{0 0 0}} {0.25} 0.012 {{1.85 1.85}}} "did not follow"
expect_error "plate scales with V(I2) 'nan' fail" {measure::plate_scales {{0 0.23 nan}} {0.25} 0.012 {{1.85 1.85}}} "not a number"
expect_error "plate scales with a previous scale 'abc' fail" {measure::plate_scales {{0 0.23 0.22}} {0.25} 0.012 {{abc 1.85}}} "not a number"

# Node levels
# Threshold 1 sits at 0.1 V and threshold 2 at 0.3 V, each with I1 above I2
# and then below. Exact lines reach 0.106 and 0.094 V, and 0.294 and 0.306 V.
# One line has the common mode off by 0.1 mV and another the difference off
# by 0.3 mV.
puts "test_measure: node levels at the window"
set modes {0.1 0.3}
set exact {{1 1 0.106 0.094} {1 -1 0.094 0.106} {2 1 0.306 0.294} {2 -1 0.294 0.306}}
proc levels_with {index line} {
    return [lreplace $::exact $index $index $line]
}
set common_off {1 1 0.1061 0.0941}
set difference_off {2 -1 0.29385 0.30615}
check "level error with the larger error on the last line is 0.3 mV" \
    [near [attempt [list measure::level_error [lreplace [levels_with 0 $common_off] 3 3 $difference_off] $modes 0.012]] 0.3e-3 1e-12]
check "level error with the larger error on the first line is 0.3 mV" \
    [near [attempt [list measure::level_error [lreplace [levels_with 0 {1 1 0.10615 0.09385}] 3 3 {2 -1 0.2941 0.3061}] $modes 0.012]] 0.3e-3 1e-12]
check "level error of exact levels is zero" [near [attempt [list measure::level_error $exact $modes 0.012]] 0 1e-15]
check "level error of a difference of the wrong sign is 24 mV" \
    [near [attempt [list measure::level_error [levels_with 1 {1 -1 0.106 0.094}] $modes 0.012]] 0.024 1e-12]
expect_error "level error without lines fails" {measure::level_error {} $modes 0.012} "0 level lines, not 4"
expect_error "level error with the last line missing fails" [list measure::level_error [lrange $exact 0 2] $modes 0.012] "3 level lines, not 4"
expect_error "level error with threshold 3 of two fails" \
    [list measure::level_error [levels_with 3 {3 -1 0.294 0.306}] $modes 0.012] "threshold 3, sign -1, where threshold 2"
expect_error "level error with the signs of threshold 1 swapped fails" \
    [list measure::level_error [lreplace $exact 0 1 [lindex $exact 1] [lindex $exact 0]] $modes 0.012] "sign -1, where threshold 1, sign 1"
expect_error "level error with sign 0 fails" [list measure::level_error [levels_with 0 {1 0 0.1 0.1}] $modes 0.012] "sign 0, where"
expect_error "level error with V(I2) missing fails" [list measure::level_error [levels_with 0 {1 1 0.106}] $modes 0.012] "garbled"
expect_error "level error with V(I1) 'abc' fails" [list measure::level_error [levels_with 0 {1 1 abc 0.094}] $modes 0.012] "not a number"

# Delays of the sweep
# Two thresholds, each with I1 above and then below. Threshold 1 is slower
# with I1 below (1.3 ns), threshold 2 with I1 above (1.4 ns).
puts "test_measure: delays of the sweep"
set lines {
    {1 1 1.2 0 0.75e-9 1.95e-9}
    {1 -1 0 1.2 0.75e-9 2.05e-9}
    {2 1 1.2 0 0.75e-9 2.15e-9}
    {2 -1 0 1.2 0.75e-9 1.85e-9}
}
set result [attempt [list measure::delays $lines 1.2 2]]
check "delays of two thresholds pass with no wrong decision" \
    [expr {![string match "error: *" $result] && [lindex $result 1] == 0}] "(returned '$result')"
set delays [lindex $result 0]
check "delay of threshold 1 is its slower sign, I1 below" \
    [expr {![catch {dict get $delays 1} found] && [near $found 1.3e-9 1e-18]}] "(returned '$delays')"
check "delay of threshold 2 is its slower sign, I1 above" \
    [expr {![catch {dict get $delays 2} found] && [near $found 1.4e-9 1e-18]}] "(returned '$delays')"
set result [attempt [list measure::delays [lreplace $lines 1 1 {1 -1 1.2 0 0.75e-9 2.05e-9}] 1.2 2]]
check "a one where I1 was below counts 1 wrong" [expr {[lindex $result 1] eq "1"}] "(returned '$result')"
set result [attempt [list measure::delays [lreplace $lines 2 2 {2 1 0 1.2 0.75e-9 2.15e-9}] 1.2 2]]
check "a zero where I1 was above counts 1 wrong" [expr {[lindex $result 1] eq "1"}] "(returned '$result')"
expect_error "delays with a line missing fail" [list measure::delays [lrange $lines 0 2] 1.2 2] "3 delay lines, not 4"
expect_error "delays with the signs of threshold 2 swapped fail" \
    [list measure::delays [lreplace $lines 2 3 [lindex $lines 3] [lindex $lines 2]] 1.2 2] "sign -1, where threshold 2, sign 1"
expect_error "delays with D rising before E fail" \
    [list measure::delays [lreplace $lines 0 0 {1 1 1.2 0 0.75e-9 0.7e-9}] 1.2 2] "not after E"
expect_error "delays with no decision fail" [list measure::delays [lreplace $lines 0 0 {1 1 1.2 1.2 0.75e-9 1.95e-9}] 1.2 2] "no decision"
expect_error "delays with the D time missing fail" [list measure::delays [lreplace $lines 0 0 {1 1 1.2 0 0.75e-9}] 1.2 2] "garbled"
expect_error "delays with a D time 'nan' fail" [list measure::delays [lreplace $lines 0 0 {1 1 1.2 0 0.75e-9 nan}] 1.2 2] "not a number"

# Energy
# 60 fC drawn at 1.2 V is 72 fJ.
puts "test_measure: energy"
check "energy of 60 fC at 1.2 V is 72 fJ" [near [attempt {measure::energy 60e-15 1.2}] 72 1e-9]
check "energy of no charge is 0 fJ" [near [attempt {measure::energy 0 1.2}] 0 0]
expect_error "energy of a charge of -1 aC fails" {measure::energy -1e-18 1.2} "negative"
expect_error "energy at a zero supply fails" {measure::energy 60e-15 0} "not positive"
expect_error "energy at a negative supply fails" {measure::energy 60e-15 -1.2} "not positive"
expect_error "energy of a charge 'abc' fails" {measure::energy abc 1.2} "not a number"
expect_error "energy at a supply 'nan' fails" {measure::energy 60e-15 nan} "not a number"

# Decisions of evaluations in a row
puts "test_measure: evaluations in a row"
check "three right decisions count 0 wrong" [expr {[attempt {measure::wrong_decisions {{1 1.2 0} {2 1.2 0} {3 0 1.2}} {1 1 0} 1.2}] == 0}]
check "a zero where a one was due counts 1 wrong" [expr {[attempt {measure::wrong_decisions {{1 1.2 0} {2 0 1.2} {3 0 1.2}} {1 1 0} 1.2}] == 1}]
check "a one where a zero was due counts 1 wrong" [expr {[attempt {measure::wrong_decisions {{1 1.2 0} {2 1.2 0} {3 1.2 0}} {1 1 0} 1.2}] == 1}]
check "D and DB both low counts as wrong" [expr {[attempt {measure::wrong_decisions {{1 1.2 0} {2 0.1 0.1} {3 0 1.2}} {1 1 0} 1.2}] == 1}]
check "D and DB both high counts as wrong" [expr {[attempt {measure::wrong_decisions {{1 1.2 0} {2 1.1 1.1} {3 0 1.2}} {1 1 0} 1.2}] == 1}]
expect_error "two evaluations where three are due fails" {measure::wrong_decisions {{1 1.2 0} {2 1.2 0}} {1 1 0} 1.2} "2 evaluations, not 3"
expect_error "evaluations out of order fail" {measure::wrong_decisions {{1 1.2 0} {3 1.2 0} {2 0 1.2}} {1 1 0} 1.2} "where 2 was expected"
expect_error "an output 'nan' fails" {measure::wrong_decisions {{1 1.2 0} {2 nan 0} {3 0 1.2}} {1 1 0} 1.2} "not a number"
expect_error "an index 'x' fails" {measure::wrong_decisions {{x 1.2 0} {2 1.2 0} {3 0 1.2}} {1 1 0} 1.2} "not a number"

# Interval between events
puts "test_measure: interval between events"
check "P 52 ps after R reads 52 ps" [near [attempt {measure::interval 0.59e-9 0.642e-9 {"R fall" "P rise"}}] 52 1e-6]
check "P 52 ps before R reads -52 ps" [near [attempt {measure::interval 0.642e-9 0.59e-9 {"R fall" "P rise"}}] -52 1e-6]
check "two equal times read 0 ps" [near [attempt {measure::interval 1e-9 1e-9 {"R fall" "P rise"}}] 0 0]
expect_error "interval with a time 'nan' fails" {measure::interval nan 1e-9 {"R fall" "P rise"}} "R fall is not a number"
expect_error "interval with a missing time fails" {measure::interval 1e-9 "" {"R fall" "P rise"}} "P rise is not a number"

# Kick logs as ngspice prints them
# The bench's kick line holds te tint tse tsplit td first and idle charge
# last. Its typical-corner line splits 0.94328 ns after E's 50% crossing into
# 0.30473, 0.27530, 0.27111 and 0.09214 ns, and 2.33 pC drawn at 1.2 V is
# 2796 fJ.
puts "test_measure: kick logs"
set found [attempt [list measure::lines [read_case kick.log] kick 18]]
check "kick log has one line of 18 fields" [expr {[llength $found] == 1 && [llength [lindex $found 0]] == 18}] "(returned '$found')"
set fields [lindex $found 0]
set parts [attempt [list measure::latency_parts {*}[lrange $fields 0 4]]]
foreach name {start integration regeneration output} expected {0.30473e-9 0.27530e-9 0.27111e-9 0.09214e-9} part $parts {
    check "kick log latency part $name is [format %g [expr {$expected * 1e9}]] ns" [near $part $expected 1e-16] "(returned '$part')"
}
check "kick log energy is 2796 fJ" \
    [near [attempt [list measure::energy [expr {-[lindex $fields 17]}] 1.2]] 2796 1e-3]
expect_error "kick log with the split missing fails" [list measure::lines [read_case kick_missing_split.log] kick 18] "garbled"

# Tagged lines
puts "test_measure: tagged lines"
set log [read_case lines.log]
check "lines finds the two step lines and ignores the other tags" \
    [expr {[attempt [list measure::lines $log step 5]] eq {{0 0.0001 0.000287 1.19971 9.68e-05} {1 0.0101 1.19968 0.000301 0.0097712}}}] \
    "(returned '[attempt [list measure::lines $log step 5]]')"
expect_error "lines with a step line of one field more fails" \
    [list measure::lines "$log\nstep 2 0.0051 1.19968 0.000301 0.0049 0.0049" step 5] "garbled"
expect_error "lines with a step line of one field less fails" \
    [list measure::lines "$log\nstep 2 0.0051 1.19968 0.000301" step 5] "garbled"
check "lines of a log without the tag is empty" [expr {[attempt [list measure::lines $log kick 14]] eq {}}]

# Parallel runs
puts "test_measure: parallel runs"
set run [file join /tmp test_measure.[pid]]
file delete -force $run
file mkdir [file join $run bin] [file join $run none]
set channel [open [file join $run bin ngspice] w]
puts $channel "#!/bin/sh\necho \"ran \$2\"\ncase \$2 in *bad*) exit 3;; esac"
close $channel
file attributes [file join $run bin ngspice] -permissions 0755
set decks {}
foreach name {one bad three} {
    lappend decks [file join $run $name.spice]
}
set lines {}
set saved $env(PATH)
set env(PATH) [file join $run bin]:$saved
set results [attempt {measure::run_decks $decks 2 {lappend ::lines}}]
set env(PATH) $saved
check "runs: a result for every deck" [expr {[catch {lsort [dict keys $results]} keys] == 0 && $keys eq [lsort $decks]}] "($results)"
check "runs: a run's output is kept" [string match "ran */one.spice*" [lindex [dict get $results [lindex $decks 0]] 1]]
check "runs: a clean exit has status 0" [expr {[lindex [dict get $results [lindex $decks 2]] 0] == 0}]
check "runs: a run that exits 3 has status 1" [expr {[lindex [dict get $results [lindex $decks 1]] 0] == 1}]
check "runs: one progress line a run" [expr {[llength $lines] == 3 && [string match "* ended, 3 of 3" [lindex $lines end]]}] "($lines)"
set env(PATH) [file join $run none]
set results [attempt {measure::run_decks [lrange $decks 0 1] 1 {lappend ::lines}}]
set env(PATH) $saved
check "runs: with no ngspice every run has status 1" \
    [expr {[llength $results] == 4 && [lindex [dict get $results [lindex $decks 0]] 0] == 1 && [lindex [dict get $results [lindex $decks 1]] 0] == 1}] "($results)"
expect_error "runs: no parallel run" {measure::run_decks $decks 0 {lappend ::lines}} "not a number of parallel runs"
file delete -force $run

# Output latch as a subcircuit
puts "subcircuit of the gate's output latch"
source gen/network.tcl
source gen/layout/devices.tcl
set pins {D DB Y YB VDD VSS}
set latch [attempt {measure::subcircuit gate_latch $pins [network::gate_latch]}]
check "latch: one device line for each of its 12 records" \
    [expr {[llength [regexp -all -inline -line {^X} $latch]] == 12}] "($latch)"
check "latch: D drives the reset NMOS" \
    [regexp -line {^XMLRN1 LB D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1$} $latch] "($latch)"
check "latch: the text opens and closes gate_latch" \
    [expr {[string match ".subckt gate_latch D DB Y YB VDD VSS\n*" $latch] && [string match "*\n.ends gate_latch" $latch]}]
set record {MA nmos 0.50 0.13 1 D DB VSS VSS}
check "latch: one finger and a width of 0.01 um are taken" \
    [string match "*XMA D DB VSS VSS sg13_lv_nmos w=0.01u*" [attempt {measure::subcircuit one {D DB VSS} [list [lreplace $record 2 2 0.01]]}]]
expect_error "latch: a width of 0 fails" {measure::subcircuit one {D DB VSS} [list [lreplace $record 2 2 0]]} "not a positive number"
expect_error "latch: a length of -0.13 fails" {measure::subcircuit one {D DB VSS} [list [lreplace $record 3 3 -0.13]]} "not a positive number"
expect_error "latch: 0 fingers fail" {measure::subcircuit one {D DB VSS} [list [lreplace $record 4 4 0]]} "not a positive whole number"
expect_error "latch: a width 'abc' fails" {measure::subcircuit one {D DB VSS} [list [lreplace $record 2 2 abc]]} "not a positive number"
expect_error "latch: a kind 'npn' fails" {measure::subcircuit one {D DB VSS} [list [lreplace $record 1 1 npn]]} "neither nmos nor pmos"
expect_error "latch: a record of eight fields fails" {measure::subcircuit one {D DB VSS} [list [lrange $record 0 7]]} "has 8 fields"
expect_error "latch: a pin that no device reaches fails" {measure::subcircuit one {D DB Y VSS} [list $record]} "pin Y"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
