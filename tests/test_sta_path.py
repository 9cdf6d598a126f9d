import dataclasses
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cimeta.characterize import corners, decks
from cimeta.sta import path

CASES = Path(__file__).parent / "cases" / "sta"
LIBERTY = CASES / "cells.lib"
THRESHOLDS = {"input_threshold_pct": 50.0, "output_threshold_pct": 50.0,
              "slew_lower_threshold_pct": 20.0, "slew_upper_threshold_pct": 80.0}


def point(sta, spice, load=0.0, slew=0.03, edge="rise", group="data", analysis="max"):
    return path.Point(group, group, analysis, load, slew, edge, "fall", sta, spice)


LIMITS = {"sta_margin_min_pct": 0.0, "sta_excess_max_pct": 50.0, "select_margin_min_pct": 0.0, "min_margin_min_pct": 0.0}


# BOUNDS

def test_bounds_come_from_the_spec_rows():
    assert path.bounds() == LIMITS


def test_a_missing_spec_row_fails(tmp_path):
    config = tmp_path / "cimeta.toml"
    config.write_text('[[spec]]\nname = "passed_load_sta_margin"\nfigure = "passed_load.sta_margin_min_pct"\nmin = 0\n')
    with pytest.raises(path.PathError, match="sta_excess_max_pct and a max, found 0"):
        path.bounds(config)
    with pytest.raises(path.PathError, match="no such configuration"):
        path.bounds(tmp_path / "none.toml")


@pytest.mark.parametrize("sta, spice, group, analysis, verdict", [
    (99.9, 100.0, "data", "max", False),        # -0.1%, OpenSTA faster
    (100.0, 100.0, "data", "max", True),        # 0%
    (150.0, 100.0, "data", "max", True),        # 50%
    (150.1, 100.0, "data", "max", False),       # 50.1%
    (99.9, 100.0, "select", "max", False),      # a select path faster in max analysis
    (100.0, 100.0, "select", "max", True),
    (250.0, 100.0, "select", "max", True),      # no upper bound on a select path
    (100.1, 100.0, "min", "min", False),        # slower in min analysis
    (100.0, 100.0, "min", "min", True),
    (40.0, 100.0, "min", "min", True),
])
def test_bound_just_past_each_side(sta, spice, group, analysis, verdict):
    assert path.holds(point(sta, spice, group=group, analysis=analysis), LIMITS) is verdict


def test_figures_in_both_orders():
    slow, fast, middle = point(140.0, 100.0), point(105.0, 100.0), point(120.0, 100.0)
    select = [point(96.0, 100.0, group="select"), point(130.0, 100.0, group="select")]
    early = [point(90.0, 100.0, group="min", analysis="min"), point(103.0, 100.0, group="min", analysis="min")]
    for order in ([slow, middle, fast], [fast, middle, slow]):
        for others in (select + early, select[::-1] + early[::-1]):
            found = path.figures(order + others)
            assert found["sta_margin_min_pct"] == pytest.approx(5.0)
            assert found["sta_excess_max_pct"] == pytest.approx(40.0)
            assert found["select_margin_min_pct"] == pytest.approx(-4.0)
            assert found["min_margin_min_pct"] == pytest.approx(-3.0)


def test_no_points_and_a_nonpositive_spice_delay_fail():
    with pytest.raises(path.PathError, match="no points for sta_margin_min_pct"):
        path.figures([])
    with pytest.raises(path.PathError, match="no points for select_margin_min_pct"):
        path.figures([point(110.0, 100.0), point(90.0, 100.0, group="min", analysis="min")])
    with pytest.raises(path.PathError, match="not positive"):
        point(0.05, 0.0).excess


def test_report_lines_and_figures():
    points = [point(0.1200, 0.1000, load=0.02, slew=0.5, edge="fall"), point(0.0990, 0.1000),
              point(0.1000, 0.0990, group="select"), point(0.1010, 0.1000, group="min", analysis="min")]
    lines = path.report("tt_025C_1v80", points, LIMITS)
    assert lines[0] == "tt_025C_1v80 data X load 20 fF, input 500 ps fall, X fall, max: OpenSTA 120.00 ps, ngspice 100.00 ps, +20.00%, holds"
    assert lines[1].endswith("-1.00%, misses")
    assert lines[2].endswith("+1.01%, holds")
    assert lines[3].endswith("+1.00%, misses")
    assert lines[4:] == ["sta_margin_min_pct = -1", "sta_excess_max_pct = 20", "select_margin_min_pct = 1.0101",
                         "min_margin_min_pct = -1"]
    assert all("=" not in line for line in lines[:4])


