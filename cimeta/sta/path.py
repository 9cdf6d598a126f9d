import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from cimeta import kit, liberty
from cimeta.characterize import corners, decks, measure
from cimeta.characterize.run import FAILED
from cimeta.wells import statements

ROOT = Path(__file__).resolve().parents[2]
PROCEDURE = Path(__file__).resolve().parent / "passed_load.tcl"
CONFIG = ROOT / "signoff" / "cimeta.toml"
BENCH = "passed_load"

DRIVER, STRONG, MUX = "cimeta_inv_2", "cimeta_inv_4", "cimeta_mux2_1"
EDGES = ("rise", "fall")
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}

STA_SECONDS = 120
SPICE_SECONDS = 900
SETTLE = 2e-9       # s after the ramp; X must have reached its rail by then
SETTLED = 0.01      # of VDD


class PathError(RuntimeError):
    pass


def other(edge):
    return "fall" if edge == "rise" else "rise"


# CIRCUITS
# Every circuit has one switching input port (in) and one output port (x). Nets named in held are static
# sources in ngspice and unconstrained ports in OpenSTA; case holds the ports that OpenSTA sets by case analysis.

@dataclass(frozen=True)
class Circuit:
    name: str
    group: str          # data, select or min: the figures that judge it
    analysis: str       # max or min
    slews: tuple        # ns, 20% to 80% by the library's thresholds
    instances: tuple    # (label, cell, {port: net})
    held: tuple         # static nets
    case: tuple         # (port, level) for OpenSTA
    pins: tuple         # the path in OpenSTA, from in to x

    @property
    def cells(self):
        return sorted({cell for _, cell, _ in self.instances})

    def verilog(self):
        ports = ["in", *self.held, "x"]
        wires = sorted({net for _, _, nets in self.instances for net in nets.values()} - set(ports))
        lines = [f"module {self.name} ({', '.join(ports)});",
                 f"  input {', '.join(['in', *self.held])};",
                 "  output x;"]
        if wires:
            lines.append(f"  wire {', '.join(wires)};")
        for label, cell, nets in self.instances:
            lines.append(f"  {cell} {label} ({', '.join(f'.{port}({net})' for port, net in nets.items())});")
        return "\n".join([*lines, "endmodule", ""])

    def muxes(self):
        return [(label, nets) for label, cell, nets in self.instances if cell == MUX]


@dataclass(frozen=True)
class Transition:
    slew: float         # ns
    edge: str           # of in
    out_edge: str       # of x
    levels: tuple       # (net, 0 or 1) for the held nets


def data_circuit():
    """cimeta_inv_2 into A0 of the mux, S low, timed in max analysis."""
    return Circuit("data", "data", "max", (0.03, 0.5),
                   (("driver", DRIVER, {"A": "in", "Y": "a0"}),
                    ("mux", MUX, {"A0": "a0", "A1": "a1", "S": "s", "X": "x"})),
                   ("s", "a1"), (("s", 0),),
                   ("in", "driver/A", "driver/Y", "mux/A0", "mux/X", "x"))


def select_circuit(driver):
    """cimeta_inv_2 into S, and driver on A0 and on A1 from held inputs, timed in max analysis."""
    return Circuit(f"select_{driver.removeprefix('cimeta_')}", "select", "max", (0.05, 0.5),
                   (("select", DRIVER, {"A": "in", "Y": "s"}),
                    ("driver0", driver, {"A": "d0", "Y": "a0"}),
                    ("driver1", driver, {"A": "d1", "Y": "a1"}),
                    ("mux", MUX, {"A0": "a0", "A1": "a1", "S": "s", "X": "x"})),
                   ("d0", "d1"), (),
                   ("in", "select/A", "select/Y", "mux/S", "mux/X", "x"))


def min_circuit():
    """cimeta_inv_2 into A0 of the mux, S low, timed in min analysis."""
    return dataclasses.replace(data_circuit(), name="min_single", group="min", analysis="min", slews=(0.05, 0.5))


