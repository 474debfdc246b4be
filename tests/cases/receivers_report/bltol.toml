# The receiver entries of signoff/bltol.toml, with layouts for rx3v_hv_1 and rx3v_stk2_1
[library]
cells = ["grtap_1", "grinv_2"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.cdl"

[[bench]]
name = "tap_grtap_1"
command = ".venv/bin/python -m bltol.tapbench"
cell = "grtap_1"

[[cell]]
name = "rx3v_hv_1"
schematic = "cells/rx3v_hv_1.cdl"
layout = "build/gds/rx3v_hv_1.gds"

[[cell]]
name = "rx3v_stk2_1"
schematic = "cells/rx3v_stk2_1.cdl"
layout = "build/gds/rx3v_stk2_1.gds"

[[cell]]
name = "rx3v_stk3_1"
schematic = "cells/rx3v_stk3_1.cdl"
layout = ""

[[bench]]
name = "rate_rx3v_hv_1"
command = ".venv/bin/python -m bltol.receivers rate rx3v_hv_1"
cell = "rx3v_hv_1"

[[bench]]
name = "rate_rx3v_stk2_1"
command = ".venv/bin/python -m bltol.receivers rate rx3v_stk2_1"
cell = "rx3v_stk2_1"

[[bench]]
name = "rate_rx3v_stk3_1"
command = ".venv/bin/python -m bltol.receivers rate rx3v_stk3_1"
cell = "rx3v_stk3_1"
