import dataclasses
from pathlib import Path

import pytest

from cimeta import template
from cimeta.layout.chain import Chain, Contact, Licon, LiconOf, Strip, TrackBy, chain_layout
from cimeta.lef import macro

from layout_helpers import draw_chain, region

CELL = "t_buffer"
CDL = Path(__file__).parent / "cases" / "layout" / f"{CELL}.cdl"

# Two strips of one inverter each, the first one's output crossing to the second one's licon.
BUFFER = Chain(
    strips=(Strip((("N0", "P0"),), first=("VGND", "VPWR")), Strip((("N1", "P1"),), first=("VGND", "VPWR"))),
    licons=(Licon("N0", 3, "left"), Licon("N1", 3, "left")),
    li1=(
        ((LiconOf("N0"), 3), (TrackBy(LiconOf("N0")), 3)),
        ((Contact("N0", "y1"), "n"), (Contact("N0", "y1"), "p")),
        ((Contact("N0", "y1"), 3), (LiconOf("N1"), 3)),
        ((Contact("N1", "Y"), "n"), (Contact("N1", "Y"), "p")),
        ((Contact("N1", "Y"), 4), (TrackBy(Contact("N1", "Y"), "right"), 4), (TrackBy(Contact("N1", "Y"), "right"), 5),
         (Contact("N1", "Y"), 5)),
    ),
    pins=(("A", (TrackBy(LiconOf("N0")), 3)), ("Y", (TrackBy(Contact("N1", "Y"), "right"), 4))),
    probes=(("y1", (Contact("N0", "y1"), "n")),),
)


def test_a_second_description_draws_its_own_schematic(tmp_path):
    raw, finished, plan = draw_chain(tmp_path, CELL, CDL, BUFFER)
    gates = sorted((box.bbox().height(), box.bbox().left + template.GATE_LENGTH // 2)
                   for box in (region(raw, template.POLY) & region(raw, template.DIFF)).each())
    assert gates == sorted([(420, plan.gates["N0"]), (640, plan.gates["P0"]), (420, plan.gates["N1"]), (640, plan.gates["P1"])])
    assert plan.width == 4 * template.SITE_WIDTH
    access = {}
    macro(CELL, finished, CDL, access)
    assert sorted(access) == ["A", "Y"] and all(access.values())


def test_a_strip_of_one_gate_without_its_first_nets_is_refused():
    unnamed = dataclasses.replace(BUFFER, strips=(Strip((("N0", "P0"),)), BUFFER.strips[1]))
    with pytest.raises(ValueError, match="strip 0 holds 1 gates and names 0 first nets"):
        chain_layout(CELL, CDL, unnamed)


def test_a_first_net_the_device_lacks_is_refused():
    wrong = dataclasses.replace(BUFFER, strips=(Strip((("N0", "P0"),), first=("VPWR", "VPWR")), BUFFER.strips[1]))
    with pytest.raises(ValueError, match="device N0 has no contact on VPWR"):
        chain_layout(CELL, CDL, wrong)


def test_a_pin_off_the_tracks_is_refused():
    moved = dataclasses.replace(BUFFER, pins=(("A", (LiconOf("N0"), 3)), BUFFER.pins[1]))
    with pytest.raises(ValueError, match="pin A at .* is not on an li1 track and a met1 track"):
        chain_layout(CELL, CDL, moved)


def test_a_port_without_a_pin_and_a_probe_on_a_port_are_refused():
    with pytest.raises(ValueError, match="port Y has no pin label"):
        chain_layout(CELL, CDL, dataclasses.replace(BUFFER, pins=BUFFER.pins[:1]))
    with pytest.raises(ValueError, match="probe A is no inner net"):
        chain_layout(CELL, CDL, dataclasses.replace(BUFFER, probes=(("A", (Contact("N0", "y1"), "n")),)))


def test_a_wire_that_bends_between_two_points_is_refused():
    bent = dataclasses.replace(BUFFER, li1=BUFFER.li1 + (((Contact("N0", "y1"), 3), (LiconOf("N1"), 4)),))
    with pytest.raises(ValueError, match="is not straight"):
        chain_layout(CELL, CDL, bent)
