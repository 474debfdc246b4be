import argparse
import concurrent.futures
import dataclasses
import inspect
import json
import pathlib
import sys
import tomllib

from .. import sim
from ..configuration import KIT_CELLS, SetupError, corners
from . import benches, waves
from .deck import EDGE_SHARE, LIMITS, LOAD_F, ROOT, BenchError, Environment

GENERATOR = "bltol.receivers.kitrate"
NETLIST = "build/extracted/{cell}.spice"
FOLDER = ROOT / "build" / "kitrate"
RESULTS = "kitrate.json"
RAIL_SHARE = inspect.signature(waves.rail_events).parameters["share"].default  # the rate bench keeps the default
JUDGED_AFTER_CYCLES = 2  # benches.rate_passes judges the cycles after the second


def definition():
    """The rate bench's settings, recorded with every result so that a page can tell a stale run."""
    return {"edge_share": EDGE_SHARE, "load_f": LOAD_F, "cycles": benches.RATE_CYCLES,
            "judged_after_cycles": JUDGED_AFTER_CYCLES, "rail_share": RAIL_SHARE,
            "bounds_mhz": list(benches.RATE_BOUNDS_MHZ), "steps": benches.RATE_STEPS, "dcd_mhz": benches.DCD_MHZ}


# POINTS
def points(path=LIMITS):
    """(corner, temperature) of every receiver rate run, each corner at its own and at the rate rows' temperatures."""
    path = pathlib.Path(path)
    found = corners(path)
    try:
        data = tomllib.loads(path.read_text())
        temps = set()
        for row in data.get("spec", []):
            if str(row.get("figure", "")).startswith("rate_rx3v_") and row["figure"].endswith(".rate_mhz"):
                at = row.get("at", {}).get("temp", [])
                temps |= {float(temp) for temp in ([at] if not isinstance(at, list) else at)}
    except (tomllib.TOMLDecodeError, AttributeError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: cannot read the temperatures of the rate rows ({error})") from error
    if not temps:
        raise BenchError(f"{path} has no receiver rate row with temperatures")
    every = {(name, corner.temp) for name, corner in found.items()} | {(name, temp) for name in found for temp in temps}
    return sorted(every, key=lambda point: (list(found).index(point[0]), point[1]))


def where(corner, temp):
    return f"{corner}_temp_{temp:g}"


# NETLIST
def wrapper(cell, netlist):
    """The kit cell's extracted netlist and a subcircuit that puts its input on PAD and its output on Y.

    The receiver decks instantiate a cell by the ports PAD, Y, VDD and VSS, which the kit cells do not have.
    """
    setup = KIT_CELLS.get(cell)
    if setup is None:
        raise BenchError(f"no kit cell {cell}; the kit-rate run knows {', '.join(KIT_CELLS)}")
    if len(setup.inputs) != 1 or len(setup.outputs) != 1:
        raise BenchError(f"{cell} has {len(setup.inputs)} inputs and {len(setup.outputs)} outputs, not one each")
    ports = sim.subckt_ports(netlist, cell)
    names = {setup.inputs[0]: "PAD", setup.outputs[0]: "Y", "VDD": "VDD", "VSS": "VSS"}
    if sorted(ports) != sorted(names):
        raise BenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {' '.join(sorted(names))}")
    name = f"{cell}_on_pad"
    lines = [pathlib.Path(netlist).read_text().rstrip(), "", f".subckt {name} PAD Y VDD VSS",
             f"xcell {' '.join(names[port] for port in ports)} {cell}", f".ends {name}", ""]
    return name, "\n".join(lines)


def header(corner, temp):
    """Models, temperature and supply as signoff's header gives them, with PAD's high level at vdd."""
    return "\n".join([f"* {corner.name} temp={temp:g}", *sim.models(corner), ".option seed=1", f".temp {temp:g}",
                      f".param vdd={corner.vdd:g}", f".param vpad={corner.vdd:g}", ""])


# RUN
@dataclasses.dataclass(frozen=True)
class Job:
    cell: str
    corner: object
    temp: float
    folder: pathlib.Path
    netlist: pathlib.Path


def measure(job):
    """The rate bench of bltol.receivers.benches on one kit cell at one corner and temperature."""
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / "runs.txt").unlink(missing_ok=True)
    name, text = wrapper(job.cell, job.netlist)
    cells = job.folder / "cells.spice"
    cells.write_text(text)
    models = job.folder / "header.spice"
    models.write_text(header(job.corner, job.temp))
    env = Environment(name, job.corner.name, job.corner.process, job.corner.vdd, job.temp, job.corner.vdd, job.folder,
                      cells, models)
    figures = benches.rate(env)
    return {"cell": job.cell, "corner": job.corner.name, "temp": job.temp, "vdd": job.corner.vdd,
            "netlist": str(shown(job.netlist)), "folder": str(shown(job.folder)), **figures}


def shown(path):
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run(cells, folder, workers, limits=LIMITS):
    found = corners(limits)
    jobs = []
    for cell in cells:
        netlist = ROOT / NETLIST.format(cell=cell)
        if not netlist.is_file():
            raise BenchError(f"no extracted netlist of {cell} at {netlist}; make kit or signoff extract writes it")
        jobs += [Job(cell, found[corner], temp, pathlib.Path(folder).resolve() / cell / where(corner, temp), netlist)
                 for corner, temp in points(limits)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(measure, jobs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"kit cells, of {', '.join(KIT_CELLS)}; all by default")
    parser.add_argument("--folder", default=FOLDER, help=f"run folder; the results go to {RESULTS} in it")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    cells = list(dict.fromkeys(args.cells)) or list(KIT_CELLS)
    if unknown := [cell for cell in cells if cell not in KIT_CELLS]:
        parser.error(f"unknown cell {', '.join(unknown)}; the kit-rate run knows {', '.join(KIT_CELLS)}")
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    folder = pathlib.Path(args.folder).resolve()
    try:
        results = run(cells, folder, args.workers)
    except (BenchError, SetupError, sim.SimulationError, waves.WaveError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    record = {"generator": GENERATOR, "command": " ".join(["python -m", GENERATOR, *sys.argv[1:]] if argv is None else
                                                         ["python -m", GENERATOR, *argv]),
              "definition": definition(), "results": results}
    (folder / RESULTS).write_text(json.dumps(record, indent=1) + "\n")
    for result in results:
        print(f"{result['cell']} {result['corner']} {result['temp']:g} C: rate {result['rate_mhz']:.0f} MHz "
              f"(fails at {result['rate_fail_mhz']:.0f}), distortion {result['dcd_signed_pct']:+.1f}% at "
              f"{benches.DCD_MHZ:g} MHz")
    print(folder / RESULTS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
