# Layout rules for the slice router

# The SG13G2 layout rules that place devices in a row and space the router's
# wires, in um, each with its name in the kit's rule deck. The device
# generators keep every rule inside a transistor.

namespace eval rules {
    # Activ and contacts
    variable finger_min 0.15            ;# Act.a
    variable activ_space 0.21           ;# Act.b
    variable activ_min_area 0.122       ;# Act.d
    variable contact_size 0.16          ;# Cnt.a
    variable contact_space 0.18         ;# Cnt.b
    variable contact_enclose 0.07       ;# Cnt.c
    variable poly_enclose_contact 0.07  ;# Cnt.d

    # Wells
    variable nwell_width 0.62           ;# NW.a
    variable pwell_between_nwells 1.80  ;# NW.b1
    variable nwell_enclose_pactiv 0.31  ;# NW.c
    variable nwell_space_nactiv 0.31    ;# NW.d
    variable nwell_enclose_ntap 0.24    ;# NW.e

    # Implants
    variable psd_enclose_pactiv 0.18    ;# pSD.c
    variable psd_enclose_tap 0.03       ;# pSD.c1
    variable psd_space_nactiv 0.03      ;# pSD.d1
    variable psd_enclose_pgate 0.30     ;# pSD.i
    variable psd_space_ngate 0.30       ;# pSD.j

    # Metal1 and Via1
    variable metal1_space 0.18          ;# M1.b
    variable metal1_contact_endcap 0.05 ;# M1.c1
    variable metal1_min_area 0.09       ;# M1.d
    variable via_cut 0.19               ;# V1.a
    variable metal1_via_enclose 0.01    ;# V1.c
    variable via_endcap 0.05            ;# V1.c1

    # Metal2 to Metal4
    variable metal_width 0.20           ;# M2.a
    variable metal_space 0.21           ;# M2.b
    variable metal_min_area 0.144       ;# M2.d

    # Magic paints each via as a 0.2 um square that holds its 0.19 um cut,
    # so every enclosure is measured from the cut and not from the square.
    variable via_square 0.20

    # Keep unrelated device footprints this far apart, which covers Act.b,
    # Gat.b and M1.b between neighbours whatever their edges hold.
    variable device_space 0.24
}
