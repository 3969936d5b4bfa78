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
   * - other bit (bit columns, dummy cells, precharge, column mux, sense amplifier)
     - the same blocks of bit b xor 1, every device with m = 31
     - 4,163
     - special_nfet_latch 3,120, special_pfet_latch 1,024, nfet_01v8 8, pfet_01v8 11

Every bit but the read one holds 0 in every cell and sees the same clock, wordline, column selects, precharge and sense enable, so the 31 other bits move alike at every node. One of them (bit b xor 1, bit 1 for the read bit 0) is kept whole with every device at m = 31, and the devices of the other 30 are dropped, neither kept nor load devices. The other columns' bitlines therefore discharge through the selected row's cells and recharge through their precharge as they do in the macro, and the column selects, the precharge enable and the sense enable carry the other bits' mux, precharge and sense-amplifier devices with their real terminal voltages.

The nets of kept devices are kept nets, except nets that hold one level through the read wherever they go: the supplies, port 0's wordlines (low, port 0 is idle) and bitlines (at the supply), and the port 1 wordlines of every row but the selected one (low). A device that is not kept but has a terminal on a kept net stays as a load device, and each of its other terminals is tied to the level that it holds during the read. The level rules are ``readslice.STATIC`` and ``readslice.CUT``. A cut net that no rule names stops the cut with its name, as does a flavour that is not in the flavour table, so no level and no model is ever assumed.

.. list-table::
   :header-rows: 1
   :widths: 50 14 36

   * - cut net
     - level
     - reason
   * - other rows' wordline-driver and decode nand outputs
     - supply
     - one input of each is low
   * - internal nodes of those nands' stacks
     - ground
     - the enabled lower device is on
   * - port 0 replica-column nodes on the replica wordline
     - as listed in ``readslice.CUT``
     - each with its reason

A first cut tied the other columns' bitlines, the other bits' mux outputs and sense nodes to the supply and the other bits' sense-amplifier tails to ground. Its reset arc was 9.2% slower than the whole macro's (below), and those rules went with the other bit.

The slice holds 10,909 kept devices and 1,021 load devices, 11,930 in all, before its repeated cells are merged (below). The load devices sit mostly on ``wl_en1`` (254, the wordline-driver nands of the other 127 rows) and on the predecode lines (30 to 64 each, the decode nands of the other rows). The selected wordline carries 3 load devices and the replica wordline 2, the cells of port 0's replica column. ``oblate-wafer slice --report-only`` writes every kept net's count to ``build/slice/report.txt``.

The dummy cells are kept whole, because their inner nodes follow the bitlines. The replica wordline turns on their access devices at every read, so a node tied to the supply would pull the bitline up during the read. A first cut that tied those nodes made the read arc 7.6% slower than the whole macro's (below).

Address, bit and data
---------------------

The slice reads row 0 and bit 0. Every row and every bit of the plain netlist carry the same devices and the same loads, so the choice does not move a figure. Both reads use row 0, with the column address (``addr1[0]``) choosing column 0 for the first read and column 1 for the second. One decode path and one wordline therefore serve both reads.

