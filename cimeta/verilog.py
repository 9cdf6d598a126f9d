import argparse
import itertools
import re
import sys
from pathlib import Path

from cimeta import liberty

SUPPLY_LINES = ["  supply1 VPWR;", "  supply0 VGND;", "  supply1 VPB;", "  supply0 VNB;"]
CONSTANTS = {"1": "1'b1", "0": "1'b0"}
LEVELS = "01x"
EDGE_WORDS = {"rise": "posedge", "fall": "negedge"}
STAGE_DELAY = 0.001     # ns, one step of the model's timescale
CHECK_EDGES = {"rising": "posedge", "falling": "negedge"}


def nearest(index, value):
    return min(range(len(index)), key=lambda position: abs(index[position] - value))


def written(value):
    """A table value as the Liberty file holds it, so that a model written from a library in memory and one written
    from its Liberty file agree to the last digit."""
    return float(liberty.number(value))


def entry(table, point):
    transition, load = point
    return written(table.values[nearest(table.index_1, transition)][nearest(table.index_2, load)])


def constraint_entry(table, transition):
    row = table.values[nearest(table.index_1, transition)]
    return written(row[nearest(table.index_2, transition)] if table.index_2 else row[0])


def udp_name(cell, pin):
    return f"{cell.name}_udp_{pin.name}"


# STORAGE
def level(function, levels):
    """0, 1 or x: the function over levels of 0, 1 and x, x where the unknown levels decide."""
    unknown = [name for name, value in levels.items() if value == "x"]
    values = set()
    for filled in itertools.product((0, 1), repeat=len(unknown)):
        state = {name: 0 if value == "x" else int(value) for name, value in levels.items()}
        state.update(zip(unknown, filled))
        values.add(liberty.evaluate(function, state))
    return str(values.pop()) if len(values) == 1 else "x"


def latch_next(storage, levels, state):
    enable, data = level(storage.attributes["enable"], levels), level(storage.attributes["data_in"], levels)
    if enable == "1":
        return data
    if enable == "0":
        return state
    return state if data == state != "x" else "x"


def flop_next(storage, before, after, state):
    clock_before, clock_after = level(storage.attributes["clocked_on"], before), level(storage.attributes["clocked_on"], after)
    data = level(storage.attributes["next_state"], after)
    if clock_before == "0" and clock_after == "1":
        return data
    if clock_before == clock_after or clock_before == "1" or clock_after == "0":
        return state
    # an edge from or to x may be the capturing one
    return state if data == state != "x" else "x"


STORAGE_KEYS = {"latch": ("enable", "data_in"), "ff": ("clocked_on", "next_state")}


def next_value(storage, before, after, state):
    if storage.kind == "latch":
        return latch_next(storage, after, state)
    return flop_next(storage, before, after, state)


def merged(rows, columns):
    """Rows with a column that takes 0, 1 and x alike, each folded into one row with ? there."""
    for column in columns:
        groups = {}
        for row in rows:
            groups.setdefault(row[:column] + ("",) + row[column + 1:], []).append(row)
        rows = []
        for key, group in groups.items():
            if sorted(row[column] for row in group) == sorted(LEVELS):
                rows.append(key[:column] + ("?",) + key[column + 1:])
            else:
                rows += group
    return rows


