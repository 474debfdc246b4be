import os
import pathlib
import re

import numpy as np

from ... import sim
from ... import stress as overstress
from ...configuration import Corner
from .. import chains, footprint, results
from ..deck import ROOT, Run, simulate
from .area import mim_plates
from .common import STACK, ReportError, environment, from_results, header, table
from .inputs import pick

WELLS = (("MN3", "t4", "g3"), ("MN2", "t2", "g2"))  # device, p-well, ring; MN1's ring is its own well, X
TAPS = ("t5", "t4", "t3", "t2", "t1")


# STRESS STATES AND WELLS
def stack_runs(spec, where):
    """The raw files of the stack's stress runs; every run that runs.txt records must have left one."""
    folder = pathlib.Path(spec) / f"stress_{STACK}" / where
    record = folder / "runs.txt"
    if not record.is_file():
        raise ReportError(f"no stress runs of {STACK} in {folder}")
    stems = [line.split()[0] for line in record.read_text().splitlines() if line.startswith("stress_")]
    if not stems:
        raise ReportError(f"{record} records no stress run")
    raws = [folder / f"{stem}.raw" for stem in stems]
    if missing := [raw.name for raw in raws if not raw.is_file()]:
        raise ReportError(f"stress run {missing[0].removesuffix('.raw')} of {STACK} left no {missing[0]} in {folder}")
    return folder, sorted(raws)


def state_name(stem):
    """A stress run's state as the tables give it: the toggling at the corner's target rate is toggle_target."""
    return re.sub(r"toggle_(\d+)", lambda m: m[0] if m[1] == "500" else "toggle_target", stem.removeprefix("stress_"))


def stack_states(spec, where):
    """(run, worst sg13_lv pair text) for each stress run of the three-high stack, and the wells' excursions."""
    folder, raws = stack_runs(spec, where)
    netlist = (folder / "cells.spice").read_text()
    states, wells = [], {name: (-1e9, "") for name, _, _ in WELLS}
    for raw in raws:
        report = overstress.check(netlist, [raw], top=[f"xdut pad y vdd vss {STACK}"])
        worst = report.lv
        state = state_name(raw.stem)
        states.append((state, f"{device_name(worst.device.name.split('.')[-1], netlist)} {worst.pair}", f"{worst.value:.3f}"))
        for plot in sim.read_raw(raw):
            columns = plot.voltages()
            for name, well, ring in WELLS:
                well_v = plot.values[:, columns[f"xdut.{well}"]]
                ring_v = plot.values[:, columns[ring if ring == "vdd" else f"xdut.{ring}"]]
                excursion = float(np.max(well_v - ring_v))
                if excursion > wells[name][0]:
                    wells[name] = (excursion, state)
    return states, wells


def device_name(instance, simulated):
    """A device's schematic name: the instance without its X, or for an extracted instance the schematic device
    on the same nodes, else the instance itself."""
    if not re.fullmatch(r"x\d+", instance, re.I):
        return instance[1:].upper()
    named = from_results(results.extracted_name, instance, simulated, (ROOT / "cells" / f"{STACK}.cdl").read_text())
    return named.split(" (")[0] if " (" in named else instance.upper()


# DIVIDER VOLTAGES
def divider_voltages(folder, corner):
    """Node voltages of the paper's three diode-connected sg13_lv PMOS (1 by 0.13 um) on 3.3 V."""
    nodes = ["top", "n2", "n1", "0"]
    lines = [f"* bltol divider at {corner.name}: the paper's three diode-connected PMOS on 3.3 V", *header(corner), "vtop top 0 3.3"]
    for k, (upper, lower) in enumerate(zip(nodes[:-1], nodes[1:])):
        lines.append(f"xd{k} {lower} {lower} {upper} {upper} sg13_lv_pmos w=1u l=0.13u ng=1")
    lines += [".control", "op", *(f"print v({node})" for node in nodes[1:-1]), "quit", ".endc", ".end", ""]
    stem = f"divider_paper_{corner.name}"
    log = sim.run("\n".join(lines), folder, stem)
    return {node: sim.read_values(log, [f"v({node})"])[f"v({node})"] for node in nodes[1:-1]}



