# cnt73_s calibration for the counter network test

# Written by hand for tests/test_counter.tcl, not measured. Each plate sits
# a few percent from its nominal capacitance, and the curve is the nominal
# line of 34.5 fF units on 520 fF of I1 at 1.2 V, bent by a few mV.
set calibration {
    g2 {ONE 49.0}
    g4 {ONE 124.0}
    g6 {ONE 186.5}
    s1 {ONE 53.0 W4 140.0}
    s0 {ONE 18.0 W2 70.0 W4 68.0 W6 71.0}
}
set curve {
    1 {0.0 79.0 158.5 237.0 316.0 394.5 473.0 551.0}
    2 {0.0 78.5 157.5 236.0 315.0 393.5 472.0 550.0}
}
set margins {g2 35.1 g4 34.0 g6 33.2 s1 30.4 s0 31.8}
