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
# An extracted netlist has one instance a finger. Instances of one model with the
# same nodes and sizes are written as one with m set to their count, which the
# kit's MOS subcircuits pass to the model as mult, so the circuit is the same and
# ngspice evaluates a quarter of the devices.
MERGED_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def merge_parallel(text):
    """The netlist with identical parallel MOS instances of each subcircuit written once, with m."""
    out, groups = [], {}
    for line in logical_lines(text):
        fields = line.split()
        if fields and fields[0].lower() in (".subckt", ".ends"):
            groups = {}
        models = [i for i, field in enumerate(fields) if field.lower() in MERGED_MODELS]
        if not fields or fields[0][0] not in "Xx" or not models:
            out.append(line)
            continue
        model = models[0]
        params = [field for field in fields[model + 1:] if not field.lower().startswith("m=")]
        counts = [field.split("=", 1)[1] for field in fields[model + 1:] if field.lower().startswith("m=")]
        try:
            count = int(counts[0]) if counts else 1
        except ValueError as error:
            raise SetupError(f"cannot read the multiplier of {fields[0]}: {counts[0]}") from error
        key = tuple(fields[1:model + 1] + params)
        if key in groups:
            groups[key][1] += count
        else:
            groups[key] = [fields[0], count, key]
            out.append(groups[key])
    return "\n".join(item if isinstance(item, str) else f"{item[0]} {' '.join(item[2])} m={item[1]}" for item in out) + "\n"


def merged_copy(source, target):
    """Writes the merged netlist of source to target, whole or not at all, and returns target."""
    source, target = pathlib.Path(source), pathlib.Path(target)
    if not source.is_file():
        raise SetupError(f"no netlist at {source}")
    text = merge_parallel(source.read_text(errors="replace"))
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
