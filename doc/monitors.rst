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
     - frequency over 5 periods after 3 settling periods, counted in rising crossings of half the supply
   * - NMOS replicas
     - 8 ``nfet_01v8`` of 2 x 0.15 µm, gate, source and body at 0, drain at the supply
     - drain current of each, at the operating point
   * - PMOS replicas
     - 8 ``pfet_01v8`` of 2 x 0.15 µm, gate, source and body at the supply, drain at 0
     - drain current of each, at the operating point

The transient runs 12 ns with a 2 ps step limit. Both limits are counts. A ring that has not completed its periods by then fails its measure, and the sample stops with the deck's path. The deck sets ``gmin`` to 1e-15 S because the default puts 1.8 pA across each replica's drain junction (finding F3 of ``doc/design_review.rst``).

The nominal deck of a corner has every offset at zero and no device draw. A sample's figures are normalised to it:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - ``freq_norm``
     - ring frequency over the nominal deck's
   * - ``leak_n_norm``, ``leak_p_norm``
     - mean over the replicas of ln(I), less the same mean of the nominal deck

Both normalisations use the nominal deck, so a wafer's own level stays in the figures. The mean of the reference pattern's sites is not subtracted (issue 4, case 1).

Replica count
-------------

Each replica draws its own threshold offset with a sigma of A_VT over sqrt(W L), which is 11.2 mV for the NMOS and 10.7 mV for the PMOS replica. The mean of n replicas carries that noise divided by sqrt(n) into the site's figure, and the pooled spread of the replicas within each sample is what recovers the device-to-device sigma. Eight replicas were chosen for the following reasons.

- The replicas are solved at the operating point only, so their cost is small next to the ring's transient.
- Eight bring the mean's threshold noise to 4.0 mV (NMOS) and 3.8 mV (PMOS) a site.
- At 60 samples they give 420 degrees of freedom to the pooled sigma, a standard error of 3.5% against the 25% band of the mismatch row. Four replicas would give 5.3%.

Whether 4 mV a site is small enough for the die-to-die recovery is for the estimator odds study to show, and that study is not built yet (``signoff/pending``).

Device-to-device sigma
----------------------

The mismatch bench runs 60 samples of the CI study's centre site, each with fresh device draws, and two noise-free decks whose replicas are shifted by -10 and +10 mV. The noise-free pair gives the slope of the mean log leakage per mV of threshold. The within-sample variance of ln(I) over the 8 replicas is pooled over the samples, and its root over the slope's magnitude is the recovered sigma (``extract.local_sigma``). The recovered A_VT is that sigma times sqrt(W L), and the bench prints it over the study's A_VT as ``sigma_ratio_n`` and ``sigma_ratio_p``.

Runner and cache
----------------

``spice.run`` writes a deck into the run folder of its worker (``build/run/``) with a ``.spiceinit`` that sets one thread and ``ngbehavior=hsa``, as signoff's own runs do, and runs ``ngspice -b``. A non-zero exit, an output line that reads as an error, or a figure that the deck did not print stops the run with the deck's path and the first error line. ``spice.run_all`` runs a list of decks on a ``concurrent.futures`` executor, which by default is a thread pool with one ngspice process a thread and ``OBLATE_WAFER_WORKERS`` threads.

The output of a deck that passed is kept in ``build/cache/``, keyed by the SHA-256 of the deck's text, the ngspice version and the content of every file that the deck loads, followed through nested includes. Only ngspice output is cached, so a change in the measurement or extraction code is always recomputed from it. Decks carry the model header and the cell's subcircuit as text rather than as paths, so a deck's key does not depend on the folder that signoff runs it in, and a fault's copy of the project reuses every cached run that the fault does not change.
