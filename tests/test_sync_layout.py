import dataclasses

import klayout.db as db
import pytest

from cimeta import build, template
from cimeta.layout.chain import chain_layout
from cimeta.layout.compose import Placed, Wire, compose
from cimeta.lef import macro
from cimeta.schematic import read_schematic

from layout_helpers import (ROOT, SIDE_KEEP_OUTS, finished_cell, fingerprint, labels, layout_module, outside, region,
                            schematic_variant, spot, via_clear_of)

CELL = "cimeta_sync2_1"
FLOP = "cimeta_dff_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
FLOP_CDL = ROOT / "cells" / FLOP / f"{FLOP}.cdl"
PINS = ["CLK", "D", "Q"]
# Finished layouts of the flop and the other cells, built at the commit before the synchroniser, and the inverters
# as they were redrawn later with their NMOS 0.37 um up (lvtn.4b): sha256 of every shape.
OTHER_CELLS = {
    "cimeta_inv_2": "aec887d26eadda3fa05daa96fee79e368f6489d4ec4278e43a049f98d5ab69b8",
    "cimeta_inv_4": "8776d7e680d5d7a88640a9c0c0b47652a2834bed23c5ec123794f94234d2597e",
    "cimeta_mux2_1": "a3a2be0d8a7a2ff1f4e49aed5aed6fdc9a52b443a1e8752c4b3340c8183d8688",
    "cimeta_latch_1": "671bb9ae2f3ecf21aedd2dd76d1d8f42cbc8e46d4dae7a156687b6e111688921",
    "cimeta_dff_1": "5c7dca4838d34dc859dcaf25963fe0d62c687a30544598812e1d4328caf42b3a",
    "cimeta_tap_1": "45e26bda1c5226bdf6fdadfb83c1ca3d129cdcb58496d8076fabbc0ed58b3544",
    "cimeta_fill_1": "5f091b280d5431c9c33815189579d3ae16bf67b5b45cfa74d9a5e6a0295cc1f1",
    "cimeta_fill_2": "2cae7717e0d91646071c24ab8422eb50ce83691ba5e92c279964e8787b7b8acf",
    "cimeta_fill_4": "33581b5d60dee56c232c325d5035240df13e17360295f91c0f815d3d18b44100",
}
# Each net of the synchroniser by the flop devices that reach it: (instance, device, terminal), with
# terminal "G" for the gate and "SD" for a source or drain.
NETS = {
    "D": {("x1", "N0", "G"), ("x1", "P0", "G")},
    "CLK": {("x1", "N1", "G"), ("x1", "P1", "G"), ("x2", "N1", "G"), ("x2", "P1", "G")},
    "mid": {("x1", "N5", "SD"), ("x1", "P5", "SD"), ("x2", "N0", "G"), ("x2", "P0", "G")},
    "Q": {("x2", "N5", "SD"), ("x2", "P5", "SD")},
}
# the flop's probes, by the devices whose source or drain they reach
PROBES = {
    "master_n": ("N3", "P3", "x1_N2", "x1_P2"),
    "slave_n": ("N4", "P4", "x2_N2", "x2_P2"),
    "dn": ("N0", "P0", "N3", "P3"),
    "master_k": ("x1_N2", "x1_P2", "N4", "P4", "x1_N1", "x1_P1"),
}


def description():
    return layout_module(CELL).SYNC


def variant(tmp_path, *changes):
    """A copy of the schematic in a cell folder beside copies of the flop's and the latch's, which define the
    subcircuits it places."""
    return schematic_variant(CDL, tmp_path / "cells" / CELL / CDL.name, changes,
                             [FLOP_CDL, ROOT / "cells" / "cimeta_latch_1" / "cimeta_latch_1.cdl"])


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return finished_cell(tmp_path_factory.mktemp("sync"), CELL)


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    """The flop's width and the x of each device's gate in it."""
    _, plan = chain_layout(FLOP, FLOP_CDL, layout_module(FLOP).FLOP)
    return plan.width, plan.gates


@pytest.fixture(scope="module")
def access(drawn):
    _, finished = drawn
    found = {}
    macro(CELL, finished, CDL, found)
    return found


def placed_x(flop, instance, device):
    # x1 is mirrored about the y axis, x2 sits beside it unmirrored
    width, gates = flop
    return width - gates[device] if instance == "x1" else width + gates[device]


# SIZE

def test_twice_the_flop_on_one_row(drawn, flop):
    raw, finished = drawn
    for path in (raw, finished):
        box = region(path, template.BOUNDARY).bbox()
        assert (box.left, box.bottom, box.width(), box.height()) == (0, 0, 2 * flop[0], template.HEIGHT)


def test_composed_in_klayout(tmp_path):
    assert build.raw_layout(CELL, tmp_path)[0] == "klayout"


