* a multiplier that is no number
.subckt garbled A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=two
.ends garbled
