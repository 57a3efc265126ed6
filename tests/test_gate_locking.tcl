# Gate drawing beside another Magic

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/check.tcl
fconfigure stdout -buffering line

set run [file join /tmp test_gate_locking.[pid]]
file delete -force $run
file mkdir $run
puts "test_gate_locking: run folder $run"

foreach needed {build/mag/crtl_core.mag build/lef/crtl_core.lef} {
    check "$needed is built" [file exists $needed] "(run make first)"
}

# Holder

# Magic's file locks gave a gate drawn beside another Magic, as make -j does,
# read-only copies of the cells that it shares with crtl_core. The holder loads crtl_core and then each of its transistor cells as the
# edit cell, which locks their files as a gate does that draws a transistor
# of crtl_core's size. It says so, and waits for a line on its input before
# it quits, which keeps its locks for as long as the gate takes.
set script [file join $run hold.tcl]
set channel [open $script w]
puts $channel "addpath [file join $root build mag]"
puts $channel "load crtl_core"
puts $channel "foreach child \[cellname list children crtl_core\] {load \$child}"
puts $channel "puts \"holder: loaded\""
puts $channel "flush stdout"
puts $channel "gets stdin"
puts $channel "quit -noprompt"
close $channel
set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
set holder [open |[list magic -dnull -noconsole -rcfile $rcfile $script 2>@1] r+]
fconfigure $holder -buffering line
set loaded 0
while {[gets $holder line] >= 0} {
    if {$line eq "holder: loaded"} {
        set loaded 1
        break
    }
}
check "a second Magic holds crtl_core open" $loaded

# Gate
puts "test_gate_locking: drawing tg_beside, weights 1 1 1, threshold 2"
set folder [file join $run tg_beside]
set code [catch {exec tclsh gen/sumweigh gate tg_beside -weights {1 1 1} -threshold 2 \
    -out $folder -views layout 2>@1} output]
set log [file join $folder mag tg_beside.log]
if {[file readable $log]} {
    set channel [open $log]
    append output \n [read $channel]
    close $channel
}
puts $holder ""
catch {close $holder}

check "tg_beside is drawn while crtl_core is held" [expr {$code == 0}] \
    "(output: [string range $output end-400 end])"
check "tg_beside saves every cell" [expr {![string match "*Cell not written*" $output]}]
check "tg_beside writes its GDS" [file exists [file join $folder gds tg_beside.gds]]

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
