import argparse
import json
import pathlib
import re
import sys

from .configuration import SetupError
from .sim import merge_parallel

PLANNED = ("grtap_1", "grinv_2", "rx3v_hv_1", "rx3v_stk2_1", "rx3v_stk3_1",
           "rx3v_hv_4", "rx3v_stk2_4", "rx3v_stk3_4", "grbuf_4", "grnand2_1")
CELL_CHECKS = ("drc", "abutment", "lvs", "pex", "lef", "logic", "liberty", "arcs")
SHARED_CHECKS = ("lock", "original", "rebuilt", "goals")
BENCHES = ("rate", "stress", "idle", "headroom", "current", "history", "tap")
FAULT_RERUNS = "fault re-runs"
CORES = 2
LIMITS_S = (3300, 3600)

# PROJECTION
# Each factor is a stated allowance where the cell is not drawn yet; the model reproduces today's run exactly.
BLOCK_GROWTH = 1.5  # six more cell types in the block's lanes, on the same flow start-up
PYTEST_GROWTH = 1.5  # layout and view tests for six more cells
DRIVE_FACTOR = 1.2  # a _4 receiver merges its 4x output fingers into the same instances, with a 40 fF load
PARASITIC_ALLOWANCE = 1.2  # the tt rate bench took 1.10 and 1.00 times as long extracted as on the schematics of rx3v_hv_1 and rx3v_stk2_1
TWO_STAGES = 2  # grbuf_4 has two inverters where grinv_2 has one
NAND_INPUTS = 2  # grnand2_1 characterises two inputs where grinv_2 has one
STACK = "rx3v_stk3_1"  # costed from its schematic until it is drawn
STACK_NEIGHBOUR = "rx3v_stk2_1"  # the drawn receiver whose characterisation it scales
DERIVED = {  # cell: (cell it costs as, factor on its characterisation and benches)
    "rx3v_hv_4": ("rx3v_hv_1", DRIVE_FACTOR), "rx3v_stk2_4": ("rx3v_stk2_1", DRIVE_FACTOR),
    "rx3v_stk3_4": (STACK, DRIVE_FACTOR), "grbuf_4": ("grinv_2", TWO_STAGES), "grnand2_1": ("grinv_2", NAND_INPUTS)}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

KINDS = (  # new and old run names
    ("rate step", r"rate_\d+"),
    ("distortion", r"dcd_\d+"),
    ("stress DC state", r"stress_dc_(low|high)_vdd_(on|off)"),
    ("stress first edge and holds", r"stress_(low|high)_vdd_(on|off)|stress_hold_(low|high)_\d+us_vdd_(on|off)"),
    ("stress toggling", r"stress_toggle_\d+_vdd_(on|off)"),
    ("idle DC starts and holds", r"idle_(low|high)|idle_dc_start_low|idle_hold_(low|high)_\d+us"),
    ("idle after toggling", r"idle_low_after_toggling|idle_after_toggling"),
    ("headroom", r"headroom_(level|trip)"),
    ("PAD current", r"current_vdd_(on|off)"),
    ("delay after a hold", r"history_(rise|fall)_(dc|\d+ns)"),
    ("tie cell leakage", r"leakage"),
)
LOG_FORMS = (  # name, how its line starts, the whole line
    ("ci_stage", r"ci stage\b", r"ci stage ([\w.-]+): (\d+) s"),
    ("ci_total", r"ci total\b", r"ci total: (\d+) s"),
    ("stage", r"stage\b", r"stage ([\w.-]+): (\d+) s"),
    ("characterise_all", r"characterise:", r"characterise: (\d+(?:\.\d+)?) s in all"),
    ("characterise", r"characterise\b", r"characterise (\w+) (\w+): (\d+(?:\.\d+)?) s on (\d+) workers?"),
    ("check", r"(PASS|FAIL|OPEN|ERROR) ", r"(PASS|FAIL|OPEN|ERROR) +(\w+) +(\d+) of (\d+) items passed, (\d+) s"),
    ("verdict", r"SIGNOFF\b", r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR) .+"),
)


