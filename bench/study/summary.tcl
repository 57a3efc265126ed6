# Comparator study summary

# usage: tclsh bench/study/summary.tcl build/study
# Reads every out.txt that bench/study/run.sh left and prints the study's tables.

lassign $argv study

proc figures {path} {
    set found {}
    if {![file exists $path]} {
        return [dict create error "no output"]
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        } elseif {[regexp {^offset bench: (.*:.*)$} $line -> problem]} {
            dict set found error $problem
        }
    }
    close $channel
    return $found
}

proc spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values or more, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $count $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Nominal runs
puts "Nominal runs, schematic netlists"
puts [format "%-18s %-5s %9s %9s %9s %8s %8s %s" variant corner pregain kick kickdiff eq_ps d_ns note]
foreach folder [lsort [glob -nocomplain -directory $study */*_0_all]] {
    set variant [file tail [file dirname $folder]]
    set corner [lindex [split [file tail $folder] _] 0]
    set values [figures [file join $folder out.txt]]
    if {[dict exists $values error]} {
        puts [format "%-18s %-5s %s" $variant $corner "failed: [dict get $values error]"]
        continue
    }
    set row {}
    foreach name {pregain_min_mv kick_max_units kick_diff_units eq_after_se_ps output_delay_ns} {
        lappend row [expr {[dict exists $values $name] ? [dict get $values $name] : "-"}]
    }
    puts [format "%-18s %-5s %9s %9s %9s %8s %8s" $variant $corner {*}$row]
}

# Mismatch runs
puts ""
puts "Mismatch runs of the final network, typical corner"
foreach {label pattern} {"every device" "typ_*_all" "latch devices only" "typ_*_MN3-*"} {
    set offsets {}
    set failures 0
    foreach folder [glob -nocomplain -directory [file join $study final] $pattern] {
        if {[string match *_0_* [file tail $folder]]} {
            continue
        }
        set values [figures [file join $folder out.txt]]
        if {[dict exists $values vos_mv]} {
            lappend offsets [dict get $values vos_mv]
        } else {
            incr failures
        }
    }
    if {[llength $offsets] < 2} {
        puts "$label: too few samples ([llength $offsets]), $failures failed"
        continue
    }
    lassign [spread $offsets] count mean sigma
    puts [format "%s: %d samples, %d failed, mean %.3f mV, sigma %.3f mV, |mean| + 4 sigma %.3f mV" \
        $label $count $failures $mean $sigma [expr {abs($mean) + 4 * $sigma}]]
}
