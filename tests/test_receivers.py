import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from bltol.characterise import spice
from bltol.receivers import benches, deck, waves
from bltol.receivers.deck import BenchError, Environment
from bltol.receivers.waves import WaveError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
SHORT_V = 0.2  # a missed rail stops this far short of it
RC_OHMS = 1e3
RC_FARADS = 180e-15
SIGNOFF_KEYS = ("CORNER", "PROCESS", "VDD", "TEMP", "VPAD", "DIR", "NETLIST", "HEADER")


def cycles_wave(highs, lows, period=1.0, edge=0.2):
    """From 0 V, cycle k rises to highs[k] and then falls to lows[k]; sampled every hundredth of a period."""
    times, volts = [0.0], [0.0]
    for k, (high, low) in enumerate(zip(highs, lows)):
        start = (k + 0.5) * period
        times += [start, start + edge, start + period / 2, start + period / 2 + edge]
        volts += [volts[-1], high, high, low]
    end = (len(highs) + 1) * period
    grid = np.linspace(0.0, end, int(round(end / period * 100)) + 1)
    return grid, np.interp(grid, times + [end], volts + [volts[-1]])


def clean_wave(cycles):
    return cycles_wave([VDD] * cycles, [0.0] * cycles)


def misses(time, volts, cycles, after=-np.inf):
    return waves.missed_cycles(waves.rail_events(time, volts, 0.0, VDD), cycles, after)


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return pathlib.Path(root)


def model_parameters(text, name):
    found = re.search(rf"^\.MODEL {name} D \((.*?)\)\s*$", text, re.M | re.S | re.I)
    assert found, f"no model {name}"
    return dict(re.findall(r"(\w+)\s*=\s*(\S+)", found[1]))


# RAIL EVENTS AND MISSED CYCLES
def test_rail_events_mark_first_sample_past_each_level():
    events = waves.rail_events([0, 1, 2, 3, 4, 5], [0.0, 0.6, 1.1, 1.2, 0.1, 0.0], 0.0, VDD)
    assert events == [(2.0, 1), (4.0, 0)]


def test_clean_square_wave_misses_nothing():
    time, volts = clean_wave(10)
    events = waves.rail_events(time, volts, 0.0, VDD)
    assert waves.full_swings(events) == (10, 10)
    assert waves.missed_cycles(events, 10) == 0


@pytest.mark.parametrize("short", [[0], [4], [9], [0, 4, 9], [3, 4]])
def test_highs_short_of_the_rail_are_missed(short):
    highs = [VDD - SHORT_V if k in short else VDD for k in range(10)]
    assert misses(*cycles_wave(highs, [0.0] * 10), 10) == len(short)


@pytest.mark.parametrize("short", [[0], [4], [9], [0, 4, 9], [3, 4]])
def test_lows_short_of_the_rail_are_missed(short):
    lows = [SHORT_V if k in short else 0.0 for k in range(10)]
    assert misses(*cycles_wave([VDD] * 10, lows), 10) == len(short)


def test_cycle_short_of_both_rails_is_missed_once():
    highs = [VDD - SHORT_V if k == 3 else VDD for k in range(10)]
    lows = [SHORT_V if k == 3 else 0.0 for k in range(10)]
    assert misses(*cycles_wave(highs, lows), 10) == 1


@pytest.mark.parametrize("share, missed", [(0.9, 0), (0.89, 1)])
def test_high_at_ninety_percent_counts(share, missed):
    highs = [share * VDD if k == 5 else VDD for k in range(10)]
    assert misses(*cycles_wave(highs, [0.0] * 10), 10) == missed


@pytest.mark.parametrize("share, missed", [(0.1, 0), (0.11, 1)])
def test_low_at_ten_percent_counts(share, missed):
    lows = [share * VDD if k == 5 else 0.0 for k in range(10)]
    assert misses(*cycles_wave([VDD] * 10, lows), 10) == missed


def test_after_excludes_earlier_events():
    highs = [VDD - SHORT_V if k == 1 else VDD for k in range(6)]
    time, volts = cycles_wave(highs, [0.0] * 6)
    assert misses(time, volts, 6) == 1
    assert misses(time, volts, 4, after=2.5) == 0
    assert misses(time, volts, 5, after=2.5) == 1


