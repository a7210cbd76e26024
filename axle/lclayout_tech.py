"""LibreCell lclayout (0.0.18) technology file for IHP SG13G2 sub-cells.

lclayout loads this file as a module (tech_util.load_tech_file) and reads the
attributes below.  Rule values come from axle/rules.py, the project's one
table of kit rule values (each with its rule name and section);
tests/test_lclayout.py compares every entry with the kit's DRC deck values.  Row geometry
(height, rail width, site, layers, tie sizes) is read from axle/template.py.

All lengths handed to lclayout are integer nanometres (db_unit = 1 nm).
"""

import importlib.machinery
import os
import types

from lclayout.layout.layers import *  # noqa: F401,F403  (l_* names, via_layers, layermap)
from lclayout.writer.gds_writer import GdsWriter


def _load_sibling(name):
    # Loaded by path: lclayout runs this file outside the axle package.  The
    # loader in axle/lclayout_run.py sets __file__ (lclayout's own does not).
    if "__file__" not in globals():
        raise RuntimeError("load this file with axle.lclayout_run.load_tech (needs __file__)")
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), f"{name}.py")
    loader = importlib.machinery.SourceFileLoader(f"axle_{name}_for_lclayout", path)
    module = types.ModuleType(loader.name)
    loader.exec_module(module)
    return module


template = _load_sibling("template")
# the kit rule values, from the project's one table (axle/rules.py)
RULES_UM = _load_sibling("rules").RULES_UM


def nm(um):
    """Micrometres to integer nanometres (lclayout's database unit here)."""
    return int(round(um * 1000))


_AREAS = ("Gat_e", "M1_d")   # um^2, converted in area_rules below
R = {k: nm(v) for k, v in RULES_UM.items() if k not in _AREAS}

# Physical size of one database unit in metres.
db_unit = 1e-9

# Netlist widths are used as drawn.
transistor_channel_width_sizing = 1

# --- row geometry from the template ------------------------------------------
unit_cell_height = nm(template.KIT_ROW_HEIGHT)
power_rail_width = nm(template.RAIL_WIDTH)
_site = nm(template.SITE_WIDTH)
_tap_activ_half = nm(template.TAP_ACTIV_HALF)
_ptap_psd_half = nm(template.PTAP_PSD_HALF)

