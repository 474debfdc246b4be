import argparse
import dataclasses
import pathlib
import re
import sys

import numpy as np

from .sim import SimulationError, read_raw

# LIMITS
NOMINAL_VDD_V = 1.2
HV_SUPPLY_V = 3.3
OVERSTRESS_FACTOR = 1.1
LV_LIMIT_V = OVERSTRESS_FACTOR * NOMINAL_VDD_V
HV_LIMIT_V = OVERSTRESS_FACTOR * HV_SUPPLY_V

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("D", "G", "S", "B")
PAIRS = ("G-D", "G-S", "G-B", "D-S", "D-B", "S-B")
GROUND = "0"

# The kit's model files define these too. They hold no device that we judge, so they are leaves.
KIT_LEAVES = frozenset({
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_svaricap",
})
# The project's copies of kit models (bltol.sim.diodes), leaves as well.
COPIES = frozenset({"dantenna_tt0", "isolbox_lc", "dpwdnw_lc", "ddnwpsub_lc"})
MOS_LIKE = re.compile(r"mos|fet|^sg13_")
KIT_MODELS = re.compile(r"libs\.tech/ngspice/models/")
TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{}'"])+""")
INLINE_COMMENT = re.compile(r"(?:^|\s)(?:[$;]|//).*")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.I)


class StressError(ValueError):
    pass


# NETLIST
@dataclasses.dataclass(frozen=True)
class Device:
    name: str  # full instance name, lowercase (xdut.xmn1)
    model: str
    nodes: tuple  # D, G, S, B as the raw file names them, ground as 0

    @property
    def thin_oxide(self):
        return self.model.startswith("sg13_lv_")

    @property
    def limit_v(self):
        return LV_LIMIT_V if self.thin_oxide else HV_LIMIT_V


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    parent: "Subckt | None"
    lines: list = dataclasses.field(default_factory=list)  # (line number, tokens)
    children: dict = dataclasses.field(default_factory=dict)

    def find(self, name):
        scope = self
        while scope:
            if name in scope.children:
                return scope.children[name]
            scope = scope.parent
        return None


