Logic flow
==========

``medrx_logic`` is placed and routed by the kit's stock OpenROAD flow (ORFS, platform
``ihp-sg13g2``) from the RTL in ``rtl/`` to a routed block with extracted parasitics, timed at the
slow and fast libraries with a 5 percent derate. ``python3 -m benches.flow`` runs the flow in a
folder of its own and prints the figures of the rows flow_setup, flow_hold and flow_route. The
flow stops at its final report. The flow's own ``make lvs`` fails as installed and is not run.

Running
-------

``make flow`` runs the bench through signoff (``signoff sim signoff/medrx.toml flow --corner
typical``). The script works in ``$SIGNOFF_DIR/orfs``, or in ``build/flow/orfs`` when it is started by
hand (``--folder`` names another), so nothing is written into the source tree. It calls the ORFS
Makefile at ``$FLOW_HOME`` (``/opt/orfs/flow`` by default) with ``NUM_CORES=1`` and the targets
synth, floorplan, place, cts, route and finish, and keeps the flow's whole output in ``flow.log``.
It exits non-zero when the flow fails or when a report or figure cannot be read.

=========================  ==========================================================================
Figure                     Source
=========================  ==========================================================================
setup_slack_ns             worst setup slack over the slow and fast corners (also per corner)
hold_slack_ns              worst hold slack over the slow and fast corners (also per corner)
route_violations           entries of the detailed router's DRC report, which must agree with its
                           last violation count
antenna_violations         nets over the antenna rule at the router's last check (pins separately)
cells, area_um2            placed cells without fill cells, and the design area of the final report
utilisation_pct            utilisation of the core in the final report
cpu_total_s, wall_total_s  CPU time of the script and all its children, and wall time
=========================  ==========================================================================

The slacks come from ``flow/corner_report.tcl``, which the final report sources after it has read
the extracted SPEF, and which writes the worst setup and hold path of each corner to
``6_corners.rpt``. ``python3 -m medrx.flow_image RUN_FOLDER doc/flow_layout.png`` makes the picture
below from the routing image that the final report saves.

.. image:: ../flow_layout.png

Files
-----

=========================  ==========================================================================
File                       Contents
=========================  ==========================================================================
flow/config.mk             the design's ORFS configuration
flow/medrx.sdc             clocks, derate, port budgets and exceptions
flow/post_cts.tcl          reads the SDC again once the tree is built, then repairs and legalises
flow/corner_report.tcl     worst slack of each corner on the extracted parasitics
flow/make_tracks.tcl       routing tracks on the cells' grid
flow/fastroute.tcl         global-routing layer adjustments
benches/flow.py              runs the flow and prints its figures
medrx/flow_image.py        the layout picture
=========================  ==========================================================================

Settings
--------

============================================  =====================================================================
Setting                                       Reason
============================================  =====================================================================
``SYNTH_HDL_FRONTEND = slang``                the RTL is SystemVerilog, read by Yosys's built-in read_slang
``CORNERS = slow fast``                       the flow repairs and reports both corners, with the platform's
                                              ``SLOW_LIB_FILES`` (1.08 V, 125 C) and ``FAST_LIB_FILES``
                                              (1.32 V, -40 C)
``ABC_CLOCK_PERIOD_IN_PS = 4000``             the clk250 period, given directly because the SDC has two clocks
``CORE_UTILIZATION = 40``                     a 503 um square die that the router clears in a few iterations
``PLACE_DENSITY = 0.55``                      spreads the cells close to the core utilisation
``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2``    room beside each cell for the Metal2 access to its Metal1 pins
``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``    one free site beside each cell in the final placement (see Design
                                              failures)
``SETUP_SLACK_MARGIN = 0.05``                 the repairs leave some slack for the extracted parasitics of the
                                              final report
``HOLD_SLACK_MARGIN = 0.05``                  as for setup
``TNS_END_PERCENT = 100``                     every violating endpoint is repaired, not only the worst
``CTS_CLUSTER_SIZE = 8``                      the Liberty fanout limit of 8 binds the clock tree's leaves
``CTS_BUF_DISTANCE = 100``                    buffers the root's long wires within the same fanout limit
``SKIP_CTS_REPAIR_TIMING = 1``                the port budgets count from the mean clock arrival, which is known
                                              only once the tree is built, so the repair after the tree moves to
                                              ``POST_CTS_TCL``
