# KIT RULES
# Names and values as the kit's DRC deck reads them from its rule JSON files.
KIT = {
    "grid": 0.005,
    # active
    "Act_a": 0.15,
    "Act_b": 0.21,
    "Act_c": 0.23,
    "Act_d": 0.122,
    "Act_e": 0.15,
    # poly
    "Gat_a1": 0.13,
    "Gat_a2": 0.13,
    "Gat_b": 0.18,
    "Gat_c": 0.18,
    "Gat_d": 0.07,
    "Gat_e": 0.09,
    "Gat_a3": 0.45,
    "Gat_a4": 0.40,
    "Gat_b1": 0.25,
    # thick gate oxide
    "TGO_a": 0.27,
    "TGO_b": 0.27,
    "TGO_c": 0.34,
    "TGO_d": 0.34,
    "TGO_e": 0.86,
    "TGO_f": 0.86,
    # p+ implant
    "pSD_a": 0.31,
    "pSD_b": 0.31,
    "pSD_c": 0.18,
    "pSD_c1": 0.03,
    "pSD_d": 0.18,
    "pSD_d1": 0.03,
    "pSD_i": 0.30,
    "pSD_j": 0.30,
    "pSD_k": 0.25,
    "pSD_i1": 0.40,
    "pSD_j1": 0.40,
    # n-well
    "NW_a": 0.62,
    "NW_b": 0.62,
    "NW_c": 0.31,
    "NW_d": 0.31,
    "NW_e": 0.24,
    "NW_f": 0.24,
    "NW_c1": 0.62,
    "NW_d1": 0.62,
    # contact
    "Cnt_a": 0.16,
    "Cnt_b": 0.18,
    "Cnt_c": 0.07,
    "Cnt_d": 0.07,
    "Cnt_e": 0.14,
    "Cnt_f": 0.11,
    "Cnt_g1": 0.09,
    "Cnt_g2": 0.09,
    # metal 1 and via 1
    "M1_a": 0.16,
    "M1_b": 0.18,
    "M1_c": 0.0,
    "M1_c1": 0.05,
    "M1_d": 0.09,
    "M1_e": 0.22,
    "V1_a": 0.19,
    "V1_b": 0.22,
    "V1_c": 0.01,
    "V1_c1": 0.05,
    # metal 2 and up
    "Mn_a": 0.20,
    "Mn_b": 0.21,
    "Mn_c": 0.005,
    "Mn_d": 0.144,
    "Mn_e": 0.24,
    "Vn_a": 0.19,
    "Vn_b": 0.22,
    "Vn_c": 0.005,
    "Vn_c1": 0.05,
    # top via, top metal and MIM
    "TV1_a": 0.42,
    "TV1_b": 0.42,
    "TV1_c": 0.10,
    "TV1_d": 0.42,
    "TM1_a": 1.64,
    "TM1_b": 1.64,
    "Mim_a": 1.14,
    "Mim_b": 0.60,
    "Mim_c": 0.60,
    "Mim_d": 0.36,
    "Mim_e": 0.60,
    "Mim_f": 1.30,
    "Mn_f": 0.60,  # Metal2 to Metal5 beside a line wider than 10 um over more than 10 um
    # nBuLay and the isolated NMOS
    "NBL_a": 1.0,
    "NBL_b": 1.5,
    "NBL_c": 3.2,
    "NBL_d": 2.2,
    "NBL_e": 1.0,
    "NBL_f": 0.5,
    "nmosi_b": 1.24,
    "nmosi_c": 0.39,
    "nmosi_d": 0.62,
    # latch-up
    "LU_a": 20.0,
    "LU_b": 20.0,
}

# WIDE-SPACED RULES
# Each is (kit rule that it widens, margin). Diffusion spacing inside a cell is
# the kit's minimum plus the margin. Where an implant rule needs more than this,
# the implant rule governs (see device_to_ring below).
MARGIN = 0.10
WIDE = {
    "Act_b_wide": ("Act_b", MARGIN),
}

