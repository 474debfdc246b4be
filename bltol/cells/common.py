import dataclasses

from ..layout import Ring, nwell, ring
from ..rules import KIT, ROW, contact_pad, device_to_ring, edge_activ, edge_ptap_activ, snap


@dataclasses.dataclass
class RowPlan:
    """Heights of the rings and device bands in one row, bottom to top."""

    ptap_outer: tuple  # (y0, y1) of the ptap1 ring Activ
    ntap_outer: tuple
    nmos_band: tuple  # widest NMOS Activ that keeps its distance to the ring
    pmos_band: tuple
    nwell: tuple


def row_plan():
    tie = ROW["tie_w"] / 2
    w = contact_pad()
    space = device_to_ring()
    nwell_y = ROW["nwell_y"]
    ptap_top = snap(nwell_y - KIT["NW_f"])
    ntap_bottom = snap(nwell_y + KIT["NW_e"])
    height = ROW["site_h"]
    return RowPlan(
        ptap_outer=(-tie, ptap_top),
        ntap_outer=(ntap_bottom, height + tie),
        nmos_band=(snap(tie + space), snap(ptap_top - w - space)),
        pmos_band=(snap(ntap_bottom + w + space), snap(height - tie - space)),
        nwell=(nwell_y, snap(height + tie + KIT["NW_e"])),
    )


def guard_rings(cell, plan):
    """A ptap1 ring on VSS and an ntap1 ring on VDD, each as wide as the cell allows."""
    nwell(cell, *plan.nwell)
    x0 = edge_ptap_activ(plan.ptap_outer[1])
    ptap = Ring("ptap", (x0, plan.ptap_outer[0], snap(cell.width - x0), plan.ptap_outer[1]), "bottom", "VSS")
    x0 = edge_activ()
    ntap = Ring("ntap", (x0, plan.ntap_outer[0], snap(cell.width - x0), plan.ntap_outer[1]), "top", "VDD")
    ring(cell, ptap)
    ring(cell, ntap)
    return ptap, ntap