``POST_CTS_TCL = flow/post_cts.tcl``          sets ``::clock_tree_built``, reads the SDC again from ``MEDRX_SDC``
                                              (``SDC_FILE`` is unset by then), repairs timing and legalises
``MAKE_TRACKS = flow/make_tracks.tcl``        Metal1 to Metal5 tracks at 0.48 um in x and 0.42 um in y, the site
                                              width and the row pitch. The platform's own tracks miss the cells'
                                              grid
``FASTROUTE_TCL = flow/fastroute.tcl``        layer adjustment 0.3 on Metal3 to Metal5 and 0.5 on Metal2, so
                                              global routing leaves Metal2 to the pin access
``FILL_CELLS``                                ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only. The decap cells' Metal1
                                              reaches into the row, where the router may have put via pads before
                                              the fill is placed
``DETAILED_ROUTE_END_ITERATION = 30``         bounds the router's time if it stops converging
``POST_FINAL_REPORT_TCL``                     sources ``flow/corner_report.tcl``
============================================  =====================================================================

Clocks and constraints
----------------------

Both clocks are propagated once the tree is built. A derate of 0.95 early and 1.05 late applies to
every cell and net delay, and the clock uncertainty is 0.1 ns for setup and 0.05 ns for hold.
Inputs are driven by ``sg13g2_buf_4`` and every output carries 10 fF.

=========  ========  ===========================================================================
Clock      Period    Source
=========  ========  ===========================================================================
clk250     4 ns      the CMOS divider, for the word path, the checker, the LMS and the codes
cfg_clk    8 ns      the host, for the registers and the sequencer
=========  ========  ===========================================================================

The port budgets count from the mean clock arrival at the registers (``at_mean_arrival`` of
``/opt/signoff/sdc.tcl``), which is the launching or capturing edge of the CMOS 1:8, the receiver
of ``word`` and the host.

====================================================  =========  ======  ======  ===========================================
Ports                                                 Clock      Min     Max     Reason
====================================================  =========  ======  ======  ===========================================
data, error (in)                                      clk250     0.1 ns  2.0 ns  half the period is left to the 1:8's clock
                                                                                 to output and its clock's offset from clk250
word, word_clk (out)                                  clk250     0.0 ns  2.0 ns  word changes as word_clk falls and is taken
                                                                                 on its rise 4 ns later, so a 2 ns spread
                                                                                 leaves 2 ns of setup and hold
term_trim, ctle_code, tap_code, ref_code,             clk250     0.0 ns  2.0 ns  every bit of one code step reaches its DAC
offset_de, offset_ee, offset_do, offset_eo (out)                                 within 2 ns of its clk250 edge
cfg_addr, cfg_wdata, cfg_write, cfg_read (in)         cfg_clk    0.1 ns  4.0 ns  half the period is left to the host
cfg_rdata, bias_en, clock_en, divider_reset_n,        cfg_clk    0.0 ns  4.0 ns  half the period is left to the host and the
mute, locked, fault (out)                                                        analog blocks
====================================================  =========  ======  ======  ===========================================

Exceptions
~~~~~~~~~~

- Paths between clk250 and cfg_clk are bounded to 4 ns with ``set_max_delay
  -ignore_clock_latency`` and have no hold check. The clocks are asynchronous, but the two toggle
  bridges take their data words without a synchroniser and rely on them settling before the
  synchronised request arrives, so asynchronous clock groups, which would drop the bound, are not
  used.
