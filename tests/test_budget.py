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
    assert [row for row in rows_of(text, "make itself and the diode models") if len(row) == 2] == [
        ["make itself and the diode models", str(1020 - 1010)]]
    assert rows_of(text, "**CI, every ci stage**") == [["**CI, every ci stage**", f"**{10 + 1020}**"]]


def test_bench_kinds_and_shares(case):
    text = run(case)
    every = 8 + 4 + 6 + 10 + 3 + 2 + 4 + 0.5 + 8 + 4 + 0.5
    assert rows_of(text, "rate step") == [["rate step", "4", "3400", "15", f"{100 * 15 / every:.1f}%"]]
    assert rows_of(text, "stress first edge and holds") == [["stress first edge and holds", "2", "2400", "8", f"{100 * 7.5 / every:.1f}%"]]
    assert rows_of(text, "idle after toggling") == [["idle after toggling", "2", "1000", "3", f"{100 * 3 / every:.1f}%"]]
    assert rows_of(text, "fault re-runs") == [["fault re-runs", "2", "2500", "12", f"{100 * 12 / every:.1f}%"]]
    assert rows_of(text, "rx3v_stk3_1")[:2] == [["rx3v_stk3_1", "rate", "1", "900", "6", f"{100 * 6 / every:.1f}%"],
                                               ["rx3v_stk3_1", "idle", "3", "1500", "4", f"{100 * 4 / every:.1f}%"]]
    assert rows_of(text, "tie cell leakage") == [["tie cell leakage", "1", "0", "0", f"{100 * 0.5 / every:.1f}%"]]
    assert rows_of(text, "grtap_1")[0] == ["grtap_1", "tap", "1", "0", "0", f"{100 * 0.5 / every:.1f}%"]


# EXPECTED: sign-off's 600 s on two cores less the 50 ngspice seconds of every bench run
OTHER = 2 * 600 - 50.0
ABUTMENT = 40 / (2 + 80 + 40 + 8 + 4 + 4 + 30 + 6 + 60 + 50)
PER_CELL, PER_PAIR = OTHER * (1 - ABUTMENT) / 4, OTHER * ABUTMENT / 10


def test_cell_costs_of_the_run(case):
    text = run(case)
    costs = {row[0]: row for row in rows_of(text, "rx3v_hv_1") + rows_of(text, "rx3v_stk3_1") if len(row) == 5}
    assert costs["rx3v_hv_1"] == ["rx3v_hv_1", "80", f"{PER_CELL / 2:.0f}", f"{(8 + 10 + 2) / 2:.0f}", f"{4 / 2:.0f}"]
    assert costs["rx3v_stk3_1"] == ["rx3v_stk3_1", "0", "0", f"{10.5 / 2:.0f}", f"{8 / 2:.0f}"]
    assert "abutment's share (14% of the checks' times) over the 10 pairs" in text


def test_model_gives_the_run_back(case):
    assert "today's run comes to 1030 s against the 1030 s it took" in run(case)


def test_projection_by_hand(case):
    text = run(case)
    ratio = (2 + 3) / (2 + 2)  # merged MOS instances: extracted hv 2 and stk2 3, schematics 2 and 2
    heavier = ratio * budget.PARASITIC_ALLOWANCE
    plain_fault = (100 - (4 + 8) / 2) / 2
    stack = 2 * heavier * (10.5 / 2 + 8 / 2) + 2 * plain_fault
    stack_own = stack - 2 * heavier * 8 / 2 - 2 * plain_fault
    characterise = 1 + 40 + 80 + 80 + 80 + 1.2 * 80 * 3 + 2 * 40 * 2
    simulated = 0.5 + 24 + 7 + stack + 1.2 * (24 - 4) + 1.2 * 7 + 1.2 * stack_own
    shared = (PER_CELL * 10 + PER_PAIR * 55) / 2
    fixed = 10 + 1.5 * 100 + 1 + 2.5 * (10 + 2 + 1 + 4) + (202 - 201) + 1.5 * 90 + 10
    total = characterise + simulated / 2 + shared + fixed
    assert rows_of(text, "rx3v_stk3_1")[-1][-1] == f"{80 + PER_CELL / 2 + stack / 2:.0f}"
    assert rows_of(text, "rx3v_hv_4")[0][1:] == ["as rx3v_hv_1 without its faults, times 1.2", "96", f"{PER_CELL / 2:.0f}",
                                                f"{1.2 * 20 / 2:.0f}", f"{96 + PER_CELL / 2 + 1.2 * 20 / 2:.0f}"]
    assert rows_of(text, "grnand2_1")[0][1:3] == ["as grinv_2 without its faults, times 2", "80"]
    assert rows_of(text, "abutment")[0][-1] == f"{PER_PAIR * 55 / 2:.0f}"
    row = rows_of(text, "**total**")[0]
    assert row[-1] == f"**{total:.0f}**"
    assert row[1] == f"{total / 3300:.0%} of 55 min (3300 s), {total / 3600:.0%} of 60 min (3600 s)"
    assert f"hold {ratio:.2f} times the MOS instances" in text


