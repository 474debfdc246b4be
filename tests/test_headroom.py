import pytest

from bltol import sim
from bltol.configuration import Corner
from bltol.receivers import benches
from bltol.receivers.report.common import schematic as cell_schematic
from bltol.receivers.deck import OPTIONS, BenchError, Environment
from bltol.sim.diodes import kit_copies

CELL = "rx3v_stk3_1"


def schematic():
    return cell_schematic(CELL)


def header(folder, corner):
    path = folder / "header.spice"
    path.write_text("\n".join([*sim.models(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
                               ".param vpad=3.3"]) + "\n")
    return path


# DEVICES ON X
def test_restorer_and_inverter_of_the_schematic():
    restorer, inverter = benches.restorer_and_inverter(schematic(), CELL)
    assert restorer[1] == "XMPR"
    assert sorted(device[1] for device in inverter) == ["XMN4", "XMP1"]


def test_netlist_without_a_restorer_fails():
    text = "\n".join(line for line in schematic().splitlines() if not line.startswith("XMPR"))
    with pytest.raises(BenchError, match="found 0 restorers"):
        benches.restorer_and_inverter(text, CELL)


def test_netlist_with_two_restorers_fails():
    text = schematic().replace("XMPR X XB VDD VDD", "XMPS X XB VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.5u ng=1\nXMPR X XB VDD VDD")
    with pytest.raises(BenchError, match="found 2 restorers"):
        benches.restorer_and_inverter(text, CELL)


def fingered(text):
    """The schematic with the first inverter drawn as an extraction gives it: one instance a finger, lowercase
    nets, and every other finger's drain and source swapped."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("XMN4", "XMP1"):
            count = 10 if words[0] == "XMN4" else 2
            width = float(words[7].removeprefix("w=").removesuffix("u")) / count
            for k in range(count):
                drain, source = (words[1], words[3]) if k % 2 == 0 else (words[3], words[1])
                lines.append(f"X{k}{words[0]} {drain.lower()} {words[2].lower()} {source.lower()} {words[4].lower()} "
                             f"{words[5]} m=1 w={width:g}u l=0.13u")
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_fingers_are_found_once_merged():
    text = fingered(schematic())
    with pytest.raises(BenchError, match="12 inverter devices"):
        benches.restorer_and_inverter(text, CELL)
    _, inverter = benches.restorer_and_inverter(sim.merge_parallel(text), CELL)
    assert sorted(device[3] for device in inverter) == ["sg13_lv_nmos", "sg13_lv_pmos"]


def test_netlist_without_the_cell_fails():
    with pytest.raises(BenchError, match="no subcircuit nokit_rx"):
        benches.instances(schematic(), "nokit_rx")


# TRIP POINT AND MARGIN
def operating_output(folder, inverter, vin, corner):
    lines = ["* first inverter at one input", f'.include "{folder / "header.spice"}"',
             ".subckt first_inverter X XB VDD VSS", *(device[0] for device in inverter), ".ends",
             "xinv x xb vdd vss first_inverter", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", f"vx x 0 {vin:.6f}",
             f".option {OPTIONS}", ".control", "op", "print v(xb)", "quit", ".endc", ".end", ""]
    log = sim.run("\n".join(lines), folder, f"op_{vin:.6f}".replace(".", "p"))
    return sim.read_values(log, ["v(xb)"])["v(xb)"]


def test_trip_point_against_a_bisection_of_operating_points(tmp_path):
    """The bench reads the trip point off a DC sweep in 1 mV steps. Twelve bisection steps of separate operating
    points, each asking whether the output still lies above the input, bracket it within 0.3 mV, so the two must
    agree within the sweep's step plus that bracket."""
    corner = Corner("tt", "tt", 1.2, 25)
    cells = tmp_path / "cells.spice"
    cells.write_text(schematic())
    env = Environment(CELL, "tt", "tt", corner.vdd, corner.temp, 3.3, tmp_path, cells, header(tmp_path, corner))
    (tmp_path / "dantenna_tt0.lib").write_text(kit_copies())
    figures = benches.headroom(env)

    _, inverter = benches.restorer_and_inverter(schematic(), CELL)
    low, high = 0.0, corner.vdd
    for _ in range(12):
        middle = (low + high) / 2
        if operating_output(tmp_path, inverter, middle, corner) > middle:
            low = middle
        else:
            high = middle
    assert abs(figures["trip_v"] - (low + high) / 2) <= benches.TRIP_STEP_V + (high - low)
    assert figures["x_margin_mv"] == pytest.approx((figures["x_high_v"] - figures["trip_v"]) * 1000)
    assert 0 < figures["trip_v"] < corner.vdd / 2  # the first inverter is skewed low
