import math

from ..layout import Cell, LayoutError, Mos, Ring, Strip, frame, landing_half, mim, mos, poly_tap, rail_drop, ring, stack, strip
from ..rules import KIT, ROW, contact_pad, device_to_ring, edge_activ, edge_ptap_activ, snap
from .common import covers, guard_rings, inverter, inverter_place, landing_side, next_track, row_plan

# SIZES
# MN2 and MN1 share one strip and one ring, MN2's source on PAD; each device
# of the schematic is split into fingers whose widths add up to its own within 0.5%.
STACK_W = 2.0  # MN2 3 fingers (6 um), MN1 3 fingers (6 um)
STACK_FINGERS = 3
MN3_FINGERS, MN3_W = 10, 0.40  # 4.0 um
MP1_FINGERS, MP1_W = 1, 0.60
MN4_FINGERS, MN4_W = 8, 0.375  # 3.0 um
MP4_FINGERS, MP4_W = 3, 0.665  # 1.995 um
MPR_W, MPR_L = 0.30, 0.50
MIM_SIDE = 1.15  # XCF, from PAD to X, the least MIM that MIM.a and MIM.f allow

PIN_Y = 0.84  # PAD's label, on the routing grid over the first PAD column
PAD_Y, N1_Y, X_Y = 0.80, 1.40, 1.95  # Metal2 of each net along the stack



