import math
from types import SimpleNamespace

import numpy as np
import pytest

from oblate_wafer import predict, slicesurface, study, variation, wafer
from oblate_wafer.predict import PredictError
from oblate_wafer.slicesurface import SurfaceError
from oblate_wafer.study import PARAMETERS, Site, StudyError


@pytest.fixture(scope="module")
def ci():
    return study.load("ci")


def flat_fits(offset=1.0, pattern=0.5, within_var=3.0):
    terms = {"W1": offset, "u": 0.4, "v": -0.3, "uu": 0.2, "uv": 0.1, "vv": -0.2, "P2": pattern,
             "within_var": within_var}
    return {shift: dict(terms) for shift in PARAMETERS}


# shrinkage of a die's own term

def test_shrinkage_against_a_hand_calculation_on_three_sites(ci):
    # die (8, 8) of the 17 by 17 grid sits at u = v = 0, so only the wafer offset and the pattern remain
    die = (8, 8)
    sites = [Site("a", 1, die, (0, 0), "P1"), Site("b", 1, die, (1, 2), "P2"), Site("c", 1, die, (4, 5), "P1")]
    values = {shift: np.array([2.0, 2.0, 1.3]) for shift in PARAMETERS}
    residuals = predict.die_residuals(ci, flat_fits(), sites, values)
    mean, count = residuals[wafer.Die(1, die)]
    # residuals 2.0 - 1.0, 2.0 - 1.0 - 0.5 and 1.3 - 1.0 average to 0.6
    assert count == 3
    assert mean == pytest.approx([0.6, 0.6, 0.6])
    # 4 / (4 + 3 / 3) = 0.8, so the die's own term is 0.48
    weight = predict.shrinkage(4.0, 3.0, 3)
    assert weight == pytest.approx(0.8)
    assert weight * mean[0] == pytest.approx(0.48)


def test_shrinkage_of_an_unsampled_die_and_of_no_die_variance():
    assert predict.shrinkage(4.0, 3.0, 0) == 0.0
    assert predict.shrinkage(0.0, 3.0, 5) == 0.0
    assert predict.shrinkage(-1.0, 3.0, 5) == 0.0


@pytest.mark.parametrize("die_var, site_var", [(math.nan, 1.0), (1.0, math.inf), (1.0, -0.5)])
def test_shrinkage_refuses_garbled_variances(die_var, site_var):
    with pytest.raises(PredictError):
        predict.shrinkage(die_var, site_var, 3)


def fake_extraction(ci, sampled, values, die_sigma=2.0, within_var=3.0):
    plan = SimpleNamespace(name="fake", across=object(), sites=sampled, dies=[wafer.Die(1, site.die) for site in sampled])
    rows = [{"site": site.name, **{f"{shift}_found": value for shift in PARAMETERS}}
            for site, value in zip(sampled, values)]
    return SimpleNamespace(plan=plan, placement=SimpleNamespace(rows=rows), fits=flat_fits(within_var=within_var),
                           die_sigma=lambda shift: (die_sigma, "REML"))


def test_a_sampled_die_takes_its_shrunk_term_and_an_unseen_die_none(ci):
    sampled = [Site("a", 1, (8, 8), (0, 0), "P1"), Site("b", 1, (8, 8), (2, 2), "P1"),
               Site("c", 1, (8, 8), (3, 1), "P1")]
    extraction = fake_extraction(ci, sampled, [2.0, 2.0, 1.3])
    found = {item.name: item for item in predict.predict_dies(ci, extraction)}
    seen = found["wafer1/die08_08"]
    level = predict.fitted_level(ci, extraction.fits["dl"], wafer.Die(1, (8, 8)), predict.macro_tile(ci))
    # residuals 1.0, 1.0 and 0.3 average to 2.3 / 3, and the weight is 4 / (4 + 3 / 3)
    assert seen.sites == 3
    assert seen.random == pytest.approx((0.8 * 2.3 / 3,) * 3)
    assert seen.shifts[0] == pytest.approx(level + 0.8 * 2.3 / 3)
    unseen = found["wafer1/die08_09"]
    assert unseen.sites == 0 and unseen.random == (0.0, 0.0, 0.0)
    # the study's second wafer has no fitted offset in this plan, so it is not predicted
    assert all(item.die.wafer == 1 for item in found.values())


