# Counter bench arithmetic test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/measure.tcl
source bench/margin_measure.tcl
source bench/counter_measure.tcl
source gen/network.tcl
source tests/check.tcl
fconfigure stdout -buffering line

set cases tests/cases/counter_bench
set vdd 1.2

# Run folder
set run [file join /tmp test_counter_bench.[pid]]
file delete -force $run
file mkdir $run
puts "test_counter_bench: run folder $run"

# Vectors
puts "test_counter_bench: vectors"
set vectors {}
for {set count 0} {$count <= 7} {incr count} {
    lappend vectors [attempt [list counter::vector $count 7]]
}
set sums [lmap bits $vectors {tcl::mathop::+ {*}$bits}]
check "count s sets s of seven inputs high" [expr {$sums eq {0 1 2 3 4 5 6 7}}] "(returned '$vectors')"
check "count 1 sets A3" [expr {[lindex $vectors 1] eq {0 0 0 1 0 0 0}}] "(returned '[lindex $vectors 1]')"
check "count 2 sets A6 and A0" [expr {[lindex $vectors 2] eq {1 0 0 0 0 0 1}}] "(returned '[lindex $vectors 2]')"
set nested 0
for {set count 1} {$count < 6} {incr count} {
    set previous [lindex $vectors $count]
    set next [lindex $vectors [expr {$count + 1}]]
    set kept 1
    foreach a $previous b $next {
        if {$a && !$b} {
            set kept 0
        }
    }
    incr nested $kept
}
check "from count 2 to 6, no count keeps every input high that the count below set" [expr {$nested == 0}] \
    "($nested counts do)"
set used [lrepeat 7 0]
foreach bits [lrange $vectors 1 6] {
    foreach bit $bits index {0 1 2 3 4 5 6} {
        if {$bit} {
            lset used $index 1
        }
    }
}
check "counts 1 to 6 use every input" [expr {$used eq {1 1 1 1 1 1 1}}] "(used '$used')"
expect_error "count 8 of seven inputs fails" {counter::vector 8 7} "not from 0 to 7"
expect_error "count -1 fails" {counter::vector -1 7} "not from 0 to 7"
expect_error "count 1.5 fails" {counter::vector 1.5 7} "not from 0 to 7"

# Function of each gate
puts "test_counter_bench: function"
set wrong {}
for {set count 0} {$count <= 7} {incr count} {
    foreach gate {g4 s1 s0} bit {2 1 0} {
        if {[counter::fires $gate $count] != (($count >> $bit) & 1)} {
            lappend wrong "$gate at $count"
        }
    }
    foreach k {2 4 6} {
        if {[counter::fires g$k $count] != ($count >= $k)} {
            lappend wrong "g$k at $count"
        }
    }
}
check "g4, S1 and S0 give the bits of the count, and g_k fires from k on" [expr {$wrong eq ""}] "(wrong: $wrong)"
expect_error "a gate s2 fails" {counter::fires s2 3} "not a gate"
expect_error "count 8 fails" {counter::fires g2 8} "not from 0 to 7"

# Deciding gate
puts "test_counter_bench: deciding gate"
foreach {count expected} {0 {g2 -1} 1 {g2 -1} 2 {g2 1} 3 {g4 -1} 4 {g4 1} 5 {g6 -1} 6 {g6 1} 7 {g6 1}} {
    set found [attempt [list counter::deciding $count]]
    check "count $count is decided by [lindex $expected 0], sign [lindex $expected 1]" [expr {$found eq $expected}] \
        "(returned '$found')"
}
expect_error "count 8 has no deciding gate" {counter::deciding 8} "not from 0 to 7"

# Signed margin over the window
puts "test_counter_bench: signed margin"
check "firing with I1 - I2 from 15 to 40 mV is +15 mV" [near [attempt {counter::signed_worst 0.015 0.040 1}] 0.015 1e-12]
check "not firing with I1 - I2 from -40 to -15 mV is +15 mV" [near [attempt {counter::signed_worst -0.040 -0.015 0}] 0.015 1e-12]
check "firing with I1 - I2 from -1 to 40 mV is -1 mV" [near [attempt {counter::signed_worst -0.001 0.040 1}] -0.001 1e-12]
check "not firing with I1 - I2 from -40 to +1 mV is -1 mV" [near [attempt {counter::signed_worst -0.040 0.001 0}] -0.001 1e-12]
expect_error "a least difference above the greatest fails" {counter::signed_worst 0.04 0.015 1} "above the greatest"
expect_error "a least difference 'nan' fails" {counter::signed_worst nan 0.015 1} "not a number"
expect_error "an expected output of 2 fails" {counter::signed_worst 0.01 0.02 2} "not 0 or 1"

# Made-up evaluations
# Each gate's record holds every field of a gate line; a count line holds S2
# S1 S0 and the rises of E and E2.
proc record {args} {
    set record [dict create tint 2.3e-9 tle 2.6e-9 dmin 0.05 dmax 0.06 i1int 0.01 i1le 0.04 i2le 0.03 \
        i2late 0.03 dpeak 1.2 dbpeak 0.01 tdecide 2.8e-9]
    return [dict merge $record $args]
}
proc evaluation {count args} {
    set gates [dict create]
    foreach gate $counter::gates {
        set fires [counter::fires $gate $count]
        dict set gates $gate [record dmin [expr {$fires ? 0.05 : -0.06}] dmax [expr {$fires ? 0.06 : -0.05}] \
            i1le [expr {$fires ? 0.3 : 0.25}] i2le [expr {$fires ? 0.25 : 0.3}] i2late [expr {$fires ? 0.25 : 0.3}] \
            dpeak [expr {$fires ? 1.2 : 0.01}] dbpeak [expr {$fires ? 0.01 : 1.2}]]
    }
    set values [dict create s2 [expr {($count >> 2) & 1 ? 1.2 : 0}] s1 [expr {($count >> 1) & 1 ? 1.2 : 0}] \
        s0 [expr {$count & 1 ? 1.2 : 0}] te 2.025e-9 te2 3.1e-9]
    foreach {path value} $args {
        if {[lindex $path 0] eq "count"} {
            dict set values [lindex $path 1] $value
        } else {
            dict set gates {*}$path $value
        }
    }
    return [dict create gates $gates count $values]
}
proc evaluations {args} {
    set result {}
    for {set count 0} {$count <= 7} {incr count} {
        set changes {}
        foreach {at path value} $args {
            if {$at == $count} {
                lappend changes $path $value
            }
        }
        lappend result [evaluation $count {*}$changes]
    }
    return $result
}

