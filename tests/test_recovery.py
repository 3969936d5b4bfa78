import math
from pathlib import Path

import numpy as np
import pytest

from oblate_wafer import extract, recovery, study, wafer
from oblate_wafer.extract import ExtractError
from oblate_wafer.study import PARAMETERS

SPAN = extract.Box((-3.5, -22.0, -56.0), (10.5, 52.0, 84.0))
KNOT = 0.0
# measured at tt on the ci study's monitor (oblate-wafer odds ci): per nm, per mV
JACOBIAN = np.array([[-0.0031037, -0.00060315, -0.00076642],
                     [-0.075116, -0.024508, 0.0],
                     [-0.20205, 0.0, -0.019237]])


@pytest.fixture(scope="module")
def ci():
    return study.load("ci")


@pytest.fixture(scope="module")
def cases_folder():
    return Path(__file__).resolve().parent / "cases"


def kinked(point):
    """Figures with the ci monitor's linear response, a kink in frequency at dl = 0 and curvature
    of the degree that each figure's surface carries."""
    dl, n, p = point
    slope = JACOBIAN[0, 0] * (1.08 if dl < 0 else 1.0)
    freq = (slope * dl + JACOBIAN[0, 1] * n + JACOBIAN[0, 2] * p + 1e-8 * n * p - 2e-5 * dl * dl
            + 3e-8 * p ** 3 + 1e-7 * dl * n * p)
    leak_n = JACOBIAN[1, 0] * dl + JACOBIAN[1, 1] * n + 1e-5 * n * n - 2e-6 * dl * n ** 2 + 1e-9 * n ** 4
    leak_p = JACOBIAN[2, 0] * dl + JACOBIAN[2, 2] * p - 2e-5 * p * p + 1e-4 * dl ** 3 * 0.1 + 3e-10 * dl * p ** 3
    return np.array([freq, leak_n, leak_p])


@pytest.fixture(scope="module")
def surface():
    points = extract.surface_design(SPAN, KNOT)
    return extract.fit_surface(points, [kinked(point) for point in points], SPAN, KNOT)


def test_exponents_count_every_monomial():
    assert len(extract.exponents(3, 3)) == 20
    assert len(extract.exponents(2, 4)) == 15
    assert extract.exponents(2, 1) == [(0, 0), (1, 0), (0, 1)]


def test_exponents_are_a_fresh_list_each_call():
    extract.exponents(2, 1).append((9, 9))

    assert extract.exponents(2, 1) == [(0, 0), (1, 0), (0, 1)]


def test_design_shares_the_knot_face_and_stays_in_the_span():
    points = extract.surface_design(SPAN, KNOT)

    assert len(points) == 58
    assert len(set(points)) == len(points)
    assert all(SPAN.contains(point) for point in points)
    assert sum(1 for point in points if point[0] == KNOT) == 5


@pytest.mark.parametrize("pair", [(0, 1), (0, 2), (1, 2)])
def test_each_piece_sees_every_pair_of_levels(pair):
    for box in extract.piece_boxes(SPAN, KNOT):
        grid = [np.linspace(lo, hi, 5) for lo, hi in zip(box.low, box.high)]
        seen = {(point[pair[0]], point[pair[1]]) for point in extract.surface_design(SPAN, KNOT)
                if box.contains(point)}
        wanted = {(round(float(a), 9), round(float(b), 9)) for a in grid[pair[0]] for b in grid[pair[1]]}
        assert wanted <= seen


@pytest.mark.parametrize("point", [
    (-0.37, 3.1, -7.7),         # off every level in all three shifts, left piece
    (9.9, 47.3, 79.1),          # the last interval of every shift, right piece
    (-3.2, -20.5, 82.6),        # the first interval of dl, the last of dvthp
    (0.01, 51.0, -55.0),        # just right of the knot
    (-0.01, 51.0, -55.0),       # just left of the knot
])
def test_surface_reproduces_figures_off_the_design(surface, point):
    assert surface.evaluate(point) == pytest.approx(kinked(point), abs=1e-10)


