# Shared input network layout test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source gen/network.tcl
source tests/check.tcl
fconfigure stdout -buffering line

set run [file join /tmp test_share_layout.[pid]]
file delete -force $run
file mkdir $run
puts "test_share_layout: run folder $run"

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A size that the library does not hold
puts "test_share_layout: drawing cap_share3"
set code [catch {exec tclsh gen/sumweigh share cap_share3 -inputs 3 -out $run -views layout 2>@1} output]
check "cap_share3 is drawn" [expr {$code == 0}] "(output: [string range $output end-400 end])"
check "cap_share3 has no Magic DRC error" [regexp {cap_share3: Magic finds 0 DRC errors} $output] \
    "(no line 'Magic finds 0 DRC errors')"
check "cap_share3 draws 3 units in a row" [regexp {cap_share3: 3 units of 4.580 um in a row} $output] \
    "(output: [string range $output 0 400])"
set lef [file join $run lef cap_share3.lef]
if {[file exists $lef]} {
    set text [read_text $lef]
    check "its LEF is a block" [string match "*CLASS BLOCK ;*" $text]
    foreach layer {Metal5 TopVia1 TopMetal1} {
        check "its LEF obstructs $layer" [regexp "\n  OBS\n.*\n      LAYER $layer ;\n        RECT " $text]
    }
    check "its SUM pin is inout" [regexp {PIN SUM\n    DIRECTION INOUT ;} $text]
    check "its A0 pin is an input on Metal2" [regexp {PIN A0\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal2 ;} $text]
} else {
    check "cap_share3 writes its LEF" 0
}
check "cap_share3 writes nothing into build" [expr {![file exists build/gds/cap_share3.gds]}]

# Networks that the layout refuses
proc refused {label name capacitors expected} {
    global run
    set network [network::share $name 3]
    dict set network capacitors $capacitors
    set path [file join $run net $name.tcl]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [list set network $network]
    close $channel
    set ::env(SUMWEIGH_OUT) $run
    set code [catch {exec gen/layout/run_magic.sh $name share $path 2>@1} output]
    unset ::env(SUMWEIGH_OUT)
    set log [file join $run mag $name.log]
    if {[file readable $log]} {
        append output \n [read_text $log]
    }
    check "$label is refused" [expr {$code != 0}] "(exit status 0)"
    check "$label names the fault" [string match "*$expected*" $output] "(output: [string range $output end-400 end])"
    check "$label writes no GDS" [expr {![file exists [file join $run gds $name.gds]]}]
}
puts "test_share_layout: refusals"
refused "a unit on I2" cap_bad_top {{name CA0 top I2 bottom A0 side 4.58 kind unit}} "top plate on I2, not SUM"
refused "two units on A1" cap_bad_two {{name CA0 top SUM bottom A1 side 4.58 kind unit} {name CA1 top SUM bottom A1 side 4.58 kind unit}} \
    "A1 carries 2 units"
refused "a unit on a net that is no input" cap_bad_net {{name CA0 top SUM bottom B0 side 4.58 kind unit}} "bottom plate on B0, which is no input"

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
