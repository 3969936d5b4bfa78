import argparse
import dataclasses
import sys

import os
from pathlib import Path

from . import (extracted, grid, inject, kit, liberty, mismatch, monitors, netlist, odds, pins, predict, readslice, recovery, shipped,
               slicesigma, slicesurface, spice, study, survey, variation, sta, views, wafer)
from .globalmodels import ModelError
from .shipped import ShippedError
from .extract import ExtractError


def odds_bench(loaded, context):
    """The monitors' Jacobian and site noise, and the least odds over the gates of each plan."""
    response = monitors.response(loaded, context)
    result = response.figures()
    for name in loaded.plans:
        result[f"least_odds_{name}"] = odds.least(odds.odds(loaded, name, response.jacobian, response.noise)).odds
        result[f"joint_odds_{name}"] = odds.joint(loaded, name, response.jacobian, response.noise)
    return result


def extract_bench(loaded, context):
    """Every plan of the study through the monitors and the extraction: sample counts, the
    checkerboard's frequency coefficients in u and v over their first-order prediction, the
    surface's round trip, and every recovery gate of each plan over its planted value."""
    response = monitors.response(loaded, context)
    survey.accept(loaded, response)
    surveys = {name: survey.run(loaded, context, name) for name in loaded.plans}
    box = recovery.surface_span(loaded, response, [row for surveyed in surveys.values() for row in surveyed.rows])
    found = recovery.forward(loaded, context, box)
    result = recovery.roundtrip_figures(loaded, recovery.roundtrip(loaded, context, found))
    for name, surveyed in surveys.items():
        result[f"samples_{name}"] = len(surveyed.rows)
        result[f"{name}_sites_near_edge"] = len(recovery.near_edge(loaded, surveyed.plan, box))
        if name == "checkerboard":
            fit = survey.fit_metric(surveyed, "freq_norm")
            for term in ("u", "v"):
                predicted = survey.predicted_coefficient(loaded, response, "freq_norm", term)
                result[f"freq_{term}_fitted"] = float(fit[term])
                result[f"freq_{term}_predicted"] = predicted
                result[f"freq_{term}_ratio"] = float(fit[term]) / predicted
        extraction = recovery.extract_plan(loaded, context, surveyed.plan, surveyed.rows, found.surface)
        result.update(recovery.figures(loaded, extraction))
        checked = recovery.noise_check(loaded, context, found.surface, extraction.avt, response.noise)
        result.update({f"{name}_noise_ratio_{figure}": value for figure, value in checked.items()})
    return result

def slice_netlist(loaded):
    """Inside signoff the macro's netlist is the one signoff gives; outside, the kit's."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    return readslice.macro_netlist(loaded.kit)


def slice_bench(loaded, context):
    return readslice.slice_bench(context, slice_netlist(loaded), loaded.kit)


def grid_bench(loaded, context):
    return grid.grid_bench(context, slice_netlist(loaded), loaded.kit)


def pin_bench(loaded, context):
    return pins.pin_bench(context, slice_netlist(loaded))


def predict_bench(loaded, context):
    """The study's prediction plan through the extraction and the slice surface, with its unseen dies."""
    # signoff hands this bench the macro's netlist, so the ring's cell comes from the kit's own netlist,
    # whose cell text is the one that signoff hands the study's benches
    context = dataclasses.replace(context, netlist=kit.cell_netlist(loaded.kit).read_text())
    from concurrent.futures import ThreadPoolExecutor
    found = predict.run_prediction(loaded, context, predict.plan_name(loaded), slice_netlist(loaded), loaded.kit)

    # the sigma stage, the view grids and the view dies' setup and hold need only the prediction, so their decks
    # share one pool
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool, ThreadPoolExecutor(max_workers=3) as waiting:
        stage = waiting.submit(slicesigma.run_sigma, found, context, *found.setup, executor=pool)
        grids = waiting.submit(views.prediction_grids, found, context, loaded.kit, executor=pool)
        constraints = waiting.submit(views.die_constraints, found, context, executor=pool)
        stage, grids, constraints = stage.result(), grids.result(), constraints.result()
    measured = views.measure(found, stage, context, slice_netlist(loaded), loaded.kit,
                             f"python3 -m oblate_wafer bench predict --study {loaded.name} (signoff/predict.toml)",
                             grids, constraints)
    views.write(measured, views.folder(loaded.name))
    return {**predict.figures(found), **slicesigma.figures(stage), **views.figures(measured)}


