import math
import pathlib

import numpy as np

from .. import cells
from ..characterise import liberty
from ..characterise.setup import DATASHEET_POINT, INPUT_PCT, OUTPUT_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT
from ..configuration import KIT_CELLS
from ..receivers import benches, kitrate
from ..receivers.deck import EDGE_SHARE
from ..receivers.results import SIGNED_DCD
from ..rules import ROW
from .sources import (KIT_LIBERTY, RAILS, TIMING, DatasheetError, at_point, input_levels, input_pin, json_tables,
                      liberty_tables, our_cell, pin_group)
from .history import history_rows, history_section
from .specification import (CURRENT_FIGURE, DCD_FIGURE, RATE_FIGURE, STRESS_FIGURE, bench_points, signed_points,
                            spec_points, spec_rows, verdicts, worst_stress)
from .text import FIGURES, corner_text, generated, ps, shown, table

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
NETLIST_NAMES = {"layout": "extracted", "schematic": "schematic"}  # values.csv's netlist column, and the page's


# GATHER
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
    ours_at = {}
    for corner in corner_names:
        ours = liberty_tables(sources.ours(corner), name)
        ours_at[corner] = at_point({kind: ours[kind] for kind in TIMING}, point)
        found["timing"].append({"cell": name, "corner": corner, "run": "make lib", "figures": ours_at[corner]})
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
    found["history"] = history_rows(sources, name, corner_names, ours_at)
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
        raise DatasheetError(f"{sources.limits_path} gives the stress rows of {name} no single max")
    found["stress_limit"] = limits.pop()
    found["verdicts"] = [*verdicts(sources, rate_rows, netlist), *verdicts(sources, dcd_rows, netlist),
                         *verdicts(sources, stress_rows, netlist)]
    found["worst"] = worst_stress(sources, name, stress)
    found["currents"] = {}
    if spec_rows(sources, CURRENT_FIGURE.format(cell=name)):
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


# PAGE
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
            f"The sign-off's stress bench drives {found['input']} from 0 V to {found['levels'][1]:g} V with {found['input']} "
            f"edges of {EDGE_SHARE * 100:g}% of the period (0-100%); the figures do not hold for faster edges, and "
            f"rx3v_hv_1 fails at the {DATASHEET_POINT['slew_ns'] * 1000:g} ps input transition of the timing tables. It runs "
            f"DC, the first edges from a DC start, the edges after {holds} us held low and high that follow them, toggling, "
            f"and {benches.OTHER_HOLD_US:g} us held at the other level after the last toggling, each with VDD on and at 0 V. "
            f"The overstress checker reports the worst of the six terminal pairs of every sg13_lv device against {limit:g} V, "
            f"on the {found['netlist']} netlist.", "",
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
    lines = [generated(inputs), f"# {name}", "",
             f"{name} is a {high:g} V tolerant input receiver for the 1.2 V core, non-inverting, so that it can replace "
             f"the kit's pad-to-core path one for one. {RECEIVER_DESCRIPTIONS[name]} Its figures stand beside the kit's "
             "sg13g2_inv_1 and sg13g2_buf_1 for scale.", ""]
    lines += receiver_pins_section(found) + receiver_area_section(found) + receiver_timing_section(found) + history_section(found)
    lines += receiver_inputs_section(found) + receiver_rate_section(found) + receiver_stress_section(found)
    lines += receiver_current_section(found) + receiver_runs_section(found, sources)
    return "\n".join(lines).rstrip("\n") + "\n"


def write_receiver(name, sources, out):
    found = gather_receiver(name, sources)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{name}.md").write_text(receiver_page(found, sources))
    return [out / f"{name}.md"]