def min_chain_circuit():
    """cimeta_inv_2 into A0 of a mux whose X drives A0 of a second mux, both S low, timed in min analysis."""
    return Circuit("min_chain", "min", "min", (0.05, 0.5),
                   (("driver", DRIVER, {"A": "in", "Y": "a0"}),
                    ("first", MUX, {"A0": "a0", "A1": "a1", "S": "s", "X": "y"}),
                    ("second", MUX, {"A0": "y", "A1": "b1", "S": "s", "X": "x"})),
                   ("s", "a1", "b1"), (("s", 0),),
                   ("in", "driver/A", "driver/Y", "first/A0", "first/X", "second/A0", "second/X", "x"))


def transitions(circuit):
    """Every input edge at every slew, with the held levels and the edge that x makes."""
    found = []
    for slew in circuit.slews:
        for edge in EDGES:
            if circuit.group == "select":
                # in rising makes S fall, which selects A0; each driver inverts its held input
                selected = 0 if edge == "rise" else 1
                for data in ((1, 0), (0, 1)):
                    out_edge = "rise" if data[selected] else "fall"
                    found.append(Transition(slew, edge, out_edge, (("d0", 1 - data[0]), ("d1", 1 - data[1]))))
            else:
                found.append(Transition(slew, edge, other(edge), tuple((net, 0) for net in circuit.held)))
    return found


@dataclass(frozen=True)
class Point:
    circuit: str
    group: str
    analysis: str       # max or min
    load: float         # pF on X
    slew: float         # ns
    edge: str           # of the input
    out_edge: str       # of X
    sta: float          # ns, input to X
    spice: float        # ns, input to X

    @property
    def excess(self):
        """How much slower OpenSTA is than ngspice, in percent."""
        if not self.spice > 0:
            raise PathError(f"ngspice delay {self.spice:g} ns at {self.words()} is not positive, so no percentage can be taken")
        return 100 * (self.sta - self.spice) / self.spice

    @property
    def margin(self):
        """How far OpenSTA lies on its safe side of ngspice, in percent: slower in max analysis, faster in min."""
        return self.excess if self.analysis == "max" else -self.excess

    def words(self):
        return (f"{self.circuit} X load {self.load * 1000:g} fF, input {self.slew * 1000:g} ps {self.edge}, "
                f"X {self.out_edge}, {self.analysis}")


# BOUNDS
# figure: (kind of bound, the group of points it covers, what it takes of them)
FIGURES = {
    "sta_margin_min_pct": ("min", "data", "least margin"),
    "sta_excess_max_pct": ("max", "data", "greatest excess"),
    "select_margin_min_pct": ("min", "select", "least margin"),
    "min_margin_min_pct": ("min", "min", "least margin"),
}


def bounds(config=CONFIG):
    """{figure: limit} from the spec rows of the passed_load figures."""
    config = Path(config)
    if not config.is_file():
        raise PathError(f"{config}: no such configuration")
    with open(config, "rb") as file:
        rows = tomllib.load(file).get("spec", [])
    found = {}
    for figure, (key, _, _) in FIGURES.items():
        matching = [row for row in rows if row.get("figure") == f"{BENCH}.{figure}"]
        if len(matching) != 1 or key not in matching[0]:
            raise PathError(f"{config}: expected one [[spec]] row with figure {BENCH}.{figure} and a {key}, found {len(matching)}")
        found[figure] = float(matching[0][key])
    return found


def covered(points, figure):
    return [point for point in points if point.group == FIGURES[figure][1]]


def figures(points):
    """{figure: value}; every figure must cover at least one point."""
    found = {}
    for figure, (_, _, take) in FIGURES.items():
        chosen = covered(points, figure)
        if not chosen:
            raise PathError(f"no points for {figure}")
        if take == "least margin":
            found[figure] = min(point.margin for point in chosen)
        else:
            found[figure] = max(point.excess for point in chosen)
    return found


