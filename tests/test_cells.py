import pathlib
import subprocess
import sys

import gdstk
import pytest

from bltol import cells, lef, verilog
from bltol.build import main
from bltol.layout import LAYERS, Cell, LayoutError
from bltol.rules import EDGE, KIT, ROW, device_to_ring, edge_activ, edge_ptap_activ, rule, snap

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module", params=cells.CELLS)
def drawn(request):
    return cells.build(request.param)


def boxes(cell, layer, net=None):
    return [s.box for s in cell.shapes if s.layer == layer and (net is None or s.net == net)]


def gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return (dx * dx + dy * dy) ** 0.5


# ROW TEMPLATE
def rows(cell):
    return round(cell.height / ROW["site_h"])


def test_size_is_whole_sites(drawn):
    assert drawn.height == pytest.approx(rows(drawn) * ROW["site_h"])
    assert rows(drawn) == 1 or rows(drawn) % 2 == 0  # a taller cell has VSS at both edges
    sites = drawn.width / ROW["site_w"]
    assert abs(sites - round(sites)) < 1e-9


def test_rails_are_centred_on_every_row_edge(drawn):
    half = ROW["rail_w"] / 2
    for k in range(rows(drawn) + 1):
        y = k * ROW["site_h"]
        net = "VSS" if k % 2 == 0 else "VDD"
        assert any(got == pytest.approx((0, y - half, drawn.width, y + half)) for got in boxes(drawn, "Metal1", net)), (net, k)


def test_every_edge_is_on_the_grid(drawn):
    grid = KIT["grid"]
    for shape in drawn.shapes:
        for v in shape.box:
            assert abs(round(v / grid) * grid - v) < 1e-6, shape


def test_signal_pins_sit_on_the_routing_grid(drawn):
    for net, (layer, x, y) in drawn.pins.items():
        if net in ("VDD", "VSS"):
            continue
        assert layer == "Metal1"
        column = (x - ROW["track_x0"]) / ROW["track_x"]
        row = y / ROW["track_y"]
        assert abs(column - round(column)) < 1e-6 and abs(row - round(row)) < 1e-6, (net, x, y)


# GUARD RINGS
def test_ring_metal_meets_no_rail(drawn):
    """A ring reaches its rail only through the side under the rail, so opening that side shows in LVS."""
    for ring_net, rail_net in (("VSS_ring", "VSS"), ("VDD_ring", "VDD")):
        rails = [b for b in boxes(drawn, "Metal1", rail_net) if b[2] - b[0] == drawn.width]
        for box in boxes(drawn, "Metal1", ring_net):
            assert all(gap(box, rail) >= KIT["M1_b"] - 1e-9 for rail in rails), box


def test_ring_metal_keeps_clear_of_other_nets(drawn):
    metal = boxes(drawn, "Metal1")
    for shape in drawn.shapes:
        if shape.layer == "Metal1" and shape.net.endswith("_ring"):
            others = [s.box for s in drawn.shapes if s.layer == "Metal1" and s.net and not s.net.endswith("_ring")
                      and s.net != shape.net.removesuffix("_ring")]
            assert all(gap(shape.box, other) >= KIT["M1_b"] - 1e-9 for other in others)
    assert metal


def test_devices_keep_the_wide_spacing_to_their_rings(drawn):
    devices = [s.box for s in drawn.shapes if s.layer == "Activ" and not s.net]
    rings = [s.box for s in drawn.shapes if s.layer == "Activ" and s.net.endswith("_ring")]
    assert device_to_ring() >= rule("Act_b_wide")
    for device in devices:
        assert min(gap(device, ring) for ring in rings) >= device_to_ring() - 1e-9


def test_inner_shapes_keep_clear_of_kit_neighbours(drawn):
    """Kit cells come within kit_activ (Activ) and kit_metal1 (Metal1) of their side."""
    rails = {"VDD", "VSS"}
    edges = [k * ROW["site_h"] for k in range(rows(drawn) + 1)]
    for shape in drawn.shapes:
        x0, y0, x1, _ = shape.box
        side = min(x0, drawn.width - x1)
        under_rail = any(abs(y0 + ROW["tie_w"] / 2 - y) < 1e-6 for y in edges)  # a tie, as the kit's run to the side
        if shape.layer == "Activ" and not (x0 == 0 and x1 == drawn.width) and not under_rail:
            assert side >= KIT["Act_b"] - EDGE["kit_activ"] - 1e-9, shape
        if shape.layer == "Metal1" and not (x0 == 0 and x1 == drawn.width and shape.net in rails):
            assert side >= KIT["M1_b"] - EDGE["kit_metal1"] - 1e-9, shape


