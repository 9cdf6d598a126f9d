"""An inverter of parallel fingers on the Cimeta template, drawn with gdstk."""

from cimeta import template as t
from cimeta.layout.draw import LICON, box, boundary, label, licon_column, new_cell

GATE_HALF = t.GATE_LENGTH // 2
POLY_OVER_DIFF = 130        # poly.8
LI1_OVER_LICON = 80         # li.5
RAIL_TOP = t.LI1_RAIL_WIDTH // 2
LI1_SPACE = 170             # li.3
GATE_CONTACT_Y = 1480       # between the diffusions, 190 or more from each (licon.14)
GATE_CONTACT_X = 330        # npc grown around it stays 135 from the edge (npc.2)
POLY_OVER_LICON = (50, 80)  # licon.8, licon.8a
INPUT_PAD = (85, 1210, 465, 1750)


def contact_xs(fingers, width):
    """Source and drain columns: the ends 40 inside the diffusion, the rest between gates."""
    inner = [t.SITE_WIDTH * n + t.SITE_WIDTH // 2 for n in range(1, fingers)]
    end = t.EDGE_DIFF + 5 + 40 + LICON // 2
    return [end] + inner + [width - end]


def draw(name, fingers, nmos_width, pmos_width):
    if fingers % 2:
        raise ValueError(f"{name}: an inverter here has an even number of fingers, not {fingers}")
    width = (fingers + 1) * t.SITE_WIDTH
    library, cell = new_cell(name)
    boundary(cell, width)

    ndiff = (t.NDIFF_BOTTOM, t.NDIFF_BOTTOM + nmos_width)
    pdiff = (t.PDIFF_TOP - pmos_width, t.PDIFF_TOP)
    if ndiff[1] > t.NDIFF_TOP_MAX or pdiff[0] < t.PDIFF_BOTTOM_MIN:
        raise ValueError(f"{name}: devices of {nmos_width} and {pmos_width} nm do not fit the template")
    left = t.EDGE_DIFF + 5
    box(cell, t.DIFF, left, ndiff[0], width - left, ndiff[1])
    box(cell, t.DIFF, left, pdiff[0], width - left, pdiff[1])

    # GATES
    gates = [t.SITE_WIDTH * (n + 1) for n in range(fingers)]
    for x in gates:
        box(cell, t.POLY, x - GATE_HALF, ndiff[0] - POLY_OVER_DIFF, x + GATE_HALF, pdiff[1] + POLY_OVER_DIFF)
    pad_x = GATE_CONTACT_X
    licon_y = (GATE_CONTACT_Y - LICON // 2, GATE_CONTACT_Y + LICON // 2)
    box(cell, t.POLY, pad_x - LICON // 2 - POLY_OVER_LICON[0], licon_y[0] - POLY_OVER_LICON[1],
        gates[-1] + GATE_HALF, licon_y[1] + POLY_OVER_LICON[1])
    box(cell, t.LICON, pad_x - LICON // 2, licon_y[0], pad_x + LICON // 2, licon_y[1])
    box(cell, t.LI1, *INPUT_PAD)
    label(cell, t.LI1_LABEL, "A", t.LI1_X[1], GATE_CONTACT_Y)

    # SOURCES AND DRAINS
    # Drain licons stay clear of the rails so that their li1 keeps li.3 from the rail.
    low = RAIL_TOP + LI1_SPACE + LI1_OVER_LICON
    high = t.HEIGHT - low
    drains = []
    for n, x in enumerate(contact_xs(fingers, width)):
        nbottom, ntop = licon_column(cell, x, max(ndiff[0] + 60, low), ndiff[1] - 60)
        pbottom, ptop = licon_column(cell, x, pdiff[0] + 60, min(pdiff[1] - 60, high))
        if n % 2 == 0:
            box(cell, t.LI1, x - LICON // 2, -RAIL_TOP, x + LICON // 2, ntop + LI1_OVER_LICON)
            box(cell, t.LI1, x - LICON // 2, pbottom - LI1_OVER_LICON, x + LICON // 2, t.HEIGHT + RAIL_TOP)
        else:
            box(cell, t.LI1, x - LICON // 2, nbottom - LI1_OVER_LICON, x + LICON // 2, ptop + LI1_OVER_LICON)
            drains.append(x)
    if len(drains) > 1:
        box(cell, t.LI1, drains[0] - LICON // 2, licon_y[0], drains[-1] + LICON // 2, licon_y[1])
    label(cell, t.LI1_LABEL, "Y", drains[0], GATE_CONTACT_Y)
    return library