def views_bench(loaded, context):
    """The written view of the fastest or slowest die (signoff's corner names it) against direct slice decks off
    its grid, its LVF against the sigma die's direct samples, and its timed paths against ngspice."""
    label = context.corner
    context = dataclasses.replace(context, corner=os.environ.get("SIGNOFF_PROCESS", loaded.corner))
    return views.bench(loaded, context, label, slice_netlist(loaded))


def edges_bench(loaded, context):
    """Both data edges of setup and hold on port 1's inputs in the view that signoff's corner names."""
    return views.edges_bench(loaded, context.corner)


def constraints_bench(loaded, context):
    """The written setup and hold of the die view that signoff's corner names against the bisection at its die."""
    return views.constraints_bench(loaded, context.corner)


BENCHES = {
    "readback": monitors.readback_bench,
    "sense": monitors.sense_bench,
    "mismatch": monitors.mismatch_bench,
    "ringref": monitors.ringref_bench,
    "vthref": monitors.vthref_bench,
    "odds": odds_bench,
    "extract": extract_bench,
    "slice": slice_bench,
    "grid": grid_bench,
    "pins": pin_bench,
    "predict": predict_bench,
    "views": views_bench,
    "edges": edges_bench,
    "constraints": constraints_bench,
}
FAILURES = (study.StudyError, kit.KitError, inject.InjectError, inject.ReadbackError, spice.SpiceError,
            monitors.BenchError, ExtractError, readslice.SliceError, netlist.NetlistError, ModelError, ShippedError,
            grid.GridError, pins.PinError, predict.PredictError, slicesurface.SurfaceError, slicesigma.SigmaError, mismatch.MismatchError, views.ViewError,
            liberty.LibertyError, sta.StaError, extracted.ExtractedError, OSError)


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.9g}")


def command_sites(arguments):
    loaded = study.load(arguments.study)
    for site in loaded.sites.values():
        shifts = variation.site_shifts(loaded, site)
        print(f"{site.name} {site.path} dl_nm = {shifts['dl']:.4f} dvthn_mv = {shifts['dvthn']:.4f} "
              f"dvthp_mv = {shifts['dvthp']:.4f}")


def command_monitor(arguments):
    loaded = study.load(arguments.study)
    context = monitors.Context.from_study(loaded, arguments.corner)
    sites = list(loaded.sites.values())
    nominal, samples = monitors.run_monitor(loaded, context, [{"site": site} for site in sites])
    print(f"study {loaded.name}, corner {context.corner}, seed {loaded.seed}")
    print(f"nominal freq_ghz = {nominal['freq'] * 1e-9:.6f}")
    for site, sample in zip(sites, samples):
        shifts = variation.site_shifts(loaded, site)
        print(f"site {site.name} {site.path}: dl {shifts['dl']:+.3f} nm, dvthn {shifts['dvthn']:+.3f} mV, "
              f"dvthp {shifts['dvthp']:+.3f} mV")
        readback = ", ".join(f"{name} {value:+.4f} {'nm' if 'leff' in name else 'mV'}"
                             for name, value in sample["readback"].items())
        print(f"  readback within tolerance: {readback}")
        print_figures({"freq_norm": sample["freq_norm"], "leak_n_norm": sample["leak_n_norm"],
                       "leak_p_norm": sample["leak_p_norm"]}, f"  {site.name}.")


def command_wafer(arguments):
    loaded = study.load(arguments.study)
    names = [arguments.plan] if arguments.plan else list(loaded.plans)
    marked = set()
    for name in names:
        plan = wafer.plan(loaded, name)
        marked |= set(plan.dies)
        print(f"plan {name}: {len(plan.sites)} sites on {len(plan.dies)} dies, "
              f"{len({site.tile for site in plan.sites})} tile positions")
    grid = wafer.die_grid(loaded)
    for number in range(1, loaded.wafers + 1):
        print(f"\nwafer {number} of study {loaded.name}, {len(grid)} dies ('#' sampled, '.' not):")
        print(wafer.die_map(loaded, marked, number))


