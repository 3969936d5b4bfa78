import math
import statistics
from dataclasses import dataclass

from . import readslice, shipped

# figures of one grid point, as the slice deck prints them
FIGURES = ("read_delay", "read_slew", "reset_delay", "reset_slew", "sense_delay")
# the specification's bound on the median error of a plain netlist against the kit's tables
SHIPPED_MEDIAN = 0.25
# the bound between neighbours of the grid, as for points that a fit never saw
NEIGHBOUR_SHARE, NEIGHBOUR_FLOOR_S = 0.05, 2e-12


class GridError(ValueError):
    pass


@dataclass
class Grid:
    """Slice figures over the shipped read arc's index: rows by clock slew, columns by output load."""
    corner: str
    index_1: list
    index_2: list
    tables: dict


# index points added to the shipped grid at a corner, where a direct run halfway between neighbours missed
# the interpolation by more than 5% or 2 ps (oblate-wafer grid --corner C --check, doc/slice.rst)
ADDED = {"ss": {"index_2": [0.003014375, 0.0036603125, 0.00430625]}, "ff": {"index_2": [0.017225]}}


def grid_index(arc, corner, extra=None, added=True):
    """The shipped index of each axis with the points added at the corner (unless added is false) and any extra
    ones, in the shipped table's units."""
    added = ADDED.get(corner, {}) if added else {}
    extra = extra or {}
    return tuple(sorted(set(getattr(arc, axis)) | set(added.get(axis, ())) | set(extra.get(axis, ())))
                 for axis in ("index_1", "index_2"))


def run_grid(context, piece, header, arc, timing, executor=None, extra=None, added=True):
    """The nominal slice at every index point, both arcs and the previous read in each deck."""
    index_1, index_2 = grid_index(arc, context.corner, extra, added)
    places = [(x, y) for x in index_1 for y in index_2]
    results = iter(run_points(context, piece, header, arc, timing, places, executor))
    tables = {figure: [[None] * len(index_2) for _ in index_1] for figure in FIGURES}
    for row in range(len(index_1)):
        for column in range(len(index_2)):
            values = next(results)
            for figure in FIGURES:
                tables[figure][row][column] = values[figure]
    return Grid(context.corner, list(index_1), list(index_2), tables)


def _bracket(index, value):
    if len(index) < 2 or any(not b > a for a, b in zip(index, index[1:])):
        raise GridError(f"an index needs two or more rising values, not {index}")
    if not index[0] <= value <= index[-1]:
        raise GridError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    for k in range(len(index) - 1):
        if value <= index[k + 1]:
            return k
    return len(index) - 2


