# grtap_1 is the block's tap cell, a checkerboard of them in every row pair
cut_rows
tapcell -distance 40 -tapcell_master grtap_1

# rx3v_hv_1 sits fixed between the taps of row 2, so that its TopMetal1 plate
# (x 55.81 to 60.14 um in the cell) keeps TM1.b from the PDN's TopMetal1 stripes
set hv [[ord::get_db_block] findInst u_rx_hv]
if {$hv == "NULL"} {
  error "the block has no instance u_rx_hv"
}
$hv setOrient R0
$hv setLocation [ord::microns_to_dbu 67.2] [ord::microns_to_dbu 34.02]
$hv setPlacementStatus FIRM