def print_response(loaded, response):
    print(f"monitor response of study {loaded.name} at {response.corner}: central differences of "
          f"{loaded.benches['jacobian_dl_nm']:g} nm and {loaded.benches['jacobian_dvth_mv']:g} mV, "
          f"noise from {response.samples} mismatch samples of site {loaded.benches['mismatch_site']}")
    print(f"{'':<14}{'dl (1/nm)':>13}{'dvthn (1/mV)':>14}{'dvthp (1/mV)':>14}{'noise sigma':>13}")
    for row, figure in enumerate(monitors.RESPONSE_FIGURES):
        cells = "".join(f"{value:>14.5g}" for value in response.jacobian[row])
        print(f"{figure:<14}{cells}{response.noise[row][row] ** 0.5:>13.4g}")


def command_odds(arguments):
    loaded = study.load(arguments.study)
    context = monitors.Context.current(loaded)
    response = monitors.response(loaded, context)
    print_response(loaded, response)
    tables = []
    for name in loaded.plans:
        found = odds.odds(loaded, name, response.jacobian, response.noise)
        tables.append(found)
        print(f"\nodds over {loaded.odds_seeds} seeds, plan {name}:")
        print(odds.table(found) if found else "no planted value to recover")
        if found:
            print(f"joint odds, every gate of the plan at once: "
                  f"{odds.joint(loaded, name, response.jacobian, response.noise):.3f}")
    odds.accept(loaded, tables)
    print(f"\nstudy {loaded.name} is accepted for planting: every gate's odds are at least {odds.LEAST_ODDS:.2f}")


def command_study(arguments):
    loaded = study.load(arguments.study)
    context = monitors.Context.current(loaded)
    response = monitors.response(loaded, context)
    survey.accept(loaded, response)
    surveyed = survey.run(loaded, context, arguments.plan)
    path = spice.build_root() / "survey" / loaded.name / f"{arguments.plan}.tsv"
    survey.write_table(surveyed, path)
    print(survey.report(surveyed, response))
    print(f"\ntable of every site: {path}")


def command_extract(arguments):
    loaded = study.load(arguments.study)
    wafer.plan(loaded, arguments.plan)
    context = monitors.Context.current(loaded)
    response = monitors.response(loaded, context)
    survey.accept(loaded, response)
    surveyed = survey.run(loaded, context, arguments.plan)
    box = recovery.surface_span(loaded, response, surveyed.rows)
    found = recovery.forward(loaded, context, box)
    trip = recovery.roundtrip(loaded, context, found)
    extraction = recovery.extract_plan(loaded, context, surveyed.plan, surveyed.rows, found.surface)
    study_name = arguments.study or "default"
    print(f"oblate-wafer extract {study_name} --plan {arguments.plan}, corner {context.corner}")
    source = "written in the study" if recovery.span_box(loaded) else "derived from the sites' figures"
    print(f"surface span ({source}): dl {box.low[0]:g} to {box.high[0]:g} nm, dvthn {box.low[1]:g} to "
          f"{box.high[1]:g} mV, dvthp {box.low[2]:g} to {box.high[2]:g} mV")
    print(recovery.report(loaded, extraction, trip))
    if surveyed.plan.across is not None:
        print("\n" + survey.metric_fits(surveyed))
    checked = recovery.noise_check(loaded, context, found.surface, extraction.avt, response.noise)
    print(f"\nsite noise from the recovered A_VT over the noise of {response.samples} mismatch samples: "
          + ", ".join(f"{figure} {value:.3f}" for figure, value in checked.items()))
    if extraction.placement.refused:
        raise ExtractError(f"{len(extraction.placement.refused)} sites of plan {arguments.plan} could not be placed")