def interpolate(index_1, index_2, table, x, y):
    """Bilinear interpolation inside a table of rows over index_1 and columns over index_2, as an STA tool reads it."""
    if len(table) != len(index_1) or any(len(row) != len(index_2) for row in table):
        raise GridError(f"a table of {len(table)} rows does not fit indices of {len(index_1)} by {len(index_2)}")
    i, j = _bracket(index_1, x), _bracket(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def bound(value_s):
    """The larger of 5% and 2 ps."""
    return max(NEIGHBOUR_SHARE * abs(value_s), NEIGHBOUR_FLOOR_S)


@dataclass(frozen=True)
class Entry:
    name: str
    measured: float
    shipped: float

    @property
    def error(self):
        return self.measured / self.shipped - 1.0


def compare(grid, arc, table="cell_rise", figure="read_delay"):
    """Each entry of a shipped table against the grid's figure at the same index point, named by its indices."""
    if not (set(arc.index_1) <= set(grid.index_1) and set(arc.index_2) <= set(grid.index_2)):
        raise GridError("the grid was not run on the shipped table's index")
    time = arc.header.time_unit_s
    entries = []
    for row, slew in enumerate(arc.index_1):
        for column, load in enumerate(arc.index_2):
            reference = getattr(arc, table)[row][column] * time
            if not reference > 0:
                raise GridError(f"{table}[{slew:g}, {load:g}] is {reference:g}, not a positive time")
            measured = grid.tables[figure][grid.index_1.index(slew)][grid.index_2.index(load)]
            if measured is None or not math.isfinite(measured):
                raise GridError(f"{figure} at {slew:g}, {load:g} was not measured")
            entries.append(Entry(f"{table}[{slew:g}, {load:g}]", measured, reference))
    return entries


def median_error(entries):
    """The median of the entries' absolute errors."""
    if not entries:
        raise GridError("no entry to take a median of")
    return statistics.median(abs(entry.error) for entry in entries)


def misses(entries, limit=SHIPPED_MEDIAN):
    """Entries whose error passes the limit in either sense, worst first."""
    return sorted((entry for entry in entries if abs(entry.error) > limit), key=lambda entry: -abs(entry.error))


def midpoints(index_1, index_2):
    """Points halfway between neighbours of each index, at every value of the other index."""
    found = []
    for i in range(len(index_1) - 1):
        for y in index_2:
            found.append(((index_1[i] + index_1[i + 1]) / 2, y))
    for x in index_1:
        for j in range(len(index_2) - 1):
            found.append((x, (index_2[j] + index_2[j + 1]) / 2))
    return found


def one_read_timing(context, piece, header, arc, executor=None):
    """The corner's clock with the levels that the two-read deck at the middle point leaves, so that the grid's
    decks and the slice bench's share their two-read deck."""
    middle = shipped.middle_point(arc)
    point = readslice.Point(middle.slew_s, middle.load_f)
    _, timing = readslice.first_read(context, piece, header, point, readslice.corner_timing(context.corner), executor)
    return timing


def run_points(context, piece, header, arc, timing, places, executor=None):
    """The nominal slice at points given in the shipped table's units, each deck checked for its sense enable."""
    from . import spice
    time, capacitance = arc.header.time_unit_s, arc.header.capacitance_unit_f
    offsets = readslice.uniform_offsets(piece, 0.0, 0.0)
    decks = []
    for k, (x, y) in enumerate(places):
        point = readslice.Point(x * time, y * capacitance)
        # the nominal die's title, so the middle point's deck is the slice bench's nominal deck
        decks.append(readslice.slice_deck(piece, context, 0.0, offsets, point, header, timing,
                                          label=readslice.deck_label("nominal", readslice.SHIFTS["nominal"], point),
                                          name=f"grid_{context.corner}_{k}", global_models=True))
    results = spice.run_all([(deck.text, deck.name, deck.expected) for deck in decks], executor)
    for deck, values in zip(decks, results):
        readslice.check_sense(deck.name, values, timing)
    return results


@dataclass(frozen=True)
class Check:
    place: tuple
    figure: str
    direct: float
    interpolated: float

    @property
    def error(self):
        return self.interpolated - self.direct

    @property
    def passes(self):
        return abs(self.error) <= bound(self.direct)


def check(grid, places, results, figures=FIGURES[:4]):
    """The grid's interpolation at each place against a direct run there."""
    return [Check(place, figure, values[figure],
                  interpolate(grid.index_1, grid.index_2, grid.tables[figure], *place))
            for place, values in zip(places, results) for figure in figures]


def least_load_ratio(grid, figure):
    """The least ratio of a figure at the next greater load to its value at the load below, over every clock slew."""
    table = grid.tables[figure]
    ratios = [row[j + 1] / row[j] for row in table for j in range(len(row) - 1)]
    if not ratios:
        raise GridError("a grid of one load has no step in load")
    return min(ratios)


def grid_figures(grid):
    """Every grid entry in ns, named by its index point, and the sense of both arcs in load."""
    result = {}
    for figure in FIGURES:
        for row, slew in enumerate(grid.index_1):
            for column, load in enumerate(grid.index_2):
                result[f"{figure}_ns_{row}_{column}"] = grid.tables[figure][row][column] * 1e9
    result["read_load_ratio_least"] = least_load_ratio(grid, "read_delay")
    result["reset_load_ratio_least"] = least_load_ratio(grid, "reset_delay")
    return result


def grid_bench(context, netlist_path, kit_name="sky130A"):
    """The nominal slice over the shipped read arc's index at the bench's corner. The points added at ss and ff
    serve interpolation between points, which no view of those corners needs yet, so the bench runs without them."""
    piece, _ = readslice.load_slice(netlist_path)
    header, arc = shipped.read(shipped.liberty_path(kit_name, readslice.MACRO))
    grid = run_grid(context, piece, header, arc, one_read_timing(context, piece, header, arc), added=False)
    return grid_figures(grid)


def table_text(grid, figure, scale=1e9, unit="ns"):
    lines = [f"{figure} ({unit}), rows by clock slew, columns by load"]
    lines.append("  slew \\ load " + "".join(f"{load:>11g}" for load in grid.index_2))
    for row, slew in enumerate(grid.index_1):
        lines.append(f"  {slew:>12g}" + "".join(f"{grid.tables[figure][row][column] * scale:>11.5f}"
                                                for column in range(len(grid.index_2))))
    return "\n".join(lines)


def shipped_report(grid, arc):
    """The nominal read arc against the shipped table, entry by entry, with its median and misses by name."""
    lines = []
    for table, figure in (("cell_rise", "read_delay"), ("rise_transition", "read_slew")):
        entries = compare(grid, arc, table, figure)
        lines.append(f"{figure} against the shipped {table}: median absolute error {median_error(entries):.1%}")
        for entry in entries:
            mark = "miss" if abs(entry.error) > SHIPPED_MEDIAN else "    "
            lines.append(f"  {mark} {entry.name:24s} slice {entry.measured * 1e9:9.5f} ns, shipped "
                         f"{entry.shipped * 1e9:9.5f} ns, {entry.error:+.1%}")
    lines.append("falling-edge cell_fall and fall_transition: no output edge follows the falling clock on a read "
                 "of 0, so every entry is a miss; the reset arc (clk1 rising to dout1 falling) beside them")
    for table in ("cell_fall", "fall_transition"):
        for row, slew in enumerate(arc.index_1):
            for column, load in enumerate(arc.index_2):
                figure = "reset_delay" if table == "cell_fall" else "reset_slew"
                value = grid.tables[figure][grid.index_1.index(slew)][grid.index_2.index(load)]
                lines.append(f"  miss {table}[{slew:g}, {load:g}] shipped {getattr(arc, table)[row][column]:g} ns, "
                             f"no simulated edge; {figure} {value * 1e9:.5f} ns")
    return "\n".join(lines)


def corner_order(middles, order=("ss", "tt", "ff")):
    """Whether a figure at the middle point falls from corner to corner in the given order, slowest first."""
    missing = [corner for corner in order if corner not in middles]
    if missing:
        raise GridError(f"no figure at corner {', '.join(missing)}")
    values = [middles[corner] for corner in order]
    return all(a > b for a, b in zip(values, values[1:]))


def refine(context, piece, header, arc, timing, rounds, executor=None):
    """The grid with points added halfway between neighbours wherever a direct run there misses the
    interpolation, checked again after each addition, for at most rounds rounds. Returns the last grid, its
    checks (misses left where the rounds ran out) and the points added to it."""
    if rounds < 1:
        raise GridError("refinement needs at least one round")
    extra = {"index_1": set(), "index_2": set()}
    for count in range(1, rounds + 1):
        found = run_grid(context, piece, header, arc, timing, executor, extra)
        places = midpoints(found.index_1, found.index_2)
        checks = check(found, places, run_points(context, piece, header, arc, timing, places, executor))
        missed = [item for item in checks if not item.passes]
        if not missed or count == rounds:
            break
        for item in missed:
            x, y = item.place
            if x in found.index_1:
                extra["index_2"].add(y)
            else:
                extra["index_1"].add(x)
    return found, checks, {axis: sorted(values) for axis, values in extra.items()}
