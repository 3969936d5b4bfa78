import math
import re

import pytest

from oblate_wafer import monitors, spice, study, survey, variation, wafer
from oblate_wafer.study import PARAMETERS
from oblate_wafer.study import StudyError


@pytest.fixture(scope="module")
def ci():
    return study.load("ci")


def rows_of(values):
    return [{"wafer": wafer_number, "die": die, "pattern": pattern, "log_leak_n": leak, "log_leak_p": -leak,
             "freq_norm": 1.0 + leak}
            for wafer_number, die, pattern, leak in values]


def test_text_map_marks_least_and_greatest_in_both_orders(ci):
    for low, high in (((8, 8), (4, 2)), ((4, 2), (8, 8))):
        text = survey.text_map(ci, {low: -1.0, high: 2.0})
        lines = text.splitlines()
        assert lines[-1] == "0 = -1, 9 = 2, steps of 0.3"
        assert sum(line.count("0") for line in lines[:-1]) == 1
        assert sum(line.count("9") for line in lines[:-1]) == 1


def test_text_map_needs_a_die(ci):
    with pytest.raises(StudyError, match="no die mean"):
        survey.text_map(ci, {})


def test_die_means_by_wafer():
    fake = survey.Survey(None, None, rows_of([(1, (2, 2), "P1", 1.0), (1, (2, 2), "P2", 3.0),
                                              (2, (2, 2), "P1", 7.0)]), {}, "tt")
    assert survey.die_means(fake, "log_leak_n") == {(2, 2): 2.0}
    assert survey.die_means(fake, "log_leak_n", 2) == {(2, 2): 7.0}


def test_first_order_prediction_by_hand(ci):
    response = monitors.Response([[-0.003, -0.0006, -0.0008], [0, 0, 0], [0, 0, 0]],
                                 [[1, 0, 0], [0, 1, 0], [0, 0, 1]], 60, "tt")
    expected = -0.003 * 3.6 - 0.0006 * 18.0 - 0.0008 * 32.0
    assert survey.predicted_coefficient(ci, response, "freq_norm", "u") == pytest.approx(expected, rel=1e-12)
    swapped = -0.003 * 1.6 - 0.0006 * 8.0 - 0.0008 * 14.0
    assert survey.predicted_coefficient(ci, response, "freq_norm", "v") == pytest.approx(swapped, rel=1e-12)


@pytest.mark.spice
def test_small_survey_normalises_to_p1_of_wafer_one(cases, tmp_path):
    loaded = study.load(cases / "negative_dl.toml")
    context = monitors.Context.from_study(loaded)
    counted = []

    result = survey.run(loaded, context, "exhaustive", report=lambda done, total: counted.append((done, total)))

    assert [row["site"] for row in result.rows] == [site.name for site in wafer.plan(loaded, "exhaustive").sites]
    assert counted[-1] == (10, 10)
    reference = sum(row["log_leak_n"] for row in result.rows) / len(result.rows)
    for row in result.rows:
        assert row["dl"] == pytest.approx(-4.0, abs=1e-12)
        assert row["leak_n_p1"] == pytest.approx(row["log_leak_n"] - reference, abs=1e-12)
        assert row["rb_leff_nfet_01v8"] == pytest.approx(-4.0, abs=0.05)
        assert row["freq_norm"] == pytest.approx(row["freq_hz"] / result.nominal["freq"], rel=1e-12)
    # nominal-deck normalisation keeps the wafer's level: a shorter channel leaks more
    for polarity in ("n", "p"):
        assert sum(row[f"leak_{polarity}_norm"] for row in result.rows) / len(result.rows) > 0.1
    path = survey.write_table(result, tmp_path / "exhaustive.tsv")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# oblate-wafer survey, study negative_dl plan exhaustive")
    assert len(lines) == 2 + len(result.rows)


def test_reference_is_p1_of_wafer_one():
    rows = rows_of([(1, (2, 2), "P1", 1.0), (1, (2, 2), "P2", 5.0), (1, (3, 3), "P1", 3.0), (2, (2, 2), "P1", 9.0)])

    survey.normalise_to_reference(rows, "case")

    assert [row["leak_n_p1"] for row in rows] == [-1.0, 3.0, 1.0, 7.0]
    assert [row["leak_p_p1"] for row in rows] == [1.0, -3.0, -1.0, -7.0]


def test_leakage_reference_needs_p1_on_wafer_one():
    rows = rows_of([(1, (2, 2), "P2", 1.0), (2, (2, 2), "P1", 2.0)])

    with pytest.raises(StudyError, match="plan case has no site of pattern P1 on wafer 1"):
        survey.normalise_to_reference(rows, "case")