def storage_udp(cell, storage, inputs, notifier=True):
    """A sequential UDP for a latch or ff group: a row for every edge of every input, over every level of the
    others and of the stored value, that settles the next value; a notifier edge makes it x."""
    if storage.kind not in STORAGE_KEYS:
        raise ValueError(f"{cell.name}: cannot map a {storage.kind} group")
    for key in STORAGE_KEYS[storage.kind]:
        if key not in storage.attributes:
            raise ValueError(f"{cell.name}: the {storage.kind} group has no {key}")
    text = " ".join(storage.attributes[key] for key in STORAGE_KEYS[storage.kind])
    names = [name for name in inputs if re.search(rf"\b{re.escape(name)}\b", text)]
    checked = ("?",) if notifier else ()
    rows = []
    for position, name in enumerate(names):
        for before, after in ((a, b) for a in LEVELS for b in LEVELS if a != b):
            for others in itertools.product(LEVELS, repeat=len(names) - 1):
                columns = list(others[:position]) + [f"({before}{after})"] + list(others[position:])
                levels = dict(zip(names, columns))
                levels[name] = before
                earlier = dict(levels)
                levels[name] = after
                following = [next_value(storage, earlier, levels, state) for state in LEVELS]
                if following == list(LEVELS):
                    rows.append((*columns, *checked, "?", "-"))
                elif len(set(following)) == 1 and following[0] != "x":
                    rows.append((*columns, *checked, "?", following[0]))
                else:
                    rows += [(*columns, *checked, state, value) for state, value in zip(LEVELS, following) if value != "x"]
    rows = merged(rows, range(len(names)))
    if notifier:
        rows.append(tuple(["?"] * len(names) + ["*", "?", "x"]))
    state = storage.names[0]
    ports = [*names, "notifier"] if notifier else names
    heading = (*ports, state, "next")
    widths = [max(len(word) for word in column) for column in zip(heading, *rows)]

    def line(words, start):
        cells = [word.ljust(width) for word, width in zip(words, widths)]
        return f"{start}{' '.join(cells[:-2])} : {cells[-2]} : {cells[-1].rstrip()}"

    lines = [f"primitive {cell.name}_udp_{state} ({state}, {', '.join(ports)});",
             f"  output {state};", f"  input {', '.join(ports)};", f"  reg {state};", "  table",
             line(heading, "  // "), *(line(row, "     ") + " ;" for row in rows), "  endtable", "endprimitive"]
    return names, lines


def chain_stages(cell, table):
    """An ff group for each node of a statetable of flops on one clock: where the clock input rises (or falls),
    a node takes an input or another node, and otherwise it keeps its value. Any other statetable is refused."""
    inputs, nodes = table.inputs, table.nodes
    cases = []
    for before in itertools.product((0, 1), repeat=len(inputs)):
        # no input moves, or one does
        for moved in [None, *inputs]:
            after = {name: level ^ (name == moved) for name, level in zip(inputs, before)}
            for present in itertools.product((0, 1), repeat=len(nodes)):
                present = dict(zip(nodes, present))
                try:
                    following = liberty.next_nodes(table, dict(zip(inputs, before)), after, present)
                except ValueError as error:
                    raise ValueError(f"{cell.name}: cannot map the statetable: {error}") from None
                cases.append((dict(zip(inputs, before)), after, present, following))

    stages = []
    for node in nodes:
        found = []
        for clock, level in itertools.product(inputs, (1, 0)):
            for source in [*inputs, *nodes]:
                if source in (clock, node):
                    continue
                if all(following[node] == ((after | present)[source] if (before[clock], after[clock]) == (1 - level, level)
                                           else present[node]) for before, after, present, following in cases):
                    found.append(liberty.Storage("ff", (node, f"{node}_N"),
                                                 {"clocked_on": clock if level else f"!{clock}", "next_state": source}))
        if len(found) != 1:
            raise ValueError(f"{cell.name}: cannot map statetable node {node}, which is "
                             f"{'no' if not found else 'more than one'} flop on one clock edge")
        stages += found
    return stages


def udp(cell, pin, inputs):
    """A combinational UDP for the pin's function, with a row for every mix of 0, 1 and x that settles it."""
    names = [name for name in inputs if re.search(rf"\b{re.escape(name)}\b", pin.function)]
    rows = []
    for levels in itertools.product("01x", repeat=len(names)):
        unknown = [position for position, level in enumerate(levels) if level == "x"]
        values = set()
        for filled in itertools.product((0, 1), repeat=len(unknown)):
            state = {name: int(level) if level != "x" else 0 for name, level in zip(names, levels)}
            state.update({names[position]: value for position, value in zip(unknown, filled)})
            try:
                values.add(liberty.evaluate(pin.function, state))
            except ValueError as error:
                raise ValueError(f"{cell.name}: cannot map function {pin.function!r} of pin {pin.name}: {error}") from None
        if len(values) == 1:
            rows.append(f"    {' '.join(levels)} : {values.pop()} ;")
    return names, [f"primitive {udp_name(cell, pin)} ({pin.name}, {', '.join(names)});",
                   f"  output {pin.name};", f"  input {', '.join(names)};", "  table",
                   f"  // {' '.join(names)} : {pin.name}", *rows, "  endtable", "endprimitive"]


