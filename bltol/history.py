import argparse
import json
import pathlib
import sys

import numpy as np

from .characterise import liberty
from .characterise.measure import MeasureError, crossings
from .characterise.setup import DATASHEET_POINT, INPUT_PCT, OUTPUT_PCT
from .characterise.spice import ramp_ns
from .configuration import ROOT
from .receivers.deck import LOAD_F, RECEIVERS, BenchError, Run, run_bench, simulate, transient

HOLDS_NS = (2.0, 5.0, 20.0, 100.0, 1000.0)  # and the DC state
LEAD_NS = 0.1  # PAD still from the DC state to its first edge
TAIL_NS = 3.0  # after the judged edge; each receiver's delay at 10 fF is under 1 ns at ss
EDGE_POINTS = 40  # the step near an edge is the 0-100% ramp over this
HOLD_POINTS = 400  # and at least a 400th of the hold, as the characteriser steps
TOLERANCE_PS = 2.0  # a difference within this counts as none, as in signoff's arcs check
LIBERTY = ROOT / "lib" / "bltol_{corner}.lib"


def stimulus(vpad, edge, hold_ns):
    """PWL points of PAD and the start of the judged ramp: PAD rests at the level that the judged edge leaves for
    hold_ns after an edge from the DC state at the other level; None is the DC state at that level itself."""
    ramp = ramp_ns(DATASHEET_POINT["slew_ns"])
    before, after = (0.0, vpad) if edge == "rise" else (vpad, 0.0)
    if hold_ns is None:
        return [(0.0, before), (LEAD_NS, before), (LEAD_NS + ramp, after)], LEAD_NS
    start = LEAD_NS + ramp + hold_ns
    return [(0.0, after), (LEAD_NS, after), (LEAD_NS + ramp, before), (start, before), (start + ramp, after)], start


def stem(edge, hold_ns):
    return f"history_{edge}_" + ("dc" if hold_ns is None else f"{hold_ns:g}ns")


def delay_s(t, pad, y, vpad, vdd, edge, start_s):
    """Delay from PAD's 50% crossing to Y's, both in the edge's sense, the first crossings after the judged ramp
    starts; Y follows PAD."""
    rising = edge == "rise"
    after = t >= start_s
    t_in = crossings(t[after], pad[after], vpad * INPUT_PCT / 100, rising)
    t_out = crossings(t[after], y[after], vdd * OUTPUT_PCT / 100, rising)
    if not t_in.size or not t_out.size:
        raise MeasureError(f"PAD or Y does not cross its 50% level {'rising' if rising else 'falling'} after {start_s:.4g} s")
    return float(t_out[0] - t_in[0])


def held_delay_ps(env, edge, hold_ns):
    pad, start = stimulus(env.vpad, edge, hold_ns)
    ramp = ramp_ns(DATASHEET_POINT["slew_ns"])
    end = start + ramp + TAIL_NS
    longest = max(ramp / EDGE_POINTS, (hold_ns or 0.0) / HOLD_POINTS)
    name = stem(edge, hold_ns)
    run = Run(name, pad, env.vdd, transient(ramp / EDGE_POINTS, end, ["v(pad)", "v(y)"], name, longest))
    t, found = simulate(env, run, ["pad", "y"])
    if t[-1] < end * 1e-9 * 0.9999:
        raise BenchError(f"{name}: ngspice stopped at {t[-1]:.4g} s of {end:.4g} ns")
    try:
        return delay_s(t, found["pad"], found["y"], env.vpad, env.vdd, edge, start * 1e-9) * 1e12
    except MeasureError as error:
        raise BenchError(f"{name}: {error}") from error


def liberty_delays_ps(cell, corner, vdd, temp, path=None):
    """{rise, fall}: the Liberty's cell_rise and cell_fall of PAD to Y at the datasheet point, in ps."""
    path = path or str(LIBERTY).format(corner=corner)
    try:
        library = liberty.read(path)
        found = (library.number("nom_voltage"), library.number("nom_temperature"))
        if found != (vdd, temp):
            raise BenchError(f"{path} is at {found[0]:g} V and {found[1]:g} C, the bench at {vdd:g} V and {temp:g} C")
        if library.attributes.get("time_unit", "").strip('"') != "1ns":
            raise BenchError(f"{path}: time_unit is {library.attributes.get('time_unit')}, not 1ns")
        arc = liberty.timing(library, cell, "PAD", "Y")
        scale = 1000.0  # ps in the library's time unit, 1 ns
        delays = {}
        for edge in ("rise", "fall"):
            table = arc.first(f"cell_{edge}")
            if table is None:
                raise BenchError(f"{path}: {cell} has no cell_{edge} from PAD to Y")
            delays[edge] = liberty.lookup(table, DATASHEET_POINT["slew_ns"], DATASHEET_POINT["load_pf"]) * scale
    except liberty.LibertyError as error:
        raise BenchError(str(error)) from error
    return delays


def distance_pct(delay_ps, table_ps):
    """How far a delay lies from the table's, in percent of the table's; within 2 ps counts as none."""
    if not table_ps > 0:
        raise BenchError(f"the Liberty's delay {table_ps:g} ps is no positive time")
    if abs(delay_ps - table_ps) <= TOLERANCE_PS:
        return 0.0
    return (delay_ps - table_ps) / table_ps * 100


def figures(delays, table):
    """Figures of the held delays {edge: {hold: ps}} against the Liberty's {edge: ps}: each edge's slowest and
    fastest delay and the slowest one's distance from the table."""
    found = {}
    for edge in ("rise", "fall"):
        held = delays.get(edge)
        if not held:
            raise BenchError(f"no held {edge} delay was measured")
        values = np.array(list(held.values()), float)
        if not np.isfinite(values).all():
            raise BenchError(f"a held {edge} delay is not finite")
        found[f"{edge}_slowest_ps"] = float(values.max())
        found[f"{edge}_fastest_ps"] = float(values.min())
        found[f"{edge}_liberty_ps"] = table[edge]
        found[f"{edge}_slowest_pct"] = distance_pct(float(values.max()), table[edge])
    return found


def history(env):
    """Each edge's delays after the holds and from the DC state, and the slowest one's distance from the Liberty. The
    bench drives the receiver as the receiver benches do and reads the Liberty as the datasheets do, so that it
    stands apart from the characteriser."""
    if abs(LOAD_F - DATASHEET_POINT["load_pf"] * 1e-12) > 1e-18:
        raise BenchError(f"the benches' load of {LOAD_F * 1e15:g} fF is not the datasheet point's")
    table = liberty_delays_ps(env.cell, env.corner, env.vdd, env.temp)
    delays = {edge: {stem(edge, hold): held_delay_ps(env, edge, hold) for hold in (*HOLDS_NS, None)} for edge in ("rise", "fall")}
    (env.folder / "history.json").write_text(json.dumps({"liberty_ps": table, "delays_ps": delays}, indent=1))
    per_hold = {f"{name}_ps": value for held in delays.values() for name, value in held.items()}
    return figures(delays, table) | per_hold


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.history")
    parser.add_argument("cell", choices=RECEIVERS)
    parser.add_argument("--wells", type=pathlib.Path, help="the folder of the cell's wells file")
    args = parser.parse_args(argv)
    return run_bench("bltol.history", history, args.cell, args.wells)

if __name__ == "__main__":
    sys.exit(main())