def cell_taps(folder, corner):
    """The taps of rx3v_stk3_1's own divider at the DC operating point with PAD at 3.3 V and VDD on."""
    env = environment(folder, STACK, corner, 3.3)
    log = simulate(env, Run(f"taps_{corner.name}", 3.3, corner.vdd, ["op", *(f"print v(xdut.{tap})" for tap in TAPS)]), log=True)
    return {tap: sim.read_values(log, [f"v(xdut.{tap})"])[f"v(xdut.{tap})"] for tap in TAPS}


# SECTIONS
def stack_sections(rows, spec, folder, netlist):
    lines = ["## Three-high stack", "",
             f"The stress runs of rx3v_stk3_1 on its {netlist} netlist, one row each, with the worst pair of any sg13_lv "
             "device in that run at each corner and temperature. The run names give the state: a DC state, a run from a "
             "DC start with PAD low (24 cycles at the target rate, then 6 cycles after each of 1, 10 and 100 us of PAD "
             "held low), the same from PAD high with 6 cycles first, or 24 cycles at 500 MHz, each with VDD on or at 0 V.", ""]
    wheres = [f"{corner}_temp_{temp}" for corner in ("tt", "ss") for temp in (-40, 25, 125)]
    states = {where: stack_states(spec, where) for where in wheres}
    names = [state for state, _, _ in states[wheres[0]][0]]
    body = []
    for index, name in enumerate(names):
        cells = []
        for where in wheres:
            if len(states[where][0]) != len(names) or states[where][0][index][0] != name:
                raise ReportError(f"the stress runs of {STACK} differ between corners at {name}")
            _, device, value = states[where][0][index]
            cells.append(f"{value} ({device})")
        body.append((name, *cells))
    lines += table(("run", *[where.replace("_temp_", " ") + " C" for where in wheres]), body)
    lines += ["Each isolated p-well's highest excursion above its ring, over all of those runs (a positive figure "
              "forward-biases the well's junction to its ring):", ""]
    lines += table(("device", "well, ring", *[where.replace("_temp_", " ") + " C" for where in wheres]),
                   [(name, f"{well.upper()}, {ring.upper()}", *[f"{states[where][1][name][0]:+.3f} V" for where in wheres])
                    for name, well, ring in WELLS])
    headroom = [(corner, temp, pick(rows, STACK + "_headroom", f"{corner} temp={temp}")) for corner in ("tt", "ss") for temp in (-40, 125)]
    lines += [f"The headroom bench cuts the restorer from a copy of the {netlist} netlist, takes X's DC level with PAD at "
              "3.3 V, and subtracts the first inverter's trip point (its input where its output equals it). The margin is "
              + ", ".join(f"{value:.0f} mV at {corner} {temp} C" for corner, temp, value in headroom) + ", against at least 100 mV.", ""]

    rows_out = []
    for name, process, vdd, temp in (("tt", "tt", 1.2, 25), ("ss", "ss", 1.08, 125)):
        corner = Corner(name, process, vdd, temp)
        paper, ours = divider_voltages(folder, corner), cell_taps(folder, corner)
        rows_out.append((f"{name}, {temp} C", f"{paper['n2']:.2f} and {paper['n1']:.2f}",
                         ", ".join(f"{ours[tap]:.2f}" for tap in TAPS)))
    lines += ["## Divider voltages", "",
              "The paper's divider (section \"III. 3xVDD-Tolerant ESD Clamp Circuit\", Fig. 3) puts 2.2 V and 1.1 V on its two "
              "nodes with three diode-connected PMOS on a 3.3 V bus. The same arrangement with the kit's models (sg13_lv_pmos, "
              "1 by 0.13 um, n-well on source, DC operating point) and the taps of rx3v_stk3_1's own split divider (its "
              "schematic with PAD at 3.3 V and VDD on, where MN3 also feeds T4) give the node voltages below, from the top. "
              "They are compared here and never used as pass marks.", ""]
    lines += table(("corner", "paper's arrangement (V)", "ours, T5 to T1 (V)"), rows_out)
    return lines


