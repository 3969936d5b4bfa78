import math
import warnings
from dataclasses import dataclass

import numpy as np

from . import extract, monitors, odds, variation, wafer
from .extract import SURFACE_FIGURES, ExtractError
from .study import PARAMETERS, UNITS, StudyError

LEAKAGE_CARDS = {"n": "nfet_01v8", "p": "pfet_01v8"}


# the derived span is rounded outward to these steps (nm, mV, mV), so a few sites' noise does not move its design
SPAN_STEP = (0.5, 2.0, 2.0)


def span_box(study):
    """The span written in the study, which overrides the derived one; None where the study gives none."""
    spans = study.surface["spans"]
    if spans is None:
        return None
    return extract.Box(tuple(spans[name][0] for name in PARAMETERS), tuple(spans[name][1] for name in PARAMETERS))


def linear_shifts(response, rows):
    """First estimate of each site's shifts: its figures against the nominal deck's, through the inverse of the
    monitors' Jacobian at the origin."""
    if not rows:
        raise StudyError("the surface's span needs at least one site")
    jacobian = np.array(response.jacobian, dtype=float)
    figures = np.array([[row["freq_norm"] - 1.0, row["leak_n_norm"], row["leak_p_norm"]] for row in rows], dtype=float)
    if not np.all(np.isfinite(figures)):
        raise StudyError("a site's monitor figure is not finite")
    try:
        return np.linalg.solve(jacobian, figures.T).T
    except np.linalg.LinAlgError:
        raise StudyError("the monitors' Jacobian is singular, so no site can be placed") from None


def derived_span(study, estimates):
    """The span that holds every site's first estimate and the knot by the margin, rounded outward."""
    margin = np.array(study.surface["margin"])
    knot = study.surface["knot"]
    low = np.min(estimates, axis=0) - margin
    high = np.max(estimates, axis=0) + margin
    low[0], high[0] = min(low[0], knot - margin[0]), max(high[0], knot + margin[0])
    step = np.array(SPAN_STEP)
    low, high = np.floor(low / step) * step, np.ceil(high / step) * step
    return extract.Box(tuple(float(value) for value in low), tuple(float(value) for value in high))


def outside(box, names, points, margin=(0.0, 0.0, 0.0)):
    """Sites whose point lies closer to the span's edge than the margin, with the first such shift."""
    low = [lo + gap for lo, gap in zip(box.low, margin)]
    high = [hi - gap for hi, gap in zip(box.high, margin)]
    where = "by its margin " if any(margin) else ""
    found = []
    for name, point in zip(names, points):
        for shift, value, lo, hi in zip(PARAMETERS, point, low, high):
            if not lo <= value <= hi:
                found.append((name, f"{shift} = {value:.4g} {UNITS[shift]}, not inside the surface's span "
                                    f"{where}({lo:.4g} to {hi:.4g})"))
                break
    return found


def surface_span(study, response, rows):
    """The span of the forward surface: the study's own where it gives one, else derived from the sites' figures.

    Under a written span a site that lies outside it is refused by name when the inverse map places it.
    """
    box = span_box(study)
    return box if box is not None else derived_span(study, linear_shifts(response, rows))


def planted_point(study, site):
    shifts = variation.site_shifts(study, site)
    return tuple(shifts[name] for name in PARAMETERS)


def near_edge(study, plan, box):
    """Sites of a plan with a planted shift closer to the span's edge than the margin, with the first such shift."""
    return outside(box, [site.name for site in plan.sites], [planted_point(study, site) for site in plan.sites],
                   study.surface["margin"])


def _request(study, point):
    return {"site": study.site(study.benches["mismatch_site"]), "local": False,
            "shifts": dict(zip(PARAMETERS, (float(value) for value in point)))}


def _figures(sample):
    return [sample[figure] for figure in SURFACE_FIGURES]


@dataclass
class Forward:
    surface: extract.Surface
    points: list


def forward(study, context, box):
    """The forward surface over the span box, on its design of noise-free monitor decks."""
    knot = study.surface["knot"]
    points = extract.surface_design(box, knot)
    _, results = monitors.run_monitor(study, context, [_request(study, point) for point in points])
    return Forward(extract.fit_surface(points, [_figures(sample) for sample in results], box, knot), points)


