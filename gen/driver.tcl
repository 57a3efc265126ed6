# Enable driver Verilog writer

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char liberty.tcl]
source [file join $root gen verilog.tcl]

proc fail {message} {
    puts stderr "driver: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh gen/driver.tcl CELL LIBERTY OUT.v"
}
lassign $argv name path out
if {![file readable $path]} {
    fail "$path can't be read"
}
set channel [open $path]
set text [read $channel]
close $channel
if {[catch {verilog::driver_timing [liberty::read $text] $name} timing]} {
    fail "$path: $timing"
}

# Write through a scratch file, so that a failed run leaves no model
file mkdir [file dirname $out]
set scratch $out.[pid]
set channel [open $scratch w]
puts -nonewline $channel [verilog::driver_text $name $path $timing]
close $channel
file rename -force $scratch $out
puts "driver: wrote $out"