# CHAINS AND FOOTPRINT
def chain_section(path=chains.TABLE, flow_home=None):
    """The chains of rx3v_stk3_1 tried for its final size, from the committed chain table."""
    rows = chains.read_table(path)
    sizing = ("final_estimate", "final_estimate_t4_5f", "final_estimate_t4_10f", "final_estimate_5f")
    for name in sizing:
        if not rows.get(name, {}).get("worst_pair_v") or not rows[name].get("stack_worst_v"):
            raise ReportError(f"{path}: no worst pair for chain {name}")
    lines = ["## Chains of the three-high stack", "",
             f"Every chain tried for rx3v_stk3_1's final size ran through the stress, rate and current benches on its "
             f"schematic, one `signoff sim` run for each chain, made by `{chains.GENERATOR}` (each command is in "
             f"`{path.relative_to(ROOT)}`). Each chain is the committed schematic with the changes named. The chains "
             "marked estimate carry each capacitor's plate parasitics and an estimate of the wiring on every inner node, "
             "to VSS: a bottom plate's Metal5 at the kit's extraction coefficients (7.136 aF/um2 and 27.527 aF/um, with "
             "MIM.c of enclosure), 0.5 fF for a top plate's via stack, 4 fF of wiring on T4 and T2 and 2 fF on every other "
             "node. The worst pair is over all six stress points (tt and ss at -40 C, 25 C and 125 C), rates are in MHz "
             "and the distortion is at 500 MHz, signed.", ""]
    body = []
    for chain in chains.CHAINS:
        row = rows.get(chain.name)
        if row is None:
            continue
        body.append((row["chain"], row["about"], row["mim_um2"], row["pad_ua_tt"] and f"{float(row['pad_ua_tt']):.3g}",
                     row["worst_pair_v"], row["where"], row["stack_worst_v"], row["stack_where"],
                     *(row[key] and f"{float(row[key]):.0f}" for key in
                                                          ("rate_tt", "rate_ss_125", "rate_ss_-40")),
                     *(row[key] and f"{float(row[key]):+.1f}%" for key in ("dcd_tt", "dcd_ss")),
                     "/".join(row[key] and f"{float(row[key]):.0f}" for key in ("missed_tt", "missed_ss")).strip("/"),
                     row["failed_runs"]))
    lines += table(("chain", "change", "MIM (um2)", "PAD current tt (uA)", "worst pair (V)", "where",
                    "stack's worst pair (V)", "where", "rate tt",
                    "rate ss 125 C", "rate ss -40 C", "distortion tt", "distortion ss", "missed after idle tt/ss",
                    "failed bench points"), body)
    worst = {name: float(rows[name]["worst_pair_v"]) for name in sizing}
    stack = {name: float(rows[name]["stack_worst_v"]) for name in sizing}
    slope = (stack["final_estimate_t4_10f"] - stack["final_estimate"]) / 10 * 1000
    lines += [f"With the estimate the committed chain's worst pair is {worst['final_estimate']:.4f} V "
              f"({rows['final_estimate']['where']}), and the stack's own (MN3, MN2 and MN1) is "
              f"{stack['final_estimate']:.4f} V. With 5 fF more on T4 the stack's worst pair is "
              f"{stack['final_estimate_t4_5f']:.4f} V and with 10 fF more {stack['final_estimate_t4_10f']:.4f} V, so its "
              f"sensitivity to added T4 capacitance is {slope:+.2f} mV per fF over the first 10 fF. With 5 fF more on T4 "
              f"and on T2 the worst pair is {worst['final_estimate_5f']:.4f} V and the stack's {stack['final_estimate_5f']:.4f} V, "
              "against 1.32 V. With equal capacitors T4 loses part of its share of each PAD edge to its parasitics, and "
              "the split divider with 300 fF and with 450 fF across each device fails once the estimate is added. With C5 "
              "at 700 fF, T4 follows an edge at about the share that the divider gives it at DC, so added capacitance on "
              "T4 no longer sets the worst pair. T4 carries 1000 fF of MIM (C5 and C4).", ""]
    lines += distortion_sentences(rows, path)
    if "final_g2_x_100f" in rows:
        lines += [g2_x_sentence(rows["final_g2_x_100f"], path), ""]
    flow_home = flow_home or os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    areas = [w * l for w, l in mim_plates(STACK)[0]]
    found = footprint.footprints(areas, flow_home)
    lines += [f"The committed chain holds {sum(areas):.0f} um2 of MIM in {len(areas)} capacitors. Its footprint, from the "
              "rule table and the TopMetal1 stripes of the platform's pdn.tcl, in each form considered (design review, "
              "finding 19):", ""]
    lines += table(("form", "rows", "width (um)", "height (um)", "TopMetal1 stripes crossed"),
                   [(form, count, f"{width:.1f}", f"{height:.2f}", crossed) for form, count, width, height, crossed in found])
    column = next(entry for entry in found if entry[4] == 0)
    wide = [f"{count}-row form ({width:.0f} um)" for form, count, width, _, crossed in found if crossed]
    lines += [f"The column between two stripes is the form chosen, {column[1]} rows tall. It leaves the block's power "
              "grid whole, so no instance needs a blockage or a supply-drop study, and it fits the routed block's 130 um "
              f"core, which the {' and the '.join(wide)} do not. The devices lie under the MIM. The block places the "
              "cell fixed in a gap between stripes, as it places rx3v_hv_1.", ""]
    return lines


