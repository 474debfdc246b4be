import pathlib
import re

import numpy as np

from .setup import evaluate, HISTORY_MARGIN, INPUT_PCT, OUTPUT_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT, SLEWS_NS

GENERATOR = "bltol.characterise"
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
FOOTPRINTS = {"grinv_2": "inv", "grtap_1": "tap"}


class LibertyError(ValueError):
    pass


# READER
class Group:
    def __init__(self, kind, args, parent=None):
        self.kind, self.args, self.parent = kind, args, parent
        self.attributes, self.complex, self.groups = {}, {}, []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def number(self, key, default=None):
        if key not in self.attributes:
            if default is None:
                raise LibertyError(f"{self.kind} ({self.name}) has no {key}")
            return default
        try:
            return float(self.attributes[key])
        except ValueError as error:
            raise LibertyError(f"{self.kind} ({self.name}): {key} is {self.attributes[key]!r}, no number") from error


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def tokens(text):
    at = 0
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip() == "":
                return
            raise LibertyError(f"unreadable Liberty near {text[at:at + 40]!r}")
        at = match.end()
        comment, escape, string, mark, word = match.groups()
        if comment or escape:
            continue
        if string is not None:
            yield "string", string[1:-1].replace("\\\n", "")
        elif mark is not None:
            yield "mark", mark
        elif word is not None:
            yield "word", word


def parse(text):
    """The top group of a Liberty text."""
    stream = list(tokens(text))
    stack, top, at = [], None, 0

    def value(kind, word):
        return word

    while at < len(stream):
        kind, word = stream[at]
        if kind == "mark" and word == "}":
            if not stack:
                raise LibertyError("a '}' closes no group")
            stack.pop()
            at += 1
            continue
        if kind == "mark":
            raise LibertyError(f"unexpected {word!r}")
        name = word
        if at + 1 >= len(stream):
            raise LibertyError(f"{name} ends the file")
        _, next_word = stream[at + 1]
        if next_word == ":":
            end = at + 2
            parts = []
            while end < len(stream) and stream[end][1] not in (";", "}"):
                parts.append(stream[end][1])
                end += 1
            if not stack:
                raise LibertyError(f"attribute {name} lies outside any group")
            stack[-1].attributes[name] = " ".join(parts)
            at = end + (1 if end < len(stream) and stream[end][1] == ";" else 0)
        elif next_word == "(":
            end, args = at + 2, []
            while end < len(stream) and stream[end][1] != ")":
                if stream[end][1] != ",":
                    args.append(stream[end][1])
                end += 1
            if end >= len(stream):
                raise LibertyError(f"{name} ( is never closed")
            end += 1
            if end < len(stream) and stream[end][1] == "{":
                group = Group(name, args, stack[-1] if stack else None)
                if stack:
                    stack[-1].groups.append(group)
                elif top is None:
                    top = group
                else:
                    raise LibertyError("more than one top group")
                stack.append(group)
                at = end + 1
            else:
                if not stack:
                    raise LibertyError(f"{name} lies outside any group")
                stack[-1].complex.setdefault(name, []).append(args)
                at = end + (1 if end < len(stream) and stream[end][1] == ";" else 0)
        else:
            raise LibertyError(f"{name} is followed by {next_word!r}, not ':' or '('")
    if stack:
        raise LibertyError(f"group {stack[-1].kind} ({stack[-1].name}) is never closed")
    if top is None or top.kind != "library":
        raise LibertyError("no library group")
    return top


