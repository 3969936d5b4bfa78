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

The surface is fitted on noise-free merged-slice decks at the study's corner, each at the middle point of the shipped read arc's index and the corner's clock (``doc/slice.rst``). Every deck is titled by its shifts alone (``readslice.run_shifts``), so a deck that two stages need is run once.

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

The boundary is not the zero of the fitted difference between the bitline piece and the sense enable's delay, as the architecture has it. The read arc jumps at the boundary. On the CI study's grid the last decks on the bitline side read 0.20 to 0.27 ns before the sense enable, and the first decks on the other side 0.063 to 0.076 ns after it, 0.0625 of the first axis's coordinate away. The latch node ``dint_bar`` falls through the sense amplifier's open pass device towards a floor near the output inverter's trip point, so the bitline's time to turn the output grows without bound as the floor meets the trip point. No smooth piece follows that growth, and a fitted difference placed the boundary 0.15 to 0.3 of the first axis's coordinate off. With that boundary the check missed by 3.07% at a die near it, and one unseen die by 7.85% (F12 of ``doc/design_review.rst``).

Surface check
~~~~~~~~~~~~~

The surface is checked on decks that its fit never saw, each at a die's predicted shifts, off the grid's levels: the fastest and the slowest predicted die, the middle die of each side, and the die nearest the boundary outside its bracket. Each figure's worst relative error must be under 1%. The report gives each check deck's piece (the surface's) and regime (the deck's own).

Unseen dies
-----------

The study file writes eight wafer positions (``predict.positions``), and the unseen die nearest each, ties broken by die name and each die taken once, is run directly: a noise-free slice deck at its planted shifts, that is its wafer offset, across-wafer term, die-to-die draw and within-die term at the macro's tile. The predicted mean read arc must lie within 5% or 2 ps of the direct run, whichever is larger, for the worst of the eight. This is an accuracy gate of CI. The reset arc is held to the same bound and the read current to 5%. ``oblate-wafer predict`` runs every unseen die of the study in place of the eight.

Fastest and slowest die
-----------------------

The fastest and slowest dies are those of least and greatest predicted mean read arc, ties broken by die name (``predict.extremes``).

Report
------

``oblate-wafer report`` and ``oblate-wafer predict`` write a short Markdown report under ``build/report/``: the predicted mean read arc of every die as a text wafer map, the unseen dies with their errors and a histogram of one bin a percent, the surface's check, and the command and date that made it. ``oblate-wafer run`` writes the same report for the default study.
