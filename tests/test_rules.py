import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bltol import rules
from bltol.rule_deck import DeckError, check, deck_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "rule_below_deck.patch"


def write_rules(path, values):
    path.write_text(json.dumps({"drc_rules": values}))
    return path


def run_deck_command(cwd, env=None):
    return subprocess.run([sys.executable, "-m", "bltol.rule_deck"], cwd=cwd,
                          env=env, capture_output=True, text=True)


# real table and deck
def test_real_table_agrees_with_real_deck():
    deck = deck_rules()
    assert check(rules.KIT, deck, rules.WIDE) == []


def test_command_passes_on_real_table():
    result = run_deck_command(ROOT)
    assert result.returncode == 0, result.stderr
    count = len(rules.KIT) + len(rules.WIDE)
    assert f"rule table: {count} entries agree with the kit's deck" in result.stdout


def test_real_deck_rejects_non_numeric_rule():
    deck = deck_rules()
    with pytest.raises(DeckError, match="LBE_h"):
        check({"LBE_h": 1.0}, deck)


# comparisons
@pytest.mark.parametrize("value", [0.21, 0.29 - 0.08])
def test_entry_at_deck_value_passes(value):
    assert check({"Act_b": value}, {"Act_b": 0.21}) == []


def test_minimum_one_step_below_fails():
    problems = check({"Act_b": 0.205}, {"Act_b": 0.21})
    assert len(problems) == 1
    assert "Act_b" in problems[0] and "below" in problems[0]


def test_minimum_above_passes():
    assert check({"Act_b": 0.215}, {"Act_b": 0.21}) == []


def test_maximum_one_step_above_fails():
    problems = check({"LU_a": 20.005}, {"LU_a": 20.0})
    assert len(problems) == 1
    assert "LU_a" in problems[0] and "above" in problems[0]


def test_maximum_below_passes():
    assert check({"LU_a": 19.995}, {"LU_a": 20.0}) == []


def test_grid_must_match():
    assert check({"grid": 0.01}, {"grid": 0.005})


def test_name_not_in_deck_fails():
    problems = check({"Act_z": 0.21}, {"Act_b": 0.21})
    assert len(problems) == 1
    assert "Act_z" in problems[0]


def test_empty_table_fails():
    assert check({}, {"Act_b": 0.21})


def test_wide_rule_needs_base_in_deck():
    problems = check({"Act_b": 0.21}, {"Act_b": 0.21}, {"Act_z_wide": ("Act_z", 0.1)})
    assert any("Act_z_wide" in problem for problem in problems)


@pytest.mark.parametrize("margin", [0.0, -0.1, "0.1"])
def test_wide_rule_needs_positive_margin(margin):
    problems = check({"Act_b": 0.21}, {"Act_b": 0.21}, {"Act_b_wide": ("Act_b", margin)})
    assert len(problems) == 1
    assert "Act_b_wide" in problems[0]


# merge and files
@pytest.mark.parametrize("default_value, tech_value", [(0.21, 0.3), (0.3, 0.21)])
def test_default_file_wins_merge(tmp_path, default_value, tech_value):
    default = write_rules(tmp_path / "default.json",
                          {"Act_b": default_value, "Act_a": 0.15})
    tech = write_rules(tmp_path / "tech.json",
                       {"Act_b": tech_value, "Gat_a1": 0.13})
    deck = deck_rules(default, tech)
    assert deck == {"Act_b": default_value, "Act_a": 0.15, "Gat_a1": 0.13}


@pytest.mark.parametrize("missing", ["default", "tech"])
def test_missing_file_fails(tmp_path, missing):
    paths = {"default": tmp_path / "default.json", "tech": tmp_path / "tech.json"}
    for name, path in paths.items():
        if name != missing:
            write_rules(path, {"Act_b": 0.21})
    with pytest.raises(DeckError, match=re.escape(str(paths[missing]))):
        deck_rules(paths["default"], paths["tech"])


@pytest.mark.parametrize("garbled", ["default", "tech"])
def test_garbled_json_fails(tmp_path, garbled):
    good = write_rules(tmp_path / "good.json", {"Act_b": 0.21})
    bad = CASES / "garbled_rules.json"
    paths = (bad, good) if garbled == "default" else (good, bad)
    with pytest.raises(DeckError, match="garbled_rules.json.*not valid JSON"):
        deck_rules(*paths)


def test_nan_value_fails(tmp_path):
    good = write_rules(tmp_path / "good.json", {"Act_b": 0.21})
    nan = tmp_path / "nan.json"
    nan.write_text('{"drc_rules": {"Act_b": NaN}}')
    with pytest.raises(DeckError, match="nan.json is not valid JSON"):
        deck_rules(nan, good)


def test_missing_drc_rules_object_fails(tmp_path):
    good = write_rules(tmp_path / "good.json", {"Act_b": 0.21})
    bare = tmp_path / "bare.json"
    bare.write_text(json.dumps({"Act_b": 0.21}))
    with pytest.raises(DeckError, match='bare.json has no "drc_rules"'):
        deck_rules(good, bare)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT is not set"):
        deck_rules()


def test_command_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    result = run_deck_command(ROOT)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


# fault patch
def test_fault_patch_is_caught(tmp_path):
    patch = shutil.which("patch")
    assert patch, "patch is not installed, so the fault patch cannot be applied"
    shutil.copytree(ROOT / "bltol", tmp_path / "bltol",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run([patch, "-p1", "--batch", "--forward", "-i", str(FAULT)],
                   cwd=tmp_path, check=True, capture_output=True)
    result = run_deck_command(tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    problems = [line.strip() for line in result.stderr.splitlines()[1:]]
    assert problems == ["Act_b is 0.205 um in the rule table, below "
                        "the kit's deck value of 0.21 um"]
