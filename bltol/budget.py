import argparse
import json
import pathlib
import re
import sys

from .characterise.setup import SetupError
from .sim import merge_parallel

PLANNED = ("grtap_1", "grinv_2", "rx3v_hv_1", "rx3v_stk2_1", "rx3v_stk3_1",
           "rx3v_hv_4", "rx3v_stk2_4", "rx3v_stk3_4", "grbuf_4", "grnand2_1")
CELL_CHECKS = ("drc", "abutment", "lvs", "pex", "lef", "logic", "liberty", "arcs")
SIMULATED = ("characterise", "logic", "arcs")
SHARED_CHECKS = ("lock", "original", "rebuilt", "goals")
BENCHES = ("rate", "stress", "idle", "headroom")
UNTIMED_BENCHES = ("tap",)  # the tie cell's bench keeps no runs.txt
FAULT_RERUNS = "fault re-runs"
FAULT_PARTS = (FAULT_RERUNS, "ring fault")  # a _4 cell plants no fault of its own
CORES = 2
LIMITS_S = (3300, 3600)

# PROJECTION
BLOCK_GROWTH = 1.5  # six more cell types in the block's lanes, on the same flow start-up
DRIVE_FACTOR = 2.0  # a _4 receiver has four times the output fingers on the same pad-side front end
NAND_INPUTS = 2  # grnand2_1 characterises, models and times two inputs where grinv_2 has one
STACK = "rx3v_stk3_1"  # a schematic today; its benches grow by the measured extraction ratio
STACK_NEIGHBOUR = "rx3v_stk2_1"  # the drawn receiver whose checks and characterisation it costs as
DERIVED = {  # cell: (cell it costs as, factor on every part, further factor on simulated parts)
    "rx3v_hv_4": ("rx3v_hv_1", DRIVE_FACTOR, 1.0), "rx3v_stk2_4": ("rx3v_stk2_1", DRIVE_FACTOR, 1.0),
    "rx3v_stk3_4": (STACK, DRIVE_FACTOR, 1.0), "grbuf_4": ("grinv_2", 1.0, 1.0), "grnand2_1": ("grinv_2", 1.0, NAND_INPUTS)}

