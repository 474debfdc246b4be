import dataclasses

from ..layout import (Cell, LayoutError, Mos, Ring, Strip, contacts_along, landing, landing_half, mos, poly_tap, rail_drop, rails,
                      stack, strip, via1)
from ..rules import EDGE, KIT, ROW, contact_pad, device_to_ring, edge_ptap_activ, snap
from .common import guard_rings, inverter, inverter_place, next_track, row_plan

# SIZES
# Eighteen rows hold the divider's MIM in one column between two TopMetal1 stripes of the block's grid,
# with every device under it. Each device of the schematic is split into fingers whose widths add up
# to its own within 0.5%.
ROWS, SITES = 18, 72
STACK_FINGERS, STACK_W = 4, 1.5  # MN3, MN2, MN1: 6 um each
SELECTOR_W = 1.335  # fingers of MS2A and MS3B (3, 4.005 um) and MPU (9, 12.015 um)
MPU_L = 0.18  # longer than the least, so that MPU leaks less from G3 into T5 when hot
SINGLE_W = 1.0  # MS2B, MSMA, MSMB, MS3A
UPPER_W, LOWER_W, DIVIDER_L = 0.7, 0.26, 1.0  # MD6B and MD6A; MD4 to MD1
MD5_FINGERS, MD5_W = 2, 1.0
MN4_FINGERS, MN4_W = 10, 0.40  # 4.0 um
MP1_FINGERS, MP1_W = 2, 0.60  # 1.2 um
MN5_FINGERS, MN5_W = 3, 0.335  # 1.005 um
MP5_FINGERS, MP5_W = 3, 0.665  # 1.995 um
MPR_W, MPR_L = 0.30, 0.50

# PLAN
# Devices sit in bands between the rails, none within SIDE of either side so that every neighbour's
# wells and implants reach only empty ground. Every net joins on its own vertical Metal4 trunk, and
# reaches it on a Metal3 track of its band.
SIDE = 2.1
EDGE_TIE = 1.20  # the ties under inner VSS rails, from each side
TRACKS = (2, 3, 4, 5, 6, 7)  # tracks of a band, in 0.42 um steps from its lower rail
TRUNKS = ("PAD", "T6", "T5", "T4", "G3", "M", "T3", "G2", "T2", "T1", "X", "VDD", "VSS")
TRUNK_X0 = 25.20
ISLAND_X = 32.67  # TopVia1 of every top plate, on its own Metal5 island right of the plates
ISOLATION_RING = 1.05  # NWell ring of the kit's isolbox
ISOLATION_REACH = 1.70  # isolbox outline past its ptap1 ring: nmosi.b through the nBuLay's 0.4 um inset, and margin
NBULAY_INSET = 0.40  # the kit's isolbox draws nBuLay this far inside its NWell ring
ISOLATION_GAP = 2.50  # between isolboxes of different nets: NBL.c between their nBuLays
WELL_GAP = 1.85  # between n-wells of different nets: NW.b1, and NBL.d to an isolbox's nBuLay

# MIM COLUMN
MIM_X0, MIM_X1 = 1.10, 31.46
PLATE_INSET = 0.50  # TopMetal1 plate inside its MIM
SAME_PLATE_GAP = 0.65  # MIMs on one Metal5 plate: their TopMetal1 plates keep TM1.b
PLATE_GAP = 1.80  # MIMs on separate plates: Metal5 keeps Mn.f between wide plates
SHELF_H = 3.0
VMIM_PITCH = 1.26

# (name, top net, bottom net, area um2), bottom to top; a shelf holds several side by side
COLUMN = [
    [("XC1", "VSS", "T1", 14.1 * 14.1)],
    [("XC2", "T2", "T1", 14.1 * 14.1)],
    [("XC3", "T2", "T3", 14.1 * 14.1)],
    [("XC4", "T4", "T3", 14.1 * 14.1)],
    [("XC5", "T4", "T5", 21.5 * 21.5)],
    [("XC6", "PAD", "T5", 14.1 * 14.1)],
    [("XC6A", "PAD", "T6", 4.47 * 4.47), ("XC6B", "T5", "T6", 4.47 * 4.47)],
    [("XCG3", "PAD", "G3", 16.65), ("XCG2", "T3", "G2", 2.89 * 2.89)],
]


def band_y(band):
    return snap(band * ROW["site_h"])


def rail_net(y):
    return "VSS" if round(y / ROW["site_h"]) % 2 == 0 else "VDD"


@dataclasses.dataclass
class Terminal:
    band: int
    net: str
    x: float
    y: float
    on: str = "Metal1"  # the metal already drawn at (x, y)


