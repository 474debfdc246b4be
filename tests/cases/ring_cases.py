import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)

TOP = "ring_case"
RING_W = 0.30
GATE_L = 0.13
RING_GAP = 0.005
PSD_OVER_ACTIV = 0.03
NWELL_OVER_ACTIV = 0.31

CLOSED = "closed"
GAP = "gap"
PSD_GAP = "psd_gap"
NONE = "none"


def box(cell, x0, y0, x1, y1, layer):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def frame(cell, x0, y0, x1, y1, width, layer, gap=0.0):
    box(cell, x0, y0, x1, y0 + width, layer)
    box(cell, x0, y0, x0 + width, y1, layer)
    box(cell, x1 - width, y0, x1, y1, layer)
    if gap:
        middle = round((x0 + x1) / 2, 3)
        box(cell, x0, y1 - width, middle, y1, layer)
        box(cell, middle + gap, y1 - width, x1, y1, layer)
    else:
        box(cell, x0, y1 - width, x1, y1, layer)


def nmos(cell, x, y):
    box(cell, x - 0.8, y - 0.4, x + 0.8, y + 0.4, ACTIV)
    box(cell, x - GATE_L / 2, y - 0.58, x + GATE_L / 2, y + 0.58, GATPOLY)


def pmos(cell, x, y):
    nmos(cell, x, y)
    box(cell, x - 1.1, y - 0.7, x + 1.1, y + 0.7, PSD)


# rings
def ptap_ring(cell, x0, y0, x1, y1, state):
    if state == NONE:
        return
    frame(cell, x0, y0, x1, y1, RING_W, ACTIV, RING_GAP if state == GAP else 0.0)
    grow = PSD_OVER_ACTIV
    frame(cell, x0 - grow, y0 - grow, x1 + grow, y1 + grow, RING_W + 2 * grow, PSD,
          RING_GAP if state == PSD_GAP else 0.0)


def ntap_ring(cell, x0, y0, x1, y1, state):
    if state == NONE:
        return
    frame(cell, x0, y0, x1, y1, RING_W, ACTIV, RING_GAP if state == GAP else 0.0)


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


# CASES
def guarded_pair(path, nmos_ring=CLOSED, pmos_ring=CLOSED, devices=True, nbulay=False,
                 activ_across=False):
    """An NMOS in a 4 um ptap1 ring, and above it a PMOS in a 4 um ntap1 ring in NWell."""
    cell = gdstk.Cell(TOP)
    ptap_ring(cell, 0.0, 0.0, 4.0, 4.0, nmos_ring)
    ntap_ring(cell, 0.0, 5.0, 4.0, 9.0, pmos_ring)
    box(cell, -NWELL_OVER_ACTIV, 5.0 - NWELL_OVER_ACTIV,
        4.0 + NWELL_OVER_ACTIV, 9.0 + NWELL_OVER_ACTIV, NWELL)
    if devices:
        nmos(cell, 2.0, 2.0)
        pmos(cell, 2.0, 7.0)
    if activ_across:
        box(cell, 2.0, 1.6, 4.5, 2.4, ACTIV)
    if nbulay:
        box(cell, 1.0, 1.0, 3.0, 3.0, NBULAY)
    return write(cell, path)


def isolated_nmos(path, ring=CLOSED, nbulay_inset=0.4):
    """An NMOS in a closed 4 um ptap1 ring over nBuLay, inside an NWell ring 1.05 um wide, as the kit's isolbox.

    ring GAP takes one side of the NWell ring away; nbulay_inset is the nBuLay's edge inside the ring's outline.
    """
    cell = gdstk.Cell(TOP)
    ptap_ring(cell, 0.0, 0.0, 4.0, 4.0, CLOSED)
    nmos(cell, 2.0, 2.0)
    outer, width = 1.7, 1.05
    if ring != NONE:
        x0, y0, x1, y1 = -outer, -outer, 4.0 + outer, 4.0 + outer
        box(cell, x0, y0, x1, y0 + width, NWELL)
        box(cell, x0, y0, x0 + width, y1, NWELL)
        box(cell, x1 - width, y0, x1, y1, NWELL)
        if ring != GAP:
            box(cell, x0, y1 - width, x1, y1, NWELL)
    edge = outer - nbulay_inset
    box(cell, -edge, -edge, 4.0 + edge, 4.0 + edge, NBULAY)
    return write(cell, path)


def wide_nmos_ring(path, side):
    """An NMOS in the middle of a square ptap1 ring of the given outer side."""
    cell = gdstk.Cell(TOP)
    ptap_ring(cell, 0.0, 0.0, side, side, CLOSED)
    nmos(cell, side / 2, side / 2)
    return write(cell, path)


def garbage(path):
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    return path
