import json
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import time

from cimeta import template
from cimeta.schematic import read_schematic

REPO = pathlib.Path(__file__).resolve().parents[2]
TECH_FILE = REPO / "cimeta" / "tech" / "sky130.py"
PLACERS = ("hierarchical", "meta")


class PlacementError(Exception):
    """A placement file is missing or does not fit the netlist."""


# NETLIST FOR LCLAYOUT
# The schematic is flattened and the bodies dropped.

def supply_names(ports):
    ground = [port for port in ports if port.upper() == "VGND"]
    supply = [port for port in ports if port.upper() == "VPWR"]
    if len(ground) != 1 or len(supply) != 1:
        raise ValueError("the cell needs exactly one VPWR and one VGND port")
    return supply[0], ground[0]


def write_lcl_netlist(cell, cdl, out_path):
    """Write the flattened cell for lclayout: the body ports VPB and VNB are dropped.

    KLayout's SPICE reader, which lclayout uses, takes M elements with four nodes only, so
    each body node is written as the device's rail (NMOS to VGND, PMOS to VPWR): lclayout
    reads only source, gate and drain, and its LVS drops the body. Model names are kept.
    Returns {device name: model}."""
    schematic = read_schematic(cell, cdl)
    supply, ground = supply_names(schematic.ports)
    pins = [port for port in schematic.ports if port.upper() not in ("VPB", "VNB")]
    lines = [f"* lclayout netlist of {cell}, written by cimeta/layout/lcl.py from {pathlib.Path(cdl).name}",
             f".SUBCKT {cell} {' '.join(pins)}"]
    models = {}
    for device in schematic.devices:
        for net in (device.drain, device.gate, device.source):
            if net.upper() in ("VPB", "VNB"):
                raise ValueError(f"{cell}: device {device.name} has body net {net} on a source, drain or gate")
        # lclayout draws one transistor for each element and reads no multiplier
        if device.m != 1:
            raise ValueError(f"{cell}: device {device.name} has m={device.m}; write one element for each transistor")
        body = ground if _is_nmos(device.model) else supply
        lines.append(f"M{device.name} {device.drain} {device.gate} {device.source} {body} {device.model} "
                     f"W={device.w:g}u L={device.l:g}u")
        models[device.name] = device.model
    lines.append(f".ENDS {cell}")
    pathlib.Path(out_path).write_text("\n".join(lines) + "\n")
    return models


def reader_name(name):
    """A device or net name as KLayout's SPICE reader gives it, and lclayout writes it (X1_N0 for x1_N0)."""
    return name.upper()


def model_of(models, name):
    """The model of a device named as KLayout's SPICE reader names it."""
    found = [model for device, model in models.items() if reader_name(device) == reader_name(name)]
    if len(found) != 1:
        raise KeyError(f"{len(found)} devices of the netlist are named {name} in any case")
    return found[0]


def _is_nmos(model):
    return "nfet" in model.lower()


# LCLAYOUT WITH OUR ADJUSTMENTS
# Imported lazily, because only the child process needs lclayout.

