Extraction
==========

The extraction turns the monitor figures of every site of a plan into the site's ΔL, ΔVTHn and ΔVTHp, and fits the wafer model back to those shifts. A forward response surface gives each monitor figure as a polynomial of the three shifts. It is fitted once a study and corner on noise-free monitor decks. The inverse map solves the surface for the three shifts of each site. The shifts of a plan's sites are then fitted with the estimators of the odds study (``doc/wafer.rst``), and the variance components are taken by the method of moments and by REML side by side.

Only ngspice results are cached. The surface, the solves and every fit are recomputed from the cached runs at each call, so a fault planted in this code reaches the figures (R7 of ``doc/design_review.rst``).

Forward surface
---------------

The surface's figures are those of the monitor deck against the nominal deck of the same corner (``doc/monitors.rst``): the normalised ring frequency and the log NMOS and PMOS leakage less the nominal deck's. Each figure is a polynomial in shifts scaled to [-1, 1] over its piece of the span.

.. list-table::
   :header-rows: 1

   * - figure
     - shifts of the polynomial
     - total degree
     - terms
   * - ``freq_norm``
     - ΔL, ΔVTHn, ΔVTHp
     - 3
     - 20
   * - ``leak_n_norm``
     - ΔL, ΔVTHn
     - 4
     - 15
   * - ``leak_p_norm``
     - ΔL, ΔVTHp
     - 4
     - 15

The leakage of a polarity does not move with the other polarity's threshold (the Jacobian that ``oblate-wafer odds ci`` prints holds exactly 0 there), so the leakage surfaces leave that shift out.

The span is split at ΔL = 0 into two pieces, each with its own polynomials, because the ring's frequency has a kink there. The pieces are fitted together by least squares under the constraint that they agree everywhere on the face ΔL = 0 (one equation for each term of the other shifts), so the surface is continuous across the knot and only its slope in ΔL steps there. Pieces fitted apart disagreed on the face by their fit residuals, and a site at the knot then had no root in either piece near it (``doc/design_review.rst``, F11). At ΔVTHn = 1.06 mV and ΔVTHp = -7.53 mV, cubic fits on either side of a scan in steps of 0.125 nm gave a slope of -0.00314 a nm below ΔL = 0 and -0.00289 a nm above, and the same 8% step was seen at ΔVTHn = 30 mV and ΔVTHp = 40 mV. A quartic in ΔL alone over -3.5 to 3.5 nm misses the same scan by 1.3e-4 at ΔL = -0.25 nm, which is 0.15 mV of ΔVTHp through the inverse map. The leakage replicas (``nfet_01v8`` and ``pfet_01v8``) show no kink, and the ring's PMOS is ``pfet_01v8_hvt``. The cause inside the kit's model is not isolated.

The design of each piece is an orthogonal array of strength 2 on five levels of each shift, so that every pair of shifts sees a full 5 by 5 grid, with the 2 by 2 by 2 cube at a quarter and three quarters of the piece's box (``extract.surface_design``). The two pieces share their face at ΔL = 0, and a cube point that the array already holds is taken once, so the design has 58 decks. A fit whose design has a rank below its term count is refused with the figure, the piece and the rank.

.. list-table:: ``[surface]`` of a study
   :header-rows: 1

   * - key
     - meaning
     - CI studies
   * - ``dl``, ``dvthn``, ``dvthp``
     - span of each shift, nm and mV, all three or none; none derives the span from the sites
     - -3.5 to 10.5, -22 to 52, -56 to 84
   * - ``knot``
     - ΔL where the two pieces meet, nm
     - 0
   * - ``margin``
     - distance of the derived span's edge from every site's first estimate, and the least distance of every planted site shift from the span's edge that the ``<plan>_sites_near_edge`` figure counts
     - 0.9 nm, 5 mV, 8 mV
   * - ``roundtrip``
     - number of round-trip decks, at least 10
     - 12

A study that writes no span gets one derived from its own monitor study (``recovery.surface_span``). Each site's figures against the nominal deck's are taken through the inverse of the monitors' Jacobian at the origin (``recovery.linear_shifts``), and the span runs from the least to the greatest of these first estimates, widened by the margin, made to hold the knot by the margin, and rounded outward to 0.5 nm and 2 mV so that a few sites' noise does not move the design (``recovery.derived_span``). No planted value is read. The extraction bench derives it from every site of the study's plans, and ``oblate-wafer extract`` from the sites of the plan that it extracts. A span written in the study is used as it stands, and a site whose shifts lie outside it is refused by name when the inverse map places it.

