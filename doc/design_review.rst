Design review
=============

The design review of the architecture confirmed eight faults, R1 to R8. A second reading of the plan added two cases (issue 4), and this project's own runs added three findings. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A part that is not built yet is covered by its row in ``signoff/pending``.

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
     - Every knob is written as the corner's own expression plus the offset (``inject.polycd_line``). The run-time copy of the ``special_nfet_01v8`` card and the ``lint`` readback of the latch devices come with the slice.
     - ``tests/test_benches.py`` (``ss`` keeps 11 nm and adds 3 nm), ``tests/test_hazards.py`` (hazards 4 and 5), pending ``oblate-wafer:slice-flavours``
   * - R2
     - An 11 by 11 wafer keeps 69 dies, too few for the recovery gates.
     - high
     - A 15 by 15 grid and the 1,000-seed odds study before planting.
     - The studies use a 15 by 15 grid. Pending ``oblate-wafer:wafer`` and ``oblate-wafer:odds``
   * - R3
     - A within-die term planted at zero cannot be recovered within 10%, a fixed tile pair gives a rank-deficient fit, and monitor mismatch reads as within-die variance.
     - high
     - Planted nonzero in its own case, rotating tile subsets, refusal below full rank, mismatch floor subtracted.
     - The within-die term is in the model (``variation.components``). Pending ``oblate-wafer:plans``, ``oblate-wafer:extraction``, ``oblate-wafer:proof-recovery``
   * - R4
     - signoff cannot simulate the macro view on the slice or the full macro in CI.
     - high
     - The macro gets signoff's stand-in slice bench with a written reason.
     - Pending ``oblate-wafer:liberty``
   * - R5
     - About 135 slice decks at 45 to 90 s each exceed the CI budget.
     - high
     - A quadratic response surface on 15 to 27 slice decks and a stage budget.
     - ``doc/budget.rst``, pending ``oblate-wafer:slice-surface``
   * - R6
     - Independent draws at 50 samples a side miss the 25% sigma bound on 8% of dies.
     - medium
     - Common random numbers. Each device's draw is keyed by its name and the sample number, so two sides can share it.
     - ``tests/test_variation.py`` (draws keyed by name), pending ``oblate-wafer:proof-sigma``
   * - R7
     - Fits cached by deck keys hide a fault planted in the extraction.
     - high
     - Only ngspice output is cached (``spice.run``). Nothing else is.
     - ``tests/test_spice.py`` (a changed deck or model file misses the cache), pending ``oblate-wafer:fault-leakage-swap`` and ``oblate-wafer:fault-dropped-terms``
   * - R8
     - ΔL in micrometres stops ngspice or empties the ring's measure, and no figure fails.
     - high
     - The readback bench prints ``leff_ratio_<flavour>`` at +3 nm, held to 0.99 to 1.01.
     - ``signoff run signoff/monitors.toml``: the ``dl_micrometres`` fault gives ``leff_ratio_nfet_01v8`` = 1,000,000 at all three corners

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
     - Frequency and log leakage are both normalised to the nominal zero-offset deck of the same corner (``monitors.figures``), and the P1 mean is not subtracted. The recovery row for a nonzero wafer offset is pending (``oblate-wafer:proof-recovery``).
   * - 2
     - A per-die sigma from slice Monte Carlo at every die costs 36 to 73 core-hours a wafer, so one die's sigma would be reused everywhere.
     - not built yet
     - The rule is in the pending row ``oblate-wafer:prediction``: one shared set of mismatch samples at a few points of the shift design, fitted as a surface in the three shifts and scaled by the extracted A_VT.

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
