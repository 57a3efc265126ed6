# enbuf_x2 network

namespace eval enbuf_x2 {
    variable pins {A E EB VDD VSS}

    # E and EB also drive a gate inside the cell
    variable outputs {E EB}

    # Device records: name, kind, total width and length in um, fingers, and
    # the drain, gate, source and bulk nets. The output stages switch E and
    # EB, each loaded with the E pins of three gates and their wiring (about
    # 215 fF), within 0.25 ns from 20% to 80% at the slow corner. EB is driven
    # from E itself, so that it moves only after E has crossed, whatever the
    # loads: a counter's reset opens as EB falls and its tails start with E,
    # so the reset must not open first.
    variable devices {
        {MAN  nmos 1.50 0.13 1 AN   A    VSS  VSS}
        {MAP  pmos 3.00 0.13 1 AN   A    VDD  VDD}
        {MEN  nmos 4.00 0.13 2 E    AN   VSS  VSS}
        {MEP  pmos 8.00 0.13 4 E    AN   VDD  VDD}
        {MBN  nmos 4.00 0.13 2 EB   E    VSS  VSS}
        {MBP  pmos 8.00 0.13 4 EB   E    VDD  VDD}
    }
}
