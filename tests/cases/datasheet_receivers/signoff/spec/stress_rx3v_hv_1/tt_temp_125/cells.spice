* The cells of bench stress_rx3v_hv_1
.subckt rx3v_hv_1 PAD Y VDD VSS
X0 p1 PAD VDD VDD sg13_hv_pmos w=0.665u l=0.4u pre_layout=0
X5 Y xb VDD VDD sg13_lv_pmos w=0.665u l=0.13u pre_layout=0
X13 Y xb VSS VSS sg13_lv_nmos w=0.335u l=0.13u pre_layout=0
X15 n1 PAD VSS VSS sg13_hv_nmos w=0.75u l=0.45u pre_layout=0
.ends rx3v_hv_1
