import argparse
import csv
import io
import json
import math
import os
import pathlib
import re
import sys
import tomllib

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import NullLocator

from . import cells
from .rules import ROW
from .characterise import core, liberty
from .characterise.setup import DATASHEET_POINT, INPUT_PCT, OUTPUT_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT
from .configuration import CELLS, KIT_CELLS, LIMITS, ROOT, SetupError, corners
from .receivers import benches, kitrate
from .receivers.deck import RECEIVERS, BenchError, chain, targets
from .receivers.report import SIGNED_DCD, ReportError, extracted_name, signed_distortion
from .receivers.report import read_values as report_values

GENERATOR = "bltol.datasheet"
TOLERANCE_PCT = 10  # delay and transition, make kit against the kit's Liberty
KIT_NOTES_PCT = 4.5
KIT_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
THRESHOLDS = [f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
              for edge in ("rise", "fall")] + ["slew_derate_from_library"]
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = ("rise_power", "fall_power")
FIGURES = {"cell_rise": "rise delay", "cell_fall": "fall delay", "rise_transition": "rise transition",
           "fall_transition": "fall transition", "rise_power": "rise energy", "fall_power": "fall energy"}
DESCRIPTIONS = {
    "grinv_2": ("an inverter", "Its NMOS devices sit in a closed ptap1 ring on VSS and its PMOS devices in a closed "
                "ntap1 ring in the n-well."),
    "grtap_1": ("a tie cell", "It holds a closed ptap1 ring and a closed ntap1 ring, which tie the substrate to VSS "
                "and the n-well to VDD where the cell is placed."),
}
COLOURS = {
    ("grinv_2", "rise"): ("blue", (31, 78, 200)), ("grinv_2", "fall"): ("sky blue", (86, 180, 233)),
    ("sg13g2_inv_1", "rise"): ("red", (200, 30, 30)), ("sg13g2_inv_1", "fall"): ("orange", (235, 140, 20)),
    ("sg13g2_buf_1", "rise"): ("green", (0, 130, 60)), ("sg13g2_buf_1", "fall"): ("purple", (140, 70, 180)),
}
RAILS = {"VDD": "power", "VSS": "ground"}
PLOT_CORNER = "tt"
PLOT_INCHES, PLOT_DPI = (6.4, 4.0), 100  # 640 by 400 pixels


class DatasheetError(ValueError):
    pass


# SOURCES
class Sources:
    """Our Liberty, the make kit tables and the kit's Liberty, each read once."""

    def __init__(self, lib_folder=ROOT / "lib", results=ROOT / "build" / "char", pdk_root=None, limits=LIMITS):
        self.lib_folder, self.results = pathlib.Path(lib_folder), pathlib.Path(results)
        self.pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        self.corners = corners(limits)
        self.cache = {}

    def ours(self, corner):
        key = ("ours", corner)
        if key not in self.cache:
            self.cache[key] = liberty.read(self.lib_folder / f"bltol_{corner}.lib")
        return self.cache[key]

    def kit(self, corner):
        key = ("kit", corner)
        if key in self.cache:
            return self.cache[key]
        if not self.pdk_root:
            raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
        if corner not in KIT_LIBERTY:
            raise DatasheetError(f"no kit Liberty is named for corner {corner}")
        library = liberty.read(pathlib.Path(self.pdk_root) / KIT_FOLDER / KIT_LIBERTY[corner])
        expected = self.corners[corner]
        found = (library.number("nom_voltage"), library.number("nom_temperature"))
        if found != (expected.vdd, expected.temp):
            raise DatasheetError(f"{KIT_LIBERTY[corner]} is at {found[0]:g} V and {found[1]:g} C, "
                                 f"corner {corner} at {expected.vdd:g} V and {expected.temp:g} C")
        ours = self.ours(corner)
        for name in THRESHOLDS:
            if ours.number(name) != library.number(name):
                raise DatasheetError(f"{name} is {ours.number(name):g} in our Liberty and "
                                     f"{library.number(name):g} in {KIT_LIBERTY[corner]}")
        self.cache[key] = library
        return library

    def kit_result(self, corner, cell, suffix=""):
        try:
            result = core.load(self.results, corner, cell, suffix)
        except core.CharacteriseError as error:
            raise DatasheetError(f"{error}; make kit writes it") from error
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{self.results / corner / cell}.json is not readable JSON: {error}") from error
        path = self.results / corner / f"{cell}{suffix}.json"
        if not isinstance(result, dict) or (result.get("cell"), result.get("corner")) != (cell, corner):
            raise DatasheetError(f"{path} does not hold the tables of {cell} at {corner}")
        return result


# TABLES
def table_group(kind, slews, loads, values):
    """A Liberty table group built from arrays, so liberty.lookup interpolates our JSON tables as it does the kit's."""
    group = liberty.Group(kind, [])
    group.complex = {"index_1": [[" ".join(f"{v:.17g}" for v in slews)]],
                     "index_2": [[" ".join(f"{v:.17g}" for v in loads)]],
                     "values": [[" ".join(f"{v:.17g}" for v in row) for row in values]]}
    return group


def liberty_tables(library, cell_name):
    cell = liberty.cell(library, cell_name)
    outputs = [pin for pin in cell.all("pin") if pin.attributes.get("direction", "").strip('"') == "output"]
    if len(outputs) != 1:
        raise DatasheetError(f"{cell_name} has {len(outputs)} outputs; the datasheet reads cells with one")
    timings, powers = outputs[0].all("timing"), outputs[0].all("internal_power")
    if len(timings) != 1 or len(powers) != 1:
        raise DatasheetError(f"{cell_name} has {len(timings)} timing and {len(powers)} internal_power groups, "
                             "not one each")
    groups = {kind: timings[0].first(kind) for kind in TIMING} | {kind: powers[0].first(kind) for kind in ENERGY}
    for kind, group in groups.items():
        if group is None:
            raise DatasheetError(f"{cell_name} has no {kind} table")
    return groups


def json_tables(result):
    where = f"the make kit tables of {result['cell']} at {result['corner']}"
    if len(result.get("arcs", [])) != 1:
        raise DatasheetError(f"{where} hold {len(result.get('arcs', []))} arcs, not one")
    scales = {kind: 1e9 for kind in TIMING} | {kind: 1e12 for kind in ENERGY}  # s to ns, J to pJ
    try:
        return {kind: table_group(kind, np.asarray(result["slews_ns"], float), np.asarray(result["loads_pf"], float),
                                  np.asarray(result["arcs"][0][kind], float) * scale) for kind, scale in scales.items()}
    except KeyError as error:
        raise DatasheetError(f"{where} have no {error}") from error
    except (TypeError, ValueError) as error:
        raise DatasheetError(f"{where} hold a value that is no number: {error}") from error


def at_point(tables, point):
    return {kind: liberty.lookup(group, point["slew_ns"], point["load_pf"]) for kind, group in tables.items()}


def over_load(group, slew):
    _, loads, _ = liberty.table(group)
    return [(float(load), liberty.lookup(group, slew, load)) for load in loads]


# COMPARISON
def difference_pct(ours, kit):
    if kit == 0:
        raise DatasheetError("the kit's figure is zero, so no difference in percent can be given")
    return 100 * (ours - kit) / kit


def within_tolerance(difference):
    return abs(difference) <= TOLERANCE_PCT


def largest_difference(rows):
    return max(rows, key=lambda row: abs(row["difference"]))


