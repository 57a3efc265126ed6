* cnt73_s extracted and flattened, cut down to the nets the benches probe
.subckt cnt73_s VDD VSS S2 S1 S0 E A6 A5 A4 A3 A2 A1 A0
X0 xg2_INT xg2_PB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
X1 xg2_SEB E xg2_SEN VSS sg13_lv_nmos w=3u l=0.13u
X2 xg2_SE xg2_SEB VSS VSS sg13_lv_nmos w=4u l=0.13u
X3 xg4_INT xg4_PB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
X4 xg4_SEB E xg4_SEN VSS sg13_lv_nmos w=3u l=0.13u
X5 xg4_SE xg4_SEB VSS VSS sg13_lv_nmos w=4u l=0.13u
X6 xg6_INT xg6_PB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
X7 xg6_SEB E xg6_SEN VSS sg13_lv_nmos w=3u l=0.13u
X8 xg6_SE xg6_SEB VSS VSS sg13_lv_nmos w=4u l=0.13u
X9 xs1_INT xs1_PB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
X10 xs1_SEB E2 xs1_SEN VSS sg13_lv_nmos w=3u l=0.13u
X11 xs1_SE xs1_SEB VSS VSS sg13_lv_nmos w=4u l=0.13u
X12 xs0_INT xs0_PB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
X13 xs0_SEB E2 xs0_SEN VSS sg13_lv_nmos w=3u l=0.13u
X14 xs0_SE xs0_SEB VSS VSS sg13_lv_nmos w=4u l=0.13u
X15 I1 I2_g2 I2_g4 I2_g6 I2_s1 I2_s0 P E2 dummy_nets
X16 D_g2 DB_g2 D_g4 DB_g4 D_g6 DB_g6 D_s1 DB_s1 D_s0 DB_s0 dummy_outputs
X17 I2_g2 ONE_g2 cap_cmim w=4.745u l=4.745u m=1
X18 I2_g4 ONE_g4 cap_cmim w=4.745u l=4.745u m=1
X19 I2_g6 ONE_g6 cap_cmim w=4.745u l=4.745u m=1
X20 I2_s1 ONE_s1 cap_cmim w=4.745u l=4.745u m=1
X21 I2_s1 W4 cap_cmim w=4.745u l=4.745u m=1
X22 I2_s0 ONE_s0 cap_cmim w=3.34u l=3.34u m=1
X23 I2_s0 W2 cap_cmim w=4.745u l=4.745u m=1
X24 I2_s0 W4 cap_cmim w=4.745u l=4.745u m=1
X25 I2_s0 W6 cap_cmim w=4.745u l=4.745u m=1
.ends
