import pathlib

from .. import cells
from ..characterise import liberty
from ..characterise.setup import DATASHEET_POINT, INPUT_PCT, OUTPUT_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT
from ..configuration import CELLS, KIT_CELLS
from ..rules import ROW
from .plot import PLOT_CORNER, plot, plot_section
from .sources import (ENERGY, KIT_LIBERTY, RAILS, TIMING, DatasheetError, at_point, json_tables, liberty_tables,
                      our_cell, over_load, pin_group)
from .text import FIGURES, corner_text, generated, ps, table

TOLERANCE_PCT = 10  # delay and transition, make kit against the kit's Liberty
KIT_NOTES_PCT = 4.5
DESCRIPTIONS = {
    "grinv_2": ("an inverter", "Its NMOS devices sit in a closed ptap1 ring on VSS and its PMOS devices in a closed "
                "ntap1 ring in the n-well."),
    "grtap_1": ("a tie cell", "It holds a closed ptap1 ring and a closed ntap1 ring, which tie the substrate to VSS "
                "and the n-well to VDD where the cell is placed."),
}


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
def state_text(when):
    return ", ".join(f"{part.lstrip('!')} = {0 if part.startswith('!') else 1}" for part in when.split("&"))


def figure_text(kind, value):
    return f"{value * 1000:.2f}" if kind in ENERGY else ps(value)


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


def page(found, sources, image_name=None, legend=()):
    name = found["cell"]
    kind, rings = DESCRIPTIONS[name]
    sites = round(found["width"] / ROW["site_w"])
    inputs = [f"lib/bltol_{corner}.lib" for corner in found["corners"]] + ["the drawn cell"]
    if found["functions"]:
        inputs += ["build/char", "the kit's Liberty"]
    lines = [generated(inputs), f"# {name}", "",
             f"{name} is {kind}, {sites} sites wide on the kit's CoreSite row. {rings}", ""]
    lines += pins_section(found) + leakage_section(found)
    if found["functions"]:
        lines += timing_section(found) + comparison_section(found) + plot_section(found, image_name, legend)
    else:
        lines += ["Its tie figures are judged by its own bench in signoff, not on this page.", ""]
    lines += runs_section(found, sources)
    return "\n".join(lines).rstrip("\n") + "\n"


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
