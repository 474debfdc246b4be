import itertools
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from bltol import configuration, sim
from bltol.characterise import core, liberty, measure, setup, spice
from bltol.characterise.core import CharacteriseError
from bltol.characterise.liberty import LibertyError
from bltol.characterise.measure import MeasureError
from bltol.configuration import SetupError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYPICAL_LIB = ROOT / "lib" / "bltol_tt.lib"
EPSILON_0 = 8.8541878128e-12
PS = 1e-12
TIME = np.arange(601) * PS
DELAY_SLEW_NS = 0.05
DELAY_LOAD_PF = 0.01


def ramp(start_ps, stop_ps, v0, v1):
    return np.interp(TIME, [start_ps * PS, stop_ps * PS], [v0, v1])


def write(path, text):
    path.write_text(text)
    return path


# MEASURE
def test_delay_of_a_falling_output():
    """The input rises from 0 to 1.2 V between 100 and 200 ps, so it passes 0.6 V at 150 ps. The output falls
    between 160 and 310 ps, so it passes 0.96 V (80%) at 190 ps, 0.6 V at 235 ps and 0.24 V (20%) at 280 ps.
    The delay is 235 - 150 = 85 ps and the transition 280 - 190 = 90 ps."""
    delay, transition = measure.edge(TIME, ramp(100, 200, 0, 1.2), ramp(160, 310, 1.2, 0), 0.0, 1.2, True, False,
                                     core.THRESHOLDS)
    assert delay / PS == pytest.approx(85)
    assert transition / PS == pytest.approx(90)


def test_delay_of_a_rising_output():
    """The input falls from 1.2 to 0 V between 100 and 200 ps, so it passes 0.6 V at 150 ps. The output rises
    between 150 and 250 ps, so it passes 0.24 V at 170 ps, 0.6 V at 200 ps and 0.96 V at 230 ps.
    The delay is 200 - 150 = 50 ps and the transition 230 - 170 = 60 ps."""
    delay, transition = measure.edge(TIME, ramp(100, 200, 1.2, 0), ramp(150, 250, 0, 1.2), 0.0, 1.2, False, True,
                                     core.THRESHOLDS)
    assert delay / PS == pytest.approx(50)
    assert transition / PS == pytest.approx(60)


def test_thresholds_are_50_20_80():
    assert core.THRESHOLDS == {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8, "slew_derate": 1.0}


def test_glitch_before_the_edge_does_not_set_the_delay():
    """The output dips to 0.1 V for the one sample at 180 ps, then falls between 220 and 370 ps. The last
    crossings count, 0.6 V at 295 ps, so the delay is 295 - 150 = 145 ps, and 0.96 V at 250 ps and 0.24 V at
    340 ps, so the transition is 90 ps. The glitch alone would give a delay of about 30 ps."""
    vout = ramp(220, 370, 1.2, 0)
    vout[180] = 0.1
    delay, transition = measure.edge(TIME, ramp(100, 200, 0, 1.2), vout, 0.0, 1.2, True, False, core.THRESHOLDS)
    assert delay / PS == pytest.approx(145)
    assert transition / PS == pytest.approx(90)


def test_output_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="the output never crosses 0.6 V falling"):
        measure.edge(TIME, ramp(100, 200, 0, 1.2), np.full_like(TIME, 1.2), 0.0, 1.2, True, False, core.THRESHOLDS)


def test_output_that_stops_above_the_lower_threshold_fails():
    with pytest.raises(MeasureError, match="the output never crosses 0.24 V falling"):
        measure.edge(TIME, ramp(100, 200, 0, 1.2), ramp(160, 310, 1.2, 0.5), 0.0, 1.2, True, False, core.THRESHOLDS)


def test_worst_takes_the_greatest_in_either_order():
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == 3.0


def test_worst_takes_the_least_in_either_order():
    assert measure.worst([1.0, 3.0], key=min) == 1.0
    assert measure.worst([3.0, 1.0], key=min) == 1.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError, match="no state gave a value"):
        measure.worst([])


