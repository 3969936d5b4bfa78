CI budget
=========

CI must end within 60 minutes on a machine with as few as 2 cores. Its ngspice decks are counted in stages, never looped by time, and a deck is counted once for each corner and each fault copy that runs it. The stages built so far are capped at 80 core-minutes, which leaves 20 for the next release's output driver, two-wafer split and extracted pattern offsets, and the rest of the 120 core-minutes of 2 cores for installs, pytest's collection, OpenSTA, Yosys and signoff's own work. Every figure below is from the ``.ci/run`` of commit cd8b81d on a clean clone with an empty cache and HOME, held to 2 cores by ``taskset -c 0,1`` on an otherwise quiet machine (2026-12-21), which passed in 37 min 28 s of wall time and 4,244 core-seconds. A configuration's ``ci: time of`` line gives its stage's core time, less ``pytest`` in the slice's line (254.2 core-seconds that its shell reaped in that window, which ``.ci/run`` now avoids), with the corners' order test moved from ``pytest`` to the slice stage at its own 73.1 core-seconds (that test alone, 2 cores), and with the predict configuration split by its slice decks, 86 for the prediction and 22 for the view grids. Two stages run over their own caps and stand in ``signoff/pending`` (``oblate-wafer:stage-caps``). The ``.ci/run`` of commit 223c356, which adds the views' OpenSTA check of constraint edges and no deck, passed under the same conditions in 26 min 5 s and 2,963 core-seconds (2026-12-21); the table keeps the figures of the slower run.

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
     - 1.4
     - 3.6
     - 6
     -
   * - odds, monitor surface, CI studies, within-die case, extraction faults (``signoff/study.toml``; ``transposed_axes`` moves the edge plan's dies, the other two faults take every deck from the cache)
     - 924 monitor decks
     - ``tt``
     - 1.3
     - 20.3
     - 27
     -
   * - slice bench, unmerged slice, shipped grid, corners' order, pins (``signoff/slice.toml``, 743.0 core-seconds, and the corners' order in ``pytest``, 73.1)
     - 40 slice decks, 3 operating points, 58 pin decks: a corner's two-read deck, slow and fast die and 9 grid points, whose middle is the nominal die; the unmerged slice; the corners' order's 3 two-read decks
     - ``tt``, ``ss``, ``ff``; unmerged slice and pins at ``tt``
     - 8.1
     - 13.6
     - 13
     - 0.6
   * - prediction and sigma (``signoff/predict.toml`` less the view grids: 25 surface decks, 12 boundary brackets, 5 check decks, 8 unseen dies, 12 samples at each view die, 12 direct samples at the sigma die)
     - 86 slice decks, 1 operating point
     - ``tt``
     - 14.4
     - 20.6
     - 21
     -
   * - view grids, views bench, timed paths (the predict bench's view grids, 316.6 core-seconds, and ``signoff/liberty.toml``, 197.9: 3 replay decks and a timed path a die view, OpenSTA, Yosys, Magic and the picosecond fault)
     - 30 slice decks
     - ``tt``
     - 17.2
     - 8.6
     - 8
     - 0.6
   * - ``pytest`` less the corners' order (907 tests, 5 listed misses)
     - small decks, OpenSTA, Yosys and Magic runs
     - as each test sets
     -
     - 3.0
     - 5
     -
   * - stages built so far
     -
     -
     -
     - 69.7
     - 80
     -
   * - next release: output driver, split study at CI size, extracted pattern offsets
     - not built
     -
     -
     -
     - 20
     -
