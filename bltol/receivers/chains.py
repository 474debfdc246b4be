import argparse
import csv
import dataclasses
import pathlib
import re
import subprocess
import sys

from .. import rules
from . import results

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELL = "rx3v_stk3_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"
CONFIG = "signoff/bltol.toml"
SCHEMATIC_VARS = {"rx3v_stk3_1": "stk3_schematic", "rx3v_hv_1": "hv_schematic", "rx3v_stk2_1": "stk2_schematic"}  # of CONFIG
FOLDER = ROOT / "build" / "chains"
TABLE = ROOT / "doc" / "stk3_chains.csv"
WELLS = ROOT / "spice"  # the drawn cell's wells file
BENCHES = ("stress", "rate", "current")
CORES = 8
GENERATOR = "python -m bltol.receivers.chains"

# PLATE AND WIRING ESTIMATE
# The kit's Magic extraction gives Metal5 7.136 aF/um2 and 27.527 aF/um to the substrate, and its cap_cmim model
# carries no plate parasitics. A Metal5 bottom plate encloses its MIM by Mim_c (0.6 um). A TopMetal1 top plate lies
# over its own bottom plate, so it adds only its via stack, taken as 0.5 fF. Wiring is 4 fF on T4 and T2, which
# reach five devices and an isolated p-well each, and 2 fF on every other inner node.
METAL5_AREA_F = 7.136e-18  # per um2
METAL5_EDGE_F = 27.527e-18  # per um
TOP_PLATE_F = 0.5e-15
TAP_WIRING_F = {"T4": 4e-15, "T2": 4e-15}
OTHER_WIRING_F = 2e-15
INNER = ("T6", "T5", "T4", "T3", "T2", "T1", "G3", "G2", "M", "X", "XB")


class ChainError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Chain:
    name: str
    about: str
    devices: tuple = ()  # (instance, new line or None to remove), applied to the committed schematic
    estimate: bool = False  # the plate and wiring estimate
    added_f: tuple = ()  # (node, farads) more on top of the estimate
    benches: tuple = BENCHES  # a chain that only moves the stress needs no rate runs
    wells: tuple = ()  # (instance, new line), applied to the drawn cell's wells file


def edited_wells(text, chain):
    """The drawn cell's wells file with a chain's isolbox lines in place of the drawn ones."""
    lines = text.splitlines()
    for name, line in chain.wells:
        index = next((i for i, old in enumerate(lines) if old.split()[:1] == [name]), None)
        if index is None:
            raise ChainError(f"{chain.name}: the wells file has no {name}")
        lines[index] = line
    return "\n".join(lines) + "\n"


def edited(text, chain):
    """The committed schematic with a chain's device lines replaced, removed or added before .ENDS, in turn."""
    lines = text.splitlines()
    for name, line in chain.devices:
        index = next((i for i, old in enumerate(lines) if old.split()[:1] == [name]), None)
        if index is None and line is None:
            raise ChainError(f"{chain.name}: no instance {name} to remove")
        if index is None:
            end = next((i for i, old in enumerate(lines) if old.upper().startswith(".ENDS")), len(lines))
            lines.insert(end, line)
        elif line is None:
            del lines[index]
        else:
            lines[index] = line
    end = next((i for i, line in enumerate(lines) if line.upper().startswith(".ENDS")), None)
    if end is None:
        raise ChainError(f"{chain.name}: the schematic has no .ENDS")
    extra = parasitics(lines, chain) if chain.estimate or chain.added_f else []
    return "\n".join(lines[:end] + extra + lines[end:]) + "\n"


