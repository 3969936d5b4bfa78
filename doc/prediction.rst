Prediction
==========

The prediction carries one plan's extraction to the macro. Every die of the wafers that the plan sampled gets predicted shifts, and a response surface of the merged slice turns those shifts into the die's mean read arc, reset arc and read current. Unseen dies, which the plan never sampled, are run directly at their planted shifts and compared with their prediction. ``oblate_wafer/predict.py`` holds the die shifts, the unseen dies, the selection of the fastest and slowest die and the report, and ``oblate_wafer/slicesurface.py`` holds the surface.

Predicted die shifts
--------------------

The macro sits at the centre tile of every die (``tiles // 2`` on each axis, tile (3, 3) of the CI study's 6 by 6 grid) in pattern P1, the reference pattern, so no pattern offset enters. Each shift of a die is the sum of the terms below, each from the plan's nested fit (``doc/extraction.rst``).

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - term
     - value at the die
   * - wafer offset
     - the fitted offset of the die's wafer; a wafer that the plan did not sample has none, and its dies are not predicted
   * - across-wafer term
     - the fitted quadratic at the die's centre (u, v)
   * - within-die term
     - the fitted quadratic at the macro's tile, where the plan fits one (the exhaustive plan); the checkerboard and edge-weighted plans fit none, and the term is zero
   * - die's own term
     - for a sampled die, the mean residual of its n placed sites, shrunk by σ_D² / (σ_D² + σ_site² / n); for an unseen die, zero
   * - pattern offset
     - none, the macro being in P1

The residual of a site is its recovered shift less the fitted wafer offset, across-wafer term, within-die term and pattern offset at that site. σ_D is the die sigma that the extraction reports (REML where it converged) and σ_site² is the first stage's residual mean square. An unseen die carries its die-to-die draw as the error of its prediction.

Slice surface
-------------

The surface is fitted on noise-free merged-slice decks at the study's corner, each at the middle point of the shipped read arc's index and the corner's clock. Every slice deck of the prediction, the sigma stage and the views is the one-read deck, which starts from the levels that the two-read deck at the nominal die leaves (``doc/slice.rst``, One-read deck). Every deck is titled by its shifts alone (``readslice.run_shifts``), so a deck that two stages need is run once.

The predicted shifts of the dies lie close to a plane, because the across-wafer terms of the three shifts follow the same die position. A box over the three shifts would spend most of its decks where no die lies, so the surface works in the frame of the dies' principal axes. The shifts are scaled by the box that holds every die by the study's margin (rounded outward to 0.5 nm and 2 mV), the principal axes of the scaled dies set the frame, and along each axis the frame holds every die by the margin projected on that axis. Coordinates run from -1 to 1 across the frame. A die whose predicted shifts lie outside the frame is refused by name, and the count of refused dies is held to zero. In the CI study the three axes carry singular values of 7.8, 4.2 and 0.47, so the third axis holds little but the die-to-die draws and the margin.

The design is a 5 by 5 grid on the first two axes, with each line along the first axis at one end of the third and the ends alternating from line to line. The read arc's regime is found on each deck from its own figures: the bitline side, where the output turns before the sense enable rises, and the sense-enable side. On each line of the grid whose decks change side, the interval is halved three times with one deck a round, so the boundary is bracketed to 1/32 of the first axis's span (0.0625 of its coordinate) on every line that crosses it.

.. list-table::
   :header-rows: 1
   :widths: 22 20 30 28

   * - figure
     - decks
     - form
     - fitted as
   * - sense enable's delay
     - every deck
     - quadratic, linear in the third axis
     - time
   * - reset arc
     - every deck
     - quadratic, linear in the third axis
     - log of time
   * - read current
     - every deck
     - quadratic, linear in the third axis
     - current
   * - read arc, bitline piece
     - bitline side
     - quadratic, linear in the third axis
     - inverse square of time
   * - read arc, sense-enable piece
     - sense-enable side
     - linear
     - read arc less the sense enable's delay

The quadratic has nine terms, the linear form four, and a piece below full rank on its own side is refused. The boundary is a sheet across the first axis through the midpoint of each line's last bracket: quadratic in the second axis and linear in the third where four or more lines cross, and of fewer terms where fewer do. A die below the sheet takes the bitline piece and a die above it the sense-enable piece. The last bracket's half width (0.03125 of the first axis's coordinate) is the boundary's stated uncertainty, and the report lists the dies that lie within it.

The boundary is not the zero of the fitted difference between the bitline piece and the sense enable's delay, as the architecture has it. The read arc jumps at the boundary. On the CI study's grid the last decks on the bitline side read 0.20 to 0.27 ns before the sense enable, and the first decks on the other side 0.063 to 0.076 ns after it, 0.0625 of the first axis's coordinate away. The latch node ``dint_bar`` falls through the sense amplifier's open pass device towards a floor near the output inverter's trip point, so the bitline's time to turn the output grows without bound as the floor meets the trip point. No smooth piece follows that growth, and a fitted difference placed the boundary 0.15 to 0.3 of the first axis's coordinate off. With that boundary the check missed by 3.07% at a die near it, and one unseen die by 7.85% (F12 of ``doc/design_review.rst``; measured with the first version of the surface, which was replaced before commit c501ca5 and is not kept).

Surface check
~~~~~~~~~~~~~

The surface is checked on decks that its fit never saw, each at a die's predicted shifts, off the grid's levels: the fastest and the slowest predicted die, the middle die of each side, and the die nearest the boundary outside its bracket. Each figure's worst relative error must be under 1%. The report gives each check deck's piece (the surface's) and regime (the deck's own).

Unseen dies
-----------

The study file writes eight wafer positions (``predict.positions``), and the unseen die nearest each, ties broken by die name and each die taken once, is run directly: a noise-free slice deck at its planted shifts, that is its wafer offset, across-wafer term, die-to-die draw and within-die term at the macro's tile. The predicted mean read arc must lie within 5% or 2 ps of the direct run, whichever is larger, for the worst of the eight. This is an accuracy gate of CI. The reset arc is held to the same bound and the read current to 5%. ``oblate-wafer predict`` runs every unseen die of the study in place of the eight.

Sigma
-----

Every slice device draws its own threshold offset through its gate source. Its sigma is the kit's A_VT of its flavour at its geometry (``mismatch.kit_avt``, read off the kit's cards at run time) over sqrt(W L m), times the extracted A_VT over the kit's own of ``nfet_01v8`` for NMOS flavours or of ``pfet_01v8`` for PMOS flavours, both at the monitors' leakage device, because the monitors measure only those two. The planted side takes the planted A_VT the same way. A merged device is one instance of m cells, so it draws the sigma of its whole area. The kit's card of ``special_pfet_latch`` carries no threshold mismatch in its bin of L from 0.0245 to 0.0805 µm, so the 23 devices of 0.14 by 0.08 µm and their 2 copies in the read cell draw none, and the report counts them.

.. list-table::
   :header-rows: 1
   :widths: 28 26 46

   * - flavour
     - W by L (µm)
     - kit's A_VT (mV µm)
   * - ``nfet_01v8``
     - 0.65 to 7.0 by 0.15
     - 10.05 to 5.01, the card's geometry factor
   * - ``pfet_01v8``
     - 0.55 to 7.0 by 0.15
     - 5.856
   * - ``special_nfet_01v8``
     - 0.36 by 0.15
     - 3.356
   * - ``special_nfet_latch``
     - 0.21 by 0.08 and 0.15
     - 5.289
   * - ``special_pfet_latch``
     - 0.14 by 0.15
     - 5.567
   * - ``special_pfet_latch``
     - 0.14 by 0.08
     - none in the card

Only the threshold term is counted. The special cards also draw ``tox`` and, for ``special_nfet_01v8``, ``voff`` per device, which are left out. Each device's standard normal is drawn by its instance name and the sample number from the study's seed, and the read cell's copy draws the cell's own, so sample k of any two decks draws the same normal for every device that both hold (common random numbers). Each sample deck reads back the gate source of up to 24 devices of each flavour, and each must hold its intended offset, as every deck's readback must. Their root mean square in each device's own sigma is reported for each flavour.

The predicted sigma of a figure at a die comes from 12 samples at the die's predicted shifts with the extracted A_VT. They are run at the two view dies, the fastest and the slowest predicted die, and give the sigma of the read arc, the reset arc (which agrees with the whole macro's within 0.015%, ``doc/slice.rst``) and the read current, each with its 90% sampling interval from the chi-square of 11 degrees of freedom (0.748 to 1.551 of the sample sigma). The samples' mean against the noise-free deck at the same shifts gives the shift of the mean that mismatch causes.

