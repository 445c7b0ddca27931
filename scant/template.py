"""Row template."""

# Every length is in nm, so that sums and comparisons stay exact. The derivation of each
# number from the kit's rules is kept in tests/test_template.py.

# kit rules used by the template
RULE = {
    "poly.1a": 150,      # poly width, the gate length
    "poly.2": 210,       # poly spacing
    "poly.4": 75,        # poly on field to diffusion
    "poly.7": 250,       # diffusion past a gate
    "poly.8": 130,       # poly end cap past diffusion
    "licon.1": 170,      # licon size
    "licon.2": 170,      # licon spacing
    "licon.5": 40,       # diffusion around a diffusion licon
    "licon.5c": 60,      # the same on two opposite sides
    "licon.7": 120,      # tap around a tap licon on two opposite sides
    "licon.8": 50,       # poly around a poly licon
    "licon.8a": 80,      # the same on two opposite sides
    "licon.9": 110,      # poly licon to psdm
    "licon.11": 55,      # diffusion licon to gate
    "licon.11a": 50,     # the same inside areaid.sc
    "licon.14": 190,     # poly licon to diffusion
    "licon.15": 100,     # npc around a poly licon
    "n/psdm.5a": 125,    # implant around diffusion and tap
    "nsdm.1": 380,       # implant width
    "npc.2": 270,        # npc spacing, unless merged
    "li.1": 170,         # li1 width
    "li.3": 170,         # li1 spacing
    "li.5": 80,          # li1 around licon on two opposite sides
    "difftap.2": 360,    # gate width inside areaid.sc
    "difftap.3": 270,    # diffusion and tap spacing
    "difftap.8": 180,    # nwell around pdiff
    "difftap.9": 340,    # nwell to ndiff
    "difftap.11": 130,   # nwell to ptap
    "nwell.1": 840,      # nwell width
    "hvtp.3": 180,       # hvtp around a pfet gate
    "ct.1": 170,         # mcon size
    "m1.1": 140,         # met1 width
    "m1.2": 140,         # met1 spacing
    "m1.5": 60,          # met1 around mcon on two opposite sides
}

# narrowest widths that the kit's device models bin
# The combined models bin nfet_01v8 from 0.42 um, so ngspice refuses the 0.36 um that areaid.sc would allow.
MODEL_MIN = {"sky130_fd_pr__nfet_01v8": 420, "sky130_fd_pr__pfet_01v8_hvt": 420}

