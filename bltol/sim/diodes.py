import os
import pathlib
import re
import sys

from .runner import SimulationError

KIT_DIODES = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"


def tt0_diodes(pdk_root=None):
    """The kit's dantenna and its models, renamed with _tt0 and with transit time 0."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's diode models cannot be found")
    path = pathlib.Path(root) / KIT_DIODES
    if not path.is_file():
        raise SimulationError(f"no kit diode models at {path}")
    text = path.read_text(errors="replace")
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


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m bltol.sim.diodes OUT.lib", file=sys.stderr)
        return 2
    try:
        text = tt0_diodes()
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
