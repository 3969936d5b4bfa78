Monitors and runner
===================

The monitor of a site is one ngspice deck (``oblate_wafer/benches/monitor.sp.j2``). It holds a ring oscillator of ``sky130_fd_sc_hd__inv_2`` stages and two banks of off-state leakage replicas, all rewritten with a gate source on every transistor. Each deck carries the site's ΔL in its ``sw_polycd`` line, each device's threshold offset in its gate source, and the readback of ``doc/injection.rst``.

Monitor deck
------------

.. list-table::
   :header-rows: 1

   * - part
     - content
     - figure
   * - ring
     - 11 stages of ``inv_2``, nodes started at alternate rails
     - frequency over one period after one settling period, counted in rising crossings of half the supply
   * - NMOS replicas
     - 8 ``nfet_01v8`` of 2 x 0.15 µm, gate, source and body at 0, drain at the supply
     - drain current of each, at the operating point
   * - PMOS replicas
     - 8 ``pfet_01v8`` of 2 x 0.15 µm, gate, source and body at the supply, drain at 0
     - drain current of each, at the operating point

The transient has a 2 ps step limit and runs for at most 4 ns. A ``stop when`` condition on the ring's first node pauses it at the first time point past each crossing of half the supply, and the deck resumes it until the point just past the last measured rise, which the nominal deck at ``tt`` reaches at 1.48 ns. A condition on a node voltage adds no time point, so the measures see the same points as in a run to 4 ns. A condition on the time is not used, because it would have to be set in advance past the last rise of the slowest ring at every corner. A ring that has not completed its periods by 4 ns fails its measure, and the sample stops with the deck's path. The ring's mismatch is fixed within a deck, so one measured period carries the same figure as five. The 4 ns deck and the former 12 ns deck (three settling and five measured periods) gave nominal frequencies that differ by 1.6e-5 at ``tt``, 1.3e-5 at ``ss`` and -3.1e-6 at ``ff``, measured on 2026-12-20 with the two nominal decks that ``tests/test_survey.py::test_short_transient_keeps_frequency`` builds. The test holds the difference to the readback tolerance of 1%. The deck sets ``gmin`` to 1e-15 S because the default puts 1.8 pA across each replica's drain junction (finding F3 of ``doc/design_review.rst``).

The early stop takes the transient of the nominal deck at ``tt`` from 2,013 time points to 753, and the deck from 2.41 to 1.23 core-seconds, of which loading and expanding the models take 0.68 s (``ngspice -b`` alone with ``rusage all``, 2026-12-21). Its figures were compared with those of the same decks run to 4 ns:

.. list-table::
   :header-rows: 1

   * - comparison
     - decks
     - result
   * - every figure that the monitor and study benches print (readback, sense, mismatch, ringref and vthref at ``tt``, ``ss`` and ``ff``, odds and extract of the CI study and the within-die case, and the five faults), each bench under signoff's header from an empty cache, commit 9a627aa against commits 15c1df7 and 5276281 (``doc/budget.rst``)
     - 1,056 a run
     - the same text, byte for byte
   * - frequency, leakages and readback printed to 15 digits, each deck beside its copy with the stop lines removed (80 decks drawn at random from those runs and the six sense decks at ``ss`` and ``ff``)
     - 86
     - the same to every digit
   * - ``oblate-wafer odds ci`` and ``oblate-wafer odds within``, outside signoff, from an empty cache
     - 134
     - the same text, byte for byte

``tests/test_survey.py`` holds one sample deck to the figures of its full run and a ring stopped short of its last rise to a failed measure.

The nominal deck of a corner has every offset at zero and no device draw. A sample's figures are normalised to it:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``freq_norm``
     - ring frequency over the nominal deck's
   * - ``leak_n_norm``, ``leak_p_norm``
     - mean over the replicas of ln(I), less the same mean of the nominal deck

Both use the nominal deck, so a wafer's own level stays in the figures, as the inverse map needs. The monitor study adds the reference's own normalisation of leakage for the wafer maps and the metric fits:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
     - used by
   * - ``leak_n_p1``, ``leak_p_p1``
     - mean over the replicas of ln(I), less the mean of that figure over the plan's sites of pattern P1 on wafer 1
     - wafer maps, across-wafer fits of each metric

A plan with no site of pattern P1 on wafer 1 is refused.

Replica count
-------------

Each replica draws its own threshold offset with a sigma of A_VT over sqrt(W L), which is 11.2 mV for the NMOS and 10.7 mV for the PMOS replica at the kit's own A_VT, and half that in the CI studies. The mean of n replicas carries that noise divided by sqrt(n) into the site's figure, and the pooled spread of the replicas within each sample is what recovers the device-to-device sigma. Eight replicas were chosen for the following reasons.

