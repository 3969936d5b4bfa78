import math
from dataclasses import dataclass

import numpy as np

from . import mismatch, readslice, variation
from .mismatch import NoTermError

SAMPLES = 12
LEVEL = 0.90
SPREAD = 24
FIGURES = ("read_delay", "reset_delay", "read_current")
# the monitors measure only these two flavours, so every flavour of a polarity takes their ratio
LEAKAGE_FLAVOURS = {"n": "nfet_01v8", "p": "pfet_01v8"}


class SigmaError(ValueError):
    pass


def ratios(header_text, study, avt):
    """Each polarity's A_VT over the kit's own at the monitors' leakage device.

    avt: {"n": mV um, "p": mV um}, the extracted or the planted coefficients.
    """
    found = {}
    for polarity, flavour in LEAKAGE_FLAVOURS.items():
        value = avt.get(polarity)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SigmaError(f"A_VT of the {polarity} flavours is {value!r}, no coefficient")
        found[polarity] = value / mismatch.kit_avt(header_text, flavour, study.monitor["leak_w"],
                                                   study.monitor["leak_l"])
    return found


def planted_avt(study):
    return {polarity: study.avt[flavour] for polarity, flavour in LEAKAGE_FLAVOURS.items()}


@dataclass
class Sigmas:
    """Threshold sigma in mV of every injected device, and the devices whose card gives none."""
    values: dict
    silent: list
    ratio: dict


def device_sigmas(piece, header_text, ratio):
    """The kit's A_VT of each device's flavour at its geometry, times its polarity's ratio, over sqrt(W L m).

    A device whose card carries no threshold mismatch at its geometry draws none, and is listed.
    """
    devices, copies = readslice.injected_devices(piece)
    coefficients, values, silent = {}, {}, []
    for device in devices + copies:
        key = (device.flavour.key, device.w_um, device.l_um)
        if key not in coefficients:
            try:
                coefficients[key] = mismatch.kit_avt(header_text, *key)
            except NoTermError:
                coefficients[key] = None
        if coefficients[key] is None:
            values[device.path] = 0.0
            silent.append(device.path)
            continue
        values[device.path] = ratio[device.flavour.polarity] * variation.pelgrom_sigma(
            coefficients[key], device.w_um, device.l_um, device.m)
    return Sigmas(values, silent, dict(ratio))


def normal(study, device, sample):
    """The device's standard normal of one sample, drawn by its instance name; the read cell's copy draws the
    cell's own."""
    return variation.standard_normal(study.seed, "slice", f"sample{sample}", device.name)


def sample_offsets(study, piece, shifts, sigmas, sample):
    """Threshold offset in volts of every device: the die's shift of its polarity and its own draw."""
    devices, copies = readslice.injected_devices(piece)
    _, dvthn_mv, dvthp_mv = shifts
    offsets = {}
    for device in devices + copies:
        base = dvthn_mv if device.flavour.polarity == "n" else dvthp_mv
        offsets[device.path] = (base + sigmas.values[device.path] * normal(study, device, sample)) * 1e-3
    return offsets


def sample_label(shifts, ratio, sample, point):
    return readslice.deck_label(f"sample {sample}, A_VT over the kit's {ratio['n']:.6g} (n) {ratio['p']:.6g} (p)",
                                shifts, point)


def sample_decks(study, context, piece, header, point, timing, shifts, sigmas, samples=SAMPLES, first=0):
    decks = []
    for sample in range(first, first + samples):
        offsets = sample_offsets(study, piece, shifts, sigmas, sample)
        decks.append(readslice.slice_deck(piece, context, shifts[0], offsets, point, header, timing,
                                          label=sample_label(shifts, sigmas.ratio, sample, point),
                                          name=f"sample_{context.corner}_{sample}", global_models=True,
                                          spread=SPREAD))
    return decks