class Router:
    """Joins terminals to their nets' trunks: Metal2 up or down to a Metal3 track of the band, then along it.

    VDD and VSS terminals go to the nearest rail of their net instead.
    """

    def __init__(self, cell):
        self.cell = cell
        self.trunk_x = {net: snap(TRUNK_X0 + i * ROW["track_x"]) for i, net in enumerate(TRUNKS)}
        self.terminals = []
        self.segments = {}  # (band, track): [(x0, x1, net)]
        self.trunk_y = {net: [] for net in TRUNKS}

    def add(self, band, net, x, y, on="Metal1"):
        self.terminals.append(Terminal(band, net, snap(x), snap(y), on))

    def free(self, band, track, x0, x1, net):
        return all(n == net or b1 + 0.5 < x0 or x1 + 0.5 < b0 for b0, b1, n in self.segments.get((band, track), []))

    def track(self, band, net, x0, x1, allowed=TRACKS):
        for j in allowed:
            if any(n == net for *_, n in self.segments.get((band, j), [])) and self.free(band, j, x0, x1, net):
                return j
        for j in allowed:
            if self.free(band, j, x0, x1, net):
                return j
        raise LayoutError(f"{self.cell.name}: no free Metal3 track for {net} in band {band}")

    def claim(self, band, j, x0, x1, net):
        self.segments.setdefault((band, j), []).append((x0, x1, net))
        y = snap(band_y(band) + j * ROW["track_y"])
        self.trunk_y[net].append(y)
        return y

    def route(self):
        cell = self.cell
        by_net = {}
        for t in self.terminals:
            by_net.setdefault((t.band, t.net), []).append(t)
        for (band, net), group in sorted(by_net.items()):
            if net in ("VDD", "VSS"):
                for t in group:
                    low, high = band_y(band), band_y(band + 1)
                    rail = low if rail_net(low) == net else high
                    self.riser(t, rail)
                    via1(cell, t.x, rail, net)
                continue
            x0, x1 = min(t.x for t in group), self.trunk_x[net]
            j = self.track(band, net, x0, x1)
            y = self.claim(band, j, x0, x1, net)
            for t in group:
                self.riser(t, y)
                self.via(2, t.x, y, net)
            self.wire3(x0, x1, y, net)
            self.via(3, x1, y, net)

    def riser(self, t, y):
        """Metal2 from a terminal to y, with a Via1 where the terminal is Metal1; at least Mn.d in area."""
        cell, half = self.cell, KIT["Mn_a"] / 2
        if t.on == "Metal1":
            via1(cell, t.x, t.y, t.net)
        low, high = sorted((t.y, y))
        reach = KIT["Vn_a"] / 2 + KIT["Vn_c1"]
        low, high = low - reach, high + reach
        least = KIT["Mn_d"] / KIT["Mn_a"]
        if high - low < least:
            grow = snap((least - (high - low)) / 2)
            low, high = low - grow, high + grow
        cell.rect("Metal2", t.x - half, snap(low), t.x + half, snap(high), t.net)

    def via(self, level, x, y, net):
        half = KIT["Vn_a"] / 2
        self.cell.rect(f"Via{level}", x - half, y - half, x + half, y + half, net)

    def drop(self, x, y, net):
        """From Metal5 at (x, y) down to Metal3 on a claimed track, and along it to the net's trunk."""
        self.via(4, x, y, net)
        landing(self.cell, "Metal4", x, y, net)
        self.via(3, x, y, net)
        self.wire3(self.trunk_x[net], x, y, net)
        self.via(3, self.trunk_x[net], y, net)

    def wire3(self, x0, x1, y, net):
        x0, x1 = sorted((x0, x1))
        reach = KIT["Vn_a"] / 2 + KIT["Vn_c1"]
        half = KIT["Mn_a"] / 2
        self.cell.rect("Metal3", snap(x0 - reach), y - half, snap(x1 + reach), y + half, net)

    def trunks(self, plates):
        """Each net's Metal4 trunk over its tracks, Via4 into its bottom plates, and VDD and VSS onto every rail of theirs."""
        cell, half = self.cell, KIT["Mn_a"] / 2
        for net, (_, y0, _, y1) in plates:
            x = self.trunk_x[net]
            y = snap((y0 + y1) / 2)
            self.via(4, x, y, net)
            self.trunk_y[net].append(y)
        for net in ("VDD", "VSS"):
            x = self.trunk_x[net]
            for k in range(ROWS + 1):
                y = band_y(k)
                if rail_net(y) != net:
                    continue
                # no via on an edge rail, which the next row's cell shares; a stub off it instead
                if k in (0, ROWS):
                    y = rail_drop(cell, x, "bottom" if k == 0 else "top", net)
                    stack(cell, x, y, "Metal2", "Metal3", net, skip=("Metal2",))
                else:
                    stack(cell, x, y, "Metal1", "Metal3", net, skip=("Metal1",))
                self.via(3, x, y, net)
                self.trunk_y[net].append(y)
        reach = KIT["Vn_a"] / 2 + KIT["Vn_c1"]
        for net, ys in self.trunk_y.items():
            if len(ys) < 2:
                raise LayoutError(f"{cell.name}: the trunk of {net} joins {len(ys)} point")
            x = self.trunk_x[net]
            cell.rect("Metal4", x - half, snap(min(ys) - reach), x + half, snap(max(ys) + reach), net)


