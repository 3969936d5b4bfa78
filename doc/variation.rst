Variation model
===============

Each of the three parameters dL, dVTHn and dVTHp is the sum of six components at a site. Five of them are shared by every device of the site and give the site's shift. The sixth is drawn for each device and acts on the thresholds only. The shift of a site and the offset of each device are then written into the deck as described in ``doc/injection.rst``.

Components
----------

.. list-table::
   :header-rows: 1
   :widths: 8 22 40 30

   * - symbol
     - component
     - value
     - study keys
   * - W
     - wafer offset
     - ``wafer_offset[w] + wafer_sigma * N``, one draw a wafer
     - ``wafer_offset`` (one value a wafer), ``wafer_sigma``
   * - A(u, v)
     - across-wafer quadratic
     - a_u u + a_v v + a_uu u² + a_uv u v + a_vv v² at the die's position (u, v), no constant term
     - ``across = {u, v, uu, uv, vv}``
   * - D
     - die-to-die
     - ``die_sigma * N``, one draw a die
     - ``die_sigma``
   * - S(s, t)
     - within-die quadratic
     - a_s s + a_t t + a_ss s² + a_st s t + a_tt t² at the tile's position (s, t), no constant term
     - ``within = {s, t, ss, st, tt}``
   * - P
     - pattern offset
     - the value of the site's layout pattern, P1 = 0 as the reference
     - ``pattern = {P1, P2, ...}``
   * - E
     - device-to-device, thresholds only
     - ``A_VT / sqrt(W L) * N``, one draw a device and sample
     - ``[mismatch]``, one A_VT a flavour and a ``scale`` that the study plants it at

N is a standard normal draw, and a_k is the coefficient that the study gives under key k. The keys of the first five rows are set for each parameter under ``[model.dl]``, ``[model.dvthn]`` and ``[model.dvthp]``. The site's shift is W + A + D + S + P. A device's threshold offset is the shift of its polarity (dVTHn or dVTHp) plus its own E. dL has no device term and reaches the deck as one ``sw_polycd`` value.

Since A and S have no constant term, the across-wafer and within-die components are zero at the centre of the wafer and of the die, and the level of the wafer is carried by W alone. The study file refuses a P1 other than 0 and a negative sigma.

The embedded studies set these components as follows. Their across-wafer terms, die sigmas and site counts were set with the odds study of ``doc/wafer.rst``.

.. list-table::
   :header-rows: 1

   * - study
     - wafers
     - W of dL (nm)
     - S
     - A_VT planted
   * - ``default``
     - 1
     - 0
     - zero
     - the kit's own (``scale = 1.0``)
   * - ``ci``
     - 2
     - 0 and +2
     - zero
     - half the kit's (``scale = 0.5``)
   * - ``within``
     - 1
     - 0
     - planted nonzero
     - half the kit's (``scale = 0.5``)

W of dVTHn and dVTHp is zero on every wafer, and ``wafer_sigma`` is zero throughout. S is kept as a term in every study, so that a study can plant it, as ``within`` does.

Positions
---------

The die index i of n dies along an axis is placed at 2 i / (n - 1) - 1, so u and v run from -1 to 1 across the die grid. The tile index within the die gives s and t the same way. An axis with a single die or tile is placed at 0.

Units and signs
---------------

.. list-table::
   :header-rows: 1

   * - quantity
     - study file
     - deck
   * - dL
     - nm
     - ``sw_polycd`` = dL/2, in metres
   * - dVTHn, dVTHp
     - mV
     - gate source, in volts
   * - A_VT
     - mV µm
     - not written
   * - W, L of a device
     - µm as drawn in the PDK cell
     - not written

Every component of a parameter is in that parameter's unit. A positive value makes a device slower, with a longer channel or a larger threshold magnitude.

Seeding
-------