def _classes():
    import klayout.db as db
    from lclayout import standalone
    from lclayout.layout.transistor import DefaultTransistorLayout
    from lclayout.place.place import ChannelType

    class CimetaTransistorLayout(DefaultTransistorLayout):
        """lclayout's transistor with the diffusion narrowed to the row template.

        The diffusion reaches diffusion_edge_to_cell_edge short of the next gate column's
        cell edge (gate +- 345), so the router's contact columns, which lclayout puts at
        the diffusion ends plus the licon.5a enclosure, fall at gate +- 220 (licon.11).
        The box the router sees is shorter in y by the licon.5c excess, so contact rows
        keep 60 nm of diffusion above and below."""

        def __init__(self, abstract_transistor, location, tech):
            super().__init__(abstract_transistor, location, tech)
            box = self._active_box
            centre = box.center().x
            half = tech.unit_cell_width - tech.diffusion_edge_to_cell_edge
            half_gate = self._gate_path.width // 2
            enclosure = tech.minimum_enclosure[(self.l_diffusion,
                                                l_contact[self.l_diffusion])]
            inset = tech.diff_contact_enclosure_end - enclosure
            contact_reach = tech.via_size[l_contact[self.l_diffusion]] // 2 + enclosure
            bottom, top = box.bottom + inset, box.top - inset
            if location[1] % 2 == 0:    # NMOS row: no contact row next to the VGND rail
                bottom = max(bottom, tech.contact_row_from_rail - contact_reach)
            else:                       # PMOS row: none next to the VPWR rail
                top = min(top, tech.unit_cell_height - tech.contact_row_from_rail + contact_reach)
            self._drawn_box = db.Box(centre - half, box.bottom, centre + half, box.top)
            self._active_box = db.Box(centre - half, bottom, centre + half, top)
            self._source_box = db.Box(centre - half, box.bottom, centre - half_gate, box.top)
            self._drain_box = db.Box(centre - half_gate, box.bottom, centre + half, box.top)

        def draw(self, shapes):
            seen = self._active_box
            self._active_box = self._drawn_box
            try:
                super().draw(shapes)
            finally:
                self._active_box = seen

    from lclayout.layout.layers import l_ndiffusion, l_pdiffusion, l_ndiff_contact, l_pdiff_contact
    l_contact = {l_ndiffusion: l_ndiff_contact, l_pdiffusion: l_pdiff_contact}

    class CimetaLcLayout(standalone.LcLayout):
        models = {}

        def _01_load_netlist(self, netlist_path, cell_name):
            super()._01_load_netlist(netlist_path, cell_name)
            self.io_pins = sorted(self.io_pins)     # a set of str: its order follows the hash seed
            for transistor in self._transistors_abstract:
                nmos = _is_nmos(model_of(self.models, transistor.name))
                transistor.channel_type = ChannelType.NMOS if nmos else ChannelType.PMOS

        def _04_draw_transistors(self):
            # lclayout returns a set of (transistor, location): sorted, so the order is fixed
            locations = sorted(self._abstract_cell.get_transistor_locations(), key=lambda item: item[1][::-1])
            self._transistor_layouts = {transistor: CimetaTransistorLayout(transistor, (x, y), self.tech)
                                        for transistor, (x, y) in locations}
            for layout in self._transistor_layouts.values():
                layout.draw(self.shapes)

        def _08_2_insert_well_taps(self, vdd_net, gnd_net):
            pass    # no taps in a logic cell: cimeta_tap_1 ties the wells

        def _08_03_connect_well_taps(self, gnd_net, vdd_net):
            pass

    return CimetaLcLayout


def _stable_routing():
    """Make lclayout's router give the same routes in every process and with any hash seed.

    Two orders changed from run to run and decided the router's ties: the terminal lists,
    which follow KLayout's shape and net order (that follows memory addresses), and the
    HV router's split nodes (orientation, node), built from a set holding None, whose hash
    is a memory address in Python 3.11. The wrappers sort the terminals and renumber the
    split graph 0, 1, 2, ... in the sorted order of the node names; lclayout is not changed."""
    import networkx as nx
    from lclayout import router
    from lclayout.graphrouter import hv_router
    build = hv_router._build_hv_routing_graph
    if getattr(build, "cimeta_stable", False):
        return

    def sorted_terminals(extract):
        return lambda *args: sorted((net, sorted(nodes)) for net, nodes in extract(*args))

    def stable(graph, orientation_change_penalty=1):
        hv, mapping, _reverse = build(graph, orientation_change_penalty=orientation_change_penalty)
        nodes = sorted(hv.nodes, key=repr)
        number = {node: i for i, node in enumerate(nodes)}
        out = nx.Graph()
        out.add_nodes_from(range(len(nodes)))
        out.add_edges_from(sorted((min(number[a], number[b]), max(number[a], number[b]), data)
                                  for a, b, data in hv.edges(data=True)))
        mapping = {node: {orientation: number[part] for orientation, part in sorted(split.items(), key=repr)}
                   for node, split in mapping.items()}
        reverse = {part: node for node, split in mapping.items() for part in split.values()}
        return out, mapping, {i: reverse[i] for i in range(len(nodes))}

    stable.cimeta_stable = True
    hv_router._build_hv_routing_graph = stable
    router.extract_terminal_nodes = sorted_terminals(router.extract_terminal_nodes)
    router.extract_terminal_nodes_by_lvs = sorted_terminals(router.extract_terminal_nodes_by_lvs)


