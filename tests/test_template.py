import re

import klayout.db as db
import pytest

from cimeta import build, template


def region(folder, name, layer):
    layout = db.Layout()
    layout.read(str(folder / "gds" / f"{name}.gds"))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def boxes(found):
    """The merged shapes of a region as boxes, bottom first; a shape that is not a box fails."""
    polygons = sorted(found.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    assert all(polygon.is_box() for polygon in polygons), f"not all boxes: {polygons}"
    return [polygon.bbox() for polygon in polygons]


def lef_sizes(text):
    return {name: (float(w), float(h)) for name, w, h in
            re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S)}


@pytest.mark.parametrize("name", build.CELLS)
def test_boundary_is_whole_sites(fresh_build, name):
    box = region(fresh_build, name, template.BOUNDARY).bbox()
    assert (box.left, box.bottom, box.height()) == (0, 0, template.HEIGHT)
    assert box.width() % template.SITE_WIDTH == 0


def test_lef_agrees_with_template_and_gds(fresh_build):
    text = (fresh_build / "lef" / "cimeta.lef").read_text()
    assert re.search(r"SITE cimeta_site.*?SIZE 0.480 BY 3.330 ;", text, re.S)
    sizes = lef_sizes(text)
    assert set(sizes) == set(build.CELLS)
    for name, (width, height) in sizes.items():
        box = region(fresh_build, name, template.BOUNDARY).bbox()
        assert (round(width * 1000), round(height * 1000)) == (box.width(), box.height())
        assert f"SITE {template.SITE} ;" in text.split(f"MACRO {name}")[1].split("END " + name)[0]


@pytest.mark.parametrize("name", build.CELLS)
def test_rails_span_the_cell(fresh_build, name):
    width = region(fresh_build, name, template.BOUNDARY).bbox().width()
    met1 = region(fresh_build, name, template.MET1)
    half = template.RAIL_WIDTH // 2
    for y in (0, template.HEIGHT):
        rail = db.Region(db.Box(0, y - half, width, y + half))
        assert (rail - met1).is_empty(), f"{name}: met1 rail at y={y} is not whole"


@pytest.mark.parametrize("name", build.CELLS)
def test_wells_and_implants_where_the_template_puts_them(fresh_build, name):
    width = region(fresh_build, name, template.BOUNDARY).bbox().width()
    nwell = region(fresh_build, name, template.NWELL).bbox()
    assert (nwell.bottom, nwell.top) == (template.NWELL_Y, template.HEIGHT + template.NWELL_OVERHANG)
    assert (nwell.left, nwell.right) == (-template.NWELL_OVERHANG, width + template.NWELL_OVERHANG)
    if build.kind(name) == "tap":
        # the tap's own implants sit between strips of the other kind along its rails
        strip = template.TAP_EDGE_STRIP
        nsdm = [db.Box(0, -strip, width, strip), db.Box(0, template.TAP_NSDM_Y[0], width, template.TAP_NSDM_Y[1])]
        psdm = [db.Box(0, template.TAP_PSDM_Y[0], width, template.TAP_PSDM_Y[1]), db.Box(0, template.HEIGHT - strip, width, template.HEIGHT + strip)]
        assert boxes(region(fresh_build, name, template.NSDM)) == nsdm
        assert boxes(region(fresh_build, name, template.PSDM)) == psdm
        assert region(fresh_build, name, template.LVTN).is_empty()
    else:
        assert boxes(region(fresh_build, name, template.NSDM)) == [db.Box(0, template.NSDM_Y[0], width, template.NSDM_Y[1])]
        assert boxes(region(fresh_build, name, template.PSDM)) == [db.Box(0, template.PSDM_Y[0], width, template.PSDM_Y[1])]
        assert boxes(region(fresh_build, name, template.LVTN)) == [db.Box(0, template.LVTN_Y[0], width, template.LVTN_Y[1])]


@pytest.mark.parametrize("name", [name for name in build.CELLS if build.kind(name) == "logic"])
def test_logic_cells_hold_no_tap(fresh_build, name):
    assert region(fresh_build, name, template.TAP).is_empty()


LVTN_GATE_ENCLOSURE = 180     # lvtn.4b


def lvtn_shortfalls(lvtn, gates):
    """NMOS gates that lvtn does not hold, or holds by less than lvtn.4b: a region of gates outside or
    across its edge, and the edge pairs of those inside it by less than 0.18 um."""
    return gates - gates.inside(lvtn), lvtn.enclosing_check(gates.inside(lvtn), LVTN_GATE_ENCLOSURE)


@pytest.mark.parametrize("name", [name for name in build.CELLS if build.kind(name) == "logic"])
def test_lvtn_holds_every_nmos_gate_by_lvtn_4b(fresh_build, name):
    # The cell's lvtn ends at its sides, which a tap beside it meets with none, so a lone cell's
    # margins are the least that a row gives.
    # Every gate below the N-well edge, also one that strays a row height past the cell's outline.
    width, far = region(fresh_build, name, template.BOUNDARY).bbox().width(), template.HEIGHT
    gates = (region(fresh_build, name, template.DIFF) & region(fresh_build, name, template.POLY)
             & db.Region(db.Box(-far, -far, width + far, template.NWELL_Y)))
    outside, close = lvtn_shortfalls(region(fresh_build, name, template.LVTN), gates)
    assert not gates.is_empty(), f"{name}: no NMOS gate found"
    assert outside.is_empty(), f"{name}: NMOS gates not wholly in lvtn: {list(outside.each())}"
    assert close.is_empty(), f"{name}: lvtn encloses NMOS gates by less than 0.18 um: {list(close.each())}"


# A gate whose bottom lies the given nm above the band's lower edge: at the rule, 5 nm short, 5 nm across the edge.
@pytest.mark.parametrize("above, outside, close", [(LVTN_GATE_ENCLOSURE, 0, 0), (LVTN_GATE_ENCLOSURE - 5, 0, 1), (-5, 1, 0)])
def test_lvtn_shortfalls_just_past_lvtn_4b(above, outside, close):
    bottom = template.LVTN_Y[0] + above
    lvtn = db.Region(db.Box(0, template.LVTN_Y[0], 1440, template.LVTN_Y[1]))
    gates = db.Region(db.Box(645, bottom, 795, 1010))
    found = lvtn_shortfalls(lvtn, gates)
    assert (found[0].count(), found[1].count()) == (outside, close)


def test_lvtn_check_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        region(tmp_path, "cimeta_none_1", template.LVTN)


@pytest.mark.parametrize("name", build.CELLS)
def test_inner_shapes_keep_off_the_sides(fresh_build, name):
    width = region(fresh_build, name, template.BOUNDARY).bbox().width()
    for layer, keep in ((template.DIFF, template.EDGE_DIFF), (template.TAP, template.EDGE_DIFF), (template.POLY, template.EDGE_POLY), (template.LICON, template.EDGE_LICON)):
        inner = db.Region(db.Box(keep, -1000, width - keep, template.HEIGHT + 1000))
        assert (region(fresh_build, name, layer) - inner).is_empty(), f"{name}: {layer} within {keep} nm of a side"


def test_width_must_be_whole_sites():
    with pytest.raises(ValueError, match="whole number"):
        template.sites(template.SITE_WIDTH + 10)
    assert template.sites(3 * template.SITE_WIDTH) == 3
