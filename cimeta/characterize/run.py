import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from cimeta import kit, liberty, verilog
from cimeta.characterize import constraints, decks, measure
from cimeta.characterize.cells import FUNCTIONS, ROOT, SLEWS, schematic
from cimeta.characterize.corners import corner as find_corner
from cimeta.characterize.corners import corners as all_corners

VERILOG_CORNER = "tt_025C_1v80"
VERILOG_POINT = (0.06, 0.005)   # ns, pF: the table point that gives the specify delays
# ngspice exits 0 after it aborts a transient, and writes the samples it has.
FAILED = re.compile(r"^\s*error\b.*$|^.*(timestep too small|simulation\(s\) aborted).*$", re.M | re.I)
FILLERS = {"cimeta_tap_1": "is_tap", "cimeta_fill_1": "is_filler", "cimeta_fill_2": "is_filler", "cimeta_fill_4": "is_filler"}


# Arcs a session of a combinational cell
ARCS_PER_SESSION = 4


@dataclass
class Job:
    corner: object
    cell: object
    folder: Path
    arcs: list = field(default_factory=list)     # (pin, edge, side, output)
    states: list = field(default_factory=list)   # leakage states, run first
    data: Path = field(init=False)
    seconds: float = 0.0
    models: Path | None = None

    def __post_init__(self):
        self.data = self.folder / "data.txt"

    def deck(self, netlist):
        return decks.session_deck(self.cell, self.corner, netlist, self.arcs, self.states, SLEWS, self.cell.loads, self.data.name,
                                  self.models)

    def parts(self):
        """The wrdata blocks, split into the leakage blocks and a list of blocks for each arc."""
        points = len(SLEWS) * len(self.cell.loads)
        blocks = measure.read_blocks(self.data, count=len(self.states) + len(self.arcs) * points)
        leakage, rest = blocks[:len(self.states)], blocks[len(self.states):]
        return leakage, [rest[number * points:(number + 1) * points] for number in range(len(self.arcs))]


def jobs_for(cell, corner, build):
    if cell.storage is not None:
        return sequential_jobs(cell, corner, build)
    base = build / "char" / corner.name / cell.name
    arcs = [(pin, edge, side, output) for output in cell.outputs for pin, edge, side in cell.arcs(output)]
    groups = [arcs[start:start + ARCS_PER_SESSION] for start in range(0, len(arcs), ARCS_PER_SESSION)] or [[]]
    return [Job(corner, cell, base / f"session{number}", group, cell.states() if number == 0 else [])
            for number, group in enumerate(groups)]


def run(job, netlist):
    job.folder.mkdir(parents=True, exist_ok=True)
    job.data.unlink(missing_ok=True)
    text = job.deck(netlist)
    deck = job.folder / "deck.sp"
    deck.write_text(text)
    start = time.monotonic()
    with open(job.folder / "ngspice.out", "w") as log:
        # One thread a session; the pool gives the parallelism.
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=job.folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    job.seconds = time.monotonic() - start
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed ({result.returncode}) on {deck}")
    text = (job.folder / "ngspice.out").read_text()
    if failed := FAILED.search(text):
        raise RuntimeError(f"ngspice reported {failed.group(0).strip()!r} on {deck}")
    return job


# ASSEMBLY

def leakage_currents(blocks):
    """Current drawn from the vdd supplies (A) in each state, from one operating point a block."""
    return [-(block["i(vvpwr)"][-1] + block["i(vvpb)"][-1]) for block in blocks]


def settled_end(job, slew, times, input_wave, output_wave, edge, out_edge, start=decks.START):
    """The end of the window that the deck's stop conditions give, or an error naming the deck where the data end short of it."""
    vdd = job.corner.vdd
    where = f"{job.folder / 'deck.sp'}, point {slew} ns"
    if times[-1] >= decks.TIMEOUT * 0.999:
        raise RuntimeError(f"{where}: ran to the time-out")
    output_level = 0.99 * vdd if out_edge == "rise" else 0.01 * vdd
    try:
        output_done = measure.crossing(times, output_wave, output_level, out_edge, after=start)
    except ValueError as error:
        raise RuntimeError(f"{where}: cut short before the output settled ({error})") from None
    end = max(output_done, decks.ramp_end(slew, start)) + decks.SETTLE
    output_settled = output_wave[-1] >= output_level if out_edge == "rise" else output_wave[-1] <= output_level
    input_settled = abs(input_wave[-1] - (vdd if edge == "rise" else 0.0)) <= 0.001 * vdd
    if times[-1] < end - decks.STEP or not (output_settled and input_settled):
        raise RuntimeError(f"{where}: cut short at {times[-1]:.4g} s, where the deck stops at {end:.4g} s "
                           f"with the output beyond {output_level:.4g} V and the input at its rail")
    return end


