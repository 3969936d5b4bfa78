# Timing and mapping with a macro view

The scripts in this folder time a small design around one instance of `sky130_sram_1kbyte_1rw1r_32x256_8` in OpenSTA 3.1.0 and map a behavioural version of it in Yosys, each with a Liberty view of the macro. Only port 1 of the macro is timed. The view must still declare the port 0 pins, because both designs tie them.

| file | contents |
|---|---|
| `path_design.v` | `path_top`, the structural design that is timed |
| `load_design.tcl` | reads the view, the hd Liberty and the design, and sets the clocks |
| `timed_paths.tcl` | the timed-path figures and the validity window check |
| `validity_window.tcl` | `check_validity_window`, the validity window check |
| `constraint_edges.tcl` | setup and hold of each listed input pin for a rising and a falling data edge, as a view declares them |
| `map_design.v` | `map_top`, the behavioural design that is mapped |
| `map.ys` | the Yosys script |

`oblate_wafer.sta.run_sta` and `oblate_wafer.sta.run_yosys` run the scripts from the repository root. Either one raises `StaError` when the tool is not on `PATH`, exits non-zero, runs past its time-out, prints a line with "Warning" or "Error" in any case, prints a line that it cannot parse, or leaves out an expected figure.

## The timed design

In `path_top` the flop `launch` (`sky130_fd_sc_hd__dfxtp_1`) drives `macro/addr1[0]`, and the flop `capture` (`sky130_fd_sc_hd__dfxtp_1`) samples `macro/dout1[0]`. Both are rising-edge flops without a reset. `launch` is clocked by `clk_launch`, the inverse of `clk`, and the macro and `capture` by `clk`. The address is therefore launched on a falling edge of `clk` and taken by the macro on the next rising edge. The read starts on the falling edge after that, and `capture` samples the data on the following rising edge.

| port | direction | use |
|---|---|---|
| `clk` | input | clock of `macro/clk1` and `capture` |
| `clk_launch` | input | clock of `launch` |
| `d` | input | data of `launch` |
| `q` | output | output of `capture` |

`load_path_design` creates two clocks of period `PERIOD_NS` on the ports of the same name. `clk` has the waveform `{0 HIGH_NS}` and `clk_launch` the waveform `{HIGH_NS PERIOD_NS}`, so `clk_launch` rises where `clk` falls. It stops with an error when `path_top` has no port `clk` or `clk_launch`.

| variable | meaning |
|---|---|
| `VIEW` | the macro view |
| `CELLS` | the hd Liberty |
| `DESIGN` | the Verilog of `path_top` |
| `PERIOD_NS` | period of both clocks |
| `HIGH_NS` | high time of `clk` |
| `CLOCK_SLEW_NS` | input transition on `clk` and `clk_launch` |

    sta -no_init -no_splash -exit sta/timed_paths.tcl

Every path is timed with POCV in normal mode (`sta::set_pocv_mode normal`), at the quantile of `sta::pocv_quantile` (3 unless changed). Both clocks are propagated, so the macro and the flops see `CLOCK_SLEW_NS` at their clock pins. With an ideal clock they would see the clock's own slew of 0.

OpenSTA reads `CLOCK_SLEW_NS` in the slew thresholds of the first Liberty read, the view's 10 % and 90 %. The hd Liberty measures slew between 20 % and 80 %, so the flops look up their tables at 0.75 times `CLOCK_SLEW_NS` (0.0525 ns for 0.07 ns). The macro looks up its own tables at `CLOCK_SLEW_NS`.

| figure | meaning |
|---|---|
| `launch_ns` | mean arrival at `macro/addr1[0]` on the worst setup path, less the rising edge of `clk_launch` (`HIGH_NS`) |
| `launch_slack_ns` | worst setup slack at `macro/addr1[0]` |
| `read_ns` | mean arrival of the rise at `capture/D` launched by the falling edge of `clk`, less that edge |
| `read_sigma_ns` | sigma of that arrival |
| `read_slack_ns` | worst setup slack at `capture/D` |
| `window_captures_inside` | captures of `dout1` inside the validity window |
| `window_captures_outside` | captures of `dout1` outside it, each also named on an `outside window:` line |