def command_slice(arguments):
    """Cut the slice, write its report under build/slice/, and run it at the study's corner."""
    loaded = study.load(arguments.study)
    context = monitors.Context.from_study(loaded, arguments.corner)
    choice = readslice.Choice(previous=arguments.previous, value=arguments.value, pattern=arguments.pattern)
    if arguments.period:
        timing = readslice.Timing(step=arguments.step_ps * 1e-12)
    else:
        timing = readslice.corner_timing(context.corner, arguments.step_ps * 1e-12)
    piece, transistors = readslice.load_slice(readslice.macro_netlist(loaded.kit, arguments.macro), choice,
                                              merged=not arguments.unmerged)
    folder = spice.build_root() / "slice"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(readslice.report(piece))
    print(f"slice report: {folder / 'report.txt'} ({len(piece.kept)} kept, {len(piece.loads)} load devices)")
    if arguments.report_only:
        return
    if arguments.whole_macro:
        header, point = readslice.shipped_point(loaded.kit)
        text = readslice.macro_deck(transistors, context, piece.choice, point, header, timing)
        values = spice.run(text, f"macro_{context.corner}", ["read_delay", "read_slew", "reset_delay", "reset_slew"])
        print_figures({f"macro_{name}_ns": values[name] * 1e9
                       for name in ("read_delay", "read_slew", "reset_delay", "reset_slew")})
        return
    if arguments.constraints:
        header, point = readslice.shipped_point(loaded.kit)
        found = readslice.constraints(context, piece, header, point, timing)
        print_figures({f"{kind}_{readslice.node_name(pin)}_ps": value * 1e12 for (pin, kind), value in found.items()})
        if arguments.record:
            command = f"oblate-wafer slice {arguments.study} --corner {context.corner} --constraints --record"
            Path(arguments.record).write_text(views.constraint_record(found, command))
        return
    if arguments.period:
        header, point = readslice.shipped_point(loaded.kit)
        die = readslice.PERIOD_DIES.get(context.corner)
        if die is None:
            raise readslice.SliceError(f"no period die is set for corner {context.corner}")
        _, values = readslice.run_slice(context, piece, header, point, {"nominal": (0.0, 0.0, 0.0), "period": die},
                                        timing)
        slow = values["period"]
        high, low = readslice.clock_phases(slow["sense_delay"], slow["reset_delay"], slow["reset_slew"])
        print_figures({"period_die_sense_delay_ns": slow["sense_delay"] * 1e9,
                       "period_die_reset_delay_ns": slow["reset_delay"] * 1e9,
                       "period_die_reset_slew_ns": slow["reset_slew"] * 1e9,
                       "period_die_read_delay_ns": slow["read_delay"] * 1e9,
                       "high_ns": high * 1e9, "low_ns": low * 1e9})
        return
    if arguments.one_read:
        header, point = readslice.shipped_point(loaded.kit)
        runs = {"nominal": readslice.SHIFTS["nominal"]} if arguments.nominal_only else readslice.SHIFTS
        one, two = readslice.one_read_ratios(context, piece, header, point, timing, runs=runs)
        for run in runs:
            print_figures({f"{run}_{figure}_{unit}": one[run][figure] * scale for figure, unit, scale in (
                ("read_delay", "ns", 1e9), ("read_slew", "ns", 1e9), ("reset_delay", "ns", 1e9),
                ("reset_slew", "ns", 1e9), ("sense_delay", "ns", 1e9), ("read_current", "ua", 1e6))})
            print_figures({f"{run}_{figure}_one_over_two": one[run][figure] / two[run][figure]
                           for figure in readslice.MERGE_FIGURES})
            misses = readslice.one_read_misses(one[run], two[run])
            print(f"{run}: " + (", ".join(f"{figure} misses by {error:+.4%}" for figure, error in misses.items())
                                if misses else f"every figure within {readslice.ONE_READ_BOUND:.1%}"))
        return
    if arguments.nominal_only:
        header, point = readslice.shipped_point(loaded.kit)
        _, values = readslice.run_slice(context, piece, header, point, {"nominal": (0.0, 0.0, 0.0)}, timing,
                                        global_models=not arguments.kit_models)
        figures = {name: value * 1e9 for name, value in values["nominal"].items()
                   if name in ("read_delay", "read_slew", "reset_delay", "reset_slew", "sense_delay")}
        figures.update({name: values["nominal"][name] for name in ("first_read_max_v", "second_read_max_v")
                        if name in values["nominal"]})
        figures["read_current_ua"] = values["nominal"]["read_current"] * 1e6
        print_figures({(f"{name}_ns" if name in ("read_delay", "read_slew", "reset_delay", "reset_slew",
                                                "sense_delay") else name): value for name, value in figures.items()})
        return
    if (choice, timing) != (readslice.Choice(), readslice.corner_timing(context.corner)) or arguments.unmerged:
        raise readslice.SliceError("the slow and fast dies run only at the default read; add --nominal-only")
    print_figures(readslice.slice_bench(context, readslice.macro_netlist(loaded.kit, arguments.macro), loaded.kit))