def arc_points(job, arc, blocks, leak_before, leak_after):
    """{(slew index, load index): figures} for one arc of a session."""
    pin, edge, side, output = arc
    cell, corner = job.cell, job.corner
    vdd = corner.vdd
    rises = bool(cell.value(output, {**side, pin: int(edge == "rise")}))
    out_edge = "rise" if rises else "fall"
    loads = cell.loads
    if len(blocks) != len(SLEWS) * len(loads):
        raise ValueError(f"{job.folder}: {len(blocks)} blocks for arc {pin} {edge}, expected {len(SLEWS) * len(loads)}")
    points = {}
    for number, block in enumerate(blocks):
        i, j = divmod(number, len(loads))
        times, input_wave, output_wave = block["time"], block[f"v({pin})"], block[f"v({output})"]
        settled_end(job, SLEWS[i], times, input_wave, output_wave, edge, out_edge)
        start, stop = times[0], times[-1]
        supply = block["i(vvpwr)"] + block["i(vvpb)"]
        leak = (leak_before + leak_after) / 2
        # The supplies charge a rising load, by what it actually took over the window.
        charged = rises and cell.charged_by_supplies(output)
        load_charge = loads[j] * 1e-12 * (output_wave[-1] - output_wave[0]) if charged else 0.0
        points[i, j] = {
            "delay": measure.delay(times, input_wave, output_wave, vdd, edge, out_edge) * 1e9,
            "slew": measure.slew(times, output_wave, vdd, out_edge) * 1e9,
            "energy": measure.energy(times, supply, vdd, start, stop, leak, load_charge) * 1e12,
            "charge": measure.charge(times, block[f"i(v{pin.lower()})"], start, stop),
        }
    return out_edge, points


def table(cell, points, figure):
    return liberty.Table(list(SLEWS), list(cell.loads),
                         [[points[i, j][figure] for j in range(len(cell.loads))] for i in range(len(SLEWS))])


def area(name, build):
    text = (build / "lef" / "cimeta.lef").read_text()
    block = text.split(f"MACRO {name}\n", 1)
    if len(block) < 2:
        raise ValueError(f"{name}: no MACRO in {build / 'lef' / 'cimeta.lef'}")
    width, height = block[1].split("SIZE ", 1)[1].split(" ;", 1)[0].split(" BY ")
    return round(float(width) * float(height), 4)