def roundtrip_sites(study, count, design):
    """Sites spread evenly over the study's plans, in name order, whose planted shifts the design does not hold."""
    sites = {}
    for name in study.plans:
        for site in wafer.plan(study, name).sites:
            sites[site.name] = site
    ordered = [sites[name] for name in sorted(sites)]
    if len(ordered) < count:
        raise StudyError(f"the round trip needs {count} sites, the plans of study {study.name} have {len(ordered)}")
    picked, seen = [], set()
    for k in range(count):
        site = ordered[round(k * (len(ordered) - 1) / (count - 1))]
        point = planted_point(study, site)
        if point in seen:
            raise StudyError(f"round-trip site {site.name} repeats the planted shifts of another")
        if any(max(abs(a - b) for a, b in zip(point, known)) < 1e-6 for known in design):
            raise StudyError(f"round-trip site {site.name} lies on a design point of the surface")
        seen.add(point)
        picked.append(site)
    return picked


@dataclass
class Roundtrip:
    names: list
    planted: np.ndarray
    recovered: np.ndarray
    conditions: list

    @property
    def worst(self):
        return np.max(np.abs(self.recovered - self.planted), axis=0)


def roundtrip(study, context, found):
    """Noise-free decks at planted site shifts that the surface never saw, mapped back through it."""
    sites = roundtrip_sites(study, study.surface["roundtrip"], found.points)
    planted = [planted_point(study, site) for site in sites]
    _, results = monitors.run_monitor(study, context, [_request(study, point) for point in planted])
    solutions = [extract.invert(found.surface, _figures(sample), found.surface.span) for sample in results]
    return Roundtrip([site.name for site in sites], np.array(planted),
                     np.array([solution.shifts for solution in solutions]),
                     [solution.condition for solution in solutions])


def site_figures(row):
    return [row["freq_norm"], row["leak_n_norm"], row["leak_p_norm"]]


@dataclass
class Placement:
    rows: list
    refused: list
    conditions: list


def place(surface, rows):
    """Each site's shifts from its monitor figures; a site the map cannot place is refused by name."""
    placed, refused, conditions = [], [], []
    for row in rows:
        try:
            solution = extract.invert(surface, site_figures(row), surface.span)
        except ExtractError as error:
            refused.append((row["site"], str(error)))
            continue
        placed.append({**row, **{f"{shift}_found": float(value) for shift, value in zip(PARAMETERS, solution.shifts)}})
        conditions.append(solution.condition)
    return Placement(placed, refused, conditions)


def designs(study, plan, rows):
    """The plan's fit designs on the sites that were placed."""
    names = {row["site"] for row in rows}
    sites = [site for site in plan.sites if site.name in names]
    kept = {(site.wafer, site.die) for site in sites}
    dies = [die for die in plan.dies if (die.wafer, die.index) in kept]
    within = wafer.site_design(study, plan.name, sites, dies)
    wafer.check_rank(within, plan.name, "site")
    across = None
    if plan.across is not None:
        across = wafer.across_design(study, dies)
        wafer.check_rank(across, plan.name, "across-wafer")
    return sites, dies, within, across


def reml(study, plan, sites, dies, values):
    """Die-to-die and within-die variances by REML, or None where the fit does not converge."""
    from statsmodels.regression.mixed_linear_model import MixedLM
    from statsmodels.tools.sm_exceptions import ConvergenceWarning

    within, _ = wafer.site_design(study, plan.name, sites, dies)
    fixed = within[:, len(dies):]
    if plan.across is not None:
        across, _ = wafer.across_design(study, dies)
        order = {(die.wafer, die.index): k for k, die in enumerate(dies)}
        fixed = np.hstack([across[[order[(site.wafer, site.die)] for site in sites]], fixed])
    else:
        fixed = np.hstack([np.ones((len(sites), 1)), fixed])
    groups = [f"{site.wafer}/{site.die}" for site in sites]
    with warnings.catch_warnings():
        warnings.simplefilter("error", ConvergenceWarning)
        warnings.simplefilter("ignore", RuntimeWarning)
        try:
            result = MixedLM(np.asarray(values, dtype=float), fixed, groups).fit(reml=True)
        except (ConvergenceWarning, np.linalg.LinAlgError, ValueError):
            return None
    if not result.converged:
        return None
    return {"die_var": float(np.asarray(result.cov_re)[0, 0]), "within_var": float(result.scale)}


@dataclass
class Extraction:
    plan: object
    placement: Placement
    fits: dict
    reml: dict
    avt: dict
    floor: np.ndarray
    noise: np.ndarray

    def die_sigma(self, shift):
        """The die-to-die sigma and the estimator it comes from: REML where it converged."""
        if self.reml[shift] is not None:
            return math.sqrt(max(self.reml[shift]["die_var"], 0.0)), "REML"
        return float(extract.sigma(self.fits[shift]["die_var"])), "moments"

    def recovered(self, gate):
        shift, term = gate.name.split(".")
        if term == "die_sigma":
            return self.die_sigma(shift)[0]
        return float(self.fits[shift][term])