def test_surface_jacobian_against_differences(surface):
    point = np.array([2.3, 11.0, -17.0])
    steps = np.array([1e-4, 1e-3, 1e-3])
    for column in range(3):
        offset = np.eye(3)[column] * steps[column]
        difference = (surface.evaluate(point + offset) - surface.evaluate(point - offset)) / (2 * steps[column])
        assert surface.jacobian(point)[:, column] == pytest.approx(difference, rel=1e-6, abs=1e-12)


def test_surface_refuses_shifts_outside_its_span(surface):
    with pytest.raises(ExtractError, match="outside the surface's span"):
        surface.evaluate((10.6, 0.0, 0.0))
    surface.evaluate((10.5, 0.0, 0.0))


@pytest.mark.parametrize("count, allowed", [(19, False), (20, True)])
def test_fit_one_point_short_of_the_rank_is_refused(count, allowed):
    # random points in general position: the left piece's cubic in three shifts has 20 terms
    generator = np.random.Generator(np.random.PCG64(31))
    left = generator.uniform([-3.5, -22.0, -56.0], [-0.1, 52.0, 84.0], (count, 3))
    right = generator.uniform([0.1, -22.0, -56.0], [10.5, 52.0, 84.0], (40, 3))
    points = np.vstack([left, right])
    values = [kinked(point) for point in points]
    if allowed:
        extract.fit_surface(points, values, SPAN, KNOT)
    else:
        with pytest.raises(ExtractError, match="surface of freq_norm on dl -3.5 to 0 nm: the design has rank 19"):
            extract.fit_surface(points, values, SPAN, KNOT)


def test_fit_refuses_a_point_outside_the_span():
    points = extract.surface_design(SPAN, KNOT) + [(11.0, 0.0, 0.0)]
    with pytest.raises(ExtractError, match="outside the span"):
        extract.fit_surface(points, [kinked((min(point[0], 10.5), *point[1:])) for point in points], SPAN, KNOT)


def test_knot_outside_the_span_is_refused():
    with pytest.raises(ExtractError, match="knot"):
        extract.piece_boxes(SPAN, 10.5)


def test_solve_by_hand_at_a_small_shift(surface):
    # figures of a small shift through the Jacobian alone, each term written out
    shift = np.array([0.2, 1.0, -1.5])
    row = {"freq_norm": -0.00062074 - 0.00060315 + 0.00114963,
           "leak_n_norm": -0.0150232 - 0.024508,
           "leak_p_norm": -0.04041 + 0.0288555}

    solution = extract.invert(surface, recovery.site_figures(row), SPAN)

    # the surface's right piece has the kit-like slope of the Jacobian, so the solve is linear to 1%
    assert solution.shifts == pytest.approx(shift, rel=0.02, abs=0.004)
    assert solution.shifts == pytest.approx(np.linalg.solve(JACOBIAN, list(row.values())), rel=0.02, abs=0.004)


def test_swapped_leakages_do_not_solve_to_the_shift(surface):
    row = {"freq_norm": -0.00062074 - 0.00060315 + 0.00114963,
           "leak_n_norm": -0.0150232 - 0.024508,
           "leak_p_norm": -0.04041 + 0.0288555}
    swapped = [row["freq_norm"], row["leak_p_norm"], row["leak_n_norm"]]

    solution = extract.invert(surface, swapped, SPAN)

    assert abs(solution.shifts[1] - 1.0) > 0.2


@pytest.mark.parametrize("point", [(-2.0, 40.0, -45.0), (8.5, -13.0, 70.0), (-0.3, 1.0, -7.5), (0.3, 1.0, -7.5)])
def test_solve_round_trip(surface, point):
    solution = extract.invert(surface, kinked(point), SPAN)

    assert solution.shifts == pytest.approx(point, abs=1e-7)
    assert solution.iterations <= extract.SOLVE_ITERATIONS
    assert solution.condition > 1


