import re

from ... import sim
from ...configuration import Corner
from ...sim import SimulationError
from .. import benches
from ..deck import Run, simulate
from .common import STACK, ReportError, environment, microamps, prepare, table

SWEEPS = tuple((name, process, vdd, temp, vpad) for name, process, vdd, temp in (  # corner, process, vdd, temp
    ("tt", "tt", 1.2, 25), ("ss", "ss", 1.08, 125), ("ff cold", "ff", 1.32, -40), ("ff hot", "ff", 1.32, 125))
    for vpad in (3.3, 3.6))  # highest PAD voltage
SWEEP_STEP_V = 0.05
STACK_CURRENT_POINTS = tuple((process, vdd, temp, vpad) for process, vdd, temps in (
    ("tt", 1.2, (-40, 25, 125)), ("ss", 1.08, (-40, 25, 125)), ("ff", 1.32, (-40, 125))) for temp in temps for vpad in (3.3, 3.6))


# DC SWEEPS
def sweep_points(vpad):
    count = int(round(vpad / SWEEP_STEP_V))
    if abs(count * SWEEP_STEP_V - vpad) > 1e-9:
        raise ReportError(f"{vpad:g} V is no whole number of {SWEEP_STEP_V:g} V steps")
    return [round(k * SWEEP_STEP_V, 9) for k in range(count + 1)]


def sweep(folder, cell, corner, vpad, vdd, fixture="right"):
    """(largest PAD current, largest VDD current in A, stepped) over PAD from 0 to vpad: a DC sweep (stepped is None),
    or where ngspice's sweep does not converge, a separate operating point at each of its steps, each found afresh
    (stepped is the tuple of PAD levels where ngspice found none, which the maxima leave out)."""
    env = environment(folder, cell, corner, vpad)
    control = [f"dc vpad 0 {vpad:g} {SWEEP_STEP_V:g}", "let ipad = -i(vpad)", "let ivdd = -i(vvdd)",
               "print vecmax(abs(ipad))", "print vecmax(abs(ivdd))"]
    stem = f"sweep_{cell}_{corner.name}_{vdd:g}_{fixture}".replace(" ", "_").replace(".", "p")
    try:
        log = simulate(env, Run(stem, 0.0, vdd, control, fixture=fixture), log=True)
    except SimulationError:
        return stepped(env, stem, vpad, vdd, fixture)
    found = re.findall(r"^vecmax\(abs\((\w+)\)\)\s*=\s*(\S+)", log, re.M)
    values = {name: float(value) for name, value in found}
    if set(values) != {"ipad", "ivdd"}:
        raise ReportError(f"{folder / stem}.log holds no sweep maxima")
    return values["ipad"], values["ivdd"], None


def stepped(env, stem, vpad, vdd, fixture):
    """The sweep's maxima from one operating point at each of its PAD levels, each run as a deck of its own, and the
    levels where ngspice found none; a sweep where it found none at half of its levels or more fails."""
    largest, failed = [0.0, 0.0], []
    levels = sweep_points(vpad)
    for k, level in enumerate(levels):
        run = Run(f"{stem}_op{k}", level, vdd, ["op", "print -i(vpad)", "print -i(vvdd)"], fixture=fixture)
        try:
            values = sim.read_values(simulate(env, run, log=True), ["-i(vpad)", "-i(vvdd)"])
        except SimulationError:
            failed.append(level)
            continue
        largest = [max(largest[0], abs(values["-i(vpad)"])), max(largest[1], abs(values["-i(vvdd)"]))]
    if 2 * len(failed) >= len(levels):
        raise ReportError(f"{stem}: ngspice found no operating point at {len(failed)} of {len(levels)} PAD levels")
    return largest[0], largest[1], tuple(failed)


def dc_sweeps(folder, cells):
    """{"right": {(cell, corner, vpad): {"on": currents, "off": currents}}, "tied": {cell: PAD current}} of the
    schematics, with the fixture's bus floating and, at tt and 3.3 V, tied to VDD."""
    found = {"right": {}, "tied": {}}
    for cell in cells:
        prepare(folder, cell)
        for name, process, vdd, temp, vpad in SWEEPS:
            corner = Corner(name.replace(" ", "_"), process, vdd, temp)
            found["right"][(cell, name, vpad)] = {"on": sweep(folder, cell, corner, vpad, vdd),
                                                  "off": sweep(folder, cell, corner, vpad, 0.0)}
        found["tied"][cell] = sweep(folder, cell, Corner("tt", "tt", 1.2, 25), 3.3, 1.2, "tied")[0]
    return found


# STACK CURRENTS
def stack_currents(folder):
    """{(process, temp, vpad): current bench figures} of rx3v_stk3_1's schematic at its pad level."""
    found = {}
    for process, vdd, temp, vpad in STACK_CURRENT_POINTS:
        point = folder / f"current_{process}_{temp}_{vpad:g}".replace(".", "p")
        point.mkdir(parents=True, exist_ok=True)
        env = environment(folder, STACK, Corner(f"{process}_{temp}", process, vdd, temp), vpad, point)
        found[(process, temp, vpad)] = benches.current(env)
    return found


# SECTION
def current_section(sweeps, stack_current=None):
    lines = ["## PAD and VDD current", "",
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
    stepped = [(f"{cell} at {name} up to {vpad:g} V with VDD {'on' if supply == 'on' else 'at 0 V'}", found[supply][2])
               for (cell, name, vpad), found in sweeps["right"].items() for supply in ("on", "off")
               if found[supply][2] is not None]
    if stepped:
        lines += [f"ngspice's DC sweep does not converge for {', '.join(name for name, _ in stepped)}, so those rows come from "
                  f"a separate operating point at each {SWEEP_STEP_V * 1000:.0f} mV step, each found afresh."]
        missing = [f"PAD at {', '.join(f'{level:g}' for level in failed)} V for {name}" for name, failed in stepped if failed]
        if missing:
            lines[-1] += (f" ngspice finds no operating point with {'; '.join(missing)}, and the rows leave those levels "
                          "out (signoff/pending).")
        lines += [""]
    tied = sweeps["tied"]
    lines += ["With the bus tied to VDD (the wrong fixture), Dp conducts into VDD once PAD passes VDD by a diode drop: at "
              "tt the PAD current reaches " + ", ".join(f"{microamps(amps)} uA for {cell}" for cell, amps in tied.items())
              + " at 3.3 V.", ""]
    return lines