# GATHER
def gather(name, sources, point=DATASHEET_POINT):
    """Every figure of one cell's page, in Liberty units (ns, pF, pJ, pW, um2)."""
    if name not in CELLS:
        raise DatasheetError(f"no cell {name} in the library; it has {', '.join(CELLS)}")
    drawn = cells.build(name)
    corner_names = list(sources.corners)
    found = {"cell": name, "corners": corner_names, "point": point, "width": drawn.width, "height": drawn.height,
             "pins": [], "functions": {}, "leakage": {}, "timing": [], "comparison": [], "curves": {}, "index": []}

    # area and leakage
    groups = {corner: our_cell(sources, corner, name) for corner in corner_names}
    for corner, group in groups.items():
        if abs(group.number("area") - drawn.width * drawn.height) > 1e-6:
            raise DatasheetError(f"bltol_{corner}.lib gives {name} {group.number('area'):g} um2, the layout "
                                 f"{drawn.width * drawn.height:g} um2")
        states = {state.attributes.get("when", "").strip('"'): state.number("value")
                  for state in group.all("leakage_power")}
        found["leakage"][corner] = {"states": states, "mean": group.number("cell_leakage_power")}
    first = groups[corner_names[0]]
    found["area"] = first.number("area")
    found["kept_from_synthesis"] = all(first.attributes.get(key) == "true" for key in ("dont_use", "dont_touch"))

    # pins
    for pin in sorted(first.all("pin"), key=lambda pin: (pin.attributes.get("direction") != '"input"', pin.name)):
        capacitance = {corner: pin_group(groups[corner], name, corner, pin.name).number("capacitance")
                       for corner in corner_names if "capacitance" in pin.attributes}
        found["pins"].append({"name": pin.name, "direction": pin.attributes.get("direction", "").strip('"'),
                              "capacitance": capacitance})
        if "function" in pin.attributes:
            found["functions"][pin.name] = pin.attributes["function"].strip('"')
            found["min_load"], found["max_load"] = pin.number("min_capacitance"), pin.number("max_capacitance")
    signals, drawn_signals = {pin["name"] for pin in found["pins"]}, set(drawn.pins) - set(RAILS)
    if signals != drawn_signals:
        raise DatasheetError(f"the Liberty pins of {name} ({' '.join(sorted(signals))}) are not the layout's "
                             f"({' '.join(sorted(drawn_signals))})")
    found["pins"] += [{"name": rail, "direction": use, "capacitance": {}} for rail, use in RAILS.items()]

    if found["functions"]:
        gather_timing(found, sources, point)
    return found


def pin_group(cell_group, name, corner, pin):
    found = cell_group.first("pin", pin)
    if found is None:
        raise DatasheetError(f"bltol_{corner}.lib has no pin {pin} on {name}")
    return found


def gather_timing(found, sources, point):
    """Delay, transition and energy at the point for the cell and the kit cells, and the delay curves at tt."""
    name = found["cell"]
    if PLOT_CORNER not in found["corners"]:
        raise DatasheetError(f"the limits file has no corner {PLOT_CORNER}, which the delay plot needs")
    for corner in found["corners"]:
        ours = liberty_tables(sources.ours(corner), name)
        found["timing"].append({"cell": name, "corner": corner, "run": "make lib", "figures": at_point(ours, point)})
        if corner == PLOT_CORNER:
            for edge in ("rise", "fall"):
                found["curves"][(name, edge)] = over_load(ours[f"cell_{edge}"], point["slew_ns"])

        for kit_cell in KIT_CELLS:
            made = json_tables(sources.kit_result(corner, kit_cell))
            figures = at_point(made, point)
            theirs = at_point(liberty_tables(sources.kit(corner), kit_cell), point)
            found["timing"].append({"cell": kit_cell, "corner": corner, "run": "make kit", "figures": figures})
            found["timing"].append({"cell": kit_cell, "corner": corner, "run": "kit Liberty", "figures": theirs})
            for kind in TIMING:
                difference = difference_pct(figures[kind], theirs[kind])
                found["comparison"].append({"cell": kit_cell, "corner": corner, "kind": kind, "ours": figures[kind],
                                            "kit": theirs[kind], "difference": difference,
                                            "within": within_tolerance(difference)})
            if corner == PLOT_CORNER:
                for edge in ("rise", "fall"):
                    found["curves"][(kit_cell, edge)] = over_load(made[f"cell_{edge}"], point["slew_ns"])
            outside = [row["kind"] for row in found["comparison"][-len(TIMING):] if not row["within"]]
            if outside:
                found["index"] += index_rows(kit_cell, corner, outside, sources)


def index_rows(kit_cell, corner, kinds, sources):
    """Make kit against the kit's Liberty at the kit's own index points, where the Liberty needs no interpolation."""
    made = json_tables(sources.kit_result(corner, kit_cell, ".kit_index"))
    theirs = liberty_tables(sources.kit(corner), kit_cell)
    rows = []
    for kind in kinds:
        slews, loads, _ = liberty.table(made[kind])
        for slew in slews:
            for load in loads:
                ours, kit = liberty.lookup(made[kind], slew, load), liberty.lookup(theirs[kind], slew, load)
                rows.append({"cell": kit_cell, "corner": corner, "kind": kind, "slew": float(slew), "load": float(load),
                             "ours": ours, "kit": kit, "difference": difference_pct(ours, kit)})
    return rows


# PAGE
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def state_text(when):
    return ", ".join(f"{part.lstrip('!')} = {0 if part.startswith('!') else 1}" for part in when.split("&"))


def ps(ns):
    return f"{ns * 1000:.1f}"


def figure_text(kind, value):
    return f"{value * 1000:.2f}" if kind in ENERGY else ps(value)


def corner_text(corner):
    return f"{corner.name} (mos_{corner.process} models, {corner.vdd:g} V, {corner.temp:g} C)"


def runs_section(found, sources):
    name = found["cell"]
    committed = " and ".join(f"lib/bltol_{corner}.lib" for corner in found["corners"])
    rows = [("make views", f"the generator of {name} under bltol/cells, which draws the outline and rails that "
                           f"lef/{name}.lef holds"),
            ("make lib", f"bltol.characterise on build/extracted/{name}.spice, the netlist that signoff extract "
                         f"writes, committed as {committed}")]
    if found["functions"]:
        rows += [("make kit", "bltol.characterise --kit, the same code on the kit cells' extracted netlists "
                              "(build/extracted/sg13g2_inv_1.spice and sg13g2_buf_1.spice), tables in build/char"),
                 ("kit Liberty", "the kit's sg13g2_stdcell Liberty, " + " and ".join(
                     f"{KIT_LIBERTY[corner]} for {corner}" for corner in found["corners"])
                  + ", interpolated bilinearly")]
    corner_list = " and ".join(corner_text(sources.corners[corner]) for corner in found["corners"])
    return ["## Runs", "", f"Each figure above names the run that made it. The corners are {corner_list}.", "",
            *table(("run", "what it is"), rows), ""]


def pins_section(found):
    corner_names = found["corners"]
    lines = ["## Function and pins", ""]
    if found["functions"]:
        lines += [" ".join(f"The output follows {pin} = {function} (Liberty function)." for pin, function in
                           found["functions"].items()), ""]
        header = ("pin", "direction", *[f"capacitance at {corner} (fF)" for corner in corner_names])
        rows = [(pin["name"], pin["direction"],
                 *[f"{pin['capacitance'][corner] * 1000:.2f}" if corner in pin["capacitance"] else ""
                   for corner in corner_names]) for pin in found["pins"]]
    else:
        lines += ["The cell has no logic. Its function is a well and substrate tie."
                  + (" The Liberty marks the cell dont_use and dont_touch to keep synthesis from placing it."
                     if found["kept_from_synthesis"] else ""), ""]
        header, rows = ("pin", "direction"), [(pin["name"], pin["direction"]) for pin in found["pins"]]
    lines += table(header, rows) + [""]
    if found["functions"]:
        lines += [f"Input capacitances are from make lib. The output drives loads from {found['min_load'] * 1000:g} "
                  f"fF to {found['max_load'] * 1000:g} fF, the range of the Liberty tables. VDD and VSS are the rails "
                  "of the drawn cell (make views).", ""]
    else:
        lines += ["VDD and VSS are the rails of the drawn cell (make views).", ""]
    return lines