def test_after_counts_an_event_at_that_time():
    events = [(1.0, 1), (2.0, 0)]
    assert waves.full_swings(events, after=1.0) == (1, 1)
    assert waves.full_swings(events, after=1.0 + 1e-12) == (0, 1)


def test_negative_cycle_count_fails():
    time, volts = clean_wave(3)
    with pytest.raises(WaveError, match="negative"):
        misses(time, volts, -1)


@pytest.mark.parametrize("time, volts, match", [
    ([0, 2, 1, 3], [0, VDD, 0, VDD], "backwards"),
    ([0, 1, 2], [0, VDD], "two samples"),
    ([0], [0], "two samples"),
    ([], [], "two samples"),
])
def test_malformed_waveforms_fail(time, volts, match):
    with pytest.raises(WaveError, match=match):
        waves.rail_events(time, volts, 0.0, VDD)


@pytest.mark.parametrize("low, high", [(VDD, VDD), (VDD, 0.0)])
def test_rails_without_swing_fail(low, high):
    time, volts = clean_wave(3)
    with pytest.raises(WaveError, match="no swing"):
        waves.rail_events(time, volts, low, high)


def test_waveform_with_nan_fails():
    with pytest.raises(WaveError):
        waves.rail_events([0, 1, 2, 3], [0.0, VDD, np.nan, 0.0], 0.0, VDD)


# DUTY-CYCLE DISTORTION
def duty_wave(high_share, period=2.0, cycles=6, edge=0.2):
    """Trapezoids whose time above VDD/2 is high_share of the period."""
    times, volts = [], []
    for k in range(cycles):
        start = k * period
        times += [start, start + edge, start + high_share * period, start + high_share * period + edge]
        volts += [0.0, VDD, VDD, 0.0]
    grid = np.linspace(0.0, cycles * period, 6001)
    return grid, np.interp(grid, times, volts)


@pytest.mark.parametrize("high_share, distortion", [(0.6, 20.0), (0.4, -20.0), (0.5, 0.0), (0.75, 50.0)])
def test_duty_distortion_of_skewed_waves(high_share, distortion):
    time, volts = duty_wave(high_share)
    assert waves.duty_distortion(time, volts, VDD / 2, 2.0, 10.0) == pytest.approx(distortion, abs=0.05)


@pytest.mark.parametrize("level, distortion", [(VDD, 100.0), (0.0, -100.0)])
def test_stuck_output_gives_full_distortion(level, distortion):
    time = np.linspace(0.0, 12.0, 101)
    assert waves.duty_distortion(time, np.full_like(time, level), VDD / 2, 2.0, 10.0) == distortion


@pytest.mark.parametrize("start, end", [(-1.0, 10.0), (2.0, 12.5), (4.0, 4.0), (6.0, 4.0)])
def test_duty_window_outside_the_run_fails(start, end):
    time, volts = duty_wave(0.5)
    with pytest.raises(WaveError, match="window"):
        waves.duty_distortion(time, volts, VDD / 2, start, end)


# BISECTION
@pytest.mark.parametrize("threshold", [101.0, 1234.5, 7900.0])
@pytest.mark.parametrize("steps", [1, 4, 9])
def test_bisect_brackets_the_threshold(threshold, steps):
    tried = []

    def passes(x):
        tried.append(x)
        return x <= threshold

    low, high = waves.bisect(passes, 100.0, 8000.0, steps)
    assert low <= threshold < high
    assert high / low == pytest.approx(80.0 ** (1 / 2 ** steps), rel=1e-12)
    assert len(tried) == steps + 2


def test_bisect_fails_when_low_bound_fails():
    with pytest.raises(WaveError, match="low bound, 100"):
        waves.bisect(lambda x: x <= 50.0, 100.0, 8000.0, 9)


def test_bisect_fails_when_high_bound_passes():
    with pytest.raises(WaveError, match="high bound, 8000"):
        waves.bisect(lambda x: x <= 9000.0, 100.0, 8000.0, 9)


@pytest.mark.parametrize("low, high, steps", [(0.0, 10.0, 3), (-1.0, 10.0, 3), (10.0, 10.0, 3), (20.0, 10.0, 3),
                                              (1.0, 10.0, 0)])
