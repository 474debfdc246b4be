import concurrent.futures
import dataclasses
import itertools
import json
import os
import pathlib
import queue

import numpy as np

from .. import sim
from ..configuration import ROOT, SetupError
from . import measure, spice
from .setup import DATASHEET_POINT, HISTORY_MARGIN, INPUT_PCT, OUTPUT_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT, SLEWS_NS, evaluate, loads_pf

THRESHOLDS = {"input": INPUT_PCT / 100, "output": OUTPUT_PCT / 100, "slew_lower": SLEW_LOWER_PCT / 100,
              "slew_upper": SLEW_UPPER_PCT / 100, "slew_derate": 1.0}
LEAD_NS = 0.1  # inputs hold still this long before the first edge
SETTLE_SHARE = 0.01  # each edge must settle within 1% of the swing before the next
TRIES = 3  # each retry doubles the settling window

# Every window is at least signoff's settling step, because slow inner nodes (a restorer pulling X up)
# draw supply current after the output has settled, and signoff counts that energy.
HOLD_NS = 2.0

# HISTORY
# A receiver's inner nodes may take microseconds to settle after an edge, so its delay depends on how long the
# input rested at its level before. A scan at the datasheet point finds, for each output edge, the hold of these or
# the DC state that gives the slowest delay, and the fastest, which the datasheet states for hold checks. Each table
# entry is then the slower of the edge as a run from the DC state with the input low gives it (the rising input edge
# after the DC state, the falling one after the settling window) and the edge after the scan's slowest hold, so that
# the Liberty bounds setup checks.
# A slowest hold within HISTORY_MARGIN of that run's own edge adds no run, as within the characteriser's accuracy.
HOLDS_NS = (2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 500.0, 1000.0)
HOLD_STEPS = 400  # a run's largest step is at least a 400th of its hold

# CHARGE OVER SWING
# Input edges and windows as in signoff's arcs check, because the pad fixture's floating ESD bus still
# draws charge at the end of the window, so the figure depends on where the window ends.
CAPACITANCE_SLEW_NS = 0.05  # least slew of the edge


class CharacteriseError(RuntimeError):
    pass


class Workers:
    """N threads, each with its own run folder, each running one ngspice at a time."""

    def __init__(self, folder, count=None):
        self.count = max(1, int(count or os.cpu_count() or 1))
        self.folders = queue.Queue()
        for k in range(self.count):
            path = pathlib.Path(folder) / f"w{k}"
            path.mkdir(parents=True, exist_ok=True)
            self.folders.put(path)
        self.pool = concurrent.futures.ThreadPoolExecutor(self.count)

    def _call(self, job, *args):
        folder = self.folders.get()
        try:
            return job(folder, *args)
        finally:
            self.folders.put(folder)

    def map(self, job, items):
        futures = [self.pool.submit(self._call, job, *item) for item in items]
        return [future.result() for future in futures]

    def close(self):
        self.pool.shutdown()


def arcs(setup):
    """(input, output, sense, side levels) for every input that moves an output, at each side state that lets it."""
    found = []
    for output, function in setup.functions.items():
        for pin in setup.inputs:
            others = [other for other in setup.inputs if other != pin]
            for side in itertools.product((0, 1), repeat=len(others)):
                levels = dict(zip(others, side))
                low, high = evaluate(function, levels | {pin: 0}), evaluate(function, levels | {pin: 1})
                if low != high:
                    found.append((pin, output, "positive_unate" if high else "negative_unate", levels))
    if not found:
        raise SetupError(f"{setup.name}: no input moves an output")
    return found


def when_text(levels):
    return "&".join(f"{name}" if level else f"!{name}" for name, level in sorted(levels.items()))


