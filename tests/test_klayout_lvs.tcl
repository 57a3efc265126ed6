# KLayout LVS check test

# Runs lvs/klayout_lvs.sh on the crtl_core that make has built, on copies of
# its layout written by Magic into a scratch folder, one of them with a device
# removed by a patch, and on missing or garbled inputs. A stand-in for the
# kit's deck, in a scratch kit, hands the check the logs and reports that the
# real deck rarely writes.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/check.tcl
fconfigure stdout -buffering line
set cases [file join $root tests cases klayout_lvs]

set run [file join /tmp test_klayout_lvs.[pid]]
file delete -force $run
file mkdir $run
puts "test_klayout_lvs: run folder $run"

# Run the check and return the exit status and the output. Find bash before
# any case empties the PATH.
set bash [auto_execok bash]
proc lvs {args} {
    set code [catch {exec {*}$::bash lvs/klayout_lvs.sh {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

# Last line of the output, where the check gives its reason
proc reason {output} {
    return [lindex [split [string trimright $output \n] \n] end]
}

# Run the check with some environment variables set for this run only
proc lvs_with {settings args} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $value
    }
    set result [lvs {*}$args]
    foreach {name value} $settings {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    return $result
}

# Write a file of the scratch folder
proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy build/mag into a folder with every timestamp of crtl_core.mag set to 0,
# since make writes new ones each time and the patch's lines must not change.
proc copy_layout {folder} {
    file mkdir $folder
    foreach item [glob -nocomplain -directory build/mag *] {
        file copy $item $folder
    }
    set channel [open [file join $folder crtl_core.mag]]
    set text [read $channel]
    close $channel
    write [file join $folder crtl_core.mag] [regsub -all -line {^timestamp [0-9]+$} $text {timestamp 0}]
}

# Write crtl_core.gds in the folder with Magic and return the status and log
proc write_gds {folder} {
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    write [file join $folder write_gds.tcl] \
        "load crtl_core\ngds write [file join $folder crtl_core.gds]\nquit -noprompt\n"
    cd $folder
    set code [catch {exec magic -dnull -noconsole -rcfile $rcfile write_gds.tcl </dev/null 2>@1} output]
    cd $::root
    return [list $code $output]
}

set built {build/gds/crtl_core.gds build/xschem/crtl_core.spice build/mag/crtl_core.mag}
foreach needed $built {
    check "$needed is built" [file exists $needed] "(run make first)"
}

# crtl_core as built
puts "test_klayout_lvs: crtl_core from build/gds"
lassign [lvs -out [file join $run built] crtl_core] code output
check "crtl_core matches" [expr {$code == 0 && [regexp {crtl_core: the netlists match} $output]}] \
    "(status $code: [reason $output])"
set matching_report [file join $run built crtl_core.lvsdb]

# Copy written by Magic, without the patch, so that the patched copy fails for
# the patch alone
puts "test_klayout_lvs: crtl_core copied from build/mag and written by Magic"
set copy [file join $run copy]
check "build/mag is copied" [expr {![catch {copy_layout $copy} message]}] "($message)"
lassign [write_gds $copy] code output
check "Magic writes the copy's GDS" [expr {$code == 0 && [file exists [file join $copy crtl_core.gds]] && [file size [file join $copy crtl_core.gds]] > 0
    && [regexp {Cell crtl_core read from current working directory} $output]}] \
    "(status $code: [string range $output end-300 end])"
lassign [lvs -gds [file join $copy crtl_core.gds] -out [file join $run copy_lvs] crtl_core] code output
check "the copy of crtl_core matches" [expr {$code == 0}] "(status $code: [reason $output])"

# One device removed
puts "test_klayout_lvs: crtl_core without MDTN"
set broken [file join $run broken]
check "build/mag is copied again" [expr {![catch {copy_layout $broken} message]}] "($message)"
set code [catch {exec patch --fuzz=0 --no-backup-if-mismatch [file join $broken crtl_core.mag] \
    [file join $cases crtl_core_without_mdtn.patch] 2>@1} output]
check "the patch removes MDTN" [expr {$code == 0}] "(patch: $output)"
lassign [write_gds $broken] code output
check "Magic writes the patched GDS" [expr {$code == 0 && [file exists [file join $broken crtl_core.gds]] && [file size [file join $broken crtl_core.gds]] > 0
    && [regexp {Cell crtl_core read from current working directory} $output]}] \
    "(status $code: [string range $output end-300 end])"
lassign [lvs -gds [file join $broken crtl_core.gds] -out [file join $run broken_lvs] crtl_core] code output
check "crtl_core without MDTN fails" [expr {$code != 0}] "(status 0: [reason $output])"
check "the failure names the missing MDTN" \
    [regexp {^klayout_lvs: crtl_core: the netlists do not match, .*MDTN only in the schematic} [reason $output]] \
    "(reason: [reason $output])"
set mismatching_report [file join $run broken_lvs crtl_core.lvsdb]

# Missing inputs
puts "test_klayout_lvs: missing GDS and netlist"
lassign [lvs -gds [file join $run none crtl_core.gds] -out [file join $run no_gds] crtl_core] code output
check "a missing GDS fails" [expr {$code != 0 && [regexp {the GDS .* does not exist} [reason $output]]}] \
    "(status $code: [reason $output])"
lassign [lvs -netlist [file join $run none crtl_core.spice] -out [file join $run no_netlist] crtl_core] code output
check "a missing netlist fails" [expr {$code != 0 && [regexp {the netlist .* does not exist} [reason $output]]}] \
    "(status $code: [reason $output])"

# A run folder that the check did not make
puts "test_klayout_lvs: a run folder with other files"
set foreign [file join $run foreign]
file mkdir $foreign
write [file join $foreign keep.txt] "kept\n"
lassign [lvs -out $foreign crtl_core] code output
check "a run folder with other files fails" [expr {$code != 0 && [regexp {left alone} [reason $output]]}] \
    "(status $code: [reason $output])"
check "a run folder with other files keeps them" [file exists [file join $foreign keep.txt]]

# Garbled inputs
puts "test_klayout_lvs: garbled GDS and netlists"
write [file join $run garbled.gds] "not a GDS stream\n"
lassign [lvs -gds [file join $run garbled.gds] -out [file join $run garbled_gds] crtl_core] code output
check "a garbled GDS fails" [expr {$code != 0 && [regexp {the deck exited with status} [reason $output]]}] \
    "(status $code: [reason $output])"

set netlist ""
if {[file readable build/xschem/crtl_core.spice]} {
    set channel [open build/xschem/crtl_core.spice]
    set netlist [read $channel]
    close $channel
}
set variants {
    resistor {^(XMB1 )} "RLOAD I1 VSS 1k\n\\1" {line [0-9]+ is not one the check can convert: RLOAD}
    unknown_model {^(XMB1 )} "XEXTRA I1 VSS VDD VSS sg13_hv_nmos w=1u l=0.45u\n\\1" {calls sg13_hv_nmos, which is neither}
    continuation {^(XMB1 .*)$} "\\1\n+ as=0" {line [0-9]+ is not one the check can convert: \+ as=0}
    other_cell {^\.subckt crtl_core } {.subckt crtl_other } {holds no .subckt crtl_core}
}
foreach {name pattern replacement expected} $variants {
    set path [file join $run $name.spice]
    set changed [regsub -line $pattern $netlist $replacement variant]
    write $path $variant
    lassign [lvs -netlist $path -out [file join $run $name] crtl_core] code output
    check "a netlist with $name fails" [expr {$changed == 1 && $code != 0 && [regexp $expected [reason $output]]}] \
        "($changed lines changed, status $code: [reason $output])"
}

# Missing tools and kit
puts "test_klayout_lvs: missing tools and kit"
file mkdir [file join $run empty_bin]
lassign [lvs_with [list PATH [file join $run empty_bin]] -out [file join $run no_klayout] crtl_core] code output
check "klayout missing from the PATH fails" [expr {$code != 0 && [regexp {klayout is not on the PATH} [reason $output]]}] \
    "(status $code: [reason $output])"
lassign [lvs_with [list PYTHON_EXE [file join $run none python3]] -out [file join $run no_python] crtl_core] code output
check "a Python without klayout fails" [expr {$code != 0 && [regexp {cannot import the klayout module} [reason $output]]}] \
    "(status $code: [reason $output])"
lassign [lvs_with [list PDK_ROOT [file join $run nokit]] -out [file join $run no_kit] crtl_core] code output
check "a kit without the deck fails" [expr {$code != 0 && [regexp {LVS deck .* does not exist} [reason $output]]}] \
    "(status $code: [reason $output])"

# Outcomes of a stand-in deck
set stub_kit [file join $run stub_kit]
set stub_folder [file join $stub_kit ihp-sg13g2 libs.tech klayout tech lvs]
file mkdir $stub_folder
file copy [file join $cases stub_deck.py] [file join $stub_folder run_lvs.py]
set outcomes {
    crash {} {the deck exited with status 3}
    silent {} {the deck wrote no log}
    no_report {} {the deck wrote no report}
    garbled_report {} {cannot read the report}
    match_log_mismatch_report mismatching {log and report disagree}
    mismatch_log_match_report matching {log and report disagree}
    two_verdicts matching {log and report disagree}
    no_verdict matching {gives no verdict}
}
foreach {mode source expected} $outcomes {
    puts "test_klayout_lvs: stand-in deck, $mode"
    set settings [list PDK_ROOT $stub_kit STUB_MODE $mode]
    if {$source ne ""} {
        lappend settings STUB_REPORT [set ${source}_report]
    }
    lassign [lvs_with $settings -out [file join $run stub_$mode] crtl_core] code output
    check "a deck run with $mode fails" [expr {$code != 0 && [regexp $expected [reason $output]]}] \
        "(status $code: [reason $output])"
}

file delete -force $run
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
