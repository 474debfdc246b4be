import re

import pytest

from bltol import sim
from bltol.receivers import leveldown
from bltol.receivers.deck import BenchError


def mos_lines(text):
    return [line for line in text.splitlines() if re.match(r"^X\S+\s.*\bsg13_(lv|hv)_(n|p)mos\b", line)]


def test_kit_netlist_holds_the_protection_with_the_diode_copy():
    text = leveldown.kit_netlist()
    assert ".subckt sg13g2_LevelDown " in text and ".subckt sg13g2_SecondaryProtection " in text
    assert "dantenna_tt0" in text and not re.search(r"\bdantenna\b", text)
    assert len(mos_lines(text)) == 4 and not any("pre_layout" in line for line in mos_lines(text))


def test_kit_netlist_without_pre_layout_sets_it_on_every_mos():
    lines = mos_lines(leveldown.kit_netlist(pre_layout=0))
    assert len(lines) == 4 and all(line.endswith(" pre_layout=0") for line in lines)


def test_pre_layout_other_than_0_or_1_fails():
    with pytest.raises(BenchError, match="pre_layout"):
        leveldown.kit_netlist(pre_layout=2)


def test_missing_kit_netlist_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="no kit IO netlist"):
        leveldown.kit_netlist()


def test_kit_netlist_without_the_cell_fails(tmp_path, monkeypatch):
    path = tmp_path / leveldown.IO_SPICE
    path.parent.mkdir(parents=True)
    path.write_text(".subckt sg13g2_Other a b\n.ends sg13g2_Other\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sim.SimulationError, match="has no sg13g2_LevelDown subcircuit"):
        leveldown.kit_netlist()