# CIRCUITS

def test_select_transitions_follow_the_select_and_the_held_levels():
    found = {(one.slew, one.edge, one.levels): one.out_edge for one in path.transitions(path.select_circuit(path.DRIVER))}
    assert len(found) == 8
    # in rising makes S fall and selects A0; A0 = 1 needs its inverter's input d0 at 0
    assert found[0.05, "rise", (("d0", 0), ("d1", 1))] == "rise"
    assert found[0.05, "rise", (("d0", 1), ("d1", 0))] == "fall"
    # in falling makes S rise and selects A1
    assert found[0.5, "fall", (("d0", 0), ("d1", 1))] == "fall"
    assert found[0.5, "fall", (("d0", 1), ("d1", 0))] == "rise"


def test_data_transitions_invert_once_and_hold_every_net_low():
    for circuit in (path.data_circuit(), path.min_circuit(), path.min_chain_circuit()):
        for one in path.transitions(circuit):
            assert one.out_edge != one.edge
            assert one.levels == tuple((net, 0) for net in circuit.held)


def test_expected_loads_pass_through_a_chain():
    pins = {"A0": 0.004, "A1": 0.005}
    assert path.expected_loads(path.data_circuit(), 0.02, pins) == {"a0": 0.02, "a1": 0.02}
    loads = path.expected_loads(path.min_chain_circuit(), 0.02, pins)
    assert loads == {"y": 0.02, "b1": 0.02, "a0": pytest.approx(0.024), "a1": pytest.approx(0.024)}
    # the same chain with y on the second mux's A1 carries A1's capacitance back
    swapped = dataclasses.replace(path.min_chain_circuit(), instances=tuple(
        (label, cell, {**nets, "A0": "b1", "A1": "y"} if label == "second" else nets)
        for label, cell, nets in path.min_chain_circuit().instances))
    assert path.expected_loads(swapped, 0.02, pins)["a0"] == pytest.approx(0.025)


def test_circuit_verilog_names_ports_and_instances():
    circuit = path.min_chain_circuit()
    text = circuit.verilog()
    assert text.splitlines()[0] == "module min_chain (in, s, a1, b1, x);"
    assert "  cimeta_mux2_1 second (.A0(y), .A1(b1), .S(s), .X(x));" in text


# LIBERTY

def test_library_facts():
    assert path.library_facts(LIBERTY) == (0.02, {"A0": 0.003, "A1": 0.003}, 1.8, THRESHOLDS)


def test_liberty_without_max_capacitance_or_thresholds_fails(tmp_path):
    text = LIBERTY.read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("max_capacitance : 0.02 ;", ""))
    with pytest.raises(path.PathError, match="pin X has no max_capacitance"):
        path.library_facts(broken)
    broken.write_text(text.replace("slew_upper_threshold_pct_fall : 80 ;", "slew_upper_threshold_pct_fall : 90 ;"))
    with pytest.raises(ValueError, match="slew_upper_threshold_pct_rise and slew_upper_threshold_pct_fall differ"):
        path.library_facts(broken)
    broken.write_text(text.replace("pin (A1) {\n      direction : input ;\n      capacitance : 0.003 ;", "pin (A1) {\n      direction : input ;"))
    with pytest.raises(path.PathError, match="pin A1 has no capacitance"):
        path.library_facts(broken)
    broken.write_text(text.replace("cell (cimeta_inv_2)", "cell (cimeta_inv_8)"))
    with pytest.raises(path.PathError, match="no cell cimeta_inv_2"):
        path.library_facts(broken)
    broken.write_text(text.replace("cell (cimeta_inv_4)", "cell (cimeta_inv_8)"))
    with pytest.raises(path.PathError, match="no cell cimeta_inv_4"):
        path.library_facts(broken)


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "garbled.lib"
    broken.write_text(LIBERTY.read_text()[:900])
    with pytest.raises(ValueError, match="garbled.lib"):
        path.library_facts(broken)