def holds(point, limits):
    """Whether a point meets every bound whose figure covers it."""
    for figure, (key, group, take) in FIGURES.items():
        if point.group != group:
            continue
        value = point.margin if take == "least margin" else point.excess
        if (key == "min" and value < limits[figure]) or (key == "max" and value > limits[figure]):
            return False
    return True


# LIBERTY

def library_facts(path):
    """(max_capacitance of the mux's X in pF, {data pin: capacitance in pF}, VDD, thresholds in percent) from one
    Liberty file."""
    path = Path(path)
    library = liberty.read(path)
    cells = {cell.name: cell for cell in library.cells}
    for name, pins in ((DRIVER, ("A", "Y")), (STRONG, ("A", "Y")), (MUX, ("A0", "A1", "S", "X"))):
        if name not in cells:
            raise PathError(f"{path}: no cell {name}")
        missing = [pin for pin in pins if pin not in {found.name for found in cells[name].pins}]
        if missing:
            raise PathError(f"{path}: {name} has no pin {', '.join(missing)}")
    pins = {pin.name: pin for pin in cells[MUX].pins}
    if pins["X"].max_capacitance is None or not pins["X"].max_capacitance > 0:
        raise PathError(f"{path}: {MUX} pin X has no max_capacitance")
    for name in ("A0", "A1"):
        if pins[name].capacitance is None or not pins[name].capacitance > 0:
            raise PathError(f"{path}: {MUX} pin {name} has no capacitance")

    node = liberty.Node(parse_liberty(path.read_text()), path)
    thresholds = {}
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        values = {edge: node.number(f"{key}_{edge}") for edge in EDGES}
        if None in values.values():
            node.fail(f"no {key}_rise or {key}_fall")
        if values["rise"] != values["fall"]:
            node.fail(f"{key}_rise and {key}_fall differ ({values['rise']:g} and {values['fall']:g})")
        thresholds[key] = values["rise"]
    if not thresholds["slew_lower_threshold_pct"] < thresholds["slew_upper_threshold_pct"]:
        node.fail("the slew thresholds are not in order")
    return pins["X"].max_capacitance, {name: pins[name].capacitance for name in ("A0", "A1")}, library.voltage, thresholds


def expected_loads(circuit, load, data_capacitance):
    """{net: pF} that the procedure must add to each net on a data input, with load on x; data_capacitance gives
    the mux's A0 and A1 in pF."""
    muxes = dict((label, nets) for label, nets in circuit.muxes())
    found = {}

    def carried(net):
        """pF on a net that a mux output drives: the pins of the muxes on it and what they pass back."""
        if net == "x":
            return load
        total = 0.0
        for label, nets in muxes.items():
            on = [pin for pin in ("A0", "A1") if nets[pin] == net]
            if on:
                total += sum(data_capacitance[pin] for pin in on) + carried(nets["X"])
        return total

    for label, nets in muxes.items():
        for net in dict.fromkeys((nets["A0"], nets["A1"])):
            found[net] = found.get(net, 0.0) + carried(nets["X"])
    return found


# OPENSTA

def tcl_word(value):
    text = str(value)
    if re.search(r'[\s{}\[\]$"\\;]', text):
        raise PathError(f"{text!r} cannot be passed to Tcl as a bare word")
    return text


