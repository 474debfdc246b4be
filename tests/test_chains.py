import pytest

from bltol import rules
from bltol.receivers import chains, footprint
from bltol.receivers.chains import Chain, ChainError

CELL = """* test cell
.SUBCKT rx3v_stk3_1 PAD Y VDD VSS
MN3 PAD G3 T4 T4 sg13_lv_nmos m=1 w=6u l=0.13u ng=1
MN2 T4 G2 T2 T2 sg13_lv_nmos m=1 w=6u l=0.13u ng=1
XC5 T4 T5 cap_cmim w=10u l=10u
.ENDS
"""


# EDITS
def test_edits_replace_remove_and_add():
    chain = Chain("c", "test", (("MN3", "MN3 PAD G3 T4 T4 sg13_lv_nmos m=1 w=4u l=0.13u ng=1"), ("MN2", None),
                                ("XCG2", "XCG2 T3 G2 cap_cmim w=2u l=2u")))
    lines = chains.edited(CELL, chain).splitlines()
    assert "MN3 PAD G3 T4 T4 sg13_lv_nmos m=1 w=4u l=0.13u ng=1" in lines
    assert not any(line.startswith("MN2 ") for line in lines)
    assert lines[-2:] == ["XCG2 T3 G2 cap_cmim w=2u l=2u", ".ENDS"]


def test_removing_an_unknown_instance_fails():
    with pytest.raises(ChainError, match="no instance MX"):
        chains.edited(CELL, Chain("c", "test", (("MX", None),)))


def test_schematic_without_ends_fails():
    with pytest.raises(ChainError, match="no .ENDS"):
        chains.edited(CELL.replace(".ENDS", ""), Chain("c", "test"))


# PLATE AND WIRING ESTIMATE
def test_bottom_plate_by_hand():
    # a 10 um MIM has a 11.2 um Metal5 plate: 125.44 um2 at 7.136 aF/um2 and 44.8 um at 27.527 aF/um
    assert chains.bottom_plate_f(10.0, 10.0) == pytest.approx(0.895140e-15 + 1.233210e-15, rel=1e-5)


def test_estimate_puts_bottom_plates_and_wiring_on_their_nodes():
    found = chains.node_estimate(CELL.splitlines())
    assert found["T4"] == pytest.approx(4e-15 + 0.5e-15)  # wiring and one top plate
    assert found["T2"] == pytest.approx(4e-15)
    assert found["T5"] == pytest.approx(2e-15 + chains.bottom_plate_f(10.0, 10.0))  # wiring and one bottom plate
    assert set(found) == {"T5", "T4", "T2", "G3", "G2"}


def test_added_capacitance_adds_to_the_estimate():
    text = chains.edited(CELL, Chain("c", "test", estimate=True, added_f=(("T4", 5e-15),)))
    assert "CPT4 T4 VSS 9.500f" in text


def test_cap_without_size_fails():
    with pytest.raises(ChainError, match="without w and l"):
        chains.cap_sides(["XC1 A B cap_cmim"])


# FOOTPRINT
@pytest.fixture
def flow_home(tmp_path):
    path = tmp_path / "platforms" / "ihp-sg13g2"
    path.mkdir(parents=True)
    (path / "pdn.tcl").write_text("add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} "
                                  "-offset {13.600} \\\n  -extend_to_core_ring\n")
    return tmp_path


def test_footprints_by_hand(flow_home):
    found = footprint.footprints([100.0, 200.0], flow_home, rows=(2,))
    row_h = 2 * rules.ROW["site_h"] - rules.KIT["TM1_b"] - 2 * rules.KIT["Mim_c"]
    step = 2 * rules.KIT["Mim_c"] + rules.KIT["Mn_b"]
    assert found[0][2] == pytest.approx(300.0 / row_h + 2 * step)
    # the gap between stripes is 75.6 / 2 - 2.2 = 35.6 um, less TM1.b at each side
    assert found[1][2] == pytest.approx(35.6 - 2 * rules.KIT["TM1_b"])
    column = 300.0 / (35.6 - 4 * rules.KIT["TM1_b"] - 2 * rules.KIT["Mim_c"]) + 2 * step
    assert found[1][1] % 2 == 0 and (found[1][1] - 2) * rules.ROW["site_h"] < column <= found[1][1] * rules.ROW["site_h"]