class Arctangent:
    """atan of each shift: Newton's method from |x| > 1.39 overshoots further each step."""

    def evaluate(self, point):
        return np.arctan(np.asarray(point, dtype=float))

    def jacobian(self, point):
        return np.diag(1.0 / (1.0 + np.asarray(point, dtype=float) ** 2))


WIDE = extract.Box((-100.0, -100.0, -100.0), (100.0, 100.0, 100.0))


def test_damped_solve_converges_where_the_undamped_one_diverges():
    start = [1.5, 1.5, 1.5]

    with pytest.raises(ExtractError, match="undamped solve left the span|did not converge"):
        extract.invert(Arctangent(), [0.0, 0.0, 0.0], WIDE, start=start, halvings=0)
    solution = extract.invert(Arctangent(), [0.0, 0.0, 0.0], WIDE, start=start)

    assert solution.shifts == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_iteration_limit_just_past_the_count():
    solution = extract.invert(Arctangent(), [0.5, -0.2, 0.1], WIDE, start=[1.0, 1.0, 1.0])
    needed = solution.iterations

    with pytest.raises(ExtractError, match=f"did not converge in {needed - 1} iterations"):
        extract.invert(Arctangent(), [0.5, -0.2, 0.1], WIDE, start=[1.0, 1.0, 1.0], iterations=needed - 1)
    assert extract.invert(Arctangent(), [0.5, -0.2, 0.1], WIDE, start=[1.0, 1.0, 1.0],
                          iterations=needed).shifts == pytest.approx(np.tan([0.5, -0.2, 0.1]), abs=1e-9)


def test_figures_beyond_the_span_are_refused(surface):
    with pytest.raises(ExtractError):
        extract.invert(surface, kinked((10.5, 0.0, 0.0)) + np.array([0.0, 0.0, -0.3]), SPAN)


@pytest.mark.parametrize("target", [[0.0, 0.0], [0.0, float("nan"), 0.0]])
def test_garbled_figures_are_refused(surface, target):
    with pytest.raises(ExtractError, match="three finite figures"):
        extract.invert(surface, target, SPAN)


def test_place_refuses_a_site_outside_the_span_by_name(surface):
    inside = dict(zip(("freq_norm", "leak_n_norm", "leak_p_norm"), kinked((1.0, 2.0, 3.0))), site="inside")
    beyond = dict(zip(("freq_norm", "leak_n_norm", "leak_p_norm"), kinked((10.5, 0.0, 0.0)) + [0.0, 0.0, -0.3]),
                  site="beyond")

    placement = recovery.place(surface, [inside, beyond])

    assert [row["site"] for row in placement.rows] == ["inside"]
    assert placement.rows[0]["dvthp_found"] == pytest.approx(3.0, abs=1e-7)
    assert [site for site, _ in placement.refused] == ["beyond"]


def study_with(ci_text, tmp_path, key, value):
    """The ci study with one key of its [surface] table set to a TOML value, or the table dropped."""
    lines, inside = [], False
    for line in ci_text.splitlines():
        if line.startswith("["):
            inside = line == "[surface]"
            if inside and key is None:
                continue
        if inside and (key is None or line.startswith(f"{key} =")):
            if key is not None:
                lines.append(f"{key} = {value}")
            continue
        lines.append(line)
    path = tmp_path / "edited.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def site_rows(study_loaded, response=JACOBIAN, truth=kinked):
    """Monitor rows of every site of a study's plans, from a response with the ci monitor's Jacobian."""
    rows = []
    for name in study_loaded.plans:
        for site in wafer.plan(study_loaded, name).sites:
            freq, leak_n, leak_p = truth(recovery.planted_point(study_loaded, site))
            rows.append({"site": site.name, "freq_norm": 1.0 + freq, "leak_n_norm": leak_n, "leak_p_norm": leak_p})
    return rows


