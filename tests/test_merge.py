import pathlib
import re
import shutil

import numpy as np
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
def test_fingers_on_the_same_nets_become_one_instance_with_their_count():
    found = devices(sim.merge_parallel((CASES / "fingers.spice").read_text()), "fingers")
    by_model = {f[5]: f for f in found}
    assert len(found) == 2
    assert multiplier(by_model["sg13_lv_nmos"]) == 4
    assert multiplier(by_model["sg13_lv_pmos"]) == 2


def junction(fields):
    return {name: sim.spice_number(value) for name, _, value in (f.partition("=") for f in fields) if name in sim.JUNCTION}


def test_swapped_fingers_keep_the_sums_of_their_junctions():
    (nmos,) = [f for f in devices(sim.merge_parallel((CASES / "fingers.spice").read_text()), "fingers") if f[5] == "sg13_lv_nmos"]
    assert nmos[1:5] == ["Y", "A", "VSS", "VSS"]  # as the first finger, X0
    sizes = junction(nmos)
    # on Y: 0.1p three times and 0.2p once; on VSS: 0.1p four times
    assert 4 * sizes["ad"] == pytest.approx(0.5e-12)
    assert 4 * sizes["as"] == pytest.approx(0.4e-12)
    assert 4 * sizes["pd"] == pytest.approx(6.0e-6)
    assert 4 * sizes["ps"] == pytest.approx(4.8e-6)


def test_a_later_swapped_finger_takes_the_first_orientation():
    text = (CASES / "fingers.spice").read_text()
    first, second = "X0 Y A VSS VSS sg13_lv_nmos ad=0.1p", "X1 VSS A Y VSS sg13_lv_nmos ad=0.1p"
    swapped = text.replace(first, "X0 VSS A Y VSS sg13_lv_nmos ad=0.1p").replace(second, "X1 Y A VSS VSS sg13_lv_nmos ad=0.1p")
    (nmos,) = [f for f in devices(sim.merge_parallel(swapped), "fingers") if f[5] == "sg13_lv_nmos"]
    assert nmos[1:5] == ["VSS", "A", "Y", "VSS"]
    assert 4 * junction(nmos)["as"] == pytest.approx(0.5e-12)


def test_other_widths_or_lengths_stay_apart():
    text = (CASES / "fingers.spice").read_text().replace("X2 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.4u",
                                                         "X2 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u")
    found = devices(sim.merge_parallel(text), "fingers")
    assert sorted(multiplier(f) for f in found if f[5] == "sg13_lv_nmos") == [1, 3]


@pytest.mark.parametrize("text, number", [("0.1p", 1e-13), ("63.65f", 63.65e-15), ("1.045u", 1.045e-6), ("2meg", 2e6),
                                          ("3", 3.0), ("1e-6", 1e-6), ("0.4um", 0.4e-6)])
def test_spice_numbers_with_scales(text, number):
    assert sim.spice_number(text) == pytest.approx(number)


def test_a_garbled_junction_size_fails():
    text = (CASES / "fingers.spice").read_text().replace("X0 Y A VSS VSS sg13_lv_nmos ad=0.1p", "X0 Y A VSS VSS sg13_lv_nmos ad=big")
    with pytest.raises(SetupError, match="cannot read ad of X0: big"):
        sim.merge_parallel(text)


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


def falling_edge(folder, netlist, stem):
    """Time points and v(y) of the inverter's output while its input rises in 20 ps; the junctions load y."""
    corner = Corner("tt", "tt", 1.2, 25.0)
    lines = [f"* merge check {stem}", *sim.models(corner), f'.include "{netlist}"',
             "xdut a y vdd 0 fingers", "vvdd vdd 0 1.2", "va a 0 pwl(0 0 10p 0 30p 1.2)", ".option reltol=1e-4",
             ".control", "tran 0.5p 150p 0 0.5p", "wrdata edge.txt v(y)", "quit", ".endc", ".end", ""]
    sim.run("\n".join(lines), folder, stem)
    return sim.read_table(folder / "edge.txt", ["y"])


def test_merged_netlist_switches_the_same(tmp_path):
    source = CASES / "fingers.spice"
    merged = sim.merged_copy(source, tmp_path / "merged.spice")
    t0, whole = falling_edge(tmp_path / "a", source, "whole")
    t1, fewer = falling_edge(tmp_path / "b", merged, "fewer")
    assert whole["y"].max() - whole["y"].min() > 1.0
    assert np.max(np.abs(np.interp(t0, t1, fewer["y"]) - whole["y"])) < 1e-3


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


# ISOLATED P-WELLS
CELL_TEXT = """* two cells
.subckt one A B
M1 A B 0 0 sg13_lv_nmos w=1u l=0.13u
.ends one
.subckt two A B
M1 A B 0 0 sg13_lv_nmos w=1u l=0.13u
.ends two
"""


def wells(folder, name, lines):
    (folder / f"{name}_wells.sp").write_text("* wells\n" + "".join(f"{line}\n" for line in lines))
    return folder


def test_well_lines_go_inside_their_own_subcircuit(tmp_path):
    folder = wells(tmp_path, "two", ["XISO1 A B 0 isolbox_lc l=7u w=6u"])
    text = sim.netlist.with_wells(CELL_TEXT, folder)
    one = text[text.index(".subckt one"):text.index(".ends one")]
    two = text[text.index(".subckt two"):text.index(".ends two")]
    assert "XISO1" not in one
    assert two.splitlines()[-1] == "XISO1 A B 0 isolbox_lc l=7u w=6u"


def test_a_like_named_instance_of_another_subcircuit_is_no_twin(tmp_path):
    folder = wells(tmp_path, "two", ["XISO1 A B 0 isolbox_lc l=7u w=6u"])
    other = CELL_TEXT.replace(".ends one", "XISO1 A B 0 isolbox_lc l=7u w=6u\n.ends one")
    text = sim.netlist.with_wells(other, folder)
    assert text.count("XISO1") == 2


def test_a_cell_without_a_wells_file_is_unchanged(tmp_path):
    assert sim.netlist.with_wells(CELL_TEXT, tmp_path) == CELL_TEXT


def test_wells_already_in_the_netlist_are_refused(tmp_path):
    folder = wells(tmp_path, "one", ["XISO1 A B 0 isolbox_lc l=7u w=6u"])
    twice = CELL_TEXT.replace(".ends one", "xiso1 A B 0 isolbox_lc l=7u w=6u\n.ends one")
    with pytest.raises(SetupError, match="already holds"):
        sim.netlist.with_wells(twice, folder)


@pytest.mark.parametrize("line", ["XISO1 A B isolbox_lc", "D1 A B dpwdnw", ""])
def test_a_garbled_wells_file_fails(tmp_path, line):
    folder = wells(tmp_path, "one", [line])
    with pytest.raises(SetupError, match="isolbox instance"):
        sim.netlist.with_wells(CELL_TEXT, folder)


def test_the_drawn_cell_gets_its_wells():
    from bltol.cells import rx3v_stk3_1
    text = sim.netlist.with_wells(".subckt rx3v_stk3_1 PAD Y VDD VSS\n.ends rx3v_stk3_1\n")
    assert sorted(line.split()[0] for line in text.splitlines() if line.startswith("XISO")) == ["XISO1", "XISO2", "XISO3"]
    assert rx3v_stk3_1.ROWS == 18
