import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import pytest

from bltol import cells, tapbench
from bltol.build import write_gds
from bltol.rules import KIT
from cases.tap_cells import tie_cell, write

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "bltol.toml"
FAULT = ROOT / "tests" / "faults" / "grtap_1_vss_ring_open.patch"
HEADER = ".temp 25\n.param vdd=1.2\n"


def row(name):
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    return next(entry for entry in rows if entry["name"] == name)


def meets(name, value):
    limits = row(name)
    return limits.get("min", -math.inf) <= value <= limits.get("max", math.inf)


def drawn_grtap(tmp_path):
    return write_gds(cells.build("grtap_1"), tmp_path)


def case(tmp_path, cell):
    return write([cell], tmp_path / f"{cell.name}.gds"), cell.name


def netlist(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n.subckt grtap_1 VDD VSS\n{body}\n.ends grtap_1\n")
    return path


def run_bench(tmp_path, gds, cell="grtap_1", body="Cw0 VDD VSS 0.25f", path=None):
    (tmp_path / "header.spice").write_text(HEADER)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_VDD="1.2", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist(tmp_path, body)))
    if path:
        environment["PATH"] = f"{path}{os.pathsep}{environment['PATH']}"
    return subprocess.run([sys.executable, "-m", "bltol.tapbench", "--cell", cell, "--gds", str(gds)],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in result.stdout.splitlines())}