class BudgetError(RuntimeError):
    pass


# INPUTS
def read_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BudgetError(f"no log at {path}")
    log = {"ci_stage": [], "stage": [], "characterise": {}, "check": {}}
    for number, line in enumerate(map(str.rstrip, path.read_text(errors="replace").splitlines()), 1):
        if not (form := next((form for form in LOG_FORMS if re.match(form[1], line)), None)):
            continue
        if not (found := re.fullmatch(form[2], line)):
            raise BudgetError(f"{path}:{number}: garbled {form[0].replace('_', ' ')} line: {line!r}")
        name, fields = form[0], found.groups()
        if name in ("ci_stage", "stage"):
            log[name].append((fields[0], int(fields[1])))
        elif name == "check":
            log[name][fields[1]] = int(fields[4])
        elif name == "characterise":
            if fields[0] not in PLANNED or fields[:2] in log[name]:
                raise BudgetError(f"{path}:{number}: {fields[0]} is no cell of the plan, or is characterised twice at {fields[1]}")
            log[name][fields[:2]] = float(fields[2])
        elif name in log:
            raise BudgetError(f"{path}:{number}: a second {name.replace('_', ' ')} line")
        else:
            log[name] = float(fields[0]) if name != "verdict" else fields[0]
    if missing := [name for name in ("characterise_all", "ci_total", "verdict") if name not in log]:
        raise BudgetError(f"{path} has no {missing[0].replace('_', ' ')} line, so the run is not over")
    return log


def read_report(folder, log):
    path = pathlib.Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        checks = {name: float(check["seconds"]) for name, check in report["checks"].items()}
        items = {name: [(item["name"], item["status"]) for item in check["items"]] for name, check in report["checks"].items()}
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BudgetError(f"cannot read {path}: {error!r}") from error
    if verdict != log["verdict"]:
        raise BudgetError(f"{path} says {verdict} and the log {log['verdict']}, so they are of two runs")
    for name, seconds in log["check"].items():
        if name not in checks or abs(checks[name] - seconds) > 0.5:
            raise BudgetError(f"the log's {name} took {seconds} s and {path} says {checks.get(name)}, so they are of two runs")
    if missing := [name for name in CELL_CHECKS + SHARED_CHECKS + ("routed", "faults") if name not in checks]:
        raise BudgetError(f"{path} has no check {', '.join(missing)}")
    return checks, items


def read_runs(path):
    runs = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        try:
            stem, points, seconds = line.split()
            points, seconds = 0 if points == "None" else int(points), float(seconds)
            if points < 0 or not seconds >= 0:
                raise ValueError
        except ValueError:
            raise BudgetError(f"{path}:{number}: not STEM POINTS SECONDS: {line!r}") from None
        if (kind := next((kind for kind, pattern in KINDS if re.fullmatch(pattern, stem)), None)) is None:
            raise BudgetError(f"{path}:{number}: unknown run {stem}")
        runs.append((kind, points, seconds))
    if not runs:
        raise BudgetError(f"{path} records no run")
    return runs


def bench_runs(folder):
    """Rows (cell, bench, kind, points, seconds) from spec/BENCH/WHERE/runs.txt, and the faults' own spec folders."""
    if missing := [name for name in ("spec", "faults") if not (folder / name).is_dir()]:
        raise BudgetError(f"no {' or '.join(missing)} folder in {folder}")
    rows = []
    for spec in [folder / "spec"] + sorted((folder / "faults").glob("*/run/spec")):
        fault = spec != folder / "spec"
        for bench_folder in sorted(path for path in spec.iterdir() if path.is_dir()):
            bench, _, cell = bench_folder.name.partition("_")
            corners = sorted(path for path in bench_folder.iterdir() if path.is_dir())
            if bench not in BENCHES or cell not in PLANNED or not corners:
                raise BudgetError(f"{bench_folder} is no receiver bench, nor the tie cell's, with corner folders")
            for corner in corners:
                if not (corner / "runs.txt").is_file():
                    raise BudgetError(f"{corner} has no runs.txt")
                rows += [(cell, FAULT_RERUNS if fault else bench, FAULT_RERUNS if fault else kind, points, seconds)
                         for kind, points, seconds in read_runs(corner / "runs.txt")]
    return rows


