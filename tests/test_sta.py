import copy
import os
import re
from pathlib import Path

import pytest

from oblate_wafer.sta import STA_SCRIPTS, TIMED_PATH_FIGURES, StaError, run_sta, run_yosys

CASES = Path(__file__).resolve().parent / "cases"
VIEW = CASES / "sta_macro_view.lib"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
TIMED_PATHS = STA_SCRIPTS / "timed_paths.tcl"
REPORT_CHECKS = CASES / "sta_report_checks.tcl"
CHECKS_FIGURES = ("launch_checks_arrival_ns", "launch_checks_slack_ns", "read_checks_arrival_ns",
                  "read_checks_slack_ns")
QUANTILE = 3.0
PICOSECOND = 1e-3
READ_ARC = "timing_type : falling_edge;"
RESET_ARC = "timing_type : rising_edge;"
OUTSIDE_LINE = re.compile(r"valid (\S+) to (\S+) ns, setup limit (\S+) ns, hold limit (\S+) ns")


def environment(design=STA_SCRIPTS / "path_design.v", view=VIEW, period=6.0, high=2.0, slew=0.07):
    return {"VIEW": str(view), "CELLS": str(CELLS), "DESIGN": str(design), "PERIOD_NS": repr(period),
            "HIGH_NS": repr(high), "CLOCK_SLEW_NS": repr(slew)}


RUNS = {}


def timed(script, environment, figures=TIMED_PATH_FIGURES):
    # OpenSTA reads the whole hd Liberty on every run, so a run with the same script, files and
    # variables is made once and its figures handed to every test that asks for it
    key = (str(script), tuple(sorted(environment.items())), figures)
    if key not in RUNS:
        RUNS[key] = run_sta(script, environment, figures=figures)
    return copy.deepcopy(RUNS[key])


