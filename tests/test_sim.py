import os
import pathlib
import re
import subprocess
import sys

import pytest

from bltol import sim
from bltol.configuration import Corner, SetupError
from bltol.sim import SimulationError, diodes, runner

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return CASES / name


def write(path, text):
    path.write_text(text)
    return path


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return pathlib.Path(root)


def model_parameters(text, name):
    found = re.search(rf"^\.MODEL {name} D \((.*?)\)\s*$", text, re.M | re.S | re.I)
    assert found, f"no model {name}"
    return dict(re.findall(r"(\w+)\s*=\s*(\S+)", found[1]))


def other_kit(tmp_path):
    """A PDK_ROOT whose only kit, nokit, holds a copy of the kit's diode models."""
    path = tmp_path / "pdk" / diodes.KIT_DIODES.replace("ihp-sg13g2", "nokit", 1)
    path.parent.mkdir(parents=True)
    path.write_text((kit_root() / diodes.KIT_DIODES).read_text())
    return tmp_path / "pdk"


# RUNNER
def test_run_of_a_rejected_deck_fails(tmp_path):
    deck = "* unknown model\nm1 d g 0 0 nokit_nmos w=1u l=1u\nvd d 0 1\nvg g 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="ngspice failed"):
        sim.run(deck, tmp_path, "nokit")
    assert "could not find a valid modelname" in (tmp_path / "nokit.log").read_text()


def test_run_without_ngspice_on_path_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        sim.run("* empty\n.end\n", tmp_path / "run", "empty")
    assert not (tmp_path / "run" / "empty.log").exists()


def test_run_in_a_pdk_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(other_kit(tmp_path)))
    with pytest.raises(SimulationError, match="holds no ihp-sg13g2"):
        sim.run("* empty\n.end\n", tmp_path / "run", "empty")
    assert not (tmp_path / "run" / "empty.sp").exists()


def test_models_in_a_pdk_root_without_the_kit_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(other_kit(tmp_path)))
    with pytest.raises(SimulationError, match="holds no ihp-sg13g2"):
        sim.models(Corner("tt", "tt", 1.2, 25.0))


# NETLISTS
@pytest.mark.parametrize("text, message", [
    ("* no cell here\n.subckt other A Y VDD VSS\n.ends other\n", "holds no .subckt grinv_2"),
    (".subckt grinv_2 A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=0.56u l=0.13u\n", "has no .ends"),
    (".subckt grinv_2 A Y VDD VSS w=1u\n.ends grinv_2\n", "cannot read the ports"),
])
def test_subckt_ports_of_a_garbled_netlist_fail(tmp_path, text, message):
    path = write(tmp_path / "grinv_2.spice", text)
    with pytest.raises(SetupError, match=message):
        sim.subckt_ports(path, "grinv_2")


def test_subckt_ports_of_a_missing_netlist_fail(tmp_path):
    with pytest.raises(SetupError, match="run signoff extract first"):
        sim.subckt_ports(tmp_path / "grinv_2.spice", "grinv_2")


def test_subckt_ports_in_order(tmp_path):
    path = write(tmp_path / "cell.spice", ".subckt grinv_2 A Y VDD VSS\nR1 A Y 1k\n.ends grinv_2\n")
    assert sim.subckt_ports(path, "grinv_2") == ["A", "Y", "VDD", "VSS"]


# TABLES AND VALUES
def test_read_table(tmp_path):
    path = write(tmp_path / "run.txt", "0 0.1 0.2\n1e-9 0.3 0.4\n")
    time, columns = sim.read_table(path, ["in", "out"])
    assert time.tolist() == [0, 1e-9]
    assert columns["in"].tolist() == [0.1, 0.3] and columns["out"].tolist() == [0.2, 0.4]


def test_read_table_of_a_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice wrote no run.txt"):
        sim.read_table(tmp_path / "run.txt", ["in", "out"])


@pytest.mark.parametrize("text, message", [
    ("0 0.1 0.2\n1e-9 0.3\n", "5 values do not fill rows of 3"),
    ("0 0.1 0.2\n1e-9 0.3 x0.4\n", "unreadable value"),
    ("0 0.1 0.2\n1e-9 0.3 nan\n", "not finite"),
    ("", "0 values do not fill rows of 3"),
])
def test_read_table_of_garbled_data_fails(tmp_path, text, message):
    path = write(tmp_path / "run.txt", text)
    with pytest.raises(SimulationError, match=message):
        sim.read_table(path, ["in", "out"])


def test_read_values():
    log = "Circuit: leak\n-i(vvdd) = 5.629923e-11\ni(vvss) = 5.63e-11\n"
    assert sim.read_values(log, ["-i(vvdd)", "i(vvss)"]) == {"-i(vvdd)": 5.629923e-11, "i(vvss)": 5.63e-11}


