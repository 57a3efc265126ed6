# row_garbled network

# A test case: the second device record has lost its bulk net.

namespace eval row_garbled {
    variable pins {A Y VDD VSS}

    variable devices {
        {MN nmos 1.00 0.13 1 Y A VSS VSS}
        {MP pmos 2.00 0.13 1 Y A VDD}
    }
}
