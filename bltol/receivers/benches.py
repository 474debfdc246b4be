import json
import re

import numpy as np

from .. import stress as overstress
from .. import sim
from . import waves
from .deck import OPTIONS, SETTLING_OPTIONS, BenchError, Environment, Run, chain, simulate, targets, transient

RATE_CYCLES = 12  # the first two are not judged
RATE_BOUNDS_MHZ = (100.0, 8000.0)
RATE_STEPS = 9
DCD_MHZ = 500.0
FIRST_STEP_SHARE = 0.01  # ngspice's first step, a hundredth of the period
MAX_STEP_SHARE = 0.1  # largest step a tenth of the period, or a fiftieth of the longest hold
IDLE_CYCLES = 8
HOLDS_US = (1, 10, 100)
SETTLE_US = 2
STRESS_CYCLES = 6
OTHER_HOLD_US = 10  # PAD held at the other level after the last toggling; the taps drift back over microseconds
TAIL_CYCLES = 2


def period_ns(mhz):
    return 1000.0 / mhz


def max_step(period, segments):
    holds = [amount for kind, amount in segments if kind == "hold"]
    return max([MAX_STEP_SHARE * period] + [hold / 50 for hold in holds])


def pad_run(env, stem, mhz, segments, first_level=0, lead_ns=0.0, vdd=None, probes=("pad", "y"), options=OPTIONS):
    """A run of PAD segments at one rate, then TAIL_CYCLES periods at rest; probes are written to a table, or with
    none every node to a raw file. Returns the run and the start time of each segment."""
    period = period_ns(mhz)
    pad, starts, end = chain(period, env.vpad, segments, first_level, lead_ns, TAIL_CYCLES * period)
    control = transient(FIRST_STEP_SHARE * period, end, [f"v({probe})" for probe in probes], stem, max_step(period, segments))
    if not probes:
        control.append(f"write {stem}.raw")
    return Run(stem, pad, env.vdd if vdd is None else vdd, control, options=options), starts, end


def judged_cycles(env, stem, mhz, segments, first_level=0, lead_ns=0.0, judged=None, options=OPTIONS):
    """Missed cycles of Y in each judged toggle segment of one run, by {name: (segment index, cycles)}.

    A segment's swings count until PAD toggles again, or the run ends, so a judged segment must be followed by a
    hold or the tail, where only a late response of Y can swing; its judged cycles are its last ones."""
    run, starts, end = pad_run(env, stem, mhz, segments, first_level, lead_ns, options=options)
    t, found = simulate(env, run, ["pad", "y"])
    events = waves.rail_events(t * 1e9, found["y"], 0.0, env.vdd)
    missed = {}
    for name, (index, cycles) in judged.items():
        kind, amount = segments[index]
        if kind != "toggle" or amount < cycles:
            raise BenchError(f"{stem}: segment {index} holds no {cycles} toggle cycles to judge")
        after = starts[index] + (amount - cycles) * period_ns(mhz)
        later = [start for start, (next_kind, _) in zip(starts[index + 1:], segments[index + 1:]) if next_kind == "toggle"]
        before = later[0] if later else end
        missed[name] = waves.missed_cycles(events, cycles, after=after, before=before)
    return missed


# RATE
def rate_run(env, stem, mhz):
    period = period_ns(mhz)
    run, starts, end = pad_run(env, stem, mhz, [("toggle", RATE_CYCLES)], lead_ns=period / 2)
    t, found = simulate(env, run, ["pad", "y"])
    return t * 1e9, found, starts[0], period


def rate_passes(env, mhz):
    t, found, start, period = rate_run(env, f"rate_{mhz:.0f}", mhz)
    events = waves.rail_events(t, found["y"], 0.0, env.vdd)
    # a response that lags a whole period would count for the cycle after it
    return waves.missed_cycles(events, RATE_CYCLES - 2, after=start + 2 * period) == 0


def rate(env):
    low, high = waves.bisect(lambda mhz: rate_passes(env, mhz), *RATE_BOUNDS_MHZ, RATE_STEPS)
    t, found, start, period = rate_run(env, "dcd_500", DCD_MHZ)
    dcd = waves.duty_distortion(t, found["y"], env.vdd / 2, start + 2 * period, start + RATE_CYCLES * period)
    return {"rate_mhz": low, "rate_fail_mhz": high, "dcd_pct": abs(dcd), "dcd_signed_pct": dcd}


