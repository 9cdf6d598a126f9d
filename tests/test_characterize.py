from pathlib import Path

import numpy as np
import pytest

from cimeta.characterize import cells, corners, decks, run

CASES = Path(__file__).parent / "cases"


def test_corners_come_from_the_locked_limits():
    names = [corner.name for corner in corners.corners()]
    assert names == ["tt_025C_1v80", "ss_100C_1v60"]
    assert corners.corner("ss_100C_1v60").vdd == 1.6


def test_a_corner_the_kit_lacks_fails():
    with pytest.raises(ValueError, match="nokit"):
        corners.corners(CASES / "corners" / "nokit.limits.toml")
    with pytest.raises(ValueError, match="nokit"):
        corners.corner("nokit_025C_1v80")


def test_limits_without_corners_fail():
    with pytest.raises(ValueError, match="no \\[\\[corner\\]\\]"):
        corners.corners(CASES / "corners" / "empty.limits.toml")


def test_inverter_arcs_and_sense():
    cell = cells.schematic("cimeta_inv_2")
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]
    assert cell.arcs("Y") == [("A", "rise", {}), ("A", "fall", {})]
    assert cell.sense("Y", "A") == "negative_unate"
    assert cell.loads[-1] == pytest.approx(2 * cells.LOADS_PER_DRIVE[-1])


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="nocell"):
        cells.schematic("nocell", root=tmp_path)


def block(times, input_wave, output_wave, input_current, supply_current):
    rows = [" ".join(f"{value:.9e}" for value in row)
            for row in zip(times, input_wave, output_wave, input_current, supply_current, np.zeros_like(times))]
    return "time v(A) v(Y) i(vin) i(vvpwr) i(vvpb)\n" + "\n".join(rows) + "\n"


@pytest.mark.parametrize("edge, charged", [("fall", True), ("rise", False)])
def test_energy_takes_the_load_off_only_where_the_supplies_charge_it(tmp_path, monkeypatch, edge, charged):
    vdd, load_pf = 1.8, 0.01
    monkeypatch.setattr(run, "SLEWS", [0.1])
    monkeypatch.setattr(cells, "LOADS_PER_DRIVE", [load_pf / 2])
    cell = cells.schematic("cimeta_inv_2")
    times = np.array([0.0, 1e-10, 2e-10, 3e-10, 4e-10])
    rising, falling = np.array([0, 0, vdd, vdd, vdd]), np.array([vdd, vdd, 0, 0, 0])
    # 2 mA from VPWR for 100 ps, with 100 ps ramps on each side: 0.4 pC
    supply = np.array([0, -2e-3, -2e-3, 0, 0])
    input_wave, output_wave = (rising, falling) if edge == "rise" else (falling, rising)
    job = run.Job(corners.corner("tt_025C_1v80"), cell, "arc", tmp_path, ("A", edge, {}), "Y")
    job.data.write_text(block(times, input_wave, output_wave, np.zeros_like(times), supply))
    out_edge, points = run.arc_points(job, 0.0, 0.0)
    drawn = 0.4e-12 * vdd * 1e12
    expected = drawn - (load_pf * vdd * vdd if charged else 0.0)
    assert out_edge == ("rise" if charged else "fall")
    assert points[0, 0]["energy"] == pytest.approx(expected, rel=1e-6)


def test_arc_that_ran_to_the_timeout_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "SLEWS", [0.1])
    monkeypatch.setattr(cells, "LOADS_PER_DRIVE", [0.001])
    cell = cells.schematic("cimeta_inv_2")
    times = np.linspace(0, decks.TIMEOUT, 5)
    job = run.Job(corners.corner("tt_025C_1v80"), cell, "arc", tmp_path, ("A", "rise", {}), "Y")
    job.data.write_text(block(times, np.array([0, 1.8, 1.8, 1.8, 1.8]), np.full(5, 1.8), np.zeros(5), np.zeros(5)))
    with pytest.raises(RuntimeError, match="time-out"):
        run.arc_points(job, 0.0, 0.0)


def test_deck_stops_after_both_edges_and_loops_every_point():
    cell = cells.schematic("cimeta_inv_2")
    corner = corners.corner("ss_100C_1v60")
    text = decks.arc_deck(cell, corner, Path("x.spice"), "A", "rise", {}, "Y", [0.01, 0.1], [0.001, 0.002], "data.txt")
    assert "stop when v(Y) < 0.016 when v(A) > 1.5984" in text
    assert "foreach slew 0.01n 0.1n" in text and "foreach load 0.001p 0.002p" in text
    assert ".lib" in text and " ss\n" in text


def test_ngspice_session_that_fails_stops_the_run(tmp_path):
    cell = cells.schematic("cimeta_inv_2")
    job = run.Job(corners.corner("tt_025C_1v80"), cell, "leakage", tmp_path / "leakage")
    with pytest.raises(RuntimeError, match="ngspice"):
        run.run(job, tmp_path / "missing.spice")


def test_error_printed_by_a_session_that_exits_cleanly_stops_the_run(tmp_path, monkeypatch):
    deck = "* bad control line\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = nosuchvector\nquit\n.endc\n.end\n"
    monkeypatch.setattr(decks, "leakage_deck", lambda *args: deck)
    job = run.Job(corners.corner("tt_025C_1v80"), cells.schematic("cimeta_inv_2"), "leakage", tmp_path / "leakage")
    with pytest.raises(RuntimeError, match="ngspice reported"):
        run.run(job, tmp_path / "unused.spice")