def spread(piece, deck, values, shifts, sigmas):
    """Each flavour's read-back gate-source draws over their intended sigmas: the root mean square of each
    device's draw in its own sigma, and the count of devices read."""
    devices, _ = readslice.injected_devices(piece)
    by_figure = {f"rb_gs_{readslice.instance_name(device.path)}": device for device in devices}
    by_flavour = {}
    for figure in deck.probes:
        if not figure.startswith("rb_gs_"):
            continue
        device = by_figure[figure]
        polarity = device.flavour.polarity
        sigma_v = sigmas.values[device.path] * 1e-3
        if sigma_v == 0:
            continue
        base = (shifts[1] if polarity == "n" else shifts[2]) * 1e-3
        drawn = (-values[figure] if polarity == "n" else values[figure]) - base
        total, count = by_flavour.get(device.flavour.key, (0.0, 0))
        by_flavour[device.flavour.key] = (total + (drawn / sigma_v) ** 2, count + 1)
    return {flavour: (math.sqrt(total / count), count) for flavour, (total, count) in by_flavour.items()}


def sigma(values):
    """Sample standard deviation; fewer than two finite values fail."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SigmaError(f"a sigma needs two or more finite samples, not {values.tolist()}")
    return float(values.std(ddof=1))


def interval(value, count, level=LEVEL):
    """The sampling interval of a sample sigma of count samples, from the chi-square of count - 1 degrees."""
    from scipy.stats import chi2
    if count < 2:
        raise SigmaError(f"no sampling interval for {count} samples")
    freedom = count - 1
    tail = (1 - level) / 2
    return (value * math.sqrt(freedom / chi2.ppf(1 - tail, freedom)),
            value * math.sqrt(freedom / chi2.ppf(tail, freedom)))


@dataclass
class Spread:
    """Sigma and mean of each figure over a die's samples, with the noise-free deck's figures at its shifts."""
    name: str
    shifts: tuple
    ratio: dict
    samples: list
    noise_free: dict
    readback: dict

    def sigma(self, figure):
        return sigma([values[figure] for values in self.samples])

    def mean(self, figure):
        return float(np.mean([values[figure] for values in self.samples]))

    def interval(self, figure):
        return interval(self.sigma(figure), len(self.samples))

    def mean_shift(self, figure):
        """The samples' mean less the noise-free deck's figure, over the latter."""
        if self.noise_free is None:
            raise SigmaError(f"{self.name}: no noise-free deck was run beside the samples")
        return (self.mean(figure) - self.noise_free[figure]) / self.noise_free[figure]


SIGMA_BOUND = 0.25


def sigma_ratio_passes(predicted, direct):
    """The predicted sigma within 25% of the direct one."""
    if not (direct > 0 and math.isfinite(predicted) and math.isfinite(direct)):
        raise SigmaError(f"sigmas {predicted!r} and {direct!r} cannot be compared")
    return abs(predicted / direct - 1) <= SIGMA_BOUND


def map_sigma(mean, relative, die_avt, sample_avt):
    """A die's sigma on the map: the view die's relative sigma times the die's own predicted mean, scaled by the
    root mean square of the die's A_VT over the samples' A_VT of each polarity."""
    for polarity in LEAKAGE_FLAVOURS:
        if not (die_avt.get(polarity, 0) > 0 and sample_avt.get(polarity, 0) > 0):
            raise SigmaError(f"A_VT of the {polarity} flavours is missing")
    scale = math.sqrt(sum((die_avt[p] / sample_avt[p]) ** 2 for p in LEAKAGE_FLAVOURS) / len(LEAKAGE_FLAVOURS))
    return relative * mean * scale


def view_side(die_side, die_margin, views):
    """The view die whose relative sigma a die takes: the one on its own side of the boundary, or the nearer
    one where both lie on one side.

    views: {name: (side, margin)}, margins along the surface's first axis.
    """
    own = [name for name, (side, _) in views.items() if side == die_side]
    if len(own) == 1:
        return own[0]
    pool = own or list(views)
    return min(pool, key=lambda name: (abs(views[name][1] - die_margin), name))


def run_spread(study, context, piece, header, point, timing, name, shifts, sigmas, samples=SAMPLES, first=0,
               executor=None, report=None, noise_free=True):
    """A die's samples, with its noise-free deck at the same shifts where noise_free is set; every sample is
    read back, and each flavour's drawn spread is gathered over the samples."""
    from . import inject, spice
    nominal, found = readslice.run_shifts(context, piece, header, point, [shifts] if noise_free else [], timing,
                                          executor)
    noise_free = found[0] if noise_free else None
    decks = sample_decks(study, context, piece, header, point, timing, shifts, sigmas, samples, first)
    jobs = [(deck.text, deck.name, deck.expected) for deck in decks]
    if report is None:
        results = spice.run_all(jobs, executor)
    else:
        from concurrent.futures import ThreadPoolExecutor
        from . import survey
        with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
            counter = survey._Counter(len(jobs), lambda done, total: report(done, total, f"sample decks of {name}"))
            results = spice.run_all(jobs, survey._Counting(pool, counter))
    pooled = {}
    for deck, values in zip(decks, results):
        inject.check_readback(deck.name, values, nominal, deck.probes, deck.dl_m)
        readslice.check_sense(deck.name, values, timing)
        for flavour, (ratio, count) in spread(piece, deck, values, shifts, sigmas).items():
            total, number = pooled.get(flavour, (0.0, 0))
            pooled[flavour] = (total + ratio * ratio * count, number + count)
    readback = {flavour: (math.sqrt(total / number), number) for flavour, (total, number) in pooled.items()}
    return Spread(name, tuple(shifts), dict(sigmas.ratio), results, noise_free, readback)


