# cnt73_s calibration that overfills I2_s0

# Written by hand for tests/test_counter.tcl, not measured. It is the
# calibration of calibration_73s.tcl with s0's W6 at 90 fF, so that s0's
# plates hold more than I1's 241.7 fF of MIM.
set calibration {
    g2 {ONE 49.0}
    g4 {ONE 124.0}
    g6 {ONE 186.5}
    s1 {ONE 53.0 W4 140.0}
    s0 {ONE 18.0 W2 70.0 W4 68.0 W6 90.0}
}
set curve {
    1 {0.0 79.0 158.5 237.0 316.0 394.5 473.0 551.0}
    2 {0.0 78.5 157.5 236.0 315.0 393.5 472.0 550.0}
}
set margins {g2 35.1 g4 34.0 g6 33.2 s1 30.4 s0 31.8}
