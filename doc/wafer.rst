Wafer, sampling plans and odds
==============================

A study plants its variation model on one or more virtual wafers, samples the monitors at the sites of a plan, and fits the model back. The planted values, the die counts and the sites a die are set together, before any monitor is run, by a Monte Carlo of the estimators (the odds study). A study with a recovery gate below 90% odds is refused for planting.

Wafer
-----

A wafer is a square grid of dies with a circular usable area centred on the grid. A die is kept when all four of its corners lie within the usable radius, given in die pitches. Every wafer of a study has the same grid, and each has its own wafer offset. Die and tile positions are scaled to [-1, 1] across the grid before any fit (``doc/variation.rst``).

.. list-table::
   :header-rows: 1

   * - study
     - dies
     - radius (pitches)
     - dies kept a wafer
     - wafers
     - tiles a die
   * - ``default``
     - 15 x 15
     - 7.5
     - 145
     - 1
     - 18 x 16
   * - ``ci``
     - 17 x 17
     - 8.5
     - 185
     - 2
     - 6 x 6
   * - ``within``
     - 17 x 17
     - 8.5
     - 185
     - 1
     - 6 x 6

Every tile holds one monitor set for each layout pattern (P1 and P2). A site is one (wafer, die, tile, pattern), and its name is its path with the slashes replaced (``wafer1_die08_08_tile02_02_P1``). A site's planted shifts depend only on the study seed and its path, so a site keeps its offsets whichever plan holds it and however many workers run it.

``oblate-wafer wafer [STUDY] [--plan NAME]`` prints the die map of each wafer with the sampled dies marked, and the site count of each plan.

Sampling plans
--------------

.. list-table::
   :header-rows: 1

   * - plan
     - dies
     - tiles
     - study keys
   * - ``checkerboard``
     - every die whose indices sum to an even number
     - ``tiles`` a die, rotating
     - ``wafers``, ``tiles``, ``patterns``
   * - ``edge``
     - ``dies`` dies chosen with weights of radius to the power ``power``
     - ``tiles`` a die, rotating
     - ``wafers``, ``dies``, ``tiles``, ``patterns``, ``power``
   * - ``exhaustive``
     - the dies that the study lists
     - every tile
     - ``wafers``, ``dies``, ``patterns``

Each plan samples the same dies on every wafer that it names, and every pattern that it names at each of its tiles. The edge-weighted plan orders the kept dies by radius, then by angle, and takes them by systematic sampling with probability proportional to the weight, so the choice is deterministic, independent of the order in which dies are listed, and spread round each ring. A weight so large that a die would be taken twice is refused. The die-level plans give the k-th die of the plan its tiles at positions (k m + j) s modulo N of the tile grid in row order, where m is the tiles a die, N the tile count and s the whole number nearest 0.382 N that is prime to N. The walk visits every tile before it repeats one.

A plan's site count must lie within ``study.samples`` (50 to 200 in the CI studies, which are Monte Carlo sets of CI). A plan is refused, with a message that names the plan, the fit and the rank, when a design matrix of its fits has a rank below its number of terms, or when a die-level plan sees fewer than six tile positions.

.. list-table::
   :header-rows: 1

   * - study
     - plan
     - sites
     - dies
     - sites a die
   * - ``ci``
     - checkerboard, wafer 1
     - 194
     - 97
     - 1 tile, P1 and P2
   * - ``ci``
     - edge, wafers 1 and 2, power 1
     - 200
     - 50 a wafer
     - 1 tile, P1 and P2
   * - ``within``
     - exhaustive, dies (4, 8), (8, 8), (12, 8), (8, 4), (8, 12)
     - 180
     - 5
     - 36 tiles, P1
   * - ``default``
     - checkerboard
     - 1,104
     - 69
     - 8 tiles, P1 and P2
   * - ``default``
     - edge, power 1
     - 960
     - 60
     - 8 tiles, P1 and P2
   * - ``default``
     - exhaustive, die (7, 7)
     - 288
     - 1
     - 288 tiles, P1

Estimators
----------

The estimators are numpy code in ``oblate_wafer/extract.py`` (``nested_fit``), and extraction reuses them. Each shift is fitted in two stages by least squares.

1. Sites: one level a die, one offset a pattern other than P1, and, where the plan fits it (the exhaustive plan), the within-die quadratic in (s, t). The residual mean square is the within-die variance.
2. Dies: the die levels of the first stage are fitted with one offset a wafer and the five across-wafer terms, with no constant. The residual mean square of this fit less the share that the within-die variance puts into a die level is the die-to-die variance.

