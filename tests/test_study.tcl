# Comparator study summary test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/study/summary.tcl
source gen/crtl_core.tcl
source tests/check.tcl
fconfigure stdout -buffering line

# Run folder
set run [file join /tmp test_study.[pid]]
file delete -force $run
file mkdir $run
puts "test_study: run folder $run"

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Writes a run folder as run.sh leaves it; an empty status or text writes no file
proc write_outcome {folder status text} {
    file mkdir $folder
    if {$status ne ""} {
        write_file [file join $folder status.txt] "$status\n"
    }
    if {$text ne ""} {
        write_file [file join $folder out.txt] $text
    }
}

# Bench output of a nominal run, as the offset bench prints it
set nominal {offset bench: corner typ, vdd 1.2 V, seed none
offset bench: bisecting at a common mode of 0.05 V
vos_cm0p05_mv = 0.0018
offset bench: bisecting at a common mode of 0.45 V
vos_cm0p45_mv = 0.0019
vos_mv = 0.0019
offset bench: pre-gain at 15 thresholds
pregain_wrong_decisions = 0
pregain_min_mv = 17.724
offset bench: kick, latency, energy and falling-edge order
kick_diff_units = 0.0084
kick_max_units = 0.0431
eq_after_se_ps = 40.3
start_ns = 0.186
integration_ns = 0.274
regeneration_ns = 0.146
output_ns = 0.059
output_delay_ns = 0.665
idle_current_ua = 233.54
energy_fj = 2480.9
}

# Bench output of a mismatch run with the given offset
proc seed_output {offset} {
    return "offset bench: corner typ, vdd 1.2 V, seed 1\nvos_cm0p05_mv = $offset\nvos_cm0p45_mv = $offset\nvos_mv = $offset\n"
}

# Parsing of a bench output
puts "test_study: parsing of a bench output"
set figures [attempt [list summary::parse $nominal]]
check "parse of a nominal output finds its 15 figures" [expr {[llength $figures] == 30}] "(returned '$figures')"
check "parse of a nominal output reads output_delay_ns 0.665" \
    [near [attempt [list summary::figure $figures output_delay_ns]] 0.665 0]
check "parse of a nominal output reads energy_fj 2480.9" \
    [near [attempt [list summary::figure $figures energy_fj]] 2480.9 0]
set without [string map {"energy_fj = 2480.9\n" ""} $nominal]
expect_error "figure energy_fj of an output without it fails" \
    [list summary::figure [summary::parse $without] energy_fj] "no figure energy_fj"
expect_error "parse of energy_fj '2480.9.1' fails" \
    [list summary::parse [string map {2480.9 2480.9.1} $nominal]] "not a number"
expect_error "parse of energy_fj 'nan' fails" [list summary::parse [string map {2480.9 nan} $nominal]] "not a number"
expect_error "parse of an empty energy_fj fails" [list summary::parse [string map {" 2480.9" ""} $nominal]] "not a number"
expect_error "parse of kick_max_units printed twice fails" \
    [list summary::parse "$nominal\nkick_max_units = 0.0431\n"] "printed twice"

# Outcome of a run folder
puts "test_study: outcome of a run folder"
write_outcome $run/outcome/good 0 $nominal
check "outcome of a run with exit status 0 reads its figures" \
    [near [attempt [list summary::figure [summary::outcome $run/outcome/good] pregain_min_mv]] 17.724 0]
write_outcome $run/outcome/failed 1 "[string range $nominal 0 [string first kick_diff $nominal]-1]offset bench: kick run: time of D or DB rise is not a number: ''\n"
expect_error "outcome of a run with exit status 1 fails with its last line" \
    [list summary::outcome $run/outcome/failed] "exit status '1': offset bench: kick run"
write_outcome $run/outcome/unfinished "" $nominal
expect_error "outcome of a run without an exit status fails" [list summary::outcome $run/outcome/unfinished] "no exit status"
write_outcome $run/outcome/silent 0 ""
expect_error "outcome of a run with status 0 and no out.txt fails" [list summary::outcome $run/outcome/silent] "no out.txt"
write_outcome $run/outcome/garbled zero $nominal
expect_error "outcome of a run with exit status 'zero' fails" [list summary::outcome $run/outcome/garbled] "exit status 'zero'"
expect_error "outcome of a missing run folder fails" [list summary::outcome $run/outcome/missing] "no run folder"