# Margins
puts "test_counter_bench: margins"
set plain [evaluations]
check "made-up evaluations with 50 mV everywhere give 50 mV" [near [dict get [counter::margins $plain] min] 0.05 1e-12]
foreach {order changes} {
    "s0 at count 3 lower" {3 {s0 dmin} 0.013 5 {g6 dmax} -0.014}
    "g6 at count 5 lower" {3 {s0 dmin} 0.014 5 {g6 dmax} -0.013}
} {
    set found [attempt [list counter::margins [evaluations {*}$changes]]]
    set where [expr {[string match "s0*" $order] ? {s0 3} : {g6 5}}]
    check "least margin of 13 and 14 mV, $order, is 13 mV at $where" \
        [expr {![catch {dict get $found min} least] && [near $least 0.013 1e-12] && [dict get $found where] eq $where}] \
        "(returned '$found')"
}
check "a margin just below zero is negative" \
    [near [dict get [counter::margins [evaluations 4 {g4 dmin} -0.0001]] min] -0.0001 1e-12]
set found [attempt [list counter::least_at_latch [evaluations 2 {s1 i1le} 0.2 2 {s1 i2le} 0.19 6 {g6 i1le} 0.5 6 {g6 i2le} 0.489]]]
check "least margin at the latch enable of 10 and 11 mV is 10 mV at s1, count 2" \
    [expr {[near [lindex $found 0] 0.01 1e-12] && [lrange $found 1 2] eq {s1 2}}] "(returned '$found')"
set found [attempt [list counter::least_at_latch [evaluations 2 {s1 i1le} 0.2 2 {s1 i2le} 0.189 6 {g6 i1le} 0.5 6 {g6 i2le} 0.49]]]
check "least margin at the latch enable of 11 and 10 mV is 10 mV at g6, count 6" \
    [expr {[near [lindex $found 0] 0.01 1e-12] && [lrange $found 1 2] eq {g6 6}}] "(returned '$found')"

# Output errors
puts "test_counter_bench: output errors"
check "right outputs give no error" [expr {[counter::errors $plain $vdd] == 0}]
check "S0 high at count 4 is one error" [expr {[counter::errors [evaluations 4 {count s0} 1.2] $vdd] == 1}]
check "S2 low at count 7 is one error" [expr {[counter::errors [evaluations 7 {count s2} 0] $vdd] == 1}]
check "S1 just above a tenth of the supply at count 0 is an error" \
    [expr {[counter::errors [evaluations 0 {count s1} 0.1201] $vdd] == 1}]
check "S1 just below a tenth of the supply at count 0 is no error" \
    [expr {[counter::errors [evaluations 0 {count s1} 0.1199] $vdd] == 0}]
check "S2 just below nine tenths of the supply at count 4 is an error" \
    [expr {[counter::errors [evaluations 4 {count s2} 1.0799] $vdd] == 1}]
check "two wrong bits of one count are one error" \
    [expr {[counter::errors [evaluations 5 {count s0} 0 5 {count s1} 1.2] $vdd] == 1}]

# Losing output
puts "test_counter_bench: losing output"
check "losing outputs at 0.01 V are 0.83% of the supply" [near [lindex [counter::losing $plain $vdd] 0] [expr {100 * 0.01 / 1.2}] 1e-9]
foreach {order changes where} {
    "DB of g4 at count 5 higher" {5 {g4 dbpeak} 0.121 2 {s0 dpeak} 0.119} {g4 5}
    "D of s0 at count 2 higher" {5 {g4 dbpeak} 0.119 2 {s0 dpeak} 0.121} {s0 2}
} {
    set found [attempt [list counter::losing [evaluations {*}$changes] $vdd]]
    check "losing peaks of 0.121 and 0.119 V, $order, give 10.08% at $where" \
        [expr {[near [lindex $found 0] [expr {100 * 0.121 / 1.2}] 1e-9] && [lrange $found 1 2] eq $where}] \
        "(returned '$found')"
}
set found [attempt [list counter::losing [evaluations 5 {g4 dpeak} 0.02 5 {g4 dbpeak} 1.2] $vdd]]
check "a wrong decision of g4 reads its lower output, D at 0.02 V, as losing" \
    [expr {[near [lindex $found 0] [expr {100 * 0.02 / 1.2}] 1e-9] && [lrange $found 1 2] eq {g4 5}}] "(returned '$found')"
set found [attempt [list counter::losing [evaluations 5 {g4 dpeak} 0.5] $vdd]]
check "the winning output's peak of g4 is not read as losing" [expr {[near [lindex $found 0] [expr {100 * 0.01 / 1.2}] 1e-9]}] \
    "(returned '$found')"

# Latency
puts "test_counter_bench: latency"
foreach {order changes where} {
    "S1 at count 3 later" {3 {s1 tdecide} 4.1e-9 6 {s0 tdecide} 4.0e-9} 3
    "S0 at count 6 later" {3 {s1 tdecide} 4.0e-9 6 {s0 tdecide} 4.1e-9} 6
} {
    set found [attempt [list counter::latency [evaluations {*}$changes] {g4 s1 s0}]]
    check "latency with decisions at 4.1 and 4.0 ns, $order, is 2.075 ns at count $where" \
        [expr {[near [lindex $found 0] 2.075e-9 1e-15] && [lindex $found 1] == $where}] "(returned '$found')"
}
check "a late decision of g2 is not an output's latency" \
    [near [lindex [counter::latency [evaluations 3 {g2 tdecide} 5e-9] {g4 s1 s0}] 0] 0.775e-9 1e-15]
expect_error "a decision before E rose fails" [list counter::latency [evaluations 3 {s0 tdecide} 2.0e-9] {g4 s1 s0}] \
    "before E rose"

# Curve and unit step
puts "test_counter_bench: curve and unit step"
set rising {}
for {set count 0} {$count <= 7} {incr count} {
    lappend rising [evaluation $count {g2 i1int} [expr {0.01 + 0.04 * $count}] {g4 tint} 2.29e-9 \
        {g4 i1int} [expr {0.011 + 0.04 * $count}] {s1 tle} 3.5e-9 {s1 i1le} [expr {0.02 + 0.09 * $count}] \
        {s0 tle} 3.4e-9 {s0 i1le} [expr {0.021 + 0.09 * $count}] {g6 tle} 2.7e-9 {g6 i1le} [expr {0.05 + 0.09 * $count}]]
}
set curve [attempt [list counter::curve $rising {g2 g4 g6} {s1 s0}]]
check "the curve reads V(I1) at the earliest INT, of g4" [near [lindex $curve 3 0] 0.131 1e-12] "(returned '$curve')"
check "the curve reads V(I1) at the first layer's latest latch enable, of g6" [near [lindex $curve 3 1] 0.32 1e-12] \
    "(returned '$curve')"
check "the curve reads V(I1) at the second layer's latest latch enable, of S1" [near [lindex $curve 3 2] 0.29 1e-12] \
    "(returned '$curve')"
check "the unit step of 90 mV a count is 90 mV" [near [attempt [list counter::unit_step $curve 2]] 0.09 1e-12]
expect_error "a curve that falls has no unit step" [list counter::unit_step [lreverse $curve] 2] "did not rise"
expect_error "one count has no unit step" [list counter::unit_step [lrange $curve 0 0] 2] "too few"

