import math

import pytest

from oblate_wafer import grid, shipped
from oblate_wafer.grid import Entry, GridError

# a table whose four corners all differ, rows by slew, columns by load
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 40.0]
TABLE = [[1.0, 2.0, 5.0],
         [3.0, 7.0, 11.0],
         [6.0, 13.0, 29.0]]


def by_hand(x, y):
    """The bilinear value in the last interval of both indices (rows 2 to 4, columns 20 to 40)."""
    u, v = (x - 2.0) / 2.0, (y - 20.0) / 20.0
    return (1 - u) * (1 - v) * 7.0 + u * (1 - v) * 13.0 + (1 - u) * v * 11.0 + u * v * 29.0


# interpolation

@pytest.mark.parametrize("row, column", [(0, 0), (0, 2), (2, 0), (2, 2), (1, 1)])
def test_interpolation_on_the_grid_returns_the_entry(row, column):
    assert grid.interpolate(INDEX_1, INDEX_2, TABLE, INDEX_1[row], INDEX_2[column]) == TABLE[row][column]


def test_interpolation_off_the_grid_in_both_axes_in_the_last_interval():
    # x = 3 and y = 30 are halfway in the last interval of each index: (7 + 13 + 11 + 29) / 4
    assert grid.interpolate(INDEX_1, INDEX_2, TABLE, 3.0, 30.0) == pytest.approx(15.0)
    assert grid.interpolate(INDEX_1, INDEX_2, TABLE, 3.5, 25.0) == pytest.approx(by_hand(3.5, 25.0))


def test_interpolation_off_the_grid_in_the_first_interval():
    # u = 0.25, v = 0.5: 0.375 * 1 + 0.125 * 3 + 0.375 * 2 + 0.125 * 7
    assert grid.interpolate(INDEX_1, INDEX_2, TABLE, 1.25, 15.0) == pytest.approx(2.375)


def test_interpolation_keeps_rows_and_columns_apart():
    # along the slew axis at the first load, then along the load axis at the first slew
    assert grid.interpolate(INDEX_1, INDEX_2, TABLE, 3.0, 10.0) == pytest.approx(4.5)
    assert grid.interpolate(INDEX_1, INDEX_2, TABLE, 1.0, 30.0) == pytest.approx(3.5)


@pytest.mark.parametrize("x, y", [(0.99, 20.0), (4.01, 20.0), (2.0, 9.9), (2.0, 40.1)])
def test_interpolation_outside_the_index_fails(x, y):
    with pytest.raises(GridError, match="outside the index"):
        grid.interpolate(INDEX_1, INDEX_2, TABLE, x, y)


@pytest.mark.parametrize("index_1, table, message", [
    ([1.0, 2.0], TABLE, "does not fit indices"),
    (INDEX_1, [row[:2] for row in TABLE], "does not fit indices"),
    ([1.0, 4.0, 2.0], TABLE, "two or more rising values"),
])
def test_garbled_table_or_index_fails(index_1, table, message):
    with pytest.raises(GridError, match=message):
        grid.interpolate(index_1, INDEX_2, table, 2.0, 20.0)


# comparison with the shipped table