- The replicas are read at the operating point, but they stay in the circuit through the ring's transient, so each one adds to the cost of every time step. They are kept in it because the ring's frequency moves without them: the nominal deck at ``tt`` then took 2,498 Newton iterations in place of 2,507, and its frequency moved by 2.6e-5.
- At the kit's own A_VT, eight bring the mean's threshold noise to 4.0 mV (NMOS) and 3.8 mV (PMOS) a site.
- At 60 samples they give 420 degrees of freedom to the pooled sigma, a standard error of 3.5% against the 25% band of the mismatch row. Four replicas would give 5.3%.

Whether that noise is small enough for the recovery gates is what the odds study of ``doc/wafer.rst`` decides. At the kit's own A_VT it is not, for a plan of at most 200 samples, so the CI studies plant half the kit's A_VT and keep eight replicas. The replicas then carry 2.0 mV (NMOS) and 1.9 mV (PMOS) of threshold noise to a site's mean, and the ring's own mismatch gives the largest share of a site's dL noise.

Device-to-device sigma
----------------------

The mismatch bench runs 60 samples of the CI study's centre site, each with fresh device draws, and two noise-free decks whose replicas are shifted by -10 and +10 mV. The noise-free pair gives the slope of the mean log leakage per mV of threshold. The within-sample variance of ln(I) over the 8 replicas is pooled over the samples, and its root over the slope's magnitude is the recovered sigma (``extract.local_sigma``). The recovered A_VT is that sigma times sqrt(W L), and the bench prints it over the study's A_VT as ``sigma_ratio_n`` and ``sigma_ratio_p``.

Runner and cache
----------------

``spice.run`` writes a deck into the run folder of its worker (``build/run/``) with a ``.spiceinit`` that sets one thread and ``ngbehavior=hsa``, as signoff's own runs do, and runs ``ngspice -b``. A non-zero exit, an output line that reads as an error, or a figure that the deck did not print stops the run with the deck's path and the first error line. ``spice.run_all`` runs a list of decks on a ``concurrent.futures`` executor, which by default is a thread pool with one ngspice process a thread and ``OBLATE_WAFER_WORKERS`` threads.

The output of a deck that passed is kept in ``build/cache/``, keyed by the SHA-256 of the deck's text, the ngspice version and the content of every file that the deck loads, followed through nested includes. Only ngspice output is cached, so a change in the measurement or extraction code is always recomputed from it. Decks carry the model header and the cell's subcircuit as text rather than as paths, so a deck's key does not depend on the folder that signoff runs it in, and a fault's copy of the project reuses every cached run that the fault does not change.

Monitor study
-------------

``oblate-wafer study [STUDY] --plan NAME`` runs the monitor deck at every site of a plan (``doc/wafer.rst``) and the nominal deck of the study's corner, with the readback of each deck checked by the runner. It first runs the odds study and refuses a study with a gate below 90%. Progress is printed to the standard error as a count of decks done. The table of every site is written to ``build/survey/STUDY/PLAN.tsv``:

.. list-table::
   :header-rows: 1

   * - columns
     - content
   * - ``site``, ``wafer``, ``die``, ``tile``, ``pattern``
     - where the site is
   * - ``dl_W`` to ``dvthp_P``, ``dl``, ``dvthn``, ``dvthp``
     - the planted components of each shift and their sum (nm, mV)
   * - ``rb_leff_*``, ``rb_vg_*``
     - readback: the Leff shift of each flavour (nm) and the gate source of each polarity (mV)
   * - ``freq_hz``, ``log_leak_n``, ``log_leak_p``
     - raw figures, the log leakages as means over the replicas
   * - ``freq_norm``, ``leak_n_norm``, ``leak_p_norm``, ``leak_n_p1``, ``leak_p_p1``
     - the normalised figures of both tables above

The report that follows holds, for each wafer, a text map of each metric's die means (one digit a die, 0 the least and 9 the greatest, with the scale below the map) and, for the die-level plans, the across-wafer fit of each metric by the estimators of ``doc/wafer.rst``. For the frequency it also gives the fitted u and v coefficients over their first-order prediction, which is the Jacobian times the planted coefficients of the three shifts.

The CI study's plans run inside signoff's ``extract`` and ``extract_within`` benches only, which run the extraction on them too (``signoff/study.toml``), so that their decks are paid for once, under signoff's header. pytest runs a nine-site survey of its own case (``tests/cases/negative_dl.toml``).