# row and site
PITCH = 340
TRACKS = 7
ROW = TRACKS * PITCH
SITE_WIDTH = 460
SITE = "unit7t"
COLUMN = SITE_WIDTH // 2  # pin points lie on site centres
FREE_TRACKS = [PITCH // 2 + PITCH * j for j in range(1, 6)]  # met1 tracks clear of the rails

# rails
RAIL = 340
LI_RAIL = RULE["li.1"]
MCON = RULE["ct.1"]

# diffusion rows
EDGE = RULE["poly.8"] + RULE["poly.2"] // 2  # diffusion to the top and bottom row edges
N_BOTTOM = EDGE
P_TOP = ROW - EDGE
SIDE = RULE["difftap.3"] // 2  # diffusion to the side edges
END = RULE["licon.1"] // 2 + RULE["licon.5"]  # end diffusion past its contact column

# gate-contact band
BAND_LICON = (875, 1045)
BAND_POLY = (BAND_LICON[0] - RULE["licon.8a"], BAND_LICON[1] + RULE["licon.8a"])
BAND_PAD_HALF = RULE["licon.1"] // 2 + RULE["licon.8"]

# the li1 pad reaches down to hold the router's mcon square on the track y = 0.85 um
BAND_LI = (FREE_TRACKS[1] - RULE["ct.1"] // 2, BAND_LICON[1] + RULE["li.5"])

# wells and implants
NWELL_BOTTOM = 1100
NWELL_OVER = 190
IMPLANT = BAND_LICON[1] + RULE["licon.9"]
IMPLANT_BAND = RULE["nsdm.1"]  # a tap cell's band of the row's own implant along each row edge

# finger limits
N_MIN = max(RULE["difftap.2"], MODEL_MIN["sky130_fd_pr__nfet_01v8"])
N_MAX = BAND_LICON[0] - RULE["licon.14"] - N_BOTTOM
P_MIN = MODEL_MIN["sky130_fd_pr__pfet_01v8_hvt"]
P_MAX = P_TOP - max(NWELL_BOTTOM + RULE["difftap.8"], BAND_LICON[1] + RULE["licon.9"] + RULE["n/psdm.5a"])
HVTP_BOTTOM = P_TOP - P_MAX - RULE["hvtp.3"]
GRID = 5
SIZE_GRID = 10  # sizes file grid

# diffusion contacts along a finger
N_CONTACT_START = LI_RAIL // 2 + RULE["li.3"] + RULE["li.5"]  # lowest N licon bottom
P_CONTACT_START = ROW - N_CONTACT_START  # highest P licon top
CONTACT_ENCLOSURE = RULE["licon.5c"]
GATE_LENGTH = RULE["poly.1a"]

# least pitches of the columns inside areaid.sc, centre to centre
CONTACT_TO_GATE = RULE["licon.1"] // 2 + RULE["licon.11a"] + GATE_LENGTH // 2
CONTACTED_PITCH = 2 * CONTACT_TO_GATE  # contacted columns either side of one gate
GATE_PITCH = RULE["poly.2"] + GATE_LENGTH  # gates either side of an uncontacted node
ISLAND_PITCH = 2 * END + RULE["difftap.3"]  # last contact of one island to the first of the next
FIRST_CONTACT = SIDE + END  # first contact to the cell side

# li1 keeps half of li.3 to the side, so that a mirrored neighbour's li1 keeps li.3
LI_SIDE = RULE["li.3"] // 2
# Magic merges the npc of pads inside a cell but not across a cell side, so a pad's npc keeps half of npc.2
NPC_SIDE = RULE["licon.15"] + RULE["npc.2"] // 2  # poly licon to the side
PAD_SIDE = RULE["licon.1"] // 2 + NPC_SIDE  # least x of a band pad's centre

# A net that crosses the band on li1 at the cell edge keeps li.3 to the pad on the first gate,
# which moves the first contact out.
EDGE_CROSSING_CONTACT = LI_SIDE + RULE["li.1"] + RULE["li.3"] + RULE["li.1"] // 2 - CONTACT_TO_GATE

# poly of different nets in the band, across both rows
PAD_PITCH = 2 * BAND_PAD_HALF + RULE["poly.2"]  # pad to pad
PAD_TO_GATE = BAND_PAD_HALF + RULE["poly.2"] + GATE_LENGTH // 2  # pad to other poly
BAND_GATE_PITCH = GATE_LENGTH + RULE["poly.2"]  # N and P gates that both reach the band


def site_columns(sites):
    """Site centres of a cell of the given width in sites, where pin points and rail mcons lie."""
    return [COLUMN + SITE_WIDTH * k for k in range(sites)]


def pin_points(sites):
    """Every legal pin point of a cell, as (x, y) in nm."""
    return [(x, y) for x in site_columns(sites) for y in FREE_TRACKS]


def finger_limits(kind):
    return (N_MIN, N_MAX) if kind == "n" else (P_MIN, P_MAX)


def site_lef():
    """The LEF of the site."""
    return (
        "# Generated by scant.template from the row template; do not edit.\n"
        "VERSION 5.7 ;\n"
        f"SITE {SITE}\n"
        "  CLASS CORE ;\n"
        "  SYMMETRY Y ;\n"
        f"  SIZE {SITE_WIDTH / 1000:.3f} BY {ROW / 1000:.3f} ;\n"
        f"END {SITE}\n"
        "END LIBRARY\n"
    )