@pytest.mark.spice
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_short_transient_keeps_frequency(ci, corner):
    # the study's deck measures one period after one; the longer deck, three then five
    context = monitors.Context.from_study(ci, corner)
    site = ci.site("centre")
    short = monitors.monitor_deck(ci, context, site, nominal=True)
    ci_long = study.load("ci")
    ci_long.monitor.update(settle_periods=3, periods=5, tstop_ns=12)
    long = monitors.monitor_deck(ci_long, context, site, nominal=True)

    quick, slow = spice.run_all([(short.text, f"short_{corner}", ["freq"]), (long.text, f"long_{corner}", ["freq"])])

    assert "tran 2p 4n" in short.text and "tran 2p 12n" in long.text
    # the readback tolerance of a figure is 1%; the two measurements agree far closer
    assert abs(quick["freq"] / slow["freq"] - 1) < 0.01
    assert math.isfinite(quick["freq"])


STOP_LINES = re.compile(r"^(?:stop when .*|delete all|resume|repeat \d+|end)\n", re.M)


@pytest.mark.spice
def test_stopped_transient_prints_the_figures_of_a_full_run(ci):
    context = monitors.Context.from_study(ci, "tt")
    deck = monitors.monitor_deck(ci, context, ci.site("centre"), sample=0)
    full = STOP_LINES.sub("", deck.text)
    assert "stop when" not in full and "resume" not in full and "tran 2p 4n" in full

    stopped, whole = spice.run_all([(deck.text, "stopped", deck.expected), (full, "full", deck.expected)])

    assert stopped == whole


@pytest.mark.spice
def test_ring_short_of_its_last_rise_fails(ci):
    # the nominal ring's last measured rise is at 1.48 ns at tt
    short = study.load("ci")
    short.monitor.update(tstop_ns=1.4)
    deck = monitors.monitor_deck(short, monitors.Context.from_study(short, "tt"), short.site("centre"), nominal=True)

    with pytest.raises(spice.SpiceError, match="t_last .*out of interval"):
        spice.run(deck.text, "short", deck.expected)


@pytest.mark.spice
def test_jacobian_against_replica_shift(cases, monkeypatch):
    loaded = study.load(cases / "negative_dl.toml")
    context = monitors.Context.from_study(loaded)
    monkeypatch.setattr(monitors, "LEAST_MISMATCH_SAMPLES", 2)

    response = monitors.response(loaded, context)
    site = loaded.site("low")
    _, (low, high) = monitors.run_monitor(loaded, context, [
        {"site": site, "local": False, "delta_mv": delta, "shifts": {"dl": 0.0, "dvthn": 0.0, "dvthp": 0.0}}
        for delta in (-5.0, 5.0)])

    # a shift of every device against a shift of the replicas alone: the leakage rows must agree
    for row, polarity in ((1, "n"), (2, "p")):
        column = row
        by_replicas = (high[f"leak_{polarity}_norm"] - low[f"leak_{polarity}_norm"]) / 10.0
        assert response.jacobian[row][column] == pytest.approx(by_replicas, rel=0.02)
        assert response.jacobian[row][column] < 0
    assert response.jacobian[1][2] == 0 and response.jacobian[2][1] == 0
    assert response.jacobian[0][0] < 0 and response.jacobian[2][0] < 0


def linear_survey(loaded, response, name):
    plan = wafer.plan(loaded, name)
    rows = []
    for site in plan.sites:
        shifts = variation.components(loaded, site)
        planted = [sum(value for part, value in shifts[shift].items() if part != "D") for shift in PARAMETERS]
        row = {"site": site.name, "wafer": site.wafer, "die": site.die, "tile": site.tile, "pattern": site.pattern}
        for index, figure in enumerate(monitors.RESPONSE_FIGURES):
            row[figure] = sum(slope * value for slope, value in zip(response.jacobian[index], planted))
        row["log_leak_n"], row["log_leak_p"] = row["leak_n_norm"], row["leak_p_norm"]
        rows.append(row)
    survey.normalise_to_reference(rows, name)
    return survey.Survey(loaded, plan, rows, {"freq": 1.7e9}, "tt")


def test_frequency_fit_of_linear_figures_is_the_first_order_prediction(ci):
    response = monitors.Response([[-0.0031, -0.0006, -0.00077], [-0.075, -0.0245, 0.0], [-0.202, 0.0, -0.0192]],
                                 [[1e-6, 0, 0], [0, 1e-4, 0], [0, 0, 1e-4]], 60, "tt")
    linear = linear_survey(ci, response, "checkerboard")

    fit = survey.fit_metric(linear, "freq_norm")
    for term in ("u", "v"):
        assert float(fit[term]) == pytest.approx(survey.predicted_coefficient(ci, response, "freq_norm", term),
                                                 rel=1e-9)
    text = survey.report(linear, response)
    assert "freq_norm u: fitted" in text and "ratio 1.0000" in text
    assert text.count("die means of leak_p_p1") == 1
