import pathlib
import re
import shutil

import pytest

from bltol import sim
from bltol.configuration import Corner, SetupError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "merge"


def devices(text, subckt):
    body = re.search(rf"^\.subckt {subckt}\b.*?$(.*?)^\.ends", text, re.M | re.S)[1]
    return [line.split() for line in body.splitlines() if line.startswith("X")]


def multiplier(fields):
    return int(next(f for f in fields if f.startswith("m="))[2:])


# MERGING
def test_identical_fingers_become_one_instance_with_their_count():
    merged = sim.merge_parallel((CASES / "fingers.spice").read_text())
    found = devices(merged, "fingers")
    by_nodes = {(tuple(f[1:5]), f[5], next(x for x in f if x.startswith("ad="))): multiplier(f) for f in found}
    assert by_nodes[(("Y", "A", "VSS", "VSS"), "sg13_lv_nmos", "ad=0.1p")] == 2
    assert by_nodes[(("Y", "A", "VDD", "VDD"), "sg13_lv_pmos", "ad=0.1p")] == 2


def test_swapped_terminals_or_other_sizes_stay_apart():
    found = devices(sim.merge_parallel((CASES / "fingers.spice").read_text()), "fingers")
    assert any(f[1:5] == ["VSS", "A", "Y", "VSS"] and multiplier(f) == 1 for f in found)
    assert any("ad=0.2p" in f and multiplier(f) == 1 for f in found)
    assert sum(multiplier(f) for f in found) == 6


def test_continued_lines_are_joined_before_comparing():
    merged = sim.merge_parallel((CASES / "fingers.spice").read_text())
    assert not any(line.startswith("+") for line in merged.splitlines())


def test_an_existing_multiplier_adds_up_and_subcircuits_do_not_mix():
    merged = sim.merge_parallel((CASES / "fingers.spice").read_text())
    (only,) = devices(merged, "other")
    assert multiplier(only) == 3
    assert sum(multiplier(f) for f in devices(merged, "fingers")) == 6


def test_other_elements_are_kept():
    merged = sim.merge_parallel((CASES / "fingers.spice").read_text())
    assert "C0 Y VSS 2f" in merged


def test_a_garbled_multiplier_fails():
    with pytest.raises(SetupError, match="multiplier of X0: two"):
        sim.merge_parallel((CASES / "garbled_m.spice").read_text())


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SetupError, match="no netlist at"):
        sim.merged_copy(tmp_path / "none.spice", tmp_path / "out.spice")


# SECOND SIMULATION
def operating_point(folder, netlist, stem):
    corner = Corner("tt", "tt", 1.2, 25.0)
    lines = [f"* merge check {stem}", *sim.models(corner), f'.include "{netlist}"',
             "xdut a y vdd 0 fingers", "vvdd vdd 0 1.2", "va a 0 0.6", ".control", "op",
             "print i(vvdd) v(y)", "quit", ".endc", ".end", ""]
    log = sim.run("\n".join(lines), folder, stem)
    values = re.findall(r"=\s*(-?[\d.e+-]+)", log[log.rfind("i(vvdd)"):])
    return [float(v) for v in values[:2]]


def test_merged_netlist_draws_the_same_current(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed, so the merged netlist cannot be compared"
    source = CASES / "fingers.spice"
    merged = sim.merged_copy(source, tmp_path / "merged.spice")
    whole = operating_point(tmp_path / "a", source, "whole")
    fewer = operating_point(tmp_path / "b", merged, "fewer")
    assert whole[0] != 0
    assert fewer[0] == pytest.approx(whole[0], rel=1e-6)
    assert fewer[1] == pytest.approx(whole[1], abs=1e-6)


# RECEIVER BENCHES
def test_two_cells_in_one_folder_get_their_own_merged_netlists(tmp_path):
    from bltol.receivers.deck import Environment

    made = {}
    for cell in ("fingers", "other"):
        netlist = tmp_path / f"{cell}.spice"
        netlist.write_text((CASES / "fingers.spice").read_text())
        env = Environment(cell, "tt", "tt", 1.2, 25.0, 3.3, tmp_path / "bench", netlist, netlist)
        made[cell] = env.simulated()
    assert made["fingers"] != made["other"]
    assert all(path.name.startswith(cell) for cell, path in made.items())