# Charge still to arrive
# W2 of 69.06 fF still 0.3 V below its late level holds 69.06 * 0.3 fC, which
# over a unit of 34.53 fF at 1.2 V is 0.5 unit.
puts "test_counter_bench: settling"
set capacitances {s1 {one_s1 51.8 w4 138.13} s0 {one_s0 17.27 w2 69.06 w4 69.06 w6 69.06}}
check "W2 of 69.06 fF 0.3 V short of its level is 0.5 unit" \
    [near [attempt {counter::settle_units {w2 {0.5 0.9 1.2} one_s0 {1.2 1.2 1.2}} {one_s0 17.27 w2 69.06} 34.53 1.2}] 0.5 1e-9]
check "W2 of 69.06 fF 0.7 V short of its level at INT is 1.1667 unit from INT" \
    [near [attempt {counter::settle_units {w2 {0.5 0.9 1.2} one_s0 {1.2 1.2 1.2}} {one_s0 17.27 w2 69.06} 34.53 1.2 int}] \
    [expr {69.06 * 0.7 / (34.53 * 1.2)}] 1e-9]
set swing [expr {0.0501 * 34.53 * 1.2 / 138.13}]
check "W4 of S1 short by 0.0501 unit reads 0.0501, just past the specification's 0.05" \
    [near [attempt [list counter::settle_units [list one_s1 {1.2 1.2 1.2} w4 [list 0 [expr {1.2 - $swing}] 1.2]] \
        [dict get $capacitances s1] 34.53 1.2]] 0.0501 1e-9]
check "a plate above its late level gives a negative charge" \
    [expr {[attempt {counter::settle_units {w2 {0.01 0.01 0}} {w2 69.06} 34.53 1.2}] < 0}]
expect_error "a plate without a capacitance fails" {counter::settle_units {w8 {1.0 1.1 1.2}} {w2 69.06} 34.53 1.2} "no capacitance of plate w8"
expect_error "a unit of zero fails" {counter::settle_units {w2 {1.0 1.1 1.2}} {w2 69.06} 0 1.2} "not positive"
expect_error "a plate with two levels fails" {counter::settle_units {w2 {1.1 1.2}} {w2 69.06} 34.53 1.2} "not at INT"
proc levels {args} {
    set result {}
    for {set count 0} {$count <= 7} {incr count} {
        set evaluation [dict create s1 {one_s1 {1.2 1.2 1.2} w4 {0 0 0}} s0 {one_s0 {1.2 1.2 1.2} w2 {0 0 0} w4 {0 0 0} w6 {0 0 0}}]
        foreach {at gate net pair} $args {
            if {$at == $count} {
                dict set evaluation $gate $net $pair
            }
        }
        lappend result $evaluation
    }
    return $result
}
set small [expr {1.2 - 0.0460 * 34.53 * 1.2 / 69.06}]
set smaller [expr {1.2 - 0.0450 * 34.53 * 1.2 / 69.06}]
foreach {order arguments where} [list \
    "S0 at count 4 larger" [list 4 s0 w4 [list 0 $small 1.2] 6 s1 w4 [list 0 0.0 [expr {-0.0450 * 34.53 * 1.2 / 138.13}]]] {s0 4} \
    "S1 at count 6 larger" [list 4 s0 w4 [list 0 $smaller 1.2] 6 s1 w4 [list 0 0.0 [expr {-0.0460 * 34.53 * 1.2 / 138.13}]]] {s1 6} \
] {
    set found [attempt [list counter::settle [levels {*}$arguments] {s1 s0} $capacitances 34.53 1.2]]
    check "charge of 0.046 and -0.045 unit or 0.045 and -0.046 unit to arrive, $order, is 0.046 unit at $where" \
        [expr {[near [expr {abs([lindex $found 0])}] 0.046 1e-9] && [lrange $found 1 2] eq $where}] "(returned '$found')"
}

# The settle figure is the worst from INT to the latch enable
set past [expr {1.2 - 0.0501 * 34.53 * 1.2 / 138.13}]
set within [expr {1.2 - 0.0100 * 34.53 * 1.2 / 138.13}]
set found [attempt [list counter::settle [levels 5 s1 w4 [list $past $within 1.2]] {s1 s0} $capacitances 34.53 1.2 {int latch}]]
check "W4 of S1 short by 0.0501 unit at INT and 0.01 unit at the latch enable reads 0.0501 from INT, past the 0.05 limit" \
    [expr {[near [lindex $found 0] 0.0501 1e-9] && [lrange $found 1 2] eq {s1 5} && abs([lindex $found 0]) > 0.05}] \
    "(returned '$found')"
set found [attempt [list counter::settle [levels 5 s1 w4 [list $past $within 1.2]] {s1 s0} $capacitances 34.53 1.2 latch]]
check "the same case reads 0.01 unit at the latch enable, within the limit" [near [lindex $found 0] 0.01 1e-9] "(returned '$found')"
set above [expr {1.2 + 0.0300 * 34.53 * 1.2 / 138.13}]
foreach {order pair expected} [list \
    "INT's 0.0501 above the latch enable's 0.03" [list $past $above 1.2] 0.0501 \
    "the latch enable's -0.03 above INT's 0.01" [list $within $above 1.2] -0.03 \
] {
    set found [attempt [list counter::settle [levels 5 s1 w4 $pair] {s1 s0} $capacitances 34.53 1.2 {int latch}]]
    check "the worst from INT to the latch enable, $order, is $expected unit" [near [lindex $found 0] $expected 1e-9] \
        "(returned '$found')"
}
expect_error "a charge read at 'late' fails" [list counter::settle [levels] {s1 s0} $capacitances 34.53 1.2 {int late}] \
    "names no time"
expect_error "a charge read at no time fails" [list counter::settle [levels] {s1 s0} $capacitances 34.53 1.2 {}] "names no time"
expect_error "a plate's charge read from 'late' fails" {counter::settle_units {w2 {1.0 1.1 1.2}} {w2 69.06} 34.53 1.2 late} \
    "neither int nor latch"
check "V(I2) 1 mV above its level at the latch enable is 1/90 unit" [near [attempt {counter::i2_units 0.401 0.4 0.09}] [expr {0.001 / 0.09}] 1e-12]
expect_error "a unit step of zero fails" {counter::i2_units 0.405 0.4 0} "not positive"

# Plate lines
set plates {s1 {one_s1 w4} s0 {one_s0 w2 w4 w6}}
set plate_log ""
foreach index {1 2} {
    dict for {gate nets} $plates {
        foreach net $nets {
            append plate_log "plate $index $gate $net 1.0 1.19 1.2\n"
        }
    }
}
set two [counter::windows 2]
set found [attempt [list counter::plate_levels $plate_log $two $plates]]
check "twelve plate lines give two evaluations of six plates" \
    [expr {[llength $found] == 2 && [dict get [lindex $found 1] s0 w6] eq {1.0 1.19 1.2}}] "(returned '$found')"
