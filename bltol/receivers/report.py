import argparse
import csv
import dataclasses
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import gdstk
import numpy as np


from .. import cells as drawn_cells
from ..budget import BudgetError, read_runs
from .. import sim
from .. import stress as overstress
from ..configuration import Corner, SetupError, read_configuration
from ..sim.diodes import kit_copies
from . import benches, chains, leveldown, variants
from .deck import FIXTURE, LIMITS, ROOT, BenchError, Environment, Run, simulate

GENERATOR = "bltol.receivers.report"
CELLS = ("rx3v_hv_1", "rx3v_stk2_1", "rx3v_stk3_1")
STACK = "rx3v_stk3_1"
WELLS = (("MN3", "t4", "g3"), ("MN2", "t2", "g2"))  # device, p-well, ring; MN1's ring is its own well, X
MIM_FF_PER_UM2 = 1.5
SPEC = ROOT / "build" / "signoff" / "bltol" / "spec"
CONFIG = ROOT / "signoff" / "bltol.toml"
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted"}  # values.csv's netlist column, and ours
SIM_CORES = 2
RATE_POINTS = (("tt", "_rate_tt", "tt"), ("tt -40 C", "_rate", "tt temp=-40"), ("tt 125 C", "_rate", "tt temp=125"),
               ("ss -40 C", "_rate", "ss temp=-40"), ("ss 125 C", "_rate", "ss temp=125"))  # column, row suffix, where
DCD_POINTS = (("distortion tt", "tt"), ("distortion ss", "ss"))
SIGNED_DCD = "dcd_signed_pct"
SWEEPS = tuple((name, process, vdd, temp, vpad) for name, process, vdd, temp in (  # corner, process, vdd, temp
    ("tt", "tt", 1.2, 25), ("ss", "ss", 1.08, 125), ("ff cold", "ff", 1.32, -40), ("ff hot", "ff", 1.32, 125))
    for vpad in (3.3, 3.6))  # highest PAD voltage
SWEEP_STEP_V = 0.05
STACK_CURRENT_POINTS = tuple((process, vdd, temp, vpad) for process, vdd, temps in (
    ("tt", 1.2, (-40, 25, 125)), ("ss", 1.08, (-40, 25, 125)), ("ff", 1.32, (-40, 125))) for temp in temps for vpad in (3.3, 3.6))
LEVELDOWN = {  # the kit notes, section "The kit's own 3.3 V input path"
    "schematic": {"tt": 1059.0, "ss 125 C": 687.0, "ss -40 C": 491.0},
    "extracted": {"tt": 1258.0, "ss 125 C": 805.0, "ss -40 C": 580.0},
    "dcd": {"tt": 41, "ss 125 C": 54, "ss -40 C": 74},
}
CIRCUITS = {
    "rx3v_hv_1": [
        "rx3v_hv_1 takes the pad on the gates of a cascoded sg13_hv inverter on VDD: MPH (16 um) and MNH (2 um) "
        "have their gates on PAD, and the cascodes MPC (24 um, gate at VSS) and MNC (4 um, gate at VDD) sit between "
        "them and the output node XB. The least MIM capacitor (cap_cmim, 1.15 by 1.15 um, 2.2 fF) joins the two "
        "cascode nodes P1 and N1, and an sg13_lv inverter (4 um and 2 um) drives Y.",
        "The cascodes are there because a plain sg13_hv inverter does not keep its sg13_lv load inside the window. "
        "Each pad edge couples through the gate-drain capacitance of the input devices into XB, up to 0.44 V outside "
        "the rails (variant plain below, 1.639 V on MP1's gate-source pair). With the cascodes the input devices' drains P1 and N1 take that coupling, and "
        "what reaches XB comes through the cascodes as they conduct. The capacitor from P1 to N1 is a cancelling "
        "coupling: on a rising edge N1 falls as soon as MNH turns on, while P1 is still being lifted through MPH, and on "
        "a falling edge P1 rises while N1 is being pulled down, so each node's early swing offsets the other's kick. It "
        "replaced the 10 fF that the cell loaded XB with before (variant previous), and the larger inverter's gates load "
        "XB in its place and drive Y harder. The variant search below chose these sizes."],
    "rx3v_stk2_1": [
        "rx3v_stk2_1 passes the pad through two sg13_lv NMOS in series (MN2 at the pad and MN1, 6 um each) with their "
        "gates at VDD, so X rises to VDD less a threshold. The first inverter is skewed low (0.6 um PMOS, 4 um NMOS) "
        "so that it trips on that level, a weak PMOS restorer (0.3 by 0.5 um, gate on XB) lifts X to VDD, and a second "
        "inverter (2 um and 3 um) drives Y. The least MIM capacitor (1.15 by 1.15 um, 2.2 fF) feeds each pad edge "
        "forward from PAD to X: cold at ss, X settles only about 30 mV above the first inverter's trip point, and the "
        "capacitor's step carries X past it. The larger NMOS of the second inverter loads XB, which keeps XB's "
        "overshoot on the first inverter's NMOS no higher than before. MN2's bulk is the substrate, so 3.3 V on PAD lies "
        "across it by construction, and with VDD at 0 V the capacitor's step adds to it (table of variants below). The "
        "variant search below chose these sizes."],
    "rx3v_stk3_1": [
        "rx3v_stk3_1 passes the pad through three sg13_lv NMOS in series (MN3 at the pad, MN2, MN1, 6 um each), each in "
        "its own isolated p-well tied to its source, in the kit's isolbox form (7.245 by 6.38 um with a 1.05 um NWell ring). A split divider of diode-connected sg13_lv PMOS, each "
        "n-well on its source, hangs from PAD: two weak devices (0.15 by 1 um) from PAD to T5, one strong device (2 by "
        "0.13 um) from T5 to T4 and four weak devices below. The strong device keeps T5 0.2 to 0.4 V above T4, so MN3 "
        "stays in deep subthreshold while it follows G3, and the weak ones set the PAD current. The taps are the "
        "stack's middle nodes: MN3's source is T4 and MN2's is T2. MIM capacitors across the divider devices carry the "
        "edges, 300 fF each but C5 (T5 to T4), which is 700 fF so that T4 takes on an edge the share of PAD that the "
        "divider gives it at DC. T4 and T2 sit on top plates only.",
        "MN2's gate G2 is max(VDD, T2), M is max(G2, T4) and MN3's gate G3 is max(M, T5), built from PMOS selectors "
        "with their n-wells on their outputs. With VDD at 0 V the selectors alone are too slow on a first edge, so 25 fF "
        "from PAD to G3 and MPU, a 12 um diode-connected PMOS from T5, lift G3, and 12.5 fF from T3 to G2 lift G2 so that "
        "M, which follows T4, never runs ahead of G2 by more than the window. MS2A (4 um) returns G2 to VDD after each "
        "falling edge. MN1's gate is VDD. The rings of MN3's and MN2's isolated wells sit on G3 and G2, and the stress "
        "runs give each well's excursion above its ring (table below). MN1's ring is X, its own well, so that X carries "
        "no junction to VDD. X goes to a skewed first inverter (1.2 um PMOS, 4 um NMOS) with a weak restorer (0.3 by 0.5 um), and a "
        "second inverter drives Y. The divider is inside the cell, so only PAD is routed."],
}


class ReportError(RuntimeError):
    pass


# NETLISTS
def schematic(cell, path=None):
    """The cell's CDL (or another CDL of it) as ngspice reads it: kit MOS devices are subcircuits, so M lines
    become X lines."""
    path = pathlib.Path(path) if path else ROOT / "cells" / f"{cell}.cdl"
    if not path.is_file():
        raise ReportError(f"no schematic at {path}")
    return "\n".join("X" + line if re.match(r"^M\S*\s", line) else line for line in path.read_text().splitlines()) + "\n"


def prepare(folder, cell):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(schematic(cell))
    (folder / "dantenna_tt0.lib").write_text(kit_copies())


