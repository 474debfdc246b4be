import pathlib

import numpy as np

from ... import sim
from ... import stress as overstress
from ...configuration import Corner
from .. import benches, waves
from ..deck import LIMITS, BenchError, simulate
from .common import EXTRACTED, STACK, ReportError, extracted_environment, header, names, table
from .inputs import pick
from .rates import RATE_POINTS, rate_minimums
from .stack import stack_states, state_name

ISOLBOX_POINTS = (Corner("tt", "tt", 1.2, 25), Corner("tt", "tt", 1.2, 125), Corner("ss", "ss", 1.08, -40),
                  Corner("ss", "ss", 1.08, 125))
ISOLBOX_RATE_POINTS = {"tt": Corner("tt", "tt", 1.2, 25), "ss -40 C": Corner("ss", "ss", 1.08, -40),
                       "ss 125 C": Corner("ss", "ss", 1.08, 125)}  # column of the rate table, corner


# PAD-SIDE FIXTURE AND ITS DIODE MODEL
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


def fixture_section(change):
    return ["## Pad-side fixture", "",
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


# ISOLATED WELLS' MODEL
def kit_wells(folder):
    """A folder holding rx3v_stk3_1's wells file with the kit's isolbox in place of isolbox_lc."""
    wells = pathlib.Path(folder) / "kit_isolbox"
    wells.mkdir(parents=True, exist_ok=True)
    source = sim.netlist.WELLS / f"{STACK}_wells.sp"
    text = source.read_text()
    if " isolbox_lc " not in text:
        raise ReportError(f"{source} holds no isolbox_lc")
    (wells / f"{STACK}_wells.sp").write_text(text.replace(" isolbox_lc ", " isolbox "))
    return wells


def isolbox_change(spec, folder, netlist=EXTRACTED / f"{STACK}.spice"):
    """(where, run, worst pair with the kit's isolbox or None where ngspice stopped, with isolbox_lc as signed off)
    for every stress run of rx3v_stk3_1 at ISOLBOX_POINTS, on the extracted netlist that signoff extract writes."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise ReportError(f"no {netlist}; make extract writes it")
    wells = kit_wells(folder)
    rows = []
    for corner in ISOLBOX_POINTS:
        where = f"{corner.process}_temp_{corner.temp:g}"
        signed = {state: float(value) for state, _, value in stack_states(spec, where)[0]}
        env = extracted_environment(STACK, corner, pathlib.Path(folder) / f"isolbox_{where}", netlist, wells)
        checked = env.simulated().read_text()
        for run in benches.stress_runs(env):
            state = state_name(run.stem)
            try:
                simulate(env, run)
                kit = overstress.check(checked, [env.folder / f"{run.stem}.raw"],
                                       top=[f"xdut pad y vdd vss {STACK}"]).lv.value
            except (BenchError, sim.SimulationError):
                kit = None
            rows.append((f"{corner.process} {corner.temp:g} C", state, kit, signed[state]))
    return rows


def isolbox_rates(rows, folder, netlist=EXTRACTED / f"{STACK}.spice", limits=LIMITS):
    """(column, target, rate with the kit's isolbox or None where ngspice stopped, rate with isolbox_lc, the
    sign-off's rate) in MHz at each of ISOLBOX_RATE_POINTS, by the rate bench on the extracted netlist."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise ReportError(f"no {netlist}; make extract writes it")
    wells = kit_wells(folder)
    minimum = rate_minimums(limits)
    found = []
    for column, suffix, where in RATE_POINTS:
        if column not in ISOLBOX_RATE_POINTS:
            continue
        corner, stem = ISOLBOX_RATE_POINTS[column], where.replace(" temp=", "_temp_")
        if STACK + suffix not in minimum:
            raise ReportError(f"{limits} gives {STACK + suffix} no min")
        signed = pick(rows, STACK + suffix, where)
        try:
            kit = rate(extracted_environment(STACK, corner, pathlib.Path(folder) / f"isolbox_rate_{stem}", netlist, wells))
        except sim.SimulationError:
            kit = None
        copy = rate(extracted_environment(STACK, corner, pathlib.Path(folder) / f"isolbox_lc_rate_{stem}", netlist))
        found.append((column, minimum[STACK + suffix], kit, copy, signed))
    return found


def rate(env):
    """rate_mhz of the rate bench, which fails if the bisection's bounds do not bracket the rate."""
    try:
        return benches.rate(env)["rate_mhz"]
    except waves.WaveError as error:
        raise ReportError(f"the rate bench in {env.folder}: {error}") from error


def isolbox_rate_lines(found):
    """The rate table of the kit's isolbox and isolbox_lc, and what the kit's model changes."""
    lines = ["This generator also runs the rate bench on the same extracted netlist with each model, at tt and at ss "
             "at -40 C and 125 C. The sign-off's rate, with isolbox_lc, stands beside them. Rates in MHz:", ""]
    body = [(column, f"{target:.0f}", "stopped" if kit is None else f"{kit:.0f}", f"{copy:.0f}", f"{signed:.0f}",
             "" if kit is None else f"{100 * (kit / copy - 1):+.1f}%") for column, target, kit, copy, signed in found]
    lines += table(("point", "target", "kit's isolbox", "isolbox_lc", "isolbox_lc, sign-off", "kit's against isolbox_lc"), body)
    changes = [f"{100 * (kit / copy - 1):+.1f}% at {column}" for column, _, kit, copy, _ in found if kit is not None]
    stopped = [column for column, _, kit, _, _ in found if kit is None]
    if not changes:
        raise ReportError("no rate run converged with the kit's isolbox")
    missed = [f"{column} ({kit:.0f} against {target:.0f} MHz)" for column, target, kit, _, _ in found
              if kit is not None and kit < target]
    lines += [f"Against isolbox_lc, the kit's isolbox changes the rate by {names(changes)}"
              + (f", and it stops ngspice at {names(stopped)}." if stopped else ".")
              + (f" With the kit's isolbox the rate misses its target at {names(missed)}." if missed else
                 f" With the kit's isolbox the rate meets its target {'wherever it runs' if stopped else 'at every point'}."), ""]
    return lines


def isolbox_section(rows, rate_rows=None):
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
    if rate_rows:
        lines += isolbox_rate_lines(rate_rows)
    return lines
