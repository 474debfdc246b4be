import math

from ..layout import Cell, LayoutError, Mos, Ring, Strip, frame, landing_half, mim, poly_tap, rail_drop, ring, stack, strip
from ..rules import KIT, ROW, contact_pad, device_to_ring, edge_activ, edge_ptap_activ, snap, well_floor
from .common import covers, guard_rings, inverter, inverter_place, landing_side, row_plan

# SIZES
# Each device of the schematic is split into fingers of one width so that its
# group shares diffusion; the drawn widths are the schematic's within 0.5%.
HV_NMOS_W = 1.0  # MNH 2 fingers (2.0 um), MNC 4 fingers (4.0 um)
HV_PMOS_W = 0.665  # MPH 24 fingers (15.96 um), MPC 36 fingers (23.94 um)
MNH_FINGERS = 2
MNC_FINGERS = 4
MPH_FINGERS = 24
MPC_FINGERS = 36
LV_FINGERS = 6
LV_NMOS_W = 0.335  # MN1, 2.01 um
LV_PMOS_W = 0.665  # MP1, 3.99 um
MIM_SIDE = 1.15  # XCX, from P1 to N1, the least MIM that MIM.a and MIM.f allow

PAD_PIN = (1.2, 0.84)  # on the routing grid, over MNH's gate contact
XB_Y = 1.89  # XB on Metal3 at the HV NMOS and the LV gate, and the middle of the MIM and its TopMetal1
N1_TAP = 1  # XCX's top plate comes down to N1 on this column of MNH's drains
P1_TAP = 1  # its Metal5 comes down to P1's bus on this column of MPH's drains



