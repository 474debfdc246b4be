import json
import os
import pathlib
import tomllib

import numpy as np

from ..characterise import core, liberty
from ..configuration import LIMITS, ROOT, SetupError, corners_of
from ..receivers import kitrate
from ..receivers.results import SIGNED_DCD, ResultError, read_spec_report
from ..receivers.results import read_values as result_values

KIT_FOLDER = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
THRESHOLDS = [f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper")
              for edge in ("rise", "fall")] + ["slew_derate_from_library"]
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY = ("rise_power", "fall_power")
RAILS = {"VDD": "power", "VSS": "ground"}
SPEC = ROOT / "build" / "signoff" / "bltol" / "spec"
KIT_RATES = kitrate.FOLDER / kitrate.RESULTS


class DatasheetError(ValueError):
    pass


# SOURCES
class Sources:
    """Our Liberty, the make kit tables, the kit's Liberty and the limits file, each read once."""

    def __init__(self, lib_folder=ROOT / "lib", results=ROOT / "build" / "char", pdk_root=None, limits=LIMITS):
        self.lib_folder, self.results = pathlib.Path(lib_folder), pathlib.Path(results)
        self.pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        self.limits_path = pathlib.Path(limits)
        self.cache = {}
        try:
            self.corners = corners_of(self.limits(), limits)
        except SetupError as error:
            raise DatasheetError(str(error)) from error

    def limits(self):
        if "limits" not in self.cache:
            self.cache["limits"] = read_limits(self.limits_path)
        return self.cache["limits"]

    def ours(self, corner):
        key = ("ours", corner)
        if key not in self.cache:
            self.cache[key] = liberty.read(self.lib_folder / f"bltol_{corner}.lib")
        return self.cache[key]

    def kit(self, corner):
        key = ("kit", corner)
        if key in self.cache:
            return self.cache[key]
        if not self.pdk_root:
            raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
        if corner not in KIT_LIBERTY:
            raise DatasheetError(f"no kit Liberty is named for corner {corner}")
        library = liberty.read(pathlib.Path(self.pdk_root) / KIT_FOLDER / KIT_LIBERTY[corner])
        expected = self.corners[corner]
        found = (library.number("nom_voltage"), library.number("nom_temperature"))
        if found != (expected.vdd, expected.temp):
            raise DatasheetError(f"{KIT_LIBERTY[corner]} is at {found[0]:g} V and {found[1]:g} C, "
                                 f"corner {corner} at {expected.vdd:g} V and {expected.temp:g} C")
        ours = self.ours(corner)
        for name in THRESHOLDS:
            if ours.number(name) != library.number(name):
                raise DatasheetError(f"{name} is {ours.number(name):g} in our Liberty and "
                                     f"{library.number(name):g} in {KIT_LIBERTY[corner]}")
        self.cache[key] = library
        return library

    def kit_result(self, corner, cell, suffix=""):
        return self.result(corner, cell, suffix, "make kit")

    def result(self, corner, cell, suffix="", maker="make lib"):
        """The characteriser's tables of a cell at a corner, as the named run wrote them."""
        try:
            result = core.load(self.results, corner, cell, suffix)
        except core.CharacteriseError as error:
            raise DatasheetError(f"{error}; {maker} writes it") from error
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{self.results / corner / cell}.json is not readable JSON: {error}") from error
        path = self.results / corner / f"{cell}{suffix}.json"
        if not isinstance(result, dict) or (result.get("cell"), result.get("corner")) != (cell, corner):
            raise DatasheetError(f"{path} does not hold the tables of {cell} at {corner}")
        return result


class ReceiverSources(Sources):
    """The Sources of a logic cell's page, and the sign-off's bench figures and the kit-rate run."""

    def __init__(self, lib_folder=ROOT / "lib", results=ROOT / "build" / "char", spec=SPEC, kit_rates=KIT_RATES,
                 pdk_root=None, limits=LIMITS):
        super().__init__(lib_folder, results, pdk_root, limits)
        self.spec, self.kit_rates_path = pathlib.Path(spec), pathlib.Path(kit_rates)

    def values(self):
        if "values" not in self.cache:
            self.cache["values"] = read_values(self.spec / "values.csv")
        return self.cache["values"]

    def report(self):
        if "report" not in self.cache:
            self.cache["report"] = read_report(self.spec.parent / "report.json")
        return self.cache["report"]

    def kit_rates(self):
        if "kit_rates" not in self.cache:
            self.cache["kit_rates"] = read_kit_rates(self.kit_rates_path)
        return self.cache["kit_rates"]


