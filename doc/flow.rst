Logic layout flow
=================

The lane logic (``rtl/``, top ``novrlm_logic``) is laid out with the stock OpenROAD flow (ORFS in ``$FLOW_HOME``) on the ASAP7 platform. ``flow/run_flow.sh`` runs the flow from synthesis to the clock tree, times the slow corner there on placement parasitics, and routes only a layout whose setup slack at that stage is no worse than -30 ps. It then runs the rest of the flow to the streamed GDS, times the routed layout (``6_final.odb`` with its extracted ``6_final.spef``) in two OpenROAD sessions, one for the slow corner and one for the fast corner, and prints the figures that the specification's flow rows read.

Detailed routing takes about three quarters of the flow's CPU time, and after the repairs of ``flow/post_cts.tcl`` the slack at the clock tree lies close to the routed one: 9.8 ps against 11.6 ps routed at the slow corner in ``signoff sim signoff/novrlm.toml flow`` (started 2026-12-21 at 13:14 UTC, 658 CPU s). A layout below the gate is not routed. The script then prints the clock tree's figures of the slow corner (setup and hold slack, latest output change, core area) and exits with 0, so the setup row fails on its figure, and the routing and fast-corner rows read as not measured.

You can run it by hand, which puts every output in ``build/flow``::

    bash flow/run_flow.sh

or as the command bench ``flow``, which puts them in the bench's own folder::

    signoff sim signoff/novrlm.toml flow --corner tt

The flow uses one thread. Set ``FLOW_CORES`` (1 to 4) to use more, which shortens the wall time and costs more CPU time (see Run time below). The script exits non-zero when a flow step fails, when a result, the routing log or a Liberty list is missing, or when a figure cannot be read from the timing logs.

Flow settings
-------------

The settings are in ``flow/config.mk``, the constraints in ``flow/constraint.sdc``, the pin placement in ``flow/pins.tcl``, the repair after the clock tree in ``flow/post_cts.tcl`` and the sign-off timing in ``flow/timing.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value
   * - Synthesis
     - Yosys with ``read_slang``, mapped on the WC (slow) Liberty
   * - Repair corners
     - ``slow`` (WC NLDM, 0.63 V, 100 C) and ``fast`` (BC NLDM, 0.77 V, 25 C)
   * - Cells
     - super-low threshold (``ASAP7_USE_VT = SLVT``)
   * - Floorplan
     - 35% core utilisation, square core, 2 um margin, placement density 0.40
   * - Pin access
     - one free site each side of every cell in detailed placement (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``), and the detailed router reuses the access points of global routing (``-no_pin_access`` in ``DETAILED_ROUTE_ARGS``)
   * - Routing
     - signals on M2 to M5 (``MAX_ROUTING_LAYER = M5``); the detailed router runs the passes of ``flow/route_passes.tcl`` (windows of ten global-routing cells, and after the first pass only the nets in violations are rerouted) before the rest of its stock table
   * - Reports
     - the stock metrics reports of each stage are left out (``SKIP_REPORT_METRICS = 1``); the script times the routed layout itself
   * - Ports
     - no port buffers, and ``clk_ser``, ``msb`` and ``lsb`` on the right edge
   * - Repair margins
     - 10 ps hold, 5 ps setup
   * - Clock tree
     - stock tree, then the SDC is read again with the tree built and setup and hold are repaired on both corners (``SKIP_CTS_REPAIR_TIMING = 1``, ``POST_CTS_TCL``)

Port buffers are left out because one on ``clk_word`` hides the word clock from the tree builder, and one on each symbol output costs about 20 ps of the output window.

Clocks
------

.. list-table::
   :header-rows: 1
   :widths: 14 40 12 34

   * - Clock
     - Source
     - Period
     - Use
   * - ``clk_ser``
     - port ``clk_ser``
     - 500 ps
     - phase count, reset release, 4:1 output stage
   * - ``clk_word``
     - generated, ``clk_ser`` divided by 4, on the gate that drives ``clk_word``
     - 2000 ps
     - register bus, data path, sequencer
   * - ``ck2``
     - virtual
     - 500 ps
     - reference for ``msb`` and ``lsb``

``clk_word`` is ``phase[1] & reset_n`` in ``rtl/novrlm_word_clock.sv``. The gate changes nothing in function, because the count is cleared while ``reset_n`` is low, but it gives the generated clock a gate output. The clock tree builder fails on a generated clock defined at a register's own output, and a gate with ``ser_reset_n`` instead would make OpenSTA trace the word clock's latency through the ``ser_reset_n`` register. The SDC finds the gate by walking back through buffers from the ``clk_word`` port, because its instance name changes with every synthesis run.

