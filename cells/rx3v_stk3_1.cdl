* rx3v_stk3_1: Y = PAD; three sg13_lv NMOS in series, each in an isolated p-well on its source, pass the pad to X, with their middle nodes held by a divider hung from PAD

* The divider is split: two diode-connected PMOS (0.7/1 um) from PAD to T5, one strong one (2/0.13 um) from T5 to
* T4 and four weaker ones (0.26/1 um) below, each n-well on its source, so it draws under 1 uA at 25 C. The upper pair
* is the stronger, so that T4 keeps its share when the cold lower four and the wells draw more than it gives after
* PAD rises, and the whole is stiff enough that T4 and T2 return to their shares within the hold. Its MIM capacitors carry
* the edges. C5 is larger than the others so that T4 takes on an edge the share of PAD that the divider gives it
* at DC; T4 and T2 sit on top plates only. XC6A and XC6B hold T6, between the two top devices, at its share of
* each edge, because T6's own wiring and n-well would otherwise leave MD6B's gate behind PAD.
* MN2's gate G2 is max(VDD, T2), M is max(G2, T4) and MN3's gate G3 is max(M, T5), by PMOS selectors with their
* n-wells on their outputs. MPU lifts G3 from T5 and XCG3 from PAD when VDD is at 0 V; MPU's 0.18 um channel keeps its
* leakage from G3 back into T5 small when hot, after XCG3 has kicked G3 above T5. XCG2 lifts G2 from T3 on
* rising edges. The isolated p-wells' rings sit on G3, G2 and X; MN1's well and ring are both X, so that X carries
* no junction to VDD. Their junctions (the kit's isolbox) are in
* spice/rx3v_stk3_1_wells.sp, because Magic extracts none and signoff reads none; every bench adds them.
.SUBCKT rx3v_stk3_1 PAD Y VDD VSS
*.PININFO PAD:I Y:O VDD:B VSS:B
MD6B T6 T6 PAD PAD sg13_lv_pmos m=1 w=0.7u l=1u ng=1
MD6A T5 T5 T6 T6 sg13_lv_pmos m=1 w=0.7u l=1u ng=1
MD5 T4 T4 T5 T5 sg13_lv_pmos m=1 w=2u l=0.13u ng=2
MD4 T3 T3 T4 T4 sg13_lv_pmos m=1 w=0.26u l=1u ng=1
MD3 T2 T2 T3 T3 sg13_lv_pmos m=1 w=0.26u l=1u ng=1
MD2 T1 T1 T2 T2 sg13_lv_pmos m=1 w=0.26u l=1u ng=1
MD1 VSS VSS T1 T1 sg13_lv_pmos m=1 w=0.26u l=1u ng=1
XC6A PAD T6 cap_cmim w=6.665u l=3u
XC6B T5 T6 cap_cmim w=6.665u l=3u
XC6 PAD T5 cap_cmim w=30.36u l=6.55u
XC5 T4 T5 cap_cmim w=30.36u l=15.23u
XC4 T4 T3 cap_cmim w=30.36u l=6.55u
XC3 T2 T3 cap_cmim w=30.36u l=6.55u
XC2 T2 T1 cap_cmim w=30.36u l=6.55u
XC1 VSS T1 cap_cmim w=30.36u l=6.55u
MS2A G2 T2 VDD G2 sg13_lv_pmos m=1 w=4u l=0.13u ng=3
MS2B G2 VDD T2 G2 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MSMA M T4 G2 M sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MSMB M G2 T4 M sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MS3A G3 T5 M G3 sg13_lv_pmos m=1 w=1u l=0.13u ng=1
MS3B G3 M T5 G3 sg13_lv_pmos m=1 w=4u l=0.13u ng=3
MPU G3 G3 T5 G3 sg13_lv_pmos m=1 w=12u l=0.18u ng=9
XCG3 PAD G3 cap_cmim w=5.55u l=3u
XCG2 T3 G2 cap_cmim w=2.785u l=3u
MN3 PAD G3 T4 T4 sg13_lv_nmos m=1 w=6u l=0.13u ng=4
MN2 T4 G2 T2 T2 sg13_lv_nmos m=1 w=6u l=0.13u ng=4
MN1 T2 VDD X X sg13_lv_nmos m=1 w=6u l=0.13u ng=4
MPR X XB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1
MP1 XB X VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=2
MN4 XB X VSS VSS sg13_lv_nmos m=1 w=4u l=0.13u ng=10
MP5 Y XB VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=3
MN5 Y XB VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=3
.ENDS