On the map every die takes the relative sigma of the view die on its own side of the read arc's boundary (the nearer one, along the surface's first axis, where both lie on one side) times its own predicted mean, scaled by the root mean square over the two polarities of its A_VT over the samples'. Every die takes the plan's extracted A_VT, because the model plants one A_VT for the wafer and a die's own two sites of eight replicas would estimate it only to about 19%, so the scale is 1. The map is a model.

The sigma proof runs at the slowest predicted die. 12 direct decks at its planted shifts with the planted A_VT draw the same normals as its predicted-side samples, and the predicted sigma of the read arc must lie within 25% of the direct one. The shared draws cancel the sampling error of the ratio, so the proof tests the extraction of the die's shifts and of A_VT, and each side's own sigma still carries its sampling interval. As a second calculation the read current's sigma at the same die is taken from an operating-point deck of the read cell's copy alone: each of its 16 devices is moved 5 mV either way, and the root sum of squares of each sensitivity times the device's sigma stands beside the samples' sigma. The copy alone gives the slice's own read current at the nominal die within 0.00004% (71.34834 against 71.34831 µA).


Fastest and slowest die
-----------------------

The fastest and slowest dies are those of least and greatest predicted mean read arc, ties broken by die name (``predict.extremes``).

Report
------

``oblate-wafer report`` and ``oblate-wafer predict`` write a short Markdown report under ``build/report/``: the predicted mean read arc of every die as a text wafer map, the unseen dies with their errors and a histogram of one bin a percent, the surface's check, and the command and date that made it. ``oblate-wafer run`` writes the same report for the default study.

