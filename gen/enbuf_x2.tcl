# enbuf_x2 network

# The enable driver's devices, one record each: name, kind (nmos or pmos), total
# width and length in um, fingers, and the drain, gate, source and bulk nets.
# The output stages are sized so that E and EB, each loaded with the E pins of
# three threshold gates and their wiring (about 215 fF), switch within 0.25 ns
# from 20% to 80% at the slow corner. EB follows A through one more stage than
# E, so it lags E by that stage on both edges.

namespace eval enbuf_x2 {
    variable pins {A E EB VDD VSS}

    variable devices {
        {MAN  nmos 1.50 0.13 1 AN   A    VSS  VSS}
        {MAP  pmos 3.00 0.13 1 AN   A    VDD  VDD}
        {MEN  nmos 4.00 0.13 2 E    AN   VSS  VSS}
        {MEP  pmos 8.00 0.13 4 E    AN   VDD  VDD}
        {MDN  nmos 1.00 0.13 1 AD   AN   VSS  VSS}
        {MDP  pmos 2.00 0.13 1 AD   AN   VDD  VDD}
        {MBN  nmos 4.00 0.13 2 EB   AD   VSS  VSS}
        {MBP  pmos 8.00 0.13 4 EB   AD   VDD  VDD}
    }
}
