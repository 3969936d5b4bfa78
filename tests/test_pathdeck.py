import hashlib
import re

import pytest

from oblate_wafer import extracted, kit, monitors, readslice
from oblate_wafer.readslice import SliceError

LAUNCH, CAPTURE = readslice.LAUNCH_FLOP, readslice.CAPTURE_FLOP

# slice_deck's text for test_slice.py's nominal deck, taken before the path deck was added
NOMINAL_SHA256 = "922d02543bef87a1166a9cbca30559e64ca263bd185b49bd4c933385110371f4"
KIT_MODELS_SHA256 = "27e8e261a265091d24561e4833f8f7c3e24456ccc9296926deca005c1773c201"


@pytest.fixture(scope="module")
def piece(kit_cut):
    return kit_cut


@pytest.fixture(scope="module")
def setting(piece):
    header, point = readslice.shipped_point("sky130A")
    context = monitors.Context(kit.header("sky130A", "tt", 25, 1.8), "", "tt", 1.8, 25)
    return context, header, point, readslice.uniform_offsets(piece, 0.0, 0.0)


@pytest.fixture(scope="module")
def flops(tmp_path_factory):
    folder = tmp_path_factory.mktemp("magic")
    return {LAUNCH: extracted.flop_netlist(LAUNCH, kit.kit_root("sky130A"), folder)}


@pytest.fixture(scope="module")
def decks(piece, setting, flops):
    context, header, point, offsets = setting
    timing = readslice.corner_timing("tt")
    path = readslice.path_deck(piece, context, 0.0, offsets, point, header, timing, flops)
    plain = readslice.slice_deck(piece, context, 0.0, offsets, point, header, timing, global_models=True)
    return path, plain, timing


def lines_of(text, pattern):
    return re.findall(rf"^{pattern}.*$", text, re.M)


# slice decks stay as they were, but for the stop that ends the transient after the reset

def without_stop(text):
    stops = lines_of(text, "stop when ")
    assert len(stops) == 1
    return text.replace(stops[0] + "\n", "")


def test_slice_deck_text_is_unchanged(piece, setting):
    context, header, point, offsets = setting

    nominal = readslice.slice_deck(piece, context, 0.0, offsets, point, header, global_models=True)
    kit_models = readslice.slice_deck(piece, context, 3.0, offsets, point, header)

    assert hashlib.sha256(without_stop(nominal.text).encode()).hexdigest() == NOMINAL_SHA256
    assert hashlib.sha256(without_stop(kit_models.text).encode()).hexdigest() == KIT_MODELS_SHA256


# the path deck

def test_one_extracted_flop_serves_both_instances(decks, flops):
    path, _, _ = decks

    assert LAUNCH == CAPTURE
    assert flops[LAUNCH] in path.text
    assert path.text.count(f".subckt {LAUNCH} ") == 1


def test_flops_connect_by_the_kit_ports(decks):
    path, _, _ = decks

    # dfxtp_1: CLK D VGND VNB VPB VPWR Q
    assert lines_of(path.text, "xow_launch ") == [
        f"xow_launch ow_launch_clock ow_launch_data 0 0 vdd vdd addr1_0_ {LAUNCH}"]
    assert lines_of(path.text, "xow_capture ") == [f"xow_capture clk1 dout1_0_ 0 0 vdd vdd ow_captured {CAPTURE}"]
    assert not re.search(r"reset", " ".join(lines_of(path.text, "[xv]ow_")))


def test_dout_has_no_load_capacitor(decks):
    path, plain, _ = decks

    assert lines_of(plain.text, "cload ") == ["cload dout1_0_ 0 6.890000e-15"]
    assert lines_of(path.text, "cload ") == []
    assert not re.search(r"^c\S* dout1_0_ ", path.text, re.M)


def test_address_bit_0_is_driven_by_the_flop_alone(decks):
    path, plain, _ = decks

    assert lines_of(plain.text, "vaddr1_0 ")
    assert not re.search(r"^v\S* addr1_0_ ", path.text, re.M)
    for bit in range(1, 8):
        assert lines_of(path.text, f"vaddr1_{bit} ") == lines_of(plain.text, f"vaddr1_{bit} ")


def pwl(text, source):
    wave = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.M).group(1).split()
    return [float(value) for value in wave[0::2]], [float(value) for value in wave[1::2]]


def crossings(times, levels, half):
    """The times at which a PWL wave of straight ramps crosses half, with their direction."""
    found = []
    for k in range(len(times) - 1):
        if (levels[k] - half) * (levels[k + 1] - half) < 0:
            share = (half - levels[k]) / (levels[k + 1] - levels[k])
            found.append((times[k] + share * (times[k + 1] - times[k]), "rise" if levels[k + 1] > half else "fall"))
    return found


