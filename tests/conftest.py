import sys
from pathlib import Path

# Put the checkout first on the path, so plain `pytest` from any directory imports its bltol.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def schematic_widths(cell):
    """Total w in um of each MOS device of a cell's CDL, by name."""
    import re
    widths = {}
    for line in (Path(__file__).resolve().parents[1] / "cells" / f"{cell}.cdl").read_text().splitlines():
        if line.startswith("M"):
            widths[line.split()[0]] = float(re.search(r"\bw=([\d.]+)u", line)[1])
    return widths
