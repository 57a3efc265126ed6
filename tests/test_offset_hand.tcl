# Offset hand check

# Compares the threshold mismatch of crtl_core's input pair, computed from the
# kit's MOS model library and the pair's size, with the offset sigma that
# signoff measured on the extracted cell. The measured figure comes from
# tests/cases/offset/core_offset.txt, which restates signoff's result, since
# the unit tests do not run the offset bench.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source gen/crtl_core.tcl
source tests/check.tcl
fconfigure stdout -buffering line

namespace eval offset_hand {
    # The pair's share may not fall below the measured sigma divided by this
    variable factor 2

    # Each side of the pair carries half of the tail's 118 uA in balance
    variable pair_current 59e-6
    variable instances 40
    variable seed 1
}

proc offset_hand::read_text {path} {
    if {![file readable $path]} {
        error "$path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc offset_hand::positive {value what} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "$what '$value' is not a positive number"
    }
    return $value
}

# Kit's coefficient

# Returns the threshold mismatch coefficient of a device such as lv_pmos, in
# V um, from the text of the kit's mismatch parameters.
proc offset_hand::coefficient {text device} {
    set name sg13g2_${device}_delvto_mm
    set found [regexp -all -inline -nocase -line "^\[ \t\]*\\.param\[ \t\]+$name\[ \t\]*=\[ \t\]*(.*?)\[ \t\]*\$" $text]
    if {[llength $found] == 0} {
        error "no parameter $name"
    }
    if {[llength $found] > 2} {
        error "parameter $name is set [expr {[llength $found] / 2}] times"
    }
    return [positive [lindex $found 1] "parameter $name"]
}

# Checks that every delvto draw of the device's subcircuit takes one sigma of
# the coefficient over the square root of m W L in um2, and returns how many
# draws there are.
proc offset_hand::scaling {text device} {
    if {![regexp -nocase "\\n\\.subckt\\s+sg13_$device\\s(.*?)\\n\\.ends" $text -> body]} {
        error "no subcircuit sg13_$device"
    }
    set law "delvto='agauss(0,sg13g2_${device}_delvto_mm/sqrt(m*l*w*1e12),(mm_ok!=1?0:1))'"
    set draws 0
    foreach line [split $body \n] {
        if {![regexp -nocase {delvto\s*=} $line]} {
            continue
        }
        set card [string map {" " "" "\t" ""} [string trimleft $line "+ \t"]]
        if {![string equal -nocase $card $law]} {
            error "delvto of sg13_$device is drawn as '[string trim $line]', not by the area law"
        }
        incr draws
    }
    if {$draws == 0} {
        error "sg13_$device draws no delvto"
    }
    return $draws
}

# Pair

# Returns the width, length and fingers of MP5 and MP6, which must be equal
# pmos devices on I1 and I2
proc offset_hand::pair {devices} {
    set found {}
    foreach record $devices {
        lassign $record name kind width length fingers - gate
        if {$name in {MP5 MP6}} {
            if {[dict exists $found $name]} {
                error "$name is listed twice"
            }
            if {$kind ne "pmos"} {
                error "$name is $kind, not pmos"
            }
            positive $width "width of $name"
            positive $length "length of $name"
            if {![string is integer -strict $fingers] || $fingers < 1} {
                error "fingers of $name '$fingers' is not a whole number"
            }
            dict set found $name [list $width $length $fingers $gate]
        }
    }
    foreach name {MP5 MP6} gate {I1 I2} {
        if {![dict exists $found $name]} {
            error "no device $name"
        }
        if {[lindex [dict get $found $name] 3] ne $gate} {
            error "$name has its gate on [lindex [dict get $found $name] 3], not $gate"
        }
    }
    set first [lrange [dict get $found MP5] 0 2]
    set second [lrange [dict get $found MP6] 0 2]
    foreach a $first b $second {
        if {$a != $b} {
            error "MP5 ($first) and MP6 ($second) differ"
        }
    }
    return $first
}

