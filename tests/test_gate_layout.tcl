# Gate layout test

# Draws gates that the library does not hold into a scratch folder, with the
# crtl_core that make has built, and checks what the layout script reports.
# Magic's own DRC count is read from the log; the kit's deck judges only the
# library's cells in signoff.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/check.tcl
fconfigure stdout -buffering line

set run [file join /tmp test_gate_layout.[pid]]
file delete -force $run
file mkdir $run
puts "test_gate_layout: run folder $run"

# Draw a gate's layout and return the exit status and the output
proc draw {name weights threshold} {
    global run
    set folder [file join $run $name]
    file mkdir $folder
    set code [catch {exec tclsh gen/sumweigh gate $name -weights $weights -threshold $threshold \
        -out $folder -views layout 2>@1} output]
    set log [file join $folder mag $name.log]
    if {[file readable $log]} {
        set channel [open $log]
        append output \n [read $channel]
        close $channel
    }
    return [list $code $output]
}

foreach needed {build/mag/crtl_core.mag build/lef/crtl_core.lef} {
    check "$needed is built" [file exists $needed] "(run make first)"
}

# A gate with a negative weight and balance on I1
puts "test_gate_layout: drawing tg_mixed, weights 1 -1 1, threshold 1"
lassign [draw tg_mixed {1 -1 1} 1] code output
check "tg_mixed is drawn" [expr {$code == 0}] "(output: [string range $output end-400 end])"
check "tg_mixed has no Magic DRC error" [regexp {tg_mixed: Magic finds 0 DRC errors} $output] \
    "(no line 'Magic finds 0 DRC errors')"
foreach view {mag/tg_mixed.mag gds/tg_mixed.gds lef/tg_mixed.lef} {
    check "tg_mixed writes $view" [file exists [file join $run tg_mixed $view]]
}
check "tg_mixed writes nothing into build" [expr {![file exists build/gds/tg_mixed.gds]}]

# A node too large for one row of MIMs
puts "test_gate_layout: drawing tg_seven, weights 1 1 1 1 1 1 1, threshold 4"
lassign [draw tg_seven {1 1 1 1 1 1 1} 4] code output
check "tg_seven is refused by the layout" [expr {$code != 0}] "(exit status 0)"
check "tg_seven's refusal names I1 and the row of MIMs" \
    [regexp {the MIMs of I1 need [0-9.]+ um beside the centre line.*one row of MIMs a node} $output] \
    "(output: [string range $output 0 400])"
check "tg_seven writes no GDS" [expr {![file exists [file join $run tg_seven gds tg_seven.gds]]}]

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
