* rx3v_stk3_1
.SUBCKT rx3v_stk3_1 PAD Y VDD VSS
*.PININFO PAD:I Y:O VDD:B VSS:B
MN0 Y PAD VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN1 Y PAD VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN2 Y PAD VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN3 Y PAD VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
.ENDS
