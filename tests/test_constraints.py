import subprocess
from pathlib import Path

import numpy as np
import pytest

from cimeta.characterize import cells, constraints, corners, decks, measure
from cimeta.characterize.constraints import Race, Table, Trial

VDD = 1.8
PS = 1e-12
SETUP = Race("setup", "D", "rise", "GATE", "fall", ((0, 1),), "Q", 0, "constrained")
HOLD = Race("hold", "D", "fall", "GATE", "fall", ((1, 1),), "Q", 1, "constrained")


def ngspice(tmp_path, lines):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["* control test", "r1 a 0 1k", "v1 a 0 1", ".control", *lines, "quit", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rror" not in result.stdout, result.stdout
    return result.stdout


# STORED, LATE OR LOST
@pytest.mark.parametrize("late, outcome", [(1e-9 - 0.01 * PS, "stored"), (1e-9 + 0.01 * PS, "late")])
def test_a_stored_value_is_late_just_past_its_push_out(late, outcome):
    assert constraints.verdict(SETUP, VDD, VDD, late, VDD, 1e-9) == outcome


@pytest.mark.parametrize("last, outcome", [(0.9 * VDD + 1e-3, "stored"), (0.9 * VDD - 1e-3, "lost")])
def test_a_value_short_of_its_rail_at_the_end_is_lost(last, outcome):
    assert constraints.verdict(SETUP, VDD, last, 0.5e-9, VDD, 1e-9) == outcome


def test_a_value_that_never_arrives_is_lost_not_late():
    # No crossing at all: the node rests at its old level and its last time there is the end of the run.
    assert constraints.verdict(SETUP, VDD, 0.0, 2e-9, 0.0, 1e-9) == "lost"


@pytest.mark.parametrize("peak, outcome", [(0.5 * VDD + 1e-3, "kept"), (0.5 * VDD - 1e-3, "lost")])
def test_a_kept_high_level_is_lost_once_it_dips_past_half(peak, outcome):
    assert constraints.verdict(HOLD, VDD, VDD, 0.0, peak, 1e-9) == outcome


@pytest.mark.parametrize("last, outcome", [(0.9 * VDD + 1e-3, "kept"), (0.9 * VDD - 1e-3, "lost")])
def test_a_kept_level_that_ends_off_its_rail_is_lost(last, outcome):
    assert constraints.verdict(HOLD, VDD, last, 0.0, VDD, 1e-9) == outcome


def falling_capture():
    return Race("setup", "D", "fall", "GATE", "fall", ((1, 1),), "Q", 1, "constrained")


@pytest.mark.parametrize("last, late, outcome", [(0.1 * VDD - 1e-3, 0.9e-9, "stored"), (0.1 * VDD + 1e-3, 0.9e-9, "lost"),
                                                 (0.0, 1e-9 + 0.01 * PS, "late")])
def test_a_falling_value_follows_the_same_rule(last, late, outcome):
    assert constraints.verdict(falling_capture(), VDD, last, late, 0.0, 1e-9) == outcome


@pytest.mark.parametrize("race, wave, outcome", [
    (SETUP, "0 0 0.2n 0 0.3n 1.8", "stored"),        # crosses half at 0.25 ns, before the deadline of 0.3 ns
    (SETUP, "0 0 0.3n 0 0.4n 1.8", "late"),          # crosses at 0.35 ns
    (SETUP, "0 0 0.3n 0 0.4n 0.2", "lost"),          # never crosses
    (HOLD, "0 1.8 0.2n 1.8 0.25n 1.0 0.3n 1.8", "kept"),
    (HOLD, "0 1.8 0.2n 1.8 0.25n 0.8 0.3n 1.8", "lost"),
])
def test_ngspice_takes_the_verdict_as_the_rule_does(tmp_path, race, wave, outcome):
    # the observed node is a source that makes the wave, read after a run to 0.6 ns with a deadline at 0.3 ns
    deck = tmp_path / "wave.sp"
    deck.write_text("\n".join([
        "* verdict test", f"vq q 0 pwl({wave})", "r1 q 0 1k", ".control", "let deadline = 3e-10", "tran 1p 0.6n",
        *constraints.verdict_lines(race, VDD, "v(q)", ""), 'echo "verdict $&last $&late $&peak $&ok"',
        "quit", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    line = next(line for line in result.stdout.splitlines() if line.startswith("verdict "))
    last, late, peak, ok = line.split()[1:]
    assert constraints.verdict(race, VDD, float(last), float(late), float(peak), 3e-10) == outcome
    assert (ok == "1") == constraints.passes(outcome)


# SEARCH
def fake_trial(limit):
    """A trial that stores in time from a gap of limit on, as a capture race with a deadline of 1 ns reads it."""
    def trial(indent):
        return [f"{indent}let deadline = 1e-9", f"{indent}let last = {VDD:g}", f"{indent}let peak = {VDD:g}",
                f"{indent}let late = deadline - gap + {limit:g}", f"{indent}let ok = (last ge 1.62) & (late le deadline)"]
    return trial


def searched(tmp_path, limit, guess, width, steps):
    lines = constraints.search_lines("case", 0, f"{guess:g}", width, steps, fake_trial(limit))
    found = constraints.read_log(ngspice(tmp_path, lines), ["case"])["case"]
    return found.trials[0], found.results[0]


def table():
    return Table("case", SETUP, [0.01], [0.01])


def test_search_in_ngspice_takes_the_gaps_that_the_rule_gives(tmp_path):
    trials, _ = searched(tmp_path, 37.3 * PS, 0.0, 8 * PS, 8)
    expected = constraints.search_gaps(0.0, 8 * PS, [trial.ok for trial in trials])
    assert [trial.gap for trial in trials] == pytest.approx(expected, rel=1e-5, abs=1e-18)
    low, high = constraints.bracket(table(), 0, trials, 8, VDD, 8 * PS)
    assert low < 37.3 * PS <= high and high - low <= 4 * PS


@pytest.mark.parametrize("limit, found", [(119.9 * PS, True), (120.1 * PS, False)])
def test_a_limit_just_past_the_reach_of_the_steps_has_no_bracket(tmp_path, limit, found):
    # From 0 with a first step of 8 ps, five trials go to 0, 8, 24, 56 and 120 ps.
    trials, result = searched(tmp_path, limit, 0.0, 8 * PS, 5)
    if found:
        low, high = constraints.bracket(table(), 0, trials, 5, VDD, 8 * PS, widest=64 * PS)
        assert (low, high) == (pytest.approx(56 * PS), pytest.approx(120 * PS))
    else:
        assert result[:2] == (1, 0)
        with pytest.raises(ValueError, match="no bracket after 5 trials, every trial fails"):
            constraints.bracket(table(), 0, trials, 5, VDD, 8 * PS)


def test_a_limit_below_the_guess_is_searched_downwards(tmp_path):
    trials, result = searched(tmp_path, -61 * PS, 0.0, 8 * PS, 10)
    assert [trial.ok for trial in trials[:5]] == [True, True, True, True, False]
    low, high = constraints.bracket(table(), 0, trials, 10, VDD, 8 * PS)
    assert low < -61 * PS <= high and result[2:] == (pytest.approx(low), pytest.approx(high))


@pytest.mark.parametrize("widest, passes", [(2 * PS, True), (1.99 * PS, False)])
def test_a_bracket_just_wider_than_allowed_is_refused(widest, passes):
    trials = [Trial(0, gap, VDD, 1e-9 - gap + 3 * PS, VDD, 1e-9, gap >= 3 * PS) for gap in (0, 8 * PS, 4 * PS, 2 * PS)]
    if passes:
        assert constraints.bracket(table(), 0, trials, 4, VDD, 8 * PS, widest) == (2 * PS, 4 * PS)
    else:
        with pytest.raises(ValueError, match="still 2 ps wide after 4 trials"):
            constraints.bracket(table(), 0, trials, 4, VDD, 8 * PS, widest)


def test_every_trial_passing_has_no_bracket():
    trials = [Trial(0, gap, VDD, 0.5e-9, VDD, 1e-9, True) for gap in (0, -8 * PS, -24 * PS)]
    with pytest.raises(ValueError, match="no bracket after 3 trials, every trial passes"):
        constraints.bracket(table(), 0, trials, 3, VDD, 8 * PS)


def test_a_verdict_that_disagrees_with_the_rule_is_refused():
    trials = [Trial(0, 0.0, VDD, 1.1e-9, VDD, 1e-9, True)]
    with pytest.raises(ValueError, match="ngspice gives a pass and the rule gives late"):
        constraints.bracket(table(), 0, trials, 1, VDD, 8 * PS)


def test_a_trial_off_the_search_path_is_refused():
    trials = [Trial(0, 0.0, VDD, 1.1e-9, VDD, 1e-9, False), Trial(0, 9 * PS, VDD, 0.9e-9, VDD, 1e-9, True)]
    with pytest.raises(ValueError, match="trial at 9 ps, where the search goes to 8 ps"):
        constraints.bracket(table(), 0, trials, 2, VDD, 8 * PS)


# ngspice held a first gap of 191.2805 ps and printed 191.281 ps, and its next trial lay 187.5 ps lower, at 3.7805 ps.
@pytest.mark.parametrize("second, refused", [(3.7805 * PS, False), (3.7855 * PS, True)])
def test_a_trial_carries_the_printing_of_the_first_gap_however_small_it_grows(second, refused):
    trials = [Trial(0, 191.281 * PS, VDD, 0.5e-9, VDD, 1e-9, True), Trial(0, second, 0.0, 2e-9, 0.0, 1e-9, False)]
    if refused:
        with pytest.raises(ValueError, match="where the search goes to 3.781 ps"):
            constraints.bracket(table(), 0, trials, 2, VDD, 187.5 * PS, widest=1e-9)
    else:
        assert constraints.bracket(table(), 0, trials, 2, VDD, 187.5 * PS, widest=1e-9) == (second, 191.281 * PS)


def test_a_missing_trial_is_refused():
    trials = [Trial(0, 0.0, VDD, 1.1e-9, VDD, 1e-9, False)]
    with pytest.raises(ValueError, match="1 trials, where the search makes 2"):
        constraints.bracket(table(), 0, trials, 2, VDD, 8 * PS)


# READING THE LOG
@pytest.mark.parametrize("line, message", [
    ("trial case 0 0 1E-11 1.8 nan 1.8 1E-09 1", "not finite"),
    ("trial case 0 0 1E-11 1.8 5E-10 1.8 1E-09", "7 words"),
    ("trial case 0 0 1E-11 1.8 5E-1O 1.8 1E-09 1", "could not convert"),
    ("trial case 0 0 1E-11 1.8 5E-10 1.8 1E-09 0.5", "ok is 0.5"),
    ("trial case 0 1 1E-11 1.8 5E-10 1.8 1E-09 1", "step 1 follows 0 trials"),
    ("trial other 0 0 1E-11 1.8 5E-10 1.8 1E-09 1", "table other, which the session does not hold"),
    ("result case 0 1 1", "3 words"),
])
def test_garbled_log_lines_are_refused(line, message):
    with pytest.raises(ValueError, match=rf"line 2: .*{message}"):
        constraints.read_log(f"Circuit: * case\n{line}\n", ["case"])


def test_log_lines_are_read_into_each_table():
    text = ("reference case 0 1.1E-10 2.0E-10 1.8\n"
            " Reference value :  1.00000e-09\n"
            "trial case 0 0 0 1.8 2.1E-10 1.8 2.09E-10 0\n"
            "trial case 0 1 3.2E-11 1.8 1.9E-10 1.8 2.09E-10 1\n"
            "result case 0 1 1 0 3.2E-11\n")
    found = constraints.read_log(text, ["case"])["case"]
    assert found.references == {0: (1.1e-10, 2e-10, 1.8)}
    assert [trial.ok for trial in found.trials[0]] == [False, True]
    assert found.results[0] == (1, 1, 0.0, 3.2e-11)


def test_a_reference_run_that_loses_the_value_is_refused():
    found = constraints.Found(references={0: (1e-10, 2e-9, 0.0)})
    with pytest.raises(ValueError, match="reference run at 0.01 ns does not store the new value"):
        constraints.reference_delays(table(), found, VDD)


# WARM STARTS
def test_first_point_is_cold_and_the_rest_start_from_their_neighbours():
    found = Table("setup_d_rise", SETUP, [0.01, 0.25, 1.0], [0.01, 0.25, 1.0])
    guess, width, steps = constraints.warm_start(found, (0, 0))
    assert (guess, width, steps) == ("0", constraints.COLD_WIDTH, constraints.COLD_STEPS)
    guess, width, steps = constraints.warm_start(found, (0, 1))
    assert guess == "result_setup_d_rise_0" and steps == constraints.EDGE_STEPS
    assert width == pytest.approx(constraints.RAMP_SHARE * 0.24e-9 / 0.6)
    guess, width, steps = constraints.warm_start(found, (2, 0))
    assert guess == "result_setup_d_rise_3" and width == pytest.approx(constraints.RAMP_SHARE * 0.75e-9 / 0.6)
    guess, width, steps = constraints.warm_start(found, (1, 1))
    assert guess == "result_setup_d_rise_3 + result_setup_d_rise_1 - result_setup_d_rise_0"
    assert (width, steps) == (constraints.NEAR_WIDTH, constraints.NEAR_STEPS)


def test_a_pulse_starts_a_share_of_its_ramp_change_later_and_takes_more_trials():
    race = Race("pulse", "GATE", "rise", "GATE", "fall", ((0, 1), (0, 0), (1, 0)), "Q", 0, "related")
    found = Table("pulse_gate_0", race, [0.01, 0.25], [])
    guess, width, steps = constraints.warm_start(found, (1, None))
    assert guess == f"result_pulse_gate_0_0 + {constraints.SLOPE['pulse'] * 0.24e-9 / 0.6:.6g}"
    assert (width, steps) == (pytest.approx(constraints.RAMP_SHARE * 0.24e-9 / 0.6), constraints.PULSE_STEPS)
    trailing = Table("pulse_clk_0", Race("pulse", "CLK", "fall", "CLK", "rise", ((0, 1),), "Q", 0, "trailing"), [0.25, 1.0], [])
    guess, _, _ = constraints.warm_start(trailing, (1, None))
    assert guess == f"result_pulse_clk_0_0 + {constraints.TRAILING_SLOPE * 0.75e-9 / 0.6:.6g}"


def test_a_pulse_bracket_must_close_to_the_resolution_at_every_ramp():
    race = Race("pulse", "GATE", "rise", "GATE", "fall", ((0, 1), (0, 0), (1, 0)), "Q", 0, "related")
    found = Table("pulse_gate_0", race, [0.01, 0.25, 1.0], [])
    assert [constraints.resolution(found, (row, None)) for row in range(3)] == [constraints.RESOLUTION] * 3
    setup = Table("setup_d_rise", SETUP, [0.01, 0.25, 1.0], [0.01, 0.25, 1.0])
    assert constraints.resolution(setup, (2, 2)) == pytest.approx(constraints.RESOLUTION_SHARE * 1e-9 / 0.6)


# LATCH
def test_latch_races_close_on_the_gate_falling_and_pulse_it_high():
    cell = cells.schematic("cimeta_latch_1")
    races = {(race.kind, race.old): race for race in constraints.latch_races(cell, "Q")}
    assert len(races) == 6
    setup = races["setup", 0]
    assert (setup.pin, setup.edge, setup.related, setup.related_edge, setup.path) == ("D", "rise", "GATE", "fall", ((0, 1),))
    assert races["hold", 1].edge == "fall" and not races["hold", 1].capture
    pulse = races["pulse", 1]
    # open with D at 1, closed, then D at 0 waiting: the pulse must store 0
    assert pulse.path == ((1, 1), (1, 0), (0, 0)) and (pulse.edge, pulse.related_edge, pulse.timer) == ("rise", "fall", "related")


def test_setup_deck_places_the_gate_after_the_data_and_stops_half_a_step_off_the_grid():
    cell = cells.schematic("cimeta_latch_1")
    race = constraints.latch_races(cell, "Q")[0]
    corner = corners.corner("tt_025C_1v80")
    nets = (["xdut.n", "q"], ["xdut.n", "q"])
    text = constraints.constraint_deck(cell, corner, Path("x.spice"), [Table("setup_d_rise", race, [0.01], [0.25])], 0.00025, nets, 3e-12)
    settle, rest = text.split("* settle state setup_d_rise\n", 1)[1].split('echo "state setup_d_rise $&node_0 $&node_1"', 1)
    assert f"tran {decks.PATH_STEP:g} " in settle and "\nop\n" in settle
    assert "let second_at = first_at + gap" in rest and "alterparam s_d_1 = $&first_start" in rest
    assert "alterparam s_gate_1 = $&second_start" in rest and "alterparam l_gate_1 = 0" in rest
    assert "let deadline = timer_at + 1.1 * reference_setup_d_rise_0" in rest
    assert "let stop_at = edges_end + (floor((stop_at - edges_end) / 3e-12) + 1.5) * 3e-12" in rest
    assert rest.index("stop when time > $&stop_at") < rest.index(f"tran 3e-12 {decks.TIMEOUT:g} 0 3e-12\n  let last")
    assert f"repeat {constraints.COLD_STEPS}" in text


# FLOP
FLOP_HOLD = Race("hold", "D", "fall", "CLK", "rise", ((1, 0),), "Q", 0, "related", stores=True)


@pytest.mark.parametrize("late, outcome", [(1e-9 - 0.01 * PS, "stored"), (1e-9 + 0.01 * PS, "late")])
def test_a_flop_hold_stores_the_captured_value_up_to_its_push_out(late, outcome):
    assert FLOP_HOLD.capture
    assert constraints.verdict(FLOP_HOLD, VDD, VDD, late, VDD, 1e-9) == outcome


def test_a_flop_hold_that_takes_the_later_data_is_lost():
    assert constraints.verdict(FLOP_HOLD, VDD, 0.0, 2e-9, 0.0, 1e-9) == "lost"


def flop():
    return cells.schematic("cimeta_dff_1")


def test_flop_races_race_the_data_against_the_clock_rising_and_pulse_it_both_ways():
    races = constraints.flop_races(flop(), "Q")
    assert len(races) == 8
    found = {(race.kind, race.edge, race.old): race for race in races}
    setup = found["setup", "rise", 0]
    # clock low with D at 0 and 0 stored, D rises, then the clock
    assert (setup.related, setup.related_edge, setup.path[-1], setup.timer, setup.capture) == ("CLK", "rise", (0, 0), "related", True)
    hold = found["hold", "fall", 0]
    # clock low with D at 1 and 0 stored: the clock rises to store 1 and D falls after it
    assert hold.path[-1] == (1, 0) and hold.capture and hold.timer == "related"
    high = found["pulse", "rise", 1]
    assert (high.related_edge, high.path[-1], high.timer) == ("fall", (0, 0), "related")
    low = found["pulse", "fall", 0]
    # clock high with D at 1 and 0 stored: the clock falls and its rise the gap later stores 1
    assert (low.related_edge, low.path[-1], low.timer) == ("rise", (1, 1), "trailing")


def test_flop_hold_reference_puts_the_data_edge_after_the_clock():
    cell = flop()
    corner = corners.corner("tt_025C_1v80")
    race = next(race for race in constraints.flop_races(cell, "Q") if race.kind == "hold")
    text = constraints.constraint_deck(cell, corner, Path("x.spice"), [Table("hold_d_fall", race, [0.01], [0.25])], 0.00025,
                                       (["q"], ["q"]))
    reference = text.split("* hold_d_fall reference at 0.01 ns", 1)[1]
    assert f"let gap = {constraints.REFERENCE_GAP:g}\n" in reference
    assert "alterparam s_clk_1 = $&first_start" in reference and "alterparam s_d_1 = $&second_start" in reference
    assert "let timer_at = first_at" in reference


def pulse_run(tmp_path, race, ramp, pulse):
    """The race's pulse alone on the flop's sources into resistors, from the state before it: (timer_at, time, CLK)."""
    cell = flop()
    slots = constraints.race_slots(cell, race)
    lines = ["* pulse stimulus", f".param vdd={VDD:g}", *decks.slot_sources(cell, slots),
             *(f"r{pin.lower()} {pin} 0 1meg" for pin in cell.inputs), ".control",
             *decks.set_slots(cell, [race.path[-1]], {pin: [] for pin in cell.inputs}, slots, VDD),
             f"let gap = {pulse:g}", *constraints.place_lines(cell, race, ramp, 0.0, VDD, ""),
             'echo "timer $&timer_at"', "reset", f"tran 1p {decks.START + 2 * ramp + pulse + 0.5e-9:g}",
             f"wrdata {tmp_path / 'clk.txt'} v(CLK)", "quit", ".endc", ".end", ""]
    deck = tmp_path / "pulse.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0 and "rror" not in result.stdout, result.stdout + result.stderr
    timer = next(float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("timer "))
    data = np.loadtxt(tmp_path / "clk.txt")
    return timer, data[:, 0], data[:, 1]


# A pulse under half its ramp never reaches half the swing (a 1 ns ramp and 0.5 ns pulse just touches it), so
# the shortest case here is 0.6 ns; 0.95 ns on the 1 ns transition's ramp is where a table point lay.
@pytest.mark.parametrize("ramp, pulse", [(1e-9, 0.6e-9), (1e-9 / 0.6, 0.95e-9), (0.1e-9, 0.5e-9), (1e-9, 1.5e-9)])
def test_a_low_pulse_is_timed_from_its_trailing_edge_where_the_clock_crosses_half(tmp_path, ramp, pulse):
    race = next(race for race in constraints.flop_races(flop(), "Q") if race.timer == "trailing")
    timer, time, clock = pulse_run(tmp_path, race, ramp, pulse)
    bottom = int(np.argmin(clock))
    trailing = measure.crossing(time[bottom:], clock[bottom:], VDD / 2, "rise")
    assert abs(timer - trailing) <= 1e-12


# Below half its ramp a pulse turns back before its rail, at 50% plus width / 2R of the swing: 0.131 ns on the
# 1 ns transition's ramp is the latch's GATE high pulse at tt, 0.3 ns on a 1 ns ramp and 0.15 ns on the 0.25 ns
# transition's ramp lie under half of them too.
@pytest.mark.parametrize("timer", ["related", "trailing"])
@pytest.mark.parametrize("ramp, pulse", [(1e-9 / 0.6, 0.131e-9), (1e-9, 0.3e-9), (0.25e-9 / 0.6, 0.15e-9)])
def test_a_pulse_under_half_its_ramp_crosses_half_its_swing_the_pulse_apart(tmp_path, timer, ramp, pulse):
    race = next(race for race in constraints.flop_races(flop(), "Q") if race.kind == "pulse" and race.timer == timer)
    timer_at, time, clock = pulse_run(tmp_path, race, ramp, pulse)
    towards = "rise" if clock[0] < VDD / 2 else "fall"
    leading = measure.crossing(time, clock, VDD / 2, towards)
    trailing = measure.crossing(time, clock, VDD / 2, "fall" if towards == "rise" else "rise", leading)
    assert leading == pytest.approx(decks.START + ramp / 2, abs=PS)
    assert trailing - leading == pytest.approx(pulse, abs=PS)
    assert timer_at == pytest.approx(leading if timer == "related" else trailing, abs=PS)
    turn = (0.5 + pulse / (2 * ramp)) * VDD
    assert (np.max(clock) if towards == "rise" else VDD - np.min(clock)) == pytest.approx(turn, abs=1e-3)


@pytest.mark.parametrize("edge, old", [("rise", 1), ("fall", 0)])
def test_a_pulse_reaches_the_rail_it_heads_for(tmp_path, edge, old):
    race = next(race for race in constraints.flop_races(flop(), "Q") if race.kind == "pulse" and race.edge == edge and race.old == old)
    _, time, clock = pulse_run(tmp_path, race, 0.1e-9, 0.5e-9)
    rest, peak = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    assert clock[0] == pytest.approx(rest) and clock[-1] == pytest.approx(rest)
    assert (np.max(clock) if edge == "rise" else np.min(clock)) == pytest.approx(peak, abs=1e-3)


@pytest.mark.parametrize("deadline, refused", [(5.08728e-9, False), (5.08728e-9 * (1 + 3 * constraints.PRINTED), True)])
def test_a_failure_at_a_deadline_equal_to_its_printing_is_taken_from_ngspice(deadline, refused):
    # ngspice compared late and deadline before printing them with six digits
    trial = Trial(0, 240.2e-12, VDD, 5.08728e-9, VDD, deadline, False)
    race = Race("setup", "D", "fall", "CLK", "rise", ((1, 0),), "Q", 0, "related")
    assert constraints.printed_tie(race, VDD, trial) is not refused


def test_a_hold_that_stores_takes_more_trials_off_the_first_row_and_column():
    storing = constraints.warm_start(Table("hold_d_fall", FLOP_HOLD, [0.01, 0.25], [0.01, 0.25]), (1, 1))
    keeping = constraints.warm_start(Table("hold_d_fall", HOLD, [0.01, 0.25], [0.01, 0.25]), (1, 1))
    assert (storing[2], keeping[2]) == (constraints.STORING_HOLD_STEPS, constraints.NEAR_STEPS)


# SYNCHRONISER
def sync():
    return cells.schematic("cimeta_sync2_1")


def stored_after(cell, path):
    stored = None
    for step in range(len(path)):
        before = dict(zip(cell.inputs, path[max(step - 1, 0)]))
        stored = cell.storage.next(before, dict(zip(cell.inputs, path[step])), stored)
    return stored


def test_sync_races_time_the_data_on_mid_and_pulse_the_clock_for_each_stage():
    cell = sync()
    races = constraints.chain_races(cell, "Q")
    assert len(races) == 12
    on_mid = [race for race in races if race.observed == "xdut.mid"]
    on_q = [race for race in races if race.observed == "Q"]
    assert sorted((race.kind, race.edge) for race in on_mid) == sorted(
        [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")] + [("pulse", "rise"), ("pulse", "fall")] * 2)
    assert sorted((race.kind, race.edge, race.old) for race in on_q) == [
        ("pulse", "fall", 0), ("pulse", "fall", 1), ("pulse", "rise", 0), ("pulse", "rise", 1)]
    # the first stage starts at the old level with the second holding the same; the second starts at the old
    # level behind a first stage that already holds the new one, fed by D at that level
    for race in on_mid:
        assert stored_after(cell, race.path) == (race.old, race.old), race.name
    for race in on_q:
        assert stored_after(cell, race.path) == (race.new, race.old) and race.path[-1][0] == race.new, race.name


@pytest.mark.parametrize("kind, edge, old", [("setup", "rise", 0), ("hold", "fall", 0), ("pulse", "rise", 1), ("pulse", "fall", 0)])
def test_each_sync_race_moves_only_its_observed_stage(kind, edge, old):
    cell = sync()
    for race in constraints.chain_races(cell, "Q"):
        if (race.kind, race.edge, race.old) != (kind, edge, old):
            continue
        stored = stored_after(cell, race.path)
        levels = dict(zip(cell.inputs, race.path[-1]))
        # every race that stores ends with a clock rise, and a setup's data moves to its new level before it
        if race.kind == "setup":
            levels[race.pin] = 1 - levels[race.pin]
        stored = cell.storage.next(dict(levels, CLK=0), dict(levels, CLK=1), stored)
        stage = 0 if race.observed == "xdut.mid" else 1
        expected = [race.old, race.old] if stage == 0 else [race.new, race.old]
        expected[stage] = race.new
        assert list(stored) == expected, race.name


def test_sync_setup_deck_reads_mid():
    cell = sync()
    race = next(race for race in constraints.chain_races(cell, "Q") if race.kind == "setup")
    text = constraints.constraint_deck(cell, corners.corner("tt_025C_1v80"), Path("x.spice"), [Table("setup_d_rise_mid", race, [0.01], [0.01])],
                                       0.00025, (["xdut.mid", "q"], ["xdut.mid", "q"]))
    searched = text.split('echo "state setup_d_rise_mid', 1)[1]
    assert "let last = v(xdut.mid)[length(time) - 1]" in searched and "v(q)" not in searched.lower()


def test_chain_races_need_a_net_for_every_stage_but_the_last(monkeypatch):
    cell = sync()
    monkeypatch.setattr(cell, "storage", cells.Chain(clocked_on="CLK", next_state="D", nets=()))
    with pytest.raises(ValueError, match="cimeta_sync2_1: 0 nets for the 1 stages before the last"):
        constraints.chain_races(cell, "Q")