A slack is the required time less the arrival at the quantile, as `report_checks` prints it.

## Validity window

The macro's `dout1` returns to 0 after every rising edge of `clk1`, so a read's data are held only from the read arc after the falling edge to the reset arc after the next rising edge. OpenSTA takes the reset for new data and reports a capture after it as met. `check_validity_window` finds every register data pin that a `dout1` pin reaches and takes the window from OpenSTA's own arrivals at the `dout1` pin.

| limit | value |
|---|---|
| window start | latest arrival of the rise from the falling edge, mean plus quantile times sigma |
| window end | next rising edge after the falling edge, plus the earliest arrival of the fall from the rising edge (mean less quantile times sigma) |
| setup limit | required time of the read's setup path at the data pin |
| hold limit | capture edge at the register's clock pin plus the hold time for the reset's fall |

A capture is inside when the window starts no later than the setup limit and ends no earlier than the hold limit. The check stops with an error when the design has no macro, when no register captures `dout1`, or when an arrival at a `dout1` pin cannot be read. It also stops when `dout1` rises after a rising edge or falls after a falling edge, because the read and the reset are then not told apart. `tests/cases/sta_outside_window.v` captures `dout1[0]` with a falling-edge flop after the reset. OpenSTA reports every setup path there as met, and the check counts the capture outside.

## Constraint edges

OpenSTA reports neither a setup or hold check that a view leaves out nor a data edge that a check lacks. `constraint_edges.tcl` reads `VIEW` alone and lists, for each pin of `PINS` of the cell `MACRO`, the setup and hold arcs from `CLOCK` and their data edges. It prints a `missing edge: PIN CHECK EDGE` line for each of the four that is absent, then `constraint_edges_checked` and `constraint_edges_missing`, and stops with an error when the view holds no such cell or the cell no such pin. `oblate_wafer.sta.constraint_edges` runs it and fails on any other line and on counts that do not match the lines.

## Mapping

`map.ys` reads the view and the hd Liberty with `read_liberty -lib`, runs `synth`, `dfflibmap` and `abc` against the hd Liberty, and prints `stat`. It takes `VIEW` and `CELLS` as `${VIEW}` and `${CELLS}`. Yosys reads no environment variables in a script, so `run_yosys` puts them in before the run and fails on a name that is not set. `run_yosys` returns the macro instances and the hd cells of the last `stat` and fails on any other cell left in it.

The hd Liberty has no plain falling-edge flop, so `dfflibmap` maps the falling-edge register of `map_top` to `sky130_fd_sc_hd__dfxtp_1` behind `sky130_fd_sc_hd__clkinv_1`. ABC warns about the full and half adders as multi-output cells, so they are left out with `-dont_use`. Its default script warns that the network is combinational at `scorr`, so `map.ys` gives a script without `scorr` and `dretime`.

## OpenSTA 3.1.0 hazards

These were met while the scripts were written, and each script works around them.

| hazard | work-around |
|---|---|
| `sta::set_pocv_mode normal` after a report ends in a segmentation fault | it is the first command of `load_path_design` |
| `sta::set_pocv_mode` takes an unknown mode silently as `scalar` | the mode is read back |
| `PathEnd slack` adds the quantile's sigma to the slack under POCV | slack is taken from the required time and the arrival |
| `find_timing_paths` with `-fall_from` and `-rise_through` can return no path after a timing update | the read and the reset are told apart by their transition at the macro pin |
| each `find_timing_paths` frees the path ends of the one before | numbers are taken from a path end before the next search |
| `sta::with_output_to_variable` evaluates its body out of the caller's scope and swallows its error | `sta::redirect_string_begin` and `sta::redirect_string_end` are used |
| `report_arrival` reads the arrivals without a timing update | `sta::find_timing` comes first |
