from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from cimeta.template import (BOUNDARY as PR_BOUNDARY, DIFF, EDGE_POLY_LICON, HEIGHT, LI1, LI1_LABEL, LI1_PIN,
                             LI1_RAIL_WIDTH, LI1_Y, LICON, MCON, MET1, MET1_LABEL, MET1_PIN, NDIFF_BOTTOM, PDIFF_TOP,
                             POLY, MIN_NMOS_WIDTH, SITE_WIDTH)

# UNITS
# Lengths are in nanometres, one database unit.
db_unit = 1e-9
transistor_channel_width_sizing = 1     # draw W as in the schematic

# LAYERS
# lclayout's metal1 is li1 and its metal2 is met1. Wells, implants and lclayout's tap markers
# are left out, because the finishing step draws wells, implants, npc, met1 rails and labels.
output_map = {
    l_ndiffusion: DIFF,
    l_pdiffusion: DIFF,
    l_poly: POLY,
    l_ndiff_contact: LICON,
    l_pdiff_contact: LICON,
    l_poly_contact: LICON,
    l_metal1: LI1,
    l_metal1_label: LI1_LABEL,
    l_metal1_pin: LI1_PIN,
    l_via1: MCON,
    l_metal2: MET1,
    l_metal2_label: MET1_LABEL,
    l_metal2_pin: MET1_PIN,
    l_abutment_box: PR_BOUNDARY,
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# ROW TEMPLATE
unit_cell_width = SITE_WIDTH            # also the gate pitch
unit_cell_height = HEIGHT
# lclayout keeps one offset from both rails: the larger of the template's NMOS bottom and
# the PMOS top's distance below the row top keeps both transistor rows inside the device area.
if not 0 < PDIFF_TOP < HEIGHT:
    raise ValueError(f"template: PDIFF_TOP {PDIFF_TOP} nm is not inside the row, 0 to {HEIGHT} nm")
transistor_offset_y = max(NDIFF_BOTTOM, HEIGHT - PDIFF_TOP)

# Routing grid. In x the grid holds the gate columns (480 k); the transistors add
# the contact columns at gate +- 220 (licon.11, licon.5a), whose li1 covers the li1
# tracks at 240 + 480 k. In y only rows that cannot put a contact too close to a
# diffusion end or to a rail: the transistors add their own contact rows.
routing_grid_pitch_x = 480
grid_offset_x = 480
routing_grid_pitch_y, grid_offset_y = LI1_Y
grid_ys = [0, 555, 1295, 1665, 2775, 3330]
contact_row_from_rail = 555             # li.3: rail 170 + 170 + li1 pad 165 (li.5), on a track

# Supply rails drawn by lclayout (li1 only; met1 rails come from the finisher).
power_layer = [l_metal1]
power_rail_width = LI1_RAIL_WIDTH
pin_layer = l_metal1

# Layers that may be merged without changing the circuit.
connectable_layers = {l_nwell}

# TRANSISTORS
gate_length = 150                       # device L, poly.1a
gate_extension = 135                    # poly.8 is 130; 5 more clears lclayout's derived diff-pad-to-poly conflict
minimum_gate_width_nfet = MIN_NMOS_WIDTH
minimum_gate_width_pfet = 420           # pfet_01v8 smallest model bin

# Our own transistor drawing (cimeta/layout/lcl.py) reads these.
diffusion_edge_to_cell_edge = 135       # difftap.3, half of 270
diff_contact_enclosure_end = 60         # licon.5c, on the top and bottom sides
poly_edge_to_cell_edge = 105            # poly.2, half of 210
li1_contact_extension_y = 80            # li.5, on the top and bottom sides of every licon
# template: npc.2 half spacing plus licon.15, so the finisher's npc stays off the sides.
# cimeta/layout/lcl.py removes the routing graph's poly contacts closer than this.
poly_contact_edge_to_cell_edge = EDGE_POLY_LICON

# WIDTHS
wire_width = {
    l_poly: 150,                        # poly.1a
    l_metal1: 170,                      # li.1
    l_metal2: 140,                      # met1.1
}
wire_width_horizontal = dict(wire_width)
minimum_width = dict(wire_width)
minimum_pin_width = 170                 # li.1

via_size = {
    l_ndiff_contact: 170,               # licon.1
    l_pdiff_contact: 170,               # licon.1
    l_poly_contact: 170,                # licon.1
    l_via1: 170,                        # ct.1
}

# ENCLOSURES {(outer, inner): nm}; lclayout draws them on all four sides.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): 40,  # licon.5a
    (l_pdiffusion, l_pdiff_contact): 40,  # licon.5a
    (l_poly, l_poly_contact): 80,         # licon.8a
    (l_metal1, l_ndiff_contact): 0,       # li.5 (80 above and below, drawn by lcl.py)
    (l_metal1, l_pdiff_contact): 0,       # li.5 (80 above and below, drawn by lcl.py)
    (l_metal1, l_poly_contact): 0,        # li.5 (80 above and below, drawn by lcl.py)
    (l_metal1, l_via1): 0,                # ct.4
    (l_metal2, l_via1): 60,               # met1.5
    (l_nwell, l_pdiffusion): 180,         # difftap.8
    (l_nplus, l_ndiff_contact): 120,      # licon.7
    (l_pplus, l_pdiff_contact): 120,      # licon.7
}