def sta_script(lib, netlist, circuit, load, slew):
    """The procedure fixes the S to X delays at the slews of its call, so the input transition is set first."""
    lines = [
        f"read_liberty {tcl_word(lib)}",
        f"read_verilog {tcl_word(netlist)}",
        f"link_design {circuit.name}",
        *(f"set_case_analysis {level} [get_ports {port}]" for port, level in circuit.case),
        f"set_load {load:.9g} [get_ports x]",
        f"set_input_transition {slew:g} [get_ports in]",
        f"source {tcl_word(PROCEDURE)}",
        'foreach entry [cimeta_mux_passed_load] { puts "passed [join $entry]" }',
    ]
    for edge, out_edge in dict.fromkeys((one.edge, one.out_edge) for one in transitions(circuit) if one.slew == slew):
        lines += [
            f"set ends [find_timing_paths -unconstrained -{edge}_from [get_ports in] -{out_edge}_to [get_ports x] "
            f"-path_delay {circuit.analysis}]",
            f'puts "path {slew:g} {edge} {out_edge} [llength $ends]"',
            "foreach end $ends {",
            "  foreach point [get_property $end points] {",
            '    puts "point [get_full_name [get_property $point pin]] [get_property $point arrival]"',
            "  }",
            "}",
        ]
    lines += ['puts "done"', ""]
    return "\n".join(lines)


REPORT = {
    "load": re.compile(r"passed load (\S+) (\S+)"),
    "select": re.compile(r"passed select (\S+) (\S+) (\S+)"),
    "path": re.compile(r"path (\S+) (rise|fall) (rise|fall) (\d+)"),
    "point": re.compile(r"point (\S+) (\S+)"),
    "done": re.compile(r"done"),
}


def report_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PathError(f"{where}: {text!r} is not finite")
    return value


def read_sta(text, circuit, loads, slew, source="sta output"):
    """{(slew, edge, out_edge): delay in ns} from what the script printed for one slew; every line must be one of
    its own. loads gives the pF that the procedure must have added to each net."""
    passed, selects, paths = {}, {}, {}
    current = None
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        line = line.strip()
        if not line:
            continue
        kind = next((kind for kind, pattern in REPORT.items() if pattern.fullmatch(line)), None)
        if kind is None:
            raise PathError(f"{where}: unparsed line {line!r}")
        if done:
            raise PathError(f"{where}: {line!r} after the end of the report")
        match = REPORT[kind].fullmatch(line)
        if kind == "load":
            if match.group(1) in passed:
                raise PathError(f"{where}: a second load on {match.group(1)}")
            passed[match.group(1)] = report_number(match.group(2), where)
        elif kind == "select":
            if match.group(1) in selects:
                raise PathError(f"{where}: a second select increment for {match.group(1)}")
            selects[match.group(1)] = (report_number(match.group(2), where), report_number(match.group(3), where))
        elif kind == "path":
            key = (report_number(match.group(1), where), match.group(2), match.group(3))
            if int(match.group(4)) != 1:
                raise PathError(f"{where}: {match.group(4)} paths from in {key[1]} to x {key[2]} at {key[0]:g} ns, expected one")
            if key in paths:
                raise PathError(f"{where}: a second path from in {key[1]} to x {key[2]} at {key[0]:g} ns")
            current = paths[key] = []
        elif kind == "point":
            if current is None:
                raise PathError(f"{where}: a point before any path")
            current.append((match.group(1), report_number(match.group(2), where)))
        else:
            done = True
    if not done:
        raise PathError(f"{source}: the report ends before its last line (done)")

    # passed load
    if set(passed) != set(loads):
        raise PathError(f"{source}: the procedure added load to {', '.join(sorted(passed)) or 'no net'}, "
                        f"expected {', '.join(sorted(loads))}")
    for net, value in passed.items():
        if abs(value - loads[net]) > 1e-6:
            raise PathError(f"{source}: the procedure added {value:g} pF to {net}, where it should add {loads[net]:g} pF")

    # select increments
    muxes = {label for label, _ in circuit.muxes()}
    if set(selects) != muxes:
        raise PathError(f"{source}: the procedure gave select increments to {', '.join(sorted(selects)) or 'no mux'}, "
                        f"expected {', '.join(sorted(muxes))}")
    for mux, values in selects.items():
        if min(values) < 0:
            raise PathError(f"{source}: the procedure gave {mux} a negative select increment ({values[0]:g} and {values[1]:g} ns)")

    # delays
    extra = [key for key in paths if key[0] != slew]
    if extra:
        raise PathError(f"{source}: a path at {extra[0][0]:g} ns in the report for {slew:g} ns")
    delays = {}
    for one in transitions(circuit):
        if one.slew != slew:
            continue
        key = (one.slew, one.edge, one.out_edge)
        words = f"from in {one.edge} to x {one.out_edge} at {one.slew:g} ns"
        points = paths.get(key)
        if points is None:
            raise PathError(f"{source}: no path {words}")
        pins = [pin for pin, _ in points]
        if pins != list(circuit.pins):
            raise PathError(f"{source}: the path {words} runs through {' '.join(pins) or 'nothing'}, "
                            f"expected {' '.join(circuit.pins)}")
        if points[0][1] != 0:
            raise PathError(f"{source}: the input {one.edge} at {one.slew:g} ns arrives at {points[0][1]:g} ns, not 0")
        delays[key] = points[-1][1]
    return delays


