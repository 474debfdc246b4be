import argparse
import csv
import pathlib
import sys

from . import chains
from .chains import Chain, ChainError

ROOT = chains.ROOT
FOLDER = ROOT / "build" / "variants"
TABLE = ROOT / "doc" / "rival_variants.csv"
GENERATOR = "python -m bltol.receivers.variants"
BENCHES = ("rate", "stress")
CORES = 8

# Each variant is a set of device edits to the committed schematic of its cell, as in the chain search of
# rx3v_stk3_1, and runs through the project's own rate and stress benches on that schematic.


def mos(name, drain, gate, source, bulk, kind, w, l=0.13):
    return name, f"{name} {drain} {gate} {source} {bulk} sg13_{kind} m=1 w={w:g}u l={l:g}u ng=1"


def mim(name, top, bottom, side):
    return name, f"{name} {top} {bottom} cap_cmim w={side:g}u l={side:g}u"


# rx3v_hv_1
LV_2_1 = (mos("MP1", "Y", "XB", "VDD", "VDD", "lv_pmos", 2), mos("MN1", "Y", "XB", "VSS", "VSS", "lv_nmos", 1))
CASCODE_3_1P5 = (mos("MNC", "XB", "VDD", "N1", "VSS", "hv_nmos", 3, 0.45), mos("MNH", "N1", "PAD", "VSS", "VSS", "hv_nmos", 1.5, 0.45))
PREVIOUS_NO_C1 = CASCODE_3_1P5 + LV_2_1 + (("XCX", None),)
PREVIOUS = PREVIOUS_NO_C1 + (mim("XC1", "XB", "VSS", 2.58),)


def plain(gate="PAD"):
    """A plain sg13_hv inverter with its gates on gate drives XB, with the LV inverter at 2 and 1 um."""
    return (mos("MPH", "XB", gate, "VDD", "VDD", "hv_pmos", 8, 0.45), ("MPC", None), ("MNC", None),
            mos("MNH", "XB", gate, "VSS", "VSS", "hv_nmos", 3, 0.45), ("XCX", None)) + LV_2_1


