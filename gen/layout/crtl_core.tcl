# crtl_core layout

# Run inside Magic from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/layout/crtl_core.tcl
# It reads the network in gen/crtl_core.tcl and writes build/mag/crtl_core.mag,
# build/gds/crtl_core.gds and build/lef/crtl_core.lef. With SUMWEIGH_NETWORK
# naming gen/crtl_core_slice.tcl, as gen/layout/run_magic.sh sets it, it draws
# that variant of the comparator in the same way instead.

proc main {root} {
    foreach part {gen/template.tcl gen/layout/rules.tcl gen/layout/devices.tcl
                  gen/layout/slice.tcl gen/layout/draw.tcl gen/layout/build.tcl
                  gen/layout/mirror.tcl} {
        uplevel #0 [list source [file join $root $part]]
    }

    # Network
    set network gen/crtl_core.tcl
    if {[info exists ::env(SUMWEIGH_NETWORK)]} {
        set network $::env(SUMWEIGH_NETWORK)
    }
    set name [file rootname [file tail $network]]
    if {$name ni {crtl_core crtl_core_slice}} {
        error "$network is neither gen/crtl_core.tcl nor gen/crtl_core_slice.tcl"
    }
    uplevel #0 [list source [file join $root gen $name.tcl]]
    set network gen/$name.tcl

    # The variant's transistor cells go into a folder of their own, so that
    # drawing both cells at once never rewrites the other's.
    set mag [file join $root build mag]
    set devices::folder $mag
    if {$name ne "crtl_core"} {
        set devices::folder [file join $mag $name]
    }
    file mkdir $devices::folder
    units internal
    drc off
    slice::dimensions [cif scale out]

    mirror::build $name [set ::${name}::pins] [set ::${name}::devices]
    slice::check_drc $name
    slice::write_views $name $network $mag \
        [file join $root build gds $name.gds] [file join $root build lef $name.lef]
}

if {[catch {main [file normalize [file join [file dirname [info script]] .. ..]]} message]} {
    puts stderr "crtl_core layout failed: $message"
    exit 1
}
exit 0
