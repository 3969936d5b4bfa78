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
     - ``wafer_offset + wafer_sigma * N``, one draw a wafer
     - ``wafer_offset``, ``wafer_sigma``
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
     - ``[mismatch]``, one A_VT a flavour

N is a standard normal draw, and a_k is the coefficient that the study gives under key k. The keys of the first five rows are set for each parameter under ``[model.dl]``, ``[model.dvthn]`` and ``[model.dvthp]``. The site's shift is W + A + D + S + P. A device's threshold offset is the shift of its polarity (dVTHn or dVTHp) plus its own E. dL has no device term and reaches the deck as one ``sw_polycd`` value.

Since A and S have no constant term, the across-wafer and within-die components are zero at the centre of the wafer and of the die, and the level of the wafer is carried by W alone. The study file refuses a P1 other than 0 and a negative sigma.

In the embedded studies (``ci`` and ``default``) W is zero (offset and sigma 0), and S is zero because every ``within`` coefficient is 0. S is kept as a term so that a study can plant it.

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

Measured with ``python3 -m oblate_wafer sites ci`` (seed 7275, 15 x 15 dies, 6 x 6 tiles):

=======  ===================================  =========  ============  ============
site     path                                 dL (nm)    dVTHn (mV)    dVTHp (mV)
=======  ===================================  =========  ============  ============
fast     ``wafer1/die02_03/tile02_03/P1``     -1.1918    -6.9197       -8.8038
slow     ``wafer1/die12_11/tile03_02/P2``     3.0290     16.7282       12.1831
centre   ``wafer1/die07_07/tile02_02/P1``     -0.2595    -1.3773       -0.6755
=======  ===================================  =========  ============  ============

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

``tests/test_avt.py::test_study_avt_matches_kit`` reads the constants and the cards from the files that the ``tt`` header loads, works out each multiplier from where the card places the term, and requires the ``[mismatch]`` table of ``ci.toml`` and of ``default.toml`` to match within 0.1%.

Note that the ``nfet_01v8`` value holds at 2 x 0.15 µm only, because its card scales the mismatch with geometry while the model takes one A_VT a flavour. At the ring's 0.65 x 0.15 µm NMOS the card gives 10.052 mV µm against the study's 6.139 (``tests/test_avt.py::test_nfet_avt_depends_on_geometry``). The PMOS values do not depend on size.

``python3 -m oblate_wafer bench mismatch`` recovered 1.033 of the planted NMOS sigma and 1.030 of the PMOS sigma from the leakage replicas at the CI study's centre site (60 samples of 8 replicas, monitor deck with ``gmin`` at 1e-15 S).