# DEVICES
def closed_ring(cell, kind, box, net, metal=None):
    """A closed tie ring of Activ, contacted all round; a ptap1 ring carries pSD.

    metal, when given, lists the (y0, y1) spans where the ring may carry Metal1 and contacts,
    so that none lies under a rail that crosses it.
    """
    w, enclose, side, cap = contact_pad(), KIT["Cnt_c"], KIT["Cnt_a"], KIT["M1_c1"]
    x0, y0, x1, y1 = box
    for r in ((x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1), (x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1)):
        cell.rect("Activ", *r, f"{net}_ring")
    if kind == "ptap":
        grow = KIT["pSD_c1"]
        for r in ((x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1), (x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1)):
            cell.rect("pSD", r[0] - grow, r[1] - grow, r[2] + grow, r[3] + grow)
    spans = metal or [(y0, y1)]

    # legs
    for low, high in spans:
        a, b = snap(max(low, y0 + enclose)), snap(min(high, y1 - enclose))
        if b - a < side + 2 * cap:
            continue
        for lx in (x0 + enclose, x1 - w + enclose):
            cell.rect("Metal1", lx, a, lx + side, b, net)
            contacts_along(cell, lx, lx + side, a + cap, b - cap, net)

    # far sides, where a span holds them
    clear = enclose + side + KIT["Cnt_b"]
    for fy in (y0, y1 - w):
        if any(low <= fy and fy + w <= high for low, high in spans):
            cell.rect("Metal1", x0 + enclose - cap, fy + enclose, x1 - enclose + cap, fy + enclose + side, net)
            contacts_along(cell, x0 + clear, x1 - clear, fy + enclose, fy + enclose + side, net)


def strip_plan(specs, x0, y0):
    """Strips left to right from x0, each followed by its gate pad; returns [(Strip, pad x)] and the inner right edge."""
    x, placed = x0, []
    for columns, gate, l, w in specs:
        s = Strip("nmos", False, snap(x), y0, w, list(columns), [(gate, l)] * (len(columns) - 1))
        pad_x = snap(s.x1 + device_to_ring())
        placed.append((s, pad_x))
        x = snap(pad_x + device_to_ring())
    pad_x = placed[-1][1]
    right = snap(pad_x + max(contact_pad() / 2 + KIT["Gat_d"], landing_half()[0] + KIT["M1_b"] - KIT["Cnt_c"]))
    return placed, right


def place_strips(cell, router, band, kind, inner, specs):
    """Strips in a ring's inner box, each with its gates joined by a poly bar above and a gate pad right of it.

    specs: (columns, gate net, l, finger w).
    """
    y0 = snap(inner[1] + device_to_ring())
    planned, right = strip_plan(specs, snap(inner[0] + device_to_ring()), y0)
    if right > inner[2] + 1e-9:
        raise LayoutError(f"{cell.name}: strips reach {right} past their ring at {inner[2]}")
    top = inner[3]
    for (s, pad_x), (columns, gate, l, w) in zip(planned, specs):
        s.kind = kind
        bar = (snap(s.y1 + KIT["Gat_d"]), snap(top - KIT["Gat_d"]))
        if bar[1] - bar[0] < contact_pad() - 1e-9:
            raise LayoutError(f"{cell.name}: no room for the gate bar of a {w} um strip")
        strip(cell, s, [(None, bar[1])] * len(s.gates))
        pad_y = snap(min((bar[0] + bar[1]) / 2, top + KIT["Cnt_c"] - KIT["M1_b"] - landing_half()[1]))
        cell.rect("GatPoly", s.gate_spans()[0][0], bar[0], pad_x + contact_pad() / 2, bar[1], gate)
        poly_tap(cell, pad_x, pad_y, gate)
        router.add(band, gate, pad_x, pad_y)
        middle = snap((s.y0 + s.y1) / 2)
        for net, xc in zip(s.columns, s.column_x()):
            router.add(band, net, xc, middle)
    if kind == "pmos":
        first, last = planned[0][0], planned[-1][0]
        around = KIT["pSD_i"]
        cell.rect("pSD", first.x0 - KIT["pSD_c"], y0 - around, last.x1 + KIT["pSD_c"],
                  max(s.y1 for s, _ in planned) + around)


