[library]
cells = ["rx3v_hv_1"]

[spice]
include = ["spice/nokit_divider.sp"]

[[cell]]
name = "rx3v_hv_1"
levels = {PAD = [0, "vpad"]}
fixture = "xfix pad esdbus vss pad_esd"
