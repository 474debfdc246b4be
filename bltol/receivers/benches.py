import json
import re

import numpy as np

from .. import stress as overstress
from .. import sim as spice
from . import waves
from .deck import OPTIONS, BenchError, Environment, Run, dense_points, simulate, targets, toggle, transient

RATE_CYCLES = 12  # the first two are not judged
RATE_BOUNDS_MHZ = (100.0, 8000.0)
RATE_STEPS = 9
DCD_MHZ = 500.0
FINE_SHARE = 0.01  # judged stretches keep ngspice's step at a hundredth of the period
COARSE_SHARE = 0.1  # elsewhere at a tenth of the period, or a fiftieth of a hold
IDLE_CYCLES = 8
HOLDS_US = (1, 10, 100)
SETTLE_US = 2
STRESS_CYCLES = 6


def period_ns(mhz):
    return 1000.0 / mhz


def coarse(period, hold_ns):
    return max(COARSE_SHARE * period, hold_ns / 50)


def toggle_run(env, stem, mhz, cycles, lead_ns, tail_cycles=2, vdd=None, first_level=0, hold_ns=0.0, judged_from_ns=None):
    """A run that holds PAD for hold_ns, then toggles; the judged part is sampled finely."""
    period = period_ns(mhz)
    start = lead_ns + hold_ns
    pad = toggle(period, cycles, env.vpad, start, first_level=first_level)
    if start > 0:
        pad.insert(0, (0.0, env.vpad * first_level))
    end = start + (cycles + tail_cycles) * period
    judged = start if judged_from_ns is None else judged_from_ns
    dense = dense_points(judged, end, FINE_SHARE * period)
    control = transient(FINE_SHARE * period, end, ["v(pad)", "v(y)"], stem, coarse(period, hold_ns))
    run = Run(stem, pad, env.vdd if vdd is None else vdd, control, dense)
    t, found = simulate(env, run, ["pad", "y"])
    return t * 1e9, found, start, period


# RATE
def rate_passes(env, mhz):
    t, found, start, period = toggle_run(env, f"rate_{mhz:.0f}", mhz, RATE_CYCLES, lead_ns=period_ns(mhz) / 2)
    events = waves.rail_events(t, found["y"], 0.0, env.vdd)
    # a response that lags a whole period would count for the cycle after it
    return waves.missed_cycles(events, RATE_CYCLES - 2, after=start + 2 * period) == 0


def rate(env):
    low, high = waves.bisect(lambda mhz: rate_passes(env, mhz), *RATE_BOUNDS_MHZ, RATE_STEPS)
    t, found, start, period = toggle_run(env, "dcd_500", DCD_MHZ, RATE_CYCLES, lead_ns=period_ns(DCD_MHZ) / 2)
    dcd = waves.duty_distortion(t, found["y"], env.vdd / 2, start + 2 * period, start + RATE_CYCLES * period)
    return {"rate_mhz": low, "rate_fail_mhz": high, "dcd_pct": abs(dcd), "dcd_signed_pct": dcd}


# IDLE
def idle(env):
    mhz = targets(env.cell)[env.corner]
    period = period_ns(mhz)
    missed = {}
    cases = [("dc_start_low", 0, 0.0)] + [(f"hold_{level}_{hold}us", first, hold * 1000.0)
                                         for hold in HOLDS_US for level, first in (("low", 0), ("high", 1))]
    for name, first, hold in cases:
        t, found, start, _ = toggle_run(env, f"idle_{name}", mhz, IDLE_CYCLES, lead_ns=0.0, first_level=first, hold_ns=hold)
        events = waves.rail_events(t, found["y"], 0.0, env.vdd)
        missed[name] = waves.missed_cycles(events, IDLE_CYCLES, after=start)
    settle = int(round(SETTLE_US * 1000.0 / period))
    judged = settle * period
    t, found, start, _ = toggle_run(env, "idle_after_toggling", mhz, settle + IDLE_CYCLES, lead_ns=0.0, judged_from_ns=judged)
    events = waves.rail_events(t, found["y"], 0.0, env.vdd)
    missed["after_toggling"] = waves.missed_cycles(events, IDLE_CYCLES, after=judged)
    (env.folder / "idle.json").write_text(json.dumps({"target_mhz": mhz, "missed": missed}, indent=1))
    return {"missed_cycles": sum(missed.values()), "target_mhz": mhz}