The clock source delivers ``clk_ser`` at the logic's pin and ck2 at the transmitter's pin on the same edge. ck2 is therefore a virtual clock with the period of ``clk_ser`` and no latency, while the launch side of every ``msb`` and ``lsb`` path includes the propagated ``clk_ser`` tree.

Output window
-------------

The serialiser needs ``msb`` and ``lsb`` to change between 16 ps and 146 ps after ck2 at the transmitter pins, at every corner, clock insertion delay included (datasheet, Clock budget). Both limits are constrained against ck2, which carries the budget's 10 ps of uncertainty between ``clk_ser`` at this block's pin and ck2 at the transmitter's:

.. code-block:: tcl

    set window_early 16
    set window_late 146
    set ck2_uncertainty 10
    set_clock_uncertainty $ck2_uncertainty [get_clocks ck2]
    set_output_delay -clock ck2 -max [expr {$serial_period - $window_late}] $symbol_ports
    set_output_delay -clock ck2 -min [expr {-$window_early}] $symbol_ports

OpenSTA takes an output's uncertainty from the capture clock, so without its own uncertainty ck2 gave these paths none. A setup slack of zero on these ports is now a change at 136 ps, and a hold slack of zero a change at 26 ps. The flow repairs both on both corners, and the sign-off timing reports the window it measured: the latest change at the slow corner and the earliest at the fast corner, and prints the window's ends and ck2's uncertainty beside them. Until the serialiser's latch b stopped closing on ck2 itself, the window was 16 ps to 131 ps and ck2 carried no uncertainty; with 10 ps the slow setup slack of that layout would have been -3.4 ps.

The late limit at the slow corner binds. In the run below the latest path is about 55 ps of clock insertion (two levels of ``BUFx8``), 54 ps from clock to ``QN`` of the output flop and 14 ps for the inverter that drives the pin, which leaves about 8 ps. The 16 output flops are placed next to the ``clk_ser`` pin and their own pins, and the outputs carry no port buffer. With regular-threshold cells the same path misses the limit by 77 ps (see the layout fault below).

Other constraints
-----------------

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Paths
     - Constraint
   * - ``clk_word`` to ``clk_ser`` (word to output stage)
     - setup two ``clk_ser`` cycles, hold on the launch edge
   * - ``clk_ser`` to ``clk_word`` (``word_reset_n``)
     - setup two ``clk_ser`` cycles, hold one ``clk_ser`` cycle after the capture edge
   * - ``data_word``, register bus inputs and outputs
     - 800 ps (40% of the word cycle) outside, and 0 ps for hold, counted from the mean arrival of ``clk_word`` at the registers once the tree is built
   * - ``decision``, ``valid``, ``reset_n``
     - 500 ps bound on the wire (``set_max_delay -ignore_clock_latency``), no hold check
   * - codes, flags and ``comparator_clock``
     - 2000 ps bound, no hold check
   * - every cell and net
     - 5% derate, early and late, and 10 ps clock uncertainty
   * - inputs and outputs
     - 15 ps input transition, 2 fF load

The word reaches the output stage two ``clk_ser`` cycles after ``clk_word`` rises, and ``word_reset_n`` changes only as the count goes from 3 to 0, two ``clk_ser`` cycles away from either rising edge of ``clk_word``. The hold checks of both crossings keep at least one cycle in hand. The port budgets of the word inputs are taken with ``at_mean_arrival`` from ``/opt/signoff/sdc.tcl``.

Note that the ``clk_word`` port leaves from the root of the word clock tree, ahead of the registers by the tree's insertion (240 ps to 290 ps at the slow corner), and is not timed. The word inputs' budgets assume that the source of ``data_word`` and of the register bus sees ``clk_word`` at the mean arrival of this block's registers.

Figures
-------

``flow/timing.tcl`` loads one corner's Liberty list (``SLOW_LIB_FILES`` or ``FAST_LIB_FILES`` of the flow), the routed database and its SPEF, reads the SDC with the tree built, propagates the clocks and applies the 5% derate. Slacks cover setup, hold, recovery and removal. ``route_violations`` is the final count of the detailed router, checked against its DRC report.