def fake_ngspice(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!/bin/sh\n{script}\n")
    program.chmod(0o755)
    return folder


# TIES
def test_drawn_grtap_1_tie_count(tmp_path):
    """Each rail's tie stripe spans the 1.92 um cell and carries contacts at the
    0.48 um site pitch, from x = 0.24 - 0.16 / 2 = 0.16 um for as long as a
    contact ends at least Cnt.c = 0.07 um inside the cell (x + 0.16 <= 1.85):
    x = 0.16, 0.64, 1.12 and 1.60, so four ties for each well. The contacts on
    the other three ring sides land on ring Metal1, which keeps clear of the
    rails, so they are no ties.
    """
    figures, unset = tapbench.measure_layout(drawn_grtap(tmp_path))
    assert (figures["nwell_ties"], figures["substrate_ties"]) == (4, 4)
    assert unset == []


def test_opened_rail_side_gives_no_ties(tmp_path):
    cell = cells.build("grtap_1")
    cell.shapes = [s for s in cell.shapes if not (s.layer in ("Activ", "Cont", "pSD") and s.box[1] < 0 and s.box[3] <= 0.2)]
    figures, unset = tapbench.measure_layout(write_gds(cell, tmp_path))
    assert figures["substrate_ties"] == 0
    assert figures["nwell_ties"] == 4
    assert "substrate_reach_um" not in figures
    assert unset == ["grtap_1 has no VSS tie contact, so substrate_reach_um has no value"]


def test_fault_patch_opens_the_substrate_tie(tmp_path):
    assert FAULT.read_text().startswith("deliberate test bug")
    patch = shutil.which("patch")
    assert patch, "patch is not installed, so the fault patch cannot be applied"
    shutil.copytree(ROOT / "bltol", tmp_path / "bltol", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run([patch, "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    subprocess.run([sys.executable, "-m", "bltol.build", "gds", "grtap_1", "--out", "gds"], cwd=tmp_path,
                   check=True, capture_output=True)
    figures, _ = tapbench.measure_layout(tmp_path / "gds" / "grtap_1.gds")
    assert figures["substrate_ties"] == 0
    assert not meets("grtap_1_substrate_ties", figures["substrate_ties"])


def test_one_tie_fails_the_two_tie_rows(tmp_path):
    figures, _ = tapbench.measure_layout(*case(tmp_path, tie_cell(1.92, [0.16], [0.16])))
    assert (figures["nwell_ties"], figures["substrate_ties"]) == (1, 1)
    assert not meets("grtap_1_nwell_ties", 1)
    assert not meets("grtap_1_substrate_ties", 1)


def test_two_ties_meet_the_two_tie_rows(tmp_path):
    figures, _ = tapbench.measure_layout(*case(tmp_path, tie_cell(1.92, [0.16, 1.12], [0.16, 1.12])))
    assert meets("grtap_1_nwell_ties", figures["nwell_ties"])
    assert meets("grtap_1_substrate_ties", figures["substrate_ties"])


def test_contact_off_the_rail_metal_is_no_tie(tmp_path):
    cell = tie_cell(1.92, [0.16, 1.12], [0.16, 1.12])
    cell.add(gdstk.rectangle((0.6, 0.3), (0.76, 0.46), layer=6, datatype=0))
    cell.add(gdstk.rectangle((0.55, 0.25), (0.81, 0.51), layer=1, datatype=0))
    cell.add(gdstk.rectangle((0.52, 0.22), (0.84, 0.54), layer=14, datatype=0))
    cell.add(gdstk.rectangle((0.6, 0.3), (0.76, 0.46), layer=8, datatype=0))
    figures, _ = tapbench.measure_layout(*case(tmp_path, cell))
    assert figures["substrate_ties"] == 2


def test_metal2_joins_a_tie_to_its_rail(tmp_path):
    cell = tie_cell(1.92, [0.16, 1.12], [0.16, 1.12])
    for layer, (x0, y0, x1, y1) in (((6, 0), (0.6, 0.6, 0.76, 0.76)), ((1, 0), (0.55, 0.55, 0.81, 0.81)),
                                    ((14, 0), (0.52, 0.52, 0.84, 0.84)), ((8, 0), (0.55, 0.55, 0.81, 0.81)),
                                    ((19, 0), (0.585, 0.585, 0.775, 0.775)), ((10, 0), (0.55, 0.0, 0.81, 0.81)),
                                    ((19, 0), (0.585, -0.095, 0.775, 0.095))):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    figures, _ = tapbench.measure_layout(*case(tmp_path, cell))
    assert figures["substrate_ties"] == 3


def test_contacts_on_device_diffusion_are_no_ties(tmp_path):
    cell = tie_cell(1.92, [0.16, 1.12], [0.16, 0.64, 1.12])
    implant = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (14, 0)]
    cell.remove(*implant)
    cell.add(gdstk.rectangle((0, -0.18), (1.0, 0.18), layer=14, datatype=0))
    cell.add(gdstk.rectangle((0.5, 3.45), (1.0, 4.11), layer=14, datatype=0))
    figures, _ = tapbench.measure_layout(*case(tmp_path, cell))
    assert figures["substrate_ties"] == 1
    assert figures["nwell_ties"] == 2


# REACH
def test_drawn_grtap_1_reach(tmp_path):
    """The NWell reaches 0.24 um past each side and starts at y = 1.75 um. Its
    lower corner (-0.24, 1.75) is 0.40 um left of the first VDD tie (0.16 to
    0.32 um) and 3.70 - 1.75 = 1.95 um below it: sqrt(0.40^2 + 1.95^2) =
    1.9906 um. The p-region is the cell below y = 1.75 um. Its upper corner
    (0, 1.75) is 0.16 um from the first VSS tie across and 1.75 - 0.08 = 1.67
    um above it: sqrt(0.16^2 + 1.67^2) = 1.6776 um. The 0.32 um gaps between
    ties give the same 0.16 um across, so no point lies farther.
    """
    figures, _ = tapbench.measure_layout(drawn_grtap(tmp_path))
    assert figures["nwell_reach_um"] == pytest.approx(math.hypot(0.40, 1.95), abs=2e-4)
    assert figures["substrate_reach_um"] == pytest.approx(math.hypot(0.16, 1.67), abs=2e-4)
    assert figures["nwell_reach_um"] >= math.hypot(0.40, 1.95)


@pytest.mark.parametrize("width, expected, holds", [
    (20.10, math.hypot(19.94, 1.67), False),
    (20.08, math.hypot(19.92, 1.67), True),
])
def test_substrate_reach_about_lu_b(tmp_path, width, expected, holds):
    """One VSS tie at the left end, x = 0 to 0.16 um. The farthest point of the
    p-region is its upper right corner (width, 1.75), 1.67 um above the tie:
    20.0098 um for a 20.10 um cell and 19.9899 um for a 20.08 um cell.
    """
    figures, _ = tapbench.measure_layout(*case(tmp_path, tie_cell(width, [0.0], [0.0])))
    assert figures["substrate_reach_um"] == pytest.approx(expected, abs=2e-4)
    assert meets("grtap_1_substrate_reach", figures["substrate_reach_um"]) is holds


@pytest.mark.parametrize("width, expected, holds", [
    (20.075, math.hypot(19.915, 1.95), False),
    (20.055, math.hypot(19.895, 1.95), True),
])
def test_nwell_reach_about_lu_a(tmp_path, width, expected, holds):
    """One VDD tie at the left end, its lower edge at 3.70 um. The farthest point
    of the NWell is its lower right corner (width, 1.75), 1.95 um below the tie:
    20.0102 um for a 20.075 um cell and 19.9903 um for a 20.055 um cell.
    """
    figures, _ = tapbench.measure_layout(*case(tmp_path, tie_cell(width, [0.0], [0.0])))
    assert figures["nwell_reach_um"] == pytest.approx(expected, abs=2e-4)
    assert meets("grtap_1_nwell_reach", figures["nwell_reach_um"]) is holds


@pytest.mark.parametrize("tie", [1.0, 8.84])
def test_reach_takes_the_farther_end_either_way(tmp_path, tie):
    """A 10 um cell with one VSS tie 1.00 um from one end: the other end is
    8.84 um across and 1.67 um up, sqrt(8.84^2 + 1.67^2) = 8.9964 um.
    """
    figures, _ = tapbench.measure_layout(*case(tmp_path, tie_cell(10.0, [tie], [tie])))
    assert figures["substrate_reach_um"] == pytest.approx(math.hypot(8.84, 1.67), abs=2e-4)


def test_farthest_takes_the_worse_box_in_either_order():
    near, far = (0, 0, 1, 1), (0, 5, 1, 6)
    contact = [(0, -0.1, 1, 0)]
    assert tapbench.farthest([near, far], contact) == pytest.approx(6, abs=2e-4)
    assert tapbench.farthest([far, near], contact) == pytest.approx(6, abs=2e-4)


def test_farthest_takes_the_nearer_contact_in_either_order():
    region = [(0, 0, 10, 1)]
    left, right = (0, 0, 1, 1), (9, 0, 10, 1)
    assert tapbench.farthest(region, [left, right]) == pytest.approx(4, abs=2e-4)
    assert tapbench.farthest(region, [right, left]) == pytest.approx(4, abs=2e-4)


def test_reach_rows_are_the_kit_latch_up_distances():
    assert row("grtap_1_nwell_reach")["max"] == KIT["LU_a"]
    assert row("grtap_1_substrate_reach")["max"] == KIT["LU_b"]


# LEAKAGE
def test_bench_prints_every_figure(tmp_path):
    values = printed(run_bench(tmp_path, drawn_grtap(tmp_path)))
    assert values == pytest.approx({"leak_pa": 0, "nwell_ties": 4, "substrate_ties": 4,
                                    "nwell_reach_um": 1.9906, "substrate_reach_um": 1.6777}, abs=1e-4)


@pytest.mark.parametrize("ohms, holds", [(1.18e12, False), (1.22e12, True)])
def test_leakage_about_one_picoamp(tmp_path, ohms, holds):
    """1.2 V across 1.18 Tohm is 1.017 pA, and across 1.22 Tohm 0.984 pA."""
    values = printed(run_bench(tmp_path, drawn_grtap(tmp_path), body=f"R1 VDD VSS {ohms:g}"))
    assert values["leak_pa"] == pytest.approx(1.2 / ohms * 1e12, rel=1e-4)
    assert meets("grtap_1_leakage", values["leak_pa"]) is holds


def test_leakage_run_is_timed_for_the_budget(tmp_path):
    printed(run_bench(tmp_path, drawn_grtap(tmp_path)))
    from bltol import budget
    assert budget.read_runs(tmp_path / "run" / "runs.txt") == [("tie cell leakage", 0, pytest.approx(0, abs=60))]


def test_failing_ngspice_fails_the_bench(tmp_path):
    folder = fake_ngspice(tmp_path, 'echo "Error: no such model"; exit 1')
    result = run_bench(tmp_path, drawn_grtap(tmp_path), path=folder)
    assert result.returncode != 0
    assert "leakage run" in result.stderr and "ngspice failed" in result.stderr
    assert "leak_pa" not in result.stdout


def test_silent_ngspice_fails_the_bench(tmp_path):
    folder = fake_ngspice(tmp_path, "exit 0")
    result = run_bench(tmp_path, drawn_grtap(tmp_path), path=folder)
    assert result.returncode != 0
    assert "ngspice printed no leak_pa" in result.stderr
    assert result.stdout == ""


def test_netlist_with_a_signal_port_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt grtap_1 A VDD VSS\n.ends grtap_1\n")
    with pytest.raises(tapbench.BenchError, match="a tie cell has only VDD and VSS"):
        tapbench.leakage("grtap_1", path, tmp_path / "header.spice", 1.2, tmp_path)


def test_unset_netlist_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bltol.tapbench", "--gds", str(drawn_grtap(tmp_path))],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "is not set; run this bench through signoff" in result.stderr


# LAYOUT INPUT
def test_missing_gds_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path / "none.gds")
    assert result.returncode != 0
    assert f"no layout at {tmp_path / 'none.gds'}" in result.stderr
    assert result.stdout == ""


def test_gds_without_the_cell_fails(tmp_path):
    gds, _ = case(tmp_path, tie_cell(1.92, [0.16], [0.16], name="other"))
    result = run_bench(tmp_path, gds)
    assert result.returncode != 0
    assert "holds no cell grtap_1 (cells: other)" in result.stderr
    assert result.stdout == ""


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a stream file\n")
    result = run_bench(tmp_path, gds)
    assert result.returncode != 0
    assert "is not a readable GDS file" in result.stderr


def test_cell_without_rail_fails(tmp_path):
    cell = gdstk.Cell("grtap_1")
    cell.add(gdstk.rectangle((0, 0), (1.92, 3.78), layer=189, datatype=4))
    cell.add(gdstk.rectangle((0, 3.56), (1.92, 4.0), layer=8, datatype=0))
    result = run_bench(tmp_path, write([cell], tmp_path / "bare.gds"))
    assert result.returncode != 0
    assert "no full-width Metal1 rail on its edge at y = 0 um, where VSS belongs" in result.stderr


def test_cell_without_boundary_fails(tmp_path):
    cell = gdstk.Cell("grtap_1")
    cell.add(gdstk.rectangle((0, -0.22), (1.92, 0.22), layer=8, datatype=0))
    result = run_bench(tmp_path, write([cell], tmp_path / "bare.gds"))
    assert result.returncode != 0
    assert "has no prBoundary" in result.stderr
