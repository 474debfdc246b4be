import os
import pathlib
import re

from ..configuration import SetupError


def subckt_ports(netlist, cell):
    """Port names of a cell's .subckt line, in order."""
    path = pathlib.Path(netlist)
    if not path.exists():
        raise SetupError(f"no netlist for {cell} at {path}; run signoff extract first")
    text = path.read_text(errors="replace")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.I | re.M)
    if not match:
        raise SetupError(f"{path} holds no .subckt {cell}")
    ports = match[1].split()
    if not ports or any("=" in port for port in ports):
        raise SetupError(f"{path}: cannot read the ports of {cell}")
    if not re.search(rf"^\.ends\b", text[match.end():], re.I | re.M):
        raise SetupError(f"{path}: .subckt {cell} has no .ends")
    return ports


# PARALLEL FINGERS
# An extracted netlist has one instance a finger. Fingers of one model on the same
# nets with the same w and l are written as one instance with m set to their count
# and the mean of their junction areas and perimeters. The kit's MOS subcircuits
# pass m to the model as mult, and the junction charges and currents are sums of
# area and perimeter terms, so the circuit is the same while ngspice evaluates far
# fewer devices. A finger whose drain and source are swapped is the same device.
MERGED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


def spice_number(text):
    """A SPICE number with its scale suffix, as a float; None where the text is no plain number."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def merge_parallel(text):
    """The netlist with parallel MOS fingers of each subcircuit written once, with m and mean junction sizes."""
    out, groups = [], {}
    for line in logical_lines(text):
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends"):
            groups = {}
        models = [i for i, field in enumerate(fields) if field.lower() in MERGED_MODELS]
        if not fields or fields[0][0] not in "Xx" or not models or models[0] != 5:
            out.append(line)
            continue
        drain, gate, source, bulk = fields[1:5]
        params, junction, count = [], {}, 1
        for field in fields[6:]:
            name, _, value = field.partition("=")
            name = name.lower()
            if name == "m":
                try:
                    count = int(value)
                except ValueError as error:
                    raise SetupError(f"cannot read the multiplier of {fields[0]}: {value}") from error
            elif name in JUNCTION:
                size = spice_number(value)
                if size is None:
                    raise SetupError(f"cannot read {name} of {fields[0]}: {value}")
                junction[name] = size
            else:
                params.append(field)
        flip = source < drain
        ends = sorted((drain, source))
        key = (ends[0], gate, ends[1], bulk, fields[5], *params, *sorted(SWAPPED[name] if flip else name for name in junction))
        if key in groups:
            group = groups[key]
            if (drain, source) != group["ends"]:
                junction = {SWAPPED[name]: size for name, size in junction.items()}
            group["count"] += count
            for name, size in junction.items():
                group["sums"][name] += size * count
        else:
            # the first finger's drain and source stay, so the instance reads as in the extracted netlist
            groups[key] = {"name": fields[0], "ends": (drain, source), "gate": gate, "bulk": bulk, "model": fields[5],
                           "params": params, "count": count, "sums": {name: size * count for name, size in junction.items()}}
            out.append(groups[key])
    return "\n".join(item if isinstance(item, str) else merged_line(item) for item in out) + "\n"


def merged_line(group):
    drain, source = group["ends"]
    sizes = [f"{name}={group['sums'][name] / group['count']:.6g}" for name in JUNCTION if name in group["sums"]]
    return " ".join([group["name"], drain, group["gate"], source, group["bulk"], group["model"], *sizes, *group["params"],
                     f"m={group['count']}"])


# ISOLATED P-WELLS
# Magic extracts no junction of an isolated p-well and signoff's schematic reader has no isolbox, so a cell
# whose devices sit in isolated p-wells keeps the kit's isolbox lines in spice/CELL_wells.sp, and every deck
# gets them inside that cell's subcircuit.
WELLS = pathlib.Path(__file__).resolve().parents[2] / "spice"


def with_wells(text, folder=None):
    """The netlist with each subcircuit's well lines, from folder/NAME_wells.sp, added before its .ends."""
    out, current, start, folder = [], None, 0, pathlib.Path(folder or WELLS)
    for line in text.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt" and len(words) > 1:
            current, start = words[1], len(out)
        elif first == ".ends" and current is not None:
            path = folder / f"{current}_wells.sp"
            if path.is_file():
                body = [one for one in path.read_text().splitlines() if one.strip() and not one.startswith("*")]
                if not body or any(len(one.split()) < 5 or not one.split()[0].upper().startswith("X") for one in body):
                    raise SetupError(f"{path}: each line must be an isolbox instance with its three nodes")
                held = {one.split()[0].upper() for one in out[start:] if one.split()}
                if any(one.split()[0].upper() in held for one in body):
                    raise SetupError(f"{current} already holds the instances of {path}")
                out += body
            current = None
        out.append(line)
    return "\n".join(out) + "\n"


def merged_copy(source, target, wells=None):
    """Writes the merged netlist of source, with its cells' well lines (from wells, default WELLS), to target, whole
    or not at all, and returns target."""
    source, target = pathlib.Path(source), pathlib.Path(target)
    if not source.is_file():
        raise SetupError(f"no netlist at {source}")
    text = with_wells(merge_parallel(source.read_text(errors="replace")), wells)
    target.parent.mkdir(parents=True, exist_ok=True)
    spare = target.with_name(f"{target.name}.{os.getpid()}")
    spare.write_text(text)
    os.replace(spare, target)
    return target


def logical_lines(text):
    """Lines with '+' continuations joined and comments kept as they are."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw)
    return joined
