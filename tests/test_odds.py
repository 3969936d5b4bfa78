import copy

import numpy as np
import pytest

from oblate_wafer import extract, odds, study, wafer
from oblate_wafer.study import PARAMETERS, POLYNOMIAL_KEYS


@pytest.fixture(scope="module")
def ci():
    return study.load("ci")


def gate(name, chance, plan="edge"):
    return odds.Gate(plan, name, 1.0, odds.COEFFICIENT_BAND, chance)


def test_accept_refuses_odds_below_ninety_percent(ci):
    tables = [[gate("dl.u", 0.95), gate("dvthn.uv", 0.89)], [gate("dvthp.v", 0.99, "checkerboard")]]

    with pytest.raises(study.StudyError, match="refused for planting") as error:
        odds.accept(ci, tables)
    assert "edge dvthn.uv 0.890" in str(error.value)
    assert "dl.u" not in str(error.value)
    assert "dvthp.v" not in str(error.value)


def test_accept_takes_odds_of_exactly_ninety_percent(ci):
    odds.accept(ci, [[gate("dl.u", 0.90), gate("dvthn.uv", 1.0)]])


def test_accept_refuses_a_gate_never_run(ci):
    with pytest.raises(study.StudyError, match="dl.u nan"):
        odds.accept(ci, [[odds.Gate("edge", "dl.u", 1.0, odds.COEFFICIENT_BAND)]])


@pytest.mark.parametrize("order", [1, -1])
def test_least_picks_the_lowest_odds(order):
    found = [gate("dl.u", 0.97), gate("dvthn.v", 0.91), gate("dvthp.uu", 0.95)][::order]

    assert odds.least(found).name == "dvthn.v"


def test_least_of_no_gate_is_refused():
    with pytest.raises(study.StudyError, match="no odds"):
        odds.least([])


# four dies of three sites each; the middle site of each die is pattern P2
DIE_U = np.array([-1.0, -1.0 / 3.0, 1.0 / 3.0, 1.0])
SITE_DIE = np.repeat(np.arange(4), 3)
SITE_P2 = np.tile([0.0, 1.0, 0.0], 4)


def nested_designs(die_terms=("W1", "u")):
    within = np.column_stack([np.eye(4)[SITE_DIE], SITE_P2])
    columns = {"W1": np.ones(4), "u": DIE_U, "uu": DIE_U ** 2, "uuu": DIE_U ** 3}
    across = np.column_stack([columns[term] for term in die_terms])
    return (within, ["D:a", "D:b", "D:c", "D:d", "P2"]), (across, list(die_terms))


def nested_values(offset, slope, pattern):
    return offset + slope * DIE_U[SITE_DIE] + pattern * SITE_P2


def test_nested_fit_recovers_hand_case():
    fit = extract.nested_fit(*nested_designs())(nested_values(2.0, 3.0, 0.5))

    assert fit["W1"] == pytest.approx(2.0, abs=1e-12)
    assert fit["u"] == pytest.approx(3.0, abs=1e-12)
    assert fit["P2"] == pytest.approx(0.5, abs=1e-12)
    assert fit["within_var"] == pytest.approx(0.0, abs=1e-20)
    assert fit["die_var"] == pytest.approx(0.0, abs=1e-20)


def test_nested_fit_takes_columns_at_once():
    values = np.column_stack([nested_values(2.0, 3.0, 0.5), nested_values(-1.0, 0.5, -0.25)])

    fit = extract.nested_fit(*nested_designs())(values)

    np.testing.assert_allclose(fit["W1"], [2.0, -1.0], atol=1e-12)
    np.testing.assert_allclose(fit["u"], [3.0, 0.5], atol=1e-12)
    np.testing.assert_allclose(fit["P2"], [0.5, -0.25], atol=1e-12)


def test_nested_fit_one_rank_short_is_refused():
    (within, names), across = nested_designs()
    within[:, 4] = within[:, 0]

    with pytest.raises(extract.ExtractError, match="rank 4 for 5 terms"):
        extract.nested_fit((within, names), across)(nested_values(2.0, 3.0, 0.5))


def test_nested_fit_refuses_non_finite_value():
    values = nested_values(2.0, 3.0, 0.5)
    values[5] = np.nan

    with pytest.raises(extract.ExtractError, match="not finite"):
        extract.nested_fit(*nested_designs())(values)


def test_nested_fit_with_one_die_degree_of_freedom_passes():
    fit = extract.nested_fit(*nested_designs(("W1", "u", "uu")))(nested_values(2.0, 3.0, 0.5))

    assert fit["uu"] == pytest.approx(0.0, abs=1e-12)


