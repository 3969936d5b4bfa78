CI budget
=========

CI must finish within 60 minutes on a machine with as few as 2 cores, and the stages below must sum to 45 minutes on 2 cores. Each stage is counted in ngspice decks, never looped by time. A deck is counted once for each corner and each fault copy that runs it. Every landing that adds decks updates its row with the measured time of its stage.

The times were measured on this machine (8 cores) on 2026-12-20, each bench run alone as ``python3 -m oblate_wafer bench NAME --study STUDY`` under signoff's ``tt`` header, in the order that CI runs them and from an empty cache. The CPU time of the command and its ngspice children is given as core-seconds. A signoff run takes every corner that a row names, so the bench's time is multiplied by its corners. ``signoff run signoff/study.toml`` took 254 s of wall time on 8 cores with its fault.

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
     - 78
     - 1
     - 1.3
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
   * - monitor study, CI study (checkerboard and edge-weighted plans)
     - 395
     - 910
     - 1
     - 15.2
   * - odds bench, within-die case (its own centre site, so its own noise samples)
     - 67
     - 164
     - 1
     - 2.7
   * - monitor study, within-die case (exhaustive plan)
     - 109
     - 282
     - 1
     - 4.7
   * - fault ``transposed_axes`` (monitor study again, every deck from the cache)
     - 0
     - 25
     - 1
     - 0.4
   * - total built so far
     -
     -
     -
     - 31.4

On 2 cores the stages built so far take about 16 minutes. The monitor study with its odds benches takes 23 core-minutes, against 17 in the plan of the architecture. A deck costs 2.3 core-seconds here against the plan's 2.5, but the CI studies run 502 study decks against the plan's 400, and the within-die case needs 67 noise and Jacobian decks of its own. The stages that are not built yet (monitor forward surface, slice response surface, unseen dies, sigma at one die, macro Liberty points and replay) keep the estimates of the plan until they are built and measured.
