import math
from pathlib import Path

import numpy as np
import pytest

from cimeta import kit, liberty
from cimeta.characterize import cells, corners, decks, run

CASES = Path(__file__).parent / "cases"


def test_corners_come_from_the_locked_limits():
    names = [corner.name for corner in corners.corners()]
    assert names == ["tt_025C_1v80", "ss_100C_1v60"]
    assert corners.corner("ss_100C_1v60").vdd == 1.6


def test_a_corner_the_kit_lacks_fails():
    with pytest.raises(ValueError, match="'nokit', which .*sky130.lib.spice does not define"):
        corners.corners(CASES / "corners" / "nokit.limits.toml")
    with pytest.raises(ValueError, match="nokit"):
        corners.corner("nokit_025C_1v80")


def test_corners_are_checked_against_the_kit_sections(monkeypatch):
    # A model library with a tt section alone must refuse the specification's ss corner.
    assert {"tt", "ss"} <= set(kit.sections())
    monkeypatch.setattr(kit, "models", lambda name="sky130": CASES / "corners" / "tt_only.lib.spice")
    with pytest.raises(ValueError, match="ss_100C_1v60 has process 'ss', which .*tt_only.lib.spice does not define"):
        corners.corners()


def test_a_model_library_without_sections_fails(monkeypatch):
    monkeypatch.setattr(kit, "models", lambda name="sky130": CASES / "corners" / "empty.limits.toml")
    with pytest.raises(ValueError, match="no .lib sections"):
        corners.corners()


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
    return "time v(A) v(Y) i(va) i(vvpwr) i(vvpb)\n" + "\n".join(rows) + "\n"


def edge_job(tmp_path, monkeypatch, edge, slew=0.1, load_pf=0.01):
    monkeypatch.setattr(run, "SLEWS", [slew])
    monkeypatch.setattr(cells, "LOADS_PER_DRIVE", [load_pf / 2])
    cell = cells.schematic("cimeta_inv_2")
    return run.Job(corners.corner("tt_025C_1v80"), cell, tmp_path, [("A", edge, {}, "Y")])


def arc_points(job):
    _, arcs = job.parts()
    return run.arc_points(job, job.arcs[0], arcs[0], 0.0, 0.0)


def waves(edge, stop, slew=0.06, output_done=None, final=1.0, vdd=1.8):
    """Input ramp, output and a supply pulse of 2 mA for 100 ps (0.4 pC with its ramps) on one time grid.

    The output leaves its rail at START, meets its 99% level (1% falling) at output_done and reaches
    final * vdd of its swing at stop."""
    ramp_end = decks.ramp_end(slew)
    output_done = output_done or ramp_end + 1e-10
    pulse = [0.0, decks.START, decks.START + 1e-10, decks.START + 2e-10]
    times = np.array(sorted({*pulse, ramp_end, output_done, stop}))
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    input_wave = np.interp(times, [decks.START, ramp_end], [low, high])
    swing = [0.0, 0.99, final] if edge == "fall" else [1.0, 0.01, 1.0 - final]
    output_wave = np.interp(times, [decks.START, output_done, stop], [level * vdd for level in swing])
    supply = np.interp(times, pulse, [0.0, -2e-3, -2e-3, 0.0])
    return times, input_wave, output_wave, supply


def write(job, times, input_wave, output_wave, supply):
    job.data.write_text(block(times, input_wave, output_wave, np.zeros_like(times), supply))


def settled_stop(slew=0.06):
    return decks.ramp_end(slew) + 1e-10 + decks.SETTLE


@pytest.mark.parametrize("edge, charged", [("fall", True), ("rise", False)])
def test_energy_takes_the_load_off_only_where_the_supplies_charge_it(tmp_path, monkeypatch, edge, charged):
    vdd, load_pf = 1.8, 0.01
    job = edge_job(tmp_path, monkeypatch, edge, slew=0.06, load_pf=load_pf)
    write(job, *waves(edge, settled_stop()))
    out_edge, points = arc_points(job)
    drawn = 0.4e-12 * vdd * 1e12
    expected = drawn - (load_pf * vdd * vdd if charged else 0.0)
    assert out_edge == ("rise" if charged else "fall")
    assert points[0, 0]["energy"] == pytest.approx(expected, rel=1e-6)


def test_load_energy_is_what_the_load_took_over_the_window(tmp_path, monkeypatch):
    # The output rests at 99.5% of VDD when the window closes: the load took C VDD times that change, not C VDD^2.
    vdd, load_pf = 1.8, 0.01
    job = edge_job(tmp_path, monkeypatch, "fall", slew=0.06, load_pf=load_pf)
    write(job, *waves("fall", settled_stop(), final=0.995))
    _, points = arc_points(job)
    assert points[0, 0]["energy"] == pytest.approx(0.4 * vdd - load_pf * vdd * 0.995 * vdd, rel=1e-6)


@pytest.mark.parametrize("short_by, refused", [(decks.STEP, False), (decks.STEP + 0.5e-12, True)])
def test_window_ends_settle_after_the_later_edge(tmp_path, monkeypatch, short_by, refused):
    job = edge_job(tmp_path, monkeypatch, "rise", slew=0.06)
    write(job, *waves("rise", settled_stop() - short_by))
    if refused:
        with pytest.raises(RuntimeError, match="deck.sp, point 0.06 ns: cut short"):
            arc_points(job)
    else:
        arc_points(job)


@pytest.mark.parametrize("slow_edge", ["input", "output"])
def test_window_waits_for_the_slower_of_input_and_output(tmp_path, monkeypatch, slow_edge):
    # A 1 ns ramp ends after the output's 1% point; after a fast ramp the output is the later one.
    # Data that stop SETTLE after the earlier of the two are refused, and SETTLE after the later pass.
    slew = 1.0 if slow_edge == "input" else 0.06
    job = edge_job(tmp_path, monkeypatch, "rise", slew=slew)
    ramp_end = decks.ramp_end(slew)
    output_done = ramp_end - 0.5e-9 if slow_edge == "input" else ramp_end + 2e-9
    earlier, later = sorted((ramp_end, output_done))
    write(job, *waves("rise", earlier + decks.SETTLE, slew=slew, output_done=output_done))
    with pytest.raises(RuntimeError, match="cut short"):
        arc_points(job)
    write(job, *waves("rise", later + decks.SETTLE, slew=slew, output_done=output_done))
    arc_points(job)


