CI budget
=========

CI must finish within 60 minutes on a machine with as few as 2 cores. The deck stages below must sum to at most 100 core-minutes, so that installs, pytest's collection, OpenSTA, Yosys and signoff's own work fit in the other 20 of the 120 core-minutes that 2 cores give in an hour. Each stage is counted in ngspice decks, never looped by time. A deck is counted once for each corner and each fault copy that runs it. Every landing that adds decks updates its row with the measured time of its stage.

With the Liberty views, the ``.ci/run`` of 2026-12-21 at commit f3f16ae on a clean clone with an empty cache and HOME, held to 2 cores by ``taskset -c 0,1`` on an otherwise quiet machine, passed in 68 min 22 s of wall time and 7,800 core-seconds. That misses the limit of 60 minutes by 8 min 22 s, and the miss stands in ``signoff/pending`` (``oblate-wafer:ci-time``). Its phases were: ``pip`` about 1 min; the monitors' configuration beside ``pytest`` 6 min 20 s; the study, the slice and the rest of ``pytest`` side by side 30 min 40 s (``pytest`` ended after 13 min 13 s of sharing the cores, 857 tests and 5 listed misses; the study's rows took 1,588 s and its faults 303 s, the slice's rows 1,467 s); the prediction with the view grids 27 min 50 s; and ``signoff/liberty.toml`` 3 min 10 s. Against the run of commit e8ba2e6 (58 min 7 s, 6,461 core-seconds) the views add 22 view-grid decks in the predict bench (4 min 10 s of that phase on 2 cores), 8 slice decks in the views bench (3 replay points and one timed path a die view) with OpenSTA, Yosys, Magic and the picosecond fault, and 134 tests. To pay for them the pins bench runs at ``tt`` only (its three corners cost 192 core-seconds), the grid bench runs the shipped index without the 12 decks added at ``ss`` and ``ff`` (about 340 core-seconds), and ``pytest``, the study and the slice run side by side. That was not enough: the sample decks of the sigma stage ran at about 33 core-seconds each on 2 cores, the slice decks of the surface at 27, and the 2-core run is bound by its core-seconds (95% of both cores were busy). The ``.ci/run`` of commit 334916e, whose predict bench runs its check decks beside its unseen dies and its three sigma dies and view grids side by side, passed on a clean clone held to 2 cores (``taskset -c 2,3``) in 64 min 17 s and 7,435 core-seconds, beside a ``.ci/run`` of commit 3246477 on 4 cores (``taskset -c 4-7``) for its first 28 minutes. That run is the last 2-core figure, 4 min 17 s over the limit; its prediction phase took 26 min 15 s. The 4-core run passed in 35 min 26 s and 7,565 core-seconds. The ``.ci/run`` of 2026-12-20 at commit f4d8bf3 on a clean clone with an empty cache and HOME, held to 2 cores by ``taskset -c 0,1``, took 34 min 15 s of wall time and 3,674 core-seconds: ``pytest`` 199 s for 616 tests and 4 listed misses, the monitors' rows 87 s and faults 62 s, the study's faults 227 s, and the slice configuration's rows 704 s. The same commit on 8 cores took 17 min 56 s and 4,601 core-seconds. With the prediction and the sigma stage, the ``.ci/run`` of 2026-12-20 at commit 3b23c9f on a clean clone held to 6 cores (``taskset -c 2-7``) took 30 min 40 s of wall time and 7,337 core-seconds, of which ``signoff run signoff/predict.toml`` took 544 s for its 16 rows. The same commit held to 2 cores (``taskset -c 0,1``), run beside that 6-core run and then beside a 6-core ``oblate-wafer run``, so not on a quiet machine, took 60 min 13 s in all and 6,711 core-seconds: 216 s for ``pytest`` (723 tests), 176 s for the monitors' rows and faults, 1,193 s for the study's, 776 s for the slice's and 1,176 s for the prediction's, against 199, 149 and 704 s for pytest, the monitors and the slice at commit f4d8bf3 on a quiet machine. The stage times below were measured on this machine (8 cores) on 2026-12-20, each bench run alone as ``python3 -m oblate_wafer bench NAME --study STUDY`` under signoff's ``tt`` header, in the order that CI runs them and from an empty cache. The CPU time of the command and its ngspice children is given as core-seconds. A signoff run takes every corner that a row names, so the bench's time is multiplied by its corners. In the ``.ci/run`` of 2026-12-20 on a clean clone (empty cache, 8 cores, 563 s in all), ``signoff run signoff/study.toml`` took 297 s for its rows and 94 s for its three faults, and ``pytest`` took 69 s of wall time and 117 core-seconds when run alone. With the slice's tests, ``pytest`` took 117 s of wall time and 194 core-seconds when run alone (2026-12-20, 457 tests). ``signoff run signoff/slice.toml`` took 289 s of wall time on 8 cores, its three corners side by side, and 1,798 core-seconds in all on the unmerged slice (2026-12-20, with KLU, beside two whole-macro runs; 2,352 core-seconds before the decks set KLU). On the merged slice with the other bit and each corner's clock it took 606 s of wall time and 583 core-seconds (2026-12-20, beside a whole-macro run and ``signoff run signoff/study.toml``, so its wall time is not that of a quiet machine).

