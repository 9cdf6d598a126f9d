"""cimeta/layout/lcl.py: placement checks and reproducible routing."""

import json
import pathlib

import pytest

from cimeta.layout import lcl

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"
INV2 = CELLS / "cimeta_inv_2"
CDL = INV2 / "cimeta_inv_2.cdl"
PLACEMENT = INV2 / "placement.json"


def shapes(gds):
    """{(layer, datatype): sorted shapes} of every cell; the GDS header's date is left out."""
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(gds))
    out = {}
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            found = sorted(str(s) for s in cell.shapes(index).each())
            if found:
                out[(cell.name, info.layer, info.datatype)] = found
    return out


def test_missing_placement_names_the_file(tmp_path):
    missing = tmp_path / "placement.json"
    with pytest.raises(lcl.PlacementError, match=str(missing)):
        lcl.place_and_route("cimeta_inv_2", CDL, missing, tmp_path / "out.gds")


@pytest.mark.parametrize("change", ["device", "net"])
def test_mismatching_placement_names_placement_and_netlist(tmp_path, change):
    data = json.loads(PLACEMENT.read_text())
    if change == "device":
        for key in ("transistor_locations", "transistor_nets"):
            data[key]["N9"] = data[key].pop("N0")
    else:
        data["transistor_nets"]["P0"][1] = "B"
    placement = tmp_path / "placement.json"
    placement.write_text(json.dumps(data))
    with pytest.raises(lcl.PlacementError) as error:
        lcl.place_and_route("cimeta_inv_2", CDL, placement, tmp_path / "out.gds")
    assert str(placement) in str(error.value) and str(CDL) in str(error.value)
    assert ("N9" if change == "device" else "P0") in str(error.value)
    assert not (tmp_path / "out.gds").exists()


def test_rebuild_gives_the_same_shapes(tmp_path):
    # Slow: two lclayout runs of about 6 s each.
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    lcl.place_and_route("cimeta_inv_2", CDL, PLACEMENT, first)
    lcl.place_and_route("cimeta_inv_2", CDL, PLACEMENT, second)
    assert shapes(first) and shapes(first) == shapes(second)


@pytest.mark.parametrize("cell", ["cimeta_inv_2", "cimeta_inv_4"])
def test_poly_licons_keep_away_from_the_sides(tmp_path, cell):
    # Slow: one lclayout run. The finisher's npc around a poly licon must not reach a side.
    import klayout.db as db
    from cimeta import template as t
    gds = tmp_path / f"{cell}.gds"
    lcl.place_and_route(cell, CELLS / cell / f"{cell}.cdl", CELLS / cell / "placement.json", gds)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = lambda pair: db.Region(top.shapes(layout.layer(*pair)))
    width = region(t.BOUNDARY).bbox().width()
    poly_licons = region(t.LICON).interacting(region(t.POLY)).not_interacting(region(t.DIFF))
    assert not poly_licons.is_empty()
    for licon in poly_licons.each():
        box = licon.bbox()
        assert box.left >= t.EDGE_POLY_LICON and box.right <= width - t.EDGE_POLY_LICON, box
