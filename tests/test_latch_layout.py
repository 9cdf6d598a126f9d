from pathlib import Path

import pytest

from cimeta import template
from cimeta.layout.chain import chain_layout
from cimeta.lef import macro
from cimeta.schematic import read_schematic

from layout_helpers import (SIDE_KEEP_OUTS, draw_chain, extracted_nets, gate_sizes, labels, layout_module, outside,
                            region, schematic_sizes, schematic_variant, spot, via_clear_of)

CELL = "cimeta_latch_1"
SOURCE = Path(__file__).resolve().parents[1] / "cells" / CELL
CDL = SOURCE / f"{CELL}.cdl"
PINS = ["D", "GATE", "Q"]
PROBES = {"n": ("N3", "x1_N2", "P3", "x1_P2"), "dn": ("N0", "P0", "N3", "P3")}


def description():
    return layout_module(CELL).LATCH


def draw(tmp_path, cdl=CDL):
    return draw_chain(tmp_path, CELL, cdl, description())


def variant(tmp_path, *changes):
    return schematic_variant(CDL, tmp_path / f"{CELL}.cdl", changes)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("latch"))


# DEVICES

def test_device_widths_equal_the_schematic(drawn):
    raw, _, _ = drawn
    wanted = schematic_sizes(CELL, CDL)
    assert len(wanted) == 16
    assert sorted(gate_sizes(raw)) == sorted(wanted)


def test_thirteen_sites_on_one_row(drawn):
    raw, _, _ = drawn
    box = region(raw, template.BOUNDARY).bbox()
    assert (box.width(), box.height()) == (13 * template.SITE_WIDTH, template.HEIGHT)


# PINS

def test_every_pin_has_an_access_point(drawn):
    _, finished, _ = drawn
    access = {}
    macro(CELL, finished, CDL, access)
    assert sorted(access) == PINS
    assert all(access.values()), access


def test_every_pin_has_an_access_point_clear_of_other_met1(drawn):
    # A router's via on the point must keep met1.2 from the met1 of the cell's wires and rails.
    _, finished, _ = drawn
    access = {}
    macro(CELL, finished, CDL, access)
    met1 = region(finished, template.MET1)
    for pin in PINS:
        assert any(via_clear_of(met1, x, y) for x, y in access[pin]), (pin, access[pin])


def test_probes_are_no_pins(drawn):
    _, finished, _ = drawn
    lines = macro(CELL, finished, CDL)
    pins = [line.split()[1] for line in lines if line.startswith("  PIN ")]
    assert pins == read_schematic(CELL, CDL).ports
    pin_shapes = region(finished, template.LI1_PIN)
    for net, x, y in labels(finished, template.LI1_LABEL):
        assert pin_shapes.interacting(spot(x, y)).is_empty() == (net in PROBES), net


# PROBE LABELS

def test_probe_labels_sit_on_their_nets(drawn):
    _, finished, plan = drawn
    probes = {net for net, _, _ in labels(finished, template.LI1_LABEL)} & set(PROBES)
    assert probes == set(PROBES)
    reached = extracted_nets(finished)
    for net, devices in PROBES.items():
        wanted = {(plan.gates[device], device[0] == "N" or "_N" in device) for device in devices}
        assert reached.get(net) == wanted, (net, reached.get(net))


# SIDES

@pytest.mark.parametrize("layer, keep", SIDE_KEEP_OUTS)
def test_nothing_within_the_side_keep_outs(drawn, layer, keep):
    raw, _, _ = drawn
    assert not region(raw, layer).is_empty()
    assert outside(raw, layer, keep, -template.HEIGHT, 2 * template.HEIGHT).is_empty()


def test_npc_keeps_off_the_sides(drawn):
    _, finished, _ = drawn
    assert not region(finished, template.NPC).is_empty()
    assert outside(finished, template.NPC, template.EDGE_NPC, 0, template.HEIGHT).is_empty()


# SCHEMATICS THE GENERATOR REFUSES

def test_gates_of_t1_tied_are_refused(tmp_path):
    # T1's PMOS on gp puts gp on the PMOS of the column whose NMOS x1_N2 is on gn.
    tied = variant(tmp_path, ("XP3 n gn dn", "XP3 n gp dn"))
    with pytest.raises(ValueError, match=f"{CELL}: the gate column of x1_N2 and P3 carries gn on the NMOS and gp on the PMOS"):
        chain_layout(CELL, tied, description())


def test_a_missing_device_is_refused(tmp_path):
    fewer = variant(tmp_path, ("XN4 Q k VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n", ""))
    with pytest.raises(ValueError, match=r"places \['N4'\], which the schematic lacks"):
        chain_layout(CELL, fewer, description())


def test_a_loop_without_its_shared_net_is_refused(tmp_path):
    # T2's NMOS moved from n to dn leaves T1 and T2 sharing dn and n on the NMOS row.
    moved = variant(tmp_path, ("XN2 n on_n k VNB", "XN2 dn on_n k VNB"))
    with pytest.raises(ValueError, match="x1_N2"):
        chain_layout(CELL, moved, description())


def test_missing_and_garbled_schematics_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="not found"):
        chain_layout(CELL, tmp_path / "none.cdl", description())
    with pytest.raises(ValueError, match="w="):
        chain_layout(CELL, variant(tmp_path, ("XN0 dn D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42",
                                              "XN0 dn D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=wide")), description())


# The NMOS start 0.595 um up, above the gn band, and may end at NDIFF_TOP_MAX, 1.36 um; but the poly
# licons on track 3 (y 1.21 um) keep licon.14 (0.19 um) from them, so the NMOS may end at 1.02 um.
@pytest.mark.parametrize("width, fits", [("0.425", True), ("0.43", False)])
def test_nmos_widths_up_to_the_licon_track(tmp_path, width, fits):
    cdl = variant(tmp_path, ("XN4 Q k VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42",
                             f"XN4 Q k VGND VNB sky130_fd_pr__nfet_01v8_lvt w={width}"))
    if fits:
        library, _ = chain_layout(CELL, cdl, description())
        assert library.cells
    else:
        with pytest.raises(ValueError, match="licon.14"):
            chain_layout(CELL, cdl, description())