def command_grid(arguments):
    """The nominal slice over the shipped read arc's index at a corner, and at tt the shipped comparison."""
    loaded = study.load(arguments.study)
    context = monitors.Context.from_study(loaded, arguments.corner)
    piece, _ = readslice.load_slice(readslice.macro_netlist(loaded.kit))
    header, arc = shipped.read(shipped.liberty_path(loaded.kit, readslice.MACRO))
    timing = grid.one_read_timing(context, piece, header, arc)
    checks = None
    if arguments.check:
        found, checks, extra = grid.refine(context, piece, header, arc, timing, arguments.check)
    else:
        found = grid.run_grid(context, piece, header, arc, timing)
    print(f"oblate-wafer grid {arguments.study} --corner {context.corner}: nominal die, merged slice")
    for figure in grid.FIGURES:
        print("\n" + grid.table_text(found, figure))
    print(f"\nread arc's least ratio in load {grid.least_load_ratio(found, 'read_delay'):.6f}, "
          f"reset arc's {grid.least_load_ratio(found, 'reset_delay'):.6f}")
    if context.corner == "tt":
        print("\n" + grid.shipped_report(found, arc))
    if checks is not None:
        print(f"\ninterpolated against direct runs halfway between neighbours (5% or 2 ps), after "
              f"{arguments.check} rounds at most; points added to grid.ADDED: clock slew {extra['index_1'] or 'none'}, "
              f"load {extra['index_2'] or 'none'}; index now {found.index_1} by {found.index_2}")
        for item in checks:
            print(f"  {'pass' if item.passes else 'MISS'} slew {item.place[0]:g}, load {item.place[1]:g} "
                  f"{item.figure:12s} direct {item.direct * 1e9:.5f} ns, interpolated {item.interpolated * 1e9:.5f} ns, "
                  f"{item.error * 1e12:+.2f} ps")
        worst = max(checks, key=lambda item: abs(item.error) / grid.bound(item.direct))
        print(f"worst: {worst.figure} at slew {worst.place[0]:g}, load {worst.place[1]:g}, "
              f"{abs(worst.error) / grid.bound(worst.direct):.3f} of its bound")


def prediction(arguments, every_unseen):
    """The prediction of the study's plan and the sigma at its view dies."""
    loaded = study.load(arguments.study)
    context = monitors.Context.current(loaded)
    plan = arguments.plan or predict.plan_name(loaded)
    found = predict.run_prediction(loaded, context, plan, readslice.macro_netlist(loaded.kit), loaded.kit,
                                   every_unseen=every_unseen, report=predict.progress)
    stage = slicesigma.run_sigma(found, context, *found.setup, report=predict.progress)
    return loaded, plan, found, stage, context


def write_report(loaded, plan, found, command, stage, figure_set=None):
    import datetime
    folder = spice.build_root() / "report"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{loaded.name}_{plan}.md"
    text = predict.markdown(found, command, datetime.date.today().isoformat())
    path.write_text(text + "\n" + slicesigma.markdown(found, stage, figure_set))
    return path


def command_predict(arguments):
    """Predicted shifts, mean figures and sigma of every die, every unseen die against its direct deck, and
    with --figure-set the sigma at four dies against direct Monte Carlo with independent draws."""
    loaded, plan, found, stage, context = prediction(arguments, not arguments.positions)
    for item in found.dies:
        values = found.means.get(item.name)
        text = (f"read {values['read_delay'] * 1e9:.4f} ns ({values['side']}), reset {values['reset_delay'] * 1e9:.4f} "
                f"ns, read current {values['read_current'] * 1e6:.3f} uA, read sigma "
                f"{stage.map[item.name]['read_delay'] * 1e12:.2f} ps" if values else "refused")
        print(f"{item.name} sites {item.sites} shifts {predict._shifts(item.shifts)}: {text}")
    figure_set = None
    if arguments.figure_set:
        figure_set = slicesigma.run_figure_set(found, stage, context, *found.setup, samples=arguments.figure_set,
                                               report=predict.progress)
    print_figures({**predict.figures(found), **slicesigma.figures(stage)})
    command = (f"oblate-wafer predict {arguments.study} --plan {plan}" + (" --positions" if arguments.positions else "")
               + (f" --figure-set {arguments.figure_set}" if arguments.figure_set else ""))
    print(f"report: {write_report(loaded, plan, found, command, stage, figure_set)}")
    if found.refused:
        raise predict.PredictError(f"{len(found.refused)} dies lie outside the slice surface's span")