def _routing_grid():
    """Rebuild lclayout's routing grid with columns at the sides' poly licons and at the li1 tracks.

    The finisher grows npc around each poly licon (licon.15) and keeps npc half of npc.2 from
    the sides. lclayout offers a poly contact at every grid node its spacing rules allow,
    which includes the outer contact columns (gate +- 220). This wrapper of lclayout's
    remove_illegal_routing_edges first rebuilds the grid with one more column on each side,
    at the nearest place a poly licon may take (the side plus the distance plus half a
    licon), so that a gate next to a side can still be contacted, and with li1 alone on
    every li1 track (template.LI1_X), where _pins_on_tracks offers the pins; then lets
    lclayout remove its illegal edges; then removes the poly-to-li1 vias nearer a side.
    lclayout is not changed, and the grid stays in sorted order."""
    import klayout.db as db
    from lclayout import router, routing_graph
    from lclayout.layout.layers import l_metal1, l_poly_contact, l_abutment_box
    remove = router.remove_illegal_routing_edges
    if getattr(remove, "cimeta_grid", False):
        return

    def remove_with_sides(graph, shapes, tech):
        outline = db.Region(shapes[l_abutment_box]).bbox()
        keep = tech.poly_contact_edge_to_cell_edge + tech.via_size[l_poly_contact] // 2
        low, high = outline.left + keep, outline.right - keep
        xs = sorted({x for _layer, (x, _y) in graph.nodes} | {low, high})
        ys = sorted({y for _layer, (_x, y) in graph.nodes})
        tracks = set(template.tracks(template.LI1_X, outline.left, outline.right))
        grid = routing_graph.create_routing_graph_base_v2(xs, ys, tech)
        tracked = routing_graph.create_routing_graph_base_v2(sorted(set(xs) | tracks), ys, tech)
        graph.clear()
        graph.add_edges_from((a, b, data) for a, b, data in grid.edges(data=True)
                             if not a[0] == b[0] == l_metal1)
        graph.add_edges_from((a, b, data) for a, b, data in tracked.edges(data=True)
                             if a[0] == b[0] == l_metal1)
        remove(graph, shapes, tech)
        near = sorted(((a, b) for a, b, data in graph.edges(data=True)
                       if data.get("layer") == l_poly_contact and not low <= a[1][0] <= high), key=repr)
        graph.remove_edges_from(near)
        graph.remove_nodes_from(sorted((node for node in graph if graph.degree(node) == 0), key=repr))

    remove_with_sides.cimeta_grid = True
    router.remove_illegal_routing_edges = remove_with_sides


