import numpy as np
import pytest

from bltol import configuration
from bltol.characterise import core, liberty
from bltol.characterise.core import CharacteriseError
from bltol.datasheet.history import history_rows, history_section
from bltol.datasheet.sources import DatasheetError
from bltol import history
from bltol.receivers.deck import BenchError

PS = 1e-12
TIME = np.arange(3001) * PS
VPAD, VDD = 3.3, 1.2


def ramp(start_ps, stop_ps, v0, v1):
    return np.interp(TIME, [start_ps * PS, stop_ps * PS], [v0, v1])


# BENCH: STIMULUS AND DELAY
def test_dc_stimulus_starts_at_the_level_that_the_edge_leaves():
    points, start = history.stimulus(VPAD, "fall", None)
    assert [v for _, v in points] == [VPAD, VPAD, 0.0]
    assert start == history.LEAD_NS


def test_held_stimulus_rests_for_the_hold_after_an_edge_from_the_other_level():
    points, start = history.stimulus(VPAD, "fall", 20.0)
    ramp_ns = history.ramp_ns(0.05)
    assert [v for _, v in points] == [0.0, 0.0, VPAD, VPAD, 0.0]
    assert start - points[2][0] == pytest.approx(20.0)
    assert points[4][0] - start == pytest.approx(ramp_ns)
    assert ramp_ns == pytest.approx(0.05 / 0.6)


def test_held_rising_stimulus_rests_low():
    points, _ = history.stimulus(VPAD, "rise", 5.0)
    assert [v for _, v in points] == [VPAD, VPAD, 0.0, 0.0, VPAD]


def falling_after_a_rise():
    """PAD rises between 100 and 200 ps and falls between 1100 and 1200 ps (1.65 V at 1150 ps). Y rises at once
    and falls from 1.2 V between 1170 and 1270 ps, through 0.6 V at 1220 ps: the falling delay is 70 ps."""
    pad = np.minimum(ramp(100, 200, 0, VPAD), ramp(1100, 1200, VPAD, 0))
    y = np.minimum(ramp(110, 210, 0, VDD), ramp(1170, 1270, VDD, 0))
    return pad, y


def test_falling_delay_by_hand():
    pad, y = falling_after_a_rise()
    assert history.delay_s(TIME, pad, y, VPAD, VDD, "fall", 1100 * PS) / PS == pytest.approx(70)


def test_rising_delay_by_hand_ignores_the_later_fall():
    """The rise: PAD through 1.65 V at 150 ps, Y through 0.6 V at 160 ps."""
    pad, y = falling_after_a_rise()
    assert history.delay_s(TIME, pad, y, VPAD, VDD, "rise", 90 * PS) / PS == pytest.approx(10)


def test_delay_in_the_wrong_sense_fails():
    pad, y = falling_after_a_rise()
    with pytest.raises(history.MeasureError, match="rising"):
        history.delay_s(TIME, pad, y, VPAD, VDD, "rise", 1100 * PS)


def test_output_that_never_falls_fails():
    pad, _ = falling_after_a_rise()
    with pytest.raises(history.MeasureError, match="falling"):
        history.delay_s(TIME, pad, ramp(110, 210, 0, VDD), VPAD, VDD, "fall", 1100 * PS)


# BENCH: FIGURES
@pytest.mark.parametrize("delay, expected", [(302.0, 0.0), (298.0, 0.0), (302.01, 2.01 / 3), (297.99, -2.01 / 3),
                                             (315.0, 5.0), (316.0, 16 / 3)])
def test_distance_counts_2_ps_as_none(delay, expected):
    assert history.distance_pct(delay, 300.0) == pytest.approx(expected)


def test_distance_from_a_table_that_is_no_positive_time_fails():
    with pytest.raises(BenchError, match="no positive time"):
        history.distance_pct(100.0, 0.0)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_figures_take_the_slowest_and_fastest_in_either_order(order):
    values = {"a": 375.0, "b": 174.0}
    held = {name: values[name] for name in order}
    found = history.figures({"rise": {"x": 116.0, "y": 115.0}, "fall": held}, {"rise": 115.0, "fall": 342.7})
    assert found["fall_slowest_ps"] == 375.0 and found["fall_fastest_ps"] == 174.0
    assert found["fall_slowest_pct"] == pytest.approx((375.0 - 342.7) / 342.7 * 100)
    assert found["rise_slowest_pct"] == 0.0


def test_figures_of_a_missing_edge_fail():
    with pytest.raises(BenchError, match="no held rise delay"):
        history.figures({"fall": {"x": 1.0}}, {"rise": 1.0, "fall": 1.0})