def leakage_section(found):
    corner_names = found["corners"]
    lines = ["## Area and leakage", "",
             f"The cell covers {found['area']:g} um2 in every corner's Liberty (make lib), which equals its drawn "
             f"outline of {found['width']:g} um by {found['height']:g} um (make views).", ""]
    states = list(found["leakage"][corner_names[0]]["states"])
    rows = [(state_text(when), *[f"{found['leakage'][corner]['states'][when]:.1f}" for corner in corner_names])
            for when in states]
    rows.append(("mean (cell_leakage_power)",
                 *[f"{found['leakage'][corner]['mean']:.1f}" for corner in corner_names]))
    lines += table(("state", *[f"{corner} (pW)" for corner in corner_names]), rows) + [""]
    lines += ["The leakage is from make lib" + (", per input state and as the mean over them." if states else ".")]
    if not states and all(found["leakage"][corner]["mean"] == 0 for corner in corner_names):
        lines[-1] += (" A figure of 0 pW means that make lib found no current between the rails of the extracted "
                      "netlist.")
    return lines + [""]


def timing_section(found):
    point = found["point"]
    header = ("cell", "corner", "run", *[f"{FIGURES[kind]} ({'fJ' if kind in ENERGY else 'ps'})" for kind in
                                         (*TIMING, *ENERGY)])
    rows = [(row["cell"], row["corner"], row["run"], *[figure_text(kind, row["figures"][kind]) for kind in
                                                       (*TIMING, *ENERGY)]) for row in found["timing"]]
    return [f"## Timing at {point['slew_ns'] * 1000:g} ps and {point['load_pf'] * 1000:g} fF", "",
            f"We read every figure at an input transition of {point['slew_ns'] * 1000:g} ps and a load of "
            f"{point['load_pf'] * 1000:g} fF, the characteriser's datasheet point. Delays run from {INPUT_PCT}% of "
            f"the input to {OUTPUT_PCT}% of the output and transitions from {SLEW_LOWER_PCT}% to {SLEW_UPPER_PCT}%, "
            "in our Liberty and in the kit's alike. Rise and fall name the output edge. The internal energy is that "
            "of one output edge beyond the load's own CV2/2 and the leakage. The kit's sg13g2_inv_1 and sg13g2_buf_1 "
            f"stand beside {found['cell']} for scale, each from our characteriser and from the kit's Liberty.", "",
            *table(header, rows), ""]


def comparison_section(found):
    rows = [(row["cell"], row["corner"], FIGURES[row["kind"]], ps(row["ours"]), ps(row["kit"]),
             f"{row['difference']:+.1f}", "yes" if row["within"] else "no") for row in found["comparison"]]
    lines = ["## Agreement with the kit's Liberty", "",
             f"We hold our characteriser to within {TOLERANCE_PCT}% of the kit's Liberty in every delay and transition "
             "of the two kit cells. The difference is ours minus the kit's over the kit's, so a positive number means "
             "our figure is the larger.", "",
             *table(("cell", "corner", "figure", "make kit (ps)", "kit Liberty (ps)", "difference (%)",
                     "within tolerance"), rows), ""]
    outside = [row for row in found["comparison"] if not row["within"]]
    if outside:
        lines += ["These figures lie outside the tolerance:", ""]
        for row in outside:
            side = "above" if row["difference"] > 0 else "below"
            lines.append(f"- The {FIGURES[row['kind']]} of {row['cell']} at {row['corner']} is {ps(row['ours'])} ps "
                         f"from make kit against {ps(row['kit'])} ps in the kit's Liberty, "
                         f"{abs(row['difference']):.1f}% {side} it.")
        lines.append("")
        lines += index_section(found)
    else:
        lines += ["Every figure lies within the tolerance.", ""]
    delays = [row for row in found["comparison"] if row["corner"] == "tt" and row["kind"].startswith("cell_")]
    if delays:
        worst = largest_difference(delays)
        lines += [f"The kit notes (section The kit's own 3.3 V input path) record agreement within {KIT_NOTES_PCT}% "
                  "in delay for these two cells with a 50 ps edge and 10 fF at tt. Here the largest delay difference "
                  f"at tt is {abs(worst['difference']):.1f}% ({worst['cell']}, {FIGURES[worst['kind']]}).", ""]
    return lines


def index_section(found):
    rows = [(row["cell"], row["corner"], FIGURES[row["kind"]], ps(row["slew"]), f"{row['load'] * 1000:g}", ps(row["ours"]),
             ps(row["kit"]), f"{row['difference']:+.1f}") for row in found["index"]]
    lines = ["The kit's Liberty is interpolated at our point. To take interpolation out, make kit also runs these cells at "
             "the kit's own index points about it, where the kit's tables hold a value of their own.", "",
             *table(("cell", "corner", "figure", "slew (ps)", "load (fF)", "make kit (ps)", "kit Liberty (ps)",
                     "difference (%)"), rows), ""]
    differences = [row["difference"] for row in found["index"]]
    close = sum(abs(difference) <= 1 for difference in differences)
    lines += [f"At these points the difference runs from {min(differences):+.1f}% to {max(differences):+.1f}%, and "
              f"{close} of the {len(differences)} values lie within 1%, so interpolation does not explain the figures "
              "above. The kit's Liberty states neither the netlist nor the input waveform that it was made with, so the "
              "cause is not known. The tolerance stands, and these figures stay listed as outside it.", ""]
    return lines


def ticks(low, high, log):
    if log:
        decades = range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
        values = [m * 10 ** d for d in decades for m in (1, 2, 5) if m * 10 ** d <= 10 ** decades[-1]]
        values = [v for v in values if v >= 10 ** decades[0]]
    else:
        step = next(m * 10 ** d for d in range(-3, 6) for m in (1, 2, 5) if m * 10 ** d >= high / 6)
        values = [k * step for k in range(math.ceil(high / step) + 1)]
    return [(v, f"{v:g}") for v in values]


def plot(found):
    """The delay plot as PNG bytes, and the rows of its legend."""
    figure = Figure(figsize=PLOT_INCHES, dpi=PLOT_DPI, layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    lines, loads, delays = [], [], []
    for key, points in found["curves"].items():
        colour_name, colour = COLOURS[key]
        x = [load * 1000 for load, _ in points]
        y = [delay * 1000 for _, delay in points]
        axes.plot(x, y, color=[part / 255 for part in colour], marker="o", markersize=4, linewidth=1.5)
        loads += x
        delays += y
        run = "make lib" if key[0] == found["cell"] else "make kit"
        lines.append((colour_name, f"{key[0]}, {key[1]} ({run})"))

    # axes and grid
    axes.set_xscale("log")
    x_ticks, y_ticks = ticks(min(loads), max(loads), True), ticks(0, max(delays), False)
    axes.set_xticks([value for value, _ in x_ticks], [label for _, label in x_ticks])
    axes.xaxis.set_minor_locator(NullLocator())
    axes.set_yticks([value for value, _ in y_ticks], [label for _, label in y_ticks])
    axes.set_xlim(x_ticks[0][0], x_ticks[-1][0])
    axes.set_ylim(y_ticks[0][0], y_ticks[-1][0])
    axes.grid(True, color="0.87", linewidth=0.8)
    axes.set_axisbelow(True)
    axes.set_xlabel("load (fF)")
    axes.set_ylabel("delay (ps)")

    # no Software entry, which names the matplotlib version, so the file holds the image alone
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=PLOT_DPI, metadata={"Software": None})
    return image.getvalue(), lines


