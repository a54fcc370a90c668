"""SKY130 facts shared by the checker and the cell generator.

Every layer number, rule value and row-template coordinate lives here once.
Lengths are in um; GRID is the manufacturing grid.
"""

from dataclasses import dataclass

GRID = 0.005

# layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "areaid.sc": (81, 4),
    "pwell": (64, 44),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5.label": (72, 5),
    "met5.pin": (72, 16),
}

# the interconnect from li1 up, as (conductor, cut to the next conductor)
METALS = ("li1", "met1", "met2", "met3", "met4", "met5")
CUTS = {"li1": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}

# supply pins of the kit's cells and the LEF USE each must have
SUPPLIES = {
    "VPWR": "POWER", "VPB": "POWER", "KAPWR": "POWER", "LOWLVPWR": "POWER", "VPWRIN": "POWER",
    "VGND": "GROUND", "VNB": "GROUND",
}

# design rules the generator draws to (periphery rules of the kit)
RULES = {
    "poly.width": 0.15,
    "poly.space": 0.21,
    "poly.endcap": 0.13,          # poly past diff
    "poly.diff_space": 0.075,
    "diff.space": 0.27,
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enc": 0.04,
    "licon.diff_enc_one": 0.06,
    "licon.gate_space": 0.055,    # diff licon to gate poly
    "licon.poly_enc": 0.05,
    "licon.poly_enc_one": 0.08,
    "licon.poly_diff_space": 0.19,  # poly licon to diff
    "npc.poly_licon_enc": 0.10,
    "npc.space": 0.27,
    "li1.width": 0.17,
    "li1.space": 0.17,
    "li1.licon_enc_one": 0.08,
    "li1.min_area": 0.0561,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.mcon_enc": 0.03,
    "met1.mcon_enc_one": 0.06,
    "met1.min_area": 0.083,
    "nwell.pdiff_enc": 0.18,
    "nwell.ndiff_space": 0.34,
    "implant.diff_enc": 0.125,
}


@dataclass(frozen=True)
class Site:
    name: str
    width: float
    height: float


SITE = Site("unithd", 0.46, 2.72)
SITE_DOUBLE = Site("unithddbl", 0.46, 5.44)

# single-height row template, y in um from the cell's bottom edge
ROW = {
    "rail.met1_half": 0.24,       # met1 rails 0.48 wide, centred on y = 0 and y = height
    "rail.li1_half": 0.085,       # li1 under each rail
    "nwell.y": (1.305, 2.91),
    "nwell.x_ext": 0.19,          # nwell runs this far past both sides
    "hvtp.y": (1.25, 2.72),
    "nsdm.y": (-0.19, 1.015),
    "psdm.y": (1.355, 2.91),
    "diff.side_space": 0.135,     # half the diffusion spacing, from each side
}

# met1 routing tracks of the sky130hd platform (make_tracks.tcl)
MET1_PITCH = 0.34
MET1_OFFSET = 0.17

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
MIN_WIDTH = {NFET: 0.42, PFET: 0.42}


def snap(value):
    """Round a length to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