# Mean and sigma
puts "test_study: mean and sigma"
check "mean of {1 2 3 6} is 3" [near [attempt {summary::mean {1 2 3 6}}] 3 1e-12]
check "mean of one value {-1.5} is -1.5" [near [attempt {summary::mean {-1.5}}] -1.5 0]
expect_error "mean of no values fails" {summary::mean {}} "one value or more"
expect_error "mean of {1 abc} fails" {summary::mean {1 abc}} "not a number"

# The sample sigma of {1 2 3 4} is sqrt(5/3) and of {1 3} is sqrt(2)
check "sigma of {1 2 3 4} is 1.290994" [near [attempt {summary::sigma {1 2 3 4}}] 1.290994 1e-6]
check "spread of {1 2 3 4} counts 4 with a mean of 2.5" \
    [expr {[lrange [attempt {summary::spread {1 2 3 4}}] 0 1] eq {4 2.5}}]
check "sigma of two seeds {1 3} is 1.414214" [near [attempt {summary::sigma {1 3}}] 1.414214 1e-6]
expect_error "sigma of one seed fails" {summary::sigma {0.42}} "two seeds or more, not 1"
expect_error "sigma of no seeds fails" {summary::sigma {}} "two seeds or more, not 0"
expect_error "sigma of {1 nan} fails" {summary::sigma {1 nan}} "not a number"

# Gate area
puts "test_study: gate area"
set pair {{M1 nmos 1.00 0.13 1 A B VSS VSS} {M2 pmos 2.00 0.50 1 A C VDD VDD}}
check "gate area of 1/0.13 and 2/0.5 is 1.13 um2" [near [attempt [list summary::gate_area $pair]] 1.13 1e-12]
check "gate area does not count fingers" \
    [near [attempt [list summary::gate_area [lreplace $pair 1 1 {M2 pmos 2.00 0.50 4 A C VDD VDD}]]] 1.13 1e-12]
expect_error "gate area of no devices fails" {summary::gate_area {}} "no devices"
expect_error "gate area of a record of 8 fields fails" {summary::gate_area {{M1 nmos 1.00 0.13 1 A B VSS}}} "garbled"
expect_error "gate area of a width 'abc' fails" {summary::gate_area {{M1 nmos abc 0.13 1 A B VSS VSS}}} "not a number"
expect_error "gate area of a zero length fails" {summary::gate_area {{M1 nmos 1.00 0 1 A B VSS VSS}}} "by 0"
expect_error "gate area of a negative width fails" {summary::gate_area {{M1 nmos -1.00 0.13 1 A B VSS VSS}}} "is -1"

# Gate area of written networks
# short_pair takes 16 um of width at 0.25 um off each of MP5 and MP6, 8 um2
# in all. long_pair has half the width at twice the length, the same area.
proc variant_file {name} {
    global run
    set folder [file join $run networks $name]
    exec tclsh bench/study/variants.tcl $name $folder
    return [file join $folder crtl_core.tcl]
}
set final [attempt [list summary::network_area [variant_file final]]]
check "gate area of the final network file is the sum over gen/crtl_core.tcl" \
    [near $final [summary::gate_area $crtl_core::devices] 1e-9] "(returned '$final')"
check "gate area of short_pair is 8 um2 less than final's" \
    [near [attempt [list expr {$final - [summary::network_area [variant_file short_pair]]}]] 8.0 1e-9]
check "gate area of long_pair equals final's" \
    [near [attempt [list expr {$final - [summary::network_area [variant_file long_pair]]}]] 0.0 1e-9]
expect_error "records of a missing network file fail" [list summary::records $run/networks/none/crtl_core.tcl] "no network file"
write_file $run/networks/broken/crtl_core.tcl "namespace eval crtl_core \{\n    variable devices \{\n"
expect_error "records of a network file cut short fail" [list summary::records $run/networks/broken/crtl_core.tcl] "network file"
write_file $run/networks/empty/crtl_core.tcl "namespace eval crtl_core {}\n"
expect_error "records of a network file without devices fail" [list summary::records $run/networks/empty/crtl_core.tcl] "network file"

# Rows of the trade table
puts "test_study: rows of the trade table"
set study [file join $run study]
# Each made-up variant gets the final network, whose area is known
proc study_network {variant} {
    global study
    exec tclsh bench/study/variants.tcl final [file join $study $variant network]
}
proc row_of {variant} {
    global study
    set notes {}
    set cells [summary::row $study [summary::plan $study] $variant notes]
    return [list $cells $notes]
}