def test_figures_of_a_delay_that_is_not_finite_fail():
    with pytest.raises(BenchError, match="not finite"):
        history.figures({"rise": {"x": 1.0}, "fall": {"x": float("nan")}}, {"rise": 1.0, "fall": 1.0})


# BENCH: THE LIBERTY'S DELAY
def receiver_result():
    """A receiver's tables on the characteriser's grid, whose datasheet point (50 ps, 10 fF) is row 1, column 2."""
    rise = np.full((5, 5), 0.5e-9)
    fall = np.full((5, 5), 0.9e-9)
    rise[1, 2], fall[1, 2] = 114.9e-12, 375.1e-12
    tables = {"cell_rise": rise, "cell_fall": fall, "rise_transition": rise / 3, "fall_transition": fall / 3,
              "rise_power": rise * 1e-3, "fall_power": fall * 1e-3}
    history_found = {"rise": {"delays_s": {"dc": 114.9e-12, "2": 116.1e-12}, "slowest": "2", "fastest": "dc", "taken": "2", "own": "dc"},
                     "fall": {"delays_s": {"dc": 173.8e-12, "10": 375.1e-12}, "slowest": "10", "fastest": "dc", "taken": "10", "own": "2"}}
    return {"cell": "rx3v_stk3_1", "corner": "tt", "vdd": 1.2, "temp": 25.0, "functions": {"Y": "PAD"},
            "holds_ns": [2.0, 10.0], "slews_ns": [0.01, 0.05, 0.2, 0.8, 2.5], "loads_pf": [0.001, 0.005, 0.01, 0.05, 0.3],
            "leakage_w": {"!PAD": 1e-7, "PAD": 2e-7}, "levels": {"PAD": [0, 3.3]},
            "arcs": [{"related": "PAD", "pin": "Y", "sense": "positive_unate", "when": "", "history": history_found,
                      **{kind: values.tolist() for kind, values in tables.items()}}],
            "pins": {"PAD": {"rise_capacitance": 2.5e-13, "fall_capacitance": 2.5e-13}}}


@pytest.fixture(scope="module")
def library_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("history") / "bltol_tt.lib"
    corner = configuration.Corner("tt", "tt", 1.2, 25.0)
    path.write_text(liberty.write("bltol_tt", corner, [receiver_result()], {"rx3v_stk3_1": 2351.46}, "synthetic tables"))
    return path


def test_liberty_delays_at_the_datasheet_point_in_ps(library_file):
    found = history.liberty_delays_ps("rx3v_stk3_1", "tt", 1.2, 25.0, library_file)
    assert found == {"rise": pytest.approx(114.9), "fall": pytest.approx(375.1)}


def test_liberty_names_the_hold_of_each_table(library_file):
    text = library_file.read_text()
    assert "   cell_rise after PAD low from its DC state or for 2 ns;\n" in text
    assert "   cell_fall after PAD high for the settling window or for 10 ns;\n" in text
    assert "the slowest of 2, 10 ns and the DC state at the datasheet point" in text


@pytest.mark.parametrize("vdd, temp", [(1.08, 25.0), (1.2, 125.0)])
def test_liberty_of_another_corner_fails(library_file, vdd, temp):
    with pytest.raises(BenchError, match="is at 1.2 V and 25 C"):
        history.liberty_delays_ps("rx3v_stk3_1", "tt", vdd, temp, library_file)


def test_liberty_without_the_cell_fails(library_file):
    with pytest.raises(BenchError, match="no cell rx3v_hv_1"):
        history.liberty_delays_ps("rx3v_hv_1", "tt", 1.2, 25.0, library_file)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="no Liberty file"):
        history.liberty_delays_ps("rx3v_stk3_1", "tt", 1.2, 25.0, tmp_path / "bltol_tt.lib")


def test_garbled_liberty_fails(tmp_path, library_file):
    garbled = tmp_path / "bltol_tt.lib"
    garbled.write_text(library_file.read_text().replace("cell_fall (", "cell_fall ((", 1))
    with pytest.raises(BenchError):
        history.liberty_delays_ps("rx3v_stk3_1", "tt", 1.2, 25.0, garbled)


# CHARACTERISER: WHICH HOLD
@pytest.mark.parametrize("delays, pick, expected", [
    ({"dc": 173.8, "10": 375.1}, max, 10.0), ({"10": 375.1, "dc": 173.8}, max, 10.0),
    ({"dc": 377.1, "2": 347.5}, max, None), ({"2": 347.5, "dc": 377.1}, max, None),
    ({"dc": 173.8, "10": 375.1}, min, None), ({"2": 347.5, "dc": 377.1}, min, 2.0)])
def test_extreme_picks_the_hold_in_either_order(delays, pick, expected):
    assert core.extreme(delays, pick) == expected


def test_extreme_of_no_delay_fails():
    with pytest.raises(CharacteriseError, match="no held delay"):
        core.extreme({}, max)