def mos_count(path):
    """MOS instances of a netlist once parallel fingers are merged; device evaluation is most of ngspice's time."""
    try:
        text = merge_parallel(pathlib.Path(path).read_text())
    except (OSError, SetupError) as error:
        raise BudgetError(f"cannot count the instances of {path}: {error}") from error
    count = sum(1 for line in text.splitlines() if len(line.split()) > 5 and line.split()[5].lower() in MOS_MODELS)
    if not count:
        raise BudgetError(f"{path} holds no MOS instance")
    return count


def extraction_ratio(folder, schematics, items):
    """MOS instances of the extracted receivers' netlists over their schematics', parallel fingers merged."""
    drawn = [cell for cell in PLANNED if cell.startswith("rx3v_") and (cell, "pass") in items["pex"]]
    if not drawn:
        raise BudgetError("pex passed no receiver, so no extracted netlist can be compared with its schematic")
    extracted = sum(mos_count(folder / "netlists" / f"{cell}.spice") for cell in drawn)
    return extracted / sum(mos_count(pathlib.Path(schematics) / f"{cell}.cdl") for cell in drawn), drawn


# COSTS
def signoff_parts(log, checks, rows):
    """Sign-off's core-seconds less the benches' ngspice seconds, split into a part a cell and a part an abutting pair."""
    stages = dict(log["stage"])
    if "signoff" not in stages:
        raise BudgetError("the log has no stage signoff")
    benches = sum(row[4] for row in rows)
    other = CORES * stages["signoff"] - benches
    if other < 0:
        raise BudgetError(f"the benches took {benches:.0f} ngspice seconds, more than sign-off's {stages['signoff']} s on {CORES} cores")
    timed = sum(seconds for name, seconds in checks.items() if name not in ("spec", "faults"))
    if not timed:
        raise BudgetError("report.json times none of sign-off's own checks")
    return other, checks["abutment"] / timed


def cell_costs(log, items, rows):
    """{cell: {part: seconds}} of the measured run, and the cells that drc judged."""
    drawn = [cell for cell in PLANNED if any(item.split("/")[0] == cell and status != "error" for item, status in items["drc"])]
    if not drawn:
        raise BudgetError("drc judged no cell of the plan")
    cells = set(drawn) | {cell for cell, _ in log["characterise"]} | {row[0] for row in rows}
    return {cell: {"characterise": sum(s for (name, _), s in log["characterise"].items() if name == cell),
                   "benches": sum(row[4] for row in rows if row[0] == cell and row[1] != FAULT_RERUNS) / CORES,
                   FAULT_RERUNS: sum(row[4] for row in rows if row[0] == cell and row[1] == FAULT_RERUNS) / CORES}
            for cell in sorted(cells, key=PLANNED.index)}, drawn


def pairs(count):
    return count * (count + 1) // 2


def fixed_parts(log, drawn, growth, cells):
    """(part, basis, seconds) of CI outside sign-off and characterisation; per-cell stages scale with the cells."""
    stages, ci = {}, dict(log["ci_stage"])
    for name, seconds in log["stage"]:
        stages[name] = stages.get(name, 0) + seconds
    named = ("test", "rule-table", "ringcheck", "block", "signoff", "lib")
    if missing := [name for name in named if name not in stages] + ["venv"] * ("venv" not in ci):
        raise BudgetError(f"the log has no stage {', '.join(missing)}")
    scale = cells / len(drawn)
    layout = sum(stages.get(name, 0) for name in ("gds", "views", "extract"))
    rest = log["ci_total"] - sum(stages.values())
    grown = growth if cells > len(drawn) else 1.0
    pytest_growth = PYTEST_GROWTH if cells > len(drawn) else 1.0
    return [("venv", "the log", ci["venv"]), ("pytest", f"the log, times {pytest_growth:g}", pytest_growth * stages["test"]),
            ("rule table", "the log", stages["rule-table"]),
            ("ring rule, GDS, views and extraction", f"the log, times {scale:g}", scale * (stages["ringcheck"] + layout)),
            ("Liberty outside the characteriser", "the log", stages["lib"] - log["characterise_all"]),
            ("routed block", f"the log, times {grown:g}", grown * stages["block"]),
            ("make itself and the diode models", "the log", rest)]