class Point:
    """One grid point of one arc: the input leaves its DC state, rests at the other level for the hold, and returns,
    with the output loaded. The first edge is the one after the DC state, the second the one after the hold."""

    def __init__(self, setup, corner, ports, arc, slew_ns, load_pf, window_ns, hold_ns=None, first_high=False):
        self.setup, self.corner, self.ports, self.arc = setup, corner, ports, arc
        self.slew_ns, self.load_pf, self.window_ns = slew_ns, load_pf, window_ns
        self.hold_ns, self.first_high = hold_ns, first_high

    def again(self, window_ns):
        return Point(self.setup, self.corner, self.ports, self.arc, self.slew_ns, self.load_pf, window_ns, self.hold_ns, self.first_high)

    @property
    def rest_ns(self):
        """Time between the edges: the hold, or the settling window where that is longer or there is no hold."""
        return max(self.window_ns, self.hold_ns or 0.0)

    @property
    def stem(self):
        pin, output, _, levels = self.arc
        side = "".join(f"{k}{v}" for k, v in sorted(levels.items()))
        history = f"_{'h' if self.first_high else 'l'}{self.rest_ns:g}"
        return f"{self.setup.name}_{self.corner.name}_{pin}_{output}{side}_s{self.slew_ns:g}_c{self.load_pf:g}{history}".replace(".", "p")

    def times(self):
        ramp = spice.ramp_ns(self.slew_ns)
        first = LEAD_NS
        second = first + ramp + self.rest_ns
        end = second + ramp + self.window_ns
        return first, second, end, ramp

    def text(self):
        pin, output, _, levels = self.arc
        swings = self.setup.input_levels(self.corner)
        low, high = swings[pin]
        start, other = (high, low) if self.first_high else (low, high)
        first, second, end, ramp = self.times()
        sources = {pin: spice.pwl([(0, start), (first, start), (first + ramp, other), (second, other), (second + ramp, start)])}
        sources |= {other_pin: f"{swings[other_pin][level]:g}" for other_pin, level in levels.items()}
        loads = {name: (self.load_pf if name == output else loads_pf(self.setup)[0]) for name in self.setup.outputs}
        # the step near the edges, but no more than HOLD_STEPS steps across a long hold, where a source on no other
        # node sets breakpoints at the fine step from the second edge on, so that ngspice steps as finely there
        fine = min(ramp / 40, self.window_ns / 400)
        step = max(fine, (self.hold_ns or 0.0) / HOLD_STEPS)
        extra = grid_source(second, end, fine) if step > fine else []
        probes = [f"v({spice.node(pin)})", f"v({spice.node(output)})", "i(vvdd)", "i(vvss)", f"i(v{spice.node(pin)})"]
        control = ["set wr_singlescale", f"save {' '.join(probes)}", f"tran {step / 10:.4g}n {end:.6g}n 0 {step:.4g}n",
                   f"wrdata {self.stem}.txt {' '.join(probes)}"]
        title = (f"bltol characterisation: {self.setup.name} at {self.corner.name}, {pin} to {output}, slew {self.slew_ns:g} ns, "
                 f"load {self.load_pf:g} pF, {pin} {'high' if self.first_high else 'low'} from DC, then "
                 f"{'low' if self.first_high else 'high'} for {self.rest_ns:g} ns")
        return spice.deck(title, self.corner, self.setup, self.ports, sources, loads, control, extra)


def grid_source(start_ns, end_ns, step_ns, per_line=16):
    """A PWL source of 0 V with a corner every step_ns from half a step after start_ns to end_ns, on a node of its
    own; the half step keeps its corners off the input's own."""
    count = int(np.ceil((end_ns - start_ns) / step_ns))
    words = [f"{start_ns + (k + 0.5) * step_ns:.12g}n 0" for k in range(count)]
    lines = ["vgrid grid 0 pwl(0 0"] + [f"+ {' '.join(words[k:k + per_line])}" for k in range(0, len(words), per_line)]
    return lines[:-1] + [lines[-1] + ")", "rgrid grid 0 1k"]


