import dataclasses
import os
import pathlib
import re
import subprocess

import numpy as np
import pytest

from bltol import configuration, sim
from bltol.characterise import core, liberty, measure, setup
from bltol.characterise.measure import MeasureError
from bltol.configuration import SetupError
from bltol.receivers.report.common import schematic
from bltol.sim import SimulationError
from bltol.sim.diodes import kit_copies

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise_receivers"
DIVIDER = ROOT / "spice" / "pad_esd.sp"
FIXTURE = "xfix pad esdbus vss pad_esd"
VPAD = 3.3
PS = 1e-12
TIME = np.arange(601) * PS
SLEW_NS = 0.05
LOAD_PF = 0.01


def ramp(start_ps, stop_ps, v0, v1):
    return np.interp(TIME, [start_ps * PS, stop_ps * PS], [v0, v1])


def tt():
    return configuration.corners()["tt"]


def configured(name="receivers.toml", cell="rx3v_hv_1"):
    return setup.configure(configuration.cell_setup(cell), CASES / name)


# CONFIGURATION
def test_configure_reads_levels_fixture_and_includes():
    found = configured()
    assert found.levels == {"PAD": (0, "vpad")}
    assert found.fixture == FIXTURE
    assert found.includes == (DIVIDER,)


def test_configure_gives_a_cell_with_no_entry_the_includes_alone():
    found = configured(cell="grinv_2")
    assert (found.levels, found.fixture, found.includes) == ({}, "", (DIVIDER,))


def test_library_cells_come_from_the_configuration():
    assert setup.library_cells(CASES / "receivers.toml") == ["grinv_2", "rx3v_hv_1"]


@pytest.mark.parametrize("name, message", [
    ("no_fixture.toml", "gives rx3v_hv_1 no fixture"),
    ("no_levels.toml", "gives rx3v_hv_1 no levels"),
    ("missing_model.toml", "spice.include names build/nokit/dantenna_tt0.lib, and .* does not exist"),
    ("missing_fixture_file.toml", "spice.include names spice/nokit_divider.sp, and .* does not exist"),
    ("levels_unknown_pin.toml", "names A, which is no pin of its function"),
    ("levels_one_value.toml", re.escape("levels.PAD of rx3v_hv_1 is ['vpad'], not [low, high]")),
    ("garbled.toml", "garbled.toml"),
    ("nokit.toml", "no signoff configuration"),
])
def test_configure_of_a_bad_configuration_fails(name, message):
    with pytest.raises(SetupError, match=message):
        configured(name)


@pytest.mark.parametrize("name, message", [
    ("levels_reversed.toml", "the high level must lie above the low"),
    ("levels_unknown_param.toml", "names vio, which is neither vdd nor a param of corner tt"),
    ("levels_call.toml", "holds more than numbers"),
])
def test_levels_that_give_no_swing_fail(name, message):
    with pytest.raises(SetupError, match=message):
        configured(name).input_levels(tt())


def test_levels_follow_the_corner():
    found = configured()
    high_pad = dataclasses.replace(tt(), params=(("vpad", 3.6),))
    assert found.input_levels(tt()) == {"PAD": (0.0, VPAD)}
    assert found.input_levels(high_pad) == {"PAD": (0.0, 3.6)}
    assert configuration.volts("vdd + 2.1", tt(), "test") == pytest.approx(3.3)
    assert configuration.volts("vdd + 2.1", configuration.corners()["ss"], "test") == pytest.approx(3.18)


@pytest.mark.parametrize("vpad, fails", [(0.0, True), (0.001, False)])
def test_levels_with_no_swing_fail_and_a_millivolt_passes(vpad, fails):
    corner = dataclasses.replace(tt(), params=(("vpad", vpad),))
    if fails:
        with pytest.raises(SetupError, match=re.escape("levels.PAD is [0, 0] V at tt")):
            configured().input_levels(corner)
    else:
        assert configured().input_levels(corner) == {"PAD": (0.0, 0.001)}


def test_inputs_without_levels_swing_to_vdd():
    assert configuration.cell_setup("grinv_2").input_levels(tt()) == {"A": (0.0, 1.2)}


