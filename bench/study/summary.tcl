# Comparator study summary

# usage: tclsh bench/study/summary.tcl build/study
# Reads the runs that bench/study/run.sh planned and prints the trade table of
# the variants, the latency parts of their nominal runs, the mismatch runs and
# the failed runs. A cell whose run failed, or whose figure is missing or not
# a number, shows as failed and never as a number. tests/test_study.tcl
# drives the procedures below.

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure.tcl]
source [file join $here variants.tcl]

namespace eval summary {
    variable latch MN3,MN4,MP1,MP2,MN8,MP9
}

# Figures of a bench output

# Returns the "name = number" lines of the bench as a dict. A figure that is
# not a number or that is printed twice is an error. Any line that starts with
# a word and an equals sign is a figure line, so an empty value is caught too.
proc summary::parse {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+)\s*=(.*)$} $line -> name value]} {
            continue
        }
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        dict set found $name [measure::number [string trim $value] "figure $name"]
    }
    return $found
}

proc summary::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# Returns the last line of a file that is not blank, or a note that there is none
proc summary::last_line {path} {
    if {![file readable $path]} {
        return "no [file tail $path]"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] == 0 || [lindex $lines end] eq ""} {
        return "[file tail $path] is empty"
    }
    return [lindex $lines end]
}

# Figures of one run folder

# A run counts only when run.sh wrote an exit status of 0 for it, since a
# bench that failed part way has already printed the figures before the failure.
proc summary::outcome {folder} {
    if {![file isdirectory $folder]} {
        error "no run folder [file tail $folder]"
    }
    set status_path [file join $folder status.txt]
    set output_path [file join $folder out.txt]
    if {![file readable $status_path]} {
        error "no exit status, the run did not finish"
    }
    set channel [open $status_path]
    set status [string trim [read $channel]]
    close $channel
    if {$status ne "0"} {
        error "exit status '$status': [last_line $output_path]"
    }
    if {![file readable $output_path]} {
        error "no out.txt"
    }
    set channel [open $output_path]
    set text [read $channel]
    close $channel
    return [parse $text]
}

# Mean and sigma

proc summary::mean {values} {
    if {[llength $values] == 0} {
        error "a mean needs one value or more"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + [measure::number $value "value"]}]
    }
    return [expr {$sum / [llength $values]}]
}

# Returns the count, mean and sample standard deviation of the values
proc summary::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two seeds or more, not $count"
    }
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $count $mean [expr {sqrt($sum / ($count - 1))}]]
}

proc summary::sigma {values} {
    return [lindex [spread $values] 2]
}

# Gate area

# Sums width times length over the device records, in um2. Width is the total
# of all fingers, so the fingers field takes no part.
proc summary::gate_area {records} {
    if {[llength $records] == 0} {
        error "the network has no devices"
    }
    set area 0.0
    foreach record $records {
        if {[llength $record] != 9} {
            error "garbled device record: $record"
        }
        lassign $record name kind width length
        set width [measure::number $width "width of $name"]
        set length [measure::number $length "length of $name"]
        if {$width <= 0 || $length <= 0} {
            error "device $name is $width by $length um"
        }
        set area [expr {$area + $width * $length}]
    }
    return $area
}

# Reads the device records of a network file in an interpreter of its own
proc summary::records {path} {
    if {![file readable $path]} {
        error "no network file $path"
    }
    set child [interp create]
    set code [catch {
        $child eval [list source $path]
        $child eval {set crtl_core::devices}
    } result]
    interp delete $child
    if {$code} {
        error "network file $path: $result"
    }
    return $result
}

proc summary::network_area {path} {
    return [gate_area [records $path]]
}

# Plan of the runs