def test_charge_of_a_constant_current():
    time = np.linspace(0, 1e-9, 101)
    charge = measure.charge(time, np.full_like(time, 2e-3), 0.2345e-9, 0.7123e-9)
    assert charge / 1e-12 == pytest.approx(2e-3 * 0.4778e-9 / 1e-12)


def test_charge_of_a_ramp_with_ends_between_samples():
    """i = 1 mA/ns * t, so the charge from 0.2345 to 0.7123 ns is (0.7123^2 - 0.2345^2) / 2 pC = 0.22619 pC."""
    time = np.linspace(0, 1e-9, 101)
    charge = measure.charge(time, 1e6 * time, 0.2345e-9, 0.7123e-9)
    assert charge / 1e-12 == pytest.approx((0.7123**2 - 0.2345**2) / 2)


@pytest.mark.parametrize("start, end", [(-0.1e-9, 0.5e-9), (0.5e-9, 1.1e-9)])
def test_charge_window_outside_the_run_fails(start, end):
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.charge(time, np.ones_like(time), start, end)


def test_internal_energy():
    """At 1.2 V with 5 fC from VDD and 7 fC into VSS, the supplies give 1.2 * (5 + 7) / 2 = 7.2 fJ. The 2 fF
    load takes 2 * 1.2^2 / 2 = 1.44 fJ and 100 pW of leakage over 1 ns takes 1e-4 fJ, which leaves 5.7599 fJ."""
    energy = measure.internal_energy(1.2, 5e-15, 7e-15, 2e-15, 100e-12, 1e-9)
    assert energy / 1e-15 == pytest.approx(5.7599)


# SETUP
FUNCTIONS = [
    ("!A", lambda a, b, c: 1 - a),
    ("A&B", lambda a, b, c: a & b),
    ("A|B", lambda a, b, c: a | b),
    ("A^B", lambda a, b, c: a ^ b),
    ("!(A&B)", lambda a, b, c: 1 - (a & b)),
    ("(A|B)&C", lambda a, b, c: (a | b) & c),
    ("A|B&C", lambda a, b, c: a | (b & c)),
    ("!A&B|C", lambda a, b, c: ((1 - a) & b) | c),
    ("A&B^C", lambda a, b, c: a & (b ^ c)),
    ("!(A^B)|C", lambda a, b, c: (1 - (a ^ b)) | c),
    ("A^B^C", lambda a, b, c: a ^ b ^ c),
    ("A^!B", lambda a, b, c: a ^ (1 - b)),
]


@pytest.mark.parametrize("function, truth", FUNCTIONS)
def test_evaluate_against_truth_table(function, truth):
    for a, b, c in itertools.product((0, 1), repeat=3):
        levels = {"A": a, "B": b, "C": c}
        assert setup.evaluate(function, levels) == truth(a, b, c), levels


def test_evaluate_of_an_unknown_pin_fails():
    with pytest.raises(SetupError, match="names B, which has no level"):
        setup.evaluate("A&B", {"A": 1})


def test_corners_of_the_limits_file():
    found = configuration.corners()
    assert set(found) == {"tt", "ss"}
    assert (found["tt"].process, found["tt"].vdd, found["tt"].temp) == ("tt", 1.2, 25.0)


def test_corners_of_a_missing_file_fail(tmp_path):
    with pytest.raises(SetupError, match="no limits file"):
        configuration.corners(tmp_path / "missing.toml")


def test_corners_of_garbled_toml_fail(tmp_path):
    path = write(tmp_path / "garbled.toml", '[[corner]]\nname = "tt\nvdd = 1.2\n')
    with pytest.raises(SetupError, match="garbled.toml"):
        configuration.corners(path)


def test_corners_of_a_file_with_no_corner_fail(tmp_path):
    path = write(tmp_path / "empty.toml", 'kind = "cells"\nkit = "ihp-sg13g2"\n')
    with pytest.raises(SetupError, match="names no corner"):
        configuration.corners(path)


