import dataclasses
import math
import re

import pytest

from oblate_wafer import globalmodels, inject, kit, netlist, readslice, spice, variation
from oblate_wafer.readslice import CellClass, SliceError

from conftest import CASES

ARRAY = "xbank0.xbitcell_array.xbitcell_array"
ADDRESS = "xbank0.xport_address1"


def cell(row, column):
    return f"{ARRAY}.xbit_r{row}_c{column}"


def decode(row):
    return f"{ADDRESS}.xrow_decoder.xdec_and_{row}"


def driver(row):
    return f"{ADDRESS}.xwordline_driver.xwl_driver_and{row}"


@pytest.fixture(scope="module")
def transistors():
    return netlist.flatten(netlist.parse((CASES / "slice_merge.spice").read_text()), "small_sram")


@pytest.fixture(scope="module")
def piece(transistors):
    return readslice.cut(transistors)


@pytest.fixture(scope="module")
def merged(piece):
    return readslice.merge(piece)


def by_path(piece):
    return {device.path: device for device in piece.devices}


# classes

def test_cells_of_one_context_form_a_class(piece):
    classes = readslice.cell_classes(piece)

    # column 2 is the other bit's, whose unselected cells all hold 0
    assert classes == [CellClass("bit columns", (cell(1, 0), cell(2, 0)), 3),
                       CellClass("bit columns", (cell(1, 1), cell(2, 1), cell(3, 1)), 3),
                       CellClass("other bit columns", (cell(1, 2), cell(2, 2), cell(3, 2)), 3)]


def test_merged_cell_carries_m_times_the_class_size(piece, merged):
    devices = by_path(merged)

    assert piece.others == 1
    assert [devices[f"{cell(1, 0)}.x{k}"].m for k in range(3)] == [2, 2, 2]
    assert [devices[f"{cell(1, 1)}.x{k}"].m for k in range(3)] == [3, 3, 3]
    assert [devices[f"{cell(1, 2)}.x{k}"].m for k in range(3)] == [3, 3, 3]
    assert not any(path.startswith(tuple(f"{cell(row, column)}." for row, column in
                                         ((2, 0), (2, 1), (3, 1), (2, 2), (3, 2)))) for path in devices)


def test_read_cells_are_never_merged(merged):
    devices = by_path(merged)

    # row 0 of the other bit sits on the selected wordline too
    for column in (0, 1, 2):
        assert [devices[f"{cell(0, column)}.x{k}"].m for k in range(3)] == [1, 1, 1]


def test_cell_with_a_port_on_another_net_is_not_merged(merged):
    devices = by_path(merged)

    assert [devices[f"{cell(3, 0)}.x{k}"].m for k in range(3)] == [1, 1, 1]
    assert devices[f"{cell(3, 0)}.x0"].nets[2] == "xbank0.bl_1_2"


def test_cell_that_stores_the_other_value_is_not_merged(piece):
    flipped = dict(piece.storage)
    for side in ("q", "q_bar"):
        net = f"{cell(2, 1)}.{side}"
        flipped[net] = "0" if flipped[net] == "vdd" else "vdd"
    other = dataclasses.replace(piece, storage=flipped)

    classes = readslice.cell_classes(other)

    assert CellClass("bit columns", (cell(1, 1), cell(3, 1)), 3) in classes
    assert not any(cell(2, 1) in found.members for found in classes)


def test_merge_keeps_one_storage_switch_a_class(piece, merged):
    dropped = [f"{cell(row, column)}.q" for row, column in ((2, 0), (2, 1), (3, 1), (2, 2), (3, 2))]

    assert all(net in piece.storage for net in dropped)
    assert not any(net in merged.storage for net in dropped)
    assert merged.storage[f"{cell(1, 0)}.q"] == piece.storage[f"{cell(1, 0)}.q"]
    assert merged.storage[f"{cell(1, 2)}.q"] == piece.storage[f"{cell(1, 2)}.q"] == "0"
    assert len(piece.storage) == 2 * 4 * 3
    assert len(piece.storage) - len(merged.storage) == 2 * 5


# load devices