# SPACINGS {(layer, layer): nm}
min_spacing = {
    (l_ndiffusion, l_ndiffusion): 270,    # difftap.3
    (l_pdiffusion, l_pdiffusion): 270,    # difftap.3
    (l_ndiffusion, l_pdiffusion): 270,    # difftap.3
    (l_nwell, l_nwell): 1270,             # nwell.2a
    (l_nwell, l_pwell): 0,                # template, wells abut
    (l_poly, l_poly): 210,                # poly.2
    (l_poly, l_ndiffusion): 75,           # poly.4
    (l_poly, l_pdiffusion): 75,           # poly.4
    (l_ndiff_contact, l_ndiff_contact): 170,  # licon.2
    (l_pdiff_contact, l_pdiff_contact): 170,  # licon.2
    (l_ndiff_contact, l_pdiff_contact): 170,  # licon.2
    (l_poly_contact, l_poly_contact): 170,    # licon.2
    (l_poly_contact, l_ndiff_contact): 170,   # licon.2
    (l_poly_contact, l_pdiff_contact): 170,   # licon.2
    (l_poly, l_ndiff_contact): 55,        # licon.11
    (l_poly, l_pdiff_contact): 55,        # licon.11
    (l_poly_contact, l_ndiffusion): 190,  # licon.14
    (l_poly_contact, l_pdiffusion): 190,  # licon.14
    (l_metal1, l_metal1): 170,            # li.3
    (l_via1, l_via1): 190,                # ct.2
    (l_metal2, l_metal2): 140,            # met1.2
}

# NOTCHES AND AREAS
# lclayout's notch filler fails on KLayout 0.30 for layers outside connectable_layers
# (Region += PolygonWithProperties is ambiguous), so no notch rules are given; notches
# are filled per polygon by cimeta/layout/lcl.py from notch_fill instead.
minimum_notch = {}
notch_fill = {
    l_ndiffusion: 270,                  # difftap.3
    l_pdiffusion: 270,                  # difftap.3
    l_poly: 210,                        # poly.2
    l_metal1: 170,                      # li.3
    l_metal2: 140,                      # met1.2
}

min_area = {
    l_metal1: 56100,                    # li.6
    l_metal2: 83000,                    # met1.6
}

# ROUTING
# li1 carries the routes, poly joins gates, met1 is left out of the cell
# routing (add l_metal2: 'hv' here for cells that need it).
routing_layers = {
    l_ndiffusion: '',
    l_pdiffusion: '',
    l_poly: 'hv',
    l_metal1: 'hv',
}

orientation_change_penalty = 100

weights_horizontal = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 4,
}
weights_vertical = {
    l_poly: 2,
    l_metal1: 1,
    l_metal2: 4,
}

via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 2000,
}

multi_via = {
    (l_metal1, l_poly): 1,
    (l_metal1, l_metal2): 1,
}