expect_error "a plate line missing fails" [list counter::plate_levels [string map {"plate 2 s0 w6 1.0 1.19 1.2\n" ""} $plate_log] $two $plates] \
    "no plate line of s0 w6 in evaluation 2"
expect_error "a plate line twice fails" [list counter::plate_levels "$plate_log\nplate 1 s1 w4 1.0 1.19 1.2" $two $plates] "two plate lines"
expect_error "a plate line of W8 fails" [list counter::plate_levels "$plate_log\nplate 1 s1 w8 1.0 1.19 1.2" $two $plates] "no plate of"
expect_error "a plate line short of its late level fails" \
    [list counter::plate_levels [string map {"plate 1 s1 w4 1.0 1.19 1.2" "plate 1 s1 w4 1.0 1.19"} $plate_log] $two $plates] "garbled 'plate' line"
expect_error "a plate line with a late level 'nan' fails" \
    [list counter::plate_levels [string map {"plate 1 s0 w2 1.0 1.19 1.2" "plate 1 s0 w2 1.0 1.19 nan"} $plate_log] $two $plates] \
    "w2 of s0 late in evaluation 1 is not a number"
expect_error "a plate line of a third evaluation fails" [list counter::plate_levels "$plate_log\nplate 3 s1 w4 1.0 1.19 1.2" $two $plates] \
    "13 plate lines, not 12"

# Margin of E2
puts "test_counter_bench: margin of E2"
foreach {order changes expected where} {
    "g6 at count 5 later" {5 {g6 tdecide} 3.05e-9 2 {g2 tdecide} 3.04e-9} 0.05e-9 5
    "g2 at count 2 later" {5 {g6 tdecide} 3.04e-9 2 {g2 tdecide} 3.05e-9} 0.05e-9 2
} {
    set found [attempt [list counter::e2_margin [evaluations {*}$changes] {g2 g4 g6}]]
    check "E2 at 3.1 ns after decisions at 3.05 and 3.04 ns, $order, leaves 50 ps at count $where" \
        [expr {[near [lindex $found 0] $expected 1e-15] && [lindex $found 1] == $where}] "(returned '$found')"
}
check "E2 1 ps before the last decision gives -1 ps" \
    [near [lindex [counter::e2_margin [evaluations 3 {g4 tdecide} 3.101e-9] {g2 g4 g6}] 0] -1e-12 1e-18]

# Offset capacitor
# 10 mV on a node of 500 fF from a 1.2 V step needs 10e-3 * 500 / 1.2 fF
puts "test_counter_bench: offset capacitor"
check "10 mV on 500 fF from a 1.2 V step needs 4.167 fF" \
    [near [attempt {counter::offset_capacitance 10e-3 500e-15 1.2}] 4.16667e-15 1e-19]
expect_error "a node of no capacitance fails" {counter::offset_capacitance 10e-3 0 1.2} "must be positive"
expect_error "a step 'x' fails" {counter::offset_capacitance 10e-3 500e-15 x} "not a number"

# Calibration arithmetic
puts "test_counter_bench: calibration arithmetic"
proc flat_curve {first step} {
    set values {}
    for {set count 0} {$count <= 7} {incr count} {
        lappend values [expr {$first + $step * $count}]
    }
    return $values
}
set i1 [dict create]
set i2 [dict create]
foreach gate {g2 g4 g6 s1 s0} {
    dict set i1 $gate [flat_curve 0.02 0.09]
}
dict set i2 g2 [lrepeat 8 0.13]
dict set i2 g4 [lrepeat 8 0.35]
dict set i2 g6 [lrepeat 8 0.53]
dict set i2 s1 {0.15 0.15 0.15 0.15 0.52 0.52 0.52 0.52}
dict set i2 s0 {0.05 0.05 0.22 0.22 0.40 0.40 0.58 0.58}
set plates {g2 {ONE 51.8} g4 {ONE 120.9} g6 {ONE 190.0} s1 {ONE 51.8 W4 138.1} s0 {ONE 17.3 W2 69.1 W4 69.1 W6 69.1}}
set decisions {g2 {0 0 1 1 1 1 1 1} g4 {0 0 0 0 1 1 1 1} g6 {0 0 0 0 0 0 1 1}}

# By hand for g2: V(I1) of 0.11 and 0.20 V at counts 1 and 2 put the
# midpoint at 0.155 V, and ONE's 51.8 fF gave 0.13 V, so ONE becomes
# 51.8 * 0.155 / 0.13 = 61.763 fF. For S0's W2: the level of ONE and W2 at
# counts 2 and 3 must reach (0.2 + 0.29) / 2 = 0.245 V above ONE's midpoint of
# 0.065 V, 0.18 V, where it gave 0.22 - 0.05 = 0.17 V, so W2 becomes
# 69.1 * 0.18 / 0.17 = 73.165 fF.
set found [attempt [list counter::calibrate $i1 $i2 $plates $decisions]]
check "calibration by hand: ONE of g2 becomes 61.763 fF" \
    [expr {![catch {dict get $found g2 ONE} value] && [near $value [expr {51.8 * 0.155 / 0.13}] 1e-9]}] "(returned '$found')"
check "calibration by hand: W2 of S0 becomes 73.165 fF" \
    [expr {![catch {dict get $found s0 W2} value] && [near $value [expr {69.1 * 0.18 / 0.17}] 1e-9]}] "(returned '$found')"
check "calibration by hand: W4 of S1 scales the step from ONE's level to 5 and 6" \
    [expr {![catch {dict get $found s1 W4} value] && [near $value [expr {138.1 * (0.515 - 0.155) / (0.52 - 0.15)}] 1e-9]}] \
    "(returned '$found')"
check "a plate already at its midpoint keeps its capacitance" \
    [near [dict get [counter::calibrate $i1 [dict replace $i2 g4 [lrepeat 8 0.335]] $plates $decisions] g4 ONE] 120.9 1e-9]
expect_error "a level of S0 that does not rise fails" \
    [list counter::calibrate $i1 [dict replace $i2 s0 {0.05 0.05 0.04 0.04 0.40 0.40 0.58 0.58}] $plates $decisions] \
    "gate s0, plate W2"
expect_error "a curve of 7 counts fails" [list counter::calibrate [dict replace $i1 g4 [lrange [dict get $i1 g4] 0 6]] $i2 $plates $decisions] \
    "V(I1) of gate g4 is not 8 counts"
expect_error "a gate without W6 fails" \
    [list counter::calibrate $i1 $i2 [dict replace $plates s0 {ONE 17.3 W2 69.1 W4 69.1}] $decisions] \
    "no nominal capacitance of plate W6"

# A nominal g6 that fired at count 5 drove W6 there as well, so the level of
# W4 on S0 is read at count 4 alone: (0.40 - 0.22) V gave a wanted
# (0.425 - 0.245) V, and W4 keeps its 69.1 fF.
set wrong_g6 [dict replace $decisions g6 {0 0 0 0 0 1 1 1}]
set found [attempt [list counter::calibrate $i1 [dict replace $i2 s0 {0.05 0.05 0.22 0.22 0.40 0.58 0.58 0.58}] $plates $wrong_g6]]
check "a wrong decision of g6 at count 5 leaves W4 of S0 read at count 4" \
    [expr {![catch {dict get $found s0 W4} value] && [near $value 69.1 1e-9]}] "(returned '$found')"