def test_output_short_of_its_rail_is_refused(tmp_path, monkeypatch):
    job = edge_job(tmp_path, monkeypatch, "fall", slew=0.06)
    write(job, *waves("fall", settled_stop(), final=0.985))
    with pytest.raises(RuntimeError, match="cut short at .* with the output beyond"):
        arc_points(job)


def test_arc_that_ran_to_the_timeout_fails(tmp_path, monkeypatch):
    job = edge_job(tmp_path, monkeypatch, "rise", slew=0.1, load_pf=0.002)
    times = np.linspace(0, decks.TIMEOUT, 5)
    job.data.write_text(block(times, np.array([0, 1.8, 1.8, 1.8, 1.8]), np.full(5, 1.8), np.zeros(5), np.zeros(5)))
    with pytest.raises(RuntimeError, match="time-out"):
        arc_points(job)


def test_session_with_too_few_blocks_fails(tmp_path, monkeypatch):
    job = edge_job(tmp_path, monkeypatch, "rise", slew=0.06)
    job.arcs.append(("A", "fall", {}, "Y"))
    write(job, *waves("rise", settled_stop()))
    with pytest.raises(ValueError, match="1 blocks, expected 2"):
        job.parts()


def test_leakage_and_arcs_are_split_in_session_order(tmp_path, monkeypatch):
    job = edge_job(tmp_path, monkeypatch, "rise", slew=0.06)
    job.states = [{"A": 0}, {"A": 1}]
    leakage = "i(vvpwr) i(vvpb) i(vvgnd) i(vvnb)\n{} 0 0 0\n"
    times, input_wave, output_wave, supply = waves("rise", settled_stop())
    job.data.write_text(leakage.format(-1e-12) + leakage.format(-3e-12) +
                        block(times, input_wave, output_wave, np.zeros_like(times), supply))
    blocks, arcs = job.parts()
    assert run.leakage_currents(blocks) == [1e-12, 3e-12]
    assert len(arcs) == 1 and arcs[0][0]["time"][-1] == times[-1]


def test_deck_stops_settle_after_both_edges_and_loops_every_point():
    cell = cells.schematic("cimeta_inv_2")
    corner = corners.corner("ss_100C_1v60")
    text = decks.session_deck(cell, corner, Path("x.spice"), [("A", "rise", {}, "Y")], [{"A": 0}], [0.01, 0.1],
                              [0.001, 0.002], "data.txt")
    assert "let ramp_end = 1e-10 + $slew / 0.6" in text
    assert "stop when v(Y) < 0.016 when time > $&ramp_end" in text
    assert f"let settled = time[length(time) - 1] + {decks.SETTLE:g}" in text
    assert text.index("stop when time > $&settled") < text.index("resume") < text.index("wrdata data.txt v(A)")
    assert "foreach slew 0.01n 0.1n" in text and "foreach load 0.001p 0.002p" in text
    assert text.index(" op\n".strip()) < text.index("foreach slew")
    assert "alterparam from_a = 0\nalterparam to_a = 1.6" in text
    assert ".lib" in text and " ss\n" in text


def test_mux_session_holds_side_levels_and_every_input_ramp():
    cell = cells.schematic("cimeta_mux2_1")
    corner = corners.corner("tt_025C_1v80")
    arc = ("S", "rise", {"A0": 0, "A1": 1}, "X")
    text = decks.session_deck(cell, corner, Path("x.spice"), [arc], [], [0.01], [0.001], "data.txt")
    for pin in ("a0", "a1", "s"):
        assert f"v{pin} {pin.upper()} 0 pwl(0 {{from_{pin}}}" in text
    levels = ["from_a0 = 0", "to_a0 = 0", "from_a1 = 1.8", "to_a1 = 1.8", "from_s = 0", "to_s = 1.8"]
    assert all(f"alterparam {level}" in text for level in levels)
    assert "stop when v(X) > 1.782" in text and "i(vs)" in text
    assert " op\n" not in text


def test_aborted_transient_is_refused_with_the_deck_named(tmp_path, monkeypatch):
    # ngspice exits 0 after "Timestep too small" and writes the samples up to the abort.
    deck = (CASES / "ngspice" / "aborted.sp").read_text()
    monkeypatch.setattr(decks, "session_deck", lambda *args: deck)
    job = run.Job(corners.corner("tt_025C_1v80"), cells.schematic("cimeta_inv_2"), tmp_path / "session0")
    with pytest.raises(RuntimeError, match=r"(?i)timestep too small.*session0/deck\.sp"):
        run.run(job, tmp_path / "unused.spice")


def test_ngspice_session_that_fails_stops_the_run(tmp_path):
    cell = cells.schematic("cimeta_inv_2")
    job = run.Job(corners.corner("tt_025C_1v80"), cell, tmp_path / "session0", states=[{"A": 0}])
    with pytest.raises(RuntimeError, match="ngspice"):
        run.run(job, tmp_path / "missing.spice")


def test_error_printed_by_a_session_that_exits_cleanly_stops_the_run(tmp_path, monkeypatch):
    deck = "* bad control line\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = nosuchvector\nquit\n.endc\n.end\n"
    monkeypatch.setattr(decks, "session_deck", lambda *args: deck)
    job = run.Job(corners.corner("tt_025C_1v80"), cells.schematic("cimeta_inv_2"), tmp_path / "session0")
    with pytest.raises(RuntimeError, match="ngspice reported"):
        run.run(job, tmp_path / "unused.spice")


# SEQUENTIAL CELLS
def latch():
    return cells.schematic("cimeta_latch_1")


def test_latch_reaches_six_states_from_its_operating_points():
    reached = latch().reached()
    assert len(reached) == 6
    # closed at D=1 storing 0: opened at D=0, closed, then D raised
    assert reached[(1, 0), 0] == [(0, 1), (0, 0), (1, 0)]
    assert reached[(0, 1), 0] == [(0, 1)]


def test_a_combinational_cell_has_no_states_to_reach():
    with pytest.raises(ValueError, match="cimeta_inv_2: has no storage group"):
        cells.schematic("cimeta_inv_2").reached()


def test_latch_sequences_and_the_arcs_they_make():
    leakage, quiet, switching = run.sequences(latch())
    assert len(leakage) == 6 and len(quiet) == 8
    arcs = [(sequence.pin, sequence.path[-1], sequence.stored, sequence.final_high) for sequence in switching]
    assert arcs == [("D", (1, 1), 0, True), ("D", (0, 1), 1, False), ("GATE", (1, 1), 0, True), ("GATE", (0, 1), 1, False)]
    assert {sequence.pin for sequence in quiet} == {"D", "GATE"}
    # GATE never moves Q as it falls, and D never moves it while GATE is 0
    assert all(sequence.path[-1][1] == 0 for sequence in quiet if sequence.pin == "D")


