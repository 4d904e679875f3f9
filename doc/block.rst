.. Written by ``python3 -m odrel block-report`` from 6_final.odb, 6_final.sdc and 6_final.spef in build/block/results/sky130hd/odrel_check/base and from sky130_fd_sc_hd__tt_025C_1v80.lib, odrel_relaxed__tt_025C_1v80.lib, odrel_strict__tt_025C_1v80.lib.

The routed block
================

The routed block is the error-check slice of ``block/odrel_check.v``, an 8-bit parity
tree, a 3-input parity, a 2-bit equality and a 2-bit compare between registers. Our cells
are instantiated by name in both variants, and synthesis maps the registers and the gates
around them to sky130_fd_sc_hd cells. ``make block`` places and routes it with
OpenROAD-flow-scripts on sky130hd, and the flow's own timing summary is
``build/block/reports/sky130hd/odrel_check/base/6_finish.rpt``.

The figures below come from one OpenROAD run on the final database, with the routed SPEF
and the libraries at tt:

* ``sky130_fd_sc_hd__tt_025C_1v80.lib``
* ``odrel_relaxed__tt_025C_1v80.lib``
* ``odrel_strict__tt_025C_1v80.lib``

Instances
---------

The port buffers are those the flow puts on every input and output, and the clock buffers
are those of clock tree synthesis.

.. list-table::
   :header-rows: 1

   * - cells
     - masters
     - instances
   * - ``odrel_relaxed__xor2_1``
     - Odrel
     - 4
   * - ``odrel_strict__xor2_1``
     - Odrel
     - 7
   * - flip-flops
     - ``sky130_fd_sc_hd__dfxtp_1``
     - 19
   * - port and clock buffers
     - ``sky130_fd_sc_hd__clkbuf_4`` (3), ``sky130_fd_sc_hd__clkdlybuf4s50_1`` (19), ``sky130_fd_sc_hd__clkinv_2`` (1)
     - 23
   * - other logic
     - ``sky130_fd_sc_hd__inv_1`` (2), ``sky130_fd_sc_hd__nor2_1`` (1), ``sky130_fd_sc_hd__o32ai_2`` (1)
     - 4
   * - taps
     - ``sky130_fd_sc_hd__tapvpwrvgnd_1``
     - 27
   * - fill and decap
     - ``sky130_fd_sc_hd__fill_1`` (37), ``sky130_fd_sc_hd__fill_2`` (27), ``sky130_fd_sc_hd__fill_4`` (22), ``sky130_fd_sc_hd__fill_8`` (96)
     - 182

Area
----

The cell area counts every instance apart from fill, decap and tap cells, and it takes
up 43.1 % of the core.

.. list-table::
   :header-rows: 1

   * - area
     - size (um)
     - area (um2)
   * - die
     - 60 x 60
     - 3600.00
   * - core
     - 49.22 x 43.52
     - 2142.05
   * - cells
     -
     - 923.39
   * - Odrel cells
     -
     - 297.79

Rows and abutment
-----------------

The floorplan holds 8 odrel_dh rows (MX and R0) and 16 unithd rows (MX and R0). Each odrel_dh row lies over two unithd rows, and
11 of our 11 cells sit on the origin of an odrel_dh row.

An edge of one of our cells touches another cell when that cell's opposite edge lies on
the same x and the two overlap in y. Of the 22 left and right edges, 18
touch an hd cell (8 of them a logic cell or flip-flop rather than fill or a
tap), 4 touch another of our cells and 0 touch no cell.

Timing at tt
------------

The clock (clk) has a period of 4 ns. The worst setup slack is 2.129 ns (at ``gt``)
and the worst hold slack is 0.490 ns (at ``p3$_DFF_P_/D``). The worst setup path
through our cells runs from ``d_q[0]$_DFF_P_/Q`` to ``p8$_DFF_P_/D`` through
3 of them, with a slack of 2.761 ns.
