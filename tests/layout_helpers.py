import hashlib
import importlib.util
from pathlib import Path

import klayout.db as db

from cimeta import build, template
from cimeta.layout.chain import chain_layout
from cimeta.layout.finish import finish
from cimeta.layout.rules import MET1_SPACE
from cimeta.schematic import read_schematic

ROOT = Path(__file__).resolve().parents[1]
# met1 of the sky130hs via L1M1_PR in both orientations, half width and half height in nm
VIA_MET1 = ((145, 115), (115, 145))
# each layer by how far it keeps from the sides
SIDE_KEEP_OUTS = [
    (template.DIFF, template.EDGE_DIFF), (template.POLY, template.EDGE_POLY), (template.LICON, template.EDGE_LICON),
    (template.LI1, template.EDGE_LI1), (template.MET1, template.EDGE_MET1)]


# SCHEMATICS AND DRAWINGS

def schematic_variant(source, path, changes, companions=()):
    """A copy of the schematic source at path with each (old, new) text exchanged once. The schematics in
    companions are copied into their own cell folders beside path's, where the subcircuits they define are found."""
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    for companion in companions:
        copy = path.parent.parent / companion.parent.name / companion.name
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(companion.read_text())
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def layout_module(cell):
    spec = importlib.util.spec_from_file_location(f"{cell}_layout", ROOT / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def draw_chain(tmp_path, name, cdl, chain):
    library, plan = chain_layout(name, cdl, chain)
    raw = tmp_path / "raw.gds"
    library.write_gds(str(raw))
    finished = tmp_path / f"{name}.gds"
    finish(raw, name, "logic", finished, read_schematic(name, cdl).ports)
    return raw, finished, plan


def finished_cell(tmp_path, name):
    _, raw = build.raw_layout(name, tmp_path)
    finished = tmp_path / f"{name}.gds"
    finish(raw, name, build.kind(name), finished, read_schematic(name, ROOT / "cells" / name / f"{name}.cdl").ports)
    return raw, finished


# READING A LAYOUT

def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(path, layer):
    layout, cell = read(path)
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def labels(path, layer):
    layout, cell = read(path)
    return [(text.string, text.trans.disp.x, text.trans.disp.y)
            for text in db.Texts(cell.begin_shapes_rec(layout.layer(*layer))).each()]


def spot(x, y):
    return db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))


def fingerprint(path):
    layout = db.Layout()
    layout.read(str(path))
    lines = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for cell in layout.each_cell():
            lines += [f"{cell.name} {info.layer}/{info.datatype} {shape}" for shape in cell.shapes(index).each()]
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


# DEVICES

def gate_sizes(path):
    """(model, width, length) in nm of every gate, where poly crosses diffusion."""
    found = []
    for gate in (region(path, template.POLY) & region(path, template.DIFF)).each():
        assert gate.is_box(), gate
        box = gate.bbox()
        model = template.NMOS if box.top <= template.NWELL_Y else template.PMOS
        found.append((model, box.height(), box.width()))
    return found


def schematic_sizes(cell, cdl):
    return [(device.model, round(device.w * 1000), round(device.l * 1000)) for device in read_schematic(cell, cdl).devices]


def extracted_nets(path):
    """{net: the devices (gate x, is NMOS) whose source or drain it reaches}, nets named by their labels."""
    layout = db.Layout()
    layout.read(str(path))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.top_cell(), []))

    def layer(pair, name):
        return extractor.make_layer(layout.layer(*pair), name)

    diff, poly, licon = layer(template.DIFF, "diff"), layer(template.POLY, "poly"), layer(template.LICON, "licon")
    li1, mcon, met1 = layer(template.LI1, "li1"), layer(template.MCON, "mcon"), layer(template.MET1, "met1")
    nwell = layer(template.NWELL, "nwell")
    li1_text = extractor.make_text_layer(layout.layer(*template.LI1_LABEL), "li1_text")
    gate = poly & diff
    source_drain = diff - poly
    for kind, area in (("nmos", gate - nwell), ("pmos", gate & nwell)):
        extractor.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                                  {"SD": source_drain, "G": area, "P": poly})
    for first, second in ((source_drain, licon), (poly, licon), (licon, li1), (li1, mcon), (mcon, met1)):
        extractor.connect(first, second)
    extractor.connect(li1)
    extractor.connect(met1)
    extractor.connect(li1, li1_text)
    extractor.extract_netlist()
    circuit = next(extractor.netlist().each_circuit_top_down())
    reached = {}
    for device in circuit.each_device():
        x, y = round(device.trans.disp.x * 1000), round(device.trans.disp.y * 1000)
        for terminal in ("S", "D"):
            reached.setdefault(device.net_for_terminal(terminal).name, set()).add((x, y < template.NWELL_Y))
    return reached


# SPACING

def clear_of(shapes, left, bottom, right, top):
    """Whether the box keeps met1.2 from every shape."""
    reach = MET1_SPACE - 1
    return db.Region(db.Box(left - reach, bottom - reach, right + reach, top + reach)).interacting(shapes).is_empty()


def via_clear_of(shapes, x, y):
    """Whether a via at (x, y) in either orientation keeps met1.2 from every shape."""
    return any(clear_of(shapes, x - half_x, y - half_y, x + half_x, y + half_y) for half_x, half_y in VIA_MET1)


def outside(path, layer, keep, bottom, top):
    """The shapes of layer outside the box from keep right of the cell's left side to keep left of its right side,
    bottom to top."""
    width = region(path, template.BOUNDARY).bbox().width()
    return region(path, layer) - db.Region(db.Box(keep, bottom, width - keep, top))
