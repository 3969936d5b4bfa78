import math

import numpy as np
import pytest

from oblate_wafer import predict, slicesurface, study, wafer
from oblate_wafer.slicesurface import SurfaceError


@pytest.fixture(scope="module")
def ci():
    return study.load("ci")


@pytest.fixture(scope="module")
def cloud():
    """Die shifts spread mostly along one line, as the across-wafer terms spread them."""
    generator = np.random.Generator(np.random.PCG64(5))
    along = generator.uniform(-1, 1, 60)
    across = generator.uniform(-1, 1, 60)
    return np.column_stack([2.0 + 4.0 * along + 0.3 * across + 0.2 * generator.standard_normal(60),
                            10.0 + 20.0 * along - 4.0 * across + 1.0 * generator.standard_normal(60),
                            5.0 + 30.0 * along + 25.0 * across + 2.0 * generator.standard_normal(60)])


@pytest.fixture(scope="module")
def frame(ci, cloud):
    return slicesurface.frame(ci, cloud)


def boundary_line(coded):
    return 0.3 + 0.2 * coded[1] - 0.1 * coded[2]


def truth(frame, point):
    """Figures in the pieces' own forms, and a boundary in its own form."""
    p1, p2, p3 = frame.coded(point)
    sense = 3.0 + 0.2 * p1 + 0.05 * p2 + 0.01 * p3 + 0.02 * p1 * p1 - 0.01 * p1 * p3
    bitline = 1 / math.sqrt(0.2 - 0.05 * p1 - 0.03 * p2 + 0.004 * p3 + 0.002 * p1 * p2 - 0.003 * p2 * p2)
    output = 0.08 + 0.01 * p1 + 0.005 * p2 - 0.002 * p3
    read = bitline if p1 < boundary_line((p1, p2, p3)) else sense + output
    return {"read_delay": read * 1e-9, "sense_delay": sense * 1e-9,
            "reset_delay": math.exp(0.5 + 0.1 * p1 - 0.05 * p2 * p2 + 0.02 * p3) * 1e-9,
            "read_current": (70.0 - 2.0 * p1 + 0.5 * p2 * p3) * 1e-6}


def run_design(frame):
    points = slicesurface.design(frame)
    results = [truth(frame, point) for point in points]
    for _ in range(slicesurface.ROUNDS):
        added = [point for point in slicesurface.bracket(frame, points, [slicesurface.side_of(values)
                                                                          for values in results])
                 if point not in points]
        points += added
        results += [truth(frame, point) for point in added]
    return points, results


def test_frame_round_trip_and_extent(frame, cloud, ci):
    for point in cloud[:5]:
        assert frame.contains(point)
        assert frame.point(frame.coded(point)) == pytest.approx(tuple(point), abs=1e-3)
    # every point lies at least the study's margin inside along each axis
    assert np.all(np.abs([frame.coded(point) for point in cloud]) < 1)
    assert not frame.contains(cloud.max(axis=0) + np.array(ci.surface["margin"]) * 4)


def test_design_gives_full_rank_for_every_form(frame):
    points = slicesurface.design(frame)
    assert len(points) == 25
    matrix = np.array([[np.prod(frame.coded(point) ** np.array(powers)) for powers in slicesurface.FORM]
                       for point in points])
    assert np.linalg.matrix_rank(matrix) == len(slicesurface.FORM)


def test_the_fit_returns_figures_in_its_own_form_off_the_grid(frame):
    points, results = run_design(frame)
    surface = slicesurface.fit(frame, points, results)
    assert surface.counts["bitline"] + surface.counts["sense"] == len(points)
    # off the grid's levels in every axis and away from the boundary's bracket on both sides
    for coded in [(-0.63, 0.37, 0.41), (0.71, -0.13, -0.77), (0.93, 0.61, 0.23), (-0.88, -0.93, 0.05)]:
        point = frame.point(coded)
        expected = truth(frame, point)
        found = surface.evaluate(point)
        assert found["side"] == ("bitline" if coded[0] < boundary_line(coded) else "sense")
        for figure in slicesurface.FIGURES:
            assert found[figure] == pytest.approx(expected[figure], rel=1e-6)


def test_the_boundary_passes_within_its_bracket(frame):
    points, results = run_design(frame)
    surface = slicesurface.fit(frame, points, results)
    boundary = surface.boundary
    # three rounds halve the grid's interval of 0.5 three times
    assert boundary.half_width == pytest.approx(0.5 / 2 ** slicesurface.ROUNDS / 2, abs=1e-5)
    for a, b, end in boundary.crossings:
        assert abs(a - boundary_line((a, b, end))) <= boundary.half_width
    assert abs(boundary((0, 0.25, 0.5)) - boundary_line((0, 0.25, 0.5))) < 2 * boundary.half_width


