import re

import klayout.db as db
import pytest

from cimeta import build, template as t


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    build.main(["--build", str(folder)])
    return folder


def region(built, name, layer):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer))).merged()


def lef_sizes(text):
    return {name: (float(w), float(h)) for name, w, h in
            re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+) ;", text, re.S)}


@pytest.mark.parametrize("name", build.CELLS)
def test_boundary_is_whole_sites(built, name):
    box = region(built, name, t.BOUNDARY).bbox()
    assert (box.left, box.bottom, box.height()) == (0, 0, t.HEIGHT)
    assert box.width() % t.SITE_WIDTH == 0


def test_lef_agrees_with_template_and_gds(built):
    text = (built / "lef" / "cimeta.lef").read_text()
    assert re.search(r"SITE cimeta_site.*?SIZE 0.480 BY 3.330 ;", text, re.S)
    sizes = lef_sizes(text)
    assert set(sizes) == set(build.CELLS)
    for name, (width, height) in sizes.items():
        box = region(built, name, t.BOUNDARY).bbox()
        assert (round(width * 1000), round(height * 1000)) == (box.width(), box.height())
        assert f"SITE {t.SITE} ;" in text.split(f"MACRO {name}")[1].split("END " + name)[0]


@pytest.mark.parametrize("name", build.CELLS)
def test_rails_span_the_cell(built, name):
    width = region(built, name, t.BOUNDARY).bbox().width()
    met1 = region(built, name, t.MET1)
    half = t.RAIL_WIDTH // 2
    for y in (0, t.HEIGHT):
        rail = db.Region(db.Box(0, y - half, width, y + half))
        assert (rail - met1).is_empty(), f"{name}: met1 rail at y={y} is not whole"


@pytest.mark.parametrize("name", build.CELLS)
def test_wells_and_implants_where_the_template_puts_them(built, name):
    width = region(built, name, t.BOUNDARY).bbox().width()
    nwell = region(built, name, t.NWELL).bbox()
    assert (nwell.bottom, nwell.top) == (t.NWELL_Y, t.HEIGHT + t.NWELL_OVERHANG)
    assert (nwell.left, nwell.right) == (-t.NWELL_OVERHANG, width + t.NWELL_OVERHANG)
    if build.kind(name) == "tap":
        assert region(built, name, t.LVTN).is_empty()
        return
    assert region(built, name, t.NSDM).bbox() == db.Box(0, t.NSDM_Y[0], width, t.NSDM_Y[1])
    assert region(built, name, t.PSDM).bbox() == db.Box(0, t.PSDM_Y[0], width, t.PSDM_Y[1])
    assert region(built, name, t.LVTN).bbox() == db.Box(0, t.LVTN_Y[0], width, t.LVTN_Y[1])


@pytest.mark.parametrize("name", [name for name in build.CELLS if build.kind(name) == "logic"])
def test_logic_cells_hold_no_tap(built, name):
    assert region(built, name, t.TAP).is_empty()


@pytest.mark.parametrize("name", build.CELLS)
def test_inner_shapes_keep_off_the_sides(built, name):
    width = region(built, name, t.BOUNDARY).bbox().width()
    for layer, keep in ((t.DIFF, t.EDGE_DIFF), (t.TAP, t.EDGE_DIFF), (t.POLY, t.EDGE_POLY), (t.LICON, t.EDGE_LICON)):
        inner = db.Region(db.Box(keep, -1000, width - keep, t.HEIGHT + 1000))
        assert (region(built, name, layer) - inner).is_empty(), f"{name}: {layer} within {keep} nm of a side"


def test_width_must_be_whole_sites():
    with pytest.raises(ValueError, match="whole number"):
        t.sites(t.SITE_WIDTH + 10)
    assert t.sites(3 * t.SITE_WIDTH) == 3
