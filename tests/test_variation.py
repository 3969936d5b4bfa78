import copy
import math

import numpy as np
import pytest

from oblate_wafer import inject, study, variation


@pytest.fixture
def ci():
    return study.load("ci")


def with_model(ci, **changes):
    data = copy.deepcopy(ci.data)
    for name, values in changes.items():
        data["model"][name].update(values)
    return study.Study(data)


def leak_devices(count, model="sky130_fd_pr__nfet_01v8", w_um=2.0, l_um=0.15):
    flavour = inject.FLAVOURS[model]
    return [inject.Device(f"xl{k}.x0", "X0", flavour, w_um, l_um, "g") for k in range(count)]


def test_site_shifts_do_not_depend_on_order(ci):
    sites = list(ci.sites.values())

    forward = {site.name: variation.site_shifts(ci, site) for site in sites}
    backward = {site.name: variation.site_shifts(ci, site) for site in reversed(sites)}
    assert forward == backward

    data = copy.deepcopy(ci.data)
    data["site"].reverse()
    reordered = study.Study(data)
    assert list(reordered.sites) == ["centre", "slow", "fast"]
    assert {name: variation.site_shifts(reordered, site) for name, site in reordered.sites.items()} == forward


def test_device_offsets_do_not_depend_on_order(ci):
    devices = leak_devices(6)
    site = ci.site("centre")

    forward = variation.device_offsets(ci, site, devices)
    backward = variation.device_offsets(ci, site, list(reversed(devices)))
    assert forward == backward
    assert len(set(forward.values())) == len(devices)


def test_same_seed_and_name_repeat():
    first = variation.standard_normal(7275, "wafer1", "dl", "W")
    second = variation.standard_normal(7275, "wafer1", "dl", "W")

    assert first == second


@pytest.mark.parametrize("other", [
    (7275, "wafer2", "dl", "W"),
    (7275, "wafer1", "dvthn", "W"),
    (7275, "wafer1", "dl", "D"),
    (7276, "wafer1", "dl", "W"),
])
def test_different_names_or_seeds_differ(other):
    assert variation.standard_normal(7275, "wafer1", "dl", "W") != variation.standard_normal(*other)


def test_pelgrom_sigma_hand_value():
    # 6.139 / sqrt(2 * 0.15)
    assert variation.pelgrom_sigma(6.139, 2.0, 0.15) == pytest.approx(11.208, abs=5e-4)
    assert variation.pelgrom_sigma(6.139, 0.5, 0.5) == pytest.approx(12.278, abs=5e-4)


def test_local_offsets_follow_pelgrom(ci):
    devices = leak_devices(2000)
    site = ci.site("centre")

    base = variation.site_shifts(ci, site)["dvthn"]
    offsets = variation.device_offsets(ci, site, devices)
    local_mv = (np.array(list(offsets.values())) * 1e3) - base
    expected = 0.5 * 6.139 / math.sqrt(2.0 * 0.15)
    # 2000 draws give a standard error near 1.6% on the spread
    assert np.std(local_mv, ddof=1) == pytest.approx(expected, rel=0.06)
    assert abs(np.mean(local_mv)) < 4 * expected / math.sqrt(len(devices))


def test_offsets_without_local_term_are_site_shift_in_volts(ci):
    site = ci.site("slow")
    shifts = variation.site_shifts(ci, site)
    devices = [inject.Device("xn.x0", "X0", inject.FLAVOURS["sky130_fd_pr__nfet_01v8"], 0.65, 0.15, "A"),
               inject.Device("xp.x1", "X1", inject.FLAVOURS["sky130_fd_pr__pfet_01v8_hvt"], 1.0, 0.15, "A")]

    offsets = variation.device_offsets(ci, site, devices, local=False)
    assert offsets["xn.x0"] == pytest.approx(shifts["dvthn"] * 1e-3, rel=1e-12)
    assert offsets["xp.x1"] == pytest.approx(shifts["dvthp"] * 1e-3, rel=1e-12)
    assert shifts["dvthn"] != pytest.approx(shifts["dvthp"], abs=1.0)


