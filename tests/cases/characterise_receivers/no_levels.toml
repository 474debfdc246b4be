[library]
cells = ["rx3v_hv_1"]

[spice]
include = ["spice/pad_divider.sp"]

[[cell]]
name = "rx3v_hv_1"
fixture = "xfix pad esdbus vss pad_divider"
