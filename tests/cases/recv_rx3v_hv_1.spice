* rx3v_hv_1 ports only, for the Environment tests
.subckt rx3v_hv_1 PAD Y VDD VSS
.ends rx3v_hv_1