def read(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise LibertyError(f"no Liberty file at {path}")
    try:
        return parse(path.read_text(errors="replace"))
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from error


def numbers(text):
    try:
        return np.array([float(v) for v in re.split(r"[,\s]+", text.strip()) if v], float)
    except ValueError as error:
        raise LibertyError(f"cannot read numbers from {text[:40]!r}") from error


def table(group):
    """(index_1, index_2, values) of a table group, with the template's indices where the group has none."""
    library = group
    while library.parent is not None:
        library = library.parent
    template = library.first("lu_table_template", group.name) or library.first("power_lut_template", group.name)
    index = []
    for key in ("index_1", "index_2"):
        found = group.complex.get(key) or (template.complex.get(key) if template else None)
        if not found:
            raise LibertyError(f"{group.kind} ({group.name}) has no {key}")
        index.append(numbers(" ".join(found[0])))
    if "values" not in group.complex:
        raise LibertyError(f"{group.kind} has no values")
    values = np.array([numbers(row) for row in group.complex["values"][0]])
    if values.shape != (len(index[0]), len(index[1])):
        raise LibertyError(f"{group.kind}: values are {values.shape}, indices {len(index[0])} by {len(index[1])}")
    return index[0], index[1], values


def lookup(group, slew, load):
    """Bilinear interpolation of a table at (slew, load), in the library's units; outside the grid is an error."""
    slews, loads, values = table(group)
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise LibertyError(f"slew {slew:g} and load {load:g} lie outside the table ({slews[0]:g} to {slews[-1]:g}, "
                           f"{loads[0]:g} to {loads[-1]:g})")
    i = min(max(np.searchsorted(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(np.searchsorted(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def cell(library, name):
    found = library.first("cell", name)
    if found is None:
        raise LibertyError(f"the library holds no cell {name}")
    return found


def timing(library, cell_name, related, pin):
    group = cell(library, cell_name).first("pin", pin)
    if group is None:
        raise LibertyError(f"{cell_name} has no pin {pin}")
    for arc in group.all("timing"):
        if arc.attributes.get("related_pin", "").strip('"') == related:
            return arc
    raise LibertyError(f"{cell_name} has no arc from {related} to {pin}")


# WRITER
def fmt(value, digits=6):
    return f"{value:.{digits}g}"


def row_text(values, scale):
    return ", ".join(fmt(v * scale) for v in values)


def template_name(kind, slews, loads):
    return f"{kind}_{len(slews)}x{len(loads)}_{fmt(loads[-1]).replace('.', 'p')}"


def corner_header(name, corner, comment):
    return [
        f"library ({name}) {{",
        f'  comment : "{comment}";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {fmt(SLEWS_NS[-1])};",
        f"  input_threshold_pct_fall : {INPUT_PCT};",
        f"  input_threshold_pct_rise : {INPUT_PCT};",
        f"  output_threshold_pct_fall : {OUTPUT_PCT};",
        f"  output_threshold_pct_rise : {OUTPUT_PCT};",
        "  slew_derate_from_library : 1;",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOWER_PCT};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOWER_PCT};",
        f"  slew_upper_threshold_pct_fall : {SLEW_UPPER_PCT};",
        f"  slew_upper_threshold_pct_rise : {SLEW_UPPER_PCT};",
        "  nom_process : 1;",
        f"  nom_temperature : {fmt(corner.temp)};",
        f"  nom_voltage : {fmt(corner.vdd)};",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {fmt(corner.temp)};",
        f"    voltage : {fmt(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]


def input_voltages(results):
    """{(low, high): group name} of the input levels that differ from the cell's rails, 0 and vdd."""
    found = {}
    for result in results:
        for low, high in (tuple(pair) for pair in result.get("levels", {}).values()):
            if (round(low, 6), round(high, 6)) != (0, round(result["vdd"], 6)):
                found[low, high] = f"levels_{fmt(low)}_{fmt(high)}".replace(".", "p").replace("-", "m")
    return dict(sorted(found.items()))


def input_voltage_lines(groups):
    lines = []
    for (low, high), name in groups.items():
        lines += [f"  input_voltage ({name}) {{", f"    vil : {fmt(low)};", f"    vih : {fmt(high)};",
                  f"    vimin : {fmt(low)};", f"    vimax : {fmt(high)};", "  }"]
    return lines


def templates(results):
    lines, seen = [], set()
    for result in results:
        slews, loads = result["slews_ns"], result["loads_pf"]
        for kind, group in (("delay", "lu_table_template"), ("power", "power_lut_template")):
            name = template_name(kind, slews, loads)
            if name in seen:
                continue
            seen.add(name)
            first = "input_net_transition" if kind == "delay" else "input_transition_time"
            lines += [f"  {group} ({name}) {{", f"    variable_1 : {first};", "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{row_text(slews, 1)}");', f'    index_2 ("{row_text(loads, 1)}");', "  }"]
    return lines


def table_lines(kind, template, values, scale, indent):
    rows = [f'{indent}  "{row_text(row, scale)}"' for row in values]
    return [f"{indent}{kind} ({template}) {{", f"{indent}  values ( \\",
            *[row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)], f"{indent}  );", f"{indent}}}"]


def history_lines(arc, holds_ns, indent):
    """A comment that names the input's histories of which each table entry is the slowest."""
    if "history" not in arc:
        return []
    words = []
    for edge in ("rise", "fall"):
        found = arc["history"][edge]
        level = "low" if (edge == "rise") == (arc["sense"] == "positive_unate") else "high"
        own = "from its DC state" if found["own"] == "dc" else "for the settling window"
        other = "from its DC state" if found["taken"] == "dc" else f"for {found['taken']} ns"
        words.append(f"cell_{edge} after {arc['related']} {level} {own}" + ("" if found["taken"] == found["own"] else f" or {other}"))
    holds = ", ".join(f"{hold:g}" for hold in holds_ns or [])
    return [f"{indent}/* Each entry is the slowest delay of the input's histories:", *(f"{indent}   {words};" for words in words),
            f"{indent}   a hold is the slowest of {holds} ns and the DC state at the datasheet point, where it is",
            f"{indent}   slower by over {HISTORY_MARGIN * 100:g}%, and at least the settling window */"]


def cell_lines(result, area, groups=None):
    name = result["cell"]
    slews, loads = result["slews_ns"], result["loads_pf"]
    delay_t, power_t = template_name("delay", slews, loads), template_name("power", slews, loads)
    leak = result["leakage_w"]
    lines = [f"  cell ({name}) {{", f"    area : {fmt(area)};", f'    cell_footprint : "{FOOTPRINTS.get(name, name)}";',
             f"    cell_leakage_power : {fmt(np.mean(list(leak.values())) * 1e12)};"]
    outputs = sorted({arc["pin"] for arc in result["arcs"]})
    if not result["arcs"]:
        lines += ["    dont_touch : true;", "    dont_use : true;", "  }"]
        return lines
    for when, watts in sorted(leak.items()):
        states = when
        for out in outputs:
            levels = {part.lstrip("!"): int(not part.startswith("!")) for part in when.split("&")}
            level = evaluate(result["functions"][out], levels)
            states += f"&{out}" if level else f"&!{out}"
        lines += ["    leakage_power () {", f"      value : {fmt(watts * 1e12)};", f'      when : "{states}";', "    }"]
    for out in outputs:
        lines += [f"    pin ({out}) {{", '      direction : "output";', f'      function : "{result["functions"][out]}";',
                  f"      min_capacitance : {fmt(loads[0])};", f"      max_capacitance : {fmt(loads[-1])};"]
        for arc in [arc for arc in result["arcs"] if arc["pin"] == out]:
            lines += ["      timing () {", f'        related_pin : "{arc["related"]}";', f"        timing_sense : {arc['sense']};",
                      "        timing_type : combinational;"]
            if arc["when"]:
                lines += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{arc["when"]}";']
            lines += history_lines(arc, result.get("holds_ns"), "        ")
            for kind in TABLES:
                lines += table_lines(kind, delay_t, arc[kind], 1e9, "        ")
            lines += ["      }"]
        for arc in [arc for arc in result["arcs"] if arc["pin"] == out]:
            lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
            if arc["when"]:
                lines += [f'        when : "{arc["when"]}";']
            for kind in ("rise_power", "fall_power"):
                lines += table_lines(kind, power_t, arc[kind], 1e12, "        ")
            lines += ["      }"]
        lines += ["    }"]
    for pin, caps in sorted(result["pins"].items()):
        rise, fall = caps["rise_capacitance"] * 1e12, caps["fall_capacitance"] * 1e12
        levels = tuple(result.get("levels", {}).get(pin, (0, result["vdd"])))
        lines += [f"    pin ({pin}) {{", '      direction : "input";']
        if levels in (groups or {}):
            lines += [f"      input_voltage : {groups[levels]};"]
        lines += [f"      max_transition : {fmt(slews[-1])};", f"      capacitance : {fmt((rise + fall) / 2)};",
                  f"      rise_capacitance : {fmt(rise)};", f"      fall_capacitance : {fmt(fall)};", "    }"]
    lines += ["  }"]
    return lines


def write(name, corner, results, areas, source):
    comment = f"bltol cells at {corner.name}: {corner.process}, {fmt(corner.vdd)} V, {fmt(corner.temp)} C"
    head = [f"/* Generated by {GENERATOR} from ngspice runs on {source}; do not edit. */"]
    groups = input_voltages(results)
    lines = head + corner_header(name, corner, comment) + input_voltage_lines(groups) + templates([r for r in results if r["arcs"]])
    for result in results:
        lines += cell_lines(result, areas[result["cell"]], groups)
    lines += ["}", ""]
    return "\n".join(lines)
