import os
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

import pytest

from cases.ring_cases import CLOSED, GAP, NONE, PSD_GAP, TOP, garbage, guarded_pair, isolated_nmos, wide_nmos_ring

RULE = Path(__file__).resolve().parent.parent / "rules" / "guard_ring.drc"


def run_rule(tmp_path, gds, top=TOP, report=True):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is not on PATH")
    command = ["klayout", "-b", "-r", str(RULE), "-rd", f"input={gds}"]
    if top is not None:
        command += ["-rd", f"top={top}"]
    if report:
        command += ["-rd", f"report={tmp_path / 'guard_ring.lyrdb'}"]
    environment = {name: value for name, value in os.environ.items() if name != "DISPLAY"}
    return subprocess.run(command, capture_output=True, text=True, timeout=300, env=environment)


def found(tmp_path):
    items = ElementTree.parse(tmp_path / "guard_ring.lyrdb").getroot().find("items")
    return Counter(item.findtext("category").strip("'") for item in items)


def only_line(result):
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 1, result.stdout + result.stderr
    return lines[0]


# RINGS
def test_closed_rings_pass(tmp_path):
    result = run_rule(tmp_path, guarded_pair(tmp_path / "pair.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert only_line(result) == f"guard_ring: {TOP} clean, 2 devices in rings"
    assert found(tmp_path) == Counter()


def test_ring_gap_fails(tmp_path):
    result = run_rule(tmp_path, guarded_pair(tmp_path / "pair.gds", nmos_ring=GAP, pmos_ring=GAP))
    assert result.returncode != 0
    assert only_line(result) == f"guard_ring: {TOP} fails, ring.ptap 1, ring.ntap 1"
    assert found(tmp_path) == Counter({"ring.ptap": 1, "ring.ntap": 1})


@pytest.mark.parametrize("nmos_ring, pmos_ring, rule", [
    (GAP, CLOSED, "ring.ptap"),
    (CLOSED, GAP, "ring.ntap"),
])
def test_one_ring_open_fails(tmp_path, nmos_ring, pmos_ring, rule):
    result = run_rule(tmp_path, guarded_pair(tmp_path / "pair.gds", nmos_ring=nmos_ring, pmos_ring=pmos_ring))
    assert result.returncode != 0
    assert only_line(result) == f"guard_ring: {TOP} fails, {rule} 1"
    assert found(tmp_path) == Counter({rule: 1})


def test_ptap_ring_with_psd_gap_fails(tmp_path):
    result = run_rule(tmp_path, guarded_pair(tmp_path / "pair.gds", nmos_ring=PSD_GAP))
    assert result.returncode != 0
    assert found(tmp_path) == Counter({"ring.ptap": 1})


def test_device_activ_across_ring_fails(tmp_path):
    result = run_rule(tmp_path, guarded_pair(tmp_path / "pair.gds", activ_across=True))
    assert result.returncode != 0
    assert found(tmp_path) == Counter({"ring.ptap": 1})


def test_devices_without_rings_fail(tmp_path):
    result = run_rule(tmp_path, guarded_pair(tmp_path / "pair.gds", nmos_ring=NONE, pmos_ring=NONE))
    assert result.returncode != 0
    assert found(tmp_path) == Counter({"ring.ptap": 1, "ring.ntap": 1})


# TIE CELLS
def test_tie_cell_passes(tmp_path):
    result = run_rule(tmp_path, guarded_pair(tmp_path / "tie.gds", devices=False))
    assert result.returncode == 0, result.stdout + result.stderr
    assert only_line(result) == f"guard_ring: {TOP} clean, no devices, 2 closed rings"


def test_tie_cell_with_open_rings_fails(tmp_path):
    gds = guarded_pair(tmp_path / "tie.gds", devices=False, nmos_ring=GAP, pmos_ring=GAP)
    result = run_rule(tmp_path, gds)
    assert result.returncode != 0
    assert found(tmp_path) == Counter({"ring.none": 1, "ring.open": 2})


@pytest.mark.parametrize("nmos_ring, pmos_ring", [(GAP, CLOSED), (CLOSED, GAP)])
def test_tie_cell_with_one_open_ring_fails(tmp_path, nmos_ring, pmos_ring):
    gds = guarded_pair(tmp_path / "tie.gds", devices=False, nmos_ring=nmos_ring, pmos_ring=pmos_ring)
    result = run_rule(tmp_path, gds)
    assert result.returncode != 0
    assert only_line(result) == f"guard_ring: {TOP} fails, ring.open 1"
    assert found(tmp_path) == Counter({"ring.open": 1})


def test_cell_without_rings_or_devices_fails(tmp_path):
    gds = guarded_pair(tmp_path / "bare.gds", devices=False, nmos_ring=NONE, pmos_ring=NONE)
    result = run_rule(tmp_path, gds)
    assert result.returncode != 0
    assert only_line(result) == f"guard_ring: {TOP} fails, ring.none 1"


# DISTANCE AND NBULAY
# The far point of the device is the gate centre, half the ring side less the
# ring width from the ring: 19.95 um and 20.05 um here.
@pytest.mark.parametrize("side, clean", [(40.5, True), (40.7, False)])
def test_device_within_latchup_reach(tmp_path, side, clean):
    result = run_rule(tmp_path, wide_nmos_ring(tmp_path / "wide.gds", side))
    assert (result.returncode == 0) == clean, result.stdout + result.stderr
    assert found(tmp_path) == (Counter() if clean else Counter({"ring.distance": 1}))


def test_nmos_over_nbulay_without_isolation_ring_fails(tmp_path):
    result = run_rule(tmp_path, guarded_pair(tmp_path / "pair.gds", nbulay=True))
    assert result.returncode != 0
    assert found(tmp_path) == Counter({"ring.isolation": 1})


# ISOLATION RING
def test_isolated_nmos_in_closed_ring_passes(tmp_path):
    result = run_rule(tmp_path, isolated_nmos(tmp_path / "iso.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert found(tmp_path) == Counter()


@pytest.mark.parametrize("ring", [GAP, NONE])
def test_open_or_missing_isolation_ring_fails(tmp_path, ring):
    result = run_rule(tmp_path, isolated_nmos(tmp_path / "iso.gds", ring=ring))
    assert result.returncode != 0
    assert found(tmp_path) == Counter({"ring.isolation": 1})


@pytest.mark.parametrize("inset, clean", [(1.05, True), (1.06, False)])
def test_nbulay_must_reach_the_ring(tmp_path, inset, clean):
    # the ring is 1.05 um wide, so an nBuLay inset by more than that leaves a strip of the hole over substrate
    result = run_rule(tmp_path, isolated_nmos(tmp_path / "iso.gds", nbulay_inset=inset))
    assert (result.returncode == 0) == clean, result.stdout + result.stderr
    assert found(tmp_path) == (Counter() if clean else Counter({"ring.isolation": 1}))


# INPUT ERRORS
def test_garbage_file_fails(tmp_path):
    result = run_rule(tmp_path, garbage(tmp_path / "garbage.gds"))
    assert result.returncode != 0
    assert only_line(result).startswith("guard_ring: cannot read ")


def test_missing_file_fails(tmp_path):
    result = run_rule(tmp_path, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert only_line(result) == f"guard_ring: no file {tmp_path / 'absent.gds'}"


def test_missing_top_cell_fails(tmp_path):
    gds = guarded_pair(tmp_path / "pair.gds")
    result = run_rule(tmp_path, gds, top="absent")
    assert result.returncode != 0
    assert only_line(result) == f"guard_ring: no cell absent in {gds}"


def test_missing_argument_fails(tmp_path):
    result = run_rule(tmp_path, guarded_pair(tmp_path / "pair.gds"), top=None, report=False)
    assert result.returncode != 0
    assert only_line(result) == "guard_ring: missing argument top, report (give each as -rd NAME=VALUE)"