def command_report(arguments):
    """The study's Markdown report under build/report/."""
    loaded, plan, found, stage, _ = prediction(arguments, not arguments.positions)
    path = write_report(loaded, plan, found, f"oblate-wafer report {arguments.study} --plan {plan}"
                        + (" --positions" if arguments.positions else ""), stage)
    print(f"report: {path}")


def command_run(arguments):
    """The whole flow on a study: the monitor study of its prediction plan, the extraction, the prediction of
    every die with every unseen die run directly, the sigma at the view dies, and the report."""
    loaded, plan, found, stage, context = prediction(arguments, True)
    name = arguments.study or "default"
    path = write_report(loaded, plan, found, f"oblate-wafer run {name}", stage)
    figures = predict.figures(found)
    print(f"oblate-wafer run {name}: {figures['dies_predicted']} dies predicted, fastest {found.fastest}, slowest "
          f"{found.slowest}, worst unseen die {figures['unseen_read_delay_worst_share']:.3f} of its bound")
    print(f"report: {path}")
    write_views(loaded, found, stage, context, f"oblate-wafer run {name}")


def write_views(loaded, found, stage, context, generator, netlist_path=None):
    measured = views.measure(found, stage, context, netlist_path or readslice.macro_netlist(loaded.kit), loaded.kit,
                             generator)
    for path in views.write(measured, views.folder(loaded.name)):
        print(f"view: {path}")
    return measured


def command_liberty(arguments):
    """Views of the fastest, slowest and nominal die under build/liberty/STUDY/, or with --from-measured the views
    written again from the measurements that an earlier run left there."""
    loaded = study.load(arguments.study)
    if arguments.from_measured:
        target = views.folder(loaded.name)
        for path in views.write(views.load(target / "measured.json"), target):
            print(f"view: {path}")
        return
    loaded, plan, found, stage, context = prediction(arguments, False)
    write_views(loaded, found, stage, context, f"oblate-wafer liberty {arguments.study or 'default'} --plan {plan}")


def command_bench(arguments):
    loaded = study.load(arguments.study)
    context = monitors.Context.current(loaded)
    print_figures(BENCHES[arguments.name](loaded, context))


