import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

import numpy as np


from ..characterise import spice
from ..characterise.setup import Corner
from .. import stress as overstress
from .deck import LIMITS, ROOT, BenchError, Environment, Run, simulate, targets, tt0_diodes

GENERATOR = "bltol.receivers.report"
CELLS = ("rx3v_hv_1", "rx3v_stk2_1", "rx3v_stk3_1")
STACK = "rx3v_stk3_1"
WELLS = (("MN3", "t4", "g3"), ("MN2", "t2", "g2"), ("MN1", "x", "vdd"))  # device, p-well, ring
MIM_FF_PER_UM2 = 1.5
SPEC = ROOT / "build" / "signoff" / "bltol" / "spec"
SWEEPS = tuple((name, process, vdd, temp, vpad) for name, process, vdd, temp in (  # corner, process, vdd, temp
    ("tt", "tt", 1.2, 25), ("ss", "ss", 1.08, 125), ("ff cold", "ff", 1.32, -40), ("ff hot", "ff", 1.32, 125))
    for vpad in (3.3, 3.6))  # highest PAD voltage
SWEEP_STEP_V = 0.05
LEVELDOWN = {  # the kit notes, section "The kit's own 3.3 V input path"
    "schematic": {"tt": 1059, "ss 125 C": 687, "ss -40 C": 491},
    "extracted": {"tt": 1258, "ss 125 C": 805, "ss -40 C": 580},
    "dcd": {"tt": 41, "ss 125 C": 54, "ss -40 C": 74},
}


class ReportError(RuntimeError):
    pass


# NETLISTS
def schematic(cell):
    """The cell's CDL as ngspice reads it: kit MOS devices are subcircuits, so M lines become X lines."""
    path = ROOT / "cells" / f"{cell}.cdl"
    if not path.is_file():
        raise ReportError(f"no schematic at {path}")
    return "\n".join("X" + line if re.match(r"^M\S*\s", line) else line for line in path.read_text().splitlines()) + "\n"


def prepare(folder, cell):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(schematic(cell))
    (folder / "dantenna_tt0.lib").write_text(tt0_diodes())


