import dataclasses
import os
import pathlib
import subprocess
import tomllib

from ...configuration import Corner
from .. import benches, results
from ..deck import LIMITS, ROOT
from .common import EXTRACTED, ReportError, extracted_environment, from_results, names, shown, table
from .inputs import pick

SIM_CORES = 2
RATE_POINTS = (("tt", "_rate_tt", "tt"), ("tt -40 C", "_rate", "tt temp=-40"), ("tt 125 C", "_rate", "tt temp=125"),
               ("ss -40 C", "_rate", "ss temp=-40"), ("ss 125 C", "_rate", "ss temp=125"))  # column, row suffix, where
DCD_POINTS = (("distortion tt", "tt"), ("distortion ss", "ss"))
LEVELDOWN = {  # the kit notes, section "The kit's own 3.3 V input path"
    "schematic": {"tt": 1059.0, "ss 125 C": 687.0, "ss -40 C": 491.0},
    "extracted": {"tt": 1258.0, "ss 125 C": 805.0, "ss -40 C": 580.0},
    "dcd": {"tt": 41, "ss 125 C": 54, "ss -40 C": 74},
}


# SCHEMATIC RATES OF DRAWN CELLS
@dataclasses.dataclass
class OwnRun:
    rows: list
    command: str
    log: pathlib.Path
    folder: pathlib.Path


def schematic_command(cell, config, out):
    return ["signoff", "sim", shown(config), f"rate_{cell}", "--schematic", "-j", str(SIM_CORES), "--out", shown(out)]


