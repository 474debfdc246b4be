* grinv_2: Y = !A, twice the drive of sg13g2_inv_1, NMOS and PMOS each in a tie ring

.SUBCKT grinv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.6u l=130.00n ng=4
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=4
.ENDS
