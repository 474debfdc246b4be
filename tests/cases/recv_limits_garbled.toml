kind = "cells"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2

[[spec]]
name = "rx3v_hv_1_rate_tt"
figure = "rate_rx3v_hv_1.rate_mhz"
min = 1200 MHz