def test_missing_liberty_or_netlist_fails(tmp_path):
    corner = corners.corner("tt_025C_1v80")
    with pytest.raises(path.PathError, match="cimeta_tt_025C_1v80.lib: no Liberty"):
        path.compare(corner, tmp_path, tmp_path / "work")
    (tmp_path / "lib").mkdir()
    shutil.copy(LIBERTY, tmp_path / "lib" / "cimeta_tt_025C_1v80.lib")
    with pytest.raises(path.PathError, match="cimeta_inv_2.spice: no extracted netlist"):
        path.compare(corner, tmp_path, tmp_path / "work")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "cimeta_inv_2.spice").write_text("")
    with pytest.raises(path.PathError, match="cimeta_inv_4.spice: no extracted netlist"):
        path.compare(corner, tmp_path, tmp_path / "work")
    (tmp_path / "extracted" / "cimeta_inv_4.spice").write_text("")
    with pytest.raises(path.PathError, match="cimeta_mux2_1.spice: no extracted netlist"):
        path.compare(corner, tmp_path, tmp_path / "work")


# OPENSTA REPORT

# report.txt is what the bench's OpenSTA script printed for the data circuit at tt_025C_1v80 with 20 fF on X.
DATA_LOADS = {"a0": 0.02, "a1": 0.02}


def test_report_is_read():
    delays = path.read_sta((CASES / "report.txt").read_text(), path.data_circuit(), DATA_LOADS, 0.03)
    assert delays == {(0.03, "rise", "fall"): pytest.approx(0.114936), (0.03, "fall", "rise"): pytest.approx(0.160829)}
    delays = path.read_sta((CASES / "report_500ps.txt").read_text(), path.data_circuit(), DATA_LOADS, 0.5)
    assert delays[0.5, "fall", "rise"] == pytest.approx(0.326956)


@pytest.mark.parametrize("case, message", [
    ("garbled_line.txt", "report_case:6: unparsed line 'Warning: unexpected text'"),
    ("garbled_number.txt", "report_case:16: '0.16o829' is not a number"),
    ("truncated.txt", "ends before its last line"),
])
def test_garbled_or_truncated_report_fails(case, message):
    with pytest.raises(path.PathError, match=message):
        path.read_sta((CASES / case).read_text(), path.data_circuit(), DATA_LOADS, 0.03, source="report_case")


def test_report_with_a_wrong_passed_load_or_path_fails():
    text = (CASES / "report.txt").read_text()
    circuit = path.data_circuit()
    with pytest.raises(path.PathError, match="added 0.02 pF to a0, where it should add 0.03 pF"):
        path.read_sta(text, circuit, {"a0": 0.03, "a1": 0.02}, 0.03)
    with pytest.raises(path.PathError, match="added load to a0, b1, expected a0, a1"):
        path.read_sta(text.replace("passed load a1", "passed load b1"), circuit, DATA_LOADS, 0.03)
    with pytest.raises(path.PathError, match="a second load on a0"):
        path.read_sta(text.replace("passed load a1", "passed load a0"), circuit, DATA_LOADS, 0.03)
    with pytest.raises(path.PathError, match="select increments to no mux, expected mux"):
        path.read_sta("".join(line for line in text.splitlines(True) if not line.startswith("passed select")),
                      circuit, DATA_LOADS, 0.03)
    with pytest.raises(path.PathError, match="gave mux a negative select increment"):
        path.read_sta(text.replace("passed select mux 0.067635", "passed select mux -0.001"), circuit, DATA_LOADS, 0.03)
    with pytest.raises(path.PathError, match="runs through in driver/A driver/Y mux/A1 mux/X x"):
        path.read_sta(text.replace("point mux/A0", "point mux/A1"), circuit, DATA_LOADS, 0.03)
    with pytest.raises(path.PathError, match="2 paths from in rise to x fall at 0.03 ns"):
        path.read_sta(text.replace("path 0.03 rise fall 1", "path 0.03 rise fall 2"), circuit, DATA_LOADS, 0.03)
    with pytest.raises(path.PathError, match="no path from in fall to x rise at 0.03 ns"):
        path.read_sta(text.replace("path 0.03 fall rise 1", "path 0.03 fall fall 1"), circuit, DATA_LOADS, 0.03)
    with pytest.raises(path.PathError, match="a path at 0.5 ns in the report for 0.03 ns"):
        path.read_sta(text.replace("path 0.03 fall rise 1", "path 0.5 fall rise 1"), circuit, DATA_LOADS, 0.03)