def run_sta(folder, lib, circuit, load, loads):
    """{(slew, edge, out_edge): delay in ns}, from one OpenSTA run for each slew."""
    netlist = folder / f"{circuit.name}.v"
    netlist.write_text(circuit.verilog())
    delays = {}
    for slew in circuit.slews:
        name = f"sta_{circuit.name}_{load * 1000:g}ff_{slew * 1000:g}ps"
        script = folder / f"{name}.tcl"
        script.write_text(sta_script(Path(lib).resolve(), netlist.resolve(), circuit, load, slew))
        log = folder / f"{name}.log"
        try:
            result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=folder,
                                    capture_output=True, text=True, timeout=STA_SECONDS)
        except FileNotFoundError:
            raise PathError("sta is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise PathError(f"sta ran past {STA_SECONDS} s on {script}") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise PathError(f"sta failed ({result.returncode}) on {script}: {(result.stderr or result.stdout).strip()[-500:]}")
        if result.stderr.strip():
            raise PathError(f"{log}: sta wrote to stderr: {result.stderr.strip()[:500]}")
        delays.update(read_sta(result.stdout, circuit, loads, slew, str(log)))
    return delays


# NGSPICE

def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path}: no such netlist")
    found = [words[2:] for _, words in statements(path.read_text())
             if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name]
    if len(found) != 1:
        raise PathError(f"{path}: {len(found)} subcircuits named {name}, expected one")
    return [word for word in found[0] if "=" not in word]


def instance(label, name, ports, connections):
    nets = {**SUPPLIES, **connections}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise PathError(f"{name}: port {', '.join(unknown)} has no net in the bench")
    missing = [port for port in nets if port not in ports]
    if missing:
        raise PathError(f"{name}: no port {', '.join(missing)}")
    return f"{label} {' '.join(nets[port] for port in ports)} {name}"


def ramp(slew, thresholds):
    """Seconds for a straight ramp from rail to rail whose slew between the thresholds is slew ns."""
    share = (thresholds["slew_upper_threshold_pct"] - thresholds["slew_lower_threshold_pct"]) / 100
    return slew * 1e-9 / share


