from .. import variants
from .common import ReportError, names, shown, table

VARIANT_RATES = ("rate_tt", "rate_ss_125", "rate_ss_-40")


def variant_section(path=variants.TABLE):
    found = variants.read_table(path)
    lines = ["## Rival variants", "",
             "Before the study compares the receivers, each rival was searched on its schematic for a variant that its "
             "topology allows to be faster without leaving the stress window. Each variant is a set of device edits to "
             f"the committed schematic, run through the project's own rate and stress benches (`{variants.GENERATOR}`, "
             "one `signoff sim --schematic` run for each, the command in "
             f"{shown(variants.TABLE)}). Rates are in MHz, the worst pair is over both corners and three temperatures, "
             "and the distortion is signed at 500 MHz. The chosen variant of each is the committed cell; it was then drawn, "
             "extracted and judged again by sign-off (tables above).", ""]
    for cell, entries in found.items():
        others = cell in variants.BUT
        header = ("variant", "netlist change", "tt", "ss 125 C", "ss -40 C", "worst pair (V)", "where",
                  *(("worst pair but " + variants.BUT[cell].upper() + " (V)", "where") if others else ()),
                  "distortion tt", "distortion ss")
        body = []
        for entry in entries:
            body.append((entry["variant"], entry["about"], *(number(entry[key], "{:.0f}") for key in VARIANT_RATES),
                         number(entry["worst_pair_v"], "{:.3f}"), entry["where"],
                         *((number(entry["others_worst_v"], "{:.3f}"), entry["others_where"]) if others else ()),
                         number(entry["dcd_tt"], "{:+.1f}%"), number(entry["dcd_ss"], "{:+.1f}%")))
        lines += [f"### {cell}", ""]
        lines += table(header, body)
        lines += [chosen_sentence(cell, entries), ""]
    return lines


def number(text, form):
    return form.format(float(text)) if text else ""


def chosen_sentence(cell, entries):
    """How the committed cell's variant compares with the cell before the search, on the schematic."""
    found = {entry["variant"]: entry for entry in entries}
    if "chosen" not in found or "previous" not in found:
        raise ReportError(f"the variant table of {cell} lacks its chosen or its previous row")
    chosen, previous = found["chosen"], found["previous"]
    faster = [column for key, column in zip(VARIANT_RATES, ("tt", "ss 125 C", "ss -40 C")) if float(chosen[key]) > float(previous[key])]
    rates = ", ".join(f"{float(chosen[key]):.0f} against {float(previous[key]):.0f}" for key in VARIANT_RATES)
    pair = "others_worst_v" if cell in variants.BUT else "worst_pair_v"
    whose = f"every device but {variants.BUT[cell].upper()}" if cell in variants.BUT else "every device"
    if not faster:
        return (f"No variant of {cell} was taken: the committed cell is the one before the search ({rates} MHz at tt, "
                "ss 125 C and ss -40 C).")
    return (f"The committed {cell} is faster than the cell before the search at {names(faster)} on the schematic "
            f"({rates} MHz at tt, ss 125 C and ss -40 C), and its worst pair over {whose} is "
            f"{float(chosen[pair]):.3f} V against {float(previous[pair]):.3f} V.")