The first read reads a 0 and the second a 1, so the second read's sense amplifier starts from what a real read of the opposite data leaves. Every other cell of a kept column holds the opposite of that column's read cell. Such cells leak onto the bitline that must stay high, which narrows the bitline difference, so this pattern slows the read. The effect is small against a read current of 71 µA: the other pattern (every cell of a column holding the read cell's data) gave a read arc 0.03 ps shorter at ``tt``.

Stored data is set by voltage-controlled switches that pull each storage node to its level and open 100 ps after the start, well before the first clock edge, because an ``.ic`` on each of the 512 storage nodes would stall the operating point (hazard 7).

Merge
-----

Most of the slice's devices sit in cells that repeat in one context. The 127 unselected rows of each kept column share the column's bitlines, their port 1 wordlines are held at ground, and with the slice's data pattern every one of them stores the same value. The replica column's cells of rows 1 to 127 repeat the same way. ``readslice.merge`` writes each such class as one cell whose devices carry m times the class size, with one storage switch, and sums the m of load devices whose four terminals sit on the same nodes with the same flavour, W and L.

Cells are compared by their devices' local names, flavours, W, L and m, and by what each terminal sits on. An outer net counts by its node in the deck (its tied or static level, or its own name), so two cells whose ports reach different nets that the cut ties to one level are alike. An inner net counts by its local name and its stored level, so a cell that stores the other value stands in a class of its own. Only cells of the bit columns, the dummy cells and the replica column, the other bit's included, are compared. The read cells of both reads, the row 0 cells of the other bit, the replica cell on the selected wordline, the replica-wordline cell and every dummy cell differ from their neighbours and stay single, and the sense amplifiers, the column muxes, the precharge and the control path are never merged.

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
   * - other bit columns
     - ``xbank0.xbitcell_array.xbitcell_array.xbit_r1_c2``
     - 127
     - 2,032, 16
   * - other bit columns
     - ``xbank0.xbitcell_array.xbitcell_array.xbit_r1_c3``
     - 127
     - 2,032, 16
   * - replica column
     - ``xbank0.xbitcell_array.xreplica_col_1.xrbc_3``
     - 127
     - 2,032, 16

The merge takes the kept devices from 10,909 to 829 and the load devices from 1,021 to 39, 868 devices in all against 11,930. ``build/slice/report.txt`` lists every class with its size and the counts before and after.

At the nominal die the merged slice is the same circuit: each member of a class starts from the same stored level and sees the same voltages at every terminal, so its devices carry the same currents, and m times one device's current is the class's current. Under device mismatch a merged device draws one threshold offset with the Pelgrom sigma of its whole area W L m, which is that of one device of m times the width (``tests/test_merge.py``). The class's summed current then has the variance of its independent devices to first order, but it loses their spread against each other. The merged cells are the unselected cells of the read columns, the other bit's columns and the replica column. Their port 1 access devices are off, so under mismatch they move only the bitlines' leakage, which is small against the read current of 71 µA. The other bit's devices draw one offset for the area of all 31 bits in the same way, and they reach the read bit only through the load that they put on the shared column selects and enables. The access time's spread is carried by the devices that are never merged: the selected cell, the sense amplifier, the column mux, the precharge, the decoder and wordline driver, and the control path with the delay chain that times the sense enable.

Measurement
-----------

The deck (``oblate_wafer/benches/slice.sp.j2``) holds the merged slice on the global-scope model library of hazard 6 (``doc/injection.rst``), every device with its own gate source, the knobs of every flavour and a readback of every flavour. The clock of port 1 runs three rising edges, each high phase followed by a low phase of the corner's own length (below), chip select is held low, and the address changes in the middle of the first low phase. This two-read deck serves the timed path, the constraint searches and the levels of the one-read deck that every other stage runs (below). The clock edges are straight ramps whose 10% to 90% time is the middle clock slew of the shipped read arc, and ``dout1[b]`` carries the middle load. Both figures and every threshold are read from the shipped Liberty's header and read arc by liberty-parser (``shipped.read``). The ``tran`` line gives the largest step, 20 ps, beside the print step, because ngspice would otherwise take the print step as its largest step without saying so.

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
     - +0.088%
     - +0.065%
     - +0.030%
     - +0.054%
     - +0.089%
     - 0.088%
   * - ``tt``, 20 ps
     - +0.443%
     - +0.303%
     - +0.138%
     - +0.164%
     - +0.452%
     - 0.443%
   * - ``tt``, 50 ps
     - +2.109%
     - +1.786%
     - +1.031%
     - +1.624%
     - +2.453%
     - 2.109%
   * - ``tt``, 100 ps
     - +3.598%
     - +8.320%
     - -0.075%
     - +4.553%
     - +6.800%
     - 8.320%
   * - ``ss``, 10 ps
     - +0.054%
     - +0.062%
     - -0.004%
     - +0.005%
     - +0.064%
     - 0.062%
   * - ``ss``, 20 ps
     - +0.235%
     - +0.305%
     - -0.024%
     - +0.054%
     - +0.281%
     - 0.305%
   * - ``ss``, 50 ps
     - +1.127%
     - +1.831%
     - +0.647%
     - +0.420%
     - +1.508%
     - 1.831%
   * - ``ss``, 100 ps
     - +3.211%
     - +6.060%
     - +0.714%
     - +3.295%
     - +4.804%
     - 6.060%

The largest step is 20 ps, whose worst figure is the read arc at ``tt``, 0.443% over the 5 ps run. At 50 ps the read arc moves by 2.1% at ``tt``, four times the 0.5% that the step may cost. The run was made on the slice with the other bit and its corners' phases below. A first run on the slice without the other bit gave the same choice, with a worst figure of 0.448%.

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
     - 3.21516
     - 3.73239
     - 0.76281
     - 5.40
     - 3.86
   * - ``ss``
     - +3 nm, +20 mV, +20 mV
     - 3.58734
     - 3.93875
     - 0.82100
     - 5.72
     - 4.31
   * - ``ff``
     - +3 nm, +20 mV, +20 mV
     - 2.52082
     - 1.50550
     - 0.27184
     - 2.14
     - 3.03

The phases stand in ``readslice.PHASES``. A transient runs three high and two low phases after 0.3 ns and ends one high phase after the third rising edge: 24.22 ns at ``tt``, 26.08 ns at ``ss`` and 12.78 ns at ``ff``. The bench stops a deck whose sense enable rises after the next rising edge, or whose output is reset after the next falling edge, because such a read would start from a state that no real clock leaves. At ``tt`` the period die's precharge sets a high phase longer than the 5 ns of the first cut's clock, so the ``tt`` transient is 4% shorter than the first cut's 25.3 ns, and the saving at that corner is the merge's.

One-read deck
-------------

The first read exists only to leave the sense amplifier's nodes where a read of the opposite data leaves them, and it costs the first 9.26 ns of the 24.22 ns ``tt`` transient. Every stage except the timed path and the constraint searches therefore runs a one-read deck, which starts from the levels that the first read leaves.

The levels come from the two-read deck at the nominal die of the corner, at the middle point of the shipped index (``readslice.first_read``). That deck measures the voltage of 331 nodes at the time that lies 0.3 ns (the clock's start) before the second rising edge: every node of the slice except the rails, the clock, chip select, the address bits and the storage nodes, which the switches set. The capture time is a corner of the switches' control wave, so the deck has a time point there. Levels interpolated between two time points are no state of the circuit, and a ``tt`` one-read deck from such levels took gmin stepping at its operating point and 43.6 s against 24.1 s for the same deck from levels at a time point (probe on this machine, both decks side by side). The one-read deck sets each level with ``.ic``, holds every address bit at the second read's value, and runs one cycle: a rising edge at 0.3 ns, the read's falling edge and the reset's rising edge, with the corner's phases. Its measures take the first falling and the second rising clock edge. A level that is missing, not finite, more than 0.5 V outside the rails, or given for a node that the slice lacks stops the deck before it runs (``readslice.initial_conditions``). The unmerged slice's 457 level nodes take the merged slice's levels, each member of a cell class the level of its representative's inner net.

The levels are the nominal die's at every die and every index point. A die's own shifts move the nodes that the precharge drives back within the high phase, and the check below holds the nodes that it does not. Levels taken 0.2 ns before the read's falling edge instead, after the precharge, missed at shifted dies: the read slew of the CI study's slowest view die moved by 2.3% (probe on this machine).

Every deck that measures the arcs, one-read or two-read, ends its transient once the reset has pulled ``dout1`` under half its lower slew threshold (``stop when``), instead of one high phase after the last rising edge. The condition's time is the reset ramp's last corner, which is a breakpoint already. A stop time that is no breakpoint adds one, which moved the reset slew by 0.09% in a probe, and a time 5 fs off a corner aborted the transient. Up to the stop the time points are those of the whole transient, so every figure is the same to the printed digits (probe at ``tt``). A two-read deck differs from the former one by that line only (``tests/test_pathdeck.py``).

The one-read deck against the two-read deck, from ``oblate-wafer slice --corner C --one-read`` (commit 14e5447, 2026-12-21). Each entry is the one-read figure over the two-read figure less 1, in parts per million. The bound is 0.1% (1,000 ppm), a fifth of the step's convergence bound.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - corner, die
     - read arc
     - read slew
     - reset arc
     - reset slew
     - sense enable
     - read current
   * - ``tt``, nominal
     - +3
     - +6
     - -17
     - 0
     - +4
     - 0
   * - ``tt``, slow (+3 nm, +20 mV)
     - -4
     - -9
     - +9
     - +22
     - 0
     - 0
   * - ``tt``, fast (-3 nm, -20 mV)
     - +6
     - +1
     - +6
     - 0
     - -1
     - 0
   * - ``ss``, nominal
     - -1
     - +2
     - -3
     - 0
     - -2
     - 0
   * - ``ss``, slow (+3 nm, +20 mV)
     - -4
     - -99
     - +5
     - 0
     - -4
     - 0
   * - ``ss``, fast (-3 nm, -20 mV)
     - +3
     - +2
     - -13
     - -22
     - 0
     - 0
   * - ``ff``, nominal
     - -2
     - +5
     - -43
     - +22
     - -2
     - 0
   * - ``ff``, slow (+3 nm, +20 mV)
     - -10
     - 0
     - 0
     - +7
     - -3
     - 0
   * - ``ff``, fast (-3 nm, -20 mV)
     - +4
     - +2
     - -37
     - 0
     - 0
     - 0

The levels come from the middle point of the shipped index and serve every point. At its two extreme points at ``tt`` (0.04 ns and 27.56 fF, 0.00125 ns and 1.7225 fF) the one-read deck at the nominal die lay within 92 ppm of the two-read deck at the same point, the worst figure being the reset slew at the least slew and load (a short script on ``readslice.run_slice`` and ``grid.one_read_timing`` at commit 9f77c09, 2026-12-21, not kept). ``signoff/slice.toml`` holds the nominal die's six figures to 0.1% at each corner (rows ``one_read_*``), and ``tests/test_oneread.py`` the ``tt`` nominal deck, each entry's bound just either side of 0.1%, and the missing and garbled levels.

The largest step was checked again on the one-read deck at the nominal die (``oblate-wafer slice --corner C --one-read --nominal-only --step-ps S``, commit 9738fe8, 2026-12-21). Each figure's excess over the 5 ps run:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner, step
     - read arc
     - read slew
     - reset arc
     - reset slew
     - sense enable
     - worst
   * - ``tt``, 10 ps
     - +0.088%
     - +0.065%
     - +0.030%
     - +0.054%
     - +0.089%
     - 0.089%
   * - ``tt``, 20 ps
     - +0.444%
     - +0.303%
     - +0.138%
     - +0.164%
     - +0.452%
     - 0.452%
   * - ``tt``, 50 ps
     - +2.109%
     - +1.785%
     - +1.031%
     - +1.621%
     - +2.453%
     - 2.453%
   * - ``ss``, 10 ps
     - +0.054%
     - +0.062%
     - -0.004%
     - +0.005%
     - +0.064%
     - 0.064%
   * - ``ss``, 20 ps
     - +0.235%
     - +0.305%
     - -0.024%
     - +0.054%
     - +0.281%
     - 0.305%
   * - ``ss``, 50 ps
     - +1.127%
     - +1.831%
     - +0.647%
     - +0.419%
     - +1.507%
     - 1.831%

The 20 ps step stays: its worst figure is the sense enable at ``tt``, 0.452% over the 5 ps run, and at 50 ps the read arc moves by 2.1%. The figures agree with the two-read deck's run above to 0.01 percentage points.

The nominal decks that ``signoff run signoff/slice.toml`` wrote at commit 6d75029 (2026-12-21), under signoff's header, each run again alone on one core (``/usr/bin/time`` of ``ngspice -b``, while other runs shared the machine):

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - two-read deck, with the stop (core-s)
     - one-read deck (core-s)
     - saving
   * - ``tt``
     - 21.7
     - 12.8
     - 41%
   * - ``ss``
     - 27.5
     - 9.7
     - 65%
   * - ``ff``
     - 15.1
     - 10.9
     - 28%

The two-read decks of the former budget cost 27.0, 35.6 and 14.3 core-seconds at ``tt``, ``ss`` and ``ff`` (``doc/budget.rst`` of commit 9a627aa, measured alone on a busy machine), so the one-read deck takes about half of the former deck at ``tt`` and less than a third at ``ss``. A one-read deck whose operating point falls back on gmin stepping costs more: the ``ff`` slow and fast decks and the ``ss`` two-read deck did so in that run, and at ``ff`` the fast deck took 43.9 s against 31.7 s for the nominal deck in a probe run side by side.

Results
-------

Nominal die (every offset zero) of the merged slice with the other bit and each corner's clock, from ``oblate-wafer slice --corner C --nominal-only`` on 2026-12-20 (commit "Slice: one other bit stands for every bit but the read one"). ``signoff run signoff/slice.toml`` runs the same decks under signoff's header.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - ``tt``
     - ``ss``
     - ``ff``
   * - read arc (ns)
     - 2.22008
     - 3.51689
     - 1.72919
   * - read slew (ns)
     - 1.14030
     - 1.20739
     - 0.62548
   * - reset arc (ns)
     - 1.79641
     - 2.89017
     - 1.35773
   * - reset slew (ns)
     - 0.35526
     - 0.59271
     - 0.22345
   * - sense enable after the falling clock (ns)
     - 2.81909
     - 3.42645
     - 2.42765
   * - read current (µA)
     - 71.348
     - 48.343
     - 92.072
   * - regime of the read arc
     - bitline
     - sense enable
     - bitline

The read arc has two regimes, and each figure is named by the event that crosses first. In the bitline regime ``dout1`` crosses 50% before the sense enable rises. With the enable low, the sense amplifier's pass devices connect its nodes to the column-mux outputs, so the output inverter turns as the bitline discharges through the cell, and the amplifier only completes the swing. In the sense-enable regime the enable rises first and the latch sets the arc. At the nominal die ``tt`` and ``ff`` lie in the bitline regime (the output leads the enable by 599 and 698 ps), and ``ss`` in the sense-enable regime (the enable leads by 90 ps). The shipped table gives 0.368 ns at this point. The comparison with the shipped Liberty belongs to the next step (pending ``oblate-wafer:slice-grid``).

Against a clock of 10 ns cycles, the ``tt`` phases move the nominal read arc by -0.015% and the reset arc by -0.33% (2.22041 and 1.80237 ns on the 10 ns clock, the same slice run at ``tt``).

Slow and fast die
~~~~~~~~~~~~~~~~~

A slow die (dL = +3 nm, ΔVTHn = ΔVTHp = +20 mV) and a fast die (-3 nm, -20 mV) over the nominal, from ``signoff run signoff/slice.toml`` (2026-12-20, the commit of the nominal table):

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - ratio
     - ``tt``
     - ``ss``
     - ``ff``
   * - read arc, slow
     - 1.143
     - 1.053
     - 1.088
   * - read arc, fast
     - 0.899
     - 0.811
     - 0.939
   * - reset arc, slow
     - 1.209
     - 1.353
     - 1.091
   * - reset arc, fast
     - 0.866
     - 0.789
     - 0.946
   * - read current, slow
     - 0.967
     - 0.965
     - 0.965
   * - read current, fast
     - 1.034
     - 1.036
     - 1.035

The bench prints the read arc and the sense enable of both dies beside the ratios. The slow die lies in the bitline regime at ``tt`` (2.538 against 2.943 ns) and ``ff`` (1.882 against 2.521 ns) and in the sense-enable regime at ``ss`` (3.703 against 3.587 ns). The fast die lies in the bitline regime at every corner (1.997 against 2.704, 2.853 against 3.279, 1.623 against 2.361 ns). The ``tt`` period die (+9 nm, +40 mV, +80 mV) lies in the sense-enable regime (3.332 against 3.215 ns).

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

Grid
----

The nominal die is run at every index point of the shipped read arc, the clock slew of ``clk1`` (1.25, 5 and 40 ps) by the load on ``dout1[b]`` (1.7225, 6.89 and 27.56 fF), at ``tt``, ``ss`` and ``ff`` with each corner's clock (``oblate-wafer grid ci --corner C``, ``grid.run_grid``). Every deck carries both arcs, the read of the opposite data that the read arc needs before it, and the sense enable's delay, so each entry is named with its regime. The middle point's deck is the slice bench's nominal deck to the letter, so the cache serves one to the other within a run.

One deck was shown once to give the figures of separate decks. At ``tt`` and the middle point, a deck cut from the combined one with the reset measures removed and the transient stopped at the third rising edge gave a read arc of 2.220080 ns and a read slew of 1.140300 ns, and a deck with the read measures removed gave a reset arc of 1.796410 ns and a reset slew of 0.355260 ns, each equal to the combined deck's to the printed digit (ngspice run directly on the project's decks with the lines removed, 2026-12-20).

Between every two neighbours of each index, at every value of the other index, a direct run halfway between them is compared with the bilinear interpolation of the grid (``grid.interpolate``, as OpenSTA reads a table), and where a figure misses by more than 5% or 2 ps, whichever is larger, the halfway point is added to the index and the check runs again (``oblate-wafer grid --check ROUNDS``, ``grid.refine``). The points added stand in ``grid.ADDED``. The grid bench of ``signoff/slice.toml`` runs the shipped index alone at every corner: the added points serve interpolation between points, no view is written at ``ss`` or ``ff``, and their 12 decks (about 340 core-seconds) would not fit the CI budget (``doc/budget.rst``). ``oblate-wafer grid --corner C`` runs them outside CI.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - corner
     - points added
     - worst halfway check after them
   * - ``tt``
     - none
     - read slew at 5 ps and 17.225 fF, 0.232 of its bound
   * - ``ss``
     - loads 3.014375, 3.6603125 and 4.30625 fF
     - read arc at 40 ps and 3.98328 fF, 0.969 of its bound
   * - ``ff``
     - load 17.225 fF
     - read slew at 40 ps and 12.0575 fF, 0.521 of its bound

Without the added load at ``ff`` the read slew at 17.225 fF was 0.975 ns against 0.819 ns interpolated, 156 ps off (3.2 times its bound). At ``ss`` the read arc changes regime between 1.7225 and 6.89 fF: with a small load the output flips on the bitline before the sense enable, and with a larger one it waits for the enable. Three rounds of halfway points put three loads in that interval. The arc still jumps by about 0.36 ns between 3.98 and 4.14 fF, so a point next to the jump can be off by up to half of it, close to the 5% bound. Direct runs at a quarter, a half and three quarters of the last interval (3.66 to 4.31 fF, 5 ps) were off by 0.519, 0.964 and 0.598 of the bound (a short script on the project's functions, 2026-12-20).

Both arcs rise with the load at every clock slew and corner (rows ``grid_read_rises_with_load`` and ``grid_reset_rises_with_load`` of ``signoff/slice.toml``, each the least ratio of an arc to the arc at the load below). The least ratios were 1.115 and 1.063 at ``tt``, 1.003 and 1.008 at ``ss`` and 1.084 and 1.052 at ``ff``. The read slew does not rise with load at ``tt`` and ``ss``, because in the bitline regime the output follows the bitline. At the middle point both arcs order the corners ``ss`` slower than ``tt`` slower than ``ff`` (``tests/test_grid.py``, because a signoff row holds one corner at a time).

.. list-table:: ``tt``, nominal die (ns)
   :header-rows: 1

   * - clock slew (ns), load (pF)
     - read arc
     - read slew
     - reset arc
     - reset slew
     - regime
   * - 0.00125, 0.0017225
     - 1.98910
     - 1.16247
     - 1.68814
     - 0.21839
     - bitline
   * - 0.00125, 0.00689
     - 2.21874
     - 1.14038
     - 1.79576
     - 0.35526
     - bitline
   * - 0.00125, 0.02756
     - 2.88081
     - 1.14843
     - 2.11140
     - 0.83211
     - sense enable
   * - 0.005, 0.0017225
     - 1.99046
     - 1.16257
     - 1.68880
     - 0.21794
     - bitline
   * - 0.005, 0.00689
     - 2.22008
     - 1.14030
     - 1.79641
     - 0.35526
     - bitline
   * - 0.005, 0.02756
     - 2.88216
     - 1.14839
     - 2.11206
     - 0.83209
     - sense enable
   * - 0.04, 0.0017225
     - 1.99585
     - 1.16285
     - 1.69516
     - 0.21958
     - bitline
   * - 0.04, 0.00689
     - 2.22554
     - 1.14050
     - 1.80279
     - 0.35572
     - bitline
   * - 0.04, 0.02756
     - 2.88781
     - 1.14852
     - 2.11843
     - 0.83208
     - sense enable


.. list-table:: ``ss``, nominal die (ns)
   :header-rows: 1

   * - clock slew (ns), load (pF)
     - read arc
     - read slew
     - reset arc
     - reset slew
     - regime
   * - 0.00125, 0.0017225
     - 2.88845
     - 1.24891
     - 2.71659
     - 0.39086
     - bitline
   * - 0.00125, 0.00301438
     - 3.00872
     - 1.23850
     - 2.76665
     - 0.44384
     - bitline
   * - 0.00125, 0.00366031
     - 3.08442
     - 1.23143
     - 2.78936
     - 0.46982
     - bitline
   * - 0.00125, 0.00430625
     - 3.50621
     - 1.22645
     - 2.81097
     - 0.49537
     - sense enable
   * - 0.00125, 0.00689
     - 3.51597
     - 1.20743
     - 2.88976
     - 0.59275
     - sense enable
   * - 0.00125, 0.02756
     - 3.60059
     - 1.14269
     - 3.37856
     - 1.29336
     - sense enable
   * - 0.005, 0.0017225
     - 2.88921
     - 1.24933
     - 2.71700
     - 0.39081
     - bitline
   * - 0.005, 0.00301438
     - 3.00949
     - 1.23870
     - 2.76707
     - 0.44398
     - bitline
   * - 0.005, 0.00366031
     - 3.08516
     - 1.23182
     - 2.78978
     - 0.46977
     - bitline
   * - 0.005, 0.00430625
     - 3.50695
     - 1.22623
     - 2.81138
     - 0.49534
     - sense enable
   * - 0.005, 0.00689
     - 3.51689
     - 1.20739
     - 2.89017
     - 0.59271
     - sense enable
   * - 0.005, 0.02756
     - 3.60140
     - 1.14282
     - 3.37898
     - 1.29332
     - sense enable
   * - 0.04, 0.0017225
     - 2.89979
     - 1.25060
     - 2.72850
     - 0.39072
     - bitline
   * - 0.04, 0.00301438
     - 3.02008
     - 1.23630
     - 2.77858
     - 0.44408
     - bitline
   * - 0.04, 0.00366031
     - 3.09530
     - 1.23267
     - 2.80129
     - 0.46982
     - bitline
   * - 0.04, 0.00430625
     - 3.51812
     - 1.22701
     - 2.82288
     - 0.49494
     - sense enable
   * - 0.04, 0.00689
     - 3.52698
     - 1.20691
     - 2.90168
     - 0.59295
     - sense enable
   * - 0.04, 0.02756
     - 3.61197
     - 1.14321
     - 3.39050
     - 1.29341
     - sense enable

.. list-table:: ``ff``, nominal die (ns)
   :header-rows: 1

   * - clock slew (ns), load (pF)
     - read arc
     - read slew
     - reset arc
     - reset slew
     - regime
   * - 0.00125, 0.0017225
     - 1.59301
     - 0.50310
     - 1.28990
     - 0.13479
     - bitline
   * - 0.00125, 0.00689
     - 1.72836
     - 0.62548
     - 1.35662
     - 0.22319
     - bitline
   * - 0.00125, 0.017225
     - 1.93185
     - 0.97499
     - 1.46213
     - 0.39138
     - bitline
   * - 0.00125, 0.02756
     - 2.09505
     - 1.01245
     - 1.55726
     - 0.55192
     - bitline
   * - 0.005, 0.0017225
     - 1.59384
     - 0.50337
     - 1.29101
     - 0.13468
     - bitline
   * - 0.005, 0.00689
     - 1.72919
     - 0.62548
     - 1.35773
     - 0.22345
     - bitline
   * - 0.005, 0.017225
     - 1.93267
     - 0.97500
     - 1.46326
     - 0.39135
     - bitline
   * - 0.005, 0.02756
     - 2.09587
     - 1.01247
     - 1.55839
     - 0.55200
     - bitline
   * - 0.04, 0.0017225
     - 1.60356
     - 0.50352
     - 1.29226
     - 0.13473
     - bitline
   * - 0.04, 0.00689
     - 1.73873
     - 0.62500
     - 1.35897
     - 0.22314
     - bitline
   * - 0.04, 0.017225
     - 1.94225
     - 0.97560
     - 1.46447
     - 0.39130
     - bitline
   * - 0.04, 0.02756
     - 2.10546
     - 1.01287
     - 1.55959
     - 0.55187
     - bitline


Against the shipped Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shipped macro Liberty is the kit's reference at the nominal corner only, and its file carries no note of how its tables were made. An issue filed on the repository of the earlier sky130 SRAM macros, "Generated macros uses analytical model rather than spice simulation", states that "these macros were generated with the analytical model"; the project has not checked that statement against the shipped file. The nominal read arc at every index point at ``tt`` against the shipped ``cell_rise``, and the read slew against ``rise_transition``, from ``oblate-wafer grid ci --corner tt`` (2026-12-20):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - clock slew (ns), load (pF)
     - read arc (ns)
     - shipped ``cell_rise`` (ns)
     - error
     - shipped ``rise_transition`` (ns)
   * - 0.00125, 0.0017225
     - 1.98910
     - 0.339
     - +486.8%
     - 0.002
   * - 0.00125, 0.00689
     - 2.21874
     - 0.368
     - +502.9%
     - 0.005
   * - 0.00125, 0.02756
     - 2.88081
     - 0.484
     - +495.2%
     - 0.016
   * - 0.005, 0.0017225
     - 1.99046
     - 0.339
     - +487.2%
     - 0.002
   * - 0.005, 0.00689
     - 2.22008
     - 0.368
     - +503.3%
     - 0.005
   * - 0.005, 0.02756
     - 2.88216
     - 0.484
     - +495.5%
     - 0.016
   * - 0.04, 0.0017225
     - 1.99585
     - 0.339
     - +488.7%
     - 0.002
   * - 0.04, 0.00689
     - 2.22554
     - 0.368
     - +504.8%
     - 0.005
   * - 0.04, 0.02756
     - 2.88781
     - 0.484
     - +496.7%
     - 0.016

The median absolute error of the read arc is 495.5%, against the specification's 25% for plain netlists, and every entry misses. The read slew's median error is 22,707.6% (1.14 ns against 5 ps at the middle point). The shipped ``cell_fall`` and ``fall_transition`` of the falling-edge arc repeat ``cell_rise`` and ``rise_transition``, and no simulation of this netlist shows an output edge after the falling clock on a read of 0, so every one of their entries is a miss by name. The reset arc beside them runs from 1.688 to 2.118 ns at ``tt``. The whole macro's own read arc at the middle point is within 0.06% of the slice's (Whole-macro read, below), so the gap lies between the netlist and the shipped table, and not in the slice. The misses stand in ``signoff/pending`` (``oblate-wafer:shipped-read-arc``, ``oblate-wafer:shipped-falling-edge``) until the nominal view is written without them. signoff's reference check compares only the kit's standard-cell tables, so this comparison is the project's own (``oblate-wafer:tool-reference``).

Setup and hold
--------------

Setup and hold of ``addr1[0]`` and ``csb1`` against the rising ``clk1`` that captures the second read are measured at the middle point at ``tt`` at the nominal die (``oblate-wafer slice --constraints``, ``readslice.constraints``). The input's wave is moved so that its 50% crossing sits an offset before (setup) or after (hold) the clock's 50% crossing, with a 20 ps ramp, and the deck runs until the third rising edge. The read returns the right word when ``dout1[b]`` passes half the supply in the second read, which reads a 1: a late address reads column 0, which holds 0, and a late chip select leaves the cycle without a read. Each constraint is the least passing offset, found by bisection between -0.5 and 1.5 ns to 3.9 ps (two end decks and nine halvings, 11 decks each).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - pin
     - constraint
     - moving edge of the input
     - offset (ps)
   * - ``addr1[0]``
     - setup
     - rising (to the second read's column)
     - -195.3
   * - ``addr1[0]``
     - hold
     - falling (back to the first read's column)
     - 171.9
   * - ``csb1``
     - setup
     - falling (selecting the second read)
     - -168.0
   * - ``csb1``
     - hold
     - rising (deselecting after the edge)
     - 199.2

The run took 749 core-seconds for its 44 decks (2026-12-20). Both setups are negative: the flops see the clock through ``clk1``'s buffer (``clk_buf1`` rose 0.244 ns after the pin in the first cut's reset-path measures), so an input may arrive after the pin's edge and still be captured. Each constraint was measured for one moving edge only, as listed, and the other edge of each input is not measured.

Input pins
----------

Every input pin of the macro, port 0's included, is measured on the cells that it drives in the plain netlist, so the pin's wiring is not included (``pins.pin_bench``, the ``pins`` bench of ``signoff/slice.toml``). An input pin is a top-level port that reaches only transistor gates, 57 in all: ``din0`` (32), ``addr0`` and ``addr1`` (8 each), ``wmask0`` (4), ``csb0``, ``csb1``, ``web0``, ``clk0`` and ``clk1``. Each reaches one inverter, the input stage of its flop or the first stage of its clock buffer, and the deck holds the whole cell instance of that inverter on the global-scope library, with the cell's other inputs held low. A source ramps the pin from 0 to the supply in 100 ps and back after 2 ns, and its charge over each swing divided by the swing is the pin's rise and fall capacitance. The view carries their mean.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - pins (``tt``)
     - cell driven
     - capacitance (fF)
     - shipped (fF)
   * - ``din0``, ``addr0``, ``addr1``, ``wmask0``, ``csb0``, ``csb1``, ``web0``
     - flop input inverter (1.0 and 3.0 µm by 0.15 µm)
     - 4.758
     - 6.89
   * - ``clk0``, ``clk1``
     - clock buffer's first inverter (0.36 and 1.12 µm by 0.15 µm)
     - 1.841
     - 6.89

The figures come from ``python3 -m oblate_wafer bench pins`` at ``tt`` (2026-12-20). The shipped file gives every input pin the same 6.89 fF. As a second simulation, the charge over swing of ``din0[31]`` is compared with the mean of its small-signal capacitance at either rail (an AC analysis at 1 MHz): the ratio was 1.128 (row ``pin_cap_second_simulation``, held to 0.75 to 1.33, so that a factor of 2 fails).

Whole-macro read
----------------

The whole macro (143,910 transistors) is read outside CI as the slice is read, with the same clock, addresses, stored data (every one of its 8,192 cells set by a switch) and output load, at zero offsets at ``tt`` (``oblate-wafer slice --whole-macro``). Port 0 is idle (``clk0`` low, ``csb0`` and ``web0`` high). Loading the kit's own subcircuits is quadratic in the device count (hazard 6), so the run uses the global-scope library, whose test covers every flavour and geometry of the macro. The run has no time-out. Its length is set by the transient at steps of at most 20 ps: one run took 1,332 accepted and 3 rejected time points over 25.3 ns. On 2026-12-20 a run on a 10 ns clock took 2,528 core-seconds and 1.16 GB, and a run on the first ``tt`` phases (5.73 ns high, 3.91 ns low) 2,474 core-seconds and 1.16 GB, each on one core. An earlier run on ngspice's own sparse solver had reached 0.49 ns after 32 core-minutes and was stopped, so the whole-macro deck sets ``.option klu``.

Each comparison below puts the merged slice with the other bit on the same clock as the macro run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure (``tt``)
     - 10 ns clock, whole macro
     - 10 ns clock, slice
     - ``tt`` phases, whole macro
     - ``tt`` phases, slice
   * - read arc (ns)
     - 2.21915
     - 2.22041 (+0.057%)
     - 2.21882
     - 2.22008 (+0.057%)
   * - read slew (ns)
     - 1.13956
     - 1.13968 (+0.011%)
     - 1.14019
     - 1.14030 (+0.010%)
   * - reset arc (ns)
     - 1.80264
     - 1.80237 (-0.015%)
     - 1.79669
     - 1.79641 (-0.016%)
   * - reset slew (ns)
     - 0.35595
     - 0.35590 (-0.014%)
     - 0.35529
     - 0.35526 (-0.008%)

The read arc is within 0.06% of the whole macro's, inside the project's aim of 2%, and the reset arc and both slews within 0.02%. The whole macro on the ``tt`` phases of ``readslice.PHASES`` (5.40 ns high, 3.86 ns low) was read by ``oblate-wafer slice --whole-macro`` on 2026-12-20 in 2,487 core-seconds and 1.14 GB, and the slice beside it is the nominal deck of ``oblate-wafer slice --corner tt``. The 10 ns column compares a whole-macro run of that clock with the slice run on the same clock from a short script on the project's functions (``readslice.run_slice`` with ``Timing()``), because ``oblate-wafer slice`` takes each corner's own phases. A run on earlier ``tt`` phases (5.73 ns high, 3.91 ns low) gave the same agreement: 2.21859 against 2.21985 ns for the read arc and 1.79768 against 1.79741 ns for the reset arc.

The first cut of the slice differed from the macro in two places. It tied the inner nodes of the dummy cells to the supply, which made the read arc 7.6% slower than the macro's, because those nodes pulled the bitlines up through the replica wordline. It also held the other columns' bitlines at the supply, which made the reset arc 9.2% and the reset slew 6.5% slower, with the read arc 0.86% faster and the read slew 4.6% slower. For the second, every node of the bit's sense amplifier and column mux was written out (``wrdata``) in one whole-macro run and in the slice on the 10 ns clock, with ngspice run directly on the project's decks, and compared through the reset.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - node at ``tt``, 10 ns clock (V)
     - time (ns)
     - whole macro
     - first cut
   * - ``sel1_1`` (column select of the read column), during the read
     - 17.00
     - 1.673
     - 1.800
   * - ``sel1_1``, during the precharge
     - 21.25
     - 2.018
     - 1.800
   * - ``br_out_0`` (mux output)
     - 21.50
     - 0.999
     - 0.964
   * - ``dint_bar`` (sense node)
     - 21.75
     - 0.699
     - 0.522

The column select was the first node to part. The selected row opens a cell in every column, so every column's bitline discharges during the read and recharges during the precharge, and the mux devices of the other 31 bits couple that swing into each column select, which falls during the read and rises above the supply during the precharge. A select above the supply lets the NMOS mux pass ``br_out_0`` higher, and the sense node ``dint_bar`` behind the open pass device charges sooner. The other bit of the cut (above) carries that swing, and the reset arc came within 0.015%.

Second simulations
------------------

The merged slice was compared with the unmerged slice (the same cut, the other bit included, every cell as it stands) at the nominal die and the middle point of the shipped grid, once at each corner with the corner's own clock (``oblate-wafer slice --corner C --nominal-only``, with and without ``--unmerged``, 2026-12-20). CI repeats the comparison at ``tt`` in ``signoff run signoff/slice.toml`` (rows ``merge_*``, held to 0.995 to 1.005) on one-read decks, the unmerged slice starting from the merged slice's levels (One-read deck, below). In the 2-core ``.ci/run`` of commit cd8b81d every figure of that comparison lay within 2.3e-5 of 1 (the reset arc 0.999978, the others within 1.4e-6).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - merged over unmerged
     - ``tt``
     - ``ss``
     - ``ff``
   * - read arc
     - 1.000000
     - 0.999997
     - 0.999998
   * - read slew
     - 0.999991
     - 0.999992
     - 0.999998
   * - reset arc
     - 1.000000
     - 0.999993
     - 1.000007
   * - reset slew
     - 1.000000
     - 1.000000
     - 1.000000
   * - sense enable
     - 0.999996
     - 0.999997
     - 0.999996
   * - read current
     - 1.000000
     - 1.000000
     - 1.000000

Every figure agrees to five digits or better, as it should where the merged cells see the same voltages as each of the cells they stand for.

The read current of the cell copy was compared with its access device alone (``readslice.device_current_deck``), held at the same drain, gate and source voltages. The ratio was 1.0000001 at ``tt``, 1.0000000 at ``ss`` and 1.0000002 at ``ff`` (row ``read_current_second_simulation``). The small excess is the leakage of the two tap devices on the bitline.
