import pathlib
import re

from .. import rules
from .chains import ChainError

# PLATFORM STRIPES
PDN = pathlib.Path("platforms/ihp-sg13g2/pdn.tcl")  # under $FLOW_HOME


def stripes(flow_home):
    """(width, pitch) in um of the platform's TopMetal1 stripes, read from its pdn.tcl."""
    path = pathlib.Path(flow_home) / PDN
    if not path.is_file():
        raise ChainError(f"no {path}")
    match = re.search(r"add_pdn_stripe[^\n]*-layer \{TopMetal1\} -width \{([\d.]+)\} -pitch \{([\d.]+)\}", path.read_text())
    if not match:
        raise ChainError(f"{path}: no TopMetal1 stripe")
    return float(match[1]), float(match[2])


# FOOTPRINT
def footprints(areas, flow_home, rows=(2, 4)):
    """Footprints of a set of MIM areas (um2), as (form, rows, width um, height um, stripes crossed).

    Capacitors lie side by side, each as tall as the cell allows, in a cell of a given count of rows, or stacked
    in one column as wide as the gap between two TopMetal1 stripes allows. A TopMetal1 plate keeps TM1.b from a
    stripe and half of TM1.b from a cell edge, Metal5 encloses MIM by MIM.c, and neighbouring Metal5 plates keep
    Mn.b. The platform's VDD and VSS stripes alternate at half the pitch that pdn.tcl gives each pair."""
    row = rules.ROW["site_h"]
    width, pitch = stripes(flow_home)
    gap = pitch / 2 - width
    enclose, space = rules.KIT["Mim_c"], rules.KIT["Mn_b"]
    step = 2 * enclose + space  # from one MIM to the next
    found = []
    for count in rows:
        side = count * row - rules.KIT["TM1_b"] - 2 * enclose
        span = sum(area / side + step for area in areas)
        found.append(("capacitors side by side", count, span, count * row, int(span // (pitch / 2)) + 1))
    side = gap - 2 * rules.KIT["TM1_b"] - 2 * enclose
    height = sum(area / side + step for area in areas)
    count = 2 * int(-(-height // (2 * row)))  # whole rows, even so that VSS is at both edges
    found.append(("one column between two stripes", count, gap - 2 * rules.KIT["TM1_b"], count * row, 0))
    return found