@pytest.mark.parametrize("pairs, sense", [
    ([("rise", "rise"), ("fall", "fall")], "positive_unate"),
    ([("rise", "fall"), ("fall", "rise")], "negative_unate"),
    ([("rise", "rise"), ("rise", "fall")], "non_unate"),
    ([("rise", "fall"), ("rise", "rise")], "non_unate"),
])
def test_sense_of_an_input_from_its_arcs(pairs, sense):
    assert run.sense(pairs) == sense


def test_latch_value_needs_the_stored_level():
    cell = latch()
    assert cell.value("Q", {"D": 1, "GATE": 0}, 0) == 0
    with pytest.raises(ValueError, match="needs the stored value"):
        cell.value("Q", {"D": 1, "GATE": 0})


LATCH_NETS = (["xdut.n", "xdut.k", "q"], ["xdut.n", "q"])


def test_sequence_deck_settles_the_state_once_then_starts_the_measured_edge_from_its_operating_point():
    cell = latch()
    gate_rise = decks.Sequence([(0, 1), (0, 0), (1, 0), (1, 1)], 0, "GATE", "Q", True)
    text = decks.sequence_deck(cell, corners.corner("tt_025C_1v80"), Path("x.spice"), [gate_rise], [0.01], [0.001], "data.txt",
                               LATCH_NETS, 3e-12)
    assert "vgate GATE 0 pwl(0 {l_gate_0} {s_gate_1} {l_gate_0} {s_gate_1+r_gate_1} {l_gate_1} 1 {l_gate_1})" in text
    assert ".nodeset v(xdut.n)={ns_0} v(xdut.k)={ns_1} v(q)={ns_2}" in text
    settle, rest = text.split("* settle state 0\n", 1)[1].split("\nreset\nop\n", 1)
    quick = decks.QUICK * 1e-9 / 0.6
    assert "alterparam ns_0 = 0\n" in settle and "alterparam l_gate_0 = 1.8\nalterparam s_gate_1 = 1e-10\n" in settle
    assert f"alterparam s_d_1 = {decks.START + decks.SPACING:.9g}\n" in settle
    stop = decks.START + decks.SPACING + quick + (math.floor(decks.REST / decks.PATH_STEP) + 0.5) * decks.PATH_STEP
    assert f"stop when time > {stop:.9g}\ntran {decks.PATH_STEP:g} " in settle
    assert "let node = v(xdut.k)[length(time) - 1]\nalterparam ns_1 = $&node" in settle
    assert settle.rstrip().endswith('echo "path 0 $&node_0 $&node_1"\ndestroy all\nalterparam l_d_0 = 1.8\nalterparam s_d_1 = 1.001e-06\n'
                                    "alterparam r_d_1 = 1e-12\nalterparam l_d_1 = 1.8\nalterparam l_gate_0 = 0\nalterparam s_gate_1 = 1.001e-06\n"
                                    "alterparam r_gate_1 = 1e-12\nalterparam l_gate_1 = 0")
    state, measured = rest.split("* GATE rise from D=1 GATE=0 stored=0, Q switches\n", 1)
    assert 'let node_0 = v(xdut.n)\nlet node_1 = v(q)\necho "state 0 $&node_0 $&node_1"' in state
    assert "alterparam s_gate_1 = 1e-10\nalterparam l_gate_1 = 1.8\n" in measured and "alterparam r_gate_1 = $&ramp" in measured
    assert "alterparam s_d_1 = 1.001e-06" in measured
    assert "stop when v(Q) > 1.782 when time > $&ramp_end\n    tran 3e-12 2e-08 0 3e-12" in measured
    assert "let settled = ramp_end + (floor((settled - ramp_end) / 3e-12) + 1.5) * 3e-12" in measured
    assert "wrdata data.txt v(GATE) i(vgate) i(vvpwr) i(vvpb) v(Q)" in measured


def test_a_quiet_edge_keeps_the_short_step_and_a_leakage_state_writes_its_operating_point():
    cell = latch()
    quiet = decks.Sequence([(0, 1), (0, 0), (1, 0)], 0, "D")
    held = decks.Sequence([(0, 1), (0, 0), (1, 0)], 0)
    text = decks.sequence_deck(cell, corners.corner("tt_025C_1v80"), Path("x.spice"), [held, quiet], [0.01], [0.001, 0.0475], "data.txt",
                               LATCH_NETS, 3e-12)
    held_part, quiet_part = text.split("* settle state 1", 1)
    assert held_part.split("* leakage at D=1 GATE=0 stored=0\n", 1)[1].count("\nop\n") == 1
    assert "wrdata data.txt i(vvpwr) i(vvpb) v(Q)\ndestroy all" in held_part
    assert "alterparam load = 0.0475p\n* settle state 0" in text and "alterparam load = 0.0475p\n* settle state 1" in text
    assert f"alterparam load = 0.001p\n  reset\n  let settled = ramp_end + {decks.SETTLE + decks.STEP / 2:g}\n" in quiet_part
    assert f"tran {decks.STEP:g} {decks.TIMEOUT:g} 0 {decks.STEP:g}" in quiet_part and "3e-12" not in quiet_part


def sequence_block(times, gate, q, supply):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(times, gate, np.zeros_like(times), supply, np.zeros_like(times), q)]
    return "time v(GATE) i(vgate) i(vvpwr) i(vvpb) v(Q)\n" + "\n".join(rows) + "\n"


