CI budget
=========

CI must end within 60 minutes on a machine with as few as 2 cores. Its ngspice decks are counted in the stages below, never looped by time, and a deck is counted once for each corner and each fault copy that runs it. The stages built so far are capped at 80 core-minutes in all, so that the next release's output driver, two-wafer split and extracted pattern offsets have 20 more, and installs, pytest's collection, OpenSTA, Yosys and signoff's own work fit in the rest of the 120 core-minutes that 2 cores give in an hour. Each landing that adds decks enters its stage's measured time here before the stage joins CI.

Every figure below comes from the ``.ci/run`` of commit cd8b81d on a clean clone with an empty cache and HOME, held to 2 cores by ``taskset -c 0,1`` on an otherwise quiet machine (2026-12-21). It passed in 37 min 28 s of wall time and 4,244 core-seconds. ``.ci/run`` prints the wall and core time (user and system, with every child) of each step as ``ci: time of``, and a configuration's core time is its stage's, with three splits. The slice configuration's line also counted ``pytest``, which its shell reaped in that window (254.2 core-seconds), and is given without it; ``.ci/run`` now times each step in a shell of its own. The corners' order test is taken out of ``pytest`` and put in the slice stage at its own 73.1 core-seconds (``pytest`` of that test alone, 2 cores, empty cache, commit cd8b81d). The predict configuration is split between the prediction and the view grids by their counts of slice decks, 86 against 22, all of them one-read decks at ``tt`` (``doc/slice.rst``).

.. list-table::
   :header-rows: 1
   :widths: 40 22 10 8 10 10

   * - stage
     - decks
     - core-s a deck
     - core-min
     - cap
     - over
   * - monitor benches, mismatch, references and their faults (``signoff/monitors.toml``: readback, sense, ring and threshold references at ``tt``, ``ss`` and ``ff``, the mismatch bench, faults ``dl_micrometres`` and ``pelgrom_inverted``)
     - 153 monitor and reference decks
     - 1.4
     - 3.6
     - 6
     -
   * - odds, monitor surface, CI studies, within-die case, extraction faults (``signoff/study.toml``: odds of both studies, forward surface, round trips, the checkerboard, edge-weighted and exhaustive plans, and the fault ``transposed_axes``, which moves the edge plan's dies; ``leakage_swap`` and ``dropped_terms`` take every deck from the cache)
     - 924 monitor decks
     - 1.3
     - 20.3
     - 27
     -
   * - slice bench at 3 corners, unmerged slice, shipped grid, corners' order, pins (``signoff/slice.toml``, 743.0 core-seconds, and the corners' order in ``pytest``, 73.1)
     - 40 slice decks (at each corner the two-read deck, the slow and fast die and 9 grid points, whose middle is the bench's nominal die; the unmerged slice at ``tt``; 3 two-read decks of the corners' order), 3 operating points, 58 pin decks
     - 8.1
     - 13.6
     - 13
     - 0.6
   * - prediction and sigma (``signoff/predict.toml`` less the view grids: 25 surface grid decks, 12 boundary brackets, 5 check decks, 8 unseen dies, 12 samples at each view die, 12 direct samples at the sigma die)
     - 86 slice decks and 1 operating point
     - 14.4
     - 20.6
     - 21
     -
   * - view grids, views bench, timed paths (``signoff/predict.toml``'s 22 view-grid decks, 316.6 core-seconds, and ``signoff/liberty.toml``, 197.9: 3 replay decks and one timed path a die view with OpenSTA, Yosys and Magic, and the picosecond fault from the cache)
     - 30 slice decks
     - 17.2
     - 8.6
     - 8
     - 0.6
   * - ``pytest`` less the corners' order (907 tests and 5 listed misses)
     - small decks, OpenSTA, Yosys and Magic runs
     -
     - 3.0
     - 5
     -
   * - stages built so far
     -
     -
     - 69.7
     - 80
     -
   * - next release: output driver, split study at CI size, extracted pattern offsets
     - not built
     -
     -
     - 20
     -

The stages come to 69.7 core-minutes against their cap of 80, and the run's other 1.1 core-minutes went on ``pip`` and signoff's own work. Two stages run over their own caps, the slice stage by 0.6 core-minutes and the views by 0.6, and both stand in ``signoff/pending`` (``oblate-wafer:stage-caps``). Against the former budget (116.4 core-minutes, 64 min 17 s on 2 cores at commit 334916e), every stage of the slice runs the one-read deck, which takes about half the time of the former two-read deck at ``tt`` (``doc/slice.rst``, One-read deck), and the monitor deck stops its transient after the last measured rise (``doc/monitors.rst``). The phases of the run on 2 cores were: ``pip`` and the monitors' configuration beside ``pytest``, 3 min 42 s; the study, the slice and the rest of ``pytest`` side by side, 17 min 45 s; the prediction with the view grids, 14 min 11 s; the views, 1 min 51 s.
