import math

from ..layout import Cell, Mos, frame, gate_pad, mos, via1
from ..rules import KIT, ROW, contact_pad, snap
from .common import guard_rings, row_plan

SITES = 10
FINGERS = 4
PMOS_W = 0.56  # four fingers give 2.24 um, as sg13g2_inv_2
L = KIT["Gat_a1"]


def build():
    cell = Cell("grinv_2", SITES)
    frame(cell)
    plan = row_plan()
    ptap, ntap = guard_rings(cell, plan)
    w, side = contact_pad(), KIT["Cnt_a"]
    via_half = KIT["V1_a"] / 2
    landing_half_w = via_half + KIT["V1_c"]
    landing_half_h = via_half + KIT["V1_c1"]

    # gate pads on the first free track
    ring_m1 = ptap.outer[0] + KIT["Cnt_c"] + side
    pad_m1 = snap(KIT["M1_d"] / (2 * landing_half_w))
    least = max(ptap.inner[0] + KIT["Gat_d"] + w / 2, ring_m1 + KIT["M1_b"] + landing_half_w)
    track = ROW["track_x0"] + ROW["track_x"] * math.ceil((least - ROW["track_x0"]) / ROW["track_x"] - 1e-9)
    pad_x0 = snap(track - w / 2)

    # device columns start clear of the pad
    x0 = snap(max(pad_x0 + KIT["Cnt_d"] + side + KIT["Cnt_e"],
                  pad_x0 + w + KIT["Gat_d"],
                  track + landing_half_w + KIT["M1_b"] - KIT["Cnt_c"]))

    # NMOS fills its band (0.40 um, four fingers give 1.6 um), sources down to VSS
    n_y0, n_y1 = plan.nmos_band
    nmos = Mos("nmos", x0, n_y0, snap(n_y1 - n_y0), FINGERS, L, "bottom", "VSS", "Y", "A")
    n_bar = (snap(nmos.y1 + KIT["Gat_d"]), snap(ptap.inner[3] - KIT["Gat_d"]))
    n_drains = mos(cell, nmos, 0.0, n_bar)
    n_via_y = snap(ptap.inner[3] + KIT["Cnt_c"] - KIT["M1_b"] - landing_half_h)
    cell.rect("GatPoly", pad_x0, n_bar[0], nmos.gates()[-1][1], n_bar[1], "A")
    gate_pad(cell, pad_x0, snap(n_via_y - w / 2), "A")
    via1(cell, track, n_via_y, "A")
    cell.rect("Metal1", track - landing_half_w, n_via_y + landing_half_h - pad_m1, track + landing_half_w, n_via_y + landing_half_h, "A")

    # PMOS, sources up to VDD
    p_y1 = plan.pmos_band[1]
    pmos = Mos("pmos", x0, snap(p_y1 - PMOS_W), PMOS_W, FINGERS, L, "top", "VDD", "Y", "A")
    p_bar = (snap(ntap.inner[1] + KIT["Gat_d"]), snap(pmos.y0 - KIT["Gat_d"]))
    p_drains = mos(cell, pmos, cell.height, p_bar)
    p_via_y = snap(ntap.inner[1] - KIT["Cnt_c"] + KIT["M1_b"] + landing_half_h)
    cell.rect("GatPoly", pad_x0, p_bar[0], pmos.gates()[-1][1], p_bar[1], "A")
    gate_pad(cell, pad_x0, snap(p_via_y - w / 2), "A")
    via1(cell, track, p_via_y, "A")
    cell.rect("Metal1", track - landing_half_w, p_via_y - landing_half_h, track + landing_half_w, p_via_y - landing_half_h + pad_m1, "A")
    cell.rect("Metal2", track - KIT["Mn_a"] / 2, n_via_y, track + KIT["Mn_a"] / 2, p_via_y, "A")

    # output: NMOS drains up to a Metal1 bar under the PMOS
    bar_y0 = snap(ntap.inner[1] - KIT["Cnt_c"] + KIT["M1_b"])
    bar_y1 = snap(bar_y0 + KIT["V1_a"] + 2 * KIT["V1_c"])
    bar_mid = snap((bar_y0 + bar_y1) / 2)
    cell.rect("Metal1", p_drains[0][0] - landing_half_h, bar_y0, p_drains[-1][0] + landing_half_h, bar_y1, "Y")
    for (xc, top), (_, low) in zip(p_drains, n_drains):
        cell.rect("Metal1", xc - side / 2, bar_y0, xc + side / 2, top, "Y")
        cell.rect("Metal1", xc - side / 2, low, xc + side / 2, n_via_y, "Y")
        via1(cell, xc, n_via_y, "Y")
        via1(cell, xc, bar_mid, "Y", vertical=False)
        cell.rect("Metal2", xc - KIT["Mn_a"] / 2, n_via_y, xc + KIT["Mn_a"] / 2, bar_mid, "Y")

    # pins on the routing grid
    y_pin = ROW["track_y"] * round(n_via_y / ROW["track_y"])
    cell.pin("A", "Metal1", track, y_pin, "INPUT")
    y_track = ROW["track_x0"] + ROW["track_x"] * math.ceil((p_drains[0][0] - ROW["track_x0"]) / ROW["track_x"])
    cell.pin("Y", "Metal1", y_track, ROW["track_y"] * round(bar_mid / ROW["track_y"]), "OUTPUT")
    return cell