def test_energy_of_a_sequence_counts_only_its_measured_edge(tmp_path, monkeypatch):
    # A 2 mA pulse before the measured GATE rise, which the settled start never holds, and one on the edge.
    monkeypatch.setattr(run, "SLEWS", [0.06])
    monkeypatch.setattr(cells, "LOADS_PER_DRIVE", [0.01])
    cell, vdd = latch(), 1.8
    sequence = decks.Sequence([(0, 1), (0, 0), (1, 0), (1, 1)], 0, "GATE", "Q", True)
    job = run.SequenceJob(corners.corner("tt_025C_1v80"), cell, tmp_path, [sequence])
    start = decks.START
    ramp = 0.06e-9 / 0.6
    stop = start + 2 * ramp + decks.SETTLE + decks.STEP / 2
    times = np.array(sorted({0.0, 0.02e-9, 0.03e-9, 0.05e-9, 0.06e-9, start, start + ramp, start + 1.5 * ramp,
                             start + 2 * ramp, start + 2.5 * ramp, stop}))
    gate = np.interp(times, [start, start + ramp], [0, vdd])
    q = np.interp(times, [start + ramp, start + 2 * ramp], [0, vdd])
    supply = np.interp(times, [0.02e-9, 0.03e-9, 0.05e-9, 0.06e-9, start + ramp, start + 1.5 * ramp, start + 2 * ramp, start + 2.5 * ramp],
                       [0, -2e-3, -2e-3, 0, 0, -2e-3, -2e-3, 0])
    job.data.write_text(sequence_block(times, gate, q, supply))
    [(found, blocks)] = job.parts()
    edge, out_edge, points = run.sequence_points(job, found, blocks, 0.0, 0.0)
    assert (edge, out_edge) == ("rise", "rise")
    assert points[0, 0]["delay"] == pytest.approx(ramp * 1e9)
    drawn = 2e-3 * ramp * vdd
    assert points[0, 0]["energy"] == pytest.approx((drawn - 0.01e-12 * vdd * vdd) * 1e12, rel=1e-6)


def leakage_job(tmp_path, q_end):
    sequence = decks.Sequence([(0, 1), (0, 0), (1, 0)], 0)
    job = run.SequenceJob(corners.corner("tt_025C_1v80"), latch(), tmp_path, [sequence])
    job.data.write_text(f"vpwr i(vvpwr) i(vvpb) v(Q)\n1.8 -3e-10 -2e-11 {q_end:.9e}\n")
    return job, sequence


def test_leakage_of_a_held_state_is_its_operating_point_current(tmp_path):
    job, sequence = leakage_job(tmp_path, 0.0)
    [(found, blocks)] = job.parts()
    assert run.held_current(job, found, blocks[0]) == pytest.approx(3.2e-10)


def test_a_leakage_state_whose_value_was_lost_fails(tmp_path):
    job, sequence = leakage_job(tmp_path, 1.7)
    [(found, blocks)] = job.parts()
    with pytest.raises(RuntimeError, match="Q ends at 1.7 V, not 0 V"):
        run.held_current(job, found, blocks[0])


def quiet_job(tmp_path, monkeypatch, q_peak, stop_short=0.0):
    monkeypatch.setattr(run, "SLEWS", [0.06])
    sequence = decks.Sequence([(0, 1), (0, 0), (1, 0)], 0, "D")
    job = run.SequenceJob(corners.corner("tt_025C_1v80"), latch(), tmp_path, [sequence])
    start = decks.START
    stop = decks.ramp_end(0.06, start) + decks.SETTLE + decks.STEP / 2 - stop_short
    times = np.array([0.0, start, start + 0.1e-9, start + 0.2e-9, stop])
    d = np.interp(times, [start, start + 0.1e-9], [0, 1.8])
    q = np.array([0.0, 0.0, q_peak, 0.0, 0.0])
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(times, d, np.zeros(5), np.zeros(5), np.zeros(5), q))
    job.data.write_text("time v(D) i(vd) i(vvpwr) i(vvpb) v(Q)\n" + rows + "\n")
    [(found, blocks)] = job.parts()
    return job, found, blocks


@pytest.mark.parametrize("q_peak, refused", [(0.89, False), (0.91, True)])
def test_a_quiet_edge_that_moves_the_output_past_half_fails(tmp_path, monkeypatch, q_peak, refused):
    job, found, blocks = quiet_job(tmp_path, monkeypatch, q_peak)
    if refused:
        with pytest.raises(RuntimeError, match="Q moves on an edge that should leave it"):
            run.quiet_points(job, found, blocks, 0.0, 0.0)
    else:
        assert run.quiet_points(job, found, blocks, 0.0, 0.0)[0] == "rise"


def test_a_quiet_edge_cut_short_fails(tmp_path, monkeypatch):
    job, found, blocks = quiet_job(tmp_path, monkeypatch, 0.0, stop_short=2 * decks.STEP)
    with pytest.raises(RuntimeError, match="cut short"):
        run.quiet_points(job, found, blocks, 0.0, 0.0)


def test_latch_jobs_hold_sequences_and_constraint_sessions(tmp_path):
    jobs = run.jobs_for(latch(), corners.corner("tt_025C_1v80"), tmp_path)
    names = [job.folder.name for job in jobs]
    assert names == ["session0", "session1", "session2", "session3", "session4", "session5", "session6",
                     "setup_d_rise", "hold_d_rise", "pulse", "setup_d_fall", "hold_d_fall"]
    leakage, quiet, switching = run.sequences(latch())
    assert (len(leakage), len(quiet), len(switching)) == (6, 8, 4)
    assert [len(job.sequences) for job in jobs[:7]] == [6, 7, 1, 1, 1, 1, 1]
    pulse = next(job for job in jobs if job.folder.name == "pulse")
    assert [table.key for table in pulse.tables] == ["pulse_gate_0", "pulse_gate_1"]


# FLOP
def flop():
    return cells.schematic("cimeta_dff_1")


@pytest.mark.parametrize("before, after, stored, expected", [
    ({"D": 1, "CLK": 0}, {"D": 1, "CLK": 1}, 0, 1),     # the rising clock takes D
    ({"D": 0, "CLK": 0}, {"D": 0, "CLK": 1}, 1, 0),
    ({"D": 1, "CLK": 1}, {"D": 1, "CLK": 0}, 0, 0),     # the falling clock keeps the value
    ({"D": 0, "CLK": 1}, {"D": 1, "CLK": 1}, 0, 0),     # D moves nothing, with the clock high or low
    ({"D": 1, "CLK": 0}, {"D": 0, "CLK": 0}, 1, 1),
    ({"D": 1, "CLK": 0}, {"D": 1, "CLK": 0}, None, None),
])
def test_flop_stores_d_only_where_the_clock_rises(before, after, stored, expected):
    assert flop().storage.next(before, after, stored) == expected


def test_flop_reaches_eight_states_from_a_rising_clock():
    reached = flop().reached()
    assert len(reached) == 8
    # no operating point settles the stored value, so every run starts with a clock rise
    assert reached[(1, 1), 1] == [(1, 0), (1, 1)]
    assert reached[(0, 0), 1] == [(1, 0), (1, 1), (0, 1), (0, 0)]


