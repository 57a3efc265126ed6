# row_island network

# A test case: a PMOS whose bulk is its own source, which needs an NWell
# island that a row cell cannot hold.

namespace eval row_island {
    variable pins {A Y VDD VSS}

    variable devices {
        {MN nmos 1.00 0.13 1 Y  A VSS VSS}
        {MP pmos 2.00 0.13 1 Y  A S   S}
        {MS pmos 2.00 0.13 1 S  A VDD VDD}
    }
}
