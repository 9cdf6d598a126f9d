import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from cimeta.liberty import evaluate
from cimeta.schematic import read_schematic

ROOT = Path(__file__).resolve().parents[2]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

# INDICES
# Input transition (20% to 80%, ns) and load (pF) a unit of drive; loads scale with the drive.
SLEWS = [0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0]
LOADS_PER_DRIVE = [0.00025, 0.001, 0.0025, 0.0055, 0.0115, 0.0235, 0.0475]

FUNCTIONS = {
    "cimeta_inv_2": {"Y": "!A"},
    "cimeta_inv_4": {"Y": "!A"},
    "cimeta_mux2_1": {"X": "(A0&!S) | (A1&S)"},
    "cimeta_latch_1": {"Q": "IQ"},
    "cimeta_dff_1": {"Q": "IQ"},
    "cimeta_sync2_1": {"Q": "IQ2"},
}

# The mux output is not restored, so its driver also charges X through the conducting gate.
# X's load index ends at a small max_capacitance of 20 fF to bound that.
LOADS = {
    "cimeta_mux2_1": [0.00025, 0.001, 0.002, 0.004, 0.007, 0.012, 0.02],
}

# Outputs whose load a data input charges through a transmission gate; the supplies never do.
PASSED = {
    "cimeta_mux2_1": {"X"},
}


@dataclass(frozen=True)
class Latch:
    """Liberty's latch group: the stored value follows data_in while enable is 1."""
    enable: str
    data_in: str
    states: tuple = ("IQ", "IQ_N")
    kind = "latch"

    @property
    def clock(self):
        return pin_names(self.enable)[0]

    @property
    def data(self):
        return pin_names(self.data_in)[0]

    def next(self, before, after, stored):
        """The stored value once the inputs have moved from before to after; None while it is unknown."""
        return evaluate(self.data_in, after) if evaluate(self.enable, after) else stored

    def levels(self, stored):
        return {self.states[0]: stored, self.states[1]: 1 - stored}

    def attributes(self):
        return {"enable": self.enable, "data_in": self.data_in}


@dataclass(frozen=True)
class Flop:
    """Liberty's ff group: the stored value takes next_state where clocked_on rises."""
    clocked_on: str
    next_state: str
    states: tuple = ("IQ", "IQ_N")
    kind = "ff"

    @property
    def clock(self):
        return pin_names(self.clocked_on)[0]

    @property
    def data(self):
        return pin_names(self.next_state)[0]

    def next(self, before, after, stored):
        """The stored value once the inputs have moved from before to after; None while it is unknown."""
        if not evaluate(self.clocked_on, before) and evaluate(self.clocked_on, after):
            return evaluate(self.next_state, after)
        return stored

    def levels(self, stored):
        return {self.states[0]: stored, self.states[1]: 1 - stored}

    def attributes(self):
        return {"clocked_on": self.clocked_on, "next_state": self.next_state}


@dataclass(frozen=True)
class Chain(Flop):
    """Flops in series on one clock, as a Liberty statetable: where clocked_on rises, the first stage takes
    next_state and every later stage the value of the stage before it. The stored value is a tuple, first
    stage first, with None for a stage whose value is unknown."""
    states: tuple = ("IQ1", "IQ2")
    nets: tuple = ("mid",)      # the schematic's nets that show every stage but the last
    kind = "statetable"

    @property
    def inputs(self):
        return (self.clock, self.data)

    def next(self, before, after, stored):
        """The stored values once the inputs have moved from before to after."""
        stored = (None,) * len(self.states) if stored is None else stored
        if not evaluate(self.clocked_on, before) and evaluate(self.clocked_on, after):
            return (evaluate(self.next_state, after),) + stored[:-1]
        return stored

    def levels(self, stored):
        if not known(stored):
            raise ValueError(f"stored value {stored} is not known in every stage")
        return dict(zip(self.states, stored))

    def rows(self):
        """The statetable's rows. A next level can't name a node, so every level of the data and of each stage
        that passes its value on has a row of its own; the last stage's present level is left open."""
        for expression in (self.clocked_on, self.next_state):
            if expression not in pin_names(expression):
                raise ValueError(f"a statetable row can't give {expression!r}, only a pin's own level")
        symbols = "LH"
        found = []
        for data, *passed in itertools.product((0, 1), repeat=len(self.states)):
            found.append((("R", symbols[data]), tuple(symbols[level] for level in passed) + ("-",),
                          tuple(symbols[level] for level in (data, *passed))))
        found.append((("~R", "-"), ("-",) * len(self.states), ("N",) * len(self.states)))
        return found


# Labelled nets that hold a stored value; each settled state must keep them where its run left them.
STORED_NODES = {
    "cimeta_latch_1": ("n",),
    "cimeta_dff_1": ("master_n", "slave_n"),
    "cimeta_sync2_1": ("x1_master_n", "x1_slave_n", "mid", "x2_master_n", "x2_slave_n"),
}