def header(corner):
    return [*spice.models(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


# DC SWEEP
def sweep(folder, cell, corner, vpad, vdd, fixture="right"):
    """(largest PAD current, largest VDD current) in A over PAD from 0 to vpad."""
    models = folder / f"header_{corner.name}.spice"
    models.write_text("\n".join(header(corner)) + "\n")
    env = Environment(cell, corner.name, corner.process, corner.vdd, corner.temp, vpad, folder, folder / f"{cell}.spice", models)
    control = [f"dc vpad 0 {vpad:g} {SWEEP_STEP_V:g}", "let ipad = -i(vpad)", "let ivdd = -i(vvdd)",
               "print vecmax(abs(ipad))", "print vecmax(abs(ivdd))"]
    stem = f"sweep_{cell}_{corner.name}_{vdd:g}_{fixture}".replace(" ", "_").replace(".", "p")
    log = simulate(env, Run(stem, 0.0, vdd, control, fixture=fixture), log=True)
    found = re.findall(r"^vecmax\(abs\((\w+)\)\)\s*=\s*(\S+)", log, re.M)
    values = {name: float(value) for name, value in found}
    if set(values) != {"ipad", "ivdd"}:
        raise ReportError(f"{folder / stem}.log holds no sweep maxima")
    return values["ipad"], values["ivdd"]


# MODEL CHANGE
def model_change(folder, cell):
    """Largest difference in the pad and output voltages between the kit's dantenna and dantenna_tt0.

    The pad is driven through 50 ohm, so that the diode can move it; the edge is slow enough that the
    shipped model runs.
    """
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
                 "set wr_singlescale", "tran 10p 88n 0 20p", f"wrdata {model}.txt v(pad) v(y)", "quit", ".endc", ".end", ""]
        spice.run("\n".join(lines), folder, model)
        results[model] = spice.read_table(folder / f"{model}.txt", ["pad", "y"])
    (t0, shipped), (t1, changed) = results["dantenna"], results["dantenna_tt0"]
    grid = np.linspace(0, min(t0[-1], t1[-1]), 20001)
    return {name: float(np.max(np.abs(np.interp(grid, t0, shipped[name]) - np.interp(grid, t1, changed[name]))))
            for name in ("pad", "y")}


# BENCH FIGURES
def values(spec=SPEC):
    path = pathlib.Path(spec) / "values.csv"
    if not path.is_file():
        raise ReportError(f"no {path}; run signoff run signoff/bltol.toml --only spec first")
    with open(path) as handle:
        return [row for row in csv.DictReader(handle)]


def pick(rows, row, where):
    for found in rows:
        if found["row"] == row and found["where"] == where:
            return float(found["value"])
    raise ReportError(f"values.csv has no {row} at {where}")


def budget(spec=SPEC):
    """(bench, where, runs, points, seconds) from each bench folder's runs.txt."""
    found = []
    for path in sorted(pathlib.Path(spec).glob("*/*/runs.txt")):
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        points = sum(int(line[1]) for line in lines if line[1] != "None")
        found.append((path.parent.parent.name, path.parent.name, len(lines), points, sum(float(line[2]) for line in lines)))
    if not found:
        raise ReportError(f"no runs.txt under {spec}")
    return found


def worst_text(spec, cell, where):
    path = pathlib.Path(spec) / f"stress_{cell}" / where / "stress.txt"
    if not path.is_file():
        raise ReportError(f"no {path}")
    line = path.read_text().splitlines()[1]
    match = re.match(r"worst sg13_lv device (\S+) \((\S+)\) pair (\S+), (\S+) V at (?:time (\S+) s|point \d+) in \S+/(\S+)\.raw", line)
    if not match:
        raise ReportError(f"{path}: cannot read {line!r}")
    device, model, pair, value, at, run = match.groups()
    return f"{device.split('.')[-1][1:].upper()} {pair}, {float(value):.3f} V in {run}"


# THREE-HIGH STACK
def stack_runs(spec, where):
    folder = pathlib.Path(spec) / f"stress_{STACK}" / where
    raws = sorted(folder.glob("stress_*.raw"))
    if not raws:
        raise ReportError(f"no stress runs of {STACK} in {folder}")
    return folder, raws


def stack_states(spec, where):
    """(run, worst sg13_lv pair text) for each stress run of the three-high stack, and the wells' excursions."""
    folder, raws = stack_runs(spec, where)
    netlist = (folder / "cells.spice").read_text()
    states, wells = [], {name: (-1e9, "") for name, _, _ in WELLS}
    for raw in raws:
        report = overstress.check(netlist, [raw], top=[f"xdut pad y vdd vss {STACK}"])
        worst = report.lv
        state = re.sub(r"toggle_(\d+)", lambda m: m[0] if m[1] == "500" else "toggle_target", raw.stem.removeprefix("stress_"))
        states.append((state, f"{worst.device.name.split('.')[-1][1:].upper()} {worst.pair}",
                       f"{worst.value:.3f}"))
        for plot in overstress.read_raw(raw):
            columns = plot.voltages()
            for name, well, ring in WELLS:
                well_v = plot.values[:, columns[f"xdut.{well}"]]
                ring_v = plot.values[:, columns[ring if ring == "vdd" else f"xdut.{ring}"]]
                excursion = float(np.max(well_v - ring_v))
                if excursion > wells[name][0]:
                    wells[name] = (excursion, state)
    return states, wells


def divider_voltages(folder, corner, arrangement):
    """Node voltages of diode-connected sg13_lv PMOS stacks on 3.3 V: the paper's three or our six."""
    count = {"paper": 3, "ours": 6}[arrangement]
    nodes = ["top"] + [f"n{k}" for k in range(count - 1, 0, -1)] + ["0"]
    lines = [f"* bltol divider at {corner.name}: {count} diode-connected PMOS on 3.3 V", *header(corner), "vtop top 0 3.3"]
    for k, (upper, lower) in enumerate(zip(nodes[:-1], nodes[1:])):
        lines.append(f"xd{k} {lower} {lower} {upper} {upper} sg13_lv_pmos w=1u l=0.13u ng=1")
    lines += [".control", "op", *(f"print v({node})" for node in nodes[1:-1]), "quit", ".endc", ".end", ""]
    stem = f"divider_{arrangement}_{corner.name}"
    log = spice.run("\n".join(lines), folder, stem)
    return {node: spice.read_values(log, [f"v({node})"])[f"v({node})"] for node in nodes[1:-1]}


def mim_plates(cell):
    """(w, l) in um of each cap_cmim, and the count of MOS devices, from the cell's schematic."""
    plates, devices = [], 0
    for line in schematic(cell).splitlines():
        words = line.split()
        if len(words) > 3 and words[3] == "cap_cmim":
            size = dict(re.findall(r"\b([wl])=([\d.]+)u", line))
            if set(size) != {"w", "l"}:
                raise ReportError(f"{cell}: cannot read the size of {words[0]}")
            plates.append((float(size["w"]), float(size["l"])))
        elif len(words) > 5 and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5]):
            devices += 1
    return plates, devices