def build():
    tie = ROW["tie_w"] / 2
    height = ROW["site_h"]
    w_ring = contact_pad()
    enclose, side = KIT["Cnt_c"], KIT["Cnt_a"]
    m1_w, m1_h = landing_half()
    space = device_to_ring()
    vdd_well = snap(height - tie - KIT["NW_e"])  # lowest n-well under the VDD rail's tie
    end_tap = snap(-enclose + KIT["M1_b"] + m1_w)  # a tap beyond a strip's last column

    # STACK GROUP
    # A neighbour's n-well reaches NW.e into the cell above the VSS side, so the ring starts NW.f past it.
    s_ring_x0 = snap(KIT["NW_e"] + KIT["NW_f"])
    s_ring_top = snap(vdd_well - KIT["NW_f"])
    s_inner_top = snap(s_ring_top - w_ring)
    s_y0 = snap(tie + space)
    first_column = next_track(s_ring_x0 + w_ring + space + enclose + side / 2)
    stack_strip = Strip("nmos", False, snap(first_column - enclose - side / 2), s_y0, STACK_W,
                        ["PAD", "N1", "PAD", "N1", "X", "N1", "X"], [("VDD", KIT["Gat_a1"])] * (2 * STACK_FINGERS))
    s_far_m1 = snap(s_inner_top + enclose)  # lowest Metal1 of the ring's upper side
    vdd_tap = (snap(stack_strip.x1 + end_tap), snap(s_far_m1 - KIT["M1_b"] - m1_h))
    s_ring_x1 = snap(max(stack_strip.x1 + space, vdd_tap[0] + m1_w + KIT["M1_b"] - enclose) + w_ring)

    # CELL WIDTH, SET BY THE INVERTERS AND THE RESTORER
    plan = row_plan()
    left = snap(s_ring_x1 + KIT["NW_f"])
    ptap_x0 = snap(left + KIT["NW_f"])
    probe = Ring("ptap", (ptap_x0, plan.ptap_outer[0], ptap_x0 + 1, plan.ptap_outer[1]), "bottom", "VSS")
    _, _, x0 = inverter_place(probe)
    first = x0 + Mos("nmos", x0, 0, MN3_W, MN3_FINGERS, KIT["Gat_a1"], "bottom", "", "", "").length
    _, _, x0 = inverter_place(probe, first)
    second = x0 + Mos("nmos", x0, 0, MN4_W, MN4_FINGERS, KIT["Gat_a1"], "bottom", "", "", "").length
    mpr_x0 = snap(second + device_to_ring())
    mpr_x1 = mpr_x0 + Mos("pmos", mpr_x0, 0, MPR_W, 1, MPR_L, "top", "", "", "").length
    edge = max(edge_ptap_activ(plan.ptap_outer[1]), edge_activ())
    width = snap(mpr_x1 + space + w_ring + edge)
    cell = Cell("rx3v_stk2_1", math.ceil(width / ROW["site_w"] - 1e-9))
    frame(cell)

    # STACK: MN2 and MN1, all gates on VDD with their bar above
    cell.rect("NWell", -KIT["NW_e"], vdd_well, left, plan.nwell[1])
    ring(cell, Ring("ptap", (s_ring_x0, -tie, s_ring_x1, s_ring_top), "bottom", "VSS"))
    bar = (snap(stack_strip.y1 + KIT["Gat_d"]), snap(s_inner_top - KIT["Gat_d"]))
    columns = strip(cell, stack_strip, [(None, bar[1])] * len(stack_strip.gates))
    spans = stack_strip.gate_spans()
    cell.rect("GatPoly", spans[0][0], bar[0], vdd_tap[0] + w_ring / 2, bar[1], "VDD")
    poly_tap(cell, *vdd_tap, "VDD")
    stack(cell, *vdd_tap, "Metal1", "Metal2", "VDD", skip=("Metal1",))
    drop = rail_drop(cell, vdd_tap[0], "top", "VDD")
    cell.rect("Metal2", vdd_tap[0] - KIT["Mn_a"] / 2, vdd_tap[1], vdd_tap[0] + KIT["Mn_a"] / 2, drop, "VDD")

    # each net of the stack's columns joins on its own Metal2
    levels = {"PAD": PAD_Y, "N1": N1_Y, "X": X_Y}
    xs = stack_strip.column_x()
    for net, y in levels.items():
        taken = [xc for xc, n in zip(xs, stack_strip.columns) if n == net]
        for xc in taken:
            stack(cell, xc, y, "Metal1", "Metal2", net)
        cell.rect("Metal2", taken[0], y - KIT["Mn_a"] / 2, taken[-1], y + KIT["Mn_a"] / 2, net)

    # INVERTERS
    ptap, ntap = guard_rings(cell, plan, left=left)
    one = inverter(cell, plan, ptap, ntap, (MN3_FINGERS, MP1_FINGERS), MN3_W, MP1_W, "X", "XB")
    two = inverter(cell, plan, ptap, ntap, (MN4_FINGERS, MP4_FINGERS), MN4_W, MP4_W, "XB", "Y",
                   start=max(one.nmos.x0 + one.nmos.length, one.pmos.x0 + one.pmos.length))

    # X from the stack to the first inverter's gate, XB from its output to the second's
    half = KIT["Mn_a"] / 2
    taken = [xc for xc, n in zip(xs, stack_strip.columns) if n == "X"]
    cell.rect("Metal2", taken[-1], X_Y - half, one.gate_x + half, X_Y + half, "X")
    xb_y = snap((one.gate_y[0] + one.gate_y[1]) / 2 - 0.4)
    cell.rect("Metal2", one.drains[-1] - half, xb_y - half, two.gate_x + half, xb_y + half, "XB")

    # RESTORER
    # MPR shares the second inverter's ring and its gate bar, and its drain
    # returns X to the first inverter's gate on Metal3.
    mpr = Mos("pmos", mpr_x0, snap(plan.pmos_band[1] - MPR_W), MPR_W, 1, MPR_L, "top", "VDD", "X", "XB")
    drains = mos(cell, mpr, cell.height, two.p_bar)
    cell.rect("GatPoly", two.pmos.gates()[-1][1], two.p_bar[0], mpr.gates()[0][0], two.p_bar[1], "XB")
    (drain_x, _), = drains
    drain_y = snap(mpr.y0 + enclose + side / 2)
    stack(cell, drain_x, drain_y, "Metal1", "Metal3", "X")
    stack(cell, one.gate_x, X_Y, "Metal2", "Metal3", "X", skip=("Metal2",))
    m3 = snap(KIT["Mn_a"] / 2 + 0.04)
    cell.rect("Metal3", one.gate_x - m3, X_Y - m3, one.gate_x + m3, drain_y + m3, "X")
    cell.rect("Metal3", one.gate_x - m3, drain_y - m3, drain_x + m3, drain_y + m3, "X")

    # FEED-FORWARD MIM
    # XCF lies over the stack. PAD's via stack lands on its Metal5 from PAD's first column, and its TopMetal1
    # runs right to a Metal5 island over X's last column, at the height of X's Metal2.
    land = landing_side("Metal5")
    pad_x = xs[stack_strip.columns.index("PAD")]
    pad_y = snap(X_Y + land)
    x_x = taken[-1]
    mim_x0 = snap(pad_x - land + KIT["Mim_c"])
    plate, top = mim(cell, mim_x0, snap(X_Y - MIM_SIDE / 2), MIM_SIDE, MIM_SIDE, "X", "PAD")
    if not covers(plate, pad_x, pad_y, land):
        raise LayoutError(f"rx3v_stk2_1: the MIM's Metal5 does not cover PAD's via stack at ({pad_x}, {pad_y})")
    if x_x - land < plate[2] + KIT["Mn_b"]:
        raise LayoutError(f"rx3v_stk2_1: X's Metal5 island at x = {x_x} is closer than Mn.b to the MIM's Metal5")
    stack(cell, pad_x, pad_y, "Metal1", "Metal5", "PAD", skip=("Metal5",))
    cell.rect("TopMetal1", top[0], top[1], snap(x_x + KIT["TV1_a"] / 2 + KIT["TV1_d"]), top[3], "X")
    stack(cell, x_x, X_Y, "Metal2", "TopMetal1", "X", skip=("Metal2", "TopMetal1"))

    # PINS
    cell.pin("PAD", "Metal1", xs[0], PIN_Y, "INPUT")
    cell.pin("Y", "Metal1", two.out_x, ROW["track_y"] * round(two.out_y / ROW["track_y"]), "OUTPUT")
    return cell
