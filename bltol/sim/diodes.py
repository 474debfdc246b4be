import os
import pathlib
import re
import sys

from .runner import SimulationError

KIT_DIODES = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"


def kit_diodes(pdk_root=None):
    """(path, text) of the kit's diodes.lib under pdk_root or $PDK_ROOT."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's diode models cannot be found")
    path = pathlib.Path(root) / KIT_DIODES
    if not path.is_file():
        raise SimulationError(f"no kit diode models at {path}")
    return path, path.read_text(errors="replace")


def tt0_diodes(pdk_root=None):
    """The kit's dantenna and its models, renamed with _tt0 and with transit time 0."""
    path, text = kit_diodes(pdk_root)
    body = re.search(r"^\.subckt dantenna 1 2\s*$(.*?)^\.ends dantenna\s*$", text, re.M | re.S)
    if not body:
        raise SimulationError(f"{path} has no dantenna subcircuit")
    names = re.findall(r"^D\d+\s+\S+\s+\S+\s+(\w+)", body[1], re.M)
    if not names:
        raise SimulationError(f"{path}: the dantenna subcircuit holds no diode")
    lines = ["* the kit's dantenna with transit time 0, written by bltol.sim.diodes", ""]
    for name in names:
        model = re.search(rf"^\.MODEL {name} D \((.*?)\)\s*$", text, re.M | re.S | re.I)
        if not model:
            raise SimulationError(f"{path} has no model {name}")
        parameters = re.sub(r"\btt\s*=\s*\S+", "tt=0", model[1])
        lines.append(f".MODEL {name}_tt0 D ({parameters})")
    subckt = re.sub(r"^(D\d+\s+\S+\s+\S+\s+)(\w+)", lambda m: m[1] + m[2] + "_tt0", body[1], flags=re.M)
    lines += ["", ".subckt dantenna_tt0 1 2" + subckt.rstrip(), ".ends dantenna_tt0", ""]
    return "\n".join(lines)


# Diodes of the isolbox that stand only for junction capacitance (no current to speak of) and stop ngspice with
# "Timestep too small" on pad edges with VDD at 0 V: the p-well's own and the ring's corner term. The copy holds
# each as a linear capacitor at its zero-bias value; the ring's area and edge capacitance stay the kit's.
CAPACITANCE_DIODES = {"dpwdnw": ("dincaparea",), "ddnwpsub": ("doutcapcorner",)}


def subcircuit(text, name, path):
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}\s*$", text, re.M | re.S)
    if not found:
        raise SimulationError(f"{path} has no {name} subcircuit")
    return found[0]


def linear(body, name, diodes, path):
    """body with each named diode a capacitor of its model's zero-bias cj over its area and cjsw over its perimeter."""
    for diode in diodes:
        line = re.search(rf"^{diode} (\S+) (\S+) (\w+) area=(\S+) pj=(\S+)\s*$", body, re.M)
        if not line:
            raise SimulationError(f"{path}: {name} holds no {diode} diode")
        model = re.search(rf"^\.model {line[3]} d (.*?)(?=^\.model|^\.ends)", body, re.M | re.S)
        if not model:
            raise SimulationError(f"{path}: {name} has no model {line[3]}")
        values = dict(re.findall(r"(\w+)=('[^']*'|\S+)", re.sub(r"^\+", " ", model[1], flags=re.M)))
        if "cj" not in values and "cjsw" not in values:
            raise SimulationError(f"{path}: {line[3]} gives neither cj nor cjsw")
        terms = [f"({values[key].strip(chr(39))})*({size})" for key, size in (("cj", line[4]), ("cjsw", line[5])) if key in values]
        body = body.replace(line[0], f"c{diode[1:]} {line[1]} {line[2]} '{'+'.join(terms)}'")
    return body


def linear_isolbox(pdk_root=None):
    """The kit's isolbox as isolbox_lc, with the capacitance diodes of CAPACITANCE_DIODES as linear capacitors.

    Every diode that carries current is kept as the kit has it."""
    path, text = kit_diodes(pdk_root)
    top = subcircuit(text, "isolbox", path).replace("isolbox", "isolbox_lc")
    parts = []
    for name, diodes in CAPACITANCE_DIODES.items():
        body = linear(subcircuit(text, name, path), name, diodes, path)
        parts.append(body.replace(name, f"{name}_lc"))
        top = re.sub(rf"(^x\w+ .*?){name}\b", rf"\g<1>{name}_lc", top, flags=re.M)
    return "\n".join(["* the kit's isolbox with two junction capacitances linear, written by bltol.sim.diodes", "", top, "", *parts, ""])


def kit_copies(pdk_root=None):
    """Every kit model that the benches take from a local copy: dantenna_tt0 and isolbox_lc."""
    return tt0_diodes(pdk_root) + "\n" + linear_isolbox(pdk_root)


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m bltol.sim.diodes OUT.lib", file=sys.stderr)
        return 2
    try:
        text = kit_copies()
    except SimulationError as error:
        print(f"bltol.sim.diodes: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