set found [attempt [list counter::calibrate $i1 [dict replace $i2 s0 {0.05 0.05 0.22 0.22 0.40 0.58 0.58 0.58}] $plates $decisions]]
check "the same levels read as if g6 had decided right make W4 of S0 69.1 * 0.18 / 0.27 = 46.07 fF" \
    [expr {![catch {dict get $found s0 W4} value] && [near $value [expr {69.1 * 0.18 / 0.27}] 1e-9]}] "(returned '$found')"
expect_error "a level that no count drove fails" \
    [list counter::calibrate $i1 $i2 $plates [dict replace $decisions g4 {0 0 0 0 0 0 0 0}]] "no count gave the decisions"
expect_error "a decision of 2 fails" [list counter::calibrate $i1 $i2 $plates [dict replace $decisions g2 {0 0 2 1 1 1 1 1}]] \
    "not 0 or 1"

# Netlists
puts "test_counter_bench: netlist forms"
set network [network::counter_cell cnt73_s 7]
proc probes_of {name} {
    return [counter::probes [margin::subcircuits [margin::cards [read_case $name]]] $::network]
}
set hierarchical [attempt [list probes_of hierarchical.spice]]
check "the schematic netlist probes S0's latch enable at xs0.se" \
    [expr {![catch {dict get $hierarchical s0 se} found] && $found eq "xs0.se"}] "(returned '$hierarchical')"
check "the schematic netlist probes g2's INT at xg2.int and its I2 at i2_g2" \
    [expr {![catch {list [dict get $hierarchical g2 int] [dict get $hierarchical g2 i2]} found] && $found eq {xg2.int i2_g2}}] \
    "(returned '$hierarchical')"
set flat [attempt [list probes_of flat.spice]]
check "the flat netlist probes S1's SEB at xs1_seb" \
    [expr {![catch {dict get $flat s1 seb} found] && $found eq "xs1_seb"}] "(returned '$flat')"
set subcircuits [margin::subcircuits [margin::cards [read_case flat.spice]]]
check "the flat netlist's reordered ports keep their order" \
    [expr {[attempt [list counter::connections $subcircuits cnt73_s 7]] eq {vdd vss s2 s1 s0 e a6 a5 a4 a3 a2 a1 a0}}]
expect_error "a counter without S2 fails" \
    [list counter::connections [margin::subcircuits [margin::cards [string map {" S2 " " "} [read_case flat.spice]]]] cnt73_s 7] \
    "were expected"
expect_error "a flat netlist without g6's SE fails" \
    [list counter::probes [margin::subcircuits [margin::cards [string map {"X8 xg6_SE" "X8 xg6_LE"} [read_case flat.spice]]]] $network] \
    "neither an instance xg6"
expect_error "a flat netlist without I2_s0 fails" \
    [list counter::probes [margin::subcircuits [margin::cards [string map {I2_s0 I2_sx} [read_case flat.spice]]]] $network] \
    "no net I2_S0 of gate s0"
expect_error "a flat netlist without W6 fails" \
    [list counter::probes [margin::subcircuits [margin::cards [string map {"I2_s0 W6" "I2_s0 W7"} [read_case flat.spice]]]] $network] \
    "no net W6 of a plate of gate s0"
check "the flat netlist gives S0 the plates ONE_s0, W2, W4 and W6" \
    [expr {![catch {dict get $flat s0 plates} found] && $found eq {one_s0 w2 w4 w6}}] "(returned '$flat')"
expect_error "a flat netlist without E2 fails" \
    [list counter::probes [margin::subcircuits [margin::cards [string map {" E2 " " EX "} [read_case flat.spice]]]] $network] \
    "no net E2"
expect_error "a netlist with both forms for xg4 fails" \
    [list counter::probes [margin::subcircuits [margin::cards [string map {"xg4 I1" "XB xg4_SE 0 0\nxg4 I1"} [read_case hierarchical.spice]]]] $network] \
    "ambiguous"

# Margins before calibration
# The network test's hand-written calibration carries margins of its own
puts "test_counter_bench: margins before calibration"
set calibration_case tests/cases/counter/calibration_73s.tcl
set drawn [network::counter_cell cnt73_s 7 [dict get [network::read_calibration $calibration_case] calibration]]
set found [attempt [list counter::nominal_margins $calibration_case $drawn]]
check "the calibration file's margins are read for the network drawn with it" \
    [expr {$found eq {g2 35.1 g4 34.0 g6 33.2 s1 30.4 s0 31.8}}] "(returned '$found')"
expect_error "the calibration file of a nominal network fails" [list counter::nominal_margins $calibration_case $network] \
    "was drawn with"
set changed [dict replace $drawn calibration [dict replace [dict get $drawn calibration] g4 {ONE 124.1}]]
expect_error "a network drawn with 124.1 fF where the file gives 124.0 fF for ONE of g4 fails" \
    [list counter::nominal_margins $calibration_case $changed] "g4 ONE 124.0"
set channel [open [file join $run no_margins.tcl] w]
puts $channel [string map {"set margins" "set other"} [read_case ../counter/calibration_73s.tcl]]
close $channel
expect_error "a calibration file without margins fails" [list counter::nominal_margins [file join $run no_margins.tcl] $drawn] \
    "sets no margins"
expect_error "a calibration file that can't be read fails" [list counter::nominal_margins [file join $run none.tcl] $drawn] \
    "can't be read"

# Log lines
puts "test_counter_bench: log lines"
set log [read_case margin_typ_nominal.log]
set windows [counter::windows 8]
set evaluations [attempt [list counter::evaluations $log $windows $counter::gates]]
check "the committed log gives eight evaluations" [expr {[llength $evaluations] == 8}] "(returned '[string range $evaluations 0 200]')"
set lines [split $log \n]
proc replaced {pattern replacement} {
    set index [lsearch -regexp $::lines $pattern]
    return [join [lreplace $::lines $index $index {*}$replacement] \n]
}
expect_error "a gate line missing fails" [list counter::evaluations [replaced {^gate 3 s1 } {}] $windows $counter::gates] \
    "39 gate lines, not 40"
expect_error "a count line missing fails" [list counter::evaluations [replaced {^count 5 } {}] $windows $counter::gates] \
    "7 count lines, not 8"
set first [lsearch -regexp $lines {^gate 3 s1 }]
set second [lsearch -regexp $lines {^gate 3 s0 }]
set swapped [lreplace $lines $first $first [lindex $lines $second]]
set swapped [join [lreplace $swapped $second $second [lindex $lines $first]] \n]
expect_error "gate lines of S1 and S0 swapped fail" [list counter::evaluations $swapped $windows $counter::gates] \
    "where '3 s1' was expected"