- idle and rst_n are asynchronous and reach only the first stages of their synchronisers (rst_n
  through the flops' clear). Paths from them are bounded to 4 ns and have no hold check. Both
  ports have an input delay of 0 on cfg_clk only so that the bound is checked, because OpenSTA
  leaves paths from an unclocked port unconstrained. The timer does not follow the clear to the
  synchronisers' outputs, so the reset's assertion to the other registers is not timed, as an
  asynchronous assertion needs no bound.

RTL timing changes
------------------

Two paths of the word path missed the 4 ns clk250 period at the slow corner and were split by
registers. Neither change alters a result, only when it appears. ``make logic`` gives 0 failures
and 0 unknown outputs after both, with the same training figures as before.

- The PRBS7 checker summed its 64 mismatches as a chain of 64 additions and added the sum to the
  saturating count in one cycle, a path of 6.8 ns at the slow corner. The sum is now a tree of pairs,
  registered at the byte counts and again as the whole count, and the saturating add follows in
  the third cycle. The count lags the data by two more cycles, and a clear also drops the groups
  still in the registers, so every group is counted exactly as before.
- The offset calibration summed the ones of each slicer's 32 bits as a chain. The sum is now a
  tree, registered at its bytes and again as the step, so each group's step reaches the
  accumulator two cycles later than it arrives.

Results
-------

Run ``make flow`` (``signoff sim signoff/medrx.toml flow --corner typical``, ORFS with
``NUM_CORES=1``), extracted parasitics of the final report:

=========================================  ======================
Figure                                     Value
=========================================  ======================
Cells without fill (flops)                 6237 (920)
Design area                                108,561 um2
Die, core utilisation                      522 um square, 46 %
Setup slack, slow / fast                   0.302 ns / 1.408 ns
Hold slack, slow / fast                    0.144 ns / 0.063 ns
Detailed-route violations                  0
Antenna violations (nets, pins)            0, 0
CPU time, wall time                        773 s, 774 s
=========================================  ======================

CPU time
--------

A CI run budgets the flow's CPU time (900 s on this machine), not its wall time, so the flow runs
OpenROAD and Yosys on one thread. The same run with ``NUM_CORES=2`` gave the same figures in every
digit above for 871 CPU s and 516 s of wall time. The second thread shortens the detailed router's
wall time by about 40 percent but costs about 16 percent more CPU time in it.

==============================  ============  ============
Step (CPU s)                    two threads   one thread
==============================  ============  ============
Synthesis                       14            16
Floorplan                       9             9
Placement                       57            52
Clock tree and repair           19            18
Global routing                  74            66
Detailed routing                635           548
Final report                    28            28
Whole bench                     871           773
==============================  ============  ============

Both runs were made on a machine shared with other runs at a load average of 6 to 7 on 8 cores.
The detailed router converges at its third iteration (416 CPU s on one thread), and its antenna
check then inserts one diode, after which the router runs again for 91 CPU s. Global routing had
already repaired four antenna violations with jumpers. A second repair with a ratio margin of 20
percent (``repair_antennas -ratio_margin 20``, sourced after global routing) found no net to repair,
so the net that the detailed router repairs is one whose detailed wiring the global router does
not foresee. The margin cannot save the second routing and was taken out.

Design failures
---------------

Checker count missed the clock period
   With the checker's count as a chain the flow ended clock tree synthesis at -3.3 ns of setup
   slack, and repair could not close it. A tree of pairs alone still left -2.4 ns before placement, so the
   count was registered at its bytes, and after global routing the add from the byte counts still
   missed by 0.22 ns, so the whole count was registered as well (see RTL timing changes).

Offset step missed the clock period
   The offset calibration's count of 32 ones, with the step registered, missed by 0.56 ns after
   global routing. It is now registered at its bytes as well.

Detailed routing did not converge
   With a core utilisation of 45 percent, a placement density of 0.62 and no cell padding the
   detailed router left 550 violations after its second iteration and 569 after its third, at
   about 4 CPU minutes an iteration, almost all Metal2 shorts and spacing errors at the Via1 pads
   in the cells' pin band. One free site beside each cell, a density of 0.55 and a core
   utilisation of 40 percent brought the router to 0 at its 19th iteration (944 CPU seconds), after
   one Metal3 spacing error beside the cfg_clk pin had stayed from the 3rd to the 18th. Keeping
   Metal2 lighter in global routing (adjustment 0.5) then brought it to 0 after six iterations and
   585 CPU seconds. Pin access took 116 s of global routing before the padding and 17 s after it.

Asynchronous inputs left unchecked
   With only ``set_max_delay`` on idle and rst_n, ``check_setup`` reported the first stage of the
   idle synchroniser as an unconstrained endpoint, because the ports had no clock. They now have
   an input delay of 0 on cfg_clk, and the bound applies.

Unpacked array assignment in Icarus
   Icarus rejected an unpacked array of byte counts reset with an assignment pattern. The counts
   are packed arrays.