def plot_section(found, image_name, legend):
    point = found["point"]
    return ["## Delay against load", "", f"![Delay against load at {PLOT_CORNER}]({image_name})", "",
            f"The plot gives the rise and fall delay at {PLOT_CORNER} with a {point['slew_ns'] * 1000:g} ps input "
            "transition over the load points of each cell's table. The load axis is logarithmic.", "",
            *table(("colour", "series"), legend), ""]


def page(found, sources, image_name=None, legend=()):
    name = found["cell"]
    kind, rings = DESCRIPTIONS[name]
    sites = round(found["width"] / ROW["site_w"])
    inputs = [f"lib/bltol_{corner}.lib" for corner in found["corners"]] + ["the drawn cell"]
    if found["functions"]:
        inputs += ["build/char", "the kit's Liberty"]
    lines = [f"<!-- Generated by {GENERATOR} from {', '.join(inputs[:-1])} and {inputs[-1]}; do not edit. -->",
             f"# {name}", "",
             f"{name} is {kind}, {sites} sites wide on the kit's CoreSite row. {rings}", ""]
    lines += pins_section(found) + leakage_section(found)
    if found["functions"]:
        lines += timing_section(found) + comparison_section(found) + plot_section(found, image_name, legend)
    else:
        lines += ["Its tie figures are judged by its own bench in signoff, not on this page.", ""]
    lines += runs_section(found, sources)
    return "\n".join(lines).rstrip("\n") + "\n"


# RECEIVERS
SPEC = ROOT / "build" / "signoff" / "bltol" / "spec"
KIT_RATES = kitrate.FOLDER / kitrate.RESULTS
RECEIVER_DESCRIPTIONS = {
    "rx3v_hv_1": "A cascoded sg13_hv inverter on VDD takes the pad on its gates, and an sg13_lv inverter drives Y, so "
                 "no thin-oxide device sees the pad. A 2.2 fF MIM capacitor between the two cascode nodes makes each "
                 "node's early swing offset the other's kick, which keeps the inverter's input inside 1.32 V.",
    "rx3v_stk2_1": "Two sg13_lv NMOS in series with their gates at VDD pass the pad to an inner node, which a skewed "
                   "inverter with a PMOS restorer and a second inverter bring to Y. A 2.2 fF MIM capacitor from the "
                   "pad to the inner node carries each edge past the first inverter's trip point.",
    "rx3v_stk3_1": "Three sg13_lv NMOS in series, each in an isolated p-well on its source, pass the pad to an inner "
                   "node, which a skewed inverter with a PMOS restorer and a second inverter bring to Y. A divider of "
                   "diode-connected PMOS hung from the pad, with MIM capacitors across it, holds the stack's middle "
                   "nodes and, through PMOS selectors, its gates, so that no thin-oxide pair sees more than 1.32 V. "
                   "The divider and its capacitors lie inside the cell, which is 18 rows tall with the MIM in one "
                   "column over the devices.",
}
DIVIDERS = {"rx3v_stk3_1"}  # receivers whose divider and capacitors lie inside the cell
CURRENT_FIGURE = "current_{cell}.pad_ua"
RATE_FIGURE, DCD_FIGURE, STRESS_FIGURE = "rate_{cell}.rate_mhz", "rate_{cell}.dcd_pct", "stress_{cell}.worst_pair_v"
NETLIST_NAMES = {"layout": "extracted", "schematic": "schematic"}  # values.csv's netlist column, and the page's
TERMINALS = {"G": "gate", "D": "drain", "S": "source", "B": "bulk"}
WORST_LINE = re.compile(r"^worst sg13_lv device (\S+) \((\S+)\) pair ([GDSB])-([GDSB]), (\S+) V at "
                        r"(?:time (\S+) s|point \d+) in (\S+)\.raw\b")
STATES = (
    (re.compile(r"^stress_dc_(low|high)_vdd_(on|off)$"), "DC"),
    (re.compile(r"^stress_(low|high)_vdd_(on|off)$"), "chain"),
    (re.compile(r"^stress_toggle_(\d+)_vdd_(on|off)$"), "toggle"),
)


class ReceiverSources(Sources):
    """The Sources of a logic cell's page, and the sign-off's bench figures and the kit-rate run."""

    def __init__(self, lib_folder=ROOT / "lib", results=ROOT / "build" / "char", spec=SPEC, kit_rates=KIT_RATES,
                 pdk_root=None, limits=LIMITS):
        super().__init__(lib_folder, results, pdk_root, limits)
        self.spec, self.kit_rates_path, self.limits = pathlib.Path(spec), pathlib.Path(kit_rates), pathlib.Path(limits)

    def values(self):
        if "values" not in self.cache:
            self.cache["values"] = read_values(self.spec / "values.csv")
        return self.cache["values"]

    def report(self):
        if "report" not in self.cache:
            self.cache["report"] = read_report(self.spec.parent / "report.json")
        return self.cache["report"]

    def kit_rates(self):
        if "kit_rates" not in self.cache:
            self.cache["kit_rates"] = read_kit_rates(self.kit_rates_path)
        return self.cache["kit_rates"]


def read_values(path):
    """The rows of a values.csv that signoff wrote, with the value as a number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}; signoff run signoff/bltol.toml writes it")
    try:
        rows = report_values(path)
    except ReportError as error:
        raise DatasheetError(str(error)) from error
    return {"path": path, "rows": rows}


def read_report(path):
    """{item name: (status, text)} of the spec check, and the figures, from signoff's report.json."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}; signoff run signoff/bltol.toml writes it")
    try:
        data = json.loads(path.read_text())
        items = {item["name"]: (item["status"], item.get("text", "")) for item in data["checks"]["spec"]["items"]}
        figures = {key: float(value) for key, value in data["figures"].items()}
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not readable JSON: {error}") from error
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path} has no spec check with named items and figures ({error!r})") from error
    return {"path": path, "items": items, "figures": figures}


def read_kit_rates(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no kit-rate results at {path}; python -m {kitrate.GENERATOR} writes them")
    try:
        data = json.loads(path.read_text())
        results, command, used = data["results"], data["command"], data["definition"]
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not readable JSON: {error}") from error
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} has no results, command and definition ({error!r})") from error
    if used != kitrate.definition():
        wanted = kitrate.definition()
        changed = sorted(key for key in set(used) | set(wanted) if used.get(key) != wanted.get(key))
        raise DatasheetError(f"{path} was run with another rate bench ({', '.join(changed)} differ); run "
                             f"python -m {kitrate.GENERATOR} again")
    found = {}
    try:
        for result in results:
            found[(result["cell"], result["corner"], float(result["temp"]))] = result
            for key in ("rate_mhz", "rate_fail_mhz", "dcd_pct", SIGNED_DCD):
                float(result[key])
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: a result lacks a cell, corner, temperature or figure ({error!r})") from error
    for (cell, corner, temp), result in found.items():
        signed, magnitude = float(result[SIGNED_DCD]), float(result["dcd_pct"])
        if abs(abs(signed) - magnitude) > 1e-6 * max(1.0, magnitude):
            raise DatasheetError(f"{path}: {cell} at {corner} and {temp:g} C has {SIGNED_DCD} {signed:g}, whose "
                                 f"magnitude is not its dcd_pct {magnitude:g}")
    return {"path": path, "command": command, "results": found}