def test_platform_without_stripes_fails(tmp_path, flow_home):
    with pytest.raises(ChainError, match="no .*pdn.tcl"):
        footprint.stripes(tmp_path / "nothing")
    (flow_home / footprint.PDN).write_text("add_pdn_ring -grid {grid}\n")
    with pytest.raises(ChainError, match="no TopMetal1 stripe"):
        footprint.stripes(flow_home)



# WELLS
def test_a_chains_wells_replace_the_drawn_ones():
    chain = Chain("c", "test", wells=chains.wells(5, (("XISO3", "T4 T5"),)))
    lines = chains.edited_wells((chains.WELLS / "rx3v_stk3_1_wells.sp").read_text(), chain).splitlines()
    assert "XISO3 T4 T5 VSS isolbox_lc l=5u w=5u" in lines
    assert sum(line.startswith("XISO") for line in lines) == 3


def test_a_well_that_the_drawn_cell_lacks_fails():
    with pytest.raises(ChainError, match="the wells file has no XISO4"):
        chains.edited_wells((chains.WELLS / "rx3v_stk3_1_wells.sp").read_text(), Chain("c", "test", wells=chains.wells(5, (("XISO4", "T4 T5"),))))


def test_no_chain_brings_wells_into_its_schematic():
    for chain in chains.CHAINS:
        text = chains.edited(chains.SCHEMATIC.read_text(), chain)
        assert not [line for line in text.splitlines() if "isolbox" in line and not line.startswith("*")], chain.name


def test_a_chain_with_wells_names_its_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(chains, "ROOT", tmp_path)
    chain = Chain("c", "test", wells=chains.wells(5))
    chains.write(chain, folder=tmp_path / "chains")
    words = chains.command(chain, folder=tmp_path / "chains")
    assert words[words.index("-D", words.index("-D") + 1) + 1] == "stk3_wells=chains/c_wells"
    assert (tmp_path / "chains" / "c_wells" / "rx3v_stk3_1_wells.sp").read_text().count("l=5u w=5u") == 3
    assert "stk3_wells" not in " ".join(chains.command(Chain("d", "test"), folder=tmp_path / "chains"))

# RESULTS
def stress_folder(root, values):
    for where, (value, device) in values.items():
        folder = root / "spec" / "stress_rx3v_stk3_1" / where
        folder.mkdir(parents=True)
        (folder / "stress.txt").write_text(
            f"worst_pair_v = {value}\nworst sg13_lv device xdut.x{device} (sg13_lv_nmos) pair D-S, {value} V at time "
            f"1e-09 s in {folder}/stress_low_vdd_off.raw, plot 1 (Transient Analysis)\n")


@pytest.mark.parametrize("first, second", [(1.30, 1.25), (1.25, 1.30)])
def test_worst_pair_is_the_greatest_in_either_order(tmp_path, first, second):
    stress_folder(tmp_path, {"ss_temp_125": (first, "mn3"), "tt_temp_25": (second, "mn2")})
    value, where = chains.worst_text(tmp_path)
    assert value == 1.30
    assert where.startswith("MN3" if first > second else "MN2")


def test_stress_report_without_worst_pair_fails(tmp_path):
    stress_folder(tmp_path, {"tt_temp_25": (1.2, "mn3")})
    path = tmp_path / "spec" / "stress_rx3v_stk3_1" / "tt_temp_25" / "stress.txt"
    path.write_text("worst_pair_v = 1.2\n")
    with pytest.raises(ChainError, match="no worst pair"):
        chains.worst_text(tmp_path)


@pytest.mark.parametrize("text", ["", "# generated\n", "# generated\nname,value\nx,1\n"])
def test_garbled_chain_table_fails(tmp_path, text):
    path = tmp_path / "chains.csv"
    path.write_text(text)
    with pytest.raises(ChainError):
        chains.read_table(path)


def test_missing_chain_table_fails(tmp_path):
    with pytest.raises(ChainError, match="no chain table"):
        chains.read_table(tmp_path / "none.csv")


def test_committed_table_holds_every_chain():
    rows = chains.read_table()
    assert [name for name in rows] == [chain.name for chain in chains.CHAINS]


