import json
import pathlib
import shutil
import subprocess
import sys

import pytest

from bltol import budget
from bltol.budget import BudgetError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "budget"
SIGNOFF = pathlib.Path("out") / "signoff" / "bltol"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(case, commit="abc1234"):
    return budget.budget(case / "ci.out", case / SIGNOFF, commit)


def rows_of(text, first):
    return [[field.strip() for field in line.strip("|").split("|")] for line in text.splitlines()
            if line.startswith(f"| {first} ")]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# TABLES
def test_stages_and_total(case):
    text = run(case)
    assert text.startswith("Where the time of one two-core CI run of commit abc1234 goes")
    assert rows_of(text, "make gds") == [["make gds", "1"], ["make gds", "1"]]
    assert rows_of(text, "make itself and the diode models") == [["make itself and the diode models", str(1020 - 1010)]]
    assert rows_of(text, "**CI, every ci stage**") == [["**CI, every ci stage**", f"**{10 + 1020}**"]]


def test_bench_kinds_and_shares(case):
    text = run(case)
    every = 8 + 4 + 6 + 10 + 3 + 2 + 4 + 0.5 + 8 + 4
    assert rows_of(text, "rate step") == [["rate step", "4", "3400", "15", f"{100 * 15 / every:.1f}%"]]
    assert rows_of(text, "stress first edge and holds") == [["stress first edge and holds", "2", "2400", "8", f"{100 * 7.5 / every:.1f}%"]]
    assert rows_of(text, "idle after toggling") == [["idle after toggling", "2", "1000", "3", f"{100 * 3 / every:.1f}%"]]
    assert rows_of(text, "fault re-runs") == [["fault re-runs", "2", "2500", "12", f"{100 * 12 / every:.1f}%"]]
    assert rows_of(text, "rx3v_stk3_1")[:2] == [["rx3v_stk3_1", "rate", "1", "900", "6", f"{100 * 6 / every:.1f}%"],
                                               ["rx3v_stk3_1", "idle", "3", "1500", "4", f"{100 * 4 / every:.1f}%"]]
    assert "Not timed by any runs.txt: tap_grtap_1." in text


def test_cell_costs_split_evenly(case):
    text = run(case)
    costs = {row[0]: row for row in rows_of(text, "rx3v_hv_1") + rows_of(text, "grtap_1") if len(row) == 13}
    # characterise, drc, abutment, lvs, pex, lef, logic, liberty, arcs, benches, fault re-runs
    hv = [80, 80 / 4, 40 / 4, 8 / 4, 4 / 4, 4 / 4, 30 / 3, 6 / 4, 60 / 3, (8 + 10 + 2) / 2, 4 / 2]
    assert costs["rx3v_hv_1"][1:] == [f"{value:.0f}" for value in hv] + [f"{sum(hv):.0f}"]
    assert costs["grtap_1"][7:9] == ["0", "2"]
    assert "(abutment over those that drc judged)" in text