def numbers(text):
    return [float(value) for value in re.findall(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", text)]


def table_start(text, anchor, name):
    # the hd Liberty puts a space before the template, and ocv_sigma_cell_rise must not match cell_rise
    return re.compile(rf"\b{name}\s*\(").search(text, text.index(anchor)).start()


def table_span(text, anchor, name):
    """Start and end of the values(...) of the first table called name after anchor."""
    values = text.index("values(", table_start(text, anchor, name))
    return values, text.index(");", values) + 2


def table(text, anchor, name):
    start = table_start(text, anchor, name)
    index_1 = numbers(re.search(r'index_1\("([^"]*)"\)', text[start:]).group(1))
    index_2 = numbers(re.search(r'index_2\("([^"]*)"\)', text[start:]).group(1))
    begin, end = table_span(text, anchor, name)
    values = numbers(text[begin:end])
    return index_1, index_2, [values[row * len(index_2):(row + 1) * len(index_2)] for row in range(len(index_1))]


def edited_view(tmp_path, anchor, name, change):
    text = VIEW.read_text()
    begin, end = table_span(text, anchor, name)
    rows = re.findall(r'"([^"]*)"', text[begin:end])
    edited = ",\\\n".join('"' + ", ".join(f"{change(value):.4f}" for value in numbers(row)) + '"' for row in rows)
    path = tmp_path / "sta_edited_view.lib"
    path.write_text(text[:begin] + f"values({edited});" + text[end:])
    return path


def interval(axis, value):
    for index in range(len(axis) - 2):
        if value < axis[index + 1]:
            return index
    return len(axis) - 2


def bilinear(lookup, slew, load):
    index_1, index_2, values = lookup
    row, column = interval(index_1, slew), interval(index_2, load)
    x = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    y = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return ((1 - x) * (1 - y) * values[row][column] + (1 - x) * y * values[row][column + 1]
            + x * (1 - y) * values[row + 1][column] + x * y * values[row + 1][column + 1])


def pin_capacitance(cell, pin, edge):
    text = CELLS.read_text()
    start = text.index(f'pin ("{pin}")', text.index(f'cell ("sky130_fd_sc_hd__{cell}")'))
    return float(re.search(rf"{edge}_capacitance : (\S+);", text[start:]).group(1))


def slew_span(text, edge="rise"):
    lower, upper = (float(re.search(rf"slew_{end}_threshold_pct_{edge}\s*:\s*(\S+?)\s*;", text).group(1))
                    for end in ("lower", "upper"))
    return upper - lower


def cell_slew(slew):
    # OpenSTA reads CLOCK_SLEW_NS in the thresholds of the first Liberty read (the view's 10 to 90 %)
    # and rescales it to the hd Liberty's 20 to 80 % before the flop's lookup
    return slew * slew_span(CELLS.read_text()) / slew_span(VIEW.read_text())


def address_capacitance(view=VIEW):
    text = Path(view).read_text()
    return float(re.compile(r"capacitance : (\S+);").search(text, text.index("bus(addr1)")).group(1))


def view_with_address_capacitance(tmp_path, capacitance):
    text = VIEW.read_text()
    match = re.compile(r"capacitance : (\S+);").search(text, text.index("bus(addr1)"))
    path = tmp_path / "sta_address_view.lib"
    path.write_text(text[:match.start(1)] + f"{capacitance:.4f}" + text[match.end(1):])
    return path


def launch_arc(slew, load, name="cell_rise"):
    text = CELLS.read_text()
    output = text.index('pin ("Q")', text.index('cell ("sky130_fd_sc_hd__dfxtp_1")'))
    return bilinear(table(text[output:], 'pin ("Q")', name), slew, load)


def read_arc(slew, load, name="cell_rise"):
    return bilinear(table(VIEW.read_text(), READ_ARC, name), slew, load)


def reset_arc(slew, load, name="cell_fall"):
    return bilinear(table(VIEW.read_text(), RESET_ARC, name), slew, load)


def outside_window(result):
    assert len(result["outside"]) == 1
    return [float(value) for value in OUTSIDE_LINE.search(result["outside"][0]).groups()]


def without(tool):
    folders = os.environ["PATH"].split(os.pathsep)
    return os.pathsep.join(folder for folder in folders if not (Path(folder) / tool).exists())


# validity window
def test_inside_window():
    result = timed(TIMED_PATHS, environment())
    assert (result["window_captures_inside"], result["window_captures_outside"]) == (1, 0)
    assert result["outside"] == []


def test_outside_window_met_by_sta():
    result = timed(TIMED_PATHS, environment(CASES / "sta_outside_window.v"))
    assert (result["window_captures_inside"], result["window_captures_outside"]) == (0, 1)
    assert "capture/D reads macro/dout1[0]" in result["outside"][0]
    checks = timed(REPORT_CHECKS, environment(CASES / "sta_outside_window.v"), figures=CHECKS_FIGURES)
    assert checks["read_checks_slack_ns"] > 0


def test_window_edges_from_view():
    start, end, _, _ = outside_window(timed(TIMED_PATHS, environment(CASES / "sta_outside_window.v")))
    rise, fall = pin_capacitance("dfrtn_1", "D", "rise"), pin_capacitance("dfrtn_1", "D", "fall")
    assert start == pytest.approx(2 + read_arc(0.07, rise) + QUANTILE * read_arc(0.07, rise, "ocv_sigma_cell_rise"),
                                  abs=PICOSECOND)
    assert end == pytest.approx(6 + reset_arc(0.07, fall) - QUANTILE * reset_arc(0.07, fall, "ocv_sigma_cell_fall"),
                                abs=PICOSECOND)


def test_window_setup_limit():
    limit = 6.0 - timed(TIMED_PATHS, environment())["read_slack_ns"]
    early = timed(TIMED_PATHS, environment(period=round(limit + 0.005, 4)))
    late = timed(TIMED_PATHS, environment(period=round(limit - 0.005, 4)))
    assert (early["window_captures_inside"], early["window_captures_outside"]) == (1, 0)
    assert (late["window_captures_inside"], late["window_captures_outside"]) == (0, 1)


def test_window_hold_limit():
    design = CASES / "sta_outside_window.v"
    _, end, _, hold_limit = outside_window(timed(TIMED_PATHS, environment(design)))
    limit = 2.0 + end - hold_limit
    early = timed(TIMED_PATHS, environment(design, high=round(limit - 0.005, 4)))
    late = timed(TIMED_PATHS, environment(design, high=round(limit + 0.005, 4)))
    assert (early["window_captures_inside"], early["window_captures_outside"]) == (1, 0)
    assert (late["window_captures_inside"], late["window_captures_outside"]) == (0, 1)


@pytest.mark.parametrize("design, message", [("sta_no_macro.v", "no macro"),
                                             ("sta_no_capture.v", "no register captures"),
                                             ("sta_no_arrival.v", "no arrival")])
def test_window_cannot_run(design, message):
    with pytest.raises(StaError, match=message):
        run_sta(TIMED_PATHS, environment(CASES / design))


# timed paths
@pytest.mark.parametrize("slew", [0.02, 0.07])
def test_read_from_view_tables(slew):
    result = timed(TIMED_PATHS, environment(slew=slew))
    load = pin_capacitance("dfxtp_1", "D", "rise")
    assert result["read_ns"] == pytest.approx(read_arc(slew, load), abs=PICOSECOND)


def test_lvf_sigma_normal_mode():
    result = timed(TIMED_PATHS, environment())
    load = pin_capacitance("dfxtp_1", "D", "rise")
    assert result["read_sigma_ns"] == pytest.approx(read_arc(0.07, load, "ocv_sigma_cell_rise"), abs=1e-5)


def test_doubled_read_table(tmp_path):
    base = timed(TIMED_PATHS, environment())["read_ns"]
    doubled = timed(TIMED_PATHS, environment(view=edited_view(tmp_path, READ_ARC, "cell_rise", lambda v: 2 * v)))
    assert doubled["read_ns"] == pytest.approx(2 * base, abs=2 * PICOSECOND)


@pytest.mark.parametrize("design", ["path_design", "outside"])
def test_read_slack_is_worst_at_capture(design):
    # the read path is the worst at capture/D of path_design, the reset path in the outside case
    path = STA_SCRIPTS / "path_design.v" if design == "path_design" else CASES / "sta_outside_window.v"
    result = timed(TIMED_PATHS, environment(path))
    checks = timed(REPORT_CHECKS, environment(path), figures=CHECKS_FIGURES)
    assert result["read_slack_ns"] == pytest.approx(checks["read_checks_slack_ns"], abs=1e-6)


# off the grid in both axes, then in the last interval of both with the view's addr1 capacitance raised
@pytest.mark.parametrize("slew, load", [(0.07, None), (1.0, 0.1)])
def test_launch_from_cell_table(tmp_path, slew, load):
    view = VIEW if load is None else view_with_address_capacitance(tmp_path, load)
    result = timed(TIMED_PATHS, environment(view=view, slew=slew))
    assert result["launch_ns"] == pytest.approx(launch_arc(cell_slew(slew), address_capacitance(view)),
                                                abs=PICOSECOND)


@pytest.mark.xfail(strict=True, reason="OpenSTA gives 0.318458 ns and the table at a slew of 0.07 ns gives 0.325016 "
                                       "ns, because the flop looks up the clock slew rescaled to the hd Liberty's "
                                       "20 to 80 % thresholds (0.0525 ns)")
def test_launch_at_unscaled_clock_slew():
    result = timed(TIMED_PATHS, environment())
    assert result["launch_ns"] == pytest.approx(launch_arc(0.07, address_capacitance()), abs=PICOSECOND)


def test_launch_clock_follows_high_time():
    base = timed(TIMED_PATHS, environment())
    later = timed(TIMED_PATHS, environment(high=2.5))
    assert later["launch_ns"] == pytest.approx(base["launch_ns"], abs=1e-6)
    assert later["launch_slack_ns"] == pytest.approx(base["launch_slack_ns"] - 0.5, abs=1e-6)


@pytest.mark.parametrize("setup_added", [0.0, 0.2])
def test_launch_is_worst_at_address(tmp_path, setup_added):
    # a larger fall setup makes the falling address the worst path in place of the rising one
    view = edited_view(tmp_path, "pin(addr1[7:0])", "fall_constraint", lambda v: v + setup_added)
    result = timed(TIMED_PATHS, environment(view=view))
    checks = timed(REPORT_CHECKS, environment(view=view), figures=CHECKS_FIGURES)
    assert result["launch_ns"] == pytest.approx(checks["launch_checks_arrival_ns"] - 2.0, abs=1e-6)
    assert result["launch_slack_ns"] == pytest.approx(checks["launch_checks_slack_ns"], abs=1e-6)


def test_launch_transition_follows_setup(tmp_path):
    view = edited_view(tmp_path, "pin(addr1[7:0])", "fall_constraint", lambda v: v + 0.2)
    rising = timed(TIMED_PATHS, environment())["launch_ns"]
    falling = timed(TIMED_PATHS, environment(view=view))["launch_ns"]
    assert falling != pytest.approx(rising, abs=PICOSECOND)


# failures
@pytest.mark.parametrize("view, message", [("sta_garbled_view.lib", "syntax error"),
                                           ("sta_no_such_view.lib", "cannot read file")])
def test_bad_view(view, message):
    with pytest.raises(StaError, match=message):
        run_sta(TIMED_PATHS, environment(view=CASES / view))


def test_missing_sta():
    with pytest.raises(StaError, match="sta is not on PATH"):
        run_sta(TIMED_PATHS, dict(environment(), PATH=without("sta")))


def test_missing_launch_clock():
    with pytest.raises(StaError, match="no port clk_launch"):
        run_sta(TIMED_PATHS, environment(CASES / "sta_no_launch_clock.v"))


def test_missing_variable():
    with pytest.raises(StaError, match="HIGH_NS is not set"):
        run_sta(TIMED_PATHS, dict(environment(), HIGH_NS=""))


@pytest.mark.parametrize("script, message", [("sta_missing_figure.tcl", "no window_captures_inside"),
                                             ("sta_unparsed.tcl", "unparsed line"),
                                             ("sta_warning.tcl", "reported"),
                                             ("sta_exit.tcl", "exited with 2")])
def test_sta_output_refused(script, message):
    with pytest.raises(StaError, match=message):
        run_sta(CASES / script, environment())


def test_sta_time_out():
    with pytest.raises(StaError, match="ran past 1 s"):
        run_sta(CASES / "sta_sleep.tcl", environment(), timeout_s=1)


# yosys
def test_yosys_maps_design():
    result = run_yosys(STA_SCRIPTS / "map.ys", environment())
    assert result["macro_instances"] == 1
    assert result["cells"]["sky130_fd_sc_hd__dfxtp_1"] >= 1
    assert result["hd_cells"] >= 2


def test_yosys_garbled_view():
    with pytest.raises(StaError, match="exited with"):
        run_yosys(STA_SCRIPTS / "map.ys", environment(view=CASES / "sta_garbled_view.lib"))


def test_missing_yosys():
    with pytest.raises(StaError, match="yosys is not on PATH"):
        run_yosys(STA_SCRIPTS / "map.ys", dict(environment(), PATH=without("yosys")))


# setup and hold of both data edges on port 1's inputs

PORT1 = [f"addr1[{bit}]" for bit in range(8)] + ["csb1"]


def constraint_group(text, pin_header, role):
    """The span of the timing group of one role under a pin's header line in a view's text."""
    start = text.index(pin_header)
    group = text.index(f"timing_type : {role}_rising;", start)
    opening = text.rindex("timing(){", start, group)
    depth, position = 0, opening
    while True:
        character = text[position]
        depth += character == "{"
        depth -= character == "}"
        position += 1
        if depth == 0 and character == "}":
            return opening, position


def without_table(text, pin_header, role, table):
    opening, closing = constraint_group(text, pin_header, role)
    group = text[opening:closing]
    start = group.index(f"{table}_constraint(")
    end = group.index("}", start) + 1
    return text[:opening] + group[:start] + group[end:] + text[closing:]


def test_view_with_both_edges_passes_the_constraint_check():
    from oblate_wafer import sta
    checked, missing = sta.constraint_edges(VIEW, PORT1)

    assert (checked, missing) == (36, [])


def test_view_missing_one_edge_fails_the_constraint_check(tmp_path):
    from oblate_wafer import sta
    view = tmp_path / "one_edge_short.lib"
    view.write_text(without_table(VIEW.read_text(), "pin(csb1){", "hold", "fall"))

    checked, missing = sta.constraint_edges(view, PORT1)
    assert (checked, missing) == (36, [("csb1", "hold", "fall")])


def test_view_missing_a_check_names_each_pin_and_edge(tmp_path):
    from oblate_wafer import sta
    text = VIEW.read_text()
    opening, closing = constraint_group(text, "pin(addr1[7:0]){", "setup")
    view = tmp_path / "no_address_setup.lib"
    view.write_text(text[:opening] + text[closing:])

    checked, missing = sta.constraint_edges(view, PORT1)
    assert checked == 36
    assert missing == [(f"addr1[{bit}]", "setup", edge) for bit in range(8) for edge in ("rise", "fall")]


def test_constraint_check_of_a_pin_the_macro_lacks_fails():
    from oblate_wafer import sta
    with pytest.raises(StaError, match="has no pin nokit"):
        sta.constraint_edges(VIEW, ["csb1", "nokit"])


def test_constraint_check_without_pins_fails():
    from oblate_wafer import sta
    with pytest.raises(StaError, match="no pin to check"):
        sta.constraint_edges(VIEW, [])


def test_port1_inputs_of_a_view_leave_out_its_clock_and_port_0():
    from oblate_wafer import views
    pins = {"addr0[0]": 1e-15, "csb0": 1e-15, "clk1": 1e-15, "addr1[1]": 1e-15, "addr1[0]": 1e-15, "csb1": 1e-15}

    assert views.port1_inputs(pins) == ["addr1[1]", "addr1[0]", "csb1"]
    with pytest.raises(views.ViewError, match="no input of port 1"):
        views.port1_inputs({"clk1": 1e-15, "csb0": 1e-15})
