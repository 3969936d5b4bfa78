import re
from collections import Counter
from pathlib import Path

import pytest

from oblate_wafer import inject, kit, netlist, readslice
from oblate_wafer.readslice import Choice, SliceError

CASES = Path(__file__).resolve().parent / "cases"
TOP = "small_sram"
ARRAY = "xbank0.xbitcell_array.xbitcell_array"
ADDRESS = "xbank0.xport_address1"
DATA = "xbank0.xport_data1"
BLOCKS = ["control", "address flops", "column decode", "predecode", "row decode", "wordline driver",
          "replica wordline driver", "bit columns", "dummy cells", "replica column", "precharge", "column mux", "sense amplifier",
          "other bit columns", "other dummy cells", "other precharge", "other column mux", "other sense amplifier"]


def paths(groups):
    return {f"{instance}.{device}" for instance, devices in groups.items() for device in devices.split()}


# row 0, bit 0 of the small netlist: the expected devices and counts
READ_BIT = paths({
    "xcontrol1": "x0 x1 x2",
    "xrow_address1": "x0",
    "xcol_address1": "x0",
    "xbank0.xcol_address_decoder1": "x0 x1",
    f"{ADDRESS}.xrow_decoder.xpre_0": "x0 x1",
    f"{ADDRESS}.xrow_decoder.xdec_and_0": "x0 x1",
    f"{ADDRESS}.xwordline_driver.xwl_driver_and0": "x0 x1 x2",
    f"{ADDRESS}.xrbl_driver": "x0",
    f"{ARRAY}.xbit_r0_c0": "x0 x1 x2",
    f"{ARRAY}.xbit_r0_c1": "x0 x1 x2",
    f"{ARRAY}.xbit_r1_c0": "x0 x1 x2",
    f"{ARRAY}.xbit_r1_c1": "x0 x1 x2",
    "xbank0.xbitcell_array.xreplica_col_1": "x0",
    "xbank0.xbitcell_array.xdummy_row_1.xbit_r0_c0": "x1 x2",
    "xbank0.xbitcell_array.xdummy_row_1.xbit_r0_c1": "x1 x2",
    f"{DATA}.xprecharge_array1.xpre_column_0": "x0 x1",
    f"{DATA}.xprecharge_array1.xpre_column_1": "x0 x1",
    f"{DATA}.xprecharge_array1.xpre_column_64": "x0 x1",
    f"{DATA}.xcolumn_mux_array1.xxmux0": "x0 x1",
    f"{DATA}.xcolumn_mux_array1.xxmux1": "x0 x1",
    f"{DATA}.xsense_amp_array1.xsa_d0": "x0 x1 x2",
})

# bit 1, the other bit, which stands for every bit but the read one
OTHER_BIT = paths({
    f"{ARRAY}.xbit_r0_c2": "x0 x1 x2",
    f"{ARRAY}.xbit_r1_c2": "x0 x1 x2",
    "xbank0.xbitcell_array.xdummy_row_1.xbit_r0_c2": "x1 x2",
    f"{DATA}.xprecharge_array1.xpre_column_2": "x0 x1",
    f"{DATA}.xcolumn_mux_array1.xxmux2": "x0 x1",
    f"{DATA}.xsense_amp_array1.xsa_d1": "x0 x1 x2",
})

KEPT = READ_BIT | OTHER_BIT

LOADS = paths({
    f"{ADDRESS}.xrow_decoder.xdec_and_1": "x0",
    f"{ADDRESS}.xwordline_driver.xwl_driver_and1": "x0",
})

REMOVED = paths({
    "xcontrol0": "x0 x1 x2",
    "xbank0.xport_data0": "x0",
    "xbank0.xport_address0": "x0",
    f"{ADDRESS}.xrow_decoder.xdec_and_1": "x1",
    f"{ADDRESS}.xwordline_driver.xwl_driver_and1": "x1 x2",
})

LOAD_COUNT = {"a1[1]": 1, "wl_en1": 1}

TIES = {
    "vccd1": "vdd",
    "vssd1": "0",
    "xbank0.wl_1_1": "0",
    "xbank0.wl_0_0": "0",
    "xbank0.wl_0_1": "0",
    "xbank0.bl_0_0": "vdd",
    "xbank0.bl_0_1": "vdd",
    f"{ADDRESS}.xrow_decoder.xdec_and_1.zb_int": "vdd",
    f"{ADDRESS}.xwordline_driver.xwl_driver_and1.zb_int": "vdd",
    "xbank0.bl_0_2": "vdd",
}

BLOCK_COUNT = {"control": 3, "address flops": 2, "column decode": 2, "predecode": 2, "row decode": 2,
               "wordline driver": 3, "replica wordline driver": 1, "bit columns": 12, "dummy cells": 4, "replica column": 1,
               "precharge": 6, "column mux": 4, "sense amplifier": 3, "other bit columns": 6, "other dummy cells": 2,
               "other precharge": 2, "other column mux": 2, "other sense amplifier": 3}

FLAVOURS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__special_nfet_01v8",
            "sky130_fd_pr__special_nfet_latch", "sky130_fd_pr__special_pfet_latch"]


@pytest.fixture(scope="module")
def small_text():
    return (CASES / "slice_small.spice").read_text()


def flattened(text):
    return netlist.flatten(netlist.parse(text), TOP)


@pytest.fixture(scope="module")
def small(small_text):
    return flattened(small_text)


@pytest.fixture(scope="module")
def piece(small):
    return readslice.cut(small)


