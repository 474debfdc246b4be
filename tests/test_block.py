import collections
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bltol import block, cells
from bltol.block import BlockError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZES = {"grinv_2": (4.8, 3.78), "grtap_1": (1.92, 3.78), "rx3v_hv_1": (60.96, 3.78), "rx3v_stk2_1": (18.24, 3.78),
         "rx3v_stk3_1": (34.56, 68.04)}
STRIPE = "      + ROUTED TopMetal1 2200 + SHAPE STRIPE ( 76840 9960 ) ( 76840 171480 )\n"  # x 75740 to 77940


def design(components, routes=STRIPE):
    lines = "".join(f"    - {name} {master} + PLACED ( {x} {y} ) {orient} ;\n" for name, master, x, y, orient in components)
    return ("VERSION 5.8 ;\nDESIGN bltol_block ;\nUNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 180000 180000 ) ;\n"
            f"COMPONENTS {len(components)} ;\n{lines}END COMPONENTS\n"
            f"SPECIALNETS 1 ;\n    - VDD ( * VDD ) + USE POWER\n{routes}      + USE POWER ;\nEND SPECIALNETS\nEND DESIGN\n")


def specialnets(*routes):
    return design([], "".join(f"      NEW {route}\n" for route in routes))


def under(x, orient="N"):
    return block.under_stripes(design([("u1", "grinv_2", x, 98280, orient)]), SIZES)


