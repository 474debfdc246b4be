import pathlib
import re

import pytest
from conftest import schematic_widths

from bltol.cells import rx3v_stk2_1
from bltol.rules import rule

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def stk2():
    return rx3v_stk2_1.build()


def boxes(cell, layer, net=None):
    return [s.box for s in cell.shapes if s.layer == layer and (net is None or s.net == net)]




def test_drawn_widths_are_the_schematics_within_half_a_percent():
    w = schematic_widths("rx3v_stk2_1")
    drawn = {
        "MN2": rx3v_stk2_1.STACK_FINGERS * rx3v_stk2_1.STACK_W,
        "MN1": rx3v_stk2_1.STACK_FINGERS * rx3v_stk2_1.STACK_W,
        "MN3": rx3v_stk2_1.MN3_FINGERS * rx3v_stk2_1.MN3_W,
        "MP1": rx3v_stk2_1.MP1_FINGERS * rx3v_stk2_1.MP1_W,
        "MN4": rx3v_stk2_1.MN4_FINGERS * rx3v_stk2_1.MN4_W,
        "MP4": rx3v_stk2_1.MP4_FINGERS * rx3v_stk2_1.MP4_W,
        "MPR": rx3v_stk2_1.MPR_W,
    }
    assert set(drawn) == set(w)
    for name, value in drawn.items():
        assert abs(value - w[name]) / w[name] <= 0.005 + 1e-9, (name, value, w[name])


def test_restorer_has_the_schematics_length(stk2):
    line = next(l for l in (ROOT / "cells" / "rx3v_stk2_1.cdl").read_text().splitlines() if l.startswith("MPR"))
    assert float(re.search(r"\bl=([\d.]+)u", line)[1]) == pytest.approx(rx3v_stk2_1.MPR_L)
    assert any(b[2] - b[0] == pytest.approx(rx3v_stk2_1.MPR_L) for b in boxes(stk2, "GatPoly", "XB"))


def test_no_thick_oxide_and_no_deep_well(stk2):
    assert not boxes(stk2, "ThickGateOx")
    for box in boxes(stk2, "NWell"):
        assert box[1] >= 1.75 - 1e-9, box


def test_the_pad_strip_keeps_the_wide_spacing_from_every_other_diffusion(stk2):
    activ = boxes(stk2, "Activ")
    strip = max(activ, key=lambda b: (b[3] - b[1]) * (b[2] - b[0]) if b[3] - b[1] > 1.5 and b[2] - b[0] < 5 else 0)
    assert strip[3] - strip[1] == pytest.approx(rx3v_stk2_1.STACK_W)
    for other in activ:
        if other == strip:
            continue
        dx = max(other[0] - strip[2], strip[0] - other[2], 0)
        dy = max(other[1] - strip[3], strip[1] - other[3], 0)
        assert (dx * dx + dy * dy) ** 0.5 >= rule("Act_b_wide") - 1e-9, other


def test_pad_label_sits_on_a_pad_column(stk2):
    layer, x, y = stk2.pins["PAD"]
    assert layer == "Metal1"
    assert any(b[0] <= x <= b[2] and b[1] <= y <= b[3] for b in boxes(stk2, "Metal1", "PAD"))