def test_corner_without_vdd_fails(tmp_path):
    path = write(tmp_path / "short.toml", '[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(SetupError, match="a corner lacks 'vdd'"):
        configuration.corners(path)


def test_cell_setup_of_an_unknown_cell_fails():
    with pytest.raises(SetupError, match="no characterisation setup for 'nokit_inv_1'"):
        configuration.cell_setup("nokit_inv_1")


# DECK
def test_ramp_covers_the_slew_over_60_percent():
    assert spice.ramp_ns(0.06) == pytest.approx(0.1)


# LIBERTY
def lookup_table():
    return liberty.timing(liberty.read(CASES / "char_lookup.lib"), "char_inv", "A", "Y").first("cell_rise")


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "group library \\(x\\) is never closed"),
    ("library (x) {\n  time_unit : \"1ns\";\n}\n}\n", "a '}' closes no group"),
    ("time_unit : \"1ns\";\nlibrary (x) {\n}\n", "attribute time_unit lies outside any group"),
])
def test_reader_of_garbled_liberty_fails(text, message):
    with pytest.raises(LibertyError, match=message):
        liberty.parse(text)


def test_reader_of_a_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.read(tmp_path / "missing.lib")


@pytest.mark.parametrize("slew, load, value", [
    (0.1, 0.01, 1), (0.1, 0.02, 2), (0.1, 0.04, 4), (0.3, 0.01, 3), (0.3, 0.02, 5), (0.3, 0.04, 9),
])
def test_lookup_at_a_grid_point(slew, load, value):
    assert liberty.lookup(lookup_table(), slew, load) == pytest.approx(value, rel=1e-12)


def test_lookup_between_points():
    """At slew 0.15 and load 0.03, u = (0.15 - 0.1) / 0.2 = 0.25 and v = (0.03 - 0.02) / 0.02 = 0.5 in the
    cell between values 2, 4 (slew 0.1) and 5, 9 (slew 0.3):
    0.75 * 0.5 * 2 + 0.25 * 0.5 * 5 + 0.75 * 0.5 * 4 + 0.25 * 0.5 * 9 = 4.0.
    Exchanging u and v would give 4.25."""
    assert liberty.lookup(lookup_table(), 0.15, 0.03) == pytest.approx(4.0, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.3001, 0.02), (0.0999, 0.02), (0.2, 0.0401), (0.2, 0.0099)])
def test_lookup_past_the_grid_fails(slew, load):
    with pytest.raises(LibertyError, match="outside the table"):
        liberty.lookup(lookup_table(), slew, load)


def synthetic_result():
    base = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0]])
    tables = {"cell_rise": 1.0e-11 * base, "cell_fall": 1.3e-11 * base, "rise_transition": 1.7e-11 * base,
              "fall_transition": 1.9e-11 * base, "rise_power": 1.1e-15 * base, "fall_power": 1.5e-15 * base}
    return {"cell": "char_inv", "corner": "tt", "vdd": 1.2, "temp": 25.0, "functions": {"Y": "!A"},
            "slews_ns": [0.01, 0.1], "loads_pf": [0.002, 0.02, 0.2], "leakage_w": {"!A": 60e-12, "A": 120e-12},
            "arcs": [{"related": "A", "pin": "Y", "sense": "negative_unate", "when": "",
                      **{kind: values.tolist() for kind, values in tables.items()}}],
            "pins": {"A": {"rise_capacitance": 7.0e-15, "fall_capacitance": 7.4e-15}}}


@pytest.fixture(scope="module")
def written():
    corner = configuration.Corner("tt", "tt", 1.2, 25.0)
    result = synthetic_result()
    text = liberty.write("char_tt", corner, [result], {"char_inv": 18.144}, "synthetic tables")
    return result, text, liberty.parse(text)


def test_written_liberty_names_its_generator(written):
    _, text, _ = written
    assert text.splitlines()[0].startswith("/* Generated by bltol.characterise")


def test_written_liberty_states_the_measured_thresholds(written):
    _, _, library = written
    for edge in ("rise", "fall"):
        assert library.number(f"input_threshold_pct_{edge}") == 50
        assert library.number(f"output_threshold_pct_{edge}") == 50
        assert library.number(f"slew_lower_threshold_pct_{edge}") == 20
        assert library.number(f"slew_upper_threshold_pct_{edge}") == 80


