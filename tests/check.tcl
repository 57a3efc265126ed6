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

# Returns the script's result, or its error message after "error:"
proc attempt {script} {
    if {[catch {uplevel #0 $script} result]} {
        return "error: $result"
    }
    return $result
}

proc near {value expected margin} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $margin}]
}

# A failing case must fail for its own reason, so the message must match
proc expect_error {label script pattern} {
    set result [attempt $script]
    check $label [string match -nocase "error: *$pattern*" $result] "(returned '$result', expected an error on '$pattern')"
}

# Text of a committed case file in the test's own cases folder
proc read_case {name} {
    global cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}
