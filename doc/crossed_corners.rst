Crossed corners
===============

The locked corners move process, supply, temperature and the passives together (tt at 0.70 V and 25 °C, ss at 0.665 V, 105 °C, rscale 1.2 and cscale 1.1, ff at 0.735 V, 0 °C, rscale 0.8 and cscale 0.9). The specification lets each of them sit anywhere in its own range (0.70 V ±5%, 0 to 105 °C, resistors ±20%, capacitors ±10%), so a block can also meet slow transistors when cold, or fast transistors with high resistors. Before the corners count as closed, the shortest bench of every block is run once at the four crossings below. These runs are kept outside CI, and the locked corners stay as they are.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (°C)
     - rscale
     - cscale
     - What it crosses
   * - ss_cold
     - ss
     - 0.665
     - 0
     - 1.2
     - 1.1
     - slow and cold
   * - ff_hot_low
     - ff
     - 0.665
     - 105
     - 0.8
     - 0.9
     - fast and hot at low supply
   * - ss_passive_low
     - ss
     - 0.665
     - 105
     - 0.8
     - 0.9
     - slow transistors, low resistors and capacitors
   * - ff_passive_high
     - ff
     - 0.735
     - 0
     - 1.2
     - 1.1
     - fast transistors, high resistors and capacitors

Every crossing keeps the wire load of 0.15 fF on every leaf net. The channel is a passive bench model that no corner changes, so it is not crossed.

Running the crossings
---------------------

You run every bench at every crossing with::

    python3 bench/crossed_corners.py --jobs 1

``--jobs 2`` runs two benches at once, one core each. ``--bench NAME`` and ``--crossing NAME`` narrow the run, and ``--table-only`` rewrites the tables from earlier runs. The script exits 1 when any row is missed or any run is missing.

The script writes a scratch configuration, ``build/crossed/crossed.toml``, from ``signoff/novrlm.toml``. It can't include ``signoff/novrlm.limits.toml``, because that file's tt, ss and ff corners would stand beside the crossings and an included corner can't be replaced. It copies the kind, kit and ``[models]`` from the limits file instead, takes ``[library]``, ``[spice]``, the benches and their rows from the project's configuration, and drops each row's ``corners`` so that every row holds at every crossing. Each bench then runs once per crossing with::

    signoff sim build/crossed/crossed.toml BENCH --corner CROSSING -j 1 --out build/crossed/runs/CROSSING/BENCH

The outputs are in ``build/crossed``: ``results.csv`` (every row at every crossing), ``runs.csv`` (each run's command, exit code, CPU time and the first ten digits of its deck's SHA-1), ``ranges.json`` (the impedance range) and ``figures.json`` (every figure of every log). The CPU time is that of the whole ``signoff sim`` command with its ngspice runs, taken from ``wait4``.

Benches
-------

``serialiser_order``, ``injection_dac`` and ``comparator`` run as the project configures them, the serialiser with the symbols changing 16, 31 and 131 ps after ck2 (``data_shift`` of -15 ps, 0 and 100 ps). These runs are of the serialiser, muxes and order deck as they were before latch b moved to ``ck2`` resampled by ``ck4_2`` and the muxes were balanced on their real loads (doc/failures.rst); the crossings were not run again on the present design. The injection DAC and comparator decks run whole (``.param part = 2``).

The driver's impedance range is measured on private copies of ``bench/driver_zout.sp`` (``build/crossed/driver_zout_zq1.sp`` and ``driver_zout_zq30.sp``), with zq_up and zq_down written in and the injection on at dac_msb 40 and dac_lsb 43. The sequencer flags a search that ends on code 0 or 31 as out of range, so codes 1 and 30 are the furthest that a passing calibration can leave. The trim covers 50 ohm ±10% when every level at code 1 reads at least 55 ohm (row ``zout_trim_top``) and every level at code 30 at most 45 ohm (row ``zout_trim_bottom``).

The script then searches both codes at each crossing bit by bit, as the sequencer does, on a third copy (``driver_zout_search.sp``). At level 3 every leg pulls txp up and txn down, so ``zout_p3`` steers zq_up and ``zout_n3`` steers zq_down, and a bit is kept when the pad still reads above 50 ohm with it set. Of the code found and the next one up, the one nearer 50 ohm is kept. The driver deck at these codes (``driver_zout_trimmed``) must hold 45 to 55 ohm at every level. Note that this search uses the driver deck's own impedance, not the logic's comparisons against rext, so the logic may land one code away.

