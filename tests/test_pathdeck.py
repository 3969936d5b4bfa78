import hashlib
import re

import pytest

from oblate_wafer import kit, monitors, netlist, readslice
from oblate_wafer.readslice import SliceError

LAUNCH, CAPTURE = readslice.LAUNCH_FLOP, readslice.CAPTURE_FLOP

# slice_deck's text for test_slice.py's nominal deck, taken before the path deck was added
NOMINAL_SHA256 = "922d02543bef87a1166a9cbca30559e64ca263bd185b49bd4c933385110371f4"
KIT_MODELS_SHA256 = "27e8e261a265091d24561e4833f8f7c3e24456ccc9296926deca005c1773c201"


@pytest.fixture(scope="module")
def piece():
    text = readslice.netlist_text(readslice.macro_netlist("sky130A"))
    return readslice.cut(netlist.flatten(netlist.parse(text), readslice.MACRO))


@pytest.fixture(scope="module")
def setting(piece):
    header, point = readslice.shipped_point("sky130A")
    context = monitors.Context(kit.header("sky130A", "tt", 25, 1.8), "", "tt", 1.8, 25)
    return context, header, point, readslice.uniform_offsets(piece, 0.0, 0.0)


@pytest.fixture(scope="module")
def cells():
    return kit.cell_netlist("sky130A")


@pytest.fixture(scope="module")
def decks(piece, setting, cells):
    context, header, point, offsets = setting
    timing = readslice.corner_timing("tt")
    path = readslice.path_deck(piece, context, 0.0, offsets, point, header, timing, cells)
    plain = readslice.slice_deck(piece, context, 0.0, offsets, point, header, timing, global_models=True)
    return path, plain, timing


def lines_of(text, pattern):
    return re.findall(rf"^{pattern}.*$", text, re.M)


# slice decks stay as they were

def test_slice_deck_text_is_unchanged(piece, setting):
    context, header, point, offsets = setting

    nominal = readslice.slice_deck(piece, context, 0.0, offsets, point, header, global_models=True)
    kit_models = readslice.slice_deck(piece, context, 3.0, offsets, point, header)

    assert hashlib.sha256(nominal.text.encode()).hexdigest() == NOMINAL_SHA256
    assert hashlib.sha256(kit_models.text.encode()).hexdigest() == KIT_MODELS_SHA256


# the path deck

def test_both_flops_carry_the_kit_text(decks, cells):
    path, _, _ = decks
    text = cells.read_text()

    for flop in (LAUNCH, CAPTURE):
        assert kit.subckt_text(text, flop) in path.text
        assert path.text.count(f".subckt {flop} ") == 1


def test_flops_connect_by_the_kit_ports(decks):
    path, _, _ = decks

    # dfrtn_1: CLK_N D RESET_B VGND VNB VPB VPWR Q, dfxtp_1: CLK D VGND VNB VPB VPWR Q
    assert lines_of(path.text, "xow_launch ") == [
        f"xow_launch clk1 vdd ow_launch_reset 0 0 vdd vdd addr1_0_ {LAUNCH}"]
    assert lines_of(path.text, "xow_capture ") == [f"xow_capture clk1 dout1_0_ 0 0 vdd vdd ow_captured {CAPTURE}"]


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


def test_reset_is_released_inside_the_first_high_phase(decks):
    path, _, timing = decks
    edges = timing.edges()
    wave = re.search(r"^vow_launch_reset ow_launch_reset 0 pwl\((.*)\)$", path.text, re.M).group(1).split()
    times, levels = [float(value) for value in wave[0::2]], [float(value) for value in wave[1::2]]

    assert levels == [0.0, 0.0, 1.8]
    assert edges[0] < times[1] < times[2] < edges[1]


def test_slice_devices_and_measures_are_kept(decks):
    path, plain, _ = decks

    measures = lines_of(plain.text, "meas tran ")

    assert lines_of(path.text, "mx") == lines_of(plain.text, "mx")
    assert lines_of(path.text, "meas tran ")[:len(measures)] == measures
    assert path.expected == plain.expected + ["launch_delay", "path_read_delay", "captured_v"]


def test_path_measures(decks):
    path, _, timing = decks
    edges = timing.edges()

    assert "meas tran clk_launch when v(clk1)=0.9 fall=1" in path.text
    assert f"meas tran launch_rise when v(addr1_0_)=0.9 rise=1 td={edges[1]:.6e}" in path.text
    assert f"meas tran capture_q find v(ow_captured) at={edges[4] + timing.tail / 2:.6e}" in path.text
    assert "let path_read_delay = dout_read - clk_read" in path.text


# refused inputs

@pytest.mark.parametrize("flop", [LAUNCH, CAPTURE])
def test_missing_flop_is_named(piece, setting, cells, tmp_path, flop):
    context, header, point, offsets = setting
    text = cells.read_text()
    without = tmp_path / "cells.spice"
    without.write_text(text.replace(kit.subckt_text(text, flop), ""))

    with pytest.raises(SliceError, match=re.escape(flop)):
        readslice.path_deck(piece, context, 0.0, offsets, point, header, readslice.Timing(), without)


def test_missing_cell_netlist_is_named(piece, setting, tmp_path):
    context, header, point, offsets = setting
    missing = tmp_path / "nothing.spice"

    with pytest.raises(SliceError, match=re.escape(str(missing))):
        readslice.path_deck(piece, context, 0.0, offsets, point, header, readslice.Timing(), missing)


def test_renamed_port_is_refused(piece, setting, cells, tmp_path):
    context, header, point, offsets = setting
    text = cells.read_text()
    garbled = tmp_path / "cells.spice"
    garbled.write_text(text.replace(f".subckt {LAUNCH} CLK_N D RESET_B ", f".subckt {LAUNCH} CLK_N D RESET "))

    with pytest.raises(SliceError, match=f"{LAUNCH} has ports"):
        readslice.path_deck(piece, context, 0.0, offsets, point, header, readslice.Timing(), garbled)


@pytest.mark.parametrize("previous, value", [(0, 0), (1, 1)])
def test_path_needs_a_read_1_after_a_read_0(cells, previous, value):
    choice = readslice.Choice(previous=previous, value=value)

    with pytest.raises(SliceError, match="captures a read 1 after a read 0"):
        readslice.path_stage(choice, cells, readslice.Timing(), 1.8, {"clock_fall": "0.9", "out_rise": "0.9"})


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
