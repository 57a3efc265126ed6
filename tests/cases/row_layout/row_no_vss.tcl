# row_no_vss network

# A test case: an inverter whose pins leave out VSS.

namespace eval row_no_vss {
    variable pins {A Y VDD}

    variable devices {
        {MN nmos 1.00 0.13 1 Y A VSS VSS}
        {MP pmos 2.00 0.13 1 Y A VDD VDD}
    }
}
