from dataclasses import dataclass

import numpy as np

from . import extract, variation, wafer
from .study import PARAMETERS, StudyError

LEAST_ODDS = 0.90
COEFFICIENT_BAND = 0.10
SIGMA_BAND = 0.25
FIGURES = ("freq_norm", "leak_n_norm", "leak_p_norm")


@dataclass
class Gate:
    plan: str
    name: str
    planted: float
    band: float
    odds: float = float("nan")


def site_levels(study, plan):
    """Planted shifts of every site of a plan without the die-to-die draw: (sites, 3)."""
    levels = np.zeros((len(plan.sites), len(PARAMETERS)))
    for row, site in enumerate(plan.sites):
        u, v = wafer.die_position(study, site.die)
        s, t = wafer.tile_position(study, site.tile)
        for column, name in enumerate(PARAMETERS):
            model = study.model[name]
            levels[row, column] = (model["wafer_offset"][site.wafer - 1]
                                   + variation.polynomial(model["across"], u, v, wafer.ACROSS_TERMS)
                                   + variation.polynomial(model["within"], s, t, wafer.WITHIN_TERMS)
                                   + model["pattern"][site.pattern])
    return levels


def gates(study, plan):
    """What the plan must recover: every planted nonzero coefficient of its fits and every die sigma."""
    found = []
    for name in PARAMETERS:
        model = study.model[name]
        if plan.across is not None:
            for term in wafer.ACROSS_TERMS:
                if model["across"][term]:
                    found.append(Gate(plan.name, f"{name}.{term}", model["across"][term], COEFFICIENT_BAND))
            if model["wafer_sigma"] == 0:
                for number in sorted({die.wafer for die in plan.dies}):
                    if model["wafer_offset"][number - 1]:
                        found.append(Gate(plan.name, f"{name}.W{number}", model["wafer_offset"][number - 1],
                                          COEFFICIENT_BAND))
            if model["die_sigma"]:
                found.append(Gate(plan.name, f"{name}.die_sigma", model["die_sigma"], SIGMA_BAND))
        if "s" in plan.within[1]:
            for term in wafer.WITHIN_TERMS:
                if model["within"][term]:
                    found.append(Gate(plan.name, f"{name}.{term}", model["within"][term], COEFFICIENT_BAND))
    return found


def simulate(study, plan, jacobian, noise, seeds):
    """Recovered figures of the plan's fits over seeds, from linearised monitor figures.

    Each seed plants fresh die-to-die draws and fresh site noise with the covariance of the
    monitor figures, makes the figures through the Jacobian, inverts them through it and fits.
    Returns {shift: fit dict} with arrays over seeds.
    """
    jacobian = np.asarray(jacobian, dtype=float)
    noise = np.asarray(noise, dtype=float)
    if jacobian.shape != (3, 3) or noise.shape != (3, 3):
        raise StudyError("the odds study needs a 3 by 3 Jacobian and a 3 by 3 noise covariance")
    try:
        factor = np.linalg.cholesky(noise)
        inverse = np.linalg.inv(jacobian)
    except np.linalg.LinAlgError as error:
        raise StudyError(f"the odds study cannot use the monitors' Jacobian or noise: {error}") from None
    generator = variation.generator(study.seed, "odds", study.name, plan.name)
    levels = site_levels(study, plan)
    die_of = np.array([[die.wafer, *die.index] for die in plan.dies])
    index = {tuple(row): k for k, row in enumerate(die_of.tolist())}
    site_die = np.array([index[(site.wafer, *site.die)] for site in plan.sites])
    sigma_die = np.array([study.model[name]["die_sigma"] for name in PARAMETERS])
    sigma_wafer = np.array([study.model[name]["wafer_sigma"] for name in PARAMETERS])
    site_wafer = np.array([site.wafer for site in plan.sites]) - 1

    draws = generator.standard_normal((seeds, len(plan.dies), 3)) * sigma_die
    wafers = generator.standard_normal((seeds, study.wafers, 3)) * sigma_wafer
    truth = levels[None] + draws[:, site_die] + wafers[:, site_wafer]
    figures = truth @ jacobian.T + generator.standard_normal((seeds, len(plan.sites), 3)) @ factor.T
    recovered = figures @ inverse.T

    fit = extract.nested_fit(plan.within, plan.across)
    return {name: fit(recovered[:, :, column].T) for column, name in enumerate(PARAMETERS)}


def ratio(fits, gate):
    shift, term = gate.name.split(".")
    if term == "die_sigma":
        return extract.sigma(fits[shift]["die_var"]) / gate.planted
    return fits[shift][term] / gate.planted


def _passes(study, name, jacobian, noise, seeds):
    plan = wafer.plan(study, name)
    found = gates(study, plan)
    seeds = study.odds_seeds if seeds is None else seeds
    if seeds < study.odds_seeds:
        raise StudyError(f"the odds study runs {study.odds_seeds} seeds or more, not {seeds}")
    fits = simulate(study, plan, jacobian, noise, seeds)
    return found, np.array([np.abs(ratio(fits, gate) - 1.0) <= gate.band for gate in found]).reshape(len(found), seeds)


def odds(study, name, jacobian, noise, seeds=None):
    """The share of seeds in which each gate of a plan passes."""
    found, passes = _passes(study, name, jacobian, noise, seeds)
    for gate, passed in zip(found, passes):
        gate.odds = float(np.mean(passed))
    return found


def joint(study, name, jacobian, noise, seeds=None):
    """The share of seeds in which every gate of a plan passes at once."""
    found, passes = _passes(study, name, jacobian, noise, seeds)
    if not found:
        raise StudyError(f"plan {name} recovers no planted value, so it has no joint odds")
    return float(np.mean(np.all(passes, axis=0)))


def least(found):
    if not found:
        raise StudyError("the plan recovers no planted value, so it has no odds")
    return min(found, key=lambda gate: (gate.odds, gate.name))


def accept(study, tables):
    """Refuse a study for planting where any gate's odds are below 90%."""
    low = [gate for table in tables for gate in table if not gate.odds >= LEAST_ODDS]
    if low:
        named = ", ".join(f"{gate.plan} {gate.name} {gate.odds:.3f}" for gate in low)
        raise StudyError(f"study {study.name} is refused for planting: odds below {LEAST_ODDS:.2f} for {named}")


def closed_form_se(study, name, jacobian, noise, shift, term):
    """Standard error of one across-wafer coefficient by the least-squares formula."""
    plan = wafer.plan(study, name)
    if plan.across is None:
        raise StudyError(f"plan {name} has no across-wafer fit, so no across-wafer coefficient has a standard error")
    column = PARAMETERS.index(shift)
    inverse = np.linalg.inv(np.asarray(jacobian, dtype=float))
    site_var = (inverse @ np.asarray(noise, dtype=float) @ inverse.T)[column, column]
    design = plan.within[0]
    dies = len(plan.dies)
    share = float(np.mean(np.diag(np.linalg.pinv(design.T @ design))[:dies]))
    matrix, names = plan.across
    unscaled = np.linalg.inv(matrix.T @ matrix)[names.index(term), names.index(term)]
    return float(np.sqrt(unscaled * (study.model[shift]["die_sigma"] ** 2 + share * site_var)))


def table(found):
    lines = [f"{'plan':<13}{'gate':<18}{'planted':>10}{'band':>7}{'odds':>8}"]
    for gate in found:
        lines.append(f"{gate.plan:<13}{gate.name:<18}{gate.planted:>10.4g}{gate.band:>7.2f}{gate.odds:>8.3f}")
    return "\n".join(lines)