def test_written_liberty_reads_back_tables(written):
    result, _, library = written
    arc = liberty.timing(library, "char_inv", "A", "Y")
    power = liberty.cell(library, "char_inv").first("pin", "Y").first("internal_power")
    assert arc.attributes["timing_sense"] == "negative_unate"
    for group, kind, scale in [(arc, kind, 1e9) for kind in liberty.TABLES] + \
                              [(power, kind, 1e12) for kind in ("rise_power", "fall_power")]:
        slews, loads, values = liberty.table(group.first(kind))
        assert slews.tolist() == result["slews_ns"] and loads.tolist() == result["loads_pf"]
        np.testing.assert_allclose(values, np.array(result["arcs"][0][kind]) * scale, rtol=1e-5, err_msg=kind)


def test_written_liberty_reads_back_area_capacitance_and_leakage(written):
    _, _, library = written
    cell = liberty.cell(library, "char_inv")
    pin = cell.first("pin", "A")
    leakage = {group.attributes["when"]: group.number("value") for group in cell.all("leakage_power")}
    assert cell.number("area") == pytest.approx(18.144)
    assert pin.number("rise_capacitance") == pytest.approx(7.0e-3)
    assert pin.number("fall_capacitance") == pytest.approx(7.4e-3)
    assert pin.number("capacitance") == pytest.approx(7.2e-3)
    assert leakage == {"!A&Y": pytest.approx(60.0), "A&!Y": pytest.approx(120.0)}
    assert cell.number("cell_leakage_power") == pytest.approx(90.0)


# CORE
STUCK = configuration.CellSetup("char_stuck", {"Y": "!A"}, netlist="tests/cases/char_stuck.spice")


@pytest.fixture(scope="module")
def stuck_error(tmp_path_factory):
    workers = core.Workers(tmp_path_factory.mktemp("stuck"), 1)
    try:
        with pytest.raises(CharacteriseError) as error:
            core.characterise(STUCK, configuration.corners()["tt"], workers, slews=(0.05,), loads=(0.001,))
    finally:
        workers.close()
    return str(error.value)


def test_point_that_never_settles_fails(stuck_error):
    assert "did not settle" in stuck_error and f"after {core.TRIES} tries" in stuck_error


def test_point_that_never_settles_names_the_longest_window(stuck_error):
    longest = core.first_window_ns(STUCK, 0.001) * 2 ** (core.TRIES - 1)
    assert f"within {longest:g} ns" in stuck_error


@pytest.mark.parametrize("ports", [["A", "Y", "VDD"], ["A", "Y", "VDD", "VSS", "B"], ["A", "Z", "VDD", "VSS"]])
def test_check_ports_of_other_ports_fails(ports):
    with pytest.raises(SetupError, match="are not A VDD VSS Y"):
        core.check_ports(configuration.cell_setup("grinv_2"), ports)


def test_characterise_of_a_netlist_with_other_ports_fails(tmp_path):
    renamed = configuration.CellSetup("char_stuck", {"Z": "!A"}, netlist="tests/cases/char_stuck.spice")
    workers = core.Workers(tmp_path, 1)
    try:
        with pytest.raises(SetupError, match="the netlist's ports A Y VDD VSS are not A VDD VSS Z"):
            core.characterise(renamed, configuration.corners()["tt"], workers)
    finally:
        workers.close()


# AGAINST A SECOND SIMULATION
def extract(path):
    commands = []
    if not (ROOT / "build" / "gds" / "grinv_2.gds").exists():
        commands.append([sys.executable, "-m", "bltol.build", "gds", "grinv_2"])
    commands.append(["signoff", "extract", "signoff/bltol.toml", "grinv_2"])
    for command in commands:
        try:
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            pytest.fail(f"{path} is missing and {command[0]} is not on PATH; run `make extract`")
        if done.returncode != 0:
            pytest.fail(f"{path} is missing and `{' '.join(command)}` failed; run `make extract`\n"
                        f"{done.stdout}{done.stderr}")
    if not path.exists():
        pytest.fail(f"{path} is missing after signoff extract; run `make extract`")