# SPECIFICATION ROWS
def spec_points(sources, figure):
    """(row, where, corner, temperature, min, max, stretch) at which signoff judges a figure, as the limits file sets them.

    signoff names a point by its corner alone, or as 'CORNER temp=T' when the row's at sets the temperature.
    """
    try:
        data = tomllib.loads(sources.limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the limits file {sources.limits} ({error})") from error
    found = []
    for row in data.get("spec", []):
        if row.get("figure") != figure:
            continue
        at = dict(row.get("at", {}))
        temps = at.pop("temp", None)
        if at:
            raise DatasheetError(f"{sources.limits}: row {row.get('name')} varies {', '.join(at)}, which the datasheet "
                                 "does not read")
        for corner in row.get("corners", list(sources.corners)):
            if corner not in sources.corners:
                raise DatasheetError(f"{sources.limits}: row {row.get('name')} names corner {corner}, which it does not "
                                     "define")
            if temps is None:
                found.append((row["name"], corner, corner, sources.corners[corner].temp, row.get("min"), row.get("max"),
                              bool(row.get("stretch"))))
            else:
                found += [(row["name"], f"{corner} temp={temp:g}", corner, float(temp), row.get("min"), row.get("max"),
                           bool(row.get("stretch"))) for temp in (temps if isinstance(temps, list) else [temps])]
    if not found:
        raise DatasheetError(f"{sources.limits} has no row of {figure}")
    return found


def bench_value(values, row, where):
    for found in values["rows"]:
        if found["row"] == row and found["where"] == where:
            return found["value"], found["netlist"]
    raise DatasheetError(f"{values['path']} has no row {row} at {where}; signoff run writes it")


def signed_points(sources, figure, magnitudes):
    """{(corner, temperature): dcd_signed_pct} of the rate bench that prints a distortion figure, from its logs."""
    found, bench = {}, figure.split(".")[0]
    for _, where, corner, temp, *_ in spec_points(sources, figure):
        try:
            found[(corner, temp)] = signed_distortion(sources.spec, bench, where, magnitudes[(corner, temp)])
        except ReportError as error:
            raise DatasheetError(str(error)) from error
    return found


def bench_points(sources, figure):
    """{(corner, temperature): value} of one figure from values.csv, with the row names and the netlist."""
    values = sources.values()
    found, rows, netlists = {}, {}, set()
    for row, where, corner, temp, low, high, stretch in spec_points(sources, figure):
        value, netlist = bench_value(values, row, where)
        found[(corner, temp)] = value
        rows.setdefault(row, []).append((where, value, low, high, stretch))
        netlists.add(netlist)
    if len(netlists) != 1:
        raise DatasheetError(f"{values['path']} has the rows of {figure} on both netlists")
    return found, rows, netlists.pop()


def verdicts(sources, rows, netlist):
    """(row, status, text) of each row from report.json, which must agree with values.csv on the worst value.

    A stretch row gates nothing, so signoff records its figure but gives it no item.
    """
    report = sources.report()
    found = []
    for row, points in rows.items():
        name = row if netlist == "layout" else f"{row}/schematic"
        stretch = points[0][4]
        if name not in report["items"] and not stretch:
            raise DatasheetError(f"{report['path']} has no spec item {name}; values.csv and report.json come from "
                                 "different runs")
        figure = report["figures"].get(f"spec.{row}" + ("" if netlist == "layout" else ".schematic"))
        values = [value for _, value, *_ in points]
        worst = min(values) if points[0][2] is not None and points[0][3] is None else max(values)
        if figure is None or abs(figure - worst) > 1e-6 * max(1.0, abs(worst)):
            raise DatasheetError(f"{report['path']} gives {row} {figure}, values.csv {worst:g} at worst; they come from "
                                 "different runs")
        if stretch:
            limit = f"at most {points[0][3]:g}" if points[0][3] is not None else f"at least {points[0][2]:g}"
            found.append((row, "stretch", f"{worst:g} at worst ({limit}), printed and not gating"))
        else:
            found.append((row, *report["items"][name]))
    return found


# WORST STRESS
def worst_point(points):
    """(corner, temperature) of the largest value; the first of equal ones."""
    if not points:
        raise DatasheetError("no stress figure to pick the worst of")
    return max(points, key=lambda key: points[key])


def stress_folder(sources, cell, corner, temp):
    where = next(where for row, where, c, t, *_ in spec_points(sources, STRESS_FIGURE.format(cell=cell))
                 if (c, t) == (corner, temp))
    return sources.spec / f"stress_{cell}" / where.replace(" temp=", "_temp_")


def state_words(stem, time_s=None, mhz=None):
    """The bench state that a stress run's name, and in a chained run the time at the target rate, give in words."""
    for pattern, kind in STATES:
        match = pattern.match(stem)
        if not match:
            continue
        supply = "VDD on" if match.groups()[-1] == "on" else "VDD at 0 V"
        if kind == "DC":
            return f"in DC with PAD {'high' if match[1] == 'high' else 'low'} and {supply}"
        if kind == "toggle":
            return f"while PAD toggles at {match[1]} MHz with {supply}"
        if time_s is None or mhz is None:
            raise DatasheetError(f"the stress run {stem} holds several states, so its worst point needs a time and a rate")
        period = benches.period_ns(mhz)
        segments = benches.stress_chain(match[1])
        _, starts, _ = chain(period, 1.0, segments, lead_ns=period / 2)
        index = max([k for k, start in enumerate(starts) if start <= time_s * 1e9], default=None)
        if index is None:
            return f"in DC with PAD {match[1]} and {supply}, before the first edge"
        kind, amount = segments[index]
        if kind == "hold":
            return f"while PAD is held {match[1]} for {amount / 1000:g} us, with {supply}"
        if index == 0:
            return f"in the first {amount} cycles at {mhz:g} MHz from a DC start with PAD {match[1]}, with {supply}"
        return f"on the edges after {segments[index - 1][1] / 1000:g} us of PAD held {match[1]}, with {supply}"
    raise DatasheetError(f"cannot tell the bench state from the stress run {stem}")


def device_words(netlist, cell, instance):
    """'MN1, an sg13_lv NMOS with its drain on Y, gate on XB, ...' from the simulated netlist."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not body:
        raise DatasheetError(f"the stress netlist holds no subcircuit {cell}")
    for line in body[1].splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].lower() == instance.lower():
            kind = "NMOS" if words[5].lower().endswith("nmos") else "PMOS"
            nets = ", ".join(f"{TERMINALS[t]} on {net}" for t, net in zip("DGSB", words[1:5]))
            label = words[0][1:] if re.match(r"xm", words[0], re.I) else words[0]  # CDL's M lines run as X lines
            return f"{label.upper()}, an {words[5].split('_')[0]}_{words[5].split('_')[1]} {kind} with its {nets}"
    raise DatasheetError(f"the stress netlist holds no device {instance} in {cell}")


def worst_stress(sources, cell, points):
    corner, temp = worst_point(points)
    folder = stress_folder(sources, cell, corner, temp)
    path = folder / "stress.txt"
    if not path.is_file():
        raise DatasheetError(f"no {path}; the stress bench of signoff run writes it")
    lines = path.read_text().splitlines()
    match = WORST_LINE.match(lines[1]) if len(lines) > 1 else None
    if not match:
        raise DatasheetError(f"{path}: cannot read the worst sg13_lv device from {(lines[1:2] or ['nothing'])[0]!r}")
    instance, _, first, second, value, time_s, raw = match.groups()
    if abs(float(value) - points[(corner, temp)]) > 1e-4:
        raise DatasheetError(f"{path} gives {value} V, values.csv {points[(corner, temp)]:g} V at {corner} and "
                             f"{temp:g} C; they come from different runs")
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise DatasheetError(f"no {netlist}, the netlist that the stress bench simulated")
    name = instance.split(".")[-1]
    device = device_words(netlist.read_text(), cell, name)
    if re.fullmatch(r"x\d+", name, re.I):
        # an extracted instance, named after its schematic device where one has the same model and nodes
        label = extracted_name(name, netlist.read_text(), (ROOT / "cells" / f"{cell}.cdl").read_text())
        device = label + device[len(name):]
    return {"corner": corner, "temp": temp, "value": points[(corner, temp)], "device": device,
            "pair": f"{TERMINALS[first]} to {TERMINALS[second]}", "state": state_words(pathlib.Path(raw).name, float(time_s) if time_s else None,
                                                                     targets(cell)[corner]),
            "path": path}


# GATHER
def our_cell(sources, corner, name):
    library = sources.ours(corner)
    try:
        return liberty.cell(library, name)
    except liberty.LibertyError:
        path = sources.lib_folder / f"bltol_{corner}.lib"
        raise DatasheetError(f"{path} holds no cell {name}; make lib writes it") from None


def input_pin(cell_group, name):
    inputs = [pin for pin in cell_group.all("pin") if pin.attributes.get("direction", "").strip('"') == "input"]
    if len(inputs) != 1:
        raise DatasheetError(f"{name} has {len(inputs)} input pins in the Liberty, not one")
    return inputs[0]


def input_levels(library, pin, name):
    group_name = pin.attributes.get("input_voltage")
    if group_name is None:
        return None
    group = library.first("input_voltage", group_name)
    if group is None:
        raise DatasheetError(f"{name}: pin {pin.name} names input_voltage {group_name}, which the library lacks")
    return group.number("vil"), group.number("vih")


def gather_receiver(name, sources, point=DATASHEET_POINT):
    """Every figure of a receiver's page, in Liberty units (ns, pF, pW, um2) and MHz, V and % for bench figures."""
    if name not in RECEIVER_DESCRIPTIONS:
        raise DatasheetError(f"the datasheet has no description of {name}; add it to RECEIVER_DESCRIPTIONS")
    drawn = cells.build(name)
    corner_names = list(sources.corners)
    found = {"cell": name, "corners": corner_names, "point": point, "width": drawn.width, "height": drawn.height,
             "timing": [], "inputs": [], "areas": []}

    # area, pins and function
    groups = {corner: our_cell(sources, corner, name) for corner in corner_names}
    for corner, group in groups.items():
        if not math.isclose(group.number("area"), drawn.width * drawn.height, rel_tol=5e-6):
            raise DatasheetError(f"bltol_{corner}.lib gives {name} {group.number('area'):g} um2, the layout "
                                 f"{drawn.width * drawn.height:g} um2")
    first = groups[corner_names[0]]
    found["area"] = first.number("area")
    pad = input_pin(first, name)
    outputs = [pin for pin in first.all("pin") if "function" in pin.attributes]
    if len(outputs) != 1:
        raise DatasheetError(f"{name} has {len(outputs)} outputs with a function in the Liberty, not one")
    found["input"], found["output"] = pad.name, outputs[0].name
    found["function"] = outputs[0].attributes["function"].strip('"')
    found["loads"] = (outputs[0].number("min_capacitance"), outputs[0].number("max_capacitance"))
    found["levels"] = input_levels(sources.ours(corner_names[0]), pad, name) or (0.0, sources.corners[corner_names[0]].vdd)
    signals, drawn_signals = {pad.name, outputs[0].name}, set(drawn.pins) - set(RAILS)
    if signals != drawn_signals:
        raise DatasheetError(f"the Liberty pins of {name} ({' '.join(sorted(signals))}) are not the layout's "
                             f"({' '.join(sorted(drawn_signals))})")
    found["areas"].append((name, found["area"], "make lib"))

    # timing, input capacitance and leakage
    for corner in corner_names:
        ours = liberty_tables(sources.ours(corner), name)
        found["timing"].append({"cell": name, "corner": corner, "run": "make lib",
                                "figures": at_point({kind: ours[kind] for kind in TIMING}, point)})
        found["inputs"].append({"cell": name, "pin": pad.name, "corner": corner, "run": "make lib",
                                "capacitance": pin_group(groups[corner], name, corner, pad.name).number("capacitance"),
                                "leakage": groups[corner].number("cell_leakage_power")})
        for kit_cell, setup in KIT_CELLS.items():
            made = json_tables(sources.kit_result(corner, kit_cell))
            theirs = liberty_tables(sources.kit(corner), kit_cell)
            for run, tables in (("make kit", made), ("kit Liberty", theirs)):
                found["timing"].append({"cell": kit_cell, "corner": corner, "run": run,
                                        "figures": at_point({kind: tables[kind] for kind in TIMING}, point)})
            found["inputs"] += kit_inputs(sources, corner, kit_cell, setup.inputs[0])
    for kit_cell in KIT_CELLS:
        found["areas"].append((kit_cell, liberty.cell(sources.kit(corner_names[0]), kit_cell).number("area"), "kit Liberty"))

    # bench figures
    rates, rate_rows, netlist = bench_points(sources, RATE_FIGURE.format(cell=name))
    dcds, dcd_rows, dcd_netlist = bench_points(sources, DCD_FIGURE.format(cell=name))
    stress, stress_rows, stress_netlist = bench_points(sources, STRESS_FIGURE.format(cell=name))
    if len({netlist, dcd_netlist, stress_netlist}) != 1:
        raise DatasheetError(f"{sources.values()['path']} has the rows of {name} on both netlists")
    found["netlist"] = NETLIST_NAMES[netlist]
    found["rates"], found["stress"] = rates, stress
    found["dcds"] = signed_points(sources, DCD_FIGURE.format(cell=name), dcds)
    found["dcd_rows"] = [(row, points[0][4]) for row, points in dcd_rows.items()]  # name, stretch
    found["targets"] = {(corner, temp): low for _, _, corner, temp, low, *_ in
                        spec_points(sources, RATE_FIGURE.format(cell=name))}
    limits = {high for *_, high, _ in spec_points(sources, STRESS_FIGURE.format(cell=name))}
    if len(limits) != 1 or None in limits:
        raise DatasheetError(f"{sources.limits} gives the stress rows of {name} no single max")
    found["stress_limit"] = limits.pop()
    found["verdicts"] = [*verdicts(sources, rate_rows, netlist), *verdicts(sources, dcd_rows, netlist),
                         *verdicts(sources, stress_rows, netlist)]
    found["worst"] = worst_stress(sources, name, stress)
    found["currents"] = {}
    if any(row.get("figure") == CURRENT_FIGURE.format(cell=name) for row in tomllib.loads(sources.limits.read_text()).get("spec", [])):
        found["currents"], current_rows, current_netlist = bench_points(sources, CURRENT_FIGURE.format(cell=name))
        if current_netlist != netlist:
            raise DatasheetError(f"{sources.values()['path']} has the rows of {name} on both netlists")
        found["verdicts"] += verdicts(sources, current_rows, netlist)

    # kit-rate run
    kit = sources.kit_rates()
    found["kit_rates"], found["kit_dcds"] = {}, {}
    for kit_cell in KIT_CELLS:
        for key, target, figure in ((rates, found["kit_rates"], "rate_mhz"), (dcds, found["kit_dcds"], SIGNED_DCD)):
            for corner, temp in key:
                result = kit["results"].get((kit_cell, corner, temp))
                if result is None:
                    raise DatasheetError(f"{kit['path']} holds no rate of {kit_cell} at {corner} and {temp:g} C; "
                                         f"python -m {kitrate.GENERATOR} writes it")
                target[(kit_cell, corner, temp)] = float(result[figure])
    found["kit_command"] = kit["command"]
    return found


def kit_inputs(sources, corner, kit_cell, pin):
    result = sources.kit_result(corner, kit_cell)
    try:
        caps = result["pins"][pin]
        made = (caps["rise_capacitance"] + caps["fall_capacitance"]) / 2 * 1e12  # F to pF
        leakage = float(np.mean(list(result["leakage_w"].values()))) * 1e12  # W to pW
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"the make kit tables of {kit_cell} at {corner} have no {error}") from error
    group = liberty.cell(sources.kit(corner), kit_cell)
    return [{"cell": kit_cell, "pin": pin, "corner": corner, "run": "make kit", "capacitance": made, "leakage": leakage},
            {"cell": kit_cell, "pin": pin, "corner": corner, "run": "kit Liberty",
             "capacitance": pin_group(group, kit_cell, corner, pin).number("capacitance"),
             "leakage": group.number("cell_leakage_power")}]