def simulate_point(folder, point):
    """Runs a point, doubling its settling window until both edges settle; returns the waves and the point used."""
    for attempt in range(TRIES):
        if attempt:
            point = point.again(point.window_ns * 2)
        sim.run(point.text(), folder, point.stem)
        t, waves = sim.read_table(folder / f"{point.stem}.txt", ["in", "out", "ivdd", "ivss", "iin"])
        first, second, end, _ = point.times()
        if t[-1] < end * 1e-9 * 0.9999:
            raise sim.SimulationError(f"{folder / point.stem}.sp: ngspice stopped at {t[-1]:.4g} s of {end:.4g} ns")
        pin, output, sense, _ = point.arc
        # the output's level after the first edge
        high_between = (sense == "positive_unate") != point.first_high
        vdd = point.corner.vdd
        mid = np.searchsorted(t, second * 1e-9)
        if (measure.settled(waves["out"][:mid], vdd if high_between else 0, vdd, SETTLE_SHARE)
                and measure.settled(waves["out"], 0 if high_between else vdd, vdd, SETTLE_SHARE)):
            return t, waves, point
    raise CharacteriseError(f"{point.stem}: the output did not settle within {point.window_ns:g} ns after {TRIES} tries")


def first_window_ns(setup, load_pf):
    return max(HOLD_NS, 0.5 + 60 * load_pf / setup.drive)


def measure_point(t, waves, point, leakage_w):
    """Delay, transition and energy of each output edge of a run, by its name, each with the input's hold before it
    (None for the DC state). Each edge's energy is counted over its ramp and the settling window after it."""
    pin, output, sense, _ = point.arc
    vdd, load = point.corner.vdd, point.load_pf * 1e-12
    swing = point.setup.input_levels(point.corner)[pin]
    first, second, end, ramp = point.times()
    end = min(end * 1e-9, float(t[-1]))  # ngspice may stop a rounding short of the asked end
    found = {}
    for input_rising, start, hold in ((not point.first_high, first, None), (point.first_high, second, point.rest_ns)):
        start *= 1e-9
        stop = min(start + (ramp + point.window_ns) * 1e-9, end)
        output_rising = input_rising == (sense == "positive_unate")
        name = "rise" if output_rising else "fall"
        before = t < start
        delay, transition = measure.edge(t[~before], waves["in"][~before], waves["out"][~before], 0.0, vdd, input_rising,
                                         output_rising, THRESHOLDS, input_levels=swing)
        q_vdd = -measure.charge(t, waves["ivdd"], start, stop)
        if point.setup.fixture:
            # The fixture's diodes and bus return the input's charge through VSS, so only VDD's charge is the cell's.
            energy = measure.supply_energy(vdd, q_vdd, load, output_rising, leakage_w, stop - start)
        else:
            q_vss = measure.charge(t, waves["ivss"], start, stop)
            energy = measure.internal_energy(vdd, q_vdd, q_vss, load, leakage_w, stop - start)
        found[name] = {"delay": delay, "transition": transition, "energy": energy, "input_rising": input_rising, "hold_ns": hold}
    return found


# HISTORY
def history_points(setup, corner, ports, arc):
    """The runs of the hold scan at the datasheet point: for each hold, the input held high and then falling, and
    held low and then rising. The first edge of each run is the one after the DC state."""
    slew, load = DATASHEET_POINT["slew_ns"], round(DATASHEET_POINT["load_pf"] * setup.drive, 6)
    window = first_window_ns(setup, load)
    return [Point(setup, corner, ports, arc, slew, load, window, hold, first_high)
            for hold in HOLDS_NS for first_high in (False, True)]


def hold_key(hold_ns):
    return "dc" if hold_ns is None else f"{hold_ns:g}"


def scan_history(runs, leakage_w):
    """{output edge: {hold key: delay in s}} over the scan's runs; every run gives the edge after the DC state too."""
    found = {"rise": {}, "fall": {}}
    for t, waves, point in runs:
        for name, edge in measure_point(t, waves, point, leakage_w).items():
            # an edge after a hold is keyed by the time the input rested, which a longer settling window may have set
            found[name].setdefault(hold_key(edge["hold_ns"]), edge["delay"])
    for name, delays in found.items():
        if "dc" not in delays or len(delays) < 2:
            raise CharacteriseError(f"the hold scan gave {len(delays)} {name} delays, not one after each hold and the DC state")
    return found


def hold_of(key):
    return None if key == "dc" else float(key)


