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

Measurement
-----------

The deck (``oblate_wafer/benches/slice.sp.j2``) holds the slice on the global-scope model library of hazard 6 (``doc/injection.rst``), every device with its own gate source, the knobs of every flavour and a readback of every flavour. The clock of port 1 runs three rising edges 10 ns apart (5 ns high, 5 ns low), chip select is held low, and the address changes in the middle of the first low phase. The clock edges are straight ramps whose 10% to 90% time is the middle clock slew of the shipped read arc, and ``dout1[b]`` carries the middle load. Both figures and every threshold are read from the shipped Liberty's header and read arc by liberty-parser (``shipped.read``). The transient's largest step is 20 ps.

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

Results
-------

Nominal die (every offset zero), from ``oblate-wafer slice --corner C`` at commit "Slice keeps the dummy-row cells", 2026-12-20 (``signoff run signoff/slice.toml`` runs the same decks under signoff's header):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - ``tt``
     - ``ss``
     - ``ff``
   * - read arc (ns)
     - 2.200
     - 3.544
     - 1.707
   * - read slew (ns)
     - 1.192
     - 1.265
     - 0.637
   * - reset arc (ns)
     - 1.968
     - 3.124
     - 1.461
   * - reset slew (ns)
     - 0.379
     - 0.616
     - 0.254
   * - sense enable after the falling clock (ns)
     - 2.845
     - 3.460
     - 2.448
   * - read current (µA)
     - 71.35
     - 48.34
     - 92.07

At ``tt`` and ``ss`` the read arc crosses 50% before the sense enable rises. With the enable low, the sense amplifier's pass devices connect its nodes to the column-mux outputs, so the output inverter turns as the bitline discharges through the cell, and the amplifier only completes the swing. At ``ff`` the enable rises first, and the read slew is half as long. The shipped table gives 0.368 ns at this point. The comparison with the shipped Liberty belongs to the next step (pending ``oblate-wafer:slice-grid``), and the whole-macro read below shows whether the gap is the slice's.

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
     - 1.112
   * - reset arc, fast
     - 0.861
     - 0.794
     - 0.931
   * - read current, slow
     - 0.967
     - 0.965
     - 0.965
   * - read current, fast
     - 1.034
     - 1.036
     - 1.035

Every flavour read back its offset at each corner: the Leff shift of ``nfet_01v8``, ``pfet_01v8`` and ``special_nfet_01v8`` (run-time card copy), and -2 times the ``lint`` shift of ``special_nfet_latch`` and ``special_pfet_latch``, each over +3 nm, and both gate sources over 20 mV, all printed as 1 to the bench's nine digits.

Reads at one point
~~~~~~~~~~~~~~~~~~

Single nominal decks at ``tt`` (``oblate-wafer slice --corner tt --nominal-only`` with the options shown), 2026-12-20. The rows for the step and the kit's subcircuits were run before the dummy cells were kept (8,456 devices), and the figures of that slice are given for them. Each is compared with the default run of the same slice.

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

The read current of the cell copy was compared with its access device alone (``readslice.device_current_deck``), held at the same drain, gate and source voltages. The ratio was 1.0000001 at ``tt``, 1.0000000 at ``ss`` and 1.0000002 at ``ff`` (row ``read_current_second_simulation``). The small excess is the leakage of the two tap devices on the bitline.