def schematic_rates(cell, config, folder):
    """The rate bench of a drawn cell on its schematic, run by signoff sim into its own folder.

    signoff sim exits 1 when a row is missed, which a slow schematic often is, so only its values.csv tells a run
    that gave figures from one that did not.
    """
    out = pathlib.Path(folder) / f"schematic_rate_{cell}"
    log = pathlib.Path(folder) / f"schematic_rate_{cell}.log"
    command = schematic_command(cell, config, out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "spec" / "values.csv").unlink(missing_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    try:
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ReportError("signoff is not on PATH, so the schematic rates of drawn cells cannot be run") from error
    log.write_text(done.stdout + done.stderr)
    words = " ".join(command)
    if done.returncode not in (0, 1):
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise ReportError(f"{words} exited {done.returncode}: {last[0]}; see {log}")
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise ReportError(f"{words} wrote no {path}; see {log}")
    rows = from_results(results.read_values, path)
    if wrong := [row["row"] for row in rows if row["netlist"] != "schematic"]:
        raise ReportError(f"{path} has {wrong[0]} on the extracted netlist, though {words} asks for the schematic")
    for name, where in [(cell + suffix, where) for _, suffix, where in RATE_POINTS] + [(cell + "_dcd", where) for _, where in DCD_POINTS]:
        if not any(row["row"] == name and row["where"] == where for row in rows):
            raise ReportError(f"{words} gave no {name} at {where}; see {log}")
    return OwnRun(rows, words, log, out)


# TOGGLE RATE
def rates(rows, cell):
    """{column: MHz} of a cell's rate rows."""
    return {column: pick(rows, cell + suffix, where) for column, suffix, where in RATE_POINTS}


def losses(schematic, extracted):
    """{column: (MHz, percent)}: the schematic rate less the extracted one, and that as a share of the schematic rate."""
    found = {}
    for column, before in schematic.items():
        if column not in extracted:
            continue
        if not before > 0 or not extracted[column] > 0:
            raise ReportError(f"a toggle rate at {column} is not above 0 MHz ({before:g} and {extracted[column]:g})")
        found[column] = (before - extracted[column], 100 * (before - extracted[column]) / before)
    return found


def greatest_loss(found):
    """(column, MHz, percent) of the greatest loss as a share of the schematic rate."""
    if not found:
        raise ReportError("no point has both a schematic and an extracted rate")
    column, (mhz, percent) = max(found.items(), key=lambda item: item[1][1])
    return column, mhz, percent


def loss_text(mhz, percent):
    return f"{mhz:.0f} MHz ({percent:.1f}%)"


def rate_minimums(path=LIMITS):
    """{row: min} of every row of the limits file that has one."""
    try:
        return {row["name"]: float(row["min"]) for row in tomllib.loads(pathlib.Path(path).read_text())["spec"] if "min" in row}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: cannot read the rows' minimums ({error!r})") from error


def rate_section(cells, rows, kinds, own, spec_run, spec):
    """The toggle-rate table: for a drawn cell its schematic rate from its own run, its extracted rate from the
    sign-off run and the loss between them; for the others the sign-off's schematic rate."""
    minimum = rate_minimums()
    if absent := [cell + suffix for cell in cells for _, suffix, _ in RATE_POINTS if cell + suffix not in minimum]:
        raise ReportError(f"{LIMITS} gives {absent[0]} no min")
    goals = {cell: {column: minimum[cell + suffix] for column, suffix, _ in RATE_POINTS} for cell in cells}
    columns = [column for column, _, _ in RATE_POINTS]
    header = ("cell", "netlist", "run", *columns, *(column for column, _ in DCD_POINTS))

    def line(cell, netlist, run, found, source, folder, goal=None):
        figures = [f"{found[column]:.0f}" + (f" ({goal[column]:.0f})" if goal else "") for column in columns]
        distortions = [from_results(results.signed_distortion, folder, f"rate_{cell}", where, pick(source, cell + "_dcd", where))
                       for _, where in DCD_POINTS]
        return (cell, netlist, run, *figures, *(f"{value:+.1f}%" for value in distortions))

    body, sentences = [], []
    for cell in cells:
        judged = rates(rows, cell)
        if kinds[cell] == "extracted":
            before = rates(own[cell].rows, cell)
            found = losses(before, judged)
            body.append(line(cell, "schematic", "own schematic run", before, own[cell].rows, own[cell].folder / "spec"))
            body.append(line(cell, "extracted", "sign-off", judged, rows, spec, goals[cell]))
            body.append((cell, "loss", "", *(loss_text(*found[column]) for column in columns), "", ""))
            column, mhz, percent = greatest_loss(found)
            most = "" if column == "tt" else f", and the largest share at {column}, {loss_text(mhz, percent)}"
            sentences.append(f"Extraction costs {cell} {loss_text(*found['tt'])} at tt{most}.")
        else:
            body.append(line(cell, "schematic", "sign-off", judged, rows, spec, goals[cell]))
    kit = {netlist: {column: LEVELDOWN[netlist].get(column) for column in columns} for netlist in ("schematic", "extracted")}
    for netlist in ("schematic", "extracted"):
        dcd = ("", "") if netlist == "schematic" else (f"{LEVELDOWN['dcd']['tt']}%", f"{LEVELDOWN['dcd']['ss 125 C']}%")
        body.append(("sg13g2_LevelDown", netlist, "kit notes", *(f"{kit[netlist][c]:.0f}" if kit[netlist][c] else "" for c in columns), *dcd))
    found = losses({c: v for c, v in kit["schematic"].items() if v}, {c: v for c, v in kit["extracted"].items() if v})
    body.append(("sg13g2_LevelDown", "loss", "", *(loss_text(*found[c]) if c in found else "" for c in columns), "", ""))

    stretch = f"row {cells[0]}_dcd judges" if len(cells) == 1 else f"rows {names([cell + '_dcd' for cell in cells])} judge"
    lines = ["## Toggle rate", "",
             "PAD is driven from an ideal source. The toggle rate is the highest PAD square-wave frequency at which Y reaches within 10% of each rail in every "
             "cycle after the second, with 20% of the period as the edge time and 10 fF on Y, found by nine steps of "
             "geometric bisection between 100 and 8000 MHz. The distortion is high time minus low time of Y at VDD/2 over "
             "the period, at 500 MHz, signed, so it is negative where Y's high time is the shorter. The sign-off's "
             f"stretch {stretch} its magnitude. The kit notes give LevelDown's distortion as a magnitude.", ""]
    lines += table(header, body)
    lines += ["Rates are in MHz, with the target in parentheses on the row that sign-off judges. Each row names the run "
              "that made it:", "",
              f"- sign-off: {spec_run}, read from {shown(pathlib.Path(spec) / 'values.csv')}, and the signed distortion "
              "from the command.log of each rate run in that folder.",
              *[f"- own schematic run of {cell}: `{own[cell].command}`, run by this generator (log {shown(own[cell].log)})."
                for cell in cells if kinds[cell] == "extracted"],
              "- kit notes: section \"The kit's own 3.3 V input path\" of the kit notes, run there with the same "
              "definition. They give no LevelDown rate at tt and -40 C or 125 C, and its distortion there is at 500 MHz on "
              "the extracted netlist. LevelDown's worst pair under the project's checker is in the next section.", ""]
    if sentences:
        lines += ["The loss is the schematic rate less the extracted one, in MHz and as a share of the schematic rate, so a "
                  "negative loss means that the extracted netlist is faster. The schematic runs leave the kit's pre_layout "
                  "switch at 1, which adds estimated overlap and fringe capacitance, while extracted netlists run with "
                  "pre_layout=0. The loss is therefore measured against that estimate, and the kit's own LevelDown is "
                  "faster extracted than on its schematic. " + " ".join(sentences), ""]
    misses = []
    for cell in cells:
        for found in rows:
            if found["row"] in (cell + "_rate", cell + "_rate_tt"):
                limit = minimum[found["row"]]
                where = found["where"].replace(" temp=", " ") if "temp=" in found["where"] else found["where"] + " 25"
                if found["value"] < limit:
                    misses.append(f"{cell} at {where} C ({found['value']:.0f} against {limit:.0f} MHz, {kinds[cell]})")
    lines += ["The targets are missed by " + "; ".join(misses) + "." if misses else "Every target is met.", ""]
    return lines


# START-UP
def startup_rates(folder, cells, extracted=EXTRACTED):
    """{cell: {early_mhz, late_mhz}} of each drawn receiver at tt on the netlist that signoff extract writes."""
    corner = Corner("tt", "tt", 1.2, 25)
    return {cell: benches.startup(extracted_environment(cell, corner, pathlib.Path(folder) / f"startup_{cell}",
                                                        pathlib.Path(extracted) / f"{cell}.spice"))
            for cell in cells}


def startup_section(found, rows):
    lines = ["## Start-up", "",
             "From the DC state with PAD low, a receiver's inner nodes may sit away from their levels in steady toggling, "
             "so its first cycles can be slower than later ones. This generator runs the rate bench's bisection on the "
             "extracted netlist at tt twice more: once judging cycles 3 to 10 of a 10-cycle run and once judging cycles "
             "20 to 30 of a 30-cycle run, both from a DC start with PAD low. The rate row judges cycles 3 to 12 of a "
             "12-cycle run. Rates in MHz:", ""]
    body = [(cell, f"{figures['early_mhz']:.0f}", f"{pick(rows, cell + '_rate_tt', 'tt'):.0f}", f"{figures['late_mhz']:.0f}",
             f"{100 * (figures['late_mhz'] / figures['early_mhz'] - 1):+.1f}%") for cell, figures in found.items()]
    lines += table(("cell", "cycles 3 to 10", "cycles 3 to 12 (sign-off)", "cycles 20 to 30", "late against early"), body)
    lines += ["A pad after a long idle starts from that state, so the idle row is right to count the early cycles.", ""]
    return lines
