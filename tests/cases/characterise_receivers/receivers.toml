include = "signoff/bltol.limits.toml"

[library]
cells = ["grinv_2", "rx3v_hv_1"]
schematic = "cells/{cell}.cdl"

[spice]
include = ["spice/pad_esd.sp"]

[[cell]]
name = "rx3v_hv_1"
levels = {PAD = [0, "vpad"]}
fixture = "xfix pad esdbus vss pad_esd"