def extreme(delays, pick):
    """The hold (None for the DC state) whose delay is the greatest (pick=max) or least (pick=min)."""
    if not delays:
        raise CharacteriseError("no held delay to pick from")
    return hold_of(pick(delays, key=lambda k: delays[k]))


def own_key(name, sense, window_ns):
    """The hold before an output edge in the run from the DC state with the input low: the DC state for the edge
    that the rising input makes, the settling window for the other."""
    return "dc" if (name == "rise") == (sense == "positive_unate") else hold_key(window_ns)


def taken_holds(scan, sense, window_ns):
    """{output edge: hold} whose runs the tables add to the run from the DC state with the input low: the scan's
    slowest hold where it is slower than that run's own edge by more than HISTORY_MARGIN, else that edge's own
    history (None for the DC state, or the settling window)."""
    taken = {}
    for name, delays in scan.items():
        own = own_key(name, sense, window_ns)
        if own not in delays:
            raise CharacteriseError(f"the hold scan holds no {name} delay after {own}, the run from the DC state's own")
        slowest = extreme(delays, max)
        taken[name] = slowest if delays[hold_key(slowest)] > delays[own] * (1 + HISTORY_MARGIN) else hold_of(own)
    return taken


def table_points(setup, corner, ports, arc, slew, load, holds):
    """The runs of one grid point: the input from its DC state at the level where its rising edge starts, which gives
    the edge after the DC state and the edge back after the settling window, and a run for each output edge whose
    slowest hold of the scan (None for the DC state) that run does not give."""
    window = first_window_ns(setup, load)
    _, _, sense, _ = arc
    rising_input = {"rise": sense == "positive_unate", "fall": sense != "positive_unate"}
    wanted = {(False, window)}
    for name, hold in sorted(holds.items()):
        if hold is None:
            # an edge after the DC state is the first edge of a run that starts at the other level
            wanted.add((not rising_input[name], window))
        else:
            # an edge after a hold is the second edge of a run that starts at the edge's own final level
            wanted.add((rising_input[name], max(hold, window)))
    return [Point(setup, corner, ports, arc, slew, load, window, None if rest == window else rest, first_high)
            for first_high, rest in sorted(wanted)]


def slowest_edges(runs, leakage_w):
    """{(slew, load, output edge): measured edge} of the slowest delay over the runs of each grid point, each edge
    with its hold (None for the DC state)."""
    found = {}
    for t, waves, point in runs:
        for name, edge in measure_point(t, waves, point, leakage_w).items():
            key = (point.slew_ns, point.load_pf, name)
            if key not in found or edge["delay"] > found[key]["delay"]:
                found[key] = edge
    return found


class Charge:
    """One input edge from the operating point of the level before it, as signoff's capacitance trial makes it."""

    def __init__(self, setup, corner, ports, arc, rising, hold_ns):
        self.setup, self.corner, self.ports, self.arc = setup, corner, ports, arc
        self.rising, self.hold_ns = rising, hold_ns

    @property
    def slew_ns(self):
        return max(CAPACITANCE_SLEW_NS, self.hold_ns / 200)

    @property
    def stem(self):
        pin, _, _, levels = self.arc
        side = "".join(f"{k}{v}" for k, v in sorted(levels.items()))
        return f"{self.setup.name}_{self.corner.name}_{pin}{side}_charge_{'rise' if self.rising else 'fall'}"

    def times(self):
        """(middle of the edge, end of the run, 0-100% ramp) in ns."""
        ramp = spice.ramp_ns(self.slew_ns)
        middle = 0.02 * self.hold_ns + ramp
        return middle, middle + ramp + self.hold_ns, ramp

    def text(self):
        pin, _, _, levels = self.arc
        swings = self.setup.input_levels(self.corner)
        low, high = swings[pin]
        middle, end, ramp = self.times()
        before, after = (low, high) if self.rising else (high, low)
        points = [(0, before), (middle - ramp / 2, before), (middle + ramp / 2, after)]
        sources = {pin: spice.pwl(points)} | {other: f"{swings[other][level]:g}" for other, level in levels.items()}
        loads = {name: loads_pf(self.setup)[0] for name in self.setup.outputs}
        step = min(ramp / 40, self.hold_ns / 400)
        probes = [f"v({spice.node(pin)})", f"i(v{spice.node(pin)})"]
        control = ["set wr_singlescale", f"save {' '.join(probes)}", f"tran {step / 10:.4g}n {end:.6g}n 0 {step:.4g}n",
                   f"wrdata {self.stem}.txt {' '.join(probes)}"]
        title = f"bltol input charge: {self.setup.name} at {self.corner.name}, {pin} {'rising' if self.rising else 'falling'}"
        return spice.deck(title, self.corner, self.setup, self.ports, sources, loads, control)


