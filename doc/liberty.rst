Liberty views
=============

The macro's views carry ``sky130_sram_1kbyte_1rw1r_32x256_8`` at the fastest and the slowest predicted die of a study, and at the nominal die. Every table and pin capacitance is measured on the kit's plain netlist, which carries no wiring and no junction capacitance, so the views leave out those of the macro's layout. Each view keeps the shipped macro Liberty's cell name, pins, buses, bus types, memory groups, area and design limits, and its header is read from the shipped file with liberty-parser and written unchanged: units, thresholds (50% delay, 10% to 90% slew), the operating conditions, the defaults and the voltage map. The shipped file sets no ``slew_derate_from_library``, so the views set none. ``oblate_wafer/liberty.py`` writes and reads the views, and ``oblate_wafer/views.py`` measures what they are written from.

``oblate-wafer liberty STUDY`` runs the study's prediction and its sigma stage, measures the views and writes them under ``build/liberty/STUDY/`` with ``measured.json``, the measurements they are written from. ``oblate-wafer run`` ends with the same step. In CI the predict bench of ``signoff/predict.toml`` writes the CI study's views, because its decks run under signoff's model header and the views' decks must share them. ``oblate-wafer liberty STUDY --from-measured`` writes the views again from ``measured.json`` and runs no deck. ``doc/views/sky130_sram_1kbyte_1rw1r_32x256_8_slowest.lib`` is the CI study's slowest view as that bench wrote it, and signoff's ``rebuilt`` check holds it to the view built in each run. Each view's header comment names the command, the die and its shifts, the shipped file under ``$PDK_ROOT``, its arcs (a view with none is named a pins-only view), that port 0's arcs are left out, the die at which its setup and hold were bisected, and that every input pin's capacitance is the nominal die's.

Contents
--------

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - part
     - die views (fastest, slowest)
     - source
   * - ``dout1`` read arc
     - ``falling_edge`` from ``clk1``: ``cell_rise``, ``rise_transition``, ``ocv_sigma_cell_rise``, ``ocv_sigma_rise_transition``
     - one merged-slice deck at the die's predicted shifts at each index point
   * - ``dout1`` reset arc
     - ``rising_edge`` from ``clk1``: ``cell_fall``, ``fall_transition``, ``ocv_sigma_cell_fall``, ``ocv_sigma_fall_transition``
     - the same decks
   * - ``addr1`` and ``csb1``
     - ``setup_rising`` and ``hold_rising`` against ``clk1``, one edge each
     - a bisection at the die's predicted shifts at the middle point (below)
   * - every input pin, port 0's included
     - ``capacitance``
     - charge over swing on the cells that the pin drives (``doc/slice.rst``, Input pins)
   * - port 0 (``dout0``), clock pulse width and period, power, leakage
     - left out
     - no slice of port 0 exists, and the rest is not measured

Both arcs of ``dout1`` are ``non_unate``. The read arc is the second read's output rising after the falling clock, and the reset arc is the output falling after the next rising clock. Port 1's slice holds one bit (``dout1[0]``), whose tables stand for all 32 bits of the bus. Every bit of ``dout1`` carries the same two arcs, and a comment in the view says so.

The index of each table is the shipped read arc's index at ``tt``: clock slew 0.00125, 0.005 and 0.04 ns by output load 0.0017225, 0.00689 and 0.02756 pF. The grid refinement of ``oblate-wafer grid --corner tt --check`` added no point at ``tt`` (``grid.ADDED``) for the nominal die, and the CI study's fastest view takes two loads more where its read slew jumps (``views.ADDED``, Figures below). Each entry is a noise-free one-read slice deck at the die's predicted shifts and the corner's clock (``views.run_view_grids``, ``doc/slice.rst``). The views bench's replay decks start from the same levels, which the predict bench writes into ``measured.json``, while each timed path runs both reads, because its launch flop takes the first read's falling edge. The decks are titled by their shifts and point, so the middle point of each die view is the prediction's check deck and sigma stage's noise-free deck at that die, and the nominal view's entries are the decks of the grid bench of ``signoff/slice.toml``.

