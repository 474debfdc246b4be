import dataclasses
import os
import pathlib
import sys
import tomllib

from .. import sim
from ..sim.diodes import kit_copies

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bltol.limits.toml"
FIXTURE = ROOT / "spice" / "pad_esd.sp"
TIED_FIXTURE = ROOT / "spice" / "pad_esd_tied.sp"
LOAD_F = 10e-15
EDGE_SHARE = 0.2  # 0-100% edge time as a share of the period
OPTIONS = "klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16"
# ngspice's own tolerances, for the one run whose cost is a long unjudged stretch
SETTLING_OPTIONS = "klu method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-14"
RECEIVERS = ("rx3v_hv_1", "rx3v_stk2_1", "rx3v_stk3_1")


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Environment:
    """What signoff hands a command bench, read from its SIGNOFF_* variables."""

    cell: str
    corner: str
    process: str
    vdd: float
    temp: float
    vpad: float
    folder: pathlib.Path
    netlist: pathlib.Path
    header: pathlib.Path
    wells: pathlib.Path = None  # another folder of CELL_wells.sp files, for a comparison

    @classmethod
    def from_signoff(cls, cell, wells=None):
        """The environment of a bench run by signoff; wells, another folder of CELL_wells.sp, for a search's variant."""
        if wells and not (pathlib.Path(wells) / f"{cell}_wells.sp").is_file():
            raise BenchError(f"{wells} holds no {cell}_wells.sp")
        values = {}
        for key in ("CORNER", "PROCESS", "VDD", "TEMP", "VPAD", "DIR", "NETLIST", "HEADER"):
            value = os.environ.get(f"SIGNOFF_{key}")
            if not value:
                raise BenchError(f"SIGNOFF_{key} is not set; run this bench through signoff")
            values[key] = value
        try:
            numbers = {key: float(values[key]) for key in ("VDD", "TEMP", "VPAD")}
        except ValueError as error:
            raise BenchError(f"a SIGNOFF_ number is unreadable: {error}") from error
        for key in ("NETLIST", "HEADER"):
            if not pathlib.Path(values[key]).is_file():
                raise BenchError(f"SIGNOFF_{key} names {values[key]}, which is no file")
        return cls(cell, values["CORNER"], values["PROCESS"], numbers["VDD"], numbers["TEMP"], numbers["VPAD"],
                   pathlib.Path(values["DIR"]), pathlib.Path(values["NETLIST"]), pathlib.Path(values["HEADER"]),
                   pathlib.Path(wells) if wells else None)


    def simulated(self):
        """The netlist that the decks include: this cell's, with its parallel fingers merged, written afresh."""
        return sim.merged_copy(self.netlist, self.folder / f"{self.cell}.merged.spice", self.wells)