def test_launch_clock_is_the_inverse_of_clk1_after_one_initialising_rise(decks):
    path, _, timing = decks
    edges = timing.edges()
    clock, launch = pwl(path.text, "vclk1"), pwl(path.text, "vow_launch_clock")

    slice_edges = crossings(*clock, 0.9)
    launch_edges = crossings(*launch, 0.9)

    assert launch[1][0] == 0.0
    assert launch_edges[0][1] == "rise" and 0 < launch[0][1] and launch_edges[0][0] < edges[0] - 0.2e-9
    assert len(launch_edges[1:]) == len(slice_edges) == 5
    for (when, direction), (slice_when, slice_direction) in zip(launch_edges[1:], slice_edges):
        assert when == pytest.approx(slice_when, abs=1e-15) and direction != slice_direction
    # the same ramps
    assert launch[0][3:] == clock[0][1:]
    assert launch_edges[2][0] == pytest.approx(edges[1], abs=1e-15) and launch_edges[2][1] == "rise"


def test_launch_data_rises_well_inside_the_launch_clocks_first_low_phase(decks):
    path, _, timing = decks
    edges = timing.edges()
    times, levels = pwl(path.text, "vow_launch_data")

    assert levels == [0.0, 0.0, 1.8]
    assert edges[0] + 1e-9 < times[1] < times[2] < edges[1] - 1e-9


@pytest.mark.parametrize("start, ramp, fits", [(0.3e-9, 50e-12, True), (0.23e-9, 6.25e-12, True),
                                               (0.21e-9, 6.25e-12, False), (0.3e-9, 110e-12, False)])
def test_initialising_rise_must_fit_before_the_first_edge(start, ramp, fits):
    timing = readslice.Timing(start=start)

    if fits:
        readslice.launch_clock_wave(timing, 1.8, ramp, ramp)
    else:
        with pytest.raises(SliceError, match="initialising rise"):
            readslice.launch_clock_wave(timing, 1.8, ramp, ramp)


def test_slice_devices_and_measures_are_kept(decks):
    path, plain, _ = decks

    measures = lines_of(plain.text, "meas tran ")

    assert lines_of(path.text, "mx") == lines_of(plain.text, "mx")
    assert lines_of(path.text, "meas tran ")[:len(measures)] == measures
    assert path.expected == plain.expected + ["launch_delay", "path_read_delay", "captured_v"]


def test_path_measures(decks):
    path, _, timing = decks
    edges = timing.edges()

    assert f"meas tran clk_launch when v(ow_launch_clock)=0.9 rise=1 td={edges[0]:.6e}" in path.text
    assert f"meas tran launch_rise when v(addr1_0_)=0.9 rise=1 td={edges[1]:.6e}" in path.text
    assert f"meas tran capture_q find v(ow_captured) at={edges[4] + timing.tail / 2:.6e}" in path.text
    assert "let path_read_delay = dout_read - clk_read" in path.text


# refused inputs

def test_missing_flop_is_named(piece, setting):
    context, header, point, offsets = setting

    with pytest.raises(SliceError, match=re.escape(LAUNCH)):
        readslice.path_deck(piece, context, 0.0, offsets, point, header, readslice.Timing(), {})


def test_cell_netlist_path_is_refused(piece, setting):
    context, header, point, offsets = setting

    with pytest.raises(SliceError, match="must map cell names"):
        readslice.path_deck(piece, context, 0.0, offsets, point, header, readslice.Timing(),
                            kit.cell_netlist("sky130A"))


def test_text_without_the_subcircuit_is_refused(piece, setting, flops):
    context, header, point, offsets = setting
    renamed = {LAUNCH: flops[LAUNCH].replace(f".subckt {LAUNCH} ", ".subckt other_flop ")}

    with pytest.raises(SliceError, match=f"holds no subcircuit {LAUNCH}"):
        readslice.path_deck(piece, context, 0.0, offsets, point, header, readslice.Timing(), renamed)


def test_renamed_port_is_refused(piece, setting, flops):
    context, header, point, offsets = setting
    garbled = {LAUNCH: flops[LAUNCH].replace(f".subckt {LAUNCH} CLK D ", f".subckt {LAUNCH} CLK DATA ")}

    with pytest.raises(SliceError, match=f"{LAUNCH} has ports"):
        readslice.path_deck(piece, context, 0.0, offsets, point, header, readslice.Timing(), garbled)


@pytest.mark.parametrize("previous, value", [(0, 0), (1, 1)])
def test_path_needs_a_read_1_after_a_read_0(flops, previous, value):
    choice = readslice.Choice(previous=previous, value=value)

    with pytest.raises(SliceError, match="captures a read 1 after a read 0"):
        readslice.path_stage(choice, flops, readslice.Timing(), 1.8, {"clock_rise": "0.9", "out_rise": "0.9"},
                             (6.25e-12, 6.25e-12))


# the capture check

@pytest.mark.parametrize("captured, passes", [(0.9001, True), (0.9, False), (0.8999, False)])
def test_capture_just_either_side_of_half_the_supply(captured, passes):
    if passes:
        readslice.check_capture("deck", {"captured_v": captured}, 1.8)
    else:
        with pytest.raises(SliceError, match="not captured"):
            readslice.check_capture("deck", {"captured_v": captured}, 1.8)


def test_missing_capture_figure_fails():
    with pytest.raises(SliceError, match="not measured"):
        readslice.check_capture("deck", {}, 1.8)