def test_bisect_refuses_bad_bounds(low, high, steps):
    with pytest.raises(WaveError, match="0 < low < high"):
        waves.bisect(lambda x: True, low, high, steps)


# RATE BENCH ON AN RC LOW-PASS
def rc_limit_share():
    """tau / T at the highest rate at which an RC low-pass still reaches 10% and 90% of the swing.

    The input rises from 0 to 1 over r = 0.2 T, holds for 0.3 T, falls over r and holds low for 0.3 T. In steady
    state y(t + T/2) = 1 - y(t). With y0 the output at the start of a rise and e(x) = exp(-x / tau), the rise
    ends at y(r) = 1 - (tau / r)(1 - e(r)) + y0 e(r), and the hold ends at 1 - (1 - y(r)) e(0.3 T) = 1 - y0, so

        y0 = (tau / r)(1 - e(r)) e(0.3 T) / (1 + e(T/2)).

    On the fall, z = 1 - y follows the rise's equation from z0 = y0, z(s) = s / r - (tau / r)(1 - e(s)) + y0 e(s).
    The output peaks where dz/ds = 0, at e(s) = 1 / (1 + r y0 / tau). There the last two terms cancel and
    z = s / r = (tau / r) ln(1 + r y0 / tau). The output reaches 90% (and by symmetry 10%) while

        (tau / r) ln(1 + r y0 / tau) <= 0.1,

    which bisection solves as tau / T = 0.17868. With 1 kOhm and 180 fF, tau = 0.18 ns and the limit is
    0.17868 / 0.18 ns = 992.7 MHz. A DC start leaves y0 off by 0.106, and every period multiplies that by
    exp(-T / tau) = 0.004, so the judged cycles, from the third on, are in steady state.
    """
    def shortfall(share):
        r = 0.2 / share
        y0 = (1 - math.exp(-r)) * math.exp(-1.5 * r) / r / (1 + math.exp(-2.5 * r))
        return math.log(1 + r * y0) / r

    low, high = 0.01, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        if shortfall(middle) <= 0.1:
            low = middle
        else:
            high = middle
    return low


def rc_simulate(env, run, table=None):
    """Runs a bench's Run on a series R into C to ground instead of the receiver and its fixture."""
    lines = [f"* RC low-pass {run.stem}", f"vpad pad 0 {deck.pwl(run.pad)}", f"rlow pad y {RC_OHMS:g}",
             f"clow y 0 {RC_FARADS:g}", f"vdense dense 0 {deck.pwl(run.dense)}", "rdense dense 0 1k",
             f".option {deck.OPTIONS}", ".control", *run.control, "quit", ".endc", ".end", ""]
    spice.run("\n".join(lines), env.folder, run.stem)
    return spice.read_table(env.folder / f"{run.stem}.txt", table)


def test_rc_limit_share():
    assert rc_limit_share() == pytest.approx(0.17868, rel=1e-4)


def test_toggle_edges_are_a_fifth_of_the_period():
    assert deck.toggle(2.0, 2, 3.3, start_ns=1.0) == [(1.0, 0.0), (1.4, 3.3), (2.0, 3.3), (2.4, 0.0),
                                                       (3.0, 0.0), (3.4, 3.3), (4.0, 3.3), (4.4, 0.0)]


def test_rate_bench_finds_the_rc_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "simulate", rc_simulate)
    env = Environment("rc", "tt", "tt", VDD, 25.0, VDD, tmp_path, tmp_path / "rc.spice", tmp_path / "header.spice")
    figures = benches.rate(env)
    limit_mhz = rc_limit_share() / (RC_OHMS * RC_FARADS) / 1e6
    assert figures["rate_mhz"] == pytest.approx(limit_mhz, rel=0.03)
    assert figures["rate_fail_mhz"] == pytest.approx(limit_mhz, rel=0.03)
    assert abs(figures["dcd_signed_pct"]) < 0.5


# TARGETS
def test_targets_of_rx3v_hv_1():
    assert deck.targets("rx3v_hv_1") == {"tt": 1200.0, "ss": 800.0}