# RECEIVER PAGE
def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def point_text(corner, temp):
    return f"{corner} {temp:g} C"


def receiver_pins_section(found):
    low, high = found["levels"]
    rows = [(found["input"], "input", f"{low:g} V to {high:g} V"), (found["output"], "output", "VSS to VDD"),
            ("VDD", "power", "core supply, 1.2 V nominal"), ("VSS", "ground", "0 V")]
    return ["## Function and pins", "",
            f"The output follows {found['output']} = {found['function']} (Liberty function). {found['input']} takes "
            f"{low:g} V to {high:g} V (the Liberty's input_voltage of the pin), and {found['output']} drives the core "
            "between the rails.", "", *table(("pin", "direction", "level"), rows), "",
            f"VDD and VSS are the rails of the drawn cell (make views). The output drives loads from "
            f"{found['loads'][0] * 1000:g} fF to {found['loads'][1] * 1000:g} fF, the range of the Liberty tables.", ""]


def receiver_area_section(found):
    sites = round(found["width"] / ROW["site_w"])
    rows = [(cell, f"{area:g}", run) for cell, area, run in found["areas"]]
    height = round(found["height"] / ROW["site_h"])
    tall = f", {height} rows tall" if height > 1 else ""
    divider = (" The divider and its capacitors are inside that outline, so the figure is the receiver's whole area."
               if found["cell"] in DIVIDERS else "")
    return ["## Area", "",
            f"{found['cell']} covers {found['area']:g} um2 in every corner's Liberty (make lib), which equals its drawn "
            f"outline of {found['width']:g} um by {found['height']:g} um, {sites} sites of the kit's CoreSite row{tall} "
            f"(make views).{divider}", "", *table(("cell", "area (um2)", "run"), rows), ""]