# Sigma in V of the threshold difference of two devices of this size
proc offset_hand::pair_sigma {coefficient width length} {
    foreach value [list $coefficient $width $length] what {coefficient width length} {
        positive $value $what
    }
    return [expr {$coefficient * sqrt(2) / sqrt($width * $length)}]
}

# Measured figures

# Returns the measured sigma and its samples, and the latch's own share and
# its seeds, in mV, from the row of core_offset
proc offset_hand::measured {text} {
    if {![regexp -line {^core_offset[ \t]+(.*)$} $text -> reason]} {
        error "no row core_offset"
    }
    if {![regexp {^(\S+) mV over signoff's (\S+) samples} $reason -> sigma samples]} {
        error "the row of core_offset gives no sigma over signoff's samples"
    }
    if {![regexp {its own offset, (\S+) mV input-referred over (\S+) schematic seeds} $reason -> latch seeds]} {
        error "the row of core_offset gives no input-referred share of the latch"
    }
    positive $sigma "measured sigma"
    positive $latch "latch share"
    foreach count [list $samples $seeds] {
        if {![string is integer -strict $count] || $count < 2} {
            error "sample count '$count' is not a whole number of at least 2"
        }
    }
    return [dict create sigma $sigma samples $samples latch $latch seeds $seeds]
}

# Judgements

# The pair's share must lie below the measured sigma, which also holds the
# other devices' shares
proc offset_hand::below {pair measured} {
    positive $pair "pair share"
    positive $measured "measured sigma"
    return [expr {$pair < $measured}]
}

# The measured sigma may be at most the factor times the pair's share
proc offset_hand::within_factor {pair measured} {
    variable factor
    positive $pair "pair share"
    positive $measured "measured sigma"
    return [expr {$measured <= $factor * $pair}]
}

# Uncertainty of a sigma over a number of samples, as a fraction
proc offset_hand::uncertainty {samples} {
    if {![string is integer -strict $samples] || $samples < 2} {
        error "sample count '$samples' is not a whole number of at least 2"
    }
    return [expr {1.0 / sqrt(2 * ($samples - 1))}]
}

# Returns "" when the root-sum-square of the pair's and the latch's shares
# lies within two uncertainties of the measured sigma, or else what is wrong
proc offset_hand::sum_bounds {pair latch measured samples} {
    positive $pair "pair share"
    positive $latch "latch share"
    positive $measured "measured sigma"
    set band [expr {2 * [uncertainty $samples]}]
    set sum [expr {hypot($pair, $latch)}]
    if {abs($sum - $measured) > $band * $measured} {
        return [format "the root-sum-square %.3f is %.1f%% off the measured %.3f, more than %.1f%%" \
            $sum [expr {100 * ($sum - $measured) / $measured}] $measured [expr {100 * $band}]]
    }
    return ""
}

# Sample standard deviation
proc offset_hand::sigma {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values, too few for a sigma"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "value '$value' is not a number"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Kit's model on single devices

proc offset_hand::deck {models width length fingers} {
    variable pair_current
    variable instances
    variable seed
    set text "* sg13_lv_pmos of the input pair, $instances instances with mismatch\n"
    append text ".lib [file join $models cornerMOSlv.lib] mos_tt_mismatch\n"
    append text ".option seed=$seed\n.temp 25\nvdd vdd 0 1.2\n"
    for {set index 1} {$index <= $instances} {incr index} {
        append text "x$index g$index g$index vdd vdd sg13_lv_pmos w=${width}u l=${length}u ng=$fingers\n"
        append text "i$index g$index 0 $pair_current\n"
    }
    append text ".control\nop\n"
    for {set index 1} {$index <= $instances} {incr index} {
        append text "echo draw $index \$&@n.x$index.nsg13_lv_pmos\[delvto\]\n"
    }
    return "$text.endc\n.end\n"
}

# Returns the delvto of each instance from the log, in order
proc offset_hand::draws {log count} {
    if {[regexp -line {^\s*(Error|ERROR|error:).*$} $log error]} {
        error "ngspice reported '$error'"
    }
    set lines [regexp -all -inline -line {^draw .*$} $log]
    if {[llength $lines] != $count} {
        error "[llength $lines] draw lines, not $count"
    }
    set values {}
    set index 0
    foreach line $lines {
        incr index
        if {![regexp {^draw (\d+) (\S+)$} $line -> number value] || $number != $index
                || ![string is double -strict $value] || $value != $value} {
            error "draw line $index is garbled: '$line'"
        }
        lappend values $value
    }
    return $values
}

# Run folder
set run [file join /tmp test_offset_hand.[pid]]
file delete -force $run
file mkdir $run
puts "test_offset_hand: run folder $run"

# Coefficient parsing
puts "test_offset_hand: coefficient parsing"
set parameters ".param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_pmos_delvto_mm  = 0.0022
.param sg13g2_lv_pmos_factuo_mm  = 0.0033"
check "a made-up parameter file gives 0.0022 V um for lv_pmos" \
    [near [attempt [list offset_hand::coefficient $parameters lv_pmos]] 0.0022 0]
check "the same file gives 0.0039 V um for lv_nmos" \
    [near [attempt [list offset_hand::coefficient $parameters lv_nmos]] 0.0039 0]
expect_error "a file without the lv_pmos line fails" \
    [list offset_hand::coefficient [lindex [split $parameters \n] 0] lv_pmos] "no parameter sg13g2_lv_pmos_delvto_mm"
expect_error "a value of '0.00x22' fails" \
    [list offset_hand::coefficient [string map {0.0022 0.00x22} $parameters] lv_pmos] "'0.00x22' is not a positive number"
expect_error "a value with a unit suffix, '2.2m', fails" \
    [list offset_hand::coefficient [string map {0.0022 2.2m} $parameters] lv_pmos] "'2.2m' is not a positive number"
expect_error "an empty value fails" \
    [list offset_hand::coefficient [string map {0.0022 ""} $parameters] lv_pmos] "'' is not a positive number"
expect_error "a value of zero fails" \
    [list offset_hand::coefficient [string map {0.0022 0} $parameters] lv_pmos] "not a positive number"
expect_error "the line given twice fails" \
    [list offset_hand::coefficient "$parameters\n.param sg13g2_lv_pmos_delvto_mm = 0.0044" lv_pmos] "set 2 times"
expect_error "a missing file fails" [list offset_hand::read_text [file join $run nothing.lib]] "can't be read"

# Area law
puts "test_offset_hand: area law"
set draw "+ delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
set model "* models
.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1
    Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
      $draw
.ends
"
check "one draw by the area law is accepted" [expr {[attempt [list offset_hand::scaling $model lv_pmos]] eq "1"}]
expect_error "a draw without m fails" \
    [list offset_hand::scaling [string map {m*l*w l*w} $model] lv_pmos] "not by the area law"
expect_error "a draw in um of L and W that are not squared fails" \
    [list offset_hand::scaling [string map {*1e12 *1e6} $model] lv_pmos] "not by the area law"
expect_error "a draw of three sigma fails" \
    [list offset_hand::scaling [string map {": 1))" ": 3))"} $model] lv_pmos] "not by the area law"
expect_error "a subcircuit without a delvto draw fails" \
    [list offset_hand::scaling [string map [list $draw ""] $model] lv_pmos] "draws no delvto"
expect_error "a file without the subcircuit fails" \
    [list offset_hand::scaling [string map {sg13_lv_pmos sg13_lv_nmos} $model] lv_pmos] "no subcircuit sg13_lv_pmos"

# Pair records
puts "test_offset_hand: pair records"
set records {
    {MP5 pmos 32.00 0.25 16 DN I1 CS VDD}
    {MP6 pmos 32.00 0.25 16 DT I2 CS VDD}
}
check "MP5 and MP6 of 32/0.25 in 16 fingers are read" \
    [expr {[attempt [list offset_hand::pair $records]] eq {32.00 0.25 16}}] \
    "(returned '[attempt [list offset_hand::pair $records]]')"
expect_error "records without MP6 fail" [list offset_hand::pair [lrange $records 0 0]] "no device MP6"
expect_error "MP6 of 16 um against MP5 of 32 um fails" \
    [list offset_hand::pair [lreplace $records 1 1 {MP6 pmos 16.00 0.25 16 DT I2 CS VDD}]] "differ"
expect_error "MP5 of 16 um against MP6 of 32 um fails" \
    [list offset_hand::pair [lreplace $records 0 0 {MP5 pmos 16.00 0.25 16 DN I1 CS VDD}]] "differ"
expect_error "a width of '32u' fails" \
    [list offset_hand::pair [lreplace $records 0 0 {MP5 pmos 32u 0.25 16 DN I1 CS VDD}]] "'32u' is not a positive number"
expect_error "an nmos MP5 fails" \
    [list offset_hand::pair [lreplace $records 0 0 {MP5 nmos 32.00 0.25 16 DN I1 CS VSS}]] "not pmos"
expect_error "MP6 with its gate on I1 fails" \
    [list offset_hand::pair [lreplace $records 1 1 {MP6 pmos 32.00 0.25 16 DT I1 CS VDD}]] "not I2"
check "the pair of 2.2 mV um and 32/0.25 gives 1.100 mV" \
    [near [attempt {offset_hand::pair_sigma 0.0022 32 0.25}] 1.1e-3 1e-9]
expect_error "a length of zero fails" {offset_hand::pair_sigma 0.0022 32 0} "length '0'"

# Row of the measured offset
puts "test_offset_hand: row of the measured offset"
set row "core_offset      2.79 mV over signoff's 30 samples at the typical corner, so its own offset, 1.59 mV input-referred over 30 schematic seeds, adds"
set figures [attempt [list offset_hand::measured "# head\n$row\n"]]
check "the row gives 2.79 mV over 30 samples and a latch share of 1.59 mV over 30 seeds" \
    [expr {![catch {dict get $figures sigma} sigma] && $sigma == 2.79 && [dict get $figures samples] == 30
        && [dict get $figures latch] == 1.59 && [dict get $figures seeds] == 30}] "(returned '$figures')"
expect_error "a file without the row fails" {offset_hand::measured "core_pregain 14.0 mV"} "no row"
expect_error "a sigma of '2.7x9' fails" [list offset_hand::measured [string map {2.79 2.7x9} $row]] "'2.7x9' is not"
expect_error "a row without the latch's share fails" \
    [list offset_hand::measured [string map {"input-referred" "at the output"} $row]] "no input-referred share"
expect_error "a row of 1 sample fails" [list offset_hand::measured [string map {"30 samples" "1 samples"} $row]] "at least 2"

# Pair bounds
# A pair share of 1.100 mV admits a measured sigma above 1.100 and up to 2.200 mV
puts "test_offset_hand: pair bounds"
foreach {bound measured verdict} {
    below 1.099 0 below 1.100 0 below 1.101 1
    within_factor 2.199 1 within_factor 2.200 1 within_factor 2.201 0
} {
    set result [attempt [list offset_hand::$bound 1.100 $measured]]
    check "$bound of a pair of 1.100 mV and a measured $measured mV is $verdict" \
        [expr {$result eq $verdict}] "(returned '$result')"
}
expect_error "a measured sigma of 'nan' fails" {offset_hand::below 1.1 nan} "not a positive number"
expect_error "an empty pair share fails" {offset_hand::within_factor "" 2.79} "not a positive number"

# Root-sum-square bounds
# A pair of 0.6 mV and a latch of 0.8 mV add up to 1.0 mV. Over 30 samples
# the band is 2 / sqrt(58) = 26.26%, so 1.0 mV lies near a measured sigma
# from 1 / 1.2626 = 0.7920 to 1 / 0.7374 = 1.3561 mV.
puts "test_offset_hand: root-sum-square bounds"
foreach {measured verdict} {0.791 out 0.793 in 1.355 in 1.357 out} {
    set result [attempt [list offset_hand::sum_bounds 0.6 0.8 $measured 30]]
    check "a measured $measured mV against a sum of 1.0 mV over 30 samples is $verdict" \
        [expr {[string match "error:*" $result] == 0 && ($result eq "") == ($verdict eq "in")}] "(returned '$result')"
}
foreach {pair latch} {0.6 0.8 0.8 0.6} {
    set result [attempt [list offset_hand::sum_bounds $pair $latch 1.0 30]]
    check "a pair of $pair and a latch of $latch mV sum to a measured 1.0 mV" [expr {$result eq ""}] "(returned '$result')"
}
expect_error "a sample count of 1 fails" {offset_hand::sum_bounds 0.6 0.8 1.0 1} "at least 2"
expect_error "a latch share of 'x' fails" {offset_hand::sum_bounds 0.6 x 1.0 30} "'x' is not"

# Sigma and draw lines
puts "test_offset_hand: sigma and draw lines"
check "the sigma of 1, 2 and 3 is 1" [near [attempt {offset_hand::sigma {1 2 3}}] 1.0 1e-12]
check "the sigma of 3, 2 and 1 is 1" [near [attempt {offset_hand::sigma {3 2 1}}] 1.0 1e-12]
expect_error "the sigma of one value fails" {offset_hand::sigma {1}} "too few"
expect_error "the sigma of a 'nan' fails" {offset_hand::sigma {1 nan 3}} "not a number"
set log "Note: x\ndraw 1 -0.000637446\ndraw 2 -0.000757705\ndraw 3 0.000409377"
check "three draw lines give three values" [expr {[llength [attempt [list offset_hand::draws $log 3]]] == 3}]
expect_error "a missing draw line fails" [list offset_hand::draws $log 4] "3 draw lines, not 4"
expect_error "an unexpanded draw fails" \
    [list offset_hand::draws [string map {0.000409377 {$&@n.x3.nsg13_lv_pmos[delvto]}} $log] 3] "line 3 is garbled"
expect_error "draws out of order fail" [list offset_hand::draws [string map {"draw 2" "draw 3" "draw 3" "draw 2"} $log] 3] "garbled"
expect_error "a log with an error fails" [list offset_hand::draws "$log\nError: unknown subckt" 3] "ngspice reported"

# Kit's figures
puts "test_offset_hand: the kit's coefficient and crtl_core's pair"
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    check "PDK_ROOT names the kit" 0 "(PDK_ROOT is not set)"
    file delete -force $run
    puts "$passed passed, $failed failed"
    exit 1
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set coefficient [attempt [list apply {{path} {
    offset_hand::coefficient [offset_hand::read_text $path] lv_pmos
}} [file join $models sg13g2_moslv_mismatch.lib]]]
puts "test_offset_hand: lv_pmos coefficient $coefficient V um"
check "the kit's mismatch section gives lv_pmos a coefficient" \
    [string is double -strict $coefficient] "(returned '$coefficient')"
set draws [attempt [list apply {{path} {
    offset_hand::scaling [offset_hand::read_text $path] lv_pmos
}} [file join $models sg13g2_moslv_mod_mismatch.lib]]]
puts "test_offset_hand: sg13_lv_pmos delvto draws $draws"
check "every delvto draw of sg13_lv_pmos follows the area law" [string is integer -strict $draws] \
    "(returned '$draws')"
set size [attempt [list offset_hand::pair $crtl_core::devices]]
puts "test_offset_hand: MP5 and MP6 width, length and fingers $size"
check "crtl_core's MP5 and MP6 are equal pmos on I1 and I2" [expr {[llength $size] == 3}] "(returned '$size')"
lassign $size width length fingers
set pair_v [attempt [list offset_hand::pair_sigma $coefficient $width $length]]
check "the hand figure of the pair is 1.100 mV" [near $pair_v 1.1e-3 5e-7] "(returned '$pair_v')"
set measured [attempt {offset_hand::measured [offset_hand::read_text tests/cases/offset/core_offset.txt]}]
check "tests/cases/offset/core_offset.txt gives the measured sigma and the latch's share" \
    [expr {![catch {dict get $measured sigma}]}] "(returned '$measured')"

if {[string is double -strict $pair_v] && ![catch {dict get $measured sigma}]} {
    set pair [expr {1e3 * $pair_v}]
    dict with measured {}
    puts [format "test_offset_hand: pair %.3f mV, latch %.2f mV, root-sum-square %.3f mV, measured %.2f mV over %d samples" \
        $pair $latch [expr {hypot($pair, $latch)}] $sigma $samples]
    set result [attempt [list offset_hand::below $pair $sigma]]
    check "kit: pair alone lies below signoff's $sigma mV" [expr {$result eq "1"}] "(returned '$result')"
    set result [attempt [list offset_hand::within_factor $pair $sigma]]
    check "kit: pair alone lies within a factor of $offset_hand::factor of signoff's $sigma mV" \
        [expr {$result eq "1"}] [format "(returned '%s', %.2f times the pair's share)" $result [expr {$sigma / $pair}]]
    set result [attempt [list offset_hand::sum_bounds $pair $latch $sigma $samples]]
    check "kit: pair and latch root-sum-square near signoff's $sigma mV" [expr {$result eq ""}] "($result)"
}

# Single devices on the kit's model
# Draw each instance's delvto once at a fixed seed and compare its spread with
# the coefficient over the square root of W L. Over 40 draws the band is two
# uncertainties, 2 / sqrt(78) = 22.6%.
puts "test_offset_hand: $offset_hand::instances pair devices on the kit's model, seed $offset_hand::seed"
set init [list "set num_threads=1" "set ng_nomodcheck"]
foreach path [lsort [glob -nocomplain [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi *.osdi]]] {
    lappend init "osdi '$path'"
}
set channel [open [file join $run .spiceinit] w]
puts $channel [join $init \n]
close $channel
set deck [file join $run devices.spice]
set channel [open $deck w]
puts -nonewline $channel [offset_hand::deck $models $width $length $fingers]
close $channel
set env(SPICE_USERINIT_DIR) $run
set ngspice [auto_execok ngspice]
if {![string is double -strict $coefficient] || [llength $size] != 3} {
    check "ngspice draws the pair devices" 0 "(no coefficient or pair size to run with)"
} elseif {$ngspice eq ""} {
    check "ngspice draws the pair devices" 0 "(ngspice is not on the PATH)"
} else {
    catch {exec {*}$ngspice -b $deck 2>@1} log
    set values [attempt [list offset_hand::draws $log $offset_hand::instances]]
    set spread [attempt [list offset_hand::sigma $values]]
    set expected [expr {$coefficient / sqrt($width * $length)}]
    set band [expr {2 * [offset_hand::uncertainty $offset_hand::instances]}]
    check [format "delvto of %d devices spreads by %.3f mV within %.1f%%" $offset_hand::instances \
            [expr {1e3 * $expected}] [expr {100 * $band}]] \
        [expr {[string is double -strict $spread] && abs($spread - $expected) <= $band * $expected}] \
        "(returned '$spread', log '[string range $log end-300 end]')"
    if {[string is double -strict $spread]} {
        puts [format "test_offset_hand: delvto sigma %.3f mV over %d devices" [expr {1e3 * $spread}] $offset_hand::instances]
    }
}

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