Figures
-------

CI study
~~~~~~~~

``signoff run signoff/predict.toml`` of 2026-12-20 (commit c501ca5 with the bench's ring-cell change of 7c9ea0a, 8 cores) predicted the 185 dies of wafer 1 from the checkerboard plan and refused none. The frame's axes carry singular values of 7.8, 4.2 and 0.47. The surface took 25 grid decks and 12 brackets on four crossing lines, 26 decks on the bitline side and 11 on the sense-enable side. Six dies lie within the last bracket's half width of the boundary. Every row passed (SIGNOFF PASS).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - check die
     - piece and regime
     - read arc
     - reset arc
   * - ``wafer1/die05_01`` (fastest)
     - bitline, bitline
     - +0.156%
     - -0.396%
   * - ``wafer1/die15_11`` (slowest)
     - sense, sense
     - -0.067%
     - +0.074%
   * - ``wafer1/die07_09`` (middle of the bitline side)
     - bitline, bitline
     - +0.193%
     - -0.434%
   * - ``wafer1/die14_07`` (middle of the sense-enable side)
     - sense, sense
     - -0.198%
     - +0.358%
   * - ``wafer1/die12_13`` (nearest the boundary outside its bracket)
     - sense, sense
     - +0.028%
     - +0.197%

The sense enable's worst check error is 0.052% and the read current's 0.0005%. The eight unseen dies' read arcs lie from -1.53% to +1.39% of their direct runs, and the worst, ``wafer1/die08_13``, is 0.306 of its bound. The reset arc's worst is -2.67% (0.535 of the bound) and the read current's 0.34%. The unseen dies' errors come from their die-to-die draws: at each unseen die's predicted shifts a deck read within 0.43% of the surface (a script outside the project, run once on 2026-12-20 on commit c501ca5's code and not kept), and the die sigmas of the CI study (0.31 nm, 1.65 mV and 2.62 mV) move the read arc by about 1%.