def storage_levels(data):
    """Storage node levels of the kept cells from their data bits."""
    levels = {}
    for (row, column), bit in data.items():
        levels[f"{ARRAY}.xbit_r{row}_c{column}.q"] = "vdd" if bit else "0"
        levels[f"{ARRAY}.xbit_r{row}_c{column}.q_bar"] = "0" if bit else "vdd"
    return levels


def without_lines(text, instance):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{instance} "))


# small netlist

def test_small_netlist_holds_every_device(small):
    assert len(small) == 70
    assert {device.path for device in small} == KEPT | LOADS | REMOVED
    assert len(READ_BIT) == 45 and len(OTHER_BIT) == 15
    assert len(KEPT) == 60 and len(LOADS) == 2 and len(REMOVED) == 8


def test_cut_keeps_the_read_path(piece):
    assert {device.path for device in piece.kept} == KEPT
    assert len(piece.kept) == 60
    assert piece.macro_devices == 70


def test_other_bit_carries_the_count_of_the_other_sense_amplifiers(small, piece):
    netlist_m = {device.path: device.m for device in small}
    others = {device.path: device.m for device in piece.kept if piece.block_of[device.path].startswith("other ")}

    # two bits, so bit 1 stands for itself alone
    assert piece.others == 1
    assert others == {path: 1 for path in OTHER_BIT}
    assert all(device.m == netlist_m[device.path] for device in piece.kept)


def test_cut_keeps_the_load_devices_of_kept_nets(piece):
    assert {device.path for device in piece.loads} == LOADS
    assert dict(piece.load_count) == LOAD_COUNT
    assert len(piece.devices) == 62


def test_cut_removes_devices_off_the_path(piece):
    kept = {device.path for device in piece.devices}
    assert not kept & REMOVED
    assert "xcontrol0.x0" not in kept and "xbank0.xport_address0.x0" not in kept


def test_device_on_a_net_twice_is_one_load(small):
    # a gate capacitor with drain and source on the enable
    capacitor = netlist.Transistor("xbank0.xcap.x0", "sky130_fd_pr__nfet_01v8", ("wl_en1", "vssd1", "wl_en1", "vssd1"),
                                   1.0, 1.0, 1)
    piece = readslice.cut(small + [capacitor])

    assert piece.load_count["wl_en1"] == 2
    assert {device.path for device in piece.loads} == LOADS | {"xbank0.xcap.x0"}


def test_kept_blocks(piece):
    assert Counter(piece.block_of.values()) == BLOCK_COUNT
    assert piece.block_of[f"{ADDRESS}.xrbl_driver.x0"] == "replica wordline driver"
    assert piece.block_of[f"{DATA}.xprecharge_array1.xpre_column_64.x1"] == "precharge"


def test_kept_nets(piece):
    for net in ("wl_en1", "p_en_bar1", "s_en1", "clk_buf1", "a1[0]", "a1[1]", "dout1[0]", "xbank0.sel1_0",
                "xbank0.sel1_1", "xbank0.wl_1_0", "xbank0.rbl_wl1", "xbank0.rbl_bl_1_1", "xbank0.bl_1_0",
                "xbank0.br_1_1", f"{DATA}.bl_out_0", f"{ADDRESS}.dec_out_0", f"{ARRAY}.xbit_r1_c1.q_bar"):
        assert net in piece.kept_nets, net

    # the other bit's own nets
    for net in ("xbank0.bl_1_2", "xbank0.br_1_2", f"{DATA}.bl_out_1", f"{DATA}.br_out_1", "dout1[1]",
                f"{DATA}.xsense_amp_array1.xsa_d1.a_56_432#", f"{DATA}.xsense_amp_array1.xsa_d1.dint",
                f"{ARRAY}.xbit_r0_c2.q", "xbank0.xbitcell_array.xdummy_row_1.xbit_r0_c2.1"):
        assert net in piece.kept_nets, net

    for net in ("vccd1", "vssd1", "xbank0.wl_1_1", "xbank0.wl_0_0", "xbank0.bl_0_2", "wl_en0",
                f"{ADDRESS}.dec_out_1", f"{ADDRESS}.xrow_decoder.xdec_and_1.zb_int"):
        assert net not in piece.kept_nets, net


def test_cut_ties_each_cut_net(piece):
    assert piece.ties == TIES
    assert not set(piece.ties) & piece.kept_nets


def test_mux_pair_shares_the_sense_amplifier(piece):
    kept = {device.path: device for device in piece.kept}
    assert kept[f"{DATA}.xcolumn_mux_array1.xxmux0.x0"].nets[2] == f"{DATA}.bl_out_0"
    assert kept[f"{DATA}.xcolumn_mux_array1.xxmux1.x0"].nets[2] == f"{DATA}.bl_out_0"
    assert kept[f"{DATA}.xsense_amp_array1.xsa_d0.x1"].nets[1] == f"{DATA}.bl_out_0"