def parser():
    top = argparse.ArgumentParser(prog="oblate-wafer", description="hierarchical variation to sky130 timing")
    commands = top.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="the whole flow on a study, from the monitors to the report")
    run.add_argument("study", nargs="?", default=None, help="study file (default: the embedded default study)")
    run.set_defaults(handler=command_run, plan=None)
    monitor = commands.add_parser("monitor", help="the monitor bench at every site of a study")
    monitor.add_argument("study", nargs="?", default=None, help="study file (default: the embedded default study)")
    monitor.add_argument("--corner", default=None, help="process corner (default: the study's)")
    monitor.set_defaults(handler=command_monitor)
    for name, handler, text in (("predict", command_predict, "predicted shifts and access time of every die"),
                                ("report", command_report, "the study's Markdown report under build/report/")):
        view = commands.add_parser(name, help=text)
        view.add_argument("study", nargs="?", default=None)
        view.add_argument("--plan", default=None, help="the plan to predict from (default: the study's predict.plan)")
        view.add_argument("--positions", action="store_true",
                          help="run only the unseen die nearest each of the study's positions, not every unseen die")
        view.set_defaults(handler=handler, figure_set=0)
        if name == "predict":
            view.add_argument("--figure-set", type=int, default=0, metavar="SAMPLES",
                              help="predicted against direct sigma at four dies with independent draws, SAMPLES a "
                                   "side (outside CI)")
    liberty_view = commands.add_parser("liberty", help="Liberty views of the fastest, slowest and nominal die")
    liberty_view.add_argument("study", nargs="?", default=None)
    liberty_view.add_argument("--plan", default=None, help="the plan to predict from (default: the study's predict.plan)")
    liberty_view.add_argument("--from-measured", action="store_true",
                              help="write the views again from build/liberty/STUDY/measured.json, running no deck")
    liberty_view.set_defaults(handler=command_liberty, figure_set=0, positions=True)
    sites = commands.add_parser("sites", help="planted shifts of every site of a study")
    sites.add_argument("study", nargs="?", default=None)
    sites.set_defaults(handler=command_sites)
    plan_view = commands.add_parser("wafer", help="the die map of a study with the dies of its plans")
    plan_view.add_argument("study", nargs="?", default=None)
    plan_view.add_argument("--plan", default=None, help="one plan (default: every plan of the study)")
    plan_view.set_defaults(handler=command_wafer)
    odds_view = commands.add_parser("odds", help="monitor response and the odds of every recovery gate")
    odds_view.add_argument("study", nargs="?", default=None)
    odds_view.set_defaults(handler=command_odds)
    survey_view = commands.add_parser("study", help="the monitor deck at every site of a plan")
    survey_view.add_argument("study", nargs="?", default=None)
    survey_view.add_argument("--plan", required=True, help="checkerboard, edge or exhaustive")
    survey_view.set_defaults(handler=command_study)
    extract_view = commands.add_parser("extract", help="shifts of every site of a plan, and the wafer model fitted back")
    extract_view.add_argument("study", nargs="?", default=None)
    extract_view.add_argument("--plan", required=True, help="checkerboard, edge or exhaustive")
    extract_view.set_defaults(handler=command_extract)
    slice_view = commands.add_parser("slice", help="the read-path slice of the macro: report, arcs and read current")
    slice_view.add_argument("study", nargs="?", default="ci")
    slice_view.add_argument("--corner", default=None, help="process corner (default: the study's)")
    slice_view.add_argument("--macro", default=readslice.MACRO)
    slice_view.add_argument("--report-only", action="store_true", help="write the slice report and run nothing")
    slice_view.add_argument("--nominal-only", action="store_true", help="run the nominal die only")
    slice_view.add_argument("--pattern", choices=readslice.PATTERNS, default="opposite",
                            help="data of the column's other cells against the read cell's")
    slice_view.add_argument("--previous", type=int, choices=(0, 1), default=0, help="data of the first read")
    slice_view.add_argument("--value", type=int, choices=(0, 1), default=1, help="data of the second read")
    slice_view.add_argument("--step-ps", type=float, default=20.0, help="largest transient step")
    slice_view.add_argument("--kit-models", action="store_true",
                            help="with --nominal-only, the kit's own subcircuits in place of the global-scope library")
    slice_view.add_argument("--unmerged", action="store_true", help="every cell of the slice as it stands, unmerged")
    slice_view.add_argument("--period", action="store_true",
                            help="run the corner's period die on a 10 ns clock and print the clock phases it sets")
    slice_view.add_argument("--constraints", action="store_true",
                            help="setup and hold of addr1[0] and csb1 at the middle point, by bisection to 5 ps")
    slice_view.add_argument("--record", default=None,
                            help="with --constraints, write the record that the views take their setup and hold from")
    slice_view.add_argument("--one-read", action="store_true",
                            help="the one-read deck against the two-read deck at the nominal, slow and fast die "
                                 "(with --nominal-only, the nominal die alone)")
    slice_view.add_argument("--whole-macro", action="store_true",
                            help="read the whole macro as the slice is read (outside CI; about an hour on one core)")
    slice_view.set_defaults(handler=command_slice)
    grid_view = commands.add_parser("grid", help="the nominal slice over the shipped read arc's index")
    grid_view.add_argument("study", nargs="?", default="ci")
    grid_view.add_argument("--corner", default=None, help="process corner (default: the study's)")
    grid_view.add_argument("--check", type=int, default=0, metavar="ROUNDS",
                           help="run the points halfway between neighbours, compare the interpolation, and add the "
                                "points that miss, for at most ROUNDS rounds")
    grid_view.set_defaults(handler=command_grid)
    bench = commands.add_parser("bench", help="one bench; inside signoff it takes signoff's corner")
    bench.add_argument("name", choices=sorted(BENCHES))
    bench.add_argument("--study", default="ci", help="study file (default: the embedded CI study)")
    bench.set_defaults(handler=command_bench)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.handler(arguments)
    except FAILURES as error:
        print(f"oblate-wafer: {error}", file=sys.stderr)
        return 1
    return 0
