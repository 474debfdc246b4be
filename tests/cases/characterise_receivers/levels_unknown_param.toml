[library]
cells = ["rx3v_hv_1"]

[[cell]]
name = "rx3v_hv_1"
levels = {PAD = [0, "vio"]}
fixture = "xfix pad esdbus vss pad_esd"
