import math
import os
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import extract, inject, kit, spice, variation
from .study import PARAMETERS

RING_CELL = "sky130_fd_sc_hd__inv_2"
LEAST_MISMATCH_SAMPLES = 50


class BenchError(RuntimeError):
    pass


@dataclass
class Context:
    """Where the models and the cell come from: signoff's corner, or the study's own."""
    header: str
    netlist: str
    corner: str
    vdd: float
    temp: float

    @classmethod
    def from_signoff(cls):
        try:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            return cls(header, netlist, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as error:
            raise BenchError(f"signoff set no {error.args[0]}") from None

    @classmethod
    def from_study(cls, study, corner=None):
        corner = corner or study.corner
        return cls(kit.header(study.kit, corner, study.temp, study.vdd),
                   kit.cell_netlist(study.kit).read_text(), corner, study.vdd, study.temp)

    @classmethod
    def current(cls, study):
        return cls.from_signoff() if "SIGNOFF_HEADER" in os.environ else cls.from_study(study)


_templates = jinja2.Environment(loader=jinja2.PackageLoader("oblate_wafer", "benches"),
                                undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def render(name, **values):
    return _templates.get_template(name).render(**values)


def ring_cell(context):
    return inject.rewrite(kit.subckt_text(context.netlist, RING_CELL))


def replica_cells(study):
    text = render("replicas.sp.j2", w=study.monitor["leak_w"], l=study.monitor["leak_l"])
    return (inject.rewrite(kit.subckt_text(text, "leak_nfet_01v8")),
            inject.rewrite(kit.subckt_text(text, "leak_pfet_01v8")))


@dataclass
class MonitorDeck:
    text: str
    name: str
    probes: dict
    expected: list
    dl_m: float
    replicas: int


def _assign(instances, offsets):
    for instance in instances:
        instance.offsets = {device.path: offsets[f"{instance.name.lower()}.{device.path}"]
                            for device in instance.cell.devices}


def monitor_deck(study, context, site, sample=0, nominal=False, local=True, delta_mv=0.0, shifts=None):
    """One monitor sample: the ring and the leakage replicas at a site's offsets.

    nominal gives every offset zero; local draws each device's own mismatch;
    delta_mv is added to the threshold of every leakage replica, for slopes;
    shifts ({dl, dvthn, dvthp} in nm and mV) replaces the site's planted shifts.
    """
    stages, replicas = study.monitor["stages"], study.monitor["replicas"]
    ring = ring_cell(context)
    leak_n_cell, leak_p_cell = replica_cells(study)
    nodes = [f"n{k}" for k in range(stages)]
    ring_instances = [inject.Instance(f"xs{k}", ring, [nodes[k], "0", "0", "vdd", "vdd", nodes[(k + 1) % stages]], {})
                      for k in range(stages)]
    leak_n = [inject.Instance(f"xln{k}", leak_n_cell, [f"dln{k}", "0", "0", "0"], {}) for k in range(replicas)]
    leak_p = [inject.Instance(f"xlp{k}", leak_p_cell, [f"dlp{k}", "vdd", "vdd", "vdd"], {}) for k in range(replicas)]
    instances = ring_instances + leak_n + leak_p
    devices = [device for instance in instances for device in instance.devices()]
    if nominal:
        offsets = {device.path: 0.0 for device in devices}
        dl_nm = 0.0
    else:
        offsets = variation.device_offsets(study, site, devices, sample, local, shifts)
        dl_nm = (shifts if shifts is not None else variation.site_shifts(study, site))["dl"]
    for device in devices:
        if device.path.startswith(("xln", "xlp")):
            offsets[device.path] += delta_mv * 1e-3
    _assign(instances, offsets)
    readback, probes = inject.readback_probes(instances)
    label = "nominal" if nominal else f"{site.path}/sample{sample}{'' if local else '/noiseless'}"
    if shifts is not None and not nominal:
        label = "shifts " + " ".join(f"{key} {value:+.6g}" for key, value in shifts.items())
    text = render("monitor.sp.j2", site=label, sample=sample, header=context.header.strip(),
                  polycd=inject.polycd_line(context.header, dl_nm), cells=[ring, leak_n_cell, leak_p_cell],
                  vdd=context.vdd, ring=ring_instances, ring_nodes=nodes, leak_n=leak_n, leak_p=leak_p,
                  readback=readback, step=f"{study.monitor['step_ps']}p", tstop=f"{study.monitor['tstop_ns']}n",
                  settle=study.monitor["settle_periods"], periods=study.monitor["periods"])
    expected = ["freq", *probes, *[f"leak_n{k}" for k in range(replicas)], *[f"leak_p{k}" for k in range(replicas)]]
    name = "nominal" if nominal else f"{site.name}_s{sample}"
    if shifts is not None and not nominal:
        name = "shifts_" + "_".join(f"{value:+.4g}" for value in shifts.values())
    return MonitorDeck(text, name, probes, expected, dl_nm * 1e-9, replicas)


def log_leakages(values, polarity, replicas):
    logs = []
    for k in range(replicas):
        current = values[f"leak_{polarity}{k}"]
        if not current > 0:
            raise BenchError(f"leakage replica {polarity}{k} carries {current:g} A, not a positive drain current")
        logs.append(math.log(current))
    return logs


def figures(deck, values, nominal_values):
    """Normalised figures of one sample against the nominal deck of the same corner."""
    result = {"freq": values["freq"], "freq_norm": values["freq"] / nominal_values["freq"]}
    for polarity in ("n", "p"):
        logs = log_leakages(values, polarity, deck.replicas)
        reference = log_leakages(nominal_values, polarity, deck.replicas)
        result[f"log_leak_{polarity}"] = logs
        result[f"leak_{polarity}_norm"] = sum(logs) / len(logs) - sum(reference) / len(reference)
    return result


def run_monitor(study, context, requests, executor=None):
    """Run monitor samples with the nominal deck and check each sample's readback.

    requests: list of dicts of monitor_deck keyword arguments (site, sample, local, delta_mv).
    Returns (nominal figures, list of sample figures).
    """
    nominal = monitor_deck(study, context, next(iter(study.sites.values())), nominal=True)
    decks = [monitor_deck(study, context, **request) for request in requests]
    jobs = [(deck.text, deck.name, deck.expected) for deck in [nominal, *decks]]
    results = spice.run_all(jobs, executor)
    nominal_values, sample_values = results[0], results[1:]
    samples = []
    for deck, values in zip(decks, sample_values):
        inject.check_readback(deck.name, values, nominal_values, deck.probes, deck.dl_m)
        sample = figures(deck, values, nominal_values)
        sample["readback"] = {name: (values[name] - nominal_values[name]) * 1e9 if kind == "leff"
                              else values[name] * 1e3 for name, (kind, _) in deck.probes.items()}
        samples.append(sample)
    return figures(nominal, nominal_values, nominal_values), samples


def readback_deck(study, context, dl_nm, dvth_mv):
    """The inverter and both leakage replicas, every device at one dl and one dvth."""
    ring = ring_cell(context)
    leak_n_cell, leak_p_cell = replica_cells(study)
    instances = [inject.Instance("xinv", ring, ["in", "0", "0", "vdd", "vdd", "out"], {}),
                 inject.Instance("xln", leak_n_cell, ["vdd", "0", "0", "0"], {}),
                 inject.Instance("xlp", leak_p_cell, ["0", "vdd", "vdd", "vdd"], {})]
    for instance in instances:
        instance.offsets = {device.path: dvth_mv * 1e-3 for device in instance.cell.devices}
    readback, probes = inject.readback_probes(instances)
    text = render("readback.sp.j2", dl_nm=dl_nm, dvth_mv=dvth_mv, header=context.header.strip(),
                  polycd=inject.polycd_line(context.header, dl_nm), cells=[ring, leak_n_cell, leak_p_cell],
                  vdd=context.vdd, instances=instances, readback=readback)
    return text, probes


def readback_bench(study, context):
    """Every flavour at a fixed dl and dvth; prints the readback over the intended offset."""
    dl_nm, dvth_mv = study.benches["readback_dl_nm"], study.benches["readback_dvth_mv"]
    nominal_text, probes = readback_deck(study, context, 0.0, 0.0)
    shifted_text, shifted_probes = readback_deck(study, context, dl_nm, dvth_mv)
    nominal, shifted = spice.run_all([(nominal_text, "readback_nominal", list(probes)),
                                      (shifted_text, "readback_shifted", list(shifted_probes))])
    result = {}
    for name, (kind, intended) in shifted_probes.items():
        if kind == "leff":
            result[name.replace("rb_leff_", "leff_ratio_")] = (shifted[name] - nominal[name]) / (dl_nm * 1e-9)
        else:
            result[name.replace("rb_vg_", "vg_ratio_")] = shifted[name] / intended
    return result


def _sense_ratio(sample):
    return {"freq_norm": sample["freq_norm"],
            "leak_n_ratio": math.exp(sample["leak_n_norm"]),
            "leak_p_ratio": math.exp(sample["leak_p_norm"]),
            "leak_n_norm": sample["leak_n_norm"],
            "leak_p_norm": sample["leak_p_norm"]}


def sense_bench(study, context):
    """The monitor at the study's fast and slow sites, normalised to the nominal deck."""
    fast, slow = study.site(study.benches["fast_site"]), study.site(study.benches["slow_site"])
    nominal, (fast_figures, slow_figures) = run_monitor(study, context, [{"site": fast}, {"site": slow}])
    result = {"nominal_freq_ghz": nominal["freq"] * 1e-9}
    for label, sample in (("fast", fast_figures), ("slow", slow_figures)):
        for key, value in _sense_ratio(sample).items():
            result[f"{label}_{key}"] = value
    return result


def mismatch_bench(study, context):
    """Device-to-device threshold sigma recovered from the replicas, over the planted one."""
    site = study.site(study.benches["mismatch_site"])
    samples = study.benches["mismatch_samples"]
    if samples < LEAST_MISMATCH_SAMPLES:
        raise BenchError(f"the mismatch bench needs at least {LEAST_MISMATCH_SAMPLES} samples, "
                         f"the study gives {samples}")
    step_mv = 10.0
    requests = [{"site": site, "sample": k} for k in range(samples)]
    requests += [{"site": site, "local": False, "delta_mv": delta} for delta in (-step_mv, step_mv)]
    _, results = run_monitor(study, context, requests)
    drawn, (low, high) = results[:samples], results[samples:]
    result = {}
    for polarity, key in (("n", "nfet_01v8"), ("p", "pfet_01v8")):
        slope = extract.log_leak_slope(low[f"leak_{polarity}_norm"], high[f"leak_{polarity}_norm"], 2 * step_mv)
        sigma_mv = extract.local_sigma([sample[f"log_leak_{polarity}"] for sample in drawn], slope)
        avt = extract.avt_from_sigma(sigma_mv, study.monitor["leak_w"], study.monitor["leak_l"])
        result[f"slope_{polarity}_per_mv"] = slope
        result[f"sigma_{polarity}_mv"] = sigma_mv
        result[f"sigma_ratio_{polarity}"] = avt / study.avt[key]
    return result


def ringref_bench(study, context):
    """The rewritten ring at zero offset against a ring of the kit cell itself."""
    stages = study.monitor["stages"]
    ring = ring_cell(context)
    nodes = [f"n{k}" for k in range(stages)]
    kit_nodes = [f"k{k}" for k in range(stages)]
    instances = [inject.Instance(f"xs{k}", ring, [nodes[k], "0", "0", "vdd", "vdd", nodes[(k + 1) % stages]], {})
                 for k in range(stages)]
    kit_ring = [f"xk{k} {kit_nodes[k]} 0 0 vdd vdd {kit_nodes[(k + 1) % stages]} {RING_CELL}" for k in range(stages)]
    readback, probes = inject.readback_probes(instances)
    text = render("ringref.sp.j2", readback=readback, header=context.header.strip(), kit_cell=kit.subckt_text(context.netlist, RING_CELL),
                  cells=[ring], vdd=context.vdd, ring=instances, ring_nodes=nodes, kit_ring=kit_ring,
                  kit_nodes=kit_nodes, step=f"{study.monitor['step_ps']}p", tstop=f"{study.monitor['tstop_ns']}n",
                  settle=study.monitor["settle_periods"], periods=study.monitor["periods"])
    values = spice.run(text, "ringref", ["freq_rewritten", "freq_kit", *probes])
    inject.check_readback("ringref", values, values, probes, 0.0)
    return {"ring_freq_ratio": values["freq_rewritten"] / values["freq_kit"],
            "ring_freq_ghz": values["freq_kit"] * 1e-9}


@dataclass
class Knob:
    key: str
    model: str
    parameter: str
    value: float


@dataclass
class Row:
    name: str
    supply: str
    device: str


def vthref_bench(study, context, dvth_mv=20.0, w=2.0, l=0.15):
    """A threshold shift through the gate source against the same shift through the kit's knob.

    Compared at the off state, where the leakage replicas sit, and at a gate at half the supply.
    """
    points = {"off": 0.0, "on": context.vdd / 2}
    cells, knobs, gates, rows, shifted, polarity_of = [], [], [], [], [], {}
    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        flavour = inject.FLAVOURS[model]
        polarity_of[flavour.key] = flavour.polarity
        cell = inject.rewrite(f".subckt dev_{flavour.key} d g s b\nX0 d g s b {model} w={w} l={l}\n"
                              f".ends dev_{flavour.key}\n")
        cells.append(cell)
        factor = kit.knob_geometry_factor(context.header, model, w, l)
        # the kit's knob raises vth0 itself, which weakens an NMOS and strengthens a PMOS
        sign = 1.0 if flavour.polarity == "n" else -1.0
        knobs.append(Knob(flavour.key, model, f"sw_vth0_{model}_mc", sign * dvth_mv * 1e-3 / factor))
        rail = "0" if flavour.polarity == "n" else "vdd"
        supply = "vdd" if flavour.polarity == "n" else "0"
        for point, volts in points.items():
            gate = f"g{flavour.polarity}_{point}"
            gates.append((gate, volts if flavour.polarity == "n" else context.vdd - volts))
            for kind, offset in (("nom", 0.0), ("src", dvth_mv * 1e-3)):
                name = f"{kind}_{flavour.key}_{point}"
                instance = inject.Instance(f"x{name}", cell, [f"d{name}", gate, rail, rail], {"x0": offset})
                rows.append(Row(name, supply, instance.line()))
                if offset:
                    shifted.append(instance)
            name = f"knob_{flavour.key}_{point}"
            rows.append(Row(name, supply, f"x{name} d{name} {gate} {rail} {rail} knob_{flavour.key}"))
    readback, probes = inject.readback_probes(shifted)
    text = render("vthref.sp.j2", header=context.header.strip(), cells=cells, knobs=knobs, gates=gates,
                  rows=rows, w=w, l=l, vdd=context.vdd, readback=readback)
    values = spice.run(text, "vthref", [f"id_{row.name}" for row in rows] + list(probes))
    # no dl in this deck, so each leff probe is its own nominal
    inject.check_readback("vthref", values, values, probes, 0.0)
    result = {}
    for key, polarity in polarity_of.items():
        for point in points:
            nominal = values[f"id_nom_{key}_{point}"]
            by_source = nominal - values[f"id_src_{key}_{point}"]
            by_knob = nominal - values[f"id_knob_{key}_{point}"]
            result[f"knob_ratio_{point}_{polarity}"] = by_source / by_knob
    return result


RESPONSE_FIGURES = ("freq_norm", "leak_n_norm", "leak_p_norm")


@dataclass
class Response:
    """Linear response of the monitor figures to the three shifts, and the figures' site noise."""
    jacobian: list
    noise: list
    samples: int
    corner: str

    def figures(self):
        result = {}
        for row, figure in enumerate(RESPONSE_FIGURES):
            for column, shift in enumerate(PARAMETERS):
                result[f"jacobian_{figure}_{shift}"] = self.jacobian[row][column]
        for row, figure in enumerate(RESPONSE_FIGURES):
            result[f"noise_sigma_{figure}"] = math.sqrt(self.noise[row][row])
        return result


def response(study, context):
    """Jacobian by central differences on noise-free decks, and noise from the mismatch samples.

    The noise decks are the mismatch bench's own samples, so a run of either serves the other.
    """
    steps = {"dl": study.benches["jacobian_dl_nm"], "dvthn": study.benches["jacobian_dvth_mv"],
             "dvthp": study.benches["jacobian_dvth_mv"]}
    site = study.site(study.benches["mismatch_site"])
    samples = study.benches["mismatch_samples"]
    if samples < LEAST_MISMATCH_SAMPLES:
        raise BenchError(f"the noise needs at least {LEAST_MISMATCH_SAMPLES} samples, the study gives {samples}")
    requests = [{"site": site, "sample": k} for k in range(samples)]
    for shift, step in steps.items():
        if not step > 0:
            raise BenchError(f"the Jacobian step of {shift} must be positive")
        for sign in (-1.0, 1.0):
            shifts = {name: 0.0 for name in PARAMETERS}
            shifts[shift] = sign * step
            requests.append({"site": site, "local": False, "shifts": shifts})
    _, results = run_monitor(study, context, requests)
    drawn, stepped = results[:samples], results[samples:]
    jacobian = [[0.0] * 3 for _ in RESPONSE_FIGURES]
    for column, (shift, step) in enumerate(steps.items()):
        low, high = stepped[2 * column], stepped[2 * column + 1]
        for row, figure in enumerate(RESPONSE_FIGURES):
            jacobian[row][column] = (high[figure] - low[figure]) / (2 * step)
    table = [[sample[figure] for figure in RESPONSE_FIGURES] for sample in drawn]
    means = [sum(column) / samples for column in zip(*table)]
    noise = [[sum((row[i] - means[i]) * (row[j] - means[j]) for row in table) / (samples - 1)
              for j in range(3)] for i in range(3)]
    return Response(jacobian, noise, samples, context.corner)
