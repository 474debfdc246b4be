from ..layout import Cell, frame
from .common import guard_rings, row_plan

SITES = 4


def build():
    cell = Cell("grtap_1", SITES)
    frame(cell)
    guard_rings(cell, row_plan())
    return cell