def test_scan_of_no_run_fails():
    with pytest.raises(CharacteriseError, match="gave 0 rise delays"):
        core.scan_history([], 0.0)


SETUP = configuration.CellSetup("char_buf", {"Y": "A"}, netlist="tests/cases/char_stuck.spice")
INVERTER = configuration.CellSetup("char_inv", {"Y": "!A"}, netlist="tests/cases/char_stuck.spice")
CORNER = configuration.Corner("tt", "tt", 1.2, 25.0)


def planned(cell, holds, load=0.001):
    arc = core.arcs(cell)[0]
    return [(point.first_high, point.hold_ns) for point in
            core.table_points(cell, CORNER, ["A", "Y", "VDD", "VSS"], arc, 0.05, load, holds)]


@pytest.mark.parametrize("holds, expected", [
    ({"rise": None, "fall": 2.0}, [(False, None)]),
    ({"rise": None, "fall": 10.0}, [(False, None), (False, 10.0)]),
    ({"rise": 2.0, "fall": None}, [(False, None), (True, None)]),
    ({"rise": 20.0, "fall": None}, [(False, None), (True, None), (True, 20.0)]),
    ({"rise": 5.0, "fall": 10.0}, [(False, None), (False, 10.0), (True, 5.0)])])
def test_table_runs_of_a_follower(holds, expected):
    """The run from the DC state with A low always; a fall after the DC state comes from a run that starts high,
    and an edge after a hold longer than the 2 ns window from a run that starts at the edge's own final level."""
    assert planned(SETUP, holds) == expected


def test_table_runs_of_a_hold_within_the_window_at_a_heavy_load():
    """At 0.3 pF the window is 18.5 ns, so a 10 ns hold is the window's run."""
    assert planned(SETUP, {"rise": None, "fall": 10.0}, load=0.3) == [(False, None)]


def test_table_runs_of_an_inverter_hold_the_input_at_the_other_level():
    """Y rises when A falls, so Y's rise after a hold of A high is the second edge of a run that starts low."""
    assert planned(INVERTER, {"rise": 5.0, "fall": None}) == [(False, None), (False, 5.0)]


SCAN = {"rise": {"dc": 114.87, "2": 116.1, "10": 114.97}, "fall": {"2": 342.72, "dc": 173.77, "10": 375.32}}


def test_taken_holds_of_a_follower():
    assert core.taken_holds(SCAN, "positive_unate", 2.0) == {"rise": 2.0, "fall": 10.0}


@pytest.mark.parametrize("slower, taken", [(1.005 * 114.87, None), (1.0051 * 114.87, 2.0)])
def test_taken_hold_just_past_the_margin(slower, taken):
    scan = {"rise": {"dc": 114.87, "2": slower}, "fall": {"2": 342.72, "dc": 173.77}}
    assert core.taken_holds(scan, "positive_unate", 2.0)["rise"] == taken


def test_taken_holds_of_an_inverter_swap_the_edges_own_histories():
    """An inverter's falling output follows the rising input, after the DC state; its rise follows the window."""
    scan = {"rise": {"dc": 58.16, "2": 58.14}, "fall": {"dc": 50.96, "2": 50.95}}
    assert core.taken_holds(scan, "negative_unate", 2.0) == {"rise": 2.0, "fall": None}


def test_taken_holds_without_the_runs_own_history_fail():
    with pytest.raises(CharacteriseError, match="no rise delay after dc"):
        core.taken_holds({"rise": {"2": 1.0, "5": 2.0}, "fall": {"2": 1.0, "dc": 2.0}}, "positive_unate", 2.0)


def test_point_rests_for_the_hold_or_the_settling_window_if_longer():
    arc = core.arcs(SETUP)[0]
    short = core.Point(SETUP, CORNER, ["A", "Y", "VDD", "VSS"], arc, 0.05, 0.3, 18.5, 2.0)
    long = core.Point(SETUP, CORNER, ["A", "Y", "VDD", "VSS"], arc, 0.05, 0.001, 2.0, 10.0)
    assert short.rest_ns == 18.5 and long.rest_ns == 10.0
    first, second, end, ramp_ns = long.times()
    assert second - first == pytest.approx(ramp_ns + 10.0) and end - second == pytest.approx(ramp_ns + 2.0)


def test_point_that_starts_high_falls_first():
    arc = core.arcs(SETUP)[0]
    deck = core.Point(SETUP, CORNER, ["A", "Y", "VDD", "VSS"], arc, 0.05, 0.001, 2.0, 5.0, first_high=True).text()
    source = next(line for line in deck.splitlines() if line.startswith("va "))
    levels = [float(word.rstrip(")")) for word in source.split("(")[1].split()[1::2]]
    assert levels == [1.2, 1.2, 0.0, 0.0, 1.2]


