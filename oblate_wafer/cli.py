import argparse
import sys

from . import inject, kit, monitors, spice, study, variation
from .extract import ExtractError

BENCHES = {
    "readback": monitors.readback_bench,
    "sense": monitors.sense_bench,
    "mismatch": monitors.mismatch_bench,
    "ringref": monitors.ringref_bench,
    "vthref": monitors.vthref_bench,
}
FAILURES = (study.StudyError, kit.KitError, inject.InjectError, inject.ReadbackError, spice.SpiceError,
            monitors.BenchError, ExtractError, OSError)


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.9g}")


def command_sites(arguments):
    loaded = study.load(arguments.study)
    for site in loaded.sites.values():
        shifts = variation.site_shifts(loaded, site)
        print(f"{site.name} {site.path} dl_nm = {shifts['dl']:.4f} dvthn_mv = {shifts['dvthn']:.4f} "
              f"dvthp_mv = {shifts['dvthp']:.4f}")


def command_run(arguments):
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


def command_bench(arguments):
    loaded = study.load(arguments.study)
    context = monitors.Context.current(loaded)
    print_figures(BENCHES[arguments.name](loaded, context))


def parser():
    top = argparse.ArgumentParser(prog="oblate-wafer", description="hierarchical variation to sky130 timing")
    commands = top.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="the monitor bench at every site of a study")
    run.add_argument("study", nargs="?", default=None, help="study file (default: the embedded default study)")
    run.add_argument("--corner", default=None, help="process corner (default: the study's)")
    run.set_defaults(handler=command_run)
    sites = commands.add_parser("sites", help="planted shifts of every site of a study")
    sites.add_argument("study", nargs="?", default=None)
    sites.set_defaults(handler=command_sites)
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
