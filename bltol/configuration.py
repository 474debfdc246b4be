import ast
import dataclasses
import os
import pathlib
import re
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bltol.limits.toml"
CONFIG = ROOT / "signoff" / "bltol.toml"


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
    "rx3v_stk3_1": CellSetup("rx3v_stk3_1", {"Y": "PAD"}, configured=RECEIVER_KEYS),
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


def corners(path=LIMITS):
    if not pathlib.Path(path).exists():
        raise SetupError(f"no limits file at {path}")
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from error
    return corners_of(data, path)


def corners_of(data, path=LIMITS):
    """The corners of a limits file already read."""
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


def spec_points(data, figure, corners, path=LIMITS):
    """(row, where, corner, temperature, min, max, stretch) of each point at which signoff judges a figure, from a
    limits file already read; signoff names a point by its corner alone, or as 'CORNER temp=T' where the row's at
    sets the temperature."""
    found = []
    for row in data.get("spec", []):
        if row.get("figure") != figure:
            continue
        name = row.get("name")
        at = dict(row.get("at", {}))
        temps = at.pop("temp", None)
        if at:
            raise SetupError(f"{path}: row {name} varies {', '.join(at)}, which is read here by temperature only")
        for corner in row.get("corners", list(corners)):
            if corner not in corners:
                raise SetupError(f"{path}: row {name} names corner {corner}, which the file does not define")
            try:
                if temps is None:
                    found.append((name, corner, corner, corners[corner].temp, row.get("min"), row.get("max"),
                                  bool(row.get("stretch"))))
                else:
                    found += [(name, f"{corner} temp={temp:g}", corner, float(temp), row.get("min"), row.get("max"),
                               bool(row.get("stretch"))) for temp in (temps if isinstance(temps, list) else [temps])]
            except (TypeError, ValueError) as error:
                raise SetupError(f"{path}: row {name} has an unreadable temperature ({error})") from error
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
