# Slice template

# The row grid that every layout of the library is drawn on, as measured from
# the kit's sg13g2_inv_1. All lengths are in um. The Magic layout scripts and
# the LEF writer read these numbers and no others for the row grid.

namespace eval template {
    variable row_height 3.78
    variable site_width 0.48
    variable site_name CoreSite

    variable rail_width 0.44
    variable tap_height 0.30

    variable nwell_above_vss 1.75
    variable nwell_beyond_vdd 0.39
    variable nwell_beyond_side 0.24

    # The platform's power grid lands a via stack on every rail under its
    # TopMetal1 stripes, whose Metal2 pad reaches this far from the row
    # boundary. A row cell keeps its own Metal2 one Metal2 space beyond it.
    variable rail_via_pad_reach 0.145

    variable psd_above_vss 1.76
    variable psd_below_vdd 0.18
    variable psd_beyond_side 0.07
}