class Linear:
    jacobian = JACOBIAN.tolist()


def monitor_figures(point):
    """The kinked response as the survey's normalised figures, whose frequency is 1 at the origin."""
    return kinked(point) + np.array([1.0, 0.0, 0.0])


def linear(point):
    return JACOBIAN @ np.asarray(point, dtype=float)


def test_linear_shifts_invert_the_jacobian_by_hand():
    # dl 1 nm, dvthn 10 mV, dvthp -20 mV: freq -0.0031037 - 0.0060315 + 0.0153284, leak_n -0.075116 - 0.24508,
    # leak_p -0.20205 + 0.38474
    row = {"site": "a", "freq_norm": 1.0 + 0.0061932, "leak_n_norm": -0.320196, "leak_p_norm": 0.18269}

    assert recovery.linear_shifts(Linear, [row])[0] == pytest.approx([1.0, 10.0, -20.0], abs=1e-9)


@pytest.mark.parametrize("bad, message", [(math.nan, "not finite"), (None, "at least one site")])
def test_linear_shifts_refuse_a_garbled_row(bad, message):
    rows = [] if bad is None else [{"site": "a", "freq_norm": bad, "leak_n_norm": 0.0, "leak_p_norm": 0.0}]
    with pytest.raises(study.StudyError, match=message):
        recovery.linear_shifts(Linear, rows)


def test_linear_shifts_refuse_a_singular_jacobian():
    class Flat:
        jacobian = [[0.0, 0.0, 0.0], [0.0, 1.0, 0.0], [0.0, 0.0, 1.0]]
    with pytest.raises(study.StudyError, match="singular"):
        recovery.linear_shifts(Flat, [{"site": "a", "freq_norm": 1.0, "leak_n_norm": 0.0, "leak_p_norm": 0.0}])


def test_derived_span_by_hand(ci):
    # margin 0.9 nm, 5 mV, 8 mV; steps 0.5 nm, 2 mV, 2 mV
    estimates = np.array([[-1.2, -3.0, 11.0], [6.31, 20.5, -40.1], [2.0, 45.2, 70.3]])

    box = recovery.derived_span(ci, estimates)

    assert box.low == pytest.approx((-2.5, -8.0, -50.0))
    assert box.high == pytest.approx((7.5, 52.0, 80.0))


def test_derived_span_takes_the_extremes_in_either_order(ci):
    estimates = np.array([[1.0, 2.0, 3.0], [4.0, -6.0, 30.0]])

    assert recovery.derived_span(ci, estimates) == recovery.derived_span(ci, estimates[::-1])


def test_derived_span_holds_the_knot_by_its_margin(ci):
    box = recovery.derived_span(ci, np.array([[2.0, 0.0, 0.0], [3.0, 1.0, 1.0]]))

    assert box.low[0] == pytest.approx(-1.0)
    assert box.low[0] < ci.surface["knot"] - ci.surface["margin"][0]


def test_written_span_overrides_the_derived_one(ci):
    assert recovery.surface_span(ci, Linear, site_rows(ci, truth=linear)) == recovery.span_box(ci)


def test_site_outside_a_written_span_is_refused_by_name(ci, ci_text, tmp_path):
    rows = site_rows(ci)
    planted = {site.name: recovery.planted_point(ci, site) for name in ci.plans for site in wafer.plan(ci, name).sites}
    highest = max(planted, key=lambda name: planted[name][0])
    narrowed = study.load(study_with(ci_text, tmp_path, "dl", f"[-3.5, {planted[highest][0] - 0.01!r}]"))
    box = recovery.surface_span(narrowed, Linear, rows)
    points = extract.surface_design(box, 0.0)
    surface = extract.fit_surface(points, [monitor_figures(point) for point in points], box, 0.0)

    placement = recovery.place(surface, rows)

    assert box == recovery.span_box(narrowed)
    # the site of the same die 0.49 nm inside the edge is refused too, where its solve meets the edge
    assert highest in [name for name, _ in placement.refused]
    assert all(planted[name][0] > box.high[0] - 0.5 for name, _ in placement.refused)
    assert len(placement.rows) == len(planted) - len(placement.refused)