def cap_sides(lines):
    """(top node, bottom node, w, l in um) of each cap_cmim; PLUS is the top plate."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Xx" and words[3].lower() == "cap_cmim":
            w = re.search(r"\bw=([\d.]+)u", line)
            l = re.search(r"\bl=([\d.]+)u", line)
            if not (w and l):
                raise ChainError(f"cap_cmim without w and l in um: {line}")
            found.append((words[1].upper(), words[2].upper(), float(w[1]), float(l[1])))
    return found


def bottom_plate_f(w_um, l_um):
    enclose = rules.KIT["Mim_c"]
    w, l = w_um + 2 * enclose, l_um + 2 * enclose
    return w * l * METAL5_AREA_F + 2 * (w + l) * METAL5_EDGE_F


def node_estimate(lines):
    """{node: farads to VSS} of the plate and wiring estimate."""
    terminals = {word.upper() for line in lines if line[:1] and line[0] in "MX" for word in line.split()[1:5]}
    found = {node: TAP_WIRING_F.get(node, OTHER_WIRING_F) for node in INNER if node in terminals}
    for top, bottom, w, l in cap_sides(lines):
        if top in found:
            found[top] += TOP_PLATE_F
        if bottom in found:
            found[bottom] += bottom_plate_f(w, l)
    return found


def parasitics(lines, chain):
    caps = node_estimate(lines) if chain.estimate else {}
    for node, farads in chain.added_f:
        caps[node] = caps.get(node, 0.0) + farads
    out = ["* plate and wiring estimate" if chain.estimate else "* added capacitance"]
    out += [f"CP{node} {node} VSS {farads * 1e15:.3f}f" for node, farads in caps.items()]
    return out


# CHAINS
OLD_SELECTORS = (("MS2A", "MS2A G2 T2 VDD G2 sg13_lv_pmos m=1 w=1u l=0.13u ng=1"), ("XCG2", None))
G2_10F = (("XCG2", "XCG2 T3 G2 cap_cmim w=2.58u l=2.58u"),)
OLD_STACK = tuple((name, f"{name} {nodes} sg13_lv_nmos m=1 w=8u l=0.13u ng=1") for name, nodes in
                  (("MN3", "PAD G3 T4 T4"), ("MN2", "T4 G2 T2 T2"), ("MN1", "T2 VDD X X")))


def wells(side, rings=(("XISO3", "T4 G3"), ("XISO2", "T2 G2"), ("XISO1", "X VDD"))):
    """Isolated wells of one square size, in the drawn cell's isolbox_lc."""
    return tuple((name, f"{name} {nodes} VSS isolbox_lc l={side}u w={side}u") for name, nodes in rings)


OLD_WELLS = wells(8)
UNIFORM_CAPS = tuple((f"XC{k}", f"XC{k} {top} {bottom} cap_cmim w={{side}}u l={{side}}u") for k, top, bottom in
                     ((6, "PAD", "T5"), (5, "T4", "T5"), (4, "T4", "T3"), (3, "T2", "T3"), (2, "T2", "T1"), (1, "VSS", "T1")))


def caps(side):
    return tuple((name, line.format(side=side)) for name, line in UNIFORM_CAPS)


def xcg3(side):
    return (("XCG3", f"XCG3 PAD G3 cap_cmim w={side}u l={side}u"),)


SPLIT_300 = OLD_SELECTORS + OLD_STACK + caps(14.1) + xcg3(1.83)
UNIFORM_DIVIDER = (("MD6B", None), ("MD6A", "MD6 T5 T5 PAD PAD sg13_lv_pmos m=1 w=1u l=0.13u ng=1"),
                   ("XC6A", None), ("XC6B", None),
                   *((f"MD{k}", f"MD{k} {low} {low} {high} {high} sg13_lv_pmos m=1 w=1u l=0.13u ng=1") for k, high, low in
                     ((5, "T5", "T4"), (4, "T4", "T3"), (3, "T3", "T2"), (2, "T2", "T1"), (1, "T1", "VSS"))),
                   ("MP1", "MP1 XB X VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1"))
SMALL_STACK = tuple((name, f"{name} {nodes} sg13_lv_nmos m=1 w=6u l=0.13u ng=1") for name, nodes in
                    (("MN3", "PAD G3 T4 T4"), ("MN2", "T4 G2 T2 T2"), ("MN1", "T2 VDD X X")))
SMALL_WELLS = wells(5)
FF = 1e-15
STRESS_ONLY = ("stress", "current")
WITH_IDLE = BENCHES + ("idle",)