def test_scaled_position_ends():
    assert variation.scaled_position(0, 15) == -1.0
    assert variation.scaled_position(14, 15) == 1.0
    assert variation.scaled_position(7, 15) == 0.0
    assert variation.scaled_position(1, 5) == -0.5
    assert variation.scaled_position(0, 1) == 0.0


ACROSS = ("u", "v", "uu", "uv", "vv")
WITHIN = ("s", "t", "ss", "st", "tt")


@pytest.mark.parametrize("names", [ACROSS, WITHIN])
@pytest.mark.parametrize("index, expected", [
    (0, 2.0 * 0.5),
    (1, 3.0 * -0.3),
    (2, 5.0 * 0.25),
    (3, 7.0 * 0.5 * -0.3),
    (4, 11.0 * 0.09),
])
def test_polynomial_single_term(names, index, expected):
    coefficients = (2.0, 3.0, 5.0, 7.0, 11.0)
    terms = {name: (coefficients[k] if k == index else 0.0) for k, name in enumerate(names)}

    assert variation.polynomial(terms, 0.5, -0.3, names) == pytest.approx(expected, rel=1e-12)


def test_polynomial_all_terms():
    terms = {"u": 2.0, "v": 3.0, "uu": 5.0, "uv": 7.0, "vv": 11.0}

    expected = 2.0 * 0.5 + 3.0 * -0.3 + 5.0 * 0.25 + 7.0 * -0.15 + 11.0 * 0.09
    assert variation.polynomial(terms, 0.5, -0.3, ACROSS) == pytest.approx(expected, rel=1e-12)


def test_components_by_hand(ci):
    within = {"s": 1.5, "t": -2.5, "ss": 0.75, "st": 3.5, "tt": -0.25}
    changed = with_model(ci, dl={"wafer_offset": [0.4, 2.0], "within": within})
    site = changed.site("fast")

    # die (5, 3) of 17 x 17, tile (2, 3) of 6 x 6
    u, v = 2 * 5 / 16 - 1, 2 * 3 / 16 - 1
    s, t = 2 * 2 / 5 - 1, 2 * 3 / 5 - 1
    parts = variation.components(changed, site)["dl"]
    assert parts["W"] == pytest.approx(0.4, abs=1e-12)
    assert parts["A"] == pytest.approx(3.6 * u + 1.6 * v + 4.0 * u * u - 5.0 * u * v + 4.0 * v * v, rel=1e-12)
    assert parts["S"] == pytest.approx(1.5 * s - 2.5 * t + 0.75 * s * s + 3.5 * s * t - 0.25 * t * t, rel=1e-12)
    assert parts["P"] == 0.0
    assert parts["D"] != 0.0
    assert variation.site_shifts(changed, site)["dl"] == pytest.approx(sum(parts.values()), rel=1e-12)

    slow = variation.components(changed, changed.site("slow"))["dl"]
    assert slow["P"] == 0.5


def test_hierarchy_shares_draws(ci):
    changed = with_model(ci, dl={"wafer_sigma": 1.0})
    data = copy.deepcopy(changed.data)
    data["site"] += [
        {"name": "same_die", "wafer": 1, "die": [5, 3], "tile": [5, 0], "pattern": "P2"},
        {"name": "other_wafer", "wafer": 2, "die": [5, 3], "tile": [2, 3], "pattern": "P1"},
    ]
    changed = study.Study(data)

    fast = variation.components(changed, changed.site("fast"))["dl"]
    same_die = variation.components(changed, changed.site("same_die"))["dl"]
    other_wafer = variation.components(changed, changed.site("other_wafer"))["dl"]
    slow = variation.components(changed, changed.site("slow"))["dl"]
    assert same_die["W"] == fast["W"] and same_die["D"] == fast["D"]
    assert slow["W"] == fast["W"] and slow["D"] != fast["D"]
    assert other_wafer["W"] != fast["W"] and other_wafer["D"] != fast["D"]
    assert other_wafer["A"] == fast["A"] and other_wafer["S"] == fast["S"]


