from pathlib import Path

import klayout.db as db
import pytest

from cimeta import template
from cimeta.layout import mux
from cimeta.layout.finish import finish
from cimeta.lef import macro

from layout_helpers import (SIDE_KEEP_OUTS, gate_sizes, labels, outside, region, schematic_sizes, schematic_variant,
                            via_clear_of)

CELL = "cimeta_mux2_1"
CDL = Path(__file__).resolve().parents[1] / "cells" / CELL / f"{CELL}.cdl"
PINS = ["A0", "A1", "S", "X"]


def draw(tmp_path, cdl=CDL):
    raw = tmp_path / "raw.gds"
    mux.mux2(CELL, cdl).write_gds(str(raw))
    finished = tmp_path / f"{CELL}.gds"
    finish(raw, CELL, "logic", finished)
    return raw, finished


def variant(tmp_path, *changes):
    return schematic_variant(CDL, tmp_path / f"{CELL}.cdl", changes)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("mux"))


# DEVICES

def test_device_widths_equal_the_schematic(drawn):
    raw, _ = drawn
    assert sorted(gate_sizes(raw)) == sorted(schematic_sizes(CELL, CDL))


# PINS

def test_every_pin_has_an_access_point(drawn):
    _, finished = drawn
    access = {}
    macro(CELL, finished, CDL, access)
    assert sorted(access) == PINS
    assert all(access.values()), access


def test_every_pin_has_an_access_point_clear_of_other_met1(drawn):
    # A router's via on the point must keep met1.2 from the met1 of every other net in the cell.
    _, finished = drawn
    access = {}
    macro(CELL, finished, CDL, access)
    met1 = region(finished, template.MET1)
    owners = {}
    for text, x, y in labels(finished, template.MET1_LABEL):
        for polygon in met1.each():
            if polygon.inside(db.Point(x, y)):
                owners[str(polygon)] = text
    assert sorted(set(owners.values())) == ["A1", "VGND", "VPWR", "X"]
    for pin in PINS:
        others = db.Region([polygon for polygon in met1.each() if owners.get(str(polygon)) != pin])
        assert any(via_clear_of(others, x, y) for x, y in access[pin]), (pin, access[pin])


def test_labels_follow_the_schematic(tmp_path):
    # Exchanging A0 and A1 on the pass devices must move the pins, not leave the drawing as it was.
    swapped = variant(tmp_path, ("XN1 X SN A0", "XN1 X SN A1"), ("XP1 X S A0", "XP1 X S A1"),
                      ("XN2 X S A1", "XN2 X S A0"), ("XP2 X SN A1", "XP2 X SN A0"))
    nets = mux.mux_nets(CELL, swapped)
    assert (nets.first, nets.second) == ("A1", "A0")
    original = tmp_path / "original"
    original.mkdir()
    raw, _ = draw(original)
    exchanged, _ = draw(tmp_path, swapped)
    rename = {"A0": "A1", "A1": "A0"}
    for layer in (template.LI1_LABEL, template.MET1_LABEL):
        moved = sorted((rename.get(text, text), x, y) for text, x, y in labels(raw, layer))
        assert sorted(labels(exchanged, layer)) == moved


# SIDES

@pytest.mark.parametrize("layer, keep", SIDE_KEEP_OUTS)
def test_nothing_within_the_side_keep_outs(drawn, layer, keep):
    raw, _ = drawn
    assert not region(raw, layer).is_empty()
    assert outside(raw, layer, keep, -template.HEIGHT, 2 * template.HEIGHT).is_empty()


def test_npc_keeps_off_the_sides(drawn):
    _, finished = drawn
    assert not region(finished, template.NPC).is_empty()
    assert outside(finished, template.NPC, template.EDGE_NPC, 0, template.HEIGHT).is_empty()


def test_five_sites_on_one_row(drawn):
    raw, _ = drawn
    box = region(raw, template.BOUNDARY).bbox()
    assert (box.width(), box.height()) == (5 * template.SITE_WIDTH, template.HEIGHT)


# SCHEMATICS THE GENERATOR REFUSES

def test_gates_tied_to_select_are_refused(tmp_path):
    # The NMOS of the A0 gate on S leaves no NMOS on SN, which shares a poly column with XP2.
    tied = variant(tmp_path, ("XN1 X SN A0", "XN1 X S A0"))
    with pytest.raises(ValueError, match=f"{CELL}: 0 pass {template.NMOS} with gate SN"):
        mux.mux2(CELL, tied)


def test_unequal_pass_widths_are_refused(tmp_path):
    unequal = variant(tmp_path, ("XN2 X S A1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64",
                                 "XN2 X S A1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.65"))
    with pytest.raises(ValueError, match="differ in width"):
        mux.mux2(CELL, unequal)


def test_missing_and_garbled_schematics_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="not found"):
        mux.mux2(CELL, tmp_path / "none.cdl")
    with pytest.raises(ValueError, match="w="):
        mux.mux2(CELL, variant(tmp_path, ("w=0.42", "w=wide")))
    with pytest.raises(ValueError, match="among 5 devices"):
        mux.mux2(CELL, variant(tmp_path, ("XP0 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15\n", "")))


# The PMOS of the pass gates start 1.955 um up and may end at PDIFF_TOP, 3.04 um; the NMOS start
# 0.595 um up, above the select band, and may end at NDIFF_TOP_MAX, 1.36 um.
@pytest.mark.parametrize("old, new, fits", [
    ("XP1 X S A0 VPB sky130_fd_pr__pfet_01v8 w=1.0", "XP1 X S A0 VPB sky130_fd_pr__pfet_01v8 w=1.085", True),
    ("XP1 X S A0 VPB sky130_fd_pr__pfet_01v8 w=1.0", "XP1 X S A0 VPB sky130_fd_pr__pfet_01v8 w=1.09", False),
    ("XN1 X SN A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64", "XN1 X SN A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.765", True),
    ("XN1 X SN A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64", "XN1 X SN A0 VNB sky130_fd_pr__nfet_01v8_lvt w=0.77", False),
])
def test_pass_widths_up_to_the_device_areas(tmp_path, old, new, fits):
    partner = {"XP1": ("XP2 X SN A1 VPB sky130_fd_pr__pfet_01v8 w=1.0", "XP2 X SN A1 VPB sky130_fd_pr__pfet_01v8 w="),
               "XN1": ("XN2 X S A1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64", "XN2 X S A1 VNB sky130_fd_pr__nfet_01v8_lvt w=")}
    other, prefix = partner[old[:3]]
    cdl = variant(tmp_path, (old, new), (other, prefix + new.rsplit("w=", 1)[1]))
    if fits:
        raw, _ = draw(tmp_path, cdl)
        assert not region(raw, template.DIFF).is_empty()
    else:
        with pytest.raises(ValueError, match="leave the (PMOS|NMOS) area"):
            mux.mux2(CELL, cdl)
