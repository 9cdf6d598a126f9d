import dataclasses
import re

import pytest

from cimeta import template
from cimeta.layout.chain import Chain, Contact, GateOf, Licon, Poly, Strip, TrackBy, chain_layout, track_y
from cimeta.lef import macro
from cimeta.schematic import read_schematic

from layout_helpers import (ROOT, SIDE_KEEP_OUTS, VIA_MET1, clear_of, draw_chain, extracted_nets, fingerprint,
                            gate_sizes, labels, layout_module, outside, region, schematic_sizes, schematic_variant, spot,
                            via_clear_of)

CELL = "cimeta_dff_1"
SOURCE = ROOT / "cells" / CELL
CDL = SOURCE / f"{CELL}.cdl"
LATCH_CDL = ROOT / "cells" / "cimeta_latch_1" / "cimeta_latch_1.cdl"
PINS = ["CLK", "D", "Q"]
PROBES = {
    "master_n": ("N3", "P3", "x1_N2", "x1_P2"),
    "slave_n": ("N4", "P4", "x2_N2", "x2_P2"),
    "dn": ("N0", "P0", "N3", "P3"),
    "master_k": ("x1_N2", "x1_P2", "N4", "P4", "x1_N1", "x1_P1"),
}
# Finished layouts of the other cells, built at the commit before the flop, and the inverters as they were
# redrawn later with their NMOS 0.37 um up (lvtn.4b): sha256 of every shape.
OTHER_CELLS = {
    "cimeta_inv_2": "aec887d26eadda3fa05daa96fee79e368f6489d4ec4278e43a049f98d5ab69b8",
    "cimeta_inv_4": "8776d7e680d5d7a88640a9c0c0b47652a2834bed23c5ec123794f94234d2597e",
    "cimeta_mux2_1": "a3a2be0d8a7a2ff1f4e49aed5aed6fdc9a52b443a1e8752c4b3340c8183d8688",
    "cimeta_latch_1": "671bb9ae2f3ecf21aedd2dd76d1d8f42cbc8e46d4dae7a156687b6e111688921",
    "cimeta_tap_1": "45e26bda1c5226bdf6fdadfb83c1ca3d129cdcb58496d8076fabbc0ed58b3544",
    "cimeta_fill_1": "5f091b280d5431c9c33815189579d3ae16bf67b5b45cfa74d9a5e6a0295cc1f1",
    "cimeta_fill_2": "2cae7717e0d91646071c24ab8422eb50ce83691ba5e92c279964e8787b7b8acf",
    "cimeta_fill_4": "33581b5d60dee56c232c325d5035240df13e17360295f91c0f815d3d18b44100",
}


def description():
    return layout_module(CELL).FLOP


def draw(tmp_path, name=CELL, cdl=CDL, chain=None):
    return draw_chain(tmp_path, name, cdl, chain or description())


def variant(tmp_path, *changes, source=CDL):
    """A copy of the schematic in a cell folder beside a copy of the latch's, whose file defines the loop
    subcircuit."""
    return schematic_variant(source, tmp_path / "cells" / CELL / source.name, changes, [LATCH_CDL])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("flop"))


@pytest.fixture(scope="module")
def access(drawn):
    _, finished, _ = drawn
    found = {}
    macro(CELL, finished, CDL, found)
    return found


# SCHEMATIC

def test_the_loop_is_defined_once_with_the_latch():
    def loops(path):
        return re.findall(r"(?im)^\.subckt\s+cimeta_loop\s", path.read_text())

    assert len(loops(LATCH_CDL)) == 1 and not loops(CDL)
    assert sum(device.name.startswith(("x1_", "x2_")) for device in read_schematic(CELL, CDL).devices) == 12


# DEVICES

def test_device_widths_equal_the_schematic(drawn):
    raw, _, _ = drawn
    wanted = schematic_sizes(CELL, CDL)
    assert len(wanted) == 24
    assert sorted(gate_sizes(raw)) == sorted(wanted)


def test_sixteen_sites_on_one_row(drawn):
    raw, _, _ = drawn
    box = region(raw, template.BOUNDARY).bbox()
    assert (box.width(), box.height()) == (16 * template.SITE_WIDTH, template.HEIGHT)


# PINS

def test_every_pin_has_an_access_point(access):
    assert sorted(access) == PINS
    assert all(access.values()), access


def test_every_pin_has_an_access_point_clear_of_other_met1(drawn, access):
    # A router's via on the point must keep met1.2 from the met1 of the cell's wires and rails.
    _, finished, _ = drawn
    met1 = region(finished, template.MET1)
    for pin in PINS:
        assert any(via_clear_of(met1, x, y) for x, y in access[pin]), (pin, access[pin])


@pytest.mark.parametrize("pins, track", [(("Q", "D"), 5), (("CLK",), 3)])
def test_a_synchroniser_can_join_two_flops_across_the_left_side(drawn, access, pins, track):
    # With the first flop mirrored, a wire on this track from the shared side reaches both of its pins
    # (Q to the next D on one track, CLK to CLK on another) and keeps met1.2 from the flop's met1.
    _, finished, _ = drawn
    met1 = region(finished, template.MET1)
    y = track_y(track)
    reached = []
    for pin in pins:
        points = sorted(x for x, point_y in access[pin] if point_y == y)
        assert points, (pin, access[pin])
        reached.append(points[0])
    half_x, half_y = VIA_MET1[0]
    assert clear_of(met1, 0, y - half_y, max(reached) + half_x, y + half_y)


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


# OTHER CELLS

@pytest.mark.parametrize("name", sorted(OTHER_CELLS))
def test_other_cells_are_drawn_as_before(fresh_build, name):
    assert fingerprint(fresh_build / "gds" / f"{name}.gds") == OTHER_CELLS[name]