# Gate pitch: two contacted gates need Gat.a + 2 x Cnt.f + Cnt.a (0.51 um);
# rounded up to whole sites so every cell is a site multiple (0.96 um).
_min_contacted_pitch = R["Gat_a"] + 2 * R["Cnt_f"] + R["Cnt_a"]
unit_cell_width = -(-_min_contacted_pitch // _site) * _site

# Minimum channel length of the 1.2 V devices (Gat.a1 NFET, Gat.a2 PFET).
gate_length_nmos = R["Gat_a1"]
gate_length_pmos = R["Gat_a2"]
gate_length = R["Gat_a"]

# Gate end cap over Activ (Gat.c).
gate_extension = R["Gat_c"]

# Distance from the row edge (rail centre) to the transistor Activ, chosen so
# the ties the lead adds under the rails (template.TAP_ACTIV_HALF,
# template.PTAP_PSD_HALF) keep their rules:
#   NMOS gate to the ptap pSD:     pSD.j + PTAP_PSD_HALF
#   NMOS Activ to the ptap pSD:    pSD.d + PTAP_PSD_HALF
#   PMOS pSD (pSD.i over the gate) to the ntap N+Activ: pSD.i + pSD.d1 + TAP_ACTIV_HALF
#   gate end cap to tie Activ:     Gat.c + Gat.d + TAP_ACTIV_HALF
#   Activ to tie Activ:            Act.b + TAP_ACTIV_HALF
transistor_offset_y = max(
    R["pSD_j"] + _ptap_psd_half,
    R["pSD_d"] + _ptap_psd_half,
    R["pSD_i"] + R["pSD_d1"] + _tap_activ_half,
    R["Gat_c"] + R["Gat_d"] + _tap_activ_half,
    R["Act_b"] + _tap_activ_half,
)

# NWell band of the row (template.NWELL_Y0 up to NW.e over the ntap the lead adds).
nwell_y0 = nm(template.NWELL_Y0)
nwell_y1 = unit_cell_height + _tap_activ_half + R["NW_e"]
nwell_ext_x = nm(template.NWELL_EXT_X)

# pSD over the PMOS row: pSD.i below the lowest PMOS Activ (this also meets
# pSD.c), up to pSD.d1 short of the ntap Activ (pSD.i above the PMOS through
# transistor_offset_y); across the cell and template.TAP_PSD_EXT_X beyond it.
psd_gate_enclosure = R["pSD_i"]
assert psd_gate_enclosure >= R["pSD_c"]
psd_y1 = unit_cell_height - _tap_activ_half - R["pSD_d1"]
psd_ext_x = nm(template.TAP_PSD_EXT_X)

# Widest devices that fit the row: NMOS Activ keeps NW.d below the NWell,
# PMOS Activ keeps NW.c inside it.
max_nmos_width = nwell_y0 - R["NW_d"] - transistor_offset_y
max_pmos_width = unit_cell_height - transistor_offset_y - (nwell_y0 + R["NW_c"])

# Narrowest Activ that holds a contact with its enclosure: Cnt.a + 2 x Cnt.c.
minimum_gate_width_nfet = R["Cnt_a"] + 2 * R["Cnt_c"]
minimum_gate_width_pfet = R["Cnt_a"] + 2 * R["Cnt_c"]

# --- output layers (kit layer names, numbers from the template) -------------
_L = template.LAYERS
output_map = {
    l_ndiffusion: _L["Activ"],
    l_pdiffusion: _L["Activ"],
    l_nwell: _L["NWell"],
    l_poly: _L["GatPoly"],
    l_ndiff_contact: _L["Cont"],
    l_pdiff_contact: _L["Cont"],
    l_poly_contact: _L["Cont"],
    l_metal1: _L["Metal1"],
    l_metal1_label: _L["Metal1.text"],
    l_metal1_pin: _L["Metal1.pin"],
    l_via1: _L["Via1"],
    l_metal2: _L["Metal2"],
    l_metal2_label: _L["Metal2.text"],
    l_metal2_pin: _L["Metal2.pin"],
    l_pplus: _L["pSD"],
    l_abutment_box: _L["prBoundary"],
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# --- routing -----------------------------------------------------------------
# Diffusion is contacted but not routed; Metal1 carries the pins (kit convention).
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
}

pin_layer = l_metal1
power_layer = [l_metal1]

connectable_layers = {l_nwell}

# Side lengths of the square cuts.
via_size = {
    l_ndiff_contact: R["Cnt_a"],   # Cnt.a
    l_pdiff_contact: R["Cnt_a"],   # Cnt.a
    l_poly_contact: R["Cnt_a"],    # Cnt.a
    l_via1: R["V1_a"],             # V1.a
}

# Metal1 pads are square around a cut, so every side is treated as an endcap.
_m1_pad_half = R["Cnt_a"] // 2 + R["M1_c1"]

# Half of a spacing rule is kept to the cell's left/right edge; the neighbour
# keeps the other half.
_half = lambda v: (v + 1) // 2  # noqa: E731

min_spacing = {
    (l_ndiffusion, l_ndiffusion): R["Act_b"],     # Act.b
    (l_pdiffusion, l_pdiffusion): R["Act_b"],     # Act.b
    (l_ndiffusion, l_pdiffusion): R["Act_b"],     # Act.b
    (l_nwell, l_nwell): R["NW_b"],                # NW.b
    (l_nwell, l_pwell): 0,                        # lclayout's internal well halves abut
    (l_poly, l_ndiffusion): R["Gat_d"],           # Gat.d
    (l_poly, l_pdiffusion): R["Gat_d"],           # Gat.d
    (l_poly, l_poly): R["Gat_b"],                 # Gat.b
    (l_poly_contact, l_ndiffusion): R["Cnt_e"],   # Cnt.e
    (l_poly_contact, l_pdiffusion): R["Cnt_e"],   # Cnt.e
    (l_poly, l_ndiff_contact): R["Cnt_f"],        # Cnt.f
    (l_poly, l_pdiff_contact): R["Cnt_f"],        # Cnt.f
    (l_ndiff_contact, l_ndiff_contact): R["Cnt_b"],  # Cnt.b
    (l_pdiff_contact, l_pdiff_contact): R["Cnt_b"],  # Cnt.b
    (l_poly_contact, l_poly_contact): R["Cnt_b"],    # Cnt.b
    (l_metal1, l_metal1): R["M1_b"],              # M1.b
    # GatPoly keeps Gat.d from the tie Activ the lead adds under the rails
    # (lclayout's helper layer above/below the row).  Left/right edges need no
    # rule here: the first track lies half a site in (see grid_offset_x).
    (l_poly, l_border_vertical): R["Gat_d"] + _tap_activ_half,
}

# Routing grid: x on half sites, gates on whole sites.  The first track, half
# a site from the cell edge, keeps a contact pad (Cnt.a/2 + M1.c1) at least
# M1.b/2 and a GatPoly pad (Cnt.a/2 + Cnt.d) at least Gat.b/2 from the edge.
routing_grid_pitch_x = _site // 2
grid_offset_x = routing_grid_pitch_x
assert grid_offset_x - _m1_pad_half >= _half(R["M1_b"])
assert grid_offset_x - (R["Cnt_a"] // 2 + R["Cnt_d"]) >= _half(R["Gat_b"])
routing_grid_pitch_y = _site // 2
grid_offset_y = 0

minimum_pin_width = R["M1_a"]                     # M1.a

wire_width = {
    l_poly: R["Gat_a"],                           # Gat.a
    l_metal1: R["M1_a"],                          # M1.a
}
wire_width_horizontal = dict(wire_width)

minimum_width = {
    l_poly: R["Gat_a"],                           # Gat.a
    l_metal1: R["M1_a"],                          # M1.a
}

# A gate contact's Metal1 pad is often the whole input pin: make the square
# pad alone meet M1.d (min. Metal1 area), and at least M1.c1.
_pad_side_for_area = -(-int(round((RULES_UM["M1_d"] ** 0.5) * 1000)) // 10) * 10  # up to 10 nm: half-side on the 5 nm grid
_m1_gate_pad_enclosure = max(R["M1_c1"], -(-(_pad_side_for_area - R["Cnt_a"]) // 2))

# Horizontal tracks: the rail centres (rail terminals), and a track set that
# keeps the larger Metal1 pad (gate pad) M1.b clear of the rails:
# first track = RAIL_WIDTH / 2 + M1.b + pad half width.
_track_lo = power_rail_width // 2 + R["M1_b"] + max(_m1_pad_half, R["Cnt_a"] // 2 + _m1_gate_pad_enclosure)
_track_hi = unit_cell_height - _track_lo
grid_ys = sorted(
    {0, unit_cell_height, _track_hi}
    | set(range(_track_lo, _track_hi + 1, routing_grid_pitch_y))
)

minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): R["Cnt_c"],  # Cnt.c
    (l_pdiffusion, l_pdiff_contact): R["Cnt_c"],  # Cnt.c
    (l_poly, l_poly_contact): R["Cnt_d"],         # Cnt.d
    (l_metal1, l_ndiff_contact): R["M1_c1"],      # M1.c1
    (l_metal1, l_pdiff_contact): R["M1_c1"],      # M1.c1
    (l_metal1, l_poly_contact): _m1_gate_pad_enclosure,  # M1.c1 and M1.d, see above
    (l_metal1, l_via1): R["V1_c1"],               # V1.c1
    (l_nwell, l_pdiffusion): R["NW_c"],           # NW.c
    (l_pwell, l_ndiffusion): R["NW_d"],           # NW.d (internal PWell half)
    # Tie entries lclayout's tap code reads; the tap step is switched off in
    # axle/lclayout_run.py (the lead adds the ties).
    (l_nplus, l_ndiff_contact): R["Cnt_c"],       # Cnt.c
    (l_pplus, l_pdiff_contact): R["Cnt_c"],       # Cnt.c
}

minimum_notch = {
    l_ndiffusion: R["Act_b"],                     # Act.b
    l_pdiffusion: R["Act_b"],                     # Act.b
    l_poly: R["Gat_b"],                           # Gat.b
    l_metal1: R["M1_b"],                          # M1.b
    l_nwell: R["NW_b"],                           # NW.b
}

# Minimum areas (nm^2).  Not handed to lclayout as `min_area`: 0.0.18 counts
# its own net labels (area 0) as violations and its area fixer then fails.
# axle/lclayout_run.py checks these on the merged output instead; the gate
# contact pad above meets M1.d by itself.
min_area = {}
area_rules = {
    l_metal1: int(round(RULES_UM["M1_d"] * 1e6)),   # M1.d
    l_poly: int(round(RULES_UM["Gat_e"] * 1e6)),    # Gat.e
}

# --- router cost weights (not rules) -------------------------------------------
orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 4,
    l_metal1: 1,
}
weights_vertical = {
    l_poly: 4,
    l_metal1: 1,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}

multi_via = {
    (l_metal1, l_poly): 1,
}
