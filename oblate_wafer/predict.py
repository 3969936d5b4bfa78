import math
from dataclasses import dataclass

import numpy as np

from . import slicesurface, variation, wafer
from .study import PARAMETERS, Site, StudyError

MACRO_PATTERN = "P1"


class PredictError(ValueError):
    pass


def macro_tile(study):
    """The centre tile of a die; of an even count, the upper of the two middle tiles."""
    return study.tiles[0] // 2, study.tiles[1] // 2


def macro_site(study, die):
    return Site("macro", die.wafer, die.index, macro_tile(study), MACRO_PATTERN)


def planted_shifts(study, die):
    """The macro's planted die-level shifts: wafer offset, across-wafer term, die draw and within-die term."""
    shifts = variation.site_shifts(study, macro_site(study, die))
    return tuple(float(shifts[name]) for name in PARAMETERS)


def shrinkage(die_var, site_var, sites):
    """The weight of a die's mean residual over its n sites: σ_D² / (σ_D² + σ_site² / n)."""
    if sites < 1:
        return 0.0
    if not (math.isfinite(die_var) and math.isfinite(site_var)) or site_var < 0:
        raise PredictError(f"variance components {die_var!r} and {site_var!r} are no variances")
    if die_var <= 0:
        return 0.0
    return die_var / (die_var + site_var / sites)


def _polynomial(fit, names, x, y):
    return sum(float(fit[name]) * term for name, term in zip(names, (x, y, x * x, x * y, y * y)) if name in fit)


def fitted_level(study, fit, die, tile, pattern=MACRO_PATTERN):
    """Fitted wafer offset, across-wafer polynomial at the die's centre, within-die term at the tile
    (zero where the plan fits none) and pattern offset (P1 is the reference)."""
    offset = f"W{die.wafer}"
    if offset not in fit:
        raise PredictError(f"the fit has no offset of wafer {die.wafer}, so its dies are not predicted")
    u, v = wafer.die_position(study, die.index)
    s, t = wafer.tile_position(study, tile)
    level = float(fit[offset]) + _polynomial(fit, wafer.ACROSS_TERMS, u, v)
    level += _polynomial(fit, wafer.WITHIN_TERMS, s, t)
    if pattern != MACRO_PATTERN:
        if pattern not in fit:
            raise PredictError(f"the fit has no offset of pattern {pattern}")
        level += float(fit[pattern])
    return level


@dataclass(frozen=True)
class DieShift:
    die: wafer.Die
    shifts: tuple
    sites: int
    random: tuple

    @property
    def name(self):
        return self.die.name


def die_residuals(study, fits, sites, values):
    """Each sampled die's mean residual over its sites and their count.

    sites: study.Site of every placed site; values: {shift: array over the sites}.
    """
    sums = {}
    for k, site in enumerate(sites):
        die = wafer.Die(site.wafer, site.die)
        total, count = sums.get(die, (np.zeros(len(PARAMETERS)), 0))
        residual = [values[shift][k] - fitted_level(study, fits[shift], die, site.tile, site.pattern)
                    for shift in PARAMETERS]
        sums[die] = (total + np.array(residual), count + 1)
    return {die: (total / count, count) for die, (total, count) in sums.items()}


def predict_dies(study, extraction):
    """Predicted shifts of the macro on every die of the wafers that the plan's fit covers."""
    plan = extraction.plan
    if plan.across is None:
        raise PredictError(f"plan {plan.name} fits no across-wafer polynomial, so it predicts no die")
    order = {row["site"]: row for row in extraction.placement.rows}
    sites = [site for site in plan.sites if site.name in order]
    values = {shift: np.array([order[site.name][f"{shift}_found"] for site in sites]) for shift in PARAMETERS}
    residuals = die_residuals(study, extraction.fits, sites, values)
    weights = []
    for shift in PARAMETERS:
        die_sigma, _ = extraction.die_sigma(shift)
        weights.append((die_sigma ** 2, float(extraction.fits[shift]["within_var"])))
    wafers = sorted({die.wafer for die in plan.dies})
    found = []
    for number in wafers:
        for index in wafer.die_grid(study):
            die = wafer.Die(number, index)
            residual, count = residuals.get(die, (np.zeros(len(PARAMETERS)), 0))
            random = tuple(shrinkage(die_var, site_var, count) * float(value)
                           for (die_var, site_var), value in zip(weights, residual))
            level = tuple(fitted_level(study, extraction.fits[shift], die, macro_tile(study)) + extra
                          for shift, extra in zip(PARAMETERS, random))
            found.append(DieShift(die, level, count, random))
    return found