def test_projection_by_hand(case):
    text = run(case)
    ratio = (3 + 6) / (2 + 2)
    heavier = 6 * ratio / (3 + 1)
    plain_fault = 100 - (8 + 4) / 2
    stk2 = {"characterise": 80, "drc": 20, "abutment": 10, "lvs": 2, "pex": 1, "lef": 1, "logic": 10, "liberty": 1.5, "arcs": 20}
    stack = sum(value * (heavier if name in ("characterise", "logic", "arcs") else 1) for name, value in stk2.items())
    stack += ratio * (6 + 4 + 0.5) / 2
    stack_faults = ratio * 8 / 2 + plain_fault / 2
    hv, stk2_total = 157.5, 149
    grinv = 40 + 20 + 10 + 2 + 1 + 1 + 10 + 1.5 + 20
    nand = grinv + 40 + 10 + 20
    cells = 36.5 + grinv + hv + stk2_total + stack + stack_faults + 2 * (hv - 4 / 2) + 2 * stk2_total + 2 * stack + grinv + nand
    fixed = 10 + 100 + 1 + 10 + 18 + 1.5 * (90 + 50) + 2 + plain_fault
    assert rows_of(text, "rx3v_stk3_1")[-1][-1] == f"{stack + stack_faults:.0f}"
    assert rows_of(text, "rx3v_hv_4") == [["rx3v_hv_4", "as rx3v_hv_1, without its faults, times 2", f"{2 * (hv - 2):.0f}"]]
    assert rows_of(text, "grnand2_1") == [["grnand2_1", "as grinv_2, simulation times 2", f"{nand:.0f}"]]
    total = rows_of(text, "**total**")[0]
    assert total[2] == f"**{cells + fixed:.0f}**"
    assert total[1] == f"{(cells + fixed) / 3300:.0%} of 55 min (3300 s), {(cells + fixed) / 3600:.0%} of 60 min (3600 s)"
    assert f"hold {ratio:.2f} times the instances" in text
    today = 36.5 + grinv + hv + stk2_total + (6 + 4 + 0.5 + 8) / 2 + fixed - 0.5 * (90 + 50)
    assert f"today's cells costed the same way give {today:.0f} s, and the run took 1030 s" in text


def test_command_prints_markdown(case, capsys):
    budget.main([str(case / "ci.out"), str(case / SIGNOFF), "--commit", "abc1234"])
    assert "Projection of the ten-cell library" in capsys.readouterr().out


# GARBLED OR MISSING INPUTS
def test_unknown_stem_fails(case):
    (case / SIGNOFF / "spec" / "rate_rx3v_hv_1" / "tt" / "runs.txt").write_text("rate_100 1000 4.0\nrate_fast 10 1.0\n")
    with pytest.raises(BudgetError, match="unknown run rate_fast"):
        run(case)


def test_unknown_stem_in_a_fault_rerun_fails(case):
    path = case / SIGNOFF / "faults" / "stk3_top_device_removed" / "run" / "spec" / "stress_rx3v_stk3_1" / "tt" / "runs.txt"
    path.write_text("stress_sideways 10 1.0\n")
    with pytest.raises(BudgetError, match="unknown run stress_sideways"):
        run(case)


@pytest.mark.parametrize("line", ["rate_100 12", "rate_100 many 1.0", "rate_100 12 -1.0", "rate_100 12 1.0 extra"])
def test_garbled_runs_line_fails(case, line):
    (case / SIGNOFF / "spec" / "rate_rx3v_hv_1" / "tt" / "runs.txt").write_text(line + "\n")
    with pytest.raises(BudgetError, match="runs.txt:1"):
        run(case)


@pytest.mark.parametrize("old, new", [("ci stage venv: 10 s", "ci stage venv: ten s"),
                                      ("stage block: 90 s", "stage block: 90s"),
                                      ("characterise grinv_2 tt: 20.0 s on 2 workers", "characterise grinv_2 tt: 20.0 s on two workers"),
                                      ("PASS  drc          4 of 4 items passed, 80 s", "PASS  drc          4 of 4 items passed"),
                                      ("ci total: 1020 s", "ci total: 1020")])
def test_garbled_log_line_fails(case, old, new):
    edit(case / "ci.out", old, new)
    with pytest.raises(BudgetError, match="ci.out:[0-9]+: garbled"):
        run(case)


def test_unfinished_log_fails(case):
    edit(case / "ci.out", "ci total: 1020 s\n", "")
    with pytest.raises(BudgetError, match="no ci total line"):
        run(case)


@pytest.mark.parametrize("path", ["report.json", "spec/stress_rx3v_hv_1/tt/runs.txt", "faults"])
def test_missing_input_fails(case, path):
    target = case / SIGNOFF / path
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    with pytest.raises(BudgetError, match="no (runs.txt|faults folder)|cannot read"):
        run(case)