@pytest.mark.parametrize("choice, data", [
    (Choice(previous=0, value=1, pattern="opposite"), {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    (Choice(previous=0, value=1, pattern="same"), {(0, 0): 0, (0, 1): 1, (1, 0): 0, (1, 1): 1}),
    (Choice(previous=1, value=0, pattern="opposite"), {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    (Choice(previous=1, value=0, pattern="same"), {(0, 0): 1, (0, 1): 0, (1, 0): 1, (1, 1): 0}),
    (Choice(previous=1, value=1, pattern="opposite"), {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 0}),
    (Choice(row=1, previous=0, value=1, pattern="opposite"), {(1, 0): 0, (1, 1): 1, (0, 0): 1, (0, 1): 0}),
])
def test_storage_holds_the_data_pattern(small, choice, data):
    piece = readslice.cut(small, choice)

    # the other bit's cells hold 0 whatever the read bit holds
    assert piece.storage == storage_levels({**data, (0, 2): 0, (1, 2): 0})
    assert not any(net.endswith((".q", ".q_bar")) for net in piece.ties)


def test_row_one_moves_the_decode_path(small):
    piece = readslice.cut(small, Choice(row=1))
    kept = {device.path for device in piece.kept}

    moved = paths({f"{ADDRESS}.xrow_decoder.xdec_and_1": "x0 x1",
                   f"{ADDRESS}.xwordline_driver.xwl_driver_and1": "x0 x1 x2"})
    left = paths({f"{ADDRESS}.xrow_decoder.xdec_and_0": "x0 x1",
                  f"{ADDRESS}.xwordline_driver.xwl_driver_and0": "x0 x1 x2"})
    assert kept == (KEPT - left) | moved
    assert dict(piece.load_count) == {f"{ADDRESS}.xrow_decoder.predecode_0": 1, "wl_en1": 1}
    assert {device.path for device in piece.loads} == paths({f"{ADDRESS}.xrow_decoder.xdec_and_0": "x0",
                                                            f"{ADDRESS}.xwordline_driver.xwl_driver_and0": "x0"})
    assert piece.ties["xbank0.wl_1_0"] == "0"
    assert "xbank0.wl_1_1" in piece.kept_nets
    assert piece.storage[f"{ARRAY}.xbit_r1_c2.q"] == "0"


def test_bit_one_moves_the_column_path(small):
    piece = readslice.cut(small, Choice(bit=1))
    kept = {device.path for device in piece.kept}

    def block(name):
        return {path for path in kept if piece.block_of[path] == name}

    # with two bits, bit 0 is the other bit, so the same devices are kept
    assert kept == KEPT and piece.others == 1
    assert block("bit columns") == paths({f"{ARRAY}.xbit_r0_c2": "x0 x1 x2", f"{ARRAY}.xbit_r1_c2": "x0 x1 x2"})
    assert block("other bit columns") == paths({f"{ARRAY}.xbit_r{row}_c{column}": "x0 x1 x2"
                                                for row in (0, 1) for column in (0, 1)})
    assert block("precharge") == paths({f"{DATA}.xprecharge_array1.xpre_column_2": "x0 x1",
                                        f"{DATA}.xprecharge_array1.xpre_column_64": "x0 x1"})
    assert block("column mux") == paths({f"{DATA}.xcolumn_mux_array1.xxmux2": "x0 x1"})
    assert block("other column mux") == paths({f"{DATA}.xcolumn_mux_array1.xxmux0": "x0 x1",
                                               f"{DATA}.xcolumn_mux_array1.xxmux1": "x0 x1"})
    assert block("sense amplifier") == paths({f"{DATA}.xsense_amp_array1.xsa_d1": "x0 x1 x2"})
    assert block("other sense amplifier") == paths({f"{DATA}.xsense_amp_array1.xsa_d0": "x0 x1 x2"})

    # column 2 holds the read data, columns 0 and 1 hold 0
    assert piece.storage == storage_levels({(0, 2): 0, (1, 2): 1, (0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 0})
    assert f"{DATA}.xsense_amp_array1.xsa_d0.a_56_432#" in piece.kept_nets


def test_slice_flavours(piece):
    assert piece.flavours() == FLAVOURS
    drivers = [device for device in piece.kept if device.path.endswith("xwl_driver_and0.x2")]
    assert drivers[0].m == 4 and drivers[0].area_um2 == pytest.approx(0.6, rel=1e-12)


# three bits: bit 1 stands for bits 1 and 2

def bit_paths(bit):
    first, second = 2 * bit, 2 * bit + 1
    return paths({
        f"{ARRAY}.xbit_r0_c{first}": "x0 x1 x2",
        f"{ARRAY}.xbit_r0_c{second}": "x0 x1 x2",
        f"{ARRAY}.xbit_r1_c{first}": "x0 x1 x2",
        f"{ARRAY}.xbit_r1_c{second}": "x0 x1 x2",
        f"xbank0.xbitcell_array.xdummy_row_1.xbit_r0_c{first}": "x1 x2",
        f"xbank0.xbitcell_array.xdummy_row_1.xbit_r0_c{second}": "x1 x2",
        f"{DATA}.xprecharge_array1.xpre_column_{first}": "x0 x1",
        f"{DATA}.xprecharge_array1.xpre_column_{second}": "x0 x1",
        f"{DATA}.xcolumn_mux_array1.xxmux{first}": "x0 x1",
        f"{DATA}.xcolumn_mux_array1.xxmux{second}": "x0 x1",
        f"{DATA}.xsense_amp_array1.xsa_d{bit}": "x0 x1 x2",
    })


# the read bit's blocks are those of the small netlist, and each bit's columns hold 27 devices
THREE_KEPT = READ_BIT | bit_paths(1)
WIRE_LOADS = paths({"xbank0.xwire_load1": "x0 x1 x2"})
THREE_LOADS = LOADS | WIRE_LOADS

THREE_TIES = {**TIES, "xbank0.bl_0_3": "vdd"}

# nets that only bit 2's devices touch
BIT_TWO_NETS = ["xbank0.bl_0_4", "xbank0.bl_0_5", "xbank0.bl_1_4", "xbank0.bl_1_5", "xbank0.br_1_4",
                "xbank0.br_1_5", f"{DATA}.bl_out_2", f"{DATA}.br_out_2", "dout1[2]",
                f"{DATA}.xsense_amp_array1.xsa_d2.a_56_432#", f"{DATA}.xsense_amp_array1.xsa_d2.dint",
                f"{ARRAY}.xbit_r0_c4.q", f"{ARRAY}.xbit_r1_c5.q_bar",
                "xbank0.xbitcell_array.xdummy_row_1.xbit_r0_c4.1"]


@pytest.fixture(scope="module")
def three():
    return flattened((CASES / "slice_three_bits.spice").read_text())


@pytest.fixture(scope="module")
def three_piece(three):
    return readslice.cut(three)


def test_three_bit_netlist_holds_every_device(three):
    assert len(bit_paths(0)) == len(bit_paths(1)) == len(bit_paths(2)) == 27
    assert {device.path for device in three} == THREE_KEPT | bit_paths(2) | THREE_LOADS | REMOVED
    assert len(three) == 45 + 27 + 27 + 5 + 8 == 112


def test_other_bit_carries_m_of_both_other_bits(three, three_piece):
    netlist_m = {device.path: device.m for device in three}
    kept = {device.path: device.m for device in three_piece.kept}

    assert three_piece.others == 2
    assert set(kept) == THREE_KEPT
    assert {path: m for path, m in kept.items() if path in bit_paths(1)} == {path: 2 for path in bit_paths(1)}
    assert all(m == netlist_m[path] for path, m in kept.items() if path in READ_BIT)
    assert kept[f"{ADDRESS}.xwordline_driver.xwl_driver_and0.x2"] == 4


@pytest.mark.parametrize("bit", [0, 1])
def test_third_bit_is_neither_kept_nor_load(three, bit):
    piece = readslice.cut(three, Choice(bit=bit))
    devices = {device.path for device in piece.devices}

    assert not devices & bit_paths(2)
    assert {device.path for device in piece.kept} == THREE_KEPT
    assert {device.path for device in piece.loads} == THREE_LOADS
    assert {path for path, block in piece.block_of.items() if block.startswith("other ")} == bit_paths(1 - bit)


def test_no_net_of_the_third_bit_is_tied(three_piece):
    assert three_piece.ties == THREE_TIES
    for net in BIT_TWO_NETS:
        assert net not in three_piece.ties, net
        assert net not in three_piece.kept_nets, net


def test_selects_and_enable_carry_only_loads_outside_the_bits(three, three_piece):
    def on(net, devices):
        return {device.path for device in devices if net in device.nets}

    # bit 2's mux pair and sense tail sit on these nets beside the wire's gate loads
    assert on("xbank0.sel1_0", three) & bit_paths(2) == paths({f"{DATA}.xcolumn_mux_array1.xxmux4": "x0 x1"})
    assert on("xbank0.sel1_1", three) & bit_paths(2) == paths({f"{DATA}.xcolumn_mux_array1.xxmux5": "x0 x1"})
    assert on("s_en1", three) & bit_paths(2) == {f"{DATA}.xsense_amp_array1.xsa_d2.x0"}

    assert on("xbank0.sel1_0", three_piece.loads) == {"xbank0.xwire_load1.x0"}
    assert on("xbank0.sel1_1", three_piece.loads) == {"xbank0.xwire_load1.x1"}
    assert on("s_en1", three_piece.loads) == {"xbank0.xwire_load1.x2"}
    assert dict(three_piece.load_count) == {"a1[1]": 1, "wl_en1": 1, "xbank0.sel1_0": 1, "xbank0.sel1_1": 1,
                                            "s_en1": 1}


def test_single_sense_amplifier_has_no_other_bits(small_text):
    text = small_text
    for instance in ("xbit_r0_c2", "xbit_r1_c2", "xpre_column_2", "xxmux2", "xsa_d1"):
        text = without_lines(text, instance)
    transistors = flattened(text)
    assert len(transistors) == 70 - len(OTHER_BIT)

    piece = readslice.cut(transistors)

    assert piece.others == 0
    assert {device.path for device in piece.kept} == READ_BIT
    assert {device.path for device in piece.loads} == LOADS
    assert not any(block.startswith("other ") for block in piece.block_of.values())


# refusals

def test_unknown_flavour_is_refused(small_text):
    line = "x1 sel_1 a gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    assert small_text.count(line) == 1
    text = small_text.replace(line, line.replace("nfet_01v8", "nfet_01v8_lvt"))

    with pytest.raises(inject.InjectError,
                       match=r"flavour sky130_fd_pr__nfet_01v8_lvt \(xbank0\.xcol_address_decoder1\.x1\)"):
        readslice.cut(flattened(text))


def test_cut_net_without_level_is_refused(small_text):
    # the decode nand's output under a name that no level rule knows
    text = small_text
    for line in ("x0 zb_int a gnd gnd", "x1 z zb_int vdd vdd"):
        assert text.count(line) == 1
        text = text.replace(line, line.replace("zb_int", "nand"))

    with pytest.raises(SliceError, match=r"no read-time level for cut net "
                                         r"xbank0\.xport_address1\.xrow_decoder\.xdec_and_1\.nand$"):
        readslice.cut(flattened(text))


@pytest.mark.parametrize("instance, block", [
    ("xreplica_col_1", "replica column"),
    ("xrbl_driver", "replica wordline driver"),
    ("xsa_d0", "sense amplifier"),
    ("xsa_d1", "other sense amplifier"),
    ("xcol_address_decoder1", "column decode"),
    ("xcontrol1", "control"),
])
def test_missing_block_is_refused(small_text, instance, block):
    with pytest.raises(SliceError, match=f"holds no device of block {block}$"):
        readslice.cut(flattened(without_lines(small_text, instance)))


def test_netlist_off_the_path_is_refused(small):
    port0 = [device for device in small if device.path.startswith("xcontrol0.")]

    with pytest.raises(SliceError, match="no device of the read path"):
        readslice.cut(port0)


# report

def test_report_names_every_block_and_the_count(piece):
    text = readslice.report(piece)

    assert "devices: 60 kept, 2 load, 62 in all, against 70 in the macro (88.57%)" in text
    for block in BLOCKS:
        line = re.search(rf"^  {block} +(\d+)  ", text, re.M)
        assert line, block
        assert int(line.group(1)) == BLOCK_COUNT[block]
    assert re.search(r"^  a1\[1\] +1$", text, re.M) and re.search(r"^  wl_en1 +1$", text, re.M)
    assert re.search(r"^  0 +4$", text, re.M) and re.search(r"^  vdd +6$", text, re.M)


# choice

def test_blocks_follow_the_choice():
    assert [name for name, _ in readslice.blocks(Choice())] == BLOCKS
    assert Choice(bit=3).columns == (6, 7)
    assert Choice(row=5).addresses() == (10, 11)


@pytest.mark.parametrize("pattern", ["checker", "Opposite", ""])
def test_unknown_pattern_is_refused(pattern):
    with pytest.raises(SliceError, match=f"data pattern {pattern} is not one of opposite, same"):
        Choice(pattern=pattern)


@pytest.mark.parametrize("name, data", [("previous", 2), ("value", 2), ("value", -1), ("previous", 0.5)])
def test_data_other_than_0_or_1_is_refused(name, data):
    with pytest.raises(SliceError, match=rf"{name} data must be 0 or 1, not {data}$"):
        Choice(**{name: data})


@pytest.mark.parametrize("previous, value", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_data_of_0_and_1_is_taken(previous, value):
    choice = Choice(previous=previous, value=value)

    assert (choice.previous, choice.value) == (previous, value)


# macro netlist and files

def test_macro_netlist_of_the_kit():
    path = readslice.macro_netlist("sky130A")

    assert path.is_file()
    assert path.name == "sky130_sram_1kbyte_1rw1r_32x256_8.spice"


def test_macro_netlist_of_an_unknown_kit():
    with pytest.raises(kit.KitError, match="kit nokit is not on this machine"):
        readslice.macro_netlist("nokit")


def test_macro_netlist_of_an_unknown_macro():
    with pytest.raises(kit.KitError, match="holds no netlist of macro nomacro_32x256"):
        readslice.macro_netlist("sky130A", "nomacro_32x256")


def test_netlist_text_follows_an_include(small):
    text = readslice.netlist_text(CASES / "slice_cells.spice")

    assert ".include" not in text
    assert flattened(text) == small


def test_netlist_text_of_a_missing_file():
    with pytest.raises(SliceError, match=r"netlist .*slice_nowhere\.spice does not exist"):
        readslice.netlist_text(CASES / "slice_nowhere.spice")


def test_netlist_text_of_a_missing_include():
    with pytest.raises(SliceError, match=r"netlist .*cases/slice_nowhere\.spice does not exist"):
        readslice.netlist_text(CASES / "slice_broken_include.spice")


# the kit's macro

@pytest.fixture(scope="module")
def macro(kit_macro):
    return list(kit_macro)


@pytest.fixture(scope="module")
def macro_piece(kit_cut):
    return kit_cut


def test_macro_transistor_count(macro):
    assert len(macro) == 143910


def test_macro_flavours_are_in_the_table(macro):
    flavours = sorted({device.model for device in macro})

    assert flavours == FLAVOURS
    assert all(flavour in inject.FLAVOURS for flavour in flavours)


def test_macro_cut_keeps_every_block(macro_piece):
    assert set(macro_piece.block_of.values()) == set(BLOCKS)
    assert all(device.model in inject.FLAVOURS for device in macro_piece.devices)


def test_macro_other_bit_stands_for_31_bits(macro, macro_piece):
    netlist_m = {device.path: device.m for device in macro}
    others = [device for device in macro_piece.kept if macro_piece.block_of[device.path].startswith("other ")]

    def bits(devices):
        return {int(found.group(1)) for device in devices
                if (found := readslice.SENSE_AMPLIFIER.match(device.path))}

    assert macro_piece.others == 31
    assert (len(macro_piece.kept), len(macro_piece.loads)) == (10909, 1021)
    # 128 cells of 16 devices in each of two columns, four dummy cells of 12, precharge, mux and sense amplifier
    assert len(others) == 2 * 128 * 16 + 4 * 12 + 6 + 4 + 9
    assert all(device.m == 31 * netlist_m[device.path] for device in others)
    assert bits(others) == {1} and bits(macro_piece.devices) == {0, 1}

    # each device on the selects and the enables is kept or belongs to a dropped bit
    for net in ("xbank0.sel1_0", "xbank0.sel1_1", "s_en1", "p_en_bar1"):
        assert net not in macro_piece.load_count, net


def test_macro_read_cell_is_whole(macro_piece):
    cell = f"{ARRAY}.xbit_r0_c1."

    assert len([device for device in macro_piece.kept if device.path.startswith(cell)]) == 16
    assert macro_piece.storage[f"{cell}q"] == "vdd" and macro_piece.storage[f"{cell}q_bar"] == "0"


# deck of the real slice, written but not simulated
@pytest.fixture(scope="module")
def shipped_header():
    return readslice.shipped_point("sky130A")


def nominal_deck(piece, shipped_header, offsets=None, dl_nm=0.0):
    from oblate_wafer import monitors
    header, point = shipped_header
    context = monitors.Context(kit.header("sky130A", "tt", 25, 1.8), "", "tt", 1.8, 25)
    offsets = offsets if offsets is not None else readslice.uniform_offsets(piece, 0.0, 0.0)
    return readslice.slice_deck(piece, context, dl_nm, offsets, point, header, global_models=True)


def test_deck_holds_every_storage_switch_and_the_knobs(macro_piece, shipped_header):
    deck = nominal_deck(macro_piece, shipped_header, dl_nm=3.0)

    # 128 rows of the read bit's two columns and the other bit's two, and the read cell's copy
    assert len(re.findall(r"^sset\d+ ", deck.text, re.M)) == 2 * 4 * 128 + 2
    assert re.search(r"^\.param sw_polycd = \{.*1\.500000000e-09\} \+", deck.text, re.M)
    assert deck.text.count("__lint_diff = {") == 2
    assert deck.dl_m == pytest.approx(3e-9)
    assert {kind for kind, _ in deck.probes.values()} == {"leff", "lint", "gate"}
    assert sorted(name for name in deck.probes if not name.startswith("rb_vg")) == [
        "rb_leff_nfet_01v8", "rb_leff_pfet_01v8", "rb_leff_special_nfet_01v8",
        "rb_lint_special_nfet_latch", "rb_lint_special_pfet_latch"]


def test_clock_ramp_follows_the_shipped_slew(macro_piece, shipped_header):
    deck = nominal_deck(macro_piece, shipped_header)
    clock = re.search(r"^vclk1 clk1 0 pwl\((.*)\)$", deck.text, re.M).group(1).split()
    times = [float(value) for value in clock[0::2]]

    # 5 ps between 10% and 90% is a 6.25 ps straight ramp
    assert times[2] - times[1] == pytest.approx(6.25e-12, rel=1e-6)
    assert times[4] - times[3] == pytest.approx(6.25e-12, rel=1e-6)
    assert "cload dout1_0_ 0 6.890000e-15" in deck.text


def test_read_current_device_follows_the_data(macro, macro_piece, shipped_header):
    one = nominal_deck(macro_piece, shipped_header)
    assert one.copy_device.path.endswith(".x4")
    assert "find i(vbr_copy)" in one.text

    zero_piece = readslice.cut(macro, readslice.Choice(previous=1, value=0))
    zero = nominal_deck(zero_piece, shipped_header)
    assert zero.copy_device.path.endswith(".x0")
    assert "find i(vbl_copy)" in zero.text
    assert "second_read_max_v" in zero.expected and "read_delay" not in zero.expected


def test_missing_offset_is_named(macro_piece, shipped_header):
    offsets = readslice.uniform_offsets(macro_piece, 0.0, 0.0)
    removed = sorted(offsets)[0]
    del offsets[removed]

    with pytest.raises(readslice.SliceError, match=re.escape(removed)):
        nominal_deck(macro_piece, shipped_header, offsets)


@pytest.mark.parametrize("delay, fails", [(4.999e-9, False), (5.0e-9, True), (5.001e-9, True)])
def test_sense_enable_must_come_before_the_next_rising_edge(delay, fails):
    timing = readslice.Timing()
    if fails:
        with pytest.raises(readslice.SliceError, match="after the next rising edge"):
            readslice.check_sense("deck", {"sense_delay": delay}, timing)
    else:
        readslice.check_sense("deck", {"sense_delay": delay}, timing)


def test_missing_sense_enable_fails():
    with pytest.raises(readslice.SliceError, match="no sense enable"):
        readslice.check_sense("deck", {}, readslice.Timing())


def test_whole_macro_deck_reads_as_the_slice(macro, macro_piece, shipped_header):
    from oblate_wafer import monitors
    header, point = shipped_header
    transistors = macro
    context = monitors.Context(kit.header("sky130A", "tt", 25, 1.8), "", "tt", 1.8, 25)
    text = readslice.macro_deck(transistors, context, macro_piece.choice, point, header)
    slice_text = nominal_deck(macro_piece, shipped_header).text

    # every bitcell of the array is set, and the slice's own storage levels agree
    switches = dict(re.findall(r"^sset\d+ (\S+) (\S+) ow_set 0 ow_set$", text, re.M))
    assert len(switches) == 2 * 128 * 64
    for net, level in macro_piece.storage.items():
        assert switches[readslice.node_name(net)] == level
    assert re.search(r"^vclk1 clk1 0 pwl\((.*)\)$", text, re.M).group(1) == \
        re.search(r"^vclk1 clk1 0 pwl\((.*)\)$", slice_text, re.M).group(1)
    for line in ("vcsb1 csb1 0 0", "vclk0 clk0 0 0", "vcsb0 csb0 0 1.8", "vweb0 web0 0 1.8",
                 "cload dout1_0_ 0 6.890000e-15"):
        assert line in text
    assert len(re.findall(r"^m(?!eas )\S+ ", text, re.M)) == 143910


@pytest.mark.parametrize("delay, fails", [(4.999e-9, False), (5.0e-9, True), (5.001e-9, True)])
def test_output_must_be_reset_before_the_next_falling_edge(delay, fails):
    values = {"sense_delay": 3e-9, "reset_delay": delay}
    timing = readslice.Timing(high=5e-9, low=4e-9)
    if fails:
        with pytest.raises(readslice.SliceError, match="after the next falling edge"):
            readslice.check_sense("deck", values, timing)
    else:
        readslice.check_sense("deck", values, timing)


def test_sense_check_takes_the_low_phase_and_the_reset_check_the_high_phase():
    timing = readslice.Timing(high=3e-9, low=4e-9)

    readslice.check_sense("deck", {"sense_delay": 3.5e-9, "reset_delay": 2.9e-9}, timing)
    with pytest.raises(readslice.SliceError, match="after the next rising edge"):
        readslice.check_sense("deck", {"sense_delay": 4.1e-9, "reset_delay": 2.9e-9}, timing)
    with pytest.raises(readslice.SliceError, match="after the next falling edge"):
        readslice.check_sense("deck", {"sense_delay": 3.5e-9, "reset_delay": 3.1e-9}, timing)


def test_clock_edges_follow_the_phases():
    timing = readslice.Timing(start=0.3e-9, high=2e-9, low=3e-9, tail=2e-9)

    assert timing.edges() == pytest.approx([0.3e-9, 2.3e-9, 5.3e-9, 7.3e-9, 10.3e-9])
    assert timing.stop == pytest.approx(12.3e-9)


def test_clock_phases_against_a_hand_calculation():
    # 1.2 * (4 + 0.8) = 5.76 ns high, 1.2 * 3.25 = 3.9 ns low
    high, low = readslice.clock_phases(3.25e-9, 4.0e-9, 0.8e-9)

    assert (high, low) == pytest.approx((5.76e-9, 3.9e-9), abs=1e-15)


@pytest.mark.parametrize("sense, expected", [(3.250e-9, 3.90e-9), (3.251e-9, 3.91e-9), (3.241e-9, 3.89e-9)])
def test_clock_phase_rounds_up_to_10_ps(sense, expected):
    _, low = readslice.clock_phases(sense, 1e-9, 0.1e-9)

    assert low == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("figures", [(float("nan"), 4e-9, 1e-9), (3e-9, -1e-9, 1e-9), (3e-9, 4e-9, None),
                                     (0.0, 4e-9, 1e-9)])
def test_clock_phases_of_a_garbled_figure_fail(figures):
    with pytest.raises(readslice.SliceError, match="no positive time"):
        readslice.clock_phases(*figures)


def test_corner_timing_of_each_corner():
    for corner, (high, low) in readslice.PHASES.items():
        timing = readslice.corner_timing(corner)
        assert (timing.high, timing.low, timing.tail, timing.step) == (high, low, high, 20e-12)


def test_corner_timing_of_an_unknown_corner_fails():
    with pytest.raises(readslice.SliceError, match="no clock period is set for corner sf"):
        readslice.corner_timing("sf")


def test_last_bit_of_an_odd_count_takes_the_least_other_bit(three):
    piece = readslice.cut(three, Choice(bit=2))

    assert (piece.other, piece.others) == (0, 2)
    assert any(block == "other sense amplifier" and path.startswith(f"{DATA}.xsense_amp_array1.xsa_d0.")
               for path, block in piece.block_of.items())
    assert not any(path.startswith(f"{DATA}.xsense_amp_array1.xsa_d1.") for path in piece.block_of)


# setup and hold

CLOCK = readslice.Timing(start=0.3e-9, high=5e-9, low=4e-9, tail=1e-9)   # capture edge at 9.3 ns


def crossings(wave):
    """Times and levels of a PWL wave's steps, at the middle of each ramp."""
    values = [float(item) for item in wave.split()]
    pairs = list(zip(values[::2], values[1::2]))
    return [((t0 + t1) / 2, v1) for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v0 != v1]


@pytest.mark.parametrize("kind, expected", [
    ("setup", [(9.3e-9 - 120e-12, 1.8)]),
    ("hold", [(5.3e-9 + 2e-9, 1.8), (9.3e-9 + 120e-12, 0.0)]),
])
def test_address_waves_cross_their_middle_at_the_offset(kind, expected):
    wave = readslice.constraint_waves(Choice(), CLOCK, 1.8, "addr1[0]", kind, 120e-12)

    assert [value for step in crossings(wave) for value in step] == pytest.approx(
        [value for step in expected for value in step], abs=1e-15)


@pytest.mark.parametrize("kind, expected", [
    ("setup", [(5.3e-9 + 2e-9, 1.8), (9.3e-9 - 80e-12, 0.0)]),
    ("hold", [(9.3e-9 + 80e-12, 1.8)]),
])
def test_chip_select_waves_cross_their_middle_at_the_offset(kind, expected):
    wave = readslice.constraint_waves(Choice(), CLOCK, 1.8, "csb1", kind, 80e-12)

    assert [value for step in crossings(wave) for value in step] == pytest.approx(
        [value for step in expected for value in step], abs=1e-15)


@pytest.mark.parametrize("pin, kind", [("addr1[1]", "setup"), ("csb1", "recovery"), ("clk1", "hold")])
def test_unknown_constraint_fails(pin, kind):
    with pytest.raises(readslice.SliceError, match=f"no constraint {kind} of pin"):
        readslice.constraint_waves(Choice(), CLOCK, 1.8, pin, kind, 0.0)


@pytest.mark.parametrize("peak, right", [(0.899, False), (0.901, True), (1.8, True), (0.0, False)])
def test_right_word_just_either_side_of_half_the_supply(peak, right):
    assert readslice.right_word({"second_read_max_v": peak}, 1.8) is right


def test_right_word_without_the_measure_fails():
    with pytest.raises(readslice.SliceError, match="no dout1"):
        readslice.right_word({}, 1.8)


@pytest.mark.parametrize("threshold", [-0.237e-9, 0.0, 0.6131e-9, 1.4999e-9])
def test_bisection_finds_the_least_passing_offset_within_its_resolution(threshold):
    runs = []

    def passes(offset):
        runs.append(offset)
        return offset >= threshold

    found = readslice.bisect(passes, -0.5e-9, 1.5e-9, 5e-12)

    assert threshold <= found <= threshold + 5e-12
    # the two ends and nine halvings of 2 ns down to 3.9 ps
    assert len(runs) == 11


def test_bisection_of_an_unbracketed_constraint_fails():
    with pytest.raises(readslice.SliceError, match="not bracketed"):
        readslice.bisect(lambda offset: True, -0.5e-9, 1.5e-9, 5e-12)
    with pytest.raises(readslice.SliceError, match="not bracketed"):
        readslice.bisect(lambda offset: False, -0.5e-9, 1.5e-9, 5e-12)


def test_bisection_needs_a_positive_resolution():
    with pytest.raises(readslice.SliceError, match="positive resolution"):
        readslice.bisect(lambda offset: offset > 0, -1.0, 1.0, 0.0)


def counted(threshold):
    runs = []

    def passes(offset):
        runs.append(offset)
        return offset >= threshold
    return passes, runs


@pytest.mark.parametrize("threshold", [-0.4999e-9, -0.237e-9, 0.15e-9, 0.1711e-9, 0.1719e-9, 0.1757e-9, 0.2e-9,
                                       0.2031e-9, 0.2032e-9, 0.6131e-9, 1.4999e-9])
def test_search_near_a_guess_gives_the_bisections_answer(threshold):
    passes, _ = counted(threshold)
    whole = readslice.bisect(passes, -0.5e-9, 1.5e-9, 5e-12)
    passes, runs = counted(threshold)
    near = readslice.bisect_near(passes, -0.5e-9, 1.5e-9, 5e-12, 0.171875e-9)

    assert near == pytest.approx(whole, rel=0, abs=1e-18)
    assert len(set(runs)) == len(runs)


def test_search_inside_its_window_runs_four_decks_and_no_end():
    # eight steps of 3.90625 ps either side of 171.875 ps, and an answer six steps above it
    passes, runs = counted(0.171875e-9 + 5.5 * 3.90625e-12)
    found = readslice.bisect_near(passes, -0.5e-9, 1.5e-9, 5e-12, 0.171875e-9)

    assert found == pytest.approx(0.171875e-9 + 6 * 3.90625e-12, rel=0, abs=1e-18)
    assert len(runs) == 4
    assert min(runs) > 0.171875e-9 - 8 * 3.90625e-12 and max(runs) < 0.171875e-9 + 8 * 3.90625e-12


@pytest.mark.parametrize("steps_away, decks", [(8, 5), (-7, 5), (20, 9), (-30, 14)])
def test_search_runs_a_window_end_only_when_its_answer_lies_there(steps_away, decks):
    unit = 3.90625e-12
    passes, runs = counted(0.171875e-9 + (steps_away - 0.5) * unit)
    found = readslice.bisect_near(passes, -0.5e-9, 1.5e-9, 5e-12, 0.171875e-9)

    assert found == pytest.approx(0.171875e-9 + steps_away * unit, rel=0, abs=1e-18)
    assert len(runs) == decks


def test_search_from_a_guess_outside_the_bracket_starts_at_its_end():
    passes, runs = counted(-0.49e-9)
    found = readslice.bisect_near(passes, -0.5e-9, 1.5e-9, 5e-12, -2e-9)

    assert found == pytest.approx(-0.5e-9 + 3 * 3.90625e-12, rel=0, abs=1e-18)


@pytest.mark.parametrize("passes", [lambda offset: True, lambda offset: False])
def test_search_near_a_guess_of_an_unbracketed_constraint_fails(passes):
    with pytest.raises(readslice.SliceError, match="not bracketed"):
        readslice.bisect_near(passes, -0.5e-9, 1.5e-9, 5e-12, 0.171875e-9)


def test_search_near_a_guess_needs_a_resolution_and_a_window():
    with pytest.raises(readslice.SliceError, match="positive resolution"):
        readslice.bisect_near(lambda offset: offset > 0, -1.0, 1.0, 0.0, 0.0)
    with pytest.raises(readslice.SliceError, match="one step or more"):
        readslice.bisect_near(lambda offset: offset > 0, -1.0, 1.0, 0.1, 0.0, steps=0)


def test_constraint_deck_title_names_the_die_only_away_from_the_nominal_die():
    assert readslice.constraint_label("csb1", "hold", 199.21875e-12, (0.0, 0.0, 0.0)) == "hold of csb1 at 199.219 ps"
    assert readslice.constraint_label("addr1[0]", "setup", -218.75e-12, (5.76928, 27.9462, 68.072)) == (
        "setup of addr1[0] at -218.750 ps, dl 5.76928 nm, dvthn 27.9462 mV, dvthp 68.072 mV")


def test_constraints_at_a_die_without_the_nominal_deck_fail():
    with pytest.raises(readslice.SliceError, match="nominal deck for their readback"):
        readslice.constraints(None, None, None, None, readslice.Timing(), shifts=(1.0, 0.0, 0.0))
