# The receivers are placed fixed before the taps, because the flow's buffer removal takes them for buffers
# (Y = PAD) and removed rx3v_stk2_1 while it could move, and so that the taps keep off them.
# rx3v_hv_1's TopMetal1 plate (x 55.81 to 60.14 um in the cell) keeps TM1.b from the PDN's TopMetal1 stripes
# there. rx3v_stk3_1 is 18 rows tall and its TopMetal1 spans x 1.6 to 33.3 um in the cell, so at x 40.32 um it
# lies between the stripes at 39.04 and 76.84 um, TM1.b clear of both.
foreach {name x y} {u_rx_hv 67.2 34.02 u_rx_stk2 67.2 41.58 u_rx_stk3 40.32 56.7} {
  set receiver [[ord::get_db_block] findInst $name]
  if {$receiver == "NULL"} {
    error "the block has no instance $name"
  }
  $receiver setOrient R0
  $receiver setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]
  $receiver setPlacementStatus FIRM
}

# grtap_1 is the block's tap cell, a checkerboard of them in every row pair
cut_rows
tapcell -distance 40 -tapcell_master grtap_1
