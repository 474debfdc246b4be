* three fingers of one NMOS and two of one PMOS, an inverter as Magic writes it
.subckt fingers A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=0.13u pre_layout=0
X1 VSS A Y VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=0.13u pre_layout=0
X2 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=0.13u pre_layout=0
X3 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.6u l=0.13u pre_layout=0
X4 Y A VDD VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.6u
+ l=0.13u pre_layout=0
X5 Y A VSS VSS sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=0.4u l=0.13u pre_layout=0
C0 Y VSS 2f
.ends fingers
.subckt other A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=0.13u pre_layout=0 m=2
X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u l=0.13u pre_layout=0
.ends other
