import dataclasses
import math

from ..layout import Mos, Ring, gate_pad, mos, nwell, ring, via1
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


def guard_rings(cell, plan, left=None, right=None):
    """A ptap1 ring on VSS and an ntap1 ring on VDD between left and right (default: the cell's sides).

    The n-well runs past a side that is the cell's own, as in sg13g2_stdcell.
    """
    reach = KIT["NW_e"]
    well_x0 = -reach if left is None else left
    well_x1 = cell.width + reach if right is None else right
    cell.rect("NWell", well_x0, plan.nwell[0], well_x1, plan.nwell[1])
    edge_p = edge_ptap_activ(plan.ptap_outer[1])
    edge_n = edge_activ()
    p_x0 = edge_p if left is None else snap(left + KIT["NW_f"])
    p_x1 = snap(cell.width - edge_p) if right is None else snap(right - KIT["NW_f"])
    n_x0 = edge_n if left is None else snap(left + KIT["NW_e"])
    n_x1 = snap(cell.width - edge_n) if right is None else snap(right - KIT["NW_e"])
    ptap = Ring("ptap", (p_x0, plan.ptap_outer[0], p_x1, plan.ptap_outer[1]), "bottom", "VSS")
    ntap = Ring("ntap", (n_x0, plan.ntap_outer[0], n_x1, plan.ntap_outer[1]), "top", "VDD")
    ring(cell, ptap)
    ring(cell, ntap)
    return ptap, ntap


def landing_side(layer):
    """Half the side of a via's landing pad on Metal2 to Metal5."""
    if layer == "Metal5":
        return snap(KIT["TV1_a"] / 2 + KIT["TV1_c"])
    return snap(max(KIT["Mn_a"], KIT["Mn_d"] ** 0.5) / 2)


def covers(box, x, y, margin):
    """Whether a box holds the point (x, y) with margin to spare on every side, to the layout grid's rounding."""
    return box[0] + margin - 1e-6 <= x <= box[2] - margin + 1e-6 and box[1] + margin - 1e-6 <= y <= box[3] - margin + 1e-6


def next_track(x):
    """The first vertical routing track at or right of x."""
    return round(ROW["track_x0"] + ROW["track_x"] * math.ceil((x - ROW["track_x0"]) / ROW["track_x"] - 1e-9), 4)


@dataclasses.dataclass
class Inverter:
    gate_x: float  # track of the gate's Metal2
    gate_y: tuple  # (low, high) of the gate's Metal2
    out_x: float  # track of the output's first column
    out_y: float  # middle of the output's Metal1 bar
    nmos: Mos = None
    pmos: Mos = None
    p_bar: tuple = ()  # (low, high) of the PMOS gates' poly bar
    drains: tuple = ()  # x of every drain column, NMOS and PMOS


def inverter_place(ptap, start=None):
    """Track of the gate pads, left edge of the pads and left edge of the devices in a ptap1 ring.

    start, when given, is the right edge of whatever the ring already holds to the left.
    """
    w, side = contact_pad(), KIT["Cnt_a"]
    landing_half_w = KIT["V1_a"] / 2 + KIT["V1_c"]

    # gate pads on the first free track
    ring_m1 = ptap.outer[0] + KIT["Cnt_c"] + side
    least = max(ptap.inner[0] + KIT["Gat_d"] + w / 2, ring_m1 + KIT["M1_b"] + landing_half_w)
    if start is not None:
        least = max(least, start + device_to_ring() + w / 2)
    track = next_track(least)
    pad_x0 = snap(track - w / 2)

    # device columns start clear of the pad
    x0 = snap(max(pad_x0 + KIT["Cnt_d"] + side + KIT["Cnt_e"],
                  pad_x0 + w + KIT["Gat_d"],
                  track + landing_half_w + KIT["M1_b"] - KIT["Cnt_c"]))
    return track, pad_x0, x0