def test_targets_take_the_higher_row_in_either_order():
    assert deck.targets("rx3v_hv_1", CASES / "recv_limits_reversed.toml") == {"tt": 1200.0, "ss": 800.0}


def test_targets_without_slow_row_fail():
    with pytest.raises(BenchError, match="no rate target at ss"):
        deck.targets("rx3v_hv_1", CASES / "recv_limits_no_ss.toml")


def test_garbled_limits_file_fails():
    with pytest.raises(BenchError, match="recv_limits_garbled.toml"):
        deck.targets("rx3v_hv_1", CASES / "recv_limits_garbled.toml")


# DIODE MODELS
def test_tt0_diodes_keep_the_kit_parameters():
    kit = (kit_root() / deck.KIT_DIODES).read_text()
    written = deck.tt0_diodes()
    assert re.search(r"^\.subckt dantenna_tt0 1 2$", written, re.M)
    assert re.search(r"^\.ends dantenna_tt0$", written, re.M)
    assert re.findall(r"^D\d+ 1 2 (\w+)", written, re.M) == ["darea_tt0", "dperim_tt0", "dcorner_tt0"]
    assert set(re.findall(r"^\.MODEL (\w+)", written, re.M | re.I)) == {"darea_tt0", "dperim_tt0", "dcorner_tt0"}
    for name in ("darea", "dperim"):
        original = model_parameters(kit, name)
        changed = model_parameters(written, f"{name}_tt0")
        assert float(original.pop("tt")) > 0
        assert changed.pop("tt") == "0"
        assert changed == original
    assert model_parameters(written, "dcorner_tt0") == model_parameters(kit, "dcorner")


def test_tt0_diodes_match_the_kit_at_dc(tmp_path):
    (tmp_path / "tt0.lib").write_text(deck.tt0_diodes())
    lines = ["* dantenna and dantenna_tt0 at DC", f'.include "{kit_root() / deck.KIT_DIODES}"', '.include "tt0.lib"',
             "xkit 0 a dantenna w=10u l=10u", "xtt0 0 b dantenna_tt0 w=10u l=10u", "va a 0 -0.6", "vb b 0 -0.6",
             "xkitr 0 c dantenna w=10u l=10u", "xtt0r 0 d dantenna_tt0 w=10u l=10u", "vc c 0 3.3", "vd d 0 3.3",
             ".control", "op", "print i(va) i(vb) i(vc) i(vd)", "quit", ".endc", ".end", ""]
    log = spice.run("\n".join(lines), tmp_path, "tt0_dc")
    found = spice.read_values(log, ["i(va)", "i(vb)", "i(vc)", "i(vd)"])
    assert found["i(va)"] > 1e-9
    assert found["i(vb)"] == pytest.approx(found["i(va)"], rel=1e-9)
    assert found["i(vd)"] == pytest.approx(found["i(vc)"], rel=1e-9)


def kit_copy(tmp_path, text):
    path = tmp_path / deck.KIT_DIODES
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def test_tt0_diodes_without_dantenna_fail(tmp_path):
    kit = (kit_root() / deck.KIT_DIODES).read_text()
    cut = re.sub(r"^\.subckt dantenna 1 2$.*?^\.ends dantenna$", "", kit, flags=re.M | re.S)
    assert cut != kit
    with pytest.raises(BenchError, match="has no dantenna subcircuit"):
        deck.tt0_diodes(kit_copy(tmp_path, cut))


def test_tt0_diodes_without_darea_model_fail(tmp_path):
    kit = (kit_root() / deck.KIT_DIODES).read_text()
    cut = re.sub(r"^\.MODEL darea D .*$", "", kit, flags=re.M)
    assert cut != kit
    with pytest.raises(BenchError, match="has no model darea"):
        deck.tt0_diodes(kit_copy(tmp_path, cut))


def test_tt0_diodes_in_empty_pdk_root_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match="no kit diode models"):
        deck.tt0_diodes()


# PWL SOURCES
def test_pwl_refuses_times_that_collapse():
    with pytest.raises(BenchError, match="does not follow"):
        deck.pwl([(0.0, 0.0), (100000.0, 0.0), (100000.0 + 2e-10, VDD)])


