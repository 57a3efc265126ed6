# Layout rules for the slice router

# The few SG13G2 layout rules that place devices in a row and space the
# router's wires, in um, named as in the kit's rule deck. The device
# generators keep every rule inside a transistor.

namespace eval rules {
    # Transistors
    variable finger_min 0.15

    # Activ, implants and wells
    variable activ_space 0.21
    variable activ_min_area 0.122
    variable nwell_enclose_pactiv 0.31
    variable nwell_space_nactiv 0.31
    variable nwell_enclose_ntap 0.24
    variable nwell_width 0.62
    variable pwell_between_nwells 1.80
    variable contact_enclose 0.07
    variable psd_enclose_tap 0.03
    variable psd_enclose_pactiv 0.18
    variable psd_enclose_pgate 0.30
    variable psd_space_ngate 0.30
    variable psd_space_nactiv 0.03

    # Contacts, Metal1 and Via1
    variable contact_size 0.16
    variable metal1_contact_endcap 0.05
    variable metal1_space 0.18
    variable metal1_min_area 0.09
    variable via_cut 0.19
    variable via_endcap 0.05
    variable metal1_via_enclose 0.01

    # Magic paints each via as a 0.2 um square that holds its 0.19 um cut,
    # so every enclosure is measured from the cut and not from the square.
    variable via_square 0.20

    # Metal2 to Metal4 and their vias
    variable metal_width 0.20
    variable metal_space 0.21
    variable metal_min_area 0.144
    variable via_space 0.22

    # Spacing of unrelated device footprints in a row
    variable device_space 0.24
}