PLAIN = plain()
PLAIN_GATE_R = plain("G")
KEEPER_WEAK = (mos("MKP", "XB", "Y", "VDD", "VDD", "lv_pmos", 0.15, 0.5), mos("MKN", "XB", "Y", "VSS", "VSS", "lv_nmos", 0.15, 0.5))
HV_VARIANTS = (
    Chain("previous", "the cell before this search: MNC 3 um, MNH 1.5 um, 10 fF from XB to VSS, LV inverter 2 and 1 um",
          PREVIOUS),
    Chain("previous_no_c1", "as previous without the 10 fF on XB", PREVIOUS_NO_C1),
    Chain("previous_2x", "as previous_no_c1 with every HV device twice as wide", PREVIOUS_NO_C1 + (
        mos("MPH", "P1", "PAD", "VDD", "VDD", "hv_pmos", 32, 0.4), mos("MPC", "XB", "VSS", "P1", "VDD", "hv_pmos", 48, 0.4),
        mos("MNC", "XB", "VDD", "N1", "VSS", "hv_nmos", 6, 0.45), mos("MNH", "N1", "PAD", "VSS", "VSS", "hv_nmos", 3, 0.45))),
    Chain("plain", "a plain sg13_hv inverter (MPH 8 um, MNH 3 um at 0.45 um) drives XB: no cascodes, no MIM", PLAIN),
    Chain("plain_10f", "plain with 10 fF from XB to VSS", PLAIN + (mim("XC1", "XB", "VSS", 2.58),)),
    Chain("plain_20f", "plain with 20 fF from XB to VSS", PLAIN + (mim("XC1", "XB", "VSS", 3.65),)),
    Chain("plain_clamp_2", "plain with a clamp of XB to each rail in thin oxide: diode-connected sg13_lv NMOS and PMOS "
          "of 2 um", PLAIN + (mos("MCN", "VSS", "VSS", "XB", "VSS", "lv_nmos", 2), mos("MCP", "VDD", "VDD", "XB", "VDD", "lv_pmos", 2))),
    Chain("plain_clamp_8", "plain_clamp_2 with clamps of 8 um", PLAIN + (
        mos("MCN", "VSS", "VSS", "XB", "VSS", "lv_nmos", 8), mos("MCP", "VDD", "VDD", "XB", "VDD", "lv_pmos", 8))),
    Chain("plain_keeper", "plain with a weak inverter from Y back to XB (0.15 by 0.5 um), a ratioed drive", PLAIN + KEEPER_WEAK),
    Chain("plain_gate_rppd_2", "plain with the kit's rppd (1 by 2 um) in series with the HV gates, the PAD edge slowed "
          "as the kit's secondary protection does", PLAIN_GATE_R + (("XR", "XR PAD G VSS rppd w=1u l=2u"),)),
    Chain("plain_gate_rppd_6", "as plain_gate_rppd_2 with a 1 by 6 um rppd", PLAIN_GATE_R + (("XR", "XR PAD G VSS rppd w=1u l=6u"),)),
    Chain("nmos_cascode_only", "MNC (3 um) and MNH (3 um) pull XB down, MPH (8 um) pulls it up alone", PLAIN + (
        mos("MNC", "XB", "VDD", "N1", "VSS", "hv_nmos", 3, 0.45), mos("MNH", "N1", "PAD", "VSS", "VSS", "hv_nmos", 3, 0.45))),
    Chain("pmos_cascode_only", "MPH and MPC (16 um each) pull XB up, MNH (3 um) pulls it down alone", PLAIN + (
        mos("MPH", "P1", "PAD", "VDD", "VDD", "hv_pmos", 16, 0.45), mos("MPC", "XB", "VSS", "P1", "VDD", "hv_pmos", 16, 0.45))),
    Chain("previous_keeper", "previous_no_c1 with a weak inverter from Y back to XB (0.15 by 0.5 um)", PREVIOUS_NO_C1 + KEEPER_WEAK),
    Chain("previous_gate_rppd_2", "previous_no_c1 with the kit's rppd (1 by 2 um) in series with MPH's gate only",
          PREVIOUS_NO_C1 + (mos("MPH", "P1", "G", "VDD", "VDD", "hv_pmos", 16, 0.4), ("XR", "XR PAD G VSS rppd w=1u l=2u"))),
    Chain("previous_cascode_nodes_10f", "previous_no_c1 with 10 fF from P1 to VDD and from N1 to VSS",
          PREVIOUS_NO_C1 + (mim("XCP", "VDD", "P1", 2.58), mim("XCN", "N1", "VSS", 2.58))),
    Chain("previous_cancel_xb", "previous_no_c1 with 5 fF from P1 to XB and from N1 to XB",
          PREVIOUS_NO_C1 + (mim("XCP", "P1", "XB", 1.83), mim("XCN", "N1", "XB", 1.83))),
    Chain("previous_cancel_2f", "previous_no_c1 with the least MIM (1.15 um, 2.2 fF) from P1 to N1, a cancelling "
          "coupling: each cascode node swings early on the edge that kicks the other", PREVIOUS_NO_C1 + (mim("XCX", "N1", "P1", 1.15),)),
    Chain("previous_cancel_10f", "as previous_cancel_2f with 10 fF from P1 to N1", PREVIOUS_NO_C1 + (mim("XCX", "N1", "P1", 2.58),)),
    Chain("cancel_nmos_4_2", "previous_cancel_2f with MNC 4 um and MNH 2 um", LV_2_1),
    Chain("chosen", "the committed cell: previous_cancel_2f with MNC 4 um, MNH 2 um and the LV inverter at 4 and 2 um"),
    Chain("chosen_lv_6_3", "the committed cell with the LV inverter at 6 and 3 um",
          (mos("MP1", "Y", "XB", "VDD", "VDD", "lv_pmos", 6), mos("MN1", "Y", "XB", "VSS", "VSS", "lv_nmos", 3))),
    Chain("chosen_c1_2f", "the committed cell with the least MIM (2.2 fF) from XB to VSS", (mim("XC1", "XB", "VSS", 1.15),)),
    Chain("chosen_mnc_5_mnh_1p5", "the committed cell with MNC 5 um and MNH 1.5 um",
          (mos("MNC", "XB", "VDD", "N1", "VSS", "hv_nmos", 5, 0.45), mos("MNH", "N1", "PAD", "VSS", "VSS", "hv_nmos", 1.5, 0.45))),
    Chain("chosen_mph_20", "the committed cell with MPH 20 um", (mos("MPH", "P1", "PAD", "VDD", "VDD", "hv_pmos", 20, 0.4),)),
)