def simulate_charge(folder, trial):
    """Charge into the input over the run, less the current that still flows at its end, over the swing, in farads."""
    sim.run(trial.text(), folder, trial.stem)
    t, waves = sim.read_table(folder / f"{trial.stem}.txt", ["in", "iin"])
    _, end, _ = trial.times()
    if t[-1] < end * 1e-9 * 0.9999:
        raise sim.SimulationError(f"{folder / trial.stem}.sp: ngspice stopped at {t[-1]:.4g} s of {end:.4g} ns")
    delivered = -waves["iin"]
    charge = measure.charge(t, delivered - delivered[-1], float(t[0]), float(t[-1]))
    low, high = trial.setup.input_levels(trial.corner)[trial.arc[0]]
    return abs(charge) / (high - low)


def capacitance_hold_ns(arcs_found):
    """signoff's settling step at the lightest load: 4 delays and 5 transitions at the first slew, or 2 ns."""
    slowest = [4 * arc[f"cell_{edge}"][0][0] + 5 * arc[f"{edge}_transition"][0][0] for arc in arcs_found for edge in ("rise", "fall")]
    return max([HOLD_NS, *(seconds * 1e9 for seconds in slowest)])


def leakage_deck(setup, corner, ports, levels):
    swings = setup.input_levels(corner)
    sources = {pin: f"{swings[pin][level]:g}" for pin, level in levels.items()}
    loads = {name: loads_pf(setup)[0] for name in setup.outputs}
    prints = ["op", "print -i(vvdd)", "print i(vvss)"] + [f"print -i(v{spice.node(pin)})" for pin in sources]
    prints += [f"print v({spice.node(out)})" for out in setup.outputs]
    title = f"bltol leakage: {setup.name} at {corner.name}, {when_text(levels)}"
    return spice.deck(title, corner, setup, ports, sources, loads, prints)


def leakage_state(folder, setup, corner, ports, levels):
    stem = f"{setup.name}_{corner.name}_leak_" + "".join(f"{k}{v}" for k, v in sorted(levels.items()))
    log = sim.run(leakage_deck(setup, corner, ports, levels), folder, stem)
    inputs = [f"-i(v{spice.node(pin)})" for pin in levels]
    names = ["-i(vvdd)", "i(vvss)", *inputs] + [f"v({spice.node(out)})" for out in setup.outputs]
    values = sim.read_values(log, names)
    for out, function in setup.functions.items():
        expected = evaluate(function, levels) * corner.vdd
        if abs(values[f"v({spice.node(out)})"] - expected) > 0.1 * corner.vdd:
            raise CharacteriseError(f"{stem}: {out} sits at {values[f'v({spice.node(out)})']:.3g} V, not at {expected:g} V")
    # the power of every source, as signoff counts it: a receiver's divider draws its current from PAD, and the
    # pad-side fixture's diodes on PAD leak as well
    swings = setup.input_levels(corner)
    return corner.vdd * values["-i(vvdd)"] + sum(swings[pin][level] * values[f"-i(v{spice.node(pin)})"] for pin, level in levels.items())


def check_ports(setup, ports):
    wanted = set(setup.inputs) | set(setup.outputs) | {"VDD", "VSS"}
    if set(ports) != wanted:
        raise SetupError(f"{setup.name}: the netlist's ports {' '.join(ports)} are not {' '.join(sorted(wanted))}")