The CI studies keep their written span, so the CI figures do not move with the derivation. Their planted site shifts run from -2.35 to 8.81 nm, -13.6 to 45.1 mV and -45.8 to 72.4 mV, so the margins are about 2.5 times each shift's site noise (0.37 nm, 1.9 mV, 3.1 mV). The extraction bench prints the count of sites whose planted shift lies closer to the span's edge than the margin as ``<plan>_sites_near_edge``, and signoff holds it to 0.

The CI study at seed 424242 in place of 7275 (``tests/cases/ci_seed424242.toml``, no written span) plants ``wafer1_die07_01_tile02_05_P2`` at a ΔVTHp of -48.89 mV, inside the CI span's -56 mV less its 8 mV margin. ``oblate-wafer extract tests/cases/ci_seed424242.toml --plan P`` (2026-12-20, outside CI) derived the spans below and placed every site. The derived span of the checkerboard plan reaches 90 mV of ΔVTHp, so its highest first estimate lay above 80 mV, over a highest planted 76.0 mV.

.. list-table::
   :header-rows: 1
   :widths: 20 40 12 28

   * - plan
     - derived span (nm, mV, mV)
     - sites placed
     - rows outside their bound
   * - checkerboard
     - -4 to 11, -18 to 48, -54 to 90
     - 194 of 194
     - none
   * - edge
     - -3 to 10.5, -22 to 40, -54 to 92
     - 200 of 200
     - ``dvthn.uu`` 1.180, ``dvthn.vv`` 1.152

The edge plan's two misses are the kind that the listed joint odds of 0.508 predict (``signoff/pending``, ``oblate-wafer:joint-odds``). Every other coefficient, die sigma and A_VT of both plans met its bound: the checkerboard plan's ratios ran from 0.906 (ΔVTHp die sigma) to 1.112 (ΔVTHn die sigma), and A_VT came to 0.981 and 0.982 of the planted values. A response that bends more than the monitors' can make the first estimates of the highest ΔVTHp sites read low by more than the margin: under the kinked response of ``tests/test_recovery.py`` the highest site reads 53.6 mV against its planted 76.0 mV, and 13 of the 394 sites of that seed are refused, a listed miss (``oblate-wafer:span-curvature``).

Surfaces that were tried and left
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from development runs on 2026-12-20 on this machine, whose scripts are not kept in the project. Each surface was fitted over -4 to 11 nm, -25 to 55 mV and -60 to 85 mV, or the span above where noted, and was tested by solving noise-free decks at the planted shifts of 64 sites of the CI studies.

.. list-table::
   :header-rows: 1

   * - surface
     - decks
     - worst ΔL error, nm
     - worst ΔVTHn error, mV
     - worst ΔVTHp error, mV
   * - quadratic on the face-centred composite design
     - 15
     - 0.420
     - 1.07
     - 0.75
   * - quadratic on a 5 by 5 by 5 grid
     - 125
     - 0.262
     - 0.67
     - 0.45
   * - quartic on a 5 by 5 by 5 grid
     - 125
     - 0.089
     - 0.28
     - 0.84
   * - two pieces, cubic in all three figures, 5 by 5 by 5 and 7 by 5 by 5 grids (span above)
     - 300
     - 0.077
     - 0.22
     - 0.17
   * - two pieces, the degrees of the table above, the design above (span above)
     - 58
     - 0.016
     - 0.046
     - 0.108

The limit is a tenth of the planted die-to-die sigma (0.031 nm, 0.165 mV and 0.262 mV), so no single polynomial over the span meets it, and the leakage needs its fourth degree.

Inverse map
-----------

Each site's shifts are found by Gauss-Newton from the origin, damped by halving the step until the squared residual falls (``extract.invert``). A solve that has not converged within 30 iterations, whose step cannot lower the residual within 30 halvings, or that would leave the span, is an error. A site whose solve fails is refused by name and left out of the fits, and the extraction bench prints the count of refused sites of each plan as ``<plan>_sites_refused``, which signoff holds to 0. Convergence is a step below 1e-10 of each shift's half span.