def strips_width(specs):
    """Inner width of a ring that holds these strips."""
    start = device_to_ring()
    _, right = strip_plan(specs, start, 0.0)
    return right


def pmos_group(cell, router, band, x0, well, specs):
    """PMOS strips in one n-well on net well, inside a closed ntap1 ring on that net. Returns the n-well's right edge."""
    y_b = band_y(band)
    w = contact_pad()
    outer = (x0, snap(y_b + 0.40), snap(x0 + strips_width(specs) + 2 * w), snap(y_b + ROW["site_h"] - 0.40))
    inner = (outer[0] + w, outer[1] + w, outer[2] - w, outer[3] - w)
    closed_ring(cell, "ntap", outer, well)
    router.add(band, well, outer[0] + w / 2, snap((outer[1] + outer[3]) / 2))
    place_strips(cell, router, band, "pmos", inner, specs)
    reach = KIT["NW_e"]
    cell.rect("NWell", outer[0] - reach, outer[1] - reach, outer[2] + reach, outer[3] + reach)
    return snap(outer[2] + reach)


def divider(cell, router, band, x0, well, drain, width):
    """A diode-connected PMOS of the given width in its own n-well on its source, inside a closed ntap1 ring.

    A channel narrower than a contact widens to a contacted pad at each end, 0.07 um (Gat.d) clear of the gate, as
    the kit's PCell draws it; a wider one holds the pads within it. Returns the n-well's right edge.
    """
    y_b = band_y(band)
    w, side, enclose = contact_pad(), KIT["Cnt_a"], KIT["Cnt_c"]
    space = device_to_ring()
    length = snap(2 * w + 2 * KIT["Gat_d"] + DIVIDER_L)
    # a channel wider than a contact lowers the ring's bottom by the difference
    below = snap(max(0.0, width - w))
    outer = (x0, snap(y_b + 0.95 - below), snap(x0 + 2 * w + 2 * space + length), snap(y_b + 2.95))
    inner = (outer[0] + w, outer[1] + w, outer[2] - w, outer[3] - w)
    closed_ring(cell, "ntap", outer, well)
    router.add(band, well, outer[0] + w / 2, snap((outer[1] + outer[3]) / 2))

    # diffusion
    ax = snap(inner[0] + space)
    half = width / 2
    yc = snap(inner[1] + space + max(w / 2, half))
    cell.rect("Activ", ax, yc - w / 2, ax + w, yc + w / 2)
    cell.rect("Activ", ax + length - w, yc - w / 2, ax + length, yc + w / 2)
    cell.rect("Activ", ax, yc - half, ax + length, yc + half)
    cell.rect("pSD", ax - KIT["pSD_c"], yc - half - KIT["pSD_i"], ax + length + KIT["pSD_c"], yc + half + KIT["pSD_i"])

    # gate up to its pad
    gx0 = snap(ax + w + KIT["Gat_d"])
    gx1 = snap(gx0 + DIVIDER_L)
    pad_y0 = snap(yc + max(w / 2, half) + KIT["Gat_d"])
    cell.rect("GatPoly", gx0, yc - half - KIT["Gat_c"], gx1, pad_y0 + w, drain)
    gxc = snap((gx0 + gx1) / 2)
    gyc = snap(pad_y0 + w / 2)
    cell.rect("Cont", gxc - side / 2, gyc - side / 2, gxc + side / 2, gyc + side / 2, drain)
    landing(cell, "Metal1", gxc, gyc, drain)
    if inner[3] < pad_y0 + w + KIT["Gat_d"] or inner[3] - KIT["Cnt_c"] < gyc + landing_half()[1] + KIT["M1_b"] - enclose:
        raise LayoutError(f"{cell.name}: the divider's gate pad does not fit its ring")

    # source and drain pads
    for xc, net in ((snap(ax + w / 2), well), (snap(ax + length - w / 2), drain)):
        cell.rect("Cont", xc - side / 2, yc - side / 2, xc + side / 2, yc + side / 2, net)
        landing(cell, "Metal1", xc, yc, net)
        router.add(band, net, xc, yc)
    router.add(band, drain, gxc, gyc)
    reach = KIT["NW_e"]
    cell.rect("NWell", outer[0] - reach, outer[1] - reach, outer[2] + reach, outer[3] + reach)
    return snap(outer[2] + reach)