def current_by_sensitivity(context, piece, shifts, sigmas, step_v=5e-3):
    """The read current's sigma as the root sum of squares of each read-cell device's sensitivity (operating
    points at +step and -step on its gate source) times its own sigma."""
    from . import spice
    offsets = readslice.uniform_offsets(piece, shifts[1], shifts[2])
    text, copies, figures = readslice.read_cell_deck(piece, context, shifts[0], offsets, step_v)
    values = spice.run(text, f"read_cell_{context.corner}", figures)
    total = 0.0
    for k, device in enumerate(copies):
        slope = (values[f"current_up_{k}"] - values[f"current_down_{k}"]) / (2 * step_v)
        total += (slope * sigmas.values[device.path] * 1e-3) ** 2
    return math.sqrt(total), values["read_current"]


@dataclass
class Stage:
    views: dict
    direct: Spread
    sigma_die: str
    silent: list
    sensitivity: tuple
    view_of: dict
    map: dict


def run_sigma(prediction, context, piece, header, point, timing, executor=None, report=None):
    """Samples at each view die's predicted shifts with the extracted A_VT, the direct samples at the sigma die's
    planted shifts with the planted A_VT and the same draws, and every die's sigma on the map."""
    from . import predict
    study = prediction.study
    predicted = device_sigmas(piece, context.header, ratios(context.header, study, prediction.extraction.avt))
    planted = device_sigmas(piece, context.header, ratios(context.header, study, planted_avt(study)))
    from concurrent.futures import ThreadPoolExecutor
    from . import spice
    by_name = {item.name: item for item in prediction.dies}
    names = list(dict.fromkeys((prediction.fastest, prediction.slowest)))
    sigma_die = prediction.slowest

    # the three dies' decks share one pool of ngspice workers, so no die waits on another's last deck
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool, ThreadPoolExecutor(max_workers=4) as waiting:
        shared = executor or pool
        spreads = {name: waiting.submit(run_spread, study, context, piece, header, point, timing, name,
                                        by_name[name].shifts, predicted, executor=shared, report=report)
                   for name in names}
        # the shift of the mean is the predicted side's, so the direct side runs no noise-free deck
        direct = waiting.submit(run_spread, study, context, piece, header, point, timing, sigma_die,
                                predict.planted_shifts(study, by_name[sigma_die].die), planted, executor=shared,
                                report=report, noise_free=False)
        sensitivity = waiting.submit(current_by_sensitivity, context, piece, by_name[sigma_die].shifts, predicted)
        views = {name: item.result() for name, item in spreads.items()}
        direct, sensitivity = direct.result(), sensitivity.result()

    surface = prediction.surface
    marks = {name: (prediction.means[name]["side"], surface.margin(by_name[name].shifts)) for name in views}
    view_of, sigmas = {}, {}
    for name, means in prediction.means.items():
        chosen = view_side(means["side"], surface.margin(by_name[name].shifts), marks)
        view_of[name] = chosen
        sigmas[name] = {figure: map_sigma(means[figure], views[chosen].sigma(figure)
                                          / prediction.means[chosen][figure],
                                          prediction.extraction.avt, prediction.extraction.avt)
                        for figure in FIGURES}
    return Stage(views, direct, sigma_die, predicted.silent, sensitivity, view_of, sigmas)