def local_avt(study, surface, rows, polarity):
    """Pelgrom coefficient from the spread of each site's leakage replicas, through the surface's slope."""
    column = 1 if polarity == "n" else 2
    ratios = []
    for row in rows:
        slope = surface.jacobian([row[f"{shift}_found"] for shift in PARAMETERS])[column, column]
        if not slope < 0:
            raise ExtractError(f"site {row['site']}: log leakage does not fall with the threshold (slope {slope:g})")
        ratios.append(row[f"var_log_leak_{polarity}"] / slope ** 2)
    if not ratios:
        raise ExtractError("no placed site to take the replicas' spread from")
    return extract.avt_from_sigma(math.sqrt(float(np.mean(ratios))), study.monitor["leak_w"], study.monitor["leak_l"])


def figure_noise(study, context, jacobian, avt):
    """Covariance of the monitor figures that device mismatch puts on a site, from Pelgrom coefficients.

    Every ring transistor of a polarity is taken to carry an equal share of the ring's
    sensitivity to that polarity's threshold. pfet_01v8_hvt has no replica of its own, so its
    coefficient is the pfet_01v8 one scaled by the study's ratio of the two.
    """
    ring = monitors.ring_cell(context)
    stages, replicas = study.monitor["stages"], study.monitor["replicas"]
    coefficient = {"nfet_01v8": avt["n"], "pfet_01v8": avt["p"],
                   "pfet_01v8_hvt": avt["p"] * study.avt["pfet_01v8_hvt"] / study.avt["pfet_01v8"]}
    count = {polarity: stages * sum(1 for device in ring.devices if device.flavour.polarity == polarity)
             for polarity in ("n", "p")}
    frequency = 0.0
    for device in ring.devices:
        polarity = device.flavour.polarity
        share = jacobian[0][1 if polarity == "n" else 2] / count[polarity]
        sigma = variation.pelgrom_sigma(coefficient[device.flavour.key], device.w_um, device.l_um, device.m)
        frequency += stages * (share * sigma) ** 2
    area = study.monitor["leak_w"] * study.monitor["leak_l"]
    leak_n = (jacobian[1][1] * avt["n"] / math.sqrt(area)) ** 2 / replicas
    leak_p = (jacobian[2][2] * avt["p"] / math.sqrt(area)) ** 2 / replicas
    return np.diag([frequency, leak_n, leak_p])


def noise_check(study, context, surface, avt, measured):
    """Sigma of each figure from the Pelgrom coefficients over the sigma of the mismatch samples,
    at the shifts of the site that the samples were drawn at."""
    point = planted_point(study, study.site(study.benches["mismatch_site"]))
    predicted = figure_noise(study, context, surface.jacobian(point), avt)
    measured = np.asarray(measured, dtype=float)
    return {figure: math.sqrt(predicted[k, k] / measured[k, k]) for k, figure in enumerate(SURFACE_FIGURES)}


def mismatch_floor(surface, rows, noise):
    """Mean over the sites of the shift covariance that figure noise gives through the inverse map: its diagonal."""
    floors = []
    for row in rows:
        inverse = np.linalg.inv(surface.jacobian([row[f"{shift}_found"] for shift in PARAMETERS]))
        floors.append(np.diag(inverse @ noise @ inverse.T))
    return np.mean(floors, axis=0)


def extract_plan(study, context, plan, rows, surface):
    """Shifts of every site of a surveyed plan, the wafer fit of each and its variance components."""
    placement = place(surface, rows)
    if not placement.rows:
        raise ExtractError(f"plan {plan.name}: no site could be placed")
    sites, dies, within, across = designs(study, plan, placement.rows)
    order = {row["site"]: row for row in placement.rows}
    fit = extract.nested_fit(within, across)
    fits, components = {}, {}
    for shift in PARAMETERS:
        values = np.array([order[site.name][f"{shift}_found"] for site in sites])
        fits[shift] = fit(values)
        components[shift] = reml(study, plan, sites, dies, values)
    avt = {polarity: local_avt(study, surface, placement.rows, polarity) for polarity in LEAKAGE_CARDS}
    centre = np.mean([[row[f"{shift}_found"] for shift in PARAMETERS] for row in placement.rows], axis=0)
    noise = figure_noise(study, context, surface.jacobian(centre), avt)
    floor = mismatch_floor(surface, placement.rows, noise)
    return Extraction(plan, placement, fits, components, avt, floor, noise)


