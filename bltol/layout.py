import dataclasses

import gdstk

from .rules import EDGE, KIT, ROW, contact_pad, snap

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 4),
    "Recog.diode": (99, 31),
}
TEXT = (63, 0)  # device marks, such as the kit's isolbox text
ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
# each cut layer between two metals, in order up the stack
CUTS = (("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
        ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"))


class LayoutError(ValueError):
    pass


@dataclasses.dataclass
class Shape:
    layer: str
    box: tuple
    net: str = ""


class Cell:
    """A row cell drawn as rectangles, each on a layer and, for metal, a net."""

    def __init__(self, name, sites, rows=1):
        self.name = name
        self.width = snap(sites * ROW["site_w"])
        self.height = snap(rows * ROW["site_h"])
        self.shapes = []
        self.pins = {}  # net: (layer, x, y) of its label
        self.direction = {}
        self.marks = []  # (text, x, y) on the kit's TEXT layer

    def rect(self, layer, x0, y0, x1, y1, net=""):
        if layer not in LAYERS:
            raise LayoutError(f"{self.name}: unknown layer {layer}")
        box = tuple(round(v, 4) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        if box[0] == box[2] or box[1] == box[3]:
            raise LayoutError(f"{self.name}: empty {layer} rectangle at {box}")
        grid = KIT["grid"]
        for v in box:
            if abs(round(v / grid) * grid - v) > 1e-6:
                raise LayoutError(f"{self.name}: {layer} edge {v} is off the {grid} um grid")
        self.shapes.append(Shape(layer, box, net))
        return box

    def pin(self, net, layer, x, y, direction):
        self.pins[net] = (layer, round(x, 4), round(y, 4))
        self.direction[net] = direction

    def mark(self, text, x, y):
        self.marks.append((text, round(x, 4), round(y, 4)))

    def gds(self):
        cell = gdstk.Cell(self.name)
        for text, x, y in self.marks:
            cell.add(gdstk.Label(text, (x, y), layer=TEXT[0], texttype=TEXT[1]))
        for shape in self.shapes:
            layer, datatype = LAYERS[shape.layer]
            x0, y0, x1, y1 = shape.box
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        for net, (layer, x, y) in self.pins.items():
            for shape in self.shapes:
                x0, y0, x1, y1 = shape.box
                if shape.layer == layer and shape.net == net and x0 <= x <= x1 and y0 <= y <= y1:
                    number, _ = LAYERS[layer + ".pin"]
                    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=LAYERS[layer + ".pin"][1]))
                    break
            else:
                raise LayoutError(f"{self.name}: label {net} is on no {layer} shape of its net")
            text_layer, text_type = LAYERS[layer + ".text"]
            cell.add(gdstk.Label(net, (x, y), layer=text_layer, texttype=text_type))
        return cell


# CONTACTS
def contacts_along(cell, x0, x1, y0, y1, net=""):
    """As many contacts as fit in a box, spaced evenly; the box is the contact zone."""
    side, space = KIT["Cnt_a"], KIT["Cnt_b"]
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length + space + 1e-6) // (side + space))
    if count < 1:
        raise LayoutError(f"{cell.name}: no room for a contact in {x0, y0, x1, y1}")
    pitch = (length - side) / (count - 1) if count > 1 else 0.0
    placed = []
    for i in range(count):
        start = (x0 if along_x else y0) + (i * pitch if count > 1 else (length - side) / 2)
        start = round(round(start / KIT["grid"]) * KIT["grid"], 4)
        if along_x:
            placed.append(cell.rect("Cont", start, y0, start + side, y0 + side, net))
        else:
            placed.append(cell.rect("Cont", x0, start, x0 + side, start + side, net))
    return placed