def test_missing_log_fails(case):
    with pytest.raises(BudgetError, match="no log"):
        budget.budget(case / "none.out", case / SIGNOFF)


def test_garbled_report_fails(case):
    edit(case / SIGNOFF / "report.json", '"seconds": 80.0', '"seconds": "eighty"')
    with pytest.raises(BudgetError, match="cannot read"):
        run(case)


@pytest.mark.parametrize("seconds, agrees", [(80.5, True), (80.6, False), (79.5, True), (79.4, False)])
def test_report_of_another_run_fails(case, seconds, agrees):
    edit(case / SIGNOFF / "report.json", '"seconds": 80.0', f'"seconds": {seconds}')
    if agrees:
        run(case)
    else:
        with pytest.raises(BudgetError, match="two runs"):
            run(case)


def test_command_fails_with_a_message(case):
    (case / SIGNOFF / "report.json").unlink()
    done = subprocess.run([sys.executable, "-m", "bltol.budget", str(case / "ci.out"), str(case / SIGNOFF)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and not done.stdout
    assert done.stderr.startswith("budget: cannot read")


def test_unknown_bench_folder_fails(case):
    (case / SIGNOFF / "spec" / "slew_rx3v_hv_1" / "tt").mkdir(parents=True)
    with pytest.raises(BudgetError, match="slew_rx3v_hv_1 is no receiver bench"):
        run(case)


@pytest.mark.parametrize("old, new, words", [
    ("characterise grinv_2 ss", "characterise grinv_9 ss", "grinv_9 is no cell of the plan"),
    ("characterise grinv_2 ss", "characterise grinv_2 tt", "characterised twice at tt"),
    ("ci total: 1020 s\n", "ci total: 1020 s\nci total: 1020 s\n", "a second ci total line"),
    ("SIGNOFF OPEN", "SIGNOFF PASS", "says OPEN and the log PASS"),
])
def test_log_against_itself_or_report_fails(case, old, new, words):
    edit(case / "ci.out", old, new)
    with pytest.raises(BudgetError, match=words):
        run(case)


@pytest.mark.parametrize("path", ["out/signoff/bltol/netlists/rx3v_stk2_1.spice", "cells/rx3v_hv_1.cdl"])
def test_netlist_without_instances_or_missing_fails(case, path):
    (case / path).write_text("* nothing\n.subckt empty A\n.ends\n")
    with pytest.raises(BudgetError, match="holds no instance"):
        run(case)
    (case / path).unlink()
    with pytest.raises(BudgetError, match="cannot count"):
        run(case)


def test_no_extracted_receiver_fails(case):
    path = case / SIGNOFF / "report.json"
    report = json.loads(path.read_text())
    items = {item["name"]: item for item in report["checks"]["pex"]["items"]}
    items["rx3v_hv_1"]["status"] = "fail"
    path.write_text(json.dumps(report))
    assert f"Extracted netlists of rx3v_stk2_1 hold {6 / 2:.2f} times" in run(case)
    items["rx3v_stk2_1"]["status"] = "error"
    path.write_text(json.dumps(report))
    with pytest.raises(BudgetError, match="pex passed no receiver"):
        run(case)


def test_cell_without_cost_fails(case):
    edit(case / "ci.out", "characterise grtap_1 tt: 0.5 s on 2 workers\n", "")
    edit(case / "ci.out", "characterise grtap_1 ss: 0.5 s on 2 workers\n", "")
    for name in ("drc", "lvs", "pex", "lef", "liberty"):
        path = case / SIGNOFF / "report.json"
        report = json.loads(path.read_text())
        report["checks"][name]["items"] = [item for item in report["checks"][name]["items"] if not item["name"].startswith("grtap_1")]
        path.write_text(json.dumps(report))
    with pytest.raises(BudgetError, match="no measured cost of grtap_1"):
        run(case)