CHAINS = (
    Chain("previous", "six 1/0.13 um diodes, 450 fF across each, 5 fF from PAD to G3, stack 8 um, first inverter's "
          "PMOS 0.6 um", UNIFORM_DIVIDER + OLD_SELECTORS + OLD_STACK + caps(17.32) + xcg3(1.83), wells=OLD_WELLS),
    Chain("split_300", "split divider, 300 fF across each, 5 fF from PAD to G3, stack 8 um, first inverter's PMOS "
          "1.2 um", SPLIT_300, wells=OLD_WELLS),
    Chain("split_300_g3_15", "as split_300 with 15 fF from PAD to G3", SPLIT_300 + xcg3(3.16), wells=OLD_WELLS),
    Chain("split_300_g3_15_estimate", "as split_300_g3_15, with the plate and wiring estimate",
          SPLIT_300 + xcg3(3.16), estimate=True, wells=OLD_WELLS),
    Chain("split_450_estimate", "as split_300_g3_15 with 450 fF across each, with the estimate",
          SPLIT_300 + xcg3(3.16) + caps(17.3), estimate=True, wells=OLD_WELLS),
    Chain("split_450_small_estimate", "as split_450_estimate with a 6 um stack in 5 by 5 um isolated wells",
          SPLIT_300 + xcg3(3.16) + caps(17.3) + SMALL_STACK, estimate=True, wells=SMALL_WELLS),
    Chain("split_450_small_estimate_5f", "as split_450_small_estimate with 5 fF more on T4 and on T2",
          SPLIT_300 + xcg3(3.16) + caps(17.3) + SMALL_STACK, estimate=True, added_f=(("T4", 5 * FF), ("T2", 5 * FF)),
          benches=STRESS_ONLY, wells=SMALL_WELLS),
    Chain("rings_on_taps_estimate", "as split_450_small_estimate with MN3's ring on T5 and MN2's ring on T3, and "
          "8 fF from PAD to G3", SPLIT_300 + xcg3(2.31) + caps(17.3) + SMALL_STACK, estimate=True,
          wells=wells(5, (("XISO3", "T4 T5"), ("XISO2", "T2 T3"), ("XISO1", "X VDD")))),
    Chain("c5_700_estimate", "as split_450_small_estimate with 700 fF for C5 and 300 fF for the others",
          SPLIT_300 + xcg3(3.16) + caps(14.1) + SMALL_STACK + (("XC5", "XC5 T4 T5 cap_cmim w=21.5u l=21.5u"),),
          estimate=True, wells=SMALL_WELLS),
    Chain("c5_700_g2_estimate", "as c5_700_estimate with 10 fF from T3 to G2",
          SPLIT_300 + xcg3(3.16) + caps(14.1) + SMALL_STACK + (("XC5", "XC5 T4 T5 cap_cmim w=21.5u l=21.5u"),
                                                                *G2_10F), estimate=True, benches=WITH_IDLE,
          wells=SMALL_WELLS),
    Chain("c5_700_g2_ms2a_estimate", "as c5_700_g2_estimate with MS2A at 4 um",
          xcg3(3.16) + caps(14.1) + SMALL_STACK + (("XC5", "XC5 T4 T5 cap_cmim w=21.5u l=21.5u"),) + G2_10F, estimate=True,
          benches=WITH_IDLE, wells=SMALL_WELLS),
    Chain("final_no_t6_caps_estimate", "the committed chain without XC6A and XC6B, with the estimate",
          (("XC6A", None), ("XC6B", None)), estimate=True, benches=STRESS_ONLY),
    Chain("committed", "the committed chain (XCG2 12.5 fF) as drawn, without the estimate"),
    Chain("final_estimate", "the committed chain (XCG2 12.5 fF) with the plate and wiring estimate", estimate=True),
    Chain("final_estimate_t4_5f", "as final_estimate with 5 fF more on T4", estimate=True, added_f=(("T4", 5 * FF),), benches=STRESS_ONLY),
    Chain("final_estimate_t4_10f", "as final_estimate with 10 fF more on T4", estimate=True, added_f=(("T4", 10 * FF),), benches=STRESS_ONLY),
    Chain("final_estimate_5f", "as final_estimate with 5 fF more on T4 and on T2", estimate=True,
          added_f=(("T4", 5 * FF), ("T2", 5 * FF)), benches=STRESS_ONLY),
    Chain("final_first_inverter_1p6", "the committed chain with the first inverter at 1.6 um PMOS and 3 um NMOS",
          (("MP1", "MP1 XB X VDD VDD sg13_lv_pmos m=1 w=1.6u l=0.13u ng=1"),
           ("MN4", "MN4 XB X VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=1"))),
    Chain("final_first_inverter_2", "the committed chain with the first inverter at 2 um PMOS and 3 um NMOS",
          (("MP1", "MP1 XB X VDD VDD sg13_lv_pmos m=1 w=2u l=0.13u ng=1"),
           ("MN4", "MN4 XB X VSS VSS sg13_lv_nmos m=1 w=3u l=0.13u ng=1"))),
    Chain("final_g2_x_100f", "the committed chain with 100 fF from G2 to VSS and 100 fF from T2 to X",
          (("XCG2V", "XCG2V G2 VSS cap_cmim w=8.15u l=8.15u"), ("XCTX", "XCTX T2 X cap_cmim w=8.15u l=8.15u"))),
)


