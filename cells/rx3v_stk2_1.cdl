* rx3v_stk2_1: Y = PAD; two sg13_lv NMOS in series with their gates at VDD pass the pad to X, a PMOS restorer lifts X to VDD, two inverters drive the core

* XCF, the least MIM, feeds each pad edge forward to X, past the threshold at which X settles when cold. The
* sizes are the variant search's choice (doc/receivers.md, "Rival variants").
.SUBCKT rx3v_stk2_1 PAD Y VDD VSS
*.PININFO PAD:I Y:O VDD:B VSS:B
MN2 N1 VDD PAD VSS sg13_lv_nmos m=1 w=6u l=0.13u ng=6
MN1 X VDD N1 VSS sg13_lv_nmos m=1 w=6u l=0.13u ng=6
XCF X PAD cap_cmim w=1.15u l=1.15u
MPR X XB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
MP1 XB X VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN3 XB X VSS VSS sg13_lv_nmos m=1 w=4u l=0.13u ng=4
MP4 Y XB VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MN4 Y XB VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=3
.ENDS