def test_sta_run_on_scalar_cells(tmp_path):
    # Rising input: inverter cell_fall 23 ps, mux cell_fall 41 ps. Falling: 11 ps and 37 ps.
    delays = path.run_sta(tmp_path, LIBERTY, path.data_circuit(), 0.02, DATA_LOADS)
    assert delays == {(0.03, "rise", "fall"): pytest.approx(0.064), (0.03, "fall", "rise"): pytest.approx(0.048),
                      (0.5, "rise", "fall"): pytest.approx(0.064), (0.5, "fall", "rise"): pytest.approx(0.048)}


def test_sta_run_of_a_chain_in_min_analysis(tmp_path):
    # Rising input: inverter cell_fall 23 ps and two mux cell_fall 41 ps. Falling: 11 ps and two 37 ps.
    circuit = path.min_chain_circuit()
    delays = path.run_sta(tmp_path, LIBERTY, circuit, 0.02, path.expected_loads(circuit, 0.02, {"A0": 0.003, "A1": 0.003}))
    assert delays[0.05, "rise", "fall"] == pytest.approx(0.105)
    assert delays[0.5, "fall", "rise"] == pytest.approx(0.085)


# PASSED-LOAD PROCEDURE
# inverter delays of 10 ps + 2 ps/fF rising and 5 ps + 1 ps/fF falling, S to X 50 ps + 1 ps/fF and + 0.5 ps/fF
LINEAR = CASES / "linear.lib"


def run_procedure(tmp_path, design, before, after=(), liberty=LIBERTY):
    script = tmp_path / "procedure.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {CASES / design}.v",
        f"link_design {design}",
        *before,
        f"source {path.PROCEDURE}",
        'foreach entry [cimeta_mux_passed_load] { puts "added [join $entry]" }',
        *after,
        "",
    ]))
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=tmp_path,
                          capture_output=True, text=True, timeout=60)


