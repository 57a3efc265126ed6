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

    variable psd_above_vss 1.76
    variable psd_below_vdd 0.18
    variable psd_beyond_side 0.07
}