KINDS = (  # new and old run names
    ("rate step", r"rate_\d+"),
    ("distortion", r"dcd_\d+"),
    ("stress DC state", r"stress_dc_(low|high)_vdd_(on|off)"),
    ("stress first edge and holds", r"stress_(low|high)_vdd_(on|off)|stress_hold_(low|high)_\d+us_vdd_(on|off)"),
    ("stress toggling", r"stress_toggle_\d+_vdd_(on|off)"),
    ("idle DC start", r"idle_dc_start_low"),
    ("idle after toggling", r"idle_low_after_toggling|idle_after_toggling"),
    ("idle holds", r"idle_high|idle_hold_(low|high)_\d+us"),
    ("headroom", r"headroom_(level|trip)"),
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
    """Rows (receiver, bench, kind, points, seconds) from spec/BENCH/WHERE/runs.txt, and the faults' own spec folders."""
    if missing := [name for name in ("spec", "faults") if not (folder / name).is_dir()]:
        raise BudgetError(f"no {' or '.join(missing)} folder in {folder}")
    rows, untimed = [], []
    for spec in [folder / "spec"] + sorted((folder / "faults").glob("*/run/spec")):
        fault = spec != folder / "spec"
        for bench_folder in sorted(path for path in spec.iterdir() if path.is_dir()):
            bench, _, cell = bench_folder.name.partition("_")
            corners = sorted(path for path in bench_folder.iterdir() if path.is_dir())
            if bench in UNTIMED_BENCHES:
                untimed.append(bench_folder.name)
            elif bench not in BENCHES or cell not in PLANNED or not corners:
                raise BudgetError(f"{bench_folder} is no receiver bench with corner folders")
            for corner in corners * (bench in BENCHES):
                if not (corner / "runs.txt").is_file():
                    raise BudgetError(f"{corner} has no runs.txt")
                rows += [(cell, FAULT_RERUNS if fault else bench, FAULT_RERUNS if fault else kind, points, seconds)
                         for kind, points, seconds in read_runs(corner / "runs.txt")]
    return rows, sorted(set(untimed))


def extraction_ratio(folder, schematics, items):
    """Instance lines of the extracted receivers' netlists over their schematics', parallel fingers merged."""
    drawn = [cell for cell in PLANNED if cell.startswith("rx3v_") and (cell, "pass") in items["pex"]]
    if not drawn:
        raise BudgetError("pex passed no receiver, so no extracted netlist can be compared with its schematic")
    counts = []
    for path in [folder / "netlists" / f"{cell}.spice" for cell in drawn] + [pathlib.Path(schematics) / f"{cell}.cdl" for cell in drawn]:
        try:
            counts.append(sum(1 for line in merge_parallel(path.read_text()).splitlines() if line[:1].isalpha()))
        except (OSError, SetupError) as error:
            raise BudgetError(f"cannot count the instances of {path}: {error}") from error
        if not counts[-1]:
            raise BudgetError(f"{path} holds no instance")
    return sum(counts[:len(drawn)]) / sum(counts[len(drawn):]), drawn


# COSTS
def cell_costs(log, checks, items, rows):
    """{cell: {part: seconds}}; each check is split evenly over the cells it judged, and abutment's rows name none."""
    judged = {name: [cell for cell in PLANNED if any(item.split("/")[0] == cell and status != "error" for item, status in items[name])]
              for name in CELL_CHECKS}
    if not judged["drc"]:
        raise BudgetError("drc judged no cell of the plan")
    fallback = [name for name in CELL_CHECKS if not judged[name]]
    judged |= {name: judged["drc"] for name in fallback}
    cells = set(sum(judged.values(), [])) | {cell for cell, _ in log["characterise"]} | {row[0] for row in rows}
    return {cell: {"characterise": sum(s for (name, _), s in log["characterise"].items() if name == cell),
                   **{name: checks[name] / len(judged[name]) * (cell in judged[name]) for name in CELL_CHECKS},
                   "benches": sum(row[4] for row in rows if row[0] == cell and row[1] != FAULT_RERUNS) / CORES,
                   FAULT_RERUNS: sum(row[4] for row in rows if row[0] == cell and row[1] == FAULT_RERUNS) / CORES}
            for cell in sorted(cells, key=PLANNED.index)}, fallback


def fixed_costs(log, checks, plain_faults, growth):
    stages, ci = {name: sum(s for n, s in log["stage"] if n == name) for name, _ in log["stage"]}, dict(log["ci_stage"])
    named = ("test", "rule-table", "ringcheck", "block", "signoff")
    if missing := [name for name in named if name not in stages] + ["venv"] * ("venv" not in ci):
        raise BudgetError(f"the log has no stage {', '.join(missing)}")
    return [
        ("venv", ci["venv"]), ("pytest", stages["test"]), ("rule table", stages["rule-table"]), ("ring rule", stages["ringcheck"]),
        ("other make stages and make itself", log["ci_total"] - sum(stages[name] for name in named) - log["characterise_all"]),
        (f"routed block and its check, times {growth:g}", growth * (stages["block"] + checks["routed"])),
        ("sign-off's shared checks", sum(checks[name] for name in SHARED_CHECKS)),
        ("planted faults, less their bench re-runs", plain_faults),
    ]


def projection(costs, rows, ratio, fault):
    """{cell: (basis, seconds)} for the planned library."""
    if missing := [cell for cell in PLANNED if cell not in costs and cell not in DERIVED]:
        raise BudgetError(f"no measured cost of {', '.join(missing)}")
    rate = {cell: sum(row[4] for row in rows if row[0] == cell and row[1] == "rate") for cell in (STACK, STACK_NEIGHBOUR)}
    if not all(rate.values()):
        raise BudgetError(f"{STACK} and {STACK_NEIGHBOUR} both need a rate bench")
    heavier = rate[STACK] * ratio / rate[STACK_NEIGHBOUR]
    parts = {cell: part for cell, part in costs.items() if cell != STACK}
    parts[STACK] = {name: part * (heavier if name in SIMULATED else 1.0) for name, part in costs[STACK_NEIGHBOUR].items()}
    parts[STACK] |= {part: ratio * costs[STACK][part] for part in ("benches", FAULT_RERUNS)} | {"ring fault": fault}
    basis = {cell: "measured" for cell in parts}
    basis[STACK] = f"as {STACK_NEIGHBOUR}, simulation times {heavier:.2f}; own benches and faults times {ratio:.2f}, and a ring fault"
    for cell, (base, factor, simulated) in DERIVED.items():
        parts[cell] = {name: part * factor * (simulated if name in SIMULATED else 1.0) for name, part in parts[base].items()
                      if name not in FAULT_PARTS}
        basis[cell] = (f"as {base}" + ", without its faults" * any(parts[base].get(name) for name in FAULT_PARTS)
                       + f", times {factor:g}" * (factor != 1) + f", simulation times {simulated:g}" * (simulated != 1))
    return {cell: (basis[cell], sum(parts[cell].values())) for cell in PLANNED}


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
    rows, untimed = bench_runs(folder)
    ratio, drawn = extraction_ratio(folder, schematics or folder.resolve().parents[2] / "cells", items)
    costs, fallback = cell_costs(log, checks, items, rows)
    if not items["faults"]:
        raise BudgetError("report.json lists no planted fault")
    plain_faults = checks["faults"] - sum(row[4] for row in rows if row[1] == FAULT_RERUNS) / CORES
    projected = projection(costs, rows, ratio, plain_faults / len(items["faults"]))
    fixed = fixed_costs(log, checks, plain_faults, BLOCK_GROWTH)
    total = sum(s for _, s in fixed) + sum(s for _, s in projected.values())
    today = sum(s for _, s in fixed_costs(log, checks, plain_faults, 1.0)) + sum(sum(part.values()) for part in costs.values())
    ci = sum(s for _, s in log["ci_stage"])
    run = f"one two-core CI run of {f'commit {commit}' if commit else 'an unnamed commit'}"
    stages = [(name, s) for name, s in log["ci_stage"] if name != "test"]
    stages += [({"test": "pytest"}.get(name, f"make {name}"), s) for name, s in log["stage"]]
    stages += [("make itself and the diode models", f"{log['ci_total'] - sum(s for _, s in log['stage']):.0f}"),
               ("make test (ci total)", f"{log['ci_total']:.0f}"), ("**CI, every ci stage**", f"**{ci}**")]
    header = ("cell", "characterise") + CELL_CHECKS + ("benches", FAULT_RERUNS, "total")
    limits = ", ".join(f"{total / limit:.0%} of {limit / 60:.0f} min ({limit} s)" for limit in LIMITS_S)
    return "\n\n".join([
        f"Where the time of {run} goes; sign-off's verdict was {log['verdict']}.",
        table(("stage", "seconds"), stages),
        f"Receiver bench work by kind in {run}, summed over receivers and corners.",
        table(("kind", "runs", "points", "ngspice s", "share"),
              work(rows, lambda row: (row[2],), [(kind,) for kind, _ in KINDS] + [(FAULT_RERUNS,)])),
        table(("receiver", "bench", "runs", "points", "ngspice s", "share"),
              work(rows, lambda row: row[:2], [(cell, bench) for cell in PLANNED for bench in BENCHES + (FAULT_RERUNS,)])),
        f"Sign-off runs benches side by side, so on two cores their wall time is about half the ngspice seconds. "
        f"Not timed by any runs.txt: {', '.join(untimed) or 'none'}.",
        f"Cost of each cell in seconds, in {run}.",
        table(header, [(cell, *(f"{part[name]:.0f}" for name in header[1:-1]), f"{sum(part.values()):.0f}") for cell, part in costs.items()]),
        f"Characterisation is both corners. report.json times no item, so each check is its time split evenly over the "
        f"cells it judged ({', '.join(fallback) or 'none'} over those that drc judged). Benches are ngspice seconds "
        f"divided by {CORES}.",
        f"Projection of the ten-cell library on two cores, from {run}.",
        table(("part", "basis", "seconds"), [(cell, basis, f"{s:.0f}") for cell, (basis, s) in projected.items()]
              + [(name, "the log", f"{s:.0f}") for name, s in fixed] + [("**total**", limits, f"**{total:.0f}**")]),
        f"Extracted netlists of {', '.join(drawn)} hold {ratio:.2f} times the instances of their schematics, once "
        f"parallel fingers are merged. Sign-off's checks run side by side, so their summed seconds are not its wall time: "
        f"today's cells costed the same way give {today:.0f} s, and the run took {ci} s.",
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
