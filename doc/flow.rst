Logic layout flow
=================

The lane logic (``rtl/``, top ``novrlm_logic``) is laid out with the stock OpenROAD flow (ORFS in ``$FLOW_HOME``) on the ASAP7 platform. ``flow/run_flow.sh`` runs the whole flow from synthesis to the streamed GDS, then times the routed layout (``6_final.odb`` with its extracted ``6_final.spef``) in two OpenROAD sessions, one for the slow corner and one for the fast corner, and prints the figures that the specification's flow rows read.

You can run it by hand, which puts every output in ``build/flow``::

    bash flow/run_flow.sh

or as the command bench ``flow``, which puts them in the bench's own folder::

    signoff sim signoff/novrlm.toml flow --corner tt

The flow uses four threads. Set ``FLOW_CORES`` (1 to 4) to use fewer. The script exits non-zero when a flow step fails, when a result, the routing log or a Liberty list is missing, or when a figure cannot be read from the timing logs.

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
     - 35% core utilisation, square core, 2 um margin, placement density 0.50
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

The serialiser needs ``msb`` and ``lsb`` to change between 16 ps and 131 ps after ck2 at the transmitter pins, at every corner, clock insertion delay included. Both limits are constrained against ck2:

.. code-block:: tcl

    set_output_delay -clock ck2 -max [expr {500 - 131}] $symbol_ports
    set_output_delay -clock ck2 -min -16 $symbol_ports

so a setup slack of zero on these ports is a change at 131 ps and a hold slack of zero is a change at 16 ps. The flow repairs both on both corners, and the sign-off timing reports the window it measured: the latest change at the slow corner and the earliest at the fast corner.

The late limit at the slow corner binds. In the run below the latest path is about 56 ps of clock insertion (two levels of ``BUFx8``), 55 ps from clock to ``QN`` of the output flop and 14 ps for the inverter that drives the pin, which leaves about 7 ps. The 16 output flops are placed next to the ``clk_ser`` pin and their own pins, and the outputs carry no port buffer. With regular-threshold cells the same path misses the limit by 76 ps (see the layout fault below).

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

Figures of ``signoff sim build/scratch/h1_flow.toml flow --corner tt`` (a copy of ``signoff/novrlm.toml`` with the ``flow`` bench), started on 2026-12-20 at 13:24 UTC:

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
   * - ``setup_slack_slow_ns``
     - 0.0066
     - at least 0
     - ns
   * - ``hold_slack_slow_ns``
     - 0.0221
     - at least 0
     - ns
   * - ``setup_slack_fast_ns``
     - 0.0562
     - at least 0
     - ns
   * - ``hold_slack_fast_ns``
     - 0.0080
     - at least 0
     - ns
   * - ``output_change_latest_slow_ps``
     - 124.4
     - at most 131
     - ps
   * - ``output_change_earliest_fast_ps``
     - 63.2
     - at least 16
     - ps
   * - ``core_area_um2``
     - 1185.1
     -
     - um²

The window figures have no row of their own, because the slack rows already hold them. The run took 19 minutes of wall time and 44 minutes of CPU time with four threads, and detailed routing took 10 minutes of that. An earlier run of the same design with three threads (``FLOW_CORES=3``) gave the same figures in 13.6 minutes and 29 CPU minutes.

.. figure:: logic_layout.png

   Routed logic, metal layers M1 to M7, drawn by ``bench/plot_layout.py`` from the run above.

To redraw the picture from a run, give the run's folder::

    $PYTHON_EXE bench/plot_layout.py --work build/flow

Layout fault
------------

``tests/faults/flow_regular_threshold.patch`` removes ``ASAP7_USE_VT = SLVT`` from ``flow/config.mk``, so the flow builds the logic from the platform's regular-threshold cells. The flow runs to the end, and the symbol outputs change too late at the slow corner, so the row ``setup_slow`` fails. In ``signoff sim build/scratch/h1_flow.toml flow --corner tt`` on a patched copy of the project (started on 2026-12-20 at 13:07 UTC), the router left no violation, the latest change at the slow corner was 206.6 ps and ``setup_slack_slow_ns`` was -0.0756, while the other five rows were met.