# ROW TEMPLATE
# CoreSite and rails of sg13g2_stdcell, and the block's routing grid.
ROW = {
    "site_w": 0.48,
    "site_h": 3.78,
    "rail_w": 0.44,
    "track_x": 0.48,
    "track_y": 0.42,
    "track_x0": 0.24,  # first vertical track, at the middle of the first site
    "nwell_y": 1.75,  # n-well bottom edge of sg13g2_stdcell cells
    "tie_w": 0.30,  # rail tie stripe, as in sg13g2_stdcell
}

# EDGE CLEARANCES
# Kit cells place N+ Activ 0.11 um and Metal1 0.105 um from their edge, and
# let pSD reach 0.16 um past it. A ring side keeps clear of all three.
EDGE = {
    "kit_activ": 0.11,
    "kit_metal1": 0.105,
    "kit_psd": 0.16,
    "kit_psd_y": 1.76,  # lowest pSD edge near a side, above the VSS rail
    "tie_psd": 0.07,  # pSD of the rail tie past the cell side, as in sg13g2_stdcell
}


# GENERATED nBuLay
# The kit's deck makes nBuLay under every NWell that survives a shrink by this
# much (nwell_drw.sized(-1.495.um) in ihp-sg13g2.drc; the maximal deck shrinks by
# 1.5). A cell's n-well stays below twice this height, so that it never makes
# nBuLay of its own and only joins the band that its row shares with the next;
# a taller well next to a short one in the next row leaves NBL.b notches.
NBULAY_GEN_SHRINK = 1.495


def well_floor():
    """Lowest bottom edge of an n-well that reaches the cell's top edge well, below which it makes its own nBuLay."""
    top = ROW["site_h"] + ROW["tie_w"] / 2 + KIT["NW_e"]
    return snap(top - 2 * NBULAY_GEN_SHRINK + KIT["grid"])


def rule(name):
    """A kit rule, or a wide-spaced rule as its kit value plus the margin."""
    if name in KIT:
        return KIT[name]
    if name in WIDE:
        base, margin = WIDE[name]
        return snap(KIT[base] + margin)
    if name in ROW:
        return ROW[name]
    raise KeyError(f"no rule {name!r} in the rule table")


def snap(value):
    """Round up to the kit's manufacturing grid."""
    grid = KIT["grid"]
    steps = round(value / grid, 6)
    return round(-(-steps // 1) * grid, 6)


# DERIVED
def contact_pad():
    """Side of an Activ or GatPoly square that holds one contact."""
    return snap(KIT["Cnt_a"] + 2 * KIT["Cnt_c"])


def device_to_ring():
    """Least Activ space from a device to the ring that guards it.

    For an NMOS in a ptap1 ring this is set by pSD around the ring (pSD_c1)
    and pSD clear of the gate (pSD_j); for a PMOS in an ntap1 ring by pSD
    around the gate (pSD_i) and clear of N+ Activ in the well (pSD_d1).
    The wide-spaced Activ rule applies when it is the larger.
    """
    return snap(max(rule("Act_b_wide"),
                    KIT["pSD_c1"] + KIT["pSD_j"],
                    KIT["pSD_i"] + KIT["pSD_d1"]))


def edge_activ():
    """Least distance from the cell edge to Activ of an ntap1 ring side."""
    return snap(max(KIT["Act_b"] - EDGE["kit_activ"],
                    KIT["pSD_d"] + KIT["pSD_c1"] - EDGE["kit_activ"],
                    EDGE["kit_psd"] + KIT["pSD_d1"]))


def edge_ptap_activ(top):
    """Least distance from the cell edge to Activ of a ptap1 ring whose top is at y = top.

    The ring's pSD keeps pSD_b from a kit neighbour's PMOS pSD, which starts
    at kit_psd_y and reaches kit_psd past the side.
    """
    rise = EDGE["kit_psd_y"] - (top + KIT["pSD_c1"])
    if rise >= KIT["pSD_b"]:
        across = 0.0
    else:
        across = (KIT["pSD_b"] ** 2 - max(rise, 0.0) ** 2) ** 0.5
    return snap(max(edge_activ(), EDGE["kit_psd"] + across + KIT["pSD_c1"]))