def via1(cell, x, y, net, vertical=True):
    """Via1 at (x, y) with Metal1 and Metal2 landing pads; endcaps along the given axis."""
    half = KIT["V1_a"] / 2
    cap_m1, side_m1 = KIT["V1_c1"], KIT["V1_c"]
    cap_m2, side_m2 = KIT["Vn_c1"], KIT["Mn_c"]
    cell.rect("Via1", x - half, y - half, x + half, y + half, net)
    if vertical:
        m1 = cell.rect("Metal1", x - half - side_m1, y - half - cap_m1, x + half + side_m1, y + half + cap_m1, net)
    else:
        m1 = cell.rect("Metal1", x - half - cap_m1, y - half - side_m1, x + half + cap_m1, y + half + side_m1, net)
    half_m2 = max(KIT["Mn_a"] / 2, half + side_m2)
    m2 = cell.rect("Metal2", x - half_m2, y - half - cap_m2, x + half_m2, y + half + cap_m2, net)
    return m1, m2


# ROW FRAME
def frame(cell):
    """Boundary and Metal1 rails centred on the bottom and top edges."""
    half = ROW["rail_w"] / 2
    cell.rect("prBoundary", 0, 0, cell.width, cell.height)
    cell.rect("Metal1", 0, -half, cell.width, half, "VSS")
    cell.rect("Metal1", 0, cell.height - half, cell.width, cell.height + half, "VDD")
    cell.pin("VSS", "Metal1", cell.width / 2, 0, "INOUT")
    cell.pin("VDD", "Metal1", cell.width / 2, cell.height, "INOUT")


def rails(cell):
    """Boundary and a Metal1 rail on every row edge, VSS on the even ones, as rows of flipped sites give."""
    half = ROW["rail_w"] / 2
    rows = round(cell.height / ROW["site_h"])
    cell.rect("prBoundary", 0, 0, cell.width, cell.height)
    for k in range(rows + 1):
        y = snap(k * ROW["site_h"])
        cell.rect("Metal1", 0, y - half, cell.width, y + half, "VSS" if k % 2 == 0 else "VDD")
    cell.pin("VSS", "Metal1", cell.width / 2, 0, "INOUT")
    cell.pin("VDD", "Metal1", cell.width / 2, ROW["site_h"], "INOUT")


def nwell(cell, y0, y1):
    """NWell across the whole cell and past its sides, as in sg13g2_stdcell."""
    reach = KIT["NW_e"]
    cell.rect("NWell", -reach, y0, cell.width + reach, y1)


# GUARD RINGS
@dataclasses.dataclass
class Ring:
    kind: str  # "ptap" or "ntap"
    outer: tuple  # Activ outline (x0, y0, x1, y1)
    rail: str  # "bottom" or "top": the side that lies under its rail
    net: str

    @property
    def inner(self):
        w = contact_pad()
        x0, y0, x1, y1 = self.outer
        return (x0 + w, y0 + w, x1 - w, y1 - w)


