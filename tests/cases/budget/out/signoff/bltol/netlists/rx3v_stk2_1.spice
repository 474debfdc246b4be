* rx3v_stk2_1
.subckt rx3v_stk2_1 PAD Y VDD VSS
X0 X VDD PAD VSS sg13_lv_nmos w=1u l=0.13u
X1 X VDD PAD VSS sg13_lv_nmos w=1u l=0.13u
X2 Y X VSS VSS sg13_lv_nmos w=1u l=0.13u
X3 XB X VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 X VSS 1f
C1 Y VSS 1f
C2 XB VSS 1f
.ends
