# Enable order bench test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source bench/measure.tcl
source bench/order_measure.tcl
source tests/check.tcl
fconfigure stdout -buffering line

# Echo lines of n drivers with the given lags in ps, E crossing at 1 ns and 4 ns
proc echoes {pairs} {
    set text ""
    set index 0
    foreach pair $pairs {
        incr index
        lassign $pair on off
        append text [format "order %d 1.0e-09 %.6e 4.0e-09 %.6e\n" $index \
            [expr {1e-9 + $on * 1e-12}] [expr {4e-9 + $off * 1e-12}]]
    }
    return $text
}

# Lags
puts "test_enbuf_order: lags from the echoed crossings"
set lags [attempt {order::lags [echoes {{40 30} {90 80}}] 2}]
check "two drivers give two pairs of lags" [expr {[llength $lags] == 2}] "(returned '$lags')"
check "EB falling 40 ps after E rises is a lag of +40 ps" [near [lindex $lags 0 0] 40e-12 1e-15]
check "EB rising 30 ps after E falls is a lag of +30 ps" [near [lindex $lags 0 1] 30e-12 1e-15]
set early [attempt {order::lags [echoes {{-5 30}}] 1}]
check "EB falling 5 ps before E rises is a lag of -5 ps" [near [lindex $early 0 0] -5e-12 1e-15]
expect_error "one line where two drivers ran fails" {order::lags [echoes {{40 30}}] 2} "1 order lines where 2"
expect_error "a line of four fields fails" {order::lags "order 1 1e-9 2e-9 4e-9\n" 1} "garbled"
expect_error "a failed measure fails" {order::lags "order 1 1e-9 failed 4e-9 5e-9\n" 1} "not a number"
expect_error "drivers out of order fail" {order::lags "order 2 1e-9 2e-9 4e-9 5e-9\norder 1 1e-9 2e-9 4e-9 5e-9\n" 2} \
    "order line 2 where driver 1"
expect_error "no lines fail" {order::lags "ngspice done\n" 1} "0 order lines"

# Least lag
puts "test_enbuf_order: least lag"
set least [attempt {order::least {{40e-12 30e-12} {90e-12 80e-12}}}]
check "the least lag is the first driver's fall" \
    [expr {[near [lindex $least 0] 30e-12 1e-18] && [lrange $least 1 2] eq {1 fall}}] "(returned '$least')"
set least [attempt {order::least {{90e-12 80e-12} {40e-12 30e-12}}}]
check "in the other order it is the second driver's fall" \
    [expr {[near [lindex $least 0] 30e-12 1e-18] && [lrange $least 1 2] eq {2 fall}}] "(returned '$least')"
set least [attempt {order::least {{30e-12 40e-12}}}]
check "with the rise the lesser it is the rise" [expr {[lindex $least 2] eq "rise"}] "(returned '$least')"
set least [attempt {order::least {{0.1e-12 30e-12} {-0.1e-12 30e-12}}}]
check "a lag of -0.1 ps, just past the row's limit of 0, is the least" \
    [expr {[lindex $least 1] == 2 && [lindex $least 0] < 0}] "(returned '$least')"
expect_error "no lags fail" {order::least {}} "no lags"

# Second simulation

# ngspice's own subtraction of the two crossings, on the schematic netlist at
# the typical corner, against the bench's arithmetic on the same run's echo.
puts "test_enbuf_order: second simulation on the schematic netlist"
set netlist build/xschem/enbuf_x2.spice
if {![file readable $netlist] || ![info exists env(PDK_ROOT)]} {
    check "the schematic netlist $netlist and PDK_ROOT are there (make schematics)" 0
} else {
    set run [file join /tmp test_enbuf_order.[pid]]
    file delete -force $run
    file mkdir $run
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    set deck "* enable order, second simulation
.lib $models/cornerMOSlv.lib mos_tt
.include [file normalize $netlist]
.temp 25
vdd vdd 0 1.2
vss vss 0 0
va a vss pwl(0 0 1n 0 1.1n 1.2 4n 1.2 4.1n 0)
x1 a e1 eb1 vdd vss enbuf_x2
ce1 e1 vss 215f
cb1 eb1 vss 5f
.control
set noaskquit
tran 1p 7n
meas tran erise1 when v(e1)=0.6 rise=1
meas tran ebfall1 when v(eb1)=0.6 fall=1
meas tran efall1 when v(e1)=0.6 fall=1
meas tran ebrise1 when v(eb1)=0.6 rise=1
let on = ebfall1 - erise1
let off = ebrise1 - efall1
echo order 1 \$&erise1 \$&ebfall1 \$&efall1 \$&ebrise1
echo ngspice \$&on \$&off
.endc
.end
"
    set channel [open [file join $run order.spice] w]
    puts -nonewline $channel $deck
    close $channel
    set env(PDK) ihp-sg13g2
    catch {exec sh -c "cd $run && ngspice -b order.spice" 2>@1} log
    set lags [attempt {order::lags $log 1}]
    set own [measure::lines $log ngspice 2]
    if {[llength $own] != 1 || [string match error:* $lags]} {
        check "the second simulation ran" 0 "([string range $log end-300 end])"
    } else {
        lassign [lindex $own 0] on off
        puts [format "test_enbuf_order: bench %.2f and %.2f ps, ngspice %.2f and %.2f ps" \
            [expr {[lindex $lags 0 0] * 1e12}] [expr {[lindex $lags 0 1] * 1e12}] [expr {$on * 1e12}] [expr {$off * 1e12}]]
        check "the bench's lag as A rises is ngspice's own within 0.1 ps" [near [lindex $lags 0 0] $on 0.1e-12]
        check "the bench's lag as A falls is ngspice's own within 0.1 ps" [near [lindex $lags 0 1] $off 0.1e-12]
        check "EB follows E on both edges at 215 fF and 5 fF" [expr {$on > 0 && $off > 0}]
    }
}
