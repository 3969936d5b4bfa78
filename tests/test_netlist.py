from pathlib import Path

import pytest

from oblate_wafer import netlist
from oblate_wafer.netlist import NetlistError, Transistor

CASES = Path(__file__).resolve().parent / "cases"
NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"


def case(name):
    return (CASES / name).read_text()


def flattened(text, top="top"):
    return netlist.flatten(netlist.parse(text), top)


INVERTER = (".subckt inverter a y vdd vss\n"
            "x0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "x1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
            ".ends inverter\n")
TOP = ".subckt top a y vdd vss\nxinv a y vdd vss inverter\n.ends top\n"


# parse and flatten

def test_parse_joins_lines_and_skips_comments():
    cells = netlist.parse(case("netlist_small.spice"))

    assert sorted(cells) == ["buffer", "top"]
    assert cells["top"].ports == ["in", "out", "vdd", "vss"]
    assert cells["buffer"].ports == ["a", "z", "vpwr", "vgnd"]
    assert cells["top"].instances[0] == ("xbuf", "buffer", ["in", "mid", "vdd", "vss"], {})
    assert cells["buffer"].instances[0] == ("x0", NFET, ["z", "a", "vgnd", "vgnd"], {"w": "0.65", "l": "0.15"})
    assert len(cells["buffer"].instances) == 3


def test_flatten_names_nets_from_the_top():
    devices = flattened(case("netlist_small.spice"))

    assert devices == [
        Transistor("xbuf.x0", NFET, ("mid", "in", "vss", "vss"), 0.65, 0.15, 1),
        Transistor("xbuf.x1", PFET, ("mid", "in", "vdd", "vdd"), 1.0, 0.15, 4),
        Transistor("xbuf.x2", SPECIAL, ("xbuf.inner", "mid", "0", "0"), 0.42, 0.15, 1),
        Transistor("xload.x0", NFET, ("out", "mid", "vss", "vss"), 0.65, 0.15, 1),
        Transistor("xload.x1", PFET, ("out", "mid", "vdd", "vdd"), 1.0, 0.15, 4),
        Transistor("xload.x2", SPECIAL, ("xload.inner", "out", "0", "0"), 0.42, 0.15, 1),
    ]


def test_flatten_binds_the_top_ports_to_their_own_names():
    devices = flattened(case("netlist_small.spice"), top="BUFFER")

    assert [device.nets for device in devices] == [("z", "a", "vgnd", "vgnd"), ("z", "a", "vpwr", "vpwr"),
                                                    ("inner", "z", "0", "0")]


def test_area_counts_every_finger():
    pullup = flattened(case("netlist_small.spice"))[1]

    assert pullup.m == 4
    assert pullup.area_um2 == pytest.approx(0.6, rel=1e-12)


@pytest.mark.parametrize("m, count", [("1", 1), ("2", 2), ("40", 40), ("4.0", 4)])
def test_whole_multipliers_are_taken(m, count):
    text = case("netlist_fraction_m.spice").replace("m=1.5", f"m={m}")

    assert flattened(text)[1].m == count


# garbled netlists

@pytest.mark.parametrize("name, message", [
    ("netlist_no_ends.spice", "subcircuit inverter has no .ends"),
    ("netlist_nested.spice", "subcircuit inverter opens inside top"),
])
def test_subcircuit_without_ends(name, message):
    with pytest.raises(NetlistError, match=message):
        netlist.parse(case(name))


def test_unknown_subcircuit():
    with pytest.raises(NetlistError, match="xbuf: subcircuit buffer is not in the netlist"):
        flattened(case("netlist_unknown_cell.spice"))


def test_port_count_mismatch():
    with pytest.raises(NetlistError, match="xinv: 3 nets for the 4 ports of inverter"):
        flattened(case("netlist_port_count.spice"))


def test_transistor_without_width():
    with pytest.raises(NetlistError, match=r"xinv\.x1: no w or l"):
        flattened(case("netlist_no_w.spice"))


def test_transistor_without_length():
    text = case("netlist_no_w.spice").replace("x1 y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15",
                                              "x1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1")

    with pytest.raises(NetlistError, match=r"xinv\.x1: no w or l"):
        flattened(text)


def test_parameter_that_would_be_dropped():
    with pytest.raises(NetlistError, match=r"xinv\.x0: transistor parameter pd would be dropped"):
        flattened(case("netlist_dropped_parameter.spice"))


@pytest.mark.parametrize("m", ["1.5", "0", "-2", "0.999"])
def test_multiplier_that_is_not_whole(m):
    text = case("netlist_fraction_m.spice").replace("m=1.5", f"m={m}")

    with pytest.raises(NetlistError, match=rf"xinv\.x1: multiplier {m} is not a whole number"):
        flattened(text)


def test_transistor_with_three_nets():
    text = INVERTER.replace("x0 y a vss vss", "x0 y a vss") + TOP

    with pytest.raises(NetlistError, match=r"xinv\.x0: a transistor needs 4 nets, it has 3"):
        flattened(text)


def test_element_that_is_not_an_instance():
    with pytest.raises(NetlistError, match="inverter: element r1 is not a subcircuit instance"):
        netlist.parse(INVERTER.replace(".ends inverter", "r1 y vss 1k\n.ends inverter"))


def test_instance_without_subcircuit():
    with pytest.raises(NetlistError, match="inverter: instance x2 names no subcircuit"):
        netlist.parse(INVERTER.replace(".ends inverter", "x2 m=2\n.ends inverter"))


def test_ends_without_subckt():
    with pytest.raises(NetlistError, match=".ends without .subckt"):
        netlist.parse(INVERTER + ".ends\n")


def test_continuation_before_any_statement():
    with pytest.raises(NetlistError, match="continuation line before any statement"):
        netlist.parse("* title\n+ w=1\n" + INVERTER)


def test_unknown_top():
    with pytest.raises(NetlistError, match="no subcircuit nosuch_top in the netlist"):
        flattened(INVERTER, top="nosuch_top")


def test_instance_of_itself():
    text = ".subckt loop a\nxself a loop\n.ends loop\n"

    with pytest.raises(NetlistError, match="hierarchy deeper than 64"):
        flattened(text, top="loop")


def test_subcircuit_instance_multiplier_is_not_dropped():
    text = INVERTER + ".subckt top a y vdd vss\nxinv a y vdd vss inverter m=2\n.ends top\n"

    try:
        devices = flattened(text)
    except NetlistError as error:
        assert "xinv" in str(error) and "m" in str(error)
    else:
        assert [device.m for device in devices] == [2, 2]


def test_size_expression_names_the_device():
    text = INVERTER.replace("w=0.65", "w={wn}") + TOP

    with pytest.raises(NetlistError, match=r"xinv\.x0"):
        flattened(text)

