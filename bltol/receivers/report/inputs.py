import pathlib

from ...configuration import SetupError, read_configuration
from .. import results
from .common import CONFIG, SPEC, ReportError, from_results


# BENCH FIGURES
def values(spec=SPEC):
    path = pathlib.Path(spec) / "values.csv"
    if not path.is_file():
        raise ReportError(f"no {path}; run signoff run signoff/bltol.toml --only spec first")
    return from_results(results.read_values, path)


def pick(rows, row, where):
    for found in rows:
        if found["row"] == row and found["where"] == where:
            return float(found["value"])
    raise ReportError(f"values.csv has no {row} at {where}")


# NETLIST OF EACH ROW
def configuration(path=CONFIG):
    """({cell: whether it has a layout}, {bench: cell}) from a signoff configuration and the files it includes.

    A [[cell]] entry is laid over [library], and an empty layout takes the library's away, as signoff reads them.
    """
    try:
        found = read_configuration(path)
    except SetupError as error:
        raise ReportError(str(error)) from error
    library, entries, benches = found["library"], found["cell"], found["bench"]
    merged = {name: dict(library) for name in library.get("cells", [])}
    for entry in entries:
        if "name" not in entry:
            raise ReportError(f"{path}: a [[cell]] entry has no name")
        merged.setdefault(entry["name"], dict(library)).update(entry)
    drawn = {name: bool(settings.get("layout")) for name, settings in merged.items()}
    cells = {}
    for entry in benches:
        held = entry.get("cell", [])
        held = [held] if isinstance(held, str) else held
        if len(held) == 1:
            cells[entry.get("name")] = held[0]
    return drawn, cells


def read_report(path):
    """The spec check's item names and the figure names of signoff's report.json."""
    items, figures = from_results(results.read_spec_report, path)
    return list(items), list(figures)


def report_netlist(items, figures, cell, path="report.json"):
    """'schematic' or 'extracted' for the cell's rows, from how signoff names their items and figures.

    signoff judges a row of a cell without a layout in a second item ROW/schematic and records its figure as
    spec.ROW.schematic; once the cell has a layout the row stands alone.
    """
    names = [name for name in items if name.startswith(cell + "_")]
    rows = {name for name in names if "/" not in name}
    on_schematic = {name.removesuffix("/schematic") for name in names if name.endswith("/schematic")}
    marks = {key.endswith(".schematic") for key in figures if key.startswith(f"spec.{cell}_")}
    if not rows:
        raise ReportError(f"{path} has no spec rows of {cell}")
    if on_schematic == rows and marks <= {True}:
        return "schematic"
    if not on_schematic and marks <= {False}:
        return "extracted"
    raise ReportError(f"{path} has {cell}'s rows on the schematic ({', '.join(sorted(on_schematic)) or 'none'}) "
                      f"and extracted ({', '.join(sorted(rows - on_schematic)) or 'none'}) at once")


def values_netlist(rows, cell, path="values.csv"):
    found = {results.NETLIST_WORDS[row["netlist"]] for row in rows if row["row"].startswith(cell + "_")}
    if len(found) != 1:
        raise ReportError(f"{path} has " + (f"{cell}'s rows on both netlists" if found else f"no rows of {cell}"))
    return found.pop()


def netlists(cells, rows, items, figures, drawn, config=CONFIG, values_path="values.csv", report_path="report.json"):
    """{cell: 'schematic' or 'extracted'}, where values.csv, report.json and the configuration agree."""
    found = {}
    for cell in cells:
        if cell not in drawn:
            raise ReportError(f"{config} has no cell {cell}")
        marked = values_netlist(rows, cell, values_path)
        named = report_netlist(items, figures, cell, report_path)
        given = "extracted" if drawn[cell] else "schematic"
        if not marked == named == given:
            raise ReportError(f"{cell}: {values_path} has its rows {marked} and {report_path} {named}, while {config} gives it "
                              f"{'a layout' if drawn[cell] else 'no layout'}; run signoff again after the layout changes")
        found[cell] = given
    return found