def test_ptap_ring_keeps_a_kit_neighbour_psd_space():
    """Hand calculation: ring top at 1.51 um, its pSD at 1.54, the neighbour's at 1.76 reaching 0.16 past the side.

    The rise is 0.22 um, so the ring's pSD must lie sqrt(0.31^2 - 0.22^2) = 0.218 um further in: 0.16 + 0.218 + 0.03 = 0.41 um.
    """
    assert edge_ptap_activ(1.51) == pytest.approx(0.41)
    assert edge_ptap_activ(EDGE["kit_psd_y"] - KIT["pSD_b"] - KIT["pSD_c1"]) == edge_activ()


def test_rule_lookup():
    assert rule("Act_b_wide") == pytest.approx(KIT["Act_b"] + 0.10)
    with pytest.raises(KeyError, match="no rule 'Act_zz'"):
        rule("Act_zz")
    assert snap(0.2101) == pytest.approx(0.215)


# VIEWS
def test_gds_holds_labels_for_every_port(drawn, tmp_path):
    library = gdstk.Library()
    library.add(drawn.gds())
    path = tmp_path / "cell.gds"
    library.write_gds(path)
    top = gdstk.read_gds(path).top_level()[0]
    text = LAYERS["Metal1.text"]
    assert {label.text for label in top.labels if (label.layer, label.texttype) == text} == set(drawn.pins)


def test_lef_names_every_pin(drawn):
    text = lef.write(drawn)
    assert text.startswith("# Generated by bltol.lef")
    for net in drawn.pins:
        assert f"  PIN {net}\n" in text
    assert f"SIZE {drawn.width:g} BY {drawn.height:g} ;" in text


def test_committed_views_equal_the_generated_ones(drawn):
    assert (ROOT / "lef" / f"{drawn.name}.lef").read_text() == lef.write(drawn)
    assert (ROOT / "verilog" / f"{drawn.name}.v").read_text() == verilog.write(drawn)


# BAD INPUT
def test_unknown_cell_is_refused(capsys):
    assert main(["gds", "nokit_inv_1", "--out", "/nonexistent/never"]) == 2
    assert "no cell named 'nokit_inv_1'" in capsys.readouterr().err


def test_unknown_cell_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "bltol.build", "lef", "grinv_9"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "grinv_9" in done.stderr and "grinv_2" in done.stderr


def test_off_grid_and_unknown_layers_are_refused():
    cell = Cell("probe", 1)
    with pytest.raises(LayoutError, match="off the"):
        cell.rect("Metal1", 0, 0, 0.1234, 0.2)
    with pytest.raises(LayoutError, match="unknown layer"):
        cell.rect("Metal9", 0, 0, 0.1, 0.2)
    with pytest.raises(LayoutError, match="empty"):
        cell.rect("Metal1", 0, 0, 0, 0.2)


def test_a_label_off_its_net_is_refused():
    cell = Cell("probe", 2)
    cell.rect("Metal1", 0, 0, 0.5, 0.5, "A")
    cell.pin("A", "Metal1", 0.7, 0.2, "INPUT")
    with pytest.raises(LayoutError, match="label A"):
        cell.gds()


# ANTENNA FIGURES
def test_antenna_gate_area_is_the_drawn_gate_area_of_a_simple_cell():
    """grinv_2's A drives four NMOS fingers of 0.40 um and four PMOS fingers of 0.56 um, all 0.13 um long:
    (1.6 + 2.24) * 0.13 = 0.4992 um2, as its schematic's widths give."""
    cell = cells.build("grinv_2")
    gate, diffusion = lef.antenna(cell, "A")
    assert gate == pytest.approx((4 * 0.40 + 4 * 0.56) * 0.13, abs=1e-6)
    assert diffusion == 0
    text = lef.write(cell)
    assert "ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.4992 LAYER Metal1 ;" in text


def test_antenna_diffusion_area_lies_on_outputs_and_on_a_pad_that_meets_diffusion():
    inverter = cells.build("grinv_2")
    gate, diffusion = lef.antenna(inverter, "Y")
    assert gate == 0 and diffusion > 0
    stack = cells.build("rx3v_stk2_1")
    gate, diffusion = lef.antenna(stack, "PAD")
    assert gate == 0 and diffusion > 0  # PAD meets the stack's drain, never a gate
    assert "ANTENNAGATEAREA" not in lef.write(stack).split("PIN PAD")[1].split("END PAD")[0]


def test_a_net_with_no_device_has_no_antenna_figure():
    cell = Cell("nokit_wire", 2)
    cell.rect("Metal1", 0.1, 0.1, 0.9, 0.5, "A")
    assert lef.antenna(cell, "A") == (0, 0)
    assert lef.antenna_lines(cell, "A") == []
