# crtl_core offset bench

# Run by signoff as the command of bench "offset", once for each corner and
# mismatch sample, from the project root. It includes $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST in its own decks, works in $SIGNOFF_DIR and prints figures as
# "name = number". A mismatch sample measures the offset only. A run without a
# seed also measures the pre-gain, the delay and the node levels over the
# thresholds, the kick, the parts of the latency, the idle current, the energy
# per evaluation, the order of SE and EQ when E falls and the order of R and P
# when E rises.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join [file dirname $here] gen network.tcl]
source [file join [file dirname $here] gen layout devices.tcl]

# Bench settings

# The floating nodes stand for a (15,4) counter's: 200 fF of coupling to the
# plate and 170 fF to ground, near the 390 fF of the architecture's budget with
# the pair's gates. A unit is 12 fF, the counter's unit capacitor.
set coupling 200e-15
set ground 170e-15
set unit 12e-15
# The bracket is centred 0.1 mV off zero, so that no step of a nominal run
# applies exactly zero, where a perfectly symmetric netlist stays balanced.
set low -0.0399
set high 0.0401
set steps 11
set offset_modes {0.05 0.45}
set halfunit 0.012
set thresholds 15
set swing 0.5
# E rises and falls as straight ramps of 0.3 ns from 20% to 80%, the gates'
# max_transition, since a gate gives crtl_core its own E pin. enable_at and
# fall_at are the starts of the ramps.
set enable_at 0.5e-9
set edge 0.5e-9
# Read the decision late enough for the extracted netlist at the slow corner,
# which decides 1.1 to 1.6 ns after E's 50% crossing. An input near the offset
# takes longer to resolve than that, so about 2 ns of slack is left for it.
set decide_at 4.4e-9
set fall_at 4.5e-9
# D and DB drive the gate's output latch, as in crtl_tg_maj3 and
# crtl_tg_and4. Their extractions carry 9.19 fF on D against 6.24 fF in
# crtl_core's own, so both outputs get the larger difference as wiring. Y and
# YB carry 10 fF each. The latch has its own supply, so that the idle current
# and the energy stay the cell's.
set latch_wiring 2.95e-15
set latch_load 10e-15

proc fail {message} {
    puts stderr "offset bench: $message"
    exit 1
}

# Environment

set fault [measure::environment_fault]
if {$fault ne ""} {
    fail $fault
}
set vdd [measure::number $env(SIGNOFF_VDD) "SIGNOFF_VDD"]
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
set folder $env(SIGNOFF_DIR)
puts "offset bench: corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : {?}}], vdd $vdd V, seed [expr {$seed eq {} ? {none} : $seed}]"

# Deck head

# The plates follow the cell's own plate enable P through a steep tanh, as the
# gate's input drivers do. scm scales the common mode vcm and sdiff the
# difference vd, so that the nodes reach vcm +- vd/2 with the comparator's own
# input capacitance on them. E rises once unless a run moves erise2 and erise3
# into its time, and the input changes sign at flip.
proc deck {title body} {
    global env coupling ground vdd enable_at edge latch latch_wiring latch_load
    return [string map [list @TITLE@ $title @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @CC@ $coupling @CL@ $ground @SCALE@ [nominal_scale] @VDD@ $vdd @HALF@ [expr {$vdd / 2.0}] @EN@ $enable_at \
        @ENR@ [expr {$enable_at + $edge}] @EDGE@ $edge @LATCH@ $latch @WIRING@ $latch_wiring @LOAD@ $latch_load \
        @BODY@ $body] {* crtl_core @TITLE@
.include "@HEADER@"
.include "@NETLIST@"
@LATCH@
.param vcm=0.25 vd=0 scm=@SCALE@ sdiff=@SCALE@ efall=1 erise2=2 efall2=3 erise3=4 flip=5
vdd vdd 0 @VDD@
vss vss 0 0
bp1 p1 0 v='(vcm*scm+vd/2*sdiff*(time < flip ? 1 : -1))*0.5*(1+tanh((v(xdut.p)-@HALF@)/0.03))'
bp2 p2 0 v='(vcm*scm-vd/2*sdiff*(time < flip ? 1 : -1))*0.5*(1+tanh((v(xdut.p)-@HALF@)/0.03))'
cc1 p1 i1 @CC@
cc2 p2 i2 @CC@
cl1 i1 0 @CL@
cl2 i2 0 @CL@
ve e 0 pwl(0 0 @EN@ 0 @ENR@ @VDD@ 'efall' @VDD@ 'efall+@EDGE@' 0 'erise2' 0 'erise2+@EDGE@' @VDD@
+ 'efall2' @VDD@ 'efall2+@EDGE@' 0 'erise3' 0 'erise3+@EDGE@' @VDD@)
xdut i1 i2 e d db vdd vss crtl_core
vlatch vlatch 0 @VDD@
xlatch d db y yb vlatch vss gate_latch
cwd d 0 @WIRING@
cwdb db 0 @WIRING@
cy y 0 @LOAD@
cyb yb 0 @LOAD@
.control
set noaskquit
@BODY@
.endc
.end
}]
}

