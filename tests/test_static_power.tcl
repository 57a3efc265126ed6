# Static power bench test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/measure.tcl
source bench/margin_measure.tcl
source bench/powerup_measure.tcl
source bench/static_power_measure.tcl
source char/measure.tcl
source char/liberty.tcl
source tests/check.tcl
fconfigure stdout -buffering line

set cases tests/cases/static_power
set vdd 1.2

# Run folder
set run [file join /tmp test_static_power.[pid]]
file delete -force $run
file mkdir $run
puts "test_static_power: run folder $run"

# Deck
puts "test_static_power: deck"
set deck [attempt {static_power::deck crtl_tg_maj3 {a0 a1 a2 e y yb vdd vss} {1 1 0} 1.2 /h/header.spice /h/cells.spice}]
puts "test_static_power: the deck of vector 110 holds [llength [split $deck \n]] lines"
check "the deck's E is 0 V, ramps from 0.958333 ns to 1.04167 ns, 83.3 ps for 50 ps from 20% to 80%, and stays high" \
    [regexp -line {^ve e 0 pwl\(0 0 9\.58333e-10 0 1\.04167e-09 1\.2 1\.6e-08 1\.2 1\.85e-08 1\.2 2\.1e-08 1\.2\)$} $deck] \
    "(deck '$deck')"
check "the deck holds the inputs of vector 110 as DC levels" \
    [expr {[regexp -line {^va0 a0 0 1\.2$} $deck] && [regexp -line {^va1 a1 0 1\.2$} $deck] && [regexp -line {^va2 a2 0 0\.0$} $deck]}]
check "the deck loads Y and YB with 10 fF each" \
    [expr {[regexp -line {^cy y 0 1e-14$} $deck] && [regexp -line {^cyb yb 0 1e-14$} $deck]}]
check "the deck runs a transient to 21 ns" [regexp -line {^tran 1e-11 2\.1e-08 0 1e-10$} $deck]
check "the deck averages the supply over 16 to 18.5 ns and 18.5 to 21 ns" \
    [expr {[regexp -line {^meas tran ifirst avg i\(vdd\) from=1\.6e-08 to=1\.85e-08$} $deck] \
        && [regexp -line {^meas tran isecond avg i\(vdd\) from=1\.85e-08 to=2\.1e-08$} $deck]}]
check "the deck reads E's crossing of 0.6 V and Y and YB at 21 ns" \
    [expr {[regexp -line {^meas tran ecross when v\(e\)=0\.6 rise=1$} $deck] && [regexp -line {^meas tran yend find v\(y\) at=2\.1e-08$} $deck] \
        && [regexp -line {^meas tran ybend find v\(yb\) at=2\.1e-08$} $deck]}]
check "the deck instantiates the cell with its ports" [regexp -line {^xdut a0 a1 a2 e y yb vdd vss crtl_tg_maj3$} $deck]
set slow [attempt {static_power::deck crtl_tg_maj3 {a0 a1 a2 e y yb vdd vss} {1 1 0} 1.08 /h/header.spice /h/cells.spice}]
check "the slow corner's deck crosses 0.54 V and drives the inputs to 1.08 V" \
    [expr {[regexp -line {^meas tran ecross when v\(e\)=0\.54 rise=1$} $slow] && [regexp -line {^va0 a0 0 1\.08$} $slow]}]
expect_error "a deck with a bit 2 fails" {static_power::deck crtl_tg_maj3 {a0 a1 a2 e y yb vdd vss} {1 2 0} 1.2 h n} "not 0 or 1"
expect_error "a deck with a supply of 0 V fails" {static_power::deck crtl_tg_maj3 {a0 a1 a2 e y yb vdd vss} {1 1 0} 0 h n} "not positive"

# Result lines

# A made-up line: E at 1 ns, 150 uA over both halves, Y high and YB low
puts "test_static_power: result lines"
proc result_of {line {bits {1 1 0}} {due 1}} {
    return [static_power::result "Note: made up\n$line\n" $bits $due $::vdd]
}
set good "static_power 1E-09 -0.00015 -0.00015 1.2 -1.5e-06"
set found [attempt [list result_of $good]]
check "150 uA at 1.2 V is 180 uW" [expr {![catch {dict get $found power} power] && [near $power 180e-6 1e-12]}] "(returned '$found')"
expect_error "no result line fails" [list result_of "Note: nothing"] "0 result lines"
expect_error "two result lines fail" [list result_of "$good\n$good"] "2 result lines"
expect_error "a line without the second half, as a failed measure leaves it, fails" \
    [list result_of "static_power 1E-09 -0.00015 1.2 -1.5e-06"] "garbled"
