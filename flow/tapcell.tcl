# The receivers are placed fixed before the taps, because the flow's buffer removal takes them for buffers
# (Y = PAD) and removed rx3v_stk2_1 while it could move, and so that the taps keep off them. flow/keep.tcl also
# makes them dont_touch.
# The PDN's TopMetal1 stripes span x 37.94 to 40.14 um and 75.74 to 77.94 um, so a TopMetal1 plate between them
# keeps TM1.b (1.64 um) from both when it lies within x 41.78 to 74.10 um. rx3v_hv_1's TopMetal1 spans x 2.5 to
# 12.16 um in the cell, so it lies at 50.5 to 60.16 um; rx3v_stk2_1's spans 1.73 to 5.37 um, at 68.93 to 72.57 um.
# rx3v_stk3_1 is 18 rows tall and its TopMetal1 spans x 1.6 to 33.3 um in the cell, at 41.92 to 73.62 um.
foreach {name x y} {u_rx_hv 48.0 34.02 u_rx_stk2 67.2 41.58 u_rx_stk3 40.32 56.7} {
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
