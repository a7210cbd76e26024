"""Double-height cell template: the one place that holds the row geometry.

Every generator (layout, LEF, block floorplan, tests) reads these values.
Lengths are in micrometres; `dbu()` converts to the 1 nm database unit that
the kit's GDS uses.  Rule values name their rule in the SG13G2 Layout Rules
(IHP, open source, Rev. 0.4); the section is given once per group.
"""

DBU_UM = 0.001            # 1 database unit = 1 nm, as in sg13g2_stdcell.gds

# --- site and height -------------------------------------------------------
SITE_NAME = "AxleSite2H"  # our own SITE, placed with -additional_sites
SITE_WIDTH = 0.48         # the kit's CoreSite width
KIT_ROW_HEIGHT = 3.78     # the kit's CoreSite height
CELL_HEIGHT = 2 * KIT_ROW_HEIGHT   # 7.56: two kit rows, VSS outside, VDD inside
KIT_SITE_NAME = "CoreSite"

# --- rails (Metal1) --------------------------------------------------------
# Rail width measured from the kit cells (sg13g2_stdcell LEF: VDD and VSS
# rails 0.44 um wide, centred on the row edge); tests/test_template.py
# re-measures it from the kit's LEF and GDS.
RAIL_WIDTH = 0.44
RAILS = (            # (net, centre y)
    ("VSS", 0.0),
    ("VDD", KIT_ROW_HEIGHT),
    ("VSS", CELL_HEIGHT),
)

# --- substrate and well ties under the rails (as the kit cells tie them) ---
TAP_ACTIV_HALF = 0.15     # tap Activ: rail centre +- 0.15 (kit cells)
PTAP_PSD_HALF = 0.18      # pSD over the substrate tie: centre +- 0.18 (kit cells)
TAP_PSD_EXT_X = 0.07      # pSD beyond the cell edge along the rail (kit cells)
TAP_CONT_PITCH = 0.48     # tie contacts every site (kit cells)
TAP_CONT_X0 = 0.16        # first tie contact's left edge (kit cells)

# --- VDDH NWell band (as the kit cells draw it, mirrored for the top row) --
NWELL_Y0 = 1.75                      # kit cells: NWell from y=1.75 ...
NWELL_Y1 = CELL_HEIGHT - NWELL_Y0    # ... to 5.81 in the double row
NWELL_EXT_X = 0.24                   # kit cells: NWell 0.24 beyond the cell edge

# --- VDDL island and its strap ------------------------------------------
# The island NWell (net VDDL) keeps NW.b1 (Section 5.1: min. PWell width
# between NWell regions on different nets) from every VDDH NWell, including
# a neighbour's NWell that reaches NWELL_EXT_X into this cell.
NW_B1 = 1.80
NW_A = 0.62               # NW.a min. NWell width
VDDL_ISLAND_MIN_EDGE = NWELL_EXT_X + NW_B1   # island edge to cell edge

# VDDL reaches each cell on its own Metal2 track, clear of the rails so that
# the block's rail via stacks never land on it.
VDDL_TRACK_LAYER = "Metal2"
VDDL_TRACK_Y = 6.93       # centre
VDDL_TRACK_WIDTH = 0.30

# --- device rows and channel tracks of each half (axle/rows.py) ------------
# Distances d from the half's VSS rail: the bottom half is at y = d, the top
# half (a kit row turned over) at y = CELL_HEIGHT - d.
ROW_N_EDGE = 0.50         # NMOS Activ edge on the VSS side (pSD.j from the tie's pSD)
ROW_P_EDGE = 3.28         # PMOS Activ edge on the VDD side (clear of the ntap row)
# Named Metal1 tracks between the rows, one TRACK_WIDTH wire each (it holds a
# Via1), centres TRACK_PITCH apart (width plus M1.b).  A track is usable only
# where the Activ beside it keeps its clearance, which the builder checks: c0
# lies over NMOS of at most 0.35 um, c1 over NMOS of 0.74 um, c2 under PMOS of
# 1.12 um, c4 and c5 only where no PMOS is (the top half's island side).
TRACK_WIDTH = 0.21
TRACK_PITCH = 0.39
TRACKS = {f"c{i}": round(1.115 + i * TRACK_PITCH, 3) for i in range(6)}

# --- pins -------------------------------------------------------------------
PIN_LAYER = "Metal1"

# --- GDS layers (kit layer names -> (layer, datatype), from sg13g2.lyp) ----
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "prBoundary": (189, 4),
}


def dbu(um):
    """Micrometres to integer database units (1 nm), rounded to the grid."""
    return int(round(um / DBU_UM))


def cell_width(sites):
    return sites * SITE_WIDTH
