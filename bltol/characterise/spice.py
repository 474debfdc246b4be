import os
import pathlib
import re
import subprocess

import numpy as np

from .setup import SLEW_LOWER_PCT, SLEW_UPPER_PCT, SetupError

OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1"
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open|no such command|is not a valid .* line|Too (few|many) parameters|"
                    r"could not find a valid modelname|singular matrix", re.M)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not pathlib.Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError(f"PDK_ROOT ({root or 'unset'}) holds no ihp-sg13g2")
    return pathlib.Path(root)


def models(corner):
    """The kit's model sections for a corner, as signoff loads them."""
    folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ", "DIO": f"dio_{diode}"}
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]


def spiceinit():
    osdi = sorted((pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no compiled OSDI models")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in osdi)]) + "\n"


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


def node(port):
    return re.sub(r"\W", "_", port.lower())


def ramp_ns(slew_ns):
    """0-100% time of a straight ramp whose 20-80% time is the slew."""
    return slew_ns * 100 / (SLEW_UPPER_PCT - SLEW_LOWER_PCT)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def deck(title, corner, setup, ports, sources, loads, control):
    """A deck with the corner's models, the cell, its supplies, the given sources and loads, and control lines."""
    lines = [f"* {title}", *models(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    lines += [f'.include "{path}"' for path in setup.includes]
    lines += [f'.include "{setup.netlist_path()}"',
              f"xdut {' '.join(node(port) for port in ports)} {setup.name}",
              f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 {wave}" for pin, wave in sources.items()]
    lines += [f"cload_{node(pin)} {node(pin)} 0 {load:.6g}p" for pin, load in loads.items()]
    if setup.fixture:
        lines.append(setup.fixture)
    lines += [f".option {OPTIONS}", ".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(deck_text, folder, stem, seconds=600):
    """Runs one deck in folder with one ngspice thread; returns the log. Any error line is a failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{stem}.sp").write_text(deck_text)
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=seconds)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder / stem}.sp: ngspice ran past {seconds} s") from error
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    bad = ERRORS.search(log)
    if done.returncode != 0 or bad:
        line = log[log.rfind("\n", 0, bad.end() - 1) + 1:].split("\n", 1)[0] if bad else ""
        reason = line.strip() or f"exit {done.returncode}"
        raise SimulationError(f"{folder / stem}.sp: ngspice failed ({reason}); see {folder / stem}.log")
    return log


def read_table(path, names):
    """Columns written by wrdata with wr_singlescale: time, then one column a vector."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no {path.name}")
    try:
        data = np.array(path.read_text().split(), float)
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable value ({error})") from error
    width = 1 + len(names)
    if data.size == 0 or data.size % width:
        raise SimulationError(f"{path}: {data.size} values do not fill rows of {width}")
    data = data.reshape(-1, width).T
    if not np.isfinite(data).all():
        raise SimulationError(f"{path}: ngspice gave a value that is not finite")
    return data[0], dict(zip(names, data[1:]))


def read_values(log, names):
    """Figures printed as 'name = value'; a missing one is an error, never a zero."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SimulationError(f"ngspice printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError as error:
            raise SimulationError(f"ngspice printed {name} = {match[1]}, which is no number") from error
        if not np.isfinite(found[name]):
            raise SimulationError(f"ngspice printed {name} = {match[1]}, which is not finite")
    return found
