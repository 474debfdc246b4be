import pathlib
import re

from ... import sim
from ...sim.diodes import kit_copies
from .. import results
from ..deck import FIXTURE, ROOT, Environment

GENERATOR = "bltol.receivers.report"
CELLS = ("rx3v_hv_1", "rx3v_stk2_1", "rx3v_stk3_1")
STACK = "rx3v_stk3_1"
SPEC = ROOT / "build" / "signoff" / "bltol" / "spec"
CONFIG = ROOT / "signoff" / "bltol.toml"
EXTRACTED = ROOT / "build" / "extracted"


class ReportError(RuntimeError):
    pass


def from_results(read, *args):
    """read(*args), one of the readers of bltol.receivers.results, with its ResultError raised again as ReportError."""
    try:
        return read(*args)
    except results.ResultError as error:
        raise ReportError(str(error)) from error


# TEXT
def table(header, rows):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows], ""]


def microamps(amps):
    return f"{amps * 1e6:.3g}"


def names(cells):
    return cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# OWN BENCHES
def schematic(cell, path=None):
    """The cell's CDL (or another CDL of it) as ngspice reads it: kit MOS devices are subcircuits, so M lines
    become X lines."""
    path = pathlib.Path(path) if path else ROOT / "cells" / f"{cell}.cdl"
    if not path.is_file():
        raise ReportError(f"no schematic at {path}")
    return "\n".join("X" + line if re.match(r"^M\S*\s", line) else line for line in path.read_text().splitlines()) + "\n"


def prepare(folder, cell):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(schematic(cell))
    (folder / "dantenna_tt0.lib").write_text(kit_copies())


def header(corner):
    return [*sim.models(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def environment(folder, cell, corner, vpad, run_folder=None):
    """A bench environment for the cell's schematic prepared in folder, with the corner's models, run in run_folder."""
    run_folder = run_folder or folder
    models = run_folder / f"header_{corner.name}.spice"
    models.write_text("\n".join(header(corner)) + "\n")
    return Environment(cell, corner.name, corner.process, corner.vdd, corner.temp, vpad, run_folder, folder / f"{cell}.spice", models)


def extracted_environment(cell, corner, folder, netlist=None, wells=None, vpad=3.3):
    """A bench environment on the netlist that signoff extract writes, run in folder with a fresh runs.txt, and with a
    header that holds what signoff's header holds for a receiver bench: the corner's models, its temperature and
    supply, the pad level and the pad-side fixture."""
    netlist = pathlib.Path(netlist or EXTRACTED / f"{cell}.spice")
    if not netlist.is_file():
        raise ReportError(f"no {netlist}; make extract writes it")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "runs.txt").unlink(missing_ok=True)
    models = folder / "header.spice"
    models.write_text("\n".join([*header(corner), f".param vpad={vpad:g}", f'.include "{FIXTURE}"']) + "\n")
    return Environment(cell, corner.name, corner.process, corner.vdd, corner.temp, vpad, folder, netlist, models, wells)