``bench/replica.sp`` has its ``.param part`` line, so its DC part (part 1) is run on private copies. ``replica_dc`` runs at the reset codes (13, 13, 40, 43, trim 32) and ``replica_dc_trimmed`` at each crossing's searched zq codes. The replica's comparator decisions (part 3) are not run.

The decks under ``build/crossed`` whose codes follow the crossing hold the codes of the last crossing searched. Each run folder keeps the deck that it ran as ``run.sp``.

Results
-------

Every figure is from the schematic. The runs were made on 2026-12-20 by ``python3 bench/crossed_corners.py --jobs 1`` in four batches, each narrowed with ``--bench``: the serialiser, then the driver range, injection DAC and comparator, then ``replica_dc``, then ``driver_zout_trimmed`` with ``replica_dc_trimmed``. These are runs of their own, outside CI. The figures were taken on the decks as they stood before the comparator, order, injection and replica decks were shortened for CI's CPU budget, and the crossed-corner benches were not run again since (``make crossed-corners`` reruns them). The later change of the channel model to 80 sections does not enter them, because none of these benches includes the channel.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_passive_low
     - ff_passive_high
   * - serialiser_order, wrong symbols at -15, 0 and 100 ps (384 compared)
     - at most 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - injection_settling (%)
     - at most 5
     - 1.97
     - 1.88
     - 1.88
     - 2.21
   * - injection_replica_ratio
     - 7.84 to 8.16
     - 8.000
     - 7.995
     - 7.997
     - 8.000
   * - injection_code_settling (ns)
     - at most 32
     - 0.60
     - 0.62
     - 0.67
     - 1.90
   * - injection_ratio
     - 1.96 to 2.04
     - 2.00
     - 2.00
     - 2.00
     - 2.00
   * - comparator_trim_range_negative (mV)
     - at least 40
     - **38.58, missed**
     - 50.58
     - 47.98
     - 45.80
   * - comparator_trim_range_positive (mV)
     - at least 40
     - **37.34, missed**
     - 49.35
     - 46.61
     - 44.47
   * - comparator_trim_step (mV)
     - at most 2
     - 1.29
     - 1.69
     - 1.60
     - 1.52
   * - comparator_trim_monotonic (mV)
     - at least 0.1
     - 1.13
     - 1.26
     - 1.32
     - 1.27
   * - comparator_resolve (ps)
     - at most 1000
     - 775
     - 432
     - 615
     - 475
   * - zout_trim_top, lowest level at zq 1/1 (ohm)
     - at least 55
     - 83.2
     - 55.4
     - 57.3
     - 81.3
   * - zout_trim_bottom, highest level at zq 30/30 (ohm)
     - at most 45
     - 43.8
     - 30.1
     - 34.2
     - 40.7
   * - zout_trimmed_low and zout_trimmed_high (ohm)
     - 45 to 55
     - 49.7 to 51.4
     - 49.9 to 51.5
     - 49.4 to 51.9
     - 50.0 to 50.6
   * - replica_level_error at the reset codes (mV)
     - at most 2.5
     - **34.2, missed**
     - **36.8, missed**
     - **25.4, missed**
     - **27.5, missed**
   * - replica_level_error at the searched codes (mV)
     - at most 2.5
     - **3.32, missed**
     - **3.47, missed**
     - **2.97, missed**
     - 1.60

The driver at the searched codes gives these figures (``driver_zout_trimmed``):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passive_low
     - ff_passive_high
   * - zq_up, zq_down found
     - 20, 22
     - 4, 6
     - 6, 8
     - 18, 19
   * - Swing (Vppd)
     - 0.706
     - 0.703
     - 0.705
     - 0.775
   * - RLM, untrimmed DAC codes
     - 0.997
     - 0.996
     - 0.998
     - 0.995
   * - Replica load, up and down half (ohm)
     - 413.1, 396.2
     - 418.4, 393.6
     - 415.6, 389.5
     - 405.9, 398.4

The serialiser's latency is 296 to 320 ps and its skew of out against outb at most 2.9 ps at every crossing. The comparator resolves every decision and resets cleanly (no resolve or reset errors) at every crossing.

CPU time
--------