def test_flop_sequences_switch_q_only_on_the_clock_rising():
    leakage, quiet, switching = run.sequences(flop())
    assert len(leakage) == 8 and len(quiet) == 14
    arcs = [(sequence.pin, sequence.path[-1], sequence.stored, sequence.final_high) for sequence in switching]
    assert sorted(arcs) == [("CLK", (0, 1), 1, False), ("CLK", (1, 1), 0, True)]


def test_flop_jobs_and_tables(tmp_path):
    jobs = run.jobs_for(flop(), corners.corner("tt_025C_1v80"), tmp_path)
    assert [job.folder.name for job in jobs] == ["session0", "session1", "session2", "session3", "session4",
                                                 "setup_d_rise", "hold_d_fall", "pulse", "setup_d_fall", "hold_d_rise"]
    assert [len(job.sequences) for job in jobs[:5]] == [8, 7, 7, 1, 1]
    keys = [table.key for job in jobs[5:] for table in job.tables]
    assert keys == ["setup_d_rise", "hold_d_fall", "pulse_clk_0", "pulse_clk_low_0", "pulse_clk_1", "pulse_clk_low_1",
                    "setup_d_fall", "hold_d_rise"]


def test_the_flop_is_characterised_by_default():
    assert "cimeta_dff_1" in cells.FUNCTIONS and "cimeta_dff_1" in cells.SEQUENTIAL
    assert flop().storage.attributes() == {"clocked_on": "CLK", "next_state": "D"}


def test_a_flop_run_waits_after_its_first_edge_and_a_latch_run_does_not():
    path = [(1, 0), (1, 1), (0, 1), (0, 0)]
    edges = decks.edges_of(flop(), path)
    assert [start for start, _, _ in edges["CLK"]] == [decks.START, decks.START + 2 * decks.SPACING + decks.FIRST_WAIT["cimeta_dff_1"]]
    assert edges["D"][0][0] == pytest.approx(decks.START + decks.SPACING + decks.FIRST_WAIT["cimeta_dff_1"])
    assert decks.Sequence(path, 1, "CLK").run == path[:-1] and decks.Sequence(path, 1).run == path
    latch_edges = decks.edges_of(latch(), [(0, 1), (0, 0), (1, 0)])
    assert (latch_edges["GATE"][0][0], latch_edges["D"][0][0]) == (decks.START, decks.START + decks.SPACING)


@pytest.mark.parametrize("kind, closing, timing_type", [
    ("setup", "rise", "setup_rising"), ("hold", "rise", "hold_rising"),
    ("setup", "fall", "setup_falling"), ("hold", "fall", "hold_falling"), ("pulse", None, "min_pulse_width"),
])
def test_constraint_timing_types_name_the_closing_edge(kind, closing, timing_type):
    assert run.constraint_type(kind, closing) == timing_type


@pytest.mark.parametrize("kind, closing", [("setup", "high"), ("recovery", "rise")])
def test_a_constraint_of_an_unknown_kind_or_edge_fails(kind, closing):
    with pytest.raises(ValueError, match=f"no constraint timing_type for a {kind} race closed by a {closing} edge"):
        run.constraint_type(kind, closing)


# LEAD-UP SPACING
def lead_limits(pulse_ns, setup_ns):
    """A flop's pulse and setup tables, flat at the given values."""
    index = [0.01, 0.25, 1.0]
    return {("pulse", "CLK", "CLK", None): {"rise": liberty.Table(index, [], [[pulse_ns] * 3])},
            ("setup", "D", "CLK", "rise"): {"fall": liberty.Table(index, index, [[setup_ns] * 3 for _ in index])}}


def test_lead_room_takes_the_longest_pulse_or_setup_in_either_order():
    flop, ss = cells.schematic("cimeta_dff_1"), corners.corner("ss_100C_1v60")
    assert run.lead_room(flop, ss, lead_limits(0.3, 0.2)) == (pytest.approx(0.3), "pulse of CLK rise")
    assert run.lead_room(flop, ss, lead_limits(0.2, 0.3)) == (pytest.approx(0.3), "setup of D fall")


def test_lead_room_interpolates_at_the_quick_transition():
    flop, ss = cells.schematic("cimeta_dff_1"), corners.corner("ss_100C_1v60")
    limits = {("pulse", "CLK", "CLK", None): {"rise": liberty.Table([0.01, 0.25, 1.0], [], [[0.1, 0.7, 0.9]])}}
    # at 0.05 ns: 0.1 + 0.6 * 0.04 / 0.24
    assert run.lead_room(flop, ss, limits)[0] == pytest.approx(0.2)


def test_lead_room_refuses_a_constraint_just_past_the_spacing():
    flop, ss = cells.schematic("cimeta_dff_1"), corners.corner("ss_100C_1v60")
    limit = decks.SPACING * 1e9 / decks.LEAD_MARGIN
    run.lead_room(flop, ss, lead_limits(limit * 0.999, 0.1))
    with pytest.raises(ValueError, match="pulse of CLK rise needs .* exceeds the 0.6 ns"):
        run.lead_room(flop, ss, lead_limits(limit * 1.001, 0.1))
    with pytest.raises(ValueError, match="setup of D fall needs"):
        run.lead_room(flop, ss, lead_limits(0.1, limit * 1.001))


def test_lead_room_refuses_missing_or_garbled_tables():
    flop, ss = cells.schematic("cimeta_dff_1"), corners.corner("ss_100C_1v60")
    with pytest.raises(ValueError, match="no pulse width or setup"):
        run.lead_room(flop, ss, {})
    with pytest.raises(ValueError, match="has no value"):
        run.lead_room(flop, ss, lead_limits(float("nan"), 0.1))


# SYNCHRONISER
def sync():
    return cells.schematic("cimeta_sync2_1")


@pytest.mark.parametrize("before, after, stored, expected", [
    ({"D": 1, "CLK": 0}, {"D": 1, "CLK": 1}, (0, 1), (1, 0)),       # the rising clock shifts D in
    ({"D": 0, "CLK": 0}, {"D": 0, "CLK": 1}, (1, 0), (0, 1)),
    ({"D": 1, "CLK": 1}, {"D": 1, "CLK": 0}, (1, 0), (1, 0)),       # the falling clock keeps both stages
    ({"D": 0, "CLK": 0}, {"D": 1, "CLK": 0}, (0, 1), (0, 1)),       # D moves nothing
    ({"D": 1, "CLK": 0}, {"D": 1, "CLK": 0}, None, (None, None)),   # an operating point settles neither stage
    ({"D": 1, "CLK": 0}, {"D": 1, "CLK": 1}, None, (1, None)),      # one rise leaves the second unknown
    ({"D": 0, "CLK": 0}, {"D": 0, "CLK": 1}, (1, None), (0, 1)),
])
def test_sync_shifts_d_through_both_stages_where_the_clock_rises(before, after, stored, expected):
    assert sync().storage.next(before, after, stored) == expected


