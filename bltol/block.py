import argparse
import collections
import pathlib
import re
import sys

from . import cells

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
KIT_PREFIX = "sg13g2_"
CORNERS = ("tt", "ss")
STRIPE_LAYER = "TopMetal1"
LANE_CELLS = ("grinv_2", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_1")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "genvar", "for", "if", "else", "assign",
            "begin", "end", "generate", "endgenerate", "endmodule", "parameter", "localparam"}


class BlockError(ValueError):
    pass


# CELLS OF THE BLOCK
def instantiated(verilog_text):
    """Cell types instantiated in structural Verilog."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", verilog_text, flags=re.S)
    if "module" not in text:
        raise BlockError("the block's Verilog holds no module")
    found = set(re.findall(r"^\s*([A-Za-z_]\w*)\s+(?:#\s*\(.*?\)\s*)?[\\A-Za-z_][^\s(]*\s*\(", text, re.M | re.S))
    return {name for name in found if name not in KEYWORDS}


def tap_masters(tcl_text):
    return set(re.findall(r"-tapcell_master\s+(\S+)", tcl_text))


def configured(config_text):
    """The bltol cells whose views the flow's configuration adds (BLOCK_CELLS)."""
    match = re.search(r"^BLOCK_CELLS\s*:?=\s*(.*)$", config_text, re.M)
    if not match:
        raise BlockError("the flow's configuration sets no BLOCK_CELLS")
    return set(match[1].split())


def flow_sources(flow=FLOW):
    flow = pathlib.Path(flow)
    sources = {"verilog": flow / "bltol_block.v", "taps": flow / "tapcell.tcl", "config": flow / "config.mk"}
    for path in sources.values():
        if not path.exists():
            raise BlockError(f"the block has no {path}")
    return sources


def block_cells(flow=FLOW):
    sources = flow_sources(flow)
    return instantiated(sources["verilog"].read_text()) | tap_masters(sources["taps"].read_text())


def view_faults(names, root=ROOT):
    """Each missing LEF, GDS or Liberty entry of a bltol cell in the block, naming the file."""
    root = pathlib.Path(root)
    faults = []
    libraries = {}
    for corner in CORNERS:
        path = root / "lib" / f"bltol_{corner}.lib"
        libraries[path] = path.read_text(errors="replace") if path.exists() else None
    for name in sorted(names):
        if name.startswith(KIT_PREFIX):
            continue
        if name not in cells.CELLS:
            faults.append(f"{name} is neither a bltol cell nor a kit cell")
            continue
        for path in (root / "lef" / f"{name}.lef", root / "build" / "gds" / f"{name}.gds"):
            if not path.exists():
                faults.append(f"{name}: {path} is missing")
        for path, text in libraries.items():
            if text is None:
                faults.append(f"{name}: {path} is missing")
            elif not re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(name)}\"?\s*\)", text, re.M):
                faults.append(f"{name}: {path} has no cell {name}")
    return faults


def missing_cells(names):
    """Row cells of the library that the block does not use."""
    return sorted(set(cells.CELLS) - set(names))


# STRIPES
def section(def_text, name):
    match = re.search(rf"^{name}\s+\d+\s*;(.*?)^END {name}", def_text, re.M | re.S)
    if not match:
        raise BlockError(f"the DEF has no {name} section")
    return match[1]


def units(def_text):
    match = re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text)
    if not match:
        raise BlockError("the DEF gives no UNITS DISTANCE MICRONS")
    return int(match[1])


