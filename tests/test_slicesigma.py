import math

import pytest

from oblate_wafer import inject, kit, readslice, slicesigma, study
from oblate_wafer.mismatch import MismatchError
from oblate_wafer.slicesigma import SigmaError

HEADER = kit.header("sky130A", "tt", 25, 1.8)


@pytest.fixture(scope="module")
def ci():
    return study.load("ci")


@pytest.fixture(scope="module")
def piece(kit_merged):
    return kit_merged


def device(path, model, w_um, l_um, m=1, name=None):
    return inject.Device(path, name or path, inject.FLAVOURS[f"sky130_fd_pr__{model}"], w_um, l_um, "g", m)


# the sigma proof's bound

@pytest.mark.parametrize("predicted, passes", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_sigma_ratio_just_past_25_percent_both_ways(predicted, passes):
    assert slicesigma.sigma_ratio_passes(predicted, 1.0) == passes


@pytest.mark.parametrize("predicted, direct", [(1.0, 0.0), (math.nan, 1.0), (1.0, -1.0)])
def test_sigma_ratio_refuses_garbled_sigmas(predicted, direct):
    with pytest.raises(SigmaError):
        slicesigma.sigma_ratio_passes(predicted, direct)


def test_sampling_interval_of_twelve_samples():
    # chi-square of 11 degrees: 19.675 at 0.95 and 4.575 at 0.05
    low, high = slicesigma.interval(1.0, 12)
    assert low == pytest.approx(math.sqrt(11 / 19.675), rel=1e-3)
    assert high == pytest.approx(math.sqrt(11 / 4.575), rel=1e-3)
    with pytest.raises(SigmaError):
        slicesigma.interval(1.0, 1)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan, 2.0], []])
def test_a_sigma_of_too_few_or_garbled_samples_fails(values):
    with pytest.raises(SigmaError):
        slicesigma.sigma(values)


# the map

def test_map_sigma_against_a_hand_calculation():
    # relative sigma 2% of a 3 ns mean; A_VT ratios 3/3 and 4/2 give sqrt((1 + 4) / 2) = 1.5811
    found = slicesigma.map_sigma(3e-9, 0.02, {"n": 3.0, "p": 4.0}, {"n": 3.0, "p": 2.0})
    assert found == pytest.approx(0.02 * 3e-9 * math.sqrt(2.5), rel=1e-12)
    with pytest.raises(SigmaError):
        slicesigma.map_sigma(3e-9, 0.02, {"n": 3.0}, {"n": 3.0, "p": 2.0})


def test_a_die_takes_the_view_die_of_its_own_side():
    views = {"fast": ("bitline", -0.8), "slow": ("sense", 0.6)}
    assert slicesigma.view_side("bitline", -0.1, views) == "fast"
    assert slicesigma.view_side("sense", 0.05, views) == "slow"


@pytest.mark.parametrize("margin, nearer", [(-0.7, "fast"), (-0.2, "slow"), (0.3, "slow")])
def test_two_view_dies_on_one_side_give_the_nearer(margin, nearer):
    views = {"fast": ("bitline", -0.8), "slow": ("bitline", -0.1)}
    assert slicesigma.view_side("bitline", margin, views) == nearer
    # a die on the other side takes the nearer one too
    assert slicesigma.view_side("sense", 0.9, views) == "slow"


# device sigmas and draws

def test_device_sigmas_follow_the_kit_card_and_the_ratio(monkeypatch):
    devices = [device("x1", "nfet_01v8", 1.0, 0.15, m=2), device("x2", "special_pfet_latch", 0.14, 0.08),
               device("x3", "pfet_01v8", 3.0, 0.15)]
    monkeypatch.setattr(readslice, "injected_devices", lambda piece: (devices, []))
    found = slicesigma.device_sigmas(None, HEADER, {"n": 0.5, "p": 0.25})
    # nfet_01v8 at 1.0 by 0.15: 7.906 mV um; pfet_01v8: 5.856 mV um at every width
    assert found.values["x1"] == pytest.approx(0.5 * 7.906 / math.sqrt(1.0 * 0.15 * 2), rel=1e-3)
    assert found.values["x3"] == pytest.approx(0.25 * 5.856 / math.sqrt(3.0 * 0.15), rel=1e-3)
    # the kit's card of special_pfet_latch carries no threshold mismatch in its 0.08 um bin
    assert found.values["x2"] == 0.0 and found.silent == ["x2"]


def test_a_flavour_without_a_card_fails(monkeypatch):
    flavour = inject.Flavour("sky130_fd_pr__nokit_fet", "nokit_fet", "n", "card")
    monkeypatch.setattr(readslice, "injected_devices",
                        lambda piece: ([inject.Device("x1", "x1", flavour, 1.0, 0.15, "g")], []))
    with pytest.raises(MismatchError, match="nokit_fet"):
        slicesigma.device_sigmas(None, HEADER, {"n": 0.5, "p": 0.5})