def projection(costs, drawn, ratio, other, abutment_share, plain_fault):
    """{cell: (basis, characterise, bench and fault ngspice seconds on one core)} and sign-off's shared core-seconds."""
    if missing := [cell for cell in PLANNED if cell not in costs and cell not in DERIVED]:
        raise BudgetError(f"no measured cost of {', '.join(missing)}")
    found = {cell: ("measured", part["characterise"], CORES * (part["benches"] + part[FAULT_RERUNS])) for cell, part in costs.items()}
    estimated = STACK not in drawn  # costed from its schematic benches until it is drawn
    heavier = ratio * PARASITIC_ALLOWANCE if estimated else 1.0
    if estimated:
        stack, neighbour = costs[STACK], costs[STACK_NEIGHBOUR]
        found[STACK] = (f"characterisation as {STACK_NEIGHBOUR}; benches and faults as on its schematic, times {ratio:.2f} "
                        f"(extracted MOS instances over schematic ones) and {PARASITIC_ALLOWANCE:g}, and an isolation-ring fault",
                        neighbour["characterise"], CORES * heavier * (stack["benches"] + stack[FAULT_RERUNS]) + CORES * plain_fault)
    for cell, (base, factor) in DERIVED.items():
        basis, characterise, simulated = found[base]
        faults = CORES * costs[base][FAULT_RERUNS] * (heavier if base == STACK else 1.0) if base in costs else 0.0
        own = simulated - faults - (CORES * plain_fault if base == STACK and estimated else 0.0)
        found[cell] = (f"as {base} without its faults, times {factor:g}", characterise * factor, own * factor)
    per_cell, per_pair = other * (1 - abutment_share) / len(drawn), other * abutment_share / pairs(len(drawn))
    return found, per_cell, per_pair


# OUTPUT
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(field) for field in row) + " |" for row in rows])


def work(rows, key, order):
    """Runs, points, ngspice seconds and share of each group, in the given order."""
    total, found = sum(row[4] for row in rows), []
    for name in order:
        if chosen := [row for row in rows if key(row) == name]:
            seconds = sum(row[4] for row in chosen)
            found.append((*name, len(chosen), sum(row[3] for row in chosen), f"{seconds:.0f}", f"{100 * seconds / total:.1f}%"))
    return found