def stripes(def_text, layer=STRIPE_LAYER):
    """Boxes (x0, y0, x1, y1), in DEF units, of the straight power stripes on a layer."""
    found = []
    number = r"(-?\d+|\*)"
    path = re.compile(rf"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*{number}\s+{number}\s*\)\s*$")
    via = re.compile(r"\(\s*-?\d+\s+-?\d+\s*\)\s*[A-Za-z_]\S*\s*$")
    entries = re.findall(rf"(?:ROUTED|NEW)\s+{re.escape(layer)}\s+(\S+)\s+\+\s+SHAPE\s+STRIPE\s+([^\n;]*)",
                         section(def_text, "SPECIALNETS"))
    for width, rest in entries:
        rest = rest.split("+")[0].split(" NEW ")[0].strip()
        if via.match(rest):
            continue
        match = path.match(rest)
        if not match or not width.isdigit():
            raise BlockError(f"cannot read the {layer} stripe {width} {rest!r}")
        x0, y0, x1, y1 = match.groups()
        x0, y0 = int(x0), int(y0)
        x1, y1 = (x0 if x1 == "*" else int(x1)), (y0 if y1 == "*" else int(y1))
        half = int(width) // 2
        if x0 == x1:
            found.append((x0 - half, min(y0, y1), x0 + half, max(y0, y1)))
        elif y0 == y1:
            found.append((min(x0, x1), y0 - half, max(x0, x1), y0 + half))
        else:
            raise BlockError(f"a {layer} stripe runs from ({x0} {y0}) to ({x1} {y1}), neither across nor up")
    return found


def placements(def_text):
    """(instance, master, x, y, orientation) of each placed component, whatever attributes come first."""
    found = []
    for entry in section(def_text, "COMPONENTS").split(";"):
        head = re.match(r"\s*-\s+(\S+)\s+(\S+)", entry)
        place = re.search(r"\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", entry)
        if head and place:
            found.append((head[1], head[2], int(place[1]), int(place[2]), place[3]))
    if not found:
        raise BlockError("the DEF places no component")
    return found


