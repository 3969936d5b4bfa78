# oblate-wafer

oblate-wafer carries a hierarchical process-variability model into the timing of a sky130 SRAM macro. The model, after "Hierarchical Modeling of Spatial Variability with a 45nm Example" (Qian, Nikolić and Spanos), splits each of three device parameters (ΔL, ΔVTHn and ΔVTHp) into a wafer offset, an across-wafer quadratic, a die-to-die draw, a within-die quadratic, a layout-pattern offset and a device-to-device draw. The package plants the model on a virtual wafer, injects the offsets into the kit's own devices in ngspice, and measures ring-oscillator and leakage monitors at each site.

This release holds the variation model, its injection into the kit's devices with a readback in every deck, the virtual wafer with its three sampling plans, the odds study that sets the planted values, the monitor study that runs the monitor deck at every site of a plan, the extraction, which recovers each site's shifts through a forward surface of the monitors and fits the wafer model and its variance components back, and the read-path slice of the macro, with its repeated cells merged, its read and reset arcs and read current at one point. The slice's grid over the shipped read arc's index at three corners is measured and compared with the shipped macro Liberty, with setup and hold of the address and chip select at one point and every input pin's capacitance. The prediction gives every die's shifts from one plan's extraction and the macro's mean read arc, reset arc and read current at each die from a response surface of the slice, proven against direct slice runs of unseen dies. Device mismatch is drawn in every slice device by its flavour and geometry, and the sigma at the fastest and slowest predicted die comes from Monte Carlo samples of the slice, proven against direct Monte Carlo at the slowest die and carried to every die by a model. A Markdown report of the study gives both. Liberty views of the macro at the fastest and slowest predicted die (from the kit's plain netlist, without the layout's wiring and junction capacitance) carry port 1's read and reset arcs with their LVF sigma, setup and hold of port 1's address and chip select bisected at the view's die, and every input pin's capacitance, beside a nominal view that holds only what meets the shipped table. OpenSTA times whole paths with them and Yosys maps a small design with them. Every part that is not built stands in `signoff/pending`.

## Set-up and use