def primitive(cell, pin, inputs):
    """The output's statement in the module, and the UDP it needs (or None)."""
    function = re.sub(r"[\s()]", "", pin.function or "")
    if function in CONSTANTS:
        return f"  assign {pin.name} = {CONSTANTS[function]};", None
    if function.startswith("!") and function[1:] in inputs:
        return f"  not ({pin.name}, {function[1:]});", None
    if function in inputs:
        return f"  buf ({pin.name}, {function});", None
    if not function:
        raise ValueError(f"{cell.name}: cannot map the empty function of pin {pin.name}")
    names, lines = udp(cell, pin, inputs)
    return f"  {udp_name(cell, pin)} {pin.name.lower()}0 ({pin.name}, {', '.join(names)});", lines


def checks(cell, pins, transition):
    """$setuphold, $setup, $hold and $width lines from the constraint arcs, each at the table entry nearest to
    transition on both pins, and the pins whose delayed copies the storage reads."""
    lines, delayed = [], []
    for pin in pins:
        limits = {}
        for arc in pin.timing:
            match = re.fullmatch(r"(setup|hold)_(rising|falling)", arc.timing_type)
            if match:
                kind, clock = match.groups()
                for edge in ("rise", "fall"):
                    table = getattr(arc, f"{edge}_constraint")
                    if table is not None:
                        limits.setdefault((arc.related_pin, clock, edge), {})[kind] = constraint_entry(table, transition)
            elif arc.timing_type == "min_pulse_width":
                for edge in ("rise", "fall"):
                    table = getattr(arc, f"{edge}_constraint")
                    if table is not None:
                        lines.append(f"    $width({EDGE_WORDS[edge]} {pin.name}, {constraint_entry(table, transition):.4f}, 0, notifier);")
        for (related, clock, edge), found in limits.items():
            reference, data = f"{CHECK_EDGES[clock]} {related}", f"{EDGE_WORDS[edge]} {pin.name}"
            if "setup" in found and "hold" in found:
                lines.append(f"    $setuphold({reference}, {data}, {found['setup']:.4f}, {found['hold']:.4f}, notifier, , , "
                             f"{related}_delayed, {pin.name}_delayed);")
                delayed += [related, pin.name]
            elif "setup" in found:
                lines.append(f"    $setup({data}, {reference}, {found['setup']:.4f}, notifier);")
            else:
                lines.append(f"    $hold({reference}, {data}, {found['hold']:.4f}, notifier);")
    return lines, list(dict.fromkeys(delayed))


