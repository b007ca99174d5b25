Logic flow
==========

``make flow`` takes blq_logic through the kit's stock OpenROAD-flow-scripts flow for ihp-sg13g2, from the
SystemVerilog in ``rtl/`` to a routed and filled block in ``build/flow``. It then times the routed block at the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell libraries, one library to a session, with the flow's
extracted parasitics and 5% early and late derates on cells and nets. The flow bench runs the same script in its
signoff folder and gives its figures to the rows logic_route, logic_setup_slack and logic_hold_slack.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Period
     - Why
   * - REF_CLK
     - 10 ns
     - the 100 MHz reference
   * - PCLK
     - 10 ns
     - APB clock, twice the 50 MHz of the logic bench
   * - FB
     - 4 ns
     - TSPC output, 100 MHz in lock, with room for a ring far above its bands during the search
   * - RCK
     - 4 ns
     - ratio prescaler output, 100 to 200 MHz over the bands, counted beside FB in the lock windows

The four clocks are unrelated. Every crossing between them goes through a two-flop synchroniser, a toggle
handshake or a counter that is read after it has stopped, so each pair of clocks keeps a bound of the shorter
period and has no hold check. The band, divider, pump and preset outputs drive analog inputs that settle over many
reference cycles, and are bounded to 10 ns. The APB inputs and outputs have 2 ns budgets, counted from the mean
arrival of PCLK at its registers once the tree is built.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - CORNERS
     - slow fast
     - the flow repairs setup and hold at both ends, not at the typical library alone
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns
     - room for routing after the last repair
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the library's fanout limit of 8 binds the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - the port budgets need the built tree, so the SDC is read again before the repair
   * - MAKE_TRACKS, FASTROUTE_TCL
     - ``flow/make_tracks.tcl``, ``flow/fastroute.tcl``
     - tracks on the cells' 0.48 by 0.42 um grid on Metal1 to Metal5, and a layer adjustment of 0.3
   * - PRE_FLOORPLAN_TCL and the placement and global routing hooks
     - ``flow/derate.tcl``
     - the SDC that each stage writes for the next leaves the derates out
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells in the fill

Results
-------

The figures below come from the flow bench in the clean-clone CI run of 6a05e26, with the flow on three threads
at niceness 5 beside the other benches, where it took 440 s (295 CPU s). ``check_setup`` was clean at both libraries,
since the bench fails where it is not. Area and cell count cover the standard cells, the clock tree and the buffers
that the flow added, without fillers. The CI run of b931f04, before the ratio check, gave 1214 cells and 20133 um2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Route violations
     - 0
     - 0
   * - Setup slack
     - 1.646 ns
     - 3.045 ns
   * - Hold slack
     - 0.303 ns
     - 0.099 ns
   * - fmax of REF_CLK
     - 168.7 MHz
     - 390.1 MHz
   * - fmax of PCLK
     - 175.8 MHz
     - 207.6 MHz
   * - fmax of FB
     - 491.0 MHz
     - 1046.6 MHz
   * - fmax of RCK
     - 541.6 MHz
     - 1140.4 MHz
   * - Area
     - 24195 um2
     - 24195 um2
   * - Cells
     - 1465
     - 1465

Setup binds on the FB counters at both libraries, and hold on the same counters at the fast library. The fmax
figures take each clock's own paths and its ports, without the crossings.

What the flow does not cover
----------------------------

Both libraries are timed with the flow's one extraction at nominal RC, not with maximum RC at the slow end and
minimum RC at the fast end. The block's GDS has been through no DRC or LVS, and the flow's own ``make lvs`` is not
run because it fails as installed.