@pytest.fixture(scope="module")
def fresh_seed(cases_folder):
    """The CI study at seed 424242 with no written span, its planted points, and its sites placed on a
    surface over the span derived from the kinked response."""
    fresh = study.load(cases_folder / "ci_seed424242.toml")
    planted = {site.name: recovery.planted_point(fresh, site) for name in fresh.plans
               for site in wafer.plan(fresh, name).sites}
    rows = site_rows(fresh)
    box = recovery.surface_span(fresh, Linear, rows)
    points = extract.surface_design(box, fresh.surface["knot"])
    surface = extract.fit_surface(points, [monitor_figures(point) for point in points], box, fresh.surface["knot"])
    return fresh, planted, box, recovery.place(surface, rows)


def test_derived_span_holds_the_site_that_the_written_span_refuses(fresh_seed):
    # seed 424242 plants wafer1_die07_01_tile02_05_P2 at dvthp = -48.89 mV, inside the written span's
    # -56 mV less its 8 mV margin
    fresh, planted, box, placement = fresh_seed
    written = recovery.span_box(study.load("ci"))
    site = "wafer1_die07_01_tile02_05_P2"

    near = recovery.outside(written, list(planted), list(planted.values()), fresh.surface["margin"])
    row = next(row for row in placement.rows if row["site"] == site)

    assert site in [name for name, _ in near]
    assert planted[site][2] == pytest.approx(-48.89, abs=0.01)
    assert recovery.outside(box, [site], [planted[site]]) == []
    assert [row[f"{shift}_found"] for shift in PARAMETERS] == pytest.approx(planted[site], abs=1e-6)


@pytest.mark.xfail(strict=True, reason="listed miss oblate-wafer:span-curvature: the kinked response's dvthp "
                                       "curvature puts 13 sites past the derived span's high end")
def test_derived_span_holds_every_site_of_the_fresh_seed(fresh_seed):
    _, planted, _, placement = fresh_seed

    assert placement.refused == [] and len(placement.rows) == len(planted)
    for row in placement.rows:
        assert [row[f"{shift}_found"] for shift in PARAMETERS] == pytest.approx(planted[row["site"]], abs=1e-6)


def test_fresh_seed_sites_refused_lie_at_the_high_dvthp_end(fresh_seed):
    _, planted, box, placement = fresh_seed

    assert len(placement.refused) == 13
    assert all(planted[name][2] > box.high[2] - 12.0 for name, _ in placement.refused)


def test_study_without_a_span_loads_and_one_with_part_of_a_span_is_refused(ci_text, tmp_path):
    path = tmp_path / "derived.toml"
    path.write_text("\n".join(line for line in ci_text.splitlines() if not line.startswith(("dl =", "dvthn =", "dvthp ="))))
    assert study.load(path).surface["spans"] is None
    assert recovery.span_box(study.load(path)) is None

    path.write_text("\n".join(line for line in ci_text.splitlines() if not line.startswith("dvthn =")))
    with pytest.raises(study.StudyError, match="surface gives the span of dl, dvthp only"):
        study.load(path)


@pytest.mark.parametrize("count, allowed", [(9, False), (10, True)])
def test_roundtrip_count_least(ci_text, tmp_path, count, allowed):
    path = study_with(ci_text, tmp_path, "roundtrip", str(count))
    if allowed:
        assert study.load(path).surface["roundtrip"] == count
    else:
        with pytest.raises(study.StudyError, match="surface.roundtrip"):
            study.load(path)