def pg_pins():
    return [liberty.PgPin("VPWR", "primary_power", "VPWR"), liberty.PgPin("VGND", "primary_ground", "VGND"),
            liberty.PgPin("VPB", "nwell", "VPB"), liberty.PgPin("VNB", "pwell", "VNB")]


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def assemble(cell, corner, jobs, build):
    vdd = corner.vdd
    states = cell.states()
    parts = [(job, *job.parts()) for job in jobs]
    currents = [current for _, leakage, _ in parts for current in leakage_currents(leakage)]
    if len(currents) != len(states):
        raise ValueError(f"{cell.name}, {corner.name}: {len(currents)} leakage states, expected {len(states)}")
    index = {tuple(state.values()): n for n, state in enumerate(states)}

    pins, charges = [], {pin: {} for pin in cell.inputs}
    for output in cell.outputs:
        by_pin = {}
        for job, _, arc_blocks in parts:
            for arc, blocks in zip(job.arcs, arc_blocks):
                pin, edge, side, arc_output = arc
                if arc_output != output:
                    continue
                before = {**side, pin: int(edge == "fall")}
                after = {**side, pin: int(edge == "rise")}
                out_edge, points = arc_points(job, arc, blocks, currents[index[tuple(before[n] for n in cell.inputs)]],
                                              currents[index[tuple(after[n] for n in cell.inputs)]])
                by_pin.setdefault(pin, {}).setdefault(out_edge, []).append(points)
                charges[pin].setdefault(edge, []).append(abs(points[3, 0]["charge"]))
        timing, power = [], []
        for pin, by_edge in by_pin.items():
            merged = {}
            for out_edge, sessions in by_edge.items():
                merged[out_edge] = {key: {figure: measure.worst({n: session[key][figure] for n, session in enumerate(sessions)})[1]
                                          for figure in ("delay", "slew", "energy")} for key in sessions[0]}
            rise, fall = merged.get("rise"), merged.get("fall")
            timing.append(liberty.Timing(pin, cell.sense(output, pin),
                                         cell_rise=rise and table(cell, rise, "delay"), cell_fall=fall and table(cell, fall, "delay"),
                                         rise_transition=rise and table(cell, rise, "slew"), fall_transition=fall and table(cell, fall, "slew")))
            power.append(liberty.Power(pin, rise_power=rise and table(cell, rise, "energy"), fall_power=fall and table(cell, fall, "energy")))
        pins.append(liberty.Pin(output, "output", function=cell.functions[output], max_capacitance=cell.loads[-1],
                                timing=timing, internal_power=power))

    inputs = []
    for pin in cell.inputs:
        rise, fall = (max(charges[pin][edge]) / vdd * 1e12 for edge in ("rise", "fall"))
        inputs.append(liberty.Pin(pin, "input", capacitance=round((rise + fall) / 2, 6), max_transition=SLEWS[-1]))
    by_name = {pin.name: pin for pin in inputs + pins}
    leakage = [(when(state), currents[n] * vdd * 1e9) for n, state in enumerate(states)]
    return liberty.Cell(cell.name, area(cell.name, build), [by_name[port] for port in cell.ports if port in by_name], pg_pins(),
                        leakage, cell_leakage_power=sum(value for _, value in leakage) / len(leakage))


# SEQUENTIAL CELLS
# The first session holds the leakage states, the next ones the quiet edges of 7 points, QUIET_PER_SESSION a
# session, and every further one a switching sequence of 49 points. Each setup and hold table has a session of
# its own, and the pulse tables observed on one node share one, as a pulse table costs about a third of a setup
# table. Split so, a sequential cell's sessions run side by side.
SEQUENCES_PER_SESSION = 1
QUIET_PER_SESSION = 7
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
# Switching edges and constraint trials of sequential cells take a 3 ps largest step, which kept every delay,
# slew and energy within 0.5% or 0.5 ps of the 1 ps tables and every constraint within its bracket. Quiet
# edges keep 1 ps, because an input's energy at 0.01 ns fell by 4% at 3 ps.
SEQUENTIAL_STEP = 3e-12


def describe(cell, sequence):
    levels = ", ".join(f"{pin} = {level}" for pin, level in zip(cell.inputs, sequence.run[-1]))
    stored = f"stored {sequence.stored}"
    if sequence.pin is None:
        return f"leakage state {levels}, {stored}"
    edge = "rise" if sequence.path[-1][cell.inputs.index(sequence.pin)] else "fall"
    return f"{sequence.pin} {edge} from {levels}, {stored}"


def settled_states(job):
    """The largest move (V) of a checked net between a run's end and its operating point, over every state of a
    session; an error naming the cell, corner and sequence where one moved too far."""
    log = job.folder / "ngspice.out"
    labels = job.labels()
    try:
        found = decks.read_states(log.read_text(), list(labels), len(job.checked))
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{log}: {error}") from None
    return max(decks.check_state(f"{job.cell.name}, {job.corner.name}, {labels[key]}", job.checked, at_end, settled,
                                 job.corner.vdd)
               for key, (at_end, settled) in found.items())