def logical_lines(text):
    """(line number, tokens) with comments removed, continuations joined and everything lowercase."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = INLINE_COMMENT.sub("", stripped).strip()
        if not stripped:
            continue
        if stripped.startswith("+"):
            if not joined:
                raise StressError(f"line {number}: continuation with no line before it")
            joined[-1][1] += " " + stripped[1:]
            continue
        joined.append([number, stripped])
    for number, line in joined:
        line = re.sub(r"\s*=\s*", "=", line.lower())
        tokens = TOKEN.findall(line)
        if tokens:
            yield number, tokens


def instance_nodes(tokens):
    """Nodes and subcircuit name of an X line, without its parameters."""
    words = []
    for token in tokens[1:]:
        if token == "params:" or "=" in token:
            break
        words.append(token)
    return words[:-1], words[-1] if words else None


def parse(text):
    top = Subckt(None, [], None)
    scope, globals_, in_control = top, set(), False
    for number, tokens in logical_lines(text):
        word = tokens[0]
        if in_control:
            in_control = word != ".endc"
            continue
        if word == ".control":
            in_control = True
        elif word == ".end":
            break
        elif word == ".subckt":
            if len(tokens) < 2:
                raise StressError(f"line {number}: .subckt with no name")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            if tokens[1] in scope.children:
                raise StressError(f"line {number}: .subckt {tokens[1]} is defined twice")
            scope.children[tokens[1]] = Subckt(tokens[1], ports, scope)
            scope = scope.children[tokens[1]]
        elif word == ".ends":
            if scope is top:
                raise StressError(f"line {number}: .ends with no .subckt open")
            scope = scope.parent
        elif word == ".global":
            globals_.update(tokens[1:])
        elif word in (".include", ".inc"):
            target = tokens[1].strip("'\"") if len(tokens) > 1 else ""
            if not KIT_MODELS.search(target):
                raise StressError(f"line {number}: .include {target} is not read here; "
                                  "pass the deck through read_deck first")
        elif word == ".lib" and len(tokens) < 3:
            raise StressError(f"line {number}: library sections (.lib NAME) are not read")
        elif word in (".if", ".elseif", ".else"):
            raise StressError(f"line {number}: conditional netlists ({word}) are not read")
        elif word[0] in "xm":
            scope.lines.append((number, tokens))
    if scope is not top:
        raise StressError(f".subckt {scope.name} has no .ends")
    return top, globals_


def devices(netlist_text, top=""):
    """Every sg13_lv and sg13_hv MOS of the flattened deck, in netlist order.

    netlist_text holds .subckt definitions and may hold top-level lines too; top adds more
    top-level lines (a string or a list of lines), such as a bench's `xdut ...` line.
    """
    if not isinstance(top, str):
        top = "\n".join(top)
    root, globals_ = parse(netlist_text + "\n" + top)
    found, names = [], set()

    def resolve(node, ports, prefix):
        if node in (GROUND, "gnd"):
            return GROUND
        if node in globals_:
            return node
        if node in ports:
            return ports[node]
        return prefix + node

    def expand(scope, ports, prefix, active):
        for number, tokens in scope.lines:
            name = prefix + tokens[0]
            if name in names:
                raise StressError(f"line {number}: a second instance named {name}")
            names.add(name)
            if tokens[0][0] == "m":
                if len(tokens) < 6 or any("=" in token for token in tokens[1:6]):
                    raise StressError(f"line {number}: MOS {name} does not have four nodes and a model")
                model = tokens[5]
                if model not in MODELS:
                    raise StressError(f"line {number}: {name} is an unknown device ({model}); "
                                      f"the checker knows {', '.join(MODELS)}")
                found.append(Device(name, model, tuple(resolve(node, ports, prefix) for node in tokens[1:5])))
                continue
            nodes, cell = instance_nodes(tokens)
            if cell is None:
                raise StressError(f"line {number}: {name} names no subcircuit")
            if cell in MODELS:
                if len(nodes) != 4:
                    raise StressError(f"line {number}: {name} ({cell}) has {len(nodes)} nodes, not 4 (d g s b)")
                found.append(Device(name, cell, tuple(resolve(node, ports, prefix) for node in nodes)))
                continue
            definition = scope.find(cell)
            if definition is None:
                if cell in KIT_LEAVES | COPIES:
                    continue
                if MOS_LIKE.search(cell):
                    raise StressError(f"line {number}: {name} is an unknown device ({cell}); "
                                      f"the checker knows {', '.join(MODELS)}")
                raise StressError(f"line {number}: {name} instantiates {cell}, which is never defined")
            if len(nodes) != len(definition.ports):
                raise StressError(f"line {number}: {name} has {len(nodes)} nodes but {cell} "
                                  f"has {len(definition.ports)} ports")
            if id(definition) in active:
                raise StressError(f"line {number}: {name} instantiates {cell} inside itself")
            inner = dict(zip(definition.ports, (resolve(node, ports, prefix) for node in nodes)))
            expand(definition, inner, name + ".", active | {id(definition)})

    expand(root, {}, "", frozenset())
    return found


def read_deck(path, depth=0):
    """A deck's text with its .include files inlined; the kit's model files are left out."""
    path = pathlib.Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise StressError(f"cannot read netlist {path} ({error.strerror or error})") from error
    if depth > 20:
        raise StressError(f"{path}: .include nested more than 20 deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = match[1].strip("'\"")
        if KIT_MODELS.search(target):
            continue
        found = [candidate for candidate in (path.parent / target, pathlib.Path(target)) if candidate.is_file()]
        if not found:
            raise StressError(f"{path}: included file {target} not found")
        lines.append(read_deck(found[0], depth + 1))
    return "\n".join(lines)


# CHECK
@dataclasses.dataclass(frozen=True)
class Worst:
    device: Device
    pair: str  # G-D, G-S, G-B, D-S, D-B or S-B
    value: float  # V
    time: "float | None"  # s, None when the plot has no time scale
    scale: "str | None"  # time, a sweep name, or None for an operating point
    scale_value: "float | None"
    point: int
    path: str
    plot: str
    plot_index: int  # 0-based in its file

    @property
    def limit_v(self):
        return self.device.limit_v

    @property
    def exceeded(self):
        return self.value > self.limit_v

    def where(self):
        if self.scale == "time":
            at = f"at time {self.time:.6g} s"
        elif self.scale:
            at = f"at {self.scale} {self.scale_value:.6g}"
        else:
            at = f"at point {self.point}"
        return f"{at} in {self.path}, plot {self.plot_index + 1} ({self.plot})"

    def text(self):
        return f"{self.device.name} ({self.device.model}) pair {self.pair}, {self.value:.6g} V {self.where()}"


@dataclasses.dataclass
class Report:
    results: list  # Worst of each device, in netlist order
    lv: Worst  # worst sg13_lv device
    hv: "Worst | None"  # worst sg13_hv device, reported against HV_LIMIT_V and never gating

    @property
    def worst_pair_v(self):
        return self.lv.value

    @property
    def exceeded(self):
        return self.lv.exceeded

    def lines(self, every=False):
        lines = [f"worst_pair_v = {self.lv.value:.6g}",
                 f"worst sg13_lv device {self.lv.text()}"]
        if self.exceeded:
            lines.append(f"limit {LV_LIMIT_V:.3g} V ({OVERSTRESS_FACTOR:g} times {NOMINAL_VDD_V:g} V) EXCEEDED "
                         f"by {self.lv.value - LV_LIMIT_V:.3g} V")
        else:
            lines.append(f"limit {LV_LIMIT_V:.3g} V ({OVERSTRESS_FACTOR:g} times {NOMINAL_VDD_V:g} V) not exceeded")
        if self.hv is None:
            lines.append("worst sg13_hv device none in the netlist")
        else:
            state = "exceeded" if self.hv.exceeded else "not exceeded"
            lines.append(f"worst sg13_hv device {self.hv.text()}, against {HV_LIMIT_V:.3g} V "
                         f"({OVERSTRESS_FACTOR:g} times {HV_SUPPLY_V:g} V) {state}, reported and not gating")
        if every:
            lines += [f"device {result.text()}" for result in self.results]
        return lines


def plot_worst(device, plot, columns):
    """The device's worst pair in one plot as (value, pair index, point)."""
    stack = []
    for terminal, node in zip(TERMINALS, device.nodes):
        if node == GROUND:
            stack.append(np.zeros(len(plot.values)))
            continue
        if node not in columns:
            raise StressError(f"{device.name}: node {node} ({terminal}) is not in {plot.where()}")
        wave = plot.values[:, columns[node]]
        bad = np.flatnonzero(~np.isfinite(wave))
        if bad.size:
            raise StressError(f"{device.name}: node {node} is not finite at point {bad[0]} in {plot.where()}")
        stack.append(wave)
    d, g, s, b = stack
    spread = np.abs(np.vstack([g - d, g - s, g - b, d - s, d - b, s - b]))
    pair, point = np.unravel_index(np.argmax(spread), spread.shape)
    return spread[pair, point], int(pair), int(point)


