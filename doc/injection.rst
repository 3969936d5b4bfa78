Offset injection
================

Every sample is one ngspice deck. The deck holds the PDK's model header for the corner, one ``sw_polycd`` line after it, and the standard cells rewritten so that every transistor's gate is driven through a DC source. A length offset reaches every device of the deck through the PDK's own poly-CD parameter, and a threshold offset reaches each device through its own gate source. No file of the PDK is edited.

Offsets
-------

.. list-table::
   :header-rows: 1
   :widths: 10 50 15 25

   * - offset
     - mechanism
     - unit in the deck
     - scope
   * - dL
     - ``.param sw_polycd`` written after the model library, dLeff = 2 ``sw_polycd``
     - metres, as dL/2
     - every device of the three flavours in the deck, one value a deck
   * - dVTHn
     - DC source in series with the gate, the NMOS gate sees V(g) - dVTHn
     - volts
     - one NMOS device
   * - dVTHp
     - DC source in series with the gate, the PMOS gate sees V(g) + dVTHp
     - volts
     - one PMOS device

A positive offset makes a device slower, with a longer channel or a larger threshold magnitude. The study file gives dL in nm and the thresholds in mV (``doc/variation.rst``).

The length goes through ``sw_polycd`` because every BSIM4 bin of the three flavours takes its ``lint`` from it (``1.1932E-8-sw_polycd`` for ``nfet_01v8``, ``-1.3994E-8-sw_polycd`` for ``pfet_01v8``, ``-1.176E-8-sw_polycd`` for ``pfet_01v8_hvt`` in ``models_fet.spice``), which is how the PDK's own process corners move the length. The threshold goes through a gate source rather than the PDK's ``sw_vth0_<model>_mc`` knob because every card multiplies that knob by its own geometry factor (1.8292 for ``nfet_01v8`` at 2 x 0.15 µm), while a source shifts the gate of any device by its value and can be read back as a node voltage.

Length offset
-------------

The override line repeats the corner's own expression, adds dL/2 and keeps the PDK's statistical tail. For dL = 3 nm at ``ss`` it reads::

   .param sw_polycd = {0.0+corner_factor*5.5e-09 + 1.500000000e-09} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)

``parameters_fet_ss.spice`` sets ``sw_polycd`` to 5.5 nm times ``corner_factor``, ``parameters_fet_ff.spice`` to -5.5 nm and ``parameters_fet_tt.spice`` to 0. Every knob is thus the corner's value plus the offset, and a deck at dL = 0 reproduces the corner. ``inject.polycd_line`` writes the line and reads the expression and the tail from the ``parameters_fet_<corner>.spice`` file that the header loads. The header sets ``MC_PR_SWITCH`` to 0, so the tail adds nothing, but it must be present because ngspice ignores a later ``sw_polycd`` line that has no AGAUSS term (hazard 3). The line is placed after the library because the same line placed before it is ignored as well.

``tests/test_benches.py::test_ss_keeps_kit_shift`` covers the corner rule. At ``ss`` the Leff of every flavour sits 11 nm above its ``tt`` value, and a deck at dL = 3 nm moves it by 3 nm more.

Threshold offsets
-----------------

``inject.rewrite`` turns a PDK cell into ``ow_<cell>``. Every transistor line gets an inner gate node ``ow_g_<device>`` and a source ``Vdvt_<device>`` from that node to the cell's gate net, with the value ``{-dvt_<device>}`` for an NMOS and ``{dvt_<device>}`` for a PMOS. The subcircuit declares ``dvt_<device>=0`` for every transistor, and the instance line gives each one its offset in volts. A transistor of a model that is not in the flavour table, or a bare M line, stops the rewrite with ``InjectError``.

Flavours
--------

