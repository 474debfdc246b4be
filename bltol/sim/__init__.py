from .netlist import JUNCTION, logical_lines, merge_parallel, merged_copy, spice_number, subckt_ports
from .raw import Plot, read_raw
from .readers import read_table, read_values
from .runner import ERRORS, SimulationError, models, pdk_root, run, run_recorded, spiceinit
