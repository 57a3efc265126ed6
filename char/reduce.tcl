# Parallel device reduction

# Usage: tclsh char/reduce.tcl IN.spice OUT.spice
#
# Merges the transistors of an extracted netlist that lie in parallel, with
# the same drain and source (in either order), gate, bulk, model, width and
# length, into one device with m set to their count and the mean of their
# diffusion areas and perimeters. Magic writes every finger as a device of
# its own, and the merged netlist simulates about three times faster. The
# capacitors and every other card stay as they are. Merge only netlists that
# are simulated without mismatch: the kit draws a device's width and length
# shifts once per instance, so a merged device varies as much as one finger.

namespace eval reduce {
    variable models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable summed {ad as pd ps}
}

proc reduce::fail {message} {
    puts stderr "reduce: $message"
    exit 1
}

proc reduce::number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value scale]} {
        error "$what '$text' is not a number"
    }
    if {$scale eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $scale]]}]
}

# Returns the reduced text and the counts {devices before, devices after}
proc reduce::text {text} {
    variable models
    variable summed

    # Cards, with continuation lines joined
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "the netlist starts with a continuation line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }

    # Groups of parallel devices, in the order of their first card
    set groups {}
    set slots {}
    set before 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} $card]
        if {[string toupper [string index [lindex $words 0] 0]] ne "X" || [lindex $words 5] ni $models} {
            lappend slots [list card $card]
            continue
        }
        incr before
        lassign $words name drain gate source bulk model
        set parameters [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                error "device $name: '$word' is not a parameter"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach key [concat w l $summed] {
            if {![dict exists $parameters $key]} {
                error "device $name has no $key"
            }
            number [dict get $parameters $key] "$key of $name"
        }
        set count 1
        if {[dict exists $parameters m]} {
            set count [dict get $parameters m]
            if {![string is integer -strict $count] || $count < 1} {
                error "device $name has m = $count"
            }
        }
        set other [dict remove $parameters m {*}$summed]
        set key [list [lsort [list $drain $source]] $gate $bulk $model [lsort -stride 2 -index 0 $other]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name nets [list $drain $gate $source $bulk] model $model \
                other $other count 0 sums [dict create ad 0.0 as 0.0 pd 0.0 ps 0.0]]
            lappend slots [list group $key]
        }
        # Take a device that lies the other way round with its drain's area
        # as the group's source area
        set group [dict get $groups $key]
        dict incr group count $count
        set parts $summed
        if {$drain ne [lindex [dict get $group nets] 0]} {
            set parts {as ad ps pd}
        }
        foreach part $summed from $parts {
            dict set group sums $part [expr {[dict get $group sums $part] + $count * [number [dict get $parameters $from] $from]}]
        }
        dict set groups $key $group
    }

    # Merged cards in place of each group's first device
    set lines {}
    foreach slot $slots {
        lassign $slot kind value
        if {$kind eq "card"} {
            lappend lines $value
            continue
        }
        set group [dict get $groups $value]
        set count [dict get $group count]
        set words [concat [list [dict get $group name]] [dict get $group nets] [list [dict get $group model]]]
        foreach part $summed {
            lappend words [format "%s=%.6g" $part [expr {[dict get $group sums $part] / $count}]]
        }
        dict for {key parameter} [dict get $group other] {
            lappend words $key=$parameter
        }
        lappend words m=$count
        lappend lines [join $words]
    }
    return [list [join $lines \n] [list $before [dict size $groups]]]
}

proc reduce::main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: tclsh char/reduce.tcl IN.spice OUT.spice"
    }
    lassign $arguments in out
    if {![file readable $in]} {
        fail "$in can't be read"
    }
    set channel [open $in]
    set text [read $channel]
    close $channel
    if {[catch {text $text} result]} {
        fail "$in: $result"
    }
    lassign $result reduced counts
    if {[lindex $counts 0] == 0} {
        fail "$in holds no transistors"
    }
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts $channel "* Generated by char/reduce.tcl from $in, with parallel devices merged. Do not edit."
    puts -nonewline $channel $reduced
    close $channel
    puts "reduce: wrote $out, [lindex $counts 0] transistors as [lindex $counts 1]"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    reduce::main $argv
}
