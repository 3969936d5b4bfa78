import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import extract, monitors, odds, spice, variation, wafer
from .study import PARAMETERS, StudyError

METRICS = ("freq_norm", "leak_n_p1", "leak_p_p1")
MAP_LEVELS = "0123456789"


@dataclass
class Survey:
    study: object
    plan: object
    rows: list
    nominal: dict
    corner: str


def progress(done, total, stream=sys.stderr):
    print(f"monitor decks done: {done} of {total}", file=stream, flush=True)


def run(study, context, name, report=progress):
    """The monitor deck at every site of a plan, with both normalisations of each figure."""
    plan = wafer.plan(study, name)
    requests = [{"site": site} for site in plan.sites]
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        done = _Counter(len(requests) + 1, report)
        nominal, samples = monitors.run_monitor(study, context, requests, _Counting(pool, done))
    rows = []
    for site, sample in zip(plan.sites, samples):
        parts = variation.components(study, site)
        row = {"site": site.name, "wafer": site.wafer, "die": site.die, "tile": site.tile, "pattern": site.pattern}
        for shift in PARAMETERS:
            for part, value in parts[shift].items():
                row[f"{shift}_{part}"] = value
            row[shift] = sum(parts[shift].values())
        for probe, value in sample["readback"].items():
            row[probe] = value
        row["freq_hz"] = sample["freq"]
        for polarity in ("n", "p"):
            logs = np.array(sample[f"log_leak_{polarity}"])
            row[f"log_leak_{polarity}"] = float(logs.mean())
            row[f"var_log_leak_{polarity}"] = float(logs.var(ddof=1))
        for figure in monitors.RESPONSE_FIGURES:
            row[figure] = sample[figure]
        rows.append(row)
    normalise_to_reference(rows, name)
    return Survey(study, plan, rows, nominal, context.corner)


def normalise_to_reference(rows, name):
    """Log leakage less the mean log leakage of pattern P1 on wafer 1, as the reference normalises it."""
    for polarity in ("n", "p"):
        reference = [row[f"log_leak_{polarity}"] for row in rows if row["pattern"] == "P1" and row["wafer"] == 1]
        if not reference:
            raise StudyError(f"plan {name} has no site of pattern P1 on wafer 1 to normalise leakage to")
        level = sum(reference) / len(reference)
        for row in rows:
            row[f"leak_{polarity}_p1"] = row[f"log_leak_{polarity}"] - level


class _Counter:
    def __init__(self, total, report):
        self.total, self.done, self.report = total, 0, report

    def tick(self, _future):
        self.done += 1
        if self.report and (self.done % 25 == 0 or self.done == self.total):
            self.report(self.done, self.total)


class _Counting:
    """An executor that counts finished decks."""

    def __init__(self, pool, counter):
        self.pool, self.counter = pool, counter

    def submit(self, *arguments):
        future = self.pool.submit(*arguments)
        future.add_done_callback(self.counter.tick)
        return future


def columns(rows):
    names = []
    for row in rows:
        for key in row:
            if key not in names:
                names.append(key)
    return names


def write_table(survey, path):
    """Every site of the survey as tab-separated text."""
    names = columns(survey.rows)
    lines = ["# oblate-wafer survey, study {} plan {}, seed {}; written by oblate_wafer.survey".format(
        survey.study.name, survey.plan.name, survey.study.seed), "\t".join(names)]
    for row in survey.rows:
        cells = []
        for key in names:
            value = row.get(key, "")
            if isinstance(value, tuple):
                cells.append(f"{value[0]},{value[1]}")
            elif isinstance(value, float):
                cells.append(f"{value:.9g}")
            else:
                cells.append(str(value))
        lines.append("\t".join(cells))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def fit_metric(survey, metric):
    """Across-wafer quadratic of one metric on the plan's sites, by the estimators of the odds study."""
    if survey.plan.across is None:
        raise StudyError(f"plan {survey.plan.name} has no across-wafer fit")
    values = np.array([row[metric] for row in survey.rows])
    return extract.nested_fit(survey.plan.within, survey.plan.across)(values)


def predicted_coefficient(study, response, figure, term):
    """First-order prediction of a metric's across-wafer coefficient from the planted shifts' own."""
    row = monitors.RESPONSE_FIGURES.index(figure)
    return sum(response.jacobian[row][column] * study.model[shift]["across"][term]
               for column, shift in enumerate(PARAMETERS))


def die_means(survey, metric, wafer_number=1):
    sums = {}
    for row in survey.rows:
        if row["wafer"] == wafer_number:
            total, count = sums.get(row["die"], (0.0, 0))
            sums[row["die"]] = (total + row[metric], count + 1)
    return {die: total / count for die, (total, count) in sums.items()}


def text_map(study, means):
    """Die means as one digit a die, 0 for the least and 9 for the greatest; '.' a die not sampled."""
    if not means:
        raise StudyError("no die mean to map")
    low, high = min(means.values()), max(means.values())
    span = high - low
    grid = set(wafer.die_grid(study))
    lines = []
    for j in reversed(range(study.dies[1])):
        row = []
        for i in range(study.dies[0]):
            if (i, j) in means:
                level = 0 if span == 0 else min(9, int(10 * (means[(i, j)] - low) / span))
                row.append(MAP_LEVELS[level])
            else:
                row.append("." if (i, j) in grid else " ")
        line = " ".join(row).rstrip()
        if line:
            lines.append(line)
    lines.append(f"0 = {low:.5g}, 9 = {high:.5g}, steps of {span / 10:.3g}")
    return "\n".join(lines)


def report(survey, response=None):
    """A short text report: sample count, wafer maps of each metric's die means, and the metric fits."""
    study, plan = survey.study, survey.plan
    lines = [f"study {study.name}, plan {plan.name}, seed {study.seed}, corner {survey.corner}",
             f"samples {len(survey.rows)} on {len(plan.dies)} dies",
             f"nominal ring frequency {survey.nominal['freq'] * 1e-9:.6f} GHz"]
    for number in sorted({row["wafer"] for row in survey.rows}):
        for metric in METRICS:
            lines += ["", f"wafer {number}, die means of {metric}:", text_map(study, die_means(survey, metric, number))]
    if plan.across is not None:
        lines += ["", metric_fits(survey)]
        if response is not None:
            fit = fit_metric(survey, "freq_norm")
            for term in ("u", "v"):
                predicted = predicted_coefficient(study, response, "freq_norm", term)
                lines.append(f"  freq_norm {term}: fitted {float(fit[term]):+.5g}, first-order prediction "
                             f"{predicted:+.5g}, ratio {float(fit[term]) / predicted:.4f}")
    return "\n".join(lines)


def metric_fits(survey):
    """The across-wafer fit of each metric, with its wafer offsets, as text."""
    lines = ["across-wafer fit of each metric (method of moments for the variances):"]
    for metric in METRICS:
        fit = fit_metric(survey, metric)
        names = [name for name in fit if name not in ("die_var", "within_var")]
        terms = " ".join(f"{name} {float(fit[name]):+.5g}" for name in names)
        lines.append(f"  {metric}: {terms}, die sigma {float(extract.sigma(fit['die_var'])):.4g}, "
                     f"within-die sigma {math.sqrt(float(fit['within_var'])):.4g}")
    return "\n".join(lines)


def accept(study, response):
    """The odds table of every plan of a study, refused where a gate is below 90%."""
    tables = [odds.odds(study, name, response.jacobian, response.noise) for name in study.plans]
    odds.accept(study, tables)
    return tables
