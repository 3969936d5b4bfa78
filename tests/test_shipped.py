import pytest

from oblate_wafer import kit, shipped

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"


@pytest.fixture(scope="module")
def kit_liberty():
    return shipped.read(shipped.liberty_path("sky130A", MACRO))


def test_kit_header_as_parsed(kit_liberty):
    header, _ = kit_liberty

    assert header.time_unit_s == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert header.capacitance_unit_f == pytest.approx(1e-12, rel=1e-12, abs=0)
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 10.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 90.0
    # the file sets no slew_derate_from_library, so Liberty's 1.0 holds
    assert header.slew_derate == 1.0
    assert (header.voltage, header.temperature) == (1.8, 25.0)


def test_kit_read_arc_middle_point(kit_liberty):
    _, arc = kit_liberty
    middle = shipped.middle_point(arc)

    assert (arc.bus, arc.related_pin) == ("dout1", "clk1")
    assert middle.slew_s == pytest.approx(0.005e-9, rel=1e-9, abs=0)
    assert middle.load_f == pytest.approx(0.00689e-12, rel=1e-9, abs=0)
    assert middle.cell_rise_s == pytest.approx(0.368e-9, rel=1e-9, abs=0)
    assert middle.rise_transition_s == pytest.approx(0.005e-9, rel=1e-9, abs=0)


def test_kit_ramp_at_ten_ninety(kit_liberty):
    header, _ = kit_liberty

    # 10% to 90% is 0.8 of a straight ramp
    assert shipped.ramp_time(5e-12, header, "rise") == pytest.approx(5e-12 / 0.8, rel=1e-12, abs=0)
    assert shipped.ramp_time(5e-12, header, "fall") == pytest.approx(5e-12 / 0.8, rel=1e-12, abs=0)


def test_kit_threshold_voltages(kit_liberty):
    header, _ = kit_liberty
    levels = shipped.threshold_voltages(header, 1.8, "rise")

    assert levels.input_v == pytest.approx(0.9)
    assert levels.output_v == pytest.approx(0.9)
    assert levels.slew_lower_v == pytest.approx(0.18)
    assert levels.slew_upper_v == pytest.approx(1.62)


def test_own_library_units_derate_and_own_index(cases):
    header, arc = shipped.read(cases / "shipped_small.lib")
    middle = shipped.middle_point(arc)

    assert header.time_unit_s == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert header.capacitance_unit_f == pytest.approx(1e-15, rel=1e-12, abs=0)
    assert (header.voltage, header.temperature) == (1.2, -40.0)
    assert arc.index_1 == [1.0, 2.0, 4.0]
    assert arc.index_2 == [10.0, 20.0]
    assert arc.fall_transition[2] == [7.5, 8.5]
    assert middle.slew_s == pytest.approx(20e-12, rel=1e-12, abs=0)
    assert middle.load_f == pytest.approx(20e-15, rel=1e-12, abs=0)
    assert middle.cell_rise_s == pytest.approx(140e-12, rel=1e-12, abs=0)
    assert middle.rise_transition_s == pytest.approx(60e-12, rel=1e-12, abs=0)
    # 20% to 80% is 0.6 of the ramp, and the measured time is the table's times 0.5
    assert shipped.ramp_time(12e-12, header, "rise") == pytest.approx(10e-12, rel=1e-12, abs=0)
    # 30% to 70% is 0.4 of the ramp
    assert shipped.ramp_time(12e-12, header, "fall") == pytest.approx(15e-12, rel=1e-12, abs=0)
    assert shipped.threshold_voltages(header, 1.0, "fall").input_v == pytest.approx(0.6)


def test_missing_threshold_is_named(cases):
    with pytest.raises(shipped.ShippedError, match="no slew_upper_threshold_pct_fall"):
        shipped.read(cases / "shipped_no_threshold.lib")


def test_garbled_file_fails(cases):
    path = cases / "shipped_garbled.lib"
    with pytest.raises(shipped.ShippedError, match="not a Liberty library, near line 4") as error:
        shipped.read(path)
    assert str(path) in str(error.value)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(shipped.ShippedError, match="cannot read it"):
        shipped.read(tmp_path / "absent.lib")


def test_missing_read_arc_fails(cases):
    with pytest.raises(shipped.ShippedError, match="0 falling_edge arcs from clk1"):
        shipped.read(cases / "shipped_no_arc.lib")


@pytest.mark.parametrize("old, new, message", [
    ("  capacitive_load_unit (1, ff) ;\n", "", "no capacitive_load_unit"),
    ("(1, ff)", "(1, fish)", "cannot read the capacitive_load_unit"),
    ('"10ps"', '"fast"', "cannot read the time_unit"),
    ('"10ps"', '"10pV"', "cannot read the time_unit"),
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 85", "is not below"),
    ("slew_derate_from_library : 0.5", "slew_derate_from_library : 0", "not positive"),
    ("default_operating_conditions : cold", "default_operating_conditions : warm", "names warm"),
    ('values ("21, 22", "23, 24", "25, 26")', 'values ("21, 22", "23, 24")', "cell_fall: rows of"),
    ('values ("3, 4", "5, 6", "7, 8")', 'values ("3, 4", "5, x", "7, 8")',
     "rise_transition values: cannot read 'x'"),
    ('cell_rise (load_by_slew) {\n            index_1', 'cell_rise (nosuch) {\n            index_1',
     r"cell_rise: lu_table_template\(nosuch\) is defined 0 times"),
    ('index_1 ("1, 2, 4") ;\n            values ("21', 'index_1 ("1, 2, 5") ;\n            values ("21',
     "cell_fall has other indices"),
    ("variable_2 : total_output_net_capacitance", "variable_2 : input_transition_time", "variable_2"),
    ('related_pin : "clk1"', 'related_pin : "clk2"', "0 falling_edge arcs from clk1"),
    ('          fall_transition (load_by_slew) {\n            index_1 ("1, 2, 4") ;\n'
     '            values ("3.5, 4.5", "5.5, 6.5", "7.5, 8.5") ;\n          }\n', "", "0 tables fall_transition"),
])
def test_own_library_faults_are_named(cases, tmp_path, old, new, message):
    text = (cases / "shipped_small.lib").read_text()
    assert text.count(old) == 1
    path = tmp_path / "fault.lib"
    path.write_text(text.replace(old, new))

    with pytest.raises(shipped.ShippedError, match=message):
        shipped.read(path)


def test_other_bus_and_pin_arguments(cases):
    _, arc = shipped.read(cases / "shipped_small.lib", related_pin="clk0")

    assert arc.related_pin == "clk0"
    assert arc.index_1 == [1.0, 2.0]
    with pytest.raises(shipped.ShippedError, match=r"0 groups bus\(dout0\)"):
        shipped.read(cases / "shipped_small.lib", bus="dout0")


def test_unknown_edge_fails(kit_liberty):
    with pytest.raises(shipped.ShippedError, match="edge up"):
        shipped.ramp_time(5e-12, kit_liberty[0], "up")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        shipped.liberty_path("nokit", MACRO)


def test_unknown_macro_fails():
    with pytest.raises(kit.KitError, match="macro sky130_sram_nosuch_macro"):
        shipped.liberty_path("sky130A", "sky130_sram_nosuch_macro")