# Plan of the made-up study
set runs {}
foreach variant {final one_seed failed_seed garbled absent stale} {
    lappend runs "$variant typ 0 all" "$variant slow 0 all"
}
foreach {variant count} {final 3 one_seed 1 failed_seed 3 absent 2 stale 2} {
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend runs "$variant typ $seed all"
    }
}
lappend runs "final typ 1 MN3,MN4,MP1,MP2,MN8,MP9"
write_file $study/plan.txt "[join $runs \n]\n"
set plan [attempt [list summary::plan $study]]
check "plan of the made-up study has [llength $runs] runs" [expr {[llength $plan] == [llength $runs]}] "(returned '$plan')"
check "plan gives the latch runs of final their folder" \
    [expr {[attempt [list summary::seed_folders $study $plan final $summary::latch]] eq [list 1 $study/final/typ_1_MN3-MN4-MP1-MP2-MN8-MP9]}]

# Seeds shared with the variants, the least count in both orders
check "shared seeds of the made-up study are 0, garbled's" [expr {[attempt [list summary::shared_seeds $plan]] eq "0"}]
foreach {order shared_runs} {
    "10 then 9" {{a typ 0 all} {b typ 0 all}}
    "9 then 10" {{b typ 0 all} {a typ 0 all}}
} {
    for {set seed 1} {$seed <= 10} {incr seed} {
        lappend shared_runs "a typ $seed all"
        if {$seed <= 9} {
            lappend shared_runs "b typ $seed all"
        }
    }
    check "shared seeds of variants of 10 and 9 seeds, $order, are 9" [expr {[attempt [list summary::shared_seeds $shared_runs]] eq "9"}]
}
check "shared seeds leave out final's 30 and the latch runs" \
    [expr {[attempt {summary::shared_seeds {{a typ 1 all} {a typ 2 all} {final typ 3 all} {a typ 3 MN3,MN4}}}] eq "2"}]
check "shared seeds of a variant without seeds are 0" [expr {[attempt {summary::shared_seeds {{a typ 0 all} {b typ 0 all} {b typ 1 all}}}] eq "0"}]
expect_error "shared seeds of a plan of final only fail" {summary::shared_seeds {{final typ 0 all} {final typ 1 all}}} "no variant but final"

expect_error "plan of a folder without plan.txt fails" [list summary::plan $run/outcome] "no plan.txt"
write_file $run/plans/empty/plan.txt "\n"
expect_error "an empty plan fails" [list summary::plan $run/plans/empty] "empty"
write_file $run/plans/short/plan.txt "final typ 0 all\nfinal slow 0\n"
expect_error "a plan line of three fields fails" [list summary::plan $run/plans/short] "garbled plan line: final slow 0"
write_file $run/plans/corner/plan.txt "final fast 0 all\n"
expect_error "a plan line of corner 'fast' fails" [list summary::plan $run/plans/corner] "garbled plan line"
write_file $run/plans/seed/plan.txt "final typ -1 all\n"
expect_error "a plan line of seed -1 fails" [list summary::plan $run/plans/seed] "garbled plan line"
# Cells by column: 1 and 2 delay, 3 and 4 pre-gain, 5 and 6 kick, 7 and 8
# kick difference, 9 sigma, 10 mean, 11 seeds, 12 and 13 energy, 14 and 15
# idle current, 16 gate area.

# Typical run good, slow run failed, three good seeds
study_network final
write_outcome $study/final/typ_0_all 0 $nominal
write_outcome $study/final/slow_0_all 1 "offset bench: pre-gain: 14 pre-gain lines, not 15\n"
foreach seed {1 2 3} offset {0.5 -0.5 1.5} {
    write_outcome $study/final/typ_${seed}_all 0 [seed_output $offset]
}
lassign [row_of final] cells notes
check "row of final has 17 cells" [expr {[llength $cells] == 17}] "(returned '$cells')"
check "row of final shows the typical delay 0.665" [expr {[lindex $cells 1] eq "0.665"}] "(returned '$cells')"
check "row of final shows the failed slow run's cells as failed" \
    [expr {[lindex $cells 2] eq "failed" && [lindex $cells 4] eq "failed" && [lindex $cells 13] eq "failed" && [lindex $cells 15] eq "failed"}] \
    "(returned '$cells')"
check "row of final notes the slow run's last line" [string match "*final slow: exit status '1': offset bench: pre-gain*" $notes] "(notes '$notes')"
check "row of final shows sigma 1.000 and mean 0.500 of three seeds" \
    [expr {[lrange $cells 9 11] eq {1.000 0.500 3}}] "(returned '$cells')"
check "row of final shows its gate area" [expr {[lindex $cells 16] eq [format %.2f $final]}] "(returned '$cells')"