def test_missing_surface_table_is_refused(ci_text, tmp_path):
    path = study_with(ci_text, tmp_path, None, None)
    with pytest.raises(study.StudyError, match=r"no \[surface\] table"):
        study.load(path)


@pytest.mark.parametrize("key, value, message", [
    ("dl", "[10.5, -3.5]", "low end first"),
    ("dl", '"wide"', "low and the high end"),
    ("knot", "12.0", "knot must lie inside"),
    ("margin", "[0.9, 5.0]", "one margin a shift"),
    ("margin", "[0.9, -5.0, 8.0]", "must not be negative"),
])
def test_garbled_surface_table_is_refused(ci_text, tmp_path, key, value, message):
    path = study_with(ci_text, tmp_path, key, value)
    with pytest.raises(study.StudyError, match=message):
        study.load(path)


def test_roundtrip_sites_avoid_the_design(ci):
    design = extract.surface_design(recovery.span_box(ci), ci.surface["knot"])
    sites = recovery.roundtrip_sites(ci, 12, design)

    assert len({site.name for site in sites}) == 12
    points = [recovery.planted_point(ci, site) for site in sites]
    assert min(min(max(abs(a - b) for a, b in zip(point, known)) for known in design) for point in points) > 1e-3
    with pytest.raises(study.StudyError, match="lies on a design point"):
        recovery.roundtrip_sites(ci, 12, design + [points[3]])


def nested_sites(die_variance, within_variance, seed):
    generator = np.random.Generator(np.random.PCG64(seed))
    dies, sites = 150, 4
    u = generator.uniform(-1.0, 1.0, dies)
    die_of = np.repeat(np.arange(dies), sites)
    levels = 0.5 + 3.0 * u + generator.normal(0.0, math.sqrt(die_variance), dies)
    values = levels[die_of] + generator.normal(0.0, math.sqrt(within_variance), dies * sites)
    within = (np.eye(dies)[die_of], [f"D:{k}" for k in range(dies)])
    across = (np.column_stack([np.ones(dies), u]), ["W1", "u"])
    return values, within, across


@pytest.mark.parametrize("die_variance, within_variance", [(4.0, 1.0), (1.0, 4.0)])
def test_method_of_moments_keeps_unequal_components_apart(die_variance, within_variance):
    values, within, across = nested_sites(die_variance, within_variance, 9011)

    fit = extract.nested_fit(within, across)(values)

    assert fit["die_var"] == pytest.approx(die_variance, rel=0.25)
    assert fit["within_var"] == pytest.approx(within_variance, rel=0.15)


@pytest.mark.parametrize("die_variance, within_variance", [(4.0, 1.0), (1.0, 4.0)])
def test_reml_keeps_unequal_components_apart(ci, die_variance, within_variance):
    plan = wafer.plan(ci, "checkerboard")
    generator = np.random.Generator(np.random.PCG64(77))
    draws = {die: generator.normal(0.0, math.sqrt(die_variance)) for die in plan.dies}
    values = []
    for site in plan.sites:
        u, v = wafer.die_position(ci, site.die)
        level = 2.0 * u - v + draws[wafer.Die(site.wafer, site.die)] + (0.5 if site.pattern == "P2" else 0.0)
        values.append(level + generator.normal(0.0, math.sqrt(within_variance)))

    found = recovery.reml(ci, plan, plan.sites, plan.dies, values)

    assert found is not None
    assert found["die_var"] == pytest.approx(die_variance, rel=0.35)
    assert found["within_var"] == pytest.approx(within_variance, rel=0.25)
    assert (found["die_var"] > found["within_var"]) == (die_variance > within_variance)