expect_error "a line with an unexpanded \$&isecond fails" \
    [list result_of {static_power 1E-09 -0.00015 $&isecond 1.2 -1.5e-06}] "isecond of vector 110 is not a number"
expect_error "a line with a first half of 'nan' fails" \
    [list result_of "static_power 1E-09 nan -0.00015 1.2 -1.5e-06"] "ifirst of vector 110 is not a number"
expect_error "a failed measure in the log fails" \
    [list result_of " meas tran isecond avg i(vdd) from=1.85e-08 to=2.1e-08 failed!\n$good"] "a measure failed"
expect_error "an Error line in the log fails" [list result_of "Error: no such vector vdd#branch\n$good"] "no such vector"
expect_error "a supply that gives current back fails" \
    [list result_of "static_power 1E-09 0.00015 0.00015 1.2 -1.5e-06"] "not a positive current"
expect_error "E crossing at 1.002 ns fails" [list result_of "static_power 1.002E-09 -0.00015 -0.00015 1.2 0"] "E crossed"
check "E crossing at 1.000001 ns, as ngspice reads it, passes" \
    [expr {![catch {dict get [result_of "static_power 1.000001E-09 -0.00015 -0.00015 1.2 0"] power}]}]

# Outputs against the function
puts "test_static_power: outputs"
expect_error "Y low where maj3 fires at vector 110 fails" \
    [list result_of "static_power 1E-09 -0.00015 -0.00015 0 1.2"] "where the function is 1"
expect_error "Y high where maj3 does not fire at vector 100 fails" \
    [list result_of $good {1 0 0} 0] "where the function is 0"
expect_error "Y and YB both high fails" [list result_of "static_power 1E-09 -0.00015 -0.00015 1.2 1.2"] "where the function is 1"
expect_error "Y at half the supply fails" [list result_of "static_power 1E-09 -0.00015 -0.00015 0.6 0"] "where the function is 1"
check "Y low and YB high where maj3 does not fire passes" \
    [expr {![catch {dict get [result_of "static_power 1E-09 -0.00015 -0.00015 0 1.2" {0 0 1} 0] power}]}]

# Settled current

# The halves of the window differ by just over and just under 1% of their
# mean, either half the larger
puts "test_static_power: settled current"
foreach {label change pass} {"1.01%" 0.0101 0 "0.99%" 0.0099 1} {
    set first 150e-6
    set second [expr {$first * (2 + $change) / (2 - $change)}]
    foreach {order a b} [list "second larger" $first $second "first larger" $second $first] {
        set line [format "static_power 1E-09 %.9g %.9g 1.2 0" [expr {-$a}] [expr {-$b}]]
        if {$pass} {
            check "halves $label apart, $order, pass" [expr {![catch {dict get [result_of $line] power}]}] "(line '$line')"
        } else {
            expect_error "halves $label apart, $order, fail" [list result_of $line] "has not settled"
        }
    }
}
set found [attempt [list result_of "static_power 1E-09 -0.0001495 -0.0001505 1.2 0"]]
check "halves of 149.5 and 150.5 uA give 180 uW" [expr {![catch {dict get $found power} power] && [near $power 180e-6 1e-12]}] \
    "(returned '$found')"

# Logs as ngspice printed them in signoff sim runs on the extracted netlists
puts "test_static_power: committed logs"
foreach {name bits due supply power} {
    maj3_typ_a000.log {0 0 0} 0 1.2 214.94
    maj3_typ_a111.log {1 1 1} 1 1.2 201.95
    and4_slow_a1111.log {1 1 1 1} 1 1.08 71.79
} {
    set found [attempt [list static_power::result [read_case $name] $bits $due $supply]]
    check "$name gives $power uW, as the bench printed" \
        [expr {![catch {dict get $found power} got] && [near [expr {$got * 1e6}] $power 0.005]}] "(returned '$found')"
}
set missing [read_case maj3_typ_a000_missing_measure.log]
expect_error "the log whose Y measure failed fails its check" [list static_power::result $missing {0 0 0} 0 1.2] \
    "measure  yend  find(AT) : out of interval"
expect_error "the log whose Y measure failed, without its error lines, fails its line check" \
    [list static_power::result [regsub -all -line {^(Error:.*|.*failed!)$} $missing ""] {0 0 0} 0 1.2] "garbled"

# Liberty states
puts "test_static_power: Liberty states"
set states [attempt [list static_power::states [file join $cases maj3_states.lib] crtl_tg_maj3]]
check "the made-up Liberty gives nine states" [expr {[catch {dict size $states} size] == 0 && $size == 9}] "(returned '$states')"
check "vector 110 reads 1.8e8 pW" [expr {[attempt [list static_power::lookup $states {1 1 0} 1]] == 1.8e8}]
check "a state with its literals in another order is found" \
    [expr {[static_power::literals "E&!Y&A0 & A1&!A2&YB"] eq [static_power::literals "A0&A1&!A2&E&!Y&YB"]}]