def stack_sections(rows, spec):
    lines = ["## Three-high stack", "",
             "The stress runs of rx3v_stk3_1, one row each, with the worst pair of any sg13_lv device in that run at each "
             "corner and temperature. The run names give the state: a DC state, a hold of PAD low or high for 0, 1, 10 or "
             "100 us before toggling at the target rate (0 us is the first edge from a DC start), or toggling at 500 MHz "
             "and at the target rate, each with VDD on or at 0 V.", ""]
    wheres = [f"{corner}_temp_{temp}" for corner in ("tt", "ss") for temp in (-40, 25, 125)]
    results = {where: stack_states(spec, where) for where in wheres}
    names = [state for state, _, _ in results[wheres[0]][0]]
    body = []
    for index, name in enumerate(names):
        cells = []
        for where in wheres:
            state, device, value = results[where][0][index]
            if state != name:
                raise ReportError(f"the stress runs of {STACK} differ between corners at {name}")
            cells.append(f"{value} ({device})")
        body.append((name, *cells))
    lines += table(("run", *[where.replace("_temp_", " ") + " C" for where in wheres]), body)
    lines += ["Each isolated p-well's highest excursion above its ring, over all of those runs (a positive figure "
              "forward-biases the well's junction to its ring):", ""]
    lines += table(("device", "well, ring", *[where.replace("_temp_", " ") + " C" for where in wheres]),
                   [(name, f"{well.upper()}, {ring.upper()}", *[f"{results[where][1][name][0]:+.3f} V" for where in wheres])
                    for name, well, ring in WELLS])
    headroom = [(corner, temp, pick(rows, STACK + "_headroom", f"{corner} temp={temp}")) for corner in ("tt", "ss") for temp in (-40, 125)]
    lines += ["The headroom bench cuts the restorer from a copy of the netlist, takes X's DC level with PAD at 3.3 V, and "
              "subtracts the first inverter's trip point (its input where its output equals it). The margin is "
              + ", ".join(f"{value:.0f} mV at {corner} {temp} C" for corner, temp, value in headroom) + ", against at least 100 mV.", ""]

    folder = pathlib.Path(ROOT / "build" / "receivers").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rows_out = []
    for name, process, vdd, temp in (("tt", "tt", 1.2, 25), ("ss", "ss", 1.08, 125)):
        corner = Corner(name, process, vdd, temp)
        paper, ours = divider_voltages(folder, corner, "paper"), divider_voltages(folder, corner, "ours")
        rows_out.append((f"{name}, {temp} C", f"{paper['n2']:.2f} and {paper['n1']:.2f}",
                         ", ".join(f"{ours[f'n{k}']:.2f}" for k in range(5, 0, -1))))
    lines += ["## Divider voltages", "",
              "The paper's divider (section \"III. 3xVDD-Tolerant ESD Clamp Circuit\", Fig. 3) puts 2.2 V and 1.1 V on its two "
              "nodes with three diode-connected PMOS on a 3.3 V bus. The same arrangement with the kit's models (sg13_lv_pmos, "
              "1 by 0.13 um, n-well on source, DC operating point) and ours (six such devices on PAD at 3.3 V) give the node "
              "voltages below, from the top. They are compared here and never used as pass marks.", ""]
    lines += table(("corner", "paper's arrangement (V)", "ours, T5 to T1 (V)"), rows_out)

    rows_area = []
    for cell in CELLS:
        plates, devices = mim_plates(cell)
        rows_area.append((cell, devices, len(plates), f"{sum(w * l for w, l in plates):.0f}",
                          f"{sum(w * l for w, l in plates) * MIM_FF_PER_UM2:.0f}"))
    lines += ["## Area", "",
              f"The schematics give each rival's MIM area (at the kit's {MIM_FF_PER_UM2:g} fF/um2, before spacing) and its "
              "count of transistors. rx3v_stk3_1 carries its divider inside the cell (design review, finding 15), so its "
              "area with the divider is at least its MIM area, which can lie over its devices and then blocks Metal5 and "
              "TopMetal1 over the cell. The drawn areas come with the layouts.", ""]
    lines += table(("cell", "transistors", "MIM capacitors", "MIM area (um2)", "MIM capacitance (fF)"), rows_area)
    return lines