Setup and hold of each die view are bisected at the die's predicted shifts at the middle point (``views.die_constraints``), with the deck and pass rule of the nominal die's record (``doc/slice.rst``, Setup and hold). The nominal view carries that record, which ``oblate-wafer slice ci --corner tt --constraints`` measures and writes with ``--record`` to ``oblate_wafer/records/constraints_tt.toml``. A die's search keeps the record's lattice, the bracket of -0.5 to 1.5 ns halved nine times into steps of 3.90625 ps, and begins in a window of 8 steps either side of the record's value (``readslice.bisect_near``). A window end is run only when the answer lies on it, and a window that does not hold the answer moves by its own width. For a pass that is monotone in the offset the answer is that of the whole bracket's bisection, in 4 decks where it lies inside the window against 11. Each deck's readback is held against the prediction's nominal deck at the middle point. Each pin carries the one edge that was measured: the rising edge of ``addr1`` for setup and its falling edge for hold, and the falling edge of ``csb1`` for setup and its rising edge for hold. The figure of ``addr1[0]`` stands for every bit of ``addr1``. Every input pin's capacitance is the nominal die's in every view.

The ``constraints`` bench of ``signoff/liberty.toml`` reads each die view back with liberty-parser and holds every written setup and hold of ``addr1[7:0]`` and ``csb1`` to 5% or 2 ps of the bisection at the view's die, as ``measured.json`` holds it. The written value and the bisection come from the same decks, so the row holds what each die view carries and not the bisection itself. ``tests/faults/die_views_nominal_constraints.patch`` writes the nominal record into every view, which must fail the row at the slowest view.

The nominal view holds the pins, their capacitances and the constraints, and no arc. Its read arc misses the shipped table's 25% median by every entry (495.5% median error, ``doc/slice.rst``, Shipped comparison), while the whole macro's own read arc at the middle point agrees with the slice's within 0.06% and its reset arc within 0.02%. The shipped falling-edge ``cell_fall`` has no simulated edge, and no shipped table holds the reset arc. Both stand in ``signoff/pending`` by name (``oblate-wafer:shipped-read-arc``, ``oblate-wafer:shipped-falling-edge``). The die views keep both arcs, because they are shifted corners held to direct slice runs and timed paths, not to the shipped table.

LVF
---

Each sigma table is the die's relative sigma times the delay or transition entry at the same index, written in the header's time unit with ``sigma_type : early_and_late``. The relative sigma of a figure is the sample sigma of the die's 12 Monte Carlo samples at the middle point (the sigma stage, ``doc/prediction.rst``) over the view's own middle entry, so the middle entry of each sigma table is the samples' sigma. Only the middle entry of the sigma die's view (the slowest die) is replayed against Monte Carlo, the direct samples at that die's planted shifts. Every other entry follows the relative-sigma rule and is not checked against a simulation. Each sigma carries the sampling error of 12 samples, a 90% interval of 0.73 to 1.62 times its value. Near the read arc's boundary the arc is bimodal under mismatch (``doc/design_review.rst``, F13), and a Gaussian sigma does not describe it there.

OpenSTA 3.1.0 reads the sigma tables but uses them only with ``sta::set_pocv_mode normal``, which must be set before the first timing update: set after a report it crashed OpenSTA (exit 139). Every path timed with a view is timed in that mode (``sta/timed_paths.tcl``).

Validity window of dout1
------------------------

