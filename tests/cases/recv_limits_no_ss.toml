kind = "cells"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

# TOGGLE RATE, the slow row left out
[[spec]]
name = "rx3v_hv_1_rate_tt"
figure = "rate_rx3v_hv_1.rate_mhz"
min = 1200
unit = "MHz"
corners = ["tt"]
