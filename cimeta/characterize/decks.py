from dataclasses import dataclass

from cimeta import kit
from cimeta.characterize.cells import SUPPLIES, known

START = 0.1e-9          # s, input edge start, after the operating point
STEP = 1e-12            # s, tran step and largest step
OPTIONS = "reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear"
TIMEOUT = 20e-9         # s, the longest transient; a run that reaches it has missed its crossing
# Supply current still flows after the output's 99% point, so every energy window runs this much
# past the later of that point and the end of the input ramp.
SETTLE = 0.3e-9         # s


def header(title, cell, corner, netlist):
    return "\n".join([
        f"* {title}",
        f".lib {kit.models()} {corner.process}",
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


def session_deck(cell, corner, netlist, arcs, states, slews, loads, data):
    """One session: an operating point for each leakage state, then, for each arc, transients over every
    (slew, load), each stopped SETTLE after both its edges are complete."""
    vdd = corner.vdd
    lines = [
        header(f"{cell.name} {len(states)} leakage states and {len(arcs)} arcs, {corner.name}", cell, corner, netlist),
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
# point. Those edges are QUICK and SPACING apart, and the measured edge follows the last of them.
# SPACING must leave every pulse and setup before a measured edge well past its limit. At 0.3 ns the flop's CLK
# low pulse before the measured edge was short of the 0.32 ns it needs at ss, and CLK to Q fall at 10 ps and
# 23.5 fF came out 591.9 ps; at 0.6, 1 and 2 ns it was 511.9 ps.
SPACING = 0.6e-9        # s
LEAD_MARGIN = 1.5       # SPACING over the longest pulse or setup that a QUICK edge needs
QUICK = 0.05            # ns, input transition of the edges that lead up to a measured one
FAR = 1e-6              # s, where the unused edges of a source wait
LEAKAGE_HOLD = 1.5e-9   # s, a leakage state is held this long after its last edge
LEAKAGE_MEAN = 0.2e-9   # s, and its current is the mean over the end of that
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

    def steps(self):
        return len(self.path) - 1

    def measured_start(self, cell):
        """Start of the measured edge (s); a leakage state has none, and this is where it would be."""
        return step_start(cell, max(self.steps(), 1), self.path)


def snap(name, corner, indent=""):
    """A line that moves the stop time in vector name on to half a step past a whole number of steps after the
    stimulus corner in vector corner, and never earlier. With pwl sources, a run that stopped a whole number of
    steps past a corner failed with a timestep too small, since its steps there were all STEP long."""
    return f"{indent}let {name} = {corner} + (floor(({name} - {corner}) / {STEP:g}) + 1.5) * {STEP:g}"


def slot_names(pin, slot):
    return f"s_{pin.lower()}_{slot}", f"r_{pin.lower()}_{slot}", f"l_{pin.lower()}_{slot}"


def slot_sources(cell, slots):
    """A source on every input made of `slots[pin]` edges, each placed by its start, ramp and level parameters.

    The edges are a behavioural source's pwl of time, behind a 0 V source that reads the pin's current. A pwl
    source sets a breakpoint at every corner, and with them ngspice failed with a timestep too small at a corner
    in bisection trials; the behavioural source sets none."""
    lines = []
    for pin in cell.inputs:
        first = slot_names(pin, 0)[2]
        parameters = [f"{first}=0"]
        points = [f"0, {{{first}}}"]
        for slot in range(1, slots[pin] + 1):
            start, ramp, level = slot_names(pin, slot)
            before = slot_names(pin, slot - 1)[2]
            parameters += [f"{start}={FAR + slot * 1e-9:g}", f"{ramp}=1e-12", f"{level}=0"]
            points += [f"{{{start}}}, {{{before}}}", f"{{{start}+{ramp}}}, {{{level}}}"]
        # pwl carries its last slope on past its last point, so a point far beyond ends it flat
        points.append(f"1, {{{slot_names(pin, slots[pin])[2]}}}")
        drive = f"drive_{pin.lower()}"
        lines += [f".param {' '.join(parameters)}", f"v{pin.lower()} {pin} {drive} 0",
                  f"b{pin.lower()} {drive} 0 v = pwl(time, {', '.join(points)})"]
    return lines


def edges_of(cell, path, measured_ramp=None):
    """{pin: [(start, ramp, level after)]} for a run of vectors; the last step takes measured_ramp if given."""
    edges = {pin: [] for pin in cell.inputs}
    for step in range(1, len(path)):
        last = step == len(path) - 1 and measured_ramp is not None
        start = step_start(cell, step, path)
        for position, pin in enumerate(cell.inputs):
            if path[step][position] != path[step - 1][position]:
                edges[pin].append((start, measured_ramp if last else QUICK * 1e-9 / 0.6, path[step][position]))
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


def measured_slot(cell, path, pin):
    """The slot of pin that the last step of a run uses."""
    position = cell.inputs.index(pin)
    return sum(path[step][position] != path[step - 1][position] for step in range(1, len(path)))


def sequence_deck(cell, corner, netlist, sequences, slews, loads, data):
    """One session for a sequential cell: each leakage state held after its run of vectors, then each
    sequence's measured edge over every slew (and over every load where it switches an output)."""
    vdd = corner.vdd
    slots = {pin: max([len(edges_of(cell, sequence.path)[pin]) for sequence in sequences] + [0]) for pin in cell.inputs}
    lines = [
        header(f"{cell.name} {len(sequences)} sequences, {corner.name}", cell, corner, netlist),
        f".param load={loads[0]}p",
        *slot_sources(cell, slots),
        *(f"cload_{output.lower()} {output} 0 {{load}}" for output in cell.outputs),
        instance(cell),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
    ]
    outputs = " ".join(f"v({output})" for output in cell.outputs)
    for sequence in sequences:
        path = sequence.path
        state = path[-1] if sequence.pin is None else path[-2]
        levels = " ".join(f"{pin}={level}" for pin, level in zip(cell.inputs, state)) + f" stored={sequence.stored}"

        # LEAKAGE
        if sequence.pin is None:
            stop = step_start(cell, max(sequence.steps(), 1), path) + QUICK * 1e-9 / 0.6 + LEAKAGE_HOLD + STEP / 2
            lines += [f"* leakage at {levels}",
                      *set_slots(cell, path, edges_of(cell, path), slots, vdd),
                      "reset",
                      "delete all",
                      f"stop when time > {stop:.9g}",
                      f"tran {STEP:g} {TIMEOUT:g} 0 {STEP:g}",
                      f"wrdata {data} i(vvpwr) i(vvpb) {outputs}",
                      "destroy all"]
            continue

        pin, slot = sequence.pin, measured_slot(cell, path, sequence.pin)
        ramp_parameter = slot_names(pin, slot)[1]
        start = sequence.measured_start(cell)
        edges = edges_of(cell, path, measured_ramp="$&ramp")
        measured = f"v({pin}) i(v{pin.lower()}) i(vvpwr) i(vvpb)"
        lines += [f"* {pin} {'rise' if path[-1][cell.inputs.index(pin)] else 'fall'} from {levels}"
                  + (f", {sequence.output} switches" if sequence.output else ", no output switches"),
                  *set_slots(cell, path, edges, slots, vdd),
                  f"foreach slew {' '.join(f'{value}n' for value in slews)}",
                  "  let ramp = $slew / 0.6",
                  f"  alterparam {ramp_parameter} = $&ramp",
                  f"  let ramp_end = {start:.9g} + ramp"]

        # QUIET EDGE
        if sequence.output is None:
            lines += ["  reset",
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
                  f"    tran {STEP:g} {TIMEOUT:g} 0 {STEP:g}",
                  f"    let settled = time[length(time) - 1] + {SETTLE:g}",
                  snap("settled", "ramp_end", "    "),
                  "    delete all",
                  "    stop when time > $&settled",
                  "    resume",
                  f"    wrdata {data} {measured} {outputs}",
                  "    destroy all",
                  "  end",
                  "end"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)