def net_loads(tmp_path, design, before, nets, liberty=LIBERTY):
    """{net: pF} and {mux: [rise, fall] ns} that cimeta_mux_passed_load returned, and the wire capacitance in
    max and min analysis and the total in max analysis (pF) of nets after it."""
    result = run_procedure(tmp_path, design, before, [
        f'puts "net {net} [sta::capacitance_sta_ui [[get_nets {net}] wire_capacitance [sta::cmd_scene] max]] '
        f'[sta::capacitance_sta_ui [[get_nets {net}] wire_capacitance [sta::cmd_scene] min]] '
        f'[sta::capacitance_sta_ui [[get_nets {net}] capacitance [sta::cmd_scene] max]]"' for net in nets], liberty)
    assert result.returncode == 0, result.stdout + result.stderr
    added, selects, loads = {}, {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[:2] == ["added", "load"]:
            added[words[2]] = float(words[3])
        elif words[:2] == ["added", "select"]:
            selects[words[2]] = [float(value) for value in words[3:]]
        else:
            assert words[0] == "net", line
            loads[words[1]] = [float(value) for value in words[2:]]
    return added, selects, loads


def test_procedure_adds_the_load_on_x_to_the_driving_nets_in_max_analysis(tmp_path):
    added, _, loads = net_loads(tmp_path, "chain", ["set_load 0.011 [get_ports x]"], ["a0", "a1", "y", "b1"])
    # second mux: X carries 11 fF, which goes onto y and b1
    assert added["y"] == pytest.approx(0.011) and added["b1"] == pytest.approx(0.011)
    assert loads["b1"][:2] == pytest.approx([0.011, 0.0])
    # first mux: y carries the second mux's A0 (3 fF) and the 11 fF passed to it
    assert loads["y"] == pytest.approx([0.011, 0.0, 0.014])
    assert added["a0"] == pytest.approx(0.014) and loads["a0"] == pytest.approx([0.014, 0.0, 0.017])
    assert loads["a1"][:2] == pytest.approx([0.014, 0.0])


def test_procedure_keeps_an_earlier_load_on_the_driving_net(tmp_path):
    added, _, loads = net_loads(tmp_path, "chain", ["set_load 0.011 [get_ports x]", "set_load 0.002 [get_nets b1]"], ["b1"])
    assert added["b1"] == pytest.approx(0.011)
    assert loads["b1"][:2] == pytest.approx([0.013, 0.002])


def test_procedure_keeps_a_parasitic_network_capacitance_in_min_analysis(tmp_path):
    # chain.spef.txt, a SPEF file, puts 10 fF of wire on a0
    _, _, loads = net_loads(tmp_path, "chain", [f"read_spef {CASES / 'chain.spef.txt'}", "set_load 0.011 [get_ports x]"], ["a0"])
    assert loads["a0"][:2] == pytest.approx([0.024, 0.010])


def test_a_net_on_both_data_inputs_takes_the_load_once(tmp_path):
    added, _, loads = net_loads(tmp_path, "shared", ["set_load 0.02 [get_ports x]"], ["a"])
    assert added == {"a": pytest.approx(0.02)}
    assert loads["a"][0] == pytest.approx(0.02)


def arrivals(tmp_path, design, before, liberty=LINEAR):
    """Max and min arrivals (ns) at x from in rising, after the procedure."""
    result = run_procedure(tmp_path, design, before, [
        f"set ends [find_timing_paths -unconstrained -rise_from [get_ports in] -{edge}_to [get_ports x] -path_delay {delay}]\n"
        f'puts "arrival {delay} {edge} [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]"'
        for delay in ("max", "min") for edge in ("rise", "fall")], liberty)
    assert result.returncode == 0, result.stdout + result.stderr
    found, selects = {}, {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "arrival":
            found[words[1], words[2]] = float(words[3])
        elif words[:2] == ["added", "select"]:
            selects[words[2]] = [float(value) for value in words[3:]]
    return found, selects


def test_select_arcs_take_the_time_that_the_data_drivers_need(tmp_path):
    # X carries 10 fF and A0 has 3 fF, so each driver delivers 13 fF more: 26 ps rising and 13 ps falling.
    # The select inverter drives S (4 fF) falling in 9 ps, and S to X takes 60 ps rising and 55 ps falling.
    found, selects = arrivals(tmp_path, "select", ["set_load 0.01 [get_ports x]"])
    assert selects == {"mux": pytest.approx([0.026, 0.013])}
    assert found["max", "rise"] == pytest.approx(0.009 + 0.06 + 0.026)
    assert found["max", "fall"] == pytest.approx(0.009 + 0.055 + 0.013)
    assert found["min", "rise"] == pytest.approx(0.009 + 0.06)
    assert found["min", "fall"] == pytest.approx(0.009 + 0.055)


def test_select_increments_reach_through_a_chain(tmp_path):
    # second: 11 fF on X and 3 fF of A0 go onto y and, through first, onto a0, whose inverter gives 28 and 14 ps.
    # first: y's 14 fF and 3 fF of A0 go onto a0, 34 and 17 ps. a1 and b1 are ideal ports and add nothing.
    _, selects, _ = net_loads(tmp_path, "chain", ["set_load 0.011 [get_ports x]"], [], LINEAR)
    assert selects == {"second": pytest.approx([0.028, 0.014]), "first": pytest.approx([0.034, 0.017])}


def test_select_arcs_take_their_delay_at_the_final_loads(tmp_path):
    # y ends at 14 fF (second's A0 and the 11 fF passed to it), and second's probe had put 28 fF on it, so first's S
    # to X is 64 ps rising and 57 ps falling before its increments of 34 and 17 ps.
    result = run_procedure(tmp_path, "chain", ["set_load 0.011 [get_ports x]"], [
        'set edge [get_timing_edges -from [get_pins first/S] -to [get_pins first/X]]',
        'puts "arc [get_property $edge delay_max_rise] [get_property $edge delay_max_fall]"'], LINEAR)
    assert result.returncode == 0, result.stdout + result.stderr
    words = next(line for line in result.stdout.splitlines() if line.startswith("arc ")).split()
    assert [float(word) for word in words[1:]] == pytest.approx([0.064 + 0.034, 0.057 + 0.017])


def test_a_constant_data_input_fails(tmp_path):
    result = run_procedure(tmp_path, "chain", ["set_load 0.011 [get_ports x]", "set_case_analysis 0 [get_ports a1]"],
                           liberty=LINEAR)
    assert result.returncode != 0
    assert "first/A1 has no max rise arrival" in result.stdout + result.stderr


def test_a_mux_loop_fails(tmp_path):
    script = tmp_path / "loop.tcl"
    script.write_text(f"read_liberty {LIBERTY}\nread_verilog {CASES / 'loop.v'}\nlink_design loop\n"
                      f"source {path.PROCEDURE}\ncimeta_mux_passed_load\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script.name], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "the muxes self -> self form a loop" in result.stdout + result.stderr


# NGSPICE

def test_ramp_follows_the_slew_thresholds():
    assert path.ramp(0.03, THRESHOLDS) == pytest.approx(0.05e-9)
    assert path.ramp(0.5, {**THRESHOLDS, "slew_lower_threshold_pct": 10.0, "slew_upper_threshold_pct": 90.0}) == pytest.approx(0.625e-9)


def test_instances_follow_the_subcircuit_ports(tmp_path):
    netlist = tmp_path / "mux.spice"
    netlist.write_text(".subckt cimeta_mux2_1 VGND X S\n+ A1 A0 VPWR VNB VPB\n.ends\n")
    ports = path.subckt_ports(netlist, "cimeta_mux2_1")
    nets = {"A0": "a0", "A1": "a1", "S": "s", "X": "x"}
    assert path.instance("xmux", "cimeta_mux2_1", ports, nets) == "xmux 0 x s a1 a0 vpwr 0 vpwr cimeta_mux2_1"
    with pytest.raises(path.PathError, match="0 subcircuits named cimeta_inv_2"):
        path.subckt_ports(netlist, "cimeta_inv_2")
    with pytest.raises(path.PathError, match="no such netlist"):
        path.subckt_ports(tmp_path / "none.spice", "cimeta_mux2_1")
    with pytest.raises(path.PathError, match="port Z has no net"):
        path.instance("xmux", "cimeta_mux2_1", ports + ["Z"], nets)
    with pytest.raises(path.PathError, match="no port S"):
        path.instance("xmux", "cimeta_mux2_1", [port for port in ports if port != "S"], nets)


def ramp_block(vdd, input_start, input_stop, x_start, x_stop, rising):
    time = np.linspace(0, 1e-9, 1001)
    wave_in = np.clip((time - input_start) / (input_stop - input_start), 0, 1) * vdd
    wave_x = np.clip((time - x_start) / (x_stop - x_start), 0, 1) * vdd
    if not rising:
        wave_in = vdd - wave_in
    else:
        wave_x = vdd - wave_x
    return {"time": time, "v(in)": wave_in, "v(x)": wave_x}


ONE_SLEW = dataclasses.replace(path.data_circuit(), slews=(0.03,))


def test_spice_delays_from_50_percent_to_50_percent():
    vdd = 1.8
    start = decks.START
    blocks = [ramp_block(vdd, start, start + 0.1e-9, start + 0.2e-9, start + 0.3e-9, True),
              ramp_block(vdd, start, start + 0.1e-9, start + 0.3e-9, start + 0.5e-9, False)]
    delays = path.spice_delays(blocks, vdd, ONE_SLEW, [0.0], THRESHOLDS)
    assert delays[0.0, 0.03, "rise", "fall"] == pytest.approx(0.2, abs=1e-6)
    assert delays[0.0, 0.03, "fall", "rise"] == pytest.approx(0.35, abs=1e-6)


def test_unsettled_or_missing_spice_data_fails():
    vdd = 1.8
    start = decks.START
    settled = ramp_block(vdd, start, start + 0.1e-9, start + 0.2e-9, start + 0.3e-9, True)
    unsettled = ramp_block(vdd, start, start + 0.1e-9, start + 0.2e-9, start + 2e-9, True)
    with pytest.raises(path.PathError, match="X ends at .* not within 1% of 0 V"):
        path.spice_delays([unsettled, settled], vdd, ONE_SLEW, [0.0], THRESHOLDS)
    with pytest.raises(path.PathError, match="1 transients, expected 2"):
        path.spice_delays([settled], vdd, ONE_SLEW, [0.0], THRESHOLDS)
    with pytest.raises(path.PathError, match=r"no v\(x\)"):
        path.spice_delays([{"time": settled["time"], "v(in)": settled["v(in)"]}, settled], vdd, ONE_SLEW, [0.0], THRESHOLDS)


def test_no_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(SystemExit, match="no corner given"):
        path.main([])