def test_local_avt_by_hand(ci, surface):
    # a log-leakage variance of 0.0018 through the surface's slope at the site, on the 2 by 0.15 um replica
    rows = [{"site": "a", "dl_found": 1.0, "dvthn_found": 5.0, "dvthp_found": -3.0,
             "var_log_leak_n": 0.0018, "var_log_leak_p": 0.0011}]
    slope = surface.jacobian([1.0, 5.0, -3.0])

    avt = recovery.local_avt(ci, surface, rows, "n")

    assert avt == pytest.approx(math.sqrt(0.0018) / abs(slope[1, 1]) * math.sqrt(2.0 * 0.15), rel=1e-12)
    assert avt == pytest.approx(math.sqrt(0.0018) / 0.0245 * math.sqrt(0.3), rel=0.03)


def test_local_avt_needs_a_site(ci, surface):
    with pytest.raises(ExtractError, match="no placed site"):
        recovery.local_avt(ci, surface, [], "p")


def test_mismatch_floor_of_a_diagonal_map():
    class Diagonal:
        def jacobian(self, point):
            return np.diag([-0.003, -0.025, -0.02])

    rows = [{"dl_found": 0.0, "dvthn_found": 0.0, "dvthp_found": 0.0}]
    floor = recovery.mismatch_floor(Diagonal(), rows, np.diag([0.003 ** 2, 0.05 ** 2, 0.04 ** 2]))

    assert floor == pytest.approx([1.0, 4.0, 4.0], rel=1e-12)


def test_gates_of_a_fit_are_read_by_term(ci):
    plan = wafer.plan(ci, "checkerboard")
    fits = {shift: {"u": 1.0, "v": 2.0, "uu": 3.0, "uv": 4.0, "vv": 5.0, "die_var": 0.04, "within_var": 1.0}
            for shift in PARAMETERS}
    extraction = recovery.Extraction(plan, recovery.Placement([], [], []), fits,
                                     {shift: None for shift in PARAMETERS}, {}, np.zeros(3), np.zeros((3, 3)))
    gate = next(gate for gate in recovery.odds.gates(ci, plan) if gate.name == "dvthp.uv")

    assert extraction.recovered(gate) == 4.0
    assert extraction.die_sigma("dl") == (pytest.approx(0.2), "moments")
    extraction.reml["dl"] = {"die_var": 0.09, "within_var": 1.0}
    assert extraction.die_sigma("dl") == (pytest.approx(0.3), "REML")


def test_figure_noise_by_hand(ci):
    from oblate_wafer import monitors

    jacobian = [[-0.003, -0.0006, -0.0008], [-0.075, -0.0245, 0.0], [-0.2, 0.0, -0.0192]]
    avt = {"n": 3.0, "p": 2.9}

    noise = recovery.figure_noise(ci, monitors.Context.from_study(ci), jacobian, avt)

    # 11 stages of inv_2: two 0.65 by 0.15 um nfet_01v8 and two 1.0 by 0.15 um pfet_01v8_hvt a stage,
    # each carrying 1/22 of its polarity's sensitivity; the hvt coefficient is 2.9 * 2.75 / 2.928 mV um
    assert noise[0, 0] == pytest.approx(1.5107e-6 + 1.4387e-6, rel=1e-3)
    # eight 2 by 0.15 um replicas a polarity, averaged
    assert noise[1, 1] == pytest.approx(0.0022509, rel=1e-3)
    assert noise[2, 2] == pytest.approx(0.0012918, rel=1e-3)
    assert noise[0, 1] == noise[1, 2] == 0.0