.. list-table::
   :header-rows: 1
   :widths: 32 10 22 36

   * - model
     - polarity
     - length knob
     - status
   * - ``sky130_fd_pr__nfet_01v8``
     - n
     - ``sw_polycd``
     - built
   * - ``sky130_fd_pr__pfet_01v8``
     - p
     - ``sw_polycd``
     - built
   * - ``sky130_fd_pr__pfet_01v8_hvt``
     - p
     - ``sw_polycd``
     - built
   * - ``sky130_fd_pr__special_nfet_01v8``
     - n
     - run-time copy of its card, ``lint`` less dL/2 (hazard 4)
     - built
   * - ``sky130_fd_pr__special_nfet_latch``
     - n
     - ``lint_diff``, the corner's value less dL/2 (hazard 5)
     - built
   * - ``sky130_fd_pr__special_pfet_latch``
     - p
     - ``lint_diff``, the corner's value less dL/2 (hazard 5)
     - built

The ring of ``sky130_fd_sc_hd__inv_2`` uses ``nfet_01v8`` (0.65 x 0.15 µm) and ``pfet_01v8_hvt`` (1 x 0.15 µm). The leakage replicas are a ``nfet_01v8`` and a ``pfet_01v8`` of 2 x 0.15 µm. The macro's netlist holds five flavours (every one but ``pfet_01v8_hvt``), all of them on the read-path slice (``doc/slice.rst``).

The ``special_nfet_01v8`` copy (``inject.card_copy``) is taken at run time from the card file that the corner's header loads, renamed ``ow_special_nfet_01v8`` with its model cards, and given ``lint = {<corner lint> - dL/2}`` in every bin. It is written into the deck, which lives under ``build/``, and nothing of it is committed. The latch knob (``inject.lint_diff_lines``) writes ``.param <model>__lint_diff = {<corner value> - dL/2}`` after the header, with the corner's value read from the files that the header loads (``kit.corner_parameter``).

The slice decks use the global-scope library of hazard 6 (``oblate_wafer/globalmodels.py``), which writes the same knobs and the same shortened ``special_nfet_01v8`` card. Its test (``tests/test_globalmodels.py``) compares, for every flavour and every width and length of the macro's netlist, the drain current of the kit's own subcircuit with that of the global card at an on and an off bias at ``tt``, ``ss`` and ``ff``, and moves every flavour by ±3 nm through the knobs. The worst disagreement seen was 3.5e-6 of the off current of one ``nfet_01v8`` width at ``ss`` (6.9e-18 A). The library refuses a header that sets ``MC_MM_SWITCH``, because its cards are shared by every device of a geometry and cannot carry the kit's own per-device mismatch draw.

The local threshold sigma of a device takes its whole area, W L m (``variation.pelgrom_sigma``), because the read path holds instances with m up to 39.

Readback
--------

Every deck prints a readback. It holds the Leff of one probe device of each BSIM4 flavour in the deck (``@m.<instance>.<device>.m<model>[leff]``, or ``@m<device>[leff]`` on the global-scope library), the ``lint`` of one device of each latch flavour, and the voltage across one gate source of each polarity. The latch cards are BSIM3 and report no ``leff``, so the deck prints ``echo ow_showmod <figure> lint`` and then ``showmod <device> : lint``, and ``spice.parse`` takes the first ``lint`` line after the marker. A change of ``lint`` moves Leff by -2 times that change (``inject.leff_shift``). The runner compares the sample's Leff with that of the nominal deck of the same corner, in which every offset is zero, and expects the difference to be dL. It expects the NMOS gate source to hold -dVTHn and the PMOS source +dVTHp. A figure that misses by more than 1% of the intended offset plus 0.01 nm (or 0.01 mV) raises ``ReadbackError``, and the sample is refused.

Note that only one device of each flavour and of each polarity is probed. Because the nominal deck carries the same corner expression, the readback checks the offset and not the corner value.

The readback bench runs one ``inv_2`` and both leakage replicas at dL = 3 nm and 20 mV on every threshold, and prints each figure over its intended value.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``leff_ratio_nfet_01v8``
     - 1
     - 1
     - 1
   * - ``leff_ratio_pfet_01v8``
     - 1
     - 1
     - 1
   * - ``leff_ratio_pfet_01v8_hvt``
     - 1
     - 1
     - 1
   * - ``vg_ratio_n``
     - 1
     - 1
     - 1
   * - ``vg_ratio_p``
     - 1
     - 1
     - 1

