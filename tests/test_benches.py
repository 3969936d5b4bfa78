import pytest

from oblate_wafer import inject, monitors, spice, study, variation

pytestmark = pytest.mark.spice

LEFF = ("rb_leff_nfet_01v8", "rb_leff_pfet_01v8", "rb_leff_pfet_01v8_hvt")


@pytest.fixture(scope="module")
def ci():
    return study.load("ci")


def readback_deck(study_, context, dl_nm, dvth_mv):
    text, probes = monitors.readback_deck(study_, context, dl_nm, dvth_mv)
    return text, probes, inject.polycd_line(context.header, dl_nm)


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
    assert sample.dl_m == pytest.approx(-4e-9, rel=1e-12, abs=0)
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


def test_normalised_figures_by_hand():
    deck = monitors.MonitorDeck("", "site", {}, [], 0.0, 2)
    nominal = {"freq": 2.0e9, "leak_n0": 4e-12, "leak_n1": 4e-12, "leak_p0": 1e-10, "leak_p1": 1e-10}
    values = {"freq": 2.1e9, "leak_n0": 2e-12, "leak_n1": 32e-12, "leak_p0": 1e-10, "leak_p1": 0.25e-10}

    result = monitors.figures(deck, values, nominal)

    assert result["freq_norm"] == pytest.approx(1.05, rel=1e-12)
    # geometric mean of 2 and 32 pA is 8 pA, twice the nominal 4 pA
    assert result["leak_n_norm"] == pytest.approx(0.693147, abs=1e-6)
    # geometric mean of 100 and 25 pA is 50 pA, half the nominal
    assert result["leak_p_norm"] == pytest.approx(-0.693147, abs=1e-6)


def test_reversed_leakage_current_is_refused():
    deck = monitors.MonitorDeck("", "site", {}, [], 0.0, 2)
    nominal = {"freq": 2.0e9, "leak_n0": 4e-12, "leak_n1": 4e-12, "leak_p0": 1e-10, "leak_p1": 1e-10}
    values = dict(nominal, leak_n1=-4e-12)

    with pytest.raises(monitors.BenchError, match="n1 carries -4e-12 A"):
        monitors.figures(deck, values, nominal)


@pytest.mark.parametrize("factor", [1.011, 0.989])
def test_readback_ratios_land_past_their_bound(ci, monkeypatch, factor):
    # the deck receives every offset 1.1% off while the bench still expects the study's,
    # so each printed ratio must land just outside the rows' 0.99 to 1.01
    written_polycd = inject.polycd_line
    written_line = inject.Instance.line

    def polycd(header_text, dl_nm, base="."):
        return written_polycd(header_text, dl_nm * factor, base)

    def line(self):
        intended = self.offsets
        self.offsets = {path: value * factor for path, value in intended.items()}
        try:
            return written_line(self)
        finally:
            self.offsets = intended

    monkeypatch.setattr(inject, "polycd_line", polycd)
    monkeypatch.setattr(inject.Instance, "line", line)
    figures = monitors.readback_bench(ci, monitors.Context.from_study(ci, "tt"))

    assert len(figures) == 5
    for name, value in figures.items():
        assert value == pytest.approx(factor, abs=2e-4), name
        assert not 0.99 <= value <= 1.01, name


def test_mismatch_bench_refuses_49_samples(cases):
    loaded = study.load(cases / "negative_dl.toml")
    loaded.benches["mismatch_samples"] = 49

    with pytest.raises(monitors.BenchError, match="at least 50 samples, the study gives 49"):
        monitors.mismatch_bench(loaded, monitors.Context.from_study(loaded))


def ring_at_dl(loaded, corner, dl_nm, monkeypatch):
    monkeypatch.setattr(variation, "site_shifts", lambda *_: {"dl": dl_nm, "dvthn": 0.0, "dvthp": 0.0})
    context = monitors.Context.from_study(loaded, corner)
    _, (sample,) = monitors.run_monitor(loaded, context, [{"site": loaded.site("centre"), "local": False}])
    return sample["freq_norm"]


def test_shorter_channel_slows_the_ring_at_ff_only(ci, monkeypatch):
    # finding F1: the sense of the ring's response to dl reverses at ff
    figures = {(corner, dl): ring_at_dl(ci, corner, dl, monkeypatch) for corner in ("tt", "ff") for dl in (-1.0, 1.0)}
    print(figures)

    assert figures["tt", -1.0] == pytest.approx(1.0032, abs=2e-4)
    assert figures["tt", 1.0] == pytest.approx(0.9970, abs=2e-4)
    assert figures["ff", -1.0] == pytest.approx(0.9899, abs=2e-4)
    assert figures["ff", 1.0] == pytest.approx(1.0073, abs=2e-4)


def test_hvt_pfet_drive_falls_with_shorter_channel_at_ff(ci):
    # finding F1: the drive of a 1 x 0.15 um pfet_01v8_hvt at |Vgs| = |Vds| = 1.8 V
    currents = {}
    for corner in ("tt", "ff"):
        context = monitors.Context.from_study(ci, corner)
        for dl in (0.0, -2.0):
            text = "\n".join([f"* pfet_01v8_hvt drive, {corner}, dl {dl} nm", context.header,
                              inject.polycd_line(context.header, dl),
                              "xp d 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
                              "vdd vdd 0 1.8", "vd d 0 0",
                              ".control", "op", "let drive = -i(vd)", "print drive", ".endc", ".end", ""])
            currents[corner, dl] = spice.run(text, f"drive_{corner}_{dl:g}", ["drive"])["drive"]
    tt_change = currents["tt", -2.0] / currents["tt", 0.0] - 1
    ff_change = currents["ff", -2.0] / currents["ff", 0.0] - 1
    print(tt_change, ff_change)

    assert tt_change == pytest.approx(0.004, abs=0.001)
    assert ff_change == pytest.approx(-0.052, abs=0.002)