The variances come from the method of moments. A negative die-to-die variance is reported as a sigma of zero. REML is not used, and no figure depends on it.

Monitor response
----------------

The odds study takes the monitors' Jacobian, by central differences of 1 nm and 5 mV on noise-free decks at the study's corner, and the covariance of the three monitor figures from the 60 mismatch samples of the mismatch bench at the study's centre site. ``oblate-wafer odds ci`` printed, at ``tt``:

.. list-table::
   :header-rows: 1

   * - figure
     - per nm of dL
     - per mV of dVTHn
     - per mV of dVTHp
     - site noise (sigma)
   * - normalised frequency
     - -0.0031037
     - -0.00060315
     - -0.00076642
     - 0.00176
   * - log NMOS leakage
     - -0.075116
     - -0.024508
     - 0
     - 0.04596
   * - log PMOS leakage
     - -0.20205
     - 0
     - -0.019237
     - 0.03656

Through the inverse of the Jacobian, the site noise is 0.37 nm of dL, 1.9 mV of dVTHn and 3.1 mV of dVTHp. The ring's own mismatch gives the largest share of the dL noise.

Odds study
----------

For each seed, the odds study draws every die's die-to-die shift and every site's figure noise, makes the linearised figures through the Jacobian, inverts them through it, and fits them with the estimators above on the plan's exact site list. A gate passes where the recovered value lies within its band of the planted one.

.. list-table::
   :header-rows: 1

   * - gate
     - band
     - plans
   * - every planted nonzero across-wafer coefficient of each shift
     - 10%
     - checkerboard, edge
   * - every planted nonzero wafer offset (where ``wafer_sigma`` is zero)
     - 10%
     - checkerboard, edge
   * - die-to-die sigma of each shift
     - 25%
     - checkerboard, edge
   * - every planted nonzero within-die coefficient
     - 10%
     - exhaustive

The study counts the seeds in which each gate passes, and the seeds in which every gate of a plan passes at once (the joint odds), over ``odds.seeds`` seeds (1,000 in every embedded study and never fewer). ``tests/test_odds.py`` compares the spread of dL's u coefficient and dVTHp's uv coefficient over 1,000 seeds with the least-squares standard error of the same fit, computed from the design matrix, the die sigma and the site noise (``odds.closed_form_se``). On the test's four cases (two Jacobians, each coefficient), spread over standard error came to 1.010 to 1.028 when the cases were run with the planted values above on 2026-12-20, and the test requires 0.9 to 1.1, so a factor of 2 fails.

A study is accepted on each gate's odds alone. The joint odds are printed and not gated, because the signoff rows hold every gate of a plan at once and the CI study's plans reach only 0.520 and 0.508 (a listed miss, ``oblate-wafer:joint-odds``). The within study samples five dies, where three gave joint odds of 0.715 (``doc/extraction.rst``).

With the kit's own A_VT, the site noise is twice the CI study's (0.0035 of the normalised frequency). ``oblate-wafer odds tests/cases/ci_kit_avt.toml``, which is the CI study at the kit's own A_VT, gave odds of 0.51 to 0.55 on the die sigmas and down to 0.79 on the coefficients, and refused the study. In the linearised odds study the odds depend only on the planted values over the site noise, so they come back only with every planted value doubled. That would spread the sites' dL over about -4 to +17 nm before the die-to-die draw, where the ring's frequency slope has fallen to about half at the fast end and the slow end passes the kit's own ``ss`` shift of 11 nm. The CI studies therefore plant half the kit's A_VT (``mismatch.scale = 0.5``). The default study keeps the kit's own and reaches the odds with eight tiles a die (1,104 and 960 samples). Its monitor study is meant for a run outside CI and has not been run.

The tables below are the output of ``oblate-wafer odds ci``, ``oblate-wafer odds within`` and ``oblate-wafer odds default`` (seed 7275, 1,000 seeds, ``tt``, 2026-12-20). In signoff, the same figures are judged by the rows ``least_odds_*`` of ``signoff/study.toml`` on the decks of signoff's own header.