def isolated_nmos(cell, router, band, x0, ring_net, source, drain, gate):
    """An sg13_lv NMOS in the kit's isolbox: a ptap1 ring on its source inside an isolated p-well, whose
    nBuLay and NWell ring sit on ring_net. The NWell ring crosses both rails of the band, so its Metal1
    and contacts lie only between them. Returns the isolbox's outline."""
    y_b = band_y(band)
    w = contact_pad()
    columns = [source if i % 2 == 0 else drain for i in range(STACK_FINGERS + 1)]
    specs = [(columns, gate, KIT["Gat_a1"], STACK_W)]
    ptap = (snap(x0 + ISOLATION_REACH), snap(y_b + 0.40), 0.0, snap(y_b + ROW["site_h"] - 0.40))
    ptap = (ptap[0], ptap[1], snap(ptap[0] + strips_width(specs) + 2 * w), ptap[3])
    if STACK_W + device_to_ring() + contact_pad() + 2 * KIT["Gat_d"] > ptap[3] - ptap[1] - 2 * w + 1e-9:
        raise LayoutError(f"{cell.name}: the stack device does not fit its band")
    inner = (ptap[0] + w, ptap[1] + w, ptap[2] - w, ptap[3] - w)
    closed_ring(cell, "ptap", ptap, source)
    router.add(band, source, ptap[0] + w / 2, snap((ptap[1] + ptap[3]) / 2))
    place_strips(cell, router, band, "nmos", inner, specs)

    # isolbox
    box = (snap(ptap[0] - ISOLATION_REACH), snap(ptap[1] - ISOLATION_REACH),
           snap(ptap[2] + ISOLATION_REACH), snap(ptap[3] + ISOLATION_REACH))
    ring_w = ISOLATION_RING
    for layer in ("NWell", "Recog.diode"):
        cell.rect(layer, box[0], box[1], box[2], box[1] + ring_w)
        cell.rect(layer, box[0], box[3] - ring_w, box[2], box[3])
        cell.rect(layer, box[0], box[1] + ring_w, box[0] + ring_w, box[3] - ring_w)
        cell.rect(layer, box[2] - ring_w, box[1] + ring_w, box[2], box[3] - ring_w)
    cell.rect("nBuLay", box[0] + NBULAY_INSET, box[1] + NBULAY_INSET, box[2] - NBULAY_INSET, box[3] - NBULAY_INSET)
    tie = KIT["NW_e"]
    ntap = (snap(box[0] + tie), snap(box[1] + tie), snap(box[2] - tie), snap(box[3] - tie))
    half = ROW["rail_w"] / 2 + KIT["M1_b"]
    spans = [(ntap[1], y_b - half), (y_b + half, y_b + ROW["site_h"] - half), (y_b + ROW["site_h"] + half, ntap[3])]
    closed_ring(cell, "ntap", ntap, ring_net, metal=spans)
    cell.mark("isolbox", snap((box[0] + box[2]) / 2), snap(box[1] + ring_w / 2))
    router.add(band, ring_net, ntap[0] + w / 2, snap(y_b + ROW["site_h"] / 2))
    return box


# MIM
def mim_column(cell, router):
    """The divider's capacitors in one column, each MIM as wide as the column or sharing a shelf.

    Returns the MIMs as {name: (x0, y0, x1, y1)}."""
    width = snap(MIM_X1 - MIM_X0)
    y = 1.0
    placed, previous_bottoms = {}, None
    for shelf in COLUMN:
        bottoms = {bottom for *_, bottom, _ in shelf}
        if previous_bottoms is not None:
            y += SAME_PLATE_GAP if bottoms == previous_bottoms and len(shelf) == 1 else PLATE_GAP
        if len(shelf) == 1:
            name, top, bottom, area = shelf[0]
            h = snap(area / width)
            placed[name] = (MIM_X0, snap(y), MIM_X1, snap(y + h))
            y = snap(y + h)
        else:
            x, last = MIM_X0, None
            for name, top, bottom, area in shelf:
                if last is not None:
                    x = snap(x + (SAME_PLATE_GAP if bottom == last else PLATE_GAP))
                w = snap(area / SHELF_H)
                placed[name] = (x, snap(y), snap(x + w), snap(y + SHELF_H))
                x, last = snap(x + w), bottom
            y = snap(y + SHELF_H)
        previous_bottoms = bottoms
    if y + KIT["Mim_c"] > cell.height - 0.3:
        raise LayoutError(f"{cell.name}: the MIM column reaches {y} um of {cell.height}")
    return placed