The condition number of the Jacobian with each shift scaled to its half span is reported at every solve. It ran from 59.2 to 89.1 over every site of the three plans. In the map's own units (a nm and a mV), the Jacobian at the origin has a condition number of 342.

The round trip solves noise-free decks at the planted shifts of sites spread evenly over the study's plans in name order (``recovery.roundtrip_sites``). A site whose planted shifts repeat a design point of the surface is refused as a round-trip point.

.. list-table:: Round trip, 12 decks (``oblate-wafer extract ci --plan checkerboard`` and ``oblate-wafer extract within --plan exhaustive``, 2026-12-20)
   :header-rows: 1

   * - study
     - worst ΔL error
     - worst ΔVTHn error
     - worst ΔVTHp error
   * - ``ci``
     - 0.0155 nm (0.050 of 0.31 nm)
     - 0.0434 mV (0.026 of 1.65 mV)
     - 0.0951 mV (0.036 of 2.62 mV)
   * - ``within``
     - 0.0082 nm
     - 0.0246 mV
     - 0.0335 mV

``tests/test_recovery.py`` compares one solve with a hand calculation, the linear solve of the measured Jacobian for a shift of 0.2 nm, 1 mV and -1.5 mV, and the same figures with the leakage columns swapped do not solve to that shift. The damped solve converges from a start where the undamped one diverges (an arctangent model), and a solve given one iteration fewer than it needs is an error.

Wafer fit and variance components
---------------------------------

The shifts of the placed sites are fitted by the two-stage least squares of ``doc/wafer.rst``: one level a die, the pattern offset and, on the exhaustive plan, the within-die quadratic, then the die levels against one offset a wafer and the five across-wafer terms. The method of moments gives the within-die variance from the first stage's residual mean square and the die-to-die variance from the second stage's, less the share of the within-die variance in a die level.

REML is fitted beside it with statsmodels (``MixedLM``, a random intercept a die, the wafer offsets, across-wafer terms, pattern offset and within-die terms as fixed effects). Where REML converges, its die-to-die sigma is the one that the recovery rows take. A fit that warns of non-convergence falls back to the method of moments, and the bench prints ``<plan>_<shift>_die_sigma_by_reml`` as 1 or 0. REML converged on every shift of both plans of the CI study, and the two estimators agree within 1%.

The device-to-device threshold sigma is read from the spread of each site's eight leakage replicas. The variance of a site's log leakages is divided by the square of the surface's slope of that leakage in its own threshold at the site's shifts, the quotients are averaged over the placed sites, and the root times the root of the replica's area (2 by 0.15 µm) is A_VT.

Mismatch floor
~~~~~~~~~~~~~~

Threshold mismatch scatters a site's figures, and the inverse map carries that scatter into the shifts, so the extracted ΔL varies within a die even though none is planted. The floor is computed from the recovered A_VT. Each ring transistor of a polarity carries an equal share of the ring's sensitivity to that polarity's threshold, with its own Pelgrom sigma, and the replicas' mean log leakage carries the slope times the replica's sigma over the root of their count. ``pfet_01v8_hvt`` has no replica of its own, so its coefficient is the recovered ``pfet_01v8`` one scaled by the study's ratio of the two. The figures' covariance is taken through the inverse of the surface's Jacobian at each placed site, and the diagonal, averaged over the sites, is the floor.

The figure noise from the recovered A_VT was compared with the covariance of the 60 mismatch samples of the centre site. Their sigmas came to 0.962, 1.037 and 1.011 of the samples' (frequency, NMOS and PMOS leakage, checkerboard plan) and 0.943, 1.012 and 0.996 (edge plan). A sigma from 60 samples has a standard error of about 9%. The bench prints these as ``<plan>_noise_ratio_<figure>``. ``tests/test_recovery.py`` holds the figure noise to a hand calculation on the inverter's four devices.

The within-die variance left over the floor is reported and not compared, because no within-die ΔL is planted.

Recovered figures
-----------------

The rows of ``signoff/study.toml`` hold every gate of the odds study (``doc/wafer.rst``) recovered over planted. The figures below were printed by ``oblate-wafer extract ci --plan checkerboard``, ``oblate-wafer extract ci --plan edge`` and ``oblate-wafer extract within --plan exhaustive`` (seed 7275, ``tt``, 2026-12-20), and ``signoff run signoff/study.toml`` printed the same values under its own header.

