"""The Cimeta row template, in nanometres. Every generator and view reads it from here."""

# LAYERS (GDS number, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
LI1_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
NWELL_LABEL = (64, 5)
PWELL_LABEL = (64, 59)
BOUNDARY = (235, 4)

# ROW AND SITE
SITE = "cimeta_site"
SITE_WIDTH = 480
HEIGHT = 3330

# TRACKS (pitch, offset)
MET1_X = (370, 185)
MET1_Y = (370, 185)
LI1_X = (480, 240)
LI1_Y = (370, 185)

# SUPPLY RAILS, centred on the bottom (VGND) and top (VPWR) edges
RAIL_WIDTH = 480            # met1
LI1_RAIL_WIDTH = 340        # li1 under the met1 rail
RAIL_MCON_PITCH = SITE_WIDTH  # one mcon a site, at the li1 track

# WELLS AND IMPLANTS
TAP_EDGE_STRIP = 190        # half of nsdm.2 and psdm.2, across a shared rail
# The N-well overhangs the left, right and top edges so that a lone one-site
# cell still meets nwell.1 and flipped rows merge their wells over VPWR.
NWELL_Y = 1700
NWELL_OVERHANG = 190
# The implants run past the rails as far as the tap's strips do.
NSDM_Y = (-TAP_EDGE_STRIP, NWELL_Y)
PSDM_Y = (NWELL_Y, HEIGHT + TAP_EDGE_STRIP)
# lvtn stops short of the bottom edge, so that the bands of cells in flipped
# rows never meet a tap's gap at a corner (lvtn.1a, lvtn.2).
LVTN_Y = (TAP_EDGE_STRIP, NWELL_Y)

# DEVICE AREA, from the rules that the wells and lvtn set
NDIFF_BOTTOM = LVTN_Y[0] + 180    # lvtn.4b, lvtn enclosure of an NMOS gate
NDIFF_TOP_MAX = NWELL_Y - 340     # difftap.9, n+ diff to N-well
PDIFF_BOTTOM_MIN = NWELL_Y + 180  # difftap.8, N-well enclosure of p+ diff
PDIFF_TOP = HEIGHT - 290

# DISTANCES KEPT FROM THE LEFT AND RIGHT EDGES (half the spacing rule)
EDGE_DIFF = 135     # difftap.3, 270
EDGE_POLY = 105     # poly.2, 210
EDGE_LI1 = 85       # li.3, 170
EDGE_LICON = 85     # licon.2, 170
EDGE_MET1 = 70      # met1.2, 140
EDGE_NPC = 135      # npc.2, 270
NPC_ENCLOSURE = 100             # licon.15, npc around a poly licon
EDGE_POLY_LICON = EDGE_NPC + NPC_ENCLOSURE

# TAP CELL
# Every cell meets the bottom edge with nsdm and the top edge with psdm, so the
# tap's own implants sit inside strips of the other kind along its rails.
# Each tap implant keeps 380 (nsdm.1, psdm.1) from the neighbours' bands.
TAP_PSDM_Y = (TAP_EDGE_STRIP, NWELL_Y - 380)
TAP_NSDM_Y = (NWELL_Y + 380, HEIGHT - TAP_EDGE_STRIP)
PTAP_Y = (TAP_PSDM_Y[0] + 125, TAP_PSDM_Y[1] - 125)    # psd.5b, implant enclosure of tap
NTAP_Y = (TAP_NSDM_Y[0] + 125, TAP_NSDM_Y[1] - 125)    # nsd.5b

# DEVICES
NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8"
GATE_LENGTH = 150
MIN_NMOS_WIDTH = 420        # nfet_01v8_lvt has no model bin below this


def sites(width):
    """Whole sites in a cell width, or an error when it is not a whole number."""
    if width <= 0 or width % SITE_WIDTH:
        raise ValueError(f"cell width {width} nm is not a whole number of {SITE_WIDTH} nm sites")
    return width // SITE_WIDTH


def tracks(pitch_offset, start, stop):
    """Track centres from start to stop, inclusive."""
    pitch, offset = pitch_offset
    first = offset + -(-(start - offset) // pitch) * pitch
    return list(range(first, stop + 1, pitch))