def test_a_plan_without_an_across_wafer_fit_predicts_no_die(ci):
    extraction = fake_extraction(ci, [Site("a", 1, (8, 8), (0, 0), "P1")], [1.0])
    extraction.plan.across = None
    with pytest.raises(PredictError, match="predicts no die"):
        predict.predict_dies(ci, extraction)


def test_the_planted_macro_shifts_are_the_centre_tile_in_p1(ci):
    die = wafer.Die(1, (5, 9))
    shifts = variation.site_shifts(ci, Site("x", 1, (5, 9), (3, 3), "P1"))
    assert predict.macro_tile(ci) == (3, 3)
    assert predict.planted_shifts(ci, die) == pytest.approx(tuple(shifts[name] for name in PARAMETERS))


# bounds

@pytest.mark.parametrize("error_s, passes", [(49.9e-12, True), (50.1e-12, False), (-50.1e-12, False)])
def test_unseen_bound_just_past_five_percent(error_s, passes):
    item = predict.Unseen(None, None, {"read_delay": 1e-9 + error_s}, {"read_delay": 1e-9})
    assert (item.share("read_delay") <= 1.0) == passes


@pytest.mark.parametrize("error_s, passes", [(1.99e-12, True), (2.01e-12, False), (-2.01e-12, False)])
def test_unseen_bound_just_past_two_picoseconds(error_s, passes):
    # 5% of 30 ps is 1.5 ps, so the 2 ps floor holds
    item = predict.Unseen(None, None, {"read_delay": 30e-12 + error_s}, {"read_delay": 30e-12})
    assert (item.share("read_delay") <= 1.0) == passes


@pytest.mark.parametrize("direct", [0.0, -1e-9, math.nan, None])
def test_unseen_bound_refuses_a_garbled_direct_run(direct):
    with pytest.raises(PredictError):
        predict.unseen_bound(direct)