# STRESS
def stress_runs(env):
    """The runs whose every sample the overstress checker reads: DC states, first edges, edges after idle, toggling."""
    mhz = targets(env.cell)[env.corner]
    runs = []
    for supply, vdd in (("on", env.vdd), ("off", 0.0)):
        for level, volts in (("low", 0.0), ("high", env.vpad)):
            runs.append(Run(f"stress_dc_{level}_vdd_{supply}", volts, vdd, ["op", f"write stress_dc_{level}_vdd_{supply}.raw"]))
        for level, first in (("low", 0), ("high", 1)):
            for hold in (0,) + HOLDS_US:
                stem = f"stress_hold_{level}_{hold}us_vdd_{supply}"
                period = period_ns(mhz)
                start = hold * 1000.0 + period / 2
                pad = [(0.0, env.vpad * first)] + toggle(period, STRESS_CYCLES, env.vpad, start, first_level=first)  # start > 0
                end = start + (STRESS_CYCLES + 1) * period
                control = transient(FINE_SHARE * period, end, [], stem, coarse(period, hold * 1000.0)) + [f"write {stem}.raw"]
                runs.append(Run(stem, pad, vdd, control, dense_points(start, end, FINE_SHARE * period)))
        for rate_mhz in sorted({DCD_MHZ, mhz}):
            stem = f"stress_toggle_{rate_mhz:.0f}_vdd_{supply}"
            period = period_ns(rate_mhz)
            pad = toggle(period, 4 * STRESS_CYCLES, env.vpad, period / 2)
            end = (4 * STRESS_CYCLES + 1) * period
            control = transient(FINE_SHARE * period, end, [], stem, coarse(period, 0.0)) + [f"write {stem}.raw"]
            runs.append(Run(stem, pad, vdd, control, dense_points(0.0, end, FINE_SHARE * period)))
    return runs


def stress(env):
    """worst_pair_v over every sample of every stress run, from the overstress checker."""
    raws = []
    for run in stress_runs(env):
        simulate(env, run)
        raw = env.folder / f"{run.stem}.raw"
        if not raw.is_file():
            raise BenchError(f"stress run {run.stem} left no {raw.name} in {env.folder}, so it cannot be judged; see {run.stem}.log")
        raws.append(raw)
    top = ["xdut pad y vdd vss " + env.cell]
    report = overstress.check(env.simulated().read_text(), raws, top=top)
    (env.folder / "stress.txt").write_text("\n".join(report.lines(every=True)) + "\n")
    figures = {"worst_pair_v": report.worst_pair_v}
    if report.hv is not None:
        figures["hv_worst_pair_v"] = report.hv.value
    return figures


# HEADROOM
TRIP_STEP_V = 0.001


def instances(netlist_text, cell):
    """(line, name, nodes, model) of each kit MOS instance inside the cell's subcircuit."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", netlist_text, re.I | re.M | re.S)
    if not body:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    found = []
    for line in body[1].splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xXmM" and re.fullmatch(r"sg13_lv_[np]mos", words[5], re.I):
            found.append((line, words[0], [word.upper() for word in words[1:5]], words[5].lower()))
    return found


def restorer_and_inverter(netlist_text, cell):
    """The PMOS that lifts X to VDD from XB, and the devices of the inverter from X to XB."""
    devices = instances(netlist_text, cell)
    restorers = [d for d in devices if d[3] == "sg13_lv_pmos" and d[2][1] == "XB" and {d[2][0], d[2][2]} == {"X", "VDD"}]
    inverter = [d for d in devices if d[2][1] == "X" and "XB" in (d[2][0], d[2][2])]
    if len(restorers) != 1 or sorted(d[3] for d in inverter) != ["sg13_lv_nmos", "sg13_lv_pmos"]:
        raise BenchError(f"{cell}: found {len(restorers)} restorers and {len(inverter)} inverter devices on X, not 1 and 2")
    return restorers[0], inverter


def headroom(env):
    """x_margin_mv: the level that the stack passes to X with the restorer cut, above the first inverter's trip point."""
    text = env.netlist.read_text()
    restorer, inverter = restorer_and_inverter(text, env.cell)
    cut = env.folder / "cut.spice"
    cut.write_text(text.replace(restorer[0] + "\n", "* restorer cut for the headroom bench\n", 1))
    level = Environment(env.cell, env.corner, env.process, env.vdd, env.temp, env.vpad, env.folder, cut, env.header)
    run = Run("headroom_level", env.vpad, env.vdd, ["op", "print v(xdut.x)"])
    log = simulate(level, run, log=True)
    high = spice.read_values(log, ["v(xdut.x)"])["v(xdut.x)"]

    lines = [f"* first inverter of {env.cell}", f'.include "{env.header}"', ".subckt first_inverter X XB VDD VSS",
             *(device[0] for device in inverter), ".ends", "xinv x xb vdd vss first_inverter", f"vvdd vdd 0 {env.vdd:g}",
             "vvss vss 0 0", "vx x 0 0", f".option {OPTIONS}", ".control", "set wr_singlescale",
             f"dc vx 0 {env.vdd:g} {TRIP_STEP_V:g}", "wrdata trip.txt v(xb)", "quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), env.folder, "headroom_trip")
    x, found = spice.read_table(env.folder / "trip.txt", ["xb"])
    below = np.nonzero(found["xb"] <= x)[0]
    if not below.size:
        raise BenchError("the first inverter's output never falls to its input")
    trip = float(x[below[0]])
    return {"x_margin_mv": (high - trip) * 1000, "x_high_v": high, "trip_v": trip}


BENCHES = {"rate": rate, "idle": idle, "stress": stress, "headroom": headroom}