def figures(stage):
    result = {"sigma_samples": len(stage.direct.samples), "sigma_devices_without_mismatch": len(stage.silent)}
    predicted = stage.views[stage.sigma_die]
    for figure in FIGURES:
        unit, scale = ("ua", 1e6) if figure == "read_current" else ("ps", 1e12)
        result[f"sigma_die_{figure}_ratio"] = predicted.sigma(figure) / stage.direct.sigma(figure)
        result[f"sigma_die_{figure}_predicted_{unit}"] = predicted.sigma(figure) * scale
        result[f"sigma_die_{figure}_direct_{unit}"] = stage.direct.sigma(figure) * scale
    for number, (name, spread_) in enumerate(stage.views.items()):
        label = "slowest" if name == stage.sigma_die else "fastest"
        for figure in FIGURES:
            result[f"{label}_{figure}_relative_sigma"] = spread_.sigma(figure) / spread_.mean(figure)
            result[f"{label}_{figure}_mean_shift"] = spread_.mean_shift(figure)
        ratios_ = [value for value, _ in spread_.readback.values()]
        result[f"{label}_readback_spread_least"] = min(ratios_)
        result[f"{label}_readback_spread_greatest"] = max(ratios_)
    rss, _ = stage.sensitivity
    result["read_current_sigma_over_sensitivity"] = predicted.sigma("read_current") / rss
    return result


# the direct side of the figure set draws from its own sample numbers, so the two sides are independent
DIRECT_FIRST = 1000
FIGURE_SET_SAMPLES = 48


@dataclass
class FigureSet:
    rows: list
    model: tuple


