* Parallel fingers, written for tests/test_char.tcl
.subckt fingers A Y VDD VSS
X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 VSS A Y VSS sg13_lv_nmos ad=0.4p pd=4u as=0.3p ps=3u w=1u l=0.13u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p
+ ps=2u w=1u l=0.13u pre_layout=0
X4 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.25u pre_layout=0
X5 Y VDD VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X6 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=2u l=0.13u m=2 pre_layout=0
X7 Y A VDD VDD sg13_lv_pmos ad=0.5p pd=5u as=0.5p ps=5u w=2u l=0.13u pre_layout=0
X8 Y VSS cap_cmim l=3u w=3u
C1 Y VSS 1.5f
.ends fingers