def test_nested_fit_with_no_die_degree_of_freedom_is_refused():
    with pytest.raises(extract.ExtractError, match="across-wafer fit leaves no degree of freedom"):
        extract.nested_fit(*nested_designs(("W1", "u", "uu", "uuu")))(nested_values(2.0, 3.0, 0.5))


def test_nested_fit_of_a_pattern_named_dense(ci):
    data = copy.deepcopy(ci.data)
    for name in PARAMETERS:
        data["model"][name]["pattern"]["DENSE"] = data["model"][name]["pattern"].pop("P2")
    for plan in data["plan"].values():
        plan["patterns"] = ["P1", "DENSE"]
    for site in data["site"]:
        site["pattern"] = "DENSE" if site["pattern"] == "P2" else site["pattern"]
    dense = study.Study(data)
    plan = wafer.plan(dense, "checkerboard")

    fit = extract.nested_fit(plan.within, plan.across)(odds.site_levels(dense, plan)[:, 0])

    assert fit["DENSE"] == pytest.approx(0.5, abs=1e-9)
    assert fit["u"] == pytest.approx(3.6, abs=1e-9)


def test_method_of_moments_finds_planted_variances():
    generator = np.random.Generator(np.random.PCG64(20240))
    dies, sites, wafers = 200, 3, 50
    u = generator.uniform(-1.0, 1.0, dies)
    die_of = np.repeat(np.arange(dies), sites)
    levels = 1.0 + 2.0 * u[:, None] + generator.normal(0.0, 2.0, (dies, wafers))
    values = levels[die_of] + generator.normal(0.0, 1.0, (dies * sites, wafers))
    within = (np.eye(dies)[die_of], [f"D:{k}" for k in range(dies)])
    across = (np.column_stack([np.ones(dies), u]), ["W1", "u"])

    fit = extract.nested_fit(within, across)(values)

    assert np.mean(fit["within_var"]) == pytest.approx(1.0, rel=0.10)
    assert np.mean(fit["die_var"]) == pytest.approx(4.0, rel=0.10)


def test_within_variance_can_drive_die_variance_negative():
    # die means lie on the line, so all the die scatter is the within part
    within = (np.eye(4)[SITE_DIE], ["D:a", "D:b", "D:c", "D:d"])
    across = (np.column_stack([np.ones(4), DIE_U]), ["W1", "u"])
    values = 2.0 + 3.0 * DIE_U[SITE_DIE] + np.tile([1.0, -1.0, 0.0], 4)

    fit = extract.nested_fit(within, across)(values)

    assert fit["within_var"] == pytest.approx(1.0, rel=1e-12)
    assert fit["die_var"] == pytest.approx(-1.0 / 3.0, rel=1e-12)
    assert extract.sigma(fit["die_var"]) == 0.0


def test_sigma_of_mixed_variances():
    np.testing.assert_array_equal(extract.sigma(np.array([-0.5, 0.0, 4.0])), [0.0, 0.0, 2.0])


JACOBIANS = {
    "diagonal": (np.diag([0.5, 2.0, 4.0]), np.diag([0.25, 1.0, 4.0])),
    "coupled": (np.array([[0.5, 0.2, 0.0], [0.1, 2.0, 0.3], [0.0, 0.4, 4.0]]),
                np.array([[0.25, 0.1, 0.0], [0.1, 1.0, 0.2], [0.0, 0.2, 4.0]])),
}


@pytest.mark.parametrize("which", list(JACOBIANS))
@pytest.mark.parametrize("shift, term", [("dl", "u"), ("dvthp", "uv")])
def test_monte_carlo_spread_matches_closed_form(ci, which, shift, term):
    jacobian, noise = JACOBIANS[which]
    plan = wafer.plan(ci, "checkerboard")

    spread = float(np.std(odds.simulate(ci, plan, jacobian, noise, 1000)[shift][term], ddof=1))
    closed = odds.closed_form_se(ci, "checkerboard", jacobian, noise, shift, term)

    assert spread == pytest.approx(closed, rel=0.10)
    assert spread != pytest.approx(2.0 * closed, rel=0.10)
    assert spread != pytest.approx(0.5 * closed, rel=0.10)


def test_simulate_refuses_jacobian_of_wrong_shape(ci):
    with pytest.raises(study.StudyError, match="3 by 3 Jacobian"):
        odds.simulate(ci, wafer.plan(ci, "checkerboard"), np.eye(2), np.eye(3), 1000)


def test_simulate_refuses_singular_jacobian(ci):
    with pytest.raises(study.StudyError, match="cannot use the monitors' Jacobian"):
        odds.simulate(ci, wafer.plan(ci, "checkerboard"), np.diag([1.0, 1.0, 0.0]), np.eye(3), 1000)


