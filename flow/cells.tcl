# Routed block cell count

set kit_prefix sg13g2_
set keywords {module endmodule input output inout wire reg logic assign always
    initial begin end if else case endcase for generate endgenerate parameter
    localparam function endfunction task endtask integer genvar supply0 supply1}

proc fail {message} {
    puts stderr "block cells: FAIL $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "there is no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Count the instances with named connections of each cell in Verilog text
proc instances {text path} {
    global keywords
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    if {![regexp {\mmodule\M} $text] || ![regexp {\mendmodule\M} $text]} {
        fail "$path holds no whole module"
    }
    set counts [dict create]
    foreach {match cell} [regexp -all -line -inline \
            {^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*(?:\[[^\]]*\]\s*)?\(\s*\.} $text] {
        if {$cell ni $keywords} {
            dict incr counts $cell
        }
    }
    return $counts
}

if {[llength $argv] < 2} {
    fail "usage: tclsh flow/cells.tcl NETLIST SOURCE ..."
}
set netlist [lindex $argv 0]

# Instances in the sources and in the netlist
set wanted [dict create]
foreach source [lrange $argv 1 end] {
    dict for {cell count} [instances [read_text $source] $source] {
        dict incr wanted $cell $count
    }
}
set placed [instances [read_text $netlist] $netlist]
if {[dict size $placed] == 0} {
    fail "$netlist instantiates no cell"
}

# Compare the cells that are not the kit's. Synthesis and the resizer may
# only place kit cells of their own.
set wrong {}
set cells [lsort -unique [concat [dict keys $wanted] [dict keys $placed]]]
puts [format "%-16s %8s %8s" cell sources netlist]
foreach cell $cells {
    if {[string match $kit_prefix* $cell]} {
        continue
    }
    set expected [expr {[dict exists $wanted $cell] ? [dict get $wanted $cell] : 0}]
    set found [expr {[dict exists $placed $cell] ? [dict get $placed $cell] : 0}]
    puts [format "%-16s %8d %8d" $cell $expected $found]
    if {$expected != $found} {
        lappend wrong "$cell ($expected in the sources, $found in the netlist)"
    }
}
if {[llength $wrong] > 0} {
    fail "[join $wrong {, }]"
}
puts "block cells: PASS"
