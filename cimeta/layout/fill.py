"""Fill and tap cells: no transistors, drawn with gdstk."""

from cimeta import template as t
from cimeta.layout.draw import LICON, box, boundary, licon_column, new_cell

LI1_OVER_LICON = 80     # li.5
TAP_OVER_LICON = 120    # licon.7


def fill(name, sites):
    library, cell = new_cell(name)
    boundary(cell, sites * t.SITE_WIDTH)
    return library


def tap(name):
    """One site tying the substrate to VGND and the N-well to VPWR through li1 columns."""
    library, cell = new_cell(name)
    width = t.SITE_WIDTH
    boundary(cell, width)
    x = width // 2
    for (bottom, top), to_rail in ((t.PTAP_Y, 0), (t.NTAP_Y, t.HEIGHT)):
        box(cell, t.TAP, x - LICON // 2 - 20, bottom, x + LICON // 2 + 20, top)
        low, high = licon_column(cell, x, bottom + TAP_OVER_LICON, top - TAP_OVER_LICON)
        if to_rail == 0:
            box(cell, t.LI1, x - LICON // 2, 0, x + LICON // 2, high + LI1_OVER_LICON)
        else:
            box(cell, t.LI1, x - LICON // 2, low - LI1_OVER_LICON, x + LICON // 2, t.HEIGHT)
    return library