The sigma stage of the same bench (``signoff run signoff/predict.toml`` in the ``.ci/run`` of 2026-12-20 at commit 3b23c9f on a clean clone, held to 6 cores) ran 12 samples at each view die and 12 direct samples at the slowest predicted die, ``wafer1/die15_11``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure at ``wafer1/die15_11``
     - predicted sigma (90% interval)
     - direct sigma (90% interval)
     - predicted over direct
   * - read arc
     - 13.95 ps (10.43 to 21.64)
     - 14.24 ps (10.64 to 22.07)
     - 0.980
   * - reset arc
     - 115.5 ps (86.4 to 179.1)
     - 115.4 ps (86.3 to 178.9)
     - 1.001
   * - read current
     - 1.069 µA (0.799 to 1.657)
     - 1.090 µA (0.815 to 1.690)
     - 0.980

The read arc's relative sigma is 2.30% at the fastest die (``wafer1/die05_01``, bitline side) and 0.44% at the slowest (sense-enable side): on the bitline side the read cell's draw sets the arc, and on the other the sense enable's chain does. Mismatch moves the mean read arc by +0.598% at the fastest die and +0.001% at the slowest, and the mean reset arc by +0.40% and +0.78%. The read current's sigma over its samples is 1.026 of the read cell's operating-point estimate (1.0685 against 1.0416 µA). Each flavour's read-back draws have a root mean square of 0.927 (``nfet_01v8``) to 1.055 (``special_pfet_latch``) of their own sigmas over 144 to 288 devices.

Default study
~~~~~~~~~~~~~

``oblate-wafer run`` on a clean clone of commit 7c9ea0a with an empty cache and HOME (2026-12-20, 8 cores) took 12 min 40 s of wall time and 4,839 core-seconds, of which the 1,105 monitor decks took about 7 minutes and the 127 slice decks the rest. ``oblate-wafer predict default --plan checkerboard`` then read the same decks from the cache (commit 04fbd6c) and gave the figures below. The committed report, ``doc/report_default.md``, is that of the later run with the figure set (below), whose prediction read the same decks from the cache and gave the same figures. The surface took 37 decks, 22 on the bitline side and 15 on the sense-enable side, and its check's worst errors are 0.60% (read arc), 0.056% (sense enable), 0.73% (reset arc) and 0.001% (read current). Of the 145 dies none was refused, and two lie within the boundary's last bracket (``wafer1/die11_07``, ``wafer1/die12_05``).

Of the 76 unseen dies, 75 lie within 5% or 2 ps of their direct runs, from -3.14% to +2.41%. ``wafer1/die12_05`` misses by +10.29% (2.057 of its bound). Its predicted shifts (+5.39 nm, +28.5 mV, +27.4 mV) lie within the boundary's bracket, and the surface takes the sense-enable piece (3.0897 ns), while its die-to-die draw puts its planted shifts (+5.15 nm, +25.6 mV, +25.0 mV) on the bitline side, where the direct run reads 2.8015 ns. The miss is the jump of F12, and it stands in ``signoff/pending`` (``oblate-wafer:default-unseen``). The reset arc's worst unseen error is 3.28% and the read current's 0.65%. The histogram of every unseen die's error is in the report.

