# row_misnamed network

# A test case: the file defines a namespace of another name.

namespace eval row_other {
    variable pins {A Y VDD VSS}

    variable devices {
        {MN nmos 1.00 0.13 1 Y A VSS VSS}
        {MP pmos 2.00 0.13 1 Y A VDD VDD}
    }
}