``dout1`` holds read data only from the read arc to the reset that follows the next rising edge of ``clk1``: from the falling edge plus ``cell_rise`` of the read arc to the next rising edge plus ``cell_fall`` of the reset arc. OpenSTA takes the reset for new data, so a capture after the reset is reported as met. Every register that captures ``dout1`` must sample inside the window, its setup before and its hold within it. ``sta/validity_window.tcl`` finds every such capture in a linked design, takes the window from OpenSTA's own arrivals at the ``dout1`` pin and the capture edge from the register's clock, and counts captures inside and outside. The timed design captures inside the window, and ``tests/test_sta.py`` holds a falling-edge capture after the reset, which OpenSTA reports as met, to count outside, with both edges of the window tested 5 ps either side.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - check
     - limit
     - where
   * - OpenSTA and Yosys read every view
     - no error or warning
     - signoff's liberty check of ``signoff/liberty.toml``, one corner a view
   * - each die view's tables against direct slice decks at three points off the grid
     - 5% or 2 ps, the larger
     - row ``replay_worst`` (``views`` bench)
   * - middle LVF entry of the slowest view against the sigma die's direct Monte Carlo
     - 25%
     - rows ``lvf_read_sigma`` and ``lvf_reset_sigma``
   * - whole timed paths, OpenSTA in normal POCV mode against ngspice
     - 10%
     - rows ``path_launch`` and ``path_read``
   * - every ``dout1`` capture of the timed design inside its window
     - none outside
     - rows ``window_inside`` and ``window_outside``
   * - Yosys maps a small design with each view
     - one macro instance, no warning
     - row ``yosys_map``
   * - setup and hold of ``addr1[7:0]`` and ``csb1``, each for a rising and a falling data edge, in every view as OpenSTA reads it (``sta/constraint_edges.tcl``)
     - 36 checked, none missing
     - rows ``constraint_edges_checked`` and ``constraint_both_edges`` (``edges`` bench); the views carry one edge of each (Contents, above), so 18 are missing and the row stands in ``signoff/pending``
   * - every written setup and hold of ``addr1[7:0]`` and ``csb1`` in each die view against the bisection at its die
     - 18 compared, worst within 5% or 2 ps
     - rows ``constraints_compared`` and ``constraint_at_die`` (``constraints`` bench)
   * - LVF sigma written in picoseconds where the header's unit is the nanosecond
     - must fail ``lvf_read_sigma``
     - ``tests/faults/lvf_picoseconds.patch``
   * - every view written with the nominal record's setup and hold
     - must fail ``constraint_at_die``
     - ``tests/faults/die_views_nominal_constraints.patch``

The macro is judged neither on the slice, which lacks 63 of the 64 ``dout`` bits, nor on the whole macro, whose read takes 1,500 to 2,500 core-seconds, so signoff's logic and arcs checks take the ``views`` bench as the macro's stand-in, with its reason written in ``signoff/liberty.toml``. The bench reads the views that the predict bench wrote, so ``signoff/liberty.toml`` runs after ``signoff/predict.toml``.

The replay points lie off the grid in both axes at 0.4 of an interval: the first interval of both axes, the last interval of the clock slew with the first of the load, and the last interval of both (``views.replay_places``). Each point is a noise-free slice deck at the die's predicted shifts, and the view's tables are read back from the written file with liberty-parser and interpolated bilinearly (``grid.interpolate``).

The timed design (``sta/path_design.v``) holds a ``sky130_fd_sc_hd__dfxtp_1`` that launches ``addr1[0]`` on a launch clock, the macro, and a second ``sky130_fd_sc_hd__dfxtp_1`` that captures ``dout1[0]`` at the next rising edge of the macro's clock. The launch clock is the inverse of the macro's clock (``clk_launch``, rising where ``clk`` falls), so the address moves in the first low phase, as the slice's own address source moves it. OpenSTA times the design with the view and the kit's ``sky130_fd_sc_hd__tt_025C_1v80`` Liberty on the slice's own ``tt`` clock (5.40 ns high, 3.86 ns low) with the middle clock slew (5 ps, 10% to 90%). OpenSTA reads a clock slew in the first library's thresholds, the view's 10% to 90%, and looks the flops up at the 20% to 80% slew of the same ramp.