def check(netlist_text, raw_paths, top=""):
    """The worst terminal pair of every sg13_lv and sg13_hv device over every plot of every raw file."""
    found = devices(netlist_text, top)
    if not any(device.thin_oxide for device in found):
        raise StressError("the netlist holds no sg13_lv device, so there is nothing to judge")
    if isinstance(raw_paths, (str, pathlib.Path)):
        raw_paths = [raw_paths]
    plots = [plot for path in raw_paths for plot in read_raw(path)]
    if not plots:
        raise StressError("no raw file given")
    for plot in plots:
        if not len(plot.values):
            raise StressError(f"{plot.where()} holds no points")

    best = {}
    for plot in plots:
        columns, scale = plot.voltages(), plot.scale()
        for device in found:
            value, pair, point = plot_worst(device, plot, columns)
            if device.name in best and best[device.name].value >= value:
                continue
            scale_name, scale_value = (scale[0], float(scale[1][point])) if scale else (None, None)
            time = scale_value if scale_name == "time" else None
            best[device.name] = Worst(device, PAIRS[pair], float(value), time, scale_name, scale_value, point,
                                      plot.path, plot.name, plot.index)
    results = [best[device.name] for device in found]
    lv = max((result for result in results if result.device.thin_oxide), key=lambda result: result.value)
    hv = max((result for result in results if not result.device.thin_oxide), key=lambda result: result.value,
             default=None)
    return Report(results, lv, hv)


