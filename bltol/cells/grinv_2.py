from ..layout import Cell, frame
from ..rules import KIT, ROW
from .common import guard_rings, inverter, row_plan

SITES = 10
FINGERS = 4
PMOS_W = 0.56  # four fingers give 2.24 um, as sg13g2_inv_2


def build():
    cell = Cell("grinv_2", SITES)
    frame(cell)
    plan = row_plan()
    ptap, ntap = guard_rings(cell, plan)

    # NMOS fills its band (0.40 um, four fingers give 1.6 um)
    nmos_w = round(plan.nmos_band[1] - plan.nmos_band[0], 4)
    stage = inverter(cell, plan, ptap, ntap, FINGERS, nmos_w, PMOS_W, "A", "Y", KIT["Gat_a1"])

    # pins on the routing grid
    cell.pin("A", "Metal1", stage.gate_x, ROW["track_y"] * round(stage.gate_y[0] / ROW["track_y"]), "INPUT")
    cell.pin("Y", "Metal1", stage.out_x, ROW["track_y"] * round(stage.out_y / ROW["track_y"]), "OUTPUT")
    return cell