def test_condition_number_by_hand():
    class Diagonal:
        def jacobian(self, point):
            return np.diag([-0.003, -0.025, -0.02])

    # each column times its half span: 0.003 * 7, 0.025 * 37, 0.02 * 70 = 0.021, 0.925, 1.4
    assert extract.condition(Diagonal(), np.zeros(3), SPAN) == pytest.approx(1.4 / 0.021, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_roundtrip_worst_takes_the_largest_error_of_either_sign(order):
    planted = np.zeros((2, 3))
    recovered = np.array([[0.1, -0.3, 0.02], [-0.3, 0.1, -0.05]])[::order]

    trip = recovery.Roundtrip(["a", "b"], planted, recovered, [60.0, 80.0])

    assert trip.worst == pytest.approx([0.3, 0.3, 0.05])


def test_near_edge_names_the_sites_inside_the_margin(ci, ci_text, tmp_path):
    plan = wafer.plan(ci, "checkerboard")
    greatest = max(recovery.planted_point(ci, site)[2] for site in plan.sites)
    path = study_with(ci_text, tmp_path, "dvthp", f"[-56.0, {greatest + 7.9!r}]")
    narrowed = study.load(path)

    found = recovery.near_edge(narrowed, wafer.plan(narrowed, "checkerboard"), recovery.span_box(narrowed))

    assert recovery.near_edge(ci, plan, recovery.span_box(ci)) == []
    assert len(found) >= 1
    assert all("dvthp" in message for _, message in found)
    top = max(plan.sites, key=lambda site: recovery.planted_point(ci, site)[2])
    assert top.name in [name for name, _ in found]


# a continuous response with terms past each figure's degree, so that pieces fitted apart
# disagree on the knot's face, by up to 1.9e-4 in frequency
def rough(point):
    dl, n, p = point
    extra = np.array([3e-4 * math.sin(dl / 2.0) ** 5 + 2e-4 * math.sin(dl) * math.cos(p / 30.0),
                      4e-3 * math.sin(dl / 3.0) ** 5 + 1e-3 * math.sin(n / 25.0) ** 5,
                      6e-3 * math.sin(dl / 3.0) ** 5 + 2e-3 * math.sin(p / 40.0) ** 5 * math.cos(dl)])
    return kinked(point) + 0.2 * extra


@pytest.fixture(scope="module")
def rough_surface():
    points = extract.surface_design(SPAN, KNOT)
    return extract.fit_surface(points, [rough(point) for point in points], SPAN, KNOT)


@pytest.mark.parametrize("face", [(-4.451, -29.72), (30.0, 60.0), (-15.0, -40.0), (52.0, 84.0)])
def test_pieces_agree_on_the_knot_face(rough_surface, face):
    left, right = rough_surface.pieces
    point = (KNOT, *face)

    assert left.evaluate(point) == pytest.approx(right.evaluate(point), abs=1e-12)


# sites on the knot and within 0.01 nm of it, all three shifts nonzero; the first two stalled
# the solve at dl = -7e-12 before the pieces were joined on the knot's face
KNOT_SITES = [(0.0, -4.451, -29.72), (-7.337e-12, -4.451, -29.72), (6.0e-13, -16.0, 75.0), (1e-4, 3.0, -3.0),
              (0.005, -4.451, -29.72), (-0.005, -4.451, -29.72), (0.01, 17.3, 41.0), (-0.01, 17.3, 41.0)]
# the round trip's bound, a tenth of the ci study's die sigmas
ROUNDTRIP_BOUND = (0.031, 0.165, 0.262)


@pytest.mark.parametrize("point", KNOT_SITES)
def test_inverse_map_places_sites_at_the_knot(rough_surface, point):
    solution = extract.invert(rough_surface, rough(point), rough_surface.span)

    assert np.all(np.abs(solution.shifts - np.array(point)) < ROUNDTRIP_BOUND)


@pytest.mark.parametrize("point", KNOT_SITES)
@pytest.mark.parametrize("start", [(-1.0, 0.0, 0.0), (1.0, 0.0, 0.0)])
def test_inverse_map_places_sites_at_the_knot_from_either_side(rough_surface, point, start):
    solution = extract.invert(rough_surface, rough(point), rough_surface.span, start=start)

    assert np.all(np.abs(solution.shifts - np.array(point)) < ROUNDTRIP_BOUND)


def test_exact_surface_places_sites_at_the_knot_exactly(surface):
    for point in KNOT_SITES:
        assert extract.invert(surface, kinked(point), surface.span).shifts == pytest.approx(point, abs=1e-6)