@dataclass
class SequenceJob:
    corner: object
    cell: object
    folder: Path
    sequences: list = field(default_factory=list)
    data: Path = field(init=False)
    seconds: float = 0.0
    checked: list = field(default_factory=list)
    models: Path | None = None

    def __post_init__(self):
        self.data = self.folder / "data.txt"

    def deck(self, netlist):
        nets = decks.state_nets(self.cell, Path(netlist).read_text())
        self.checked = nets[1]
        return decks.sequence_deck(self.cell, self.corner, netlist, self.sequences, SLEWS, self.cell.loads, self.data.name,
                                   nets, SEQUENTIAL_STEP, self.models)

    def labels(self):
        return {str(key): describe(self.cell, sequence) for key, sequence in enumerate(self.sequences)}

    def count(self, sequence):
        if sequence.pin is None:
            return 1
        return len(SLEWS) * (len(self.cell.loads) if sequence.output else 1)

    def parts(self):
        """[(sequence, its wrdata blocks)] in session order."""
        blocks = measure.read_blocks(self.data, count=sum(self.count(sequence) for sequence in self.sequences))
        found, start = [], 0
        for sequence in self.sequences:
            found.append((sequence, blocks[start:start + self.count(sequence)]))
            start += self.count(sequence)
        return found


@dataclass
class ConstraintJob:
    corner: object
    cell: object
    folder: Path
    tables: list = field(default_factory=list)
    data: Path = field(init=False)
    seconds: float = 0.0
    checked: list = field(default_factory=list)
    models: Path | None = None

    def __post_init__(self):
        self.data = self.folder / "data.txt"

    def deck(self, netlist):
        internal = [table.race for table in self.tables if table.race.observed.startswith("xdut.")]
        text = Path(netlist).read_text()
        for race in internal:
            net = race.observed.removeprefix("xdut.")
            if not re.search(rf"(?<!\S){re.escape(net)}(?!\S)", text):
                raise ValueError(f"{netlist}: no net {net}, which the {race.name} is observed on")
        nets = decks.state_nets(self.cell, text)
        self.checked = nets[1]
        return constraints.constraint_deck(self.cell, self.corner, netlist, self.tables, self.cell.loads[0], nets,
                                           SEQUENTIAL_STEP, self.models)

    def labels(self):
        return {table.key: table.race.name for table in self.tables}

    def found(self):
        log = self.folder / "ngspice.out"
        try:
            return constraints.read_log(log.read_text(), [table.key for table in self.tables])
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None


def sequences(cell):
    """(leakage states, quiet edges, switching edges) of a sequential cell, as runs of vectors from an operating point."""
    output, = cell.outputs
    leakage = [decks.Sequence(list(path), stored) for (vector, stored), path in cell.reached().items()]
    quiet, switching = [], []
    for pin, edge, path, stored, switches in cell.moves(output):
        if switches:
            after = dict(zip(cell.inputs, path[-1]))
            kept = cell.storage.next(dict(zip(cell.inputs, path[-2])), after, stored)
            switching.append(decks.Sequence(path, stored, pin, output, bool(cell.value(output, after, kept))))
        else:
            quiet.append(decks.Sequence(path, stored, pin))
    switching.sort(key=lambda sequence: cell.inputs.index(sequence.pin))
    return leakage, quiet, switching


def tables_for(cell):
    output, = cell.outputs
    found = []
    for race in constraints.RACES[cell.storage.kind](cell, output):
        key = f"{race.kind}_{race.pin}_{race.edge if race.kind != 'pulse' else race.old}".lower()
        # a pin's low pulse follows its falling edge
        if race.kind == "pulse" and race.edge == "fall":
            key = f"pulse_{race.pin}_low_{race.old}".lower()
        # a race observed on an internal net (xdut.mid) is named after it too
        if race.observed != output:
            key += "_" + race.observed.split(".")[-1].lower()
        found.append(constraints.Table(key, race, list(constraints.INDEX), [] if race.kind == "pulse" else list(constraints.INDEX)))
    return found


def sequential_jobs(cell, corner, build):
    base = build / "char" / corner.name / cell.name
    leakage, quiet, switching = sequences(cell)
    groups = ([leakage] + [quiet[start:start + QUIET_PER_SESSION] for start in range(0, len(quiet), QUIET_PER_SESSION)]
              + [switching[start:start + SEQUENCES_PER_SESSION] for start in range(0, len(switching), SEQUENCES_PER_SESSION)])
    jobs = [SequenceJob(corner, cell, base / f"session{number}", group) for number, group in enumerate(groups)]
    by_session = {}
    for table in tables_for(cell):
        if table.race.kind == "pulse":
            name = "pulse" if table.race.observed in cell.outputs else f"pulse_{table.race.observed.split('.')[-1].lower()}"
        else:
            name = table.key
        by_session.setdefault(name, []).append(table)
    jobs += [ConstraintJob(corner, cell, base / name, tables) for name, tables in by_session.items()]
    return jobs


