Design review
=============

The design review of the architecture confirmed twenty-two faults, R1 to R22, in its readings of the first architecture and of three later revisions. Later readings added R23 to R36, of which only R25 is entered here so far. A second reading of the plan added two cases (issue 4), and this project's own runs added sixteen findings. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet is covered by its row in ``signoff/pending``.

Review findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ``special_nfet_01v8`` has a fixed ``lint`` and no knob, so its Leff stays put under the ``sw_polycd`` override. The latch devices are BSIM3 and have no ``leff`` to read back. At ``ss`` an override that replaces ``sw_polycd`` drops the corner's own 5.5 nm.
     - high
     - Every knob is written as the corner's own value plus the offset: ``sw_polycd`` (``inject.polycd_line``), ``lint_diff`` of the latch cards (``inject.lint_diff_lines``), and ``lint`` of a run-time copy of the ``special_nfet_01v8`` card (``inject.card_copy``). The latch devices are read back through ``showmod ... : lint``, whose change moves Leff by -2 times as much. Every deck of the slice prints the readback of all five of its flavours.
     - ``signoff run signoff/slice.toml`` (rows ``leff_ratio_*`` of all five flavours at ``tt``, ``ss`` and ``ff``, each 1 to nine digits), ``tests/test_globalmodels.py`` (every flavour moved by ±3 nm at three corners), ``tests/test_inject.py`` (``lint`` readback just inside and just past its limit), ``tests/test_benches.py`` (``ss`` keeps 11 nm and adds 3 nm), ``tests/test_hazards.py`` (hazards 4 and 5)
   * - R2
     - An 11 by 11 wafer keeps 69 dies, too few for the recovery gates.
     - high
     - The CI study has two wafers of 17 by 17 dies, and each keeps 185. Its checkerboard plan takes 97 dies of wafer 1 at two sites a die (194 samples), and its edge-weighted plan takes 50 dies of each wafer (200 samples). The odds study of 1,000 seeds (``oblate-wafer odds ci``) gives least odds of 0.915 for the checkerboard plan (the die sigma of dvthp) and 0.918 for the edge plan (the wafer offset of wafer 2).
     - ``signoff/study.toml`` (rows ``least_odds_checkerboard`` and ``least_odds_edge``), ``tests/test_odds.py``, ``tests/test_wafer.py``
   * - R3
     - A within-die term planted at zero cannot be recovered within 10%, a fixed tile pair gives a rank-deficient fit, and monitor mismatch reads as within-die variance.
     - high
     - The within-die term is planted nonzero in its own embedded study ``within``, which samples every tile of five dies on a 6 by 6 tile grid (180 samples) and reaches least odds of 0.985 and joint odds of 0.943 (``oblate-wafer odds within``). Tile subsets rotate from die to die by a stride that is prime to the tile count. A fit below full rank, or one that sees fewer than six tile positions, is refused with the plan, the fit and the rank in the message (``wafer.plan``). The mismatch floor of the within-die ΔL variance is computed from the recovered A_VT through the inverse map and subtracted (``recovery.mismatch_floor``). What is left is reported and not compared: -0.0185, -0.0024 and -0.0128 nm² on the three plans.
     - ``signoff run signoff/study.toml`` (rows ``exhaustive_*``, all 15 within-die coefficients within 0.926 to 1.077), ``tests/test_wafer.py``, ``tests/test_recovery.py`` (floor of a diagonal map, figure noise by hand), ``doc/extraction.rst``
   * - R4
     - signoff cannot simulate the macro view on the slice or the full macro in CI.
     - high
     - The slice is judged by its own configuration, ``signoff/slice.toml``, whose ``command`` bench cuts the slice from the netlist that signoff hands it (the kit's macro netlist, named by its ``[[cell]]``) and whose ``no_liberty`` says why no view is judged yet. The macro views are judged by ``signoff/liberty.toml``, whose ``views`` bench stands in for the macro (``doc/liberty.rst``).
     - ``signoff run signoff/slice.toml`` (15 rows at three corners), pending ``oblate-wafer:liberty``
   * - R5
     - About 135 slice decks at 45 to 90 s each exceed the CI budget.
     - high
     - A quadratic response surface on 15 to 27 slice decks and a stage budget. The first cut of 8,480 devices cost about 3 core-minutes a deck on the global-scope library with KLU. The slice now keeps one other bit for the 31 others (F10) and merges its repeated cells (868 devices), and a deck costs 27.0 core-seconds at ``tt``, 35.6 at ``ss`` and 14.3 at ``ff`` with each corner's clock (``doc/budget.rst``), against the architecture's 20 at ``tt``.
     - ``doc/budget.rst`` (merged slice deck measured at three corners), ``signoff run signoff/slice.toml`` (rows ``merge_*``, the merged slice against the unmerged at ``tt``), ``signoff run signoff/predict.toml`` (the surface of the CI study on 37 decks and its check on 5, ``doc/prediction.rst``)
   * - R6
     - Independent draws at 50 samples a side miss the 25% sigma bound on 8% of dies.
     - medium
     - Common random numbers. Each device's draw is keyed by its name and the sample number, so two sides can share it.
     - ``tests/test_variation.py`` (draws keyed by name), pending ``oblate-wafer:proof-sigma``
   * - R7
     - Fits cached by deck keys hide a fault planted in the extraction.
     - high
     - Only ngspice output is cached (``spice.run``). The forward surface, the solves, the wafer fits and the variance components are recomputed from the cached runs at every call.
     - ``tests/test_spice.py`` (a changed deck or model file misses the cache). In ``signoff run signoff/study.toml`` the faults ``leakage_swap`` and ``dropped_terms`` run with every deck from the copied cache and are caught by ``checkerboard_dvthn_u`` (2.83) and ``checkerboard_dl_uu`` (0)
   * - R8
     - ΔL in micrometres stops ngspice or empties the ring's measure, and no figure fails.
     - high
     - The readback bench prints ``leff_ratio_<flavour>`` at +3 nm, held to 0.99 to 1.01.
     - ``signoff run signoff/monitors.toml``: the ``dl_micrometres`` fault gives ``leff_ratio_nfet_01v8`` = 1,000,000 at all three corners
   * - R9
     - The lower figures of the stage table summed to 45.75 minutes on 2 cores, over the 45-minute budget before any slice deck was timed.
     - high
     - The monitor transient runs for at most 4 ns and ends just past the last measured rise (1.48 ns for the nominal deck at ``tt``), measuring one period after one settling period (``doc/monitors.rst``). Each stage is counted in ``doc/budget.rst``.
     - ``tests/test_survey.py`` (``test_short_transient_keeps_frequency`` compares one deck at each of ``tt``, ``ss`` and ``ff`` with the former 12 ns deck of three settling and five measured periods), ``doc/budget.rst``
   * - R10
     - The cache serves identical deck text only. signoff's corner header differs from the project's own, and pytest uses a fresh build folder, so decks counted once in the budget were run twice or more.
     - high
     - The CI study's decks run only inside signoff's benches. pytest runs small cases of its own, such as a nine-site survey of ``tests/cases/negative_dl.toml``. The budget counts a deck once for each corner and fault copy that runs it.
     - ``signoff/study.toml``, ``tests/test_survey.py`` (``test_small_survey_normalises_to_p1_of_wafer_one``), ``doc/budget.rst``
   * - R11
     - Two rows of the monitors' limits miss at ``ff``. Their corners are locked and cannot be narrowed, so the monitors cannot reach SIGNOFF PASS while the rows miss.
     - medium
     - None. Narrowing a missed row's corners would swap a failing case for a passing one. The rows stay pending with their measured figures.
     - Pending ``monitors:spec:fast_freq_up`` (the fast site's ring at 0.9953 of the nominal deck at ``ff``) and ``monitors:spec:knob_ratio_on_p`` (ratio 1.33 at ``ff``)
   * - R12
     - The output driver's path from the core-side input to the pad holds 1.8 V devices (``nfet_01v8_lvt``, ``nfet_01v8``, ``pfet_01v8_hvt``) beside the 5 V ones. A flavour table of the 5 V devices alone stops the generator.
     - medium
     - The output driver's flavour table must be taken from a flattening of the chosen cell. The driver belongs to the next release and is not built.
     - Pending ``oblate-wafer:next-io-driver``
   * - R13
     - Pelgrom's sigma used one finger's area. Port 1's read path holds devices with m up to 40, and such a device got 11.2 mV where the rule gives 1.8 mV. Common random numbers give both sides of the sigma proof the same error, so the proof cannot catch it.
     - high
     - The sigma takes the whole device area W L m (``variation.pelgrom_sigma``). The flattened netlist carries each instance's m, and ``inject.rewrite`` reads it from a cell.
     - ``tests/test_variation.py`` (an m = 4 device against an m = 1 device of four times the width, through ``pelgrom_sigma`` and ``device_offsets``), ``tests/test_netlist.py`` (m parsed, a non-whole m refused)
   * - R14
     - A nominal arc that misses the shipped median was left out of every view, the die views included. A flop capturing ``dout1[0]`` on a 3 ns clock then showed 1.112 ns of slack and no rise path, where the full view gives -0.743 ns.
     - high
     - A missed nominal arc must be left out of the nominal view only. The die views keep their arcs, held to direct slice runs and timed paths. The nominal read arc's misses against the shipped table are measured entry by entry (``doc/slice.rst``, Grid).
     - The nominal view is written without both arcs and the die views with both (``doc/liberty.rst``). ``signoff run signoff/liberty.toml`` (rows ``replay_worst``, ``path_read`` and ``window_inside`` at the fastest and slowest view), ``oblate-wafer grid --corner tt`` and ``tests/test_grid.py`` (median and misses), pending ``oblate-wafer:shipped-read-arc`` and ``oblate-wafer:shipped-falling-edge``
   * - R15
     - Port 0's 46 input pins had no measured capacitance, so OpenSTA took the header's default of 1 pF (145 times the shipped 6.89 fF). A ``buf_1`` driving an address pin then broke its capacitance and slew limits.
     - medium
     - Every input pin must get a capacitance measured on the cells it drives, port 0's included.
     - ``signoff run signoff/slice.toml`` (the ``pins`` bench, every one of the 57 input pins at ``tt``, the corner of the views, and row ``pin_cap_second_simulation``), every view carries the 57 measured capacitances (``tests/test_liberty.py`` refuses a view with a pin missing or one too many), and the timed path's launch figure is the launch flop loaded by the view's ``addr1[0]`` against ngspice (row ``path_launch`` of ``signoff/liberty.toml``)
   * - R16
     - OpenSTA ignores the LVF sigma (``ocv_sigma_*``) in its default scalar mode. A sigma 1,000 times too large changed nothing there and moved an arrival from 5.19 ns to 125 ns in normal mode. Setting ``pocv_mode normal`` after a first report crashed OpenSTA.
     - medium
     - Paths must be timed in normal mode, set before the first update. Each sigma entry must be compared with Monte Carlo, and a sigma in the wrong unit is a planted fault of the Liberty step.
     - ``sta/timed_paths.tcl`` sets ``sta::set_pocv_mode normal`` before the first update and stops unless the mode reads back as normal. Rows ``lvf_read_sigma`` and ``lvf_reset_sigma`` of ``signoff/liberty.toml`` replay the slowest view's middle entries against the sigma die's direct Monte Carlo, and fault ``lvf_picoseconds`` must fail the first. ``tests/test_liberty.py`` (an LVF entry against a hand calculation in ns) and ``tests/test_sta.py`` (the sigma that OpenSTA reports in normal mode against the table)
   * - R17
     - ``dout1`` returns to 0 after every rising edge. A falling-edge capture 1.2 ns after the reset saw 0, and OpenSTA still reported every check met because it takes the reset for new data.
     - medium
     - The view's documentation states the validity window, and a separate Tcl check must confirm that every ``dout1`` capture falls inside it.
     - ``doc/liberty.rst`` states the window. ``sta/validity_window.tcl`` counts every capture inside and outside it (rows ``window_inside`` and ``window_outside`` of ``signoff/liberty.toml``), and ``tests/test_sta.py`` holds a falling-edge capture after the reset, which OpenSTA reports as met, to count outside
   * - R18
     - The die views need 18 more decks at their dies' shifts and predicted-side samples for their LVF, which the nominal grid cannot supply. These took the budget to 44 to 52 minutes on 2 cores.
     - medium
     - The view grids must be counted in the stage budget, and the sigma proof's named die is one of the view dies.
     - The view grids run in the predict bench of ``signoff/predict.toml`` and their middle points are the check and noise-free decks of the view dies, so each view adds 8 decks. The LVF takes the sigma stage's samples at the view dies, and the sigma die is the slowest die. ``doc/budget.rst`` counts the grids, the replay and the timed paths
   * - R19
     - The read arc has two regimes. At the nominal die the output crosses 645 ps before the sense enable (2.200 against 2.845 ns at ``tt``), and at the CI study's slowest die the sense enable comes first. A quadratic through three levels along that line was 10.3% off at a quarter of the way.
     - high
     - Every slice deck prints the sense enable's delay beside the read arc (``sense_delay``), and every figure of ``doc/slice.rst`` is given with its regime. The slice surface fits the read arc in two pieces, each on the decks of its own side and refused below full rank, and splits them at a boundary bracketed by decks on every grid line that crosses it (F12). The check has decks on both sides and one near the boundary.
     - ``signoff run signoff/slice.toml`` (the bench prints ``sense_delay_ns``), ``doc/slice.rst`` (regime of each figure), ``signoff run signoff/predict.toml`` (rows ``surface_check_*``), ``tests/test_slicesurface.py``
   * - R20
     - One relative sigma carried from the surface's centre to the slowest die spans a 5.5-fold change of slope, and shared draws hide the error from the sigma proof.
     - medium
     - Predicted-side samples run at each view die's own predicted shifts (12 at the fastest and 12 at the slowest predicted die), the map takes the relative sigma of the view die on its own side of the boundary, and every reported sigma carries its 90% sampling interval from the chi-square of 11 degrees of freedom. The documents say what the shared draws do: the proof's ratio is free of sampling error and tests the extraction of the die's shifts and A_VT, while each side's own sigma keeps its interval. The relative sigma of the read arc is 2.30% at the CI study's fastest die and 0.44% at its slowest, a 5.2-fold change across the boundary.
     - ``signoff run signoff/predict.toml`` (rows ``sigma_ratio``, ``sigma_samples``, ``read_current_sigma_second_calculation``), ``doc/prediction.rst``, ``tests/test_slicesigma.py``
   * - R21
     - The deck stages summed to 118.5 core-minutes, 59 minutes on 2 cores, with nothing left for installs, pytest's collection, OpenSTA and Yosys. ``ss`` decks were costed at the ``tt`` figure.
     - medium
     - The deck stages are capped at 100 core-minutes, and the part of CI that is not decks is measured on 2 cores and stands as a row of its own. Each corner's slice deck is costed at its own measured time.
     - ``doc/budget.rst`` (the merged slice deck measured at each corner, and the row of installs, collection and signoff's own work)
   * - R22
     - Replaying every LVF sigma entry against Monte Carlo would cost about 102 core-minutes that no stage holds.
     - low
     - Only the middle entry of the sigma die's view is replayed. The other entries follow the relative-sigma rule unchecked, and the view's documentation must say so.
     - ``doc/liberty.rst`` (LVF) says so, and rows ``lvf_read_sigma`` and ``lvf_reset_sigma`` of ``signoff/liberty.toml`` replay the middle entries
   * - R25
     - One pad deck cost 130 to 150 core-seconds, the next release's stages came to about 500 core-minutes against a cap of 12, and the existing deck stages reached about 92 core-minutes, not 77, by the first lever.
     - high
     - The existing deck stages are capped at 80 core-minutes so that the next release has 20, and each next-release stage joins CI at its first measured cost. The first lever is the slice deck's own cost: every stage runs the measured read alone from the levels that the first read of the opposite data leaves (``doc/slice.rst``, One-read deck), and every arc deck ends once the reset is done.
     - ``doc/budget.rst`` (the stage table against its caps from the ``.ci/run`` of commit cd8b81d held to 2 cores, 37 min 28 s, with the two stages over their own caps in ``signoff/pending``), rows ``one_read_*`` of ``signoff/slice.toml`` at ``tt``, ``ss`` and ``ff``, ``tests/test_oneread.py``

Issue 4 cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 42

   * - case
     - failing case
     - status
     - fix and coverage
   * - 1
     - Subtracting the mean log leakage of the reference pattern's sites removes the wafer's own level before the inverse map, so a wrong wafer offset passes.
     - fixed
     - Both normalisations are kept. The inverse map takes frequency and log leakage against the nominal zero-offset deck of the same corner (``monitors.figures``). The metric maps take log leakage less the mean of pattern P1 on wafer 1 (``survey.normalise_to_reference``). The CI study plants a wafer offset of +2 nm in ΔL on wafer 2, and its recovery gate has odds of 0.918 in the odds study (edge plan). The recovery row ``edge_dl_W2`` of ``signoff/study.toml`` gives 1.011.
   * - 2
     - A per-die sigma from slice Monte Carlo at every die costs 36 to 73 core-hours a wafer, so one die's sigma would be reused everywhere.
     - fixed
     - Samples run only at the two view dies (12 each), and every other die takes the relative sigma of the view die on its own side of the read arc's boundary times its own predicted mean, scaled by its A_VT over the samples' (``slicesigma.map_sigma``, ``doc/prediction.rst``). The default study's figure set outside CI gives the map's error at four dies (``oblate-wafer:default-sigma``).

Findings of this project's runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - id
     - finding
     - consequence
   * - F1
     - At ``ff`` the kit's ``pfet_01v8_hvt`` loses 5.2% of its saturation current at ΔL = -2 nm (it gains 0.4% at ``tt``), so a shorter channel slows the ring. The noise-free ring gave a normalised frequency of 0.9899 at -1 nm and 1.0073 at +1 nm at ``ff``, against 1.0032 and 0.9970 at ``tt``. Both are measured by ``tests/test_benches.py`` (``test_hvt_pfet_drive_falls_with_shorter_channel_at_ff``, ``test_shorter_channel_slows_the_ring_at_ff_only``).
     - The sense of the frequency response to ΔL depends on the corner. The fast site's frequency row fails at ``ff`` and stands in ``signoff/pending``. The extraction's forward surface must be fitted at the corner that it serves.
   * - F2
     - A 20 mV gate-series source and the same shift through the kit's ``sw_vth0`` knob move the drain current alike in the off state (ratio 0.997 NMOS, 1.056 PMOS at ``tt``) but not at half the supply on the PMOS (1.20 at ``tt``, 1.33 at ``ff``). Figures from the vthref bench in ``signoff run signoff/monitors.toml`` within ``.ci/run``.
     - ``knob_ratio_on_p`` stands in ``signoff/pending``. See ``doc/injection.rst``.
   * - F3
     - A 2 by 0.15 µm ``nfet_01v8`` at Vg = 0 and Vd = 1.8 V carries 2.69 pA, of which 1.81 pA is ngspice's default gmin (1e-12 S) across the drain junction, so its log leakage moved only 0.0084 per mV of threshold (``tests/test_hazards.py::test_nmos_off_state_floor``).
     - Fixed: the monitor deck sets ``gmin`` to 1e-15 S, and the slope is 0.0245 per mV (``doc/injection.rst``).
   * - F4
     - The ``nfet_01v8`` card scales its mismatch with geometry, so the kit's A_VT of the ring's 0.65 by 0.15 µm NMOS is 10.05 mV µm against the 6.139 read off at the leakage device.
     - None. The model is Pelgrom's law with one A_VT a flavour, read off at the monitor geometry, and it is applied to every device. The ring's NMOS local sigma is 39% below the kit's own (``tests/test_avt.py``).
   * - F5
     - With the kit's own A_VT, a site's monitor noise is 0.0035 of the normalised frequency, twice the CI study's, and ring mismatch gives the largest share of the ΔL noise. The CI study's plans at the kit's A_VT gave odds of 0.51 to 0.55 on the die sigmas and down to 0.79 on the coefficients (``oblate-wafer odds tests/cases/ci_kit_avt.toml``). Restoring the odds would take every planted value doubled, and dL from about -4 to +17 nm across the wafer.
     - Medium. The CI studies plant half the kit's A_VT (``mismatch.scale = 0.5``), which halves the site noise. The default study keeps the kit's A_VT and reaches the odds with eight tiles a die on 69 and 60 dies (1,104 and 960 samples), and its monitor study is meant for a run outside CI, which has not been made. The odds tables are in ``doc/wafer.rst`` (``oblate-wafer odds ci`` and ``oblate-wafer odds default``).
   * - F6
     - The odds study accepts a plan when each gate alone has odds of 90%, but the signoff rows hold every gate of a plan at once. The CI study's plans pass all their gates together in 0.520 (checkerboard) and 0.508 (edge) of the seeds, and the within study's exhaustive plan on three dies in 0.715. Its first extraction missed the tt coefficient of ΔVTHp at 1.1016.
     - The within study samples five dies, for joint odds of 0.943, and every row of ``signoff/study.toml`` passed. ``oblate-wafer odds`` prints the joint odds of each plan. The CI study's plans stay a listed miss (``oblate-wafer:joint-odds``, ``tests/test_odds.py``), because their die-sigma gates need lower site noise.
   * - F7
     - The ring's frequency has a kink at ΔL = 0: its slope is -0.00314 a nm below and -0.00289 a nm above at ΔVTHn = 1.06 mV and ΔVTHp = -7.53 mV (development scans, ``doc/extraction.rst``). The leakage replicas show none. A single polynomial surface over the span missed the round trip's limit of a tenth of each die sigma, whatever its degree up to four.
     - The forward surface is split at ``surface.knot`` into two pieces with a cubic frequency and quartic leakages, and its round trip is held by the rows ``roundtrip_*`` (0.050, 0.026 and 0.036 of the die sigmas).
   * - F8
     - The macro's plain netlist reads slowly. At the shipped read arc's middle point the slice's read arc is 2.200 ns at ``tt`` (3.544 at ``ss``, 1.707 at ``ff``) against the shipped 0.368 ns, and the whole macro's own read gives 2.219 ns at ``tt``. The sense enable comes from a nand3 of 0.74 µm devices driving an inverter of m = 18 and rises 2.845 ns after the falling clock at ``tt``, 0.64 ns after ``dout1`` has crossed 50%: the output inverter turns as the bitline discharges through the sense amplifier's open pass devices. Each clock phase needs about 2 ns at ``tt`` and 3.5 ns at ``ss`` (``doc/slice.rst``).
     - The first cut's clock ran 10 ns cycles, and its deck cost 177 core-seconds with KLU, three to four times the plan. Each corner now has a clock of its own, and the merged deck costs 27.0 core-seconds at ``tt`` (``doc/budget.rst``). The nominal read arc misses the shipped table by a median of 495.5%, and the whole macro's own read agrees with the slice within 0.06%, so the gap is the netlist's and not the slice's (``doc/slice.rst``, pending ``oblate-wafer:shipped-read-arc``).
   * - F9
     - A cut that tied the inner nodes of the dummy-row cells to the supply made the slice's read arc 7.6% slower than the whole macro's. The replica wordline turns on those cells' access devices at every read, so each tied node pulled the bitline up.
     - The dummy cells of the bit's columns are kept whole, and the read arc came within 0.86% of the whole macro's. The reset arc stayed 9.2% slower until F10 was found.
   * - F10
     - The slice's reset arc was 9.2% slower than the whole macro's. Every node of the bit's sense amplifier and column mux was written out in a whole-macro run and in the slice, and the first to part was the column select ``sel1_1``: in the macro it rose to 2.02 V during the precharge, against 1.80 V in the slice, and it dipped to 1.67 V during the read. The selected row opens a cell in every column, so every column's bitline discharges and recharges, and 62 mux devices of the other bits couple that swing into each column select. The first cut held those bitlines at the supply. A select above the supply lets the NMOS mux pass ``br_out_0`` higher, which charges the sense node ``dint_bar`` sooner.
     - One other bit stands for the 31 bits but the read one, with every device at m = 31, and the other bits' devices are dropped (``doc/slice.rst``). At the same clock the reset arc then agrees with the whole macro's within 0.015% and the read arc within 0.06%. ``oblate-wafer:slice-reset-arc`` left ``signoff/pending``.
   * - F11
     - The forward surface's two pieces were fitted apart, so they disagreed on the knot's face. A site whose shifts lie at the knot then has no root of either piece near it, and the damped solve stopped at ΔL = -7e-12 nm with no step that lowers the residual. On a test response that is continuous but beyond each figure's degree, the pieces fitted apart parted by up to 1.9e-4 of frequency on the face. Against the code before the fix, 19 of the 32 knot tests of ``tests/test_recovery.py`` failed: the 4 checks of the face, and 15 of the 24 placements, which stopped with that message.
     - Both pieces are fitted together under the constraint that they agree on the knot's face (``extract.fit_surface``), and every knot case places its site within the round trip's bound (``tests/test_recovery.py``).
   * - F12
     - The read arc jumps where it changes regime. On the CI study's surface grid the last decks on the bitline side read 0.20 to 0.27 ns before the sense enable and the first decks past them 0.063 to 0.076 ns after it, 0.0625 of the first axis's coordinate (which runs from -1 to 1) apart. The latch node falls through the sense amplifier's open pass device towards a floor near the output inverter's trip point, so the bitline's time to turn the output grows without bound as the two meet. A boundary at the zero of the fitted difference between the bitline piece and the sense enable's delay lay 0.15 to 0.3 of that coordinate off: the check missed by 3.07% at ``wafer1/die14_07``, and the unseen die ``wafer1/die13_08`` by 7.85%, because the surface took the bitline piece (2.8230 ns) where a deck at the die's predicted shifts reads 3.0465 ns on the sense-enable side. These figures come from the first version of the surface, run on 2026-12-20 and replaced before commit c501ca5.
     - The boundary is found by decks: each grid line whose decks change side is halved three times, and the boundary is a sheet through the midpoints of the last brackets (``doc/prediction.rst``). The check's worst read-arc error fell to 0.20% and the unseen die's to 0.57% (``signoff run signoff/predict.toml``, 2026-12-20). A die within the last bracket's half width of the sheet may still take the wrong piece, and its prediction can then miss by the jump; the report lists those dies.
   * - F13
     - Device mismatch can move a die's read arc across its regime boundary. In the default study's figure set with independent draws, 2 of 48 direct samples of the slowest die (``wafer1/die13_10``) read on the bitline side at 2.782 ns against 3.141 to 3.275 ns for the rest, and the direct sigma of the read arc came out at 81.2 ps against 26.4 ps predicted. At ``wafer1/die09_06`` 3 of 48 predicted samples flipped the other way (175.9 ps predicted, 133.2 ps direct). With shared draws both sides flip on the same samples, so the CI proof's ratio stays near 1 (0.980 in the CI study, 1.005 at the default study's slowest die).
     - Listed in ``signoff/pending`` (``oblate-wafer:default-sigma``). The sigma of a die within reach of the boundary is set by rare flips and needs a description beyond one Gaussian sigma, such as the share of samples on each side with each side's own sigma, before its LVF tables can carry it.

   * - F14
     - A die view's read slew jumps between the shipped loads. At the CI study's fastest die it reads 0.971 ns at 11.5 fF and 1.086 ns at 11.7 fF at the middle clock slew, as the output's 90% crossing moves past the push that the sense enable gives it, while the read arc stays smooth. On the shipped index alone the replay point at 15.2 fF missed by 3.71 of its bound (1.108 ns direct against 0.903 ns interpolated, ``signoff run signoff/liberty.toml``, 2026-12-21).
     - Two loads that bracket the jump are added to that view (``views.ADDED``), and the replay's worst share fell to 0.177. Between the two loads the table cannot hold 5%, and a view of another study takes no added load, so its table is not checked between points (``doc/liberty.rst``).
   * - F15
     - The kit's ``sky130_fd_sc_hd`` flop tables do not describe the kit's plain flop netlists. ``sky130_fd_sc_hd__dfrtn_1`` ran CLK_N to Q in 0.233 ns against the table's 0.381 ns (10 ps, 4.76 fF), so the first timed path's launch missed by a ratio of 1.63. Magic's extraction of its layout ran 8% to 12.5% slow, and that of ``dfxtp_1`` within -0.8% to +7.8% of its table.
     - The timed path's flops are Magic's extraction of ``dfxtp_1`` (``oblate_wafer/extracted.py``), launched by a clock that is the inverse of the macro's. The launch ratio is 0.983 at the fastest view and 0.957 at the slowest (``doc/liberty.rst``). The kit median of a plain netlist against these tables is not a check of this project, because the project writes no standard-cell view yet (``oblate-wafer:cell-views``).
   * - F16
     - Die views carried the nominal die's setup and hold. At the slowest die the holds of ``addr1[0]`` and ``csb1`` are 187.5 and 222.7 ps, not 171.9 and 199.2 ps.
     - Each die view takes its own die's bisection (row ``constraint_at_die``).