``oblate-wafer predict default --plan checkerboard --figure-set 48`` (commit 8b49037, 2026-12-20, 6 workers beside a fault run, 38 min 43 s of wall time and 10,358 core-seconds, the prediction's decks from the cache) added the sigma stage and the figure set, and wrote the report that is committed. At the slowest predicted die (``wafer1/die13_10``) the predicted sigma of the read arc is 27.36 ps (20.46 to 42.43) against 27.24 ps (20.37 to 42.23) direct with the same draws, a ratio of 1.005. The read arc's relative sigma is 4.85% at the fastest die and 0.85% at the slowest, the read current's sigma is 1.023 of the operating-point estimate, and the map's sigma of ``wafer1/die03_11`` is 106.9 ps against 95.6 ps over its own 48 samples (+11.8%).

.. list-table::
   :header-rows: 1
   :widths: 28 26 26 20

   * - die, 48 samples a side, independent draws
     - predicted sigma (90% interval)
     - direct sigma (90% interval)
     - error
   * - ``wafer1/die05_01`` (fastest)
     - 72.37 ps (62.02 to 87.34)
     - 64.37 ps (55.16 to 77.69)
     - +12.4%
   * - ``wafer1/die03_11``
     - 95.57 ps (81.90 to 115.35)
     - 84.06 ps (72.04 to 101.45)
     - +13.7%
   * - ``wafer1/die09_06``
     - 175.95 ps (150.78 to 212.35)
     - 133.20 ps (114.15 to 160.76)
     - +32.1%
   * - ``wafer1/die13_10`` (slowest)
     - 26.36 ps (22.59 to 31.82)
     - 81.19 ps (69.57 to 97.98)
     - -67.5%

Beside the reference's roughly 12% error in predicting a standard deviation, two dies agree as closely and two do not, and both of those miss the specification's 25% (``oblate-wafer:default-sigma`` in ``signoff/pending``). At each of them a few samples change the read arc's regime. At ``wafer1/die13_10`` 2 of the 48 direct samples read on the bitline side (2.782 ns, against 3.141 to 3.275 ns on the predicted side), and at ``wafer1/die09_06`` 3 of the 48 predicted samples read on the sense-enable side (up to 2.928 ns, against at most 2.679 ns direct). The read arc of a die near the boundary is then bimodal, and its sigma is set by how many samples of the few that flip each side happens to draw (F13 of ``doc/design_review.rst``). The shared draws of the CI proof hide this, because both sides flip on the same samples.

Faults
~~~~~~

The specification's four faults sit upstream of the prediction, in the extraction and the injection, and each is planted by ``signoff/study.toml`` or ``signoff/monitors.toml`` against the rows it aims at. Each was planted once on a copy of commit 04fbd6c and the prediction bench run on it (``python3 -m oblate_wafer bench predict --study ci``, starting from the main run's cache, 2026-12-20). ``signoff/predict.toml`` plants none of them, because each changes the predicted shifts and so every slice deck of the surface.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - fault
     - what the prediction bench did
     - prediction rows that it also fails
   * - ``leakage_swap``
     - stopped: 45 sites of the checkerboard plan could not be placed
     - every row, for want of a figure
   * - ``dropped_terms``
     - ran; the surface's check passed (worst 0.37%), the worst unseen die missed by 14.0% (2.80 of its bound) and the reset arc by 5.9% (1.18)
     - ``unseen_read_worst``, ``unseen_reset_worst``
   * - ``pelgrom_inverted``
     - ran; the worst unseen die 0.310 of its bound, the check's worst 0.27%. Run again on commit 8b49037 with the sigma stage, the predicted sigma of the read arc at the sigma die was 1.245 ps against 4.235 ps direct, a ratio of 0.294
     - ``sigma_ratio``; the mean's rows pass, because the surface and the unseen dies are noise-free decks and the extraction's shifts come from the leakage means, not from their spread. The read current's second calculation (1.028) and the read-back spreads pass, because both sides of each take the same inverted sigmas
   * - ``dl_micrometres``
     - stopped: the first monitor deck failed in ngspice (timestep too small)
     - every row, for want of a figure