# rx3v_stk2_1
STK2_PREVIOUS = (("XCF", None), mos("MN4", "Y", "XB", "VSS", "VSS", "lv_nmos", 1))
FEED_FORWARD = (mim("XCF", "X", "PAD", 1.15),)
STK2_VARIANTS = (
    Chain("previous", "the cell before this search: no feed-forward capacitor, MN4 1 um", STK2_PREVIOUS),
    Chain("hv_mos_0p3", "previous with an sg13_hv NMOS (0.3 by 0.45 um, gate on PAD, source and drain on X) as a "
          "feed-forward capacitor below the least MIM", STK2_PREVIOUS + (("MCF", "MCF X PAD X VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1"),)),
    Chain("hv_mos_0p6", "as hv_mos_0p3 with a 0.6 um device", STK2_PREVIOUS + (("MCF", "MCF X PAD X VSS sg13_hv_nmos m=1 w=0.6u l=0.45u ng=1"),)),
    Chain("feed_forward", "previous with the least MIM (1.15 um, 2.2 fF) from PAD to X", STK2_PREVIOUS + FEED_FORWARD),
    Chain("trip_mp1_0p3", "previous with the first inverter's PMOS at 0.3 um, a lower trip point",
          STK2_PREVIOUS + (mos("MP1", "XB", "X", "VDD", "VDD", "lv_pmos", 0.3),)),
    Chain("trip_mp1_l0p3", "previous with the first inverter's PMOS 0.3 um long", STK2_PREVIOUS + (mos("MP1", "XB", "X", "VDD", "VDD", "lv_pmos", 0.6, 0.3),)),
    Chain("trip_mn3_8", "previous with the first inverter's NMOS at 8 um", STK2_PREVIOUS + (mos("MN3", "XB", "X", "VSS", "VSS", "lv_nmos", 8),)),
    Chain("restorer_0p3_short", "previous with the restorer 0.3 by 0.13 um, a stronger restorer",
          STK2_PREVIOUS + (mos("MPR", "X", "XB", "VDD", "VDD", "lv_pmos", 0.3),)),
    Chain("restorer_1_short", "previous with the restorer 1 by 0.13 um", STK2_PREVIOUS + (mos("MPR", "X", "XB", "VDD", "VDD", "lv_pmos", 1),)),
    Chain("restorer_0p6", "previous with the restorer 0.6 by 0.5 um", STK2_PREVIOUS + (mos("MPR", "X", "XB", "VDD", "VDD", "lv_pmos", 0.6, 0.5),)),
    Chain("feed_forward_restorer", "feed_forward with the restorer 0.3 by 0.13 um",
          STK2_PREVIOUS + FEED_FORWARD + (mos("MPR", "X", "XB", "VDD", "VDD", "lv_pmos", 0.3),)),
    Chain("feed_forward_trip", "feed_forward with the first inverter's PMOS at 0.3 um",
          STK2_PREVIOUS + FEED_FORWARD + (mos("MP1", "XB", "X", "VDD", "VDD", "lv_pmos", 0.3),)),
    Chain("feed_forward_mn4_2", "feed_forward with MN4 at 2 um", (mos("MN4", "Y", "XB", "VSS", "VSS", "lv_nmos", 2),)),
    Chain("chosen", "the committed cell: feed_forward with MN4 at 3 um"),
)

RIVALS = {"rx3v_hv_1": HV_VARIANTS, "rx3v_stk2_1": STK2_VARIANTS}
BUT = {"rx3v_stk2_1": "mn2"}  # the device that exceeds by construction, left out of the second worst pair
FIELDS = ("cell", "variant", "about", "rate_tt", "rate_ss_125", "rate_ss_-40", "worst_pair_v", "where", "others_worst_v",
          "others_where", "dcd_tt", "dcd_ss", "failed_runs", "command")


def row(cell, variant, out, command):
    reports = chains.stress_reports(out, cell) if (out / "spec" / f"stress_{cell}").is_dir() else None
    found = chains.summary(variant, out, command, cell, reports)
    others = chains.worst_of(reports, but=BUT[cell]) if cell in BUT and reports else None
    return {"cell": cell, "variant": variant.name, "about": variant.about,
            **{key: found[key] for key in ("rate_tt", "rate_ss_125", "rate_ss_-40", "worst_pair_v", "where", "dcd_tt",
                                           "dcd_ss", "failed_runs", "command")},
            "others_worst_v": f"{others[0]:.4f}" if others else "", "others_where": others[1] if others else ""}


def read_table(path=TABLE):
    """The rows of the committed variant table, as {cell: [rows in order]}; its first line is the generator's comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChainError(f"no variant table at {path}; run {GENERATOR}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or any(key not in rows[0] for key in ("cell", "variant", "rate_tt", "worst_pair_v")):
        raise ChainError(f"{path}: no variant rows")
    found = {}
    for entry in rows:
        if entry["cell"] not in RIVALS:
            raise ChainError(f"{path}: a row of {entry['cell']}, which is not a rival of the search")
        found.setdefault(entry["cell"], []).append(entry)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Runs every variant of rx3v_hv_1 and rx3v_stk2_1 "
                                     "tried through the rate and stress benches on its schematic and writes their table.")
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--table", action="store_true", help="write the table again from the runs in build/variants")
    parser.add_argument("--only", nargs="*", choices=list(RIVALS), help="rivals to run again; the others are read "
                        "from their runs in build/variants")
    args = parser.parse_args(argv)
    rows = []
    for cell, variants in RIVALS.items():
        folder = FOLDER / cell
        for variant in variants:
            variant = Chain(variant.name, variant.about, variant.devices, benches=BENCHES)
            if args.table or (args.only and cell not in args.only):
                out, words = folder / variant.name, " ".join(chains.command(variant, args.cores, folder, cell))
            else:
                out, words = chains.run(variant, args.cores, folder, cell, GENERATOR)
            rows.append(row(cell, variant, out, words))
            print(f"{cell} {variant.name}: {rows[-1]['worst_pair_v']} V, {rows[-1]['rate_tt']} MHz", flush=True)
    chains.write_table(TABLE, f"generated by {GENERATOR} from signoff sim runs of each variant's schematic", FIELDS, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