def test_characterise_with_reversed_levels_fails_before_any_run(tmp_path):
    workers = core.Workers(tmp_path, 1)
    try:
        with pytest.raises(SetupError, match="the high level must lie above the low"):
            core.characterise(configured("levels_reversed.toml"), tt(), workers, slews=(SLEW_NS,), loads=(LOAD_PF,))
    finally:
        workers.close()
    assert not list(tmp_path.rglob("*.sp"))


# DECKS
@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    """rx3v_hv_1 from a fixed copy of its earlier CDL, as the receiver report converts it, with the tt0 diodes beside
    it. The copy keeps the tests' figures and the edges' difference apart from later changes to the cell."""
    folder = tmp_path_factory.mktemp("standin")
    (folder / "rx3v_hv_1.spice").write_text(schematic("rx3v_hv_1", CASES / "rx3v_hv_1_previous.cdl"))
    (folder / "dantenna_tt0.lib").write_text(kit_copies())
    found = configured()
    return dataclasses.replace(found, netlist=str(folder / "{cell}.spice"), includes=(*found.includes, folder / "dantenna_tt0.lib"))


def arc_of(found):
    arcs = core.arcs(found)
    assert [(pin, out, sense) for pin, out, sense, _ in arcs] == [("PAD", "Y", "positive_unate")]
    return arcs[0]


def pwl_points(deck, source):
    match = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)", deck, re.M)
    assert match, f"no PWL source {source} in the deck"
    words = match[1].split()
    return [(float(t.rstrip("n")), float(v)) for t, v in zip(words[::2], words[1::2])]


def test_point_deck_drives_pad_to_vpad_with_the_fixture(standin):
    ports = sim.subckt_ports(standin.netlist_path(), "rx3v_hv_1")
    deck = core.Point(standin, tt(), ports, arc_of(standin), SLEW_NS, LOAD_PF, 2.0).text()
    lines = deck.splitlines()
    points = pwl_points(deck, "vpad")
    assert [v for _, v in points] == [0, 0, VPAD, VPAD, 0]
    assert points[2][0] - points[1][0] == pytest.approx(SLEW_NS / 0.6, rel=1e-4)
    assert ".param vpad=3.3" in lines and "vvdd vdd 0 1.2" in lines
    assert FIXTURE in lines and lines.index(FIXTURE) > lines.index("xdut pad y vdd vss rx3v_hv_1")
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == [f'.include "{path}"' for path in (*standin.includes, standin.netlist_path())]


@pytest.mark.parametrize("rising, levels", [(True, [0, 0, VPAD]), (False, [VPAD, VPAD, 0])])
def test_charge_deck_starts_from_the_level_before_the_edge(standin, rising, levels):
    ports = sim.subckt_ports(standin.netlist_path(), "rx3v_hv_1")
    trial = core.Charge(standin, tt(), ports, arc_of(standin), rising, 2.5)
    deck = trial.text()
    points = pwl_points(deck, "vpad")
    middle, end, edge = trial.times()
    assert [v for _, v in points] == levels
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(middle, rel=1e-5)
    assert end == pytest.approx(middle + edge + 2.5)
    assert FIXTURE in deck.splitlines()


@pytest.mark.parametrize("level, volts", [(0, "0"), (1, "3.3")])
def test_leakage_deck_holds_pad_at_its_level(standin, level, volts):
    ports = sim.subckt_ports(standin.netlist_path(), "rx3v_hv_1")
    lines = core.leakage_deck(standin, tt(), ports, {"PAD": level}).splitlines()
    assert f"vpad pad 0 {volts}" in lines and FIXTURE in lines


# THRESHOLDS
def test_delay_is_taken_at_half_of_each_pins_swing():
    """PAD rises from 0 to 3.3 V between 100 and 200 ps, so it passes 1.65 V at 150 ps. Y rises from 0 to 1.2 V
    between 160 and 310 ps, so it passes 0.24 V at 190 ps, 0.6 V at 235 ps and 0.96 V at 280 ps. The delay is
    85 ps and the transition 90 ps. Taken at 0.6 V on PAD, as on a core input, the delay would be 116.8 ps."""
    delay, transition = measure.edge(TIME, ramp(100, 200, 0, VPAD), ramp(160, 310, 0, 1.2), 0.0, 1.2, True, True,
                                     core.THRESHOLDS, input_levels=(0.0, VPAD))
    assert delay / PS == pytest.approx(85)
    assert transition / PS == pytest.approx(90)
    on_vdd, _ = measure.edge(TIME, ramp(100, 200, 0, VPAD), ramp(160, 310, 0, 1.2), 0.0, 1.2, True, True, core.THRESHOLDS)
    assert on_vdd / PS == pytest.approx(235 - (100 + 100 * 0.6 / VPAD))


