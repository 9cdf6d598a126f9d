import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cimeta import compare

ROOT = Path(__file__).resolve().parents[1]
BASE = ROOT / "tests" / "cases" / "compare" / "base.lib"


def edited(tmp_path, *replacements, name="new.lib"):
    """base.lib with each (old text, new text) replaced; every old text appears once."""
    text = BASE.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def run(capsys, *paths):
    status = compare.main([str(path) for path in paths])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def line_of(out, kind):
    found = [line for line in out.splitlines() if line.startswith(f"  {kind} ")]
    assert len(found) == 1, out
    return found[0]


def verdict_of(line):
    """(within or PAST, the change) of a kind's line."""
    verdict, _share, change = line[len("  ") + 13:].split(None, 2)     # past the kind's column
    return verdict, change


# BOUNDS
# (kind, where, old text, just inside, just past)
BOUNDS = [
    ("delay", "t_inv pin Y from A combinational cell_rise at (0.01, 0.01)",        # 0.5%, 2.0085 ps
     "0.4017", "0.4037", "0.40371"),
    ("delay", "t_inv pin Y from A combinational cell_rise at (0.01, 0.001)",       # 0.5 ps over 0.251 ps
     "0.0502", "0.05069", "0.05071"),
    ("slew", "t_inv pin Y from A combinational rise_transition at (0.01, 0.01)",   # 0.5%, 1.0595 ps
     "0.2119", "0.21295", "0.21297"),
    ("slew", "t_inv pin Y from A combinational rise_transition at (0.01, 0.001)",  # 0.5 ps, falling
     "0.0315", "0.03101", "0.03099"),
    ("capacitance", "t_inv pin A capacitance", "0.00213", "0.0021406", "0.0021407"),
    ("energy", "t_inv pin Y from A internal_power rise_power at (0.01, 0.01)", "0.0121", "0.0121604", "0.0121606"),
    ("energy", "t_inv pin Y from A internal_power fall_power at (0.01, 0.001)", "-0.0043", "-0.0043214", "-0.0043216"),
    ("leakage", "t_inv leakage_power when A", "4.125", "4.1456", "4.1457"),
    ("leakage", "t_inv cell_leakage_power", "3.25", "3.2338", "3.2337"),
    ("constraint", "t_latch pin D from GATE setup_falling rise_constraint at (0.01, 0.01)",   # 4 ps
     "0.1023", "0.1062", "0.1064"),
    ("constraint", "t_latch pin D from GATE setup_falling rise_constraint at (0.01, 1)",      # 2% of 1 / 0.6 ns
     "0.2017", "0.2349", "0.2351"),
    ("constraint", "t_latch pin D from GATE setup_falling rise_constraint at (1, 0.01)",
     "0.0511", "0.0179", "0.0177"),
    ("pulse width", "t_latch pin GATE from GATE min_pulse_width rise_constraint at (0.01)", "0.0941", "0.098", "0.0982"),
    ("pulse width", "t_latch pin GATE from GATE min_pulse_width rise_constraint at (1)",        # 4 ps at every ramp
     "0.8606", "0.8645", "0.8647"),
]


@pytest.mark.parametrize("kind, where, old, inside, past", BOUNDS)
def test_value_just_inside_its_bound_passes(tmp_path, capsys, kind, where, old, inside, past):
    status, out, err = run(capsys, BASE, edited(tmp_path, (old, inside)))
    assert status == 0, out + err
    assert verdict_of(line_of(out, kind))[0] == "within"
    assert f"{where}: {float(old):g} to {float(inside):g}" in line_of(out, kind)
    assert "past" not in out


@pytest.mark.parametrize("kind, where, old, inside, past", BOUNDS)
def test_value_just_past_its_bound_fails(tmp_path, capsys, kind, where, old, inside, past):
    status, out, err = run(capsys, BASE, edited(tmp_path, (old, past)))
    assert status == 1, out + err
    verdict, change = verdict_of(line_of(out, kind))
    assert verdict == "PAST"
    assert [line for line in out.splitlines() if "  past " in line] == [f"  past {kind}: {change}"]
    assert f"{where}: {float(old):g} to {float(past):g}" in out