# START-UP
# The rate judged on early and on late cycles of one run from a DC start with PAD low, each by its own
# bisection. A window (first, last) runs last cycles and judges cycles first to last, the first cycle being 1,
# so the rate bench is the window (3, 12).
STARTUP_WINDOWS = (("early", 3, 10), ("late", 20, 30))


def window_passes(env, mhz, first, last):
    """Whether Y reaches within 10% of each rail in every one of PAD's cycles first to last of a run of last cycles."""
    if not 1 <= first <= last:
        raise BenchError(f"a window of cycles {first} to {last} holds none")
    period = period_ns(mhz)
    run, starts, end = pad_run(env, f"startup_{first}_{last}_{mhz:.0f}", mhz, [("toggle", last)], lead_ns=period / 2)
    t, found = simulate(env, run, ["pad", "y"])
    events = waves.rail_events(t * 1e9, found["y"], 0.0, env.vdd)
    return waves.missed_cycles(events, last - first + 1, after=starts[0] + (first - 1) * period) == 0


def startup(env):
    """{early_mhz, late_mhz}: the rate judged on each window of STARTUP_WINDOWS."""
    return {f"{name}_mhz": waves.bisect(lambda mhz: window_passes(env, mhz, first, last), *RATE_BOUNDS_MHZ, RATE_STEPS)[0]
            for name, first, last in STARTUP_WINDOWS}


# IDLE
def hold_chain(cycles, holds_us=HOLDS_US, first=None):
    """Toggle segments with a hold of each length between them; the first segment may be longer."""
    segments = [("toggle", first or cycles)]
    for hold in holds_us:
        segments += [("hold", hold * 1000.0), ("toggle", cycles)]
    return segments


def idle(env):
    """missed_cycles at the target rate from a DC start, after 1, 10 and 100 us held low and high, and after 2 us of
    toggling. Each hold follows 8 judged cycles from a DC start, because a hold that began at the DC operating
    point would leave the circuit where it is."""
    mhz = targets(env.cell)[env.corner]
    settle = int(round(SETTLE_US * 1000.0 / period_ns(mhz)))
    missed = {}
    for level, first in (("low", 0), ("high", 1)):
        missed |= judged_cycles(env, f"idle_{level}", mhz, hold_chain(IDLE_CYCLES), first_level=first,
                                judged={f"dc_start_{level}": (0, IDLE_CYCLES),
                                        **{f"hold_{level}_{hold}us": (2 * k + 2, IDLE_CYCLES) for k, hold in enumerate(HOLDS_US)}})
    # ngspice's own tolerances here, where thousands of unjudged cycles are most of the bench's work
    missed |= judged_cycles(env, "idle_after_toggling", mhz, [("toggle", settle + IDLE_CYCLES)],
                            judged={"after_toggling": (0, IDLE_CYCLES)}, options=SETTLING_OPTIONS)
    (env.folder / "idle.json").write_text(json.dumps({"target_mhz": mhz, "missed": missed}, indent=1))
    return {"missed_cycles": sum(missed.values()), "target_mhz": mhz}


# STRESS
def stress_chain(level):
    """PAD segments of the stress run from a DC start at a level: its first edges, then the edges after each hold,
    and last PAD held at the other level after the toggling. The run from PAD low also carries the steady toggling
    at the target rate."""
    segments = hold_chain(STRESS_CYCLES, first=4 * STRESS_CYCLES if level == "low" else None)
    return segments + [("hold_other", OTHER_HOLD_US * 1000.0)]


