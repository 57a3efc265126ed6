# Row cell layout

proc main {root} {
    foreach part {gen/template.tcl gen/layout/rules.tcl gen/layout/devices.tcl
                  gen/layout/slice.tcl gen/layout/draw.tcl gen/layout/build.tcl} {
        uplevel #0 [list source [file join $root $part]]
    }

    # Network
    if {![info exists ::env(SUMWEIGH_NETWORK)] || ![file readable $::env(SUMWEIGH_NETWORK)]} {
        error "SUMWEIGH_NETWORK names no readable network file"
    }
    set network [file normalize $::env(SUMWEIGH_NETWORK)]
    set name [file rootname [file tail $network]]
    set shown [expr {[string first $root/ $network] == 0 ? [string range $network [string length $root/] end] : $network}]
    uplevel #0 [list source $network]
    foreach part {pins devices} {
        if {![info exists ::${name}::$part]} {
            error "$network defines no ${name}::$part"
        }
    }

    # The cell's own transistor cells go into a folder of their own, so that
    # cells drawn at the same time never rewrite each other's.
    set out [slice::views_folder $root]
    set mag [file join $out mag]
    set devices::folder [file join $mag $name]
    file mkdir $devices::folder
    units internal
    drc off
    if {[info exists ::${name}::outputs]} {
        set slice::outputs [set ::${name}::outputs]
    }
    set slice::row_cell 1
    slice::dimensions [cif scale out]

    slice::build $name [set ::${name}::pins] [set ::${name}::devices]
    slice::check_drc $name
    slice::write_views $name $shown $mag \
        [file join $out gds $name.gds] [file join $out lef $name.lef]
}

if {[catch {main [file normalize [file join [file dirname [info script]] .. ..]]} message]} {
    puts stderr "row cell layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
