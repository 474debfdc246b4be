import pytest

from bltol.receivers import chains, variants
from bltol.receivers.chains import ChainError


@pytest.mark.parametrize("cell", list(variants.RIVALS))
def test_every_variant_edits_the_committed_schematic(cell):
    text = (chains.ROOT / "cells" / f"{cell}.cdl").read_text()
    names = [variant.name for variant in variants.RIVALS[cell]]
    assert len(set(names)) == len(names)
    for variant in variants.RIVALS[cell]:
        edited = chains.edited(text, variant)
        assert edited.count(".SUBCKT") == 1
        if variant.name == "chosen":
            assert not variant.devices and edited.strip() == text.strip()


def test_previous_hv_variant_is_the_cell_before_the_search():
    text = chains.edited((chains.ROOT / "cells" / "rx3v_hv_1.cdl").read_text(), variants.HV_VARIANTS[0])
    devices = {line.split()[0]: line for line in text.splitlines() if line[:1] and line[0] in "MX"}
    assert set(devices) == {"MPH", "MPC", "MNC", "MNH", "XC1", "MP1", "MN1"}
    assert "w=3u" in devices["MNC"] and "w=1.5u" in devices["MNH"] and "w=2.58u" in devices["XC1"]


@pytest.mark.parametrize("text", ["", "# generated\n", "# generated\nname,value\nx,1\n"])
def test_garbled_variant_table_fails(tmp_path, text):
    path = tmp_path / "variants.csv"
    path.write_text(text)
    with pytest.raises(ChainError):
        variants.read_table(path)


def test_variant_table_of_another_cell_fails(tmp_path):
    path = tmp_path / "variants.csv"
    path.write_text("# generated\ncell,variant,rate_tt,worst_pair_v\nnokit_cell,a,1,1\n")
    with pytest.raises(ChainError, match="not a rival"):
        variants.read_table(path)


def test_missing_variant_table_fails(tmp_path):
    with pytest.raises(ChainError, match="no variant table"):
        variants.read_table(tmp_path / "none.csv")


def test_committed_table_holds_every_variant_in_order():
    found = variants.read_table()
    assert {cell: [row["variant"] for row in rows] for cell, rows in found.items()} == \
        {cell: [variant.name for variant in entries] for cell, entries in variants.RIVALS.items()}


# REPORT SENTENCE
def entry(name, rates, worst):
    return {"variant": name, "rate_tt": str(rates[0]), "rate_ss_125": str(rates[1]), "rate_ss_-40": str(rates[2]),
            "worst_pair_v": str(worst), "others_worst_v": str(worst)}


@pytest.mark.parametrize("chosen, previous, faster", [((1300, 900, 600), (1200, 500, 500), "tt, ss 125 C and ss -40 C"),
                                                      ((1100, 900, 400), (1200, 500, 500), "ss 125 C")])
def test_chosen_sentence_names_where_the_chosen_cell_is_faster(chosen, previous, faster):
    from bltol.receivers.report import common, rivals
    text = rivals.chosen_sentence("rx3v_hv_1", [entry("previous", previous, 1.307), entry("chosen", chosen, 1.306)])
    assert f"faster than the cell before the search at {faster} on the schematic" in text
    assert "1.306 V against 1.307 V" in text


def test_chosen_sentence_when_no_variant_is_faster():
    from bltol.receivers.report import common, rivals
    text = rivals.chosen_sentence("rx3v_hv_1", [entry("previous", (1200, 500, 500), 1.3), entry("chosen", (1200, 500, 500), 1.3)])
    assert text.startswith("No variant of rx3v_hv_1 was taken")


def test_chosen_sentence_without_the_previous_row_fails():
    from bltol.receivers.report import common, rivals
    with pytest.raises(common.ReportError, match="lacks its chosen or its previous row"):
        rivals.chosen_sentence("rx3v_hv_1", [entry("chosen", (1, 1, 1), 1.3)])