def test_both_flops_are_placed(drawn):
    raw, _ = drawn
    gates = region(raw, template.POLY) & region(raw, template.DIFF)
    assert len(gates) == len(read_schematic(CELL, CDL).devices) == 48


# PINS

def test_every_pin_has_an_access_point(access):
    assert sorted(access) == PINS
    assert all(access.values()), access


def test_every_pin_has_an_access_point_clear_of_other_met1(drawn, access):
    # A router's via on the point must keep met1.2 from the met1 of other nets. The CLK wire is CLK's own.
    _, finished = drawn
    met1 = region(finished, template.MET1)
    mcon = region(finished, template.MCON)
    pin_li1 = region(finished, template.LI1_PIN)
    for pin in PINS:
        spots = [spot(x, y) for name, x, y in labels(finished, template.LI1_LABEL) if name == pin]
        own_li1 = db.Region()
        for place in spots:
            own_li1 += pin_li1.interacting(place)
        other = met1.not_interacting(mcon.interacting(own_li1))
        assert any(via_clear_of(other, x, y) for x, y in access[pin]), (pin, access[pin])


def test_pins_are_the_schematic_ports_and_mid_is_none(drawn):
    _, finished = drawn
    lines = macro(CELL, finished, CDL)
    assert [line.split()[1] for line in lines if line.startswith("  PIN ")] == read_schematic(CELL, CDL).ports
    for layer, pin_layer in ((template.LI1_LABEL, template.LI1_PIN), (template.MET1_LABEL, template.MET1_PIN)):
        pin_shapes = region(finished, pin_layer)
        for net, x, y in labels(finished, layer):
            if net not in ("VPWR", "VGND"):
                assert pin_shapes.interacting(spot(x, y)).is_empty() == (net not in PINS), net


# NETS AND LABELS

def extract(path):
    layout = db.Layout()
    layout.read(str(path))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))

    def layer(pair, name):
        return extractor.make_layer(layout.layer(*pair), name)

    diff, poly, licon = layer(template.DIFF, "diff"), layer(template.POLY, "poly"), layer(template.LICON, "licon")
    li1, mcon, met1 = layer(template.LI1, "li1"), layer(template.MCON, "mcon"), layer(template.MET1, "met1")
    nwell = layer(template.NWELL, "nwell")
    gate = poly & diff
    source_drain = diff - poly
    for kind, area in (("nmos", gate - nwell), ("pmos", gate & nwell)):
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": source_drain, "G": area, "P": poly})
    for first, second in ((source_drain, licon), (poly, licon), (licon, li1), (li1, mcon), (mcon, met1)):
        extractor.connect(first, second)
    for conductor in (poly, li1, met1):
        extractor.connect(conductor)
    extractor.extract_netlist()
    return extractor, {template.LI1_LABEL: li1, template.MET1_LABEL: met1}


def reached(extractor, net):
    """(gate x, is NMOS, terminal) of every device terminal on net."""
    found = set()
    circuit = next(extractor.netlist().each_circuit_top_down())
    for device in circuit.each_device():
        x, y = round(device.trans.disp.x * 1000), round(device.trans.disp.y * 1000)
        for terminal, kind in (("S", "SD"), ("D", "SD"), ("G", "G")):
            joined = device.net_for_terminal(terminal)
            if joined is not None and joined.cluster_id == net.cluster_id:
                found.add((x, y < template.NWELL_Y, kind))
    return found


def wanted(flop, devices):
    return {(placed_x(flop, instance, device), device[0] == "N" or "_N" in device, kind)
            for instance, device, kind in devices}


@pytest.fixture(scope="module")
def extracted(drawn):
    return extract(drawn[1])


def nets_of_labels(drawn, extracted, name):
    extractor, layers = extracted
    found = []
    for layer, shapes in layers.items():
        for net, x, y in labels(drawn[1], layer):
            if net == name:
                found.append(extractor.probe_net(shapes, db.DPoint(x / 1000, y / 1000)))
    return found


@pytest.mark.parametrize("net", sorted(NETS))
def test_each_label_sits_on_its_net(drawn, extracted, flop, net):
    # mid joins x1's Q to x2's D, CLK both clocks, and the flops' own D, CLK and Q labels of inner nets are gone
    found = nets_of_labels(drawn, extracted, net)
    assert found and all(found)
    for probed in found:
        assert reached(extracted[0], probed) == wanted(flop, NETS[net]), net


def test_mid_is_labelled_on_li1_and_met1(drawn):
    _, finished = drawn
    for layer in (template.LI1_LABEL, template.MET1_LABEL):
        assert "mid" in {net for net, _, _ in labels(finished, layer)}


