# Unit test runner

# Runs every tests/test_*.tcl in its own tclsh, counts its PASS and FAIL lines,
# and fails when a FAIL is not a listed miss of tests/misses.txt. A listed miss
# is a known weakness that stays in the suite and is reported, not hidden.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Listed misses
set misses {}
if {[file exists tests/misses.txt]} {
    set channel [open tests/misses.txt]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([^#\s][^|]*?)\s*\|\s*(.+)$} $line -> label reason]} {
            lappend misses $label $reason
        }
    }
    close $channel
}

proc listed {label} {
    foreach {prefix reason} $::misses {
        if {[string first $prefix $label] == 0} { return $reason }
    }
    return ""
}

set passed 0
set failed 0
set missed 0
set broken {}

foreach test [lsort [glob -nocomplain tests/test_*.tcl]] {
    puts "== $test"
    set status [catch {exec tclsh $test 2>@1} output]
    set seen 0
    foreach line [split $output \n] {
        puts "   $line"
        if {[regexp {^PASS } $line]} {
            incr passed
            incr seen
        } elseif {[regexp {^FAIL (.*)$} $line -> label]} {
            incr seen
            set reason [listed "[file tail $test]: $label"]
            if {$reason ne ""} {
                incr missed
                puts "   listed miss: $reason"
            } else {
                incr failed
            }
        }
    }

    # A test that crashed or printed no result is a failure of its own
    if {$seen == 0} {
        incr failed
        lappend broken $test
        puts "   FAIL $test printed no result"
    } elseif {$status && [string match {*FAIL*} $output] == 0} {
        incr failed
        lappend broken $test
        puts "   FAIL $test exited with an error and no failed case"
    }
}

puts "listed misses: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