def header(corner):
    return [*sim.models(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def environment(folder, cell, corner, vpad, run_folder=None):
    """A bench environment for the cell's schematic prepared in folder, with the corner's models, run in run_folder."""
    run_folder = run_folder or folder
    models = run_folder / f"header_{corner.name}.spice"
    models.write_text("\n".join(header(corner)) + "\n")
    return Environment(cell, corner.name, corner.process, corner.vdd, corner.temp, vpad, run_folder, folder / f"{cell}.spice", models)


# DC SWEEP
def sweep(folder, cell, corner, vpad, vdd, fixture="right"):
    """(largest PAD current, largest VDD current) in A over PAD from 0 to vpad."""
    env = environment(folder, cell, corner, vpad)
    control = [f"dc vpad 0 {vpad:g} {SWEEP_STEP_V:g}", "let ipad = -i(vpad)", "let ivdd = -i(vvdd)",
               "print vecmax(abs(ipad))", "print vecmax(abs(ivdd))"]
    stem = f"sweep_{cell}_{corner.name}_{vdd:g}_{fixture}".replace(" ", "_").replace(".", "p")
    log = simulate(env, Run(stem, 0.0, vdd, control, fixture=fixture), log=True)
    found = re.findall(r"^vecmax\(abs\((\w+)\)\)\s*=\s*(\S+)", log, re.M)
    values = {name: float(value) for name, value in found}
    if set(values) != {"ipad", "ivdd"}:
        raise ReportError(f"{folder / stem}.log holds no sweep maxima")
    return values["ipad"], values["ivdd"]


def stack_currents(folder):
    """{(process, temp, vpad): current bench figures} of rx3v_stk3_1's schematic at its pad level."""
    found = {}
    for process, vdd, temp, vpad in STACK_CURRENT_POINTS:
        point = folder / f"current_{process}_{temp}_{vpad:g}".replace(".", "p")
        point.mkdir(parents=True, exist_ok=True)
        env = environment(folder, STACK, Corner(f"{process}_{temp}", process, vdd, temp), vpad, point)
        found[(process, temp, vpad)] = benches.current(env)
    return found


# MODEL CHANGE
def model_change(folder, cells):
    """Largest difference in the pad and output voltages between the kit's dantenna and dantenna_tt0, on the first
    of the cells on which the shipped model runs, with that cell and the cells on which it stopped.

    The pad is driven through 50 ohm, so that the diode can move it; the edge is slow enough that the
    shipped model ran on some cells.
    """
    stopped = []
    for cell in cells:
        try:
            found = model_runs(folder, cell)
        except sim.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            stopped.append(cell)
            continue
        return found | {"cell": cell, "stopped": stopped}
    raise ReportError(f"the kit's dantenna stopped ngspice on the 2 ns edge with every cell ({', '.join(cells)})")


def model_runs(folder, cell):
    corner = Corner("tt", "tt", 1.2, 25)
    results = {}
    for model in ("dantenna", "dantenna_tt0"):
        lines = [f"* bltol dantenna comparison: {model}", *header(corner),
                 f'.include "{folder / (cell + ".spice")}"', f'.include "{folder / "dantenna_tt0.lib"}"',
                 f"xdut pad y vdd vss {cell}", "vvdd vdd 0 1.2", "vvss vss 0 0",
                 "vsrc src 0 pulse(0 3.3 1n 2n 2n 20n 44n)", "rsrc src pad 50",
                 f"xdn0 vss pad {model} l=1.26u w=27.78u", f"xdn1 vss pad {model} l=1.26u w=27.78u",
                 "xdp0 pad esdbus dpantenna l=1.26u w=27.78u", "xdp1 pad esdbus dpantenna l=1.26u w=27.78u",
                 "cbus esdbus vss 5p", "cload y 0 10f", ".option klu method=gear reltol=1e-4", ".control",
                 "set wr_singlescale", "tran 10p 88n 0 20p", f"wrdata {model}_{cell}.txt v(pad) v(y)", "quit", ".endc", ".end", ""]
        sim.run("\n".join(lines), folder, f"{model}_{cell}")
        results[model] = sim.read_table(folder / f"{model}_{cell}.txt", ["pad", "y"])
    (t0, shipped), (t1, changed) = results["dantenna"], results["dantenna_tt0"]
    grid = np.linspace(0, min(t0[-1], t1[-1]), 20001)
    return {name: float(np.max(np.abs(np.interp(grid, t0, shipped[name]) - np.interp(grid, t1, changed[name]))))
            for name in ("pad", "y")}


# ISOLBOX MODEL CHANGE
ISOLBOX_POINTS = (Corner("tt", "tt", 1.2, 25), Corner("tt", "tt", 1.2, 125), Corner("ss", "ss", 1.08, -40),
                  Corner("ss", "ss", 1.08, 125))


def isolbox_change(spec, folder, netlist=ROOT / "build" / "extracted" / f"{STACK}.spice"):
    """(where, run, worst pair with the kit's isolbox or None where ngspice stopped, with isolbox_lc as signed off)
    for every stress run of rx3v_stk3_1 at ISOLBOX_POINTS, on the extracted netlist that signoff extract writes."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise ReportError(f"no {netlist}; make extract writes it")
    wells = pathlib.Path(folder) / "kit_isolbox"
    wells.mkdir(parents=True, exist_ok=True)
    text = (sim.netlist.WELLS / f"{STACK}_wells.sp").read_text()
    if " isolbox_lc " not in text:
        raise ReportError(f"{sim.netlist.WELLS / (STACK + '_wells.sp')} holds no isolbox_lc")
    (wells / f"{STACK}_wells.sp").write_text(text.replace(" isolbox_lc ", " isolbox "))
    rows = []
    for corner in ISOLBOX_POINTS:
        where = f"{corner.process}_temp_{corner.temp:g}"
        signed = {state: float(value) for state, _, value in stack_states(spec, where)[0]}
        run_folder = pathlib.Path(folder) / f"isolbox_{where}"
        run_folder.mkdir(parents=True, exist_ok=True)
        models = run_folder / "header.spice"
        models.write_text("\n".join([*header(corner), f".param vpad=3.3", f'.include "{FIXTURE}"']) + "\n")
        env = Environment(STACK, corner.name, corner.process, corner.vdd, corner.temp, 3.3, run_folder, netlist, models, wells)
        checked = env.simulated().read_text()
        for run in benches.stress_runs(env):
            state = state_name(run.stem)
            try:
                simulate(env, run)
                kit = overstress.check(checked, [run_folder / f"{run.stem}.raw"],
                                       top=[f"xdut pad y vdd vss {STACK}"]).lv.value
            except (BenchError, sim.SimulationError):
                kit = None
            rows.append((f"{corner.process} {corner.temp:g} C", state, kit, signed[state]))
    return rows


def isolbox_section(rows):
    lines = ["## Isolated wells' model", "",
             "The benches add the isolated wells' junctions to the extracted netlist of rx3v_stk3_1 from "
             "`spice/rx3v_stk3_1_wells.sp`, as `isolbox_lc`, the kit's isolbox with the capacitance of its p-well and of "
             "its ring's corner as linear capacitors at their zero-bias values, because the kit's diodes for them stop "
             "ngspice on pad edges with VDD at 0 V (design review, rows 40 and 41). The stress runs with the kit's own "
             "isolbox, on the same extracted netlist, against the sign-off's:", ""]
    body = [(where, state, "stopped" if kit is None else f"{kit:.3f}", f"{signed:.3f}",
             "" if kit is None else f"{(signed - kit) * 1000:+.1f}") for where, state, kit, signed in rows]
    lines += table(("point", "run", "kit's isolbox (V)", "isolbox_lc, signed off (V)", "difference (mV)"), body)
    done = [signed - kit for _, _, kit, signed in rows if kit is not None]
    if not done:
        raise ReportError("no stress run converged with the kit's isolbox")
    lines += [f"Where both run, isolbox_lc moves the worst pair by {min(done) * 1000:+.1f} to {max(done) * 1000:+.1f} mV, "
              f"and the kit's model stops in {sum(kit is None for _, _, kit, _ in rows)} of {len(rows)} runs.", ""]
    return lines


# BENCH FIGURES
def read_values(path):
    """The rows of a values.csv that signoff wrote, each with its value as a number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"no {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values() or not {"row", "where", "value", "netlist"} <= set(row):
            raise ReportError(f"{path}, line {number}: not a row of row, where, value, unit and netlist")
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise ReportError(f"{path}, line {number}: {row['value']!r} is no number") from None
        if row["netlist"] not in NETLIST_WORDS:
            raise ReportError(f"{path}, line {number}: netlist {row['netlist']!r} is neither schematic nor layout")
    return rows


def values(spec=SPEC):
    path = pathlib.Path(spec) / "values.csv"
    if not path.is_file():
        raise ReportError(f"no {path}; run signoff run signoff/bltol.toml --only spec first")
    return read_values(path)


def pick(rows, row, where):
    for found in rows:
        if found["row"] == row and found["where"] == where:
            return float(found["value"])
    raise ReportError(f"values.csv has no {row} at {where}")


def signed_distortion(spec, bench, where, magnitude):
    """The rate bench's dcd_signed_pct at one point, read from the log that signoff keeps of the bench command.

    values.csv holds only the figures that a spec row names, and the distortion rows name the magnitude, dcd_pct.
    """
    path = pathlib.Path(spec) / bench / re.sub(r"[^\w.+-]", "_", where) / "command.log"  # signoff's folder of the point
    if not path.is_file():
        raise ReportError(f"no {path}, the log of {bench} at {where} that holds its {SIGNED_DCD}")
    found = re.findall(rf"(?m)^{SIGNED_DCD} = (\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise ReportError(f"{path} has {len(found)} lines of {SIGNED_DCD}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{path}: {SIGNED_DCD} = {found[0]!r} is no number") from None
    if abs(abs(value) - magnitude) > 1e-6 * max(1.0, magnitude):
        raise ReportError(f"{path} gives {SIGNED_DCD} {value:g}, values.csv {magnitude:g} as its magnitude; they come "
                          "from different runs")
    return value


def budget(spec=SPEC):
    """(bench, where, runs, points, seconds) from each bench folder's runs.txt."""
    found = []
    for path in sorted(pathlib.Path(spec).glob("*/*/runs.txt")):
        try:
            runs = read_runs(path)
        except BudgetError as error:
            raise ReportError(str(error)) from error
        found.append((path.parent.parent.name, path.parent.name, len(runs), sum(run[1] for run in runs),
                      sum(run[2] for run in runs)))
    if not found:
        raise ReportError(f"no runs.txt under {spec}")
    return found


# NETLIST OF EACH ROW
def configuration(path=CONFIG):
    """({cell: whether it has a layout}, {bench: cell}) from a signoff configuration and the files it includes.

    A [[cell]] entry is laid over [library], and an empty layout takes the library's away, as signoff reads them.
    """
    try:
        found = read_configuration(path)
    except SetupError as error:
        raise ReportError(str(error)) from error
    library, entries, benches = found["library"], found["cell"], found["bench"]
    merged = {name: dict(library) for name in library.get("cells", [])}
    for entry in entries:
        if "name" not in entry:
            raise ReportError(f"{path}: a [[cell]] entry has no name")
        merged.setdefault(entry["name"], dict(library)).update(entry)
    drawn = {name: bool(settings.get("layout")) for name, settings in merged.items()}
    cells = {}
    for entry in benches:
        held = entry.get("cell", [])
        held = [held] if isinstance(held, str) else held
        if len(held) == 1:
            cells[entry.get("name")] = held[0]
    return drawn, cells


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"no {path}; run signoff run signoff/bltol.toml --only spec first")
    try:
        report = json.loads(path.read_text())
        items = [item["name"] for item in report["checks"]["spec"]["items"]]
        figures = list(report.get("figures", {}))
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no spec check with named items ({error})") from error
    return items, figures


def report_netlist(items, figures, cell, path="report.json"):
    """'schematic' or 'extracted' for the cell's rows, from how signoff names their items and figures.

    signoff judges a row of a cell without a layout in a second item ROW/schematic and records its figure as
    spec.ROW.schematic; once the cell has a layout the row stands alone.
    """
    names = [name for name in items if name.startswith(cell + "_")]
    rows = {name for name in names if "/" not in name}
    on_schematic = {name.removesuffix("/schematic") for name in names if name.endswith("/schematic")}
    marks = {key.endswith(".schematic") for key in figures if key.startswith(f"spec.{cell}_")}
    if not rows:
        raise ReportError(f"{path} has no spec rows of {cell}")
    if on_schematic == rows and marks <= {True}:
        return "schematic"
    if not on_schematic and marks <= {False}:
        return "extracted"
    raise ReportError(f"{path} has {cell}'s rows on the schematic ({', '.join(sorted(on_schematic)) or 'none'}) "
                      f"and extracted ({', '.join(sorted(rows - on_schematic)) or 'none'}) at once")


def values_netlist(rows, cell, path="values.csv"):
    found = {NETLIST_WORDS[row["netlist"]] for row in rows if row["row"].startswith(cell + "_")}
    if len(found) != 1:
        raise ReportError(f"{path} has " + (f"{cell}'s rows on both netlists" if found else f"no rows of {cell}"))
    return found.pop()


def netlists(cells, rows, items, figures, drawn, config=CONFIG, values_path="values.csv", report_path="report.json"):
    """{cell: 'schematic' or 'extracted'}, where values.csv, report.json and the configuration agree."""
    found = {}
    for cell in cells:
        if cell not in drawn:
            raise ReportError(f"{config} has no cell {cell}")
        marked = values_netlist(rows, cell, values_path)
        named = report_netlist(items, figures, cell, report_path)
        given = "extracted" if drawn[cell] else "schematic"
        if not marked == named == given:
            raise ReportError(f"{cell}: {values_path} has its rows {marked} and {report_path} {named}, while {config} gives it "
                              f"{'a layout' if drawn[cell] else 'no layout'}; run signoff again after the layout changes")
        found[cell] = given
    return found


# SCHEMATIC RATES OF DRAWN CELLS
@dataclasses.dataclass
class OwnRun:
    rows: list
    command: str
    log: pathlib.Path
    folder: pathlib.Path


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def schematic_command(cell, config, out):
    return ["signoff", "sim", shown(config), f"rate_{cell}", "--schematic", "-j", str(SIM_CORES), "--out", shown(out)]


def schematic_rates(cell, config, folder):
    """The rate bench of a drawn cell on its schematic, run by signoff sim into its own folder.

    signoff sim exits 1 when a row is missed, which a slow schematic often is, so only its values.csv tells a run
    that gave figures from one that did not.
    """
    out = pathlib.Path(folder) / f"schematic_rate_{cell}"
    log = pathlib.Path(folder) / f"schematic_rate_{cell}.log"
    command = schematic_command(cell, config, out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "spec" / "values.csv").unlink(missing_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ReportError("signoff is not on PATH, so the schematic rates of drawn cells cannot be run") from error
    log.write_text(done.stdout + done.stderr)
    words = " ".join(command)
    if done.returncode not in (0, 1):
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise ReportError(f"{words} exited {done.returncode}: {last[0]}; see {log}")
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{words} wrote no {path}; see {log}")
    rows = read_values(path)
    if wrong := [row["row"] for row in rows if row["netlist"] != "schematic"]:
        raise ReportError(f"{path} has {wrong[0]} on the extracted netlist, though {words} asks for the schematic")
    for name, where in [(cell + suffix, where) for _, suffix, where in RATE_POINTS] + [(cell + "_dcd", where) for _, where in DCD_POINTS]:
        if not any(row["row"] == name and row["where"] == where for row in rows):
            raise ReportError(f"{words} gave no {name} at {where}; see {log}")
    return OwnRun(rows, words, log, out)


def worst_text(spec, cell, where):
    path = pathlib.Path(spec) / f"stress_{cell}" / where / "stress.txt"
    if not path.is_file():
        raise ReportError(f"no {path}")
    line = path.read_text().splitlines()[1]
    match = re.match(r"worst sg13_lv device (\S+) \((\S+)\) pair (\S+), (\S+) V at (?:time (\S+) s|point \d+) in \S+/(\S+)\.raw", line)
    if not match:
        raise ReportError(f"{path}: cannot read {line!r}")
    device, model, pair, value, at, run = match.groups()
    name = device.split(".")[-1]
    simulated = path.parent / "cells.spice"
    if re.fullmatch(r"x\d+", name):
        if not simulated.is_file():
            raise ReportError(f"no {simulated}, the netlist that the stress bench simulated")
        name = extracted_name(name, simulated.read_text(), (ROOT / "cells" / f"{cell}.cdl").read_text())
    else:
        name = name[1:].upper()
    return f"{name} {pair}, {float(value):.3f} V in {run}"


def extracted_name(instance, extracted, schematic):
    """An extracted instance named after the schematic device of its model on the same nodes, source and drain either way."""
    def terminals(fields):
        d, g, s, b = (field.lower() for field in fields[1:5])
        return (frozenset((d, s)), g, b)

    found = [line.split() for line in extracted.splitlines() if line.split()[:1] == [instance.upper()] or line.split()[:1] == [instance]]
    if len(found) != 1 or len(found[0]) < 6:
        raise ReportError(f"the extracted netlist holds no single instance {instance}")
    model, key = found[0][5].lower(), terminals(found[0])
    names = [fields[0] for fields in (line.split() for line in schematic.splitlines())
             if len(fields) >= 6 and fields[0][0] in "Mm" and fields[5].lower() == model and terminals(fields) == key]
    label = f"{instance.upper()} of the extracted netlist"
    return f"{names[0]} ({label})" if len(names) == 1 else label


# THREE-HIGH STACK
def stack_runs(spec, where):
    """The raw files of the stack's stress runs; every run that runs.txt records must have left one."""
    folder = pathlib.Path(spec) / f"stress_{STACK}" / where
    record = folder / "runs.txt"
    if not record.is_file():
        raise ReportError(f"no stress runs of {STACK} in {folder}")
    stems = [line.split()[0] for line in record.read_text().splitlines() if line.startswith("stress_")]
    if not stems:
        raise ReportError(f"{record} records no stress run")
    raws = [folder / f"{stem}.raw" for stem in stems]
    if missing := [raw.name for raw in raws if not raw.is_file()]:
        raise ReportError(f"stress run {missing[0].removesuffix('.raw')} of {STACK} left no {missing[0]} in {folder}")
    return folder, sorted(raws)


def state_name(stem):
    """A stress run's state as the tables give it: the toggling at the corner's target rate is toggle_target."""
    return re.sub(r"toggle_(\d+)", lambda m: m[0] if m[1] == "500" else "toggle_target", stem.removeprefix("stress_"))


def stack_states(spec, where):
    """(run, worst sg13_lv pair text) for each stress run of the three-high stack, and the wells' excursions."""
    folder, raws = stack_runs(spec, where)
    netlist = (folder / "cells.spice").read_text()
    states, wells = [], {name: (-1e9, "") for name, _, _ in WELLS}
    for raw in raws:
        report = overstress.check(netlist, [raw], top=[f"xdut pad y vdd vss {STACK}"])
        worst = report.lv
        state = state_name(raw.stem)
        states.append((state, f"{device_name(worst.device.name.split('.')[-1], netlist)} {worst.pair}", f"{worst.value:.3f}"))
        for plot in sim.read_raw(raw):
            columns = plot.voltages()
            for name, well, ring in WELLS:
                well_v = plot.values[:, columns[f"xdut.{well}"]]
                ring_v = plot.values[:, columns[ring if ring == "vdd" else f"xdut.{ring}"]]
                excursion = float(np.max(well_v - ring_v))
                if excursion > wells[name][0]:
                    wells[name] = (excursion, state)
    return states, wells


def device_name(instance, simulated):
    """A device's schematic name: the instance without its X, or for an extracted instance the schematic device
    on the same nodes, else the instance itself."""
    if not re.fullmatch(r"x\d+", instance, re.I):
        return instance[1:].upper()
    named = extracted_name(instance, simulated, (ROOT / "cells" / f"{STACK}.cdl").read_text())
    return named.split(" (")[0] if " (" in named else instance.upper()


def divider_voltages(folder, corner):
    """Node voltages of the paper's three diode-connected sg13_lv PMOS (1 by 0.13 um) on 3.3 V."""
    nodes = ["top", "n2", "n1", "0"]
    lines = [f"* bltol divider at {corner.name}: the paper's three diode-connected PMOS on 3.3 V", *header(corner), "vtop top 0 3.3"]
    for k, (upper, lower) in enumerate(zip(nodes[:-1], nodes[1:])):
        lines.append(f"xd{k} {lower} {lower} {upper} {upper} sg13_lv_pmos w=1u l=0.13u ng=1")
    lines += [".control", "op", *(f"print v({node})" for node in nodes[1:-1]), "quit", ".endc", ".end", ""]
    stem = f"divider_paper_{corner.name}"
    log = sim.run("\n".join(lines), folder, stem)
    return {node: sim.read_values(log, [f"v({node})"])[f"v({node})"] for node in nodes[1:-1]}


TAPS = ("t5", "t4", "t3", "t2", "t1")


def cell_taps(folder, corner):
    """The taps of rx3v_stk3_1's own divider at the DC operating point with PAD at 3.3 V and VDD on."""
    env = environment(folder, STACK, corner, 3.3)
    log = simulate(env, Run(f"taps_{corner.name}", 3.3, corner.vdd, ["op", *(f"print v(xdut.{tap})" for tap in TAPS)]), log=True)
    return {tap: sim.read_values(log, [f"v(xdut.{tap})"])[f"v(xdut.{tap})"] for tap in TAPS}


def mim_plates(cell):
    """(w, l) in um of each cap_cmim, and the count of MOS devices, from the cell's schematic."""
    lines = schematic(cell).splitlines()
    plates = [(w, l) for _, _, w, l in chains.cap_sides(lines)]
    devices = sum(len(words) > 5 and bool(re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5])) for words in map(str.split, lines))
    return plates, devices


def stack_sections(rows, spec, folder, netlist):
    lines = ["## Three-high stack", "",
             f"The stress runs of rx3v_stk3_1 on its {netlist} netlist, one row each, with the worst pair of any sg13_lv "
             "device in that run at each corner and temperature. The run names give the state: a DC state, a run from a "
             "DC start with PAD low (24 cycles at the target rate, then 6 cycles after each of 1, 10 and 100 us of PAD "
             "held low), the same from PAD high with 6 cycles first, or 24 cycles at 500 MHz, each with VDD on or at 0 V.", ""]
    wheres = [f"{corner}_temp_{temp}" for corner in ("tt", "ss") for temp in (-40, 25, 125)]
    results = {where: stack_states(spec, where) for where in wheres}
    names = [state for state, _, _ in results[wheres[0]][0]]
    body = []
    for index, name in enumerate(names):
        cells = []
        for where in wheres:
            if len(results[where][0]) != len(names) or results[where][0][index][0] != name:
                raise ReportError(f"the stress runs of {STACK} differ between corners at {name}")
            _, device, value = results[where][0][index]
            cells.append(f"{value} ({device})")
        body.append((name, *cells))
    lines += table(("run", *[where.replace("_temp_", " ") + " C" for where in wheres]), body)
    lines += ["Each isolated p-well's highest excursion above its ring, over all of those runs (a positive figure "
              "forward-biases the well's junction to its ring):", ""]
    lines += table(("device", "well, ring", *[where.replace("_temp_", " ") + " C" for where in wheres]),
                   [(name, f"{well.upper()}, {ring.upper()}", *[f"{results[where][1][name][0]:+.3f} V" for where in wheres])
                    for name, well, ring in WELLS])
    headroom = [(corner, temp, pick(rows, STACK + "_headroom", f"{corner} temp={temp}")) for corner in ("tt", "ss") for temp in (-40, 125)]
    lines += [f"The headroom bench cuts the restorer from a copy of the {netlist} netlist, takes X's DC level with PAD at "
              "3.3 V, and subtracts the first inverter's trip point (its input where its output equals it). The margin is "
              + ", ".join(f"{value:.0f} mV at {corner} {temp} C" for corner, temp, value in headroom) + ", against at least 100 mV.", ""]

    rows_out = []
    for name, process, vdd, temp in (("tt", "tt", 1.2, 25), ("ss", "ss", 1.08, 125)):
        corner = Corner(name, process, vdd, temp)
        paper, ours = divider_voltages(folder, corner), cell_taps(folder, corner)
        rows_out.append((f"{name}, {temp} C", f"{paper['n2']:.2f} and {paper['n1']:.2f}",
                         ", ".join(f"{ours[tap]:.2f}" for tap in TAPS)))
    lines += ["## Divider voltages", "",
              "The paper's divider (section \"III. 3xVDD-Tolerant ESD Clamp Circuit\", Fig. 3) puts 2.2 V and 1.1 V on its two "
              "nodes with three diode-connected PMOS on a 3.3 V bus. The same arrangement with the kit's models (sg13_lv_pmos, "
              "1 by 0.13 um, n-well on source, DC operating point) and the taps of rx3v_stk3_1's own split divider (its "
              "schematic with PAD at 3.3 V and VDD on, where MN3 also feeds T4) give the node voltages below, from the top. "
              "They are compared here and never used as pass marks.", ""]
    lines += table(("corner", "paper's arrangement (V)", "ours, T5 to T1 (V)"), rows_out)
    return lines


def chain_section(path=chains.TABLE, flow_home=None):
    """The chains of rx3v_stk3_1 tried for its final size, from the committed chain table."""
    rows = chains.read_table(path)
    sizing = ("final_estimate", "final_estimate_t4_5f", "final_estimate_t4_10f", "final_estimate_5f")
    for name in sizing:
        if not rows.get(name, {}).get("worst_pair_v") or not rows[name].get("stack_worst_v"):
            raise ReportError(f"{path}: no worst pair for chain {name}")
    lines = ["## Chains of the three-high stack", "",
             f"Every chain tried for rx3v_stk3_1's final size ran through the stress, rate and current benches on its "
             f"schematic, one `signoff sim` run for each chain, made by `{chains.GENERATOR}` (each command is in "
             f"`{path.relative_to(ROOT)}`). Each chain is the committed schematic with the changes named. The chains "
             "marked estimate carry each capacitor's plate parasitics and an estimate of the wiring on every inner node, "
             "to VSS: a bottom plate's Metal5 at the kit's extraction coefficients (7.136 aF/um2 and 27.527 aF/um, with "
             "MIM.c of enclosure), 0.5 fF for a top plate's via stack, 4 fF of wiring on T4 and T2 and 2 fF on every other "
             "node. The worst pair is over all six stress points (tt and ss at -40 C, 25 C and 125 C), rates are in MHz "
             "and the distortion is at 500 MHz, signed.", ""]
    body = []
    for chain in chains.CHAINS:
        row = rows.get(chain.name)
        if row is None:
            continue
        body.append((row["chain"], row["about"], row["mim_um2"], row["pad_ua_tt"] and f"{float(row['pad_ua_tt']):.3g}",
                     row["worst_pair_v"], row["where"], row["stack_worst_v"], row["stack_where"],
                     *(row[key] and f"{float(row[key]):.0f}" for key in
                                                          ("rate_tt", "rate_ss_125", "rate_ss_-40")),
                     *(row[key] and f"{float(row[key]):+.1f}%" for key in ("dcd_tt", "dcd_ss")),
                     "/".join(row[key] and f"{float(row[key]):.0f}" for key in ("missed_tt", "missed_ss")).strip("/"),
                     row["failed_runs"]))
    lines += table(("chain", "change", "MIM (um2)", "PAD current tt (uA)", "worst pair (V)", "where",
                    "stack's worst pair (V)", "where", "rate tt",
                    "rate ss 125 C", "rate ss -40 C", "distortion tt", "distortion ss", "missed after idle tt/ss",
                    "failed bench points"), body)
    worst = {name: float(rows[name]["worst_pair_v"]) for name in sizing}
    stack = {name: float(rows[name]["stack_worst_v"]) for name in sizing}
    slope = (stack["final_estimate_t4_10f"] - stack["final_estimate"]) / 10 * 1000
    lines += [f"With the estimate the committed chain's worst pair is {worst['final_estimate']:.4f} V "
              f"({rows['final_estimate']['where']}), and the stack's own (MN3, MN2 and MN1) is "
              f"{stack['final_estimate']:.4f} V. With 5 fF more on T4 the stack's worst pair is "
              f"{stack['final_estimate_t4_5f']:.4f} V and with 10 fF more {stack['final_estimate_t4_10f']:.4f} V, so its "
              f"sensitivity to added T4 capacitance is {slope:+.2f} mV per fF over the first 10 fF. With 5 fF more on T4 "
              f"and on T2 the worst pair is {worst['final_estimate_5f']:.4f} V and the stack's {stack['final_estimate_5f']:.4f} V, "
              "against 1.32 V. With equal capacitors T4 loses part of its share of each PAD edge to its parasitics, and "
              "the split divider with 300 fF and with 450 fF across each device fails once the estimate is added. With C5 "
              "at 700 fF, T4 follows an edge at about the share that the divider gives it at DC, so added capacitance on "
              "T4 no longer sets the worst pair. T4 carries 1000 fF of MIM (C5 and C4).", ""]
    skew = [rows[name] for name in ("final_first_inverter_1p6", "final_first_inverter_2") if name in rows]
    lines += ["The distortion is positive at every point, so Y's high time is the longer, because X falls late. On each "
              "rising edge MN2's gate capacitance and the 12.5 fF from T3 lift G2 above VDD, MN2 follows it and lifts T2 "
              "above its DC level in the high state, and on the falling edge T2 must come down below X less a threshold "
              "before MN1 starts to discharge X. A first inverter with a higher trip point moves the falling edge earlier "
              + ("(" + "; ".join(f"{row['chain']}: {float(row['dcd_tt']):+.1f}% at tt, {float(row['rate_ss_-40']):.0f} MHz "
                                 f"at ss -40 C" for row in skew if row["dcd_tt"] and row["rate_ss_-40"]) + ") " if skew else "")
              + "but lowers the rate at ss -40 C, where X's high level is lowest, so the committed sizes keep the largest "
              "margin over the slowest target. No stress-clean chain tried here comes near 10%.", ""]
    if "final_g2_x_100f" in rows:
        row = rows["final_g2_x_100f"]
        failed = re.fullmatch(r"(\d+)(?: \((\d+) with Timestep too small\))?", row["failed_runs"])
        if not failed:
            raise ReportError(f"{path}: failed bench points of final_g2_x_100f unreadable: {row['failed_runs']!r}")
        lines += [f"The chain final_g2_x_100f, with 100 fF from G2 to VSS and 100 fF from T2 to X, has {failed[1]} failed "
                  f"bench points, {failed[2] or 0} of them stopped by \"Timestep too small\". With VDD at 0 V nothing holds X or G2, the capacitors push MN1's and MN2's isolated p-wells "
                  "above their rings, and ngspice stalls in the forward-biased well junction (design review, row 33). The "
                  "committed chain's wells stay within the excursions of the table above, and its runs with VDD at 0 V complete.", ""]
    flow_home = flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    areas = [w * l for w, l in mim_plates(STACK)[0]]
    found = chains.footprints(areas, flow_home)
    lines += [f"The committed chain holds {sum(areas):.0f} um2 of MIM in {len(areas)} capacitors. Its footprint, from the "
              "rule table and the TopMetal1 stripes of the platform's pdn.tcl, in each form considered (design review, "
              "finding 19):", ""]
    lines += table(("form", "rows", "width (um)", "height (um)", "TopMetal1 stripes crossed"),
                   [(form, count, f"{width:.1f}", f"{height:.2f}", crossed) for form, count, width, height, crossed in found])
    column = next(entry for entry in found if entry[4] == 0)
    wide = [f"{count}-row form ({width:.0f} um)" for form, count, width, _, crossed in found if crossed]
    lines += [f"The column between two stripes is the form chosen, {column[1]} rows tall. It leaves the block's power "
              "grid whole, so no instance needs a blockage or a supply-drop study, and it fits the routed block's 130 um "
              f"core, which the {' and the '.join(wide)} do not. The devices lie under the MIM. The block places the "
              "cell fixed in a gap between stripes, as it places rx3v_hv_1.", ""]
    return lines


def area_section(cells):
    rows_area = []
    for cell in cells:
        plates, devices = mim_plates(cell)
        drawn = drawn_area(cell)
        area = sum(w * l for w, l in plates)
        rows_area.append((cell, devices, len(plates), f"{area:.0f}" if area >= 100 else f"{area:.2f}",
                          f"{area * MIM_FF_PER_UM2:.0f}" if area >= 100 else f"{area * MIM_FF_PER_UM2:.2f}",
                          f"{drawn:.2f}" if drawn else "not drawn"))
    kit = leveldown_area()
    rows_area.append(("sg13g2_LevelDown (the kit's)", "", "", "", "", f"{kit:.2f}"))
    lines = ["## Area", "",
             f"The schematics give each rival's MIM area (at the kit's {MIM_FF_PER_UM2:g} fF/um2, before spacing) and its "
             "count of transistors, and the generators give the drawn outline of each cell. rx3v_stk3_1 carries its divider "
             "and its capacitors inside the cell (design review, finding 15), so its drawn area is its area with the divider; "
             "its MIM lies over its devices and blocks Metal5 and TopMetal1 over the cell. The kit's sg13g2_LevelDown is "
             "given by the bounding box of its cell in the kit's sg13g2_io GDS.", ""]
    return lines + table(("cell", "transistors", "MIM capacitors", "MIM area (um2)", "MIM capacitance (fF)",
                          "drawn area (um2)"), rows_area)


def leveldown_area(pdk_root=None):
    """The area in um2 of the bounding box of sg13g2_LevelDown in the kit's sg13g2_io GDS."""
    path = pathlib.Path(pdk_root or sim.pdk_root()) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"
    if not path.is_file():
        raise ReportError(f"no kit IO GDS at {path}")
    found = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == "sg13g2_LevelDown"]
    if len(found) != 1:
        raise ReportError(f"{path} holds no single sg13g2_LevelDown")
    (x0, y0), (x1, y1) = found[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def drawn_area(cell):
    """The drawn outline's area in um2, or None for a cell that the library does not draw yet."""
    if cell not in drawn_cells.CELLS:
        return None
    outline = drawn_cells.build(cell)
    return outline.width * outline.height


# TOGGLE RATE
def rates(rows, cell):
    """{column: MHz} of a cell's rate rows."""
    return {column: pick(rows, cell + suffix, where) for column, suffix, where in RATE_POINTS}


def losses(schematic, extracted):
    """{column: (MHz, percent)}: the schematic rate less the extracted one, and that as a share of the schematic rate."""
    found = {}
    for column, before in schematic.items():
        if column not in extracted:
            continue
        if not before > 0 or not extracted[column] > 0:
            raise ReportError(f"a toggle rate at {column} is not above 0 MHz ({before:g} and {extracted[column]:g})")
        found[column] = (before - extracted[column], 100 * (before - extracted[column]) / before)
    return found


def greatest_loss(found):
    """(column, MHz, percent) of the greatest loss as a share of the schematic rate."""
    if not found:
        raise ReportError("no point has both a schematic and an extracted rate")
    column, (mhz, percent) = max(found.items(), key=lambda item: item[1][1])
    return column, mhz, percent


def loss_text(mhz, percent):
    return f"{mhz:.0f} MHz ({percent:.1f}%)"


def rate_section(cells, rows, kinds, own, spec_run, spec):
    """The toggle-rate table: for a drawn cell its schematic rate from its own run, its extracted rate from the
    sign-off run and the loss between them; for the others the sign-off's schematic rate."""
    minimum = {row["name"]: float(row["min"]) for row in tomllib.loads(LIMITS.read_text())["spec"] if "min" in row}
    if absent := [cell + suffix for cell in cells for _, suffix, _ in RATE_POINTS if cell + suffix not in minimum]:
        raise ReportError(f"{LIMITS} gives {absent[0]} no min")
    goals = {cell: {column: minimum[cell + suffix] for column, suffix, _ in RATE_POINTS} for cell in cells}
    columns = [column for column, _, _ in RATE_POINTS]
    header = ("cell", "netlist", "run", *columns, *(column for column, _ in DCD_POINTS))

    def line(cell, netlist, run, found, source, folder, goal=None):
        figures = [f"{found[column]:.0f}" + (f" ({goal[column]:.0f})" if goal else "") for column in columns]
        distortions = [signed_distortion(folder, f"rate_{cell}", where, pick(source, cell + "_dcd", where))
                       for _, where in DCD_POINTS]
        return (cell, netlist, run, *figures, *(f"{value:+.1f}%" for value in distortions))

    body, sentences = [], []
    for cell in cells:
        judged = rates(rows, cell)
        if kinds[cell] == "extracted":
            before = rates(own[cell].rows, cell)
            found = losses(before, judged)
            body.append(line(cell, "schematic", "own schematic run", before, own[cell].rows, own[cell].folder / "spec"))
            body.append(line(cell, "extracted", "sign-off", judged, rows, spec, goals[cell]))
            body.append((cell, "loss", "", *(loss_text(*found[column]) for column in columns), "", ""))
            column, mhz, percent = greatest_loss(found)
            most = "" if column == "tt" else f", and the largest share at {column}, {loss_text(mhz, percent)}"
            sentences.append(f"Extraction costs {cell} {loss_text(*found['tt'])} at tt{most}.")
        else:
            body.append(line(cell, "schematic", "sign-off", judged, rows, spec, goals[cell]))
    kit = {netlist: {column: LEVELDOWN[netlist].get(column) for column in columns} for netlist in ("schematic", "extracted")}
    for netlist in ("schematic", "extracted"):
        dcd = ("", "") if netlist == "schematic" else (f"{LEVELDOWN['dcd']['tt']}%", f"{LEVELDOWN['dcd']['ss 125 C']}%")
        body.append(("sg13g2_LevelDown", netlist, "kit notes", *(f"{kit[netlist][c]:.0f}" if kit[netlist][c] else "" for c in columns), *dcd))
    found = losses({c: v for c, v in kit["schematic"].items() if v}, {c: v for c, v in kit["extracted"].items() if v})
    body.append(("sg13g2_LevelDown", "loss", "", *(loss_text(*found[c]) if c in found else "" for c in columns), "", ""))

    stretch = f"row {cells[0]}_dcd judges" if len(cells) == 1 else f"rows {names([cell + '_dcd' for cell in cells])} judge"
    lines = ["## Toggle rate", "",
             "The toggle rate is the highest PAD square-wave frequency at which Y reaches within 10% of each rail in every "
             "cycle after the second, with 20% of the period as the edge time and 10 fF on Y, found by nine steps of "
             "geometric bisection between 100 and 8000 MHz. The distortion is high time minus low time of Y at VDD/2 over "
             "the period, at 500 MHz, signed, so it is negative where Y's high time is the shorter. The sign-off's "
             f"stretch {stretch} its magnitude. The kit notes give LevelDown's distortion as a magnitude.", ""]
    lines += table(header, body)
    lines += ["Rates are in MHz, with the target in parentheses on the row that sign-off judges. Each row names the run "
              "that made it:", "",
              f"- sign-off: {spec_run}, read from {shown(pathlib.Path(spec) / 'values.csv')}, and the signed distortion "
              "from the command.log of each rate run in that folder.",
              *[f"- own schematic run of {cell}: `{own[cell].command}`, run by this generator (log {shown(own[cell].log)})."
                for cell in cells if kinds[cell] == "extracted"],
              "- kit notes: section \"The kit's own 3.3 V input path\" of the kit notes, run there with the same "
              "definition. They give no LevelDown rate at tt and -40 C or 125 C, and its distortion there is at 500 MHz on "
              "the extracted netlist. LevelDown's worst pair under the project's checker is in the next section.", ""]
    if sentences:
        lines += ["The loss is the schematic rate less the extracted one, in MHz and as a share of the schematic rate, so a "
                  "negative loss means that the extracted netlist is faster. The schematic runs leave the kit's pre_layout "
                  "switch at 1, which adds estimated overlap and fringe capacitance, while extracted netlists run with "
                  "pre_layout=0. The loss is therefore measured against that estimate, and the kit's own LevelDown is "
                  "faster extracted than on its schematic. " + " ".join(sentences), ""]
    misses = []
    for cell in cells:
        for found in rows:
            if found["row"] in (cell + "_rate", cell + "_rate_tt"):
                limit = minimum[found["row"]]
                where = found["where"].replace(" temp=", " ") if "temp=" in found["where"] else found["where"] + " 25"
                if found["value"] < limit:
                    misses.append(f"{cell} at {where} C ({found['value']:.0f} against {limit:.0f} MHz, {kinds[cell]})")
    lines += ["The targets are missed by " + "; ".join(misses) + "." if misses else "Every target is met.", ""]
    return lines


# START-UP
def startup_rates(folder, cells, extracted=ROOT / "build" / "extracted"):
    """{cell: {early_mhz, late_mhz}} of each drawn receiver at tt on the netlist that signoff extract writes."""
    corner = Corner("tt", "tt", 1.2, 25)
    found = {}
    for cell in cells:
        netlist = pathlib.Path(extracted) / f"{cell}.spice"
        if not netlist.is_file():
            raise ReportError(f"no {netlist}; make extract writes it")
        run_folder = pathlib.Path(folder) / f"startup_{cell}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "runs.txt").unlink(missing_ok=True)
        models = run_folder / "header.spice"
        models.write_text("\n".join([*header(corner), ".param vpad=3.3"]) + "\n")
        env = Environment(cell, corner.name, corner.process, corner.vdd, corner.temp, 3.3, run_folder, netlist, models)
        found[cell] = benches.startup(env)
    return found


def startup_section(found, rows):
    lines = ["## Start-up", "",
             "From the DC state with PAD low, a receiver's inner nodes may sit away from their levels in steady toggling, "
             "so its first cycles can be slower than later ones. This generator runs the rate bench's bisection on the "
             "extracted netlist at tt twice more: once judging cycles 3 to 10 of a 10-cycle run and once judging cycles "
             "20 to 30 of a 30-cycle run, both from a DC start with PAD low. The rate row judges cycles 3 to 12 of a "
             "12-cycle run. Rates in MHz:", ""]
    body = [(cell, f"{figures['early_mhz']:.0f}", f"{pick(rows, cell + '_rate_tt', 'tt'):.0f}", f"{figures['late_mhz']:.0f}",
             f"{100 * (figures['late_mhz'] / figures['early_mhz'] - 1):+.1f}%") for cell, figures in found.items()]
    lines += table(("cell", "cycles 3 to 10", "cycles 3 to 12 (sign-off)", "cycles 20 to 30", "late against early"), body)
    lines += ["A pad after a long idle starts from that state, so the idle row is right to count the early cycles.", ""]
    return lines


# RIVAL VARIANTS
def variant_section(path=variants.TABLE):
    found = variants.read_table(path)
    lines = ["## Rival variants", "",
             "Before the study compares the receivers, each rival was searched on its schematic for a variant that its "
             "topology allows to be faster without leaving the stress window. Each variant is a set of device edits to "
             f"the committed schematic, run through the project's own rate and stress benches (`{variants.GENERATOR}`, "
             "one `signoff sim --schematic` run for each, the command in "
             f"{shown(variants.TABLE)}). Rates are in MHz, the worst pair is over both corners and three temperatures, "
             "and the distortion is signed at 500 MHz. The chosen variant of each is the committed cell; it was then drawn, "
             "extracted and judged again by sign-off (tables above).", ""]
    for cell, entries in found.items():
        others = cell in variants.BUT
        header = ("variant", "netlist change", "tt", "ss 125 C", "ss -40 C", "worst pair (V)", "where",
                  *(("worst pair but " + variants.BUT[cell].upper() + " (V)", "where") if others else ()),
                  "distortion tt", "distortion ss")
        body = []
        for entry in entries:
            body.append((entry["variant"], entry["about"], *(number(entry[key], "{:.0f}") for key in VARIANT_RATES),
                         number(entry["worst_pair_v"], "{:.3f}"), entry["where"],
                         *((number(entry["others_worst_v"], "{:.3f}"), entry["others_where"]) if others else ()),
                         number(entry["dcd_tt"], "{:+.1f}%"), number(entry["dcd_ss"], "{:+.1f}%")))
        lines += [f"### {cell}", ""]
        lines += table(header, body)
        lines += [chosen_sentence(cell, entries), ""]
    return lines


VARIANT_RATES = ("rate_tt", "rate_ss_125", "rate_ss_-40")


def number(text, form):
    return form.format(float(text)) if text else ""


def chosen_sentence(cell, entries):
    """How the committed cell's variant compares with the cell before the search, on the schematic."""
    found = {entry["variant"]: entry for entry in entries}
    if "chosen" not in found or "previous" not in found:
        raise ReportError(f"the variant table of {cell} lacks its chosen or its previous row")
    chosen, previous = found["chosen"], found["previous"]
    faster = [column for key, column in zip(VARIANT_RATES, ("tt", "ss 125 C", "ss -40 C")) if float(chosen[key]) > float(previous[key])]
    rates = ", ".join(f"{float(chosen[key]):.0f} against {float(previous[key]):.0f}" for key in VARIANT_RATES)
    pair = "others_worst_v" if cell in variants.BUT else "worst_pair_v"
    whose = f"every device but {variants.BUT[cell].upper()}" if cell in variants.BUT else "every device"
    if not faster:
        return (f"No variant of {cell} was taken: the committed cell is the one before the search ({rates} MHz at tt, "
                "ss 125 C and ss -40 C).")
    return (f"The committed {cell} is faster than the cell before the search at {names(faster)} on the schematic "
            f"({rates} MHz at tt, ss 125 C and ss -40 C), and its worst pair over {whose} is "
            f"{float(chosen[pair]):.3f} V against {float(previous[pair]):.3f} V.")


def leveldown_section(found):
    lines = ["The kit's sg13g2_LevelDown, on its own schematic from the kit's sg13g2_io netlist, through the same "
             f"checker (`python -m {leveldown.GENERATOR}`, at {found['corner']}, with iovdd at {found['iovdd']:g} V, VDD at "
             f"{found['vdd']:g} V, {found['load_f'] * 1e15:g} fF on its core output and {found['cycles']} cycles of PAD "
             "with edges of a fifth of the period; its secondary protection's dantenna is the copy with transit time 0, "
             "and dpantenna the kit's own, whose transit time is already 1 ps):", ""]
    body = [(f"{entry['mhz']:g}", f"{entry['edge_ns']:g}", str(entry["pre_layout"]), f"{entry['worst_pair_v']:.3f}",
             f"{entry['device'].removeprefix('xdut.x')} {entry['pair']}") for entry in found["points"]]
    lines += table(("PAD (MHz)", "edge (ns)", "pre_layout", "worst pair (V)", "device and pair"), body)
    outside = [f"{entry['mhz']:g} MHz with pre_layout={entry['pre_layout']}" for entry in found["points"]
               if entry["worst_pair_v"] > overstress.LV_LIMIT_V]
    lines += [(f"Its thin-oxide inverter leaves the window at {names(outside)}." if outside else
               "Its thin-oxide inverters stay inside the window at every point.")
              + " The pairs and times of each run are in its .stress.txt in the bench's folder.", ""]
    return lines


# PAGE
def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows], ""]