@pytest.mark.parametrize("instance", ["x1", "x2"])
@pytest.mark.parametrize("probe", sorted(PROBES))
def test_flop_probes_take_the_flattened_names(drawn, extracted, flop, instance, probe):
    found = nets_of_labels(drawn, extracted, f"{instance}_{probe}")
    assert len(found) == 1 and found[0]
    sources_and_drains = {item for item in reached(extracted[0], found[0]) if item[2] == "SD"}
    assert sources_and_drains == wanted(flop, {(instance, device, "SD") for device in PROBES[probe]})


def test_no_flop_probe_keeps_its_own_name(drawn):
    _, finished = drawn
    names = {net for layer in (template.LI1_LABEL, template.MET1_LABEL) for net, _, _ in labels(finished, layer)}
    assert not names & set(PROBES)
    assert names == {"D", "CLK", "Q", "mid", "VPWR", "VGND"} | {f"{instance}_{probe}" for instance in ("x1", "x2")
                                                                 for probe in PROBES}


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


# OTHER CELLS

@pytest.mark.parametrize("name", sorted(OTHER_CELLS))
def test_the_flop_and_other_cells_are_drawn_as_before(fresh_build, name):
    assert fingerprint(fresh_build / "gds" / f"{name}.gds") == OTHER_CELLS[name]


# COMPOSITIONS THE GENERATOR REFUSES

def test_a_wire_just_inside_met1_2_is_refused():
    # On the track at y 1.295 um the via at x1's Q keeps 130 nm from x1's slave_k met1. The built mid wire on
    # 2.035 um keeps exactly 140 nm from slave_k and ckn.
    near = dataclasses.replace(description(), wires=(Wire("mid", 3, (("x1", "Q"),)),))
    with pytest.raises(ValueError, match=r"the wire of mid at \(5855,1180;6145,1410\) comes within met1.2 "
                                         r"\(140 nm\) of met1 at \(2900,1180;5725,1780\)"):
        compose(CELL, CDL, near)


def test_a_via_pad_outside_the_pin_is_refused():
    # Q's li1 widens to take a pad only from y 1.210 um to 2.120 um, so a pad on the track at 2.405 um leaves it
    off = dataclasses.replace(description(), wires=(Wire("mid", 6, (("x1", "Q"), ("x2", "D"))),))
    with pytest.raises(ValueError, match=r"the wire of mid at \(6000, 2405\) has no via pad inside the li1 of x1's Q"):
        compose(CELL, CDL, off)


def test_a_wire_of_another_net_is_refused():
    crossed = dataclasses.replace(description(), wires=(Wire("mid", 5, (("x1", "Q"), ("x2", "Q"))),))
    with pytest.raises(ValueError, match="ends on pin Q of x2, which the schematic joins to Q"):
        compose(CELL, CDL, crossed)


def test_a_wire_to_a_pin_without_label_is_refused():
    unlabelled = dataclasses.replace(description(), wires=(Wire("VPWR", 5, (("x1", "VPWR"),)),))
    with pytest.raises(ValueError, match="cimeta_dff_1 has no label of pin VPWR"):
        compose(CELL, CDL, unlabelled)


@pytest.mark.parametrize("instances", [(Placed("x1"),), (Placed("x1"), Placed("x2"), Placed("x1")),
                                       (Placed("x1"), Placed("x3"))])
def test_placing_other_than_the_schematic_instances_is_refused(instances):
    with pytest.raises(ValueError, match=r"but the schematic has the instances \['x1', 'x2'\]"):
        compose(CELL, CDL, dataclasses.replace(description(), instances=instances))


def test_a_wire_to_an_unknown_instance_is_refused():
    stray = dataclasses.replace(description(), wires=(Wire("mid", 5, (("x1", "Q"), ("x3", "D"))),))
    with pytest.raises(ValueError, match="ends on x3, which the schematic lacks"):
        compose(CELL, CDL, stray)


def test_a_port_left_unlabelled_is_refused(tmp_path):
    # a port that no instance's pin reaches gets no label
    wider = variant(tmp_path, ("D CLK Q VPWR VGND VPB VNB\n", "D CLK Q R VPWR VGND VPB VNB\n"), ("Q:O", "Q:O R:I"))
    with pytest.raises(ValueError, match="port R has no pin label"):
        compose(CELL, wider, description())


def test_missing_and_garbled_schematics_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="not found"):
        compose(CELL, tmp_path / "none.cdl", description())
    garbled = variant(tmp_path, ("x2 mid CLK Q VPWR", "x2 mid CLK VPWR"))
    with pytest.raises(ValueError, match="x2 gives 6 nets to the 7 ports of cimeta_dff_1"):
        compose(CELL, garbled, description())


def test_a_device_beside_the_instances_is_refused(tmp_path):
    device = variant(tmp_path, (".ENDS", "XN9 Q mid VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n.ENDS"))
    with pytest.raises(ValueError, match="XN9 is no instance of a cell"):
        compose(CELL, device, description())
