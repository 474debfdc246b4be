[library]
cells = ["rx3v_hv_1"

[[cell]]
name = "rx3v_hv_1"