def test_every_value_past_its_bound_is_listed(tmp_path, capsys):
    status, out, _ = run(capsys, BASE, edited(tmp_path, ("0.0502", "0.0512"), ("0.8053", "0.7953"), ("0.625", "0.75")))
    assert status == 1
    past = [line.split(":")[0] for line in out.splitlines() if line.startswith("  past ")]
    assert past == ["  past delay", "  past delay", "  past leakage"]


# LARGEST CHANGE
@pytest.mark.parametrize("replacements, worst", [
    # the later table moves more for its bound, then the earlier one
    ((("0.4017", "0.4027"), ("0.3129", "0.3116")), "cell_fall at (0.01, 0.01): 0.3129 to 0.3116"),
    ((("0.4017", "0.4033"), ("0.3129", "0.3122")), "cell_rise at (0.01, 0.01): 0.4017 to 0.4033"),
    # +1.6 ps of a 2 ps bound outweighs -2 ps of a 3 ps bound
    ((("0.4017", "0.4033"), ("0.6047", "0.6027")), "cell_rise at (0.01, 0.01): 0.4017 to 0.4033"),
    ((("0.6047", "0.6027"), ("0.4017", "0.4033")), "cell_rise at (0.01, 0.01): 0.4017 to 0.4033"),
])
def test_largest_change_for_its_bound_is_reported(tmp_path, capsys, replacements, worst):
    status, out, _ = run(capsys, BASE, edited(tmp_path, *replacements))
    assert status == 0
    assert worst in line_of(out, "delay")


@pytest.mark.parametrize("first, second, worst", [("0.1059", "0.0757", "0.1023 to 0.1059"),
                                                  ("0.1043", "0.077", "0.0732 to 0.077")])
def test_largest_constraint_change_in_either_order(tmp_path, capsys, first, second, worst):
    status, out, _ = run(capsys, BASE, edited(tmp_path, ("0.1023", first), ("0.0732", second)))
    assert status == 0
    assert worst in line_of(out, "constraint")


# FILES THAT CANNOT BE COMPARED
def without(text, start, end):
    """text without the lines from the one holding start to the next one holding end."""
    lines = text.splitlines(keepends=True)
    first = next(number for number, line in enumerate(lines) if start in line)
    last = next(number for number in range(first, len(lines)) if end in lines[number])
    return "".join(lines[:first] + lines[last + 1:])


@pytest.mark.parametrize("order", ["new", "old"])
def test_missing_table_is_an_error(tmp_path, capsys, order):
    shorter = tmp_path / "shorter.lib"
    shorter.write_text(without(BASE.read_text(), "fall_transition (", "}"))
    paths = (BASE, shorter) if order == "new" else (shorter, BASE)
    status, out, err = run(capsys, *paths)
    assert status == 2 and not out
    assert f"t_inv pin Y from A combinational fall_transition is in {BASE} but not in {shorter}" in err
    assert len(err.splitlines()) == 2


def test_missing_cell_is_an_error(tmp_path, capsys):
    shorter = tmp_path / "shorter.lib"
    text = BASE.read_text()
    shorter.write_text(text[:text.index("  cell (t_latch)")] + "}\n")
    status, _, err = run(capsys, BASE, shorter)
    assert status == 2
    assert err.splitlines()[1:] == [f"t_latch is in {BASE} but not in {shorter}"]


def test_changed_index_is_an_error(tmp_path, capsys):
    moved = tmp_path / "moved.lib"
    text = BASE.read_text()
    place = text.index('rise_transition (')
    moved.write_text(text[:place] + text[place:].replace('index_2 ("0.001, 0.01")', 'index_2 ("0.001, 0.02")', 1))
    status, _, err = run(capsys, BASE, moved)
    assert status == 2
    assert "t_inv pin Y from A combinational rise_transition: index_2 is [0.001, 0.01]" in err
    assert "[0.001, 0.02]" in err