Each run is one ``signoff sim`` command as given above, on one core. The times are in CPU seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_passive_low
     - ff_passive_high
   * - serialiser_order (three transients)
     - 607
     - 535
     - 550
     - 615
   * - injection_dac
     - 188
     - 56
     - 83
     - 100
   * - comparator
     - 325
     - 236
     - 167
     - 213
   * - driver_zout_zq1
     - 10
     - 6
     - 6
     - 8
   * - driver_zout_zq30
     - 8
     - 5
     - 6
     - 8
   * - driver_zout_search (five runs)
     - 29
     - 25
     - 26
     - 34
   * - driver_zout_trimmed
     - 7
     - 6
     - 4
     - 8
   * - replica_dc
     - 16
     - 8
     - 8
     - 13
   * - replica_dc_trimmed
     - 14
     - 6
     - 7
     - 11

The four crossings take about 66 CPU minutes in all, of which the serialiser takes 38. The probe runs under What failed are not counted.

What failed
-----------

The comparator's offset trim reached 38.6 mV (code 0) and 37.3 mV (code 63) at ss_cold, against 40 mV each way. The same crossing moved to 105 °C, which is the locked ss corner, gave 47.3 and 45.9 mV (``signoff sim build/crossed/crossed.toml comparator --corner ss_cold --at temp=105 -j 1 --out build/crossed/probe/ss_cold/comparator_105c``, 268 CPU seconds), so the cold temperature alone cost the trim about a fifth of its reach. The largest step at any crossing was 1.69 mV (ff_hot_low), so the strength could grow by up to 18% before a step passed 2 mV.

This is mended. The trim unit is now 0.6 fF instead of 0.5 fF, with 28 fF kept fixed on each integrating node, and both crossings are rows of the project's configuration that CI runs at the locked ss and ff corners with the crossing's temperature and supply (``comparator_trim_range_cold`` at ss and 0 °C, ``comparator_trim_step_hot`` at ff, 0.665 V and 105 °C). In the clean-clone CI run of 2026-12-21, started 03:46 UTC (``signoff run signoff/novrlm.toml`` in ``bash .ci/run``), they read 43.00 and 41.61 mV at ss and 0 °C and a largest step of 1.90 mV at ff, 0.665 V and 105 °C. The comparator figures in the table above are from the cell before the change.

The replica's levels miss the main driver's by more than 2.5 mV at three crossings. At the reset codes the main driver is far from 50 ohm there, and the replica, which copies the driver into a load on the same codes, sits 25 to 37 mV off. That result is expected, because the level trim runs only after the impedance calibration. At the searched codes the error is 3.0 to 3.5 mV at ss_cold, ff_hot_low and ss_passive_low. The load's up half reads 413 to 418 ohm and its down half 389 to 396 ohm there, against 400 ohm. One zq code moves the load by 9 to 14 ohm, so the error depends strongly on which code the calibration leaves:

.. list-table::
   :header-rows: 1

   * - Crossing
     - zq_up, zq_down
     - Level error (mV)
     - Load up, down (ohm)
   * - ss_cold
     - 19, 22
     - 5.20
     - 421.9, 396.0
   * - ss_cold
     - 20, 22 (searched)
     - 3.32
     - 413.1, 396.2
   * - ss_cold
     - 21, 22
     - 2.62
     - 404.7, 396.5
   * - ss_cold
     - 20, 21
     - 4.97
     - 412.8, 404.4
   * - ss_cold
     - 20, 23
     - 2.56
     - 413.4, 388.4
   * - ff_hot_low
     - 3, 6
     - 6.60
     - 432.8, 393.5
   * - ff_hot_low
     - 4, 6 (searched)
     - 3.47
     - 418.4, 393.6
   * - ff_hot_low
     - 5, 6
     - 1.02
     - 405.1, 393.7
   * - ff_hot_low
     - 4, 5
     - 6.10
     - 418.3, 406.3
   * - ff_hot_low
     - 4, 7
     - 0.97
     - 418.5, 381.7

These runs used ``replica_dc_trimmed`` with the codes written in and ``--out build/crossed/probe/CROSSING/replica_UP_DOWN``. The codes that the logic finds against rext decide the figure. At the locked corners the blocks bench prints it on the trained codes as the stretch row ``replica_level_error_trained`` (3.2, 5.5 and 3.1 mV at tt, ss and ff in the CI run of 2026-12-21, 03:46 UTC, over the 2.5 mV target), while RLM after trim is still 0.9949 or better. It is not mended, and it stays listed here and in doc/failures.rst: a finer zq step or a load built from the legs' own structure would be needed.

The trim's top end is thin at ff_hot_low, where code 1 gives 55.4 ohm at its lowest level. The search there ends at codes 4 and 6, three codes from the end of the range.