def test_closed_form_of_plan_without_across_fit_is_refused():
    within = study.load("within")

    with pytest.raises(study.StudyError, match="exhaustive"):
        odds.closed_form_se(within, "exhaustive", np.eye(3), np.eye(3), "dl", "u")


def test_gates_of_exhaustive_plan_are_within_terms():
    within = study.load("within")

    found = odds.gates(within, wafer.plan(within, "exhaustive"))

    assert {item.name for item in found} == {f"{name}.{term}" for name in PARAMETERS
                                            for term in POLYNOMIAL_KEYS["within"]}
    assert len(found) == 15


def test_gates_of_edge_plan(ci):
    found = {item.name: item for item in odds.gates(ci, wafer.plan(ci, "edge"))}
    across = {f"{name}.{term}" for name in PARAMETERS for term in wafer.ACROSS_TERMS
              if ci.model[name]["across"][term]}

    assert found["dl.W2"].planted == 2.0
    assert len(across) == 15
    assert set(found) == across | {"dl.W2", "dl.die_sigma", "dvthn.die_sigma", "dvthp.die_sigma"}
    assert found["dvthp.die_sigma"].band == odds.SIGMA_BAND


@pytest.mark.parametrize("seeds, allowed", [(999, False), (1000, True)])
def test_odds_seeds_least(tmp_path, ci_text, seeds, allowed):
    path = tmp_path / "seeds.toml"
    path.write_text(ci_text.replace("seeds = 1000", f"seeds = {seeds}"))

    if allowed:
        assert study.load(path).odds_seeds == seeds
    else:
        with pytest.raises(study.StudyError, match="odds.seeds is 999"):
            study.load(path)


def test_garbled_odds_seeds_is_named(tmp_path, ci_text):
    path = tmp_path / "seeds.toml"
    path.write_text(ci_text.replace("seeds = 1000", "seeds = \"many\""))

    with pytest.raises(study.StudyError, match="odds.seeds"):
        study.load(path)


# measured at tt by oblate-wafer odds ci (central differences, 60 mismatch samples of the centre site)
MEASURED_JACOBIAN = np.array([[-0.003104, -0.000603, -0.000766],
                              [-0.075116, -0.024508, 0.0],
                              [-0.202054, 0.0, -0.019237]])
MEASURED_NOISE = np.array([[3.096111e-06, 1.021699e-05, -1.122855e-05],
                           [1.021699e-05, 2.111967e-03, -3.445566e-04],
                           [-1.122855e-05, -3.445566e-04, 1.336636e-03]])


def test_joint_odds_are_at_most_the_least_gate(ci):
    found = odds.odds(ci, "checkerboard", MEASURED_JACOBIAN, MEASURED_NOISE)
    together = odds.joint(ci, "checkerboard", MEASURED_JACOBIAN, MEASURED_NOISE)

    assert together <= odds.least(found).odds
    # the gates are not one event: all pass together less often than any one passes
    assert together < odds.least(found).odds - 0.1


def test_joint_odds_of_a_plan_with_no_gate_are_refused(ci_text, tmp_path):
    path = tmp_path / "flat.toml"
    text = ci_text
    for line in ("across = {u = 3.6, v = 1.6, uu = 4.0, uv = -5.0, vv = 4.0}",
                 "across = {u = 18.0, v = 8.0, uu = 20.0, uv = -25.0, vv = 20.0}",
                 "across = {u = 32.0, v = 14.0, uu = 36.0, uv = 45.0, vv = -36.0}"):
        text = text.replace(line, "across = {u = 0.0, v = 0.0, uu = 0.0, uv = 0.0, vv = 0.0}")
    text = text.replace("wafer_offset = [0.0, 2.0]", "wafer_offset = [0.0, 0.0]")
    text = text.replace("die_sigma = 0.31", "die_sigma = 0.0").replace("die_sigma = 1.65", "die_sigma = 0.0")
    path.write_text(text.replace("die_sigma = 2.62", "die_sigma = 0.0"))

    with pytest.raises(study.StudyError, match="no joint odds"):
        odds.joint(study.load(path), "checkerboard", MEASURED_JACOBIAN, MEASURED_NOISE)


def test_joint_odds_of_the_exhaustive_plan():
    within = study.load("within")

    assert odds.joint(within, "exhaustive", MEASURED_JACOBIAN, MEASURED_NOISE) >= odds.LEAST_ODDS


@pytest.mark.xfail(strict=True, reason="listed miss oblate-wafer:joint-odds: the ci plans' gates pass "
                                       "together in about half the seeds")
@pytest.mark.parametrize("name", ["checkerboard", "edge"])
def test_joint_odds_of_the_ci_plans(ci, name):
    assert odds.joint(ci, name, MEASURED_JACOBIAN, MEASURED_NOISE) >= odds.LEAST_ODDS