def _pins_on_tracks():
    """Offer each I/O pin only at li1 nodes on an li1 track in x and a met1 track in y.

    lclayout joins a pin's virtual node to every li1 node and labels the node its route takes,
    which was often a contact column 20 nm off the li1 track, or a poly licon's column, so that
    a router's mcon on the tracks had its li1 pad partly outside the pin. This wrapper of
    create_virtual_terminal_nodes lets lclayout make the nets' own terminals and then joins each
    pin, with lclayout's weights, to the li1 nodes on both tracks only. Every li1 wire reaches
    half its width (85 nm) around each node it passes, so an mcon there has its pad inside the pin."""
    from lclayout import router
    create = router.create_virtual_terminal_nodes
    if getattr(create, "cimeta_tracks", False):
        return

    def on_tracks(graph, terminals_by_net, io_pins, tech):
        nodes = create(graph, terminals_by_net, [], tech)
        points = sorted(node[1] for node in graph if _on_layer(node, tech.pin_layer))
        right = max((x for x, _y in points), default=0)
        top = max((y for _x, y in points), default=0)
        xs = set(template.tracks(template.LI1_X, 0, right))
        ys = set(template.tracks(template.MET1_Y, 0, top))
        access = [(x, y) for x, y in points if x in xs and y in ys]
        if io_pins and not access:
            raise RuntimeError("the routing grid has no li1 node on an li1 track and a met1 track for the pins")
        for number, net in enumerate(io_pins):
            virtual = ("virtual_pin", net, number)
            nodes[net].append(virtual)
            for x, y in access:
                # lclayout's pin weight, so that no route passes through a pin's virtual node
                weight = 10000000 + (y - tech.unit_cell_height // 2) // tech.routing_grid_pitch_y
                graph.add_edge(virtual, (tech.pin_layer, (x, y)), weight=weight)
        return nodes

    on_tracks.cimeta_tracks = True
    router.create_virtual_terminal_nodes = on_tracks


def _on_layer(node, layer):
    return isinstance(node, tuple) and len(node) == 2 and node[0] == layer and isinstance(node[1], tuple)


def _poly_pad_router(tech, sub_router):
    """lclayout's HV router, told about the li1 that _extend_li_over_contacts adds later.

    The technology file gives poly licons no li1 enclosure, so lclayout keeps another net's
    li1 only as far from a poly licon as from a bare licon. The pad drawn after routing
    reaches tech.li1_contact_extension_y (li.5) above and below the licon, so li1 nodes
    of other nets closer than li.3 to that pad are added to the poly licon's conflicts
    (lclayout marks a node as used by every net whose route holds a node it conflicts with)."""
    from lclayout.graphrouter.hv_router import HVGraphRouter
    from lclayout.layout.layers import l_poly_contact, l_metal1
    half_licon = tech.via_size[l_poly_contact] // 2
    half_wire = tech.wire_width[l_metal1] // 2
    space = tech.min_spacing[(l_metal1, l_metal1)]
    reach_x = half_licon + space + half_wire
    reach_y = half_licon + tech.li1_contact_extension_y + space + half_wire

    class PolyPadRouter(HVGraphRouter):
        def route(self, graph, signals, reserved_nodes=None, node_conflict=None,
                  equivalent_nodes=None, is_virtual_node_fn=None):
            conflicts = dict(node_conflict or {})
            li1 = sorted(node[1] for node in graph if _on_layer(node, l_metal1))
            for node in sorted((node for node in graph if _on_layer(node, l_poly_contact)), key=repr):
                x, y = node[1]
                near = {(l_metal1, point) for point in li1
                        if abs(point[0] - x) < reach_x and abs(point[1] - y) < reach_y}
                conflicts[node] = set(conflicts.get(node, ())) | near
            return super().route(graph, signals, reserved_nodes=reserved_nodes, node_conflict=conflicts,
                                 equivalent_nodes=equivalent_nodes, is_virtual_node_fn=is_virtual_node_fn)

    return PolyPadRouter(sub_router, orientation_change_penalty=tech.orientation_change_penalty)


def _clip_poly(layout, top, tech):
    """Trim poly to poly_edge_to_cell_edge from the left and right cell edges.

    lclayout encloses a poly licon by licon.8a's 80 nm on all four sides; at an outer
    contact column (220 nm from the gate) that pad reaches 95 nm from the cell edge. The
    trimmed pad keeps 70 nm (licon.8) on that side and 80 nm above and below (licon.8a)."""
    import klayout.db as db
    from lclayout.layout.layers import layermap, l_poly, l_abutment_box
    outline = db.Region(top.shapes(layout.layer(*layermap[l_abutment_box]))).bbox()
    edge = tech.poly_edge_to_cell_edge
    poly_layer = layout.layer(*layermap[l_poly])
    poly = db.Region(top.shapes(poly_layer))
    keep = db.Region(db.Box(outline.left + edge, outline.bottom - 10 * edge,
                            outline.right - edge, outline.top + 10 * edge))
    top.shapes(poly_layer).clear()
    top.shapes(poly_layer).insert(poly & keep)


def _extend_li_over_contacts(layout, top, tech):
    """Give every licon li1 80 nm above and below it (li.5).

    lclayout can only enclose a contact on all four sides alike. Square 330 nm li1 pads on
    contacts 440 nm apart across a gate leave 110 nm (li.3), and a square pad on a poly
    contact next to a side's gate would keep too little from the li1 of the diffusion beside
    it, so the technology file asks for no li1 enclosure of any licon and the li.5 enclosure
    is added here, in y only."""
    import klayout.db as db
    from lclayout.layout.layers import (layermap, l_ndiff_contact, l_pdiff_contact,
                                        l_poly_contact, l_metal1)
    extension = tech.li1_contact_extension_y
    li1 = top.shapes(layout.layer(*layermap[l_metal1]))
    for contact_layer in (l_ndiff_contact, l_pdiff_contact, l_poly_contact):
        for contact in db.Region(top.shapes(layout.layer(*layermap[contact_layer]))).each():
            box = contact.bbox()
            li1.insert(db.Box(box.left, box.bottom - extension, box.right, box.top + extension))
    merged = db.Region(li1).merged()
    texts = [shape.text for shape in li1.each() if shape.is_text()]
    li1.clear()
    li1.insert(merged)
    for text in texts:
        li1.insert(text)


def _fill_notches(layout, top, tech):
    """Fill same-polygon notches narrower than the spacing rule (tech.notch_fill).

    lclayout's own step fails on KLayout 0.30, so its fill_notches is called here on
    each merged polygon alone, which cannot join two nets."""
    import klayout.db as db
    from lclayout.layout.layers import layermap
    from lclayout.layout.notch_removal import fill_notches
    for layer, notch in tech.notch_fill.items():
        shapes = top.shapes(layout.layer(*layermap[layer]))
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        merged = db.Region(shapes).merged()
        filled = db.Region()
        for polygon in merged.each():
            filled += fill_notches(db.Region(polygon.downcast() if hasattr(polygon, "downcast") else polygon), notch)
        shapes.clear()
        shapes.insert(filled.merged())
        for text in texts:
            shapes.insert(text)


def _lvs(layout, top, netlist_path, models):
    """lclayout's own quick LVS (S/G/D only), with our model names matched to its classes."""
    import klayout.db as db
    from lclayout.lvs import lvs
    reference = lvs.read_netlist_mos4_to_mos3(str(netlist_path))
    extracted = lvs.extract_netlist(layout, top)
    comparer = db.NetlistComparer()
    comparer.dont_consider_net_names = True
    for model in set(models.values()):
        ours = extracted.device_class_by_name("NMOS" if _is_nmos(model) else "PMOS")
        theirs = reference.device_class_by_name(model)
        if ours is not None and theirs is not None:
            comparer.same_device_classes(ours, theirs)
    reference.simplify()
    extracted.simplify()
    return comparer.compare(extracted, reference)


def _run(cell, netlist, models_json, placement, out_gds, placer, candidates, signal_router):
    """The child process: one lclayout run. Writes out_gds, and placement when placing."""
    import logging
    import klayout.db as db
    from lclayout import tech_util
    from lclayout.graphrouter.pathfinder import PathFinderGraphRouter
    from lclayout.graphrouter.signal_router import DijkstraRouter, ApproxSteinerTreeRouter
    from lclayout.place.euler_placer import HierarchicalPlacer
    from lclayout.place.meta_placer import MetaTransistorPlacer

    logging.basicConfig(level=logging.WARNING, format="lclayout %(levelname)s: %(message)s")
    tech = tech_util.load_tech_file(str(TECH_FILE))
    _stable_routing()
    _routing_grid()
    _pins_on_tracks()
    layout_cls = _classes()
    layout_cls.models = json.loads(pathlib.Path(models_json).read_text())
    placers = {"hierarchical": HierarchicalPlacer, "meta": MetaTransistorPlacer}
    signal = {"dijkstra": DijkstraRouter, "steiner": ApproxSteinerTreeRouter}[signal_router]()
    router = _poly_pad_router(tech, PathFinderGraphRouter(
        signal, max_iterations=int(os.environ.get("LCL_MAX_ITER", "1000"))))
    layout = db.Layout()
    lcl = layout_cls(tech=tech, layout=layout,
                     placer=placers.get(placer, HierarchicalPlacer)(), router=router)
    lcl._place_max_candidates = candidates
    top, pins, _debug = lcl.create_cell_layout(cell, str(netlist), str(placement))
    _clip_poly(layout, top, tech)
    _extend_li_over_contacts(layout, top, tech)
    _fill_notches(layout, top, tech)
    if not _lvs(layout, top, netlist, layout_cls.models):
        raise RuntimeError(f"{cell}: lclayout's LVS of the routed cell failed")
    folder = pathlib.Path(out_gds).parent / ("lcl_" + cell)
    folder.mkdir(parents=True, exist_ok=True)
    for writer in tech.output_writers:
        writer.write_layout(layout=layout, pin_geometries=pins, top_cell=top, output_dir=str(folder))
    shutil.move(str(folder / f"{cell}.gds"), str(out_gds))
    shutil.rmtree(folder, ignore_errors=True)


def _child(cell, netlist, models, placement, out_gds, placer="", candidates=1, signal_router="dijkstra"):
    models_json = pathlib.Path(netlist).with_suffix(".models.json")
    models_json.write_text(json.dumps(models))
    env = dict(os.environ, PYTHONHASHSEED="0", PYTHONPATH=str(REPO))
    args = [str(value) for value in (cell, netlist, models_json, placement, out_gds, placer, candidates, signal_router)]
    code = "import sys; from cimeta.layout.lcl import _run; values = sys.argv[1:]; " \
           "_run(*values[:6], int(values[6]), values[7])"
    result = subprocess.run([sys.executable, "-c", code, *args], env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"lclayout failed for {cell}:\n{result.stderr[-4000:]}")
    return result.stderr


# PLACE AND ROUTE

def check_placement(cell, cdl, placement):
    """Raise PlacementError unless `placement` places exactly the devices of `cdl`."""
    placement = pathlib.Path(placement)
    if not placement.is_file():
        raise PlacementError(f"{cell}: placement file {placement} is missing; placements are never "
                             f"computed in a build (create it once with cimeta.layout.lcl.new_placement)")
    data = json.loads(placement.read_text())
    problems = []

    # The placement holds the names that lclayout read, so the schematic's are compared in that case.
    devices = {}
    for device in read_schematic(cell, cdl).devices:
        name = reader_name(device.name)
        if name in devices:
            problems.append(f"two devices of the netlist are named {name} in any case")
        devices[name] = tuple(reader_name(net) for net in (device.source, device.gate, device.drain))
    if data.get("cell_name") != cell:
        problems.append(f"cell_name is {data.get('cell_name')!r}")
    placed = data.get("transistor_nets", {})
    if set(placed) != set(devices):
        problems.append(f"devices {sorted(set(placed) ^ set(devices))} are in only one of them")
    for name in sorted(set(placed) & set(devices)):
        source, gate, drain = placed[name]
        if gate != devices[name][1] or {source, drain} != {devices[name][0], devices[name][2]}:
            problems.append(f"{name} is placed as {placed[name]} but the netlist has {devices[name]}")
    if set(data.get("transistor_locations", {})) != set(placed):
        problems.append("transistor_locations and transistor_nets differ")
    if problems:
        raise PlacementError(f"placement {placement} does not match netlist {cdl}: " + "; ".join(problems))


def place_and_route(cell: str, cdl: pathlib.Path, placement: pathlib.Path, out_gds: pathlib.Path) -> float:
    """Route `cell` from its committed placement and write the raw lclayout GDS to out_gds.

    The GDS holds one cell named `cell` with diff, poly, licon, li1 (rails, routes, pin and
    label), mcon/met1 if routed, and the cell outline on 235/4. Returns the run time in s."""
    start = time.time()
    cdl, placement, out_gds = pathlib.Path(cdl), pathlib.Path(placement), pathlib.Path(out_gds)
    check_placement(cell, cdl, placement)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"lcl_{cell}_") as scratch:
        scratch = pathlib.Path(scratch)
        netlist = scratch / f"{cell}.sp"
        models = write_lcl_netlist(cell, cdl, netlist)
        # lclayout rewrites the placement file it loads, so it gets a copy.
        shutil.copyfile(placement, scratch / "placement.json")
        _child(cell, netlist, models, scratch / "placement.json", out_gds.resolve())
    return time.time() - start


