import os
import pathlib
import re

import pytest
from conftest import schematic_widths

from bltol import cells
from bltol.cells import rx3v_hv_1
from bltol.layout import Cell, LayoutError, Strip, mim, rail_drop, stack, strip
from bltol.rules import KIT, NBULAY_GEN_SHRINK, ROW, snap, well_floor

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"


@pytest.fixture(scope="module")
def hv():
    return cells.build("rx3v_hv_1")


def boxes(cell, layer, net=None):
    return [s.box for s in cell.shapes if s.layer == layer and (net is None or s.net == net)]




# SIZES AGAINST THE SCHEMATIC
def test_drawn_widths_are_the_schematics_within_half_a_percent():
    w = schematic_widths("rx3v_hv_1")
    drawn = {
        "MNH": rx3v_hv_1.MNH_FINGERS * rx3v_hv_1.HV_NMOS_W,
        "MNC": rx3v_hv_1.MNC_FINGERS * rx3v_hv_1.HV_NMOS_W,
        "MPH": rx3v_hv_1.MPH_FINGERS * rx3v_hv_1.HV_PMOS_W,
        "MPC": rx3v_hv_1.MPC_FINGERS * rx3v_hv_1.HV_PMOS_W,
        "MN1": rx3v_hv_1.LV_FINGERS * rx3v_hv_1.LV_NMOS_W,
        "MP1": rx3v_hv_1.LV_FINGERS * rx3v_hv_1.LV_PMOS_W,
    }
    assert set(drawn) == set(w)
    for name, value in drawn.items():
        assert abs(value - w[name]) / w[name] <= 0.005 + 1e-9, (name, value, w[name])


def test_gates_are_the_kit_least_lengths(hv):
    lengths = {round(b[2] - b[0], 4) for b in boxes(hv, "GatPoly") if b[3] - b[1] > 0.5}
    assert {KIT["Gat_a3"], KIT["Gat_a4"], KIT["Gat_a1"]} <= lengths


# THICK OXIDE
def test_oxide_covers_each_hv_strip_by_tgo_a_and_tgo_c(hv):
    oxide = boxes(hv, "ThickGateOx")
    assert len(oxide) == 2
    for box in oxide:
        inside = [a for a in boxes(hv, "Activ") if a[0] >= box[0] and a[2] <= box[2] and a[1] >= box[1] and a[3] <= box[3]]
        assert len(inside) == 1
        activ = inside[0]
        assert activ[0] - box[0] == pytest.approx(KIT["TGO_a"])
        assert activ[1] - box[1] == pytest.approx(KIT["TGO_c"])
        assert box[2] - box[0] >= KIT["TGO_f"]


# WELL AND GENERATED nBuLay
def test_the_deck_still_generates_nbulay_by_the_shrink_we_assume():
    assert DECK.is_file(), f"no kit DRC deck at {DECK}"
    text = DECK.read_text()
    assert f"nwell_drw.sized(-{NBULAY_GEN_SHRINK}.um)" in text


def test_every_nwell_is_lower_than_the_generated_nbulay_needs(hv):
    for box in boxes(hv, "NWell"):
        assert box[3] - box[1] < 2 * NBULAY_GEN_SHRINK, box


def test_well_floor_is_one_grid_step_inside_the_limit():
    top = ROW["site_h"] + ROW["tie_w"] / 2 + KIT["NW_e"]
    assert top - well_floor() == pytest.approx(2 * NBULAY_GEN_SHRINK - KIT["grid"])


# MIM AND TOP METAL
def test_mim_sits_in_its_metal5_by_mim_c(hv):
    (m,) = boxes(hv, "MIM")
    assert m[2] - m[0] == pytest.approx(rx3v_hv_1.MIM_SIDE)
    plate = [b for b in boxes(hv, "Metal5", "P1") if b[0] <= m[0] and b[2] >= m[2]]
    assert plate and m[0] - plate[0][0] == pytest.approx(KIT["Mim_c"])
    assert plate[0][1] >= 0 and plate[0][3] <= hv.height


