import pytest

from oblate_wafer import inject, monitors, spice, study, variation

pytestmark = pytest.mark.spice

LEFF = ("rb_leff_nfet_01v8", "rb_leff_pfet_01v8", "rb_leff_pfet_01v8_hvt")


@pytest.fixture(scope="module")
def ci():
    return study.load("ci")


def readback_deck(study_, context, dl_nm, dvth_mv):
    """The readback bench's deck: the inverter and both leakage replicas at one dl and dvth."""
    ring = monitors.ring_cell(context)
    leak_n_cell, leak_p_cell = monitors.replica_cells(study_)
    instances = [inject.Instance("xinv", ring, ["in", "0", "0", "vdd", "vdd", "out"], {}),
                 inject.Instance("xln", leak_n_cell, ["vdd", "0", "0", "0"], {}),
                 inject.Instance("xlp", leak_p_cell, ["0", "vdd", "vdd", "vdd"], {})]
    for instance in instances:
        instance.offsets = {device.path: dvth_mv * 1e-3 for device in instance.cell.devices}
    readback, probes = inject.readback_probes(instances)
    polycd = inject.polycd_line(context.header, dl_nm)
    text = monitors.render("readback.sp.j2", dl_nm=dl_nm, dvth_mv=dvth_mv, header=context.header.strip(),
                           polycd=polycd, cells=[ring, leak_n_cell, leak_p_cell], vdd=context.vdd,
                           instances=instances, readback=readback)
    return text, probes, polycd


def run_readback(study_, corner, dl_nm, dvth_mv):
    text, probes, _ = readback_deck(study_, monitors.Context.from_study(study_, corner), dl_nm, dvth_mv)
    return spice.run(text, f"readback_{corner}_{dl_nm:g}", list(probes)), probes


def test_negative_dl_reads_back(cases):
    loaded = study.load(cases / "negative_dl.toml")
    context = monitors.Context.from_study(loaded)
    site = loaded.site("low")
    assert variation.site_shifts(loaded, site)["dl"] == -4.0

    nominal = monitors.monitor_deck(loaded, context, site, nominal=True)
    sample = monitors.monitor_deck(loaded, context, site)
    assert sample.dl_m == pytest.approx(-4e-9, rel=1e-12)
    assert "+ -2.000000000e-09}" in sample.text

    nominal_values, values = spice.run_all([(nominal.text, nominal.name, nominal.expected),
                                            (sample.text, sample.name, sample.expected)])
    inject.check_readback(sample.name, values, nominal_values, sample.probes, sample.dl_m)
    for name in LEFF:
        assert (values[name] - nominal_values[name]) * 1e9 == pytest.approx(-4.0, abs=0.04)


def test_override_before_library_is_refused(ci):
    context = monitors.Context.from_study(ci, "tt")
    nominal_text, _, _ = readback_deck(ci, context, 0.0, 0.0)
    text, probes, polycd = readback_deck(ci, context, 3.0, 20.0)
    title, rest = text.split("\n", 1)
    assert rest.count(polycd + "\n") == 1
    early = "\n".join([title, polycd, rest.replace(polycd + "\n", "")])
    assert early.index(polycd) < early.index(".include")

    nominal, placed, moved = spice.run_all([(nominal_text, "nominal", list(probes)),
                                            (text, "placed", list(probes)),
                                            (early, "early", list(probes))])
    inject.check_readback("placed", placed, nominal, probes, 3e-9)
    with pytest.raises(inject.ReadbackError, match="early: readback miss: rb_leff_nfet_01v8 moved 0.0000 nm"):
        inject.check_readback("early", moved, nominal, probes, 3e-9)


def test_ss_keeps_kit_shift(ci):
    tt, _ = run_readback(ci, "tt", 0.0, 0.0)
    ss, probes = run_readback(ci, "ss", 0.0, 0.0)
    shifted, _ = run_readback(ci, "ss", 3.0, 0.0)

    # leff prints to 6 digits, so 1e-3 nm is the resolution of a difference
    for name in LEFF:
        assert (ss[name] - tt[name]) * 1e9 == pytest.approx(11.0, abs=1e-3), name
        assert (shifted[name] - ss[name]) * 1e9 == pytest.approx(3.0, abs=1e-3), name
    inject.check_readback("ss", shifted, ss, probes, 3e-9)


def test_readback_bench_at_tt(ci):
    figures = monitors.readback_bench(ci, monitors.Context.from_study(ci, "tt"))

    assert sorted(figures) == ["leff_ratio_nfet_01v8", "leff_ratio_pfet_01v8", "leff_ratio_pfet_01v8_hvt",
                               "vg_ratio_n", "vg_ratio_p"]
    for name, value in figures.items():
        assert value == pytest.approx(1.0, abs=1e-3), name