# Plate scale without the comparator
proc nominal_scale {} {
    global coupling ground
    return [expr {($coupling + $ground) / $coupling}]
}

# Sets the common mode and the plate scales that reach it
proc plates {mode} {
    global scales
    lassign [dict get $scales $mode] common difference
    return "alterparam vcm=$mode\nalterparam scm=$common\nalterparam sdiff=$difference"
}

# One evaluation, measured

# Measures tlatch, the latch enable: the earlier of the rise of SE (footer)
# and the fall of SEB (header). The header turns on first in this comparator,
# and a figure read at SE would include the start of the regeneration.
proc latch_enable {half} {
    return "meas tran tse when v(xdut.se)=$half rise=1
meas tran tseb when v(xdut.seb)=$half fall=1
let tlatch = tse
if tseb < tse
  let tlatch = tseb
end"
}

# Leaves dd, dbd (outputs at the decision time), and vin, sn, tn at the
# latch enable.
proc evaluation {stop} {
    global decide_at vdd
    set half [expr {$vdd / 2.0}]
    return "reset
tran 10p $stop
meas tran dd find v(d) at=$decide_at
meas tran dbd find v(db) at=$decide_at
let dvin = v(i1) - v(i2)
[latch_enable $half]
meas tran vin find dvin at=\$&tlatch
meas tran sn find v(xdut.sn) at=\$&tlatch
meas tran tn find v(xdut.tn) at=\$&tlatch"
}

# Run one deck

# ngspice may exit non-zero or write to stderr after a deck that ran. Keep
# such a run only if it echoed result lines of its tag, which the caller then
# counts and checks.
proc run {name tag text} {
    global folder
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $path 2>@1} log]} {
        if {![regexp -line "^$tag " $log]} {
            fail "ngspice failed on $name: [string range $log end-400 end]"
        }
    }
    set channel [open [file join $folder $name.log] w]
    puts $channel $log
    close $channel
    if {[regexp -line {^(Error|ERROR).*$} $log error]} {
        fail "ngspice reported on $name: $error"
    }
    return $log
}

# Output latch

if {[catch {measure::subcircuit gate_latch {D DB Y YB VDD VSS} [network::gate_latch]} latch]} {
    fail "output latch: $latch"
}

# Plate scales