Its ngspice twin (``readslice.path_deck``) is the merged slice at the die's predicted shifts with both flops in place of the address source and the load capacitor. The flops are Magic's extraction of the kit's layouts with their wiring capacitance (``oblate_wafer/extracted.py``), because the kit's tables come from extracted layouts: in a probe outside CI on 2026-12-21 (ngspice decks of each flop alone on signoff's ``tt`` header, a script that is not kept), the plain netlist of ``sky130_fd_sc_hd__dfrtn_1``, the first launch flop, ran CLK_N to Q in 0.233 ns where the kit's table gives 0.381 ns (10 ps, 4.76 fF) and its extraction 0.427 ns, 8% to 12.5% slow at 12 points, while the extracted ``dfxtp_1`` came within -0.8% to +7.8% of its table at 12 points (10 and 50 ps, 0.5, 4.76 and 9.35 fF, both edges of Q) and its D pin 9% above the table's 1.678 fF. The flops carry no threshold offset, and their ``nfet_01v8`` and ``pfet_01v8_hvt`` devices take the die's length shift through the kit's global length knob, which their Liberty does not describe. Two figures are compared: the launch, from the launch clock's rise to ``addr1[0]`` (the flop loaded by the macro's pin), and the read, from the falling clock to the capture flop's D.

Figures
-------

The figures below are from the ``.ci/run`` of commit f3f16ae on a clean clone held to 2 cores (2026-12-21), from ``build/liberty/ci/measured.json`` and the ``views`` bench's output. ``signoff run signoff/predict.toml`` and ``signoff run signoff/liberty.toml`` at commit 55bb1fe with 6 ngspice workers gave the same figures to the digits shown. Their views differ from the CI run's by at most 0.08 ps in a table entry (the slowest view's ``cell_rise`` at 1.25 ps and 6.89 fF, 3.19680 against 3.19672 ns); the cause was not traced, and the committed sample is held to the built view by signoff's ``rebuilt`` check, within 1% or 0.5 ps.

.. list-table::
   :header-rows: 1
   :widths: 16 22 30 16 16

   * - view
     - die
     - predicted shifts (dl, dvthn, dvthp)
     - read arc at the middle point (ns)
     - reset arc at the middle point (ns)
   * - fastest
     - ``wafer1/die05_01``
     - -0.73 nm, -2.5 mV, -36.5 mV
     - 1.9831
     - 1.6383
   * - slowest
     - ``wafer1/die15_11``
     - +5.77 nm, +27.9 mV, +68.1 mV
     - 3.1971
     - 2.9143
   * - nominal
     - nominal die
     - 0, 0, 0
     - 2.2201 (not written)
     - 1.7964 (not written)

The read arc of the slowest die lies on the sense-enable side of its boundary, so it hardly moves with load (3.169 to 3.282 ns over the load axis at the least clock slew), while the fastest die's, on the bitline side, runs from 1.814 to 2.474 ns. The relative sigmas of the LVF tables are:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - view
     - read arc
     - read slew
     - reset arc
     - reset slew
   * - fastest
     - 2.31%
     - 15.1%
     - 1.34%
     - 3.86%
   * - slowest
     - 0.436%
     - 9.87%
     - 3.96%
     - 5.06%

The slowest view's middle ``ocv_sigma_cell_rise`` entry is 0.980 of the sigma die's direct Monte Carlo sigma of the read arc (13.95 against 14.24 ps) and its ``ocv_sigma_cell_fall`` entry 1.001 of the reset arc's (115.4 ps), each side from 12 samples with the same draws. With the picosecond fault planted the first ratio is 980.2, and the row fails.

The fastest die's read slew jumps between loads, because the output's 90% crossing moves past the push that the sense enable gives the output. A sweep of its noise-free decks at the middle clock slew outside CI (2026-12-21, a script on ``views.run_direct`` that is not kept) gave 0.878 ns at 10.3 fF, 0.971 ns at 11.5 fF, 1.086 ns at 11.7 fF and 1.090 ns at 12.1 fF. On the shipped index alone the replay at 15.2 fF missed by 3.71 of its bound (1.108 ns direct, 0.903 ns interpolated), so the fastest view of the CI study takes two added loads, 0.0115 and 0.0117 pF (``views.ADDED``), and its table holds 5% everywhere but between them. The read arc and the other figures are smooth there. The slowest view needs no added load: direct decks at 4.3, 10.3, 17.2 and 22.0 fF lie within 1.3% of its interpolated read slew and within 0.6% of its reset arc. A view of another study takes no added load, and its table is not checked between points.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - replay (worst share of 5% or 2 ps)
     - fastest
     - slowest
   * - read arc
     - 0.109
     - 0.013
   * - read slew
     - 0.177 (2.75 ps, 3.79 fF)
     - 0.261 (19.0 ps, 15.16 fF)
   * - reset arc
     - 0.057
     - 0.126
   * - reset slew
     - 0.160
     - 0.176

The replay points are (2.75 ps, 3.79 fF), (19.0 ps, 3.79 fF) and (19.0 ps, 18.04 fF) in the fastest view and (19.0 ps, 15.16 fF) in place of the last in the slowest view, whose load axis has no added point.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - timed path
     - fastest, OpenSTA (ns)
     - fastest, ngspice (ns)
     - slowest, OpenSTA (ns)
     - slowest, ngspice (ns)
   * - launch, ``clk_launch`` to ``addr1[0]``
     - 0.2978 (0.983)
     - 0.3029
     - 0.2978 (0.957)
     - 0.3113
   * - read, ``clk`` falling to ``capture/D``
     - 1.8113 (0.9985)
     - 1.8140
     - 3.1690 (1.0004)
     - 3.1679

The ratio of OpenSTA to ngspice stands beside each OpenSTA figure. OpenSTA's read path has a sigma of 41.8 ps at the fastest die and 13.8 ps at the slowest in normal POCV mode. The launch is OpenSTA's table of the kit's flop, the same at both dies, while the ngspice flop moves with the die's length shift (``+5.77 nm`` at the slowest die). Each timed design captures ``dout1[0]`` inside its window (one capture inside, none outside), and Yosys maps the small design with one macro instance and no warning at both views.

Every input pin carries its charge-over-swing capacitance at ``tt``: 4.758 fF for the 55 pins that reach a flop's input inverter and 1.841 fF for ``clk0`` and ``clk1``, against the shipped 6.89 fF.

The setup and hold entries below are from ``measured.json`` of the ``.ci/run`` of commit 4affbd4 held to 2 cores (2026-12-22), whose 32 constraint decks, 4 for each search, never touched a window end, and ``signoff run signoff/predict.toml`` at commit 6dff6e2 with 8 ngspice workers gave the same. The nominal column is the record.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - constraint (ps)
     - fastest
     - slowest
     - nominal
   * - setup of ``addr1``, rising
     - -187.5
     - -218.8
     - -195.3
   * - hold of ``addr1``, falling
     - 168.0
     - 187.5
     - 171.9
   * - setup of ``csb1``, falling
     - -164.1
     - -183.6
     - -168.0
   * - hold of ``csb1``, rising
     - 191.4
     - 222.7
     - 199.2

The flops of ``addr1`` and ``csb1`` see ``clk1`` through its buffer, which is slower at the slowest die, so they capture later there. Both holds are longer and both setups more negative than the nominal die's.

With ``tests/faults/die_views_nominal_constraints.patch`` planted, the worst share of row ``constraint_at_die`` is 2.14 at the slowest view (the setup of ``addr1``) and 0.833 at the fastest (the same constraint), so the row fails at the slowest view alone (the fault's run in the same ``.ci/run``). Without the fault the worst share is 6.1e-5 at the fastest view and 2.7e-5 at the slowest, the rounding of the written numbers.
