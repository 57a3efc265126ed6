* Wire loads of two inputs, written for tests/test_char.tcl
.subckt loads A0 A1 E VDD VSS
X1 i1 pa0 cap_cmim l=3.22u w=3.225u
X2 i1 pa1 cap_cmim l=3.22u w=3.225u
C0 A0 VSS 1.5f
C1 A1 VSS 1.5f
C2 na0 VSS 2f
C3 na1 VSS 2f
C4 pa0 VSS 10f
C5 pa0 E 2.5f
C6 pa1 VSS 11.5f
C7 pa1 VDD 1.5f
.ends