expect_error "a gate line short of a field, as a failed measure leaves it, fails" \
    [list counter::evaluations [replaced {^gate 4 g6 } [list [lrange [lindex $lines [lsearch -regexp $lines {^gate 4 g6 }]] 0 end-1]]] \
    $windows $counter::gates] "garbled 'gate' line"
expect_error "a count line with S1 'nan' fails" \
    [list counter::evaluations [replaced {^count 2 } [list [lreplace [lindex $lines [lsearch -regexp $lines {^count 2 }]] 3 3 nan]]] \
    $windows $counter::gates] "s1 of evaluation 2 is not a number"
set line [lindex $lines [lsearch -regexp $lines {^gate 2 g4 }]]
lassign [lindex $windows 1] rise fall
expect_error "INT of g4 at E's rise fails" \
    [list counter::evaluations [replaced {^gate 2 g4 } [list [lreplace $line 3 3 [format %.17g $rise]]]] $windows $counter::gates] \
    "outside E's high time"
check "INT of g4 1 ps after E's rise passes" \
    [expr {[llength [attempt [list counter::evaluations [replaced {^gate 2 g4 } [list [lreplace $line 3 3 [format %.17g [expr {$rise + 1e-12}]]]]] $windows $counter::gates]]] == 8}]
expect_error "a decision of g4 at E's fall fails" \
    [list counter::evaluations [replaced {^gate 2 g4 } [list [lreplace $line end end [format %.17g $fall]]]] $windows $counter::gates] \
    "outside E's high time"
expect_error "INT of g4 after its latch enable fails" \
    [list counter::evaluations [replaced {^gate 2 g4 } [list [lreplace $line 3 3 [lindex $line 4]]]] $windows $counter::gates] \
    "not before its"
expect_error "a log with an Error line fails" [list counter::check_log "$log\nError: no such vector xdut.xg2.se"] "no such vector"
expect_error "a log with a failed measure fails" \
    [list counter::check_log " meas tran tseg2_3 when v(xdut.xg2.se)=0.6 rise=1 td=3e-08 failed!\n$log"] "a measure failed"