The machine must have ngspice 45, OpenSTA (`sta`), Yosys, Magic (the timed path's flops are extracted from the kit's layouts), `signoff` and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`). On a fresh machine the main job is run with

    python3 -m venv .venv && .venv/bin/pip install -q -e . && .venv/bin/oblate-wafer run

It runs the whole flow on the embedded default study: the monitor study of its checkerboard plan (1,104 monitor decks), the extraction, the slice surface, the prediction of every die, a direct slice run of every unseen die, the sigma at the fastest and slowest die, the report, and the Liberty views of the fastest, slowest and nominal die under `build/liberty/default/`, with its progress counted in decks. The timings below were taken before the views were added, and the main job with the views has not been timed. It prints where the report is (`build/report/default_checkerboard.md`). On a clean clone of commit 643b852 with an empty cache it took 22 min 37 s held to 6 cores (6,682 core-seconds, 2026-12-20, beside a 2-core CI run), so about 56 minutes on 2 cores. Before the sigma stage was added it took 12 min 40 s on 8 cores (4,839 core-seconds, commit 7c9ea0a). The default study is the specification's demonstration and keeps its size: the kit's own mismatch needs eight tiles a die to recover its model (`doc/wafer.rst`). A second run reads every deck from `build/cache/` and took about three minutes before the sigma stage was added; it was not timed since.

and the tests with

    python3 -m venv .venv && .venv/bin/pip install -q -e '.[test]' && .venv/bin/python -m pytest -q

pip installs the Python packages that the project imports: numpy, Jinja2, statsmodels (REML of the variance components, which brings pandas and patsy), scipy (the chi-square quantiles of each sigma's sampling interval) and liberty-parser (the shipped macro Liberty's header and read arc, which brings lark and sympy; its licence is GPL-3.0-or-later). The least squares are the project's own, on numpy.

`.ci/run` runs the test command, then `signoff run signoff/monitors.toml`, `signoff run signoff/study.toml`, `signoff run signoff/slice.toml`, `signoff run signoff/predict.toml` and `signoff run signoff/liberty.toml`, and prints `signoff/pending`.

| command | what it does |
|---|---|
| `oblate-wafer run [STUDY]` | the main job: the monitor study of the study's prediction plan, the extraction, the prediction of every die with every unseen die run directly, the report under `build/report/`, and the views under `build/liberty/STUDY/` |
| `oblate-wafer liberty [STUDY] [--plan NAME] [--from-measured]` | the Liberty views of `sky130_sram_1kbyte_1rw1r_32x256_8` at the fastest, slowest and nominal die under `build/liberty/STUDY/`, with the measurements they come from (`measured.json`); `--from-measured` writes the views again from that file and runs no deck |
| `oblate-wafer predict [STUDY] [--plan NAME] [--positions] [--figure-set SAMPLES]` | each die's predicted shifts and mean read arc, reset arc and read current from the slice surface, the surface's check decks, every unseen die (with `--positions`, the one nearest each of the study's positions) against a direct slice run at its planted shifts, the sigma stage (12 samples at each view die, 12 direct at the slowest die) and the sigma map; `--figure-set` adds predicted against direct sigma at four dies with independent draws; writes the report as `report` does, and exits 1 when a die lies outside the surface's span |
| `oblate-wafer report [STUDY] [--plan NAME] [--positions]` | the study's Markdown report under `build/report/`: the wafer map of the predicted mean read arc, the unseen dies with their histogram of error, and the surface's check |
| `oblate-wafer monitor [STUDY] [--corner C]` | monitor deck at every site of a study, with each site's planted shifts, normalised figures and readback |
| `oblate-wafer sites [STUDY]` | planted ΔL, ΔVTHn and ΔVTHp of every site |
| `oblate-wafer wafer [STUDY] [--plan NAME]` | the die map of each wafer with the plan's dies marked, and the plan's site count |
| `oblate-wafer odds [STUDY]` | the monitors' Jacobian and site noise, and the odds of every recovery gate of every plan over the study's seeds; refuses a study with a gate below 90% |
| `oblate-wafer study [STUDY] --plan NAME` | the monitor deck at every site of a plan (`checkerboard`, `edge`, `exhaustive`), a table of every site under `build/survey/`, text wafer maps of each metric's die means and the metric fits |
| `oblate-wafer extract [STUDY] --plan NAME` | the monitor study of the plan, the forward surface over the study's written span or one derived from the sites' own figures, its round trip, each site's recovered shifts, and every planted coefficient, wafer offset, variance component and A_VT beside the recovered one with their ratio; exits 1 when a site cannot be placed |
| `oblate-wafer slice [STUDY] [--corner C] [--report-only] [--unmerged] [--period] [--one-read] [--constraints] [--whole-macro]` | cuts the read-path slice of `sky130_sram_1kbyte_1rw1r_32x256_8` from the kit's netlist, merges its repeated cells, writes `build/slice/report.txt`, and runs the slice at the nominal, a slow and a fast die with the corner's clock (read and reset arcs, sense enable, read current, readback of every flavour); `--one-read` runs the one-read deck that every stage takes against the two-read deck at those three dies and prints each figure's ratio; `--unmerged` runs every cell as cut, `--period` runs the corner's period die on a 10 ns clock and prints the clock phases it sets, `--constraints` finds the setup and hold of `addr1[0]` and `csb1` by bisection (`--record PATH` writes them as the record that the views read), and `--whole-macro` reads the whole macro the same way instead (outside CI, about an hour on one core) |
| `oblate-wafer grid [STUDY] [--corner C] [--check ROUNDS]` | the nominal slice over the shipped read arc's index (clock slew by output load) with the corner's added points, both arcs, their slews and the sense enable at each point; at `tt` the comparison with the shipped macro Liberty entry by entry, its median and every miss by name; `--check` runs the points halfway between neighbours and adds those whose interpolation misses 5% or 2 ps |
| `oblate-wafer bench NAME [--study STUDY]` | one bench (`readback`, `sense`, `mismatch`, `ringref`, `vthref`, `odds`, `extract`, `slice`, `grid`, `pins`, `predict`, `views`, `edges`, `constraints`), printing `name = value` lines |

A study is a TOML file (see `oblate_wafer/studies/default.toml`), and an unknown key, a missing key or a garbled file stops with a message that names it. The embedded studies are `default` (15 by 15 dies, the kit's own mismatch), `ci` (the CI study, two wafers of 17 by 17 dies) and `within` (the CI study's within-die case on one wafer). Inside signoff a bench takes the corner's model header and the cell's netlist from signoff (`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`), and outside it builds them from the study and the kit. ngspice results are cached under `build/cache/`, keyed by the deck's text, the ngspice version and the content of every model file that the deck loads. `OBLATE_WAFER_WORKERS` sets the number of parallel ngspice runs (default: every core), each with one thread.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/monitors.toml` judges the readback, monitor sense, mismatch and reference benches at the `tt`, `ss` and `ff` corners and plants the faults in `tests/faults/`. `signoff run signoff/study.toml` judges the odds of every plan of the CI studies, runs their monitor studies at `tt`, and holds the extraction's round trip and every recovered coefficient, wafer offset, die sigma and A_VT to the specification's limits, with the faults `leakage_swap`, `dropped_terms` and `transposed_axes` planted. `signoff run signoff/slice.toml` cuts and merges the slice from the netlist that signoff hands it and judges the readback of every flavour, the sense of both arcs and of the read current under a slow and a fast die, the absence of an output edge on a read of 0, the read current against its access device alone, and the one-read deck that every stage runs against the two-read deck at the nominal die, at `tt`, `ss` and `ff`, and the merged slice against the unmerged one at `tt`; its grid bench runs the nominal slice over the shipped read arc's index at the three corners and holds both arcs to rise with the load, and its pins bench measures every input pin's capacitance with a second simulation of one pin. `signoff run signoff/predict.toml` runs the prediction of the CI study at `tt` and holds the slice surface's check to 1%, the eight unseen dies' worst error to 5% or 2 ps, the refused dies to none, the predicted sigma of the read arc at the slowest die to 25% of direct Monte Carlo, and the read current's sigma to its operating-point estimate; its bench also bisects setup and hold of `addr1[0]` and `csb1` at the fastest and slowest die and writes the three views. `signoff run signoff/liberty.toml` has OpenSTA and Yosys read the views, one corner a view (`fastest`, `slowest`, `nominal`), and its `views` bench, which stands in for the macro, replays each die view's tables against direct slice decks off the grid, the slowest view's middle LVF entry against the sigma die's direct Monte Carlo, and whole timed paths against ngspice, with the picosecond LVF fault planted; its `edges` bench counts the setup and hold edges of port 1's inputs that OpenSTA finds in each view, and its `constraints` bench holds each die view's written setup and hold to the bisection at its die, with a fault that writes the nominal record into every view; it reads the views that `signoff/predict.toml` wrote, so it runs after it. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

## Documents

| document | contents |
|---|---|
| `doc/variation.rst` | the variation model, its seeding and the Pelgrom coefficients read off the kit |
| `doc/wafer.rst` | the wafer, the sampling plans, the estimators and the odds study with its table |
| `doc/extraction.rst` | the forward surface and its design, the inverse map, the wafer fit and variance components, and every recovered figure |
| `doc/monitors.rst` | the monitor deck, its normalisation, the replica count, the runner and its cache |
| `doc/prediction.rst` | the predicted die shifts, the slice surface and its boundary, the unseen dies, the report and the figures of each run |
| `doc/liberty.rst` | the macro views, their tables, the validity window of `dout1`, the replay and the timed paths, with the figures of each run |
| `doc/slice.rst` | how the slice is cut, its blocks, load devices and data pattern, the read and reset arcs and read current with their runs, and the whole-macro comparison |
| `doc/injection.rst` | how each offset reaches the devices, the readback, and the ngspice hazards measured here |
| `doc/design_review.rst` | the design review's findings and the issue cases, with the test or run that covers each |
| `doc/budget.rst` | the CI stage table with measured times |