@pytest.mark.parametrize("fitted, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_surface_check_just_past_one_percent(fitted, passes):
    item = slicesurface.Check("die", (0, 0, 0), "read_delay", 1.0, fitted, "bitline", "bitline")
    assert item.passes == passes


def test_worst_unseen_die_in_both_orders():
    small = predict.Unseen(SimpleNamespace(name="b"), None, {"read_delay": 1.01e-9}, {"read_delay": 1e-9})
    large = predict.Unseen(SimpleNamespace(name="a"), None, {"read_delay": 0.97e-9}, {"read_delay": 1e-9})
    assert predict.worst_unseen([small, large]) is large
    assert predict.worst_unseen([large, small]) is large
    with pytest.raises(PredictError):
        predict.worst_unseen([])


def test_worst_check_in_both_orders():
    low = slicesurface.Check("b", (0, 0, 0), "read_delay", 1.0, 1.002, "bitline", "bitline")
    high = slicesurface.Check("a", (0, 0, 0), "read_delay", 1.0, 0.995, "bitline", "bitline")
    assert slicesurface.worst([low, high]) is high
    assert slicesurface.worst([high, low]) is high
    with pytest.raises(SurfaceError):
        slicesurface.worst([low], "reset_delay")


# fastest and slowest die

@pytest.mark.parametrize("means", [{"wafer1/die01_02": 2.0e-9, "wafer1/die03_04": 3.0e-9},
                                   {"wafer1/die03_04": 3.0e-9, "wafer1/die01_02": 2.0e-9}])
def test_fastest_and_slowest_on_unequal_dies_in_both_orders(means):
    assert predict.extremes(means) == ("wafer1/die01_02", "wafer1/die03_04")


def test_a_tie_is_broken_by_die_name():
    means = {"wafer1/die09_09": 2.0e-9, "wafer1/die01_01": 2.0e-9, "wafer1/die05_05": 3.0e-9,
             "wafer1/die02_02": 3.0e-9}
    assert predict.extremes(means) == ("wafer1/die01_01", "wafer1/die02_02")


def test_a_wafer_of_one_die():
    assert predict.extremes({"wafer1/die00_00": 2.5e-9}) == ("wafer1/die00_00", "wafer1/die00_00")


@pytest.mark.parametrize("means", [{}, {"wafer1/die00_00": math.nan}, {"wafer1/die00_00": "2 ns"}])
def test_selection_refuses_a_garbled_input(means):
    with pytest.raises(PredictError):
        predict.extremes(means)


# unseen dies and the study's positions

def die_shift(index, sites=0):
    return predict.DieShift(wafer.Die(1, index), (0.0, 0.0, 0.0), sites, (0.0, 0.0, 0.0))


def test_the_unseen_die_nearest_each_position_is_taken_once(ci):
    dies = [die_shift((8, 8)), die_shift((9, 8)), die_shift((7, 8), sites=2), die_shift((0, 8))]
    # (8, 8) is at the centre; the second position's nearest is taken already, so the next one follows
    chosen = predict.unseen_dies(ci, dies, [(0.0, 0.0), (0.0, 0.0), (-1.0, 0.0)])
    assert [item.name for item in chosen] == ["wafer1/die08_08", "wafer1/die09_08", "wafer1/die00_08"]


def test_a_tie_between_unseen_dies_goes_to_the_first_name(ci):
    dies = [die_shift((9, 8)), die_shift((7, 8))]
    assert predict.unseen_dies(ci, dies, [(0.0, 0.0)])[0].name == "wafer1/die07_08"


def test_fewer_unseen_dies_than_positions_fail(ci):
    with pytest.raises(PredictError):
        predict.unseen_dies(ci, [die_shift((8, 8))], [(0.0, 0.0), (0.5, 0.5)])


def test_the_ci_study_writes_eight_positions_and_its_plan(ci):
    assert len(predict.positions(ci)) == 8
    assert predict.plan_name(ci) == "checkerboard"


@pytest.mark.parametrize("table, message", [
    ('[predict]\nplan = "checkerboard"\npositions = [[0.1, 0.2, 0.3]]\n', "no \\(u, v\\) pair"),
    ('[predict]\nplan = "checkerboard"\npositions = [["east", 0.2]]\n', "no \\(u, v\\) pair"),
    ('[predict]\nplan = "checkerboard"\n', "no predict.positions"),
])
def test_garbled_positions_fail(ci_text, table, message):
    text = ci_text.split("[predict]")[0] + table
    with pytest.raises(StudyError, match=message):
        predict.positions(study.loads(text))


def test_an_unknown_key_of_the_predict_table_fails(ci_text):
    with pytest.raises(StudyError, match="predict.dies"):
        study.loads(ci_text.replace("[predict]\n", "[predict]\ndies = 3\n"))


def test_a_prediction_plan_that_the_study_lacks_fails(ci_text):
    with pytest.raises(StudyError, match="exhaustive"):
        predict.plan_name(study.loads(ci_text.replace('[predict]\nplan = "checkerboard"', '[predict]\nplan = "exhaustive"')))


# histogram

def test_histogram_counts_every_die_in_bins_of_one_percent():
    text = predict.histogram([-0.021, -0.004, 0.003, 0.0045, 0.019])
    rows = text.splitlines()
    assert rows[0].startswith("  -3.0% to   -2.0%") and rows[0].split()[3] == "1"
    assert [int(row.split()[3]) for row in rows] == [1, 0, 1, 2, 1]


@pytest.mark.parametrize("errors", [[], [0.01, math.nan]])
def test_histogram_refuses_a_garbled_input(errors):
    with pytest.raises(PredictError):
        predict.histogram(errors)
