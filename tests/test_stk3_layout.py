import os
import pathlib
import re

import pytest

from bltol.cells import rx3v_stk3_1
from bltol.receivers import footprint
from bltol.rules import KIT

ROOT = pathlib.Path(__file__).resolve().parents[1]
WELLS = ROOT / "spice" / "rx3v_stk3_1_wells.sp"


@pytest.fixture(scope="module")
def stk3():
    return rx3v_stk3_1.build()


def boxes(cell, layer):
    return [s for s in cell.shapes if s.layer == layer]


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


# PINS
def test_lef_has_pad_y_and_the_supplies_as_its_only_pins():
    """No divider tap leaves the cell, so no tap is routed (second reading of the plan, case 3)."""
    text = (ROOT / "lef" / "rx3v_stk3_1.lef").read_text()
    assert set(re.findall(r"^  PIN (\S+)$", text, re.M)) == {"PAD", "Y", "VDD", "VSS"}


def test_the_divider_and_its_capacitors_are_inside_the_cell(stk3):
    taps = {"T1", "T2", "T3", "T4", "T5", "T6", "G2", "G3", "M", "X"}
    for shape in stk3.shapes:
        if shape.net in taps:
            x0, y0, x1, y1 = shape.box
            assert 0 <= x0 and x1 <= stk3.width and 0 <= y0 and y1 <= stk3.height, shape


# ISOLATED P-WELLS
def isolboxes(cell):
    """(p-well net, ring net, outline) of each isolbox, read from the drawn rings around each nBuLay."""
    found = []
    for layer in boxes(cell, "nBuLay"):
        inset = rx3v_stk3_1.NBULAY_INSET
        outline = tuple(round(v, 4) for v in (layer.box[0] - inset, layer.box[1] - inset, layer.box[2] + inset, layer.box[3] + inset))
        hole = tuple(round(v, 4) for v in (outline[0] + rx3v_stk3_1.ISOLATION_RING, outline[1] + rx3v_stk3_1.ISOLATION_RING,
                                           outline[2] - rx3v_stk3_1.ISOLATION_RING, outline[3] - rx3v_stk3_1.ISOLATION_RING))
        rings = [s for s in boxes(cell, "Activ") if s.net.endswith("_ring") and inside(s.box, outline)]
        wells = {s.net.removesuffix("_ring") for s in rings if inside(s.box, hole)}
        ties = {s.net.removesuffix("_ring") for s in rings if not inside(s.box, hole)}
        assert len(wells) == 1 and len(ties) == 1, (wells, ties)
        found.append((wells.pop(), ties.pop(), round(outline[2] - outline[0], 4), round(outline[3] - outline[1], 4)))
    return sorted(found)


def test_the_wells_file_holds_the_drawn_isolboxes(stk3):
    """Each XISO line names its p-well and its ring as drawn, and l and w are the outline across and up."""
    listed = []
    for line in WELLS.read_text().splitlines():
        if line.startswith("X"):
            words = line.split()
            sizes = dict(word.split("=") for word in words[5:])
            listed.append((words[1].upper(), words[2].upper(), float(sizes["l"].removesuffix("u")), float(sizes["w"].removesuffix("u"))))
    assert isolboxes(stk3) == sorted(listed)


def test_each_ring_sits_on_the_net_that_the_schematic_chose():
    """MN3's p-well is T4 with its ring on G3 and MN2's T2 with its ring on G2, each ring a gate that its selectors
    hold above the well; MN1's well and ring are both X, so X carries no junction to VDD."""
    pairs = {tuple(line.split()[1:3]) for line in WELLS.read_text().splitlines() if line.startswith("X")}
    assert pairs == {("T4", "G3"), ("T2", "G2"), ("X", "X")}


# MIM AND THE BLOCK'S GRID
def test_topmetal1_fits_between_two_stripes_of_the_block(stk3):
    """The block places the cell between two TopMetal1 stripes, so its own TopMetal1 must keep TM1.b from both."""
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    width, pitch = footprint.stripes(flow_home)
    gap = pitch / 2 - width
    tops = [s.box for s in boxes(stk3, "TopMetal1")]
    span = max(b[2] for b in tops) - min(b[0] for b in tops)
    assert span <= gap - 2 * KIT["TM1_b"] + 1e-9


def test_every_capacitor_of_the_schematic_is_drawn_at_its_size(stk3):
    schematic = (ROOT / "cells" / "rx3v_stk3_1.cdl").read_text()
    wanted = {m[1]: (float(m[2]), float(m[3])) for m in re.finditer(r"^(XC\w+) \S+ \S+ cap_cmim w=([\d.]+)u l=([\d.]+)u", schematic, re.M)}
    drawn = {name: (round(b[2] - b[0], 4), round(b[3] - b[1], 4)) for name, b in stk3.mims.items()}
    assert set(drawn) == set(wanted)
    for name, size in wanted.items():
        assert drawn[name] == pytest.approx(size), name


def test_lef_obstructs_metal5_and_topmetal1_over_every_mim(stk3):
    """The plates of PAD's capacitors belong to the PAD pin, yet the router must see the whole MIM column blocked."""
    text = (ROOT / "lef" / "rx3v_stk3_1.lef").read_text()
    obstruction = text.split("  OBS\n")[1].split("  END\n")[0]
    for layer in ("Metal5", "TopMetal1"):
        part = obstruction.split(f"LAYER {layer} ;\n")[1].split("LAYER")[0]
        boxes = [tuple(map(float, line.split()[1:5])) for line in part.splitlines() if line.strip().startswith("RECT")]
        for name, mim in stk3.mims.items():
            assert any(inside(mim, box) for box in boxes), (layer, name)
