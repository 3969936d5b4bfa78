CI budget
=========

CI must end within 60 minutes on a machine with as few as 2 cores. Its ngspice decks are counted in stages, never looped by time, and a deck is counted once for each corner and each fault copy that runs it. The stages built so far are capped at 80 core-minutes, which leaves 20 for the next release's output driver, two-wafer split and extracted pattern offsets, and the rest of the 120 core-minutes of 2 cores for installs, pytest's collection, OpenSTA, Yosys and signoff's own work. Every figure below is from the ``.ci/run`` of commit 4affbd4 on a clean clone with an empty cache and HOME, held to 2 cores by ``taskset -c 0,1`` on an otherwise quiet machine (2026-12-22), which passed in 20 min 44 s of wall time. A configuration's ``ci: time of`` line gives its stage's core time, and the corners' order test is moved from ``pytest`` to the slice stage at its own 25.8 core-seconds (that test alone, 2 cores, less pytest's start). The predict configuration's 32 constraint decks at the two view dies go to the views stage at 211.7 core-seconds, the difference between two runs of ``signoff run signoff/predict.toml`` held to 2 cores at commit a81a7a0, one with those decks missing from the cache and one with every deck in it. The rest of that configuration is split by its slice decks, 86 for the prediction and 22 for the view grids. Every stage is under its cap in this run. The host of the runs of 2026-12-21 took 2.01 times as long for the monitor, study, slice and prediction stages, whose decks have not changed since (the ``.ci/run`` of commit cd8b81d, 37 min 28 s and 4,244 core-seconds), and there the slice stage took 13.6 core-minutes against its cap of 13 and the views stage 8.6 against 8, before the constraint decks. At that ratio the constraint decks would take about 7 core-minutes there and the views stage about 16, so the views and slice stages stand in ``signoff/pending`` (``oblate-wafer:stage-caps``) until they fit on the slower host too.

.. list-table::
   :header-rows: 1
   :widths: 36 24 10 10 8 6 6

   * - stage
     - decks
     - corners
     - core-s a deck
     - core-min
     - cap
     - over
   * - monitor benches, mismatch, references and their faults (``signoff/monitors.toml``)
     - 153 monitor and reference decks
     - readback and its fault, sense and references at ``tt``, ``ss``, ``ff``; mismatch and its fault at ``tt``
     - 0.78
     - 2.0
     - 6
     -
   * - odds, monitor surface, CI studies, within-die case, extraction faults (``signoff/study.toml``; ``transposed_axes`` moves the edge plan's dies, the other two faults take every deck from the cache)
     - 924 monitor decks
     - ``tt``
     - 0.69
     - 10.7
     - 27
     -
   * - slice bench, unmerged slice, shipped grid, corners' order, pins (``signoff/slice.toml``, 363.9 core-seconds, and the corners' order in ``pytest``, 25.8)
     - 40 slice decks, 3 operating points, 58 pin decks: a corner's two-read deck, slow and fast die and 9 grid points, whose middle is the nominal die; the unmerged slice; the corners' order's 3 two-read decks
     - ``tt``, ``ss``, ``ff``; unmerged slice and pins at ``tt``
     - 3.9
     - 6.5
     - 13
     -
   * - prediction and sigma (``signoff/predict.toml`` less the view grids and the constraint decks: 25 surface decks, 12 boundary brackets, 5 check decks, 8 unseen dies, 12 samples at each view die, 12 direct samples at the sigma die)
     - 86 slice decks, 1 operating point
     - ``tt``
     - 6.8
     - 9.8
     - 21
     -
   * - view grids, constraints at the view dies, views bench, timed paths (the predict bench's view grids, 150.1 core-seconds, and its constraint decks, 211.7, and ``signoff/liberty.toml``, 90.9: 3 replay decks and a timed path a die view, OpenSTA, Yosys, Magic and both faults)
     - 30 slice decks, 32 constraint decks
     - ``tt``
     - 7.3
     - 7.5
     - 8
     -
   * - ``pytest`` less the corners' order (964 tests, 5 listed misses)
     - small decks, OpenSTA, Yosys and Magic runs
     - as each test sets
     -
     - 2.2
     - 5
     -
   * - stages built so far
     -
     -
     -
     - 38.7
     - 80
     -
   * - next release: output driver, split study at CI size, extracted pattern offsets
     - not built
     -
     -
     -
     - 20
     -