def figures(study, extraction):
    """Recovered over planted for every gate of the plan, with the refused sites and the A_VT."""
    name = extraction.plan.name
    result = {f"{name}_sites_refused": len(extraction.placement.refused)}
    for gate in odds.gates(study, extraction.plan):
        shift, term = gate.name.split(".")
        result[f"{name}_{shift}_{term}_ratio"] = extraction.recovered(gate) / gate.planted
        if term == "die_sigma":
            result[f"{name}_{shift}_die_sigma_by_reml"] = 1 if extraction.die_sigma(shift)[1] == "REML" else 0
    for polarity, card in LEAKAGE_CARDS.items():
        result[f"{name}_avt_{polarity}_ratio"] = extraction.avt[polarity] / study.avt[card]
    result[f"{name}_dl_within_remaining_nm2"] = float(extraction.fits["dl"]["within_var"]) - float(extraction.floor[0])
    return result


def roundtrip_figures(study, trip):
    result = {}
    for column, shift in enumerate(PARAMETERS):
        result[f"roundtrip_{shift}_worst"] = float(trip.worst[column])
        sigma = study.model[shift]["die_sigma"]
        if sigma > 0:
            result[f"roundtrip_{shift}_share"] = float(trip.worst[column]) / sigma
    result["roundtrip_condition_max"] = max(trip.conditions)
    return result


def report(study, extraction, trip=None):
    """The recovered figures of a plan beside the planted ones."""
    plan = extraction.plan
    lines = [f"extraction of study {study.name}, plan {plan.name}, seed {study.seed}",
             f"sites placed {len(extraction.placement.rows)}, refused {len(extraction.placement.refused)}; "
             f"condition number of the scaled Jacobian {min(extraction.placement.conditions):.1f} to "
             f"{max(extraction.placement.conditions):.1f}"]
    for site, message in extraction.placement.refused:
        lines.append(f"  refused {site}: {message}")
    if trip is not None:
        lines += ["", f"round trip on {len(trip.names)} noise-free decks of planted site shifts:"]
        for column, shift in enumerate(PARAMETERS):
            sigma = study.model[shift]["die_sigma"]
            share = f", {trip.worst[column] / sigma:.3f} of the die sigma" if sigma > 0 else ""
            lines.append(f"  {shift}: worst error {trip.worst[column]:.4g} {UNITS[shift]}{share}")
    lines += ["", f"{'figure':<22}{'planted':>11}{'recovered':>12}{'ratio':>9}"]
    for gate in odds.gates(study, plan):
        recovered = extraction.recovered(gate)
        lines.append(f"{gate.name:<22}{gate.planted:>11.4g}{recovered:>12.4g}{recovered / gate.planted:>9.4f}")
    lines += ["", "every coefficient of the fits of the extracted shifts:"]
    for shift in PARAMETERS:
        fit = extraction.fits[shift]
        terms = [name for name in fit if name not in ("within_var", "die_var")]
        lines.append(f"  {shift}: " + ", ".join(f"{name} {float(fit[name]):+.4g}" for name in terms))
    lines += ["", f"{'variance component':<22}{'moments':>11}{'REML':>11}{'planted':>11}"]
    for shift in PARAMETERS:
        fit, components = extraction.fits[shift], extraction.reml[shift]
        for key, label, planted in (("die_var", "die sigma", study.model[shift]["die_sigma"]),
                                    ("within_var", "within-die sigma", None)):
            if key not in fit:
                continue
            moments = float(extract.sigma(fit[key]))
            by_reml = f"{math.sqrt(max(components[key], 0.0)):>11.4g}" if components else f"{'no fit':>11}"
            shown = f"{planted:>11.4g}" if planted is not None else f"{'':>11}"
            lines.append(f"{shift + ' ' + label:<22}{moments:>11.4g}{by_reml}{shown}")
    for polarity, card in LEAKAGE_CARDS.items():
        lines.append(f"A_VT {card} (mV um){'':<3}{extraction.avt[polarity]:>11.4g}{'':>11}{study.avt[card]:>11.4g}")
    lines += ["", "mismatch floor through the inverse map, and the within-die variance left over it:"]
    for column, shift in enumerate(PARAMETERS):
        within = float(extraction.fits[shift]["within_var"])
        lines.append(f"  {shift}: within-die variance {within:.4g}, floor {extraction.floor[column]:.4g}, "
                     f"left {within - extraction.floor[column]:+.4g} {UNITS[shift]}^2")
    return "\n".join(lines)