def test_pwl_keeps_attoseconds_apart_at_100_us():
    assert deck.pwl([(100000.0, 0.0), (100000.0 + 1e-9, VDD)]) == "pwl(100000n 0 100000.000000001n 1.2)"


@pytest.mark.parametrize("second_ns", [1.0, 0.5])
def test_pwl_refuses_times_that_do_not_increase(second_ns):
    with pytest.raises(BenchError, match="does not follow"):
        deck.pwl([(0.0, 0.0), (1.0, VDD), (second_ns, 0.0)])


def test_pwl_keeps_femtosecond_steps_after_100_us():
    points = [(0.0, 0.0), (100000.0, 0.0)] + [(100000.0 + k * 1e-6, k % 2 * VDD) for k in range(1, 21)]
    written = [float(t) for t in re.findall(r"([0-9.e+-]+)n ", deck.pwl(points))]
    assert len(written) == len(points)
    assert np.all(np.diff(written) > 0)
    assert np.allclose(written, [t for t, _ in points], rtol=0, atol=1e-9)


# SIGNOFF ENVIRONMENT
@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    for key in list(os.environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)
    values = {"CORNER": "ss", "PROCESS": "ss", "VDD": "1.08", "TEMP": "-40", "VPAD": "3.3", "DIR": str(tmp_path / "run"),
              "NETLIST": str(CASES / "recv_rx3v_hv_1.spice"), "HEADER": str(CASES / "recv_header.spice")}
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    return monkeypatch


def test_environment_from_signoff(signoff_env, tmp_path):
    env = Environment.from_signoff("rx3v_hv_1")
    assert (env.cell, env.corner, env.process) == ("rx3v_hv_1", "ss", "ss")
    assert (env.vdd, env.temp, env.vpad) == (1.08, -40.0, 3.3)
    assert env.folder == tmp_path / "run"
    assert env.netlist == CASES / "recv_rx3v_hv_1.spice"
    assert env.header == CASES / "recv_header.spice"


@pytest.mark.parametrize("key", SIGNOFF_KEYS)
def test_environment_without_variable_fails(signoff_env, key):
    signoff_env.delenv(f"SIGNOFF_{key}")
    with pytest.raises(BenchError, match=f"SIGNOFF_{key} is not set"):
        Environment.from_signoff("rx3v_hv_1")


@pytest.mark.parametrize("key", SIGNOFF_KEYS)
def test_environment_with_empty_variable_fails(signoff_env, key):
    signoff_env.setenv(f"SIGNOFF_{key}", "")
    with pytest.raises(BenchError, match=f"SIGNOFF_{key} is not set"):
        Environment.from_signoff("rx3v_hv_1")


@pytest.mark.parametrize("key, value", [("VDD", "1.2V"), ("TEMP", "hot"), ("VPAD", "3,3")])
def test_environment_with_unreadable_number_fails(signoff_env, key, value):
    signoff_env.setenv(f"SIGNOFF_{key}", value)
    with pytest.raises(BenchError, match="unreadable"):
        Environment.from_signoff("rx3v_hv_1")


@pytest.mark.parametrize("key", ["NETLIST", "HEADER"])
@pytest.mark.parametrize("name", ["missing.spice", ""])
def test_environment_with_path_that_is_no_file_fails(signoff_env, tmp_path, key, name):
    signoff_env.setenv(f"SIGNOFF_{key}", str(tmp_path / name))
    with pytest.raises(BenchError, match=f"SIGNOFF_{key} names .* which is no file"):
        Environment.from_signoff("rx3v_hv_1")


# COMMAND
def run_command(*args):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "bltol.receivers", *args], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=120)


def test_command_without_signoff_fails():
    done = run_command("rate", "rx3v_hv_1")
    assert done.returncode == 1
    assert "bltol.receivers rate rx3v_hv_1: SIGNOFF_CORNER is not set" in done.stderr
    assert "Traceback" not in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("args", [("speed", "rx3v_hv_1"), ("rate", "grinv_2"), ("rate",)])
def test_command_refuses_unknown_bench_or_cell(args):
    done = run_command(*args)
    assert done.returncode == 2
    assert "invalid choice" in done.stderr or "required" in done.stderr
