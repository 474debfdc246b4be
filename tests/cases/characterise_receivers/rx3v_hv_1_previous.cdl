* A fixed stand-in for the characteriser's tests: rx3v_hv_1 as committed before the rival search (commit
* 154e7d7), whose PAD capacitance differs by more than 10% between the edges, so a swap of the two shows.
* rx3v_hv_1: Y = PAD; a cascoded sg13_hv inverter on VDD takes the 3.3 V pad, an sg13_lv inverter drives the core

* The cascodes (MPC gate at VSS, MNC gate at VDD) keep the pad edges' gate-drain coupling off XB, and C1 holds
* XB inside the thin-oxide window while the stage switches.
.SUBCKT rx3v_hv_1 PAD Y VDD VSS
*.PININFO PAD:I Y:O VDD:B VSS:B
MPH P1 PAD VDD VDD sg13_hv_pmos m=1 w=16u l=0.4u ng=1
MPC XB VSS P1 VDD sg13_hv_pmos m=1 w=24u l=0.4u ng=1
MNC XB VDD N1 VSS sg13_hv_nmos m=1 w=3u l=0.45u ng=1
MNH N1 PAD VSS VSS sg13_hv_nmos m=1 w=1.5u l=0.45u ng=1
XC1 XB VSS cap_cmim w=2.58u l=2.58u
MP1 Y XB VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=1
MN1 Y XB VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
.ENDS