def test_read_values_without_the_name_fails():
    with pytest.raises(SimulationError, match=re.escape("ngspice printed no v(y)")):
        sim.read_values("-i(vvdd) = 5.6e-11\n", ["-i(vvdd)", "v(y)"])


def test_read_values_of_a_non_number_fails():
    with pytest.raises(SimulationError, match="which is no number"):
        sim.read_values("v(y) = 1.2.3\n", ["v(y)"])


def test_read_values_of_nan_fails():
    with pytest.raises(SimulationError):
        sim.read_values("-i(vvdd) = nan\n", ["-i(vvdd)"])


# RAW FILES
def test_read_binary_and_ascii_alike():
    (ascii_plot,) = sim.read_raw(case("stress_pairs_1v31.raw.txt"))
    (binary_plot,) = sim.read_raw(case("stress_pairs_gd_1v33.raw.bin"))
    assert ascii_plot.variables == binary_plot.variables
    assert ascii_plot.values.shape == binary_plot.values.shape == (5, 25)
    assert ascii_plot.name == "Transient Analysis"


def test_read_mixed_plots():
    plots = sim.read_raw(case("stress_sample.raw.bin"))
    assert [plot.name for plot in plots] == ["Transient Analysis", "Operating Point"]
    assert plots[0].scale()[0] == "time"
    assert plots[1].scale() is None


def test_truncated_binary():
    with pytest.raises(SimulationError, match=r"stress_truncated\.raw\.bin.*fewer points than the header says.*3 of 5"):
        sim.read_raw(case("stress_truncated.raw.bin"))


def test_truncated_ascii():
    with pytest.raises(SimulationError, match=r"stress_truncated\.raw\.txt.*fewer points than the header says.*3 of 5"):
        sim.read_raw(case("stress_truncated.raw.txt"))


def test_garbled_number():
    with pytest.raises(SimulationError, match=r"stress_garbled\.raw\.txt.*unreadable number '1\.00000000000O000e\+00'"):
        sim.read_raw(case("stress_garbled.raw.txt"))


def test_missing_header_line():
    with pytest.raises(SimulationError, match=r"stress_no_points\.raw\.bin.*no 'No\. Points:' line"):
        sim.read_raw(case("stress_no_points.raw.bin"))


def test_complex_plot():
    with pytest.raises(SimulationError, match=r"stress_complex\.raw\.txt.*complex data"):
        sim.read_raw(case("stress_complex.raw.txt"))


def test_garbage_after_a_plot(tmp_path):
    path = tmp_path / "tail.raw"
    path.write_bytes(case("stress_order_first.raw.bin").read_bytes() + b"\x07\x00garbage\n")
    with pytest.raises(SimulationError, match=r"tail\.raw: plot 2: .* is not a raw file header line"):
        sim.read_raw(path)


def test_empty_raw_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(SimulationError, match="empty raw file"):
        sim.read_raw(path)


def test_missing_raw_file(tmp_path):
    with pytest.raises(SimulationError, match=r"cannot read raw file .*absent\.raw"):
        sim.read_raw(tmp_path / "absent.raw")


# DIODE MODELS
def test_tt0_diodes_keep_the_kit_parameters():
    kit = (kit_root() / diodes.KIT_DIODES).read_text()
    written = diodes.tt0_diodes()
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
    (tmp_path / "tt0.lib").write_text(diodes.tt0_diodes())
    lines = ["* dantenna and dantenna_tt0 at DC", f'.include "{kit_root() / diodes.KIT_DIODES}"', '.include "tt0.lib"',
             "xkit 0 a dantenna w=10u l=10u", "xtt0 0 b dantenna_tt0 w=10u l=10u", "va a 0 -0.6", "vb b 0 -0.6",
             "xkitr 0 c dantenna w=10u l=10u", "xtt0r 0 d dantenna_tt0 w=10u l=10u", "vc c 0 3.3", "vd d 0 3.3",
             ".control", "op", "print i(va) i(vb) i(vc) i(vd)", "quit", ".endc", ".end", ""]
    log = sim.run("\n".join(lines), tmp_path, "tt0_dc")
    found = sim.read_values(log, ["i(va)", "i(vb)", "i(vc)", "i(vd)"])
    assert found["i(va)"] > 1e-9
    assert found["i(vb)"] == pytest.approx(found["i(va)"], rel=1e-9)
    assert found["i(vd)"] == pytest.approx(found["i(vc)"], rel=1e-9)


def kit_copy(tmp_path, text):
    path = tmp_path / diodes.KIT_DIODES
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