def held_current(job, sequence, block):
    """Supply current (A) of a leakage state, from its operating point; an error where the output does not show
    the stored value."""
    cell, vdd = job.cell, job.corner.vdd
    state = dict(zip(cell.inputs, sequence.path[-1]))
    for output in cell.outputs:
        expected = cell.value(output, state, sequence.stored) * vdd
        if abs(block[f"v({output})"][-1] - expected) > 0.1 * vdd:
            raise RuntimeError(f"{job.folder / 'deck.sp'}: leakage state {state} stored {sequence.stored}: "
                               f"{output} ends at {block[f'v({output})'][-1]:.4g} V, not {expected:g} V")
    return -float(block["i(vvpwr)"][-1] + block["i(vvpb)"][-1])


def after_state(cell, sequence):
    before, after = dict(zip(cell.inputs, sequence.path[-2])), dict(zip(cell.inputs, sequence.path[-1]))
    return tuple(sequence.path[-1]), cell.storage.next(before, after, sequence.stored)


def sequence_points(job, sequence, blocks, leak_before, leak_after):
    """{(slew index, load index): figures} for a switching sequence, over its measured edge."""
    cell, vdd = job.cell, job.corner.vdd
    pin, output = sequence.pin, sequence.output
    edge = "rise" if sequence.path[-1][cell.inputs.index(pin)] else "fall"
    out_edge = "rise" if sequence.final_high else "fall"
    start = decks.START
    loads = cell.loads
    points = {}
    for number, block in enumerate(blocks):
        i, j = divmod(number, len(loads))
        times, input_wave, output_wave = block["time"], block[f"v({pin})"], block[f"v({output})"]
        settled_end(job, SLEWS[i], times, input_wave, output_wave, edge, out_edge, start)
        stop = times[-1]
        supply = block["i(vvpwr)"] + block["i(vvpb)"]
        leak = (leak_before + leak_after) / 2
        charged = sequence.final_high and cell.charged_by_supplies(output)
        swing = np.interp(stop, times, output_wave) - np.interp(start, times, output_wave)
        load_charge = loads[j] * 1e-12 * swing if charged else 0.0
        points[i, j] = {
            "delay": measure.delay(times, input_wave, output_wave, vdd, edge, out_edge, after=start) * 1e9,
            "slew": measure.slew(times, output_wave, vdd, out_edge, after=start) * 1e9,
            "energy": measure.energy(times, supply, vdd, start, stop, leak, load_charge) * 1e12,
            "charge": measure.charge(times, block[f"i(v{pin.lower()})"], start, stop),
        }
    return edge, out_edge, points


def quiet_points(job, sequence, blocks, leak_before, leak_after):
    """{slew index: figures} for an edge that switches no output."""
    cell, vdd = job.cell, job.corner.vdd
    pin = sequence.pin
    edge = "rise" if sequence.path[-1][cell.inputs.index(pin)] else "fall"
    start = decks.START
    points = {}
    for i, block in enumerate(blocks):
        times = block["time"]
        stop = decks.ramp_end(SLEWS[i], start) + decks.SETTLE
        if times[-1] < stop - decks.STEP:
            raise RuntimeError(f"{job.folder / 'deck.sp'}, point {SLEWS[i]} ns: cut short at {times[-1]:.4g} s, "
                               f"where the deck stops at {stop:.4g} s")
        for output in cell.outputs:
            expected = cell.value(output, dict(zip(cell.inputs, sequence.path[-1])), sequence.stored) * vdd
            if np.max(np.abs(block[f"v({output})"] - expected)[times >= start]) > 0.5 * vdd:
                raise RuntimeError(f"{job.folder / 'deck.sp'}, point {SLEWS[i]} ns: {output} moves on an edge that should leave it")
        supply = block["i(vvpwr)"] + block["i(vvpb)"]
        points[i] = {
            "energy": measure.energy(times, supply, vdd, start, times[-1], (leak_before + leak_after) / 2) * 1e12,
            "charge": measure.charge(times, block[f"i(v{pin.lower()})"], start, times[-1]),
        }
    return edge, points