def test_delay_of_a_falling_pad():
    """PAD falls from 3.3 V between 100 and 200 ps (1.65 V at 150 ps); Y falls from 1.2 V between 170 and 270 ps,
    0.96 V at 190 ps, 0.6 V at 220 ps, 0.24 V at 250 ps: delay 70 ps, transition 60 ps."""
    delay, transition = measure.edge(TIME, ramp(100, 200, VPAD, 0), ramp(170, 270, 1.2, 0), 0.0, 1.2, False, False,
                                     core.THRESHOLDS, input_levels=(0.0, VPAD))
    assert delay / PS == pytest.approx(70)
    assert transition / PS == pytest.approx(60)


def test_input_levels_that_give_no_swing_fail():
    with pytest.raises(MeasureError, match="no swing"):
        measure.edge(TIME, ramp(100, 200, 0, VPAD), ramp(160, 310, 0, 1.2), 0.0, 1.2, True, True, core.THRESHOLDS,
                     input_levels=(VPAD, 0.0))


# ENERGY
def test_supply_energy_of_each_edge():
    """At 1.2 V, a rising Y with 20 fC from VDD gives 24 fJ, less the 10 fF load's 10 * 1.2^2 = 14.4 fJ and 100 pW
    over 2 ns (2e-4 fJ), 9.5998 fJ. A falling Y with 5 fC gives 6 - 2e-4 = 5.9998 fJ. Together they are VDD's
    30 fJ less the load's CV2 and the leakage, as signoff counts the pair."""
    rise = measure.supply_energy(1.2, 20e-15, 10e-15, True, 100e-12, 2e-9)
    fall = measure.supply_energy(1.2, 5e-15, 10e-15, False, 100e-12, 2e-9)
    assert rise / 1e-15 == pytest.approx(9.5998)
    assert fall / 1e-15 == pytest.approx(5.9998)
    assert (rise + fall) / 1e-15 == pytest.approx(30 - 14.4 - 4e-4)