def microamps(amps):
    return f"{amps * 1e6:.3g}"


def names(cells):
    return cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]


def page(cells, kinds, rows, own, sweeps, change, runs, spec, spec_run, folder, stack_current=None, isolbox_rows=None,
         startup=None, kit_stress=None):
    drawn = [cell for cell in cells if kinds[cell] == "extracted"]
    plain = [cell for cell in cells if kinds[cell] == "schematic"]
    sources = f"its own schematic rate runs of {names(drawn)} (signoff sim --schematic), " if drawn else ""
    lines = [f"<!-- Generated by {GENERATOR} from {spec_run}, {sources}its own DC sweeps and its own model comparison; do not edit. -->",
             "# Receivers", ""]
    count = {1: "the receiver", 2: "the two receivers", 3: "the three receivers"}[len(cells)]
    intro = (f"This note covers {count} {names(cells)}. "
             "All are non-inverting (Y = PAD), take a 3.3 V pad and drive the 1.2 V core. ")
    if not drawn:
        intro += "Every figure below was simulated on the schematic, with no layout extracted."
    else:
        intro += (f"{names(drawn)} {'has a layout' if len(drawn) == 1 else 'have layouts'}, so sign-off ran {'its' if len(drawn) == 1 else 'their'} "
                  "benches on the netlists that signoff extract wrote, and this generator ran their rate bench on the "
                  "schematic for comparison. " + (f"{names(plain)} {'is' if len(plain) == 1 else 'are'} still judged on the "
                  "schematic. " if plain else "") + "Every table names the netlist of each row.")
    lines += [intro, "", "## Circuits", ""]
    for cell in cells:
        for paragraph in CIRCUITS[cell]:
            lines += [paragraph, ""]
    lines += ["## Pad-side fixture", "",
              "Every receiver bench attaches the same fixture to PAD: two kit dpantenna diodes (1.26 by 27.78 um each, the "
              "kit's sg13g2_DCPDiode) from PAD to an ESD bus, two dantenna diodes of the same size from VSS to PAD, and 5 pF "
              "on the bus, which is tied to no supply. A second fixture ties the bus to VDD. It exists only to show that "
              "method beside the right one.", "",
              "The shipped dantenna model (transit time 700 ns) stops ngspice with \"Timestep too small\" on pad edges, so "
              "the benches use a copy with the transit time set to 0 (dantenna_tt0), written next to each deck from the "
              "kit's own file. On an edge that the shipped model survives (a 2 ns edge through 50 ohm, "
              f"{change['cell']} on its schematic, tt), the two differ by at most {change['pad'] * 1e6:.3g} uV at PAD and "
              f"{change['y'] * 1e6:.3g} uV at Y."
              + (f" The shipped model stopped ngspice (\"Timestep too small\") on the same edge with {names(change['stopped'])}."
                 if change["stopped"] else ""), ""]
    lines += rate_section(cells, rows, kinds, own, spec_run, spec)

    # stress
    lines += ["## Oxide stress", "",
              "The stress bench runs the four DC states (PAD at 0 V and 3.3 V, VDD on and at 0 V), the first edge from a DC "
              "start with PAD low and with PAD high, the edge after 1, 10 and 100 us of PAD held low and held high, and 24 "
              "cycles of toggling at 500 MHz and at the corner's target rate, each with VDD on and at 0 V. The overstress "
              "checker reads every sample of every run and reports the worst of the six terminal pairs of every sg13_lv "
              "device against 1.32 V. Every row comes from the sign-off run, on the netlist that it names.", ""]
    body = []
    for cell in cells:
        for corner in ("tt", "ss"):
            for temp in (-40, 25, 125):
                where = f"{corner} temp={temp}"
                body.append((cell, kinds[cell], corner, temp, f"{pick(rows, cell + '_stress', where):.3f}",
                             worst_text(spec, cell, f"{corner}_temp_{temp}")))
    lines += table(("cell", "netlist", "corner", "temperature (C)", "worst pair (V)", "device, pair and run"), body)
    for cell in cells:
        worst = max(((pick(rows, cell + "_stress", f"{c} temp={k}"), c, k) for c in ("tt", "ss") for k in (-40, 25, 125)))
        verdict = "stays inside" if worst[0] <= 1.32 else "exceeds"
        lines.append(f"{cell} {verdict} 1.32 V on its {kinds[cell]} netlist, its worst pair being {worst[0]:.3f} V at "
                     f"{worst[1]} and {worst[2]} C.")
    lines += [""]
    if kit_stress:
        lines += leveldown_section(kit_stress)

    # idle
    lines += ["## Cycles missed after idle", "",
              "At the corner's target rate, the idle bench counts the cycles in which Y misses a rail by more than 10%, over "
              "8 cycles from a DC start with PAD low and with PAD high, after 1, 10 and 100 us of PAD held low and held "
              "high, and after 2 us of toggling. The holds follow toggling in one run for each level, each after 8 judged "
              "cycles, because a hold that starts at the DC operating point leaves the circuit where it is. ngspice's step "
              "is at most a tenth of the period, or a fiftieth of the longest hold in the run, and its truncation-error "
              "control sets it on the edges. The 2 us run alone uses ngspice's own tolerances (reltol 1e-3, chgtol 1e-14). "
              "Every row comes from the sign-off run.", ""]
    body = []
    for cell in cells:
        for corner in ("tt", "ss"):
            path = pathlib.Path(spec) / f"idle_{cell}" / corner / "idle.json"
            if not path.is_file():
                raise ReportError(f"no {path}")
            missed = json.loads(path.read_text())["missed"]
            detail = ", ".join(f"{name.replace('_', ' ')} {count}" for name, count in missed.items() if count) or "none"
            body.append((cell, kinds[cell], corner, f"{pick(rows, cell + '_after_idle', corner):.0f}", detail))
    lines += table(("cell", "netlist", "corner", "missed cycles", "where"), body)
    if startup:
        lines += startup_section(startup, rows)
    if any(cell in variants.RIVALS for cell in cells):
        lines += variant_section()
    if STACK in cells:
        lines += stack_sections(rows, spec, folder, kinds[STACK])
        if isolbox_rows:
            lines += isolbox_section(isolbox_rows)
        lines += chain_section()
    lines += area_section(cells)

    # currents
    lines += ["## PAD and VDD current", "",
              f"A DC sweep of PAD from 0 V to the highest pad voltage in steps of {SWEEP_STEP_V * 1000:.0f} mV, with VDD at "
              "its corner value and at 0 V, gives the largest current into PAD and out of VDD (in uA), at every corner up to "
              "3.3 V and up to 3.6 V (the kit's IO fast corner). This generator runs the sweeps on the schematics. The ff "
              "rows (1.32 V) are reported without a limit.", ""]
    body = [(cell, name, f"{vpad:g}", microamps(found["on"][0]), microamps(found["on"][1]), microamps(found["off"][0]),
             microamps(found["off"][1])) for (cell, name, vpad), found in sweeps["right"].items()]
    lines += table(("cell", "corner", "PAD up to (V)", "PAD, VDD on", "VDD, VDD on", "PAD, VDD at 0 V", "VDD, VDD at 0 V"), body)
    if stack_current:
        lines += [f"The sweep of {STACK} does not converge at ss and -40 C with VDD on between about 0.3 V and 1.5 V of "
                  "PAD (design review, row 38), so the table gives no cold ss row. The current bench (`current_"
                  f"{STACK}`, a DC operating point with PAD at its level and the bus floating) gives {STACK}'s PAD "
                  "current at every corner and temperature, in uA:", ""]
        lines += table(("corner", "temperature (C)", "PAD (V)", "VDD on", "VDD at 0 V"),
                       [(process, f"{temp:g}", f"{vpad:g}", f"{found['pad_vdd_on_ua']:.3g}", f"{found['pad_vdd_off_ua']:.3g}")
                        for (process, temp, vpad), found in stack_current.items()])
    tied = sweeps["tied"]
    lines += ["With the bus tied to VDD (the wrong fixture), Dp conducts into VDD once PAD passes VDD by a diode drop: at "
              "tt the PAD current reaches " + ", ".join(f"{microamps(amps)} uA for {cell}" for cell, amps in tied.items())
              + " at 3.3 V.", ""]

    # budget
    lines += ["## Budget", "",
              f"Run times of the benches in {spec_run}"
              + (" and in this generator's own schematic rate runs" if drawn else "")
              + ", each figure the sum over the bench's ngspice runs in one folder. Points are the transient time points "
              "that ngspice kept.", ""]
    lines += table(("bench", "netlist", "run", "corner and temperature", "runs", "points", "seconds"),
                   [(bench, netlist, run, where, count, points, f"{seconds:.0f}")
                    for bench, netlist, run, where, count, points, seconds in runs])
    return "\n".join(lines).rstrip() + "\n"