# multiplier m: the area is W L m

def test_pelgrom_sigma_of_fingers_hand_value():
    # 6.139 / sqrt(0.5 * 0.15 * 4) and 5.856 / sqrt(1 * 0.15 * 4)
    assert variation.pelgrom_sigma(6.139, 0.5, 0.15, 4) == pytest.approx(11.2082, abs=5e-4)
    assert variation.pelgrom_sigma(5.856, 1.0, 0.15, m=4) == pytest.approx(7.5601, abs=5e-4)


def test_pelgrom_sigma_of_four_fingers_is_that_of_four_times_the_width():
    fingers = variation.pelgrom_sigma(6.139, 0.5, 0.15, 4)

    assert fingers == pytest.approx(variation.pelgrom_sigma(6.139, 2.0, 0.15), rel=1e-12)
    assert variation.pelgrom_sigma(6.139, 0.5, 0.15) == pytest.approx(2 * fingers, rel=1e-12)
    assert variation.pelgrom_sigma(6.139, 0.5, 0.15, 1) == variation.pelgrom_sigma(6.139, 0.5, 0.15)


def test_device_offsets_of_fingers(ci):
    site = ci.site("centre")
    flavour = inject.FLAVOURS["sky130_fd_pr__nfet_01v8"]
    base = variation.site_shifts(ci, site)["dvthn"]
    # every device below has the same path, so the same standard normal
    draw = variation.standard_normal(ci.seed, site.path, "sample0", "xd.x0", "E")

    def sigma_mv(w_um, m):
        device = inject.Device("xd.x0", "X0", flavour, w_um, 0.15, "g", m)
        return (variation.device_offsets(ci, site, [device])["xd.x0"] * 1e3 - base) / draw

    # half of 6.139 / sqrt(0.3)
    assert sigma_mv(0.5, 4) == pytest.approx(5.6041, abs=5e-4)
    assert sigma_mv(0.5, 4) == pytest.approx(sigma_mv(2.0, 1), rel=1e-9)
    assert sigma_mv(0.5, 1) == pytest.approx(2 * sigma_mv(0.5, 4), rel=1e-9)


FINGERED = (".subckt inv_fingers A Y VGND VPWR\n"
            "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4\n"
            "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
            "+ M=2\n"
            "X2 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
            ".ends\n")


def test_rewrite_reads_the_multiplier():
    cell = inject.rewrite(FINGERED)

    assert [device.m for device in cell.devices] == [4, 2, 1]
    assert "X0 Y ow_g_x0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4" in cell.text.splitlines()
    instance = inject.Instance("xinv", cell, ["a", "0", "vdd", "y"], {})
    assert [device.m for device in instance.devices()] == [4, 2, 1]


def test_rewritten_fingers_get_the_sigma_of_their_area(ci):
    site = ci.site("centre")
    base = variation.site_shifts(ci, site)["dvthn"]
    devices = inject.Instance("xinv", inject.rewrite(FINGERED), ["a", "0", "vdd", "y"], {}).devices()

    offsets = variation.device_offsets(ci, site, devices)
    for device in (devices[0], devices[2]):
        draw = variation.standard_normal(ci.seed, site.path, "sample0", device.path, "E")
        assert (offsets[device.path] * 1e3 - base) / draw == pytest.approx(3.0695 / math.sqrt(0.3), rel=1e-9)


@pytest.mark.parametrize("m", ["2.5", "0"])
def test_rewrite_refuses_a_multiplier_that_is_not_whole(m):
    with pytest.raises(inject.InjectError, match=f"inv_fingers: X0 has multiplier {m}, not a whole number"):
        inject.rewrite(FINGERED.replace("m=4", f"m={m}"))
