import json
import math
import os
import sys

# DECK FILES
# Relative to $PDK_ROOT, as get_drc_values in ihp-sg13g2.drc finds them.
DECK_DIR = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")
DEFAULT_FILE = os.path.join("rule_decks", "sg13g2_tech_default.json")
TECH_FILE = os.path.join("..", "..", "python", "sg13g2_pycell_lib",
                         "sg13g2_tech_mod.json")

# Values are on the 5 nm grid, so any difference above this is a real one.
TOLERANCE = 1e-6

# RULE KINDS
# Latch-up rules bound the distance to a tie from above.
MAXIMUM = {"LU_a", "LU_b", "LU_c", "LU_d"}
# A grid other than the kit's is wrong in either direction.
EXACT = {"grid"}


class DeckError(Exception):
    pass


def deck_paths(pdk_root=None):
    """The deck's default and tech rule files under pdk_root or $PDK_ROOT."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise DeckError(
                "PDK_ROOT is not set: it must name the directory that holds "
                "ihp-sg13g2, so the kit's DRC rule files can be found")
    deck_dir = os.path.join(pdk_root, DECK_DIR)
    # Normalise like Ruby's File.expand_path, without resolving links.
    return (os.path.abspath(os.path.join(deck_dir, DEFAULT_FILE)),
            os.path.abspath(os.path.join(deck_dir, TECH_FILE)))


def _reject_constant(name):
    raise ValueError(f"{name} is not valid JSON")


def read_rules(path):
    """The "drc_rules" object of one rule file."""
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read DRC rule file {path}: {error}") from error
    # Reject NaN and Infinity, which Ruby's JSON.parse refuses too.
    try:
        data = json.loads(text, parse_constant=_reject_constant)
    except ValueError as error:
        raise DeckError(f"DRC rule file {path} is not valid JSON: {error}") from error
    if not isinstance(data, dict) or "drc_rules" not in data:
        raise DeckError(f'DRC rule file {path} has no "drc_rules" object')
    rules = data["drc_rules"]
    if not isinstance(rules, dict):
        raise DeckError(f'"drc_rules" in DRC rule file {path} is not an object')
    return rules


def deck_rules(default_path=None, tech_path=None):
    """The rule values the kit's DRC deck uses, merged as the deck merges them.

    Paths not given are taken from $PDK_ROOT. Values are left as read; use
    number() to get one as a number.
    """
    if default_path is None or tech_path is None:
        kit_default, kit_tech = deck_paths()
        default_path = default_path or kit_default
        tech_path = tech_path or kit_tech
    tech = {}
    # Skip the tech file when it is the default file, as the deck does.
    if os.path.abspath(tech_path) != os.path.abspath(default_path):
        tech = read_rules(tech_path)
    default = read_rules(default_path)
    # tech_rules.merge(default_rules): the default file wins
    merged = dict(tech)
    merged.update(default)
    return merged


def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def number(deck, name):
    """A deck rule's value as a number."""
    value = deck[name]
    if not _is_number(value):
        raise DeckError(
            f"rule {name} in the kit's DRC deck is {value!r}, not a number")
    return value


def check(table, deck, wide=None):
    """Plain-English problems of a rule table and its wide rules against a deck."""
    wide = wide or {}
    problems = []
    if not table:
        problems.append("the rule table is empty, so nothing was checked")

    # kit rules
    for name, value in table.items():
        if name not in deck:
            problems.append(f"{name} is in the rule table but not in the kit's deck")
            continue
        kit = number(deck, name)
        if not _is_number(value):
            problems.append(f"{name} is {value!r} in the rule table, not a number")
        elif name in EXACT:
            if abs(value - kit) > TOLERANCE:
                problems.append(f"{name} is {value:g} um in the rule table, "
                                f"not the kit's deck value of {kit:g} um")
        elif name in MAXIMUM:
            if value > kit + TOLERANCE:
                problems.append(f"{name} is {value:g} um in the rule table, above "
                                f"the kit's deck maximum of {kit:g} um")
        elif value < kit - TOLERANCE:
            problems.append(f"{name} is {value:g} um in the rule table, below "
                            f"the kit's deck value of {kit:g} um")

    # wide rules
    for name, entry in wide.items():
        if not (isinstance(entry, tuple) and len(entry) == 2):
            problems.append(f"wide rule {name} is {entry!r}, not (base rule, margin)")
            continue
        base, margin = entry
        if base not in deck:
            problems.append(f"wide rule {name} widens {base}, which the kit's deck lacks")
        else:
            number(deck, base)
        if base not in table:
            problems.append(f"wide rule {name} widens {base}, which the rule table lacks")
        if not _is_number(margin) or margin <= 0:
            problems.append(f"wide rule {name} has margin {margin!r}, not a positive number")
    return problems


def main():
    from bltol import rules

    try:
        deck = deck_rules()
        problems = check(rules.KIT, deck, rules.WIDE)
    except DeckError as error:
        print(f"rule table: cannot check against the kit's deck: {error}",
              file=sys.stderr)
        return 2
    if problems:
        print("rule table disagrees with the kit's deck:", file=sys.stderr)
        for problem in problems:
            print(f"  {problem}", file=sys.stderr)
        return 1
    count = len(rules.KIT) + len(rules.WIDE)
    print(f"rule table: {count} entries agree with the kit's deck")
    return 0


if __name__ == "__main__":
    sys.exit(main())