def write_views(root, lib_cells=tuple(SIZES)):
    for name, (width, height) in SIZES.items():
        (root / "lef").mkdir(parents=True, exist_ok=True)
        (root / "lef" / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {width} BY {height} ;\nEND {name}\n")
        (root / "build" / "gds").mkdir(parents=True, exist_ok=True)
        (root / "build" / "gds" / f"{name}.gds").write_bytes(b"\0")
    (root / "lib").mkdir(parents=True, exist_ok=True)
    for corner in block.CORNERS:
        text = "".join(f"  cell ({name}) {{\n    area : 1;\n  }}\n" for name in lib_cells)
        (root / "lib" / f"bltol_{corner}.lib").write_text(f"library (bltol_{corner}) {{\n{text}}}\n")
    return root


def copy_flow(folder):
    folder.mkdir()
    for name in ("bltol_block.v", "tapcell.tcl", "config.mk"):
        shutil.copy(block.FLOW / name, folder / name)
    return folder


# FLOW SOURCES
def test_block_holds_bltol_and_kit_cells():
    found = block.block_cells()
    assert {"grinv_2", "grtap_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_1"} <= found


def test_block_misses_no_cell():
    assert block.missing_cells(block.block_cells()) == []


def test_every_library_cell_is_in_the_block():
    assert set(cells.CELLS) <= block.block_cells()


def test_flow_config_adds_every_library_cell():
    assert block.configured((block.FLOW / "config.mk").read_text()) == set(cells.CELLS)


def test_config_without_block_cells_fails():
    with pytest.raises(BlockError, match="BLOCK_CELLS"):
        block.configured("export DESIGN_NAME = bltol_block\n")


def test_tap_master_is_read():
    assert block.tap_masters("cut_rows\ntapcell -distance 40 -tapcell_master grtap_1\n") == {"grtap_1"}


def test_missing_cells_names_the_unused_one():
    used = set(cells.CELLS) - {"grtap_1"}
    assert block.missing_cells(used | {"sg13g2_inv_1"}) == ["grtap_1"]


def test_missing_flow_source_fails(tmp_path):
    flow = copy_flow(tmp_path / "flow")
    (flow / "tapcell.tcl").unlink()
    with pytest.raises(BlockError, match="tapcell.tcl"):
        block.block_cells(flow)


# INSTANCES
@pytest.fixture(scope="module")
def instances():
    return block.instantiated((CASES / "block_instances.v").read_text())


def test_instances_of_the_case(instances):
    assert instances == {"grinv_2", "sg13g2_inv_1", "sg13g2_buf_1"}


def test_comments_are_ignored(instances):
    assert not instances & {"grbogus_1", "grbogus_2"}


def test_attributes_are_ignored(instances):
    assert {"grinv_2", "sg13g2_inv_1"} <= instances


def test_keywords_are_not_cells(instances):
    assert not instances & block.KEYWORDS


def test_parameterised_instance_is_found(instances):
    assert "sg13g2_buf_1" in instances


def test_text_without_module_fails():
    with pytest.raises(BlockError, match="no module"):
        block.instantiated("grinv_2 u1 (.A(a), .Y(y));\n")


def test_module_only_in_a_comment_fails():
    with pytest.raises(BlockError, match="no module"):
        block.instantiated("// module top\ngrinv_2 u1 (.A(a), .Y(y));\n")


# VIEWS
def test_complete_views_give_no_fault(tmp_path):
    assert block.view_faults(set(SIZES), write_views(tmp_path)) == []


def test_missing_lef_is_named(tmp_path):
    write_views(tmp_path)
    (tmp_path / "lef" / "grinv_2.lef").unlink()
    faults = block.view_faults({"grinv_2"}, tmp_path)
    assert len(faults) == 1 and "grinv_2.lef" in faults[0]


def test_missing_gds_is_named(tmp_path):
    write_views(tmp_path)
    (tmp_path / "build" / "gds" / "grinv_2.gds").unlink()
    faults = block.view_faults({"grinv_2"}, tmp_path)
    assert len(faults) == 1 and "grinv_2.gds" in faults[0]


def test_missing_liberty_is_named(tmp_path):
    write_views(tmp_path)
    (tmp_path / "lib" / "bltol_ss.lib").unlink()
    faults = block.view_faults({"grinv_2"}, tmp_path)
    assert len(faults) == 1 and "bltol_ss.lib" in faults[0]


def test_liberty_without_the_cell_is_named(tmp_path):
    write_views(tmp_path, lib_cells=("grtap_1",))
    faults = block.view_faults({"grinv_2", "grtap_1"}, tmp_path)
    assert len(faults) == 2
    assert all("grinv_2" in fault for fault in faults)
    assert {"bltol_tt.lib", "bltol_ss.lib"} == {name for fault in faults for name in re.findall(r"bltol_\w+\.lib", fault)}


def test_kit_cell_needs_no_view(tmp_path):
    assert block.view_faults({"sg13g2_inv_1", "sg13g2_fill_2"}, tmp_path) == []


def test_unknown_cell_is_a_fault(tmp_path):
    faults = block.view_faults({"nokit_inv_1"}, write_views(tmp_path))
    assert len(faults) == 1 and "nokit_inv_1" in faults[0]


def test_views_command_passes_on_complete_copies(tmp_path, capsys):
    flow = copy_flow(tmp_path / "flow")
    root = write_views(tmp_path / "root")
    assert block.main(["views", "--flow", str(flow), "--root", str(root)]) == 0
    assert "every bltol view present" in capsys.readouterr().out


def test_views_command_names_a_missing_lef(tmp_path):
    flow = copy_flow(tmp_path / "flow")
    root = write_views(tmp_path / "root")
    (root / "lef" / "grinv_2.lef").unlink()
    result = subprocess.run([sys.executable, "-m", "bltol.block", "views", "--flow", str(flow), "--root", str(root)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "grinv_2.lef" in result.stderr


def test_views_command_names_a_cell_the_config_leaves_out(tmp_path, capsys):
    flow = copy_flow(tmp_path / "flow")
    config = flow / "config.mk"
    config.write_text(re.sub(r"^BLOCK_CELLS\s*:?=.*$", "BLOCK_CELLS := grtap_1", config.read_text(), flags=re.M))
    root = write_views(tmp_path / "root")
    assert block.main(["views", "--flow", str(flow), "--root", str(root)]) == 1
    assert "grinv_2 is in the block" in capsys.readouterr().err


# STRIPES
@pytest.fixture(scope="module")
def routed():
    return (CASES / "block_stripes.def.txt").read_text()


def test_vertical_stripe(routed):
    assert (75740, 9960, 77940, 171480) in block.stripes(routed)


def test_horizontal_stripe(routed):
    assert (8940, 89100, 171060, 90900) in block.stripes(routed)


def test_star_repeats_the_first_point(routed):
    assert (36940, 9960, 39140, 171480) in block.stripes(routed)


def test_stripes_of_the_case(routed):
    assert sorted(block.stripes(routed)) == [(8940, 89100, 171060, 90900), (36940, 9960, 39140, 171480),
                                             (75740, 9960, 77940, 171480)]


def test_ring_is_not_a_stripe():
    assert block.stripes(specialnets("TopMetal1 5000 + SHAPE RING ( 168560 9960 ) ( 168560 171480 )")) == []


def test_other_layer_is_not_taken():
    assert block.stripes(specialnets("TopMetal2 2200 + SHAPE STRIPE ( 8940 153460 ) ( 171060 153460 )")) == []


def test_via_is_not_a_stripe():
    assert block.stripes(specialnets("TopMetal1 0 + SHAPE STRIPE ( 76840 153460 ) via6_7_2200_2200_1_1_1960_1960")) == []


def test_layer_can_be_chosen(routed):
    assert block.stripes(routed, "TopMetal2") == [(8940, 152360, 171060, 154560)]


def test_diagonal_stripe_fails():
    with pytest.raises(BlockError, match="neither across nor up"):
        block.stripes(specialnets("TopMetal1 2200 + SHAPE STRIPE ( 10000 10000 ) ( 50000 50000 )"))


def test_garbled_stripe_fails():
    with pytest.raises(BlockError):
        block.stripes(specialnets("TopMetal1 2200 + SHAPE STRIPE ( 76840 9960 ) ( 76840 17x480 )",
                                  "TopMetal1 2200 + SHAPE STRIPE ( 38040 9960 ) ( 38040 171480 )"))


def test_def_without_specialnets_fails(routed):
    text = re.sub(r"^SPECIALNETS.*?^END SPECIALNETS\n", "", routed, flags=re.M | re.S)
    with pytest.raises(BlockError, match="no SPECIALNETS section"):
        block.stripes(text)


# PLACEMENTS
def test_placements_of_the_case(routed):
    assert block.placements(routed) == [("lane\\[0\\].u_inv_a", "grinv_2", 75000, 98280, "FS")]


def test_tap_cell_with_source_is_placed():
    text = design([("u1", "grinv_2", 30000, 98280, "N")]).replace(
        "END COMPONENTS", "    - TAP_TAPCELL_ROW_0_0 grtap_1 + SOURCE DIST + FIXED ( 76000 26460 ) N ;\nEND COMPONENTS")
    assert ("TAP_TAPCELL_ROW_0_0", "grtap_1", 76000, 26460, "N") in block.placements(text)


def test_lef_size_is_read(tmp_path):
    write_views(tmp_path)
    assert block.lef_size(tmp_path / "lef" / "grinv_2.lef") == (4.8, 3.78)


def test_missing_lef_size_fails(tmp_path):
    with pytest.raises(BlockError, match="no LEF"):
        block.lef_size(tmp_path / "grinv_2.lef")


def test_lef_without_size_fails(tmp_path):
    path = tmp_path / "grinv_2.lef"
    path.write_text("MACRO grinv_2\nEND grinv_2\n")
    with pytest.raises(BlockError, match="no SIZE"):
        block.lef_size(path)


# UNDER STRIPES
@pytest.mark.parametrize("x, found", [(70940, False), (70945, True), (77935, True), (77940, False)])
def test_overlap_limit(x, found):
    """grinv_2 is 4.8 um wide and the stripe spans x 75.74 to 77.94 um, so at x 70.94 um the cell ends at the
    stripe's left edge, at 70.945 um it overlaps by 5 nm, at 77.935 um it starts 5 nm inside the right edge and
    at 77.94 um it starts on it."""
    assert (under(x) == [("u1", "grinv_2")]) == found


@pytest.mark.parametrize("orient, found", [("N", True), ("FS", True), ("E", False), ("W", False), ("FE", False),
                                           ("FW", False)])
def test_rotation_swaps_width_and_height(orient, found):
    """At x 71.96 um grinv_2 reaches 71.96 + 4.8 = 76.76 um upright, past the stripe's left edge at 75.74 um,
    and 71.96 + 3.78 = 75.74 um turned, exactly at the edge."""
    assert (under(71960, orient) == [("u1", "grinv_2")]) == found


def test_masters_not_given_are_ignored():
    text = design([("u1", "sg13g2_inv_1", 76000, 98280, "N"), ("u2", "grinv_2", 76000, 102060, "N")])
    assert block.under_stripes(text, {"grtap_1": SIZES["grtap_1"]}) == []


def test_no_stripe_fails():
    text = design([("u1", "grinv_2", 76000, 98280, "N")],
                  "      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 8940 98280 ) ( 171060 98280 )\n")
    with pytest.raises(BlockError, match="no TopMetal1 stripe"):
        block.under_stripes(text, SIZES)


def test_no_placed_component_fails():
    text = design([]).replace("COMPONENTS 0 ;\n", "COMPONENTS 1 ;\n    - u1 grinv_2 + UNPLACED ;\n")
    with pytest.raises(BlockError, match="places no component"):
        block.under_stripes(text, SIZES)


def test_missing_units_fail():
    text = design([("u1", "grinv_2", 76000, 98280, "N")]).replace("UNITS DISTANCE MICRONS 1000 ;\n", "")
    with pytest.raises(BlockError, match="UNITS"):
        block.under_stripes(text, SIZES)


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_overlaps_are_both_found(order):
    components = [("u_edge", "grinv_2", 77935, 98280, "N"), ("u_across", "grinv_2", 74000, 102060, "N")][::order]
    assert sorted(block.under_stripes(design(components), SIZES)) == [("u_across", "grinv_2"), ("u_edge", "grinv_2")]


def test_tap_cell_under_a_stripe_is_found():
    text = design([]).replace(
        "COMPONENTS 0 ;\n", "COMPONENTS 1 ;\n    - TAP_TAPCELL_ROW_0_0 grtap_1 + SOURCE DIST + FIXED ( 76000 26460 ) N ;\n")
    assert block.under_stripes(text, SIZES) == [("TAP_TAPCELL_ROW_0_0", "grtap_1")]


# STRIPES COMMAND
def test_stripes_command_on_a_missing_def(tmp_path, capsys):
    path = tmp_path / "6_final.def"
    assert block.main(["stripes", str(path), "--root", str(write_views(tmp_path / "root"))]) == 1
    error = capsys.readouterr().err
    assert "no DEF at" in error and "6_final.def" in error


def test_stripes_command_with_no_cell_under_a_stripe(tmp_path, capsys):
    path = tmp_path / "6_final.def"
    path.write_text(design([("u1", "grinv_2", 30000, 98280, "N"), ("u2", "sg13g2_inv_1", 76000, 98280, "N")]))
    assert block.main(["stripes", str(path), "--root", str(write_views(tmp_path / "root"))]) == 1
    assert "no bltol cell" in capsys.readouterr().err


def test_stripes_command_names_a_cell_under_a_stripe(tmp_path, capsys):
    path = tmp_path / "6_final.def"
    path.write_text(design([("u1", "grinv_2", 30000, 98280, "N"), ("u2", "grinv_2", 76000, 98280, "N")]))
    assert block.main(["stripes", str(path), "--root", str(write_views(tmp_path / "root"))]) == 0
    assert "u2 (grinv_2)" in capsys.readouterr().out


# FINAL NETLIST
FINAL = CASES / "block"


def final_case(name="6_final_complete.v", drop=(), swap=None):
    """A final netlist case, less the named instances, with swap (instance, master) giving one a new master."""
    text = (FINAL / name).read_text()
    for instance in drop:
        text, count = re.subn(rf"^ \S+ \\?{re.escape(instance)} .*?;\n", "", text, flags=re.M | re.S)
        assert count == 1
    if swap:
        text, count = re.subn(rf"^ \S+ (\\?{re.escape(swap[0])} )", rf" {swap[1]} \1", text, flags=re.M)
        assert count == 1
    return text


def final_faults(text, source=FINAL / "bltol_block.v"):
    return block.final_faults(block.instances(text), block.instances(source.read_text()), {"grtap_1"})


def case_flow(folder):
    flow = copy_flow(folder)
    shutil.copy(FINAL / "bltol_block.v", flow / "bltol_block.v")
    return flow


def test_source_lanes_are_unrolled():
    found = block.instances((block.FLOW / "bltol_block.v").read_text())
    assert ("sg13g2_buf_1", "lane[7].u_buf_z") in found
    assert dict(collections.Counter(master for master, _ in found)) == {
        "grinv_2": 24, "sg13g2_inv_1": 8, "sg13g2_nand2_1": 8, "sg13g2_buf_1": 8,
        "rx3v_hv_1": 1, "rx3v_stk2_1": 1, "rx3v_stk3_1": 1}


def test_lane_cells_are_in_the_source():
    assert set(block.LANE_CELLS) <= block.block_cells()


def test_escaped_names_are_read():
    assert ("grinv_2", "lane[1].u_inv_y") in block.instances(final_case())


def test_nested_generate_block_fails():
    text = "module m ();\n  for (i = 0; i < 2; i = i + 1) begin : lane\n    if (i) begin\n      grinv_2 u (.A(a));\n" \
           "    end\n  end\nendmodule\n"
    with pytest.raises(BlockError, match="cannot unroll"):
        block.instances(text)


def test_two_modules_fail():
    text = final_case()
    with pytest.raises(BlockError, match="2 modules"):
        block.instances(text + text)


def test_complete_final_netlist_passes():
    assert final_faults(final_case()) == []


def test_final_netlist_without_a_row_cell_fails():
    assert final_faults(final_case(drop=["u_rx_stk2"])) == ["the final netlist holds no rx3v_stk2_1 (the source has 1)"]


def test_final_netlist_without_the_tap_cell_fails():
    faults = final_faults(final_case(drop=["TAP_TAPCELL_ROW_0_0", "TAP_TAPCELL_ROW_1_1"]))
    assert faults == ["the final netlist holds no grtap_1"]


def test_lane_buffers_replaced_by_port_buffers_fail():
    """The flow without dont_touch: the lanes' sg13g2_buf_1 are gone, and port buffers leave more sg13g2_buf_1 than
    the source has."""
    text = final_case("6_final_no_lane_buffers.v")
    assert collections.Counter(master for master, _ in block.instances(text))["sg13g2_buf_1"] > 2
    faults = final_faults(text)
    assert len(faults) == 1
    assert "keeps 0 of the source's 2 sg13g2_buf_1" in faults[0]
    assert "lane[0].u_buf_z" in faults[0] and "lane[1].u_buf_z" in faults[0]


def test_count_below_the_source_fails():
    faults = final_faults(final_case(drop=["lane[1].u_inv_b"]))
    assert faults == ["the final netlist keeps 5 of the source's 6 grinv_2 (lane[1].u_inv_b missing)"]


def test_resized_instance_fails():
    faults = final_faults(final_case(swap=("lane[0].u_kit_a", "sg13g2_inv_2")))
    assert faults == ["the final netlist keeps 1 of the source's 2 sg13g2_inv_1 (lane[0].u_kit_a missing)"]


def test_lane_cell_is_wanted_when_the_source_lacks_it(tmp_path):
    source = tmp_path / "bltol_block.v"
    source.write_text(re.sub(r"^\s*sg13g2_nand2_1 .*\n", "", (FINAL / "bltol_block.v").read_text(), flags=re.M))
    text = final_case(drop=["lane[0].u_nand", "lane[1].u_nand"])
    assert final_faults(text, source) == ["the final netlist holds no sg13g2_nand2_1"]


def test_final_command_passes_on_the_complete_case(tmp_path, capsys):
    flow = case_flow(tmp_path / "flow")
    assert block.main(["final", str(FINAL / "6_final_complete.v"), "--flow", str(flow)]) == 0
    assert "keeps the source's 15 instances" in capsys.readouterr().out


def test_final_command_names_the_lost_buffers(tmp_path):
    flow = case_flow(tmp_path / "flow")
    result = subprocess.run([sys.executable, "-m", "bltol.block", "final", str(FINAL / "6_final_no_lane_buffers.v"),
                             "--flow", str(flow)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "lane[0].u_buf_z" in result.stderr


def test_final_command_on_a_missing_file(tmp_path, capsys):
    assert block.main(["final", str(tmp_path / "6_final.v"), "--flow", str(case_flow(tmp_path / "flow"))]) == 1
    error = capsys.readouterr().err
    assert "no final netlist at" in error and "6_final.v" in error


def test_final_command_on_a_garbled_file(tmp_path, capsys):
    flow = case_flow(tmp_path / "flow")
    assert block.main(["final", str(FINAL / "6_final_garbled.v"), "--flow", str(flow)]) == 1
    assert "6_final_garbled.v holds no module" in capsys.readouterr().err


def test_final_command_on_a_truncated_file(tmp_path, capsys):
    path = tmp_path / "6_final.v"
    path.write_text(final_case().split("endmodule")[0])
    assert block.main(["final", str(path), "--flow", str(case_flow(tmp_path / "flow"))]) == 1
    assert "holds no module" in capsys.readouterr().err


def test_block_target_runs_the_final_check():
    assert "bltol.block final $(BLOCK_RESULTS)/6_final.v" in (ROOT / "Makefile").read_text()
