import json
import pathlib
import re
import tomllib

from ... import configuration
from ... import stress as overstress
from .. import leveldown, results
from ..deck import LIMITS, ROOT
from .common import ReportError, from_results, names, table
from .inputs import pick

CORNERS = ("tt", "ss")
TEMPERATURES = (-40, 25, 125)  # of the stress rows


# OXIDE STRESS
def worst_text(spec, cell, where):
    """The worst sg13_lv device of one stress point, named as in the schematic, with its pair, value and run."""
    path = pathlib.Path(spec) / f"stress_{cell}" / where / "stress.txt"
    worst, _ = from_results(results.stress_report, path)
    name = worst.instance
    simulated = path.parent / "cells.spice"
    if re.fullmatch(r"x\d+", name):
        if not simulated.is_file():
            raise ReportError(f"no {simulated}, the netlist that the stress bench simulated")
        name = from_results(results.extracted_name, name, simulated.read_text(), (ROOT / "cells" / f"{cell}.cdl").read_text())
    else:
        name = name[1:].upper()
    return f"{name} {worst.pair}, {worst.value:.3f} V in {worst.run}"


def stress_section(cells, kinds, rows, spec):
    lines = ["## Oxide stress", "",
             "The stress bench drives PAD with edges of 20% of the period (0-100%); the figures do not hold for faster "
             "edges, and rx3v_hv_1 fails at the 50 ps input transition of the timing tables. It runs the four DC states "
             "(PAD at 0 V and 3.3 V, VDD on and at 0 V), the first edge from a DC start with PAD low and with PAD high, the "
             "edge after 1, 10 and 100 us of PAD held low and held high, 24 cycles of toggling at 500 MHz and at the "
             "corner's target rate, and 10 us of PAD held at the other level after the last toggling, each with VDD on and "
             "at 0 V. The overstress "
             "checker reads every sample of every run and reports the worst of the six terminal pairs of every sg13_lv "
             "device against 1.32 V. Every row comes from the sign-off run, on the netlist that it names.", ""]
    body = []
    for cell in cells:
        for corner in CORNERS:
            for temp in TEMPERATURES:
                where = f"{corner} temp={temp}"
                body.append((cell, kinds[cell], corner, temp, f"{pick(rows, cell + '_stress', where):.3f}",
                             worst_text(spec, cell, f"{corner}_temp_{temp}")))
    lines += table(("cell", "netlist", "corner", "temperature (C)", "worst pair (V)", "device, pair and run"), body)
    for cell in cells:
        worst = max(((pick(rows, cell + "_stress", f"{c} temp={k}"), c, k) for c in CORNERS for k in TEMPERATURES))
        verdict = "stays inside" if worst[0] <= 1.32 else "exceeds"
        lines.append(f"{cell} {verdict} 1.32 V on its {kinds[cell]} netlist, its worst pair being {worst[0]:.3f} V at "
                     f"{worst[1]} and {worst[2]} C.")
    return lines + [""]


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


# CYCLES MISSED AFTER IDLE
def read_limits(limits=LIMITS):
    """(the limits file's data, its corners)."""
    try:
        data = tomllib.loads(pathlib.Path(limits).read_text())
        return data, configuration.corners_of(data, limits)
    except (OSError, tomllib.TOMLDecodeError, configuration.SetupError) as error:
        raise ReportError(f"cannot read the corners of the after-idle rows: {error}") from error


def idle_points(cell, limits=LIMITS):
    """(row, where, corner, temperature, most cycles allowed) of every after-idle point of the cell that the limits
    file names, with where as signoff writes it in values.csv, by corner and then temperature."""
    data, corners = read_limits(limits)
    try:
        points = configuration.spec_points(data, f"idle_{cell}.missed_cycles", corners, limits)
    except configuration.SetupError as error:
        raise ReportError(str(error)) from error
    found = []
    for row, where, corner, temp, _, most, _ in points:
        if most is None:
            raise ReportError(f"{limits}: row {row} gives no max")
        try:
            found.append((row, where, corner, temp, float(most)))
        except (TypeError, ValueError) as error:
            raise ReportError(f"{limits}: row {row} has an unreadable temperature or max ({error})") from error
    if not found:
        raise ReportError(f"{limits} has no after-idle row of {cell} (figure idle_{cell}.missed_cycles)")
    return sorted(found, key=lambda point: (list(corners).index(point[2]), point[3]))


def missed_where(spec, cell, where, total):
    """{stretch: cycles} of one idle point from the bench's idle.json, which must add up to the figure of values.csv."""
    path = results.point_folder(spec, f"idle_{cell}", where) / "idle.json"
    if not path.is_file():
        raise ReportError(f"no {path}")
    try:
        missed = json.loads(path.read_text())["missed"]
        counted = sum(float(count) for count in missed.values())
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError, ValueError) as error:
        raise ReportError(f"{path}: no missed cycles by stretch ({error!r})") from error
    if counted != total:
        raise ReportError(f"{path} counts {counted:g} missed cycles, values.csv {total:g}; they come from different runs")
    return missed


def idle_section(cells, kinds, rows, spec, limits=LIMITS):
    points = {cell: idle_points(cell, limits) for cell in cells}
    own = {corner: setup.temp for corner, setup in read_limits(limits)[1].items()}
    others = sorted({temp for found in points.values() for _, _, corner, temp, _ in found if temp != own[corner]})
    judged = "each corner at its own temperature" + (f" and at {names([f'{temp:g} C' for temp in others])}" if others else "")
    lines = ["## Cycles missed after idle", "",
             "PAD is driven from an ideal source. At the corner's target rate, the idle bench counts the cycles in which Y misses a rail by more than 10%, over "
             "8 cycles from a DC start with PAD low and with PAD high, after 1, 10 and 100 us of PAD held low and held "
             "high, and after 2 us of toggling. The holds follow toggling in one run for each level, each after 8 judged "
             "cycles, because a hold that starts at the DC operating point leaves the circuit where it is. ngspice's step "
             "is at most a tenth of the period, or a fiftieth of the longest hold in the run, and its truncation-error "
             "control sets it on the edges. The 2 us run alone uses ngspice's own tolerances (reltol 1e-3, chgtol 1e-14). "
             f"Sign-off judges {judged}, and every row comes from the sign-off run.", ""]
    body, past = [], []
    for cell in cells:
        for row, where, corner, temp, most in points[cell]:
            total = pick(rows, row, where)
            missed = missed_where(spec, cell, where, total)
            detail = ", ".join(f"{name.replace('_', ' ')} {count}" for name, count in missed.items() if count) or "none"
            body.append((cell, kinds[cell], corner, f"{temp:g}", f"{total:.0f}", detail))
            if total > most:
                past.append(f"{cell} {corner} {temp:g} C ({total:.0f} cycles against at most {most:.0f})")
    lines += table(("cell", "netlist", "corner", "temperature (C)", "missed cycles", "where"), body)
    lines += [f"The after-idle rows are exceeded at {names(past)}." if past else "Every point is within its row's limit.", ""]
    return lines
