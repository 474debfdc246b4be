# grtap_1 is the block's tap cell, a checkerboard of them in every row pair
cut_rows
tapcell -distance 40 -tapcell_master grtap_1
