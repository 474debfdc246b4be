import pathlib
import re

import gdstk

from ... import cells as drawn_cells
from ... import sim
from .. import chains
from .common import ReportError, schematic, table

MIM_FF_PER_UM2 = 1.5


def mim_plates(cell):
    """(w, l) in um of each cap_cmim, and the count of MOS devices, from the cell's schematic."""
    lines = schematic(cell).splitlines()
    plates = [(w, l) for _, _, w, l in chains.cap_sides(lines)]
    devices = sum(len(words) > 5 and bool(re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5])) for words in map(str.split, lines))
    return plates, devices


def area_section(cells):
    rows_area = []
    for cell in cells:
        plates, devices = mim_plates(cell)
        drawn = drawn_area(cell)
        area = sum(w * l for w, l in plates)
        rows_area.append((cell, devices, len(plates), f"{area:.0f}" if area >= 100 else f"{area:.2f}",
                          f"{area * MIM_FF_PER_UM2:.0f}" if area >= 100 else f"{area * MIM_FF_PER_UM2:.2f}",
                          f"{drawn:.2f}" if drawn else "not drawn"))
    kit = leveldown_area()
    rows_area.append(("sg13g2_LevelDown (the kit's)", "", "", "", "", f"{kit:.2f}"))
    lines = ["## Area", "",
             f"The schematics give each rival's MIM area (at the kit's {MIM_FF_PER_UM2:g} fF/um2, before spacing) and its "
             "count of transistors, and the generators give the drawn outline of each cell. rx3v_stk3_1 carries its divider "
             "and its capacitors inside the cell (design review, finding 15), so its drawn area is its area with the divider; "
             "its MIM lies over its devices and blocks Metal5 and TopMetal1 over the cell. The kit's sg13g2_LevelDown is "
             "given by the bounding box of its cell in the kit's sg13g2_io GDS.", ""]
    return lines + table(("cell", "transistors", "MIM capacitors", "MIM area (um2)", "MIM capacitance (fF)",
                          "drawn area (um2)"), rows_area)


def leveldown_area(pdk_root=None):
    """The area in um2 of the bounding box of sg13g2_LevelDown in the kit's sg13g2_io GDS."""
    path = pathlib.Path(pdk_root or sim.pdk_root()) / "ihp-sg13g2" / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"
    if not path.is_file():
        raise ReportError(f"no kit IO GDS at {path}")
    found = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == "sg13g2_LevelDown"]
    if len(found) != 1:
        raise ReportError(f"{path} holds no single sg13g2_LevelDown")
    (x0, y0), (x1, y1) = found[0].bounding_box()
    return (x1 - x0) * (y1 - y0)


def drawn_area(cell):
    """The drawn outline's area in um2, or None for a cell that the library does not draw yet."""
    if cell not in drawn_cells.CELLS:
        return None
    outline = drawn_cells.build(cell)
    return outline.width * outline.height
