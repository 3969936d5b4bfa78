CI budget
=========

CI must finish within 60 minutes on a machine with as few as 2 cores, and the stages below must sum to 45 minutes on 2 cores. Each stage is counted in ngspice decks, never looped by time. Every landing that adds decks updates its row with the measured time of its stage.

The times were measured on this machine (8 cores) on 2026-12-19 with an empty cache. Each bench was run as ``python3 -m oblate_wafer bench NAME`` at ``tt`` with a fresh ``OBLATE_WAFER_BUILD`` folder, and the CPU time of the command and its ngspice children is given as core-seconds. A signoff run takes every corner that a row names, so the bench's time is multiplied by its corners. ``.ci/run`` on a clean clone took 200 s of wall time on 8 cores.

Per-deck cost
-------------

Loading the combined models takes about 0.5 s a deck when the corner's section of ``sky130.lib.spice`` is expanded into the header, as signoff's own header does, against about 9 s through a ``.lib`` line (readback bench, 1.6 s against 10.8 s). A monitor deck costs about 5 core-seconds, nearly all of it the ring's 12 ns transient at a 2 ps step. The run-time model subset that the plan kept as a lever is therefore not needed.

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
     - about 40 small decks and 12 monitor decks
     - 50
     - 1
     - 0.8
   * - readback bench
     - 2
     - 2.5
     - 3
     - 0.1
   * - monitor sense bench (fast and slow site)
     - 3
     - 19
     - 3
     - 1.0
   * - ring reference bench
     - 1
     - 7.8
     - 3
     - 0.4
   * - threshold reference bench
     - 1
     - 1.9
     - 3
     - 0.1
   * - mismatch bench (60 samples and 2 slope decks)
     - 63
     - 312
     - 1
     - 5.2
   * - fault ``dl_micrometres`` (readback rows again)
     - 2
     - 2.5
     - 3
     - 0.1
   * - fault ``pelgrom_inverted`` (mismatch rows again)
     - 63
     - 312
     - 1
     - 5.2
   * - total built so far
     -
     -
     -
     - 12.9

On 2 cores the stages built so far take about 6.5 minutes. The stages of the plan that are not built yet (monitor forward surface, monitor study, slice response surface, unseen dies, sigma at one die, macro Liberty points and replay) keep the estimates of the plan until they are built and measured.