def run_bench(label, bench, cell, wells=None, errors=()):
    """Runs a bench under signoff and prints its figures as signoff reads them; returns the exit status."""
    try:
        figures = bench(Environment.from_signoff(cell, wells))
    except (BenchError, sim.SimulationError, *errors) as error:
        print(f"{label} {cell}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def targets(cell, path=LIMITS):
    """{corner: toggle-rate target in MHz} from the locked rate rows of a receiver."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
        corners = [entry["name"] for entry in data.get("corner", [])]
        found = {}
        for row in data.get("spec", []):
            if row.get("figure") == f"rate_{cell}.rate_mhz" and "min" in row:
                for corner in row.get("corners", corners):
                    found[corner] = max(found.get(corner, 0), float(row["min"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the rate targets ({error})") from error
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise BenchError(f"the limits file gives {cell} no rate target at {', '.join(missing)}")
    return found


# STIMULUS
def toggle(period_ns, cycles, high, start_ns=0.0, low=0.0, first_level=0):
    """PWL points of a square wave with edges of a fifth of the period, starting at first_level."""
    edge = EDGE_SHARE * period_ns
    points, t = [], start_ns
    levels = (low, high) if first_level == 0 else (high, low)
    for _ in range(cycles):
        points += [(t, levels[0]), (t + edge, levels[1]), (t + period_ns / 2, levels[1]),
                   (t + period_ns / 2 + edge, levels[0])]
        t += period_ns
    return points


def pwl(points):
    """A PWL source; times are written with enough digits that a 100 us hold keeps femtosecond steps apart."""
    texts, last = [], None
    for t, v in points:
        written = f"{t:.15g}"
        if last is not None and float(written) <= last:
            raise BenchError(f"PWL time {written} ns does not follow {last:.15g} ns")
        last = float(written)
        texts.append(f"{written}n {v:.6g}")
    return "pwl(" + " ".join(texts) + ")"


def chain(period_ns, high, segments, first_level=0, lead_ns=0.0, tail_ns=0.0):
    """PWL points of a PAD that starts at first_level and then toggles or holds in turn, with the start of each
    segment; a segment is ("toggle", cycles) or ("hold", ns), and every toggle cycle ends at first_level. The last
    segment may be ("hold_other", ns): one edge to the other level, held there for that time."""
    points, starts, t = [(0.0, high * first_level)], [], lead_ns
    for index, (kind, amount) in enumerate(segments):
        starts.append(t)
        if kind == "toggle":
            points += toggle(period_ns, amount, high, t, first_level=first_level)
            t += amount * period_ns
        elif kind == "hold" and amount > 0:
            t += amount
        elif kind == "hold_other" and amount > 0 and index == len(segments) - 1:
            points += [(t, high * first_level), (t + EDGE_SHARE * period_ns, high * (1 - first_level))]
            t += EDGE_SHARE * period_ns + amount
        else:
            raise BenchError(f"a PAD segment is a toggle of whole cycles or a hold of some time, or last a hold at the "
                             f"other level, not {kind} {amount}")
    if len(points) > 1 and points[1][0] == 0.0:
        points.pop(0)
    return points, starts, t + tail_ns


# DECK
def readable(path, what):
    """Fails, naming the file, unless it can be opened for reading; ngspice would only say that an include failed."""
    path = pathlib.Path(path)
    if not path.exists():
        raise BenchError(f"no {what} at {path}")
    try:
        with open(path, "rb"):
            pass
    except OSError as error:
        raise BenchError(f"cannot read the {what} {path} ({error.strerror or error})") from error


@dataclasses.dataclass
class Run:
    stem: str
    pad: list  # PWL points (ns, V), or a DC value
    vdd: float
    control: list
    fixture: str = "right"
    options: str = OPTIONS


def deck(env, run):
    ports = sim.subckt_ports(env.netlist, env.cell)
    names = {"PAD": "pad", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    if set(ports) != set(names):
        raise BenchError(f"{env.cell}: ports {' '.join(ports)} are not PAD Y VDD VSS")
    pad = pwl(run.pad) if isinstance(run.pad, list) else f"{run.pad:.6g}"
    fixture = FIXTURE if run.fixture == "right" else TIED_FIXTURE
    readable(fixture, "bench fixture")
    lines = [f"* bltol receiver bench {run.stem}: {env.cell} at {env.corner}, {env.temp:g} C",
             f'.include "{env.header}"', f'.include "{env.simulated()}"', f'.include "{env.folder / "dantenna_tt0.lib"}"']
    if run.fixture == "right":
        lines += [f'.include "{fixture}"', "xfix pad esdbus vss pad_esd"]
    else:
        lines += [f'.include "{fixture}"', "xfix pad vdd vss pad_esd_tied"]
    lines += [f"xdut {' '.join(names[port] for port in ports)} {env.cell}",
              f"vvdd vdd 0 {run.vdd:.6g}", "vvss vss 0 0", f"vpad pad 0 {pad}", f"cload y 0 {LOAD_F:.6g}"]
    lines += [f".option {run.options}", ".control", *run.control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(env, run, table=None, log=False):
    """Runs one deck in the bench's folder; returns (time, {name: values}) of the wrdata table, the log, or None."""
    env.folder.mkdir(parents=True, exist_ok=True)
    models, copies = env.folder / "dantenna_tt0.lib", kit_copies()
    if not models.exists() or models.read_text() != copies:  # a folder of an earlier run may hold older copies
        models.write_text(copies)
    text = sim.run_recorded(deck(env, run), env.folder, run.stem, seconds=3600)
    if log:
        return text
    if table is None:
        return None
    return sim.read_table(env.folder / f"{run.stem}.txt", table)


def transient(step_ns, stop_ns, probes, stem, max_ns):
    """A transient whose step is held below max_ns; the PAD corners are its breakpoints."""
    lines = ["set wr_singlescale", f"tran {step_ns:.4g}n {stop_ns:.6g}n 0 {max_ns:.4g}n",
             "let points = length(time)", "print points"]
    if probes:
        lines.append(f"wrdata {stem}.txt {' '.join(probes)}")
    return lines