@pytest.mark.parametrize("stored, known", [(None, False), ((1, None), False), ((None, 0), False), ((0, 1), True), (0, True), (1, True)])
def test_a_stored_value_is_known_only_in_every_stage(stored, known):
    assert cells.known(stored) is known


def test_sync_reaches_sixteen_states_after_two_clock_rises():
    cell = sync()
    reached = cell.reached()
    assert len(reached) == 16 and all(cells.known(stored) for _, stored in reached)
    # D at 1 for the first rise, then at 0 for the second, then the clock falls
    assert reached[(0, 0), (0, 1)] == [(1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (0, 0)]
    for (vector, stored), path in reached.items():
        rises = sum(path[step][1] > path[step - 1][1] for step in range(1, len(path)))
        assert rises == 2, (vector, stored, path)


def test_sync_value_needs_both_stages():
    cell = sync()
    assert cell.value("Q", {"D": 1, "CLK": 0}, (1, 0)) == 0 and cell.value("Q", {"D": 0, "CLK": 0}, (0, 1)) == 1
    with pytest.raises(ValueError, match=r"stored value \(1, None\) is not known in every stage"):
        cell.value("Q", {"D": 1, "CLK": 0}, (1, None))


def test_sync_statetable_enumerates_every_level_of_d_and_the_first_stage():
    assert sync().storage.rows() == [
        (("R", "L"), ("L", "-"), ("L", "L")), (("R", "L"), ("H", "-"), ("L", "H")),
        (("R", "H"), ("L", "-"), ("H", "L")), (("R", "H"), ("H", "-"), ("H", "H")),
        (("~R", "-"), ("-", "-"), ("N", "N"))]


def test_sync_statetable_agrees_with_the_stored_values_over_every_state_and_edge():
    storage = sync().storage
    table = liberty.Statetable(storage.inputs, storage.states, storage.rows())
    checked = 0
    for vector in [(0, 0), (0, 1), (1, 0), (1, 1)]:
        before = dict(zip(["D", "CLK"], vector))
        for moved in [None, "D", "CLK"]:
            after = {pin: level ^ (pin == moved) for pin, level in before.items()}
            for stored in [(0, 0), (0, 1), (1, 0), (1, 1)]:
                found = liberty.next_nodes(table, before, after, dict(zip(storage.states, stored)))
                assert tuple(found[node] for node in storage.states) == storage.next(before, after, stored)
                checked += 1
    assert checked == 48


def test_a_chain_whose_data_is_an_expression_has_no_statetable():
    with pytest.raises(ValueError, match="a statetable row can't give '!D'"):
        cells.Chain(clocked_on="CLK", next_state="!D").rows()


def test_sync_runs_wait_after_the_second_clock_rise():
    cell = sync()
    path = [(1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (0, 0)]
    assert decks.known_step(cell, path) == 4
    edges = decks.edges_of(cell, path)
    wait = decks.FIRST_WAIT["cimeta_sync2_1"]
    assert [start for start, _, _ in edges["CLK"]] == pytest.approx(
        [decks.START, decks.START + 2 * decks.SPACING, decks.START + 3 * decks.SPACING, decks.START + 4 * decks.SPACING + wait])
    # a flop run still waits after its first step, and a latch run, whose operating point may settle it, never
    assert decks.known_step(flop(), [(1, 0), (1, 1), (0, 1), (0, 0)]) == 1
    assert decks.known_step(latch(), [(0, 1), (0, 0), (1, 0)]) == 0


def test_sync_sequences_switch_q_only_where_the_clock_rises_across_unequal_stages():
    leakage, quiet, switching = run.sequences(sync())
    assert len(leakage) == 16 and len(quiet) == 28
    arcs = [(sequence.pin, sequence.path[-1], sequence.stored, sequence.final_high) for sequence in switching]
    assert sorted(arcs) == [("CLK", (0, 1), (0, 1), False), ("CLK", (0, 1), (1, 0), True),
                            ("CLK", (1, 1), (0, 1), False), ("CLK", (1, 1), (1, 0), True)]


def test_sync_jobs_and_tables(tmp_path):
    jobs = run.jobs_for(sync(), corners.corner("tt_025C_1v80"), tmp_path)
    assert [job.folder.name for job in jobs] == [f"session{number}" for number in range(9)] + [
        "setup_d_rise_mid", "hold_d_fall_mid", "pulse_mid", "setup_d_fall_mid", "hold_d_rise_mid", "pulse"]
    assert [len(job.sequences) for job in jobs[:9]] == [16, 7, 7, 7, 7, 1, 1, 1, 1]
    keys = [table.key for job in jobs[9:] for table in job.tables]
    assert keys == ["setup_d_rise_mid", "hold_d_fall_mid", "pulse_clk_0_mid", "pulse_clk_low_0_mid", "pulse_clk_1_mid",
                    "pulse_clk_low_1_mid", "setup_d_fall_mid", "hold_d_rise_mid", "pulse_clk_0", "pulse_clk_low_0",
                    "pulse_clk_1", "pulse_clk_low_1"]


def test_a_netlist_without_the_observed_net_is_refused(tmp_path):
    hold = next(job for job in run.jobs_for(sync(), corners.corner("tt_025C_1v80"), tmp_path) if job.folder.name == "hold_d_fall_mid")
    netlist = CASES / "characterize" / "sync_without_mid.spice"
    with pytest.raises(ValueError, match=r"sync_without_mid.spice: no net mid, which the hold of D fall to CLK rise is observed on"):
        hold.deck(netlist)
    assert "v(xdut.mid)" in hold.deck(CASES / "characterize" / "sync_with_mid.spice")


@pytest.mark.parametrize("entries, expected", [
    ([("!D&!CLK&!Q", 1.0), ("D&!CLK&!Q", 2.0), ("!D&!CLK&!Q", 3.0)], [("!D&!CLK&!Q", 2.0), ("D&!CLK&!Q", 2.0)]),
    ([("!D&!CLK&!Q", 3.0), ("D&!CLK&!Q", 2.0), ("!D&!CLK&!Q", 1.0)], [("!D&!CLK&!Q", 2.0), ("D&!CLK&!Q", 2.0)]),
    ([("!D&CLK&Q", 0.7)], [("!D&CLK&Q", 0.7)]),
])
def test_states_that_share_a_when_take_the_mean_of_their_leakage(entries, expected):
    assert run.shared_whens(entries) == expected


def test_the_sync_is_characterised_by_default():
    assert "cimeta_sync2_1" in cells.FUNCTIONS and cells.SEQUENTIAL["cimeta_sync2_1"].kind == "statetable"


# CORNER CHOICE
def test_a_corner_not_in_the_limits_is_refused_before_any_run():
    with pytest.raises(ValueError, match="no corner named 'nokit_025C_1v80'"):
        run.main(["--corner", "nokit_025C_1v80", "cimeta_inv_2"])


@pytest.mark.parametrize("corner, verilog", [("tt_025C_1v80", True), ("ss_100C_1v60", False)])
def test_a_chosen_corner_writes_its_own_liberty_alone(tmp_path, corner, verilog):
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "cimeta.lef").write_text((cells.ROOT / "lef" / "cimeta.lef").read_text())
    run.write_outputs([], [], tmp_path, [corners.corner(corner)])
    assert sorted(path.name for path in (tmp_path / "lib").iterdir()) == [f"cimeta_{corner}.lib"]
    assert (tmp_path / "verilog" / "cimeta.v").is_file() is verilog


# SETTLED STATES
def test_state_nets_are_the_inner_nets_and_outputs_and_the_checked_ones_the_stored_nodes():
    text = (cells.ROOT / "build" / "extracted" / "cimeta_latch_1.spice").read_text()
    given, checked = decks.state_nets(latch(), text)
    assert checked == ["xdut.n", "q"]
    assert given[-1] == "q" and {"xdut.n", "xdut.dn", "xdut.gn", "xdut.gp", "xdut.k"} <= set(given)
    assert not {"xdut.vpwr", "xdut.d", "xdut.gate", "xdut.q"} & set(given)


def test_a_netlist_without_a_stored_node_is_refused():
    text = (cells.ROOT / "build" / "extracted" / "cimeta_latch_1.spice").read_text().replace(" n ", " renamed ")
    with pytest.raises(ValueError, match="cimeta_latch_1: no net n in the extracted netlist"):
        decks.state_nets(latch(), text)


@pytest.mark.parametrize("move, refused", [(0.0099, False), (0.0101, True)])
def test_a_stored_node_may_move_just_under_one_percent_of_vdd(move, refused):
    at_end, settled = [1.8, 0.0], [1.8 - move * 1.8, 0.0]
    if refused:
        with pytest.raises(RuntimeError, match=r"latch, tt, D rise: xdut.n was 1.8 V at the end of its run and 1.7818"):
            decks.check_state("latch, tt, D rise", ["xdut.n", "q"], at_end, settled, 1.8)
    else:
        assert decks.check_state("latch, tt, D rise", ["xdut.n", "q"], at_end, settled, 1.8) == pytest.approx(move * 1.8)


@pytest.mark.parametrize("order", [0, 1])
def test_the_largest_move_is_reported_in_either_order(order):
    names, at_end, settled = ["xdut.n", "q"], [0.0, 1.8], [0.005, 1.78]
    if order:
        names, at_end, settled = names[::-1], at_end[::-1], settled[::-1]
    with pytest.raises(RuntimeError, match="q was 1.8 V"):
        decks.check_state("where", names, at_end, settled, 1.8)
    assert decks.check_state("where", names, at_end, settled, 2.4) == pytest.approx(0.02)


@pytest.mark.parametrize("text, message", [
    ("path 0 1.8 0\n", "no state line for state 0"),
    ("state 0 1.8 0\n", "no path line for state 0"),
    ("path 0 1.8 0\nstate 0 1.8\n", "does not hold 2 finite voltages"),
    ("path 0 1.8 0\nstate 0 1.8 nan\n", "does not hold 2 finite voltages"),
    ("path 0 1.8 0\nstate 0 1.8 high\n", "is not a row of voltages"),
    ("path 0 1.8 0\npath 0 1.8 0\nstate 0 1.8 0\n", "a second path line for state 0"),
    ("path 0 1.8 0\nstate 0 1.8 0\npath 1 1.8 0\n", "path of state 1, which the session does not hold"),
])
def test_missing_or_garbled_state_lines_are_refused(text, message):
    with pytest.raises(ValueError, match=message):
        decks.read_states(text, ["0"], 2)


def test_state_lines_are_read_by_key():
    text = "trial x\npath 0 1.79 0.01\nstate 0 1.8 0\nstate setup_d_rise 0 1.8\npath setup_d_rise 0.02 1.7\n"
    assert decks.read_states(text, ["0", "setup_d_rise"], 2) == {"0": ([1.79, 0.01], [1.8, 0.0]),
                                                                "setup_d_rise": ([0.02, 1.7], [0.0, 1.8])}


def test_the_window_of_a_sequence_is_timed_from_its_measured_edge(tmp_path, monkeypatch):
    # Q crossed its 99% level once before the measured edge; after the edge it reaches it at 1.2 ns, and the
    # data end 0.25 ns later, short of the settling time.
    job = run.SequenceJob(corners.corner("tt_025C_1v80"), latch(), tmp_path, [])
    times = np.array([0.0, 0.1e-9, 0.3e-9, 1.0e-9, 1.1e-9, 1.2e-9, 1.45e-9])
    output = np.interp(times, [0.0, 0.1e-9, 0.3e-9, 1.0e-9, 1.2e-9], [0.0, 1.8, 0.0, 0.0, 1.8])
    gate = np.interp(times, [1.0e-9, 1.1e-9], [0.0, 1.8])
    with pytest.raises(RuntimeError, match="cut short at 1.45e-09 s, where the deck stops at 1.498e-09 s"):
        run.settled_end(job, 0.06, times, gate, output, "rise", "rise", start=1.0e-9)
    longer = np.append(times, 1.5e-9)
    assert run.settled_end(job, 0.06, longer, np.append(gate, 1.8), np.append(output, 1.8), "rise", "rise", start=1.0e-9) \
        == pytest.approx(1.498e-9)


def test_each_corner_is_assembled_from_its_own_sessions(tmp_path, monkeypatch):
    tt, ss = corners.corner("tt_025C_1v80"), corners.corner("ss_100C_1v60")
    inverter, flop_cell = cells.schematic("cimeta_inv_2"), flop()
    done = [run.Job(tt, inverter, tmp_path / "a"), run.Job(ss, inverter, tmp_path / "b"),
            run.SequenceJob(ss, flop_cell, tmp_path / "c"), run.SequenceJob(tt, flop_cell, tmp_path / "d")]
    seen = []

    def assemble(cell, corner, jobs, build):
        seen.append((corner.name, cell.name, [job.folder.name for job in jobs]))
        return liberty.Cell(cell.name, 1.0)

    monkeypatch.setattr(run, "assemble", assemble)
    monkeypatch.setattr(run, "assemble_sequential", assemble)
    monkeypatch.setattr(run, "filler", lambda name, build: liberty.Cell(name, 1.0))
    monkeypatch.setattr(liberty, "write", lambda library, path: None)
    monkeypatch.setattr(run.verilog, "write", lambda library, path, point: None)
    run.write_outputs([inverter, flop_cell], done, tmp_path, [tt, ss])
    assert seen == [("tt_025C_1v80", "cimeta_inv_2", ["a"]), ("tt_025C_1v80", "cimeta_dff_1", ["d"]),
                    ("ss_100C_1v60", "cimeta_inv_2", ["b"]), ("ss_100C_1v60", "cimeta_dff_1", ["c"])]


def ngspice_job(tmp_path, cell, corner, sequences):
    netlist = cells.ROOT / "build" / "extracted" / f"{cell.name}.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist at {netlist}; run signoff extract first")
    job = run.SequenceJob(corner, cell, tmp_path / "session", sequences)
    job.models = kit.cut_models(corner.process, kit.devices_of(netlist.read_text()), tmp_path / "models.spice")
    return job, netlist