def sense(pairs):
    """positive_unate, negative_unate or non_unate, from the (input edge, output edge) pairs of an input's arcs."""
    if all(edge == out_edge for edge, out_edge in pairs):
        return "positive_unate"
    if all(edge != out_edge for edge, out_edge in pairs):
        return "negative_unate"
    return "non_unate"


def constraint_type(kind, closing):
    """Liberty's timing_type of a setup, hold or pulse race against a closing edge of rise or fall."""
    if kind == "pulse":
        return "min_pulse_width"
    if kind not in ("setup", "hold") or closing not in EDGE_WORDS:
        raise ValueError(f"no constraint timing_type for a {kind} race closed by a {closing} edge")
    return f"{kind}_{EDGE_WORDS[closing]}"


def constraint_tables(cell, corner, jobs):
    """{(kind, pin, related, closing edge): {edge: liberty.Table}} from the constraint sessions; a pulse's
    entry is the longest over the levels it can store."""
    by_kind = {}
    for job in jobs:
        found = job.found()
        for table in job.tables:
            try:
                values = constraints.results(table, found[table.key], corner.vdd)
            except ValueError as error:
                raise RuntimeError(f"{job.folder / 'deck.sp'}: {error}") from None
            race = table.race
            # both pulses of a pin go in one min_pulse_width entry
            key = (race.kind, race.pin, race.related, None if race.kind == "pulse" else race.related_edge)
            edge = race.edge
            if table.constrained:
                rows = [[values[row, column] * 1e9 for column in range(len(table.constrained))] for row in range(len(table.related))]
            else:
                rows = [[values[row, None] * 1e9 for row in range(len(table.related))]]
            earlier = by_kind.setdefault(key, {}).get(edge)
            if earlier is not None:
                rows = [[max(a, b) for a, b in zip(old, new)] for old, new in zip(earlier.values, rows)]
            by_kind[key][edge] = liberty.Table(list(table.related), list(table.constrained), rows)
    return by_kind


def lead_room(cell, corner, limits):
    """Refuses the constraints of a cell whose runs lead up to a measured edge too quickly: every pulse width and
    setup at the QUICK transition of the leading edges, times LEAD_MARGIN, must fit in SPACING."""
    quick = decks.QUICK
    worst = None
    for (kind, pin, related, _), by_edge in limits.items():
        if kind not in ("pulse", "setup"):
            continue
        for edge, found in by_edge.items():
            if found.index_2:
                at_quick = [np.interp(quick, found.index_2, row) for row in found.values]
                value = float(np.interp(quick, found.index_1, at_quick))
            else:
                value = float(np.interp(quick, found.index_1, found.values[0]))
            if not np.isfinite(value):
                raise ValueError(f"{cell.name}, {corner.name}: {kind} of {pin} {edge} has no value at {quick} ns")
            if worst is None or value > worst[0]:
                worst = (value, f"{kind} of {pin} {edge}")
    if worst is None:
        raise ValueError(f"{cell.name}, {corner.name}: no pulse width or setup to compare with the spacing of its runs")
    if decks.LEAD_MARGIN * worst[0] * 1e-9 > decks.SPACING:
        raise ValueError(f"{cell.name}, {corner.name}: {worst[1]} needs {worst[0]:.4g} ns at {quick} ns, and {decks.LEAD_MARGIN:g} times "
                         f"that exceeds the {decks.SPACING * 1e9:g} ns between the edges that lead up to a measured one")
    return worst


def shared_whens(leakage):
    """[(when, nW)] with one entry a when, in order. States that differ only in a stage that no pin shows (the
    synchroniser's first) share a when, which takes the mean of their figures."""
    by_when = {}
    for condition, value in leakage:
        by_when.setdefault(condition, []).append(value)
    return [(condition, sum(values) / len(values)) for condition, values in by_when.items()]