def lef_size(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise BlockError(f"no LEF at {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise BlockError(f"{path} gives no SIZE")
    return float(match[1]), float(match[2])


def under_stripes(def_text, sizes, layer=STRIPE_LAYER):
    """(instance, master) of each instance of the given masters that overlaps a stripe."""
    scale = units(def_text)
    bands = stripes(def_text, layer)
    if not bands:
        raise BlockError(f"the DEF has no {layer} stripe")
    found = []
    for name, master, x, y, orient in placements(def_text):
        if master not in sizes:
            continue
        width, height = (round(v * scale) for v in sizes[master])
        if orient in ("E", "W", "FE", "FW"):
            width, height = height, width
        box = (x, y, x + width, y + height)
        if any(box[0] < b[2] and b[0] < box[2] and box[1] < b[3] and b[1] < box[3] for b in bands):
            found.append((name, master))
    return found


# FINAL NETLIST
LOOP = re.compile(r"\bfor\s*\(\s*(\w+)\s*=\s*(\d+)\s*;\s*\1\s*<\s*(\d+)\s*;\s*\1\s*=\s*\1\s*\+\s*1\s*\)"
                  r"\s*begin\s*:\s*(\w+)(.*?)\bend\b", re.S)
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M | re.S)


def cell_instances(text):
    return [(master, name.lstrip("\\")) for master, name in INSTANCE.findall(text) if master not in KEYWORDS]


def instances(verilog_text, source="the netlist"):
    """(master, instance) of each cell instance in one flat module, with counted generate loops unrolled."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", " ", verilog_text, flags=re.S)
    modules = re.findall(r"^\s*module\s+[\\A-Za-z_].*?^\s*endmodule\b", text, re.M | re.S)
    if not modules:
        raise BlockError(f"{source} holds no module")
    if len(modules) > 1:
        raise BlockError(f"{source} holds {len(modules)} modules, and the check reads one flat module")
    body = modules[0]

    # generate loops
    found = []
    for _, start, stop, label, loop in LOOP.findall(body):
        if re.search(r"\b(begin|for|if|case)\b", loop):
            raise BlockError(f"{source}: the generate loop {label} holds a block of its own, which the check "
                             "cannot unroll")
        found += [(master, f"{label}[{index}].{name}") for index in range(int(start), int(stop))
                  for master, name in cell_instances(loop)]
    rest = LOOP.sub(" ", body)
    if re.search(r"\bfor\b", rest):
        raise BlockError(f"{source} holds a generate loop that the check cannot unroll")

    found += cell_instances(rest)
    if not found:
        raise BlockError(f"{source} instantiates no cell")
    return found


def final_faults(final, source, taps, final_source="the final netlist"):
    """What the final netlist lacks, from the (master, instance) lists of it and of the source: a row cell, a lane
    cell or a tap master, or an instance of the source under its own name and master."""
    placed = {name: master for master, name in final}
    counts = collections.Counter(master for master, _ in final)
    wanted = collections.Counter(master for master, _ in source)
    faults = []
    for master in sorted(set(cells.CELLS) | set(LANE_CELLS) | set(taps) | set(wanted)):
        if not counts[master]:
            given = f" (the source has {wanted[master]})" if wanted[master] else ""
            faults.append(f"{final_source} holds no {master}{given}")
            continue
        lost = [name for kind, name in source if kind == master and placed.get(name) != master]
        if lost:
            shown = ", ".join(lost[:3]) + (", ..." if len(lost) > 3 else "")
            faults.append(f"{final_source} keeps {wanted[master] - len(lost)} of the source's {wanted[master]} "
                          f"{master} ({shown} missing)")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.block")
    commands = parser.add_subparsers(dest="command", required=True)
    views = commands.add_parser("views", help="every bltol cell of the block has its LEF, GDS and Liberty")
    views.add_argument("--flow", default=FLOW)
    views.add_argument("--root", default=ROOT)
    under = commands.add_parser("stripes", help="some bltol cell of the routed block lies under a TopMetal1 stripe")
    under.add_argument("def_file")
    under.add_argument("--root", default=ROOT)
    final = commands.add_parser("final", help="the flow's final netlist keeps every row cell and every source instance")
    final.add_argument("netlist")
    final.add_argument("--flow", default=FLOW)
    args = parser.parse_args(argv)
    try:
        if args.command == "views":
            names = block_cells(args.flow)
            faults = view_faults(names, args.root)
            added = configured((pathlib.Path(args.flow) / "config.mk").read_text())
            faults += [f"{name} is in the block, and flow/config.mk adds no views of it (BLOCK_CELLS)"
                       for name in sorted(names) if name in cells.CELLS and name not in added]
            unused = missing_cells(names)
            faults += [f"the block does not use {name}" for name in unused]
            if faults:
                raise BlockError("; ".join(faults))
            print(f"block: {len(names)} cell types, every bltol view present")
        elif args.command == "final":
            path = pathlib.Path(args.netlist)
            if not path.exists():
                raise BlockError(f"no final netlist at {path}; the flow did not finish")
            try:
                text = path.read_text(errors="replace")
            except OSError as error:
                raise BlockError(f"cannot read {path}: {error}") from error
            sources = flow_sources(args.flow)
            final = instances(text, path.name)
            source = instances(sources["verilog"].read_text(), "the source netlist")
            faults = final_faults(final, source, tap_masters(sources["taps"].read_text()), path.name)
            if faults:
                raise BlockError("; ".join(faults))
            counts = collections.Counter(master for master, _ in final)
            print(f"block: {path.name} keeps the source's {len(source)} instances and holds "
                  + ", ".join(f"{counts[name]} {name}" for name in sorted(counts)))
        else:
            path = pathlib.Path(args.def_file)
            if not path.exists():
                raise BlockError(f"no DEF at {path}; the flow did not finish")
            sizes = {name: lef_size(pathlib.Path(args.root) / "lef" / f"{name}.lef") for name in cells.CELLS}
            found = under_stripes(path.read_text(errors="replace"), sizes)
            if not found:
                raise BlockError(f"no bltol cell of {path} lies under a {STRIPE_LAYER} stripe")
            print(f"block: {len(found)} bltol cells under {STRIPE_LAYER} stripes, for example "
                  + ", ".join(f"{name} ({master})" for name, master in found[:3]))
    except BlockError as error:
        print(f"bltol.block: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
