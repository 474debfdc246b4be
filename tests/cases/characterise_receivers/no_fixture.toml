[library]
cells = ["rx3v_hv_1"]

[spice]
include = ["spice/pad_esd.sp"]

[[cell]]
name = "rx3v_hv_1"
levels = {PAD = [0, "vpad"]}