def device_lines(root, where, values):
    folder = root / "spec" / "stress_rx3v_stk3_1" / where
    folder.mkdir(parents=True)
    worst = max(values.items(), key=lambda item: item[1])
    text = [f"worst_pair_v = {worst[1]}", f"worst sg13_lv device xdut.x{worst[0]} (sg13_lv_nmos) pair G-S, {worst[1]} V at "
            f"time 1e-09 s in {folder}/stress_low_vdd_on.raw, plot 1 (Transient Analysis)"]
    text += [f"device xdut.x{name} (sg13_lv_nmos) pair D-S, {value} V at time 1e-09 s in {folder}/stress_high_vdd_on.raw, "
             "plot 1 (Transient Analysis)" for name, value in values.items()]
    (folder / "stress.txt").write_text("\n".join(text) + "\n")


@pytest.mark.parametrize("mn3, mn2", [(1.28, 1.21), (1.21, 1.28)])
def test_stack_worst_is_the_greatest_of_the_named_devices(tmp_path, mn3, mn2):
    device_lines(tmp_path, "tt_temp_25", {"mn4": 1.30, "mn3": mn3, "mn2": mn2, "mn1": 1.20})
    value, where = chains.worst_text(tmp_path, chains.STACK_DEVICES)
    assert value == 1.28
    assert where.startswith("MN3 D-S" if mn3 > mn2 else "MN2 D-S")
    assert chains.worst_text(tmp_path)[0] == 1.30


def test_stack_worst_without_a_device_fails(tmp_path):
    device_lines(tmp_path, "tt_temp_25", {"mn3": 1.2, "mn2": 1.1})
    with pytest.raises(ChainError, match="no worst pair for mn3, mn2, mn1"):
        chains.worst_text(tmp_path, chains.STACK_DEVICES)


# REPORT SECTION
def test_report_section_without_the_sizing_chains_fails(tmp_path):
    from bltol.receivers.report import ReportError, stack
    rows = chains.read_table()
    path = tmp_path / "chains.csv"
    kept = [row for name, row in rows.items() if name != "final_estimate_t4_10f"]
    with open(path, "w", newline="") as handle:
        handle.write("# test table\n")
        writer = chains.csv.DictWriter(handle, fieldnames=chains.FIELDS, restval="")
        writer.writeheader()
        writer.writerows(kept)
    with pytest.raises(ReportError, match="final_estimate_t4_10f"):
        stack.chain_section(path, flow_home=tmp_path)


def test_report_section_of_the_committed_table(flow_home):
    from bltol.receivers.report import stack
    text = "\n".join(stack.chain_section(flow_home=flow_home))
    assert "| final_estimate |" in text
    assert "mV per fF" in text
    assert "The column between two stripes is the form chosen" in text


# ALL BUT ONE DEVICE, AND OPERATING POINTS
def op_lines(root, cell, where, values):
    """stress.txt of one folder whose device lines are at an operating point, as the DC states give them."""
    folder = root / "spec" / f"stress_{cell}" / where
    folder.mkdir(parents=True)
    worst = max(values.items(), key=lambda item: item[1])
    text = [f"worst_pair_v = {worst[1]}", f"worst sg13_lv device xdut.x{worst[0]} (sg13_lv_nmos) pair S-B, {worst[1]} V "
            f"at point 0 in {folder}/stress_dc_high_vdd_on.raw, plot 1 (Operating Point)"]
    text += [f"device xdut.x{name} (sg13_lv_nmos) pair G-S, {value} V at point 0 in {folder}/stress_dc_high_vdd_on.raw, "
             "plot 1 (Operating Point)" for name, value in values.items()]
    (folder / "stress.txt").write_text("\n".join(text) + "\n")


def test_worst_pair_at_an_operating_point_is_read(tmp_path):
    op_lines(tmp_path, "rx3v_stk2_1", "tt_temp_25", {"mn2": 3.3, "mp1": 1.25})
    value, where = chains.worst_text(tmp_path, cell="rx3v_stk2_1")
    assert value == 3.3
    assert where == "MN2 S-B, dc_high_vdd_on, tt 25 C"


@pytest.mark.parametrize("mp1, mn4", [(1.31, 1.29), (1.29, 1.31)])
def test_worst_but_one_device_is_the_greatest_of_the_others(tmp_path, mp1, mn4):
    op_lines(tmp_path, "rx3v_stk2_1", "tt_temp_25", {"mn2": 3.3, "mp1": mp1, "mn4": mn4})
    value, where = chains.worst_text(tmp_path, cell="rx3v_stk2_1", but="mn2")
    assert value == 1.31
    assert where.startswith("MP1" if mp1 > mn4 else "MN4")