# RUNS
def write(chain, schematic=SCHEMATIC, folder=FOLDER, generator=GENERATOR):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{chain.name}.cdl"
    path.write_text(f"* {chain.name}: {chain.about}; written by {generator}\n" + edited(schematic.read_text(), chain))
    if chain.wells:
        drawn = WELLS / f"{CELL}_wells.sp"
        wells_folder(chain, folder).mkdir(parents=True, exist_ok=True)
        (wells_folder(chain, folder) / drawn.name).write_text(edited_wells(drawn.read_text(), chain))
    return path


def wells_folder(chain, folder=FOLDER):
    return folder / f"{chain.name}_wells"


def command(chain, cores=CORES, folder=FOLDER, cell=CELL):
    path = folder / f"{chain.name}.cdl"
    wells = ["-D", f"stk3_wells={wells_folder(chain, folder).relative_to(ROOT)}"] if chain.wells else []
    return ["signoff", "sim", CONFIG, *(f"{bench}_{cell}" for bench in chain.benches), "--schematic", "-j", str(cores),
            "-D", f"{SCHEMATIC_VARS[cell]}={path.relative_to(ROOT)}", *wells, "--out", str((folder / chain.name).relative_to(ROOT))]


def run(chain, cores=CORES, folder=FOLDER, cell=CELL, generator=GENERATOR):
    """signoff sim of the chain's benches on its schematic; returns the folder of its values.csv and the command."""
    write(chain, ROOT / "cells" / f"{cell}.cdl", folder, generator)
    words = command(chain, cores, folder, cell)
    done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{chain.name}.log").write_text(done.stdout + done.stderr)
    return folder / chain.name, " ".join(words)


def write_table(path, header, fields, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)


def table_run(path=TABLE):
    """The words in the table's header that name the run of its chains."""
    path = pathlib.Path(path)
    first = path.read_text().splitlines()[:1] if path.is_file() else []
    match = re.fullmatch(r"# generated by .* from signoff sim runs of each chain's schematic \((.+)\); do not edit", first[0]) if first else None
    if not match:
        raise ChainError(f"{path} names no run of its chains in its first line")
    return match[1]