def test_a_latch_session_settles_its_state_and_measures_as_the_committed_liberty(tmp_path, monkeypatch):
    # One slew and load of the committed table (0.06 ns, 5.5 fF), a leakage state, a quiet edge and a switching
    # edge from it, run in ngspice.
    monkeypatch.setattr(run, "SLEWS", [0.06])
    monkeypatch.setattr(cells, "LOADS_PER_DRIVE", [0.0055])
    cell, corner = latch(), corners.corner("tt_025C_1v80")
    held = decks.Sequence([(0, 1), (0, 0), (1, 0)], 0)
    quiet = decks.Sequence([(0, 1), (0, 0), (1, 0), (0, 0)], 0, "D")
    gate = decks.Sequence([(0, 1), (0, 0), (1, 0), (1, 1)], 0, "GATE", "Q", True)
    job, netlist = ngspice_job(tmp_path, cell, corner, [held, quiet, gate])
    run.run(job, netlist)
    assert run.settled_states(job) < 0.001 * corner.vdd
    (_, held_blocks), (_, quiet_blocks), (_, gate_blocks) = job.parts()
    assert 1e-12 < run.held_current(job, held, held_blocks[0]) < 1e-9
    assert run.quiet_points(job, quiet, quiet_blocks, 0.0, 0.0)[0] == "fall"
    edge, out_edge, points = run.sequence_points(job, gate, gate_blocks, 0.0, 0.0)
    committed = liberty.read(cells.ROOT / "lib" / "cimeta_tt_025C_1v80.lib")
    arc = next(timing for pin in next(found for found in committed.cells if found.name == cell.name).pins
               for timing in pin.timing if timing.related_pin == "GATE" and timing.timing_type == "rising_edge")
    assert (arc.cell_rise.index_1[2], arc.cell_rise.index_2[3]) == (0.06, 0.0055)
    table = arc.cell_rise.values[2][3]
    assert (edge, out_edge) == ("rise", "rise")
    assert abs(points[0, 0]["delay"] - table) <= max(0.005 * table, 0.0005)


