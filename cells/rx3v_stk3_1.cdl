* rx3v_stk3_1: Y = PAD; three sg13_lv NMOS in series, each in an isolated p-well on its source, pass the pad to X, with their middle nodes held by a divider hung from PAD

* The divider is six diode-connected PMOS (n-well on source) with 450 fF MIM across each. T5 (VBH), T4 and T2 sit
* at 5/6, 4/6 and 2/6 of PAD, and T4 and T2 are MN3's and MN2's sources. MN2's gate G2 is max(VDD, T2) and MN3's
* gate G3 is max(G2, T4, T5), by PMOS selectors with their n-wells on their outputs; MPU pulls G3 up from T5
* when VDD is at 0 V. The isolated p-wells' rings sit on G3, G2 and VDD, never below their wells.
.SUBCKT rx3v_stk3_1 PAD Y VDD VSS
*.PININFO PAD:I Y:O VDD:B VSS:B
MD6 T5 T5 PAD PAD sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MD5 T4 T4 T5 T5 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MD4 T3 T3 T4 T4 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MD3 T2 T2 T3 T3 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MD2 T1 T1 T2 T2 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MD1 VSS VSS T1 T1 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
XC6 PAD T5 cap_cmim w=17.32u l=17.32u
XC5 T5 T4 cap_cmim w=17.32u l=17.32u
XC4 T4 T3 cap_cmim w=17.32u l=17.32u
XC3 T3 T2 cap_cmim w=17.32u l=17.32u
XC2 T2 T1 cap_cmim w=17.32u l=17.32u
XC1 T1 VSS cap_cmim w=17.32u l=17.32u
MS2A G2 T2 VDD G2 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MS2B G2 VDD T2 G2 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MSMA M T4 G2 M sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MSMB M G2 T4 M sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MS3A G3 T5 M G3 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MS3B G3 M T5 G3 sg13_lv_pmos m=1 w=4u l=0.13u ng=1
MPU G3 G3 T5 G3 sg13_lv_pmos m=1 w=12u l=0.13u ng=1
XCG3 PAD G3 cap_cmim w=1.83u l=1.83u
MN3 PAD G3 T4 T4 sg13_lv_nmos m=1 w=8u l=0.13u ng=1
MN2 T4 G2 T2 T2 sg13_lv_nmos m=1 w=8u l=0.13u ng=1
MN1 T2 VDD X X sg13_lv_nmos m=1 w=8u l=0.13u ng=1
XISO3 T4 G3 VSS isolbox l=8u w=8u
XISO2 T2 G2 VSS isolbox l=8u w=8u
XISO1 X VDD VSS isolbox l=8u w=8u
MPR X XB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
MP1 XB X VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
MN4 XB X VSS VSS sg13_lv_nmos m=1 w=4u l=0.13u ng=1
MP5 Y XB VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=1
MN5 Y XB VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
.ENDS