Figures of the flow bench on one thread in the CI run, ``signoff run signoff/novrlm.toml`` in ``bash .ci/run`` on a clean clone of commit e75360d, started on 2026-12-21 at 10:05 UTC:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Value
     - Row limit
     - Unit
   * - ``route_violations``
     - 0
     - at most 0
     -
   * - ``derate_pct``
     - 5
     - at least 5
     - %
   * - ``symbol_window_early_ps``, ``symbol_window_late_ps``, ``ck2_uncertainty_ps``
     - 16.0, 146.0, 10.0
     -
     - ps
   * - ``setup_slack_slow_ns``
     - 0.0116
     - at least 0
     - ns
   * - ``hold_slack_slow_ns``
     - 0.0197
     - at least 0
     - ns
   * - ``setup_slack_fast_ns``
     - 0.0606
     - at least 0
     - ns
   * - ``hold_slack_fast_ns``
     - 0.0101
     - at least 0
     - ns
   * - ``output_change_latest_slow_ps``
     - 124.4
     - at most 136 (146 less ck2's 10 ps)
     - ps
   * - ``output_change_earliest_fast_ps``
     - 63.3
     - at least 26 (16 plus ck2's 10 ps)
     - ps
   * - ``core_area_um2``
     - 1185.1
     -
     - um²

The window figures have no row of their own, because the slack rows already hold them. In the CI run the ORFS steps took 17.9 CPU minutes, 12.6 of them in detailed routing (483, 28 and 0 violations after the three passes), on a machine that ran the unchanged benches 19 to 30% slower than at 03:46 UTC. A bench run of the same configuration at 06:34 UTC (``signoff sim signoff/novrlm.toml flow``) gave the same figures in 13.8 minutes of wall time. The CI run of 2026-12-21, 03:46 UTC, on the window of 16 to 131 ps with no uncertainty on ck2, gave setup and hold slacks of 5.7 and 17.7 ps at the slow corner and 55.5 and 8.0 ps at the fast corner, and a window of 63.0 to 125.3 ps.

.. figure:: logic_layout.png

   Routed logic, metal layers M1 to M7 (signals on M2 to M5, supply stripes on M5 and M6), drawn by ``bench/plot_layout.py`` from the flow bench of the CI run.

To redraw the picture from a run, give the run's folder::

    $PYTHON_EXE bench/plot_layout.py --work build/flow

Run time
--------

About three quarters of the flow's CPU time goes to detailed routing. The router works through the die in windows of 4 um (seven global-routing cells of 0.57 um), and its first two passes reroute every window that holds a violation. The first pass leaves 600 to 900 violations, mostly end-of-line keep-outs on M2 and connectivity rechecks, spread so evenly that nearly every window holds one, so the second pass routes the whole die again. Each of these two passes takes 5.5 to 9.5 CPU minutes. Global routing uses at most 24% of any layer, so the time does not come from congestion, and the passes that follow are shorter. Before the change, the router also worked out the pins' access points twice, once for global routing and once for detailed routing (126 and 121 CPU s in the run of 19:33 UTC), and about 100 s of each went to checking the access points of every pair of abutting cells against each other (3,787 instances in 2,272 runs of abutting cells).

In a first round, on 2026-12-20, three settings and the script's default changed:

.. list-table::
   :header-rows: 1
   :widths: 32 22 46

   * - Setting
     - Value (before)
     - Effect
   * - ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
     - 1 site (0)
     - no cell abuts another, and pin access takes 35 CPU s instead of 126 s to 135 s
   * - ``DETAILED_ROUTE_ARGS``
     - stock arguments and ``-no_pin_access`` (stock arguments)
     - the detailed router reads the access points that global routing stored, and routes exactly as before (804 violations after the first pass on the same placement)
   * - ``PLACE_DENSITY``
     - 0.40 (0.50)
     - 644 violations after the first pass instead of 723, and the passes after the second take 1.3 CPU minutes instead of about 3.5
   * - ``FLOW_CORES`` default of ``run_flow.sh``
     - 1 (4)
     - placement, clock tree and global routing took 14 to 28% less CPU time on one thread than on two (runs of 21:19 and 21:35 UTC)

The settings were compared in two runs on one thread started together on 2026-12-20 at 22:00 UTC, one on the earlier settings (``/tmp/flow_helper/run_base1``) and one on the present ones (``/tmp/flow_helper/run2``). The figures are user and system time of the whole script, from ``/usr/bin/time``.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Stage (CPU s)
     - Before
     - After
   * - Synthesis
     - 17
     - 17
   * - Floorplan, placement and clock tree
     - 147
     - 140
   * - Global routing (pin access)
     - 178 (135)
     - 74 (35)
   * - Detailed routing (pin access, passes 1 to 4)
     - 1338 (134, 561, 439, 148, 26)
     - 1080 (0, 505, 471, 70, 12)
   * - Fill, extraction and reports
     - 62
     - 48
   * - Sign-off timing and the script's own steps
     - 49
     - 49
   * - Whole script, CPU
     - 29.8 min
     - 23.5 min
   * - Whole script, wall
     - 29.7 min
     - 23.4 min

On two threads the earlier settings took 25.5 CPU minutes and 16.0 minutes of wall time (started 19:33 UTC), and the new settings without the lower density 24.9 and 14.9 minutes (started 21:19 UTC). CPU time on this shared machine moves by a third with the load of other jobs. The same first routing pass on the same placement took 371 s in one run and 505 s in another.

Other settings were tried and left out. Each was a whole flow or a routing run on the same placement, and none shortened the two full passes by more than the spread between runs:

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - Setting
     - First pass (violations, CPU)
   * - ``CORE_UTILIZATION = 55`` and ``PLACE_DENSITY = 0.65`` with the padding (die 31.6 um)
     - 908, 449 s, and a fifth pass of 315 s for the last violation
   * - ``MAX_ROUTING_LAYER = M5``
     - 726 to 787, 402 to 417 s
   * - M2 and M3 capacity cut to 25% and 40% in global routing
     - 539 to 563, 340 to 415 s
   * - signal routing from M3 up
     - the router found no path for several nets and stopped
   * - without the 960-cut V1 arrays of the M1 and M2 rails
     - pin access unchanged (130 s), first pass no faster

With the stock router the flow stays near 20 CPU minutes or more on this logic, because the stages other than detailed routing take about 5.5 CPU minutes and each of the two full routing passes takes 5.5 or more. ORFS's own ``gcd`` on asap7, run on the same machine, took 22 CPU s for its first pass on 430 instances (63 violations), about 0.05 CPU s an instance against 0.1 to 0.15 here, so the router's cost on this design is of the usual order for the platform.

Routing passes
~~~~~~~~~~~~~~

The stock router's table reroutes every window that holds a violation in its second and third passes, whole, as in the first. On this logic the first pass leaves violations in nearly every window, so those passes route the die again. ``flow/route_passes.tcl`` runs the passes itself: ``detailed_route`` is called with ``-single_step_dr``, which reads the design, assigns the tracks and stops, and the script then calls ``drt::step_dr`` once a pass with the nine fields of a line of the router's table and commits the routes with ``drt::step_end``. The first pass routes every net in windows of ten global-routing cells (5.7 um) instead of seven; the passes after it rip up only the nets in violations, with three maze passes each; the stock table's repair passes (its lines 3 to 64) follow for a layout that these leave unfinished. OpenROAD's source calls ``-single_step_dr`` an interface for developing the router's schedule and leaves it out of the command's help.

Schedules were compared on one placement (the global routing of a flow with the two settings above), each a routing run on one thread, started four, four and three together at 02:34, 02:55 and 03:08 UTC on 2026-12-21 (``/tmp/drt2``). The seconds are wall seconds of each pass, whose sum is within 0.3% of the run's user and system time:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Schedule
     - First pass (violations)
     - Then (violations)
     - Routed, CPU s
   * - stock table, driven pass by pass (the same violations as the stock command at every pass)
     - 437 (875)
     - 436 (64), 138 (38), 44 (0)
     - 1055
   * - first pass stock, then rip-up of the nets in violations, windows of 7, 3 maze passes
     - 441 (875)
     - 300 (32), 31 (0)
     - 772
   * - the same with 2 maze passes
     - 432 (875)
     - 346 (53), 39 (6), 8 (3), 4 (3), 253 (0)
     - 1083
   * - the same in windows of 5
     - 430 (875)
     - 527 (75), 78 (2), 12 (0)
     - 1047
   * - first pass stock, then windows of 5 rerouted whole
     - 434 (875)
     - 568 (119), 143 (38), 45 (0)
     - 1190
   * - first pass stock, then windows of 3 rerouted whole
     - 447 (875)
     - 1064 (135), 145 (30), 22 (0)
     - 1679
   * - first pass with 1 maze pass, then as the second line
     - 346 (1491)
     - 366 (42), 44 (0)
     - 756
   * - first pass in windows of 10, then as the second line
     - 365 (557)
     - 334 (27), 57 (0)
     - 756
   * - first pass in windows of 10 with 1 maze pass, then as the second line
     - 306 (1164)
     - 382 (38), 43 (0)
     - 731
   * - first pass in windows of 14, then as the second line
     - 454 (603)
     - 318 (47), 32 (0)
     - 804
   * - windows of 10 throughout (the flow's schedule)
     - 403 (557)
     - 275 (27), 29 (0)
     - 707

On the flow's own run (``signoff sim signoff/novrlm.toml flow``, started 03:22 UTC) detailed routing took 770 CPU s with 557, 27 and 0 violations after its three passes, the whole bench 1,095 CPU s (18.3 minutes, user and system time from ``/usr/bin/time``), and the figures stayed within 1.1 ps of the earlier ones (hold at the slow corner 17.7 ps instead of 17.6 ps, at the fast corner 8.0 ps instead of 7.6 ps). The layout fault's flow, started beside it, took 1,047 CPU s and failed setup at the slow corner by 77.2 ps as before.

The plan aims the whole flow at 8 CPU minutes, and it takes 11 to 18 on the machines seen (11.0 for the whole bench in ``signoff sim signoff/novrlm.toml flow`` started 2026-12-21 at 13:14 UTC, 10.9 minutes on one thread in the CI run of 13:48 UTC, 17.9 CPU minutes of ORFS steps in the CI run of 10:05 UTC on a slower machine, and 18.3 for the whole bench at 03:22 UTC). The layout fault no longer routes (the routing gate above), so the flow runs once in full in a CI run. What was tried and measured, besides the schedules above:

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - Trial (2026-12-21, one thread)
     - Result
   * - ``MAX_ROUTING_LAYER = M5`` on one placement routed for M2 to M7 (``/tmp/drt``)
     - first pass 332 s against 429 s, the same 644 violations; kept (the first round's trial of it, in the table above, compared whole flows, each on its own placement)
   * - ``SKIP_REPORT_METRICS = 1``
     - the final report takes 19 to 30 s instead of 37 s, and the stages before routing a few seconds less each; kept
   * - ``CORE_UTILIZATION`` 50 and 60 with ``PLACE_DENSITY`` 0.55 and 0.65 (dies 33.0 and 30.4 um)
     - 12.3 and 12.0 mm of wire against 14.0 mm, first pass 304 and 309 s with 810 and 934 violations, second pass 463 s at 60%; at 70% the placement after the clock tree could not be legalised
   * - two free sites beside every cell
     - detailed routing 19.1 CPU minutes against 15.1 in a run started with it
   * - every second routing track on M2 to M5
     - pin access found no legal access for many cells (DRT-0085)
   * - a copy of the RTL with synchronous resets (a trial only: it changes the logic's function), which maps to flops without set and reset pins and needs no tie cells
     - first pass 335 s with 680 violations, second 345 s: the asynchronous flops and their 491 tie cells are not what makes the router slow
   * - ORFS's own ``gcd`` on asap7 with the same tools (``/tmp/gcd``)
     - first pass 18 s for 765 um of wire, 24 ms a micrometre, against 27 ms here

The router's cost follows the wire that it lays, about 25 ms a micrometre on this platform, and this logic needs 12 to 14 mm of wire on any floorplan tried. One pass over it costs 300 to 450 CPU s, and the stages other than detailed routing take about 4.5 CPU minutes (synthesis 0.3, floorplan to clock tree 2.5, global routing 1.0, fill, extraction and report 0.8, timing 0.3). Eight minutes would leave about 3.5 minutes for detailed routing, less than its first pass, so that aim is out of reach with this router and the logic's present function. It stays open in ``signoff/pending`` with the flow's figure.

Layout fault
------------

``tests/faults/flow_regular_threshold.patch`` removes ``ASAP7_USE_VT = SLVT`` from ``flow/config.mk``, so the flow builds the logic from the platform's regular-threshold cells. The symbol outputs change too late at the slow corner, so the row ``setup_slow`` fails. The flow stops at the routing gate: in ``signoff sim signoff/novrlm.toml flow`` on a patched copy (started 2026-12-21 at 13:14 UTC, 135 CPU s) the slack after the clock tree was -75.3 ps and the latest change 211.3 ps. Routed to the end before the gate existed, as below, the same fault gave -77.2 ps. In ``bash flow/run_flow.sh`` on a patched copy of the project (``/tmp/flow_helper/run_fault``, started on 2026-12-20 at 22:32 UTC on one thread, 25.6 CPU minutes), the router left no violation, the latest change at the slow corner was 208.3 ps and ``setup_slack_slow_ns`` was -0.0773, while the other five rows were met. With the routing passes of ``flow/route_passes.tcl`` and signals up to M5 (``/tmp/ff2``, started 2026-12-21 at 03:22 UTC, 17.4 CPU minutes) the router again left no violation, the latest change was 208.2 ps and the slack -0.0772 ns.
