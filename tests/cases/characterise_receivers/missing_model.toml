[library]
cells = ["rx3v_hv_1"]

[spice]
include = ["spice/pad_esd.sp", "build/nokit/dantenna_tt0.lib"]

[[cell]]
name = "rx3v_hv_1"
levels = {PAD = [0, "vpad"]}
fixture = "xfix pad esdbus vss pad_esd"