# PAGE
def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows], ""]


def microamps(amps):
    return f"{amps * 1e6:.3g}"


def page(rows, sweeps, change, runs, spec, spec_run):
    goals = [targets(cell) for cell in CELLS]
    lines = [f"<!-- Generated by {GENERATOR} from {spec_run}, its own DC sweeps and its own model comparison; do not edit. -->",
             "# Receivers", "",
             "This note covers the three receivers, rx3v_hv_1, rx3v_stk2_1 and rx3v_stk3_1, on their schematics. "
             "All are non-inverting (Y = PAD), take a 3.3 V pad and drive the 1.2 V core. Every figure below was simulated "
             "on the schematic, with no layout extracted.", "",
             "## Circuits", "",
             "rx3v_hv_1 takes the pad on the gates of a cascoded sg13_hv inverter on VDD: MPH (16 um) and MNH (1.5 um) "
             "have their gates on PAD, and the cascodes MPC (24 um, gate at VSS) and MNC (3 um, gate at VDD) sit between "
             "them and the output node XB. A 10 fF MIM capacitor (cap_cmim, 2.58 by 2.58 um) loads XB, and an sg13_lv "
             "inverter (2 um and 1 um) drives Y.", "",
             "The cascodes are there because a plain sg13_hv inverter does not keep its sg13_lv load inside the window. "
             "Each pad edge couples through the gate-drain capacitance of the input devices into XB. Without MPC and MNC "
             "(the same schematic with MPH and MNH driving XB, as the planted fault rx3v_hv_1_no_cascode builds it) the "
             "stress bench gives 1.544 V on MP1's gate-source pair at tt and 25 C, in toggling at 1200 MHz. With the "
             "cascodes the input devices' drains take that coupling, and the MIM capacitor holds what still reaches XB.", "",
             "rx3v_stk2_1 passes the pad through two sg13_lv NMOS in series (MN2 at the pad and MN1, 6 um each) with their "
             "gates at VDD, so X rises to VDD less a threshold. The first inverter is skewed low (0.6 um PMOS, 4 um NMOS) "
             "so that it trips on that level, a weak PMOS restorer (0.3 by 0.5 um, gate on XB) lifts X to VDD, and a second "
             "inverter (2 um and 1 um) drives Y. MN2's bulk is the substrate, so 3.3 V on PAD lies across it by construction.", "",
             "rx3v_stk3_1 passes the pad through three sg13_lv NMOS in series (MN3 at the pad, MN2, MN1, 8 um each), each in "
             "its own isolated p-well tied to its source. A divider of six diode-connected sg13_lv PMOS (1 um, n-well on "
             "source) hangs from PAD with 450 fF of MIM across each device, and its taps are the stack's middle nodes: MN3's "
             "source is the 4/6 tap T4 and MN2's the 2/6 tap T2, while the 5/6 tap T5 is VBH. MN2's gate G2 is max(VDD, T2) "
             "and MN3's gate G3 is max(G2, T4, T5), built from PMOS selectors with their n-wells on their outputs, and 5 fF "
             "from PAD to G3 helps its edges. MPU, a 12 um diode-connected PMOS from T5 to G3, lifts G3 on the first edge "
             "when VDD is at 0 V (design review, finding 13). MN1's gate is VDD. The rings of the isolated wells sit on G3, "
             "G2 and VDD, each never below its well. X goes to a skewed first inverter (0.6 um PMOS, 4 um NMOS) with a weak "
             "restorer, and a second inverter drives Y. The divider is inside the cell, so only PAD is routed.", "",
             "## Pad-side fixture", "",
             "Every receiver bench attaches the same fixture to PAD: two kit dpantenna diodes (1.26 by 27.78 um each, the "
             "kit's sg13g2_DCPDiode) from PAD to an ESD bus, two dantenna diodes of the same size from VSS to PAD, and 5 pF "
             "on the bus, which is tied to no supply. A second fixture ties the bus to VDD; it exists only to show that "
             "method beside the right one.", "",
             "The shipped dantenna model (transit time 700 ns) stops ngspice with \"Timestep too small\" on pad edges, so "
             "the benches use a copy with the transit time set to 0 (dantenna_tt0), written next to each deck from the "
             "kit's own file. On an edge that the shipped model survives (a 2 ns edge through 50 ohm, rx3v_hv_1, tt), "
             f"the two differ by at most {change['pad'] * 1e6:.3g} uV at PAD and {change['y'] * 1e6:.3g} uV at Y.", ""]

    # toggle rate
    lines += ["## Toggle rate", "",
              "The toggle rate is the highest PAD square-wave frequency at which Y reaches within 10% of each rail in every "
              "cycle after the second, with 20% of the period as the edge time and 10 fF on Y, found by nine steps of "
              "geometric bisection between 100 and 8000 MHz. The distortion is high time minus low time of Y at VDD/2 over "
              "the period, at 500 MHz.", ""]
    header = ("cell", "tt (target)", "tt -40 C", "tt 125 C", "ss -40 C (target)", "ss 125 C (target)", "distortion tt", "distortion ss")
    body = []
    for cell, goal in zip(CELLS, goals):
        body.append((cell, f"{pick(rows, cell + '_rate_tt', 'tt'):.0f} ({goal['tt']:.0f})",
                     f"{pick(rows, cell + '_rate', 'tt temp=-40'):.0f}", f"{pick(rows, cell + '_rate', 'tt temp=125'):.0f}",
                     f"{pick(rows, cell + '_rate', 'ss temp=-40'):.0f} ({goal['ss']:.0f})",
                     f"{pick(rows, cell + '_rate', 'ss temp=125'):.0f} ({goal['ss']:.0f})",
                     f"{pick(rows, cell + '_dcd', 'tt'):.1f}%", f"{pick(rows, cell + '_dcd', 'ss'):.1f}%"))
    body.append(("sg13g2_LevelDown, schematic", LEVELDOWN["schematic"]["tt"], "", "", LEVELDOWN["schematic"]["ss -40 C"],
                 LEVELDOWN["schematic"]["ss 125 C"], "", ""))
    body.append(("sg13g2_LevelDown, extracted", LEVELDOWN["extracted"]["tt"], "", "", LEVELDOWN["extracted"]["ss -40 C"],
                 LEVELDOWN["extracted"]["ss 125 C"], f"{LEVELDOWN['dcd']['tt']}%", f"{LEVELDOWN['dcd']['ss 125 C']}%"))
    lines += table(header, body)
    minimum = {row["name"]: float(row["min"]) for row in tomllib.loads(LIMITS.read_text())["spec"] if "min" in row}
    misses = []
    for cell in CELLS:
        for found in rows:
            if found["row"] in (cell + "_rate", cell + "_rate_tt"):
                limit = minimum[found["row"]]
                where = found["where"].replace(" temp=", " ") if "temp=" in found["where"] else found["where"] + " 25"
                if float(found["value"]) < limit:
                    misses.append(f"{cell} at {where} C ({float(found['value']):.0f} against {limit:.0f} MHz)")
    lines += ["Rates are in MHz. The kit's LevelDown figures are those of the kit notes (section \"The kit's own 3.3 V "
              "input path\"), run with the same definition; its distortion there is at 500 MHz and was measured on the "
              "extracted netlist.", ""]
    lines += ["The targets are missed by " + "; ".join(misses) + "." if misses else "Every target is met.", ""]

    # stress
    lines += ["## Oxide stress", "",
              "The stress bench runs the four DC states (PAD at 0 V and 3.3 V, VDD on and at 0 V), the first edge from a DC "
              "start with PAD low and with PAD high, the edge after 1, 10 and 100 us of PAD held low and held high, and 24 "
              "cycles of toggling at 500 MHz and at the corner's target rate, each with VDD on and at 0 V. The overstress "
              "checker reads every sample of every run and reports the worst of the six terminal pairs of every sg13_lv "
              "device against 1.32 V.", ""]
    body = []
    for cell in CELLS:
        for corner in ("tt", "ss"):
            for temp in (-40, 25, 125):
                where = f"{corner} temp={temp}"
                body.append((cell, corner, temp, f"{pick(rows, cell + '_stress', where):.3f}",
                             worst_text(spec, cell, f"{corner}_temp_{temp}")))
    lines += table(("cell", "corner", "temperature (C)", "worst pair (V)", "device, pair and run"), body)
    for cell in CELLS:
        worst = max(((pick(rows, cell + "_stress", f"{c} temp={k}"), c, k) for c in ("tt", "ss") for k in (-40, 25, 125)))
        verdict = "stays inside" if worst[0] <= 1.32 else "exceeds"
        lines.append(f"{cell} {verdict} 1.32 V, its worst pair being {worst[0]:.3f} V at {worst[1]} and {worst[2]} C.")
    lines += [""]

    # idle
    lines += ["## Cycles missed after idle", "",
              "At the corner's target rate, the idle bench counts the cycles in which Y misses a rail by more than 10%, over "
              "8 cycles from a DC start, after 1, 10 and 100 us of PAD held low and held high, and after 2 us of toggling. "
              "The settling stretches run with a maximum step of a tenth of the period (or a fiftieth of the hold), and the "
              "judged cycles at a hundredth.", ""]
    body = []
    for cell in CELLS:
        for corner in ("tt", "ss"):
            path = pathlib.Path(spec) / f"idle_{cell}" / corner / "idle.json"
            if not path.is_file():
                raise ReportError(f"no {path}")
            missed = json.loads(path.read_text())["missed"]
            detail = ", ".join(f"{name.replace('_', ' ')} {count}" for name, count in missed.items() if count) or "none"
            body.append((cell, corner, f"{pick(rows, cell + '_after_idle', corner):.0f}", detail))
    lines += table(("cell", "corner", "missed cycles", "where"), body)
    lines += stack_sections(rows, spec)

    # currents
    lines += ["## PAD and VDD current", "",
              f"A DC sweep of PAD from 0 V to the highest pad voltage in steps of {SWEEP_STEP_V * 1000:.0f} mV, with VDD at "
              "its corner value and at 0 V, gives the largest current into PAD and out of VDD (in uA), at every corner up to "
              "3.3 V and up to 3.6 V (the kit's IO fast corner). The ff rows (1.32 V) are reported without a limit.", ""]
    body = [(cell, name, f"{vpad:g}", microamps(found["on"][0]), microamps(found["on"][1]), microamps(found["off"][0]),
             microamps(found["off"][1])) for (cell, name, vpad), found in sweeps["right"].items()]
    lines += table(("cell", "corner", "PAD up to (V)", "PAD, VDD on", "VDD, VDD on", "PAD, VDD at 0 V", "VDD, VDD at 0 V"), body)
    tied = sweeps["tied"]
    lines += ["With the bus tied to VDD (the wrong fixture), Dp conducts into VDD once PAD passes VDD by a diode drop: at "
              "tt the PAD current reaches " + ", ".join(f"{microamps(amps)} uA for {cell}" for cell, amps in tied.items())
              + " at 3.3 V.", ""]

    # budget
    lines += ["## Budget", "",
              f"Run times of the benches in {spec_run}, each figure the sum over the bench's ngspice runs in one folder. "
              "Points are the transient time points that ngspice kept.", ""]
    lines += table(("bench", "corner and temperature", "runs", "points", "seconds"),
                   [(bench, where, count, points, f"{seconds:.0f}") for bench, where, count, points, seconds in runs])
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("--spec", default=SPEC, help="the spec folder of a signoff run")
    parser.add_argument("--run", default="signoff run signoff/bltol.toml --only spec",
                        help="the words that name the run that made the bench figures")
    parser.add_argument("--folder", default=ROOT / "build" / "receivers")
    parser.add_argument("--out", default=ROOT / "doc" / "receivers.md")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(args.folder).resolve()
        rows = values(args.spec)
        runs = budget(args.spec)
        sweeps = {"right": {}, "tied": {}}
        for cell in CELLS:
            prepare(folder, cell)
            for name, process, vdd, temp, vpad in SWEEPS:
                corner = Corner(name.replace(" ", "_"), process, vdd, temp)
                sweeps["right"][(cell, name, vpad)] = {"on": sweep(folder, cell, corner, vpad, vdd),
                                                       "off": sweep(folder, cell, corner, vpad, 0.0)}
            sweeps["tied"][cell] = sweep(folder, cell, Corner("tt", "tt", 1.2, 25), 3.3, 1.2, "tied")[0]
        change = model_change(folder, CELLS[0])
        pathlib.Path(args.out).write_text(page(rows, sweeps, change, runs, args.spec, args.run))
    except (ReportError, BenchError, spice.SimulationError) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
