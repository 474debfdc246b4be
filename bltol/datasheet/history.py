from ..characterise.setup import HISTORY_MARGIN
from .sources import DatasheetError
from .text import ps, table

EDGES = ("rise", "fall")


def hold_text(key, level):
    if key == "dc":
        return f"{level} from its DC state"
    return f"{level} for {key} ns"


def history_rows(sources, name, corners, liberty_delays):
    """One row per corner and output edge: the Liberty's delay at the datasheet point, and the slowest and fastest
    delay of make lib's hold scan there with the input's history before each."""
    rows = []
    for corner in corners:
        result = sources.result(corner, name)
        arcs = result.get("arcs") or []
        if len(arcs) != 1 or "history" not in arcs[0]:
            raise DatasheetError(f"make lib's tables of {name} at {corner} hold no hold scan of its one arc")
        arc = arcs[0]
        for edge in EDGES:
            found = arc["history"].get(edge)
            if not found or not found.get("delays_s"):
                raise DatasheetError(f"make lib's hold scan of {name} at {corner} holds no {edge} delays")
            delays = found["delays_s"]
            slowest, fastest = max(delays, key=delays.get), min(delays, key=delays.get)
            level = "low" if (edge == "rise") == (arc["sense"] == "positive_unate") else "high"
            rows.append({"corner": corner, "edge": edge, "liberty": liberty_delays[corner][f"cell_{edge}"],
                         "slowest": delays[slowest] * 1e9, "slowest_hold": hold_text(slowest, level),
                         "fastest": delays[fastest] * 1e9, "fastest_hold": hold_text(fastest, level),
                         "holds": result.get("holds_ns", [])})
    return rows


def history_section(found):
    rows = found["history"]
    point, pin = found["point"], found["input"]
    holds = ", ".join(f"{hold:g}" for hold in rows[0]["holds"])
    shown = [(row["corner"], row["edge"], ps(row["liberty"]), ps(row["slowest"]), row["slowest_hold"], ps(row["fastest"]),
              row["fastest_hold"], f"{(row['fastest'] / row['liberty'] - 1) * 100:+.1f}") for row in rows]
    return [f"## Delay and {pin}'s history", "",
            f"The inner nodes of a receiver settle over nanoseconds to microseconds after an edge of {pin}, so a delay "
            f"depends on how long {pin} rested at its level before. make lib ran each edge at "
            f"{point['slew_ns'] * 1000:g} ps and {point['load_pf'] * 1000:g} fF after {pin} rested at the level for "
            f"{holds} ns after an edge from the other level, and from the DC state. Each Liberty table entry is the "
            "slower of two histories: the one of a run from the DC state with the input low, and the scan's slowest "
            f"where that is slower by more than {HISTORY_MARGIN * 100:g}% at this point. The Liberty is therefore the "
            "figure for setup checks; for hold checks, scale each delay by the fastest one's distance from the Liberty, "
            "in the last column. The sign-off rows of this cell's rise and fall history judge the Liberty against a bench of its "
            "own at these holds.", "",
            *table(("corner", "output edge", "Liberty (ps)", "slowest (ps)", "slowest after", "fastest (ps)",
                    "fastest after", "fastest from the Liberty (%)"), shown), ""]
