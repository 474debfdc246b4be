import ast
import dataclasses
import glob
import os
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "bltol.limits.toml"
CONFIG = ROOT / "signoff" / "bltol.toml"

# GRID
# Input slew is the 20-80% time, as in the kit's Liberty. Loads scale with a cell's drive, as the kit's do.
SLEWS_NS = (0.01, 0.05, 0.2, 0.8, 2.5)
LOADS_PF = (0.001, 0.005, 0.01, 0.05, 0.3)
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
    levels: dict = dataclasses.field(default_factory=dict)  # input: [low, high], numbers or arithmetic on vdd and params
    includes: tuple = ()  # model and subcircuit files that every deck includes
    configured: tuple = ()  # keys that signoff's configuration must give this cell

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

    def input_levels(self, corner):
        """{input: (low, high)} in volts at a corner; inputs with no stated levels swing from 0 to vdd."""
        found = {}
        for pin in self.inputs:
            stated = self.levels.get(pin)
            if stated is None:
                found[pin] = (0.0, corner.vdd)
                continue
            low, high = (volts(value, corner, f"{self.name}: levels.{pin}") for value in stated)
            if high <= low:
                raise SetupError(f"{self.name}: levels.{pin} is [{low:g}, {high:g}] V at {corner.name}; the high level must lie above the low")
            found[pin] = (low, high)
        return found


# CELLS
RECEIVER_KEYS = ("levels", "fixture")  # PAD's 3.3 V swing and the pad-side fixture, as signoff attaches them
CELLS = {
    "grtap_1": CellSetup("grtap_1", {}),  # no logic: leakage and area only, the tie bench judges it
    "grinv_2": CellSetup("grinv_2", {"Y": "!A"}, drive=2),
    "rx3v_hv_1": CellSetup("rx3v_hv_1", {"Y": "PAD"}, configured=RECEIVER_KEYS),
    "rx3v_stk2_1": CellSetup("rx3v_stk2_1", {"Y": "PAD"}, configured=RECEIVER_KEYS),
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


# LEVELS
OPERATORS = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub, ast.UAdd,
             ast.Constant, ast.Name, ast.Load)


def volts(value, corner, what):
    """A level as signoff reads it: a number, or sums and products of numbers, vdd and the corner's params."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    if not isinstance(value, str):
        raise SetupError(f"{what}: {value!r} is no voltage")
    names = {"vdd": corner.vdd} | {name.lower(): value for name, value in corner.params}
    try:
        tree = ast.parse(value.lower(), mode="eval")
    except SyntaxError as error:
        raise SetupError(f"{what}: cannot read {value!r}") from error
    for part in ast.walk(tree):
        if not isinstance(part, OPERATORS) or isinstance(part, ast.Constant) and not isinstance(part.value, (int, float)):
            raise SetupError(f"{what}: {value!r} holds more than numbers, + - * / and names")
        if isinstance(part, ast.Name) and part.id not in names:
            raise SetupError(f"{what}: {value!r} names {part.id}, which is neither vdd nor a param of corner {corner.name}")
    try:
        found = eval(compile(tree, "levels", "eval"), {"__builtins__": {}}, names)
    except (ArithmeticError, TypeError) as error:
        raise SetupError(f"{what}: {value!r} gives no number ({error})") from error
    return float(found)


# SIGNOFF CONFIGURATION
def expand(text, variables):
    """$NAME and ${NAME} from the configuration's [vars], then from PDK_ROOT and FLOW_HOME."""
    def replace(match):
        name = match[1] or match[2]
        if name in variables:
            return str(variables[name])
        if name in ("PDK_ROOT", "FLOW_HOME") and os.environ.get(name):
            return os.environ[name]
        raise SetupError(f"{text!r} names ${name}, which is neither in [vars] nor set")
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", replace, text)


def read_configuration(path, seen=()):
    """[[cell]] and [[bench]] entries, [library] defaults, [spice] include and [vars] of a configuration and the files it includes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SetupError(f"no signoff configuration at {path}")
    if path.resolve() in seen:
        return {"cell": [], "library": {}, "include": [], "vars": {}, "bench": []}
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from error
    found = {"cell": list(data.get("cell", [])), "library": dict(data.get("library", {})),
             "include": list(data.get("spice", {}).get("include", [])), "vars": dict(data.get("vars", {})),
             "bench": list(data.get("bench", []))}
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        part = read_configuration(ROOT / expand(other, found["vars"]), (*seen, path.resolve()))
        found["cell"] += part["cell"]
        found["bench"] += part["bench"]
        found["library"] = part["library"] | found["library"]
        found["include"] += part["include"]
        found["vars"] = part["vars"] | found["vars"]
    return found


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
