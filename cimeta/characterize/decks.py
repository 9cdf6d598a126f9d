import math
import re
from dataclasses import dataclass

from cimeta import kit
from cimeta.characterize.cells import SUPPLIES, known
from cimeta.wells import floating_nets

START = 0.1e-9          # s, input edge start, after the operating point
STEP = 1e-12            # s, tran step and largest step
OPTIONS = "reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear"
TIMEOUT = 20e-9         # s, the longest transient; a run that reaches it has missed its crossing
# Supply current still flows after the output's 99% point, so every energy window runs this much
# past the later of that point and the end of the input ramp.
SETTLE = 0.3e-9         # s


def header(title, cell, corner, netlist, models=None):
    """The title, models, netlist, conditions and supplies; models is a library cut by kit.cut_models, or None
    for the kit's whole library."""
    return "\n".join([
        f"* {title}",
        f".include {models}" if models else f".lib {kit.models()} {corner.process}",
        f".include {netlist}",
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        # ngspice evaluates devices on two OpenMP threads by default, whatever OMP_NUM_THREADS says
        ".option num_threads=1",
        f".param vdd={corner.vdd:g}",
        *(f"v{port.lower()} {port} 0 {{{level}}}" for port, level in supplies(cell)),
    ])


def supplies(cell):
    return [(port, SUPPLIES[port]) for port in cell.ports if port in SUPPLIES]


def instance(cell):
    return f"xdut {' '.join(cell.ports)} {cell.name}"


def ramp_end(slew_ns, start=START):
    return start + slew_ns * 1e-9 / 0.6


def level_names(pin):
    return f"from_{pin.lower()}", f"to_{pin.lower()}"


def input_sources(cell):
    """A ramp on every input between two parameters of its own, so that one session can move any input."""
    lines = []
    for pin in cell.inputs:
        low, high = level_names(pin)
        lines += [f".param {low}=0 {high}=0",
                  f"v{pin.lower()} {pin} 0 pwl(0 {{{low}}} {START:g} {{{low}}} '{START:g}+slew/0.6' {{{high}}})"]
    return lines


def set_levels(cell, before, after, vdd, indent):
    lines = []
    for pin in cell.inputs:
        low, high = level_names(pin)
        lines += [f"{indent}alterparam {low} = {vdd if before[pin] else 0:g}",
                  f"{indent}alterparam {high} = {vdd if after[pin] else 0:g}"]
    return lines


