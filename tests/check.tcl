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

# Writes a file of the test's run folder, $run, and returns its path
proc write_run {name text} {
    global run
    set path [file join $run $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run a bench from the folder where of the run folder as signoff would at the
# typical corner, with header.spice, cells.spice and spiceinit of the run
# folder and its stand_in folder first on the PATH. Each run gets an output
# folder of its own. Returns {status output folder}.
proc stand_in_bench {script arguments where settings} {
    global run root env
    set folder [file join $run out[incr ::bench_runs]]
    file mkdir $folder
    set environment [list SIGNOFF_HEADER [file join $run header.spice] SIGNOFF_NETLIST [file join $run cells.spice] \
        SIGNOFF_DIR $folder SIGNOFF_VDD 1.2 SIGNOFF_CORNER typ_1p20V_25C SPICE_USERINIT_DIR [file join $run spiceinit] \
        PATH [file join $run stand_in]:$env(PATH)]
    cd [file join $run $where]
    set result [run_bench [file join $root $script] $arguments $environment $settings]
    cd $root
    return [linsert $result end $folder]
}