def test_loads_of_the_unselected_rows(piece):
    assert {device.path for device in piece.loads} == {f"{decode(row)}.x0" for row in (1, 2, 3)} | \
        {f"{driver(row)}.x0" for row in (1, 2, 3)}
    assert dict(piece.load_count) == {"a1[1]": 3, "wl_en1": 3}


def test_loads_on_the_same_nodes_are_summed(piece, merged):
    devices = by_path(merged)

    # each nand output is a net of its own, but every one is tied to the supply
    assert {piece.node(f"{decode(row)}.zb_int") for row in (1, 2, 3)} == {"vdd"}
    assert devices[f"{decode(1)}.x0"].m == 3
    assert devices[f"{driver(1)}.x0"].m == 2
    assert not any(path in devices for path in (f"{decode(2)}.x0", f"{decode(3)}.x0", f"{driver(2)}.x0"))


def test_loads_that_differ_only_in_w_are_not_merged(piece, merged):
    devices = by_path(merged)
    narrow = devices[f"{driver(1)}.x0"]
    wide = devices[f"{driver(3)}.x0"]

    assert (narrow.w_um, narrow.m, wide.w_um, wide.m) == (0.42, 2, 0.6, 1)
    assert (narrow.model, narrow.l_um) == (wide.model, wide.l_um)
    assert [merged.node(net) for net in narrow.nets] == [merged.node(net) for net in wide.nets] == \
        ["vdd", "wl_en1", "vdd", "vdd"]


def test_device_counts_before_and_after(piece, merged):
    assert merged.before == (len(piece.kept), len(piece.loads)) == (78, 6)
    assert (len(merged.kept), len(merged.loads)) == (63, 3)
    assert sum(device.m for device in merged.kept) == sum(device.m for device in piece.kept)
    assert sum(device.m for device in merged.loads) == sum(device.m for device in piece.loads)


def test_report_lists_every_class(merged):
    text = readslice.report(merged)

    assert "merge: 78 kept devices to 63, 6 load devices to 3, 84 in all to 66" in text
    assert re.search(rf"^  bit columns +{re.escape(cell(1, 0))} +2 +3 +6 +3$", text, re.M)
    assert re.search(rf"^  bit columns +{re.escape(cell(1, 1))} +3 +3 +9 +3$", text, re.M)
    assert re.search(rf"^  other bit columns +{re.escape(cell(1, 2))} +3 +3 +9 +3$", text, re.M)


# mismatch of a merged device

def test_merged_device_draws_the_sigma_of_its_whole_area(merged):
    device = by_path(merged)[f"{cell(1, 1)}.x0"]
    flavour = inject.FLAVOURS[device.model]
    as_injected = inject.Device(device.path, device.path, flavour, device.w_um, device.l_um, device.nets[1], device.m)

    sigma = variation.pelgrom_sigma(5.0, as_injected.w_um, as_injected.l_um, as_injected.m)

    assert as_injected.m == 3
    assert sigma == pytest.approx(variation.pelgrom_sigma(5.0, 3 * device.w_um, device.l_um))
    assert sigma == pytest.approx(variation.pelgrom_sigma(5.0, device.w_um, device.l_um) / math.sqrt(3))


# refusals

def test_garbled_class_stops_with_its_name(piece):
    garbled = CellClass("bit columns", (cell(1, 0), cell(3, 0)), 3)

    with pytest.raises(SliceError, match=rf"cell class {re.escape(cell(1, 0))}: member {re.escape(cell(3, 0))} "
                                         "does not sit on the representative's nets"):
        readslice.merge(piece, [garbled])


def test_class_of_a_cell_outside_the_slice_is_refused(piece):
    with pytest.raises(SliceError, match=r"cell class .*xbit_r9_c0: no such cell"):
        readslice.merge(piece, [CellClass("bit columns", (cell(9, 0), cell(1, 0)), 3)])


def test_cell_in_two_classes_is_refused(piece):
    classes = [CellClass("bit columns", (cell(1, 1), cell(2, 1)), 3),
               CellClass("bit columns", (cell(3, 1), cell(2, 1)), 3)]

    with pytest.raises(SliceError, match=rf"member {re.escape(cell(2, 1))} is in two classes"):
        readslice.merge(piece, classes)