def receiver_current_section(found):
    if not found["currents"]:
        return []
    rows = [(corner, f"{temp:g}", f"{value:.3f}") for (corner, temp), value in found["currents"].items()]
    high = found["levels"][1]
    return ["## PAD current", "",
            f"The sign-off's current bench holds {found['input']} at {high:g} V and reads the DC current into it, the "
            f"larger of VDD on and VDD at 0 V, with the pad-side fixture's ESD bus floating, on the {found['netlist']} "
            "netlist. The divider hangs from the pad, so this current is the divider's.", "",
            *table(("corner", "temperature (C)", f"PAD current at {high:g} V (uA)"), rows), ""]


def receiver_timing_section(found):
    point, low, high = found["point"], *found["levels"]
    rows = [(row["cell"], row["corner"], row["run"], *[ps(row["figures"][kind]) for kind in TIMING])
            for row in found["timing"]]
    return [f"## {found['input']}-to-{found['output']} timing at {point['slew_ns'] * 1000:g} ps and "
            f"{point['load_pf'] * 1000:g} fF", "",
            f"Every figure is read at an input transition of {point['slew_ns'] * 1000:g} ps and a load of "
            f"{point['load_pf'] * 1000:g} fF, the characteriser's datasheet point. Delays run from {INPUT_PCT}% of the "
            f"input's own swing to {OUTPUT_PCT}% of the output, so from {(low + high) * INPUT_PCT / 100:g} V on "
            f"{found['input']} and from VDD/2 on the kit cells' input A. Transitions run from {SLEW_LOWER_PCT}% to "
            f"{SLEW_UPPER_PCT}% of the output. The input transition is likewise {SLEW_LOWER_PCT}% to {SLEW_UPPER_PCT}% of "
            f"each input's own swing, so the {high - low:g} V edge on {found['input']} is steeper in volts per second "
            "than the kit cells' edge. Rise and fall name the output edge, which for sg13g2_inv_1 follows the opposite "
            "input edge.", "",
            *table(("cell", "corner", "run", *[f"{FIGURES[kind]} (ps)" for kind in TIMING]), rows), ""]


def receiver_inputs_section(found):
    rows = [(row["cell"], row["pin"], row["corner"], row["run"], f"{row['capacitance'] * 1000:.2f}",
             f"{row['leakage']:.1f}") for row in found["inputs"]]
    return ["## Input capacitance and leakage", "",
            f"The capacitance of {found['input']} is the Liberty pin capacitance that make lib measured, the mean of its "
            f"rise and fall values, with {found['input']} swinging over its full {found['levels'][1]:g} V. make lib "
            "measures a receiver with the pad-side fixture attached, as signoff simulates it, so the figure includes the "
            "pad diodes and the floating ESD bus behind them. The kit cells' input A swings from 0 V to VDD and carries "
            "no fixture. The leakage is the mean over the input states (cell_leakage_power) of the power that every "
            "source delivers, the input's through the fixture included, as signoff counts it.", "",
            *table(("cell", "pin", "corner", "run", "capacitance (fF)", "leakage (pW)"), rows), ""]


def receiver_rate_section(found):
    name, netlist = found["cell"], found["netlist"]
    order = list(found["corners"])
    points = sorted(found["rates"], key=lambda point: (order.index(point[0]), point[1]))
    header = ("cell", "netlist", "run", *[f"{point_text(*point)} (MHz)" for point in points])
    rows = [(name, netlist, "signoff run", *[f"{found['rates'][point]:.0f}" for point in points]),
            (f"{name} target", "", "limits", *[f"{found['targets'][point]:g}" for point in points])]
    rows += [(cell, "extracted", "kit-rate run", *[f"{found['kit_rates'][(cell, *point)]:.0f}" for point in points])
             for cell in KIT_CELLS]
    dcd_points = sorted(found["dcds"], key=lambda point: (order.index(point[0]), point[1]))
    dcd_rows = [(name, netlist, "signoff run", *[f"{found['dcds'][point]:+.1f}" for point in dcd_points])]
    dcd_rows += [(cell, "extracted", "kit-rate run", *[f"{found['kit_dcds'][(cell, *point)]:+.1f}" for point in dcd_points])
                 for cell in KIT_CELLS]
    low, high = found["levels"]
    bench = kitrate.definition()
    bounds, steps = bench["bounds_mhz"], bench["steps"]
    spacing = 100 * ((bounds[1] / bounds[0]) ** (1 / 2 ** steps) - 1)
    judging = " and ".join(f"{'stretch row' if stretch else 'row'} {row}" for row, stretch in found["dcd_rows"])
    judging += " judges" if len(found["dcd_rows"]) == 1 else " judge"
    judged = {1: "first", 2: "second", 3: "third"}.get(bench["judged_after_cycles"], f"{bench['judged_after_cycles']}th")
    lines = ["## Toggle rate and duty-cycle distortion", "",
             f"The toggle rate is the highest square-wave frequency on the input at which {found['output']} reaches "
             f"within {bench['rail_share'] * 100:g}% of each rail in every cycle after the {judged}, with "
             f"{bench['edge_share'] * 100:g}% of the period as the 0-100% edge time and {bench['load_f'] * 1e15:g} fF on "
             f"{found['output']}. It is found by {steps} steps of geometric bisection between {bounds[0]:g} and "
             f"{bounds[1]:g} MHz, so each rate lies within {spacing:.2f}% below the lowest failing frequency that the "
             f"search tried. The distortion is the high time minus the low time of {found['output']} at VDD/2 over the "
             f"period, at {bench['dcd_mhz']:g} MHz, signed, so it is negative where {found['output']}'s high time is the "
             f"shorter. The sign-off's {judging} its magnitude.", "",
             f"{found['input']} swings from {low:g} V to {high:g} V. sg13g2_inv_1 and sg13g2_buf_1 are 1.2 V cells, so "
             "the kit-rate run drives their input A from 0 V to VDD instead, with the same bench functions on the kit's "
             "extracted netlists. In both the input is driven by an ideal source, so the pad diodes that every receiver "
             "deck attaches do not shape its edges. The inverter's output is judged as it stands, because the rate "
             "counts full swings of either sense.", "",
             *table(header, rows), "",
             *table(("cell", "netlist", "run", *[f"distortion at {point_text(*point)} (%)" for point in dcd_points]),
                    dcd_rows), ""]
    if netlist == "schematic":
        lines += [f"The sign-off run read here ran the benches of {name} on its schematic, because that run's "
                  "configuration gave the cell no layout, so its rows are pre-layout figures.", ""]
    lines += ["The sign-off's verdicts on these rows and on the stress row below, with its own words, are:", "",
              *table(("row", "verdict", "signoff's text"), found["verdicts"]), ""]
    return lines


