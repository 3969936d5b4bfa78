CI budget
=========

CI must finish within 60 minutes on a machine with as few as 2 cores, and the stages below must sum to 45 minutes on 2 cores. Each stage is counted in ngspice decks, never looped by time. A deck is counted once for each corner and each fault copy that runs it. Every landing that adds decks updates its row with the measured time of its stage.

The times were measured on this machine (8 cores) on 2026-12-20, each bench run alone as ``python3 -m oblate_wafer bench NAME --study STUDY`` under signoff's ``tt`` header, in the order that CI runs them and from an empty cache. The CPU time of the command and its ngspice children is given as core-seconds. A signoff run takes every corner that a row names, so the bench's time is multiplied by its corners. In the ``.ci/run`` of 2026-12-20 on a clean clone (empty cache, 8 cores, 563 s in all), ``signoff run signoff/study.toml`` took 297 s for its rows and 94 s for its three faults, and ``pytest`` took 69 s of wall time and 117 core-seconds when run alone. With the slice's tests, ``pytest`` took 117 s of wall time and 194 core-seconds when run alone (2026-12-20, 457 tests). ``signoff run signoff/slice.toml`` took 289 s of wall time on 8 cores, its three corners side by side, and 1,798 core-seconds in all (2026-12-20, with KLU, beside two whole-macro runs; 2,352 core-seconds before the decks set KLU).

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
   * - unit and ngspice tests (``pytest``, 2 workers)
     - small decks and the monitor decks of its own cases
     - 194
     - 1
     - 3.2
   * - readback bench
     - 2
     - 2.6
     - 3
     - 0.1
   * - monitor sense bench (fast and slow site)
     - 3
     - 6.6
     - 3
     - 0.3
   * - ring reference bench
     - 1
     - 5.0
     - 3
     - 0.3
   * - threshold reference bench
     - 1
     - 1.9
     - 3
     - 0.1
   * - mismatch bench (60 samples and 2 slope decks)
     - 63
     - 176
     - 1
     - 2.9
   * - fault ``dl_micrometres`` (readback rows again)
     - 2
     - 2.6
     - 3
     - 0.1
   * - fault ``pelgrom_inverted`` (mismatch rows again)
     - 63
     - 176
     - 1
     - 2.9
   * - odds bench, CI study (Jacobian decks; the noise samples are the mismatch bench's)
     - 7
     - 25
     - 1
     - 0.4
   * - forward surface and round trip, CI study (``extract`` bench)
     - 72
     - 171
     - 1
     - 2.8
   * - monitor study, CI study (checkerboard and edge-weighted plans, ``extract`` bench)
     - 395
     - 910
     - 1
     - 15.2
   * - odds bench, within-die case (its own centre site, so its own noise samples)
     - 67
     - 164
     - 1
     - 2.7
   * - round trip, within-die case (its surface decks are the CI study's, from the cache)
     - 13
     - 29
     - 1
     - 0.5
   * - monitor study, within-die case (exhaustive plan, five dies, ``extract_within`` bench)
     - 181
     - 442
     - 1
     - 7.4
   * - faults ``transposed_axes``, ``leakage_swap`` and ``dropped_terms`` (the ``extract`` bench again, every deck from the cache, 43 core-s each)
     - 0
     - 129
     - 1
     - 2.1
   * - slice bench (nominal, slow and fast die, and the access device alone, ``signoff/slice.toml``)
     - 3 slice decks and 1 operating point
     - 599
     - 3
     - 30.0
   * - total built so far
     -
     -
     -
     - 71.0

On 2 cores the stages built so far take about 36 minutes. The monitor study with its odds benches, surface and round trip takes 29 core-minutes, against 18.5 in the plan of the architecture. A deck costs 2.3 to 2.4 core-seconds here against the plan's 2.5, but the CI studies run 576 study decks against the plan's 400, the within-die case needs 67 noise and Jacobian decks of its own and samples five dies (``doc/extraction.rst``, joint odds), and the forward surface needs 58 decks and its round trips 25 against the plan's 30 for both, because the frequency's kink at ΔL = 0 splits it into two pieces. The extraction's own fits cost about 20 core-seconds of Python a run. The stages that are not built yet (slice response surface, unseen dies, sigma at one die, macro Liberty points and replay) are counted below at the measured cost of a slice deck.

Slice deck
----------

One slice deck holds 8,480 transistors (8,456 in the deck that was timed here, before the dummy cells were kept), each with its gate source, on the global-scope library, and runs a 25.3 ns transient with a largest step of 20 ps. Run alone with ``/usr/bin/time -v ngspice -b`` on the nominal ``tt`` deck of the slice bench (2026-12-20), it took 227 core-seconds and 230 s of wall time, with a peak of 351 MB, on ngspice's own sparse solver. The same deck with ``.option klu`` took 177 core-seconds and printed the same figures to every digit, so every slice deck now sets it. An operating point of the same deck took 21 core-seconds, of which loading the netlist was 8.9 s, expanding and parsing it 3.3 s, and the operating point 15.2 s. The transient is the rest, about 200 core-seconds. The same deck on the kit's own subcircuits took 7 minutes of wall time and 586 MB beside five other slice runs (``oblate-wafer slice --nominal-only --kit-models``).

The plan of the architecture counted 45 to 60 s a slice deck, for about 6,700 devices and a 7 ns read. The measured deck costs three to four times as much (177 core-seconds with KLU). The read of this netlist takes 2.4 ns at ``tt`` and 3.6 ns at ``ss`` from the falling clock (``doc/slice.rst``), and the precharge after a rising clock about 2 ns, so two full reads and the reset need a 25 ns transient. The global-scope library, the first lever that the architecture names, is already in use, and it shortens loading and setup only (21 s of the 227). The stages still to come count 15 to 27 surface decks, 5 unseen dies, 24 sigma decks, 9 shipped-grid decks and 18 view-grid decks, 71 to 83 decks, which at 2.95 core-minutes each come to 209 to 245 core-minutes, 105 to 122 minutes on 2 cores. They cannot be built inside the 45-minute budget as single decks of the whole read. The lever that they need is the third that the architecture names: the arc split into a clock stage, an internal path and an output stage, measured once on the full slice and checked at points off the grid, so that each later deck simulates only the stage that moves and only the nanosecond or two around its edge. The second lever (a slice no larger than the read path needs) would cut less, because the 6,172 devices of the bit and replica columns are the read path itself.

The surface and round-trip figures were measured on this machine on 2026-12-20 from an empty cache under the project's own ``tt`` header (``recovery.forward`` and ``recovery.roundtrip``, 24.9 s of wall time on 8 cores), the within-die survey the same way (58.2 s), and the faults' cost as ``python3 -m oblate_wafer bench extract --study ci`` from a full cache (26 s of wall time).