def assemble_sequential(cell, corner, jobs, build):
    vdd = corner.vdd
    storage = cell.storage
    sequence_jobs = [job for job in jobs if isinstance(job, SequenceJob)]
    for job in jobs:
        settled_states(job)
    parts = [(job, sequence, blocks) for job in sequence_jobs for sequence, blocks in job.parts()]

    # LEAKAGE
    currents = {}
    for job, sequence, blocks in parts:
        if sequence.pin is None:
            currents[(tuple(sequence.path[-1]), sequence.stored)] = held_current(job, sequence, blocks[0])
    if len(currents) != len(cell.reached()):
        raise ValueError(f"{cell.name}, {corner.name}: {len(currents)} leakage states, expected {len(cell.reached())}")

    def leak(sequence):
        return currents[(tuple(sequence.path[-2]), sequence.stored)], currents[after_state(cell, sequence)]

    # EDGES
    arcs, quiet, charges = {}, {}, {pin: {} for pin in cell.inputs}
    for job, sequence, blocks in parts:
        if sequence.pin is None:
            continue
        if sequence.output:
            edge, out_edge, points = sequence_points(job, sequence, blocks, *leak(sequence))
            arcs.setdefault((sequence.output, sequence.pin), {}).setdefault(out_edge, []).append((edge, points))
            charges[sequence.pin].setdefault(edge, []).append(abs(points[3, 0]["charge"]))
        else:
            edge, points = quiet_points(job, sequence, blocks, *leak(sequence))
            quiet.setdefault(sequence.pin, {}).setdefault(edge, []).append(points)
            charges[sequence.pin].setdefault(edge, []).append(abs(points[3]["charge"]))
    limits = constraint_tables(cell, corner, [job for job in jobs if isinstance(job, ConstraintJob)])
    lead_room(cell, corner, limits)

    # OUTPUTS
    pins = []
    for output in cell.outputs:
        timing, power = [], []
        for pin in cell.inputs:
            by_edge = arcs.get((output, pin))
            if not by_edge:
                continue
            merged = {out_edge: {key: {figure: max(points[key][figure] for _, points in found) for figure in ("delay", "slew", "energy")}
                                 for key in found[0][1]} for out_edge, found in by_edge.items()}
            rise, fall = merged.get("rise"), merged.get("fall")
            pairs = [(edge, out_edge) for out_edge, found in by_edge.items() for edge, _ in found]
            if pin == storage.clock:
                edges = {edge for edge, _ in pairs}
                if len(edges) != 1:
                    raise ValueError(f"{cell.name}: both edges of {pin} move {output}")
                kind = "rising_edge" if edges == {"rise"} else "falling_edge"
            else:
                kind = "combinational"
            timing.append(liberty.Timing(pin, sense(pairs), kind,
                                         cell_rise=rise and table(cell, rise, "delay"), cell_fall=fall and table(cell, fall, "delay"),
                                         rise_transition=rise and table(cell, rise, "slew"), fall_transition=fall and table(cell, fall, "slew")))
            power.append(liberty.Power(pin, rise_power=rise and table(cell, rise, "energy"), fall_power=fall and table(cell, fall, "energy")))
        pins.append(liberty.Pin(output, "output", function=cell.functions[output], max_capacitance=cell.loads[-1],
                                timing=timing, internal_power=power))

    # INPUTS
    inputs = []
    for pin in cell.inputs:
        rise, fall = (max(charges[pin][edge]) / vdd * 1e12 for edge in ("rise", "fall"))
        energies = {edge: liberty.Table(list(SLEWS), [], [[max(points[i]["energy"] for points in found) for i in range(len(SLEWS))]])
                    for edge, found in quiet.get(pin, {}).items()}
        power = [liberty.Power(None, rise_power=energies.get("rise"), fall_power=energies.get("fall"))] if energies else []
        timing = []
        for (kind, constrained, related, closing), found in limits.items():
            if constrained != pin:
                continue
            timing_type = constraint_type(kind, closing)
            timing.append(liberty.Timing(related, None, timing_type, rise_constraint=found.get("rise"), fall_constraint=found.get("fall")))
        inputs.append(liberty.Pin(pin, "input", capacitance=round((rise + fall) / 2, 6), max_transition=SLEWS[-1],
                                  timing=timing, internal_power=power, clock=True if pin == storage.clock else None))

    by_name = {pin.name: pin for pin in inputs + pins}
    states = list(cell.reached())
    leakage = []
    for vector, stored in states:
        levels = dict(zip(cell.inputs, vector))
        levels.update({output: cell.value(output, levels, stored) for output in cell.outputs})
        leakage.append((when(levels), currents[vector, stored] * vdd * 1e9))
    leakage = shared_whens(leakage)

    # STORAGE
    ordered = [by_name[port] for port in cell.ports if port in by_name]
    if storage.kind == "statetable":
        group = liberty.Statetable(storage.inputs, storage.states, storage.rows())
        for pin in pins:
            pin.state_function = pin.function
        ordered += [liberty.Pin(node, "internal", internal_node=node) for node in storage.states]
    else:
        group = liberty.Storage(storage.kind, storage.states, storage.attributes())
    return liberty.Cell(cell.name, area(cell.name, build), ordered, pg_pins(),
                        leakage, cell_leakage_power=sum(value for _, value in leakage) / len(leakage), storage=[group])