def receiver_stress_section(found):
    worst, limit = found["worst"], found["stress_limit"]
    holds = ", ".join(f"{hold:g}" for hold in benches.HOLDS_US[:-1]) + f" and {benches.HOLDS_US[-1]:g}"
    rows = [(corner, f"{temp:g}", f"{value:.3f}") for (corner, temp), value in found["stress"].items()]
    verdict = "inside" if worst["value"] <= limit else "above"
    return ["## Oxide stress", "",
            f"The sign-off's stress bench drives {found['input']} from 0 V to {found['levels'][1]:g} V in DC, on the first "
            f"edges from a DC start, on the edges after {holds} us held low and high that follow them, and in toggling, "
            f"each with VDD on and at 0 V. The overstress checker reports the worst of the six terminal pairs of every sg13_lv device "
            f"against {limit:g} V, on the {found['netlist']} netlist.", "",
            *table(("corner", "temperature (C)", "worst pair (V)"), rows), "",
            f"The worst pair over every corner and temperature is the {worst['pair']} of {worst['device']}. It reaches "
            f"{worst['value']:.3f} V {worst['state']}, at {worst['corner']} and {worst['temp']:g} C, which is {verdict} "
            f"the {limit:g} V limit.", "",
            "The stress bench is not run on sg13g2_inv_1 and sg13g2_buf_1, because it drives the input to "
            f"{found['levels'][1]:g} V, which their 1.2 V inputs do not tolerate.", ""]


def receiver_runs_section(found, sources):
    name = found["cell"]
    libraries = " and ".join(shown(sources.lib_folder / f"bltol_{corner}.lib") for corner in found["corners"])
    rows = [("make views", f"the generator of {name} under bltol/cells, which draws the outline and rails that "
                           f"lef/{name}.lef holds"),
            ("make lib", f"bltol.characterise on build/extracted/{name}.spice, the netlist that signoff extract "
                         f"writes, with the pad-side fixture that signoff attaches, read from {libraries}"),
            ("make kit", "bltol.characterise --kit, the same code on the kit cells' extracted netlists "
                         "(build/extracted/sg13g2_inv_1.spice and sg13g2_buf_1.spice), tables read from "
                         f"{shown(sources.results)}"),
            ("kit Liberty", "the kit's sg13g2_stdcell Liberty, " + " and ".join(
                f"{KIT_LIBERTY[corner]} for {corner}" for corner in found["corners"]) + ", interpolated bilinearly"),
            ("signoff run", f"signoff run signoff/bltol.toml, the benches "
                            + (f"rate_{name}, stress_{name} and current_{name}" if found["currents"] else f"rate_{name} and stress_{name}") + " on the "
                            f"{found['netlist']} netlist, read from {shown(sources.spec / 'values.csv')} and "
                            f"{shown(sources.spec.parent / 'report.json')}, with the signed distortion from the "
                            f"command.log of each rate_{name} run"),
            ("kit-rate run", f"`{found['kit_command']}`, the rate bench of bltol.receivers on the kit cells' extracted "
                             f"netlists with their input on PAD and their output on Y, read from "
                             f"{shown(sources.kit_rates_path)}"),
            ("limits", "the locked limits file of the sign-off, for the targets and the stress limit")]
    corner_list = " and ".join(corner_text(sources.corners[corner]) for corner in found["corners"])
    return ["## Runs", "", f"Each figure above names the run that made it. The corners are {corner_list}, and the "
            "bench figures name their temperature.", "", *table(("run", "what it is"), rows), ""]


def receiver_page(found, sources):
    name, high = found["cell"], found["levels"][1]
    inputs = [shown(sources.lib_folder / f"bltol_{corner}.lib") for corner in found["corners"]]
    inputs += [shown(sources.results), "the kit's Liberty", shown(sources.spec / "values.csv"),
               shown(sources.spec.parent / "report.json"), shown(sources.kit_rates_path), "the drawn cell"]
    lines = [f"<!-- Generated by {GENERATOR} from {', '.join(inputs[:-1])} and {inputs[-1]}; do not edit. -->",
             f"# {name}", "",
             f"{name} is a {high:g} V tolerant input receiver for the 1.2 V core, non-inverting, so that it can replace "
             f"the kit's pad-to-core path one for one. {RECEIVER_DESCRIPTIONS[name]} Its figures stand beside the kit's "
             "sg13g2_inv_1 and sg13g2_buf_1 for scale.", ""]
    lines += receiver_pins_section(found) + receiver_area_section(found) + receiver_timing_section(found)
    lines += receiver_inputs_section(found) + receiver_rate_section(found) + receiver_stress_section(found)
    lines += receiver_current_section(found) + receiver_runs_section(found, sources)
    return "\n".join(lines).rstrip("\n") + "\n"


def write_receiver(name, sources, out):
    found = gather_receiver(name, sources)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}.md").write_text(receiver_page(found, sources))
    return [out / f"{name}.md"]


def write(name, sources, out):
    found = gather(name, sources)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    image_name, legend = None, ()
    if found["curves"]:
        image, legend = plot(found)
        image_name = f"{name}_delay.png"
        (out / image_name).write_bytes(image)
        written.append(out / image_name)
    (out / f"{name}.md").write_text(page(found, sources, image_name, legend))
    return [out / f"{name}.md", *written]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=ROOT / "doc" / "datasheets", help="folder for the pages and plots")
    parser.add_argument("--lib", default=ROOT / "lib", help="folder of bltol_CORNER.lib")
    parser.add_argument("--results", default=ROOT / "build" / "char", help="folder of the make kit tables")
    parser.add_argument("--spec", default=SPEC, help="spec folder of a signoff run, beside its report.json")
    parser.add_argument("--kit-rates", default=KIT_RATES, help=f"results of python -m {kitrate.GENERATOR}")
    args = parser.parse_args(argv)
    try:
        unknown = [name for name in args.cells if name not in CELLS]
        if unknown:
            raise DatasheetError(f"no cell {', '.join(unknown)} in the library; it has {', '.join(CELLS)}")
        sources = ReceiverSources(args.lib, args.results, args.spec, args.kit_rates)
        for name in args.cells:
            for path in (write_receiver if name in RECEIVERS else write)(name, sources, args.out):
                print(path)
    except (DatasheetError, SetupError, BenchError, liberty.LibertyError, cells.UnknownCell) as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
