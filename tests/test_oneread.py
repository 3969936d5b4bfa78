import math
import re
from dataclasses import replace

import pytest

from oblate_wafer import kit, monitors, readslice
from oblate_wafer.readslice import SliceError


@pytest.fixture(scope="module")
def piece(kit_merged):
    return kit_merged


@pytest.fixture(scope="module")
def setting():
    header, point = readslice.shipped_point("sky130A")
    context = monitors.Context(kit.header("sky130A", "tt", 25, 1.8), "", "tt", 1.8, 25)
    return context, header, point


def flat_levels(piece, volts=0.9):
    return tuple((node, volts) for node in readslice.level_nodes(piece))


def one_read_deck(piece, setting, levels, **options):
    context, header, point = setting
    timing = replace(readslice.corner_timing("tt"), levels=levels)
    return readslice.slice_deck(piece, context, 0.0, readslice.uniform_offsets(piece, 0.0, 0.0), point, header,
                                timing, global_models=True, **options)


# the clock of one read

def test_one_read_clock_has_one_cycle():
    two = readslice.Timing(start=0.3e-9, high=2e-9, low=3e-9, tail=2e-9)
    one = replace(two, levels=(("node", 0.0),))

    assert (two.reads, one.reads) == (2, 1)
    assert one.edges() == pytest.approx([0.3e-9, 2.3e-9, 5.3e-9])
    assert one.stop == pytest.approx(7.3e-9)
    # the one-read deck starts at the two-read deck's second rising edge less the start
    assert two.capture == pytest.approx(5.0e-9)


def test_one_read_deck_leaves_no_levels_to_capture():
    with pytest.raises(SliceError, match="leaves no levels"):
        replace(readslice.Timing(), levels=(("node", 0.0),)).capture


def test_one_read_address_holds_the_second_read():
    choice = readslice.Choice()
    one = replace(readslice.Timing(), levels=(("node", 0.0),))
    second = choice.addresses()[1]

    waves = readslice.address_waves(choice, one, 1.8)
    assert waves == [(bit, f"0 {((second >> bit) & 1) * 1.8:g}") for bit in range(8)]


# the levels

def test_level_nodes_leave_out_rails_inputs_and_storage(piece):
    nodes = readslice.level_nodes(piece)

    assert len(nodes) == 331
    assert not {"vdd", "0", "clk1", "csb1", "addr1_0_"} & set(nodes)
    assert not {readslice.node_name(net) for net in piece.storage} & set(nodes)
    assert "dout1_0_" in nodes and "s_en1" in nodes


def test_one_read_deck_sets_every_level_and_measures_one_read(piece, setting):
    levels = flat_levels(piece)
    deck = one_read_deck(piece, setting, levels)

    initial = re.findall(r"^\.ic v\((\S+)\)=(\S+)$", deck.text, re.M)
    assert [node for node, _ in initial] == [node for node, _ in levels]
    assert all(float(value) == 0.9 for _, value in initial)
    assert "first_read_max_v" not in deck.expected and "read_delay" in deck.expected
    assert "fall=1" in deck.text and "rise=2" in deck.text and "fall=2" not in deck.text
    assert not re.search(r"^meas tran level_", deck.text, re.M)


def test_two_read_deck_with_capture_measures_every_level(piece, setting):
    context, header, point = setting
    timing = readslice.corner_timing("tt")
    deck = readslice.slice_deck(piece, context, 0.0, readslice.uniform_offsets(piece, 0.0, 0.0), point, header,
                                timing, global_models=True, capture=True)

    captured = re.findall(r"^meas tran (level_\d+) find v\((\S+)\) at=(\S+)$", deck.text, re.M)
    assert [node for _, node, _ in captured] == readslice.level_nodes(piece)
    assert {at for _, _, at in captured} == {f"{timing.capture:.6e}"}
    assert float(captured[0][2]) == pytest.approx(9.26e-9, abs=1e-15)
    # a corner of the switches' control at the capture time puts a time point there
    assert re.search(r"^vset ow_set 0 pwl\(.* 9\.260000e-09 0\)$", deck.text, re.M)
    assert [name for name, _, _ in captured] == [name for name in deck.expected if name.startswith("level_")]


def test_levels_from_a_deck_keep_the_node_order(piece):
    nodes = readslice.level_nodes(piece)
    values = {f"level_{k}": 0.01 * k for k in range(len(nodes))}

    levels = readslice.levels_from(piece, values)
    assert levels[0] == (nodes[0], 0.0) and levels[-1] == (nodes[-1], pytest.approx(0.01 * (len(nodes) - 1)))


def test_levels_from_a_deck_that_missed_one_fail(piece):
    values = {f"level_{k}": 0.0 for k in range(len(readslice.level_nodes(piece)))}
    del values["level_7"]

    with pytest.raises(SliceError, match="measured no level_7"):
        readslice.levels_from(piece, values)