SEQUENTIAL = {
    "cimeta_latch_1": Latch(enable="GATE", data_in="D"),
    "cimeta_dff_1": Flop(clocked_on="CLK", next_state="D"),
    "cimeta_sync2_1": Chain(clocked_on="CLK", next_state="D"),
}


def known(stored):
    """Whether a stored value is known: an int, or a tuple that holds no None."""
    return stored is not None and (not isinstance(stored, tuple) or None not in stored)


def pin_names(function):
    return sorted(dict.fromkeys(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function)))


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict = field(default_factory=dict)
    storage: Latch | Flop | Chain | None = None

    @property
    def drive(self):
        match = re.search(r"_(\d+)$", self.name)
        if not match:
            raise ValueError(f"{self.name}: no drive strength in the name")
        return int(match.group(1))

    @property
    def loads(self):
        if self.name in LOADS:
            return list(LOADS[self.name])
        return [round(load * self.drive, 6) for load in LOADS_PER_DRIVE]

    @property
    def stored_nodes(self):
        return STORED_NODES.get(self.name, ())

    def charged_by_supplies(self, output):
        return output not in PASSED.get(self.name, ())

    def value(self, output, state, stored=None):
        """The output's level for a dict of input levels (and the stored value of a sequential cell), from its Liberty function."""
        if output not in self.functions:
            raise ValueError(f"{self.name}: output {output} has no function")
        missing = [name for name in self.inputs if name not in state]
        if missing:
            raise ValueError(f"{self.name}: no level given for {', '.join(missing)}")
        levels = {name: state[name] for name in self.inputs}
        if self.storage is not None:
            if stored is None:
                raise ValueError(f"{self.name}: output {output} needs the stored value")
            levels.update(self.storage.levels(stored))
        try:
            return evaluate(self.functions[output], levels)
        except ValueError as error:
            raise ValueError(f"{self.name}: output {output}: {error}") from None

    def states(self):
        return [dict(zip(self.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(self.inputs))]

    def arcs(self, output):
        """(input, input edge, side state) for every input edge that moves the output."""
        found = []
        for pin in self.inputs:
            others = [name for name in self.inputs if name != pin]
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = self.value(output, {**side, pin: 0}), self.value(output, {**side, pin: 1})
                if low != high:
                    for edge in ("rise", "fall"):
                        found.append((pin, edge, side))
        return found

    def sense(self, output, pin):
        senses = set()
        for arc_pin, edge, side in self.arcs(output):
            if arc_pin == pin and edge == "rise":
                senses.add("positive_unate" if self.value(output, {**side, pin: 1}) else "negative_unate")
        return senses.pop() if len(senses) == 1 else "non_unate"

    # SEQUENTIAL CELLS
    def reached(self):
        """{(input levels, stored value): the shortest run of input vectors that ends there}, from an
        operating point. A run starts where the operating point settles the stored value, or where a
        later vector does."""
        if self.storage is None:
            raise ValueError(f"{self.name}: has no storage group")
        vectors = [tuple(levels) for levels in itertools.product((0, 1), repeat=len(self.inputs))]
        paths = {}
        queue = []
        for vector in vectors:
            state = dict(zip(self.inputs, vector))
            node = (vector, self.storage.next(state, state, None))
            paths[node] = [vector]
            queue.append(node)
        for node in queue:
            vector, stored = node
            for position in range(len(vector)):
                after = vector[:position] + (1 - vector[position],) + vector[position + 1:]
                levels = self.storage.next(dict(zip(self.inputs, vector)), dict(zip(self.inputs, after)), stored)
                if (after, levels) not in paths:
                    paths[after, levels] = paths[node] + [after]
                    queue.append((after, levels))
        return {node: path for node, path in paths.items() if known(node[1])}

    def moves(self, output):
        """(pin, edge, run of vectors ending with that edge, stored value before it, whether the output switches)
        for every single input edge from every state that holds a known value."""
        found = []
        for (vector, stored), path in self.reached().items():
            before = dict(zip(self.inputs, vector))
            for pin in self.inputs:
                after = {**before, pin: 1 - before[pin]}
                kept = self.storage.next(before, after, stored)
                switches = self.value(output, before, stored) != self.value(output, after, kept)
                found.append((pin, "rise" if after[pin] else "fall", path + [tuple(after.values())], stored, switches))
        return found


def schematic(name, root=ROOT):
    found = read_schematic(name, root / "cells" / name / f"{name}.cdl")
    inputs = [port for port in found.ports if found.kinds[port] == "I"]
    outputs = [port for port in found.ports if found.kinds[port] == "O"]
    return Cell(name, found.ports, inputs, outputs, FUNCTIONS.get(name, {}), SEQUENTIAL.get(name))