def test_benches_beyond_the_signoff_time_fail(case):
    edit(case / "ci.out", "stage signoff: 600 s", "stage signoff: 24 s")
    with pytest.raises(BudgetError, match="more than sign-off's 24 s"):
        run(case)
    edit(case / "ci.out", "stage signoff: 24 s", "stage signoff: 25 s")
    assert "Projection" in run(case)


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
    with pytest.raises(BudgetError, match="holds no MOS instance"):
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
    assert f"netlists of rx3v_stk2_1 hold {3 / 2:.2f} times the MOS instances" in run(case)
    items["rx3v_stk2_1"]["status"] = "error"
    path.write_text(json.dumps(report))
    with pytest.raises(BudgetError, match="pex passed no receiver"):
        run(case)


def test_cell_without_cost_fails(case):
    edit(case / "ci.out", "characterise grtap_1 tt: 0.5 s on 2 workers\n", "")
    edit(case / "ci.out", "characterise grtap_1 ss: 0.5 s on 2 workers\n", "")
    shutil.rmtree(case / SIGNOFF / "spec" / "tap_grtap_1")
    for name in ("drc", "lvs", "pex", "lef", "liberty"):
        path = case / SIGNOFF / "report.json"
        report = json.loads(path.read_text())
        report["checks"][name]["items"] = [item for item in report["checks"][name]["items"] if not item["name"].startswith("grtap_1")]
        path.write_text(json.dumps(report))
    with pytest.raises(BudgetError, match="no measured cost of grtap_1"):
        run(case)


def test_pad_current_runs_have_their_kind(tmp_path):
    path = tmp_path / "runs.txt"
    path.write_text("current_vdd_on None 0.4\ncurrent_vdd_off None 0.3\n")
    assert budget.read_runs(path) == [("PAD current", 0, 0.4), ("PAD current", 0, 0.3)]


def test_history_runs_have_their_kind(tmp_path):
    path = tmp_path / "runs.txt"
    path.write_text("history_rise_2ns 292 0.27\nhistory_fall_dc 1554 0.49\nhistory_fall_1000ns 325 0.34\n")
    assert budget.read_runs(path) == [("delay after a hold", 292, 0.27), ("delay after a hold", 1554, 0.49),
                                      ("delay after a hold", 325, 0.34)]


def test_a_drawn_stack_is_measured_not_estimated(case):
    """Once drc judges rx3v_stk3_1, its row is its own measured cost, and rx3v_stk3_4 scales that without the
    parasitic allowance."""
    path = case / SIGNOFF / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["drc"]["items"]:
        if item["name"] == "rx3v_stk3_1":
            item["status"] = "pass"
    path.write_text(json.dumps(report))
    text = run(case)
    assert rows_of(text, "rx3v_stk3_1")[-1][1] == "measured"
    assert rows_of(text, "rx3v_stk3_1")[-1][2] == "0"  # the case characterises no rx3v_stk3_1
    assert rows_of(text, "rx3v_stk3_4")[0][1] == "as rx3v_stk3_1 without its faults, times 1.2"
    assert "isolation-ring" not in text
