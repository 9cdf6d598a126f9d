import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from cimeta import kit, liberty
from cimeta.characterize import cells, corners

# The latch's GATE high pulse at tt and a 1 ns GATE transition, found by a bisection of its own on the extracted
# latch and set beside the built Liberty. It shares no stimulus, verdict or search with the characteriser.
CELL = "cimeta_latch_1"
CORNER = "tt_025C_1v80"
TRANSITION = 1.0        # ns, 20% to 80%
LOAD = 0.25e-15         # F on Q, the smallest load of the latch's tables
START = 2e-9            # s, where the pulse's leading edge leaves its rail
QUICK = 0.05e-9 / 0.6   # s, rail to rail, of the edges that set the state
REFERENCE = 2e-9        # s between the 50% points of the pulse that gives the reference delay
PUSH_OUT = 0.10
STEPS = 10
TOLERANCE = (0.05, 2e-12)


def pulse_points(rest, peak, ramp, width):
    """pwl points of a pulse whose edges both take ramp from rail to rail and cross 50% width apart. A pulse
    narrower than its ramp turns back before its rail."""
    if width >= ramp:
        return [(START, rest), (START + ramp, peak), (START + width, peak), (START + width + ramp, rest)]
    turn = (ramp + width) / 2
    return [(START, rest), (START + turn, rest + (peak - rest) * turn / ramp), (START + 2 * turn, rest)]


def deck(netlist, models, corner, old, ramp, width, data):
    """GATE high with D at old stores old, GATE closes, D moves to the new level, then the pulse."""
    vdd = corner.vdd
    new = 1 - old
    gate = [(0, vdd), (0.5e-9, vdd), (0.5e-9 + QUICK, 0.0)] + pulse_points(0.0, vdd, ramp, width)
    d = [(0, old * vdd), (1e-9, old * vdd), (1e-9 + QUICK, new * vdd)]
    stop = gate[-1][0] + 2e-9
    return "\n".join([
        f"* {CELL} GATE pulse of {width:g} s, Q from {old} to {new}",
        f".include {models}",
        f".include {netlist}",
        f".temp {corner.temp:g}",
        ".option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear num_threads=1",
        f"vvpwr vpwr 0 {vdd:g}",
        "vd d 0 pwl(" + " ".join(f"{time:.12g} {level:g}" for time, level in d) + ")",
        "vgate gate 0 pwl(" + " ".join(f"{time:.12g} {level:g}" for time, level in gate) + ")",
        f"xdut d gate q vpwr 0 vpwr 0 {CELL}",
        f"cq q 0 {LOAD:g}",
        ".control",
        f"tran 1p {stop:.12g} 0 1p",
        f"wrdata {data} v(gate) v(q)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, netlist, models, corner, old, ramp, width):
    """(time of GATE's leading 50% point, last time Q lay on its old side of 50%, Q at the end)."""
    name = f"old{old}_{width * 1e15:.0f}fs"
    data = folder / f"{name}.txt"
    (folder / f"{name}.sp").write_text(deck(netlist, models, corner, old, ramp, width, data))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and "rror" not in result.stdout, result.stdout[-2000:] + result.stderr
    table = np.loadtxt(data)
    time, gate, q = table[:, 0], table[:, 1], table[:, 3]
    half = corner.vdd / 2
    opened = np.flatnonzero((time >= START) & (gate >= half))[0]
    leading = time[opened - 1] + (time[opened] - time[opened - 1]) * (half - gate[opened - 1]) / (gate[opened] - gate[opened - 1])
    old_side = (q < half) if old == 0 else (q > half)
    return leading, float(np.max(time[old_side])), float(q[-1])


def narrowest(folder, netlist, models, corner, old):
    """The narrowest pulse that stores the new value no later than 110% of the reference delay after GATE's
    leading 50% point, by bisection."""
    ramp = TRANSITION * 1e-9 / 0.6
    vdd = corner.vdd

    def stores(width, deadline):
        leading, late, last = simulate(folder, netlist, models, corner, old, ramp, width)
        reached = last >= 0.9 * vdd if old == 0 else last <= 0.1 * vdd
        return reached and late - leading <= deadline

    leading, late, last = simulate(folder, netlist, models, corner, old, ramp, REFERENCE)
    assert (last >= 0.9 * vdd) if old == 0 else (last <= 0.1 * vdd), "the reference pulse stores nothing"
    deadline = (1 + PUSH_OUT) * (late - leading)
    low, high = 0.0, 0.4e-9
    assert stores(high, deadline) and not stores(1e-12, deadline)
    for _ in range(STEPS):
        middle = (low + high) / 2
        if stores(middle, deadline):
            high = middle
        else:
            low = middle
    return high


def liberty_width(path):
    library = liberty.read(path)
    cell = next(cell for cell in library.cells if cell.name == CELL)
    gate = next(pin for pin in cell.pins if pin.name == "GATE")
    table = next(timing.rise_constraint for timing in gate.timing if timing.timing_type == "min_pulse_width")
    return table.values[0][table.index_1.index(TRANSITION)] * 1e-9


def test_latch_gate_high_pulse_at_1_ns_agrees_with_a_direct_bisection(tmp_path):
    corner = corners.corner(CORNER)
    netlist = cells.ROOT / "build" / "extracted" / f"{CELL}.spice"
    built = cells.ROOT / "build" / "lib" / f"cimeta_{CORNER}.lib"
    for path in (netlist, built):
        if not path.is_file():
            pytest.fail(f"no {path}; build the library first")
    models = kit.cut_models(corner.process, kit.devices_of(netlist.read_text()), tmp_path / "models.spice")
    with ThreadPoolExecutor(2) as pool:
        widths = list(pool.map(lambda old: narrowest(tmp_path, netlist, models, corner, old), (0, 1)))
    measured = max(widths)
    stated = liberty_width(built)
    relative, absolute = TOLERANCE
    assert abs(stated - measured) <= max(relative * measured, absolute), \
        f"Liberty {stated * 1e12:.1f} ps, direct bisection {measured * 1e12:.1f} ps (store 1 {widths[0] * 1e12:.1f}, store 0 {widths[1] * 1e12:.1f})"