def ring(cell, ring):
    """A closed tie ring of Activ with contacts and Metal1 all round.

    The side under the rail is the rail's, so its contacts land on the rail and
    the ring meets no other Metal1 of the rail. The other three sides carry their
    own Metal1, kept a Metal1 space from the rail, so the ring reaches its rail
    only through that side.
    """
    w = contact_pad()
    enclose = KIT["Cnt_c"]
    x0, y0, x1, y1 = ring.outer
    half = ROW["rail_w"] / 2
    rail_y = 0.0 if ring.rail == "bottom" else cell.height
    tie_half = ROW["tie_w"] / 2

    # activ, with the rail side as the full-width tie stripe
    tag = ring.net + "_ring"
    cell.rect("Activ", x0, y0, x0 + w, y1, tag)
    cell.rect("Activ", x1 - w, y0, x1, y1, tag)
    cell.rect("Activ", 0, rail_y - tie_half, cell.width, rail_y + tie_half, tag)
    far = (y1 - w, y1) if ring.rail == "bottom" else (y0, y0 + w)
    cell.rect("Activ", x0, far[0], x1, far[1], tag)

    # implant
    if ring.kind == "ptap":
        grow = KIT["pSD_c1"]
        reach = EDGE["tie_psd"]
        cell.rect("pSD", -reach, rail_y - tie_half - grow, cell.width + reach, rail_y + tie_half + grow)
        cell.rect("pSD", x0 - grow, y0 - grow, x0 + w + grow, y1 + grow)
        cell.rect("pSD", x1 - w - grow, y0 - grow, x1 + grow, y1 + grow)
        cell.rect("pSD", x0 - grow, far[0] - grow, x1 + grow, far[1] + grow)

    # contacts on the rail side
    side = KIT["Cnt_a"]
    pitch = ROW["site_w"]
    x = snap(ROW["track_x0"] - side / 2)
    while x + side <= cell.width - enclose + 1e-6:
        cell.rect("Cont", x, rail_y - side / 2, x + side, rail_y + side / 2, ring.net)
        x = round(x + pitch, 4)

    # metal and contacts on the other three sides
    space = KIT["M1_b"]
    cap = KIT["M1_c1"]
    if ring.rail == "bottom":
        leg0, leg1 = rail_y + half + space, far[1] - enclose
    else:
        leg0, leg1 = far[0] + enclose, rail_y - half - space
    for lx in (x0 + enclose, x1 - w + enclose):
        cell.rect("Metal1", lx, leg0, lx + side, leg1, tag)
    # the far side's Metal1 overhangs the corner contacts, which need an endcap
    cell.rect("Metal1", x0 + enclose - cap, far[0] + enclose, x1 - enclose + cap, far[1] - enclose, tag)
    clear = enclose + side + KIT["Cnt_b"]
    contacts_along(cell, x0 + clear, x1 - clear, far[0] + enclose, far[0] + enclose + side, ring.net)
    if ring.rail == "bottom":
        zone = (leg0 + cap, far[1] - enclose)
    else:
        zone = (far[0] + enclose, leg1 - cap)
    for lx in (x0 + enclose, x1 - w + enclose):
        contacts_along(cell, lx, lx + side, zone[0], zone[1], ring.net)


# MOS DEVICES
def contacted_end():
    """Activ from a strip's end to its first gate: a contact, its Activ enclosure and its space to poly."""
    return snap(KIT["Cnt_f"] + KIT["Cnt_a"] + KIT["Cnt_c"])


def contacted_gap():
    """Activ between two gates with a contact column between them."""
    return snap(2 * KIT["Cnt_f"] + KIT["Cnt_a"])


@dataclasses.dataclass
class Mos:
    kind: str  # "nmos" or "pmos"
    x0: float  # left edge of Activ
    y0: float  # bottom edge of Activ
    w: float  # width of one finger
    fingers: int
    l: float
    source_toward: str  # "bottom" or "top": where the source columns run
    source_net: str
    drain_net: str
    gate_net: str

    @property
    def extension(self):
        return contacted_end()

    @property
    def between(self):
        return contacted_gap()

    @property
    def length(self):
        return snap(2 * self.extension + self.fingers * self.l + (self.fingers - 1) * self.between)

    @property
    def y1(self):
        return round(self.y0 + self.w, 4)

    def gates(self):
        x = self.x0 + self.extension
        out = []
        for _ in range(self.fingers):
            out.append((round(x, 4), round(x + self.l, 4)))
            x += self.l + self.between
        return out

    def columns(self):
        """Centres of the source and drain contact columns, left to right; sources first."""
        gates = self.gates()
        edges = [self.x0 + KIT["Cnt_c"]] + [g[1] + KIT["Cnt_f"] for g in gates]
        return [round(e + KIT["Cnt_a"] / 2, 4) for e in edges]