def spice_deck(header, netlists, circuit, corner_name, vdd, loads, thresholds, data):
    """One session over every load and transition of a circuit; netlists maps each cell to its netlist."""
    lines = [
        f"* {circuit.name}: {', '.join(f'{cell} {label}' for label, cell, _ in circuit.instances)}, {corner_name}",
        *header,
        *(f".include {netlists[cell]}" for cell in circuit.cells),
        f".option {decks.OPTIONS}",
        ".option num_threads=1",
        ".param ramp=1n load=0 from_in=0 to_in=0 " + " ".join(f"level_{net}=0" for net in circuit.held),
        f"vvpwr vpwr 0 {vdd:g}",
        f"vin in 0 pwl(0 {{from_in}} {decks.START:g} {{from_in}} '{decks.START:g}+ramp' {{to_in}})",
        *(f"v{net} {net} 0 {{level_{net}}}" for net in circuit.held),
        *(instance(f"x{label}", cell, subckt_ports(netlists[cell], cell), nets) for label, cell, nets in circuit.instances),
        "cload x 0 {load}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
    ]
    for load in loads:
        for one in transitions(circuit):
            seconds = ramp(one.slew, thresholds)
            lines += [
                f"* X load {load:g} pF, input {one.edge} over {one.slew:g} ns, X {one.out_edge}",
                f"alterparam load = {load:.9g}p",
                f"alterparam ramp = {seconds:.9g}",
                f"alterparam from_in = {0 if one.edge == 'rise' else vdd:g}",
                f"alterparam to_in = {vdd if one.edge == 'rise' else 0:g}",
                *(f"alterparam level_{net} = {vdd if level else 0:g}" for net, level in one.levels),
                "reset",
                f"tran {decks.STEP:g} {decks.START + seconds + SETTLE:.9g} 0 {decks.STEP:g}",
                f"wrdata {data} v(in) v(x)",
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def spice_delays(blocks, vdd, circuit, loads, thresholds, source="ngspice data"):
    """{(load, slew, edge, out_edge): delay in ns} from the deck's wrdata blocks, in the deck's order."""
    order = [(load, one) for load in loads for one in transitions(circuit)]
    if len(blocks) != len(order):
        raise PathError(f"{source}: {len(blocks)} transients, expected {len(order)}")
    delays = {}
    for (load, one), block in zip(order, blocks):
        where = f"{source}, X load {load:g} pF, input {one.edge} over {one.slew:g} ns"
        missing = [name for name in ("time", "v(in)", "v(x)") if name not in block]
        if missing:
            raise PathError(f"{where}: no {', '.join(missing)}")
        time, wave_in, wave_x = block["time"], block["v(in)"], block["v(x)"]
        final = vdd if one.out_edge == "rise" else 0.0
        if abs(wave_x[-1] - final) > SETTLED * vdd:
            raise PathError(f"{where}: X ends at {wave_x[-1]:.4g} V, not within {SETTLED:.0%} of {final:g} V")
        try:
            start = measure.crossing(time, wave_in, thresholds["input_threshold_pct"] / 100 * vdd, one.edge, decks.START)
            end = measure.crossing(time, wave_x, thresholds["output_threshold_pct"] / 100 * vdd, one.out_edge, decks.START)
        except ValueError as error:
            raise PathError(f"{where}: {error}") from None
        delays[load, one.slew, one.edge, one.out_edge] = (end - start) * 1e9
    return delays


def run_spice(folder, header, netlists, circuit, corner_name, vdd, loads, thresholds):
    data = folder / f"{circuit.name}.txt"
    data.unlink(missing_ok=True)
    deck = folder / f"{circuit.name}.sp"
    deck.write_text(spice_deck(header, {cell: Path(path).resolve() for cell, path in netlists.items()}, circuit,
                               corner_name, vdd, loads, thresholds, data.name))
    log = folder / f"{circuit.name}.out"
    try:
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                    env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=SPICE_SECONDS)
    except FileNotFoundError:
        raise PathError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"ngspice ran past {SPICE_SECONDS} s on {deck}") from None
    if result.returncode != 0:
        raise PathError(f"ngspice failed ({result.returncode}) on {deck}, see {log}")
    if failed := FAILED.search(log.read_text()):
        raise PathError(f"ngspice reported {failed.group(0).strip()!r} on {deck}")
    try:
        blocks = measure.read_blocks(data)
    except ValueError as error:
        raise PathError(str(error)) from None
    return spice_delays(blocks, vdd, circuit, loads, thresholds, str(data))