# DATASHEET
class Made:
    """make lib's tables of one corner, as Sources.result gives them."""

    def __init__(self, arcs):
        self.arcs = arcs

    def result(self, corner, cell):
        return {"cell": cell, "corner": corner, "holds_ns": [2.0, 10.0], "arcs": self.arcs}


def scanned(fall):
    return [{"sense": "positive_unate", "history": {"rise": {"delays_s": {"dc": 114.87e-12, "2": 116.1e-12}},
                                                   "fall": {"delays_s": fall}}}]


LIBERTY_AT_POINT = {"tt": {"cell_rise": 0.1161, "cell_fall": 0.37532}}


@pytest.mark.parametrize("fall", [{"dc": 173.77e-12, "10": 375.32e-12, "2": 342.72e-12},
                                  {"10": 375.32e-12, "2": 342.72e-12, "dc": 173.77e-12}])
def test_datasheet_rows_take_the_slowest_and_fastest_in_either_order(fall):
    rows = history_rows(Made(scanned(fall)), "rx3v_stk3_1", ["tt"], LIBERTY_AT_POINT)
    row = rows[1]
    assert (row["edge"], row["slowest_hold"], row["fastest_hold"]) == ("fall", "high for 10 ns", "high from its DC state")
    assert row["slowest"] == pytest.approx(0.37532) and row["fastest"] == pytest.approx(0.17377)


def test_datasheet_distance_of_the_fastest_by_hand():
    """173.77 ps against the Liberty's 375.32 ps is 53.7% shorter."""
    rows = history_rows(Made(scanned({"dc": 173.77e-12, "10": 375.32e-12})), "rx3v_stk3_1", ["tt"], LIBERTY_AT_POINT)
    found = {"history": rows, "point": {"slew_ns": 0.05, "load_pf": 0.01}, "input": "PAD"}
    assert "| tt | fall | 375.3 | 375.3 | high for 10 ns | 173.8 | high from its DC state | -53.7 |" in history_section(found)


def test_datasheet_of_tables_without_a_hold_scan_fails():
    with pytest.raises(DatasheetError, match="no hold scan"):
        history_rows(Made([{"sense": "positive_unate"}]), "rx3v_stk3_1", ["tt"], LIBERTY_AT_POINT)


def test_datasheet_of_a_scan_without_an_edge_fails():
    arcs = [{"sense": "positive_unate", "history": {"rise": {"delays_s": {"dc": 1e-10}}}}]
    with pytest.raises(DatasheetError, match="no fall delays"):
        history_rows(Made(arcs), "rx3v_stk3_1", ["tt"], LIBERTY_AT_POINT)


def test_liberty_in_another_time_unit_fails(tmp_path, library_file):
    other = tmp_path / "bltol_tt.lib"
    other.write_text(library_file.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"', 1))
    with pytest.raises(BenchError, match="not 1ns"):
        history.liberty_delays_ps("rx3v_stk3_1", "tt", 1.2, 25.0, other)


def scanned_edges(t, waves, point, leakage_w):
    """The two edges of a follower's run: the first after the DC state, the second after the rest."""
    first, second = ("fall", "rise") if point.first_high else ("rise", "fall")
    return {first: {"delay": 1e-10, "hold_ns": None}, second: {"delay": 3e-10, "hold_ns": point.rest_ns}}


def test_scan_keys_an_edge_by_the_time_the_input_rested(monkeypatch):
    """A 2 ns hold whose settling window grew to 4 ns is the 4 ns history, not the 2 ns one."""
    arc = core.arcs(SETUP)[0]
    grown = [core.Point(SETUP, CORNER, ["A", "Y", "VDD", "VSS"], arc, 0.05, 0.001, 4.0, 2.0, high) for high in (False, True)]
    monkeypatch.setattr(core, "measure_point", scanned_edges)
    scan = core.scan_history([(None, None, point) for point in grown], 0.0)
    assert scan == {"rise": {"dc": 1e-10, "4": 3e-10}, "fall": {"4": 3e-10, "dc": 1e-10}}
    with pytest.raises(CharacteriseError, match="no fall delay after 2"):
        core.taken_holds(scan, "positive_unate", 2.0)


def test_scan_with_one_history_of_an_edge_fails(monkeypatch):
    arc = core.arcs(SETUP)[0]
    point = core.Point(SETUP, CORNER, ["A", "Y", "VDD", "VSS"], arc, 0.05, 0.001, 2.0, 5.0)
    monkeypatch.setattr(core, "measure_point", scanned_edges)
    with pytest.raises(CharacteriseError, match="gave 1 rise delays"):
        core.scan_history([(None, None, point)], 0.0)
