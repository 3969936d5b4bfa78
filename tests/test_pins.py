import pytest

from oblate_wafer import kit, netlist, pins, spice
from oblate_wafer.pins import PinError

from conftest import CASES

TOP = "small_sram"


@pytest.fixture(scope="module")
def small():
    subcircuits = netlist.parse((CASES / "slice_small.spice").read_text())
    return netlist.flatten(subcircuits, TOP), subcircuits[TOP].ports


def test_inputs_are_the_ports_that_reach_only_gates(small):
    transistors, ports = small

    # clk0 and csb0 drive port 0's control, addr1 goes to a pass device's source, dout1 to drains
    assert pins.input_pins(transistors, ports) == ["csb0", "clk0", "csb1", "clk1"]


def test_netlist_without_an_input_pin_fails(small):
    transistors, _ = small
    with pytest.raises(PinError, match="no input pin"):
        pins.input_pins(transistors, ["dout1[0]", "vccd1"])


def test_pin_cell_holds_the_whole_cell_and_its_other_inputs(small):
    transistors, _ = small

    cell = pins.pin_cell(transistors, "clk1")

    assert [device.path for device in cell.devices] == ["xcontrol1.x0", "xcontrol1.x1", "xcontrol1.x2"]
    assert cell.inputs == ["csb1"]


def test_pin_that_drives_no_gate_fails(small):
    transistors, _ = small
    with pytest.raises(PinError, match="pin addr1\\[0\\] drives no gate"):
        pins.pin_cell(transistors, "addr1[0]")


def test_unknown_analysis_fails(small):
    transistors, _ = small
    with pytest.raises(PinError, match="no analysis noise"):
        pins.pin_deck(pins.pin_cell(transistors, "clk1"), kit.header("sky130A", "tt", 25, 1.8), 1.8, "noise")


def test_negative_charge_fails(small, monkeypatch):
    transistors, _ = small

    class Context:
        header, vdd, corner = kit.header("sky130A", "tt", 25, 1.8), 1.8, "tt"
    monkeypatch.setattr(spice, "run_all", lambda jobs, executor=None: [{"rise_cap": 1e-15, "fall_cap": -1e-16}])

    with pytest.raises(PinError, match="pin clk1: fall_cap is -1e-16 F"):
        pins.pin_capacitances(Context(), transistors, ["clk1"])


@pytest.mark.spice
def test_charge_over_swing_against_the_small_signal_capacitance(small):
    transistors, _ = small
    header = kit.header("sky130A", "tt", 25, 1.8)
    cell = pins.pin_cell(transistors, "clk1")

    swing = spice.run(*pins.pin_deck(cell, header, 1.8)[:1], "pin_tran", ["rise_cap", "fall_cap"])
    small_signal = spice.run(pins.pin_deck(cell, header, 1.8, "ac")[0], "pin_ac", ["ac_cap_low", "ac_cap_high"])

    mean = (small_signal["ac_cap_low"] + small_signal["ac_cap_high"]) / 2
    assert 0.75 < (swing["rise_cap"] + swing["fall_cap"]) / 2 / mean < 1.33
    assert swing["rise_cap"] == pytest.approx(swing["fall_cap"], rel=0.2)
    # the pin reaches one 0.84 by 0.15 um gate, about a femtofarad
    assert 0.5e-15 < swing["rise_cap"] < 3e-15
