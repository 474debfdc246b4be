import pytest

from bltol import sim
from bltol.configuration import Corner
from bltol.receivers import benches
from bltol.receivers.deck import Environment

PAD_V = 3.3
VDD = 1.2
OHMS = 3.3e6  # 1 uA at 3.3 V


def resistor_cell(folder, to):
    """A stand-in receiver whose only DC path from PAD is one resistor to VSS or to VDD."""
    path = folder / "cell.spice"
    path.write_text(f"* stand-in receiver\n.subckt rx PAD Y VDD VSS\nrpad PAD {to} {OHMS:g}\nry Y VSS 1k\n.ends rx\n")
    return path


def environment(tmp_path, to):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* kit models for the PAD current test", *sim.models(Corner("tt", "tt", VDD, 25.0)),
                                 ".temp 25", ""]))
    return Environment("rx", "tt", "tt", VDD, 25.0, PAD_V, tmp_path / "run", resistor_cell(tmp_path, to), header)


# HAND CALCULATION
def test_resistor_to_vss_draws_v_over_r(tmp_path):
    figures = benches.current(environment(tmp_path, "VSS"))
    expected = PAD_V / OHMS * 1e6
    assert figures["pad_vdd_on_ua"] == pytest.approx(expected, rel=0.01)
    assert figures["pad_vdd_off_ua"] == pytest.approx(expected, rel=0.01)
    assert figures["pad_ua"] == pytest.approx(expected, rel=0.01)


def test_resistor_to_vdd_is_largest_with_vdd_at_zero(tmp_path):
    figures = benches.current(environment(tmp_path, "VDD"))
    assert figures["pad_vdd_on_ua"] == pytest.approx((PAD_V - VDD) / OHMS * 1e6, rel=0.01)
    assert figures["pad_vdd_off_ua"] == pytest.approx(PAD_V / OHMS * 1e6, rel=0.01)
    assert figures["pad_ua"] == figures["pad_vdd_off_ua"]


# LARGER OF THE TWO STATES
@pytest.mark.parametrize("on, off, expected", [(0.4, 0.9, 0.9), (0.9, 0.4, 0.9), (-2.0, 0.5, -2.0), (0.5, -2.0, -2.0)])
def test_larger_in_either_order(on, off, expected):
    assert benches.larger(on, off) == expected


# MISSING OR GARBLED OUTPUT
@pytest.mark.parametrize("log", ["", "i(vpad) = not-a-number\n", "i(vpad) = nan\n"])
def test_unreadable_current_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(benches, "simulate", lambda env, run, table=None, log_=False, **kw: log)
    with pytest.raises(sim.SimulationError):
        benches.current(environment(tmp_path, "VSS"))


def test_cell_without_its_netlist_fails(tmp_path):
    env = environment(tmp_path, "VSS")
    env.netlist.unlink()
    with pytest.raises(Exception, match="cell.spice"):
        benches.current(env)
