import argparse
import math
import os
import pathlib
import sys

import gdstk
import numpy as np

from .configuration import SetupError
from .layout import LAYERS
from .rules import ROW
from .sim import SimulationError, read_values, run_recorded, subckt_ports

CELL = "grtap_1"
RAILS = ("VDD", "VSS")
TOLERANCE = 1e-4  # um, how far a reach may lie above the true distance
AREA = 1e-9  # um2, less than any real overlap on the 5 nm grid


class BenchError(RuntimeError):
    pass


# LAYOUT
def load(path, name):
    """The cell's polygons by layer name, flattened, in um."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no layout at {path}; run make gds first")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise BenchError(f"{path} is not a readable GDS file ({error})") from error
    found = [cell for cell in library.cells if cell.name == name]
    if not found:
        names = ", ".join(sorted(cell.name for cell in library.cells)) or "none"
        raise BenchError(f"{path} holds no cell {name} (cells: {names})")
    cell = found[0]
    layers = {}
    for layer, (number, datatype) in LAYERS.items():
        layers[layer] = cell.get_polygons(layer=number, datatype=datatype)
    return layers


def merged(polygons):
    return gdstk.boolean(polygons, [], "or") if polygons else []


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def overlaps(a, b):
    return bool(b) and area(gdstk.boolean(a, b, "and")) > AREA


def covered(a, b):
    return area(gdstk.boolean(a, b, "not")) <= AREA


def boundary(layers, name):
    shapes = layers["prBoundary"]
    if not shapes:
        raise BenchError(f"{name} has no prBoundary (189/4), so its rails cannot be placed")
    points = np.vstack([shape.points for shape in shapes])
    (x0, y0), (x1, y1) = points.min(axis=0), points.max(axis=0)
    rows = (y1 - y0) / ROW["site_h"]
    if rows < 0.5 or abs(rows - round(rows)) > 1e-6:
        raise BenchError(f"{name} is {y1 - y0:g} um high, not a whole number of {ROW['site_h']} um rows")
    return x0, y0, x1, y1


def rails(layers, name):
    """Metal1 pieces joined to each full-width rail, through Metal1, Via1 and Metal2.

    Rails lie on the row edges, VSS on the bottom edge and VDD and VSS in turn above it.
    """
    x0, y0, x1, y1 = boundary(layers, name)
    metal1 = merged(layers["Metal1"])
    metal2 = merged(layers["Metal2"])
    parent = list(range(len(metal1) + len(metal2)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    # join through Via1
    for via in layers["Via1"]:
        touched = [i for i, piece in enumerate(metal1) if overlaps([via], [piece])]
        touched += [len(metal1) + j for j, piece in enumerate(metal2) if overlaps([via], [piece])]
        for i in touched[1:]:
            parent[root(i)] = root(touched[0])

    # full-width rails on the row edges
    found = {net: [] for net in RAILS}
    rows = round((y1 - y0) / ROW["site_h"])
    for k in range(rows + 1):
        y = y0 + k * (y1 - y0) / rows
        net = "VSS" if k % 2 == 0 else "VDD"
        edge = gdstk.rectangle((x0, y - 0.001), (x1, y + 0.001))
        rail = [i for i, piece in enumerate(metal1) if covered([edge], [piece])]
        if not rail:
            raise BenchError(f"{name} has no full-width Metal1 rail on its edge at y = {y:g} um, where {net} belongs")
        found[net].append(root(rail[0]))
    return {net: [piece for i, piece in enumerate(metal1) if root(i) in groups] for net, groups in found.items()}


def tie_regions(layers):
    """Tie Activ of each kind: N+ Activ inside NWell for VDD, pSD Activ outside NWell for VSS."""
    activ, nwell, psd = merged(layers["Activ"]), merged(layers["NWell"]), merged(layers["pSD"])
    in_well = gdstk.boolean(activ, nwell, "and") if nwell else []
    implanted = gdstk.boolean(activ, psd, "and") if psd else []
    return {
        "VDD": gdstk.boolean(in_well, psd, "not") if psd else in_well,
        "VSS": gdstk.boolean(implanted, nwell, "not") if nwell else implanted,
    }


def ties(layers, name):
    """Contacts that lie on tie Activ and under Metal1 of the rail that the tie belongs to."""
    metal = rails(layers, name)
    regions = tie_regions(layers)
    found = {net: [] for net in RAILS}
    for contact in layers["Cont"]:
        for net in RAILS:
            if regions[net] and covered([contact], regions[net]) and overlaps([contact], metal[net]):
                found[net].append(contact.bounding_box())
    return found


# REACH
def rectangles(polygons):
    """Manhattan polygons cut into rectangles, as (x0, y0, x1, y1) rows."""
    out = []
    for polygon in merged(polygons):
        xs = sorted({round(x, 6) for x in polygon.points[:, 0]})
        strips = gdstk.slice(polygon, xs[1:-1], "x") if len(xs) > 2 else [[polygon]]
        for strip in strips:
            for piece in strip:
                (a, b), (c, d) = piece.bounding_box()
                if abs(piece.area() - (c - a) * (d - b)) > AREA:
                    raise BenchError("a well or substrate region has an edge that is not horizontal or vertical")
                out.append((a, b, c, d))
    return np.array(out, float).reshape(-1, 4)


def nearest(points, contacts):
    """Distance from each point to the nearest contact rectangle."""
    px, py = points[:, :1], points[:, 1:]
    dx = np.maximum(np.maximum(contacts[:, 0] - px, px - contacts[:, 2]), 0)
    dy = np.maximum(np.maximum(contacts[:, 1] - py, py - contacts[:, 3]), 0)
    return np.hypot(dx, dy).min(axis=1)


def farthest(boxes, contacts, tolerance=TOLERANCE):
    """Largest distance from any point of the boxes to the nearest contact, at most tolerance above the true one.

    Branch and bound on halved boxes: the distance moves no faster than the
    point, so a box can hold nothing farther than its centre's distance plus
    its half diagonal.
    """
    boxes = np.asarray(boxes, float).reshape(-1, 4)
    contacts = np.asarray(contacts, float).reshape(-1, 4)
    if not len(boxes):
        raise BenchError("the region is empty")
    if not len(contacts):
        return math.inf
    best, settled = 0.0, 0.0
    while len(boxes):
        centres = (boxes[:, :2] + boxes[:, 2:]) / 2
        distance = nearest(centres, contacts)
        bound = distance + np.hypot(boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1]) / 2
        best = max(best, distance.max())
        done = bound <= best + tolerance
        if done.any():
            settled = max(settled, bound[done].max())
        boxes = split(boxes[~done])
    return float(max(best, settled))


def split(boxes):
    wide = (boxes[:, 2] - boxes[:, 0]) >= (boxes[:, 3] - boxes[:, 1])
    middle_x = (boxes[:, 0] + boxes[:, 2]) / 2
    middle_y = (boxes[:, 1] + boxes[:, 3]) / 2
    first, second = boxes.copy(), boxes.copy()
    first[wide, 2] = middle_x[wide]
    second[wide, 0] = middle_x[wide]
    first[~wide, 3] = middle_y[~wide]
    second[~wide, 1] = middle_y[~wide]
    return np.vstack([first, second])


def regions(layers, name):
    """The NWell as drawn, and the p-region: the cell's boundary outside the NWell."""
    x0, y0, x1, y1 = boundary(layers, name)
    nwell = merged(layers["NWell"])
    frame = gdstk.rectangle((x0, y0), (x1, y1))
    return {"VDD": nwell, "VSS": gdstk.boolean(frame, nwell, "not") if nwell else [frame]}


