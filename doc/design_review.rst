Design review
=============

The plan was reviewed before design work by reading and arithmetic, without simulation, and each finding below changed the plan. A second reading of the plan later raised four more cases (R1 to R4). The last column names the test or run that covers each case, or the part that will cover it when it is built. Rows whose part is not built yet are also listed in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With ck2 rising with ck4_0, stream 0 must be retimed before the ck2 edge at 4 UI and stream 3 after it, so a single select polarity sends the symbols out of order.
     - high
     - Symbols 2, 3, 6 and 7 pass latches that are transparent while ck2 is low, streams 2 and 3 select on inverted ck2 and are retimed on ck4_1 and ck4_2. Stream 1 is retimed on ck4_0, where ck2 itself changes, so it selects on ck2 resampled by ck4_2.
     - The serialiser order deck (bench ``serialiser_order``) at tt, and the lane at tt. The ss run of the order deck is not in CI yet.
   * - 2
     - At the top level the pad leaves the injection source and its switch about 91 mV at ss with I_S = 2 mA, so the pad impedance falls to about 42 ohm.
     - high
     - I_S is held at or below 1 mA at every corner.
     - The driver deck (bench ``driver_zout``) prints the single-ended impedance at all four levels with the injection attached and on, at tt. The zout rows at every corner need the blocks bench, which is not built yet.
   * - 3
     - A single-ended level trim follows common mode, which headroom moves between states, and costs up to 0.06 of RLM.
     - high
     - The comparator has two input pairs and compares (txp - txn) of the replica with a differential pair of ladder taps.
     - Not built yet (replica_driver, strongarm_comparator, blocks bench).
   * - 4
     - A replica load made of an on-chip resistor follows rscale while the real termination does not, so trim lands on wrong currents at ss and ff.
     - high
     - The replica load is built from resistors and trim fingers on the zq codes, so it follows rext.
     - Not built yet (replica_driver, blocks bench).
   * - 5
     - A 20 mV comparator offset moves the impedance trip point by 11% of 400 ohm, and the corner runs have no mismatch.
     - high
     - Both impedance searches run twice with the comparator inputs swapped and average the codes.
     - Not built yet (logic, replica bench).
   * - 6
     - De-emphasis ignored the injection, which follows main data only, so five post slices give 6.8 dB at ss.
     - medium
     - The largest setting is six slices.
     - The driver deck prints de-emphasis at six slices at tt. The deemphasis rows need the blocks bench, which is not built yet.
   * - 7
     - The eye budget divided the ISI by three. A PAM4 eye is swing x (h0/3 - sum|hk|).
     - high
     - Budget rewritten, residual ISI after the post tap must be 0.10 or less.
     - The channel bench computes the pulse response with both pads and the budget for post settings 0 to 6 (doc/channel.rst). The lane's eye rows.
   * - 8
     - The CPU budget left out the blocks stage, counted each fault once and ran too few bits.
     - medium
     - Lane about 330 bits, faults aimed at short benches.
     - ``.ci/run`` prints its wall time. Faults are not built yet.
   * - 9
     - The level loop needs 64 decisions, not 56.
     - low
     - Training table corrected.
     - Not built yet (model, cold_training row).