# Two passes of one short evaluation at each common mode that the bench uses,
# with half a unit of input, read the node levels at the rise of INT. The
# first pass starts from the nominal scale, the second from the first's
# result, since the pair's input capacitance depends on the level. Each mode
# gets its own scales.
set sweep {}
for {set k 1} {$k <= $thresholds} {incr k} {
    lappend sweep [expr {$swing * ($k - 0.5) / ($thresholds - 0.5)}]
}
set modes $offset_modes
if {$seed eq ""} {
    lappend modes {*}$sweep 0.25
}
set half [expr {$vdd / 2.0}]
set found [lrepeat [llength $modes] [list [nominal_scale] [nominal_scale]]]
foreach pass {1 2} {
    puts "offset bench: plate scales at [llength $modes] common modes, pass $pass"
    set body "alterparam efall=[expr {$fall_at + 10e-9}]
alterparam vd=$halfunit\n"
    set index 0
    foreach mode $modes pair $found {
        lassign $pair common difference
        append body "alterparam vcm=$mode
alterparam scm=$common
alterparam sdiff=$difference
reset
tran 10p [expr {$enable_at + $edge + 2e-9}]
meas tran tint when v(xdut.int)=$half rise=1
meas tran v1 find v(i1) at=\$&tint
meas tran v2 find v(i2) at=\$&tint
echo level $index \$&v1 \$&v2\n"
        incr index
    }
    set log [run scales$pass level [deck "plate scales, pass $pass" $body]]
    if {[catch {measure::plate_scales [measure::lines $log level 3] $modes $halfunit $found} found]} {
        fail "plate scales, pass $pass: $found"
    }
}
set scales [dict create]
foreach mode $modes pair $found {
    dict set scales $mode $pair
}

# Offset at each common mode

set offsets {}
foreach mode $offset_modes {
    puts "offset bench: bisecting at a common mode of $mode V"
    set body "[plates $mode]
alterparam efall=[expr {$fall_at + 10e-9}]
let lo = $low
let hi = $high
let k = 0
while k < $steps
  let mid = (lo + hi) / 2
  alterparam vd = \$&mid
  [evaluation $decide_at]
  echo step \$&k \$&mid \$&dd \$&dbd \$&vin
  if dd > [expr {$vdd / 2.0}]
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end"
    set log [run offset_[string map {. p} $mode] step [deck "offset at $mode V" $body]]
    if {[catch {measure::bisection [measure::lines $log step 5] $low $high $steps $vdd} offset]} {
        fail "common mode $mode V: $offset"
    }
    lappend offsets $offset
    puts [format "vos_cm%s_mv = %.4f" [string map {. p} $mode] [expr {$offset * 1e3}]]
}
puts [format "vos_mv = %.4f" [expr {[measure::worst $offsets] * 1e3}]]

if {$seed ne ""} {
    exit 0
}

# Pre-gain, delay and node levels at each threshold

# Threshold k of a counter whose largest sum reaches the swing sits at
# (k - 1/2) steps of swing / (thresholds - 1/2), with half a unit of input.
# Each threshold runs with I1 above I2 and then below. The pre-gain is read
# with I1 above, and the delay and the node levels with both.
puts "offset bench: pre-gain, delay and node levels at $thresholds thresholds, both signs"
set body "alterparam efall=[expr {$fall_at + 10e-9}]\n"
for {set k 1} {$k <= $thresholds} {incr k} {
    set mode [lindex $sweep $k-1]
    foreach sign {1 -1} {
        append body "[plates $mode]
alterparam vd=[expr {$sign * $halfunit}]
[evaluation $decide_at]
meas tran te when v(e)=$half rise=1
let either = v(d) + v(db)
meas tran td when either=$half rise=1
meas tran tint when v(xdut.int)=$half rise=1
meas tran v1 find v(i1) at=\$&tint
meas tran v2 find v(i2) at=\$&tint
echo delay $k $sign \$&dd \$&dbd \$&te \$&td
echo level $k $sign \$&v1 \$&v2\n"
        if {$sign > 0} {
            append body "echo gain $k \$&dd \$&dbd \$&sn \$&tn \$&vin\n"
        }
    }
}
set log [run sweep delay [deck "pre-gain and delay" $body]]
if {[catch {
    set gains [lindex [measure::pregain [measure::lines $log gain 6] $vdd $thresholds] 0]
    lassign [measure::delays [measure::lines $log delay 6] $vdd $thresholds] delays wrong_delay
    set level [measure::level_error [measure::lines $log level 4] $sweep $halfunit]
} problem]} {
    fail "pre-gain and delay: $problem"
}
puts "pregain_wrong_decisions = $wrong_delay"
foreach {k gain} $gains {
    puts [format "pregain_k%d_mv = %.3f" $k [expr {$gain * 1e3}]]
}
puts [format "pregain_min_mv = %.3f" [expr {[measure::least [dict values $gains]] * 1e3}]]
foreach {k delay} $delays {
    puts [format "delay_k%d_ns = %.3f" $k [expr {$delay * 1e9}]]
}
puts [format "output_delay_ns = %.3f" [expr {[measure::worst [dict values $delays]] * 1e9}]]
puts [format "level_error_mv = %.3f" [expr {$level * 1e3}]]

