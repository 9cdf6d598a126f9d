from pathlib import Path

import pytest

from cimeta import liberty
from cimeta.characterize import constraints

BUILD = Path(__file__).resolve().parents[1] / "build"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
# The synchroniser's first stage is the flop's layout, driving the second stage's input (net mid) where the
# flop drives Q. Each figure may differ from the flop's by SHARE of the flop's figure, or by the widest bracket
# that the bisection leaves at that point, whichever is more. A factor of 2, or a rise table in place of a fall
# one, must lie outside that somewhere in the tables, and the test checks that too.
SHARE = 0.25


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make characterize before this test")
    return path


def constraint_tables(library, cell_name):
    """{(setup or hold, rise or fall): Table} of the D pin against CLK rising."""
    cell = next((cell for cell in library.cells if cell.name == cell_name), None)
    if cell is None:
        pytest.fail(f"{library.name} has no cell {cell_name}")
    pin = next((pin for pin in cell.pins if pin.name == "D"), None)
    found = {}
    for arc in pin.timing if pin else []:
        for kind in ("setup", "hold"):
            if arc.timing_type == f"{kind}_rising" and arc.related_pin == "CLK":
                for edge in ("rise", "fall"):
                    table = getattr(arc, f"{edge}_constraint")
                    if table is not None:
                        found[kind, edge] = table
    missing = [key for key in [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")] if key not in found]
    if missing:
        pytest.fail(f"{cell_name}: no {', '.join(f'{kind} {edge}' for kind, edge in missing)} table of D against CLK rising")
    return found


def allowed(table, row, column):
    """The difference (ns) that a point may show: SHARE of the figure, or the widest bracket the search may leave."""
    widest = max(constraints.RESOLUTION, constraints.RESOLUTION_SHARE * constraints.ramp(max(table.index_1[row], table.index_2[column])))
    return max(SHARE * abs(table.values[row][column]), widest * 1e9)


def misses(flop, sync):
    """(row, column, flop ns, sync ns) for every point where the figures lie further apart than allowed."""
    if (flop.index_1, flop.index_2) != (sync.index_1, sync.index_2):
        return [("index", None, flop.index_1 + flop.index_2, sync.index_1 + sync.index_2)]
    return [(row, column, flop.values[row][column], sync.values[row][column])
            for row in range(len(flop.index_1)) for column in range(len(flop.index_2))
            if abs(sync.values[row][column] - flop.values[row][column]) > allowed(flop, row, column)]


def scaled(table, factor):
    return liberty.Table(table.index_1, table.index_2, [[value * factor for value in row] for row in table.values])


def test_unequal_points_in_either_order_are_missed_just_past_the_tolerance():
    flop = liberty.Table([0.01], [0.01], [[0.1]])
    inside, outside = 0.1 * (1 + SHARE) - 1e-9, 0.1 * (1 + SHARE) + 1e-9
    assert misses(flop, liberty.Table([0.01], [0.01], [[inside]])) == []
    assert misses(flop, liberty.Table([0.01], [0.01], [[outside]])) == [(0, 0, 0.1, outside)]
    assert misses(liberty.Table([0.01], [0.01], [[0.1 * (1 - SHARE) - 1e-9]]), flop) != []


def test_a_small_figure_may_differ_by_the_bracket():
    flop = liberty.Table([0.01], [0.01], [[0.001]])
    assert misses(flop, liberty.Table([0.01], [0.01], [[0.001 + constraints.RESOLUTION * 1e9 - 1e-9]])) == []
    assert misses(flop, liberty.Table([0.01], [0.01], [[0.001 + constraints.RESOLUTION * 1e9 + 1e-9]])) != []


def test_tables_on_other_indices_are_missed():
    assert misses(liberty.Table([0.01], [0.01], [[0.1]]), liberty.Table([0.02], [0.01], [[0.1]])) != []


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing: run make characterize"):
        built(tmp_path / "cimeta_tt_025C_1v80.lib")


@pytest.mark.parametrize("corner", CORNERS)
def test_sync_setup_and_hold_on_mid_match_the_flop(corner):
    library = liberty.read(built(BUILD / "lib" / f"cimeta_{corner}.lib"))
    flop, sync = constraint_tables(library, "cimeta_dff_1"), constraint_tables(library, "cimeta_sync2_1")
    report = []
    for key in flop:
        report += [f"{key[0]} {key[1]} {miss}" for miss in misses(flop[key], sync[key])]
    assert not report, "\n".join(report)

    # the tolerance would see the synchroniser's tables doubled, or its rise and fall tables swapped
    for kind in ("setup", "hold"):
        assert any(misses(flop[kind, edge], scaled(sync[kind, edge], 2)) for edge in ("rise", "fall")), kind
        assert any(misses(flop[kind, edge], sync[kind, other]) for edge, other in (("rise", "fall"), ("fall", "rise"))), kind