def inverter(cell, plan, ptap, ntap, fingers, nmos_w, pmos_w, gate, out, l=KIT["Gat_a1"], start=None):
    """An sg13_lv inverter inside a ptap1 and an ntap1 ring, gate pads on the first free track.

    fingers is one count for both devices or an (NMOS, PMOS) pair. The gate pads
    join on Metal2, and each NMOS drain reaches the PMOS drains' Metal1 bar on its
    own Metal2, because both rings' Metal1 lies between them.
    """
    n_fingers, p_fingers = fingers if isinstance(fingers, tuple) else (fingers, fingers)
    w, side = contact_pad(), KIT["Cnt_a"]
    via_half = KIT["V1_a"] / 2
    landing_half_w = via_half + KIT["V1_c"]
    landing_half_h = via_half + KIT["V1_c1"]
    pad_m1 = snap(KIT["M1_d"] / (2 * landing_half_w))
    track, pad_x0, x0 = inverter_place(ptap, start)

    # NMOS at the bottom of its band, sources down to VSS
    n_y0 = plan.nmos_band[0]
    nmos = Mos("nmos", x0, n_y0, nmos_w, n_fingers, l, "bottom", "VSS", out, gate)
    n_bar = (snap(nmos.y1 + KIT["Gat_d"]), snap(ptap.inner[3] - KIT["Gat_d"]))
    n_drains = mos(cell, nmos, 0.0, n_bar)
    n_via_y = snap(ptap.inner[3] + KIT["Cnt_c"] - KIT["M1_b"] - landing_half_h)
    cell.rect("GatPoly", pad_x0, n_bar[0], nmos.gates()[-1][1], n_bar[1], gate)
    gate_pad(cell, pad_x0, snap(n_via_y - w / 2), gate)
    via1(cell, track, n_via_y, gate)
    cell.rect("Metal1", track - landing_half_w, n_via_y + landing_half_h - pad_m1, track + landing_half_w, n_via_y + landing_half_h, gate)

    # PMOS at the top of its band, sources up to VDD
    p_y1 = plan.pmos_band[1]
    pmos = Mos("pmos", x0, snap(p_y1 - pmos_w), pmos_w, p_fingers, l, "top", "VDD", out, gate)
    p_bar = (snap(ntap.inner[1] + KIT["Gat_d"]), snap(pmos.y0 - KIT["Gat_d"]))
    p_drains = mos(cell, pmos, cell.height, p_bar)
    p_via_y = snap(ntap.inner[1] - KIT["Cnt_c"] + KIT["M1_b"] + landing_half_h)
    cell.rect("GatPoly", pad_x0, p_bar[0], pmos.gates()[-1][1], p_bar[1], gate)
    gate_pad(cell, pad_x0, snap(p_via_y - w / 2), gate)
    via1(cell, track, p_via_y, gate)
    cell.rect("Metal1", track - landing_half_w, p_via_y - landing_half_h, track + landing_half_w, p_via_y - landing_half_h + pad_m1, gate)
    cell.rect("Metal2", track - KIT["Mn_a"] / 2, n_via_y, track + KIT["Mn_a"] / 2, p_via_y, gate)

    # output: NMOS drains up to a Metal1 bar under the PMOS
    bar_y0 = snap(ntap.inner[1] - KIT["Cnt_c"] + KIT["M1_b"])
    bar_y1 = snap(bar_y0 + KIT["V1_a"] + 2 * KIT["V1_c"])
    bar_mid = snap((bar_y0 + bar_y1) / 2)
    drains = sorted({xc for xc, _ in p_drains + n_drains})
    cell.rect("Metal1", drains[0] - landing_half_h, bar_y0, drains[-1] + landing_half_h, bar_y1, out)
    for xc, top in p_drains:
        cell.rect("Metal1", xc - side / 2, bar_y0, xc + side / 2, top, out)
    for xc, low in n_drains:
        cell.rect("Metal1", xc - side / 2, low, xc + side / 2, n_via_y, out)
        via1(cell, xc, n_via_y, out)
        via1(cell, xc, bar_mid, out, vertical=False)
        cell.rect("Metal2", xc - KIT["Mn_a"] / 2, n_via_y, xc + KIT["Mn_a"] / 2, bar_mid, out)
    return Inverter(track, (n_via_y, p_via_y), next_track(p_drains[0][0]), bar_mid, nmos, pmos, p_bar, tuple(drains))
