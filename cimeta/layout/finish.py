"""The finishing step: the template's wells, implants, npc, rails, boundary and labels over a raw cell."""

import sys
from pathlib import Path

import klayout.db as db

from cimeta import template as t

KINDS = ("logic", "tap", "fill")
REDRAWN = [t.NWELL, t.NSDM, t.PSDM, t.LVTN, t.NPC, (64, 44), (122, 16), t.NWELL_LABEL, t.PWELL_LABEL]
NPC_SPACE = 270     # npc.2


def _layer(layout, pair):
    return layout.layer(*pair)


def _width(layout, cell, name):
    boundary = db.Region(cell.begin_shapes_rec(_layer(layout, t.BOUNDARY)))
    if boundary.is_empty():
        raise ValueError(f"{name}: the raw layout has no boundary on {t.BOUNDARY[0]}/{t.BOUNDARY[1]}")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0 or box.height() != t.HEIGHT:
        raise ValueError(f"{name}: boundary {box} is not at the origin with height {t.HEIGHT}")
    t.sites(box.width())
    return box.width()


def _bands(width, kind):
    nwell = db.Box(-t.NWELL_OVERHANG, t.NWELL_Y, width + t.NWELL_OVERHANG, t.HEIGHT + t.NWELL_OVERHANG)
    if kind == "tap":
        strip = t.TAP_EDGE_STRIP
        return {t.NWELL: [nwell],
                t.PSDM: [db.Box(0, t.TAP_PSDM_Y[0], width, t.TAP_PSDM_Y[1]), db.Box(0, t.HEIGHT - strip, width, t.HEIGHT + strip)],
                t.NSDM: [db.Box(0, -strip, width, strip), db.Box(0, t.TAP_NSDM_Y[0], width, t.TAP_NSDM_Y[1])]}
    return {t.NWELL: [nwell],
            t.NSDM: [db.Box(0, t.NSDM_Y[0], width, t.NSDM_Y[1])],
            t.PSDM: [db.Box(0, t.PSDM_Y[0], width, t.PSDM_Y[1])],
            t.LVTN: [db.Box(0, t.LVTN_Y[0], width, t.LVTN_Y[1])]}


def _npc(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(_layer(layout, t.POLY)))
    diff = db.Region(cell.begin_shapes_rec(_layer(layout, t.DIFF)))
    licon = db.Region(cell.begin_shapes_rec(_layer(layout, t.LICON)))
    on_poly = licon.interacting(poly).not_interacting(diff)
    # Grown pieces closer than npc.2 are merged, as the rule asks.
    half = NPC_SPACE // 2
    return on_poly.sized(t.NPC_ENCLOSURE).sized(half).merged().sized(-half)


def _check_sides(region, width, keep, name, what):
    inner = db.Region(db.Box(keep, -t.HEIGHT, width - keep, 2 * t.HEIGHT))
    if not (outside := region - inner).is_empty():
        raise ValueError(f"{name}: {what} at {outside.bbox()} lies within {keep} nm of a side, "
                         "where it would meet a neighbour's")


def _rails(layout, cell, width):
    shapes = lambda pair: cell.shapes(_layer(layout, pair))
    for net, y in (("VGND", 0), ("VPWR", t.HEIGHT)):
        met1 = db.Box(0, y - t.RAIL_WIDTH // 2, width, y + t.RAIL_WIDTH // 2)
        shapes(t.MET1).insert(met1)
        shapes(t.MET1_PIN).insert(met1)
        shapes(t.LI1).insert(db.Box(0, y - t.LI1_RAIL_WIDTH // 2, width, y + t.LI1_RAIL_WIDTH // 2))
        for x in range(t.SITE_WIDTH // 2, width, t.RAIL_MCON_PITCH):
            shapes(t.MCON).insert(db.Box(x - 85, y - 85, x + 85, y + 85))
        shapes(t.MET1_LABEL).insert(db.Text(net, db.Trans(width // 2, y)))


def _pin_shapes(layout, cell):
    """Copy each li1 shape that carries a label onto li1's pin purpose."""
    li1 = db.Region(cell.shapes(_layer(layout, t.LI1))).merged()
    pins = cell.shapes(_layer(layout, t.LI1_PIN))
    pins.clear()
    for text in cell.shapes(_layer(layout, t.LI1_LABEL)).each():
        if text.is_text():
            spot = db.Region(db.Box(text.text_pos.x - 1, text.text_pos.y - 1, text.text_pos.x + 1, text.text_pos.y + 1))
            pins.insert(li1.interacting(spot))


def finish(raw, name, kind, out):
    if kind not in KINDS:
        raise ValueError(f"{name}: unknown cell kind {kind!r}, expected one of {KINDS}")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(raw))
    cell = layout.cell(name)
    if cell is None:
        raise ValueError(f"{name}: no such cell in {raw}")
    cell.flatten(True)
    for other in [c for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        layout.delete_cell(other.cell_index())
    width = _width(layout, cell, name)

    npc = _npc(layout, cell)
    _check_sides(npc, width, t.EDGE_NPC, name, "npc")
    for pair in REDRAWN:
        cell.shapes(_layer(layout, pair)).clear()
    for pair, boxes in _bands(width, kind).items():
        for one in boxes:
            cell.shapes(_layer(layout, pair)).insert(one)
    cell.shapes(_layer(layout, t.NPC)).insert(npc)
    _rails(layout, cell, width)

    for pair in (t.LI1, t.MET1, t.DIFF, t.POLY, t.TAP):
        merged = db.Region(cell.shapes(_layer(layout, pair))).merged()
        cell.shapes(_layer(layout, pair)).clear()
        cell.shapes(_layer(layout, pair)).insert(merged)
    _pin_shapes(layout, cell)

    cell.shapes(_layer(layout, t.NWELL_LABEL)).insert(db.Text("VPB", db.Trans(width // 2, (t.NWELL_Y + t.HEIGHT) // 2)))
    cell.shapes(_layer(layout, t.PWELL_LABEL)).insert(db.Text("VNB", db.Trans(width // 2, t.NWELL_Y // 2)))

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(out), options)
    return width


if __name__ == "__main__":
    finish(*sys.argv[1:5])