# READING A REPORT
LINE = re.compile(r"^(worst sg13_lv device|device) (\S+) \((\S+)\) pair ([GDSB]-[GDSB]), (\S+) V at "
                  r"(?:time (\S+) s|point \d+|\S+ \S+) in (\S+), plot \d+ \(.*\)$")


@dataclasses.dataclass(frozen=True)
class Line:
    """One device's worst pair as a report's lines give it."""

    device: str  # full instance name (xdut.x12)
    model: str
    pair: str
    value: float  # V
    time: "float | None"  # s, None at an operating point or a sweep point
    raw: pathlib.Path

    @property
    def instance(self):
        return self.device.split(".")[-1]

    @property
    def run(self):
        return self.raw.stem


def read_lines(text, path="the stress report"):
    """(worst sg13_lv device, [every device line]) from the lines that Report.lines writes."""
    worst, found = None, []
    for line in text.splitlines():
        if not line.startswith(("worst sg13_lv device", "device ")):
            continue
        match = LINE.match(line)
        if not match:
            raise StressError(f"{path}: cannot read {line!r}")
        kind, device, model, pair, value, time, raw = match.groups()
        try:
            read = Line(device, model, pair, float(value), float(time) if time else None, pathlib.Path(raw))
        except ValueError:
            raise StressError(f"{path}: a number of {line!r} is unreadable") from None
        if kind == "device":
            found.append(read)
        elif worst is None:
            worst = read
        else:
            raise StressError(f"{path} names two worst sg13_lv devices")
    if worst is None:
        raise StressError(f"{path} names no worst sg13_lv device")
    return worst, found


# COMMAND LINE
INSIDE, EXCEEDED, CANNOT_CHECK = 0, 1, 2  # exit codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.stress",
                                     description=f"Worst terminal pair of each sg13_lv device, against {LV_LIMIT_V:.3g} V.",
                                     epilog=f"Exits {INSIDE} inside the limit, {EXCEEDED} when it is exceeded and "
                                            f"{CANNOT_CHECK} when it cannot judge (a missing or unreadable file, a "
                                            "netlist that does not match the raw files, or a wrong command line).")
    parser.add_argument("netlist", help="netlist or whole deck; .include files are read, the kit's models are not")
    parser.add_argument("raw", nargs="+", help="ngspice raw files, binary or ASCII")
    parser.add_argument("--all", action="store_true", help="also print the worst pair of every device")
    args = parser.parse_args(argv)
    try:
        report = check(read_deck(args.netlist), args.raw)
    except (StressError, SimulationError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return CANNOT_CHECK
    except Exception:
        # an uncaught error exits 1, which here means exceeded
        sys.excepthook(*sys.exc_info())
        return CANNOT_CHECK
    print("\n".join(report.lines(args.all)))
    return EXCEEDED if report.exceeded else INSIDE


if __name__ == "__main__":
    sys.exit(main())
