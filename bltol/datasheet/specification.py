import re

from .. import configuration
from ..configuration import ROOT
from ..receivers import benches
from ..receivers.deck import chain, targets
from ..receivers.results import ResultError, extracted_name, signed_distortion, stress_report
from .sources import DatasheetError

RATE_FIGURE, DCD_FIGURE, STRESS_FIGURE = "rate_{cell}.rate_mhz", "rate_{cell}.dcd_pct", "stress_{cell}.worst_pair_v"
CURRENT_FIGURE = "current_{cell}.pad_ua"
TERMINALS = {"G": "gate", "D": "drain", "S": "source", "B": "bulk"}
STATES = (
    (re.compile(r"^stress_dc_(low|high)_vdd_(on|off)$"), "DC"),
    (re.compile(r"^stress_(low|high)_vdd_(on|off)$"), "chain"),
    (re.compile(r"^stress_toggle_(\d+)_vdd_(on|off)$"), "toggle"),
)


# SPECIFICATION ROWS
def spec_points(sources, figure):
    """(row, where, corner, temperature, min, max, stretch) at which signoff judges a figure, as the limits file sets them."""
    try:
        found = configuration.spec_points(sources.limits(), figure, sources.corners, sources.limits_path)
    except configuration.SetupError as error:
        raise DatasheetError(str(error)) from error
    if not found:
        raise DatasheetError(f"{sources.limits_path} has no row of {figure}")
    return found


def spec_rows(sources, figure):
    return [row for row in sources.limits().get("spec", []) if row.get("figure") == figure]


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
        except ResultError as error:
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
        if kind == "hold_other":
            other = "high" if match[1] == "low" else "low"
            return f"while PAD is held {other} after toggling that began {match[1]}, with {supply}"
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
    try:
        worst, _ = stress_report(path)
    except ResultError as error:
        raise DatasheetError(f"cannot read the worst sg13_lv device of the stress bench ({error})") from error
    if abs(worst.value - points[(corner, temp)]) > 1e-4:
        raise DatasheetError(f"{path} gives {worst.value:g} V, values.csv {points[(corner, temp)]:g} V at {corner} and "
                             f"{temp:g} C; they come from different runs")
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise DatasheetError(f"no {netlist}, the netlist that the stress bench simulated")
    device = device_words(netlist.read_text(), cell, worst.instance)
    if re.fullmatch(r"x\d+", worst.instance, re.I):
        # an extracted instance, named after its schematic device where one has the same model and nodes
        try:
            label = extracted_name(worst.instance, netlist.read_text(), (ROOT / "cells" / f"{cell}.cdl").read_text())
        except ResultError as error:
            raise DatasheetError(f"{netlist}: {error}") from error
        device = label + device[len(worst.instance):]
    first, second = worst.pair.split("-")
    return {"corner": corner, "temp": temp, "value": points[(corner, temp)], "device": device,
            "pair": f"{TERMINALS[first]} to {TERMINALS[second]}",
            "state": state_words(worst.run, worst.time, targets(cell)[corner]), "path": path}