def test_samples_share_their_draws_across_decks_and_with_the_copy(ci, monkeypatch):
    devices = [device("x1", "nfet_01v8", 1.0, 0.15), device("x2", "pfet_01v8", 2.0, 0.15)]
    copies = [device("copy.x1", "nfet_01v8", 1.0, 0.15, name="x1")]
    monkeypatch.setattr(readslice, "injected_devices", lambda piece: (devices, copies))
    sigmas = slicesigma.Sigmas({"x1": 10.0, "x2": 5.0, "copy.x1": 10.0}, [], {"n": 1.0, "p": 1.0})
    first = slicesigma.sample_offsets(ci, None, (0.0, 0.0, 0.0), sigmas, 3)
    shifted = slicesigma.sample_offsets(ci, None, (4.0, 20.0, -10.0), sigmas, 3)
    other = slicesigma.sample_offsets(ci, None, (0.0, 0.0, 0.0), sigmas, 4)
    # two decks that differ in their shifts draw the same normals for sample 3
    assert shifted["x1"] - first["x1"] == pytest.approx(20e-3)
    assert shifted["x2"] - first["x2"] == pytest.approx(-10e-3)
    assert first["copy.x1"] == first["x1"]
    assert first["x1"] != other["x1"]


def test_a_ratio_needs_a_coefficient(ci):
    with pytest.raises(SigmaError):
        slicesigma.ratios(HEADER, ci, {"n": 3.0, "p": math.nan})
    found = slicesigma.ratios(HEADER, ci, slicesigma.planted_avt(ci))
    # the CI study plants half the kit's A_VT
    assert found == pytest.approx({"n": 0.5, "p": 0.5}, rel=1e-3)


# a sample deck's readback

def sample_deck(ci, piece):
    from oblate_wafer import monitors
    context = monitors.Context.from_study(ci)
    header, point = readslice.shipped_point(ci.kit)
    sigmas = slicesigma.device_sigmas(piece, context.header, {"n": 0.5, "p": 0.5})
    offsets = slicesigma.sample_offsets(ci, piece, (1.0, 5.0, -5.0), sigmas, 0)
    return readslice.slice_deck(piece, context, 1.0, offsets, point, header, readslice.corner_timing("tt"),
                                label="test", global_models=True, spread=slicesigma.SPREAD), sigmas


def test_a_sample_deck_reads_back_every_flavour_spread(ci, piece):
    deck, sigmas = sample_deck(ci, piece)
    spread = [figure for figure in deck.probes if figure.startswith("rb_gs_")]
    flavours = {device.flavour.key for device in readslice.injected_devices(piece)[0]}
    assert len(spread) == sum(min(slicesigma.SPREAD, sum(1 for item in readslice.injected_devices(piece)[0]
                                                       if item.flavour.key == key)) for key in flavours)
    # the intended values, printed back exactly, give each flavour's spread in its own sigma
    printed = {figure: intended for figure, (kind, intended) in deck.probes.items() if kind == "gate"}
    found = slicesigma.spread(piece, deck, printed, (1.0, 5.0, -5.0), sigmas)
    assert set(found) <= flavours
    for ratio, count in found.values():
        assert 0.3 < ratio < 2.0 and count > 0


def test_a_sample_deck_whose_readback_misses_fails(ci, piece):
    deck, _ = sample_deck(ci, piece)
    printed = {figure: intended for figure, (kind, intended) in deck.probes.items() if kind == "gate"}
    figure = next(name for name in printed if name.startswith("rb_gs_"))
    printed[figure] += 2e-3
    gate_probes = {name: probe for name, probe in deck.probes.items() if probe[0] == "gate"}
    with pytest.raises(inject.ReadbackError, match=figure):
        inject.check_readback(deck.name, printed, {}, gate_probes, deck.dl_m)


def test_the_figure_set_takes_the_extremes_and_two_dies_between():
    from types import SimpleNamespace
    means = {f"wafer1/die{k:02d}_00": {"read_delay": (2.0 + 0.1 * ((k * 7) % 9)) * 1e-9} for k in range(9)}
    found = slicesigma.figure_set_dies(SimpleNamespace(means=means))
    ranked = sorted(means, key=lambda name: means[name]["read_delay"])
    assert found == [ranked[0], ranked[3], ranked[6], ranked[8]]
    one = {"wafer1/die00_00": {"read_delay": 2e-9}}
    assert slicesigma.figure_set_dies(SimpleNamespace(means=one)) == ["wafer1/die00_00"]
