# Garbled cnt73_s calibration for the counter network test

# An unclosed brace, which the calibration reader must refuse
set calibration {g2 {ONE 49.0}
