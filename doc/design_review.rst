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
     - The project's row ``serialiser_order``, which runs the order deck at every corner, and the lane.
   * - 2
     - At the top level the pad leaves the injection source and its switch about 91 mV at ss with I_S = 2 mA, so the pad impedance falls to about 42 ohm.
     - high
     - I_S is held at or below 1 mA at every corner.
     - The project's rows ``driver_zout_typical_low`` and ``driver_zout_typical_high`` hold the driver deck's single-ended impedance at all four levels, injection on, to 45 to 55 ohm at tt. The specification's zout rows at every corner need the blocks bench, which is not built yet.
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
     - A scratch transient of the driver at tt gave 9.9 dB at six slices (doc/blocks.rst). It is not in CI, and the deemphasis rows at ss need the blocks bench, which is not built yet.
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

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 20 mV comparator offset is 0.8 mA of injection, more than the range of either DAC search, so every search with swapped inputs ends on a rail and the average says nothing.
     - high
     - The comparator gets its own offset trim of at least 40 mV each way, nulled with equal inputs before the level searches, and swap and average remove only the residue. The logic bench trains with a 20 mV offset.
     - Not built yet (strongarm_comparator, logic, replica bench).
   * - R2
     - Nothing holds the routed logic's msb and lsb outputs to the time after ck2 that the serialiser expects, so a late change sends the previous word's symbol while the flow reports positive slack.
     - high
     - The symbols must change between 16 ps and 131 ps after ck2 at the transmitter pins. The order deck passes at both ends of that window and at the nominal 31 ps at tt, ss and ff. At tt it fails with the change at 0 ps (48 wrong symbols) and at 181 ps (184 wrong symbols).
     - The project's row ``serialiser_order`` (all three times, every corner). The routed logic's output constraints are not built yet (logic flow).
   * - R3
     - At the outer level txn sits near an NMOS threshold and txp near VDD, so a comparator pair fed with txp and txn is fully steered and has little gain at its trip point.
     - high
     - Average through matched resistors and compare (txp + low tap)/2 with (txn + high tap)/2 on one pair, so both inputs sit near VDD/2. The model's comparator is taken from transistor runs at these levels.
     - Not built yet (strongarm_comparator, replica_driver, model).
   * - R4
     - A one-LSB step after a level search moves the level by 0.2 to 0.4 mV, below the comparator's input noise, so good parts would often fail the final check.
     - medium
     - Step the level checks about 16 codes each way and take a majority of three decisions. The model's comparator carries input noise and repeated cold starts must pass.
     - Not built yet (logic, model).