Per-deck cost
-------------

Loading the combined models takes about 0.5 s a deck when the corner's section of ``sky130.lib.spice`` is expanded into the header, as signoff's own header does, against about 9 s through a ``.lib`` line (readback bench, 1.6 s against 10.8 s). The monitor deck now runs a 4 ns transient (one settling and one measured period) where it ran 12 ns, and costs 2.3 to 2.7 core-seconds, of which the ring's transient with the replicas in circuit is the larger part. A deck served from the cache costs about 0.04 core-seconds of Python.

Stages
------

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - stage
     - decks
     - core-s a corner
     - corners
     - core-min
   * - unit and ngspice tests (``pytest``, 2 workers; 837 tests and 4 listed misses at commit cab535a, held to 2 cores while other runs shared the machine, 2026-12-21)
     - small decks, the monitor decks of its own cases, OpenSTA, Yosys and Magic runs
     - 348
     - 1
     - 5.8
   * - readback bench (this row to the ``pelgrom_inverted`` row: commit 5276281, 2026-12-21, each bench alone under signoff's header for the corner from an empty cache, 3 workers held to 3 cores by ``taskset -c 5,6,7`` while other runs shared the machine, so the same bench varied by up to a quarter between runs (by up to half for the benches of one to three decks); at commit 9a627aa, before the monitor deck stopped after its last measured rise, the same rows took 401 core-seconds, 6.7 core-minutes)
     - 2
     - 3.1
     - 3
     - 0.2
   * - monitor sense bench (fast and slow site)
     - 3
     - 6.6
     - 3
     - 0.3
   * - ring reference bench (its two rings still run the whole 4 ns)
     - 1
     - 5.6
     - 3
     - 0.3
   * - threshold reference bench
     - 1
     - 2.5
     - 3
     - 0.1
   * - mismatch bench (60 samples and 2 slope decks)
     - 63
     - 92
     - 1
     - 1.5
   * - fault ``dl_micrometres`` (readback rows again)
     - 2
     - 2.5
     - 3
     - 0.1
   * - fault ``pelgrom_inverted`` (mismatch rows again)
     - 63
     - 68
     - 1
     - 1.1
   * - odds bench, CI study (Jacobian decks; the noise samples are the mismatch bench's) (this row to the faults' rows: the same run; at commit 9a627aa the same rows took 2,531 core-seconds, 42.2 core-minutes)
     - 7
     - 15
     - 1
     - 0.2
   * - forward surface, round trip and monitor study of the checkerboard and edge-weighted plans, CI study (``extract`` bench)
     - 467
     - 630
     - 1
     - 10.5
   * - odds bench, within-die case (its own centre site, so its own noise samples)
     - 67
     - 90
     - 1
     - 1.5
   * - round trip and monitor study, within-die case (exhaustive plan, five dies, ``extract_within`` bench; its surface decks are the CI study's, from the cache)
     - 194
     - 217
     - 1
     - 3.6
   * - fault ``transposed_axes`` (the ``extract`` bench again; the transposed axes move the edge-weighted plan's dies, so 189 of its 525 decks are new)
     - 189
     - 234
     - 1
     - 3.9
   * - faults ``leakage_swap`` and ``dropped_terms`` (the ``extract`` bench again, every deck from the cache, 25 core-s each)
     - 0
     - 50
     - 1
     - 0.8
   * - slice bench, merged slice (nominal, slow and fast die, and the access device alone, ``signoff/slice.toml``)
     - 3 slice decks and 1 operating point
     - 89 (``tt``), 115 (``ss``), 51 (``ff``)
     - 3
     - 4.3
   * - unmerged slice at ``tt``, the merge's second simulation (``signoff/slice.toml``)
     - 1
     - 305
     - 1
     - 5.1
   * - shipped grid, nominal slice over the shipped index (grid bench of ``signoff/slice.toml``; since commit f3f16ae without the points added at ``ss`` and ``ff``, which ``oblate-wafer grid --corner C`` runs outside CI; each corner costed at its deck cost from ``oblate-wafer grid ci --corner C`` alone from an empty cache, 8 workers, 2026-12-20: 222 core-s for 9 decks at ``tt``, 588 for 18 at ``ss``, 177 for 12 at ``ff``)
     - 9 a corner, the middle one the slice bench's
     - 222 (``tt``), 294 (``ss``), 133 (``ff``)
     - 3
     - 10.8
   * - corners' order at the middle point (``tests/test_grid.py``, in ``pytest``)
     - 3
     - 77
     - 1
     - 1.3
   * - input pin capacitance, every input pin (``pins`` bench of ``signoff/slice.toml``, measured alone with ``OBLATE_WAFER_WORKERS=2`` from an empty cache), at ``tt`` only since the views (commit f3f16ae); the predict bench takes the same decks from the cache
     - 57 pin decks and 1 AC deck
     - 64
     - 1
     - 1.1
   * - prediction and sigma of the CI study (``predict`` bench of ``signoff/predict.toml``): 25 surface grid decks, 12 boundary brackets in three rounds, 5 check decks, 8 unseen dies, 12 samples at each of the two view dies, 12 direct samples at the sigma die and the read cell's operating points, the monitor decks and the nominal slice deck served from the cache of the configurations before it (measured alone with ``/usr/bin/time -v`` from a cache that held the monitor decks and no slice deck, 8 workers, commit 1dd2b9c, 2026-12-20, 7 min 56 s of wall time; the nominal deck and a noise-free deck of the direct side, since dropped, ran too). The prediction alone took 1,071 core-seconds for its 51 decks.
     - 89 slice decks and 1 operating-point deck
     - 2,138
     - 1
     - 35.6
   * - view grids of the fastest and slowest die (``predict`` bench of ``signoff/predict.toml``): every point of the shipped index at each view die, the middle point shared with the check and noise-free decks, and two added loads at three slews for the CI study's fastest die (measured in the ``.ci/run`` of commit f3f16ae on 2 cores: the phase took 4 min 10 s)
     - 22 slice decks
     - 500
     - 1
     - 8.3
   * - views (``signoff/liberty.toml``): OpenSTA and Yosys read three views, the ``views`` bench at the fastest and slowest view (3 replay decks, one timed-path deck with two Magic-extracted flops, OpenSTA and Yosys each), the ``rebuilt`` check and the picosecond fault (the bench at the slowest view from the cache) (the same run: 3 min 10 s on 2 cores)
     - 8 slice decks
     - 380
     - 1
     - 6.3
   * - total built so far
     -
     -
     -
     - 116.4
   * - part of CI that is not decks, measured on 2 cores (``taskset -c 6,7``, 2026-12-20, empty HOME): ``pip install -e '.[test]'`` into a fresh venv 70 s of wall time, pytest's collection of 495 tests 2.6 s, and ``signoff run signoff/slice.toml`` from a full cache 23 s (signoff's own work and the bench's netlist parsing). The monitor and study configurations were not timed from a full cache.
     -
     -
     -
     - 1.6 of wall time on 2 cores, for the parts measured

On 2 cores the stages built so far take about 58 minutes by this table (54 before the views, 36 before the prediction), and the whole ``.ci/run`` took 68 min 22 s at commit f3f16ae and 64 min 17 s at commit 334916e when held to 2 cores (above), because the table's figures were measured with each stage alone and 8 workers, while in CI the decks ran at 27 to 33 core-seconds each and installs, signoff's own work and the parts that run one deck at a time come on top. Setup and hold are measured outside CI (``oblate-wafer slice --constraints``, 44 slice decks), so they take no CI time. The monitor study with its odds benches, surface and round trip takes 29 core-minutes, against 18.5 in the plan of the architecture. A deck costs 2.3 to 2.4 core-seconds here against the plan's 2.5, but the CI studies run 576 study decks against the plan's 400, the within-die case needs 67 noise and Jacobian decks of its own and samples five dies (``doc/extraction.rst``, joint odds), and the forward surface needs 58 decks and its round trips 25 against the plan's 30 for both, because the frequency's kink at ΔL = 0 splits it into two pieces. The extraction's own fits cost about 20 core-seconds of Python a run.

Slice deck
----------

The merged slice holds 868 transistors, each with its gate source, on the global-scope library, and runs the corner's own clock with a largest step of 20 ps (``doc/slice.rst``). Run alone with ``/usr/bin/time -v ngspice -b`` on the nominal deck of each corner (2026-12-20, while other runs shared the machine), it took:

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - corner
     - transient (ns)
     - core-seconds
     - peak memory (MB)
     - against 20 core-seconds
   * - ``tt``
     - 24.22
     - 27.0
     - 71
     - +35%
   * - ``ss``
     - 26.08
     - 35.6
     - 74
     - costed at its own time
   * - ``ff``
     - 12.78
     - 14.3
     - 54
     - costed at its own time

The unmerged slice of 11,930 devices took 305 core-seconds at ``tt``, 353 at ``ss`` and 174 at ``ff`` with the same clocks (``oblate-wafer slice --nominal-only --unmerged`` under ``/usr/bin/time -v``, on the same busy machine). The merge divides the cost by 11 at ``tt``. Before the other bit was kept, the merged slice of 744 devices took 25.8 core-seconds at ``tt``.

The merged ``tt`` deck misses the architecture's 20 core-seconds by 7.0 core-seconds (35%). The ``tt`` clock is set by the period die, whose precharge takes 4.5 ns, so the transient is 24.2 ns long. The next lever of the architecture is shared decks: the grid's middle point serves the slice bench's nominal die, and the slowest die's predicted-side samples serve its view's LVF. The lever after it is the arc split into a clock stage, an internal path and an output stage, measured once on the full slice, so that each later deck simulates only the stage that moves.

The prediction's stage took 51 slice decks, against the architecture's 30 to 40 surface decks and 8 unseen dies. Its surface needs 12 decks more than its grid, to bracket the boundary where the read arc jumps between its regimes (``doc/prediction.rst``), and its slice deck cost 21 core-seconds on a quiet machine against the 27.0 measured beside other runs. The sigma stage's 36 sample decks and one noise-free deck cost 28.8 core-seconds each on average (1,067 core-seconds with the operating points). With the views the deck stages come to 116.4 core-minutes by the table, 16.4 over the cap of 100, and the whole ``.ci/run`` to 64 min 17 s on 2 cores (68 min 22 s before the predict bench's packing). Both misses stand in ``signoff/pending`` (``oblate-wafer:slice-deck-cost``, ``oblate-wafer:ci-time``). The shared decks are taken: the view grids' middle points are the check and noise-free decks of the view dies, the nominal view's entries are the grid bench's decks, the LVF entries come from the sigma stage's samples, and the predict bench takes the pins from the slice configuration's cache. The grid at ``ss`` and ``ff`` runs the shipped index only, and the pins run at ``tt`` only. The lever left is the arc split into a clock stage, an internal path and an output stage measured once on the full slice: about 110 slice decks of the prediction, the views and the grid each simulate the whole 24 ns read, while the die's shifts move mostly the internal path. Until it is built, CI needs about 64 minutes on 2 cores.

The first cut's deck, of 8,480 transistors on a clock of 10 ns cycles, took 227 core-seconds on ngspice's own sparse solver and 177 with ``.option klu``, with the same figures to every digit, so every slice deck sets KLU. An operating point of that deck took 21 core-seconds, of which loading the netlist was 8.9 s, expanding and parsing it 3.3 s, and the operating point 15.2 s.
