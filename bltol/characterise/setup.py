import dataclasses
import glob
import pathlib

from ..configuration import CONFIG, ROOT, SetupError, expand, identifiers, read_configuration

# GRID
# Input slew is the 20-80% time, as in the kit's Liberty. Loads scale with a cell's drive, as the kit's do.
SLEWS_NS = (0.01, 0.05, 0.2, 0.8, 2.5)
LOADS_PF = (0.001, 0.005, 0.01, 0.05, 0.3)
DATASHEET_POINT = {"slew_ns": 0.05, "load_pf": 0.01}
HISTORY_MARGIN = 0.005  # a slower history at the datasheet point adds a run to the tables only beyond this share
KIT_INDEX_POINTS = {"slews_ns": (0.0186, 0.0966), "loads_pf": (0.001, 0.0234)}  # the kit's x1 index about the point

# THRESHOLDS
INPUT_PCT = 50
OUTPUT_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80


def loads_pf(setup):
    """The load axis of a cell, scaled by its drive."""
    return tuple(round(load * setup.drive, 6) for load in LOADS_PF)


def evaluate(expression, levels):
    """A Liberty function at the given 0/1 levels: ! first, then ^, then & (or *), then | (or +)."""
    symbols = []
    for word in identifiers(expression):
        if word not in levels and word not in ("0", "1"):
            raise SetupError(f"function {expression!r} names {word}, which has no level")
    text = expression.replace(" ", "")
    at = 0

    def peek():
        return text[at] if at < len(text) else ""

    def take(char):
        nonlocal at
        if peek() != char:
            raise SetupError(f"cannot read the function {expression!r}: {char!r} expected at {at}")
        at += 1

    def atom():
        nonlocal at
        if peek() == "!":
            take("!")
            return 1 - atom()
        if peek() == "(":
            take("(")
            value = either()
            take(")")
            return value
        word = identifiers(text[at:])[:1]
        if not word or not text[at:].startswith(word[0]):
            raise SetupError(f"cannot read the function {expression!r} at {at}")
        at += len(word[0])
        symbols.append(word[0])
        return int(word[0]) if word[0] in ("0", "1") else int(bool(levels[word[0]]))

    def exclusive():
        value = atom()
        while peek() == "^":
            take("^")
            value ^= atom()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*"):
            take(peek())
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take(peek())
            value |= both()
        return value

    value = either()
    if at != len(text) or not symbols:
        raise SetupError(f"cannot read the function {expression!r}")
    return value


# CONFIGURED CELLS
def library_cells(path=CONFIG):
    """The cells that signoff judges as the library, in the configuration's order."""
    cells = read_configuration(path)["library"].get("cells")
    if not cells:
        raise SetupError(f"{path} lists no library.cells")
    return list(cells)


def configure(setup, path=CONFIG):
    """The setup with the levels, fixture and include files that signoff uses for the cell."""
    found = read_configuration(path)
    settings = {key: value for key, value in found["library"].items() if key != "cells"}
    for entry in found["cell"]:
        if entry.get("name") == setup.name:
            settings |= entry
    settings = {key: value.replace("{cell}", setup.name) if isinstance(value, str) else value for key, value in settings.items()}
    missing = [key for key in setup.configured if not settings.get(key)]
    if missing:
        raise SetupError(f"{path} gives {setup.name} no {' and no '.join(missing)}; its [[cell]] must carry them, "
                         "so that Liberty sees what signoff simulates")

    levels = settings.get("levels", {})
    if not isinstance(levels, dict):
        raise SetupError(f"{path}: levels of {setup.name} is no table")
    for pin, pair in levels.items():
        if pin not in setup.inputs + setup.outputs:
            raise SetupError(f"{path}: levels of {setup.name} names {pin}, which is no pin of its function")
        if not isinstance(pair, list) or len(pair) != 2:
            raise SetupError(f"{path}: levels.{pin} of {setup.name} is {pair!r}, not [low, high]")
    levels = {pin: tuple(pair) for pin, pair in levels.items() if pin in setup.inputs}  # outputs keep vdd's thresholds

    fixture = settings.get("fixture", "")
    if not isinstance(fixture, str):
        raise SetupError(f"{path}: fixture of {setup.name} is no string of SPICE lines")
    includes = []
    for name in found["include"]:
        if not isinstance(name, str):
            raise SetupError(f"{path}: spice.include holds {name!r}, which is no path")
        wanted = ROOT / expand(name, found["vars"])
        matches = [pathlib.Path(match) for match in sorted(glob.glob(str(wanted)))] if "*" in name else [wanted]
        missing = [match for match in matches if not match.is_file()]
        if missing or not matches:
            raise SetupError(f"{path}: spice.include names {name}, and {(missing or [wanted])[0]} does not exist")
        includes += matches
    return dataclasses.replace(setup, levels=levels, fixture=fixture, includes=tuple(includes))
