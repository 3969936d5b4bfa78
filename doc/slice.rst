Read-path slice
===============

The read-path slice is a flat netlist of read port 1 of ``sky130_sram_1kbyte_1rw1r_32x256_8``, cut at run time from the kit's own netlist (``libs.ref/sky130_sram_macros/spice/`` under ``$PDK_ROOT``) for one address and one data bit. It carries the variation injection in every device, so a die's shifts reach every transistor that the read passes through. Nothing of the slice is committed. Inside signoff the cut starts from the netlist that signoff hands the bench (``$SIGNOFF_NETLIST``, which includes the kit's file), and outside it from the kit's file.

Cutting
-------

``netlist.parse`` reads the macro's subcircuits and ``netlist.flatten`` expands the top cell into 143,910 transistors, each with its full instance path, its flavour, W, L and m, and its four nets named from the top. ``readslice.cut`` then keeps the devices of the read path by their instance paths and classifies every net.

.. list-table::
   :header-rows: 1
   :widths: 26 44 10 20

   * - block
     - instances kept
     - devices
     - flavours
   * - control
     - ``xcontrol1`` (clock buffer, chip-select flop, wordline and sense enables, precharge enable, the 9-stage delay chain of the replica bitline)
     - 174
     - nfet_01v8 36, pfet_01v8 87, special_nfet_01v8 51
   * - address flops
     - ``xrow_address1``, ``xcol_address1``
     - 176
     - nfet_01v8 88, pfet_01v8 88
   * - column decode
     - ``xbank0.xcol_address_decoder1``
     - 8
     - nfet_01v8 3, pfet_01v8 4, special_nfet_01v8 1
   * - predecode
     - ``xbank0.xport_address1.xrow_decoder.xpre*``
     - 126
     - nfet_01v8 40, pfet_01v8 63, special_nfet_01v8 23
   * - row decode
     - ``xdec_and_<row>`` of the selected row
     - 8
     - nfet_01v8 3, pfet_01v8 4, special_nfet_01v8 1
   * - wordline driver
     - ``xwl_driver_and<row>`` of the selected row
     - 6
     - nfet_01v8 3, pfet_01v8 3
   * - replica wordline driver
     - ``xbank0.xport_address1.xrbl_driver``
     - 6
     - nfet_01v8 3, pfet_01v8 3
   * - bit columns
     - every bitcell of columns 2b and 2b + 1 (128 rows each)
     - 4,096
     - special_nfet_latch 3,072, special_pfet_latch 1,024
   * - dummy cells
     - the cells of both dummy rows in columns 2b and 2b + 1
     - 48
     - special_nfet_latch 48
   * - replica column
     - ``xbank0.xbitcell_array.xreplica_col_1`` (port 1's replica bitline ``rbl_bl1``)
     - 2,076
     - special_nfet_latch 1,560, special_pfet_latch 516
   * - precharge
     - the precharge of both columns and of the replica column
     - 9
     - pfet_01v8 9
   * - column mux
     - the two mux cells of the bit
     - 4
     - nfet_01v8 4
   * - sense amplifier
     - ``xsa_d<b>``, whose output inverter drives ``dout1[b]``
     - 9
     - nfet_01v8 4, pfet_01v8 5

The nets of kept devices are kept nets, except nets that hold one level through the read wherever they go: the supplies, port 0's wordlines (low, port 0 is idle) and bitlines (at the supply), and the port 1 wordlines of every row but the selected one (low). A device that is not kept but has a terminal on a kept net stays as a load device, and each of its other terminals is tied to the level that it holds during the read. The level rules are ``readslice.STATIC`` and ``readslice.CUT``. A cut net that no rule names stops the cut with its name, as does a flavour that is not in the flavour table, so no level and no model is ever assumed.

.. list-table::
   :header-rows: 1
   :widths: 50 14 36

   * - cut net
     - level
     - reason
   * - other columns' port 1 bitlines, other bits' mux outputs and sense nodes
     - supply
     - precharged
   * - storage nodes of cells outside the bit's columns
     - data 0
     - the slice's data pattern
   * - other bits' sense-amplifier tail
     - ground
     - pulled low by the enable
   * - other rows' wordline-driver and decode nand outputs
     - supply
     - one input of each is low
   * - internal nodes of those nands' stacks
     - ground
     - the enabled lower device is on
   * - dummy-row and port 0 replica-column nodes on the slice's bitlines
     - as listed in ``readslice.CUT``
     - each with its reason

The slice holds 6,746 kept devices and 1,734 load devices, 8,480 in all, 5.9% of the macro's 143,910. The architecture's estimate was about 6,700 devices in all. The difference is the load devices: ``wl_en1`` carries 254 of them (the wordline-driver nands of the other 127 rows), the selected wordline 189 (the cells of the other 62 columns and of port 0's replica column), ``p_en_bar1`` 186 (the precharge of the other 62 columns), the replica wordline 126 (the other columns' dummy cells and the end cells of port 0's replica column), ``s_en1`` 93 (the other 31 sense amplifiers), each predecode line 30 to 64, and each column select 62. ``oblate-wafer slice --report-only`` writes every kept net's count to ``build/slice/report.txt``.

The dummy cells are kept whole, because their inner nodes follow the bitlines. The replica wordline turns on their access devices at every read, so a node tied to the supply would pull the bitline up during the read. A first cut that tied those nodes made the read arc 7.6% slower than the whole macro's (below).

Address, bit and data
---------------------

The slice reads row 0 and bit 0. Every row and every bit of the plain netlist carry the same devices and the same loads, so the choice does not move a figure. Both reads use row 0, with the column address (``addr1[0]``) choosing column 0 for the first read and column 1 for the second. One decode path and one wordline therefore serve both reads.

The first read reads a 0 and the second a 1, so the second read's sense amplifier starts from what a real read of the opposite data leaves. Every other cell of a kept column holds the opposite of that column's read cell. Such cells leak onto the bitline that must stay high, which narrows the bitline difference, so this pattern slows the read. The effect is small against a read current of 71 µA: the other pattern (every cell of a column holding the read cell's data) gave a read arc 0.03 ps shorter at ``tt``.

Stored data is set by voltage-controlled switches that pull each storage node to its level and open 100 ps after the start, well before the first clock edge, because an ``.ic`` on each of the 512 storage nodes would stall the operating point (hazard 7).

Merge
-----

Most of the slice's devices sit in cells that repeat in one context. The 127 unselected rows of each kept column share the column's bitlines, their port 1 wordlines are held at ground, and with the slice's data pattern every one of them stores the same value. The replica column's cells of rows 1 to 127 repeat the same way. ``readslice.merge`` writes each such class as one cell whose devices carry m times the class size, with one storage switch, and sums the m of load devices whose four terminals sit on the same nodes with the same flavour, W and L.

Cells are compared by their devices' local names, flavours, W, L and m, and by what each terminal sits on. An outer net counts by its node in the deck (its tied or static level, or its own name), so two cells whose ports reach different nets that the cut ties to one level are alike. An inner net counts by its local name and its stored level, so a cell that stores the other value stands in a class of its own. Only cells of the bit columns, the dummy cells and the replica column are compared. The read cells of both reads, the replica cell on the selected wordline, the replica-wordline cell and every dummy cell differ from their neighbours and stay single, and the sense amplifier, the column mux, the precharge and the control path are never merged.

A class whose members no longer sit on the representative's nets, a cell in two classes and a device that touches an inner net of a cell that the merge removes each stop the merge with the class's name.

.. list-table::
   :header-rows: 1
   :widths: 22 50 10 18

   * - block
     - representative
     - cells
     - devices before, after
   * - bit columns
     - ``xbank0.xbitcell_array.xbitcell_array.xbit_r1_c0``
     - 127
     - 2,032, 16
   * - bit columns
     - ``xbank0.xbitcell_array.xbitcell_array.xbit_r1_c1``
     - 127
     - 2,032, 16
   * - replica column
     - ``xbank0.xbitcell_array.xreplica_col_1.xrbc_3``
     - 127
     - 2,032, 16

The merge takes the kept devices from 6,746 to 698 and the load devices from 1,734 to 46, 744 devices in all against 8,480. ``build/slice/report.txt`` lists every class with its size and the counts before and after.

At the nominal die the merged slice is the same circuit: each member of a class starts from the same stored level and sees the same voltages at every terminal, so its devices carry the same currents, and m times one device's current is the class's current. Under device mismatch a merged device draws one threshold offset with the Pelgrom sigma of its whole area W L m, which is that of one device of m times the width (``tests/test_merge.py``). The class's summed current then has the variance of its independent devices to first order, but it loses their spread against each other. The merged cells are the unselected cells of the read columns and the replica column. Their access devices are off, so under mismatch they move only the bitlines' leakage, which is small against the read current of 71 µA. The access time's spread is carried by the devices that are never merged: the selected cell, the sense amplifier, the column mux, the precharge, the decoder and wordline driver, and the control path with the delay chain that times the sense enable.

Measurement
-----------

The deck (``oblate_wafer/benches/slice.sp.j2``) holds the merged slice on the global-scope model library of hazard 6 (``doc/injection.rst``), every device with its own gate source, the knobs of every flavour and a readback of every flavour. The clock of port 1 runs three rising edges, each high phase followed by a low phase of the corner's own length (below), chip select is held low, and the address changes in the middle of the first low phase. The clock edges are straight ramps whose 10% to 90% time is the middle clock slew of the shipped read arc, and ``dout1[b]`` carries the middle load. Both figures and every threshold are read from the shipped Liberty's header and read arc by liberty-parser (``shipped.read``). The ``tran`` line gives the largest step, 20 ps, beside the print step, because ngspice would otherwise take the print step as its largest step without saying so.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - arc
     - edges
     - measured
   * - read
     - ``clk1`` falling (second read) to ``dout1[b]`` rising
     - at 50% of vdd on both, with the 10% to 90% output slew
   * - reset
     - ``clk1`` rising (third edge) to ``dout1[b]`` falling
     - at 50% of vdd on both, with the 90% to 10% output slew

``dout1`` has no latch. A read of 1 raises it after the falling clock, and the precharge that follows the next rising clock returns it to 0. A read of 0 leaves it low, so no output edge follows the falling clock (row ``read_of_zero_no_edge``, the highest ``dout1`` after the first read's falling clock, held under 10% of vdd). The bench also stops when the sense enable rises after the next rising clock edge, because such a read would not be a read.

Read current is the current of a copy of the second read's cell, holding its data, with its wordline and both bitlines at the supply, taken at the first falling clock edge (5.3 ns), long after the switches open. Its access device carries the same threshold offset as the cell's, so the figure follows the die.

Step and clock period
---------------------

The largest step was chosen by a convergence run of the merged slice at the nominal die, at ``tt`` and ``ss`` with each corner's clock phases: the largest of 10, 20, 50 and 100 ps whose arcs and slews lie within 0.5% of a 5 ps run. Command: ``oblate-wafer slice --corner C --nominal-only --step-ps S``, 2026-12-20. The table gives each figure's excess over the 5 ps run.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner, step
     - read arc
     - read slew
     - reset arc
     - reset slew
     - sense enable
     - worst arc or slew
   * - ``tt``, 10 ps
     - +0.089%
     - +0.063%
     - +0.069%
     - +0.034%
     - +0.089%
     - 0.089%
   * - ``tt``, 20 ps
     - +0.448%
     - +0.279%
     - +0.279%
     - +0.235%
     - +0.440%
     - 0.448%
   * - ``tt``, 50 ps
     - +2.100%
     - +1.651%
     - +1.327%
     - +1.455%
     - +2.365%
     - 2.100%
   * - ``tt``, 100 ps
     - +4.172%
     - +4.710%
     - +1.162%
     - +5.381%
     - +6.778%
     - 5.381%
   * - ``ss``, 10 ps
     - +0.058%
     - +0.062%
     - +0.023%
     - +0.018%
     - +0.062%
     - 0.062%
   * - ``ss``, 20 ps
     - +0.211%
     - +0.276%
     - +0.089%
     - +0.104%
     - +0.264%
     - 0.276%
   * - ``ss``, 50 ps
     - +1.126%
     - +2.211%
     - +0.898%
     - +0.430%
     - +1.430%
     - 2.211%
   * - ``ss``, 100 ps
     - +3.337%
     - +6.663%
     - +1.386%
     - +1.728%
     - +4.614%
     - 6.663%

The largest step is 20 ps, whose worst figure is the read arc at ``tt``, 0.448% over the 5 ps run. At 50 ps the read arc moves by 2.1% at ``tt``, four times the 0.5% that the step may cost.

Each corner's clock has a low phase set by the sense enable and a high phase set by the precharge, both at the slowest die that the corner runs, with a 20% margin, rounded up to 10 ps (``readslice.clock_phases``). The low phase is 1.2 times the sense enable's delay after the falling clock. The high phase is 1.2 times the reset arc plus its slew, which is the time that the precharge takes to return ``dout1`` to 0. The studies run at ``tt``, so the ``tt`` period die lies past the CI study's slowest planted die (+8.10 nm, +32.0 mV, +72.4 mV). At ``ss`` and ``ff`` the slice runs only the nominal die and the bench's slow and fast dies, so their period die is the bench's slow die. Command: ``oblate-wafer slice --corner C --period`` (10 ns clock, 20 ps step), 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 12 28 14 14 14 9 9

   * - corner
     - period die (dL, ΔVTHn, ΔVTHp)
     - sense enable (ns)
     - reset arc (ns)
     - reset slew (ns)
     - high (ns)
     - low (ns)
   * - ``tt``
     - +9 nm, +40 mV, +80 mV
     - 3.25073
     - 3.99456
     - 0.77737
     - 5.73
     - 3.91
   * - ``ss``
     - +3 nm, +20 mV, +20 mV
     - 3.62462
     - 4.18047
     - 0.83552
     - 6.02
     - 4.35
   * - ``ff``
     - +3 nm, +20 mV, +20 mV
     - 2.54264
     - 1.62436
     - 0.30087
     - 2.32
     - 3.06

The phases stand in ``readslice.PHASES``. A transient runs three high and two low phases after 0.3 ns and ends one high phase after the third rising edge: 25.31 ns at ``tt``, 27.06 ns at ``ss`` and 13.38 ns at ``ff``. The bench stops a deck whose sense enable rises after the next rising edge, or whose output is reset after the next falling edge, because such a read would start from a state that no real clock leaves. At ``tt`` the period die's precharge sets a high phase longer than the 5 ns of the first cut's clock, so the ``tt`` transient is as long as it was, and the saving at that corner is the merge's.

Results
-------

Nominal die (every offset zero) of the merged slice with each corner's clock, from ``signoff run signoff/slice.toml`` on 2026-12-20 (commit "Slice: repeated cells merged into classes"). ``oblate-wafer slice --corner C`` printed the same figures to every digit, because signoff's header and the project's give the same models.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - ``tt``
     - ``ss``
     - ``ff``
   * - read arc (ns)
     - 2.19981
     - 3.54408
     - 1.70891
   * - read slew (ns)
     - 1.19326
     - 1.26888
     - 0.63712
   * - reset arc (ns)
     - 1.96595
     - 3.11769
     - 1.45298
   * - reset slew (ns)
     - 0.37946
     - 0.61648
     - 0.25448
   * - sense enable after the falling clock (ns)
     - 2.84480
     - 3.45990
     - 2.44771
   * - read current (µA)
     - 71.348
     - 48.343
     - 92.072
   * - regime of the read arc
     - bitline
     - sense enable
     - bitline

The read arc has two regimes, and each figure is named by the event that crosses first. In the bitline regime ``dout1`` crosses 50% before the sense enable rises. With the enable low, the sense amplifier's pass devices connect its nodes to the column-mux outputs, so the output inverter turns as the bitline discharges through the cell, and the amplifier only completes the swing. In the sense-enable regime the enable rises first and the latch sets the arc. At the nominal die ``tt`` and ``ff`` lie in the bitline regime (the output leads the enable by 645 and 739 ps), and ``ss`` in the sense-enable regime (the enable leads by 84 ps). The shipped table gives 0.368 ns at this point. The comparison with the shipped Liberty belongs to the next step (pending ``oblate-wafer:slice-grid``).

Against the first cut's clock of 10 ns cycles (the nominal deck of ``oblate-wafer slice --period``), the corner's own phases move the nominal read arc by -0.01% at ``tt``, 0.00% at ``ss`` and +0.14% at ``ff``, and the reset arc by -0.12%, -0.19% and -0.55%.

Slow and fast die
~~~~~~~~~~~~~~~~~

A slow die (dL = +3 nm, ΔVTHn = ΔVTHp = +20 mV) and a fast die (-3 nm, -20 mV) over the nominal, same runs:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - ratio
     - ``tt``
     - ``ss``
     - ``ff``
   * - read arc, slow
     - 1.142
     - 1.054
     - 1.088
   * - read arc, fast
     - 0.899
     - 0.798
     - 0.939
   * - reset arc, slow
     - 1.207
     - 1.338
     - 1.110
   * - reset arc, fast
     - 0.862
     - 0.794
     - 0.932
   * - read current, slow
     - 0.967
     - 0.965
     - 0.965
   * - read current, fast
     - 1.034
     - 1.036
     - 1.035

The bench prints the read arc and the sense enable of both dies beside the ratios. The slow die lies in the bitline regime at ``tt`` (2.513 against 2.972 ns) and ``ff`` (1.860 against 2.543 ns) and in the sense-enable regime at ``ss`` (3.735 against 3.625 ns). The fast die lies in the bitline regime at every corner (1.978 against 2.727, 2.828 against 3.309, 1.605 against 2.379 ns). The ``tt`` period die (+9 nm, +40 mV, +80 mV) lies in the sense-enable regime (3.362 against 3.251 ns).

Every flavour read back its offset at each corner: the Leff shift of ``nfet_01v8``, ``pfet_01v8`` and ``special_nfet_01v8`` (run-time card copy), and -2 times the ``lint`` shift of ``special_nfet_latch`` and ``special_pfet_latch``, each over +3 nm, and both gate sources over 20 mV, all printed as 1 to the bench's nine digits.

Reads at one point
~~~~~~~~~~~~~~~~~~

Single nominal decks at ``tt`` (``oblate-wafer slice --corner tt --nominal-only`` with the options shown), 2026-12-20, run on the unmerged slice with 10 ns cycles before the merge and the step run above. The rows for the step and the kit's subcircuits were run before the dummy cells were kept (8,456 devices), and the figures of that slice are given for them. Each is compared with the default run of the same slice.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - run
     - read arc (ns)
     - reset arc (ns)
     - sense enable (ns)
   * - default (first read 0, second read 1, opposite pattern, 20 ps step)
     - 2.20009
     - 1.96833
     - 2.8448
   * - ``--pattern same``
     - 2.20006
     - 1.96832
     - 2.8448
   * - ``--previous 1`` (first read of the same data)
     - 1.99281
     - 1.96784
     - 2.8448
   * - default, before the dummy cells were kept
     - 2.38781
     - 1.95623
     - 2.8449
   * - ``--step-ps 10``, before the dummy cells were kept
     - 2.37998
     - 1.95218
     - 2.8349
   * - ``--step-ps 5``, before the dummy cells were kept
     - 2.37805
     - 1.95087
     - 2.8324
   * - ``--kit-models``, before the dummy cells were kept (the kit's own subcircuits)
     - 2.38781
     - 1.95623
     - 2.8449

A previous read of the same data makes the read arc 0.21 ns shorter, because the sense amplifier's nodes start where the new read ends. This is why the arc is measured after a read of the opposite data. The run ``--previous 1 --value 0`` reads a 1 and then a 0: the highest ``dout1`` after the second falling clock was 0.016 V, so a read of 0 shows no output edge. Against a largest step of 5 ps, the 20 ps step of every deck gives a read arc 0.41% and a reset arc 0.27% longer. The kit's own subcircuits give the same figures as the global-scope library to every printed digit, so the library serves the slice.

Whole-macro read
----------------

The whole macro (143,910 transistors) was read once outside CI as the slice is read, with the same clock, addresses, stored data (every one of its 8,192 cells set by a switch) and output load, and at zero offsets at ``tt``. Port 0 is idle (``clk0`` low, ``csb0`` and ``web0`` high). Loading the kit's own subcircuits is quadratic in the device count (hazard 6), so the run uses the global-scope library, whose test covers every flavour and geometry of the macro. The run has no time-out. Its length is set by the transient, 25.3 ns with steps of at most 20 ps, which ngspice took in 1,332 accepted and 3 rejected time points. Command: ``oblate-wafer slice --whole-macro`` (study ``ci``, corner ``tt``), 2026-12-20, 2,528 core-seconds and 47.7 minutes of wall time on one core, 1.16 GB at its peak, of which 76 s was loading. An earlier run on ngspice's own sparse solver had reached 0.49 ns after 32 core-minutes and was stopped, so the whole-macro deck sets ``.option klu``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - figure (``tt``)
     - whole macro
     - slice
     - slice over macro
   * - read arc (ns)
     - 2.21915
     - 2.20009
     - -0.86%
   * - read slew (ns)
     - 1.13956
     - 1.19231
     - +4.6%
   * - reset arc (ns)
     - 1.80264
     - 1.96833
     - +9.2%
   * - reset slew (ns)
     - 0.35595
     - 0.37906
     - +6.5%

The read arc of the slice is within 0.86% of the whole macro's, inside the project's aim of 2% and the specification's 5%. The slice's control path agrees closely. The same kind of run with extra measures (the macro deck with ``meas`` lines added, run with ngspice directly) put the wordline enable, the wordline, the replica bitline and the sense enable 0.755, 0.945, 1.153 and 2.818 ns after the falling clock in the whole macro, against 0.757, 0.947, 1.159 and 2.845 ns in the slice.

The first cut tied the inner nodes of the dummy cells to the supply and gave a read arc of 2.38781 ns, 7.6% over the whole macro. Its bitline reached half the supply 1.8% later than the macro's. Keeping the 48 dummy-row devices of the bit's columns closed the read arc's gap.

The reset arc is a listed miss. The slice's reset is 9.2% slower and its reset slew 6.5% slower than the whole macro's, past the 5% bound, and the read slew is 4.6% slower (``signoff/pending``, ``oblate-wafer:slice-reset-arc``). A run of each with measures on the reset path (times after the third rising clock, the whole macro against the slice) locates the gap but not its cause.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - reset path at ``tt`` (50% of vdd)
     - whole macro (ns)
     - slice (ns)
   * - ``clk_buf1`` rises
     - 0.244
     - 0.244
   * - ``gated_clk_bar`` falls
     - 0.467
     - 0.467
   * - ``p_en_bar1`` falls (precharge on)
     - 0.661
     - 0.661
   * - the read column's bitline ``br_1_1`` rises
     - 0.930
     - 0.937
   * - the mux output ``br_out_0`` rises
     - 0.934
     - 0.949
   * - ``s_en1`` falls
     - 0.985
     - 0.992
   * - the sense node ``dint_bar`` rises
     - 1.631
     - 1.793
   * - ``dout1[0]`` falls
     - 1.803
     - 1.968

The control and precharge agree within 15 ps, and the gap opens between the mux output and the sense node that the open pass device joins to it. Two trials did not close it: the other bits' sense nodes and mux outputs tied to the levels that a read of 0 leaves (reset arc 1.957 ns), and the other columns' bitline pairs tied to 0 and the supply (1.967 ns).

Second simulations
------------------

The merged slice was compared with the unmerged slice at the nominal die and the middle point of the shipped grid, once at each corner with the corner's own clock (``oblate-wafer slice --corner C --nominal-only``, with and without ``--unmerged``, 2026-12-20). CI repeats the comparison at ``tt`` in ``signoff run signoff/slice.toml`` (rows ``merge_*``, held to 0.995 to 1.005), where the unmerged deck costs 218 core-seconds.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - merged over unmerged
     - ``tt``
     - ``ss``
     - ``ff``
   * - read arc
     - 1.000000
     - 1.000000
     - 0.999995
   * - read slew
     - 1.000000
     - 1.000000
     - 0.999998
   * - reset arc
     - 1.000000
     - 1.000000
     - 1.000000
   * - reset slew
     - 1.000000
     - 1.000000
     - 1.000000
   * - sense enable
     - 0.999996
     - 1.000000
     - 0.999996
   * - read current
     - 1.000000
     - 1.000000
     - 1.000000

Every figure agrees to five digits or better, as it should where the merged cells see the same voltages as each of the cells they stand for.

The read current of the cell copy was compared with its access device alone (``readslice.device_current_deck``), held at the same drain, gate and source voltages. The ratio was 1.0000001 at ``tt``, 1.0000000 at ``ss`` and 1.0000002 at ``ff`` (row ``read_current_second_simulation``). The small excess is the leakage of the two tap devices on the bitline.