expect_error "vector 110 with Y low, a state the Liberty does not hold, fails" \
    [list static_power::lookup $states {1 1 0} 0] "no leakage_power when \"A0&A1&!A2&E&!Y&YB\""
set without [attempt [list static_power::states [file join $cases maj3_no_state.lib] crtl_tg_maj3]]
expect_error "a Liberty without the state of vector 110 fails" \
    [list static_power::lookup $without {1 1 0} 1] "no leakage_power when \"A0&A1&!A2&E&Y&!YB\""
expect_error "a missing Liberty fails" [list static_power::states [file join $run none.lib] crtl_tg_maj3] "can't be read"
expect_error "a Liberty cut off inside a group fails" \
    [list static_power::states [file join $cases maj3_garbled.lib] crtl_tg_maj3] "Liberty:"
expect_error "a Liberty without the cell fails" \
    [list static_power::states [file join $cases maj3_states.lib] crtl_tg_and4] "no cell crtl_tg_and4"
set text [read_case maj3_states.lib]
set path [write_run nW.lib [string map {{"1pW"} {"1nW"}} $text]]
expect_error "a Liberty in nW fails" [list static_power::states $path crtl_tg_maj3] "not in 1pW"
set path [write_run no_unit.lib [string map {{leakage_power_unit : "1pW";} {}} $text]]
expect_error "a Liberty without a leakage unit fails" [list static_power::states $path crtl_tg_maj3] "not in 1pW"
set path [write_run letters.lib [string map {{value : 2.86567e+08;} {value : high;}} $text]]
expect_error "a state whose value is not a number fails" [list static_power::states $path crtl_tg_maj3] "has no number"
set twice [string map {{when : "!A0&!A1&!A2&!E&!Y&YB";} {when : "A0&A1&A2&E&Y&!YB";}} $text]
set path [write_run twice.lib $twice]
expect_error "a state given twice fails" [list static_power::states $path crtl_tg_maj3] "twice"

# The committed Liberty of each corner
foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    foreach {cell weights threshold} {crtl_tg_maj3 {1 1 1} 2 crtl_tg_and4 {1 1 1 1} 4} {
        set states [attempt [list static_power::states lib/sumweigh_$corner.lib $cell]]
        set found 0
        foreach bits [margin::vectors [llength $weights]] {
            if {![catch {static_power::lookup $states $bits [margin::fires $weights $threshold $bits]}]} {
                incr found
            }
        }
        check "the committed Liberty at $corner holds every E-high state of $cell" \
            [expr {$found == (1 << [llength $weights])}] "(found $found)"
    }
}

# Figures

# Vector 000 at 200 uW against 180 (10%) and vector 111 at 160 uW against
# 180 (12.5%), in both orders
puts "test_static_power: figures"
foreach {order rows} {
    "larger last" {{{0 0 0} 200e-6 180e-6} {{1 1 1} 160e-6 180e-6}}
    "larger first" {{{1 1 1} 160e-6 180e-6} {{0 0 0} 200e-6 180e-6}}
} {
    set figures [attempt [list static_power::figures $rows]]
    check "the largest error with the $order is 12.5%" \
        [expr {![catch {dict get $figures error_max_pct} found] && [near $found 12.5 1e-9]}] "(returned '$figures')"
    check "the largest error with the $order is at vector 111" \
        [expr {![catch {dict get $figures worst_vector} found] && $found eq {1 1 1}}] "(returned '$figures')"
    check "the least and greatest power with the $order are 160 and 200 uW" \
        [expr {![catch {list [dict get $figures power_min] [dict get $figures power_max]} found] \
            && [near [lindex $found 0] 160e-6 1e-15] && [near [lindex $found 1] 200e-6 1e-15]}] \
        "(returned '$figures')"
}
set figures [attempt {static_power::figures {{{0 0 1} 200e-6 180e-6} {{1 1 0} 100e-6 110e-6}}}]
check "of two errors of 10%, the first vector's is named" \
    [expr {![catch {dict get $figures worst_vector} found] && $found eq {0 0 1}}] "(returned '$figures')"
check "a Liberty above the simulated power by 10% of it counts as 10%" \
    [near [dict get [static_power::figures {{{0 0 0} 100e-6 110e-6}}] error_max_pct] 10 1e-9]
