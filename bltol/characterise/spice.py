import re

from ..sim import models
from .setup import SLEW_LOWER_PCT, SLEW_UPPER_PCT

OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1"


def node(port):
    return re.sub(r"\W", "_", port.lower())


def ramp_ns(slew_ns):
    """0-100% time of a straight ramp whose 20-80% time is the slew."""
    return slew_ns * 100 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g}n {v:.6g}" for t, v in points) + ")"  # a microsecond hold keeps its femtoseconds


def deck(title, corner, setup, ports, sources, loads, control, extra=()):
    """A deck with the corner's models, the cell, its supplies, the given sources and loads, more lines, and control lines."""
    lines = [f"* {title}", *models(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    lines += [f'.include "{path}"' for path in setup.includes]
    lines += [f'.include "{setup.netlist_path()}"',
              f"xdut {' '.join(node(port) for port in ports)} {setup.name}",
              f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 {wave}" for pin, wave in sources.items()]
    lines += [f"cload_{node(pin)} {node(pin)} 0 {load:.6g}p" for pin, load in loads.items()]
    if setup.fixture:
        lines.append(setup.fixture)
    lines += list(extra)
    lines += [f".option {OPTIONS}", ".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)