def test_missing_level_stops_the_deck(piece, setting):
    levels = flat_levels(piece)
    dropped = levels[5][0]

    with pytest.raises(SliceError, match=f"no level for node {re.escape(dropped)}"):
        one_read_deck(piece, setting, levels[:5] + levels[6:])


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.9", None, True, -0.51, 2.31])
def test_garbled_level_stops_the_deck(piece, setting, value):
    levels = list(flat_levels(piece))
    levels[3] = (levels[3][0], value)

    with pytest.raises(SliceError, match=f"the level of node {re.escape(levels[3][0])} is"):
        one_read_deck(piece, setting, tuple(levels))


@pytest.mark.parametrize("value", [-0.5, 0.0, 2.3])
def test_level_within_half_a_volt_of_the_rails_is_taken(piece, setting, value):
    levels = list(flat_levels(piece))
    levels[3] = (levels[3][0], value)

    deck = one_read_deck(piece, setting, tuple(levels))
    assert f".ic v({levels[3][0]})={value:.9e}" in deck.text


def test_level_of_a_node_the_slice_lacks_stops_the_deck(piece, setting):
    with pytest.raises(SliceError, match="given for xnokit_node, which the slice lacks"):
        one_read_deck(piece, setting, flat_levels(piece) + (("xnokit_node", 0.0),))


def test_two_levels_of_one_node_stop_the_deck(piece, setting):
    levels = flat_levels(piece)

    with pytest.raises(SliceError, match="has two levels"):
        one_read_deck(piece, setting, levels + (levels[0],))


@pytest.mark.parametrize("item", [("node",), ["node", 0.0], (3, 0.0)])
def test_level_that_is_no_pair_stops_the_deck(piece, setting, item):
    with pytest.raises(SliceError, match="must be a \\(node, volts\\) pair"):
        one_read_deck(piece, setting, flat_levels(piece) + (item,))


def test_timed_path_and_capture_need_both_reads(piece, setting):
    with pytest.raises(SliceError, match="need both reads"):
        one_read_deck(piece, setting, flat_levels(piece), capture=True)


# the unmerged slice takes the merged slice's levels

def test_each_cell_class_member_takes_its_representatives_levels(piece, kit_cut):
    whole = kit_cut
    levels = tuple((node, 0.001 * k) for k, node in enumerate(readslice.level_nodes(piece)))

    spread = dict(readslice.member_levels(whole, piece.classes, levels))
    assert set(spread) == set(readslice.level_nodes(whole))
    given = dict(levels)
    for found in piece.classes:
        for member in found.members[1:3]:
            for node in spread:
                if node.startswith(readslice.node_name(member) + "_"):
                    local = node[len(readslice.node_name(member)):]
                    assert spread[node] == given[readslice.node_name(found.representative) + local]


# the bound between the one-read and the two-read deck

TWO = {figure: 1e-9 * (k + 1) for k, figure in enumerate(readslice.MERGE_FIGURES)}


@pytest.mark.parametrize("ratio, missed", [(1.0009, False), (0.9991, False), (1.0011, True), (0.9989, True)])
def test_one_read_bound_just_either_side(ratio, missed):
    one = dict(TWO, reset_slew=TWO["reset_slew"] * ratio)

    misses = readslice.one_read_misses(one, TWO)
    assert (misses.keys() == {"reset_slew"}) is missed
    if missed:
        assert misses["reset_slew"] == pytest.approx(ratio - 1, abs=1e-12)


def test_one_read_bound_names_every_miss():
    one = dict(TWO, read_delay=TWO["read_delay"] * 1.002, read_current=TWO["read_current"] * 0.997)

    assert set(readslice.one_read_misses(one, TWO)) == {"read_delay", "read_current"}


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, "2.2e-9"])
def test_one_read_bound_with_a_garbled_figure_fails(value):
    one = dict(TWO, sense_delay=value)
    if value is None:
        del one["sense_delay"]

    with pytest.raises(SliceError, match="one-read deck's sense_delay"):
        readslice.one_read_misses(one, TWO)
    with pytest.raises(SliceError, match="two-read deck's sense_delay"):
        readslice.one_read_misses(TWO, one)


# the one-read deck against the two-read deck at the middle point, a second simulation

@pytest.mark.spice
def test_one_read_deck_agrees_with_the_two_read_deck(piece, setting):
    context, header, point = setting
    # the two-read deck is the one that tests/test_grid.py's corner order runs, from the cache
    two, one_read = readslice.first_read(context, piece, header, point, readslice.corner_timing("tt"))
    _, values = readslice.run_slice(context, piece, header, point, {"nominal": readslice.SHIFTS["nominal"]},
                                    one_read)

    assert readslice.one_read_misses(values["nominal"], two) == {}
    assert all(math.isfinite(value) for value in values["nominal"].values())