def read_table(path=TABLE):
    """The rows of the committed chain table, keyed by chain; its first line is the generator's comment."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ChainError(f"no chain table at {path}; run {GENERATOR}")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or "chain" not in rows[0]:
        raise ChainError(f"{path}: no chain rows")
    return {row["chain"]: row for row in rows}


def figure(rows, name, where):
    """A row's value at one point of signoff's values.csv, or nothing where the run gave none."""
    for row in rows:
        if row["row"] == name and row["where"] == where:
            return f"{row['value']:g}"
    return ""


STACK_DEVICES = ("mn3", "mn2", "mn1")


def stress_reports(out, cell=CELL):
    """(folder, worst line, device lines) of every stress folder of a run, each stress.txt read once."""
    found = []
    for path in sorted((out / "spec" / f"stress_{cell}").glob("*/stress.txt")):
        try:
            worst, lines = results.stress_report(path)
        except results.ResultError as error:
            raise ChainError(f"no worst pair: {error}") from error
        found.append((path.parent, worst, lines))
    if not found:
        raise ChainError(f"{out}: no stress report")
    return found


def short(line):
    """A schematic device's name as the search gives it, without its deck's xdut.x."""
    return re.sub(r"^xdut\.x?", "", line.device)


def worst_of(reports, devices=None, but=None):
    """The worst pair over the stress reports of a run, of every device, of the named ones or of all but one,
    with its device, pair, run and point."""
    worst = None
    for folder, top, every in reports:
        lines = [line for line in every if line.model.startswith("sg13_lv_")]  # the window is the thin oxide's
        if but:
            found = [line for line in lines if short(line) != but]
        elif devices:
            found = [line for line in lines if short(line) in devices]
        else:
            found = [top]
        if not found or (devices and len(found) != len(devices)):
            raise ChainError(f"{folder / 'stress.txt'}: no worst pair" + (f" for {', '.join(devices)}" if devices else "")
                             + (f" for a device other than {but}" if but else ""))
        line = max(found, key=lambda line: line.value)
        if worst is None or line.value > worst[0]:
            worst = (line.value, f"{short(line).upper()} {line.pair}, {line.run.removeprefix('stress_')}, "
                                 f"{folder.name.replace('_temp_', ' ')} C")
    return worst


def worst_text(out, devices=None, cell=CELL, but=None):
    """The worst pair over every stress folder of a run, of every device, of the named ones or of all but one."""
    return worst_of(stress_reports(out, cell), devices, but)


FIELDS = ("chain", "about", "pad_ua_tt", "worst_pair_v", "where", "stack_worst_v", "stack_where", "rate_tt", "rate_ss_125", "rate_ss_-40", "dcd_tt",
          "dcd_ss", "missed_tt", "missed_ss", "failed_runs", "mim_um2", "command")


def summary(chain, out, command, cell=CELL, reports=None):
    """A chain's row of the table; reports are its run's stress reports where the caller has read them."""
    rows = read_values(out / "spec" / "values.csv") if (out / "spec" / "values.csv").is_file() else []
    if reports is None and (out / "spec" / f"stress_{cell}").is_dir():
        reports = stress_reports(out, cell)
    stress = worst_of(reports) if reports else None
    stack = worst_of(reports, STACK_DEVICES) if reports and cell == CELL else None
    logs = [path.read_text() for path in sorted(out.glob(f"spec/*_{cell}/*/command.log"))]
    failed = sum("ngspice failed" in log for log in logs)
    stalls = sum("Timestep too small" in log for log in logs)
    return {
        "chain": chain.name, "about": chain.about,
        "pad_ua_tt": figure(rows, f"{cell}_pad_current", "tt"),
        "worst_pair_v": f"{stress[0]:.4f}" if stress else "",
        "where": stress[1] if stress else "",
        "stack_worst_v": f"{stack[0]:.4f}" if stack else "",
        "stack_where": stack[1] if stack else "",
        "rate_tt": figure(rows, f"{cell}_rate_tt", "tt"),
        "rate_ss_125": figure(rows, f"{cell}_rate", "ss temp=125"),
        "rate_ss_-40": figure(rows, f"{cell}_rate", "ss temp=-40"),
        "dcd_tt": signed_dcd(rows, out, "tt", cell),
        "dcd_ss": signed_dcd(rows, out, "ss", cell),
        "missed_tt": figure(rows, f"{cell}_after_idle", "tt"),
        "missed_ss": figure(rows, f"{cell}_after_idle", "ss"),
        "failed_runs": f"{failed} ({stalls} with Timestep too small)" if stalls else str(failed),
        "mim_um2": f"{mim_area(edited((ROOT / 'cells' / f'{cell}.cdl').read_text(), chain)):.0f}",
        "command": command,
    }


def read_values(path):
    try:
        return results.read_values(path)
    except results.ResultError as error:
        raise ChainError(str(error)) from error


def signed_dcd(rows, out, where, cell=CELL):
    """The signed distortion at one point, read against the magnitude in values.csv."""
    magnitude = next((row["value"] for row in rows if row["row"] == f"{cell}_dcd" and row["where"] == where), None)
    if magnitude is None:
        return ""
    try:
        return f"{results.signed_distortion(out / 'spec', f'rate_{cell}', where, magnitude):g}"
    except results.ResultError as error:
        raise ChainError(str(error)) from error


def mim_area(text):
    return sum(w * l for _, _, w, l in cap_sides(text.splitlines()))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"Runs every chain of {CELL} tried through the "
                                     "stress, rate and current benches on its schematic and writes their table.")
    parser.add_argument("--cores", type=int, default=CORES)
    parser.add_argument("--only", nargs="*", help="chains to run again; the others keep their rows")
    parser.add_argument("--table", action="store_true", help="write the table again from the runs in build/chains")
    parser.add_argument("--run", default="make chains", help="the words that name the run of the chains, for the table's header")
    args = parser.parse_args(argv)
    rows = read_table() if args.only else {}
    for chain in CHAINS:
        if args.only and chain.name not in args.only:
            continue
        if args.table:
            out, words = FOLDER / chain.name, " ".join(command(chain, args.cores))
        else:
            out, words = run(chain, args.cores)
        rows[chain.name] = summary(chain, out, words)
        print(f"{chain.name}: {rows[chain.name]['worst_pair_v']} V, {rows[chain.name]['rate_tt']} MHz", flush=True)
    write_table(TABLE, f"generated by {GENERATOR} from signoff sim runs of each chain's schematic ({args.run})", FIELDS,
                [rows[chain.name] for chain in CHAINS if chain.name in rows])
    return 0


if __name__ == "__main__":
    sys.exit(main())
