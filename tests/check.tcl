# Test reporting

# Counts and prints each case as PASS or FAIL in the form tests/run.tcl reads.

set passed 0
set failed 0

proc check {label ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "PASS $label"
    } else {
        incr failed
        puts "FAIL $label $detail"
    }
}