def mos(cell, device, rail_y, bar_y):
    """Straight vertical gates joined by a poly bar on the side away from the sources.

    Source columns run in Metal1 to the rail at rail_y. Drain contacts sit at
    the bar side and the caller draws their Metal1. Returns, for each drain
    column, its x and the y where its Metal1 must start to hold the contact.
    """
    d = device
    side, enclose, cap = KIT["Cnt_a"], KIT["Cnt_c"], KIT["M1_c1"]
    cell.rect("Activ", d.x0, d.y0, d.x0 + d.length, d.y1)
    if d.kind == "pmos":
        grow_x = max(KIT["pSD_c"], KIT["pSD_i"] - d.extension)
        cell.rect("pSD", d.x0 - grow_x, d.y0 - KIT["pSD_i"], d.x0 + d.length + grow_x, d.y1 + KIT["pSD_i"])

    # poly
    endcap = KIT["Gat_c"]
    for gx0, gx1 in d.gates():
        if d.source_toward == "bottom":
            cell.rect("GatPoly", gx0, d.y0 - endcap, gx1, bar_y[1], d.gate_net)
        else:
            cell.rect("GatPoly", gx0, bar_y[0], gx1, d.y1 + endcap, d.gate_net)

    # source and drain columns
    drains = []
    half_via = KIT["V1_a"] / 2
    for i, xc in enumerate(d.columns()):
        if i % 2 == 0:
            if d.source_toward == "bottom":
                cy0 = d.y0 + enclose
                cell.rect("Cont", xc - side / 2, cy0, xc + side / 2, cy0 + side, d.source_net)
                cell.rect("Metal1", xc - side / 2, rail_y, xc + side / 2, cy0 + side + cap, d.source_net)
            else:
                cy1 = d.y1 - enclose
                cell.rect("Cont", xc - side / 2, cy1 - side, xc + side / 2, cy1, d.source_net)
                cell.rect("Metal1", xc - side / 2, cy1 - side - cap, xc + side / 2, rail_y, d.source_net)
        else:
            if d.source_toward == "bottom":
                cy1 = d.y1 - enclose
                cell.rect("Cont", xc - side / 2, cy1 - side, xc + side / 2, cy1, d.drain_net)
                drains.append((xc, cy1 - side - cap))
            else:
                cy0 = d.y0 + enclose
                cell.rect("Cont", xc - side / 2, cy0, xc + side / 2, cy0 + side, d.drain_net)
                drains.append((xc, cy0 + side + cap))
    return drains


def gate_pad(cell, x0, y0, net):
    """A one-contact poly pad with its Metal1, lower left corner at (x0, y0)."""
    w, side, enclose = contact_pad(), KIT["Cnt_a"], KIT["Cnt_d"]
    cell.rect("GatPoly", x0, y0, x0 + w, y0 + w, net)
    cell.rect("Cont", x0 + enclose, y0 + enclose, x0 + enclose + side, y0 + enclose + side, net)
    return (round(x0 + w / 2, 4), round(y0 + w / 2, 4))


# THICK-OXIDE AND GENERAL DEVICE STRIPS
@dataclasses.dataclass
class Strip:
    """One Activ strip of straight gates, each finger with its own gate net and length.

    columns holds the net of each source or drain column, left to right, one
    more than the gates. Devices that share a column share that diffusion.
    """

    kind: str  # "nmos" or "pmos"
    thick: bool  # sg13_hv under ThickGateOx
    x0: float
    y0: float
    w: float
    columns: list
    gates: list  # (net, l) of each finger

    @property
    def extension(self):
        return contacted_end()

    @property
    def between(self):
        return contacted_gap()

    @property
    def length(self):
        return snap(2 * self.extension + sum(l for _, l in self.gates) + (len(self.gates) - 1) * self.between)

    @property
    def x1(self):
        return round(self.x0 + self.length, 4)

    @property
    def y1(self):
        return round(self.y0 + self.w, 4)

    def gate_spans(self):
        x, out = self.x0 + self.extension, []
        for _, l in self.gates:
            out.append((round(x, 4), round(x + l, 4)))
            x += l + self.between
        return out

    def column_x(self):
        spans = self.gate_spans()
        edges = [self.x0 + KIT["Cnt_c"]] + [g[1] + KIT["Cnt_f"] for g in spans]
        return [round(e + KIT["Cnt_a"] / 2, 4) for e in edges]

    def oxide(self):
        """ThickGateOx around the strip: TGO.a past the Activ ends, TGO.c past the gate edges."""
        return (snap(self.x0 - KIT["TGO_a"]), snap(self.y0 - KIT["TGO_c"]),
                snap(self.x1 + KIT["TGO_a"]), snap(self.y1 + KIT["TGO_c"]))