# One seed only
study_network one_seed
write_outcome $study/one_seed/typ_0_all 0 $nominal
write_outcome $study/one_seed/slow_0_all 0 $nominal
write_outcome $study/one_seed/typ_1_all 0 [seed_output 0.7]
lassign [row_of one_seed] cells notes
check "row of one seed shows its sigma as failed" [expr {[lindex $cells 9] eq "failed"}] "(returned '$cells')"
check "row of one seed says why" [string match "*two seeds or more, not 1*" $notes] "(notes '$notes')"
check "row of one seed shows its mean and a count of 1" [expr {[lrange $cells 10 11] eq {0.700 1}}] "(returned '$cells')"

# A failed seed among three
study_network failed_seed
write_outcome $study/failed_seed/typ_0_all 0 $nominal
write_outcome $study/failed_seed/slow_0_all 0 $nominal
write_outcome $study/failed_seed/typ_1_all 0 [seed_output 0.5]
write_outcome $study/failed_seed/typ_2_all 1 "offset bench: common mode 0.05 V: every step decided one, so the offset lies outside the bracket\n"
write_outcome $study/failed_seed/typ_3_all 0 [seed_output 1.5]
lassign [row_of failed_seed] cells notes
check "row with a failed seed shows sigma and mean as failed" [expr {[lrange $cells 9 11] eq {failed failed 3}}] "(returned '$cells')"
check "row with a failed seed names it" [string match "*seed 2 failed*outside the bracket*" $notes] "(notes '$notes')"

# A missing and a garbled figure
study_network garbled
write_outcome $study/garbled/typ_0_all 0 [string map {"energy_fj = 2480.9\n" ""} $nominal]
write_outcome $study/garbled/slow_0_all 0 [string map {"pregain_min_mv = 17.724" "pregain_min_mv = 17.7.24"} $nominal]
lassign [row_of garbled] cells notes
check "row with energy_fj missing at typ shows that cell as failed" \
    [expr {[lindex $cells 12] eq "failed" && [lindex $cells 1] eq "0.665"}] "(returned '$cells')"
check "row with a garbled slow output shows every slow cell as failed" \
    [expr {[lindex $cells 2] eq "failed" && [lindex $cells 4] eq "failed" && [lindex $cells 13] eq "failed"}] "(returned '$cells')"

# A variant that never ran shows no number at all
lassign [row_of absent] cells notes
set numbers {}
foreach value [lreplace [lrange $cells 1 end] 10 10] {
    if {[string is double -strict $value]} {
        lappend numbers $value
    }
}
check "row of a variant that never ran has no number and a seed count of 2" \
    [expr {[llength $numbers] == 0 && [lindex $cells 11] eq "2"}] "(returned '$cells')"

# Seeds of an earlier study that the plan does not hold
study_network stale
write_outcome $study/stale/typ_0_all 0 $nominal
write_outcome $study/stale/slow_0_all 0 $nominal
foreach seed {1 2 3} offset {0.5 -0.5 9.5} {
    write_outcome $study/stale/typ_${seed}_all 0 [seed_output $offset]
}
lassign [row_of stale] cells notes
check "row leaves out a seed folder that is not in the plan" \
    [expr {[lrange $cells 9 11] eq {0.707 0.000 2}}] "(returned '$cells')"

# Variant edits
puts "test_study: variant edits"
set broken {}
set unchanged {}
dict for {name settings} $study::variants {
    set edits [dict get $settings edits]
    if {[catch {study::apply $crtl_core::devices $edits} records]} {
        lappend broken "$name: $records"
    } elseif {$name ne "final" && $edits ne {} && $records eq $crtl_core::devices} {
        lappend unchanged $name
    }
}
check "every variant applies to gen/crtl_core.tcl" [expr {[llength $broken] == 0}] "([join $broken {; }])"
check "every variant but final changes the network" [expr {[llength $unchanged] == 0}] "($unchanged)"
expect_error "edit of an unknown device fails" [list study::apply $crtl_core::devices {{set MX9 width 1.00}}] "names no device"
expect_error "edit of an unknown field fails" [list study::apply $crtl_core::devices {{set MP5 size 1.00}}] "names no device or field"
expect_error "edit to the value a field holds fails" [list study::apply $crtl_core::devices {{set MRP width 4.20}}] "changes nothing"
expect_error "drop of an unknown device fails" [list study::apply $crtl_core::devices {{drop MX9}}] "names no device"
expect_error "join of an unknown net fails" [list study::apply $crtl_core::devices {{join NOWHERE VSS}}] "names no net"
expect_error "an unknown verb fails" [list study::apply $crtl_core::devices {{swap MP5 MP6}}] "unknown edit"

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
