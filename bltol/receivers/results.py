import csv
import json
import pathlib
import re

from .. import stress as overstress

SIGNED_DCD = "dcd_signed_pct"
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted"}  # values.csv's netlist column, and ours


class ResultError(RuntimeError):
    pass


# VALUES
def read_values(path):
    """The rows of a values.csv that signoff wrote, each with its value as a number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"no {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values() or not {"row", "where", "value", "netlist"} <= set(row):
            raise ResultError(f"{path}, line {number}: not a row of row, where, value, unit and netlist")
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise ResultError(f"{path}, line {number}: {row['value']!r} is no number") from None
        if row["netlist"] not in NETLIST_WORDS:
            raise ResultError(f"{path}, line {number}: netlist {row['netlist']!r} is neither schematic nor layout")
    return rows


def read_spec_report(path):
    """({item: (status, text)} of the spec check, {figure: value}) from the report.json that signoff wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"no {path}; signoff run signoff/bltol.toml writes it")
    try:
        data = json.loads(path.read_text())
        items = {item["name"]: (item["status"], item.get("text", "")) for item in data["checks"]["spec"]["items"]}
        figures = {key: float(value) for key, value in data["figures"].items()}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ResultError(f"{path}: no spec check with named items and figures ({error!r})") from error
    return items, figures


def point_folder(spec, bench, where):
    """signoff's folder of one point of a bench, as it names it from the point's words."""
    return pathlib.Path(spec) / bench / re.sub(r"[^\w.+-]", "_", where)


# SIGNED DISTORTION
def signed_distortion(spec, bench, where, magnitude):
    """The rate bench's dcd_signed_pct at one point, read from the log that signoff keeps of the bench command.

    values.csv holds only the figures that a spec row names, and the distortion rows name the magnitude, dcd_pct.
    """
    path = point_folder(spec, bench, where) / "command.log"
    if not path.is_file():
        raise ResultError(f"no {path}, the log of {bench} at {where} that holds its {SIGNED_DCD}")
    found = re.findall(rf"(?m)^{SIGNED_DCD} = (\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise ResultError(f"{path} has {len(found)} lines of {SIGNED_DCD}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ResultError(f"{path}: {SIGNED_DCD} = {found[0]!r} is no number") from None
    if abs(abs(value) - magnitude) > 1e-6 * max(1.0, magnitude):
        raise ResultError(f"{path} gives {SIGNED_DCD} {value:g}, values.csv {magnitude:g} as its magnitude; they come "
                          "from different runs")
    return value


# STRESS REPORTS
def stress_report(path):
    """(worst sg13_lv device, [each device's line]) of a stress.txt that the stress bench wrote."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"no {path}")
    try:
        return overstress.read_lines(path.read_text(errors="replace"), path)
    except overstress.StressError as error:
        raise ResultError(str(error)) from error


def extracted_name(instance, extracted, schematic):
    """An extracted instance named after the schematic device of its model on the same nodes, source and drain either way."""
    def terminals(fields):
        d, g, s, b = (field.lower() for field in fields[1:5])
        return (frozenset((d, s)), g, b)

    found = [line.split() for line in extracted.splitlines() if line.split()[:1] == [instance.upper()] or line.split()[:1] == [instance]]
    if len(found) != 1 or len(found[0]) < 6:
        raise ResultError(f"the extracted netlist holds no single instance {instance}")
    model, key = found[0][5].lower(), terminals(found[0])
    names = [fields[0] for fields in (line.split() for line in schematic.splitlines())
             if len(fields) >= 6 and fields[0][0] in "Mm" and fields[5].lower() == model and terminals(fields) == key]
    label = f"{instance.upper()} of the extracted netlist"
    return f"{names[0]} ({label})" if len(names) == 1 else label