def build():
    tie = ROW["tie_w"] / 2
    height = ROW["site_h"]
    rail_edge = snap(height - ROW["rail_w"] / 2)  # lowest Metal1 of the VDD rail
    w_ring = contact_pad()
    enclose, side = KIT["Cnt_c"], KIT["Cnt_a"]
    m1_w, m1_h = landing_half()
    gap_x = snap(KIT["TGO_a"] + KIT["TGO_b"])  # device to ring across the oxide edge
    gap_y = snap(KIT["TGO_c"] + KIT["TGO_b"])
    vdd_well = snap(height - tie - KIT["NW_e"])  # lowest n-well under the VDD rail's tie
    # a tap beyond a strip's last column, its Metal1 a space from that column's
    end_tap = snap(-enclose + KIT["M1_b"] + m1_w)

    # HV NMOS GROUP
    # A neighbour's n-well reaches NW.e into the cell above the VSS side, so the ring starts NW.f past it.
    n_ring_x0 = snap(KIT["NW_e"] + KIT["NW_f"])
    n_ring_top = snap(vdd_well - KIT["NW_f"])
    n_inner_top = snap(n_ring_top - w_ring)
    n_y1 = snap(n_inner_top - gap_y)
    hv_n = Strip("nmos", True, snap(n_ring_x0 + w_ring + gap_x), snap(n_y1 - HV_NMOS_W), HV_NMOS_W,
                 ["N1", "VSS", "N1", "XB", "N1", "XB", "N1"],
                 [("PAD", KIT["Gat_a3"])] * MNH_FINGERS + [("VDD", KIT["Gat_a3"])] * MNC_FINGERS)
    n_far_m1 = snap(n_inner_top + enclose)  # lowest Metal1 of the ring's upper side
    n_vdd_tap = (snap(hv_n.x1 + end_tap), snap(n_far_m1 - KIT["M1_b"] - m1_h))
    n_ring_x1 = snap(hv_n.x1 + gap_x + w_ring)

    # HV PMOS GROUP
    p_well_x0 = snap(n_ring_x1 + KIT["NW_f"])
    p_well_y0 = well_floor()
    p_ring_x0 = snap(p_well_x0 + KIT["NW_e"])
    p_ring_y0 = snap(p_well_y0 + KIT["NW_e"])
    p_inner_y0 = snap(p_ring_y0 + w_ring)
    p_far_m1 = snap(p_inner_y0 - enclose)  # highest Metal1 of the ring's lower side
    p_pad_tap = (snap(p_ring_x0 + enclose + side + KIT["M1_b"] + m1_w), snap(p_far_m1 + KIT["M1_b"] + m1_h))
    p_x0 = snap(max(p_ring_x0 + w_ring + gap_x, p_pad_tap[0] + m1_w + KIT["M1_b"] - enclose))
    mph = [("P1", "VDD")[i % 2] for i in range(MPH_FINGERS + 1)]
    mpc = [("P1", "XB")[i % 2] for i in range(MPC_FINGERS + 1)]
    hv_p = Strip("pmos", True, p_x0, snap(p_inner_y0 + gap_y), HV_PMOS_W, mph + mpc[1:],
                 [("PAD", KIT["Gat_a4"])] * MPH_FINGERS + [("VSS", KIT["Gat_a4"])] * MPC_FINGERS)
    p_vss_tap = (snap(hv_p.x1 + end_tap), snap(rail_edge - KIT["M1_b"] - m1_h))
    p_xb_y = snap((hv_p.y0 + hv_p.y1) / 2)  # XB on Metal3 along the HV PMOS
    p_ring_x1 = snap(hv_p.x1 + gap_x + w_ring)
    p_well_x1 = snap(p_ring_x1 + KIT["NW_e"])

    # CELL WIDTH, SET BY THE LV STAGE
    plan = row_plan()
    lv_ptap_x0 = snap(p_well_x1 + KIT["NW_f"])
    _, _, lv_x0 = inverter_place(Ring("ptap", (lv_ptap_x0, plan.ptap_outer[0], lv_ptap_x0 + 1, plan.ptap_outer[1]), "bottom", "VSS"))
    lv_x1 = lv_x0 + Mos("nmos", lv_x0, 0, LV_NMOS_W, LV_FINGERS, KIT["Gat_a1"], "bottom", "", "", "").length
    edge = max(edge_ptap_activ(plan.ptap_outer[1]), edge_activ())
    width = snap(lv_x1 + device_to_ring() + w_ring + edge)
    cell = Cell("rx3v_hv_1", math.ceil(width / ROW["site_w"] - 1e-9))
    frame(cell)

    # WELLS AND RINGS
    cell.rect("NWell", -KIT["NW_e"], vdd_well, p_well_x0, plan.nwell[1])
    cell.rect("NWell", p_well_x0, p_well_y0, p_well_x1, plan.nwell[1])
    ring(cell, Ring("ptap", (n_ring_x0, -tie, n_ring_x1, n_ring_top), "bottom", "VSS"))
    ring(cell, Ring("ntap", (p_ring_x0, p_ring_y0, p_ring_x1, height + tie), "top", "VDD"))

    # HV NMOS: MNH's gates on PAD with their bar below, MNC's on VDD with theirs above
    n_pad_bar = (snap(PAD_PIN[1] - w_ring / 2), snap(hv_n.y0 - KIT["Gat_d"]))
    n_vdd_bar = (snap(hv_n.y1 + KIT["Gat_d"]), snap(n_inner_top - KIT["Gat_d"]))
    n_cols = strip(cell, hv_n, [(n_pad_bar[0], None)] * MNH_FINGERS + [(None, n_vdd_bar[1])] * MNC_FINGERS)
    spans = hv_n.gate_spans()
    cell.rect("GatPoly", PAD_PIN[0] - w_ring / 2, n_pad_bar[0], spans[MNH_FINGERS - 1][1], n_pad_bar[1], "PAD")
    poly_tap(cell, *PAD_PIN, "PAD")
    cell.rect("GatPoly", spans[MNH_FINGERS][0], n_vdd_bar[0], n_vdd_tap[0] + w_ring / 2, n_vdd_bar[1], "VDD")
    poly_tap(cell, *n_vdd_tap, "VDD")

    # N1 joins above the strip, VSS goes down to its rail, XB up to its bus
    # the buses run beside a ring side for over a micron, so they keep M1.e from it
    n_bus = (snap(hv_n.y1 - enclose + KIT["M1_c1"] + KIT["M1_b"]), snap(n_far_m1 - KIT["M1_e"]))
    x = hv_n.column_x()
    cell.rect("Metal1", x[0] - side / 2, n_bus[0], x[-1] + side / 2, n_bus[1], "N1")
    for net, xc, column in zip(hv_n.columns, x, n_cols):
        if net == "N1":
            cell.rect("Metal1", column[0], column[1], column[2], n_bus[1], net)
        elif net == "VSS":
            cell.rect("Metal1", column[0], 0.0, column[2], column[3], net)
        else:
            stack(cell, xc, XB_Y, "Metal1", "Metal3", net)
    stack(cell, *n_vdd_tap, "Metal1", "Metal2", "VDD", skip=("Metal1",))
    drop = rail_drop(cell, n_vdd_tap[0], "top", "VDD")
    cell.rect("Metal2", n_vdd_tap[0] - KIT["Mn_a"] / 2, n_vdd_tap[1], n_vdd_tap[0] + KIT["Mn_a"] / 2, drop, "VDD")

    # HV PMOS: MPH's gates on PAD with their bar below, MPC's on VSS with theirs above
    p_pad_bar = (snap(p_inner_y0 + KIT["Gat_d"]), snap(hv_p.y0 - KIT["Gat_d"]))
    p_vss_bar = (snap(hv_p.y1 + KIT["Gat_d"]), snap(height - tie - KIT["Gat_d"]))
    p_cols = strip(cell, hv_p, [(p_pad_bar[0], None)] * MPH_FINGERS + [(None, p_vss_bar[1])] * MPC_FINGERS)
    spans = hv_p.gate_spans()
    cell.rect("GatPoly", p_pad_tap[0] - w_ring / 2, p_pad_bar[0], spans[MPH_FINGERS - 1][1], p_pad_bar[1], "PAD")
    poly_tap(cell, *p_pad_tap, "PAD")
    cell.rect("GatPoly", spans[MPH_FINGERS][0], p_vss_bar[0], p_vss_tap[0] + w_ring / 2, p_vss_bar[1], "VSS")
    poly_tap(cell, *p_vss_tap, "VSS")

    # P1 joins below the strip, VDD goes up to its rail, XB up to its bus
    p_bus = (snap(p_far_m1 + KIT["M1_e"]), snap(hv_p.y0 + enclose - KIT["M1_c1"] - KIT["M1_b"]))
    x = hv_p.column_x()
    cell.rect("Metal1", x[0] - side / 2, p_bus[0], x[-1] + side / 2, p_bus[1], "P1")
    for net, xc, column in zip(hv_p.columns, x, p_cols):
        if net == "P1":
            cell.rect("Metal1", column[0], p_bus[0], column[2], column[3], net)
        elif net == "VDD":
            cell.rect("Metal1", column[0], column[1], column[2], height, net)
        else:
            stack(cell, xc, p_xb_y, "Metal1", "Metal3", net)
    stack(cell, *p_vss_tap, "Metal1", "Metal2", "VSS", skip=("Metal1",))
    drop = rail_drop(cell, p_vss_tap[0], "bottom", "VSS")
    cell.rect("Metal2", p_vss_tap[0] - KIT["Mn_a"] / 2, drop, p_vss_tap[0] + KIT["Mn_a"] / 2, p_vss_tap[1], "VSS")

    # PAD from MNH's gate to MPH's on Metal2
    half = KIT["Mn_a"] / 2
    stack(cell, *PAD_PIN, "Metal1", "Metal2", "PAD", skip=("Metal1",))
    stack(cell, *p_pad_tap, "Metal1", "Metal2", "PAD", skip=("Metal1",))
    cell.rect("Metal2", PAD_PIN[0], PAD_PIN[1] - half, p_pad_tap[0] + half, PAD_PIN[1] + half, "PAD")
    pad_half = snap(max(KIT["Mn_a"], KIT["Mn_d"] ** 0.5) / 2)  # as wide as the via's pad, leaving no notch
    cell.rect("Metal2", p_pad_tap[0] - pad_half, PAD_PIN[1] - half, p_pad_tap[0] + pad_half, p_pad_tap[1], "PAD")

    # LV OUTPUT STAGE
    ptap, ntap = guard_rings(cell, plan, left=p_well_x1)
    stage = inverter(cell, plan, ptap, ntap, LV_FINGERS, LV_NMOS_W, LV_PMOS_W, "XB", "Y")
    stack(cell, stage.gate_x, XB_Y, "Metal2", "Metal3", "XB", skip=("Metal2",))

    # MIM
    # XCX lies over MPH, and P1's via stack lands on its Metal5. Its TopMetal1 runs left to a Metal5
    # island over one of N1's columns, and TopMetal1 keeps half of TM1.b from the cell's side for the next cell's.
    p1_x = [xc for xc, net in zip(hv_p.column_x(), hv_p.columns) if net == "P1"][P1_TAP]
    p1_y = snap((p_bus[0] + p_bus[1]) / 2)
    n1_x = [xc for xc, net in zip(hv_n.column_x(), hv_n.columns) if net == "N1"][N1_TAP]
    if n1_x - KIT["TV1_a"] / 2 - KIT["TV1_d"] < KIT["TM1_b"] / 2:
        raise LayoutError(f"rx3v_hv_1: N1's TopMetal1 island at x = {n1_x} is closer than half of TM1.b to the cell's side")
    mim_x0 = snap(p1_x - landing_side("Metal5") + KIT["Mim_c"])
    plate, top = mim(cell, mim_x0, snap(XB_Y - MIM_SIDE / 2), MIM_SIDE, MIM_SIDE, "N1", "P1")
    land = landing_side("Metal5")
    if not covers(plate, p1_x, p1_y, land):
        raise LayoutError(f"rx3v_hv_1: the MIM's Metal5 does not cover P1's via stack at ({p1_x}, {p1_y})")
    stack(cell, p1_x, p1_y, "Metal1", "Metal5", "P1", skip=("Metal5",))
    cell.rect("TopMetal1", snap(n1_x - KIT["TV1_a"] / 2 - KIT["TV1_d"]), top[1], top[2], top[3], "N1")
    stack(cell, n1_x, XB_Y, "Metal1", "TopMetal1", "N1", skip=("TopMetal1",))

    # XB BUS
    # along the HV PMOS's middle, with a riser to each of the other two at XB_Y
    bus_half = snap(KIT["Mn_a"] / 2 + 0.04)
    n_xb = [xc for xc, net in zip(hv_n.column_x(), hv_n.columns) if net == "XB"]
    far = stage.gate_x
    cell.rect("Metal3", n_xb[0] - bus_half, XB_Y - bus_half, n_xb[-1] + bus_half, XB_Y + bus_half, "XB")
    cell.rect("Metal3", n_xb[-1] - bus_half, p_xb_y - bus_half, far + bus_half, p_xb_y + bus_half, "XB")
    for xc in (n_xb[-1], stage.gate_x):
        cell.rect("Metal3", xc - bus_half, XB_Y - bus_half, xc + bus_half, p_xb_y + bus_half, "XB")

    # PINS
    cell.pin("PAD", "Metal1", *PAD_PIN, "INPUT")
    cell.pin("Y", "Metal1", stage.out_x, ROW["track_y"] * round(stage.out_y / ROW["track_y"]), "OUTPUT")
    return cell
