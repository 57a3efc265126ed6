# Threshold gate characteriser

# Usage: tclsh char/characterise.tcl [-jobs N] [-out FOLDER] [-corners "NAME ..."] CELL ...
#
# Runs ngspice on the netlist that `signoff extract` wrote for each cell,
# with its parallel fingers merged (build/reduced/CELL.spice), which is the
# netlist that signoff simulates, at each corner of the specification's limits,
# and writes one Liberty file a corner, FOLDER/sumweigh_CORNER.lib. Each run
# has its own folder under build/char and one thread, and up to N runs go at
# once. The function, weights and inputs come from the cell's network,
# build/net/CELL.tcl, which gen/sumweigh wrote. Enable drivers have no
# network and no merged netlist, and char/driver.tcl characterises them on
# signoff's own extraction, build/extracted/CELL.spice.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here measure.tcl]
source [file join $here deck.tcl]
source [file join $here liberty.tcl]
source [file join $here driver.tcl]
fconfigure stdout -buffering line

namespace eval char {
    # Normal evaluation: E high, then low. At the slow corner the outputs
    # settle within 2.2 ns of E with the slowest edge and the largest load,
    # and crtl_tg_and4 needs 0.92 ns of E low. A search's last evaluation
    # needs only the time to read Y.
    variable high 2.5e-9
    variable low 1.6e-9
    variable last_low 0.4e-9

    # Grid of E transitions (20% to 80%) and loads on Y and YB. E stays
    # below 0.3 ns, since a slower edge starts the integration before the
    # plates settle (design review row G5).
    variable slews {0.02e-9 0.1e-9 0.3e-9}
    variable loads {1e-15 10e-15 40e-15}

    # The sweep of side states, the constraints, the pulse widths and the
    # energies run at the middle load with this edge on E
    variable nominal_slew 50e-12
    variable nominal_load 10e-15

    # Bisection brackets {passing failing} in seconds and steps
    variable brackets {
        setup {0.7e-9 -1.2e-9}
        hold {1.2e-9 -0.7e-9}
        high {2.5e-9 0.2e-9}
        low {1.6e-9 0.1e-9}
    }
    variable steps 8

    # A try works if each output change comes no more than this share later
    # than with the input far from E
    variable pushout 0.01

    # Windows of the supply current after an edge of E
    variable settle_high 2.0e-9

    # Input toggles: 1 ns for each edge while E is high, where the plates
    # settle slowly, and 0.4 ns while E is low. A rise 1 ns after its fall
    # with E low drew a quarter more charge than signoff measures for the
    # pin, and one 0.4 ns after it matched within 3%.
    variable toggle_gaps {high 2e-9 low 0.8e-9}

    variable failures {}
    variable results
}

proc char::fail {message} {
    puts stderr "characteriser: $message"
    exit 1
}

# Corners

# Reads the [[corner]] tables of a TOML limits file: name, process, vdd,
# temp and the optional res and cap
proc char::corners {path} {
    if {![file readable $path]} {
        error "$path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set corners {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend corners $current
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of $path has no $key"
            }
        }
        if {![string is double -strict [dict get $corner vdd]] || ![string is double -strict [dict get $corner temp]]} {
            error "corner [dict get $corner name] has a supply or temperature that is not a number"
        }
    }
    if {[llength $corners] == 0} {
        error "$path has no \[\[corner\]\]"
    }
    return $corners
}

# Model header of a corner, as signoff's own decks set it
proc char::header {corner} {
    global env
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    set lines [list "* [dict get $corner name]"]
    foreach {file section} [list cornerMOSlv.lib mos_$process cornerMOShv.lib mos_$process \
            cornerRES.lib res_$res cornerCAP.lib cap_$cap cornerHBT.lib hbt_typ cornerDIO.lib dio_$process] {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]" ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"
    return "[join $lines \n]\n"
}

proc char::spiceinit {} {
    global env
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend lines "osdi '[file join $osdi $model.osdi]'"
    }
    return "[join $lines \n]\n"
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run pool

namespace eval pool {
    variable limit 8
    variable running 0
    variable queue {}
    variable count 0
}

# Queues a deck in its own folder. The callback gets the run's log.
proc pool::submit {folder deck callback} {
    variable queue
    char::write_file [file join $folder deck.spice] $deck
    char::write_file [file join $folder .spiceinit] [char::spiceinit]
    lappend queue [list $folder $callback]
    start
}