def test_a_line_that_changes_regime_twice_is_refused(frame):
    points = slicesurface.design(frame)[:5]
    sides = ["bitline", "sense", "sense", "bitline", "sense"]
    with pytest.raises(SurfaceError, match="changes regime 3 times"):
        slicesurface.fit_boundary(frame, points, sides)


def test_a_bitline_side_above_the_boundary_is_refused(frame):
    points = slicesurface.design(frame)[:5]
    with pytest.raises(SurfaceError, match="above the boundary"):
        slicesurface.fit_boundary(frame, points, ["sense", "sense", "bitline", "bitline", "bitline"])


def test_a_span_with_one_side_has_no_boundary(frame):
    points = slicesurface.design(frame)
    results = []
    for point in points:
        values = truth(frame, point)
        values["read_delay"] = values["sense_delay"] * 0.8
        results.append(values)
    surface = slicesurface.fit(frame, points, results)
    assert surface.boundary is None and surface.output is None
    assert surface.evaluate(points[3])["side"] == "bitline"


def test_a_piece_below_full_rank_is_refused(frame):
    points = slicesurface.design(frame)
    results = [truth(frame, point) for point in points]
    # two decks on the sense-enable side cannot carry its four terms
    sides = sorted(range(len(points)), key=lambda k: -frame.coded(points[k])[0])
    for k in sides[2:]:
        results[k] = dict(results[k], read_delay=results[k]["sense_delay"] * 0.8)
    for k in sides[:2]:
        results[k] = dict(results[k], read_delay=results[k]["sense_delay"] * 1.05)
    with pytest.raises(SurfaceError, match="sense piece \\(2 decks on its side\\).*refused"):
        slicesurface.fit(frame, points, results)


@pytest.mark.parametrize("garble", [{"read_delay": math.nan}, {"sense_delay": 0.0}, {"read_current": -1e-6}])
def test_a_garbled_deck_is_refused(frame, garble):
    points = slicesurface.design(frame)
    results = [truth(frame, point) for point in points]
    results[7] = {**results[7], **garble}
    with pytest.raises(SurfaceError, match="gave no"):
        slicesurface.fit(frame, points, results)


def test_a_deck_missing_a_figure_is_refused(frame):
    points = slicesurface.design(frame)
    results = [truth(frame, point) for point in points]
    del results[4]["reset_delay"]
    with pytest.raises(SurfaceError, match="reset_delay"):
        slicesurface.fit(frame, points, results)


def test_a_die_outside_the_span_is_refused_by_name(ci, frame, cloud):
    points, results = run_design(frame)
    surface = slicesurface.fit(frame, points, results)
    inside = predict.DieShift(wafer.Die(1, (3, 4)), tuple(cloud[0]), 0, (0.0, 0.0, 0.0))
    far = tuple(np.array(cloud[0]) + np.array([30.0, 0.0, 0.0]))
    outside = predict.DieShift(wafer.Die(1, (5, 6)), far, 0, (0.0, 0.0, 0.0))
    means, refused = predict.predicted_means(surface, [inside, outside])
    assert list(means) == ["wafer1/die03_04"]
    assert refused[0][0] == "wafer1/die05_06" and "outside the slice surface's span" in refused[0][1]


def test_check_decks_on_the_grid_levels_are_refused(frame):
    points, results = run_design(frame)
    surface = slicesurface.fit(frame, points, results)
    with pytest.raises(SurfaceError, match="sits on a level"):
        slicesurface.check(surface, [("grid", points[6])], [results[6]])


def test_too_few_dies_for_the_axes_fail(ci, cloud):
    with pytest.raises(SurfaceError, match="three principal axes"):
        slicesurface.frame(ci, cloud[:3])
    with pytest.raises(SurfaceError, match="not finite"):
        slicesurface.frame(ci, np.vstack([cloud[:5], [[math.nan, 0.0, 0.0]]]))


def test_check_dies_take_both_sides_and_one_near_the_boundary(frame, cloud):
    points, results = run_design(frame)
    surface = slicesurface.fit(frame, points, results)
    dies = [predict.DieShift(wafer.Die(1, (k // 10, k % 10)), tuple(point), 0, (0.0, 0.0, 0.0))
            for k, point in enumerate(cloud)]
    means, refused = predict.predicted_means(surface, dies)
    assert not refused
    chosen = predict.check_dies(surface, dies, means)
    sides = {means[item.name]["side"] for item in chosen}
    assert sides == {"bitline", "sense"}
    reads = sorted((means[name]["read_delay"], name) for name in means)
    assert chosen[0].name == reads[0][1] and chosen[1].name == reads[-1][1]
    # the last one is the die nearest the boundary outside its bracket
    margins = [abs(surface.margin(item.shifts)) for item in dies]
    outside = [value for value in margins if value >= predict.band(surface)]
    assert abs(surface.margin(chosen[-1].shifts)) == min(outside)
    inside = predict.within_band(surface, dies, means)
    assert len(inside) == sum(1 for value in margins if value < predict.band(surface))