# SCHEMATICS THE FLOP'S DESCRIPTION REFUSES

def test_t1_with_both_gates_on_ckn_is_refused(tmp_path):
    # The master T1's PMOS on ckn meets the ckp poly that joins its cut column.
    tied = variant(tmp_path, ("XP3 master_n ckp dn", "XP3 master_n ckn dn"))
    with pytest.raises(ValueError, match=r"joins the gate nets \['ckn', 'ckp'\]"):
        chain_layout(CELL, tied, description())


def test_a_missing_device_is_refused(tmp_path):
    fewer = variant(tmp_path, ("XN5 Q slave_k VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n", ""))
    with pytest.raises(ValueError, match=r"places \['N5'\], which the schematic lacks"):
        chain_layout(CELL, fewer, description())


def test_missing_and_garbled_schematics_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="not found"):
        chain_layout(CELL, tmp_path / "none.cdl", description())
    with pytest.raises(ValueError, match="w="):
        chain_layout(CELL, variant(tmp_path, ("XN4 slave_n ckp master_k VNB sky130_fd_pr__nfet_01v8_lvt w=0.42",
                                              "XN4 slave_n ckp master_k VNB sky130_fd_pr__nfet_01v8_lvt w=wide")),
                     description())


def test_a_band_of_two_nets_is_refused():
    with pytest.raises(ValueError, match=r"the band joins the nets \['ckn', 'ckp'\]"):
        chain_layout(CELL, CDL, dataclasses.replace(description(), band=("N2", "N3", "x1_N2")))


# SPLIT GATE COLUMNS

SPLIT = "t_split"
SPLIT_CDL = ROOT / "tests" / "cases" / "layout" / f"{SPLIT}.cdl"
# One transmission gate, its NMOS gate s carried by a poly wire up to the track at y 2.035 um,
# which ends 75 nm above it and so POLY_SPACE, 210 nm, under the PMOS gate sb of 0.59 um.
TRANSMISSION = Chain(
    strips=(Strip((("N0", "P0"),), first=("A", "A")),),
    split=("N0",),
    poly=(Poly(((GateOf("N0"), "gate"), (GateOf("N0"), 5))),),
    pins=(("A", (TrackBy(Contact("N0", "A"), "left"), 4)), ("Y", (TrackBy(Contact("N0", "Y"), "right"), 4))),
)


@pytest.mark.parametrize("width, fits", [("0.59", True), ("0.595", False)])
def test_poly_of_two_nets_down_to_poly_2(tmp_path, width, fits):
    cdl = variant(tmp_path, ("sb A VPB sky130_fd_pr__pfet_01v8 w=0.59", f"sb A VPB sky130_fd_pr__pfet_01v8 w={width}"),
                  source=SPLIT_CDL)
    if fits:
        _, finished, plan = draw(tmp_path, SPLIT, cdl, TRANSMISSION)
        gates = region(finished, template.POLY) & region(finished, template.DIFF)
        assert sorted(box.bbox().height() for box in gates.each()) == [420, 590]
        assert len(region(finished, template.POLY)) == 2
    else:
        with pytest.raises(ValueError, match=r"the poly wire through .* comes 205 nm from the gate of P0 \(poly.2\)"):
            chain_layout(SPLIT, cdl, TRANSMISSION)


def test_a_column_of_two_gate_nets_needs_its_cut():
    with pytest.raises(ValueError, match="carries s on the NMOS and sb on the PMOS"):
        chain_layout(SPLIT, SPLIT_CDL, dataclasses.replace(TRANSMISSION, split=(), poly=()))


def test_a_cut_named_by_no_nmos_of_a_column_is_refused():
    with pytest.raises(ValueError, match=r"splits \['P0'\], which are no NMOS of a gate column"):
        chain_layout(SPLIT, SPLIT_CDL, dataclasses.replace(TRANSMISSION, split=("P0",)))


def test_a_poly_wire_across_the_cut_is_refused():
    across = dataclasses.replace(TRANSMISSION, poly=(Poly(((GateOf("N0"), "gate"), (GateOf("P0"), "gate"))),))
    with pytest.raises(ValueError, match=r"joins the gate nets \['s', 'sb'\]"):
        chain_layout(SPLIT, SPLIT_CDL, across)


def test_a_poly_wire_that_reaches_no_gate_is_refused():
    loose = dataclasses.replace(TRANSMISSION, poly=(Poly(((Contact("N0", "A"), 4), (Contact("N0", "Y"), 4))),))
    with pytest.raises(ValueError, match="the poly wire through .* reaches no gate"):
        chain_layout(SPLIT, SPLIT_CDL, loose)


def test_a_licon_cut_off_from_its_gate_is_refused():
    # On track 3 the PMOS gate's licon lies under the cut, away from its own half of the column.
    cut_off = dataclasses.replace(TRANSMISSION, poly=(), licons=(Licon("P0", 3),))
    with pytest.raises(ValueError, match="no poly joins the licon of P0 to its gate"):
        chain_layout(SPLIT, SPLIT_CDL, cut_off)


def test_a_band_that_reaches_above_the_cut_is_refused():
    with pytest.raises(ValueError, match="the band reaches P0, above the cut of its column"):
        chain_layout(SPLIT, SPLIT_CDL, dataclasses.replace(TRANSMISSION, band=("P0",)))


def test_gate_heights_only_of_gates():
    garbled = dataclasses.replace(TRANSMISSION, poly=(Poly(((Contact("N0", "A"), "gate"), (GateOf("N0"), "gate"))),))
    with pytest.raises(ValueError, match="y 'gate' needs a gate"):
        chain_layout(SPLIT, SPLIT_CDL, garbled)