proc pool::start {} {
    variable limit
    variable running
    variable queue
    while {$running < $limit && [llength $queue] > 0} {
        lassign [lindex $queue 0] folder callback
        set queue [lrange $queue 1 end]
        # The shell keeps the pipe open until ngspice ends, then writes its
        # status, so that the pipe's end marks the end of the run.
        set command [list sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" ngspice -b deck.spice > deck.log 2>&1; echo "status $?"} sh $folder]
        set channel [open |$command r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list pool::done $channel $folder $callback]
        incr running
    }
    if {$running == 0 && [llength $queue] == 0} {
        set ::char::finished 1
    }
}

# ngspice may exit non-zero after a deck that ran, so the log's measures,
# not the exit status, decide whether a run counts.
proc pool::done {channel folder callback} {
    variable running
    variable count
    variable queue
    read $channel
    if {![eof $channel]} {
        return
    }
    catch {close $channel}
    incr running -1
    incr count
    set log ""
    if {[catch {
        set file [open [file join $folder deck.log]]
        set log [read $file]
        close $file
    } problem]} {
        set log "Error: no log: $problem"
    }
    if {[catch {{*}$callback $log} problem]} {
        lappend ::char::failures "[file tail [file dirname $folder]]/[file tail $folder]: $problem"
        puts "characteriser: FAILED $folder: $problem"
    }
    if {$count % 25 == 0} {
        puts "characteriser: $count runs done, [llength $queue] waiting"
    }
    start
}

# Cell context

# Returns the dict that every plan of a cell and corner reads
proc char::context {cell corner out} {
    global root
    set network_file [file join $root build net $cell.tcl]
    set netlist [file join $root build reduced $cell.spice]
    foreach path [list $network_file $netlist] {
        if {![file readable $path]} {
            error "$path can't be read; run make first"
        }
    }
    set network [apply {{path} {source $path; return $network}} $network_file]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$netlist has no subcircuit $cell"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set inputs [dict get $network inputs]
    foreach port [concat $inputs E Y YB VDD VSS] {
        if {[lsearch -exact -nocase $ports $port] < 0} {
            error "subcircuit $cell of $netlist has no port $port"
        }
    }
    set area [area [file join $root build lef $cell.lef]]
    set folder [file join $out [dict get $corner name] $cell]
    file mkdir $folder
    write_file [file join $folder header.spice] [header $corner]

    # Wire load of each input: its pin, its inverter's output and its plate
    set nets {}
    foreach input $inputs {
        set index [string range $input 1 end]
        dict set nets $input [list $input na$index pa$index]
    }
    set heaviest [heaviest $inputs [dict get $network weights] $nets [wire_loads $text]]

    return [dict create cell $cell corner [dict get $corner name] ports $ports inputs $inputs \
        weights [dict get $network weights] threshold [dict get $network threshold] \
        header [file join $folder header.spice] netlist $netlist vdd [dict get $corner vdd] \
        load $::char::nominal_load folder $folder heaviest $heaviest area $area]
}

# Area from the LEF's SIZE, in square um
proc char::area {lef} {
    if {![file readable $lef]} {
        error "$lef can't be read; run make first"
    }
    set channel [open $lef]
    set text [read $channel]
    close $channel
    if {![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        error "$lef gives no SIZE"
    }
    return [expr {$width * $height}]
}

# Outcome of each evaluation

# Returns 1, 0 or x for each evaluation from the Y and YB reads
proc char::outcomes {measures count vdd} {
    set outcomes {}
    for {set index 0} {$index < $count} {incr index} {
        set y [level [dict get $measures y$index] $vdd]
        set yb [level [dict get $measures yb$index] $vdd]
        lappend outcomes [expr {$y ne "x" && $yb ne "x" && $y != $yb ? $y : "x"}]
    }
    return $outcomes
}

proc char::read_names {count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names y$index yb$index
    }
    return $names
}

proc char::read_all {timeline} {
    set cards {}
    set index 0
    foreach time [dict get $timeline reads] {
        lappend cards {*}[read_cards y$index y $time] {*}[read_cards yb$index yb $time]
        incr index
    }
    return $cards
}

# Runs a plan: writes the deck with the reads and the extra cards that
# make_cards returns for the timeline, and calls done with the measures,
# the outcomes and the timeline
proc char::run {context name plan slew load cards_script names_script done {optional {}}} {
    set vdd [dict get $context vdd]
    set timeline [timeline $plan $vdd $slew]
    set cards [concat [read_all $timeline] [apply $cards_script $timeline]]
    set names [concat [read_names [llength $plan]] [apply $names_script $timeline]]
    if {[lindex $optional 0] eq "crossings"} {
        lassign [crossings [lindex $optional 1] $timeline $vdd] extra optional
        set cards [concat $cards $extra]
    }
    set run_context [dict replace $context load $load]
    set deck [deck "[dict get $context cell] $name" $run_context $timeline $cards]
    set folder [file join [dict get $context folder] $name]
    pool::submit $folder $deck [list char::finish $context $plan $names $optional $timeline $done]
}

# First and last 50% crossings of Y in each evaluation whose due outcome
# differs from the one before, which may not exist. Returns {cards names}.
proc char::crossings {outcomes timeline vdd} {
    set half [expr {$vdd / 2}]
    set cards {}
    set names {}
    set previous ""
    set index 0
    foreach due $outcomes rise [dict get $timeline rises] read [dict get $timeline reads] {
        if {$previous ne "" && $due != $previous} {
            lappend cards "meas tran first$index when v(y)=$half cross=1 from=[seconds $rise] to=[seconds $read]" \
                "meas tran last$index when v(y)=$half cross=LAST from=[seconds $rise] to=[seconds $read]"
            lappend names first$index last$index
        }
        set previous $due
        incr index
    }
    return [list $cards $names]
}

proc char::finish {context plan names optional timeline done log} {
    set measures [measures $log $names $optional]
    set outcomes [outcomes $measures [llength $plan] [dict get $context vdd]]
    {*}$done $measures $outcomes $timeline
}

proc char::expected {context vector} {
    return [fires [dict get $context weights] [dict get $context threshold] $vector]
}

# A vector of the other outcome than the vector's own, the first in counting order
proc char::opposite {context vector} {
    set due [expected $context $vector]
    foreach bits [vectors [llength $vector]] {
        if {[expected $context $bits] != $due} {
            return $bits
        }
    }
    error "the function is constant"
}

proc char::key {context} {
    return [list [dict get $context corner] [dict get $context cell]]
}

proc char::store {context args} {
    variable results
    dict set results {*}[key $context] {*}$args
}

proc char::stored {context args} {
    variable results
    return [dict get $results {*}[key $context] {*}$args]
}

# Side states

# Every vector after a vector of the other outcome, in chunks of four, at
# the middle of the grid. Y and YB delays find the slowest side state of each
# edge.
proc char::sweep {context} {
    variable high
    variable low
    variable nominal_slew
    variable nominal_load
    set vectors [vectors [llength [dict get $context inputs]]]
    set chunks {}
    for {set start 0} {$start < [llength $vectors]} {incr start 4} {
        lappend chunks [lrange $vectors $start [expr {$start + 3}]]
    }
    store $context sweep_left [llength $chunks]
    store $context delays {}
    set number 0
    foreach chunk $chunks {
        set plan {}
        foreach vector $chunk {
            lappend plan [dict create vector [opposite $context $vector] high $high low $low] \
                [dict create vector $vector high $high low $low]
        }
        set vdd [dict get $context vdd]
        run $context sweep$number $plan $nominal_slew $nominal_load \
            [list timeline "char::sweep_cards [list $plan] $vdd $nominal_slew [list $context] \$timeline"] \
            [list timeline "char::sweep_names [list $plan] [list $context]"] \
            [list char::sweep_done $context $plan]
        incr number
    }
}

proc char::sweep_cards {plan vdd slew context timeline} {
    set cards {}
    foreach index [range 1 [llength $plan] 2] {
        set vector [dict get [lindex $plan $index] vector]
        set due [expected $context $vector]
        set rise [lindex [dict get $timeline rises] $index]
        set fall [lindex [dict get $timeline falls] $index]
        set edge [expr {$due ? "rise" : "fall"}]
        set other [expr {$due ? "fall" : "rise"}]
        lappend cards [delay_card dy$index y $edge $rise $vdd $slew] [delay_card dyb$index yb $other $rise $vdd $slew]
    }
    return $cards
}

proc char::sweep_names {plan context} {
    set names {}
    foreach index [range 1 [llength $plan] 2] {
        lappend names dy$index dyb$index
    }
    return $names
}


# Every evaluation of a sweep or grid run must give its vector's outcome
proc char::check_outcomes {context plan outcomes} {
    foreach evaluation $plan outcome $outcomes {
        set vector [dict get $evaluation vector]
        set due [expected $context $vector]
        if {$outcome ne $due} {
            error "vector [join $vector {}] gave Y = $outcome where the function is $due"
        }
    }
}

proc char::sweep_done {context plan measures outcomes timeline} {
    check_outcomes $context $plan $outcomes
    set index 0
    foreach evaluation $plan {
        set vector [dict get $evaluation vector]
        set due [expected $context $vector]
        if {$index % 2} {
            set delays [stored $context delays]
            dict lappend delays Y,$due [list $vector [dict get $measures dy$index]]
            dict lappend delays YB,[expr {!$due}] [list $vector [dict get $measures dyb$index]]
            store $context delays $delays
        }
        incr index
    }
    set left [expr {[stored $context sweep_left] - 1}]
    store $context sweep_left $left
    if {$left == 0} {
        grid $context
    }
}

# Leakage

# Static power of every state, one deck for each level of E and Y. An E-low
# state starts from an operating point with the output latch held at the
# state by .ic. An E-high state starts from rest with the latch held at the
# other level, and E rises once with the nominal edge, so that crtl_core's
# floating inputs carry the vector's charge as in use and the evaluation
# must write the state into the latch. The supply current is read over the
# last 0.5 ns of the 5 ns that follow the operating point, or of the 10 ns
# that follow the rise of E, where the tail current settles with a time
# constant of about 1.5 ns at the slow corner. Both have settled within 0.1%.
proc char::leakage {context} {
    set inputs [dict get $context inputs]
    store $context leakage {}
    foreach enable {0 1} {
        foreach state {0 1} {
            set vectors {}
            foreach vector [vectors [llength $inputs]] {
                if {!$enable || [expected $context $vector] == $state} {
                    lappend vectors $vector
                }
            }
            set name leakage_e${enable}_y$state
            set deck [leakage_deck $context $name $enable $state $vectors]
            pool::submit [file join [dict get $context folder] $name] $deck \
                [list char::leakage_done $context $enable $state $vectors]
        }
    }
}

proc char::leakage_deck {context name enable state vectors} {
    variable options
    variable first_rise
    variable nominal_slew
    set vdd [dict get $context vdd]
    set inputs [dict get $context inputs]
    set held [expr {$enable ? !$state : $state}]
    set high [expr {$held * $vdd}]
    set low [expr {(1 - $held) * $vdd}]
    set lines [list "* [dict get $context cell] $name" ".include \"[dict get $context header]\"" \
        ".include \"[dict get $context netlist]\"" "xdut [join [nodes [dict get $context ports]]] [dict get $context cell]" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0"]
    foreach input $inputs {
        lappend lines "v[string tolower $input] [string tolower $input] 0 dc 0"
    }

    # Enable, and the end of the settled span
    if {$enable} {
        set ramp [ramp $nominal_slew]
        lappend lines "ve e 0 pwl(0 0 [seconds [expr {$first_rise - $ramp / 2}]] 0 [seconds [expr {$first_rise + $ramp / 2}]] $vdd)"
        set stop [expr {$first_rise + 10e-9}]
    } else {
        lappend lines "ve e 0 dc 0"
        set stop 5e-9
    }
    set from [seconds [expr {$stop - 0.5e-9}]]
    set stop [seconds $stop]

    # Output latch
    lappend lines ".ic v(xdut.l)=$high v(xdut.lb)=$low" $options ".control" "set noaskquit"

    # Read Y and YB where the span starts, since the last time point may
    # fall short of the stop time by rounding.
    set index 0
    foreach vector $vectors {
        foreach input $inputs bit $vector {
            lappend lines "alter v[string tolower $input] dc = [expr {$bit * $vdd}]"
        }
        lappend lines "tran 20p $stop 0 0.1n" "meas tran leak$index avg i(vvdd) from=$from to=$stop" \
            "meas tran y$index find v(y) at=$from" "meas tran yb$index find v(yb) at=$from"
        incr index
    }
    lappend lines "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc char::leakage_done {context enable state vectors log} {
    set vdd [dict get $context vdd]
    set names {}
    foreach index [range 0 [llength $vectors] 1] {
        lappend names leak$index y$index yb$index
    }
    set measures [measures $log $names]
    set leakage [stored $context leakage]
    set index 0
    foreach vector $vectors {
        set when [when [dict get $context inputs] $vector $enable $state]
        set y [level [dict get $measures y$index] $vdd]
        set yb [level [dict get $measures yb$index] $vdd]
        if {$y ne $state || $yb ne [expr {!$state}]} {
            error "the operating point of $when holds Y = $y and YB = $yb"
        }
        set watts [expr {-[dict get $measures leak$index] * $vdd}]
        if {$watts <= 0} {
            error "state $when draws no current from VDD"
        }
        dict set leakage $when [expr {$watts * 1e12}]
        incr index
    }
    store $context leakage $leakage
}

# Delay and slew tables

# The slowest side state of each output edge, then one run for each point
# of the grid that applies them in turn
proc char::grid {context} {
    variable slews
    variable loads
    variable high
    variable low
    set delays [stored $context delays]
    set wanted {}
    foreach output {Y YB} {
        foreach state {1 0} {
            set slowest [slowest [dict get $delays $output,$state]]
            store $context slowest $output,$state $slowest
            set vector [lindex $slowest 0]
            if {$vector ni $wanted} {
                lappend wanted $vector
            }
        }
    }
    puts "characteriser: [dict get $context cell] at [dict get $context corner]: slowest side states [join [lmap vector $wanted {join $vector {}}] {, }]"

    # Chain the vectors, each after one of the other outcome
    set plan {}
    set state ""
    foreach vector $wanted {
        set due [expected $context $vector]
        if {$state eq "" || $state == $due} {
            lappend plan [dict create vector [opposite $context $vector] high $high low $low]
        }
        lappend plan [dict create vector $vector high $high low $low]
        set state $due
    }
    set vdd [dict get $context vdd]
    foreach slew $slews {
        foreach load $loads {
            set name grid_[format %g [expr {$slew * 1e12}]]ps_[format %g [expr {$load * 1e15}]]ff
            run $context $name $plan $slew $load \
                [list timeline "char::grid_cards [list $plan] $vdd $slew [list $context] \$timeline"] \
                [list timeline "char::grid_names [list $plan] [list $context]"] \
                [list char::grid_done $context $plan $slew $load]
        }
    }
}

proc char::grid_cards {plan vdd slew context timeline} {
    set cards {}
    foreach index [range 1 [llength $plan] 1] {
        set due [expected $context [dict get [lindex $plan $index] vector]]
        set previous [expected $context [dict get [lindex $plan $index-1] vector]]
        if {$due == $previous} {
            continue
        }
        set rise [lindex [dict get $timeline rises] $index]
        set edge [expr {$due ? "rise" : "fall"}]
        set other [expr {$due ? "fall" : "rise"}]
        lappend cards [delay_card dy$index y $edge $rise $vdd $slew] [delay_card dyb$index yb $other $rise $vdd $slew] \
            [slew_card sy$index y $edge $rise $vdd] [slew_card syb$index yb $other $rise $vdd]
    }
    return $cards
}

proc char::grid_names {plan context} {
    set names {}
    foreach index [range 1 [llength $plan] 1] {
        set due [expected $context [dict get [lindex $plan $index] vector]]
        set previous [expected $context [dict get [lindex $plan $index-1] vector]]
        if {$due != $previous} {
            lappend names dy$index dyb$index sy$index syb$index
        }
    }
    return $names
}

proc char::grid_done {context plan slew load measures outcomes timeline} {
    check_outcomes $context $plan $outcomes
    set index 0
    foreach evaluation $plan {
        set vector [dict get $evaluation vector]
        set due [expected $context $vector]

        # Keep the figures of the slowest side state of each edge
        foreach output {Y YB} prefix {y yb} state [list $due [expr {!$due}]] {
            if {[dict exists $measures d$prefix$index] && [lindex [stored $context slowest $output,$state] 0] eq $vector} {
                set edge [expr {$state ? "rise" : "fall"}]
                store $context table $output cell_$edge $slew $load [expr {[dict get $measures d$prefix$index] * 1e9}]
                store $context table $output ${edge}_transition $slew $load [expr {[dict get $measures s$prefix$index] * 1e9}]
            }
        }
        incr index
    }
}

# Constraints and pulse widths

# Plan of one try of a setup or hold of the input at the given value. The
# first evaluation sets Y to the other outcome than the one the second must
# reach.
proc char::constraint_plan {context kind edge bit value} {
    variable high
    variable low
    set side [side_state [dict get $context weights] [dict get $context threshold] $bit]
    set zero $side
    set one [lreplace $side $bit $bit 1]
    set level [expr {$edge eq "rise" ? 1 : 0}]
    switch -- $kind/$edge {
        setup/rise { set first $zero; set second $zero; set offset [expr {-$value}] }
        setup/fall { set first $one; set second $one; set offset [expr {-$value}] }
        hold/rise { set first $one; set second $zero; set offset $value }
        hold/fall { set first $zero; set second $one; set offset $value }
        default { error "no constraint $kind/$edge" }
    }
    set sampled [expr {$kind eq "setup" ? ($level ? $one : $zero) : $second}]

    # A hold's vector arrives just after E falls, so that the event can
    # come up to the low time before the next rise
    variable last_low
    set plan [list [dict create vector $first high $high low $low] \
        [dict create vector $second high $high low $last_low arrive [expr {$low - 0.2e-9}] \
            events [list [list $bit $offset $level]]]]
    return [list $plan [list [expected $context $first] [expected $context $sampled]]]
}

# Plan of one try of a pulse width. E high: the vector of the given input
# count with the width, once after the other outcome and once after the same
# outcome, each from all ones or all zeros (design review case R4); the
# characteriser searches every count and keeps the largest width. E low: all
# ones after all zeros, with E low for the width between them.
proc char::pulse_plan {context kind ones width} {
    variable high
    variable low
    variable last_low
    set count [llength [dict get $context inputs]]
    set zeros [lrepeat $count 0]
    set ones_vector [lrepeat $count 1]
    if {[expected $context $zeros] == [expected $context $ones_vector]} {
        set ones_vector [opposite $context $zeros]
    }
    switch -- $kind {
        high {
            set extremes [dict create [expected $context $zeros] $zeros [expected $context $ones_vector] $ones_vector]
            set vector [lindex [counts $count] $ones]
            set due [expected $context $vector]
            set plan {}
            foreach previous [list [expr {!$due}] $due] {
                lappend plan [dict create vector [dict get $extremes $previous] high $high low $low] \
                    [dict create vector $vector high $width low $low]
            }
        }
        low {
            set plan [list [dict create vector $zeros high $high low $low] [dict create vector $ones_vector high $high low $width] \
                [dict create vector $zeros high $high low $width] [dict create vector $ones_vector high $high low $last_low]]
        }
        default { error "no pulse width $kind" }
    }
    set due {}
    foreach evaluation $plan {
        lappend due [expected $context [dict get $evaluation vector]]
    }
    return [list $plan $due]
}

# One vector of each input count, the first in counting order
proc char::counts {count} {
    set chosen {}
    foreach vector [vectors $count] {
        set ones [tcl::mathop::+ {*}$vector]
        if {![dict exists $chosen $ones]} {
            dict set chosen $ones $vector
        }
    }
    return [lmap ones [lsort -integer [dict keys $chosen]] {dict get $chosen $ones}]
}

# Starts a bisection: both ends of the bracket first, then the steps. The
# passing end gives the reference delays, against which every try's output
# changes may be pushed out by 1%, as signoff judges them.
proc char::search {context name planner} {
    variable brackets
    variable steps
    variable nominal_slew
    variable nominal_load
    set kind [lindex $name 0]
    lassign [dict get $brackets $kind] pass fail
    set state [bisection_start $pass $fail $steps]
    store $context searches $name [dict create state $state ends {} done 0]
    foreach end [list $pass $fail] {
        lassign [{*}$planner $end] plan due
        run $context [search_folder $name $end] $plan $nominal_slew $nominal_load {timeline {}} {timeline {}} \
            [list char::search_end $context $name $planner $end $due] [list crossings $due]
    }
}

proc char::search_folder {name value} {
    return [join [concat $name [format %.1fps [expr {$value * 1e12}]]] _]
}

proc char::search_end {context name planner end due measures outcomes timeline} {
    variable pushout
    set search [stored $context searches $name]
    dict set search ends $end [list $due $measures $outcomes [dict get $timeline rises]]
    store $context searches $name $search
    if {[dict size [dict get $search ends]] < 2} {
        return
    }
    lassign [dict get $search state] pass fail
    lassign [dict get $search ends $pass] pass_due pass_measures pass_outcomes pass_rises
    lassign [works $pass_outcomes $pass_due $pass_measures $pass_rises {} $pushout] passed reference
    lassign [dict get $search ends $fail] fail_due fail_measures fail_outcomes fail_rises
    set failed [expr {!$passed || ![lindex [works $fail_outcomes $fail_due $fail_measures $fail_rises $reference $pushout] 0]}]
    bisection_bracket "[dict get $context cell] $name" $pass $passed $fail $failed
    dict set search reference $reference
    store $context searches $name $search
    search_step $context $name $planner
}

proc char::search_step {context name planner} {
    variable nominal_slew
    variable nominal_load
    set search [stored $context searches $name]
    set state [dict get $search state]
    if {[lindex $state 2] == 0} {
        dict set search done 1
        dict set search value [lindex $state 0]
        store $context searches $name $search
        puts [format "characteriser: %s at %s, %s: %.1f ps" [dict get $context cell] [dict get $context corner] \
            [join $name] [expr {[lindex $state 0] * 1e12}]]
        return
    }
    set value [bisection_next $state]
    lassign [{*}$planner $value] plan due
    run $context [search_folder $name $value] $plan $nominal_slew $nominal_load {timeline {}} {timeline {}} \
        [list char::search_try $context $name $planner $value $due] [list crossings $due]
}

proc char::search_try {context name planner value due measures outcomes timeline} {
    variable pushout
    set search [stored $context searches $name]
    set passed [lindex [works $outcomes $due $measures [dict get $timeline rises] [dict get $search reference] $pushout] 0]
    dict set search state [bisection_step [dict get $search state] $passed]
    store $context searches $name $search
    search_step $context $name $planner
}

# Energy and capacitance

# Two runs of zeros, ones, ones again with long E high and low, then ones.
# In the first each input is toggled and back while E is high after the
# decision and again while E is low; the second has no toggles. An input
# edge's energy is the difference of the two runs' supply charge over the
# same window, which leaves out the comparator's large static current. The
# ones evaluation after ones gives E's energy with no output change.
proc char::energy {context} {
    variable high
    variable low
    variable nominal_slew
    variable nominal_load
    variable settle_high
    variable toggle_gaps
    set inputs [dict get $context inputs]
    set count [llength $inputs]
    set zeros [lrepeat $count 0]
    set ones [lrepeat $count 1]
    if {[expected $context $zeros] == [expected $context $ones]} {
        set ones [opposite $context $zeros]
    }
    set start_high [expr {$settle_high + 0.6e-9}]
    set long_high [expr {$start_high + $count * [dict get $toggle_gaps high] + 0.4e-9}]
    set start_low 1.2e-9
    set long_low [expr {$start_low + $count * [dict get $toggle_gaps low] + 0.4e-9}]
    set events {}
    foreach bit [range 0 $count 1] {
        set level [lindex $ones $bit]
        set flipped [expr {!$level}]
        foreach base [list $start_high [expr {$long_high + $start_low}]] gap [dict values $toggle_gaps] {
            set away [expr {$base + $bit * $gap}]
            lappend events [list $bit $away $flipped] [list $bit [expr {$away + $gap / 2}] $level]
        }
    }
    store $context energy_runs {}
    foreach name {energy energy_base} toggles [list $events {}] {
        set plan [list [dict create vector $zeros high $high low $low] [dict create vector $ones high $high low $low] \
            [dict create vector $ones high $long_high low $long_low events $toggles] \
            [dict create vector $ones high $high low $low arrive 0.3e-9]]

        # Hold the step to 0.1 ns, so that each average has points in its window
        run [dict replace $context step 10e-12] $name $plan $nominal_slew $nominal_load \
            [list timeline "char::energy_cards [list $context] [list $ones] $start_high $start_low \$timeline"] \
            [list timeline "char::energy_names [list $context]"] \
            [list char::energy_done $context $name $ones $start_high $start_low]
    }
}

proc char::energy_cards {context ones start_high start_low timeline} {
    variable settle_high
    variable toggle_gaps
    variable nominal_slew
    set ramp [ramp $nominal_slew]
    set rise [lindex [dict get $timeline rises] 2]
    set fall [lindex [dict get $timeline falls] 2]

    # Steady currents of the two states, then E's edges
    set cards [list \
        [average_card steady_high vvdd [expr {$rise + $settle_high}] [expr {$rise + $start_high - 0.1e-9}]] \
        [average_card steady_low vvdd [expr {$fall + $start_low - 0.5e-9}] [expr {$fall + $start_low - 0.1e-9}]] \
        [integral_card energy_rise vvdd [expr {$rise - $ramp}] [expr {$rise + $start_high - 0.1e-9}]] \
        [integral_card energy_fall vvdd [expr {$fall - $ramp}] [expr {$fall + $start_low - 0.1e-9}]] \
        [integral_card charge_e_rise ve [expr {$rise - $ramp}] [expr {$rise + $ramp}]] \
        [integral_card charge_e_fall ve [expr {$fall - $ramp}] [expr {$fall + $ramp}]]]

    # Each input's windows while E is high and while E is low
    foreach input [dict get $context inputs] bit [range 0 [llength $ones] 1] {
        set source v[string tolower $input]
        foreach state {high low} base [list [expr {$rise + $start_high}] [expr {$fall + $start_low}]] {
            set window [expr {[dict get $toggle_gaps $state] / 2}]
            set away [expr {$base + $bit * [dict get $toggle_gaps $state]}]
            set back [expr {$away + $window}]
            foreach edge {away back} time [list $away $back] {
                lappend cards [integral_card energy_${state}_${edge}_$bit vvdd [expr {$time - 0.05e-9}] [expr {$time + $window - 0.05e-9}]]
            }
            if {$state eq "low"} {
                lappend cards [integral_card charge_away_$bit $source [expr {$away - 0.1e-9}] [expr {$away + 0.2e-9}]] \
                    [integral_card charge_back_$bit $source [expr {$back - 0.1e-9}] [expr {$back + 0.2e-9}]]
            }
        }
    }
    return $cards
}

proc char::energy_names {context} {
    set names {steady_high steady_low energy_rise energy_fall charge_e_rise charge_e_fall}
    foreach bit [range 0 [llength [dict get $context inputs]] 1] {
        foreach state {high low} {
            lappend names energy_${state}_away_$bit energy_${state}_back_$bit
        }
        lappend names charge_away_$bit charge_back_$bit
    }
    return $names
}

proc char::energy_done {context name ones start_high start_low measures outcomes timeline} {
    variable nominal_slew
    set vdd [dict get $context vdd]
    set due {}
    foreach vector [list [lrepeat [llength $ones] 0] $ones $ones $ones] {
        lappend due [expected $context $vector]
    }
    if {![judge $outcomes $due]} {
        error "the $name run gave outcomes $outcomes where $due were due"
    }
    store $context energy_runs $name $measures
    if {[dict size [stored $context energy_runs]] < 2} {
        return
    }
    set measures [stored $context energy_runs energy]
    set base [stored $context energy_runs energy_base]
    set ramp [ramp $nominal_slew]
    set high_watts [expr {-[dict get $measures steady_high] * $vdd}]
    set low_watts [expr {-[dict get $measures steady_low] * $vdd}]

    # E, with no output change; in pJ and pF
    set rise [switching_energy [dict get $measures energy_rise] $vdd [expr {$ramp + $start_high - 0.1e-9}] $high_watts 0]
    set fall [switching_energy [dict get $measures energy_fall] $vdd [expr {$ramp + $start_low - 0.1e-9}] $low_watts 0]
    store $context energy E [list [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
    store $context capacitance E [list [expr {[capacitance [dict get $measures charge_e_rise] $vdd rise] * 1e12}] \
        [expr {[capacitance [dict get $measures charge_e_fall] $vdd fall] * 1e12}]]

    # Inputs: an away edge falls from the ones vector's 1
    foreach input [dict get $context inputs] bit [range 0 [llength $ones] 1] {
        set away_edge [expr {[lindex $ones $bit] ? "fall" : "rise"}]
        set energies {}
        foreach state {high low} enable {1 0} {
            foreach edge {away back} {
                set key energy_${state}_${edge}_$bit
                set $edge [expr {-([dict get $measures $key] - [dict get $base $key]) * $vdd}]
            }
            set pair [expr {$away_edge eq "fall" ? [list $back $away] : [list $away $back]}]
            lappend energies [expr {$enable ? "E" : "!E"}] [lmap value $pair {expr {$value * 1e12}}]
        }
        store $context energy $input $energies

        # Take out what the other nodes couple into the still input as well
        set charges {}
        foreach edge {away back} {
            lappend charges [expr {[dict get $measures charge_${edge}_$bit] - [dict get $base charge_${edge}_$bit]}]
        }
        set away [capacitance [lindex $charges 0] $vdd $away_edge]
        set back [capacitance [lindex $charges 1] $vdd [expr {$away_edge eq "fall" ? "rise" : "fall"}]]
        set pair [expr {$away_edge eq "fall" ? [list $back $away] : [list $away $back]}]
        store $context capacitance $input [lmap value $pair {expr {$value * 1e12}}]
    }
}

# The least E-high or E-low width: the largest that the searches of E found
proc char::widest {searches kind} {
    set widths {}
    dict for {name search} $searches {
        if {[lindex $name 0] ne $kind || [lindex $name 1] ne "E"} {
            continue
        }
        if {![dict get $search done]} {
            error "the pulse width search, [join $name], did not finish"
        }
        lappend widths [dict get $search value]
    }
    if {[llength $widths] == 0} {
        error "no pulse width search of E $kind"
    }
    return [tcl::mathfunc::max {*}$widths]
}

# Cell record for the Liberty writer

proc char::record {context} {
    variable slews
    variable loads
    set cell [dict get $context cell]
    set inputs [dict get $context inputs]
    set weights [dict get $context weights]

    # Constraints of the heaviest input of each weight, for all of its group
    set constraints {}
    foreach input $inputs weight $weights {
        set measured [dict get [dict get $context heaviest] $weight]
        set figures {}
        foreach kind {setup hold} {
            set pair {}
            foreach edge {rise fall} {
                set search [stored $context searches [list $kind $measured $edge]]
                if {![dict get $search done]} {
                    error "$cell: the $kind search of $measured, $edge, did not finish"
                }
                lappend pair [expr {[dict get $search value] * 1e9}]
            }
            dict set figures $kind $pair
        }
        dict set constraints $input $figures
    }

    set pulse {}
    foreach kind {high low} {
        if {[catch {widest [stored $context searches] $kind} width]} {
            error "$cell: $width"
        }
        dict set pulse $kind [expr {$width * 1e9}]
    }

    set arcs {}
    foreach output {Y YB} {
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            set rows {}
            foreach slew $slews {
                set row {}
                foreach load $loads {
                    lappend row [stored $context table $output $kind $slew $load]
                }
                lappend rows $row
            }
            dict set arcs $output $kind $rows
        }
    }

    # Leakage states in a fixed order, since their decks end in any order
    set leakage {}
    set measured [stored $context leakage]
    foreach vector [vectors [llength $inputs]] {
        foreach enable {0 1} {
            foreach state {0 1} {
                set when [when $inputs $vector $enable $state]
                if {[dict exists $measured $when]} {
                    lappend leakage $when [dict get $measured $when]
                }
            }
        }
    }
    if {[llength $leakage] != 2 * [dict size $measured]} {
        error "$cell: [dict size $measured] leakage states, of which [expr {[llength $leakage] / 2}] are states of the gate"
    }
    return [dict create name $cell area [dict get $context area] inputs $inputs \
        function [liberty::function $inputs $weights [dict get $context threshold]] \
        leakage $leakage capacitance [stored $context capacitance] pulse $pulse \
        energy [stored $context energy] constraints $constraints arcs $arcs]
}

# Main

proc char::main {arguments} {
    global root
    variable slews
    variable loads
    set out [file join $root build lib]
    set corners_wanted {}
    set cells {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -jobs {
                set arguments [lassign $arguments pool::limit]
                if {![string is integer -strict $pool::limit] || $pool::limit < 1} {
                    fail "-jobs needs a positive count"
                }
            }
            -out { set arguments [lassign $arguments out] }
            -corners { set arguments [lassign $arguments corners_wanted] }
            default {
                if {![regexp {^[a-z][a-z0-9_]*$} $word]} {
                    fail "'$word' is not a cell name; usage: tclsh char/characterise.tcl \[-jobs N\] \[-out FOLDER\] \[-corners NAMES\] CELL ..."
                }
                lappend cells $word
            }
        }
    }
    if {[llength $cells] == 0} {
        fail "no cells; usage: tclsh char/characterise.tcl \[-jobs N\] \[-out FOLDER\] \[-corners NAMES\] CELL ..."
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not installed"
    }
    if {[catch {corners [file join $root signoff sumweigh.limits.toml]} corners]} {
        fail $corners
    }
    if {$corners_wanted ne ""} {
        set corners [lmap corner $corners {expr {[dict get $corner name] in $corners_wanted ? $corner : [continue]}}]
        if {[llength $corners] != [llength $corners_wanted]} {
            fail "corners {$corners_wanted} are not all in the limits"
        }
    }
    set runs [file join $root build char]
    set started [clock seconds]

    # Every part of every cell and corner goes into one pool
    set contexts {}
    foreach corner $corners {
        foreach cell $cells {
            if {[is_driver $cell]} {
                if {[catch {driver_context $cell $corner $runs} context]} {
                    fail "$cell: $context"
                }
                lappend contexts $context
                puts "characteriser: $cell at [dict get $corner name], an enable driver"
                if {[catch {driver $context} problem]} {
                    fail "$cell at [dict get $corner name]: $problem"
                }
                continue
            }
            if {[catch {context $cell $corner $runs} context]} {
                fail "$cell: $context"
            }
            lappend contexts $context
            puts "characteriser: $cell at [dict get $corner name], inputs measured for their group: [dict values [dict get $context heaviest]]"
            if {[catch {
                sweep $context
                foreach input [lsort -unique [dict values [dict get $context heaviest]]] {
                    set bit [lsearch -exact [dict get $context inputs] $input]
                    foreach kind {setup hold} {
                        foreach edge {rise fall} {
                            search $context [list $kind $input $edge] [list char::constraint_plan $context $kind $edge $bit]
                        }
                    }
                }
                foreach ones [range 0 [expr {[llength [dict get $context inputs]] + 1}] 1] {
                    search $context [list high E count$ones] [list char::pulse_plan $context high $ones]
                }
                search $context [list low E both] [list char::pulse_plan $context low {}]
                energy $context
                leakage $context
            } problem]} {
                fail "$cell at [dict get $corner name]: $problem"
            }
        }
    }
    vwait ::char::finished
    variable failures
    puts "characteriser: $pool::count runs in [expr {[clock seconds] - $started}] s"
    if {[llength $failures] > 0} {
        fail "[llength $failures] runs failed:\n[join $failures \n]"
    }

    # One library a corner
    foreach corner $corners {
        set records {}
        foreach context $contexts {
            if {[dict get $context corner] ne [dict get $corner name]} {
                continue
            }
            set writer [expr {[is_driver [dict get $context cell]] ? "driver_record" : "record"}]
            if {[catch {$writer $context} record]} {
                fail $record
            }
            lappend records $record
        }
        set corner_record [dict merge $corner [dict create slews [lmap slew $slews {expr {$slew * 1e9}}] \
            loads [lmap load $loads {expr {$load * 1e12}}]]]
        set name sumweigh_[dict get $corner name]
        set path [file join $out $name.lib]
        write_file $path [liberty::text $name $corner_record $records char/characterise.tcl]
        puts "characteriser: wrote $path"
    }
}

# Run only as a script, so that the tests can source the procedures
if {[file normalize [info script]] eq [file normalize $argv0]} {
    char::main $argv
}