.. list-table:: Across-wafer coefficients, wafer offset and die sigma, recovered over planted
   :header-rows: 1

   * - gate
     - planted
     - checkerboard
     - edge
   * - dl.u, v, uu, uv, vv
     - 3.6, 1.6, 4, -5, 4 nm
     - 0.989, 0.993, 0.945, 0.996, 1.028
     - 0.988, 1.055, 1.036, 1.032, 1.033
   * - dvthn.u, v, uu, uv, vv
     - 18, 8, 20, -25, 20 mV
     - 0.983, 0.950, 1.073, 1.062, 1.044
     - 1.003, 0.990, 0.993, 0.998, 1.070
   * - dvthp.u, v, uu, uv, vv
     - 32, 14, 36, 45, -36 mV
     - 1.025, 0.988, 1.069, 0.942, 1.053
     - 1.013, 0.964, 1.000, 0.998, 1.005
   * - dl.W2
     - 2 nm
     -
     - 1.011
   * - die sigma of dl, dvthn, dvthp (REML)
     - 0.31 nm, 1.65 mV, 2.62 mV
     - 1.153, 1.042, 1.171
     - 1.136, 1.231, 0.893
   * - A_VT of ``nfet_01v8``, ``pfet_01v8``
     - 3.070, 2.928 mV µm
     - 0.980, 0.994
     - 0.957, 0.980

.. list-table:: Within-die coefficients, exhaustive plan of the within study, recovered over planted
   :header-rows: 1

   * - shift
     - planted s, t, ss, st, tt
     - recovered over planted
   * - dl
     - 1.5, 1.2, 2, -1.5, 2 nm
     - 1.023, 0.980, 1.023, 1.077, 1.053
   * - dvthn
     - 8, 6, 10, -8, 10 mV
     - 1.013, 0.926, 1.039, 1.065, 1.057
   * - dvthp
     - 12, 10, 16, 12, -16 mV
     - 0.972, 1.040, 1.002, 1.061, 1.068

.. list-table:: Within-die variance and its mismatch floor (method of moments)
   :header-rows: 1

   * - plan
     - ΔL variance, nm²
     - floor
     - left
   * - checkerboard
     - 0.1426
     - 0.1611
     - -0.0185
   * - edge
     - 0.1658
     - 0.1682
     - -0.0024
   * - exhaustive (within study)
     - 0.1577
     - 0.1705
     - -0.0128

Joint odds
~~~~~~~~~~

The odds study gates each recovery figure on its own, but the rows hold every gate of a plan at once. ``oblate-wafer odds`` now prints the joint odds, the share of seeds in which every gate of the plan passes. For the CI study they are 0.520 (checkerboard) and 0.508 (edge), with every single gate at 0.915 or more. With three dies, the within study's exhaustive plan had joint odds of 0.715, and its first extraction missed one row (the tt coefficient of ΔVTHp at 1.1016, 2.2 standard deviations of that gate's ratio in the odds study). The plan now samples every tile of five dies (180 sites), and its joint odds are 0.943. The CI study's joint odds are a listed miss (``oblate-wafer:joint-odds``), because the die-sigma gates hold them near one half and the sample cap of 200 holds each plan at about 100 dies.

Planted faults
--------------

.. list-table::
   :header-rows: 1

   * - fault
     - what it does
     - row that fails, and the figure (``signoff run signoff/study.toml``, 2026-12-20)
   * - ``leakage_swap``
     - hands the inverse map each leakage in the other's place
     - ``checkerboard_dvthn_u`` at 2.83; 45 of 194 sites are also refused
   * - ``dropped_terms``
     - fits the extracted shifts with the wafer offsets, u and v only, and reports the dropped terms as zero
     - ``checkerboard_dl_uu`` at 0

Command
-------

``oblate-wafer extract [STUDY] --plan NAME`` runs the odds acceptance, the surface and its round trip, the monitor study of the plan, and the extraction. It prints the command, the seed and the corner, the round trip, every gate planted and recovered with its ratio, every coefficient of the fits, both estimators' variance components, the A_VT, the mismatch floor, and the site noise from the recovered A_VT over the mismatch samples'. It exits 1 when a site could not be placed. ``oblate-wafer bench extract --study STUDY`` prints the same figures as ``name = value`` lines for signoff.
