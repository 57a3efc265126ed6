# Routed block cell count test

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/check.tcl
fconfigure stdout -buffering line
set cases [file join $root tests cases block]

# Run the count and return its exit status and output
proc count {netlist args} {
    set code [catch {exec tclsh flow/cells.tcl $netlist {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

proc case {name} {
    return [file join $::cases $name]
}

puts "test_block_cells: cases in $cases"

# Netlist as the sources give it
lassign [count [case routed.v] [case source.v]] code output
check "routed netlist with one enbuf_x2 passes" [expr {$code == 0 && [string match "*block cells: PASS*" $output]}] $output
check "routed netlist counts one enbuf_x2 each side" [regexp {enbuf_x2\s+1\s+1} $output] $output
check "comments of the source are not counted" [expr {![regexp {enbuf_x2\s+[23]} $output]}] $output

# One cell more or less than the sources
lassign [count [case cloned.v] [case source.v]] code output
check "cloned enable driver fails" [expr {$code == 1 && [string match "*enbuf_x2 (1 in the sources, 2 in the netlist)*" $output]}] $output
lassign [count [case removed.v] [case source.v]] code output
check "removed enable driver fails" [expr {$code == 1 && [string match "*enbuf_x2 (1 in the sources, 0 in the netlist)*" $output]}] $output
lassign [count [case clocked.v] [case source.v]] code output
check "clocked cell from synthesis fails" [expr {$code == 1 && [string match "*crtl_tg_maj3 (0 in the sources, 1 in the netlist)*" $output]}] $output

# Kit cells in any number
lassign [count [case removed.v] [case routed.v]] code output
check "kit cells are not counted" [expr {$code == 1 && ![string match "*sg13g2_*" $output]}] $output

# Missing and garbled inputs
lassign [count [case none.v] [case source.v]] code output
check "missing netlist fails" [expr {$code == 1 && [string match "*there is no file*none.v*" $output]}] $output
lassign [count [case routed.v] [case none.v]] code output
check "missing source fails" [expr {$code == 1 && [string match "*there is no file*none.v*" $output]}] $output
lassign [count [case cut.v] [case source.v]] code output
check "netlist cut off fails" [expr {$code == 1 && [string match "*cut.v holds no whole module*" $output]}] $output
lassign [count [case empty.v] [case source.v]] code output
check "netlist without instances fails" [expr {$code == 1 && [string match "*empty.v instantiates no cell*" $output]}] $output
lassign [count [case routed.v]] code output
check "no source fails" [expr {$code == 1 && [string match "*usage*" $output]}] $output

exit [expr {$failed > 0}]
