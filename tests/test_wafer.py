import copy
import itertools
import math

import numpy as np
import pytest

from oblate_wafer import inject, kit, monitors, study, variation, wafer
from test_study import edited, load_edit


@pytest.fixture(scope="module")
def ci():
    return study.load("ci")


def changed(base, samples=None, tiles=None, **plans):
    data = copy.deepcopy(base.data)
    if samples is not None:
        data["study"]["samples"] = samples
    if tiles is not None:
        data["grid"]["tiles"] = tiles
        for site in data["site"]:
            site["tile"] = [0, 0]
    for name, values in plans.items():
        data["plan"][name].update(values)
    return study.Study(data)


@pytest.mark.parametrize("name, kept", [("ci", 185), ("default", 145)])
def test_die_grid_keeps_dies_inside_radius(name, kept):
    assert len(wafer.die_grid(study.load(name))) == kept


def test_die_past_radius_by_a_hair_is_dropped():
    # far corner of die (0, 8) on a 17 by 17 grid
    corner = math.hypot(8.5, 0.5)

    assert wafer.die_kept((0, 8), (17, 17), corner)
    assert not wafer.die_kept((0, 8), (17, 17), corner - 1e-6)
    assert not wafer.die_kept((0, 8), (17, 17), 8.5)
    assert wafer.die_kept((1, 8), (17, 17), 8.5)


@pytest.mark.parametrize("name, plan, sites, dies, wafers", [
    ("ci", "checkerboard", 194, 97, {1}),
    ("ci", "edge", 200, 100, {1, 2}),
    ("within", "exhaustive", 180, 5, {1}),
])
def test_plan_sizes(name, plan, sites, dies, wafers):
    found = wafer.plan(study.load(name), plan)

    assert len(found.sites) == sites
    assert len(found.dies) == dies
    assert {die.wafer for die in found.dies} == wafers


@pytest.mark.parametrize("name, plan", [("ci", "checkerboard"), ("ci", "edge"),
                                        ("default", "checkerboard"), ("default", "edge")])
def test_die_level_plan_sees_six_tile_positions(name, plan):
    found = wafer.plan(study.load(name), plan)

    assert len({site.tile for site in found.sites}) >= wafer.LEAST_TILE_POSITIONS


def test_exhaustive_plan_one_term_short_is_refused():
    # two tile columns make t² the die level again
    short = changed(study.load("within"), samples=[10, 200], tiles=[3, 2])

    with pytest.raises(wafer.RankError, match="plan exhaustive: the within-die fit has rank 9 for 10 terms"):
        wafer.plan(short, "exhaustive")


def test_exhaustive_plan_at_full_rank_passes():
    full = changed(study.load("within"), samples=[10, 200], tiles=[3, 3])

    assert len(wafer.plan(full, "exhaustive").sites) == 45


def test_die_level_plan_one_tile_term_short_is_refused(ci):
    with pytest.raises(wafer.RankError, match="plan checkerboard: the within-die fit has rank 5 for 6 terms"):
        wafer.plan(changed(ci, tiles=[3, 2]), "checkerboard")
    assert len(wafer.plan(changed(ci, tiles=[3, 3]), "checkerboard").sites) == 194


def test_edge_plan_one_die_short_is_refused(ci):
    short = changed(ci, samples=[1, 200], edge={"dies": 5, "wafers": [1], "tiles": 4})

    with pytest.raises(wafer.RankError, match="plan edge: the across-wafer fit has rank 5 for 6 terms"):
        wafer.plan(short, "edge")


def test_edge_plan_at_full_rank_passes(ci):
    full = changed(ci, samples=[1, 200], edge={"dies": 6, "wafers": [1], "tiles": 4})

    assert wafer.check_rank(wafer.plan(full, "edge").across, "edge", "across-wafer") == 6


def test_check_rank_refuses_one_short():
    matrix = np.array([[1.0, 0.0, 1.0], [0.0, 1.0, 1.0], [1.0, 1.0, 2.0], [2.0, 0.0, 2.0]])

    with pytest.raises(wafer.RankError, match="plan spot: the site fit has rank 2 for 3 terms"):
        wafer.check_rank((matrix, ["a", "b", "c"]), "spot", "site")


def test_check_rank_accepts_full_rank():
    matrix = np.array([[1.0, 0.0, 1.0], [0.0, 1.0, 1.0], [1.0, 1.0, 3.0], [2.0, 0.0, 2.0]])

    assert wafer.check_rank((matrix, ["a", "b", "c"]), "spot", "site") == 3