def unseen_dies(study, predicted, positions):
    """The unseen die nearest each wafer position (u, v), ties broken by name; a die is taken once."""
    unseen = sorted((item for item in predicted if item.sites == 0), key=lambda item: item.name)
    if len(unseen) < len(positions):
        raise PredictError(f"{len(unseen)} unseen dies for {len(positions)} positions")
    chosen = []
    for u, v in positions:
        left = [item for item in unseen if item not in chosen]
        chosen.append(min(left, key=lambda item: (round(math.dist(wafer.die_position(study, item.die.index),
                                                                  (u, v)), 9), item.name)))
    return chosen


def extremes(predicted_means):
    """The fastest and slowest die: least and greatest predicted mean read arc, ties broken by die name.

    predicted_means: {die name: read arc}.
    """
    if not predicted_means:
        raise PredictError("no predicted die to choose from")
    for name, value in predicted_means.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise PredictError(f"die {name}: predicted read arc {value!r} is no time")
    fastest = min(predicted_means, key=lambda name: (predicted_means[name], name))
    slowest = min(predicted_means, key=lambda name: (-predicted_means[name], name))
    return fastest, slowest


def positions(study):
    """The study's wafer positions of its unseen dies."""
    table = study.data.get("predict", {})
    found = table.get("positions")
    if not found:
        raise StudyError(f"study {study.name} writes no predict.positions")
    for item in found:
        if len(item) != 2 or not all(isinstance(value, (int, float)) for value in item):
            raise StudyError(f"predict.positions: {item!r} is no (u, v) pair")
    return [tuple(float(value) for value in item) for item in found]


@dataclass
class Unseen:
    die: DieShift
    planted: tuple
    predicted: dict
    direct: dict

    def error(self, figure):
        return self.predicted[figure] - self.direct[figure]

    def share(self, figure):
        """The error over the unseen-die bound, 5% or 2 ps whichever is larger, for times; 5% for the current."""
        if figure == "read_current":
            return abs(self.error(figure)) / (UNSEEN_SHARE * abs(self.direct[figure]))
        return abs(self.error(figure)) / unseen_bound(self.direct[figure])


UNSEEN_SHARE = 0.05
UNSEEN_FLOOR_S = 2e-12


def unseen_bound(direct_s):
    if not (isinstance(direct_s, (int, float)) and math.isfinite(direct_s) and direct_s > 0):
        raise PredictError(f"direct time {direct_s!r} is no positive time")
    return max(UNSEEN_SHARE * direct_s, UNSEEN_FLOOR_S)


def worst_unseen(unseen, figure="read_delay"):
    if not unseen:
        raise PredictError("no unseen die to judge")
    return max(unseen, key=lambda item: (item.share(figure), item.die.name))


@dataclass
class Prediction:
    study: object
    plan: str
    corner: str
    extraction: object
    dies: list
    frame: object
    design: list
    brackets: list
    results: list
    surface: object
    checks: list
    check_dies: list
    means: dict
    refused: list
    unseen: list
    fastest: str
    slowest: str
    setup: tuple = ()


def band(surface):
    """Half the width of the boundary's final bracket along the first axis; zero where the span holds one side."""
    return surface.boundary.half_width if surface.boundary is not None else 0.0


