# crtl_core layout

# Run inside Magic from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/layout/crtl_core.tcl
# It reads the network in gen/crtl_core.tcl and writes build/mag/crtl_core.mag,
# build/gds/crtl_core.gds and build/lef/crtl_core.lef.

proc main {root} {
    foreach part {gen/template.tcl gen/layout/rules.tcl gen/layout/devices.tcl
                  gen/layout/slice.tcl gen/layout/draw.tcl gen/layout/build.tcl
                  gen/layout/mirror.tcl gen/crtl_core.tcl} {
        uplevel #0 [list source [file join $root $part]]
    }

    set mag [file join $root build mag]
    file mkdir $mag
    set devices::folder $mag
    units internal
    drc off
    slice::dimensions [cif scale out]

    mirror::build crtl_core $crtl_core::pins $crtl_core::devices
    slice::check_drc crtl_core
    slice::write_views crtl_core gen/crtl_core.tcl $mag \
        [file join $root build gds crtl_core.gds] [file join $root build lef crtl_core.lef]
}

if {[catch {main [file normalize [file join [file dirname [info script]] .. ..]]} message]} {
    puts stderr "crtl_core layout failed: $message"
    exit 1
}
exit 0
