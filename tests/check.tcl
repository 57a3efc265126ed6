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

# Run a bench script as signoff would, with its SIGNOFF_ variables from
# environment and then from settings, where an empty value unsets the name.
# Returns {status output}, and leaves the environment as it was.
proc run_bench {script arguments environment settings} {
    global env
    set saved [array get env]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        unset -nocomplain env($name)
    }
    array set env $environment
    array set env $settings
    foreach {name value} $settings {
        if {$value eq ""} {
            unset env($name)
        }
    }
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output]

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