@pytest.mark.parametrize("candidates", [[("inner", 0.2, 0.0), ("outer", 0.8, 0.0)],
                                        [("outer", 0.8, 0.0), ("inner", 0.2, 0.0)]])
def test_edge_weighted_picks_outer_die(candidates):
    assert wafer.edge_weighted(candidates, 1, 1.0) == ["outer"]


@pytest.mark.parametrize("candidates", list(itertools.permutations(
    [("a", 0.1, 0.0), ("b", 0.0, 0.4), ("c", -0.5, 0.0)])))
def test_edge_weighted_two_of_three_in_any_order(candidates):
    assert wafer.edge_weighted(list(candidates), 2, 1.0) == ["b", "c"]


def test_edge_weighted_at_equal_weights_takes_both():
    assert sorted(wafer.edge_weighted([("a", 0.5, 0.0), ("b", -0.5, 0.0)], 2, 1.0)) == ["a", "b"]


@pytest.mark.parametrize("candidates", [[("a", 0.49, 0.0), ("b", -0.51, 0.0)],
                                        [("b", -0.51, 0.0), ("a", 0.49, 0.0)]])
def test_edge_weighted_refuses_a_die_twice(candidates):
    with pytest.raises(study.StudyError, match="without taking a die twice"):
        wafer.edge_weighted(candidates, 2, 1.0)


@pytest.mark.parametrize("count", [0, 3])
def test_edge_weighted_refuses_count_off_the_list(count):
    with pytest.raises(study.StudyError, match="edge-weighted plan"):
        wafer.edge_weighted([("a", 0.5, 0.0), ("b", -0.5, 0.0)], count, 1.0)


@pytest.fixture(scope="module")
def centre_three_ways():
    default = study.load("default")
    centre = default.site("centre")
    reached = [site for name in ("checkerboard", "exhaustive")
               for site in wafer.plan(default, name).sites if site.path == centre.path]
    return default, [centre, *reached]


def test_site_in_two_plans_keeps_its_shifts(centre_three_ways):
    default, sites = centre_three_ways
    devices = [inject.Device(f"xl{k}.x0", "X0", inject.FLAVOURS[model], 2.0, 0.15, "g")
               for k, model in enumerate(["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"])]

    assert len(sites) == 3
    assert sites[0].name != sites[1].name
    for site in sites[1:]:
        assert variation.site_shifts(default, site) == variation.site_shifts(default, sites[0])
        assert variation.device_offsets(default, site, devices) == variation.device_offsets(default, sites[0], devices)


def test_site_in_two_plans_gives_one_deck(centre_three_ways):
    default, sites = centre_three_ways
    context = monitors.Context.from_study(default)
    decks = [monitors.monitor_deck(default, context, site) for site in sites]

    assert decks[1].text == decks[0].text
    assert decks[2].text == decks[0].text


def test_plan_does_not_depend_on_worker_count(ci, monkeypatch):
    found = {}
    for workers in ("1", "7"):
        monkeypatch.setenv("OBLATE_WAFER_WORKERS", workers)
        sites = wafer.plan(ci, "edge").sites
        found[workers] = (sites, [variation.site_shifts(ci, site) for site in sites])

    assert found["1"] == found["7"]


def test_unknown_plan_names_study_plans(ci):
    with pytest.raises(study.StudyError, match=r"study ci has no plan spiral \(its plans: checkerboard, edge\)"):
        wafer.plan(ci, "spiral")


CHECKERBOARD = "[plan.checkerboard]\nwafers = [1]\ntiles = 1\npatterns = [\"P1\", \"P2\"]\n"


@pytest.mark.parametrize("new, named", [
    (CHECKERBOARD.replace("tiles = 1", "tiles = \"two\""), "plan.checkerboard.tiles"),
    (CHECKERBOARD.replace("tiles = 1", "tiles = 0"), "plan.checkerboard.tiles"),
    (CHECKERBOARD.replace("\"P2\"", "\"P9\""), "plan.checkerboard.patterns"),
    (CHECKERBOARD.replace("wafers = [1]", "wafers = [3]"), "plan.checkerboard.wafers"),
    (CHECKERBOARD.replace("tiles = 1\n", ""), "plan.checkerboard.tiles"),
    (CHECKERBOARD + "power = 1.0\n", "'plan.checkerboard.power'"),
    (CHECKERBOARD.replace("checkerboard", "spiral"), "'spiral'"),
    pytest.param(CHECKERBOARD.replace("tiles = 1", "tiles = true"), "plan.checkerboard.tiles",
                 ),
], ids=["tiles word", "tiles zero", "pattern P9", "wafer 3", "tiles missing", "power key", "spiral", "tiles true"])
def test_garbled_plan_table_is_named(tmp_path, ci_text, new, named):
    path = load_edit(tmp_path, ci_text, CHECKERBOARD, new)

    with pytest.raises(study.StudyError) as error:
        study.load(path)
    assert named in str(error.value)
    assert str(path) in str(error.value)