def test_tt0_diodes_without_dantenna_fail(tmp_path):
    kit = (kit_root() / diodes.KIT_DIODES).read_text()
    cut = re.sub(r"^\.subckt dantenna 1 2$.*?^\.ends dantenna$", "", kit, flags=re.M | re.S)
    assert cut != kit
    with pytest.raises(SimulationError, match="has no dantenna subcircuit"):
        diodes.tt0_diodes(kit_copy(tmp_path, cut))


def test_tt0_diodes_without_darea_model_fail(tmp_path):
    kit = (kit_root() / diodes.KIT_DIODES).read_text()
    cut = re.sub(r"^\.MODEL darea D .*$", "", kit, flags=re.M)
    assert cut != kit
    with pytest.raises(SimulationError, match="has no model darea"):
        diodes.tt0_diodes(kit_copy(tmp_path, cut))

def test_tt0_diodes_in_a_pdk_root_without_the_kit_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(other_kit(tmp_path)))
    with pytest.raises(SimulationError, match="no kit diode models at .*ihp-sg13g2"):
        diodes.tt0_diodes()


def linear_capacitance(tmp_path, subckt, bias):
    """Capacitance from isosub to NWell of one isolbox at a reverse bias, from an AC run at 1 MHz."""
    lines = [f"* {subckt} at {bias} V", f'.include "{kit_root() / diodes.KIT_DIODES}"', '.include "copies.lib"',
             f"x1 a 0 0 {subckt} l=7.245u w=6.38u", f"va a 0 dc {-bias} ac 1", ".control", "ac lin 1 1meg 1meg",
             "print imag(i(va))", "quit", ".endc", ".end", ""]
    log = sim.run("\n".join(lines), tmp_path, f"{subckt}_{bias}".replace(".", "p"))
    current = sim.read_values(log, ["imag(i(va))"])["imag(i(va))"]
    return abs(current) / (2 * 3.141592653589793 * 1e6)


def test_linear_isolbox_holds_the_kit_capacitance_at_zero_bias(tmp_path):
    """Hand calculation for the drawn isolbox (7.245 by 6.38 um, ring 1.05 um): inner area (5.145)(4.28) = 22.02 um2
    and perimeter term 18.85 - 3 = 15.85 um give 967.2e-18 * 22.02 + 436e-18 * 15.85 = 28.21 fF. The kit's own
    isolbox, whose capacitance is a diode's, must give the same at 0 V, and less at 1 V of reverse bias."""
    (tmp_path / "copies.lib").write_text(diodes.kit_copies())
    linear = linear_capacitance(tmp_path, "isolbox_lc", 0.0)
    kit = linear_capacitance(tmp_path, "isolbox", 0.0)
    assert linear == pytest.approx(28.21e-15, rel=0.01)
    assert kit == pytest.approx(linear, rel=0.05)
    assert linear_capacitance(tmp_path, "isolbox", 1.0) < 0.85 * kit
    assert linear_capacitance(tmp_path, "isolbox_lc", 1.0) == pytest.approx(linear, rel=0.02)


def test_linear_isolbox_without_its_capacitance_diode_fails(tmp_path):
    kit = (kit_root() / diodes.KIT_DIODES).read_text()
    cut = re.sub(r"^dincaparea .*$", "", kit, flags=re.M)
    assert cut != kit
    with pytest.raises(SimulationError, match="no dincaparea"):
        diodes.linear_isolbox(kit_copy(tmp_path, cut))


def test_diodes_command_writes_the_copy(tmp_path):
    out = tmp_path / "spice" / "dantenna_tt0.lib"
    done = subprocess.run([sys.executable, "-m", "bltol.sim.diodes", str(out)], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    assert out.read_text() == diodes.kit_copies()


def test_diodes_command_in_a_pdk_root_without_the_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(other_kit(tmp_path)))
    out = tmp_path / "dantenna_tt0.lib"
    assert diodes.main([str(out)]) == 1
    assert "bltol.sim.diodes: no kit diode models" in capsys.readouterr().err
    assert not out.exists()


def test_diodes_command_without_a_file_name_fails(capsys):
    assert diodes.main([]) == 2
    assert "usage" in capsys.readouterr().err


# NGSPICE LOGS
RECOVERED_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xdut.x45.nsg13_lv_pmos#NOI
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
points = 1.081660e+05
"""


def test_a_singular_matrix_that_gmin_stepping_gets_past_is_no_error():
    assert runner.first_error(RECOVERED_LOG) is None


def test_a_singular_matrix_with_no_completed_stepping_is_an_error():
    log = RECOVERED_LOG.replace("Note: True gmin stepping completed\n", "")
    assert runner.first_error(log)[0] == "singular matrix"


def test_a_recovered_singular_matrix_hides_no_later_error():
    log = RECOVERED_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"
    assert runner.first_error(log)[0] == "Timestep too small"