Every random number is the first standard normal draw of a generator of its own. The generator is numpy's PCG64, seeded by ``SeedSequence([seed, k0, k1, k2, k3])``, where ``seed`` is the study seed and k0 to k3 are the first 16 bytes of the SHA-256 of the draw's full name, read as four little-endian 32-bit words (``variation.generator``). The full name joins its parts with "/":

.. list-table::
   :header-rows: 1

   * - draw
     - full name, for example
   * - W
     - ``wafer1/dl/W``
   * - D
     - ``wafer1/die07_07/dvthn/D``
   * - E
     - ``wafer1/die07_07/tile02_02/P1/sample0/xln0.x0/E``

The E name holds the site's path, the sample number and the device's path in the deck. A draw depends only on the seed and its name, and not on the order of the draws or on which other sites and devices are in the run. A site thus gets the same offsets whether it is run alone or within the whole study, and two decks that name the same device and sample share its draw.

Planted shifts of the CI study
------------------------------

Printed by ``python3 -m oblate_wafer sites ci`` (seed 7275, 17 x 17 dies, 6 x 6 tiles):

=======  ===================================  =========  ============  ============
site     path                                 dL (nm)    dVTHn (mV)    dVTHp (mV)
=======  ===================================  =========  ============  ============
fast     ``wafer1/die04_02/tile02_03/P1``     -2.9942    -13.9569      -29.9680
slow     ``wafer1/die15_10/tile03_02/P2``     6.9810     31.8760       68.7203
centre   ``wafer1/die08_08/tile02_02/P1``     0.4563     -0.1925       5.6859
=======  ===================================  =========  ============  ============

The fast and slow sites are the dies of wafer 1 with the least and the greatest sum of the three shifts, each taken over its site noise.

Pelgrom coefficients
--------------------

The default A_VT of each flavour is read off the PDK's mismatch cards at the 2 x 0.15 µm leakage device. ``models_global.spice`` gives the matching constant ``sw_mm_vth0_<model>`` in V µm. Each card applies it as ``sw_mm_vth0_<model>*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)`` with l and w in µm as drawn, and the header sets ``mismatch_factor`` to 1. The card's term therefore has a sigma of the constant over sqrt(W L), unless the card scales it further.

The ``nfet_01v8`` card places the term inside ``swx_vth`` and writes ``delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}``, so the mismatch is multiplied by the geometry factor, which is 1.8292 at w = 2, l = 0.15. The ``pfet_01v8`` and ``pfet_01v8_hvt`` cards add the term to ``delvto`` after their geometry factor, so it is not scaled.

==================  =========================  ==============  =================
flavour             ``sw_mm_vth0`` (V µm)      multiplier      A_VT (mV µm)
==================  =========================  ==============  =================
``nfet_01v8``       3.356e-03                  1.8292          6.139
``pfet_01v8``       5.856e-03                  1               5.856
``pfet_01v8_hvt``   5.500e-03                  1               5.500
==================  =========================  ==============  =================

``tests/test_avt.py::test_study_avt_matches_kit`` reads the constants and the cards from the files that the ``tt`` header loads, works out each multiplier from where the card places the term, and requires the ``[mismatch]`` table of every embedded study to match within 0.1%. The value planted is that table times ``mismatch.scale``.

Note that the ``nfet_01v8`` value holds at 2 x 0.15 µm only, because its card scales the mismatch with geometry while the model takes one A_VT a flavour. At the ring's 0.65 x 0.15 µm NMOS the card gives 10.052 mV µm against the study's 6.139 (``tests/test_avt.py::test_nfet_avt_depends_on_geometry``). The PMOS values do not depend on size.

In ``signoff run signoff/monitors.toml`` (2026-12-20), the mismatch bench recovered 1.080 of the planted NMOS sigma and 0.983 of the PMOS sigma from the leakage replicas at the CI study's centre site (60 samples of 8 replicas at half the kit's A_VT, monitor deck with ``gmin`` at 1e-15 S).
