import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from bltol import sim
from bltol.configuration import Corner
from bltol.receivers import __main__ as receivers_main
from bltol.receivers import benches, deck, report, results, waves
from bltol.receivers.report import common, inputs, models, page, rates, stack, stress_idle
from bltol.receivers.deck import BenchError, Environment
from bltol.receivers.waves import WaveError
from bltol.stress import StressError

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


def test_before_excludes_later_events():
    highs = [VDD - SHORT_V if k == 4 else VDD for k in range(6)]
    time, volts = cycles_wave(highs, [0.0] * 6)
    events = waves.rail_events(time, volts, 0.0, VDD)
    assert waves.missed_cycles(events, 4, before=4.5) == 0
    assert waves.missed_cycles(events, 5, before=5.5) == 1


def test_before_excludes_an_event_at_that_time():
    events = [(1.0, 1), (2.0, 0)]
    assert waves.full_swings(events, before=2.0) == (1, 0)
    assert waves.full_swings(events, before=2.0 + 1e-12) == (1, 1)


def test_empty_window_fails():
    with pytest.raises(WaveError, match="holds no time"):
        waves.full_swings([(1.0, 1)], after=2.0, before=2.0)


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
             f"clow y 0 {RC_FARADS:g}", f".option {deck.OPTIONS}", ".control", *run.control, "quit", ".endc", ".end", ""]
    sim.run("\n".join(lines), env.folder, run.stem)
    return sim.read_table(env.folder / f"{run.stem}.txt", table)


def test_rc_limit_share():
    assert rc_limit_share() == pytest.approx(0.17868, rel=1e-4)


def test_toggle_edges_are_a_fifth_of_the_period():
    assert deck.toggle(2.0, 2, 3.3, start_ns=1.0) == [(1.0, 0.0), (1.4, 3.3), (2.0, 3.3), (2.4, 0.0),
                                                       (3.0, 0.0), (3.4, 3.3), (4.0, 3.3), (4.4, 0.0)]


def test_chain_holds_between_toggles():
    points, starts, end = deck.chain(1.0, 3.3, [("toggle", 1), ("hold", 5.0), ("toggle", 1)], lead_ns=0.5, tail_ns=2.0)
    assert points == [(0.0, 0.0), (0.5, 0.0), (0.7, 3.3), (1.0, 3.3), (1.2, 0.0),
                      (6.5, 0.0), (6.7, 3.3), (7.0, 3.3), (7.2, 0.0)]
    assert starts == [0.5, 1.5, 6.5]
    assert end == 9.5


def test_chain_from_high_without_lead():
    points, starts, end = deck.chain(1.0, 3.3, [("toggle", 1)], first_level=1)
    assert points == [(0.0, 3.3), (0.2, 0.0), (0.5, 0.0), (0.7, 3.3)]
    assert (starts, end) == ([0.0], 1.0)


@pytest.mark.parametrize("segment", [("hold", 0.0), ("hold", -1.0), ("pause", 1)])
def test_chain_refuses_unknown_or_empty_segments(segment):
    with pytest.raises(BenchError, match="PAD segment"):
        deck.chain(1.0, 3.3, [("toggle", 1), segment])


def test_chain_ends_held_at_the_other_level():
    """From PAD low: one cycle of 1 ns, then an edge of 0.2 ns to 3.3 V at 1 ns, held 5 ns, then the tail."""
    points, starts, end = deck.chain(1.0, 3.3, [("toggle", 1), ("hold_other", 5.0)], tail_ns=2.0)
    assert points[-2:] == [(1.0, 0.0), (1.2, 3.3)]
    assert (starts, end) == ([0.0, 1.0], pytest.approx(8.2))


def test_chain_from_high_ends_held_low():
    points, _, _ = deck.chain(1.0, 3.3, [("toggle", 1), ("hold_other", 5.0)], first_level=1)
    assert points[-2:] == [(1.0, 3.3), (1.2, 0.0)]


@pytest.mark.parametrize("segments", [[("hold_other", 5.0), ("toggle", 1)], [("toggle", 1), ("hold_other", 0.0)]])
def test_chain_refuses_a_hold_at_the_other_level_before_the_end_or_empty(segments):
    with pytest.raises(BenchError, match="last a hold at the other level"):
        deck.chain(1.0, 3.3, segments)


def test_stress_chains_end_held_at_the_other_level():
    for level in ("low", "high"):
        assert benches.stress_chain(level)[-1] == ("hold_other", benches.OTHER_HOLD_US * 1000.0)


def test_hold_chain_alternates_toggles_and_holds():
    assert benches.hold_chain(6, (1, 10), first=24) == [("toggle", 24), ("hold", 1000.0), ("toggle", 6),
                                                       ("hold", 10000.0), ("toggle", 6)]


def test_max_step_follows_the_longest_hold():
    assert benches.max_step(2.0, [("toggle", 3)]) == pytest.approx(0.2)
    assert benches.max_step(2.0, benches.hold_chain(6, (1, 100))) == pytest.approx(2000.0)


def held_output(env, run, table=None):
    """Y follows PAD except in the toggle segment after the 1 us hold, where its highs stop short of the rail."""
    t = np.linspace(0.0, run.pad[-1][0] + 4.0, 400001)
    pad = np.interp(t, *zip(*run.pad)) / 3.3 * VDD
    short = (t > 1000.0) & (t < 1100.0) & (pad > VDD - SHORT_V)
    return t * 1e-9, {"pad": pad, "y": np.where(short, VDD - SHORT_V, pad)}


def test_judged_cycles_count_each_segment_apart(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "simulate", held_output)
    env = Environment("rx", "tt", "tt", VDD, 25.0, 3.3, tmp_path, tmp_path / "rx.spice", tmp_path / "header.spice")
    missed = benches.judged_cycles(env, "chain", 100.0, benches.hold_chain(4, (1,)),
                                   judged={"first": (0, 4), "after_hold": (2, 4)})
    assert missed == {"first": 0, "after_hold": 4}


def test_judged_cycles_refuse_a_hold_or_a_short_segment(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "simulate", held_output)
    env = Environment("rx", "tt", "tt", VDD, 25.0, 3.3, tmp_path, tmp_path / "rx.spice", tmp_path / "header.spice")
    for judged in ({"hold": (1, 4)}, {"long": (0, 5)}):
        with pytest.raises(BenchError, match="toggle cycles to judge"):
            benches.judged_cycles(env, "chain", 100.0, benches.hold_chain(4, (1,)), judged=judged)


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


def test_command_lists_known_cells():
    done = run_command("rate", "nokit_cell")
    assert done.returncode == 2
    assert "nokit_cell" in done.stderr
    assert all(cell in done.stderr for cell in deck.RECEIVERS)


def test_command_reports_unreadable_raw_file(signoff_env, monkeypatch, capsys):
    def garbled(env):
        raise StressError("stress_dc_low_vdd_on.raw: empty raw file")

    monkeypatch.setitem(benches.BENCHES, "stress", garbled)
    assert receivers_main.main(["stress", "rx3v_hv_1"]) == 1
    captured = capsys.readouterr()
    assert "bltol.receivers stress rx3v_hv_1: stress_dc_low_vdd_on.raw: empty raw file" in captured.err
    assert captured.out == ""



def test_command_refuses_a_wells_folder_without_the_cells_file(signoff_env, tmp_path, capsys):
    assert receivers_main.main(["stress", "rx3v_stk3_1", "--wells", str(tmp_path)]) == 1
    assert f"{tmp_path} holds no rx3v_stk3_1_wells.sp" in capsys.readouterr().err