def session_deck(cell, corner, netlist, arcs, states, slews, loads, data, models=None):
    """One session: an operating point for each leakage state, then, for each arc, transients over every
    (slew, load), each stopped SETTLE after both its edges are complete."""
    vdd = corner.vdd
    lines = [
        header(f"{cell.name} {len(states)} leakage states and {len(arcs)} arcs, {corner.name}", cell, corner, netlist, models),
        f".param slew={slews[0]}n load={loads[0]}p",
        *input_sources(cell),
        *(f"cload_{output.lower()} {output} 0 {{load}}" for output in cell.outputs),
        instance(cell),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
    ]

    # LEAKAGE
    for state in states:
        lines += set_levels(cell, state, state, vdd, "")
        lines += ["reset", "op", f"wrdata {data} i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)", "destroy all"]

    # ARCS
    for pin, edge, side, output in arcs:
        before, after = {**side, pin: int(edge == "fall")}, {**side, pin: int(edge == "rise")}
        final_high = cell.value(output, after)
        output_done = f"v({output}) > {0.99 * vdd:.6g}" if final_high else f"v({output}) < {0.01 * vdd:.6g}"
        lines += [
            f"* {pin} {edge} to {output}" + "".join(f", {name} = {level}" for name, level in side.items()),
            *set_levels(cell, before, after, vdd, ""),
            f"foreach slew {' '.join(f'{value}n' for value in slews)}",
            f"  foreach load {' '.join(f'{value}p' for value in loads)}",
            "    alterparam slew = $slew",
            "    alterparam load = $load",
            "    reset",
            "    delete all",
            f"    let ramp_end = {START:g} + $slew / 0.6",
            f"    stop when {output_done} when time > $&ramp_end",
            f"    tran {STEP:g} {TIMEOUT:g} 0 {STEP:g}",
            f"    let settled = time[length(time) - 1] + {SETTLE:g}",
            "    delete all",
            "    stop when time > $&settled",
            "    resume",
            f"    wrdata {data} v({pin}) v({output}) i(v{pin.lower()}) i(vvpwr) i(vvpb)",
            "    destroy all",
            "  end",
            "end",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# SEQUENTIAL CELLS
# A sequential cell reaches the state before a measured edge by a run of input vectors from an operating
# point. Those edges are QUICK and SPACING apart. The run is simulated once, rests REST after its last edge,
# and its final node voltages become the nodesets of an operating point from which every measured edge of
# that state starts, so a transient holds only the edges that it measures.
# SPACING must leave every pulse and setup of the run well past its limit. At 0.3 ns the flop's CLK low pulse
# was short of the 0.32 ns it needs at ss, and CLK to Q fall at 10 ps and 23.5 fF came out 591.9 ps; at 0.6,
# 1 and 2 ns it was 511.9 ps.
SPACING = 0.6e-9        # s
LEAD_MARGIN = 1.5       # SPACING over the longest pulse or setup that a QUICK edge needs
QUICK = 0.05            # ns, input transition of the edges that lead up to a measured one
FAR = 1e-6              # s, where the unused edges of a source wait
# At ss a slave node of the synchroniser still sat 5.3 mV below its rail 0.6 ns after the run's last edge.
REST = 3e-9             # s
# The operating point, not the run, gives the settled voltages, so the run needs only the right levels.
PATH_STEP = 10e-12      # s
# A stored node or output may move this share of VDD between the run's end and the operating point. A
# flipped or half-written node moves far more, and clock feedthrough far less.
STATE_SHARE = 0.01
# No operating point settles a flop's stored value, so the first edge of each of its runs stores it, and at
# 47.5 fF and ss Q took 2.56 ns to come within 1% of its rail. The rest of the run waits this much longer.
# The synchroniser's value is known at its second clock rise, which may move Q as far, and the wait follows that.
FIRST_WAIT = {"cimeta_dff_1": 2.7e-9, "cimeta_sync2_1": 2.7e-9}   # s


def known_step(cell, path):
    """The step of a run of vectors at which the stored value becomes known, 0 where the operating point settles it."""
    stored = cell.storage.next(dict(zip(cell.inputs, path[0])), dict(zip(cell.inputs, path[0])), None)
    for step in range(1, len(path)):
        if known(stored):
            return step - 1
        stored = cell.storage.next(dict(zip(cell.inputs, path[step - 1])), dict(zip(cell.inputs, path[step])), stored)
    return len(path) - 1


def step_start(cell, step, path):
    """Start (s) of the edges of a run's step, 1 for the first."""
    return START + (step - 1) * SPACING + (FIRST_WAIT.get(cell.name, 0.0) if step > known_step(cell, path) else 0.0)


@dataclass
class Sequence:
    path: list                  # input vectors from the operating point; the last step is the measured edge
    stored: int                 # the stored value before the measured edge (at the end, for a leakage state)
    pin: str | None = None      # the measured input, or None for a leakage state
    output: str | None = None   # the output that the measured edge switches, or None where it switches none
    final_high: bool = False    # that output's level after the edge

    @property
    def run(self):
        """The vectors that lead to the state before the measured edge."""
        return list(self.path) if self.pin is None else list(self.path[:-1])


def snap(name, corner, indent="", step=STEP):
    """A line that moves the stop time in vector name on to half a step past a whole number of steps after the
    stimulus corner in vector corner, and never earlier. A run that stopped a whole number of steps past a
    corner failed with a timestep too small, since its steps there were all one step long."""
    return f"{indent}let {name} = {corner} + (floor(({name} - {corner}) / {step:g}) + 1.5) * {step:g}"


def slot_names(pin, slot):
    return f"s_{pin.lower()}_{slot}", f"r_{pin.lower()}_{slot}", f"l_{pin.lower()}_{slot}"


def slot_sources(cell, slots):
    """A pwl source on every input made of `slots[pin]` edges, each placed by its start, ramp and level
    parameters, so that ngspice has a breakpoint at every corner. Unused edges wait at FAR."""
    lines = []
    for pin in cell.inputs:
        first = slot_names(pin, 0)[2]
        parameters = [f"{first}=0"]
        points = [f"0 {{{first}}}"]
        for slot in range(1, slots[pin] + 1):
            start, ramp, level = slot_names(pin, slot)
            before = slot_names(pin, slot - 1)[2]
            parameters += [f"{start}={FAR + slot * 1e-9:g}", f"{ramp}=1e-12", f"{level}=0"]
            points += [f"{{{start}}} {{{before}}}", f"{{{start}+{ramp}}} {{{level}}}"]
        points.append(f"1 {{{slot_names(pin, slots[pin])[2]}}}")
        lines += [f".param {' '.join(parameters)}", f"v{pin.lower()} {pin} 0 pwl({' '.join(points)})"]
    return lines


def edges_of(cell, path):
    """{pin: [(start, ramp, level after)]} for a run of vectors."""
    edges = {pin: [] for pin in cell.inputs}
    for step in range(1, len(path)):
        start = step_start(cell, step, path)
        for position, pin in enumerate(cell.inputs):
            if path[step][position] != path[step - 1][position]:
                edges[pin].append((start, QUICK * 1e-9 / 0.6, path[step][position]))
    return edges


def set_slots(cell, path, edges, slots, vdd, indent=""):
    """alterparam lines that give every slot of every source its place; a ramp given as a string is left to the caller."""
    lines = []
    for position, pin in enumerate(cell.inputs):
        level = path[0][position]
        lines.append(f"{indent}alterparam {slot_names(pin, 0)[2]} = {vdd * level:g}")
        for slot in range(1, slots[pin] + 1):
            start, ramp, level_name = slot_names(pin, slot)
            if slot <= len(edges[pin]):
                at, width, level = edges[pin][slot - 1]
            else:
                at, width = FAR + slot * 1e-9, 1e-12
            lines.append(f"{indent}alterparam {start} = {at:.9g}")
            if not isinstance(width, str):
                lines.append(f"{indent}alterparam {ramp} = {width:.9g}")
            lines.append(f"{indent}alterparam {level_name} = {vdd * level:g}")
    return lines


def run_slots(cell, runs):
    """{pin: edges} that the longest of the runs needs on each input."""
    return {pin: max([len(edges_of(cell, list(run))[pin]) for run in runs] + [0]) for pin in cell.inputs}


# SETTLED STATES
def state_nets(cell, netlist_text):
    """(nets given nodesets, nets whose settling is checked), as ngspice names: every inner net of the
    extracted cell and every output, and of those the labelled storage nodes and the outputs."""
    inner = floating_nets(netlist_text, cell.name)
    missing = [net for net in cell.stored_nodes if net.lower() not in inner]
    if missing:
        raise ValueError(f"{cell.name}: no net {', '.join(missing)} in the extracted netlist")
    outputs = [output.lower() for output in cell.outputs]
    return [f"xdut.{net}" for net in inner] + outputs, [f"xdut.{net.lower()}" for net in cell.stored_nodes] + outputs


def nodeset_lines(nets):
    names = [f"ns_{number}" for number in range(len(nets))]
    return [".param " + " ".join(f"{name}=0" for name in names),
            ".nodeset " + " ".join(f"v({net})={{{name}}}" for net, name in zip(nets, names))]


def settle_lines(cell, key, run, slots, nets, checked, vdd, step=PATH_STEP):
    """The run of vectors to a state, simulated from an operating point on cleared nodesets until REST after its
    last edge; its final node voltages become the nodesets, and the checked ones are echoed."""
    edges = edges_of(cell, run)
    corners = [at + width for found in edges.values() for at, width, _ in found]
    last = max(corners, default=START)
    stop = last + (math.floor(REST / step) + 0.5) * step
    lines = [f"* settle state {key}",
             *(f"alterparam ns_{number} = 0" for number in range(len(nets))),
             *set_slots(cell, run, edges, slots, vdd),
             "reset",
             "delete all",
             f"stop when time > {stop:.9g}",
             f"tran {step:g} {TIMEOUT:g} 0 {step:g}"]
    for number, net in enumerate(nets):
        lines += [f"let node = v({net})[length(time) - 1]", f"alterparam ns_{number} = $&node"]
    lines += [f"let node_{number} = v({net})[length(time) - 1]" for number, net in enumerate(checked)]
    lines += [f'echo "path {key} ' + " ".join(f"$&node_{number}" for number in range(len(checked))) + '"', "destroy all"]
    return lines


def state_lines(cell, key, vector, slots, checked, vdd, data=None):
    """The operating point on the nodesets with every input at its level in vector and every edge away, with the
    checked nets echoed; for a leakage state its supply currents and outputs also go to data."""
    outputs = " ".join(f"v({output})" for output in cell.outputs)
    lines = [*set_slots(cell, [vector], {pin: [] for pin in cell.inputs}, slots, vdd),
             "reset",
             "op",
             *(f"let node_{number} = v({net})" for number, net in enumerate(checked)),
             f'echo "state {key} ' + " ".join(f"$&node_{number}" for number in range(len(checked))) + '"']
    if data:
        lines.append(f"wrdata {data} i(vvpwr) i(vvpb) {outputs}")
    return lines + ["destroy all"]


STATE_LINE = re.compile(r"^(path|state) (\S+) (.*)$")


def read_states(text, keys, count):
    """{key: (voltages at the run's end, voltages in the operating point)} from the echoed lines of a session."""
    found = {key: {} for key in keys}
    for number, line in enumerate(text.splitlines(), 1):
        match = STATE_LINE.match(line.strip())
        if not match:
            continue
        kind, key, rest = match.groups()
        if key not in found:
            raise ValueError(f"line {number}: {kind} of state {key}, which the session does not hold")
        try:
            values = [float(word) for word in rest.split()]
        except ValueError:
            raise ValueError(f"line {number}: {line.strip()!r} is not a row of voltages") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: {line.strip()!r} does not hold {count} finite voltages")
        if kind in found[key]:
            raise ValueError(f"line {number}: a second {kind} line for state {key}")
        found[key][kind] = values
    for key, kinds in found.items():
        for kind in ("path", "state"):
            if kind not in kinds:
                raise ValueError(f"no {kind} line for state {key}")
    return {key: (kinds["path"], kinds["state"]) for key, kinds in found.items()}


def check_state(where, checked, at_end, settled, vdd):
    """Refuses a state whose checked nets moved more than STATE_SHARE of VDD between the run's end and the
    operating point; returns the largest move (V)."""
    moves = [abs(after - before) for before, after in zip(at_end, settled)]
    if len(moves) != len(checked):
        raise ValueError(f"{where}: {len(at_end)} and {len(settled)} voltages for {len(checked)} nets")
    worst = max(range(len(moves)), key=lambda number: moves[number])
    if moves[worst] > STATE_SHARE * vdd:
        raise RuntimeError(f"{where}: {checked[worst]} was {at_end[worst]:.6g} V at the end of its run and "
                           f"{settled[worst]:.6g} V in the operating point, more than {STATE_SHARE:.0%} of VDD apart")
    return moves[worst]


# MEASURED EDGES
def sequence_deck(cell, corner, netlist, sequences, slews, loads, data, nets, step=STEP, models=None):
    """One session for a sequential cell: for each state, its run once and an operating point on the nodesets
    it leaves; then each leakage state's currents, and each sequence's measured edge over every slew (and over
    every load where it switches an output), each started from that operating point."""
    vdd = corner.vdd
    given, checked = nets
    slots = run_slots(cell, [sequence.run for sequence in sequences])
    slots = {pin: max(count, 1) for pin, count in slots.items()}
    lines = [
        header(f"{cell.name} {len(sequences)} sequences, {corner.name}", cell, corner, netlist, models),
        f".param load={loads[0]}p",
        *slot_sources(cell, slots),
        *nodeset_lines(given),
        *(f"cload_{output.lower()} {output} 0 {{load}}" for output in cell.outputs),
        instance(cell),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
    ]
    outputs = " ".join(f"v({output})" for output in cell.outputs)
    for key, sequence in enumerate(sequences):
        run = sequence.run
        state = run[-1]
        levels = " ".join(f"{pin}={level}" for pin, level in zip(cell.inputs, state)) + f" stored={sequence.stored}"
        # settled at the largest load, where Q and the slave were slowest to reach their rails
        lines += [f"alterparam load = {loads[-1]}p", *settle_lines(cell, key, run, slots, given, checked, vdd)]

        # LEAKAGE
        if sequence.pin is None:
            lines += [f"* leakage at {levels}", *state_lines(cell, key, state, slots, checked, vdd, data)]
            continue
        lines += state_lines(cell, key, state, slots, checked, vdd)

        pin = sequence.pin
        level = sequence.path[-1][cell.inputs.index(pin)]
        edge = "rise" if level else "fall"
        ramp_parameter = slot_names(pin, 1)[1]
        edges = {name: [] for name in cell.inputs}
        edges[pin] = [(START, "$&ramp", level)]
        measured = f"v({pin}) i(v{pin.lower()}) i(vvpwr) i(vvpb)"
        lines += [f"* {pin} {edge} from {levels}" + (f", {sequence.output} switches" if sequence.output else ", no output switches"),
                  *set_slots(cell, [state], edges, slots, vdd),
                  f"foreach slew {' '.join(f'{value}n' for value in slews)}",
                  "  let ramp = $slew / 0.6",
                  f"  alterparam {ramp_parameter} = $&ramp",
                  f"  let ramp_end = {START:g} + ramp"]

        # QUIET EDGE
        # An input's energy at a 10 ps transition fell by 4% at a 3 ps step, so a quiet edge keeps STEP.
        if sequence.output is None:
            lines += [f"  alterparam load = {loads[0]}p",
                      "  reset",
                      f"  let settled = ramp_end + {SETTLE + STEP / 2:g}",
                      "  delete all",
                      "  stop when time > $&settled",
                      f"  tran {STEP:g} {TIMEOUT:g} 0 {STEP:g}",
                      f"  wrdata {data} {measured} {outputs}",
                      "  destroy all",
                      "end"]
            continue

        # SWITCHING EDGE
        output = sequence.output
        done = f"v({output}) > {0.99 * vdd:.6g}" if sequence.final_high else f"v({output}) < {0.01 * vdd:.6g}"
        lines += [f"  foreach load {' '.join(f'{value}p' for value in loads)}",
                  "    alterparam load = $load",
                  "    reset",
                  "    delete all",
                  f"    stop when {done} when time > $&ramp_end",
                  f"    tran {step:g} {TIMEOUT:g} 0 {step:g}",
                  f"    let settled = time[length(time) - 1] + {SETTLE:g}",
                  snap("settled", "ramp_end", "    ", step),
                  "    delete all",
                  "    stop when time > $&settled",
                  "    resume",
                  f"    wrdata {data} {measured} {outputs}",
                  "    destroy all",
                  "  end",
                  "end"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)
