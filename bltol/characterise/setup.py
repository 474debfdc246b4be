import dataclasses
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bltol.limits.toml"

# GRID
# Input slew is the 20-80% time, as in the kit's Liberty. Loads scale with a cell's drive, as the kit's do.
SLEWS_NS = (0.01, 0.05, 0.15, 0.4, 1.0, 2.5)
LOADS_PF = (0.001, 0.005, 0.01, 0.03, 0.1, 0.3)
DATASHEET_POINT = {"slew_ns": 0.05, "load_pf": 0.01}
KIT_INDEX_POINTS = {"slews_ns": (0.0186, 0.0966), "loads_pf": (0.001, 0.0234)}  # the kit's x1 index about the point

# THRESHOLDS
INPUT_PCT = 50
OUTPUT_PCT = 50
SLEW_LOWER_PCT = 20
SLEW_UPPER_PCT = 80


class SetupError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: tuple = ()


@dataclasses.dataclass(frozen=True)
class CellSetup:
    name: str
    functions: dict  # output: Liberty function of the inputs
    drive: int = 1
    fixture: str = ""  # SPICE lines around the cell, nodes named as its ports
    netlist: str = "build/extracted/{cell}.spice"
    kit: bool = False

    @property
    def inputs(self):
        names = set()
        for expression in self.functions.values():
            names |= set(identifiers(expression))
        return sorted(names)

    @property
    def outputs(self):
        return list(self.functions)

    def loads_pf(self):
        return tuple(round(load * self.drive, 6) for load in LOADS_PF)

    def netlist_path(self):
        return ROOT / self.netlist.format(cell=self.name)


# CELLS
CELLS = {
    "grtap_1": CellSetup("grtap_1", {}),  # no logic: leakage and area only, the tie bench judges it
    "grinv_2": CellSetup("grinv_2", {"Y": "!A"}, drive=2),
}
KIT_CELLS = {
    "sg13g2_inv_1": CellSetup("sg13g2_inv_1", {"Y": "!A"}, kit=True),
    "sg13g2_buf_1": CellSetup("sg13g2_buf_1", {"X": "A"}, kit=True),
}


def cell_setup(name):
    found = CELLS.get(name) or KIT_CELLS.get(name)
    if not found:
        raise SetupError(f"no characterisation setup for {name!r}; known: {', '.join([*CELLS, *KIT_CELLS])}")
    return found


def identifiers(expression):
    words, word = [], ""
    for char in expression + " ":
        if char.isalnum() or char == "_":
            word += char
        elif word:
            words.append(word)
            word = ""
    return words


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


def corners(path=LIMITS):
    if not pathlib.Path(path).exists():
        raise SetupError(f"no limits file at {path}")
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from error
    found = {}
    for entry in data.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                          tuple(sorted(entry.get("params", {}).items())))
        except KeyError as error:
            raise SetupError(f"{path}: a corner lacks {error}") from error
    if not found:
        raise SetupError(f"{path} names no corner")
    return found