CI study, ``oblate-wafer odds ci``::

   monitor response of study ci at tt: central differences of 1 nm and 5 mV, noise from 60 mismatch samples of site centre
                     dl (1/nm)  dvthn (1/mV)  dvthp (1/mV)  noise sigma
   freq_norm         -0.0031037   -0.00060315   -0.00076642      0.00176
   leak_n_norm        -0.075116     -0.024508             0      0.04596
   leak_p_norm         -0.20205             0     -0.019237      0.03656

   odds over 1000 seeds, plan checkerboard:
   plan         gate                 planted   band    odds
   checkerboard dl.u                     3.6   0.10   1.000
   checkerboard dl.v                     1.6   0.10   0.942
   checkerboard dl.uu                      4   0.10   0.971
   checkerboard dl.uv                     -5   0.10   0.987
   checkerboard dl.vv                      4   0.10   0.964
   checkerboard dl.die_sigma            0.31   0.25   0.938
   checkerboard dvthn.u                   18   0.10   1.000
   checkerboard dvthn.v                    8   0.10   0.929
   checkerboard dvthn.uu                  20   0.10   0.952
   checkerboard dvthn.uv                 -25   0.10   0.980
   checkerboard dvthn.vv                  20   0.10   0.954
   checkerboard dvthn.die_sigma         1.65   0.25   0.931
   checkerboard dvthp.u                   32   0.10   1.000
   checkerboard dvthp.v                   14   0.10   0.960
   checkerboard dvthp.uu                  36   0.10   0.982
   checkerboard dvthp.uv                  45   0.10   0.985
   checkerboard dvthp.vv                 -36   0.10   0.973
   checkerboard dvthp.die_sigma         2.62   0.25   0.915
   joint odds, every gate of the plan at once: 0.520

   odds over 1000 seeds, plan edge:
   plan         gate                 planted   band    odds
   edge         dl.u                     3.6   0.10   1.000
   edge         dl.v                     1.6   0.10   0.947
   edge         dl.uu                      4   0.10   0.963
   edge         dl.uv                     -5   0.10   0.979
   edge         dl.vv                      4   0.10   0.951
   edge         dl.W2                      2   0.10   0.918
   edge         dl.die_sigma            0.31   0.25   0.937
   edge         dvthn.u                   18   0.10   1.000
   edge         dvthn.v                    8   0.10   0.943
   edge         dvthn.uu                  20   0.10   0.944
   edge         dvthn.uv                 -25   0.10   0.971
   edge         dvthn.vv                  20   0.10   0.939
   edge         dvthn.die_sigma         1.65   0.25   0.936
   edge         dvthp.u                   32   0.10   1.000
   edge         dvthp.v                   14   0.10   0.971
   edge         dvthp.uu                  36   0.10   0.974
   edge         dvthp.uv                  45   0.10   0.980
   edge         dvthp.vv                 -36   0.10   0.975
   edge         dvthp.die_sigma         2.62   0.25   0.944
   joint odds, every gate of the plan at once: 0.508

   study ci is accepted for planting: every gate's odds are at least 0.90

Within-die case, ``oblate-wafer odds within``::

   monitor response of study within at tt: central differences of 1 nm and 5 mV, noise from 60 mismatch samples of site centre
                     dl (1/nm)  dvthn (1/mV)  dvthp (1/mV)  noise sigma
   freq_norm         -0.0031037   -0.00060315   -0.00076642     0.001758
   leak_n_norm        -0.075116     -0.024508             0      0.04592
   leak_p_norm         -0.20205             0     -0.019237       0.0358

   odds over 1000 seeds, plan exhaustive:
   plan         gate                 planted   band    odds
   exhaustive   dl.s                     1.5   0.10   0.999
   exhaustive   dl.t                     1.2   0.10   0.997
   exhaustive   dl.ss                      2   0.10   0.993
   exhaustive   dl.st                   -1.5   0.10   0.987
   exhaustive   dl.tt                      2   0.10   0.998
   exhaustive   dvthn.s                    8   0.10   1.000
   exhaustive   dvthn.t                    6   0.10   0.995
   exhaustive   dvthn.ss                  10   0.10   0.998
   exhaustive   dvthn.st                  -8   0.10   0.991
   exhaustive   dvthn.tt                  10   0.10   0.997
   exhaustive   dvthp.s                   12   0.10   0.999
   exhaustive   dvthp.t                   10   0.10   0.998
   exhaustive   dvthp.ss                  16   0.10   0.994
   exhaustive   dvthp.st                  12   0.10   0.985
   exhaustive   dvthp.tt                 -16   0.10   0.996
   joint odds, every gate of the plan at once: 0.943

   study within is accepted for planting: every gate's odds are at least 0.90