# Kick, latency, energy and the falling edge

# One whole evaluation at mid swing. The node voltage just before EQ starts
# to fall, with the plates settled, is the reference; every later excursion up
# to the fall of E is charge put on the node by the gate's own events, the
# edges of EQ, INT and DUMP among them.
puts "offset bench: kick, latency, energy and falling-edge order"
set mode 0.25
lassign [dict get $scales $mode] common difference
set amplitude [expr {$mode * $common + $halfunit / 2 * $difference}]

# The energy figure takes one cycle of E, high from enable_at to fall_at and
# low for as long again. The run ends at the end of that cycle or 4 ns after
# the fall of E, whichever is later, which leaves room for SE to fall and EQ
# to rise. The idle current is the mean over 0.2 to 0.05 ns before E rises,
# with the cell still in equalize.
set period [expr {2 * ($fall_at - $enable_at)}]
set stop [expr {max($fall_at + 4e-9, $enable_at + $period)}]
set body "[plates $mode]
alterparam vd=$halfunit
alterparam efall=$fall_at
reset
tran 10p $stop
meas tran te when v(e)=$half rise=1
meas tran tint when v(xdut.int)=$half rise=1
meas tran tref when v(xdut.eq)=[expr {0.95 * $vdd}] fall=1
meas tran tp when v(xdut.p)=$half rise=1
meas tran trfall when v(xdut.r)=$half fall=1
[latch_enable $half]
let split = abs(v(xdut.sn) - v(xdut.tn))
meas tran tsplit when split=$half rise=1
let either = v(d) + v(db)
meas tran td when either=$half rise=1
meas tran tsefall when v(xdut.se)=$half fall=1
meas tran teqrise when v(xdut.eq)=$half rise=1 td=$fall_at
meas tran before find v(i1) when v(xdut.p)=0.1 rise=1
meas tran i1int find v(i1) at=$&tref
meas tran i2int find v(i2) at=$&tref
meas tran i1se find v(i1) at=$&tlatch
meas tran i2se find v(i2) at=$&tlatch
meas tran i1max max v(i1) from=$&tref to=$fall_at
meas tran i1min min v(i1) from=$&tref to=$fall_at
meas tran i2max max v(i2) from=$&tref to=$fall_at
meas tran i2min min v(i2) from=$&tref to=$fall_at
meas tran idle avg i(vdd) from=[expr {$enable_at - 0.2e-9}] to=[expr {$enable_at - 0.05e-9}]
meas tran charge integ i(vdd) from=$enable_at to=[expr {$enable_at + $period}]
echo release \$&trfall \$&tp
echo kick \$&te \$&tint \$&tlatch \$&tsplit \$&td \$&tsefall \$&teqrise \$&before \$&i1int \$&i2int \$&i1se \$&i2se \$&i1max \$&i1min \$&i2max \$&i2min \$&idle \$&charge"
set log [run kick kick [deck "kick" $body]]
set found [measure::lines $log kick 18]
if {[llength $found] != 1} {
    fail "the kick run printed [llength $found] result lines"
}
if {[catch {
    lassign [lindex $found 0] te tint tlatch tsplit td tsefall teqrise before i1int i2int i1se i2se i1max i1min i2max i2min idle charge
    set rise [expr {[measure::number $i1int "V(I1) before EQ falls"] - [measure::number $before "V(I1) before P"]}]
    set kicks {}
    foreach node {1 2} {
        set settled [set i${node}int]
        set shift [measure::worst [list [expr {[set i${node}max] - $settled}] [expr {[set i${node}min] - $settled}]]]
        set atse [expr {[set i${node}se] - $settled}]
        dict set kicks $node [measure::kick_units $shift $coupling $amplitude $rise $unit $vdd]
        dict set kicks se$node [measure::kick_units $atse $coupling $amplitude $rise $unit $vdd]
    }
    set order [measure::interval $tsefall $teqrise {"SE fall" "EQ rise"}]
    set release_lines [measure::lines $log release 2]
    if {[llength $release_lines] != 1} {
        error "the kick run printed [llength $release_lines] release lines"
    }
    lassign [lindex $release_lines 0] trfall tp
    set release [measure::interval $trfall $tp {"R fall" "P rise"}]
    set parts [measure::latency_parts $te $tint $tlatch $tsplit $td]

    # ngspice counts a source's current from its plus to its minus terminal
    # through the source, so i(vdd) is negative while VDD supplies the cell.
    # Flip the sign to get the current and charge drawn from VDD.
    set idle_current [expr {-[measure::number $idle "current of the vdd source in equalize"] * 1e6}]

    # The energy holds everything the cell draws from VDD over the cycle, the
    # static tail and bias current over the whole period among it, but not the
    # plates' or E's drivers, which are sources to ground.
    set energy [measure::energy [expr {-[measure::number $charge "charge of the vdd source"]}] $vdd]
} problem]} {
    fail "kick run: $problem"
}
lassign $parts start window regeneration output
puts [format "kick_i1_units = %.4f" [dict get $kicks 1]]
puts [format "kick_i2_units = %.4f" [dict get $kicks 2]]
puts [format "kick_diff_units = %.4f" [expr {abs([dict get $kicks 1] - [dict get $kicks 2])}]]
puts [format "kick_max_units = %.4f" [expr {abs([measure::worst [list [dict get $kicks 1] [dict get $kicks 2]]])}]]
puts [format "kick_se_i1_units = %.4f" [dict get $kicks se1]]
puts [format "kick_se_i2_units = %.4f" [dict get $kicks se2]]
puts [format "eq_after_se_ps = %.1f" $order]
puts [format "r_before_p_ps = %.1f" $release]
puts [format "start_ns = %.3f" [expr {$start * 1e9}]]
puts [format "integration_ns = %.3f" [expr {$window * 1e9}]]
puts [format "regeneration_ns = %.3f" [expr {$regeneration * 1e9}]]
puts [format "output_ns = %.3f" [expr {$output * 1e9}]]
puts [format "idle_current_ua = %.2f" $idle_current]
puts [format "energy_fj = %.1f" $energy]

