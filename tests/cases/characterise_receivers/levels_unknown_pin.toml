[library]
cells = ["rx3v_hv_1"]

[[cell]]
name = "rx3v_hv_1"
levels = {A = [0, "vpad"]}
fixture = "xfix pad esdbus vss pad_esd"
