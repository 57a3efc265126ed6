# crtl_core_slice window check test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set argv0 tests/test_core_slice_bench.tcl
source bench/core_slice.tcl
cd $root
source tests/check.tcl
fconfigure stdout -buffering line
set cases [file join $root tests cases core_slice]
set log [read_case typ_plus.log]
puts "test_core_slice_bench: reading tests/cases/core_slice/typ_plus.log"

# Replaces field index (0 for the time of the enable) of gate's result line
proc with_field {log gate index value} {
    regexp -line "^result $gate .*\$" $log line
    set words [regexp -all -inline {\S+} $line]
    return [string map [list $line [join [lreplace $words [expr {$index + 2}] [expr {$index + 2}] $value]]] $log]
}

# Both comparators of a good run
set a [attempt {judge $log a 1 1.2}]
check "xa decides D" [expr {[string match "error:*" $a] == 0 && [dict get $a decided] eq "D" && [dict get $a ok]}] "($a)"
check "xa E to D from the log's times" [expr {![string match "error:*" $a] && [near [dict get $a delay_ns] 0.702342 1e-6]}]
check "xa E to PL" [expr {![string match "error:*" $a] && [near [dict get $a pl_ps] 192.192 0.01]}]
set b [attempt {judge $log b -1 1.2}]
check "xb decides DB" [expr {[string match "error:*" $b] == 0 && [dict get $b decided] eq "DB" && [dict get $b ok]}] "($b)"
check "xb E2 to DB from the log's times" [expr {![string match "error:*" $b] && [near [dict get $b delay_ns] 0.571206 1e-6]}]

# Wrong evaluations
set swapped [attempt {judge $log a -1 1.2}]
check "xa with the other sign is wrong" [expr {![string match "error:*" $swapped] && ![dict get $swapped ok]}]
set swapped [attempt {judge $log b 1 1.2}]
check "xb with the other sign is wrong" [expr {![string match "error:*" $swapped] && ![dict get $swapped ok]}]
foreach {label index value ok} {
    "D at 0.599 V before E is no early decision" 5 0.599 1
    "D at 0.601 V before E is an early decision" 5 0.601 0
    "DB at 0.601 V before E is an early decision" 6 0.601 0
    "INT just before E is wrong" 2 5.24E-10 0
    "PL just before E is wrong" 1 5.24E-10 0
    "both outputs high is no decision" 8 1.2 0
} {
    set figures [attempt {judge [with_field $log a $index $value] a 1 1.2}]
    check $label [expr {![string match "error:*" $figures] && [dict get $figures ok] == $ok}] "($figures)"
}

# Losing output, the one that was not expected
set figures [attempt {judge [with_field [with_field $log a 9 1.2] a 10 0.06] a 1 1.2}]
check "xa's losing output is DB" [expr {![string match "error:*" $figures] && [near [dict get $figures loser_percent] 5.0 1e-9]}] "($figures)"
set figures [attempt {judge [with_field [with_field $log b 9 0.06] b 10 1.2] b -1 1.2}]
check "xb's losing output is D" [expr {![string match "error:*" $figures] && [near [dict get $figures loser_percent] 5.0 1e-9]}] "($figures)"

# Missing and garbled lines
expect_error "a missing result line fails" {judge [regsub -line {^result a .*$} $log {}] a 1 1.2} "0 result lines"
expect_error "a short result line fails" {judge [regsub -line {^(result a .*) \S+$} $log {\1}] a 1 1.2} "garbled"
expect_error "a figure that is no number fails" {judge [with_field $log a 3 failed] a 1 1.2} "not a number"
expect_error "a missing rise of D fails" {judge [regsub -line {^maout .*$} $log {}] a 1 1.2} "no rise of D"
expect_error "an empty log fails" {judge "" b -1 1.2} "0 result lines"

puts "test_core_slice_bench: $passed passed, $failed failed"
exit [expr {$failed > 0}]