# run.sh writes one line per run to plan.txt: variant, corner, seed (0 for
# none) and the devices that keep mismatch ("all" for every one). The summary
# takes its runs from the plan, so that a run that never started counts as
# failed and a folder left by an earlier study counts not at all.
proc summary::plan {study} {
    set path [file join $study plan.txt]
    if {![file readable $path]} {
        error "no plan.txt in $study"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set runs {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words variant corner seed keep
        if {[llength $words] != 4 || $corner ni {typ slow} || ![string is integer -strict $seed] || $seed < 0} {
            error "garbled plan line: $line"
        }
        lappend runs $words
    }
    if {[llength $runs] == 0} {
        error "plan.txt in $study is empty"
    }
    return $runs
}

# Run folders are <corner>_<seed>_<devices with mismatch>, commas made dashes
proc summary::folder {study run} {
    lassign $run variant corner seed keep
    return [file join $study $variant ${corner}_${seed}_[string map {, -} $keep]]
}

# Returns seed and folder of every planned mismatch run of the variant at the typical corner
proc summary::seed_folders {study plan variant keep} {
    set folders {}
    foreach run $plan {
        lassign $run name corner seed devices
        if {$name eq $variant && $corner eq "typ" && $seed > 0 && $devices eq $keep} {
            lappend folders $seed [folder $study $run]
        }
    }
    return [lsort -integer -stride 2 -index 0 $folders]
}

# Returns the number of seeds that every variant but final ran with mismatch
# on every device, the least count among them, so that final can be compared
# with the variants over the same seeds.
proc summary::shared_seeds {plan} {
    set counts {}
    foreach run $plan {
        lassign $run variant corner seed keep
        if {$variant ne "final" && $corner eq "typ" && $keep eq "all"} {
            dict incr counts $variant [expr {$seed > 0}]
        }
    }
    if {[dict size $counts] == 0} {
        error "the plan holds no variant but final"
    }
    return [expr {int([measure::least [dict values $counts]])}]
}

# Returns the offsets of the seed folders. Any failed seed is an error, so
# that a sigma never leaves out a seed whose offset fell outside the bracket.
proc summary::offsets {folders} {
    set offsets {}
    foreach {seed folder} $folders {
        if {[catch {figure [outcome $folder] vos_mv} value]} {
            error "seed $seed failed, $value"
        }
        lappend offsets $value
    }
    return $offsets
}

# Table cells

# Returns the formatted result of the script, or "failed" with the reason
# added to the notes.
proc summary::cell {notes_name label pattern script} {
    upvar 1 $notes_name notes
    if {[catch {uplevel 1 $script} value]} {
        lappend notes "$label: $value"
        return failed
    }
    return [format $pattern $value]
}

# Returns one row of the trade table and appends the reasons of its failed cells to notes
proc summary::row {study plan variant notes_name} {
    upvar 1 $notes_name notes
    set row [list $variant]

    # Nominal runs
    foreach corner {typ slow} {
        if {[catch {outcome [file join $study $variant ${corner}_0_all]} result]} {
            lappend notes "$variant $corner: $result"
            set nominal($corner) ""
        } else {
            set nominal($corner) $result
        }
    }
    foreach {name pattern} {output_delay_ns %.3f pregain_min_mv %.2f kick_max_units %.3f kick_diff_units %.3f} {
        foreach corner {typ slow} {
            if {$nominal($corner) eq ""} {
                lappend row failed
                continue
            }
            lappend row [cell notes "$variant $corner" $pattern [list figure $nominal($corner) $name]]
        }
    }

    # Mismatch seeds
    set folders [seed_folders $study $plan $variant all]
    if {[catch {offsets $folders} offsets]} {
        lappend notes "$variant offset: $offsets"
        lappend row failed failed
    } else {
        lappend row [cell notes "$variant offset sigma" %.3f [list sigma $offsets]]
        lappend row [cell notes "$variant offset mean" %.3f [list mean $offsets]]
    }
    lappend row [expr {[llength $folders] / 2}]

    foreach {name pattern} {energy_fj %.1f idle_current_ua %.2f} {
        foreach corner {typ slow} {
            if {$nominal($corner) eq ""} {
                lappend row failed
                continue
            }
            lappend row [cell notes "$variant $corner" $pattern [list figure $nominal($corner) $name]]
        }
    }

    # Gate area of the network that was simulated
    set network [file join $study $variant network crtl_core.tcl]
    lappend row [cell notes "$variant gate area" %.2f [list network_area $network]]
    return $row
}

# Printing

proc summary::print_table {study plan} {
    set notes {}
    set groups "%-20s %15s  %15s  %15s  %15s  %21s  %15s  %15s  %9s"
    set line "%-20s %7s %7s  %7s %7s  %7s %7s  %7s %7s  %7s %7s %5s  %7s %7s  %7s %7s  %9s"
    puts "Trade table of the variants, schematic netlists"
    puts "typ is mos_tt at 25 C and 1.2 V, slow is mos_ss at 125 C and 1.08 V. The offset is"
    puts "over the mismatch seeds of the typical corner, with mismatch on every device."
    puts ""
    puts [format $groups "" "delay ns" "pre-gain min mV" "kick max unit" "kick diff unit" "offset mV" "energy fJ" "idle uA" "gate area"]
    puts [format $line variant typ slow typ slow typ slow typ slow sigma mean seeds typ slow typ slow um2]
    foreach variant [dict keys $study::variants] {
        puts [format $line {*}[row $study $plan $variant notes]]
    }
    puts ""
    puts "Variants"
    dict for {variant settings} $study::variants {
        puts [format "  %-20s %s" $variant [dict get $settings about]]
    }
    if {[llength $notes]} {
        puts ""
        puts "Failed cells"
        foreach note $notes {
            puts "  $note"
        }
    }
}

proc summary::print_latency {study} {
    set line "%-20s %-5s %8s %8s %8s %8s %8s %8s %8s"
    puts "Latency parts of the nominal runs, schematic netlists"
    puts [format $line variant corner "start ns" "window" "regen" "output" "delay" "EQ-SE ps" "wrong"]
    foreach variant [dict keys $study::variants] {
        foreach corner {typ slow} {
            if {[catch {outcome [file join $study $variant ${corner}_0_all]} figures]} {
                puts [format "%-20s %-5s %8s" $variant $corner failed]
                continue
            }
            set row {}
            foreach {name pattern} {start_ns %.3f integration_ns %.3f regeneration_ns %.3f output_ns %.3f
                                    output_delay_ns %.3f eq_after_se_ps %.1f pregain_wrong_decisions %.0f} {
                if {[catch {format $pattern [figure $figures $name]} value]} {
                    set value failed
                }
                lappend row $value
            }
            puts [format $line $variant $corner {*}$row]
        }
    }
}

# Prints count, failures, mean and sigma of the seeds that passed
proc summary::print_mismatch {label folders} {
    set offsets {}
    set failures 0
    foreach {seed folder} $folders {
        if {[catch {figure [outcome $folder] vos_mv} value]} {
            incr failures
        } else {
            lappend offsets $value
        }
    }
    set head "$label: [llength $offsets] of [expr {[llength $folders] / 2}] seeds passed"
    if {[catch {spread $offsets} result]} {
        puts "  $head, $result"
        return
    }
    lassign $result count mean sigma
    puts [format "  %s, mean %.3f mV, sigma %.3f mV, |mean| + 4 sigma %.3f mV" \
        $head $mean $sigma [expr {abs($mean) + 4 * $sigma}]]
}

proc summary::print_failures {study plan} {
    set failed {}
    foreach run $plan {
        set folder [folder $study $run]
        if {[catch {outcome $folder} message]} {
            lappend failed "[file join [lindex $run 0] [file tail $folder]]: $message"
        }
    }
    puts "Failed runs: [llength $failed] of [llength $plan]"
    foreach line $failed {
        puts "  $line"
    }
}

# Main

if {[info script] eq $argv0} {
    lassign $argv study
    if {$study eq "" || ![file isdirectory $study]} {
        puts stderr "summary: no study folder '$study'; usage: tclsh bench/study/summary.tcl build/study"
        exit 1
    }
    if {[catch {summary::plan $study} plan]} {
        puts stderr "summary: $plan"
        exit 1
    }
    summary::print_table $study $plan
    puts ""
    summary::print_latency $study
    puts ""
    puts "Mismatch runs, typical corner, mismatch on every device"
    foreach variant [dict keys $study::variants] {
        summary::print_mismatch $variant [summary::seed_folders $study $plan $variant all]
    }
    puts ""
    puts "Mismatch runs of the final network, typical corner"
    set folders [summary::seed_folders $study $plan final all]
    summary::print_mismatch "every device" $folders
    if {[catch {summary::shared_seeds $plan} shared]} {
        puts "  every device, seeds of the variants: $shared"
    } else {
        summary::print_mismatch "every device, the first $shared seeds as the variants" [lrange $folders 0 [expr {2 * $shared - 1}]]
    }
    summary::print_mismatch "latch devices only" [summary::seed_folders $study $plan final $summary::latch]
    puts ""
    summary::print_failures $study $plan
}