The bench prints nine significant digits. The ``tt`` column was measured with ``python3 -m oblate_wafer bench readback`` (the CI study's corner). The ``ss`` and ``ff`` columns were measured with the same command and the corner passed through the signoff variables, with ``SIGNOFF_HEADER`` a file holding ``kit.header("sky130A", corner, 25, 1.8)``, ``SIGNOFF_NETLIST=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``, ``SIGNOFF_CORNER`` the corner, ``SIGNOFF_VDD=1.8`` and ``SIGNOFF_TEMP=25``.

Gate source against the PDK's threshold knob
--------------------------------------------

The vthref bench shifts a 2 x 0.15 µm device by 20 mV twice, once through the gate source and once through the PDK's ``sw_vth0_<model>_mc`` knob. The knob is set inside a wrapper subcircuit and divided by the card's geometry factor. The drain is at 1.8 V, and the gate at 0 (off) or at half the supply (0.9 V). The bench prints the drain-current change through the source over the change through the knob. Measured with ``python3 -m oblate_wafer bench vthref`` at ``tt`` and 25 C:

========  ==========  ============
polarity  gate off    gate at 0.9 V
========  ==========  ============
n         0.9968      0.9824
p         1.0562      1.2020
========  ==========  ============

The PMOS gap at half the supply is a real difference between a gate-series source and a ``vth0`` shift. Both give the same Vgsteff (within 0.5 mV), but BSIM4 with ``mobmod = 0``, which both cards use, computes mobility degradation from the field term (Vgsteff + 2 Vth)/toxe, in which the overdrive and the threshold enter separately. The source lowers Vgsteff by about 20 mV and leaves Vth alone, so the field term falls by about 20 mV. The knob lowers Vgsteff and raises Vth by about 20 mV each, so the field term rises by about 20 mV. In the PMOS bin at this size the binned ``ua`` is negative and outweighs ``ub`` at this field, so mobility rises with the field term. The device shifted by the knob therefore keeps more current than the one shifted by the source, and its current change is the smaller. In the NMOS bin mobility falls with the field term, and the ratio is slightly below 1.

``tests/test_hazards.py::test_knob_gap_is_mobility`` measures this at half the supply. It reads Vgsteff, Vth, Leff and Weff of both devices and the binned mobility parameters of their card, and compares the current of the knob device over that of the source device with the mobility term alone:

========  ========  ====================
polarity  measured  mobility term alone
========  ========  ====================
n         0.9972    0.9963
p         1.0192    1.0213
========  ========  ====================

The mobility term accounts for the direction and for 75% (NMOS) to 90% (PMOS) of the size. A drain current in velocity saturation follows mobility less than in proportion.

The mismatch bench calibrates its slope with the same gate sources, so the extraction and the injection use the same definition of a threshold offset.

NMOS off-state leakage
----------------------

At Vg = 0, Vd = 1.8 V, 25 C and ``tt``, a 2 x 0.15 µm ``nfet_01v8`` carries 2.691 pA. Of this, 1.810 pA does not move with the gate. The drain current at Vg = -0.4 V is 1.810 pA and stays within 1.2% of that for every gate voltage below -0.15 V, and the same current leaves through the body terminal. It is the gmin conductance that ngspice places across the device's junctions (1e-12 S by default, 1.8 pA at 1.8 V). With ``.option gmin=1e-15`` the floor falls to 0.012 pA and the drain current at Vg = 0 to 0.8925 pA.

Because 67% of the current is floor, the log leakage moves only 0.00815 per mV of threshold at Vg = 0 (centred over ±10 mV). With gmin at 1e-15 S it moves 0.0245 per mV. These figures are from ``tests/test_hazards.py::test_nmos_off_state_floor``.

The monitor deck therefore sets ``.option gmin=1e-15``. Before that line was added, ``python3 -m oblate_wafer bench mismatch`` measured 0.00844 per mV on the NMOS replicas at the CI study's centre site and recovered 1.069 of the planted NMOS sigma. With it, the same command measured 0.0245 per mV on the NMOS replicas and 0.0191 per mV on the PMOS replicas, and recovered 1.033 and 1.030 of the planted sigmas. Both runs used the CI study as it then stood (15 by 15 dies, the kit's own A_VT, a 12 ns ring transient).

