import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from cimeta import kit, liberty
from cimeta.characterize import measure
from cimeta.characterize.corners import corner as find_corner

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CELL = "cimeta_inv_2"
START = 0.1e-9
SETTLED = 5e-9      # s after the input ramp, far past any tail of the supply current
# Table points: the fastest input with the largest load, and the slowest with the smallest.
POINTS = [(0, -1), (-1, 0)]
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make characterize before this test")
    return path


def settled_runs(corner, runs, folder):
    """One ngspice session of full-length transients, one for each (input edge, slew ns, load pF)."""
    netlist = built(BUILD / "extracted" / f"{CELL}.spice")
    lines = [f"* {CELL} energy to full settling, {corner.name}",
             f".lib {kit.models()} {corner.process}", f".include {netlist}", f".temp {corner.temp:g}",
             ".option reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear", ".option num_threads=1",
             f".param vdd={corner.vdd:g}",
             "vvgnd VGND 0 0", "vvnb VNB 0 0"]
    for number, (edge, slew, load) in enumerate(runs):
        low, high = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
        ramp = START + slew * 1e-9 / 0.6
        lines += [f"vin{number} A{number} 0 pwl(0 {low} {START:g} {low} {ramp:g} {high})",
                  f"cload{number} Y{number} 0 {load}p",
                  f"vpwr{number} VPWR{number} 0 {{vdd}}",
                  f"vpb{number} VPB{number} 0 {{vdd}}",
                  f"x{number} A{number} Y{number} VPWR{number} VGND VPB{number} VNB {CELL}"]
    stop = START + max(slew for _, slew, _ in runs) * 1e-9 / 0.6 + SETTLED
    columns = " ".join(f"v(A{n}) v(Y{n}) i(vpwr{n}) i(vpb{n})" for n in range(len(runs)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {stop:g} 0 1p",
              f"wrdata data.txt {columns}", "quit", ".endc", ".end", ""]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "aborted" not in result.stdout and "too small" not in result.stdout, result.stdout[-2000:]
    return measure.read_blocks(folder / "data.txt", count=1)[0]


def table_runs(corner_name, folder):
    """The table's energies at POINTS and the settled session of the same runs, for one corner."""
    corner = find_corner(corner_name)
    library = liberty.read(built(BUILD / "lib" / f"cimeta_{corner_name}.lib"))
    cell = next(cell for cell in library.cells if cell.name == CELL)
    power = cell.pins[-1].internal_power[0]
    table = power.rise_power
    runs, expected = [], []
    for slew_index, load_index in POINTS:
        slew, load = table.index_1[slew_index], table.index_2[load_index]
        for input_edge, output_table in (("fall", power.rise_power), ("rise", power.fall_power)):
            runs.append((input_edge, slew, load))
            expected.append(output_table.values[slew_index][load_index])
    return corner, runs, expected, settled_runs(corner, runs, folder)


@pytest.fixture(scope="module")
def sessions(tmp_path_factory):
    """Each corner's table runs, both corners' ngspice sessions run side by side. A failure reaches only its corner's
    test, when that test takes the result."""
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        yield {name: pool.submit(table_runs, name, tmp_path_factory.mktemp(name)) for name in CORNERS}


@pytest.mark.parametrize("corner_name", CORNERS)
def test_table_energy_matches_a_run_to_full_settling(corner_name, sessions):
    corner, runs, expected, block = sessions[corner_name].result()
    time = block["time"]
    vdd = corner.vdd
    report = []
    for number, ((input_edge, slew, load), table_value) in enumerate(zip(runs, expected)):
        supply = block[f"i(vpwr{number})"] + block[f"i(vpb{number})"]
        output = block[f"v(Y{number})"]
        before, after = -supply[0], -supply[-1]
        drawn = vdd * measure.charge(time, supply, time[0], time[-1])
        leakage = vdd * (before * START + after * (time[-1] - START))
        load_energy = load * 1e-12 * vdd * (output[-1] - output[0]) if input_edge == "fall" else 0.0
        settled = (drawn - leakage - load_energy) * 1e12
        report.append((input_edge, slew, load, table_value, settled))
    lines = "\n".join(f"input {edge} {slew} ns {load} pF: table {value * 1e3:.4f} fJ, settled {settled * 1e3:.4f} fJ"
                      for edge, slew, load, value, settled in report)
    print(lines)
    for edge, slew, load, value, settled in report:
        assert value == pytest.approx(settled, rel=0.02), lines