@pytest.mark.parametrize("garble", ["truncated", "not liberty", "empty", "missing"])
def test_garbled_file_is_an_error(tmp_path, capsys, garble):
    bad = tmp_path / "bad.lib"
    text = BASE.read_text()
    contents = {"truncated": text[:len(text) // 2], "not liberty": "hello world\n", "empty": ""}
    if garble != "missing":
        bad.write_text(contents[garble])
    status, out, err = run(capsys, BASE, bad)
    assert status == 2 and not out
    assert f"cannot read {bad}" in err


@pytest.mark.parametrize("replacement, message", [
    (('time_unit : "1ns"', 'time_unit : "1ps"'), "time_unit is 1ps, where the comparison reads 1ns"),
    (('capacitive_load_unit (1, pf)', 'capacitive_load_unit (1, ff)'), "capacitive_load_unit is 1,ff"),
    (('  leakage_power_unit : "1nW" ;\n', ''), "0 leakage_power_unit attributes"),
    (('function : "!A"', 'function : "A"'), "t_inv Y function is !A"),
    (('timing_sense : negative_unate', 'timing_sense : positive_unate'), "timing_sense is negative_unate"),
    (('enable : "GATE"', 'enable : "D"'), "t_latch storage is [Storage(kind='latch'"),
    (('default_operating_conditions : tt_025C_1v80', 'default_operating_conditions : nokit_025C_1v80'),
     "is at tt_025C_1v80 and"),
])
def test_changed_units_or_attributes_are_errors(tmp_path, capsys, replacement, message):
    status, _, err = run(capsys, BASE, edited(tmp_path, replacement))
    assert status == 2
    assert message in err


def test_library_without_values_is_an_error(tmp_path, capsys):
    empty = tmp_path / "empty.lib"
    text = BASE.read_text()
    empty.write_text(text[:text.index("  cell (t_inv)")] + "}\n")
    status, _, err = run(capsys, empty, empty)
    assert status == 2
    assert f"no values to compare in {empty} and {empty}" in err


def test_table_that_appears_twice_is_an_error(tmp_path, capsys):
    twice = edited(tmp_path, ('    leakage_power () {\n      when : "A" ;',
                              '    leakage_power () {\n      when : "A" ;\n      value : 4.125 ;\n    }\n'
                              '    leakage_power () {\n      when : "A" ;'))
    status, _, err = run(capsys, BASE, twice)
    assert status == 2
    assert "t_inv leakage_power when A appears twice" in err


# CORNERS AND FOLDERS
def test_several_pairs_give_the_worst_status(tmp_path, capsys):
    inside = edited(tmp_path, ("0.4017", "0.4037"), name="inside.lib")
    past = edited(tmp_path, ("0.4017", "0.40371"), name="past.lib")
    status, out, _ = run(capsys, BASE, inside, BASE, past)
    assert status == 1
    assert [line.split(":")[0] for line in out.splitlines() if not line.startswith(" ")] == \
        [f"{inside} against {BASE}", f"{past} against {BASE}"]
    status, _, err = run(capsys, BASE, past, BASE, tmp_path / "missing.lib")
    assert status == 2 and "missing.lib" in err


def test_folders_are_compared_file_by_file(tmp_path, capsys):
    old, new = tmp_path / "old", tmp_path / "new"
    old.mkdir()
    new.mkdir()
    shutil.copy(BASE, old / "t_tt.lib")
    shutil.copy(edited(tmp_path, ("0.0502", "0.0512")), new / "t_tt.lib")
    status, out, _ = run(capsys, old, new)
    assert status == 1 and "past delay" in out

    shutil.copy(BASE, new / "t_ss.lib")
    status, out, err = run(capsys, old, new)
    assert status == 2 and not out
    assert "t_ss.lib in only one of them" in err

    status, _, err = run(capsys, old, BASE)
    assert status == 2 and "a folder can only be compared with a folder" in err

    (tmp_path / "none").mkdir()
    status, _, err = run(capsys, tmp_path / "none", tmp_path / "none")
    assert status == 2 and "no Liberty files" in err


def test_files_must_come_in_pairs(capsys):
    with pytest.raises(SystemExit) as exit:
        compare.main([str(BASE)])
    assert exit.value.code == 2


def test_committed_liberty_against_itself_is_unchanged():
    result = subprocess.run([sys.executable, "-m", "cimeta.compare", "lib", "lib"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    reports = [line for line in result.stdout.splitlines() if not line.startswith(" ")]
    assert [line.split(":")[0] for line in reports] == ["lib/cimeta_ss_100C_1v60.lib against lib/cimeta_ss_100C_1v60.lib",
                                                        "lib/cimeta_tt_025C_1v80.lib against lib/cimeta_tt_025C_1v80.lib"]
    kinds = [line for line in result.stdout.splitlines() if line.startswith("  ")]
    assert len(kinds) == 2 * len(compare.KINDS)
    assert all(verdict_of(line)[0] == "within" and " +0 " in line for line in kinds)