ngspice hazards
---------------

Five behaviours of ngspice 45 with this PDK were reported on this machine. Each one is measured by a test in ``tests/test_hazards.py`` that runs ``ngspice -b`` on a small deck with the ``tt`` header, in a folder whose ``.spiceinit`` holds ``set num_threads=1``, ``set ng_nomodcheck`` and ``set ngbehavior=hsa``. All five reproduced as reported.

.. list-table::
   :header-rows: 1
   :widths: 4 28 46 22

   * - no.
     - case
     - measured
     - test
   * - 1
     - ``nfet_01v8`` drawn at l = 0.146 µm, under its shortest bin of 0.15 µm
     - ngspice prints ``could not find a valid modelname`` and exits with a non-zero code. At l = 0.15 µm the device runs with Leff = 126.136 nm.
     - ``test_short_length_has_no_bin``
   * - 2
     - ``sw_polycd=2e-9`` on the X line of a ``nfet_01v8``, whose subcircuit does not declare it
     - Leff is 126.136 nm with and without it, and no warning or error line is printed.
     - ``test_undeclared_instance_parameter_is_ignored``
   * - 3
     - ``sw_polycd`` set again by a later ``.param``
     - After the library, ``.param sw_polycd=1.5e-9`` and ``.param sw_polycd = {1.5e-9}`` leave Leff at 126.136 nm. ``.param sw_polycd = {1.5e-9} + 0*AGAUSS(0,1,1)`` moves it to 129.136 nm, +3.000 nm. The same line placed before the library leaves it at 126.136 nm.
     - ``test_polycd_override_needs_agauss_tail_after_library``
   * - 4
     - ``special_nfet_01v8`` (w = 0.4, l = 0.15 µm) under the AGAUSS override of hazard 3
     - Its Leff stays at 126.136 nm while a ``nfet_01v8`` in the same deck moves by +3.000 nm.
     - ``test_special_nfet_ignores_polycd``
   * - 5
     - SRAM latch devices ``special_nfet_latch`` (0.21 x 0.15 µm) and ``special_pfet_latch`` (0.14 x 0.15 µm)
     - showmod reports both as ``BSIM3v32`` models. Reading ``@m...[leff]`` prints ``Error: no such parameter leff.``, and the batch run still exits with code 0. ``showmod ... : lint`` prints 0 for both at ``tt``.
     - ``test_latch_devices_are_bsim3``

A drawn length under 0.15 µm has no model, so a negative dL must always come from ``sw_polycd`` and never from the drawn length (hazard 1). An offset written on an instance line is lost without notice, which is why the length goes through a global ``.param`` and why every deck prints a readback (hazard 2).

The ``special_nfet_01v8`` card in ``sky130_fd_pr__special_nfet_01v8__tt.pm3.spice`` sets ``lint = 1.1932e-8`` as a constant. The PDK carries that device's corners in one model file per corner (the ``ss`` file sets ``lint = -1.955e-10``), so its length offset needs a mechanism of its own (hazard 4). These ``lint`` values were read from the files and not simulated.

The latch cards set ``lint = {0+<model>__lint_diff}``, and ``corners/<corner>/specialized_cells.spice`` sets ``lint_diff`` to 0 at ``tt``, -1.21275e-8 at ``ss`` and 1.21275e-8 at ``ff`` (read from the files). Their length offset will go through ``lint_diff`` and their readback through showmod (hazard 5). Note that ngspice does not stop on the unreadable parameter. ``spice.run`` treats any output line that contains "error" as a failure, so a deck with such a probe stops there.