@pytest.mark.parametrize("flipped", [False, True])
def test_a_state_whose_second_slave_holds_the_other_value_is_refused(tmp_path, flipped):
    # The synchroniser holding (1, 0) with CLK low at ss, settled at 47.5 fF. A copy of the deck gives the second
    # slave's loop and Q the opposite levels as nodesets, and its operating point keeps them.
    cell, corner = sync(), corners.corner("ss_100C_1v60")
    path = next(path for (vector, stored), path in cell.reached().items() if vector == (0, 0) and stored == (1, 0))
    job, netlist = ngspice_job(tmp_path, cell, corner, [decks.Sequence(path, (1, 0))])
    deck = job.deck
    given = decks.state_nets(cell, netlist.read_text())[0]

    def flipping_deck(netlist):
        text = deck(netlist)
        if not flipped:
            return text
        lines = [f"let node = {corner.vdd:g} - v({net})[length(time) - 1]\nalterparam ns_{given.index(net)} = $&node"
                 for net in ("xdut.x2_slave_n", "xdut.x2_x2_m", "xdut.x2_slave_k", "q")]
        return text.replace('echo "path 0', "\n".join(lines) + '\necho "path 0', 1)

    job.deck = flipping_deck
    run.run(job, netlist)
    if flipped:
        with pytest.raises(RuntimeError, match=r"cimeta_sync2_1, ss_100C_1v60, leakage state D = 0, CLK = 0, stored \(1, 0\): "
                                               r"(xdut.x2_slave_n|q) was"):
            run.settled_states(job)
    else:
        assert run.settled_states(job) < 0.001 * corner.vdd


def test_an_inverter_session_measures_as_the_committed_liberty(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "SLEWS", [0.06])
    monkeypatch.setattr(cells, "LOADS_PER_DRIVE", [0.0055])
    cell, corner = cells.schematic("cimeta_inv_2"), corners.corner("tt_025C_1v80")
    netlist = cells.ROOT / "build" / "extracted" / "cimeta_inv_2.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist at {netlist}; run signoff extract first")
    job = run.Job(corner, cell, tmp_path / "session", [("A", "rise", {}, "Y")], [{"A": 0}, {"A": 1}])
    job.models = kit.cut_models(corner.process, kit.devices_of(netlist.read_text()), tmp_path / "models.spice")
    run.run(job, netlist)
    leakage, [blocks] = job.parts()
    out_edge, points = run.arc_points(job, job.arcs[0], blocks, *run.leakage_currents(leakage))
    committed = liberty.read(cells.ROOT / "lib" / "cimeta_tt_025C_1v80.lib")
    arc = next(pin for pin in next(found for found in committed.cells if found.name == cell.name).pins if pin.name == "Y").timing[0]
    assert (arc.cell_fall.index_1[2], arc.cell_fall.index_2[3]) == (0.06, 0.011)
    table = arc.cell_fall.values[2][3]
    assert out_edge == "fall" and abs(points[0, 0]["delay"] - table) <= max(0.005 * table, 0.0005)
