# row_unused_input network

# A test case: an inverter with an input pin B that reaches no gate, which
# leaves B without the gate area that the router's antenna check reads.

namespace eval row_unused_input {
    variable pins {A B Y VDD VSS}

    variable devices {
        {MN nmos 1.00 0.13 1 Y A VSS VSS}
        {MP pmos 2.00 0.13 1 Y A VDD VDD}
    }
}