expect_error "no vectors fail" {static_power::figures {}} "no vectors"
expect_error "a simulated power of 0 fails" {static_power::figures {{{0 0 0} 0 180e-6}}} "not positive"
expect_error "a Liberty power of 'x' fails" {static_power::figures {{{0 0 0} 180e-6 x}}} "not a number"
expect_error "a row without its Liberty power fails" {static_power::figures {{{0 0 0} 180e-6}}} "not a vector and two powers"

# The bench end to end

# Each run works in a folder of its own that holds the cell's network, the
# Liberty of its corner and a netlist, with tests/cases/static_power/ngspice
# in place of ngspice. That stand-in draws 150 uA less 1 uA for each high
# input and holds Y at the majority.
puts "test_static_power: the bench end to end with a stand-in for ngspice"
write_run bench/build/net/crtl_tg_maj3.tcl "set network {name crtl_tg_maj3 weights {1 1 1} threshold 2}\n"
write_run bench/lib/sumweigh_typ_1p20V_25C.lib [read_case maj3_states.lib]
write_run bench/no_state/build/net/crtl_tg_maj3.tcl "set network {name crtl_tg_maj3 weights {1 1 1} threshold 2}\n"
write_run bench/no_state/lib/sumweigh_typ_1p20V_25C.lib [read_case maj3_no_state.lib]
set header [write_run header.spice "* no models\n"]
set netlist [write_run cells.spice ".subckt crtl_tg_maj3 VDD VSS Y YB E A2 A1 A0\nR1 Y VSS 1k\n.ends\n"]
write_run spiceinit/.spiceinit "set num_threads=4\nset ng_nomodcheck\n"
file mkdir [file join $run stand_in]
file copy [file join $cases ngspice] [file join $run stand_in ngspice]
proc bench_run {where arguments settings} {
    return [stand_in_bench bench/static_power.tcl $arguments $where $settings]
}
lassign [bench_run bench crtl_tg_maj3 {}] status output folder
puts "test_static_power: the bench printed [llength [split $output \n]] lines"
check "the bench on the stand-in exits 0" [expr {$status == 0}] "(printed '$output')"
check "the bench prints one line for each of the 8 vectors" \
    [expr {[regexp -all -line {^static_power bench: vector \d{3}, function} $output] == 8}] "(printed '$output')"
check "the bench prints vector 110 at 177.60 uW against 180.00 uW in the Liberty, 1.35% above" \
    [string match "*vector 110, function 1, simulated 177.60 uW, Liberty 180.00 uW, difference +1.35%*" $output] \
    "(printed '$output')"
check "the bench finds the largest error, 2.041%, at vector 111" \
    [expr {[string match "*largest error at vector 111*" $output] && [regexp -line {^error_max_pct = 2\.041$} $output]}] \
    "(printed '$output')"
check "the bench prints 176.400 and 180.000 uW as the least and greatest power" \
    [expr {[regexp -line {^power_min_uw = 176\.400$} $output] && [regexp -line {^power_max_uw = 180\.000$} $output]}] \
    "(printed '$output')"
proc read_file_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}
set startup [attempt [list read_file_text [file join $folder .spiceinit]]]
check "the runs read a start-up file with one thread" \
    [expr {[string match "set num_threads=1\n*" $startup] && ![string match "*num_threads=4*" $startup]}] "(read '$startup')"
check "the bench writes the deck and log of vector 011" \
    [expr {[file exists [file join $folder static_power_a011.spice]] && [file exists [file join $folder static_power_a011.log]]}]

foreach {label where settings pattern} [list \
    "SIGNOFF_NETLIST unset" bench {SIGNOFF_NETLIST ""} "SIGNOFF_NETLIST is not set" \
    "a netlist that can't be read" bench [list SIGNOFF_NETLIST [file join $run none.spice]] "can't be read" \
    "SIGNOFF_CORNER unset" bench {SIGNOFF_CORNER ""} "SIGNOFF_CORNER is not set" \
    "a corner without a Liberty" bench {SIGNOFF_CORNER slow_1p08V_125C} "lib/sumweigh_slow_1p08V_125C.lib can't be read" \
    "a Liberty without the state of vector 110" bench/no_state {} "no leakage_power when \"A0&A1&!A2&E&Y&!YB\"" \
    "no start-up file" bench [list SPICE_USERINIT_DIR [file join $run none]] "no readable .spiceinit" \
    "no ngspice on the PATH" bench [list PATH [file join $run nothing]] "ngspice failed" \
] {
    lassign [bench_run $where crtl_tg_maj3 $settings] status output
    check "the bench with $label exits non-zero" [expr {$status != 0}] "(printed '$output')"
    check "the bench with $label says so" [string match "*$pattern*" $output] "(printed '$output')"
}

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
