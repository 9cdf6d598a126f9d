import json
import pathlib
import runpy

import klayout.db as db
import pytest

from cimeta import template
from cimeta.layout import lcl
from cimeta.layout.finish import finish
from cimeta.lef import macro

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
INV2 = CELLS / "cimeta_inv_2"
CDL = INV2 / "cimeta_inv_2.cdl"
PLACEMENT = INV2 / "placement.json"
PLACED_CDL = CASES / "layout" / "t_placed.cdl"
PLACED_PLACEMENT = CASES / "layout" / "t_placed_placement.json"


def shapes(gds):
    """{(layer, datatype): sorted shapes} of every cell; the GDS header's date is left out."""
    layout = db.Layout()
    layout.read(str(gds))
    out = {}
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            found = sorted(str(shape) for shape in cell.shapes(index).each())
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


def test_placement_of_a_placed_subcircuit_takes_the_names_klayout_gives(tmp_path):
    # lclayout writes x1_N0 of the schematic as X1_N0, and the net n as N.
    placement = json.loads(PLACED_PLACEMENT.read_text())
    placement["cell_name"] = "t_cell"
    placement["transistor_nets"] = {"X1_N0": ["N", "A", "VGND"], "X1_P0": ["VPWR", "A", "N"],
                                    "N1": ["Y", "N", "VGND"], "P1": ["VPWR", "N", "Y"]}
    written = tmp_path / "placement.json"
    written.write_text(json.dumps(placement))
    lcl.check_placement("t_cell", CASES / "schematic" / "t_cell.cdl", written)

    placement["transistor_nets"]["X1_N0"][1] = "Y"
    written.write_text(json.dumps(placement))
    with pytest.raises(lcl.PlacementError, match=r"X1_N0 is placed as \['N', 'Y', 'VGND'\]"):
        lcl.check_placement("t_cell", CASES / "schematic" / "t_cell.cdl", written)

    # lclayout itself refuses a placement in the schematic's case
    placement["transistor_nets"]["X1_N0"][1] = "A"
    for key in ("transistor_locations", "transistor_nets"):
        placement[key]["x1_N0"] = placement[key].pop("X1_N0")
    written.write_text(json.dumps(placement))
    with pytest.raises(lcl.PlacementError, match=r"devices \['X1_N0', 'x1_N0'\] are in only one of them"):
        lcl.check_placement("t_cell", CASES / "schematic" / "t_cell.cdl", written)


def test_placement_check_refuses_device_names_that_differ_only_in_case(tmp_path):
    placement = tmp_path / "placement.json"
    nets = {"XA_N0": ["VGND", "Y", "Y"], "P0": ["VPWR", "A", "Y"]}
    placement.write_text(json.dumps({"cell_name": "t_same_names", "transistor_nets": nets,
                                     "transistor_locations": {"XA_N0": [0, 0], "P0": [0, 1]}}))
    with pytest.raises(lcl.PlacementError, match="two devices of the netlist are named XA_N0 in any case"):
        lcl.check_placement("t_same_names", CASES / "layout" / "t_same_names.cdl", placement)


def test_a_placed_subcircuit_routes(tmp_path):
    # Slow: one lclayout run of about 8 s.
    gds = tmp_path / "t_placed.gds"
    lcl.place_and_route("t_placed", PLACED_CDL, PLACED_PLACEMENT, gds)
    assert shapes(gds)


def test_rebuild_gives_the_same_shapes(tmp_path):
    # Slow: two lclayout runs of about 6 s each.
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    lcl.place_and_route("cimeta_inv_2", CDL, PLACEMENT, first)
    lcl.place_and_route("cimeta_inv_2", CDL, PLACEMENT, second)
    assert shapes(first) and shapes(first) == shapes(second)


@pytest.fixture(scope="module", params=["cimeta_inv_2", "cimeta_inv_4"])
def routed(request, tmp_path_factory):
    """(cell, raw GDS) of one lclayout run (slow, about 6 s)."""
    cell = request.param
    gds = tmp_path_factory.mktemp(cell) / f"{cell}.gds"
    lcl.place_and_route(cell, CELLS / cell / f"{cell}.cdl", CELLS / cell / "placement.json", gds)
    return cell, gds


