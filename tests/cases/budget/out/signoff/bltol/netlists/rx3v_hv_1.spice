* rx3v_hv_1
.subckt rx3v_hv_1 PAD Y VDD VSS
X0 Y PAD VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 Y PAD VSS VSS sg13_lv_nmos w=1u l=0.13u
X2 XB PAD VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 XB VSS 1f
.ends