def test_load_on_an_inner_net_of_a_merged_cell_is_refused(piece, transistors):
    stray = netlist.Transistor("xstray.x0", "sky130_fd_pr__nfet_01v8", (f"{cell(2, 0)}.q", "vssd1", "vssd1", "vssd1"),
                               0.42, 0.15, 1)
    other = dataclasses.replace(piece, loads=piece.loads + [stray])

    with pytest.raises(SliceError, match=rf"xstray.x0 touches {re.escape(cell(2, 0))}.q, an inner net"):
        readslice.merge(other)


def test_merged_slice_is_not_merged_again(merged):
    with pytest.raises(SliceError, match="merged already"):
        readslice.merge(merged)


# ngspice: the same operating point merged and unmerged

def operating_point(piece, header):
    library = globalmodels.library(header, readslice.geometries(piece), 0.0)
    devices = [library.device(readslice.instance_name(device.path), *(piece.node(net) for net in device.nets),
                              device.model, device.w_um, device.l_um, device.m) for device in piece.devices]
    nodes = sorted({piece.node(net) for device in piece.devices for net in device.nets} - {"vdd", "0"})
    held = {readslice.node_name(net): level for net, level in piece.storage.items()}
    inputs = {"clk1": "0", "csb1": "0", "addr1_0_": "vdd", "addr1_1_": "0"}
    sources = [f"vh{k} {node} 0 {1.8 if level == 'vdd' else 0}" for k, (node, level) in
               enumerate(sorted({**held, **inputs}.items()))]
    leaks = [f"rleak{k} {node} 0 1e12" for k, node in enumerate(nodes) if node not in held and node not in inputs]
    free = [node for node in nodes if node not in held and node not in inputs]
    text = "\n".join(["* merged against unmerged operating point", header.strip(), library.text,
                      "vdd vdd 0 1.8", *sources, *leaks, *devices, ".control", "op",
                      "let supply_current = -i(vdd)", "print supply_current",
                      *(f"let v_{node} = v({node})\nprint v_{node}" for node in free), ".endc", ".end", ""])
    return text, ["supply_current", *(f"v_{node}" for node in free)]


@pytest.mark.spice
def test_merged_and_unmerged_decks_give_the_same_figures(piece, merged):
    header = kit.header("sky130A", "tt", 25, 1.8)
    whole_text, whole_figures = operating_point(piece, header)
    merged_text, merged_figures = operating_point(merged, header)

    whole = spice.run(whole_text, "merge_whole", whole_figures)
    small = spice.run(merged_text, "merge_merged", merged_figures)

    assert small["supply_current"] == pytest.approx(whole["supply_current"], rel=1e-6)
    assert set(merged_figures) <= set(whole_figures)
    for figure in merged_figures[1:]:
        assert small[figure] == pytest.approx(whole[figure], abs=1e-6), figure


# the kit's macro

@pytest.fixture(scope="module")
def macro_merged(kit_merged):
    return kit_merged


def test_macro_merge_counts(macro_merged):
    assert macro_merged.before == (10909, 1021)
    assert (len(macro_merged.kept), len(macro_merged.loads)) == (829, 39)
    # rows 1 to 127 of the read bit's two columns, the other bit's two and the replica column
    assert [(found.block, found.representative, len(found.members), found.devices)
            for found in macro_merged.classes] == [
        ("bit columns", cell(1, 0), 127, 16), ("bit columns", cell(1, 1), 127, 16),
        ("other bit columns", cell(1, 2), 127, 16), ("other bit columns", cell(1, 3), 127, 16),
        ("replica column", "xbank0.xbitcell_array.xreplica_col_1.xrbc_3", 127, 16)]
    assert 10909 - 5 * 126 * 16 == 829


def test_macro_merge_keeps_the_read_cells_and_the_dummy_cells_single(macro_merged):
    members = {member for found in macro_merged.classes for member in found.members}

    assert not {cell(0, 0), cell(0, 1), cell(0, 2), cell(0, 3)} & members
    assert not any("xdummy_row_" in member for member in members)
    assert "xbank0.xbitcell_array.xreplica_col_1.xrbc_2" not in members
