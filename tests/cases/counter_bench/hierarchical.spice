* cnt73_s in the schematic's form, cut down to the nets the benches probe
.subckt cnt73_s A0 A1 A2 A3 A4 A5 A6 E S0 S1 S2 VDD VSS
xg2 I1 I2_g2 E R P D_g2 DB_g2 VDD VSS crtl_core_slice
xg4 I1 I2_g4 E R P D_g4 DB_g4 VDD VSS crtl_core_slice
xg6 I1 I2_g6 E R P D_g6 DB_g6 VDD VSS crtl_core_slice
xs0 I1 I2_s0 E2 R P D_s0 DB_s0 VDD VSS crtl_core_slice
xs1 I1 I2_s1 E2 R P D_s1 DB_s1 VDD VSS crtl_core_slice
xenable DONE E2 EB2 VDD VSS enbuf_x2
XCONE_g2 I2_g2 ONE_g2 cap_cmim w=4.745u l=4.745u m=1
XCONE_g4 I2_g4 ONE_g4 cap_cmim w=4.745u l=4.745u m=1
XCONE_g6 I2_g6 ONE_g6 cap_cmim w=4.745u l=4.745u m=1
XCONE_s1 I2_s1 ONE_s1 cap_cmim w=4.745u l=4.745u m=1
XCW4_s1 I2_s1 W4 cap_cmim w=4.745u l=4.745u m=1
XCONE_s0 I2_s0 ONE_s0 cap_cmim w=3.34u l=3.34u m=1
XCW2_s0 I2_s0 W2 cap_cmim w=4.745u l=4.745u m=1
XCW4_s0 I2_s0 W4 cap_cmim w=4.745u l=4.745u m=1
XCW6_s0 I2_s0 W6 cap_cmim w=4.745u l=4.745u m=1
.ends
.subckt crtl_core_slice I1 I2 E R P D DB VDD VSS
XMIN1 INT PB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XMSN1 SEB E SEN VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMSEN SE SEB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
.ends
.subckt enbuf_x2 A E EB VDD VSS
XM1 EB A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
