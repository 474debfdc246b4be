[library]
cells = ["rx3v_hv_1"]

[[cell]]
name = "rx3v_hv_1"
levels = {PAD = ["vpad", 0]}
fixture = "xfix pad esdbus vss pad_esd"