def measure_layout(path, name=CELL):
    layers = load(path, name)
    found = ties(layers, name)
    figures = {"nwell_ties": len(found["VDD"]), "substrate_ties": len(found["VSS"])}
    unset = []
    region_of = regions(layers, name)
    for net, figure, region_name in (("VDD", "nwell_reach_um", "NWell"), ("VSS", "substrate_reach_um", "p-region")):
        region = region_of[net]
        if not region:
            unset.append(f"{name} has no {region_name}, so {figure} has no value")
        elif not found[net]:
            unset.append(f"{name} has no {net} tie contact, so {figure} has no value")
        else:
            contacts = [(a, b, c, d) for (a, b), (c, d) in found[net]]
            figures[figure] = farthest(rectangles(region), contacts)
    return figures, unset


# LEAKAGE
def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff (signoff sim signoff/bltol.toml tap_{CELL})")
    return value


def supply():
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        vdd = math.nan
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a supply voltage")
    return vdd


def leakage(cell, netlist, header, vdd, folder):
    """Current from VDD into the cell at a DC operating point, in pA."""
    try:
        ports = subckt_ports(netlist, cell)
    except SetupError as error:
        raise BenchError(str(error)) from error
    if sorted(port.upper() for port in ports) != sorted(RAILS):
        raise BenchError(f"{cell} has ports {' '.join(ports)} in {netlist}; a tie cell has only VDD and VSS")
    nodes = " ".join("vdd" if port.upper() == "VDD" else "0" for port in ports)
    deck = "\n".join([
        f"* {cell} leakage from VDD to VSS",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f"xdut {nodes} {cell}",
        f"vvdd vdd 0 {vdd:g}",
        ".control",
        "op",
        "let leak_pa = -vvdd#branch * 1e12",
        "print leak_pa",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    try:
        log = run_recorded(deck, folder, "leakage")
        return read_values(log, ["leak_pa"])["leak_pa"]
    except SimulationError as error:
        raise BenchError(f"leakage run: {error}") from error


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.tapbench")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--gds", help="default: build/gds/CELL.gds")
    args = parser.parse_args(argv)
    try:
        figures, unset = measure_layout(args.gds or f"build/gds/{args.cell}.gds", args.cell)
        leak = leakage(args.cell, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER"),
                       supply(), environment("SIGNOFF_DIR"))
    except BenchError as error:
        print(f"tapbench: {error}", file=sys.stderr)
        return 1

    print(f"leak_pa = {leak + 0.0:.6g}")  # no minus sign on a zero
    print(f"nwell_ties = {figures['nwell_ties']}")
    print(f"substrate_ties = {figures['substrate_ties']}")
    for figure in ("nwell_reach_um", "substrate_reach_um"):
        if figure in figures:
            print(f"{figure} = {figures[figure]:.4f}")
    for line in unset:
        print(f"tapbench: {line}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