def strip(cell, device, gate_reach):
    """Activ, implant, oxide, gates and a contacted Metal1 column on every source and drain.

    gate_reach gives, for each finger, the (bottom, top) y to which its poly runs,
    so that the caller can join fingers by poly bars above or below the strip;
    None leaves that end at the least end cap.
    """
    d = device
    if len(d.columns) != len(d.gates) + 1:
        raise LayoutError(f"{cell.name}: a strip of {len(d.gates)} gates needs {len(d.gates) + 1} columns")
    side, enclose, cap = KIT["Cnt_a"], KIT["Cnt_c"], KIT["M1_c1"]
    cell.rect("Activ", d.x0, d.y0, d.x1, d.y1)
    if d.kind == "pmos":
        around = KIT["pSD_i1"] if d.thick else KIT["pSD_i"]
        grow_x = max(KIT["pSD_c"], around - d.extension)
        cell.rect("pSD", d.x0 - grow_x, d.y0 - around, d.x1 + grow_x, d.y1 + around)
    if d.thick:
        cell.rect("ThickGateOx", *d.oxide())

    # poly
    for (net, _), (gx0, gx1), (low, high) in zip(d.gates, d.gate_spans(), gate_reach):
        low = d.y0 - KIT["Gat_c"] if low is None else min(low, d.y0 - KIT["Gat_c"])
        high = d.y1 + KIT["Gat_c"] if high is None else max(high, d.y1 + KIT["Gat_c"])
        cell.rect("GatPoly", gx0, low, gx1, high, net)

    # source and drain columns
    metal = []
    for net, xc in zip(d.columns, d.column_x()):
        placed = contacts_along(cell, xc - side / 2, xc + side / 2, d.y0 + enclose, d.y1 - enclose, net)
        low, high = placed[0][1] - cap, placed[-1][3] + cap
        metal.append(cell.rect("Metal1", xc - side / 2, low, xc + side / 2, high, net))
    return metal


# CONTACTED POLY AND VIA STACKS
def poly_tap(cell, x, y, net):
    """A one-contact poly pad centred at (x, y) with a Metal1 pad that holds a Via1."""
    w, side = contact_pad(), KIT["Cnt_a"]
    cell.rect("GatPoly", x - w / 2, y - w / 2, x + w / 2, y + w / 2, net)
    cell.rect("Cont", x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)
    return landing(cell, "Metal1", x, y, net)


def landing_half():
    """Half width and half height of the Metal1 pad that holds a Via1 and meets M1.d on its own."""
    half_w = KIT["V1_a"] / 2 + KIT["V1_c"]
    half_h = KIT["V1_a"] / 2 + KIT["V1_c1"]
    while (2 * half_w) * (2 * half_h) < KIT["M1_d"] - 1e-9:
        half_w, half_h = snap(half_w + KIT["grid"]), snap(half_h + KIT["grid"])
    return half_w, half_h


def landing(cell, layer, x, y, net):
    """The smallest pad of a metal that holds a via at (x, y) and meets the metal's least area."""
    if layer == "Metal1":
        half_w, half_h = landing_half()
    elif layer == "Metal5":
        half_w = half_h = snap(KIT["TV1_a"] / 2 + KIT["TV1_c"])
    elif layer == "TopMetal1":
        half_w = half_h = snap(KIT["TM1_a"] / 2)
    else:
        half_w = half_h = snap(max(KIT["Mn_a"], KIT["Mn_d"] ** 0.5) / 2)
    return cell.rect(layer, x - half_w, y - half_h, x + half_w, y + half_h, net)