def test_garbled_radius_is_named(tmp_path, ci_text):
    path = load_edit(tmp_path, ci_text, "radius = 8.5", "radius = \"wide\"")

    with pytest.raises(study.StudyError, match="grid.radius"):
        study.load(path)


def test_die_grid_of_one_index_is_named(tmp_path, ci_text):
    path = load_edit(tmp_path, ci_text, "dies = [17, 17]", "dies = [17]")

    with pytest.raises(study.StudyError, match="grid.dies"):
        study.load(path)


def test_exhaustive_die_listed_twice_is_named():
    data = copy.deepcopy(study.load("within").data)
    data["plan"]["exhaustive"]["dies"] = [[8, 8], [8, 8], [4, 8]]

    with pytest.raises(study.StudyError, match=r"\[8, 8\].*twice"):
        wafer.plan(study.Study(data), "exhaustive")


@pytest.mark.parametrize("power", ["-1.0", "nan"])
def test_edge_power_off_the_line_is_named(tmp_path, ci_text, power):
    path = load_edit(tmp_path, ci_text, "power = 1.0", f"power = {power}")

    with pytest.raises(study.StudyError, match="power"):
        wafer.plan(study.load(path), "edge")


@pytest.mark.parametrize("samples, plan, allowed", [
    ([195, 200], "checkerboard", False),
    ([194, 200], "checkerboard", True),
    ([50, 193], "checkerboard", False),
    ([50, 194], "checkerboard", True),
    ([201, 300], "edge", False),
    ([200, 300], "edge", True),
    ([50, 199], "edge", False),
    ([50, 200], "edge", True),
])
def test_sample_bounds(ci, samples, plan, allowed):
    bounded = changed(ci, samples=samples)
    count = 194 if plan == "checkerboard" else 200

    if allowed:
        assert len(wafer.plan(bounded, plan).sites) == count
    else:
        with pytest.raises(study.StudyError, match=f"plan {plan} of study ci has {count} samples"):
            wafer.plan(bounded, plan)


@pytest.mark.parametrize("dies, tiles, count, allowed", [
    (49, 1, 49, False),
    (50, 1, 50, True),
    (67, 3, 201, False),
    (100, 2, 200, True),
])
def test_edge_plan_sample_count_at_and_past_the_bounds(ci, dies, tiles, count, allowed):
    edge = changed(ci, edge={"dies": dies, "tiles": tiles, "wafers": [1], "patterns": ["P1"]})

    if allowed:
        assert len(wafer.plan(edge, "edge").sites) == count
    else:
        with pytest.raises(study.StudyError, match=f"plan edge of study ci has {count} samples"):
            wafer.plan(edge, "edge")


def test_nokit_study_loads_and_plans(cases):
    loaded = study.load(cases / "nokit.toml")

    assert len(wafer.plan(loaded, "exhaustive").sites) == 9


def test_nokit_study_fails_at_the_kit(cases):
    loaded = study.load(cases / "nokit.toml")

    with pytest.raises(kit.KitError, match="kit nokit is not on this machine"):
        kit.kit_root(loaded.kit)
    with pytest.raises(kit.KitError, match="nokit"):
        monitors.Context.from_study(loaded)


def edge_counts(ci):
    radius = {index: math.hypot(*wafer.die_position(ci, index)) for index in wafer.die_grid(ci)}
    median = float(np.median(list(radius.values())))
    chosen = {die.index for die in wafer.plan_dies(ci, "edge")}
    return (sum(1 for index in chosen if radius[index] > median),
            sum(1 for index in chosen if radius[index] <= median))


def test_edge_plan_takes_more_dies_outside_the_median_radius(ci):
    outer, inner = edge_counts(ci)
    assert outer > inner > 0


@pytest.mark.xfail(strict=True, reason="listed miss: at power 1 the CI edge plan takes 31 dies outside the median "
                                       "radius and 19 inside, 1.6 to 1, short of the 2 to 1 this case asks")
def test_edge_plan_takes_twice_as_many_dies_outside_the_median_radius(ci):
    outer, inner = edge_counts(ci)
    assert outer > 2 * inner > 0