# LIBERTY
def synthetic(cell, pin, levels, vdd=1.2):
    tables = {kind: [[1e-10, 2e-10], [3e-10, 4e-10]] for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    tables |= {"rise_power": [[1e-15, 2e-15], [3e-15, 4e-15]], "fall_power": [[2e-15, 3e-15], [4e-15, 5e-15]]}
    return {"cell": cell, "corner": "tt", "vdd": vdd, "temp": 25.0, "functions": {"Y": pin}, "slews_ns": [0.01, 0.1],
            "loads_pf": [0.001, 0.01], "leakage_w": {f"!{pin}": 1e-10, pin: 2e-10}, "levels": {pin: levels},
            "arcs": [{"related": pin, "pin": "Y", "sense": "positive_unate", "when": "", **tables}],
            "pins": {pin: {"rise_capacitance": 1.5e-13, "fall_capacitance": 1.2e-13}}}


@pytest.fixture(scope="module")
def written():
    results = [synthetic("rx3v_a", "PAD", [0.0, VPAD]), synthetic("rx3v_b", "PAD", [0.0, 3.6]),
               synthetic("core_buf", "A", [0.0, 1.2])]
    text = liberty.write("recv_tt", tt(), results, {"rx3v_a": 1.0, "rx3v_b": 1.0, "core_buf": 1.0}, "synthetic tables")
    return liberty.parse(text)


def test_liberty_states_each_pad_swing_once(written):
    groups = {group.name: group for group in written.all("input_voltage")}
    assert set(groups) == {"levels_0_3p3", "levels_0_3p6"}
    assert {key: groups["levels_0_3p3"].number(key) for key in ("vil", "vih", "vimin", "vimax")} == \
        {"vil": 0, "vih": VPAD, "vimin": 0, "vimax": VPAD}
    assert groups["levels_0_3p6"].number("vih") == 3.6


def test_liberty_pins_name_their_own_swing(written):
    assert liberty.cell(written, "rx3v_a").first("pin", "PAD").attributes["input_voltage"] == "levels_0_3p3"
    assert liberty.cell(written, "rx3v_b").first("pin", "PAD").attributes["input_voltage"] == "levels_0_3p6"
    assert "input_voltage" not in liberty.cell(written, "core_buf").first("pin", "A").attributes


def test_liberty_thresholds_stay_shares_of_the_swing(written):
    for edge in ("rise", "fall"):
        assert written.number(f"input_threshold_pct_{edge}") == 50
        assert written.number(f"slew_lower_threshold_pct_{edge}") == 20
        assert written.number(f"slew_upper_threshold_pct_{edge}") == 80


# AGAINST A SECOND SIMULATION
def test_fixture_with_no_divider_model_fails(tmp_path, standin):
    without = dataclasses.replace(standin, includes=tuple(path for path in standin.includes if path != DIVIDER))
    ports = sim.subckt_ports(without.netlist_path(), "rx3v_hv_1")
    with pytest.raises(SimulationError, match="unknown subckt: xfix pad esdbus vss pad_esd"):
        core.leakage_state(tmp_path, without, tt(), ports, {"PAD": 0})


@pytest.fixture(scope="module")
def characterised(standin, tmp_path_factory):
    workers = core.Workers(tmp_path_factory.mktemp("characterise"), 1)
    try:
        return core.characterise(standin, tt(), workers, slews=(SLEW_NS,), loads=(LOAD_PF,))
    finally:
        workers.close()


def header(title, corner, found):
    models = sim.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f"* {title}", f".lib {models}/cornerMOSlv.lib mos_{corner.process}", f".lib {models}/cornerMOShv.lib mos_{corner.process}",
             f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerDIO.lib dio_tt", f".temp {corner.temp:g}"]
    lines += [f'.include "{path}"' for path in (*found.includes, found.netlist_path())]
    return lines + ["xdut pad y vdd vss rx3v_hv_1", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]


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
    return float(match[1])


def test_table_point_against_meas(tmp_path, standin, characterised):
    """cell_rise, cell_fall and both transitions at 50 ps and 10 fF against ngspice's own measures, PAD timed at
    1.65 V and Y at 0.6 V (delay) and 0.24 and 0.96 V (transition). Each edge is measured after the DC state and
    after 2 ns at the other level, from a run that starts with PAD low and one that starts high; the table must hold
    the slower of the two, with the transition of the same run."""
    corner, edge = tt(), SLEW_NS / 0.6
    first, second, stop = 0.1, 2.2, 4.4
    measured = {}
    for start in ("low", "high"):
        a, b = (0, VPAD) if start == "low" else (VPAD, 0)
        wave = f"pwl(0 {a} {first}n {a} {first + edge:.6g}n {b} {second}n {b} {second + edge:.6g}n {a})"
        lines = header(f"rx3v_hv_1 delay and transition, PAD {start} from DC", corner, standin) + [
            f"vpad pad 0 {wave}", FIXTURE, f"cload y 0 {LOAD_PF}p", ".option klu method=gear reltol=1e-4",
            f".tran 0.2p {stop}n 0 1p",
            ".meas tran cell_rise trig v(pad) val=1.65 rise=1 targ v(y) val=0.6 rise=1",
            ".meas tran cell_fall trig v(pad) val=1.65 fall=1 targ v(y) val=0.6 fall=1",
            ".meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1",
            ".meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1",
            ".end"]
        log = simulate(tmp_path, f"delay_{start}", lines)
        measured[start] = {kind: printed(log, kind) for kind in liberty.TABLES}
    arc = characterised["arcs"][0]
    found = {kind: arc[kind][0][0] for kind in liberty.TABLES}
    for name in ("rise", "fall"):
        slower = max(measured.values(), key=lambda run: run[f"cell_{name}"])
        for kind in (f"cell_{name}", f"{name}_transition"):
            assert found[kind] == pytest.approx(slower[kind], rel=0.03), kind

    # the two histories of the falling edge differ by more than the tolerance, so taking the wrong one shows
    assert abs(measured["low"]["cell_fall"] - measured["high"]["cell_fall"]) > 0.03 * found["cell_fall"]
    # a swap of the edges must show
    assert abs(found["cell_rise"] - found["cell_fall"]) > 0.03 * max(found["cell_rise"], found["cell_fall"])
    assert abs(found["rise_transition"] - found["fall_transition"]) > 0.03 * max(found["rise_transition"],
                                                                                  found["fall_transition"])


@pytest.mark.parametrize("rising", [True, False])
def test_pad_capacitance_against_meas(tmp_path, standin, characterised, rising):
    """Charge from the PAD source over the run, less its current at the end times the run, over 3.3 V, from the
    operating point of the level before the edge, with ngspice's own integral."""
    corner, hold = tt(), characterised["capacitance_hold_ns"]
    slew = max(0.05, hold / 200)
    edge = slew / 0.6
    middle = 0.02 * hold + edge
    end = middle + edge + hold
    before, after = (0, VPAD) if rising else (VPAD, 0)
    lines = header("rx3v_hv_1 pad charge", corner, standin) + [
        f"vpad pad 0 pwl(0 {before} {middle - edge / 2:.6g}n {before} {middle + edge / 2:.6g}n {after})", FIXTURE,
        "cload y 0 1f", ".option klu method=gear reltol=1e-4 chgtol=1e-16", f".tran 0.05p {end + 0.01:.6g}n 0 0.5p",
        f".meas tran charge integ i(vpad) from=0 to={end:.6g}n", f".meas tran standing find i(vpad) at={end:.6g}n", ".end"]
    log = simulate(tmp_path, "charge", lines)
    farads = abs(-printed(log, "charge") + printed(log, "standing") * end * 1e-9) / VPAD
    key = "rise_capacitance" if rising else "fall_capacitance"
    assert characterised["pins"]["PAD"][key] == pytest.approx(farads, rel=0.03)


def test_pad_capacitances_of_the_two_edges_differ(characterised):
    pins = characterised["pins"]["PAD"]
    assert abs(pins["rise_capacitance"] - pins["fall_capacitance"]) > 0.1 * pins["fall_capacitance"]


def test_fixture_share_of_the_falling_pad_against_junction_charge(tmp_path, standin, characterised):
    """The falling edge starts with PAD and the floating ESD bus at 3.3 V. All four diodes go from 0 to 3.3 V of
    reverse bias, and the 5 pF bus moves by only 30 mV. A junction takes Q = CJ * VJ / (1 - M) * ((1 + V / VJ)^(1 - M) - 1)
    for each unit of its area, and each diode is 1.26 by 27.78 um (35.00 um2, perimeter factor 58.08):

    - dantenna_tt0: darea (CJ0 0.9371 fF, VJ 0.696, M 0.3036) 77.94 fC and dperim (0.01821 fF, 0.598, 0.01923) 3.41 fC
    - dpantenna: dparea (0.8252 fF, 0.6628, 0.3171) 67.03 fC and dpperim (0.03657 fF, 0.5241, 0.1512) 5.77 fC

    Two of each hold 308.3 fC, so the fixture adds 308.3 / 3.3 = 93.4 fF to PAD's fall capacitance. A swing of
    1.2 V would give 257 fF, and a fixture left out would give none."""
    without = dataclasses.replace(standin, fixture="")
    ports = sim.subckt_ports(without.netlist_path(), "rx3v_hv_1")
    trial = core.Charge(without, tt(), ports, arc_of(without), False, characterised["capacitance_hold_ns"])
    share = characterised["pins"]["PAD"]["fall_capacitance"] - core.simulate_charge(tmp_path, trial)
    assert share / 1e-15 == pytest.approx(93.4, rel=0.05)


@pytest.mark.parametrize("level, volts", [(0, 0), (1, VPAD)])
def test_leakage_against_operating_point(tmp_path, standin, characterised, level, volts):
    corner = tt()
    lines = header(f"rx3v_hv_1 leakage, PAD at {volts} V", corner, standin) + [
        f"vpad pad 0 {volts}", FIXTURE, ".control", "op", "print i(vvdd)", "print i(vpad)", "quit", ".endc", ".end"]
    log = simulate(tmp_path, "leakage", lines)
    # every source's power, the pad-side fixture's diodes on PAD included
    watts = -printed(log, "i(vvdd)") * corner.vdd - printed(log, "i(vpad)") * volts
    when = "PAD" if level else "!PAD"
    assert characterised["leakage_w"][when] == pytest.approx(watts, rel=0.02)


# RX3V_STK3_1 AGAINST A SEPARATE SIMULATION WITH ITS WELLS
# signoff's arcs check simulates the extracted netlist without the isolated wells' junctions, which it cannot read
# (design review, row 40), so these two points of the typical Liberty are checked here against a deck written apart
# from the characteriser, on the same extracted netlist with the wells added.
STK3 = "rx3v_stk3_1"


def stk3_deck(tmp_path, corner, pad, control):
    extracted = ROOT / "build" / "extracted" / f"{STK3}.spice"
    if not extracted.is_file():
        pytest.fail(f"no {extracted}; make extract writes it")
    netlist = tmp_path / "stk3.spice"
    netlist.write_text(sim.netlist.with_wells(extracted.read_text()))
    (tmp_path / "copies.lib").write_text(kit_copies())
    return "\n".join([f"* {STK3} apart from the characteriser", *sim.models(corner), f".temp {corner.temp:g}",
                      f'.include "{DIVIDER}"', '.include "copies.lib"', f'.include "{netlist}"',
                      f"xdut pad y vdd vss {STK3}", FIXTURE, f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
                      f"vpad pad 0 {pad}", f"cload y 0 {LOAD_PF}p", ".option klu method=gear reltol=1e-4 chgtol=1e-16",
                      ".control", *control, "quit", ".endc", ".end", ""])


def test_stk3_rise_delay_at_the_datasheet_point(tmp_path):
    """PAD rises 0 to 3.3 V over a straight ramp of 83.3 ps (0-100%), 50 ps from 20% to 80%; the delay is from
    PAD at 1.65 V to Y at 0.6 V."""
    corner = tt()
    ramp_ns = SLEW_NS / 0.6
    pad = f"pwl(0 0 1n 0 {1 + ramp_ns:.6g}n {VPAD} 4n {VPAD})"
    control = ["tran 0.5p 4n", f"meas tran tpad when v(pad)={VPAD / 2} rise=1", f"meas tran ty when v(y)={corner.vdd / 2} rise=1",
               "print ty-tpad"]
    log = sim.run(stk3_deck(tmp_path, corner, pad, control), tmp_path, "stk3_rise")
    delay_ns = sim.read_values(log, ["ty-tpad"])["ty-tpad"] * 1e9
    cell = liberty.cell(liberty.read(ROOT / "lib" / "bltol_tt.lib"), STK3)
    arc = next(arc for pin in cell.all("pin") for arc in pin.all("timing"))
    table = liberty.lookup(arc.first("cell_rise"), SLEW_NS, LOAD_PF)
    assert table == pytest.approx(delay_ns, rel=0.05)


def test_stk3_leakage_with_pad_high_is_the_dividers_current(tmp_path):
    """With PAD held at 3.3 V the divider draws its current from the PAD source, so the state's leakage is about
    3.3 V times that current (0.34 uA at tt gives about 1.1 uW), far above the supply's share and the fixture's."""
    corner = tt()
    log = sim.run(stk3_deck(tmp_path, corner, f"{VPAD}", ["op", "print -i(vpad)", "print -i(vvdd)"]), tmp_path, "stk3_leak")
    found = sim.read_values(log, ["-i(vpad)", "-i(vvdd)"])
    watts = VPAD * found["-i(vpad)"] + corner.vdd * found["-i(vvdd)"]
    assert found["-i(vpad)"] > 1e-7
    cell = liberty.cell(liberty.read(ROOT / "lib" / "bltol_tt.lib"), STK3)
    states = {group.attributes["when"].strip('"'): group.number("value") for group in cell.all("leakage_power")}
    assert states["PAD&Y"] * 1e-12 == pytest.approx(watts, rel=0.02)