def stress_runs(env):
    """The runs whose every sample the overstress checker reads: the DC states, then with PAD first low and
    first high, the first edges from a DC start, steady toggling, the edges after each hold that follows toggling
    and PAD held at the other level after the last toggling, and steady toggling at 500 MHz."""
    mhz = targets(env.cell)[env.corner]
    lead = period_ns(mhz) / 2
    runs = []
    for supply, vdd in (("on", env.vdd), ("off", 0.0)):
        for level, volts in (("low", 0.0), ("high", env.vpad)):
            runs.append(Run(f"stress_dc_{level}_vdd_{supply}", volts, vdd, ["op", f"write stress_dc_{level}_vdd_{supply}.raw"]))
        for level, first in (("low", 0), ("high", 1)):
            runs.append(pad_run(env, f"stress_{level}_vdd_{supply}", mhz, stress_chain(level), first_level=first,
                                lead_ns=lead, vdd=vdd, probes=())[0])
        if DCD_MHZ != mhz:
            runs.append(pad_run(env, f"stress_toggle_{DCD_MHZ:.0f}_vdd_{supply}", DCD_MHZ, [("toggle", 4 * STRESS_CYCLES)],
                                lead_ns=period_ns(DCD_MHZ) / 2, vdd=vdd, probes=())[0])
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
        raise BenchError(f"{cell}: found {len(restorers)} restorers (a PMOS from VDD to X, its gate on XB) and "
                         f"{len(inverter)} inverter devices (gate on X, drain or source on XB) once parallel fingers are "
                         "merged, not 1 and 2; the headroom bench finds them by these net names, so the netlist must keep them")
    return restorers[0], inverter


def headroom(env):
    """x_margin_mv: the level that the stack passes to X with the restorer cut, above the first inverter's trip point."""
    # an extracted netlist holds one instance a finger
    text = sim.merge_parallel(env.netlist.read_text())
    restorer, inverter = restorer_and_inverter(text, env.cell)
    cut = env.folder / "cut.spice"
    cut.write_text(text.replace(restorer[0] + "\n", "* restorer cut for the headroom bench\n", 1))
    level = Environment(env.cell, env.corner, env.process, env.vdd, env.temp, env.vpad, env.folder, cut, env.header)
    run = Run("headroom_level", env.vpad, env.vdd, ["op", "print v(xdut.x)"])
    log = simulate(level, run, log=True)
    high = sim.read_values(log, ["v(xdut.x)"])["v(xdut.x)"]

    lines = [f"* first inverter of {env.cell}", f'.include "{env.header}"', ".subckt first_inverter X XB VDD VSS",
             *(device[0] for device in inverter), ".ends", "xinv x xb vdd vss first_inverter", f"vvdd vdd 0 {env.vdd:g}",
             "vvss vss 0 0", "vx x 0 0", f".option {OPTIONS}", ".control", "set wr_singlescale",
             f"dc vx 0 {env.vdd:g} {TRIP_STEP_V:g}", "wrdata trip.txt v(xb)", "quit", ".endc", ".end", ""]
    sim.run("\n".join(lines), env.folder, "headroom_trip")
    x, found = sim.read_table(env.folder / "trip.txt", ["xb"])
    below = np.nonzero(found["xb"] <= x)[0]
    if not below.size:
        raise BenchError("the first inverter's output never falls to its input")
    trip = float(x[below[0]])
    return {"x_margin_mv": (high - trip) * 1000, "x_high_v": high, "trip_v": trip}


# PAD CURRENT
def larger(on, off):
    """Of the currents with VDD on and at 0 V, the one of larger magnitude, keeping its sign."""
    return on if abs(on) >= abs(off) else off


def current(env):
    """pad_ua: the DC current into PAD held at vpad, the larger of VDD on and VDD at 0 V, with the ESD bus of the
    pad-side fixture floating. ngspice gives a source's current as the current that enters it at its positive node,
    so the current that it drives into PAD is the negative of i(vpad)."""
    found = {}
    for supply, vdd in (("on", env.vdd), ("off", 0.0)):
        run = Run(f"current_vdd_{supply}", env.vpad, vdd, ["op", "print i(vpad)"])
        log = simulate(env, run, log=True)
        found[supply] = -sim.read_values(log, ["i(vpad)"])["i(vpad)"] * 1e6
    return {"pad_ua": larger(found["on"], found["off"]), "pad_vdd_on_ua": found["on"], "pad_vdd_off_ua": found["off"]}


BENCHES = {"rate": rate, "idle": idle, "stress": stress, "headroom": headroom, "current": current}