# READERS
def read_limits(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the limits file {path} ({error})") from error


def read_values(path):
    """The rows of a values.csv that signoff wrote, with the value as a number."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}; signoff run signoff/bltol.toml writes it")
    try:
        rows = result_values(path)
    except ResultError as error:
        raise DatasheetError(str(error)) from error
    return {"path": path, "rows": rows}


def read_report(path):
    """{item name: (status, text)} of the spec check, and the figures, from signoff's report.json."""
    try:
        items, figures = read_spec_report(path)
    except ResultError as error:
        raise DatasheetError(str(error)) from error
    return {"path": pathlib.Path(path), "items": items, "figures": figures}


def read_kit_rates(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no kit-rate results at {path}; python -m {kitrate.GENERATOR} writes them")
    try:
        data = json.loads(path.read_text())
        results, command, used = data["results"], data["command"], data["definition"]
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not readable JSON: {error}") from error
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} has no results, command and definition ({error!r})") from error
    if used != kitrate.definition():
        wanted = kitrate.definition()
        changed = sorted(key for key in set(used) | set(wanted) if used.get(key) != wanted.get(key))
        raise DatasheetError(f"{path} was run with another rate bench ({', '.join(changed)} differ); run "
                             f"python -m {kitrate.GENERATOR} again")
    found = {}
    try:
        for result in results:
            found[(result["cell"], result["corner"], float(result["temp"]))] = result
            for key in ("rate_mhz", "rate_fail_mhz", "dcd_pct", SIGNED_DCD):
                float(result[key])
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: a result lacks a cell, corner, temperature or figure ({error!r})") from error
    for (cell, corner, temp), result in found.items():
        signed, magnitude = float(result[SIGNED_DCD]), float(result["dcd_pct"])
        if abs(abs(signed) - magnitude) > 1e-6 * max(1.0, magnitude):
            raise DatasheetError(f"{path}: {cell} at {corner} and {temp:g} C has {SIGNED_DCD} {signed:g}, whose "
                                 f"magnitude is not its dcd_pct {magnitude:g}")
    return {"path": path, "command": command, "results": found}


# TABLES
def table_group(kind, slews, loads, values):
    """A Liberty table group built from arrays, so liberty.lookup interpolates our JSON tables as it does the kit's."""
    group = liberty.Group(kind, [])
    group.complex = {"index_1": [[" ".join(f"{v:.17g}" for v in slews)]],
                     "index_2": [[" ".join(f"{v:.17g}" for v in loads)]],
                     "values": [[" ".join(f"{v:.17g}" for v in row) for row in values]]}
    return group


def liberty_tables(library, cell_name):
    cell = liberty.cell(library, cell_name)
    outputs = [pin for pin in cell.all("pin") if pin.attributes.get("direction", "").strip('"') == "output"]
    if len(outputs) != 1:
        raise DatasheetError(f"{cell_name} has {len(outputs)} outputs; the datasheet reads cells with one")
    timings, powers = outputs[0].all("timing"), outputs[0].all("internal_power")
    if len(timings) != 1 or len(powers) != 1:
        raise DatasheetError(f"{cell_name} has {len(timings)} timing and {len(powers)} internal_power groups, "
                             "not one each")
    groups = {kind: timings[0].first(kind) for kind in TIMING} | {kind: powers[0].first(kind) for kind in ENERGY}
    for kind, group in groups.items():
        if group is None:
            raise DatasheetError(f"{cell_name} has no {kind} table")
    return groups


def json_tables(result):
    where = f"the make kit tables of {result['cell']} at {result['corner']}"
    if len(result.get("arcs", [])) != 1:
        raise DatasheetError(f"{where} hold {len(result.get('arcs', []))} arcs, not one")
    scales = {kind: 1e9 for kind in TIMING} | {kind: 1e12 for kind in ENERGY}  # s to ns, J to pJ
    try:
        return {kind: table_group(kind, np.asarray(result["slews_ns"], float), np.asarray(result["loads_pf"], float),
                                  np.asarray(result["arcs"][0][kind], float) * scale) for kind, scale in scales.items()}
    except KeyError as error:
        raise DatasheetError(f"{where} have no {error}") from error
    except (TypeError, ValueError) as error:
        raise DatasheetError(f"{where} hold a value that is no number: {error}") from error


def at_point(tables, point):
    return {kind: liberty.lookup(group, point["slew_ns"], point["load_pf"]) for kind, group in tables.items()}


def over_load(group, slew):
    _, loads, _ = liberty.table(group)
    return [(float(load), liberty.lookup(group, slew, load)) for load in loads]


# CELLS AND PINS
def our_cell(sources, corner, name):
    library = sources.ours(corner)
    try:
        return liberty.cell(library, name)
    except liberty.LibertyError:
        path = sources.lib_folder / f"bltol_{corner}.lib"
        raise DatasheetError(f"{path} holds no cell {name}; make lib writes it") from None


def pin_group(cell_group, name, corner, pin):
    found = cell_group.first("pin", pin)
    if found is None:
        raise DatasheetError(f"bltol_{corner}.lib has no pin {pin} on {name}")
    return found


def input_pin(cell_group, name):
    inputs = [pin for pin in cell_group.all("pin") if pin.attributes.get("direction", "").strip('"') == "input"]
    if len(inputs) != 1:
        raise DatasheetError(f"{name} has {len(inputs)} input pins in the Liberty, not one")
    return inputs[0]


def input_levels(library, pin, name):
    group_name = pin.attributes.get("input_voltage")
    if group_name is None:
        return None
    group = library.first("input_voltage", group_name)
    if group is None:
        raise DatasheetError(f"{name}: pin {pin.name} names input_voltage {group_name}, which the library lacks")
    return group.number("vil"), group.number("vih")