def filler(name, build):
    return liberty.Cell(name, area(name, build), [], pg_pins(), [], cell_leakage_power=0.0,
                        attributes={FILLERS[name]: True, "dont_touch": True})


def write_outputs(cells, done, build, corners=None):
    """The Liberty of each corner and the Verilog, from the finished sessions."""
    (build / "lib").mkdir(parents=True, exist_ok=True)
    (build / "verilog").mkdir(parents=True, exist_ok=True)
    for corner in corners or all_corners():
        library = liberty.Library(f"cimeta_{corner.name}", corner.process, corner.vdd, corner.temp,
                                  [(assemble_sequential if cell.storage else assemble)(
                                      cell, corner, [job for job in done if job.corner == corner and job.cell is cell], build)
                                   for cell in cells] + [filler(name, build) for name in FILLERS],
                                  max_transition=SLEWS[-1])
        liberty.write(library, build / "lib" / f"cimeta_{corner.name}.lib")
        if corner.name == VERILOG_CORNER:
            verilog.write(library, build / "verilog" / "cimeta.v", VERILOG_POINT)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the logic cells on the extracted netlists and write Liberty and Verilog.")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="default: the cores that this process may use")
    parser.add_argument("--corner", action="append", dest="corners", metavar="NAME",
                        help="a corner to run, once for each (default: every corner of the limits)")
    parser.add_argument("cells", nargs="*", default=list(FUNCTIONS))
    args = parser.parse_args(argv)

    start = time.monotonic()
    cells = [schematic(name) for name in args.cells]
    chosen = [find_corner(name) for name in args.corners] if args.corners else all_corners()
    netlists = {}
    for cell in cells:
        netlist = args.build / "extracted" / f"{cell.name}.spice"
        if not netlist.is_file():
            raise FileNotFoundError(f"{cell.name}: no extracted netlist at {netlist}; run signoff extract first")
        netlists[cell.name] = netlist.resolve()
    devices = set().union(*(kit.devices_of(netlist.read_text()) for netlist in netlists.values()))
    work = []
    for corner in chosen:
        models = kit.cut_models(corner.process, devices, (args.build / "char" / "models" / f"{corner.process}.spice").resolve())
        for cell in cells:
            for job in jobs_for(cell, corner, args.build):
                job.models = models
                work.append((job, netlists[cell.name]))
    # sequential cells first, since their sessions are the longest
    work.sort(key=lambda pair: pair[0].cell.storage is None)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        done = list(pool.map(lambda pair: run(*pair), work))

    write_outputs(cells, done, args.build, chosen)
    for corner in chosen:
        mine = [job for job in done if job.corner == corner]
        print(f"{corner.name}: {len(mine)} ngspice sessions, {sum(job.seconds for job in mine):.1f} s of ngspice")
        for cell in cells:
            own = [job for job in mine if job.cell is cell]
            print(f"  {cell.name}: {len(own)} sessions, {sum(job.seconds for job in own):.1f} s")
    print(f"characterisation: {len(done)} ngspice sessions, {sum(job.seconds for job in done):.1f} s of ngspice, "
          f"{time.monotonic() - start:.1f} s wall on {args.workers} workers")


if __name__ == "__main__":
    sys.exit(main())