def test_poly_licons_keep_away_from_the_sides(routed):
    # The finisher's npc around a poly licon must not reach a side.
    cell, gds = routed
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(pair):
        return db.Region(top.shapes(layout.layer(*pair)))

    width = region(template.BOUNDARY).bbox().width()
    poly_licons = region(template.LICON).interacting(region(template.POLY)).not_interacting(region(template.DIFF))
    assert not poly_licons.is_empty()
    for licon in poly_licons.each():
        box = licon.bbox()
        assert box.left >= template.EDGE_POLY_LICON and box.right <= width - template.EDGE_POLY_LICON, box


def test_every_signal_pin_has_an_access_point(routed, tmp_path):
    # A router's mcon on an li1 track and a met1 track must have its li1 pad inside the pin.
    cell, gds = routed
    finish(gds, cell, "logic", tmp_path / f"{cell}.gds")
    access = {}
    macro(cell, tmp_path / f"{cell}.gds", CELLS / cell / f"{cell}.cdl", access)
    assert sorted(access) == ["A", "Y"]
    assert all(access.values()), access


# NETLIST AND TECHNOLOGY

def test_netlist_for_lclayout_flattens_an_inverter_placed_as_x1(tmp_path):
    models = lcl.write_lcl_netlist("t_cell", CASES / "schematic" / "t_cell.cdl", tmp_path / "t_cell.sp")
    lines = (tmp_path / "t_cell.sp").read_text().splitlines()
    assert lines[1] == ".SUBCKT t_cell Y A VPWR VGND"
    assert lines[2:6] == ["Mx1_N0 n A VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.64u L=0.15u",
                          "Mx1_P0 n A VPWR VPWR sky130_fd_pr__pfet_01v8 W=1u L=0.15u",
                          "MN1 Y n VGND VGND sky130_fd_pr__nfet_01v8_lvt W=0.42u L=0.15u",
                          "MP1 Y n VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.42u L=0.15u"]
    assert sorted(models) == ["N1", "P1", "x1_N0", "x1_P0"]


def test_models_are_found_under_the_names_klayout_gives(tmp_path):
    # KLayout's SPICE reader names the element Mx1_N0 as X1_N0.
    models = lcl.write_lcl_netlist("t_cell", CASES / "schematic" / "t_cell.cdl", tmp_path / "t_cell.sp")
    assert lcl.model_of(models, "X1_N0") == "sky130_fd_pr__nfet_01v8_lvt"
    assert lcl.model_of(models, "P1") == "sky130_fd_pr__pfet_01v8"
    with pytest.raises(KeyError, match="0 devices of the netlist are named X2_N0"):
        lcl.model_of(models, "X2_N0")
    with pytest.raises(KeyError, match="2 devices of the netlist are named N1"):
        lcl.model_of({"n1": "a", "N1": "b"}, "N1")


def test_netlist_for_lclayout_refuses_a_multiplier(tmp_path):
    with pytest.raises(ValueError, match="t_nested: device x2_x3_N0 has m=2"):
        lcl.write_lcl_netlist("t_nested", CASES / "schematic" / "t_nested.cdl", tmp_path / "t_nested.sp")


# lclayout's one transistor offset is the larger of the NMOS bottom and the PMOS top's distance below the row top.
@pytest.mark.parametrize("ndiff_bottom, pdiff_top, offset", [
    (370, template.HEIGHT - 290, 370),
    (290, template.HEIGHT - 370, 370),
    (370, template.HEIGHT - 370, 370),
])
def test_technology_takes_the_larger_transistor_offset_from_the_template(monkeypatch, ndiff_bottom, pdiff_top, offset):
    monkeypatch.setattr(template, "NDIFF_BOTTOM", ndiff_bottom)
    monkeypatch.setattr(template, "PDIFF_TOP", pdiff_top)
    assert runpy.run_path(str(lcl.TECH_FILE))["transistor_offset_y"] == offset


@pytest.mark.parametrize("pdiff_top", [template.HEIGHT, template.HEIGHT + 290, 0])
def test_technology_refuses_a_pmos_top_outside_the_row(monkeypatch, pdiff_top):
    monkeypatch.setattr(template, "PDIFF_TOP", pdiff_top)
    with pytest.raises(ValueError, match="PDIFF_TOP"):
        runpy.run_path(str(lcl.TECH_FILE))