def test_worst_but_the_only_device_fails(tmp_path):
    op_lines(tmp_path, "rx3v_stk2_1", "tt_temp_25", {"mn2": 3.3})
    with pytest.raises(ChainError, match="other than mn2"):
        chains.worst_text(tmp_path, cell="rx3v_stk2_1", but="mn2")


# THE TABLE'S RUN
def test_the_table_names_its_run(tmp_path):
    path = tmp_path / "chains.csv"
    path.write_text("# generated by python -m bltol.receivers.chains from signoff sim runs of each chain's schematic "
                    "(make chains on the tree of commit abc1234); do not edit\nchain,about\nc,test\n")
    assert chains.table_run(path) == "make chains on the tree of commit abc1234"


@pytest.mark.parametrize("first", ["", "# generated by python -m bltol.receivers.chains from signoff sim runs of each "
                                   "chain's schematic; do not edit", "chain,about"])
def test_a_table_without_its_run_fails(tmp_path, first):
    path = tmp_path / "chains.csv"
    path.write_text(first + "\nchain,about\nc,test\n")
    with pytest.raises(ChainError, match="names no run"):
        chains.table_run(path)


# REPORT SENTENCES FROM THE TABLE
def chain_row(name, dcd_tt, dcd_ss, worst, rate="900", failed="0"):
    return {"chain": name, "dcd_tt": dcd_tt, "dcd_ss": dcd_ss, "worst_pair_v": worst, "rate_ss_-40": rate,
            "where": "MN3 G-D, low_vdd_off, tt 25 C", "failed_runs": failed}


@pytest.mark.parametrize("first, second", [("12.5", "30"), ("30", "12.5")])
def test_least_distortion_inside_the_window_in_either_order(first, second):
    from bltol.receivers.report import stack
    rows = {"a": chain_row("a", first, "40", "1.3190"), "b": chain_row("b", second, "40", "1.3190"),
            "c": chain_row("c", "5", "5", "1.3210")}
    text = stack.distortion_sentences(rows, "table")[0]
    assert "positive in every chain" in text
    assert "is 12.5% (" + ("a" if first == "12.5" else "b") + ")" in text


def test_a_negative_distortion_is_not_called_positive():
    from bltol.receivers.report import stack
    text = stack.distortion_sentences({"a": chain_row("a", "-3", "4", "1.30")}, "table")[0]
    assert "not of one sign" in text and "is 3.0% (a)" in text


def test_a_garbled_distortion_fails():
    from bltol.receivers.report import ReportError, stack
    with pytest.raises(ReportError, match="chain a has no dcd_tt"):
        stack.distortion_sentences({"a": chain_row("a", "fast", "4", "1.30")}, "table")


@pytest.mark.parametrize("failed, words", [("0", "completes every bench point"),
                                           ("4 (4 with Timestep too small)", "has 4 failed bench points, 4 of them")])
def test_the_g2_x_chain_is_told_as_its_runs_ended(failed, words):
    from bltol.receivers.report import stack
    assert words in stack.g2_x_sentence(chain_row("final_g2_x_100f", "28", "28", "1.8956", failed=failed), "table")


def test_unreadable_failed_points_fail():
    from bltol.receivers.report import ReportError, stack
    with pytest.raises(ReportError, match="unreadable"):
        stack.g2_x_sentence(chain_row("final_g2_x_100f", "28", "28", "1.8956", failed="some"), "table")


def test_a_thick_oxide_device_is_not_among_the_others(tmp_path):
    op_lines(tmp_path, "rx3v_stk2_1", "tt_temp_25", {"mn2": 3.3, "mp1": 1.25})
    path = tmp_path / "spec" / "stress_rx3v_stk2_1" / "tt_temp_25" / "stress.txt"
    path.write_text(path.read_text() + f"device xdut.xmh1 (sg13_hv_nmos) pair D-S, 3.0 V at point 0 in {path.parent}/"
                    "stress_dc_high_vdd_on.raw, plot 1 (Operating Point)\n")
    assert chains.worst_text(tmp_path, cell="rx3v_stk2_1", but="mn2")[0] == 1.25