# Runs
# Each run is a deck of its own in its own folder. A deck that ngspice can't
# open fails the whole set, and so does a log that is missing or garbled.
puts "test_counter_bench: runs"
set runs [file join $run runs]
proc log_has {path pattern} {
    if {![file readable $path]} {
        return 0
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [regexp -line $pattern $text]
}
set decks {}
foreach name {s0 s1 s2} {
    file mkdir [file join $runs $name]
    set path [file join $runs $name tiny.spice]
    set channel [open $path w]
    puts $channel "* $name\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho count $name done\n.endc\n.end"
    close $channel
    lappend decks $path
}
foreach jobs {1 3} {
    foreach path $decks {
        file delete [file rootname $path].log
    }
    set status [catch {counter::run_all $decks $jobs} problem]
    set written [lmap path $decks {log_has [file rootname $path].log "^count [file tail [file dirname $path]] done"}]
    check "three decks, $jobs at a time, each leave their own log" [expr {!$status && $written eq {1 1 1}}] \
        "(returned '$problem', logs '$written')"
}
file mkdir [file join $runs s8]
expect_error "a deck that ngspice can't open fails the runs" \
    [list counter::run_all [list [lindex $decks 0] [file join $runs s8 none.spice] [lindex $decks 1]] 2] \
    "ngspice failed on */s8/none.spice"
expect_error "a deck in a folder that does not exist fails the runs" \
    [list counter::run_all [list [lindex $decks 0] [file join $runs s9 none.spice]] 2] "ngspice failed on */s9/none.spice"
expect_error "-jobs 0 fails the runs" [list counter::run_all $decks 0] "not a positive number"

# A stand-in ngspice on the PATH notes when each run starts and ends, so
# that the most runs at once can be counted
file mkdir [file join $runs bin]
set stand_in [file join $runs bin ngspice]
set channel [open $stand_in w]
puts $channel "#!/bin/sh\necho start >> [file join $runs events]\nsleep 0.3\necho end >> [file join $runs events]\necho 'count 1'"
close $channel
file attributes $stand_in -permissions 0755
set saved_path $env(PATH)
set env(PATH) "[file join $runs bin]:$saved_path"
foreach jobs {2 3} {
    file delete [file join $runs events]
    set status [catch {counter::run_all [concat $decks $decks] $jobs} problem]
    set channel [open [file join $runs events]]
    set running 0
    set most 0
    foreach event [split [string trim [read $channel]] \n] {
        incr running [expr {$event eq "start" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    close $channel
    check "six runs with -jobs $jobs run $jobs at once at most, and $jobs at some time" [expr {!$status && $most == $jobs}] \
        "(returned '$problem', at most $most at once)"
}
set env(PATH) $saved_path

# Logs of the runs, each one evaluation in the first window, here evaluation
# 1 of the committed log
set window [lindex [counter::windows 8] 0]
set first_lines [lsearch -all -inline -regexp [split [read_case margin_typ_nominal.log] \n] {^(gate|count|plate) 1 }]
set read_paths {}
foreach name {s0 s1} {
    set channel [open [file join $runs $name margin.log] w]
    puts $channel [join $first_lines \n]
    close $channel
    lappend read_paths [file join $runs $name margin.spice]
}
set found [attempt [list counter::read_runs $read_paths $window $counter::gates]]
check "two runs' logs give two evaluations" \
    [expr {[llength [dict get $found evaluations]] == 2 && [dict get [lindex [dict get $found evaluations] 1] gates g4 tint] \
    == [dict get [lindex [dict get $found evaluations] 0] gates g4 tint]}] "(returned '[string range $found 0 200]')"
expect_error "a run whose log is missing fails" \
    [list counter::read_runs [list {*}$read_paths [file join $runs s2 margin.spice]] $window $counter::gates] \
    "s2/margin.log: the log can't be read"
set channel [open [file join $runs s1 margin.log] w]
puts $channel [join [lsearch -all -inline -not -regexp $first_lines {^gate 1 s0 }] \n]
close $channel
expect_error "a run whose log lacks S0's gate line fails" [list counter::read_runs $read_paths $window $counter::gates] \
    "s1/margin.log: 4 gate lines, not 5"
set channel [open [file join $runs s1 margin.log] w]
puts $channel "[join $first_lines \n]\nError: no such vector xdut.xg2.se"
close $channel
expect_error "a run whose log holds an Error line fails" [list counter::read_runs $read_paths $window $counter::gates] \
    "s1/margin.log"

# Figures of the committed log, as the bench printed them
puts "test_counter_bench: figures of the committed log"
if {[llength $evaluations] == 8} {
    set margins [counter::margins $evaluations]
    check "the committed log reads -73.445 mV of least margin at s0, count 5, as the bench printed" \
        [expr {[near [expr {[dict get $margins min] * 1e3}] -73.445 0.0006] && [dict get $margins where] eq {s0 5}}] \
        "(returned '$margins')"
    check "the committed log has 3 output errors" [expr {[counter::errors $evaluations $vdd] == 3}]
    check "the committed log's losing output peaks at 0.479% of the supply, at g2, count 2" \
        [expr {[llength [set found [counter::losing $evaluations $vdd]]] == 3 && [near [lindex $found 0] 0.4788 0.0001] && [lrange $found 1 2] eq {g2 2}}] \
        "(returned '[counter::losing $evaluations $vdd]')"
    check "the committed log reads 1.8008 ns of latency" \
        [near [expr {[lindex [counter::latency $evaluations {g4 s1 s0}] 0] * 1e9}] 1.8008 0.00006]
}

# The calibrated run's figures, as the bench printed them
set calibrated [attempt [list counter::evaluations [read_case margin_typ_calibrated.log] $windows $counter::gates]]
if {[llength $calibrated] == 8} {
    set margins [counter::margins $calibrated]
    check "the calibrated log reads -63.413 mV of least margin at S1, count 5, as the bench printed" \
        [expr {[near [expr {[dict get $margins min] * 1e3}] -63.413 0.0006] && [dict get $margins where] eq {s1 5}}] \
        "(returned '$margins')"
    set found [counter::least_at_latch $calibrated]
    check "the calibrated log reads 15.559 mV at the latch enable alone, at S0, count 6" \
        [expr {[near [expr {[lindex $found 0] * 1e3}] 15.559 0.0006] && [lrange $found 1 2] eq {s0 6}}] "(returned '$found')"
    check "the calibrated log has 3 output errors" [expr {[counter::errors $calibrated $vdd] == 3}]
}

# The committed calibration from the nominal log
# bench/calibrate.tcl read the same run of the nominal schematic
puts "test_counter_bench: calibration of the committed nominal log"
if {[llength $evaluations] == 8} {
    set inputs [counter::calibration_inputs $evaluations $network]
    set i1 [dict get $inputs i1]
    set i2 [dict get $inputs i2]
    set nominal_plates [dict get $inputs plates]
    set decisions [dict get $inputs decisions]
    check "the nominal g6 decided 1 at count 5, wrongly" [expr {[dict get $decisions g6] eq {0 0 0 0 0 1 1 1}}] \
        "(returned '$decisions')"
    set found [attempt [list counter::calibrate $i1 $i2 $nominal_plates $decisions]]
    set committed [dict get [network::read_calibration [file join $cases calibration_schematic.tcl]] calibration]
    set differ {}
    dict for {gate pairs} $committed {
        dict for {plate value} $pairs {
            if {[catch {dict get $found $gate $plate} got] || abs($got - $value) > 0.006} {
                lappend differ "$gate $plate"
            }
        }
    }
    check "the nominal log gives the committed calibration" [expr {$differ eq ""}] "(differ: $differ; returned '$found')"
}

# Hand check of the unit step
# The charge equation gives VDD Cu / C_tot from the network's unit and load.
# The committed log reads the step at the second layer's latch enable, from
# count 0 to 7, on the schematic netlist, whose non-MIM load is below the
# network's 280 fF since it has no wiring.
puts "test_counter_bench: hand check of the unit step"
set hand [expr {$vdd * [dict get $network unit_ff] / ([dict get $network i1_ff] + [dict get $network load_ff])}]
if {[llength $evaluations] == 8} {
    set step [counter::unit_step [counter::curve $evaluations {g2 g4 g6} {s1 s0}] 2]
    puts [format "test_counter_bench: %.2f mV a unit by the charge equation, %.2f mV in the log" [expr {$hand * 1e3}] \
        [expr {$step * 1e3}]]
    check "hand check: the unit step of the schematic lies within 20% of the charge equation's" \
        [expr {abs($step - $hand) <= 0.2 * $hand}] [format "(%.2f mV against %.2f mV)" [expr {$step * 1e3}] [expr {$hand * 1e3}]]
}

# Hand check of a calibrated margin by the charge equation
# g4 at count 4 with the calibrated ONE of the committed calibration: four
# units of I1 high against ONE on I2_g4, each node holding I1's MIM total and
# the network's non-MIM load. By hand, V(I1) - V(I2) = VDD (4 Cu - C_ONE) /
# C_tot. A deck of ideal capacitors gives the same figure through ngspice.
puts "test_counter_bench: hand check of a calibrated margin by the charge equation"
set file [network::read_calibration [file join $cases calibration_schematic.tcl]]
set one [dict get $file calibration g4 ONE]
set unit [dict get $network unit_ff]
set total [expr {[dict get $network i1_ff] + [dict get $network load_ff]}]
set hand [expr {$vdd * (4 * $unit - $one) / $total}]
set deck "* g4 at count 4 by the charge equation
vp p 0 pwl(0 0 1n 0 1.1n $vdd)
c1 i1 p [expr {4 * $unit}]f
c2 i1 0 [expr {3 * $unit}]f
c3 i1 0 [dict get $network load_ff]f
c4 i2 p ${one}f
c5 i2 0 [expr {[dict get $network i1_ff] - $one}]f
c6 i2 0 [dict get $network load_ff]f
r1 i1 0 1e15
r2 i2 0 1e15
.control
set noaskquit
tran 1p 2n
meas tran ione find v(i1) at=2n
meas tran itwo find v(i2) at=2n
echo charge \$&ione \$&itwo
.endc
.end
"
set channel [open [file join $run charge.spice] w]
puts $channel $deck
close $channel
catch {exec ngspice -b [file join $run charge.spice] 2>@1} log
set lines [attempt [list measure::lines $log charge 2]]
if {[llength $lines] != 1} {
    check "the deck of ideal capacitors ran" 0 "(read '$lines' from its log)"
} else {
    lassign [lindex $lines 0] i1 i2
    set simulated [counter::signed_worst [expr {$i1 - $i2}] [expr {$i1 - $i2}] [counter::fires g4 4]]
    puts [format "test_counter_bench: %.2f fF of ONE against 4 units of %.2f fF on %.1f fF gives %.3f mV by hand,\
        %.3f mV in the deck" $one $unit $total [expr {$hand * 1e3}] [expr {$simulated * 1e3}]]
    check "hand check: the deck of ideal capacitors gives the charge equation's margin of g4 at count 4 within 0.1%" \
        [expr {abs($simulated - $hand) <= 1e-3 * abs($hand)}] \
        [format "(%.3f mV by hand, %.3f mV simulated)" [expr {$hand * 1e3}] [expr {$simulated * 1e3}]]
}

# The same margin on the transistor level
# With C_tot of I2_g4 fixed by the redrawn balance, the charge equation scales
# V(I2_g4) with ONE alone: from the nominal schematic's V(I2) at g4's latch
# enable at count 4, ONE's nominal and calibrated capacitance give V(I2) after
# calibration, and V(I1) of the calibrated run less that is the margin by hand.
# The calibrated run is the schematic drawn with the committed calibration, S0's
# plates scaled to fit I1's MIM total, at the typical corner.
puts "test_counter_bench: hand check of the calibrated margin of g4 at count 4 on the schematic"
set nominal_one [dict get [counter::plates $network g4] ONE]
set before [attempt [list counter::evaluations [read_case margin_typ_nominal.log] $windows $counter::gates]]
set after [attempt [list counter::evaluations [read_case margin_typ_calibrated.log] $windows $counter::gates]]
if {[llength $before] != 8 || [llength $after] != 8} {
    check "the nominal and calibrated logs give eight evaluations each" 0 "(returned '[string range $before 0 100]', '[string range $after 0 100]')"
} else {
    set i2_before [dict get [lindex $before 4] gates g4 i2le]
    set i1_after [dict get [lindex $after 4] gates g4 i1le]
    set i2_after [dict get [lindex $after 4] gates g4 i2le]
    set hand [expr {$i1_after - $i2_before * $one / $nominal_one}]
    set measured [counter::signed_worst [expr {$i1_after - $i2_after}] [expr {$i1_after - $i2_after}] [counter::fires g4 4]]
    puts [format "test_counter_bench: V(I2_g4) %.2f mV with %.2f fF of ONE gives %.2f mV with %.2f fF, so %.2f mV of\
        margin by hand against %.2f mV measured" [expr {$i2_before * 1e3}] $nominal_one \
        [expr {$i2_before * $one / $nominal_one * 1e3}] $one [expr {$hand * 1e3}] [expr {$measured * 1e3}]]
    check "hand check: the calibrated margin of g4 at count 4 at its latch enable lies within 10% of the charge equation's" \
        [expr {abs($measured - $hand) <= 0.1 * abs($hand)}] \
        [format "(%.2f mV by hand, %.2f mV measured)" [expr {$hand * 1e3}] [expr {$measured * 1e3}]]
}

# The bench itself on a broken set-up
# Each case stops before ngspice runs, except the last, which has no ngspice
# on its PATH. All but the first three need build/net/cnt73_s.tcl, which make
# writes.
puts "test_counter_bench: the bench on a broken set-up"
foreach {name text} [list neither.spice [string map {"X8 xg6_SE" "X8 xg6_LE"} [read_case flat.spice]]] {
    set channel [open [file join $run $name] w]
    puts $channel $text
    close $channel
}
set channel [open [file join $run header.spice] w]
puts $channel "* no models"
close $channel
proc bench_run {arguments settings} {
    global run cases
    return [run_bench bench/counter.tcl $arguments [list SIGNOFF_HEADER [file join $run header.spice] \
        SIGNOFF_NETLIST [file normalize [file join $cases hierarchical.spice]] SIGNOFF_DIR $run SIGNOFF_VDD 1.2] $settings]
}
foreach {label arguments settings pattern} [list \
    "no mode" cnt73_s {} "usage" \
    "a mode 'offset'" {cnt73_s offset} {} "usage" \
    "four arguments" {cnt73_s margin a b} {} "usage" \
    "a calibration file that can't be read" [list cnt73_s margin [file join $run none.tcl]] {} "calibration file * can't be read" \
    "a counter without a network" {nokit_counter margin} {} "build/net/nokit_counter.tcl can't be read" \
    "SIGNOFF_NETLIST unset" {cnt73_s margin} {SIGNOFF_NETLIST ""} "SIGNOFF_NETLIST is not set" \
    "SIGNOFF_VDD 'high'" {cnt73_s settle} {SIGNOFF_VDD high} "not a positive supply" \
    "a netlist without g6's SE" {cnt73_s margin} [list SIGNOFF_NETLIST [file join $run neither.spice]] "neither" \
    "-jobs 0" {cnt73_s margin -jobs 0} {} "not a positive number of runs" \
    "-jobs without a number" {cnt73_s margin -jobs} {} "not a positive number of runs" \
    "no nproc on the PATH and no -jobs" {cnt73_s margin} [list PATH [file join $run nothing]] "nproc gave no core count" \
    "no ngspice on the PATH" {cnt73_s margin -jobs 2} [list PATH [file join $run nothing]] "ngspice failed" \
] {
    lassign [bench_run $arguments $settings] status output
    check "the bench with $label exits non-zero" [expr {$status != 0}] "(printed '$output')"
    check "the bench with $label says so" [string match "*$pattern*" $output] "(printed '$output')"
}

# The bench with the stand-in ngspice, whose logs hold a count line alone
foreach {mode evaluations} {margin 8 settle 16} {
    lassign [bench_run [list cnt73_s $mode -jobs 3] [list PATH "[file join $runs bin]:$env(PATH)"]] status output
    check "the $mode bench runs $evaluations evaluations, each in its own folder" \
        [expr {[string match "*running $evaluations evaluations, 3 at a time, in s0, s1, *" $output] \
        && [file isdirectory [file join $run s7]] && ($mode eq "margin" || [file isdirectory [file join $run s7_4sigma]])}] \
        "(printed '$output')"
    check "the $mode bench on logs with a garbled count line exits non-zero and names the first log" \
        [expr {$status != 0 && [string match "*s0/$mode.log: garbled*" $output]}] "(printed '$output')"
}

# The calibration script from start to end, with a stand-in ngspice that
# prints, for each count, the log that ngspice wrote for that count of the
# nominal cnt73_s in a build at the typical corner. The calibration that the
# build wrote from those runs is expected.tcl beside them.
puts "test_counter_bench: bench/calibrate.tcl with the logs of a build"
set replay [file join $run replay]
file mkdir [file join $replay bin]
set channel [open [file join $replay bin ngspice] w]
puts $channel "#!/bin/sh
count=\$(sed -n '1s/.*count \\(\[0-9\]*\\)\$/\\1/p' \"\$2\")
cat [file normalize [file join $cases calibrate]]/s\$count.log"
close $channel
file attributes [file join $replay bin ngspice] -permissions 0755
set saved_path $env(PATH)
set env(PATH) "[file join $replay bin]:$saved_path"
set status [catch {exec [info nameofexecutable] bench/calibrate.tcl -jobs 2 [file join $cases flat.spice] \
    [file join $replay calibration.tcl] [file join $replay runs] 2>@1} output]
set env(PATH) $saved_path
check "calibrate.tcl on the replayed logs exits 0" [expr {$status == 0}] "(printed '[string range $output end-300 end]')"
set expected [dict get [network::read_calibration [file join $cases calibrate expected.tcl]] calibration]
if {[catch {dict get [network::read_calibration [file join $replay calibration.tcl]] calibration} found]} {
    set found {}
}
set differ {}
dict for {gate pairs} $expected {
    dict for {plate value} $pairs {
        if {[catch {dict get $found $gate $plate} got] || abs($got - $value) > 0.006} {
            lappend differ "$gate $plate"
        }
    }
}
check "calibrate.tcl on the replayed logs writes the build's calibration" \
    [expr {[dict size $expected] == 5 && $differ eq ""}] "(differ: $differ; found '$found')"

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