def figure_set_dies(prediction):
    """The fastest and slowest die and the two dies a third and two thirds of the way between them by rank."""
    ranked = sorted(prediction.means, key=lambda name: (prediction.means[name]["read_delay"], name))
    picks = [ranked[0], ranked[len(ranked) // 3], ranked[2 * len(ranked) // 3], ranked[-1]]
    return list(dict.fromkeys(picks))


def run_figure_set(prediction, stage, context, piece, header, point, timing, samples=FIGURE_SET_SAMPLES,
                   executor=None, report=None):
    """Predicted against direct sigma at four dies with independent draws on the two sides, and the map's
    sigma at the first die between against that die's own samples."""
    from . import predict
    study = prediction.study
    predicted = device_sigmas(piece, context.header, ratios(context.header, study, prediction.extraction.avt))
    planted = device_sigmas(piece, context.header, ratios(context.header, study, planted_avt(study)))
    by_name = {item.name: item for item in prediction.dies}
    rows = []
    for name in figure_set_dies(prediction):
        own = run_spread(study, context, piece, header, point, timing, name, by_name[name].shifts, predicted,
                         samples, executor=executor, report=report)
        direct = run_spread(study, context, piece, header, point, timing, name,
                            predict.planted_shifts(study, by_name[name].die), planted, samples, DIRECT_FIRST,
                            executor=executor, report=report, noise_free=False)
        rows.append((name, own, direct))
    between = rows[1] if len(rows) > 2 else rows[0]
    model = (between[0], stage.map[between[0]]["read_delay"], between[1].sigma("read_delay"))
    return FigureSet(rows, model)


def _interval_text(spread_, figure, scale, unit):
    low, high = spread_.interval(figure)
    return f"{spread_.sigma(figure) * scale:.3f} {unit} ({low * scale:.3f} to {high * scale:.3f})"


def markdown(prediction, stage, figure_set=None):
    """The report's section on sigma."""
    from . import survey
    lines = ["## Sigma of the access time", "",
             f"Each slice device draws its own threshold offset through its gate source, with the kit's A_VT of its "
             f"flavour at its geometry times the extracted (or planted) A_VT over the kit's own of nfet_01v8 or "
             f"pfet_01v8. {len(stage.silent)} devices draw none, because the kit's card of their flavour carries no "
             f"threshold mismatch at their geometry. Every sigma is given with its 90% sampling interval.", "",
             "| die | side | samples | read arc sigma | relative | reset arc sigma | read current sigma "
             "| mean shift of the read arc |", "|---|---|---|---|---|---|---|---|"]
    for name, item in stage.views.items():
        lines.append(f"| {name} | {prediction.means[name]['side']} | {len(item.samples)} | "
                     f"{_interval_text(item, 'read_delay', 1e12, 'ps')} | "
                     f"{item.sigma('read_delay') / item.mean('read_delay'):.4f} | "
                     f"{_interval_text(item, 'reset_delay', 1e12, 'ps')} | "
                     f"{_interval_text(item, 'read_current', 1e6, 'uA')} | {100 * item.mean_shift('read_delay'):+.3f}% |")
    predicted, direct = stage.views[stage.sigma_die], stage.direct
    ratio = predicted.sigma("read_delay") / direct.sigma("read_delay")
    lines += ["", f"Sigma proof at the slowest predicted die, {stage.sigma_die}: {len(direct.samples)} direct decks at its "
              f"planted shifts with the planted A_VT give {_interval_text(direct, 'read_delay', 1e12, 'ps')}, and the "
              f"predicted side {_interval_text(predicted, 'read_delay', 1e12, 'ps')}, a ratio of {ratio:.4f} against "
              f"the bound of 0.75 to 1.25. Both sides draw the same normals, which cancels the sampling error of the "
              f"ratio, so the ratio tests the extraction of the die's shifts and of A_VT. Each side's own sigma still "
              f"carries its sampling interval.", ""]
    rss, _ = stage.sensitivity
    lines += [f"Read current's sigma at {stage.sigma_die} from the read cell's operating points (each device moved "
              f"5 mV either way, root sum of squares of sensitivity times sigma): {rss * 1e6:.4f} uA, against "
              f"{predicted.sigma('read_current') * 1e6:.4f} uA over the samples.", ""]
    lines += ["Gate-source draws read back from each sample deck, root mean square in each device's own sigma:", "",
              "| die | " + " | ".join(sorted(predicted.readback)) + " |",
              "|---|" + "---|" * len(predicted.readback)]
    for name, item in [*stage.views.items(), (f"{stage.sigma_die} (direct)", direct)]:
        lines.append(f"| {name} | " + " | ".join(f"{item.readback[key][0]:.3f} ({item.readback[key][1]})"
                                                 for key in sorted(item.readback)) + " |")
    for number in sorted({item.die.wafer for item in prediction.dies}):
        values = {item.die.index: stage.map[item.name]["read_delay"] * 1e12 for item in prediction.dies
                  if item.die.wafer == number and item.name in stage.map}
        lines += ["", f"Wafer {number}, sigma of the read arc in ps. This map is a model: each die takes the "
                  f"relative sigma of the view die on its side of the boundary (the nearer one where both lie on one "
                  f"side) times its own predicted mean, scaled by its A_VT over the samples'. Every die takes the "
                  f"plan's extracted A_VT.", "", "```", survey.text_map(prediction.study, values), "```"]
    if figure_set is not None:
        lines += ["", f"Independent draws, {len(figure_set.rows[0][1].samples)} samples a side (the direct side from "
                  f"sample {DIRECT_FIRST}), beside the reference's roughly 12% error in predicting a standard "
                  f"deviation, which is not a pass mark:", "",
                  "| die | predicted sigma | direct sigma | error |", "|---|---|---|---|"]
        for name, own, other in figure_set.rows:
            error = own.sigma("read_delay") / other.sigma("read_delay") - 1
            lines.append(f"| {name} | {_interval_text(own, 'read_delay', 1e12, 'ps')} | "
                         f"{_interval_text(other, 'read_delay', 1e12, 'ps')} | {100 * error:+.1f}% |")
        name, mapped, own = figure_set.model
        lines += ["", f"The map's sigma of {name} is {mapped * 1e12:.3f} ps against {own * 1e12:.3f} ps over its own "
                  f"samples ({100 * (mapped / own - 1):+.1f}%)."]
    lines.append("")
    return "\n".join(lines)