# COMPARISON

def header_lines(corner):
    signoff_header = os.environ.get("SIGNOFF_HEADER")
    if signoff_header:
        if not Path(signoff_header).is_file():
            raise PathError(f"SIGNOFF_HEADER names {signoff_header}, which does not exist")
        return [f".include {signoff_header}"]
    return [f".lib {kit.models()} {corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def plan(max_capacitance):
    """(circuit, X loads in pF) for every comparison."""
    return [
        (data_circuit(), (0.0, max_capacitance)),
        (select_circuit(DRIVER), (0.005, max_capacitance)),
        (select_circuit(STRONG), (0.005, max_capacitance)),
        (min_circuit(), (max_capacitance,)),
        (min_chain_circuit(), (max_capacitance,)),
    ]


def compare(corner, build, folder, mux_netlist=None):
    lib = build / "lib" / f"cimeta_{corner.name}.lib"
    if not lib.is_file():
        raise PathError(f"{lib}: no Liberty for corner {corner.name}")
    netlists = {DRIVER: build / "extracted" / f"{DRIVER}.spice", STRONG: build / "extracted" / f"{STRONG}.spice",
                MUX: Path(mux_netlist) if mux_netlist else build / "extracted" / f"{MUX}.spice"}
    for netlist in netlists.values():
        if not netlist.is_file():
            raise PathError(f"{netlist}: no extracted netlist")
    max_capacitance, data_capacitance, voltage, thresholds = library_facts(lib)
    if abs(voltage - corner.vdd) > 1e-6:
        raise PathError(f"{lib}: voltage {voltage:g} V, where corner {corner.name} has {corner.vdd:g} V")

    folder.mkdir(parents=True, exist_ok=True)
    points = []
    for circuit, loads in plan(max_capacitance):
        sta = {load: run_sta(folder, lib, circuit, load, expected_loads(circuit, load, data_capacitance)) for load in loads}
        spice = run_spice(folder, header_lines(corner), {cell: netlists[cell] for cell in circuit.cells}, circuit,
                          corner.name, corner.vdd, loads, thresholds)
        for load in loads:
            for one in transitions(circuit):
                key = (one.slew, one.edge, one.out_edge)
                points.append(Point(circuit.name, circuit.group, circuit.analysis, load, one.slew, one.edge, one.out_edge,
                                    sta[load][key], spice[(load, *key)]))
    return points


def report(corner_name, points, limits):
    lines = []
    for point in points:
        verdict = "holds" if holds(point, limits) else "misses"
        lines.append(f"{corner_name} {point.words()}: OpenSTA {point.sta * 1000:.2f} ps, "
                     f"ngspice {point.spice * 1000:.2f} ps, {point.excess:+.2f}%, {verdict}")
    lines += [f"{figure} = {value:.6g}" for figure, value in figures(points).items()]
    return lines


def signoff_corner(name):
    corner = corners.corner(name)
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is not None and abs(float(vdd) - corner.vdd) > 1e-6:
        raise PathError(f"SIGNOFF_VDD is {vdd}, where corner {name} has {corner.vdd:g} V")
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=f"Time paths through {MUX} with OpenSTA and the passed-load procedure, and with ngspice.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="default: $SIGNOFF_CORNER")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--folder", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="working folder; default: $SIGNOFF_DIR, else build/passed_load/CORNER")
    args = parser.parse_args(argv)
    if not args.corner:
        sys.exit("passed_load: no corner given, and SIGNOFF_CORNER is not set")

    try:
        corner = signoff_corner(args.corner)
        folder = args.folder or args.build / "passed_load" / corner.name
        limits = bounds()
        points = compare(corner, args.build, Path(folder), os.environ.get("SIGNOFF_NETLIST"))
        for line in report(corner.name, points, limits):
            print(line)
    except (PathError, ValueError, OSError) as error:
        sys.exit(f"passed_load: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
