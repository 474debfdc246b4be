[library]
cells = ["rx3v_hv_1"]

[[cell]]
name = "rx3v_hv_1"
levels = {PAD = [0, "__import__('os').getcwd()"]}
fixture = "xfix pad esdbus vss pad_esd"