def module(cell, point):
    supplies = {pg_pin.name for pg_pin in cell.pg_pins}
    pins = [pin for pin in cell.pins if pin.name not in supplies and pin.direction != "internal"]
    lines = ["`celldefine"]
    if not pins or cell.attributes.get("is_filler") or cell.attributes.get("is_tap"):
        return lines + [f"module {cell.name} ();", *SUPPLY_LINES, "endmodule", "`endcelldefine"]

    lines.append(f"module {cell.name} ({', '.join(pin.name for pin in pins)});")
    lines += [f"  {pin.direction} {pin.name};" for pin in pins]
    inputs = [pin.name for pin in pins if pin.direction != "output"]
    outputs = [pin for pin in pins if pin.direction != "input"]
    timing_checks, delayed = checks(cell, pins, point[0])

    # STORAGE
    udps, registers = [], []
    if cell.storage:
        if len(cell.storage) > 1:
            raise ValueError(f"{cell.name}: cannot map {len(cell.storage)} storage groups")
        storage = cell.storage[0]
        registers = chain_stages(cell, storage) if isinstance(storage, liberty.Statetable) else [storage]
        states = [register.names[0] for register in registers]
        wires, instances = [], []
        for number, register in enumerate(registers):
            state, complement = register.names
            # A timing violation makes the first stage unknown, and a later stage takes that at the next clock edge.
            names, table = storage_udp(cell, register, inputs + states, notifier=number == 0)
            udps += table + [""]
            used = any(re.search(rf"\b{re.escape(complement)}\b", pin.function or "") for pin in outputs)
            wires += [state] + [complement] * used
            connections = [f"{name}_delayed" if name in delayed else name for name in names] + ["notifier"] * (number == 0)
            # A stage that feeds a later one updates a step after the clock edge. The later stage then takes its
            # value from before the edge in any simulator, whatever order the stages are evaluated in.
            delay = f" #({STAGE_DELAY:g})" if number < len(registers) - 1 else ""
            instances.append(f"  {cell.name}_udp_{state}{delay} {state.lower()}0 ({state}, {', '.join(connections)});")
            if used:
                instances.append(f"  not ({complement}, {state});")
        lines += ["", "  reg notifier;", f"  wire {', '.join(wires + [f'{name}_delayed' for name in delayed])};", *instances]
        inputs = inputs + wires
    elif timing_checks:
        lines += ["", "  reg notifier;"]

    lines.append("")
    for pin in outputs:
        statement, table = primitive(cell, pin, inputs)
        lines.append(statement)
        if table:
            udps += table + [""]

    paths = []
    for pin in outputs:
        for arc in pin.timing:
            if arc.timing_type not in ("combinational", "rising_edge", "falling_edge"):
                continue
            if arc.cell_rise is None or arc.cell_fall is None:
                raise ValueError(f"{cell.name}: arc {arc.related_pin} to {pin.name} lacks cell_rise or cell_fall")
            rise, fall = entry(arc.cell_rise, point), entry(arc.cell_fall, point)
            if arc.timing_type == "combinational":
                paths.append(f"    ({arc.related_pin} => {pin.name}) = ({rise:.4f}, {fall:.4f});")
            else:
                edge = "posedge" if arc.timing_type == "rising_edge" else "negedge"
                # the data source is what the register that the output shows takes in: D for a flop, IQ1 for the synchroniser's Q
                shown = [register for register in registers if re.search(rf"\b{re.escape(register.names[0])}\b", pin.function or "")]
                data = [name for name in re.findall(r"\w+", shown[0].attributes.get("data_in", shown[0].attributes.get("next_state", "")))
                        if name in inputs] if len(shown) == 1 else []
                target = f"({pin.name} +: {data[0]})" if len(data) == 1 else pin.name
                paths.append(f"    ({edge} {arc.related_pin} => {target}) = ({rise:.4f}, {fall:.4f});")
    if paths or timing_checks:
        lines += ["", "  specify", *paths, *timing_checks, "  endspecify"]
    return udps + lines + ["endmodule", "`endcelldefine"]


def write(library, path, point):
    transition, load = point
    lines = [
        f"// Generated by cimeta.verilog from the Liberty at {library.corner}; do not edit.",
        f"// Specify delays are cell_rise and cell_fall at the table point nearest to {transition:g} ns input transition and {load:g} pF load.",
    ]
    if any(key in ("rise_constraint", "fall_constraint") and getattr(arc, key) is not None
           for cell in library.cells for pin in cell.pins for arc in pin.timing for key in vars(arc)):
        lines.append(f"// Timing checks are the constraint entries nearest to {transition:g} ns on both pins.")
    lines += ["", "`timescale 1ns / 1ps"]
    for cell in library.cells:
        lines += [""] + module(cell, point)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cimeta.verilog", description="Write the Verilog models from a Liberty file.")
    parser.add_argument("liberty", help="Liberty file to read")
    parser.add_argument("output", help="Verilog file to write")
    parser.add_argument("--point", nargs=2, type=float, required=True, metavar=("TRANSITION", "LOAD"),
                        help="table point for the specify delays, in ns and pF")
    arguments = parser.parse_args(argv)

    try:
        write(liberty.read(arguments.liberty), arguments.output, tuple(arguments.point))
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"cimeta.verilog: {error}")


if __name__ == "__main__":
    main()
