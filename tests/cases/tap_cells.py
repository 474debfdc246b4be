import gdstk

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

HEIGHT = 3.78
NWELL_Y = 1.75
NWELL_TOP = 4.17
RAIL_HALF = 0.22
TIE_HALF = 0.15
PSD_HALF = 0.18
CONTACT = 0.16


def box(cell, x0, y0, x1, y1, layer):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie_cell(width, vss_contacts, vdd_contacts, name="tap_case"):
    """A one-row tie cell: a tie stripe under each rail, with contacts at the given left edges."""
    cell = gdstk.Cell(name)
    box(cell, 0, 0, width, HEIGHT, BOUNDARY)

    # rails
    box(cell, 0, -RAIL_HALF, width, RAIL_HALF, METAL1)
    box(cell, 0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF, METAL1)

    # wells and tie stripes
    box(cell, 0, NWELL_Y, width, NWELL_TOP, NWELL)
    box(cell, 0, -TIE_HALF, width, TIE_HALF, ACTIV)
    box(cell, 0, -PSD_HALF, width, PSD_HALF, PSD)
    box(cell, 0, HEIGHT - TIE_HALF, width, HEIGHT + TIE_HALF, ACTIV)

    # contacts
    for x in vss_contacts:
        box(cell, x, -CONTACT / 2, x + CONTACT, CONTACT / 2, CONT)
    for x in vdd_contacts:
        box(cell, x, HEIGHT - CONTACT / 2, x + CONTACT, HEIGHT + CONTACT / 2, CONT)
    return cell


def write(cells, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path
