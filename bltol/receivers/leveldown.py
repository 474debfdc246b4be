import argparse
import concurrent.futures
import json
import pathlib
import re
import sys

from .. import sim
from .. import stress as overstress
from ..configuration import corners
from ..sim.diodes import kit_copies, subcircuit
from .deck import EDGE_SHARE, LIMITS, LOAD_F, ROOT, BenchError, pwl, toggle
from .kitrate import header

# The kit's sg13g2_LevelDown on its schematic, through the project's overstress checker: PAD toggles between 0 and
# the IO supply at the study's edge share (a fifth of the period) at two rates, with iovdd at 3.3 V, the core VDD at
# tt and 10 fF on its core output. Its secondary protection holds the kit's dantenna, which stops ngspice on pad
# edges, so that diode is the project's copy with transit time 0 (dantenna_tt0), and dpantenna is the kit's own.
GENERATOR = "bltol.receivers.leveldown"
IO_SPICE = "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"
CELL = "sg13g2_LevelDown"
IOVDD = 3.3
POINTS_MHZ = (1000.0, 100.0)  # the study's edge at 1 GHz, and a tenth of that rate
PRE_LAYOUT = (1, 0)  # the kit's switch for estimated overlap and fringe capacitance, on and off
CYCLES = 6
CORNER = "tt"
FOLDER = ROOT / "build" / "leveldown"
RESULTS = "leveldown.json"
TOP = f"xdut vdd vss iovdd vss pad core {CELL}"
OPTIONS = "klu method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16"
MAX_STEP_SHARE = 0.01  # of the period


def kit_netlist(pre_layout=1):
    """sg13g2_LevelDown and the subcircuits under it, read from the kit's sg13g2_io netlist, with dantenna as
    dantenna_tt0 and, for pre_layout=0, that switch on each of its MOS."""
    path = sim.pdk_root() / IO_SPICE
    if not path.is_file():
        raise BenchError(f"no kit IO netlist at {path}")
    text = path.read_text(errors="replace")
    found, todo = {}, [CELL]
    while todo:  # the cell and every sg13g2_ subcircuit under it; the kit's devices are leaves
        name = todo.pop()
        found[name] = subcircuit(text, name, path)
        for line in found[name].splitlines()[1:-1]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "Xx" and words[-1].startswith("sg13g2_") and words[-1] not in found:
                todo.append(words[-1])
    netlist = "\n\n".join(found.values())
    if not re.search(r"\bdantenna\b", netlist):
        raise BenchError(f"{path}: {CELL}'s protection holds no dantenna, which this bench replaces")
    netlist = re.sub(r"\bdantenna\b", "dantenna_tt0", netlist)
    if pre_layout == 0:
        netlist = re.sub(r"^(X\S+\s.*\bsg13_(?:lv|hv)_(?:n|p)mos\b.*)$", r"\1 pre_layout=0", netlist, flags=re.M)
    elif pre_layout != 1:
        raise BenchError(f"pre_layout is 0 or 1, not {pre_layout}")
    return f"* {CELL} and its subcircuits from the kit's {IO_SPICE}, written by {GENERATOR}\n\n{netlist}\n"


def deck(stem, corner, mhz, pre_layout, folder):
    period = 1000.0 / mhz
    pad = toggle(period, CYCLES, IOVDD, start_ns=period / 2)
    stop = period / 2 + (CYCLES + 1) * period
    (folder / f"{stem}.cells.spice").write_text(kit_netlist(pre_layout=pre_layout))
    lines = [f"* {GENERATOR}: {CELL} on its schematic at {corner.name}, {mhz:g} MHz, pre_layout={pre_layout}",
             f'.include "{folder / "header.spice"}"', f'.include "{folder / "dantenna_tt0.lib"}"',
             f'.include "{folder / f"{stem}.cells.spice"}"', ".global sub!", TOP,
             f"vvdd vdd 0 {corner.vdd:.6g}", f"viovdd iovdd 0 {IOVDD:g}", "vvss vss 0 0", "vsub sub! 0 0",
             f"vpad pad 0 {pwl(pad)}", f"cload core 0 {LOAD_F:.6g}", f".option {OPTIONS}", ".control",
             f"tran {period / 100:.4g}n {stop:.6g}n 0 {MAX_STEP_SHARE * period:.4g}n", f"write {stem}.raw", "quit", ".endc",
             ".end", ""]
    return "\n".join(lines)


def run_point(job):
    """One run at (mhz, pre_layout); returns its worst sg13_lv pair as the checker reports it."""
    mhz, pre_layout, corner, folder = job
    stem = f"leveldown_{mhz:.0f}mhz_pre{pre_layout}"
    sim.run(deck(stem, corner, mhz, pre_layout, folder), folder, stem, seconds=1800)
    raw = folder / f"{stem}.raw"
    if not raw.is_file():
        raise BenchError(f"{stem} left no raw file in {folder}; see {stem}.log")
    report = overstress.check((folder / f"{stem}.cells.spice").read_text(), [raw], top=[TOP])
    (folder / f"{stem}.stress.txt").write_text("\n".join(report.lines(every=True)) + "\n")
    lv = report.lv
    return {"mhz": mhz, "edge_ns": round(EDGE_SHARE * 1000.0 / mhz, 6), "pre_layout": pre_layout, "worst_pair_v": round(lv.value, 4),
            "device": lv.device.name, "pair": lv.pair, "time_ns": round(lv.time * 1e9, 4) if lv.time is not None else None}


def measure(folder=FOLDER, workers=4):
    """Runs every point and writes their results to folder/RESULTS; returns them."""
    corner = corners(LIMITS).get(CORNER)
    if corner is None:
        raise BenchError(f"{LIMITS} has no corner {CORNER}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, corner.temp))
    (folder / "dantenna_tt0.lib").write_text(kit_copies())
    jobs = [(mhz, pre, corner, folder) for mhz in POINTS_MHZ for pre in PRE_LAYOUT]
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(run_point, jobs))
    out = {"cell": CELL, "corner": CORNER, "iovdd": IOVDD, "vdd": corner.vdd, "load_f": LOAD_F, "cycles": CYCLES,
           "diodes": "dantenna as dantenna_tt0 (transit time 0), dpantenna the kit's", "points": results}
    (folder / RESULTS).write_text(json.dumps(out, indent=1) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}", description=f"{CELL} on the kit's schematic "
                                     "through the project's overstress checker, toggling PAD at two rates.")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    for entry in measure(FOLDER, args.workers)["points"]:
        print(f"{CELL} {entry['mhz']:g} MHz, {entry['edge_ns']:g} ns edges, pre_layout={entry['pre_layout']}: "
              f"{entry['worst_pair_v']:.3f} V ({entry['device']} {entry['pair']})")
    print(FOLDER / RESULTS)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, sim.SimulationError, overstress.StressError) as error:
        sys.exit(f"{GENERATOR}: {error}")