Default study, ``oblate-wafer odds default``::

   monitor response of study default at tt: central differences of 1 nm and 5 mV, noise from 60 mismatch samples of site centre
                     dl (1/nm)  dvthn (1/mV)  dvthp (1/mV)  noise sigma
   freq_norm         -0.0031037   -0.00060315   -0.00076642     0.003693
   leak_n_norm        -0.075116     -0.024508             0       0.0907
   leak_p_norm         -0.20205             0     -0.019237      0.07519

   odds over 1000 seeds, plan checkerboard:
   plan         gate                 planted   band    odds
   checkerboard dl.u                     3.6   0.10   1.000
   checkerboard dl.v                     1.6   0.10   0.920
   checkerboard dl.uu                      4   0.10   0.948
   checkerboard dl.uv                     -5   0.10   0.961
   checkerboard dl.vv                      4   0.10   0.951
   checkerboard dl.die_sigma            0.31   0.25   0.962
   checkerboard dvthn.u                   18   0.10   1.000
   checkerboard dvthn.v                    8   0.10   0.908
   checkerboard dvthn.uu                  20   0.10   0.938
   checkerboard dvthn.uv                 -25   0.10   0.959
   checkerboard dvthn.vv                  20   0.10   0.926
   checkerboard dvthn.die_sigma         1.65   0.25   0.974
   checkerboard dvthp.u                   32   0.10   1.000
   checkerboard dvthp.v                   14   0.10   0.919
   checkerboard dvthp.uu                  36   0.10   0.956
   checkerboard dvthp.uv                  45   0.10   0.967
   checkerboard dvthp.vv                 -36   0.10   0.952
   checkerboard dvthp.die_sigma         2.62   0.25   0.965
   joint odds, every gate of the plan at once: 0.446

   odds over 1000 seeds, plan edge:
   plan         gate                 planted   band    odds
   edge         dl.u                     3.6   0.10   1.000
   edge         dl.v                     1.6   0.10   0.943
   edge         dl.uu                      4   0.10   0.923
   edge         dl.uv                     -5   0.10   0.990
   edge         dl.vv                      4   0.10   0.925
   edge         dl.die_sigma            0.31   0.25   0.934
   edge         dvthn.u                   18   0.10   0.999
   edge         dvthn.v                    8   0.10   0.937
   edge         dvthn.uu                  20   0.10   0.900
   edge         dvthn.uv                 -25   0.10   0.979
   edge         dvthn.vv                  20   0.10   0.915
   edge         dvthn.die_sigma         1.65   0.25   0.955
   edge         dvthp.u                   32   0.10   1.000
   edge         dvthp.v                   14   0.10   0.924
   edge         dvthp.uu                  36   0.10   0.928
   edge         dvthp.uv                  45   0.10   0.996
   edge         dvthp.vv                 -36   0.10   0.951
   edge         dvthp.die_sigma         2.62   0.25   0.926
   joint odds, every gate of the plan at once: 0.409

   odds over 1000 seeds, plan exhaustive:
   no planted value to recover

   study default is accepted for planting: every gate's odds are at least 0.90

Planted values
--------------

The across-wafer terms are nonzero in every term, with the squares positive so that the edge of the wafer is slow, and with the threshold terms in the same sense as dL so that their effects on the frequency add. The v terms are about half the u terms, so that die axes transposed anywhere between plan, deck and fit move the frequency row of the checkerboard plan out of its band (the planted fault ``transposed_axes``). Before the die-to-die draw, the planted shifts of the CI study's sites span -2.1 to +8.4 nm of dL, -10.6 to +43.1 mV of dVTHn and -43.2 to +70.5 mV of dVTHp, so every site lies on the slow side of the ring's frequency peak. The pattern offsets of P2 are +0.5 nm, +4 mV and -3 mV.

.. list-table::
   :header-rows: 1

   * - shift
     - u
     - v
     - uu
     - uv
     - vv
     - die sigma
   * - dL (nm)
     - 3.6
     - 1.6
     - 4.0
     - -5.0
     - 4.0
     - 0.31
   * - dVTHn (mV)
     - 18
     - 8
     - 20
     - -25
     - 20
     - 1.65
   * - dVTHp (mV)
     - 32
     - 14
     - 36
     - 45
     - -36
     - 2.62

The ``within`` study adds the within-die quadratic (s, t, ss, st, tt) of 1.5, 1.2, 2.0, -1.5 and 2.0 nm in dL, 8, 6, 10, -8 and 10 mV in dVTHn, and 12, 10, 16, 12 and -16 mV in dVTHp.