def test_entry_error_against_a_hand_value():
    assert Entry("a", 2.2e-9, 0.368e-9).error == pytest.approx(2.2 / 0.368 - 1, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_median_takes_absolute_errors_of_unequal_entries_in_either_order(order):
    entries = [Entry("a", 1.10, 1.0), Entry("b", 0.70, 1.0), Entry("c", 1.20, 1.0)][::order]

    assert grid.median_error(entries) == pytest.approx(0.20)


@pytest.mark.parametrize("order", [1, -1])
def test_misses_list_entries_past_the_limit_worst_first_in_either_order(order):
    entries = [Entry("inside", 1.2499, 1.0), Entry("past", 1.2501, 1.0), Entry("low", 0.7, 1.0),
               Entry("far", 3.0, 1.0)][::order]

    assert [entry.name for entry in grid.misses(entries)] == ["far", "low", "past"]


def test_median_just_inside_and_just_past_the_limit():
    inside = [Entry(str(k), 1.0 + share, 1.0) for k, share in enumerate((0.1, 0.2499, 0.9))]
    past = [Entry(str(k), 1.0 + share, 1.0) for k, share in enumerate((0.1, 0.2501, 0.9))]

    assert grid.median_error(inside) <= grid.SHIPPED_MEDIAN < grid.median_error(past)


def test_median_of_nothing_fails():
    with pytest.raises(GridError, match="no entry"):
        grid.median_error([])


def small_arc(cell_rise=None):
    header = shipped.Header(1e-9, 1e-12, 50.0, 50.0, 50.0, 50.0, 10.0, 10.0, 90.0, 90.0, 1.0, 1.8, 25.0)
    rows = cell_rise or [[0.3, 0.4], [0.35, 0.5]]
    return shipped.ReadArc(header, "dout1", "clk1", [0.001, 0.01], [0.002, 0.02], rows, rows, rows, rows)


def small_grid(read=None):
    read = read or [[0.6e-9, 0.8e-9], [0.7e-9, 1.0e-9]]
    return grid.Grid("tt", [0.001, 0.01], [0.002, 0.02], {"read_delay": read, "reset_delay": read})


def test_compare_names_each_entry_by_its_index():
    entries = grid.compare(small_grid(), small_arc())

    assert [entry.name for entry in entries] == ["cell_rise[0.001, 0.002]", "cell_rise[0.001, 0.02]",
                                                 "cell_rise[0.01, 0.002]", "cell_rise[0.01, 0.02]"]
    assert [entry.error for entry in entries] == pytest.approx([1.0, 1.0, 1.0, 1.0])


def test_compare_of_an_unmeasured_point_fails():
    with pytest.raises(GridError, match="was not measured"):
        grid.compare(small_grid([[0.6e-9, None], [0.7e-9, 1.0e-9]]), small_arc())
    with pytest.raises(GridError, match="was not measured"):
        grid.compare(small_grid([[0.6e-9, math.nan], [0.7e-9, 1.0e-9]]), small_arc())


def test_compare_of_a_zero_shipped_entry_fails():
    with pytest.raises(GridError, match="not a positive time"):
        grid.compare(small_grid(), small_arc([[0.3, 0.0], [0.35, 0.5]]))


def test_compare_on_another_index_fails():
    other = small_grid()
    other.index_2 = [0.002, 0.03]
    with pytest.raises(GridError, match="not run on the shipped table's index"):
        grid.compare(other, small_arc())


# sense in load

@pytest.mark.parametrize("order", [1, -1])
def test_least_load_ratio_takes_the_least_step_of_unequal_rows_in_either_order(order):
    rows = [[1.0, 1.5, 3.0], [2.0, 2.1, 2.5]][::order]
    found = grid.Grid("tt", [1.0, 2.0], [1.0, 2.0, 3.0], {"read_delay": rows})

    assert grid.least_load_ratio(found, "read_delay") == pytest.approx(1.05)


def test_least_load_ratio_below_one_where_an_arc_falls_with_load():
    found = grid.Grid("tt", [1.0], [1.0, 2.0], {"read_delay": [[2.0, 1.9]]})

    assert grid.least_load_ratio(found, "read_delay") == pytest.approx(0.95)


def test_least_load_ratio_of_one_load_fails():
    with pytest.raises(GridError, match="one load"):
        grid.least_load_ratio(grid.Grid("tt", [1.0], [1.0], {"read_delay": [[2.0]]}), "read_delay")


# halfway points and their check

def test_midpoints_lie_halfway_on_each_axis():
    assert grid.midpoints([1.0, 3.0], [10.0, 30.0]) == [(2.0, 10.0), (2.0, 30.0), (1.0, 20.0), (3.0, 20.0)]


@pytest.mark.parametrize("direct, error, passes", [
    (20e-12, 1.99e-12, True), (20e-12, 2.01e-12, False),
    (1e-9, 49.9e-12, True), (1e-9, 50.1e-12, False), (1e-9, -50.1e-12, False)])
def test_check_bound_is_the_larger_of_5_percent_and_2_ps(direct, error, passes):
    item = grid.Check((1.0, 1.0), "read_delay", direct, direct + error)

    assert item.passes is passes


# added index points

def test_grid_index_adds_a_corner_own_points_in_order(monkeypatch):
    monkeypatch.setattr(grid, "ADDED", {"ff": {"index_2": [0.01]}})

    assert grid.grid_index(small_arc(), "ff") == ([0.001, 0.01], [0.002, 0.01, 0.02])
    assert grid.grid_index(small_arc(), "tt") == ([0.001, 0.01], [0.002, 0.02])
    assert grid.grid_index(small_arc(), "ff", added=False) == ([0.001, 0.01], [0.002, 0.02])


def test_compare_takes_the_shipped_points_of_a_grid_with_an_added_load():
    read = [[0.6e-9, 0.65e-9, 0.8e-9], [0.7e-9, 0.75e-9, 1.0e-9]]
    wider = grid.Grid("tt", [0.001, 0.01], [0.002, 0.01, 0.02], {"read_delay": read, "reset_delay": read})

    entries = grid.compare(wider, small_arc())

    assert [entry.measured for entry in entries] == [0.6e-9, 0.8e-9, 0.7e-9, 1.0e-9]


# corner order at the middle point

@pytest.mark.parametrize("middles, ordered", [
    ({"ss": 3.5, "tt": 2.2, "ff": 1.7}, True),
    ({"tt": 2.2, "ff": 1.7, "ss": 3.5}, True),
    ({"ss": 2.2, "tt": 3.5, "ff": 1.7}, False),
    ({"ss": 3.5, "tt": 1.7, "ff": 2.2}, False),
    ({"ss": 3.5, "tt": 3.5, "ff": 1.7}, False),
])
def test_corner_order_of_unequal_and_equal_figures(middles, ordered):
    assert grid.corner_order(middles) is ordered


def test_corner_order_without_a_corner_fails():
    with pytest.raises(GridError, match="no figure at corner ff"):
        grid.corner_order({"ss": 3.5, "tt": 2.2})


@pytest.mark.spice
def test_corners_order_both_arcs_at_the_middle_point(kit_merged):
    # signoff holds a row at one corner at a time, so the order of the corners is checked here
    from oblate_wafer import kit, monitors, readslice
    piece = kit_merged
    header, point = readslice.shipped_point("sky130A")
    middles = {}
    for corner in ("tt", "ss", "ff"):
        context = monitors.Context(kit.header("sky130A", corner, 25, 1.8), "", corner, 1.8, 25)
        # the two-read deck that gives each corner's levels, which tests/test_oneread.py takes from the cache
        middles[corner], _ = readslice.first_read(context, piece, header, point, readslice.corner_timing(corner))

    assert grid.corner_order({corner: values["read_delay"] for corner, values in middles.items()})
    assert grid.corner_order({corner: values["reset_delay"] for corner, values in middles.items()})


# refinement, on a response with a steep ramp between the first two loads

def stepped(x, y):
    return (1.0 + 0.01 * x + 0.6 * min(max(y - 3.0, 0.0), 1.0) + 0.02 * y) * 1e-9


def fake_runs(monkeypatch, response):
    def run_grid(context, piece, header, arc, timing, executor=None, extra=None):
        index_1, index_2 = grid.grid_index(arc, context.corner, extra)
        tables = {figure: [[response(x, y) for y in index_2] for x in index_1] for figure in grid.FIGURES}
        return grid.Grid(context.corner, list(index_1), list(index_2), tables)

    def run_points(context, piece, header, arc, timing, places, executor=None):
        return [{figure: response(x, y) for figure in grid.FIGURES} for x, y in places]

    monkeypatch.setattr(grid, "run_grid", run_grid)
    monkeypatch.setattr(grid, "run_points", run_points)


class Context:
    corner = "tt"


def wide_arc():
    rows = [[0.3, 0.4, 0.5]] * 2
    header = small_arc().header
    return shipped.ReadArc(header, "dout1", "clk1", [1.0, 4.0], [2.0, 8.0, 32.0], rows, rows, rows, rows)


def test_refine_adds_loads_where_the_step_lies_until_the_interpolation_holds(monkeypatch):
    fake_runs(monkeypatch, stepped)

    found, checks, extra = grid.refine(Context(), None, None, wide_arc(), None, rounds=8)

    assert all(item.passes for item in checks)
    assert extra["index_1"] == []
    assert extra["index_2"][0] == 5.0 and all(2.0 < load < 8.0 for load in extra["index_2"])
    assert found.index_2 == sorted([2.0, 8.0, 32.0] + extra["index_2"])


def test_refine_stops_after_its_rounds_with_the_misses_left(monkeypatch):
    fake_runs(monkeypatch, stepped)

    found, checks, extra = grid.refine(Context(), None, None, wide_arc(), None, rounds=1)

    assert extra == {"index_1": [], "index_2": []} and found.index_2 == [2.0, 8.0, 32.0]
    assert {item.place for item in checks if not item.passes} == {(1.0, 5.0), (4.0, 5.0)}


def test_refine_of_a_smooth_response_adds_nothing(monkeypatch):
    fake_runs(monkeypatch, lambda x, y: (1.0 + 0.01 * x + 0.02 * y) * 1e-9)

    found, checks, extra = grid.refine(Context(), None, None, wide_arc(), None, rounds=3)

    assert extra == {"index_1": [], "index_2": []} and all(item.passes for item in checks)
    assert (found.index_1, found.index_2) == ([1.0, 4.0], [2.0, 8.0, 32.0])


def test_refine_of_no_round_fails():
    with pytest.raises(GridError, match="at least one round"):
        grid.refine(Context(), None, None, wide_arc(), None, rounds=0)