def draw_mims(cell, router, placed):
    nets = {name: (top, bottom) for shelf in COLUMN for name, top, bottom, _ in shelf}
    enclose = KIT["Mim_c"]
    cut = KIT["TV1_a"]

    # MIM, Vmim and the TopMetal1 over each
    tops = {}
    for name, box in placed.items():
        x0, y0, x1, y1 = box
        cell.rect("MIM", *box)
        inset = snap(PLATE_INSET + KIT["TV1_d"])
        nx = int((x1 - x0 - 2 * inset - cut) / VMIM_PITCH + 1e-6) + 1
        ny = int((y1 - y0 - 2 * inset - cut) / VMIM_PITCH + 1e-6) + 1
        fx = snap(x0 + (x1 - x0 - (nx - 1) * VMIM_PITCH - cut) / 2)
        fy = snap(y0 + (y1 - y0 - (ny - 1) * VMIM_PITCH - cut) / 2)
        top = nets[name][0]
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(fx + i * VMIM_PITCH), snap(fy + j * VMIM_PITCH)
                cell.rect("Vmim", cx, cy, cx + cut, cy + cut, top)
        tops[name] = (snap(x0 + PLATE_INSET), snap(y0 + PLATE_INSET), snap(x1 - PLATE_INSET), snap(y1 - PLATE_INSET))
        cell.rect("TopMetal1", *tops[name], top)

    # Metal5 plates, one for each run of MIMs on one bottom net
    plates = []
    for shelf in COLUMN:
        groups = {}
        for name, top, bottom, _ in shelf:
            groups.setdefault(bottom, []).append(placed[name])
        for bottom, boxes in groups.items():
            box = (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
            if plates and plates[-1][0] == bottom and len(shelf) == 1:
                last = plates[-1][1]
                box = (min(box[0], last[0]), min(box[1], last[1]), max(box[2], last[2]), max(box[3], last[3]))
                plates[-1] = (bottom, box)
            else:
                plates.append((bottom, box))
    for bottom, box in plates:
        cell.rect("Metal5", box[0] - enclose, box[1] - enclose, box[2] + enclose, box[3] + enclose, bottom)

    # TopMetal1 joined between neighbours of one top net, straight up or down
    names = [name for shelf in COLUMN for name, *_ in shelf]
    for a in names:
        for b in names:
            ta, tb = tops[a], tops[b]
            if a >= b or nets[a][0] != nets[b][0]:
                continue
            x0, x1 = max(ta[0], tb[0]), min(ta[2], tb[2])
            if x1 - x0 < KIT["TM1_a"]:
                continue
            low, high = sorted((ta, tb), key=lambda t: t[1])
            if high[1] - low[3] > PLATE_GAP + 2 * PLATE_INSET + 0.1:
                continue
            cell.rect("TopMetal1", x0, low[3] - 0.01, x1, high[1] + 0.01, nets[a][0])

    # one island for each top net, on the rightmost TopMetal1 of a shelf; a shelf's tab may reach past its
    # plate, because its neighbours above and below lie a whole PLATE_GAP away
    done = set()
    half_tm = snap(KIT["TM1_a"] / 2)
    island = snap(KIT["TV1_a"] / 2 + KIT["TV1_c"])
    for shelf in COLUMN:
        name, top = shelf[-1][0], shelf[-1][1]
        if top in done:
            continue
        box = tops[name]
        reach = 0.0 if len(shelf) == 1 else 1.0
        y = island_track(router, top, box[1] + half_tm - reach, box[3] - half_tm + reach)
        cell.rect("TopMetal1", box[0], y - half_tm, snap(ISLAND_X + KIT["TV1_a"] / 2 + KIT["TV1_d"]), y + half_tm, top)
        cell.rect("TopVia1", ISLAND_X - cut / 2, y - cut / 2, ISLAND_X + cut / 2, y + cut / 2, top)
        cell.rect("Metal5", ISLAND_X - island, y - island, ISLAND_X + island, y + island, top)
        router.drop(ISLAND_X, y, top)
        done.add(top)
    # a plate that no trunk passes under is reached on Metal3, as an island is
    direct = []
    for bottom, box in plates:
        x = router.trunk_x[bottom]
        if box[0] - enclose < x < box[2] + enclose:
            direct.append((bottom, box))
            continue
        xp = snap(box[2] + enclose - 0.5)
        router.drop(xp, island_track(router, bottom, box[1], box[3], xp), bottom)
    missing = {nets[n][0] for n in names} - done
    if missing:
        raise LayoutError(f"{cell.name}: no island for the top plates of {', '.join(sorted(missing))}")
    return direct


def island_track(router, net, low, high, x=ISLAND_X):
    """A free Metal3 track between low and high, from the net's trunk to x (default: the island column)."""
    x0, x1 = sorted((router.trunk_x[net], x))
    for band in range(1, ROWS):
        for j in TRACKS:
            y = snap(band_y(band) + j * ROW["track_y"])
            if low <= y <= high and router.free(band, j, x0, x1, net):
                return router.claim(band, j, x0, x1, net)
    raise LayoutError(f"no Metal3 track for the island of {net} between {low} and {high}")


# OUTPUT STAGE
def output_stage(name, width):
    """Restorer and the two inverters in band 0, in ptap1 and ntap1 rings, drawn on a one-row cell."""
    row = Cell(name, width / ROW["site_w"])
    plan = row_plan()
    probe = Ring("ptap", (edge_ptap_activ(plan.ptap_outer[1]), plan.ptap_outer[0], 1, plan.ptap_outer[1]), "bottom", "VSS")
    _, _, x0 = inverter_place(probe)
    first = x0 + Mos("nmos", x0, 0, MN4_W, MN4_FINGERS, KIT["Gat_a1"], "bottom", "", "", "").length
    _, _, x0 = inverter_place(probe, first)
    second = x0 + Mos("nmos", x0, 0, MP5_W, MP5_FINGERS, KIT["Gat_a1"], "bottom", "", "", "").length
    mpr_x0 = snap(second + device_to_ring())
    mpr_x1 = mpr_x0 + Mos("pmos", mpr_x0, 0, MPR_W, 1, MPR_L, "top", "", "", "").length
    right = snap(mpr_x1 + device_to_ring() + contact_pad() + KIT["NW_e"])
    ptap, ntap = guard_rings(row, plan, right=right)
    row.rect("NWell", right - 0.01, plan.nwell[0], width + KIT["NW_e"], plan.nwell[1])
    one = inverter(row, plan, ptap, ntap, (MN4_FINGERS, MP1_FINGERS), MN4_W, MP1_W, "X", "XB")
    two = inverter(row, plan, ptap, ntap, (MN5_FINGERS, MP5_FINGERS), MN5_W, MP5_W, "XB", "Y",
                   start=max(one.nmos.x0 + one.nmos.length, one.pmos.x0 + one.pmos.length))
    half = KIT["Mn_a"] / 2
    xb_y = snap((one.gate_y[0] + one.gate_y[1]) / 2 - 0.4)
    row.rect("Metal2", one.drains[-1] - half, xb_y - half, two.gate_x + half, xb_y + half, "XB")

    # restorer
    mpr = Mos("pmos", mpr_x0, snap(plan.pmos_band[1] - MPR_W), MPR_W, 1, MPR_L, "top", "VDD", "X", "XB")
    drains = mos(row, mpr, row.height, two.p_bar)
    row.rect("GatPoly", two.pmos.gates()[-1][1], two.p_bar[0], mpr.gates()[0][0], two.p_bar[1], "XB")
    (drain_x, _), = drains
    drain_y = snap(mpr.y0 + KIT["Cnt_c"] + KIT["Cnt_a"] / 2)
    return row, one, two, (drain_x, drain_y), right


def edge_ties(cell):
    """Short ptap1 ties under each inner VSS rail at both sides, so that a narrow kit cell between two of these
    keeps its tie's pSD joined to ours (pSD.k); they stop far enough in that no nBuLay comes within NBL.f."""
    side, tie = KIT["Cnt_a"], ROW["tie_w"] / 2
    reach, grow = EDGE_TIE, KIT["pSD_c1"]
    for k in range(2, ROWS, 2):
        y = band_y(k)
        for x0, x1 in ((0.0, reach), (cell.width - reach, cell.width)):
            cell.rect("Activ", x0, y - tie, x1, y + tie, "VSS_ring")
            cell.rect("pSD", x0 - (EDGE["tie_psd"] if x0 == 0 else grow), y - tie - grow,
                      x1 + (EDGE["tie_psd"] if x1 == cell.width else grow), y + tie + grow)
            x = snap(x0 + ROW["track_x0"] - side / 2)
            while x + side <= x1 - KIT["Cnt_c"] + 1e-6:
                cell.rect("Cont", x, y - side / 2, x + side, y + side / 2, "VSS")
                x = snap(x + ROW["site_w"])


def build():
    name = "rx3v_stk3_1"
    cell = Cell(name, SITES, rows=ROWS)
    rails(cell)
    edge_ties(cell)
    router = Router(cell)

    # BAND 0: OUTPUT STAGE
    row, one, two, (drain_x, drain_y), right = output_stage(name, cell.width)
    for shape in row.shapes:
        if shape.layer != "prBoundary":
            cell.shapes.append(shape)
    stack(cell, drain_x, drain_y, "Metal1", "Metal3", "X")
    x_y = snap((one.gate_y[0] + one.gate_y[1]) / 2)
    stack(cell, one.gate_x, x_y, "Metal2", "Metal3", "X", skip=("Metal2",))
    m3 = snap(KIT["Mn_a"] / 2 + 0.04)
    cell.rect("Metal3", one.gate_x - m3, min(x_y, drain_y) - m3, one.gate_x + m3, max(x_y, drain_y) + m3, "X")
    router.wire3(one.gate_x, router.trunk_x["X"], drain_y, "X")
    router.via(3, router.trunk_x["X"], drain_y, "X")
    router.trunk_y["X"].append(drain_y)

    # PAD pin on the routing grid right of the output stage, on Metal3 to its trunk
    pad_x = next_track(right + 1.0)
    pad_y = snap(ROW["track_y"] * round((drain_y - 0.84) / ROW["track_y"]))
    half_w, half_h = landing_half()
    cell.rect("Metal1", pad_x - half_w, pad_y - 0.21, pad_x + half_w, pad_y + 0.21, "PAD")
    stack(cell, pad_x, pad_y, "Metal1", "Metal3", "PAD", skip=("Metal1",))
    router.wire3(pad_x, router.trunk_x["PAD"], pad_y, "PAD")
    router.via(3, router.trunk_x["PAD"], pad_y, "PAD")
    router.trunk_y["PAD"].append(pad_y)
    cell.pin("PAD", "Metal1", pad_x, pad_y, "INPUT")
    cell.pin("Y", "Metal1", two.out_x, ROW["track_y"] * round(two.out_y / ROW["track_y"]), "OUTPUT")

    # BAND 2: MN1 AND MN2
    box = isolated_nmos(cell, router, 2, SIDE, "X", "X", "T2", "VDD")
    isolated_nmos(cell, router, 2, snap(box[2] + ISOLATION_GAP), "G2", "T2", "T4", "G2")

    # BAND 5: MN3 AND THE G3 SELECTORS
    box = isolated_nmos(cell, router, 5, SIDE, "G3", "T4", "PAD", "G3")
    g3 = [(("M", "G3"), "T5", KIT["Gat_a1"], SINGLE_W),  # MS3A
          (("T5", "G3") * 2, "M", KIT["Gat_a1"], SELECTOR_W),  # MS3B
          (("T5", "G3") * 5, "G3", MPU_L, SELECTOR_W)]  # MPU
    pmos_group(cell, router, 5, snap(box[2] + ISOLATION_GAP), "G3", g3)

    # BAND 8: G2 AND M SELECTORS
    g2 = [(("VDD", "G2", "VDD", "G2"), "T2", KIT["Gat_a1"], SELECTOR_W), (("T2", "G2"), "VDD", KIT["Gat_a1"], SINGLE_W)]
    edge = pmos_group(cell, router, 8, snap(SIDE + KIT["NW_e"]), "G2", g2)
    m = [(("G2", "M"), "T4", KIT["Gat_a1"], SINGLE_W), (("T4", "M"), "G2", KIT["Gat_a1"], SINGLE_W)]
    pmos_group(cell, router, 8, snap(edge + WELL_GAP + KIT["NW_e"]), "M", m)

    # BANDS 11 AND 14: DIVIDER
    edge = SIDE
    for well, drain, width in (("PAD", "T6", UPPER_W), ("T6", "T5", UPPER_W), ("T5", "T4", None), ("T4", "T3", LOWER_W)):
        x0 = snap(edge + KIT["NW_e"]) if edge == SIDE else snap(edge + WELL_GAP + KIT["NW_e"])
        if well == "T5":
            edge = pmos_group(cell, router, 11, x0, "T5", [(("T5", "T4", "T5"), "T4", KIT["Gat_a1"], MD5_W)])
        else:
            edge = divider(cell, router, 11, x0, well, drain, width)
    edge = SIDE
    for well, drain in (("T3", "T2"), ("T2", "T1"), ("T1", "VSS")):
        x0 = snap(edge + KIT["NW_e"]) if edge == SIDE else snap(edge + WELL_GAP + KIT["NW_e"])
        edge = divider(cell, router, 14, x0, well, drain, LOWER_W)

    # WIRING AND MIM
    router.route()
    placed = mim_column(cell, router)
    plates = draw_mims(cell, router, placed)
    router.trunks(plates)
    cell.mims = placed
    return cell