def stack(cell, x, y, bottom, top, net, skip=()):
    """Vias from metal bottom up to metal top at (x, y), with a landing pad on each metal.

    Metals named in skip get no pad, because the caller's own shapes hold the vias there.
    """
    names = [c[0] for c in CUTS] + [CUTS[-1][2]]
    if bottom not in names or top not in names or names.index(bottom) >= names.index(top):
        raise LayoutError(f"{cell.name}: no via stack from {bottom} to {top}")
    for lower, cut, upper in CUTS[names.index(bottom):names.index(top)]:
        half = (KIT["TV1_a"] if cut == "TopVia1" else KIT["Vn_a"] if cut != "Via1" else KIT["V1_a"]) / 2
        cell.rect(cut, x - half, y - half, x + half, y + half, net)
    for layer in names[names.index(bottom):names.index(top) + 1]:
        if layer not in skip:
            landing(cell, layer, x, y, net)


def rail_drop(cell, x, rail, net):
    """A Via1 just inside the cell off a rail, on a Metal1 stub of the rail, with its Metal2 pad.

    The via and its pad keep V1.b and Mn.b from their mirror image in the next row,
    whose rail is the same, so no via sits on the rail's middle. Returns the via's y.
    """
    half_w = KIT["V1_a"] / 2 + KIT["V1_c"]
    pad = snap(max(KIT["Mn_a"], KIT["Mn_d"] ** 0.5) / 2)
    inset = snap(max(KIT["V1_b"] / 2 + KIT["V1_a"] / 2, KIT["Mn_b"] / 2 + pad))  # the via's middle from the edge
    if rail == "bottom":
        y = inset
        cell.rect("Metal1", x - half_w, 0.0, x + half_w, y + KIT["V1_a"] / 2 + KIT["V1_c1"], net)
    else:
        y = snap(cell.height - inset)
        cell.rect("Metal1", x - half_w, y - KIT["V1_a"] / 2 - KIT["V1_c1"], x + half_w, cell.height, net)
    stack(cell, x, y, "Metal1", "Metal2", net, skip=("Metal1",))
    return y


def mim(cell, x0, y0, w, l, top_net, bottom_net):
    """A cap_cmim: MIM with Metal5 below by MIM.c, and Vmim up to a TopMetal1 plate.

    One row of Vmim runs along the middle of the MIM, so that the TopMetal1 over
    it is the kit's least width and stays clear of the cell's upper and lower edges.
    Returns the Metal5 and TopMetal1 boxes.
    """
    if min(w, l) < KIT["Mim_a"] or w * l < KIT["Mim_f"]:
        raise LayoutError(f"{cell.name}: MIM of {w} by {l} um is below MIM.a or MIM.f")
    enclose, cut, over = KIT["Mim_c"], KIT["TV1_a"], KIT["Mim_d"]
    cell.rect("MIM", x0, y0, x0 + w, y0 + l)
    plate = cell.rect("Metal5", x0 - enclose, y0 - enclose, x0 + w + enclose, y0 + l + enclose, bottom_net)
    pitch = snap(cut + 0.84)  # the kit's cmim spacing of Vmim
    count = int((w - 2 * over - cut) / pitch + 1e-6) + 1
    first = snap(x0 + (w - (count - 1) * pitch - cut) / 2)
    yc = snap(y0 + l / 2 - cut / 2)
    for i in range(count):
        cell.rect("Vmim", first + i * pitch, yc, first + i * pitch + cut, yc + cut, top_net)
    half = snap(KIT["TM1_a"] / 2)
    xmid, ymid = snap(x0 + w / 2), yc + cut / 2
    reach = max(half, snap((count - 1) * pitch / 2 + cut / 2 + KIT["TV1_d"]))
    top = cell.rect("TopMetal1", xmid - reach, ymid - half, xmid + reach, ymid + half, top_net)
    return plate, top