def budget_rows(spec, own, drawn, bench_cells):
    """Budget lines of the sign-off run and of the own schematic runs, each with its netlist and run."""
    found = []
    for bench, where, count, points, seconds in budget(spec):
        if bench not in bench_cells or bench_cells[bench] not in drawn:
            raise ReportError(f"the configuration names no cell of bench {bench}, so its netlist is not known")
        netlist = "extracted" if drawn[bench_cells[bench]] else "schematic"
        found.append((bench, netlist, "sign-off", where, count, points, seconds))
    for run in own.values():
        found += [(bench, "schematic", "own schematic run", where, count, points, seconds)
                  for bench, where, count, points, seconds in budget(run.folder / "spec")]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"the receivers to cover, of {', '.join(CELLS)}; all by default")
    parser.add_argument("--spec", default=SPEC, help="the spec folder of a signoff run, beside its report.json")
    parser.add_argument("--config", default=CONFIG, help="the signoff configuration of that run")
    parser.add_argument("--run", default="signoff run signoff/bltol.toml --only spec",
                        help="the words that name the run that made the bench figures")
    parser.add_argument("--folder", default=ROOT / "build" / "receivers")
    parser.add_argument("--out", default=ROOT / "doc" / "receivers.md")
    args = parser.parse_args(argv)
    if unknown := [cell for cell in args.cells if cell not in CELLS]:
        parser.error(f"unknown cell {', '.join(unknown)}; the known cells are {', '.join(CELLS)}")
    cells = list(dict.fromkeys(args.cells)) or list(CELLS)
    try:
        folder = pathlib.Path(args.folder).resolve()
        rows = values(args.spec)
        report_path = pathlib.Path(args.spec).parent / "report.json"
        items, figures = read_report(report_path)
        drawn, bench_cells = configuration(args.config)
        kinds = netlists(cells, rows, items, figures, drawn, args.config, pathlib.Path(args.spec) / "values.csv", report_path)
        folder.mkdir(parents=True, exist_ok=True)
        own = {cell: schematic_rates(cell, args.config, folder) for cell in cells if kinds[cell] == "extracted"}
        runs = budget_rows(args.spec, own, drawn, bench_cells)
        sweeps = {"right": {}, "tied": {}}
        for cell in cells:
            prepare(folder, cell)
            for name, process, vdd, temp, vpad in SWEEPS:
                corner = Corner(name.replace(" ", "_"), process, vdd, temp)
                sweeps["right"][(cell, name, vpad)] = {"on": sweep(folder, cell, corner, vpad, vdd),
                                                       "off": sweep(folder, cell, corner, vpad, 0.0)}
            sweeps["tied"][cell] = sweep(folder, cell, Corner("tt", "tt", 1.2, 25), 3.3, 1.2, "tied")[0]
        stack_current = stack_currents(folder) if STACK in cells else None
        isolbox_rows = isolbox_change(args.spec, folder) if STACK in cells and kinds[STACK] == "extracted" else None
        change = model_change(folder, cells)
        startup = startup_rates(folder, [cell for cell in cells if kinds[cell] == "extracted"])
        kit_stress = leveldown.measure(folder / "leveldown")
        pathlib.Path(args.out).write_text(page(cells, kinds, rows, own, sweeps, change, runs, args.spec, args.run, folder,
                                               stack_current, isolbox_rows, startup, kit_stress))
    except (ReportError, BenchError, chains.ChainError, sim.SimulationError, overstress.StressError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