def budget(log_path, folder, commit=None, schematics=None):
    folder = pathlib.Path(folder)
    log = read_log(log_path)
    checks, items = read_report(folder, log)
    rows = bench_runs(folder)
    ratio, drawn_receivers = extraction_ratio(folder, schematics or folder.resolve().parents[2] / "cells", items)
    costs, drawn = cell_costs(log, items, rows)
    if not items["faults"]:
        raise BudgetError("report.json lists no planted fault")
    other, abutment_share = signoff_parts(log, checks, rows)
    plain_fault = (checks["faults"] - sum(row[4] for row in rows if row[1] == FAULT_RERUNS) / CORES) / len(items["faults"])
    found, per_cell, per_pair = projection(costs, drawn, ratio, other, abutment_share, plain_fault)
    ci = sum(s for _, s in log["ci_stage"])
    run = f"one two-core CI run of {f'commit {commit}' if commit else 'an unnamed commit'}"

    def total(parts, count, growth):
        fixed = fixed_parts(log, drawn, growth, count)
        shared = (per_cell * count + per_pair * pairs(count)) / CORES
        return fixed, sum(c + s / CORES for _, c, s in parts) + shared + sum(s for _, _, s in fixed)

    measured = [("", part["characterise"], CORES * (part["benches"] + part[FAULT_RERUNS])) for part in costs.values()]
    _, today = total(measured, len(drawn), 1.0)
    fixed, projected = total([found[cell] for cell in PLANNED], len(PLANNED), BLOCK_GROWTH)
    stages = [(name, s) for name, s in log["ci_stage"] if name != "test"]
    stages += [({"test": "pytest"}.get(name, f"make {name}"), s) for name, s in log["stage"]]
    stages += [("make itself and the diode models", f"{log['ci_total'] - sum(s for _, s in log['stage']):.0f}"),
               ("make test (ci total)", f"{log['ci_total']:.0f}"), ("**CI, every ci stage**", f"**{ci}**")]
    limits = ", ".join(f"{projected / limit:.0%} of {limit / 60:.0f} min ({limit} s)" for limit in LIMITS_S)
    per_cell_rows = [(cell, f"{part['characterise']:.0f}", f"{per_cell / CORES:.0f}" if cell in drawn else "0",
                 f"{part['benches']:.0f}", f"{part[FAULT_RERUNS]:.0f}") for cell, part in costs.items()]
    body = [(cell, basis, f"{characterise:.0f}", f"{per_cell / CORES:.0f}", f"{simulated / CORES:.0f}",
             f"{characterise + (per_cell + simulated) / CORES:.0f}") for cell, (basis, characterise, simulated) in found.items()
            if cell in PLANNED]
    body += [("abutment", f"{pairs(len(PLANNED))} pairs of cells, as today's {pairs(len(drawn))}", "", "", "",
              f"{per_pair * pairs(len(PLANNED)) / CORES:.0f}")]
    body += [(name, basis, "", "", "", f"{s:.0f}") for name, basis, s in fixed]
    body += [("**total**", limits, "", "", "", f"**{projected:.0f}**")]
    return "\n\n".join([
        f"Where the time of {run} goes; sign-off's verdict was {log['verdict']}.",
        table(("stage", "seconds"), stages),
        f"Bench work by kind in {run}, summed over cells and corners.",
        table(("kind", "runs", "points", "ngspice s", "share"),
              work(rows, lambda row: (row[2],), [(kind,) for kind, _ in KINDS] + [(FAULT_RERUNS,)])),
        table(("cell", "bench", "runs", "points", "ngspice s", "share"),
              work(rows, lambda row: row[:2], [(cell, bench) for cell in PLANNED for bench in BENCHES + (FAULT_RERUNS,)])),
        "Sign-off runs benches side by side, so on two cores their wall time is about half the ngspice seconds.",
        f"Cost of each cell in seconds of the two-core wall clock, in {run}.",
        table(("cell", "characterise", "sign-off's own checks", "benches", FAULT_RERUNS), per_cell_rows),
        f"Characterisation is both corners on {CORES} workers. Sign-off's own checks are its core-seconds less the "
        f"benches' ngspice seconds, {other:.0f} s on {CORES} cores, split evenly over the {len(drawn)} drawn cells, with "
        f"abutment's share ({abutment_share:.0%} of the checks' times) over the {pairs(len(drawn))} pairs of them. Benches "
        f"and fault re-runs are ngspice seconds divided by {CORES}. Costed this way, today's run comes to {today:.0f} s "
        f"against the {ci} s it took.",
        f"Projection of the ten-cell library on two cores, from {run}.",
        table(("part", "basis", "characterise", "own checks", "benches and faults", "seconds"), body),
        f"The merged extracted netlists of {', '.join(drawn_receivers)} hold {ratio:.2f} times the MOS instances of "
        f"their schematics.",
    ]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bltol.budget")
    parser.add_argument("log", help="the output of one .ci/run")
    parser.add_argument("signoff", help="that run's sign-off folder, build/signoff/bltol")
    parser.add_argument("--commit", help="the commit that the run tested")
    parser.add_argument("--cells", help="the schematics, CELL.cdl (default: cells/ of the project that holds SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(budget(args.log, args.signoff, args.commit, args.cells))
    except BudgetError as error:
        sys.exit(f"budget: {error}")


if __name__ == "__main__":
    main()