# Evaluations in a row

# Three evaluations with 1 ns of E low between the 50% crossings, the
# second with the first one's input and the third with the opposite input. A
# replica or detector that has not reset in the short equalize makes the
# second evaluation decide on the latch alone (design review table, row V3).
puts "offset bench: three evaluations with 1 ns of E low between them"
set high [expr {$fall_at - $enable_at}]
set low 1e-9
set erise2 [expr {$fall_at + $low}]
set efall2 [expr {$erise2 + $high}]
set erise3 [expr {$efall2 + $low}]
set reads [list [expr {$fall_at - 0.1e-9}] [expr {$efall2 - 0.1e-9}] [expr {$erise3 + $decide_at - $enable_at}]]
set body "[plates 0.25]
alterparam vd=$halfunit
alterparam efall=$fall_at
alterparam erise2=$erise2
alterparam efall2=$efall2
alterparam erise3=$erise3
alterparam flip=$erise3
reset
tran 10p [expr {[lindex $reads end] + 0.1e-9}]\n"
set index 0
foreach at $reads {
    incr index
    append body "meas tran d$index find v(d) at=$at\nmeas tran db$index find v(db) at=$at\necho row $index \$&d$index \$&db$index\n"
}
set log [run short row [deck "evaluations in a row" $body]]
if {[catch {measure::wrong_decisions [measure::lines $log row 3] {1 1 0} $vdd} wrong]} {
    fail "evaluations in a row: $wrong"
}
puts "short_low_wrong_decisions = $wrong"