def new_placement(cell: str, cdl: pathlib.Path, placement: pathlib.Path,
                  out_gds: pathlib.Path = None, placer: str = "hierarchical",
                  candidates: int = 20, signal_router: str = "dijkstra") -> float:
    """Place `cell` afresh and write `placement` (e.g. cells/NAME/placement.json).

    For a developer, once per netlist: up to `candidates` placements are tried until one
    routes. The routed GDS goes to out_gds if given. Returns the run time in s."""
    if placer not in PLACERS:
        raise ValueError(f"placer must be one of {PLACERS}")
    start = time.time()
    cdl, placement = pathlib.Path(cdl), pathlib.Path(placement)
    with tempfile.TemporaryDirectory(prefix=f"lcl_{cell}_") as scratch:
        scratch = pathlib.Path(scratch)
        netlist = scratch / f"{cell}.sp"
        models = write_lcl_netlist(cell, cdl, netlist)
        gds = pathlib.Path(out_gds).resolve() if out_gds else scratch / f"{cell}.gds"
        _child(cell, netlist, models, scratch / "placement.json", gds, placer, candidates, signal_router)
        data = json.loads((scratch / "placement.json").read_text())
    placement.parent.mkdir(parents=True, exist_ok=True)
    placement.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return time.time() - start


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser(description="Place and route a cell with lclayout from its committed placement.")
    parser.add_argument("cell")
    parser.add_argument("--cells-dir", default=str(REPO / "cells"))
    parser.add_argument("--out", required=True, help="output GDS")
    parser.add_argument("--new-placement", metavar="PLACER", choices=PLACERS,
                        help="place afresh and (over)write cells/NAME/placement.json")
    args = parser.parse_args()
    folder = pathlib.Path(args.cells_dir) / args.cell
    cdl_path, placement_path = folder / f"{args.cell}.cdl", folder / "placement.json"
    if args.new_placement:
        seconds = new_placement(args.cell, cdl_path, placement_path, args.out, args.new_placement)
    else:
        seconds = place_and_route(args.cell, cdl_path, placement_path, args.out)
    print(f"{args.cell}: {args.out} in {seconds:.1f} s")