def check_dies(surface, predicted, means):
    """Dies whose predicted shifts check the surface: the fastest and slowest, the middle die of each side, and
    the die nearest the boundary outside its bracket; each is off the design's levels."""
    chosen = []

    def add(item):
        if item is not None and item not in chosen and not slicesurface.on_levels(surface.box, item.shifts):
            chosen.append(item)

    ranked = sorted((item for item in predicted if item.name in means),
                    key=lambda item: (means[item.name]["read_delay"], item.name))
    if not ranked:
        raise PredictError("no predicted die to check the surface with")
    add(ranked[0])
    add(ranked[-1])
    for side in slicesurface.SIDES:
        own = [item for item in ranked if means[item.name]["side"] == side]
        if own:
            add(own[len(own) // 2])
    outside = [item for item in ranked if abs(surface.margin(item.shifts)) >= band(surface)]
    if outside and surface.boundary is not None:
        add(min(outside, key=lambda item: (abs(surface.margin(item.shifts)), item.name)))
    return chosen


def within_band(surface, predicted, means):
    """Dies whose predicted shifts lie within the boundary's bracket, so that their side is not settled."""
    if surface.boundary is None:
        return []
    return [item.name for item in predicted if item.name in means and abs(surface.margin(item.shifts)) < band(surface)]


def predicted_means(surface, predicted):
    """The surface at every die's predicted shifts; a die outside the surface's span is refused by name."""
    means, refused = {}, []
    for item in predicted:
        try:
            means[item.name] = surface.evaluate(item.shifts, item.name)
        except slicesurface.SurfaceError as error:
            refused.append((item.name, str(error)))
    return means, refused


def run_prediction(study, context, plan_name, netlist_path, kit_name, every_unseen=False, report=None):
    """The plan's monitor study and extraction, each die's predicted shifts, the slice surface with its check,
    every die's predicted figures, and the unseen dies against their direct decks: the one nearest each of the
    study's positions, or every unseen die."""
    from concurrent.futures import ThreadPoolExecutor
    from . import monitors, readslice, recovery, spice, survey
    response = monitors.response(study, context)
    survey.accept(study, response)
    surveyed = survey.run(study, context, plan_name, report or survey.progress)
    box = recovery.surface_span(study, response, surveyed.rows)
    found = recovery.forward(study, context, box)
    extraction = recovery.extract_plan(study, context, surveyed.plan, surveyed.rows, found.surface)
    if extraction.placement.refused:
        raise PredictError(f"{len(extraction.placement.refused)} sites of plan {plan_name} could not be placed")
    predicted = predict_dies(study, extraction)

    piece, _ = readslice.load_slice(netlist_path)
    header, point = readslice.shipped_point(kit_name)
    _, timing = readslice.first_read(context, piece, header, point, readslice.corner_timing(context.corner))

    def run(shifts, stage):
        with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
            counter = survey._Counter(len(shifts) + 1, lambda done, total: report and report(
                done, total, f"slice decks of the {stage}"))
            _, results = readslice.run_shifts(context, piece, header, point, shifts, timing,
                                              survey._Counting(pool, counter), name="predict")
        return results

    frame = slicesurface.frame(study, [item.shifts for item in predicted])
    design = slicesurface.design(frame)
    results = run(design, "surface grid")
    brackets = []
    for number in range(slicesurface.ROUNDS):
        points = design + brackets
        added = [item for item in slicesurface.bracket(frame, points, [slicesurface.side_of(values)
                                                                       for values in results])
                 if item not in points]
        if not added:
            break
        results += run(added, f"boundary brackets, round {number + 1}")
        brackets += added
    surface = slicesurface.fit(frame, design + brackets, results)

    means, refused = predicted_means(surface, predicted)
    chosen = check_dies(surface, predicted, means)
    candidates = [item for item in predicted if item.name in means]
    if every_unseen:
        targets = sorted((item for item in candidates if item.sites == 0), key=lambda item: item.name)
    else:
        targets = unseen_dies(study, candidates, positions(study))
    planted = [planted_shifts(study, item.die) for item in targets]

    # the check decks and the unseen dies run side by side
    with ThreadPoolExecutor(max_workers=2) as waiting:
        checked = waiting.submit(run, [item.shifts for item in chosen], "surface check")
        direct = waiting.submit(run, planted, "unseen dies")
        checked, direct = checked.result(), direct.result()
    checks = slicesurface.check(surface, [(item.name, item.shifts) for item in chosen], checked)
    unseen = [Unseen(item, shifts, means[item.name], values) for item, shifts, values in zip(targets, planted, direct)]
    fastest, slowest = extremes({name: values["read_delay"] for name, values in means.items()})
    return Prediction(study, plan_name, context.corner, extraction, predicted, frame, design, brackets, results,
                      surface, checks, chosen, means, refused, unseen, fastest, slowest,
                      (piece, header, point, timing))


def histogram(errors, width=0.01):
    """Text histogram of relative errors, one bin of the given width, every bin from the least to the greatest."""
    if not errors:
        raise PredictError("no error to count")
    for value in errors:
        if not math.isfinite(value):
            raise PredictError(f"error {value!r} is not finite")
    low = math.floor(min(errors) / width)
    high = math.floor(max(errors) / width)
    counts = {k: 0 for k in range(low, high + 1)}
    for value in errors:
        counts[math.floor(value / width)] += 1
    lines = []
    for k, count in counts.items():
        lines.append(f"{k * width * 100:+6.1f}% to {(k + 1) * width * 100:+6.1f}%  {count:3d}  {'#' * count}")
    return "\n".join(lines)


def figures(prediction):
    """The bench's figures: the surface check, the unseen dies against their bound, and the refused dies."""
    result = {"dies_predicted": len(prediction.means), "dies_refused": len(prediction.refused),
              "surface_decks": len(prediction.design) + len(prediction.brackets),
              "surface_bracket_decks": len(prediction.brackets),
              "surface_check_decks": len(prediction.check_dies),
              "surface_check_sense_side": sum(1 for item in prediction.checks
                                              if item.figure == "read_delay" and item.side == "sense"),
              "surface_check_bitline_side": sum(1 for item in prediction.checks
                                                if item.figure == "read_delay" and item.side == "bitline")}
    for figure in slicesurface.FIGURES:
        result[f"surface_check_{figure}_worst"] = abs(slicesurface.worst(prediction.checks, figure).error)
    result["surface_check_wrong_side"] = sum(1 for item in prediction.checks
                                             if item.figure == "read_delay" and item.side != item.direct_side)
    result["dies_within_boundary_bracket"] = len(within_band(prediction.surface, prediction.dies, prediction.means))
    result["unseen_dies"] = len(prediction.unseen)
    for figure in ("read_delay", "reset_delay", "read_current"):
        found = worst_unseen(prediction.unseen, figure)
        result[f"unseen_{figure}_worst_share"] = found.share(figure)
        result[f"unseen_{figure}_worst_error"] = abs(found.error(figure) / found.direct[figure])
    result["fastest_read_ns"] = prediction.means[prediction.fastest]["read_delay"] * 1e9
    result["slowest_read_ns"] = prediction.means[prediction.slowest]["read_delay"] * 1e9
    return result


def _shifts(point):
    return f"{point[0]:+.2f} nm, {point[1]:+.1f} mV, {point[2]:+.1f} mV"


def markdown(prediction, command, when):
    """The study's short report: the wafer map of the predicted mean read arc, the unseen dies with their
    histogram, and the surface's check."""
    from . import survey
    study = prediction.study
    lines = [f"# Predicted access time of study {study.name}", "",
             f"Made by `{command}` on {when}: plan {prediction.plan}, corner {prediction.corner}, seed {study.seed}, "
             f"merged slice of port 1 at the middle point of the shipped read arc's index. Every figure below comes "
             f"from that run.", ""]
    lines += ["## Predicted mean read arc", ""]
    for number in sorted({item.die.wafer for item in prediction.dies}):
        means = {item.die.index: prediction.means[item.name]["read_delay"] * 1e9
                 for item in prediction.dies if item.die.wafer == number and item.name in prediction.means}
        lines += [f"Wafer {number}, read arc in ns (clk1 falling to dout1 rising), one digit a die from the least "
                  f"(0) to the greatest (9):", "", "```", survey.text_map(study, means), "```", ""]
    fastest, slowest = (prediction.means[name] for name in (prediction.fastest, prediction.slowest))
    lines += [f"The fastest die is {prediction.fastest} ({fastest['read_delay'] * 1e9:.4f} ns, {fastest['side']} "
              f"side) and the slowest is {prediction.slowest} ({slowest['read_delay'] * 1e9:.4f} ns, "
              f"{slowest['side']} side). {len(prediction.means)} dies were predicted and {len(prediction.refused)} "
              f"refused.", ""]
    for name, message in prediction.refused:
        lines.append(f"- refused {name}: {message}")
    lines += ["## Unseen dies", "",
              "Each unseen die's direct run is a noise-free slice deck at its planted shifts. The bound is 5% or "
              "2 ps of the direct read arc, whichever is larger.", "",
              "| die | predicted shifts | planted shifts | direct read (ns) | predicted read (ns) | error | of bound "
              "| reset error | current error |", "|---|---|---|---|---|---|---|---|---|"]
    for item in prediction.unseen:
        lines.append(f"| {item.die.name} | {_shifts(item.die.shifts)} | {_shifts(item.planted)} | "
                     f"{item.direct['read_delay'] * 1e9:.4f} | {item.predicted['read_delay'] * 1e9:.4f} | "
                     f"{100 * item.error('read_delay') / item.direct['read_delay']:+.2f}% | "
                     f"{item.share('read_delay'):.3f} | "
                     f"{100 * item.error('reset_delay') / item.direct['reset_delay']:+.2f}% | "
                     f"{100 * item.error('read_current') / item.direct['read_current']:+.2f}% |")
    errors = [item.error("read_delay") / item.direct["read_delay"] for item in prediction.unseen]
    worst = worst_unseen(prediction.unseen)
    lines += ["", f"Error of the predicted read arc over {len(errors)} unseen dies, one bin a percent:", "", "```",
              histogram(errors), "```", "",
              f"The worst unseen die is {worst.die.name}, {worst.share('read_delay'):.3f} of its bound.", ""]
    surface = prediction.surface
    lines += ["## Slice surface", "",
              f"{len(prediction.design)} grid decks and {len(prediction.brackets)} decks either side of the "
              f"boundary, {surface.counts['bitline']} on the bitline side and {surface.counts['sense']} on the "
              f"sense-enable side. Each check deck sits at a die's predicted shifts, off the grid's levels; its "
              f"piece is the surface's and its regime the deck's own. The check's limit is 1%.", "",
              "| die | shifts | piece | regime | read | sense enable | reset | read current |",
              "|---|---|---|---|---|---|---|---|"]
    for item in prediction.check_dies:
        row = {check.figure: check for check in prediction.checks if check.name == item.name}
        read = row["read_delay"]
        lines.append(f"| {item.name} | {_shifts(item.shifts)} | {read.side} | {read.direct_side} | "
                     + " | ".join(f"{100 * row[figure].error:+.3f}%" for figure in slicesurface.FIGURES) + " |")
    uncertain = within_band(surface, prediction.dies, prediction.means)
    lines += ["", f"The boundary's last brackets are {2 * band(surface):.4f} wide in the first axis's coordinate, "
              f"which runs from -1 to 1 across the frame. "
              f"{len(uncertain)} dies lie within half that width of it, so their piece is not settled and their "
              f"predicted read arc can miss by the jump between the pieces"
              + (": " + ", ".join(uncertain) + "." if uncertain else "."), ""]
    return "\n".join(lines)


def plan_name(study):
    name = study.data.get("predict", {}).get("plan")
    if not name:
        raise StudyError(f"study {study.name} writes no predict.plan")
    if name not in study.plans:
        raise StudyError(f"predict.plan {name} is not a plan of study {study.name}")
    return name


def progress(done, total, what="monitor decks"):
    import sys
    print(f"{what} done: {done} of {total}", file=sys.stderr, flush=True)