def characterise(setup, corner, workers, slews=SLEWS_NS, loads=None):
    """The tables, capacitances, leakages and energies of one cell at one corner."""
    loads = tuple(loads or loads_pf(setup))
    swings = setup.input_levels(corner)
    ports = sim.subckt_ports(setup.netlist_path(), setup.name)
    check_ports(setup, ports)
    merged = sim.merged_copy(setup.netlist_path(), ROOT / "build" / "merged" / f"{setup.name}.spice")
    setup = dataclasses.replace(setup, netlist=str(merged))
    states = [dict(zip(setup.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(setup.inputs))]
    leak = workers.map(lambda folder, levels: leakage_state(folder, setup, corner, ports, levels), [(s,) for s in states])
    leakage = {when_text(state): watts for state, watts in zip(states, leak)}
    mean_leak = float(np.mean(leak))

    result = {"cell": setup.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "functions": setup.functions,
              "holds_ns": list(HOLDS_NS),
              "slews_ns": list(slews), "loads_pf": list(loads), "leakage_w": leakage, "arcs": [], "pins": {},
              "levels": {pin: list(swing) for pin, swing in swings.items()}, "fixture": setup.fixture,
              "includes": [str(path) for path in setup.includes]}
    for arc in arcs(setup) if setup.functions else []:
        scan = scan_history(workers.map(simulate_point, [(point,) for point in history_points(setup, corner, ports, arc)]), mean_leak)
        window = first_window_ns(setup, history_points(setup, corner, ports, arc)[0].load_pf)
        taken = taken_holds(scan, arc[2], window)
        points = [point for slew in slews for load in loads for point in table_points(setup, corner, ports, arc, slew, load, taken)]
        edges = slowest_edges(workers.map(simulate_point, [(point,) for point in points]), mean_leak)
        tables = {}
        for name in ("rise", "fall"):
            missing = [(slew, load) for slew in slews for load in loads if (slew, load, name) not in edges]
            if missing:
                raise CharacteriseError(f"{setup.name}: no run gave a {name} edge at slew {missing[0][0]:g} ns, load {missing[0][1]:g} pF")
            for kind, key in ((f"cell_{name}", "delay"), (f"{name}_transition", "transition"), (f"{name}_power", "energy"),
                              (f"{name}_hold_ns", "hold_ns")):
                tables[kind] = [[edges[slew, load, name][key] for load in loads] for slew in slews]
        pin, output, sense, levels = arc
        history = {name: {"delays_s": delays, "slowest": hold_key(extreme(delays, max)), "fastest": hold_key(extreme(delays, min)),
                          "taken": hold_key(taken[name]), "own": own_key(name, sense, window)} for name, delays in scan.items()}
        result["arcs"].append({"related": pin, "pin": output, "sense": sense, "when": when_text(levels) if levels else "",
                               **tables, "history": history})

    # input capacitance, the greatest over the arcs' side states
    if setup.functions:
        hold = capacitance_hold_ns(result["arcs"])
        trials = [Charge(setup, corner, ports, arc, rising, hold) for arc in arcs(setup) for rising in (True, False)]
        farads = workers.map(simulate_charge, [(trial,) for trial in trials])
        result["capacitance_hold_ns"] = hold
        for pin in setup.inputs:
            found = {edge: [value for trial, value in zip(trials, farads) if trial.arc[0] == pin and trial.rising == (edge == "rise")]
                     for edge in ("rise", "fall")}
            if not found["rise"] or not found["fall"]:
                raise CharacteriseError(f"{setup.name}: no arc moves {pin}, so its capacitance was not measured")
            result["pins"][pin] = {"rise_capacitance": max(found["rise"]), "fall_capacitance": max(found["fall"])}
    return result


def save(result, folder, suffix=""):
    path = pathlib.Path(folder) / result["corner"] / f"{result['cell']}{suffix}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
    return path


def load(folder, corner, cell, suffix=""):
    path = pathlib.Path(folder) / corner / f"{cell}{suffix}.json"
    if not path.exists():
        raise CharacteriseError(f"no characterisation of {cell} at {corner} in {folder}")
    return json.loads(path.read_text())
