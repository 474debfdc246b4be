* rx3v_hv_1: Y = PAD; a cascoded sg13_hv inverter on VDD takes the 3.3 V pad, an sg13_lv inverter drives the core

* The cascodes (MPC gate at VSS, MNC gate at VDD) keep the pad edges' gate-drain coupling off XB. XCX, from P1 to
* N1, couples each cascode node's early swing into the other's opposite kick, and the LV inverter's gates load XB.
* The sizes are the variant search's choice (doc/receivers.md, "Rival variants").
.SUBCKT rx3v_hv_1 PAD Y VDD VSS
*.PININFO PAD:I Y:O VDD:B VSS:B
MPH P1 PAD VDD VDD sg13_hv_pmos m=1 w=16u l=0.4u ng=1
MPC XB VSS P1 VDD sg13_hv_pmos m=1 w=24u l=0.4u ng=1
MNC XB VDD N1 VSS sg13_hv_nmos m=1 w=4u l=0.45u ng=1
MNH N1 PAD VSS VSS sg13_hv_nmos m=1 w=2u l=0.45u ng=1
XCX N1 P1 cap_cmim w=1.15u l=1.15u
MP1 Y XB VDD VDD sg13_lv_pmos m=1 w=4u l=0.13u ng=1
MN1 Y XB VSS VSS sg13_lv_nmos m=1 w=2u l=0.13u ng=1
.ENDS