@pytest.fixture(scope="module")
def netlist():
    path = configuration.cell_setup("grinv_2").netlist_path()
    if not path.exists():
        extract(path)
    assert re.search(r"^\.subckt grinv_2 A Y VDD VSS\s*$", path.read_text(), re.M), \
        f"{path} holds no .subckt grinv_2 A Y VDD VSS"
    return path


@pytest.fixture(scope="module")
def corner():
    return configuration.corners()["tt"]


@pytest.fixture(scope="module")
def typical():
    return liberty.read(TYPICAL_LIB)


def header(title, corner, netlist):
    models = sim.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return [f"* {title}", f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", f'.include "{netlist}"',
            "xinv a y vdd vss grinv_2", f"vsupply vdd 0 {corner.vdd:g}", "vground vss 0 0"]


def simulate(folder, name, lines):
    (folder / ".spiceinit").write_text(sim.spiceinit())
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"^\s*error", log, re.I | re.M), f"ngspice failed on {name}.sp\n{log}"
    return log


def printed(log, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    assert match, f"ngspice printed no {name}\n{log}"
    try:
        return float(match[1])
    except ValueError:
        pytest.fail(f"ngspice printed {name} = {match[1]}\n{log}")


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    assert match, f"cannot read the SPICE number {text!r}"
    return float(match[1]) * scale.get(match[2], 1.0)


def netlist_parts(path):
    devices, capacitors = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 6 and words[0][0] in "Xx" and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            values = {key: spice_number(value) for key, value in (word.split("=") for word in words[6:])}
            devices.append({"kind": words[5][-4:], "d": words[1], "g": words[2], "s": words[3], **values})
        elif len(words) == 4 and words[0][0] in "Cc":
            capacitors.append((words[1], words[2], spice_number(words[3])))
    assert devices and capacitors, f"{path} holds no sg13_lv devices or no wiring capacitors"
    return devices, capacitors


def model_value(kind, name, process):
    """A parameter of the kit's sg13g2_lv_KIND_psp model, times its factor at the process corner."""
    models = sim.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    text = (models / "sg13g2_moslv_parm.lib").read_text()
    start = text.find(f".model sg13g2_lv_{kind}_psp ")
    assert start >= 0, f"sg13g2_moslv_parm.lib holds no sg13g2_lv_{kind}_psp"
    end = text.find(".model", start + 1)
    match = re.compile(rf"\b{name}\s*=\s*'?([-+0-9.eE]+)(?:\*(\w+))?").search(text, start, end)
    assert match, f"sg13g2_lv_{kind}_psp has no {name}"
    if not match[2]:
        return float(match[1])
    corners = (models / "cornerMOSlv.lib").read_text()
    section = re.search(rf"^\.lib\s+mos_{process}\b(.*?)^\.endl", corners, re.I | re.M | re.S)
    assert section, f"cornerMOSlv.lib has no section mos_{process}"
    factor = re.search(rf"\.param\s+{match[2]}\s*=\s*([-+0-9.eE]+)", section[1])
    assert factor, f"mos_{process} sets no {match[2]}"
    return float(match[1]) * float(factor[1])


def oxide_capacitance(kind, process):
    return model_value(kind, "epsroxo", process) * EPSILON_0 / model_value(kind, "toxo", process)


def grinv_2_power(typical):
    group = liberty.cell(typical, "grinv_2").first("pin", "Y").first("internal_power")
    assert group is not None and group.attributes.get("related_pin") == "A", "grinv_2 has no internal_power from A"
    return group


def test_delay_and_transition_against_meas(tmp_path, netlist, corner, typical):
    vdd = corner.vdd
    ramp_ns = DELAY_SLEW_NS / (0.8 - 0.2)
    rise, fall, stop = 0.1, 1.1, 2.2
    wave = f"pwl(0 0 {rise}n 0 {rise + ramp_ns:.6g}n {vdd:g} {fall}n {vdd:g} {fall + ramp_ns:.6g}n 0)"
    mid, lower, upper = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    lines = header("grinv_2 delay and transition", corner, netlist) + [
        f"vin a 0 {wave}",
        f"cload y 0 {DELAY_LOAD_PF}p",
        f".tran 1p {stop}n 0 1p",
        f".meas tran cell_fall trig v(a) val={mid:g} rise=1 targ v(y) val={mid:g} fall=1",
        f".meas tran cell_rise trig v(a) val={mid:g} fall=1 targ v(y) val={mid:g} rise=1",
        f".meas tran fall_transition trig v(y) val={upper:g} fall=1 targ v(y) val={lower:g} fall=1",
        f".meas tran rise_transition trig v(y) val={lower:g} rise=1 targ v(y) val={upper:g} rise=1",
        ".end"]
    log = simulate(tmp_path, "delay", lines)

    arc = liberty.timing(typical, "grinv_2", "A", "Y")
    found = {kind: liberty.lookup(arc.first(kind), DELAY_SLEW_NS, DELAY_LOAD_PF) for kind in liberty.TABLES}
    for kind, value in found.items():
        assert value == pytest.approx(printed(log, kind) * 1e9, rel=0.03), kind

    # a swap of the edges must show
    assert abs(found["cell_rise"] - found["cell_fall"]) > 0.03 * max(found["cell_rise"], found["cell_fall"])
    assert abs(found["rise_transition"] - found["fall_transition"]) > 0.03 * max(found["rise_transition"],
                                                                                  found["fall_transition"])


@pytest.mark.parametrize("level, when", [(0, "!A&Y"), (1, "A&!Y")])
def test_leakage_against_operating_point(tmp_path, netlist, corner, typical, level, when):
    lines = header(f"grinv_2 leakage, {when}", corner, netlist) + [
        f"vin a 0 {corner.vdd * level:g}", ".control", "op", "print i(vsupply)", "print i(vin)", "quit", ".endc", ".end"]
    log = simulate(tmp_path, "leakage", lines)
    # the supply's power and the input's, whose gate current the Liberty counts too
    watts = -printed(log, "i(vsupply)") * corner.vdd - printed(log, "i(vin)") * corner.vdd * level

    cell = liberty.cell(typical, "grinv_2")
    states = {group.attributes.get("when"): group.number("value") for group in cell.all("leakage_power")}
    assert when in states, f"grinv_2 has no leakage_power when {when}"
    assert states[when] == pytest.approx(watts / 1e-12, rel=0.02)


def test_input_capacitance_against_gate_area(netlist, corner, typical):
    """Hand estimate of the capacitance of A at tt, from the extracted netlist and the kit's model cards:

    - oxide, Cox = EPSROXO * eps0 / TOXO with EPSROXO 3.9, 15.41 fF/um2 for the NMOS (TOXO 2.2404 nm) and
      17.53 fF/um2 for the PMOS (1.9704 nm), over four fingers of 0.40 by 0.13 um and four of 0.56 by 0.13 um,
      3.21 + 5.10 = 8.31 fF
    - wiring on A, 0.52 fF to VDD and 0.66 fF to VSS
    - Miller term, the A-Y coupling of 0.27 fF counted twice because Y swings against A, 0.53 fF

    The estimate is 10.0 fF. The oxide term takes the whole drawn gate over the full swing and ignores the
    threshold, so the estimate lies above the charge that the simulation finds. Liberty's capacitance must lie
    within a factor of 1.4 of the estimate, which a factor of 2 either way breaks.
    """
    devices, capacitors = netlist_parts(netlist)
    oxide = sum(oxide_capacitance(d["kind"], corner.process) * d["w"] * d["l"] * d.get("m", 1)
                for d in devices if d["g"] == "A")
    wiring = sum(value for a, b, value in capacitors if "A" in (a, b) and {a, b} != {"A", "Y"})
    miller = 2 * sum(value for a, b, value in capacitors if {a, b} == {"A", "Y"})
    estimate = oxide + wiring + miller
    assert estimate / 1e-15 == pytest.approx(10.0, rel=0.01)

    pin = liberty.cell(typical, "grinv_2").first("pin", "A")
    for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = pin.number(key) * 1e-12
        assert estimate / 1.4 <= value <= estimate * 1.4, (key, value, estimate)


def test_switching_energy_within_hand_bounds(netlist, corner, typical):
    """Hand bounds on rise_power + fall_power at the fastest slew and the lightest load, at 1.2 V.

    Once a cycle the supply charges Y's own wiring to the rails, 0.49 + 0.35 = 0.84 fF, so the energy of the
    two edges is at least 0.84 fF * 1.2^2 = 1.2 fJ. The supply charges no more than these once a cycle:

    - every gate oxide at its drawn length, 8.31 fF (as in the capacitance estimate)
    - the wiring on A and Y, with the A-Y coupling counted twice because its ends swing against each other, 2.56 fF
    - the junctions on Y at zero bias, CJORBOT * AD + CJORSTI * PD + CJORGAT * W from the model cards, 0.97 fF

    That bounds the internal capacitance by 11.8 fF and the energy by 11.8 fF * 1.2^2 = 17 fJ. Short-circuit
    charge, which is least at the fastest slew, is left out of the bound.
    """
    power = grinv_2_power(typical)
    energy = sum(liberty.table(power.first(kind))[2][0, 0] for kind in ("rise_power", "fall_power")) * 1e-12

    devices, capacitors = netlist_parts(netlist)
    process, vdd = corner.process, corner.vdd
    oxide = sum(oxide_capacitance(d["kind"], process) * d["w"] * d["l"] * d.get("m", 1) for d in devices)
    wiring = sum(value * (2 if {a, b} == {"A", "Y"} else 1) for a, b, value in capacitors if {a, b} & {"A", "Y"})
    junction = 0.0
    for d in devices:
        for side in ("d", "s"):
            if d[side] == "Y":
                junction += (model_value(d["kind"], "cjorbot", process) * d[f"a{side}"]
                             + model_value(d["kind"], "cjorsti", process) * d[f"p{side}"]
                             + model_value(d["kind"], "cjorgat", process) * d["w"]) * d.get("m", 1)
    rails = sum(value for a, b, value in capacitors if "Y" in (a, b) and {a, b} & {"VDD", "VSS"})
    assert (oxide + wiring + junction) / 1e-15 == pytest.approx(11.8, rel=0.01)

    assert rails * vdd**2 < energy < (oxide + wiring + junction) * vdd**2


def test_switching_energy_against_supply_charge(tmp_path, netlist, corner, typical):
    """Over one input pulse, with the output settled at both ends, the supply gives the load's C * V^2 and the
    cell's own energy of both edges, so rise_power + fall_power = V * Q(VDD) - C * V^2. Leakage over the
    1.15 ns window is about 1e-4 fJ and is left in."""
    power = grinv_2_power(typical)
    slews, loads, _ = liberty.table(power.first("rise_power"))
    slew_ns, load_pf = slews[0], loads[0]
    energy = sum(liberty.table(power.first(kind))[2][0, 0] for kind in ("rise_power", "fall_power")) * 1e-12

    vdd = corner.vdd
    ramp_ns = slew_ns / (0.8 - 0.2)
    rise, fall, stop = 0.1, 0.6, 1.2
    wave = f"pwl(0 0 {rise}n 0 {rise + ramp_ns:.6g}n {vdd:g} {fall}n {vdd:g} {fall + ramp_ns:.6g}n 0)"
    lines = header("grinv_2 supply charge over one pulse", corner, netlist) + [
        f"vin a 0 {wave}",
        f"cload y 0 {load_pf:g}p",
        f".tran 1p {stop}n 0 1p",
        f".meas tran supply_charge integ i(vsupply) from=0.05n to={stop}n",
        ".end"]
    charge = -printed(simulate(tmp_path, "energy", lines), "supply_charge")

    assert energy / 1e-15 == pytest.approx((vdd * charge - load_pf * 1e-12 * vdd**2) / 1e-15, rel=0.10)