def test_command_hands_its_wells_folder_to_the_bench(signoff_env, tmp_path, monkeypatch, capsys):
    (tmp_path / "rx3v_stk3_1_wells.sp").write_text("XISO1 X X VSS isolbox_lc l=5u w=5u\n")
    monkeypatch.setitem(benches.BENCHES, "stress", lambda env: {"worst_pair_v": 1.0 if env.wells == tmp_path else 9.0})
    assert receivers_main.main(["stress", "rx3v_stk3_1", "--wells", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "worst_pair_v = 1\n"

# FIXTURE
def deck_env(tmp_path):
    return Environment("rx3v_hv_1", "tt", "tt", VDD, 25.0, 3.3, tmp_path, CASES / "recv_rx3v_hv_1.spice",
                       CASES / "recv_header.spice")


@pytest.mark.parametrize("kind, name", [("right", "FIXTURE"), ("tied", "TIED_FIXTURE")])
def test_deck_without_fixture_names_it(tmp_path, monkeypatch, kind, name):
    missing = tmp_path / "fixtures" / "pad_esd.sp"
    monkeypatch.setattr(deck, name, missing)
    with pytest.raises(BenchError, match=f"no bench fixture at {re.escape(str(missing))}"):
        deck.deck(deck_env(tmp_path), deck.Run("dc", 0.0, VDD, ["op"], fixture=kind))


def test_deck_with_unreadable_fixture_names_it(tmp_path, monkeypatch):
    folder = tmp_path / "pad_esd.sp"
    folder.mkdir()
    monkeypatch.setattr(deck, "FIXTURE", folder)
    with pytest.raises(BenchError, match=f"cannot read the bench fixture {re.escape(str(folder))}"):
        deck.deck(deck_env(tmp_path), deck.Run("dc", 0.0, VDD, ["op"]))


def test_deck_includes_the_fixture(tmp_path):
    text = deck.deck(deck_env(tmp_path), deck.Run("dc", 0.0, VDD, ["op"]))
    assert f'.include "{deck.FIXTURE}"' in text
    assert "xfix pad esdbus vss pad_esd" in text


# STRESS RUNS WITHOUT RAW FILES
@pytest.mark.parametrize("lost", [0, 2])
def test_stress_run_without_raw_file_names_it(tmp_path, monkeypatch, lost):
    done = []

    def simulate(env, run, table=None, log=False):
        if len(done) != lost:
            (env.folder / f"{run.stem}.raw").write_text("")
        done.append(run.stem)

    monkeypatch.setattr(benches, "simulate", simulate)
    with pytest.raises(BenchError) as error:
        benches.stress(deck_env(tmp_path))
    stem = done[lost]
    assert len(done) == lost + 1
    assert f"stress run {stem} left no {stem}.raw" in str(error.value)


# SIGN-OFF RESULTS
# The case holds the receiver entries of a sign-off run's report.json and values.csv with the rows of the two drawn
# cells marked extracted. Their rates and distortions there are stand-ins, not measurements, and the schematic_*.csv
# files are the values.csv of signoff sim --schematic runs of their rate benches. The command.log of each rate run
# holds the signed distortion, under rate_CELL for the sign-off and under schematic_rate_CELL for the own runs.
REPORT_CASE = CASES / "receivers_report"
DRAWN = ("rx3v_hv_1", "rx3v_stk2_1")


def case_inputs():
    rows = results.read_values(REPORT_CASE / "values.csv")
    items, figures = inputs.read_report(REPORT_CASE / "report.json")
    drawn, bench_cells = inputs.configuration(REPORT_CASE / "bltol.toml")
    return rows, items, figures, drawn, bench_cells


@pytest.mark.parametrize("line, match", [
    ("rx3v_hv_1_rate_tt,tt,fast,MHz,layout", "'fast' is no number"),
    ("rx3v_hv_1_rate_tt,tt,1105,MHz,extracted", "netlist 'extracted' is neither"),
    ("rx3v_hv_1_rate_tt,tt,1105,MHz", "not a row of"),
    ("rx3v_hv_1_rate_tt,tt,1105,MHz,layout,spare", "not a row of"),
])
def test_garbled_values_fail(tmp_path, line, match):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(results.ResultError, match=f"values.csv, line 2: {match}"):
        results.read_values(path)


def test_signed_distortion_of_the_case():
    assert results.signed_distortion(REPORT_CASE, "rate_rx3v_hv_1", "ss", 70.0) == -70.0
    assert results.signed_distortion(REPORT_CASE, "rate_rx3v_stk2_1", "tt", 28.0) == 28.0


@pytest.mark.parametrize("text, match", [
    (None, "no .*command.log, the log of rate_rx3v_hv_1 at tt"),
    ("rate_mhz = 1105\n", "has 0 lines of dcd_signed_pct"),
    ("dcd_signed_pct = -6\ndcd_signed_pct = -6\n", "has 2 lines of dcd_signed_pct"),
    ("dcd_signed_pct = wide\n", "'wide' is no number"),
    ("dcd_signed_pct = -7\n", "gives dcd_signed_pct -7, values.csv 6 as its magnitude; they come from different runs"),
])
def test_signed_distortion_missing_or_garbled_fails(tmp_path, text, match):
    if text is not None:
        (tmp_path / "rate_rx3v_hv_1" / "tt").mkdir(parents=True)
        (tmp_path / "rate_rx3v_hv_1" / "tt" / "command.log").write_text(text)
    with pytest.raises(results.ResultError, match=match):
        results.signed_distortion(tmp_path, "rate_rx3v_hv_1", "tt", 6.0)


SCHEMATIC_TWO = "MP1 Y XB VDD VDD sg13_lv_pmos w=2u l=0.13u\nMN1 Y XB VSS VSS sg13_lv_nmos w=1u l=0.13u\n"


def test_an_extracted_instance_takes_its_schematic_name():
    extracted = "X13 Y xb VSS VSS sg13_lv_nmos w=0.335u l=0.13u m=1\nX5 Y xb VDD VDD sg13_lv_pmos w=0.665u l=0.13u m=1\n"
    assert results.extracted_name("x13", extracted, SCHEMATIC_TWO) == "MN1 (X13 of the extracted netlist)"
    assert results.extracted_name("x5", extracted, SCHEMATIC_TWO) == "MP1 (X5 of the extracted netlist)"


def test_source_and_drain_may_be_swapped():
    extracted = "X60 VSS xb Y VSS sg13_lv_nmos w=0.335u l=0.13u m=1\n"
    assert results.extracted_name("x60", extracted, SCHEMATIC_TWO) == "MN1 (X60 of the extracted netlist)"


def test_an_instance_with_no_schematic_match_keeps_its_own_name():
    extracted = "X7 Y xb VDD VSS sg13_lv_nmos w=0.335u l=0.13u m=1\n"
    assert results.extracted_name("x7", extracted, SCHEMATIC_TWO) == "X7 of the extracted netlist"


def test_a_missing_instance_fails():
    with pytest.raises(results.ResultError, match="no single instance x9"):
        results.extracted_name("x9", "X13 Y xb VSS VSS sg13_lv_nmos\n", SCHEMATIC_TWO)


# REPORT: NETLIST OF EACH ROW
def test_report_gives_a_garbled_values_file_as_its_own_error(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nrx3v_hv_1_rate_tt,tt,fast,MHz,layout\n")
    with pytest.raises(report.ReportError, match="values.csv, line 2: 'fast' is no number"):
        inputs.values(tmp_path)


def test_report_without_values_file_names_the_run(tmp_path):
    with pytest.raises(report.ReportError, match="no .*values.csv; run signoff run signoff/bltol.toml --only spec first"):
        inputs.values(tmp_path)


def test_report_refuses_unknown_cell(capsys):
    with pytest.raises(SystemExit) as stop:
        report.main(["rx3v_hv_1", "nokit_cell"])
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert "unknown cell nokit_cell; the known cells are rx3v_hv_1, rx3v_stk2_1, rx3v_stk3_1" in error


def test_configuration_gives_layouts_as_signoff_reads_them():
    drawn, bench_cells = inputs.configuration(REPORT_CASE / "bltol.toml")
    assert drawn == {"grtap_1": True, "grinv_2": True, "rx3v_hv_1": True, "rx3v_stk2_1": True, "rx3v_stk3_1": False}
    assert bench_cells["rate_rx3v_stk2_1"] == "rx3v_stk2_1"
    assert bench_cells["tap_grtap_1"] == "grtap_1"


def test_configuration_entry_takes_library_layout_away(tmp_path):
    path = tmp_path / "bltol.toml"
    path.write_text('[library]\ncells = ["grinv_2"]\nlayout = "build/gds/{cell}.gds"\n\n'
                    '[[cell]]\nname = "grinv_2"\nlayout = ""\n\n[[cell]]\nname = "rx3v_hv_1"\n')
    assert inputs.configuration(path)[0] == {"grinv_2": False, "rx3v_hv_1": True}


def test_configuration_follows_includes(tmp_path):
    (tmp_path / "more.toml").write_text('[[cell]]\nname = "rx3v_hv_1"\nlayout = "build/gds/rx3v_hv_1.gds"\n')
    path = tmp_path / "bltol.toml"
    path.write_text(f'include = "{tmp_path / "more.toml"}"\n\n[[cell]]\nname = "rx3v_stk2_1"\n')
    assert inputs.configuration(path)[0] == {"rx3v_hv_1": True, "rx3v_stk2_1": False}


@pytest.mark.parametrize("text, match", [(None, "no signoff configuration"), ("[library\n", "bltol.toml")])
def test_missing_or_garbled_configuration_fails(tmp_path, text, match):
    path = tmp_path / "bltol.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(report.ReportError, match=match):
        inputs.configuration(path)


def test_drawn_cells_are_extracted_in_the_case():
    rows, items, figures, drawn, _ = case_inputs()
    kinds = inputs.netlists(report.CELLS, rows, items, figures, drawn)
    assert kinds == {"rx3v_hv_1": "extracted", "rx3v_stk2_1": "extracted", "rx3v_stk3_1": "schematic"}


def test_signoff_run_of_schematic_cells_reads_as_schematic():
    rows = [dict(row, netlist="schematic") for row in results.read_values(REPORT_CASE / "values.csv")]
    items = [f"{cell}_rate{suffix}" for cell in report.CELLS for suffix in ("", "/schematic")]
    figures = [f"spec.{cell}_rate.schematic" for cell in report.CELLS]
    drawn = dict.fromkeys(report.CELLS, False)
    assert set(inputs.netlists(report.CELLS, rows, items, figures, drawn).values()) == {"schematic"}


def test_configuration_without_layout_disagrees_with_extracted_rows(tmp_path):
    rows, items, figures, _, _ = case_inputs()
    text = (REPORT_CASE / "bltol.toml").read_text().replace('layout = "build/gds/rx3v_stk2_1.gds"', 'layout = ""')
    (tmp_path / "bltol.toml").write_text(text)
    drawn, _ = inputs.configuration(tmp_path / "bltol.toml")
    with pytest.raises(report.ReportError, match="rx3v_stk2_1: .*extracted.* gives it no layout; run signoff again"):
        inputs.netlists(report.CELLS, rows, items, figures, drawn)


def test_configuration_with_layout_disagrees_with_schematic_rows():
    rows, items, figures, drawn, _ = case_inputs()
    with pytest.raises(report.ReportError, match="rx3v_stk3_1: .*schematic.* gives it a layout"):
        inputs.netlists(report.CELLS, rows, items, figures, drawn | {"rx3v_stk3_1": True})


def test_values_and_report_disagree():
    rows, items, figures, drawn, _ = case_inputs()
    rows = [dict(row, netlist="schematic") if row["row"].startswith("rx3v_hv_1_") else row for row in rows]
    with pytest.raises(report.ReportError, match="rx3v_hv_1: values.csv has its rows schematic and report.json extracted"):
        inputs.netlists(report.CELLS, rows, items, figures, drawn)


def test_cell_on_both_netlists_in_values_fails():
    rows, items, figures, drawn, _ = case_inputs()
    rows = [dict(rows[0], netlist="schematic")] + rows[1:]
    assert rows[0]["row"].startswith("rx3v_hv_1_")
    with pytest.raises(report.ReportError, match="rx3v_hv_1's rows on both netlists"):
        inputs.netlists(report.CELLS, rows, items, figures, drawn)


@pytest.mark.parametrize("change", ["item", "figure"])
def test_cell_on_both_netlists_in_report_fails(change):
    rows, items, figures, drawn, _ = case_inputs()
    if change == "item":
        items = items + ["rx3v_hv_1_stress/schematic"]
    else:
        figures = figures + ["spec.rx3v_hv_1_stress.schematic"]
    with pytest.raises(report.ReportError, match="rx3v_hv_1's rows on the schematic .* and extracted .* at once"):
        inputs.netlists(report.CELLS, rows, items, figures, drawn)


def test_cell_missing_from_report_or_configuration_fails():
    rows, items, figures, drawn, _ = case_inputs()
    with pytest.raises(report.ReportError, match="report.json has no spec rows of rx3v_stk3_1"):
        inputs.netlists(report.CELLS, rows, [name for name in items if "stk3" not in name], figures, drawn)
    drawn.pop("rx3v_stk3_1")
    with pytest.raises(report.ReportError, match="has no cell rx3v_stk3_1"):
        inputs.netlists(report.CELLS, rows, items, figures, drawn)


@pytest.mark.parametrize("text, match", [(None, "no .*report.json"), ("{", "report.json: no spec check"),
                                         ('{"checks": {}}', "report.json: no spec check")])
def test_missing_or_garbled_report_fails(tmp_path, text, match):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(report.ReportError, match=match):
        inputs.read_report(path)


# REPORT: OWN SCHEMATIC RUNS
class FakeSignoff:
    """Stands in for signoff sim: writes a values.csv into the --out folder and exits as told."""

    def __init__(self, source=None, code=1, output="", transform=None):
        self.source, self.code, self.output, self.transform, self.calls = source, code, output, transform, []

    def __call__(self, command, cwd, env, capture_output, text):
        self.calls.append((command, env))
        if self.source:
            out = ROOT / command[command.index("--out") + 1]
            (out / "spec").mkdir(parents=True, exist_ok=True)
            written = self.source.read_text()
            (out / "spec" / "values.csv").write_text(self.transform(written) if self.transform else written)
        return subprocess.CompletedProcess(command, self.code, self.output, "")


def test_schematic_rates_read_the_sim_values(tmp_path, monkeypatch):
    fake = FakeSignoff(REPORT_CASE / "schematic_rx3v_hv_1.csv")
    monkeypatch.setattr(rates.subprocess, "run", fake)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    run = rates.schematic_rates("rx3v_hv_1", common.CONFIG, tmp_path)
    command, env = fake.calls[0]
    assert command[:6] == ["signoff", "sim", "signoff/bltol.toml", "rate_rx3v_hv_1", "--schematic", "-j"]
    assert command[6] == "2"
    assert "SIGNOFF_CORNER" not in env
    assert run.command == " ".join(command)
    assert rates.rates(run.rows, "rx3v_hv_1") == {"tt": 1227.65, "tt -40 C": 1126.95, "tt 125 C": 734.606,
                                                   "ss -40 C": 512.793, "ss 125 C": 491.311}


def test_schematic_rates_without_a_point_fail(tmp_path, monkeypatch):
    fake = FakeSignoff(REPORT_CASE / "schematic_rx3v_hv_1.csv",
                       transform=lambda text: re.sub(r"(?m)^rx3v_hv_1_rate,ss temp=-40,.*\n", "", text))
    monkeypatch.setattr(rates.subprocess, "run", fake)
    with pytest.raises(report.ReportError, match="gave no rx3v_hv_1_rate at ss temp=-40; see .*schematic_rate_rx3v_hv_1.log"):
        rates.schematic_rates("rx3v_hv_1", common.CONFIG, tmp_path)


def test_schematic_rates_on_extracted_netlist_fail(tmp_path, monkeypatch):
    fake = FakeSignoff(REPORT_CASE / "schematic_rx3v_hv_1.csv", transform=lambda text: text.replace(",schematic", ",layout"))
    monkeypatch.setattr(rates.subprocess, "run", fake)
    with pytest.raises(report.ReportError, match="on the extracted netlist, though .* asks for the schematic"):
        rates.schematic_rates("rx3v_hv_1", common.CONFIG, tmp_path)


def test_schematic_rates_of_a_failed_sim_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(rates.subprocess, "run", FakeSignoff(code=2, output="SIGNOFF ERROR: there is no bench rate_x\n"))
    with pytest.raises(report.ReportError, match="exited 2: SIGNOFF ERROR: there is no bench rate_x"):
        rates.schematic_rates("rx3v_hv_1", common.CONFIG, tmp_path)


def test_schematic_rates_never_read_an_earlier_run(tmp_path, monkeypatch):
    stale = tmp_path / "schematic_rate_rx3v_hv_1" / "spec" / "values.csv"
    stale.parent.mkdir(parents=True)
    stale.write_text((REPORT_CASE / "schematic_rx3v_hv_1.csv").read_text())
    monkeypatch.setattr(rates.subprocess, "run", FakeSignoff(code=1))
    with pytest.raises(report.ReportError, match="wrote no .*values.csv"):
        rates.schematic_rates("rx3v_hv_1", common.CONFIG, tmp_path)


def test_schematic_rates_without_signoff_fail(tmp_path, monkeypatch):
    def absent(*args, **kwargs):
        raise FileNotFoundError("signoff")

    monkeypatch.setattr(rates.subprocess, "run", absent)
    with pytest.raises(report.ReportError, match="signoff is not on PATH"):
        rates.schematic_rates("rx3v_hv_1", common.CONFIG, tmp_path)


# REPORT: TOGGLE RATE AND LOSS
def own_runs(tmp_path):
    return {cell: rates.OwnRun(results.read_values(REPORT_CASE / f"schematic_{cell}.csv"), f"signoff sim ... rate_{cell}",
                                tmp_path / f"schematic_rate_{cell}.log", REPORT_CASE / f"schematic_rate_{cell}") for cell in DRAWN}


def test_losses_by_hand():
    # rx3v_hv_1's schematic run and the case's stand-in extracted rates: 1227.65 - 1105 = 122.65 MHz, which is
    # 9.991% of 1227.65; at ss -40 C the extracted 530 is above 512.793, a loss of -17.207 MHz or -3.355%
    schematic = rates.rates(results.read_values(REPORT_CASE / "schematic_rx3v_hv_1.csv"), "rx3v_hv_1")
    extracted = rates.rates(results.read_values(REPORT_CASE / "values.csv"), "rx3v_hv_1")
    found = rates.losses(schematic, extracted)
    assert found["tt"] == pytest.approx((122.65, 9.991), abs=1e-3)
    assert found["ss -40 C"] == pytest.approx((-17.207, -3.3555), abs=1e-3)
    assert found["ss 125 C"] == pytest.approx((61.311, 12.479), abs=1e-3)
    assert rates.greatest_loss(found) == ("ss 125 C", pytest.approx(61.311), pytest.approx(12.479, abs=1e-3))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_greatest_loss_in_either_order(order):
    found = {"a": (50.0, 5.0), "b": (20.0, 8.0)}
    assert rates.greatest_loss({name: found[name] for name in order}) == ("b", 20.0, 8.0)


def test_greatest_loss_is_by_share_not_by_mhz():
    assert rates.greatest_loss({"tt": (300.0, 10.0), "ss": (100.0, 20.0)})[0] == "ss"


@pytest.mark.parametrize("schematic, extracted", [(0.0, 100.0), (100.0, 0.0), (-5.0, 100.0), (math.nan, 100.0)])
def test_loss_of_a_rate_not_above_zero_fails(schematic, extracted):
    with pytest.raises(report.ReportError, match="not above 0 MHz"):
        rates.losses({"tt": schematic}, {"tt": extracted})


def test_greatest_loss_of_nothing_fails():
    with pytest.raises(report.ReportError, match="no point"):
        rates.greatest_loss({})


def test_rate_section_of_the_drawn_case(tmp_path):
    rows, items, figures, drawn, _ = case_inputs()
    kinds = inputs.netlists(report.CELLS, rows, items, figures, drawn)
    lines = rates.rate_section(list(report.CELLS), rows, kinds, own_runs(tmp_path), "the case's sign-off run", REPORT_CASE)
    text = "\n".join(lines)
    assert "| rx3v_hv_1 | schematic | own schematic run | 1228 | 1127 | 735 | 513 | 491 | -4.1% | -66.7% |" in text
    assert "| rx3v_hv_1 | extracted | sign-off | 1105 (1200) | 1020 (800) | 690 (800) | 530 (800) | 430 (800) | -6.0% | -70.0% |" in text
    assert ("| rx3v_hv_1 | loss |  | 123 MHz (10.0%) | 107 MHz (9.5%) | 45 MHz (6.1%) | -17 MHz (-3.4%) | 61 MHz (12.5%) "
            "|  |  |" in text)
    assert ("| rx3v_stk2_1 | extracted | sign-off | 3000 (2000) | 2600 (1200) | 2400 (1200) | 350 (1200) | 2100 (1200) | +28.0% "
            "| +22.0% |") in text
    assert ("| rx3v_stk3_1 | schematic | sign-off | 1601 (1500) | 1714 (1000) | 1360 (1000) | 1197 (1000) | 966 (1000) | +46.8% "
            "| +53.6% |") in text
    assert "rx3v_stk3_1 | loss" not in text
    assert "| sg13g2_LevelDown | extracted | kit notes | 1258 |  |  | 580 | 805 | 41% | 54% |" in text
    assert "| sg13g2_LevelDown | loss |  | -199 MHz (-18.8%) |  |  | -89 MHz (-18.1%) | -118 MHz (-17.2%) |  |  |" in text
    assert "Extraction costs rx3v_hv_1 123 MHz (10.0%) at tt, and the largest share at ss 125 C, 61 MHz (12.5%)." in text
    assert "Extraction costs rx3v_stk2_1 342 MHz (10.2%) at tt, and the largest share at tt 125 C, 416 MHz (14.8%)." in text
    assert "rx3v_hv_1 at tt 25 C (1105 against 1200 MHz, extracted)" in text
    assert "rx3v_stk3_1 at ss 125 C (966 against 1000 MHz, schematic)" in text
    assert "own schematic run of rx3v_hv_1: `signoff sim ... rate_rx3v_hv_1`" in text


def test_rate_section_says_the_distortion_is_signed(tmp_path):
    rows, items, figures, drawn, _ = case_inputs()
    kinds = inputs.netlists(report.CELLS, rows, items, figures, drawn)
    text = " ".join(rates.rate_section(list(report.CELLS), rows, kinds, own_runs(tmp_path), "run", REPORT_CASE))
    assert "high time minus low time of Y at VDD/2 over the period, at 500 MHz, signed" in text
    assert "stretch rows rx3v_hv_1_dcd, rx3v_stk2_1_dcd and rx3v_stk3_1_dcd judge its magnitude" in text


def test_rate_section_gives_a_garbled_distortion_log_as_its_own_error(tmp_path):
    rows, items, figures, drawn, _ = case_inputs()
    kinds = inputs.netlists(report.CELLS, rows, items, figures, drawn)
    spec = tmp_path / "spec"
    shutil.copytree(REPORT_CASE, spec)
    (spec / "rate_rx3v_stk2_1" / "ss" / "command.log").write_text("rate_mhz = 2100\n")
    with pytest.raises(report.ReportError, match="rate_rx3v_stk2_1/ss/command.log has 0 lines of dcd_signed_pct"):
        rates.rate_section(list(report.CELLS), rows, kinds, own_runs(tmp_path), "run", spec)


def test_rate_section_of_schematic_cells_has_no_loss(tmp_path):
    rows = [dict(row, netlist="schematic") for row in results.read_values(REPORT_CASE / "values.csv")]
    kinds = dict.fromkeys(report.CELLS, "schematic")
    text = "\n".join(rates.rate_section(list(report.CELLS), rows, kinds, {}, "run", REPORT_CASE))
    assert "| rx3v_hv_1 | schematic | sign-off | 1105 (1200) |" in text
    assert "own schematic run" not in text
    assert "Extraction costs" not in text


def test_budget_names_netlist_and_run(tmp_path):
    for folder, bench in ((tmp_path / "spec", "rate_rx3v_hv_1"), (tmp_path / "spec", "rate_rx3v_stk3_1"),
                          (tmp_path / "own" / "spec", "rate_rx3v_hv_1")):
        (folder / bench / "tt").mkdir(parents=True)
        (folder / bench / "tt" / "runs.txt").write_text("rate_100 2000 1.5\nrate_200 None 2.5\n")
    _, _, _, drawn, bench_cells = case_inputs()
    own = {"rx3v_hv_1": rates.OwnRun([], "signoff sim", tmp_path / "own.log", tmp_path / "own")}
    assert page.budget_rows(tmp_path / "spec", own, drawn, bench_cells) == [
        ("rate_rx3v_hv_1", "extracted", "sign-off", "tt", 2, 2000, 4.0),
        ("rate_rx3v_stk3_1", "schematic", "sign-off", "tt", 2, 2000, 4.0),
        ("rate_rx3v_hv_1", "schematic", "own schematic run", "tt", 2, 2000, 4.0)]


@pytest.mark.parametrize("line, words", [("rate_100 2000", "not STEM POINTS SECONDS"), ("ramp_100 2000 1.5", "unknown run ramp_100")])
def test_budget_of_a_garbled_runs_line_fails(tmp_path, line, words):
    (tmp_path / "spec" / "rate_rx3v_hv_1" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "rate_rx3v_hv_1" / "tt" / "runs.txt").write_text(line + "\n")
    with pytest.raises(report.ReportError, match=words):
        page.budget(tmp_path / "spec")


def test_budget_of_unknown_bench_fails(tmp_path):
    (tmp_path / "spec" / "rate_nokit" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "rate_nokit" / "tt" / "runs.txt").write_text("rate_100 2000 1.5\n")
    _, _, _, drawn, bench_cells = case_inputs()
    with pytest.raises(report.ReportError, match="no cell of bench rate_nokit"):
        page.budget_rows(tmp_path / "spec", {}, drawn, bench_cells)


# REPORT: STACK RUNS
def test_stack_run_without_raw_file_names_it(tmp_path):
    folder = tmp_path / f"stress_{common.STACK}" / "tt_temp_25"
    folder.mkdir(parents=True)
    (folder / "runs.txt").write_text("stress_dc_low_vdd_on None 0.5\nstress_dc_high_vdd_on None 0.4\n")
    (folder / "stress_dc_low_vdd_on.raw").write_text("")
    with pytest.raises(report.ReportError, match="stress run stress_dc_high_vdd_on of rx3v_stk3_1 left no stress_dc_high_vdd_on.raw"):
        stack.stack_runs(tmp_path, "tt_temp_25")


# REPORT: WORST DEVICE OF A STRESS POINT
def stress_point(spec, cell, device, netlist=None, worst=None):
    folder = spec / f"stress_{cell}" / "tt_temp_25"
    folder.mkdir(parents=True)
    raw = folder / "stress_low_vdd_off.raw"
    worst = worst or (f"worst sg13_lv device xdut.{device} (sg13_lv_nmos) pair G-D, 1.2905 V at time 0.000111024 s in "
                      f"{raw}, plot 1 (Transient Analysis)")
    (folder / "stress.txt").write_text(f"worst_pair_v = 1.2905\n{worst}\nlimit 1.32 V (1.1 times 1.2 V) not exceeded\n"
                                       f"device xdut.{device} (sg13_lv_nmos) pair G-D, 1.2905 V at time 0.000111024 s in "
                                       f"{raw}, plot 1 (Transient Analysis)\n")
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)


def test_worst_device_of_an_extracted_netlist_takes_its_schematic_name(tmp_path):
    stress_point(tmp_path, "rx3v_stk3_1", "x4", "X4 pad g3 t4 t4 sg13_lv_nmos w=1.5u l=0.13u\n")
    assert (stress_idle.worst_text(tmp_path, "rx3v_stk3_1", "tt_temp_25")
            == "MN3 (X4 of the extracted netlist) G-D, 1.290 V in stress_low_vdd_off")


def test_worst_device_of_a_schematic_keeps_its_name(tmp_path):
    stress_point(tmp_path, "rx3v_stk3_1", "xmn2")
    assert stress_idle.worst_text(tmp_path, "rx3v_stk3_1", "tt_temp_25") == "MN2 G-D, 1.290 V in stress_low_vdd_off"


def test_worst_extracted_device_without_its_netlist_fails(tmp_path):
    stress_point(tmp_path, "rx3v_stk3_1", "x4")
    with pytest.raises(report.ReportError, match="no .*cells.spice, the netlist that the stress bench simulated"):
        stress_idle.worst_text(tmp_path, "rx3v_stk3_1", "tt_temp_25")


@pytest.mark.parametrize("worst, match", [(None, "no .*stress.txt"),
                                          ("worst sg13_lv device xdut.x4 pair G-D", "cannot read")])
def test_missing_or_garbled_stress_report_fails(tmp_path, worst, match):
    if worst:
        stress_point(tmp_path, "rx3v_stk3_1", "x4", "", worst)
    with pytest.raises(report.ReportError, match=match):
        stress_idle.worst_text(tmp_path, "rx3v_stk3_1", "tt_temp_25")


# REPORT: CYCLES MISSED AFTER IDLE
IDLE_LIMITS = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125

[[spec]]
name = "rx3v_hv_1_after_idle"
figure = "idle_rx3v_hv_1.missed_cycles"
max = {most}
unit = "cycles"

[[spec]]
name = "rx3v_hv_1_after_idle_cold"
figure = "idle_rx3v_hv_1.missed_cycles"
max = {most}
unit = "cycles"
at = {{temp = [-40]}}
"""
IDLE_POINTS = (("rx3v_hv_1_after_idle", "tt", "tt"), ("rx3v_hv_1_after_idle", "ss", "ss"),
               ("rx3v_hv_1_after_idle_cold", "tt temp=-40", "tt_temp_-40"),
               ("rx3v_hv_1_after_idle_cold", "ss temp=-40", "ss_temp_-40"))  # row, where, folder


def idle_case(tmp_path, missed=None, most=0, limits=None):
    """(limits file, rows, spec folder) of one cell whose four idle points miss the cycles given by folder."""
    missed = missed or {}
    path = tmp_path / "limits.toml"
    path.write_text(limits if limits is not None else IDLE_LIMITS.format(most=most))
    rows = []
    for row, where, folder in IDLE_POINTS:
        count = missed.get(folder, 0)
        rows.append({"row": row, "where": where, "value": float(count), "netlist": "layout"})
        (tmp_path / "spec" / "idle_rx3v_hv_1" / folder).mkdir(parents=True)
        (tmp_path / "spec" / "idle_rx3v_hv_1" / folder / "idle.json").write_text(
            json.dumps({"target_mhz": 800.0, "missed": {"dc_start_low": count, "hold_low_1us": 0}}))
    return path, rows, tmp_path / "spec"


def idle_text(path, rows, spec):
    return "\n".join(stress_idle.idle_section(["rx3v_hv_1"], {"rx3v_hv_1": "extracted"}, rows, spec, path))


def test_idle_points_of_the_limits_file():
    assert stress_idle.idle_points("rx3v_stk3_1") == [
        ("rx3v_stk3_1_after_idle_cold", "tt temp=-40", "tt", -40.0, 0.0), ("rx3v_stk3_1_after_idle", "tt", "tt", 25.0, 0.0),
        ("rx3v_stk3_1_after_idle_cold", "ss temp=-40", "ss", -40.0, 0.0), ("rx3v_stk3_1_after_idle", "ss", "ss", 125.0, 0.0)]


@pytest.mark.parametrize("cold_first", [False, True])
def test_idle_points_go_by_corner_and_temperature_in_either_order_of_rows(tmp_path, cold_first):
    text = IDLE_LIMITS.format(most=0)
    if cold_first:
        head, own, cold = text.split("[[spec]]")
        text = "[[spec]]".join((head, cold, own))
    path = tmp_path / "limits.toml"
    path.write_text(text)
    assert [(where, temp) for _, where, _, temp, _ in stress_idle.idle_points("rx3v_hv_1", path)] == [
        ("tt temp=-40", -40.0), ("tt", 25.0), ("ss temp=-40", -40.0), ("ss", 125.0)]


def test_idle_section_shows_each_corner_at_its_own_temperature_and_cold(tmp_path):
    text = idle_text(*idle_case(tmp_path, {"ss_temp_-40": 3}, most=3))
    assert "| cell | netlist | corner | temperature (C) | missed cycles | where |" in text
    assert "| rx3v_hv_1 | extracted | tt | -40 | 0 | none |\n| rx3v_hv_1 | extracted | tt | 25 | 0 | none |" in text
    assert "| rx3v_hv_1 | extracted | ss | -40 | 3 | dc start low 3 |\n| rx3v_hv_1 | extracted | ss | 125 | 0 | none |" in text
    assert "Sign-off judges each corner at its own temperature and at -40 C, and every row" in text
    assert "Every point is within its row's limit." in text


def test_idle_section_of_corners_at_their_own_temperature_only(tmp_path):
    path, rows, spec = idle_case(tmp_path)
    path.write_text(IDLE_LIMITS.format(most=0).split("[[spec]]\nname = \"rx3v_hv_1_after_idle_cold\"")[0])
    text = idle_text(path, rows, spec)
    assert "Sign-off judges each corner at its own temperature, and every row" in text
    assert "| -40 |" not in text


def test_idle_section_names_a_point_just_past_its_limit(tmp_path):
    text = idle_text(*idle_case(tmp_path, {"ss_temp_-40": 4, "tt": 3}, most=3))
    assert "The after-idle rows are exceeded at rx3v_hv_1 ss -40 C (4 cycles against at most 3)." in text.splitlines()


def test_idle_section_without_a_cold_point_fails(tmp_path):
    path, rows, spec = idle_case(tmp_path)
    rows = [row for row in rows if row["where"] != "ss temp=-40"]
    with pytest.raises(report.ReportError, match="values.csv has no rx3v_hv_1_after_idle_cold at ss temp=-40"):
        idle_text(path, rows, spec)


def test_idle_section_without_an_idle_file_fails(tmp_path):
    path, rows, spec = idle_case(tmp_path)
    (spec / "idle_rx3v_hv_1" / "tt_temp_-40" / "idle.json").unlink()
    with pytest.raises(report.ReportError, match="no .*idle_rx3v_hv_1/tt_temp_-40/idle.json"):
        idle_text(path, rows, spec)


@pytest.mark.parametrize("text", ["{", '{"target_mhz": 800}', '{"missed": 3}', '{"missed": {"dc_start_low": "some"}}'])
def test_idle_section_with_a_garbled_idle_file_fails(tmp_path, text):
    path, rows, spec = idle_case(tmp_path)
    (spec / "idle_rx3v_hv_1" / "ss_temp_-40" / "idle.json").write_text(text)
    with pytest.raises(report.ReportError, match="ss_temp_-40/idle.json: no missed cycles by stretch"):
        idle_text(path, rows, spec)


def test_idle_file_of_another_run_fails(tmp_path):
    path, rows, spec = idle_case(tmp_path)
    rows[0]["value"] = 1.0
    with pytest.raises(report.ReportError, match="tt/idle.json counts 0 missed cycles, values.csv 1; they come from different runs"):
        idle_text(path, rows, spec)


@pytest.mark.parametrize("limits, match", [
    (IDLE_LIMITS.format(most=0).replace("max = 0\nunit = \"cycles\"\nat", "unit = \"cycles\"\nat"),
     "row rx3v_hv_1_after_idle_cold gives no max"),
    (IDLE_LIMITS.format(most=0).replace("idle_rx3v_hv_1.", "idle_rx3v_hv_4."), "has no after-idle row of rx3v_hv_1"),
    (IDLE_LIMITS.format(most=0) + '\n[[spec]]\nname = "x"\nfigure = "idle_rx3v_hv_1.missed_cycles"\nmax = 0\ncorners = ["ff"]\n',
     "row x names corner ff, which the file does not define"),
    ("[[corner]\n", "cannot read the corners of the after-idle rows"),
    (IDLE_LIMITS.format(most=0).replace("temp = [-40]", 'temp = ["cold"]'), "row rx3v_hv_1_after_idle_cold has an unreadable temperature"),
    (IDLE_LIMITS.format(most='"none"'), "row rx3v_hv_1_after_idle has an unreadable temperature or max"),
])
def test_idle_section_with_a_wrong_limits_file_fails(tmp_path, limits, match):
    with pytest.raises(report.ReportError, match=match):
        idle_text(*idle_case(tmp_path, limits=limits))


# ISOLATED WELLS' MODEL IN THE REPORT
def test_isolbox_section_gives_the_range_of_the_differences():
    rows = [("tt 25 C", "low_vdd_off", 1.267, 1.290), ("tt 25 C", "high_vdd_off", 1.116, 1.115),
            ("tt 125 C", "low_vdd_off", None, 1.269)]
    text = "\n".join(models.isolbox_section(rows))
    assert "| tt 25 C | low_vdd_off | 1.267 | 1.290 | +23.0 |" in text
    assert "| tt 125 C | low_vdd_off | stopped | 1.269 |  |" in text
    assert "moves the worst pair by -1.0 to +23.0 mV, and the kit's model stops in 1 of 3 runs" in text


def test_isolbox_section_with_no_run_of_the_kits_model_fails():
    with pytest.raises(report.ReportError, match="no stress run converged"):
        models.isolbox_section([("tt 25 C", "low_vdd_off", None, 1.29)])


def test_extracted_devices_take_their_schematic_names():
    extracted = "X4 pad g3 t4 t4 sg13_lv_nmos w=1.5u l=0.13u\nX7 t2 vdd x x sg13_lv_nmos w=1.5u l=0.13u\n"
    assert stack.device_name("x4", extracted) == "MN3"
    assert stack.device_name("X7", extracted) == "MN1"
    assert stack.device_name("xmn2", extracted) == "MN2"
    with pytest.raises(report.ReportError, match="no single instance x9"):
        stack.device_name("x9", extracted)


# REPORT: RATE WITH THE KIT'S ISOLBOX
RATE_ROWS = [{"row": "rx3v_stk3_1_rate_tt", "where": "tt", "value": 2178.26, "netlist": "layout"},
             {"row": "rx3v_stk3_1_rate", "where": "ss temp=-40", "value": 1043.4, "netlist": "layout"},
             {"row": "rx3v_stk3_1_rate", "where": "ss temp=125", "value": 1270.4, "netlist": "layout"}]


class FakeRate:
    """Stands in for the rate bench: the rate of each model at each corner and temperature, or a stop of ngspice."""

    def __init__(self, kit, copy):
        self.kit, self.copy, self.calls = kit, copy, []

    def __call__(self, env):
        self.calls.append(env)
        found = (self.kit if env.wells else self.copy)[(env.process, env.temp)]
        if isinstance(found, Exception):
            raise found
        return {"rate_mhz": found}


def isolbox_rates(tmp_path, monkeypatch, kit, copy=None, rows=RATE_ROWS):
    copy = copy or {("tt", 25): 2178.26, ("ss", -40): 1043.4, ("ss", 125): 1270.4}
    fake = FakeRate(kit, copy)
    monkeypatch.setattr(benches, "rate", fake)
    netlist = tmp_path / "rx3v_stk3_1.spice"
    netlist.write_text("* extracted\n")
    return models.isolbox_rates(rows, tmp_path / "runs", netlist), fake


def test_isolbox_rates_run_each_model_on_the_extracted_netlist(tmp_path, monkeypatch):
    stop = sim.SimulationError("ngspice failed (doAnalyses: TRAN:  Timestep too small)")
    found, fake = isolbox_rates(tmp_path, monkeypatch, {("tt", 25): 2156.5, ("ss", -40): stop, ("ss", 125): 1276.75})
    assert found == [("tt", 1500.0, 2156.5, 2178.26, 2178.26), ("ss -40 C", 1000.0, None, 1043.4, 1043.4),
                     ("ss 125 C", 1000.0, 1276.75, 1270.4, 1270.4)]
    assert [(env.process, env.temp, env.wells is not None) for env in fake.calls] == [
        ("tt", 25, True), ("tt", 25, False), ("ss", -40, True), ("ss", -40, False), ("ss", 125, True), ("ss", 125, False)]
    assert {env.netlist for env in fake.calls} == {tmp_path / "rx3v_stk3_1.spice"}
    wells = (fake.calls[0].wells / "rx3v_stk3_1_wells.sp").read_text()
    assert " isolbox " in wells and "isolbox_lc" not in wells
    header = fake.calls[4].header.read_text()
    assert ".temp 125" in header and ".param vdd=1.08" in header and ".param vpad=3.3" in header
    assert f'.include "{deck.FIXTURE}"' in header


def test_isolbox_rate_lines_say_stopped_and_give_the_change_in_percent():
    text = "\n".join(models.isolbox_rate_lines([("tt", 1500.0, 2156.5, 2178.26, 2178.26),
                                               ("ss -40 C", 1000.0, None, 1043.4, 1043.4),
                                               ("ss 125 C", 1000.0, 1276.75, 1270.4, 1270.4)]))
    assert "| tt | 1500 | 2156 | 2178 | 2178 | -1.0% |" in text
    assert "| ss -40 C | 1000 | stopped | 1043 | 1043 |  |" in text
    assert ("Against isolbox_lc, the kit's isolbox changes the rate by -1.0% at tt and +0.5% at ss 125 C, and it stops "
            "ngspice at ss -40 C.") in text
    assert "meets its target wherever it runs" in text


def test_isolbox_rate_lines_without_a_stop():
    text = "\n".join(models.isolbox_rate_lines([("tt", 1500.0, 2156.5, 2178.26, 2178.26)]))
    assert "changes the rate by -1.0% at tt. With the kit's isolbox the rate meets its target at every point." in text


@pytest.mark.parametrize("kit, missed", [(1000.0, False), (999.0, True)])
def test_isolbox_rate_just_below_its_target_is_named(kit, missed):
    text = "\n".join(models.isolbox_rate_lines([("ss -40 C", 1000.0, kit, 1043.4, 1043.4)]))
    assert ("misses its target at ss -40 C (999 against 1000 MHz)" in text) == missed
    assert ("meets its target at every point" in text) != missed


def test_isolbox_rates_with_every_kit_run_stopped_fail():
    with pytest.raises(report.ReportError, match="no rate run converged with the kit's isolbox"):
        models.isolbox_rate_lines([("tt", 1500.0, None, 2178.26, 2178.26)])


def test_isolbox_rate_of_the_copy_that_stops_fails(tmp_path, monkeypatch):
    kit = {("tt", 25): 2156.5, ("ss", -40): 1040.0, ("ss", 125): 1276.75}
    with pytest.raises(sim.SimulationError, match="singular"):
        isolbox_rates(tmp_path, monkeypatch, kit, {("tt", 25): sim.SimulationError("singular matrix")})


def test_isolbox_rate_outside_the_bisection_fails(tmp_path, monkeypatch):
    kit = {("tt", 25): WaveError("the low bound 100 MHz fails")}
    with pytest.raises(report.ReportError, match="the rate bench in .*isolbox_rate_tt: the low bound 100 MHz fails"):
        isolbox_rates(tmp_path, monkeypatch, kit)


def test_isolbox_rates_without_the_signoff_rate_fail(tmp_path, monkeypatch):
    kit = {("tt", 25): 2156.5, ("ss", -40): 1040.0, ("ss", 125): 1276.75}
    with pytest.raises(report.ReportError, match="values.csv has no rx3v_stk3_1_rate at ss temp=-40"):
        isolbox_rates(tmp_path, monkeypatch, kit, rows=[RATE_ROWS[0], RATE_ROWS[2]])


def test_isolbox_rates_without_the_extracted_netlist_fail(tmp_path):
    with pytest.raises(report.ReportError, match="no .*absent.spice; make extract writes it"):
        models.isolbox_rates(RATE_ROWS, tmp_path, tmp_path / "absent.spice")


def test_isolbox_rates_without_isolbox_lc_in_the_wells_file_fail(tmp_path, monkeypatch):
    (tmp_path / "rx3v_stk3_1_wells.sp").write_text("XISO3 T4 G3 VSS isolbox a=1p p=4u\n")
    monkeypatch.setattr(sim.netlist, "WELLS", tmp_path)
    netlist = tmp_path / "rx3v_stk3_1.spice"
    netlist.write_text("* extracted\n")
    with pytest.raises(report.ReportError, match="rx3v_stk3_1_wells.sp holds no isolbox_lc"):
        models.isolbox_rates(RATE_ROWS, tmp_path / "runs", netlist)


def test_isolbox_rates_without_a_target_fail(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "rx3v_stk3_1_rate_tt"\nmin = 1500\n')
    netlist = tmp_path / "rx3v_stk3_1.spice"
    netlist.write_text("* extracted\n")
    monkeypatch.setattr(benches, "rate", FakeRate({("tt", 25): 2156.5}, {("tt", 25): 2178.26}))
    with pytest.raises(report.ReportError, match="limits.toml gives rx3v_stk3_1_rate no min"):
        models.isolbox_rates(RATE_ROWS, tmp_path / "runs", netlist, limits)


# REPORT: OWN BENCHES ON THE EXTRACTED NETLIST
def test_extracted_environment_writes_the_signoff_header_and_a_fresh_record(tmp_path):
    netlist = tmp_path / "rx.spice"
    netlist.write_text("* extracted\n")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "runs.txt").write_text("rate_100 2000 1.5\n")
    env = common.extracted_environment("rx", Corner("ss", "ss", 1.08, -40), tmp_path / "run", netlist)
    assert (env.cell, env.process, env.vdd, env.temp, env.vpad, env.netlist, env.wells) == ("rx", "ss", 1.08, -40, 3.3, netlist, None)
    lines = env.header.read_text().splitlines()
    assert lines[-4:] == [".temp -40", ".param vdd=1.08", ".param vpad=3.3", f'.include "{deck.FIXTURE}"']
    assert not (tmp_path / "run" / "runs.txt").exists()


def test_extracted_environment_without_the_netlist_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no .*rx.spice; make extract writes it"):
        common.extracted_environment("rx", Corner("tt", "tt", 1.2, 25), tmp_path, tmp_path / "rx.spice")


def test_startup_rates_run_on_the_extracted_netlists(tmp_path, monkeypatch):
    for cell in ("rx_a", "rx_b"):
        (tmp_path / f"{cell}.spice").write_text("* extracted\n")
    seen = []
    monkeypatch.setattr(benches, "startup", lambda env: seen.append(env) or {"early_mhz": 1.0, "late_mhz": 2.0})
    found = rates.startup_rates(tmp_path / "runs", ["rx_a", "rx_b"], tmp_path)
    assert found == {"rx_a": {"early_mhz": 1.0, "late_mhz": 2.0}, "rx_b": {"early_mhz": 1.0, "late_mhz": 2.0}}
    assert [(env.netlist, env.folder) for env in seen] == [(tmp_path / f"{cell}.spice", tmp_path / "runs" / f"startup_{cell}")
                                                           for cell in ("rx_a", "rx_b")]


# START-UP WINDOWS
SLOW_START_MHZ = 500.0  # above this the first SLOW_CYCLES cycles stop short of the high rail
ALL_FAIL_MHZ = 2000.0  # above this every cycle does
SLOW_CYCLES = 14


def slow_start(env, run, table=None):
    """Y follows PAD, but its highs stop short in the first cycles above one rate and in every cycle above another."""
    mhz = float(run.stem.rsplit("_", 1)[1])
    period = 1000.0 / mhz
    t = np.linspace(0.0, run.pad[-1][0] + 2 * period, 200001)
    pad = np.interp(t, *zip(*run.pad)) / 3.3 * VDD
    cycle = np.floor((t - period / 2) / period) + 1
    short = (mhz > ALL_FAIL_MHZ) | ((mhz > SLOW_START_MHZ) & (cycle <= SLOW_CYCLES))
    return t * 1e-9, {"pad": pad, "y": np.where(short & (pad > VDD - SHORT_V), VDD - SHORT_V, pad)}


def test_startup_windows_judge_early_and_late_cycles(tmp_path, monkeypatch):
    monkeypatch.setattr(benches, "simulate", slow_start)
    env = Environment("rx", "tt", "tt", VDD, 25.0, 3.3, tmp_path, tmp_path / "rx.spice", tmp_path / "header.spice")
    found = benches.startup(env)
    step = (benches.RATE_BOUNDS_MHZ[1] / benches.RATE_BOUNDS_MHZ[0]) ** (1 / 2 ** benches.RATE_STEPS)
    # the stem rounds the rate to whole MHz, so a bracket may end half a MHz past the threshold
    assert SLOW_START_MHZ / step <= found["early_mhz"] <= SLOW_START_MHZ + 0.5
    assert ALL_FAIL_MHZ / step <= found["late_mhz"] <= ALL_FAIL_MHZ + 0.5


@pytest.mark.parametrize("first, last", [(0, 10), (11, 10)])
def test_startup_window_without_cycles_fails(tmp_path, first, last):
    env = Environment("rx", "tt", "tt", VDD, 25.0, 3.3, tmp_path, tmp_path / "rx.spice", tmp_path / "header.spice")
    with pytest.raises(BenchError, match="holds none"):
        benches.window_passes(env, 100.0, first, last)


# MODEL CHANGE
def test_model_change_takes_the_first_cell_the_shipped_model_survives(tmp_path, monkeypatch):
    def runs(folder, cell):
        if cell == "a":
            raise sim.SimulationError("a.sp: ngspice failed (doAnalyses: TRAN:  Timestep too small)")
        return {"pad": 1e-6, "y": 2e-6}
    monkeypatch.setattr(models, "model_runs", runs)
    assert models.model_change(tmp_path, ["a", "b", "c"]) == {"pad": 1e-6, "y": 2e-6, "cell": "b", "stopped": ["a"]}


def test_model_change_with_every_cell_stopped_fails(tmp_path, monkeypatch):
    def runs(folder, cell):
        raise sim.SimulationError("ngspice failed (Timestep too small)")
    monkeypatch.setattr(models, "model_runs", runs)
    with pytest.raises(report.ReportError, match="every cell"):
        models.model_change(tmp_path, ["a", "b"])


def test_model_change_raises_another_failure(tmp_path, monkeypatch):
    def runs(folder, cell):
        raise sim.SimulationError("ngspice failed (singular matrix)")
    monkeypatch.setattr(models, "model_runs", runs)
    with pytest.raises(sim.SimulationError, match="singular"):
        models.model_change(tmp_path, ["a"])


# SIGN-OFF REPORT
def test_spec_report_gives_items_and_figures():
    items, figures = results.read_spec_report(REPORT_CASE / "report.json")
    assert items and all(len(entry) == 2 for entry in items.values())
    assert figures and all(isinstance(value, float) for value in figures.values())


@pytest.mark.parametrize("text, match", [(None, "no .*report.json"), ("{", "no spec check"),
                                         ('{"checks": {"spec": {"items": []}}}', "no spec check"),
                                         ('{"checks": {"spec": {"items": []}}, "figures": {"spec.a": "fast"}}',
                                          "no spec check")])
def test_missing_or_garbled_spec_report_fails(tmp_path, text, match):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(results.ResultError, match=match):
        results.read_spec_report(path)


# SPECIFICATION POINTS
def test_spec_points_of_a_row_that_varies_more_than_temperature_fail():
    from bltol import configuration
    corners = {"tt": configuration.Corner("tt", "tt", 1.2, 25)}
    data = {"spec": [{"name": "r", "figure": "b.f", "max": 1, "at": {"temp": [-40], "vdd": 1.0}}]}
    with pytest.raises(configuration.SetupError, match="row r varies vdd"):
        configuration.spec_points(data, "b.f", corners)


def test_spec_points_name_each_temperature_and_the_corner_alone():
    from bltol import configuration
    corners = {"tt": configuration.Corner("tt", "tt", 1.2, 25), "ss": configuration.Corner("ss", "ss", 1.08, 125)}
    data = {"spec": [{"name": "a", "figure": "b.f", "max": 1}, {"name": "c", "figure": "b.f", "min": 2,
                                                                "at": {"temp": [-40, 125]}, "corners": ["ss"]},
                     {"name": "d", "figure": "b.g", "max": 1}]}
    assert [(row, where, temp) for row, where, _, temp, *_ in configuration.spec_points(data, "b.f", corners)] == [
        ("a", "tt", 25.0), ("a", "ss", 125.0), ("c", "ss temp=-40", -40.0), ("c", "ss temp=125", 125.0)]


# DC SWEEPS OF THE REPORT
def test_sweep_points_run_from_0_to_the_pad_level_in_50_mv_steps():
    from bltol.receivers.report import currents
    points = currents.sweep_points(3.3)
    assert (len(points), points[0], points[1], points[-1]) == (67, 0.0, 0.05, 3.3)


def test_sweep_points_of_a_level_between_steps_fail():
    from bltol.receivers.report import currents
    with pytest.raises(report.ReportError, match="no whole number"):
        currents.sweep_points(3.33)


def test_current_section_names_the_sweeps_taken_point_by_point():
    from bltol.receivers.report import currents
    sweeps = {"right": {("rx3v_stk3_1", "ff cold", 3.3): {"on": (2e-9, 6e-8, (0.25,)), "off": (1e-9, 0.0, None)},
                        ("rx3v_stk3_1", "tt", 3.3): {"on": (3e-7, 1e-8, None), "off": (3e-7, 0.0, ())}},
              "tied": {"rx3v_stk3_1": 1e-6}}
    text = "\n".join(currents.current_section(sweeps))
    assert ("does not converge for rx3v_stk3_1 at ff cold up to 3.3 V with VDD on, rx3v_stk3_1 at tt up to 3.3 V with "
            "VDD at 0 V, so") in text
    assert "no operating point with PAD at 0.25 V for rx3v_stk3_1 at ff cold up to 3.3 V with VDD on, and" in text


@pytest.mark.parametrize("failing, fails", [(33, False), (34, True)])
def test_stepped_sweep_fails_when_half_its_levels_find_no_operating_point(monkeypatch, failing, fails):
    """67 levels from 0 to 3.3 V: 33 without an operating point leave a sweep, 34 do not."""
    from bltol.receivers.report import currents
    from bltol.sim import SimulationError

    def fake(env, run, log=False):
        if run.pad < failing * currents.SWEEP_STEP_V - 1e-9:
            raise SimulationError("singular matrix")
        return f"-i(vpad) = {-run.pad * 1e-6:g}\n-i(vvdd) = 1e-9\n"
    monkeypatch.setattr(currents, "simulate", fake)
    if fails:
        with pytest.raises(report.ReportError, match="34 of 67"):
            currents.stepped(None, "sweep", 3.3, 1.2, "right")
    else:
        ipad, ivdd, failed = currents.stepped(None, "sweep", 3.3, 1.2, "right")
        assert (len(failed), ipad, ivdd) == (33, pytest.approx(3.3e-6), pytest.approx(1e-9))