def number_of(row, key, path):
    try:
        return float(row[key])
    except (KeyError, ValueError):
        raise ReportError(f"{path}: chain {row.get('chain')} has no {key}") from None


def figures(row, path):
    return (f"{number_of(row, 'dcd_tt', path):+.1f}% at tt, {number_of(row, 'rate_ss_-40', path):.0f} MHz at ss -40 C "
            f"and a worst pair of {number_of(row, 'worst_pair_v', path):.3f} V")


def distortion_sentences(rows, path):
    """The distortion's sign over every chain, the first inverter's skew against the committed chain, and the least
    distortion of a chain inside the window, each from the table."""
    signed = [number_of(row, key, path) for row in rows.values() for key in ("dcd_tt", "dcd_ss") if row.get(key)]
    if not signed:
        raise ReportError(f"{path}: no chain has a distortion")
    text = ("The distortion is positive in every chain, so Y's high time is the longer, because X falls late. "
            if min(signed) > 0 else "The distortion is not of one sign over the chains. ")
    text += ("On each rising edge MN2's gate capacitance and the 12.5 fF from T3 lift G2 above VDD, MN2 follows it and "
             "lifts T2 above its DC level in the high state, and on the falling edge T2 must come down below X less a "
             "threshold before MN1 starts to discharge X.")
    skew = [rows[name] for name in ("final_first_inverter_1p6", "final_first_inverter_2") if name in rows]
    if "committed" in rows and skew:
        text += (" A first inverter with a higher trip point gives " + "; ".join(f"{row['chain']} {figures(row, path)}"
                                                                           for row in skew)
                 + f", where the committed chain gives {figures(rows['committed'], path)} on its schematic.")
    inside = [(abs(number_of(row, key, path)), row["chain"]) for row in rows.values() for key in ("dcd_tt", "dcd_ss")
              if row.get(key) and row.get("worst_pair_v") and number_of(row, "worst_pair_v", path) <= overstress.LV_LIMIT_V]
    if inside:
        least, name = min(inside)
        text += f" The least distortion of a chain that stays inside 1.32 V is {least:.1f}% ({name}), against 10%."
    return [text, ""]


def g2_x_sentence(row, path):
    failed = re.fullmatch(r"(\d+)(?: \((\d+) with Timestep too small\))?", row["failed_runs"])
    if not failed:
        raise ReportError(f"{path}: failed bench points of final_g2_x_100f unreadable: {row['failed_runs']!r}")
    head = f"The chain final_g2_x_100f, with 100 fF from G2 to VSS and 100 fF from T2 to X, "
    worst = f"{number_of(row, 'worst_pair_v', path):.3f} V ({row['where']})"
    if failed[1] == "0":
        return (head + f"completes every bench point with the wells' linear copy, and its worst pair is {worst}. In "
                "the table before it was made again on the drawn cell's schematic, where the chains ran with the kit's "
                "isolbox, four of its six stress points stopped with \"Timestep too small\" in a forward-biased well junction (design review, rows 33 and 60).")
    return (head + f"has {failed[1]} failed bench points, {failed[2] or 0} of them stopped by \"Timestep too small\", and "
            f"its worst pair is {worst}. With VDD at 0 V nothing holds X or G2, the capacitors push MN1's and MN2's "
            "isolated p-wells above their rings, and ngspice stalls in the forward-biased well junction (design review, "
            "row 33).")
