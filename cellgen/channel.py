"""The single-row channel: y positions, routing levels and the li1 shapes that placement, routing and drawing share.

Lengths are in um from the cell's bottom edge. A rectangle is (x1, y1, x2, y2).
"""

import math

from attest_rows import kit

R = kit.RULES

# diffusion and the contact row
N_DIFF_BOTTOM = 0.235            # poly end caps keep poly spacing to the mirrored row below
P_DIFF_TOP = 2.485
ROW_Y = 1.16                     # poly licon centre
LICON_HALF = R["licon.size"] / 2
N_DIFF_TOP_MAX = ROW_Y - LICON_HALF - R["licon.poly_diff_space"]           # 0.885
P_DIFF_BOTTOM_MIN = ROW_Y + LICON_HALF + 0.235                             # licon.9 with psdm.5a
BAND = (ROW_Y - LICON_HALF - R["licon.poly_enc_one"], ROW_Y + LICON_HALF + R["licon.poly_enc_one"])
NPC = (ROW_Y - LICON_HALF - R["npc.poly_licon_enc"], ROW_Y + LICON_HALF + R["npc.poly_licon_enc"])
PAD_HALF = LICON_HALF + R["licon.poly_enc"]                                # poly pad, 0.27 um wide

# diffusion contacts: one licon each, li1 enclosing it by 0.08 above and below.
# A signal contact keeps its li1 clear of the rail's li1, a rail contact runs into it.
N_SIGNAL_LICON = 0.335
N_RAIL_LICON = N_DIFF_BOTTOM + R["licon.diff_enc_one"]                    # 0.295
P_SIGNAL_LICON = 2.385                                                     # licon top
P_RAIL_LICON = P_DIFF_TOP - R["licon.diff_enc_one"]                        # 0.06 below the diffusion top

# li1 routing levels (wire centres). n and p run through the contacts, nt over the
# N diffusion above rail contacts, row along the poly contacts, pt and pm over the P diffusion.
LEVELS = {
    "n": N_SIGNAL_LICON + LICON_HALF,
    "nt": 0.80,
    "row": ROW_Y,
    "pt": 1.58,
    "pm": 1.88,
    "p": P_SIGNAL_LICON - LICON_HALF,
}
LEVEL_NAMES = tuple(LEVELS)

LI_HALF = R["li1.width"] / 2
LI_SPACE = R["li1.space"]
LI_ENC = R["li1.licon_enc_one"]
LI_SIDE = LI_HALF                  # li1 keeps half its spacing from the cell side
# a met1 via on li1 lands this far from the rails at the least
VIA_Y = (0.24 + R["met1.space"] + 0.115, 2.72 - 0.24 - R["met1.space"] - 0.115)


def rail_li1(width, height):
    half = kit.ROW["rail.li1_half"]
    return [("VGND", (0.0, -half, width, half)), ("VPWR", (0.0, height - half, width, height + half))]


def contact_li1(row, x, net, height):
    """li1 over a diffusion contact's licon, run into the rail for a rail contact."""
    if row == "n":
        if net == "VGND":
            return (x - LI_HALF, 0.0, x + LI_HALF, N_RAIL_LICON + 2 * LICON_HALF + LI_ENC)
        return (x - LI_HALF, N_SIGNAL_LICON - LI_ENC, x + LI_HALF, N_SIGNAL_LICON + 2 * LICON_HALF + LI_ENC)
    if net == "VPWR":
        return (x - LI_HALF, P_RAIL_LICON - 2 * LICON_HALF - LI_ENC, x + LI_HALF, height)
    return (x - LI_HALF, P_SIGNAL_LICON - 2 * LICON_HALF - LI_ENC, x + LI_HALF, P_SIGNAL_LICON + LI_ENC)


def contact_licon(row, x, net):
    if row == "n":
        bottom = N_RAIL_LICON if net == "VGND" else N_SIGNAL_LICON
        return (x - LICON_HALF, bottom, x + LICON_HALF, bottom + 2 * LICON_HALF)
    top = P_RAIL_LICON if net == "VPWR" else P_SIGNAL_LICON
    return (x - LICON_HALF, top - 2 * LICON_HALF, x + LICON_HALF, top)


def pad_licon(x):
    return (x - LICON_HALF, ROW_Y - LICON_HALF, x + LICON_HALF, ROW_Y + LICON_HALF)


def pad_li1(x, direction):
    """li1 over a poly licon, enclosing it by 0.08 up and down ("v") or left and right ("h")."""
    if direction == "v":
        return (x - LI_HALF, ROW_Y - LICON_HALF - LI_ENC, x + LI_HALF, ROW_Y + LICON_HALF + LI_ENC)
    return (x - LICON_HALF - LI_ENC, ROW_Y - LI_HALF, x + LICON_HALF + LI_ENC, ROW_Y + LI_HALF)


def wire(a, b):
    """li1 of a straight wire between two nodes (x, level), ends included."""
    (x1, l1), (x2, l2) = a, b
    y1, y2 = LEVELS[l1], LEVELS[l2]
    return (min(x1, x2) - LI_HALF, min(y1, y2) - LI_HALF, max(x1, x2) + LI_HALF, max(y1, y2) + LI_HALF)


def distance(a, b):
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def clear(rect, net, shapes, space=LI_SPACE):
    """True when rect keeps the spacing to every shape of another net."""
    return all(other == net or distance(rect, shape) >= space - 1e-6 for other, shape in shapes)


def encloses(outer, inner, margin=0.0):
    return (outer[0] <= inner[0] - margin + 1e-6 and outer[1] <= inner[1] - margin + 1e-6
            and outer[2] >= inner[2] + margin - 1e-6 and outer[3] >= inner[3] + margin - 1e-6)


def enclosed_one_way(licon, rects):
    """True when one rect covers the licon with 0.08 on two opposite sides (li.5)."""
    for rect in rects:
        if not encloses(rect, licon):
            continue
        if rect[0] <= licon[0] - LI_ENC + 1e-6 and rect[2] >= licon[2] + LI_ENC - 1e-6:
            return True
        if rect[1] <= licon[1] - LI_ENC + 1e-6 and rect[3] >= licon[3] + LI_ENC - 1e-6:
            return True
    return False


# met1 inside the cell: every node is a via pad (mcon enclosed 0.06 along the wire, 0.03 across)
M1_HALF = (LICON_HALF + 0.06, LICON_HALF + 0.03)
M1_SPACE = R["met1.space"]
M1_LEVELS = ("nt", "row", "pt", "pm")
RAIL_M1_HALF = kit.ROW["rail.met1_half"]


def rail_met1(width, height):
    return [("VGND", (0.0, -RAIL_M1_HALF, width, RAIL_M1_HALF)),
            ("VPWR", (0.0, height - RAIL_M1_HALF, width, height + RAIL_M1_HALF))]


def met1_wire(a, b):
    (x1, l1), (x2, l2) = a, b
    y1, y2 = LEVELS[l1], LEVELS[l2]
    return (min(x1, x2) - M1_HALF[0], min(y1, y2) - M1_HALF[1], max(x1, x2) + M1_HALF[0], max(y1, y2) + M1_HALF[1])


def mcon(x, level):
    y = LEVELS[level]
    return (x - LICON_HALF, y - LICON_HALF, x + LICON_HALF, y + LICON_HALF)