def test_top_metal_keeps_half_its_space_from_every_edge(hv):
    for box in boxes(hv, "TopMetal1"):
        assert box[0] >= KIT["TM1_b"] / 2 - 1e-9 and hv.width - box[2] >= KIT["TM1_b"] / 2 - 1e-9
        assert box[1] >= KIT["TM1_b"] / 2 - 1e-9 and hv.height - box[3] >= KIT["TM1_b"] / 2 - 1e-9


def test_every_vmim_lies_in_the_mim_by_mim_d(hv):
    (m,) = boxes(hv, "MIM")
    cuts = boxes(hv, "Vmim")
    assert cuts
    for c in cuts:
        assert min(c[0] - m[0], c[1] - m[1], m[2] - c[2], m[3] - c[3]) >= KIT["Mim_d"] - 1e-9


def test_no_via_sits_on_a_rail_middle(hv):
    # a mirrored neighbour in the next row shares the rail, so its vias would land on ours
    for layer in ("Via1", "Via2", "Via3", "Via4"):
        for box in boxes(hv, layer):
            for edge in (0.0, hv.height):
                assert not (box[1] < edge < box[3]), (layer, box)
                assert min(abs(box[1] - edge), abs(box[3] - edge)) >= KIT["V1_b"] / 2 - 1e-9, (layer, box)


# PRIMITIVES
def test_strip_needs_one_column_more_than_gates():
    cell = Cell("t", 20)
    device = Strip("nmos", True, 1.0, 1.0, 0.75, ["A", "B"], [("G", 0.45)] * 2)
    with pytest.raises(LayoutError, match="needs 3 columns"):
        strip(cell, device, [(None, None)] * 2)


def test_strip_length_adds_gates_and_contacted_gaps():
    device = Strip("pmos", True, 0.0, 0.0, 0.665, ["S", "D", "S"], [("G", 0.4)] * 2)
    assert device.length == pytest.approx(2 * device.extension + 0.8 + device.between)
    assert device.extension == pytest.approx(KIT["Cnt_c"] + KIT["Cnt_a"] + KIT["Cnt_f"])


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal2"), ("Metal2", "Metal2"), ("Metal1", "Metal9")])
def test_stack_refuses_a_wrong_order_or_an_unknown_metal(bottom, top):
    with pytest.raises(LayoutError, match="no via stack"):
        stack(Cell("t", 4), 1.0, 1.0, bottom, top, "N")


def test_stack_draws_one_cut_for_each_step():
    cell = Cell("t", 4)
    stack(cell, 1.0, 1.0, "Metal1", "TopMetal1", "N")
    for cut in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        assert len(boxes(cell, cut)) == 1, cut
    (top_via,) = boxes(cell, "TopVia1")
    assert top_via[2] - top_via[0] == pytest.approx(KIT["TV1_a"])


@pytest.mark.parametrize("w, l", [(1.135, 2.0), (2.0, 1.135)])
def test_mim_just_below_mim_a_is_refused(w, l):
    with pytest.raises(LayoutError, match="MIM.a"):
        mim(Cell("t", 20), 1.0, 1.0, w, l, "A", "B")


def test_mim_at_mim_a_is_drawn():
    cell = Cell("t", 20)
    plate, top = mim(cell, 1.0, 1.0, KIT["Mim_a"], 1.2, "A", "B")
    assert plate[2] - plate[0] == pytest.approx(KIT["Mim_a"] + 2 * KIT["Mim_c"])
    assert top[3] - top[1] >= KIT["TM1_a"] - 1e-9 and top[2] - top[0] >= KIT["TM1_a"] - 1e-9
    assert len(boxes(cell, "Vmim")) == 1


@pytest.mark.parametrize("rail", ["bottom", "top"])
def test_rail_drop_keeps_via_and_pad_spacing_from_its_mirror(rail):
    cell = Cell("t", 4)
    y = rail_drop(cell, 1.0, rail, "VSS")
    edge = 0.0 if rail == "bottom" else cell.height
    (via,) = boxes(cell, "Via1")
    near = min(abs(via[1] - edge), abs(via[3] - edge))
    assert 2 * near >= KIT["V1_b"] - 1e-9
    pads = boxes(cell, "Metal2")
    assert all(2 * min(abs(p[1] - edge), abs(p[3] - edge)) >= KIT["Mn_b"] - 1e-9 for p in pads)
    assert abs(y - edge) < ROW["site_h"] / 4
