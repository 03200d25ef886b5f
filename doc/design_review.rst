Design review
=============

The plan was reviewed before design work by reading and arithmetic, without simulation, and each finding below changed the plan. A second reading of the plan later raised four more cases (R1 to R4), and a review of the first lane as built raised L1 to L5. The last column names the test or run that covers each case, or the part that will cover it when it is built. Rows whose part is not built yet are also listed in ``signoff/pending``.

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
     - The project's rows ``driver_zout_typical_low`` and ``driver_zout_typical_high`` hold the driver deck's single-ended impedance at all four levels, injection on, to 45 to 55 ohm at tt, and ``driver_zout_corner_low`` and ``driver_zout_corner_high`` at ss and ff on each corner's fixed codes. The specification's zout rows at every corner need the blocks bench, which is not built yet.
   * - 3
     - A single-ended level trim follows common mode, which headroom moves between states, and costs up to 0.06 of RLM.
     - high
     - The replica's differential output is compared with a differential pair of ladder taps. Each replica output is averaged with one tap through matched resistors, so one comparator pair sees (txp + low tap)/2 against (txn + high tap)/2 (case R3).
     - The project's rows ``replica_outer_flip``, ``replica_inner_flip`` and ``replica_swap_flip`` (bench ``replica_levels`` at tt): the real comparator's decision flips between DAC codes 16 apart around the trip point at the outer and the inner level, and inverts with the inputs swapped. ``rlm_trimmed`` waits for the blocks bench.
   * - 4
     - A replica load made of an on-chip resistor follows rscale while the real termination does not, so trim lands on wrong currents at ss and ff.
     - high
     - The replica load is built from resistors and trim fingers on the zq codes, so it follows rext.
     - The project's row ``replica_level_error`` (bench ``replica_levels`` at tt, 0.96 mV between the replica's and the main driver's levels, load 399.1 and 399.5 ohm a side). Runs of the same deck at ss and ff from scratch configurations gave 2.30 mV and 1.38 mV. The check at ss and ff on the logic's codes waits for the blocks bench.
   * - 5
     - A 20 mV comparator offset moves the impedance trip point by 11% of 400 ohm, and the corner runs have no mismatch.
     - high
     - Both impedance searches run twice with the comparator inputs swapped and average the codes.
     - The logic bench's cases with a comparator offset of +20 mV and -20 mV in the model (row ``logic_bench``): the offset null and the swapped and averaged searches keep the impedance codes within one code of the model's ideal. The replica mismatch bench over eight seeds is not built yet.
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
     - ``.ci/run`` prints its wall time. The logic fault is aimed at the logic bench, which runs once. The circuit and layout faults are not built yet.
   * - 9
     - The level loop needs 64 decisions, not 56.
     - low
     - Training table corrected.
     - The logic bench prints the decision count (98: 6 for the offset null, 32 for impedance, 60 for levels, because each final check takes six decisions) and the training time (5.20 us in the model at the tt table). The ``cold_training`` row itself waits for the blocks bench.
   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 20 mV comparator offset is 0.8 mA of injection, more than the range of either DAC search, so every search with swapped inputs ends on a rail and the average says nothing.
     - high
     - The comparator gets its own offset trim of at least 40 mV each way, nulled with equal inputs before the level searches, and swap and average remove only the residue. The logic bench trains with a 20 mV offset.
     - The project's rows ``comparator_trim_range_negative`` and ``comparator_trim_range_positive`` (46.6 mV and 45.3 mV at tt), ``comparator_trim_step`` and ``comparator_trim_monotonic``, and the logic bench's cases at +20 mV and -20 mV, which null the trim to codes 19 and 45. The slow corner was run once as a record (48.7 mV and 47.2 mV).
   * - R2
     - Nothing holds the routed logic's msb and lsb outputs to the time after ck2 that the serialiser expects, so a late change sends the previous word's symbol while the flow reports positive slack.
     - high
     - The symbols must change between 16 ps and 131 ps after ck2 at the transmitter pins. The order deck passes at both ends of that window and at the nominal 31 ps at tt, ss and ff. At tt it fails with the change at 0 ps (48 wrong symbols) and at 181 ps (184 wrong symbols).
     - The project's row ``serialiser_order`` (all three times, every corner). The routed logic's output constraints are not built yet (logic flow).
   * - R3
     - At the outer level txn sits near an NMOS threshold and txp near VDD, so a comparator pair fed with txp and txn is fully steered and has little gain at its trip point.
     - high
     - Average through matched resistors and compare (txp + low tap)/2 with (txn + high tap)/2 on one pair, so both inputs sit near VDD/2. The model's comparator is taken from transistor runs at these levels.
     - The replica averages each output with a ladder tap through matched 200 kohm arms on one input pair. The rows ``replica_outer_flip`` and ``replica_inner_flip`` take their decisions from the real comparator after ``valid`` at tt, and the averaging shifts the balance by -0.54 mV at the outer level and -0.015 mV at the inner level.
   * - R4
     - A one-LSB step after a level search moves the level by 0.2 to 0.4 mV, below the comparator's input noise, so good parts would often fail the final check.
     - medium
     - Step the level checks about 16 codes each way and take a majority of three decisions. The model's comparator carries input noise and repeated cold starts must pass.
     - The logic steps each DAC check 16 codes each way (each impedance check 2 codes) around the code that its unswapped search found, with a majority of three decisions at each end. The logic bench runs 20 cold starts with comparator noise at the measured 185 uV rms and prints how many reach calibrated codes (20 of 20 at tt).

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - In each injection DAC bit the source and its cascode shared a gate node held only through a 4-fin pass, so the cascode's gate-drain capacitance kicked it when the tail followed the pad. At tt with codes 40 and 43 a step of txp from level 3 to level 1 raised I_LSB from 0.34 mA to 1.27 mA one UI later, and the injection deck never saw it because both outputs sat on one ideal pad.
     - high
     - Every bit now sits on the iref node, which is the diode and a decoupling capacitor of 10 pF a unit cell, and each bit is switched at its drain by its own PMOS, so no gate node is ever switched. The bit's stack is 32 fins so that its inner node recovers within one UI.
     - The project's row ``injection_settling``: the injection deck steers between two pads driven through 50 ohm to the SST levels and prints the largest deviation of each current from 1 to 8 UI after a level step (1.92 %, 1.94 % and 2.20 % at tt, ss and ff, against 5 %).
   * - L2
     - The ss and ff lanes ran on the typical codes (zq 13 and 13), which give 58.7 ohm at ss and 39.6 ohm at ff at level 3, so the eye rows at ss were met at an operating point the design never uses.
     - medium
     - Until the logic's codes reach the lane, every corner runs on its own codes from the driver deck at that corner (zq 24 and 22 at ss, 5 and 5 at ff, DAC 40 and 43).
     - The driver deck at ss and ff (project rows ``driver_zout_corner_low`` and ``driver_zout_corner_high``) and the lane at every corner. The lane on the logic's codes waits for the blocks bench.
   * - L3
     - The near-end pads were 200 fF at every corner although they are on the die.
     - low
     - The transmitter's pads are {200f*cscale} in the lane, the driver deck and the injection deck. The far-end pads are the bench receiver's and stay 200 fF.
     - The lane's width rows at ss.
   * - L4
     - The lane costs about 3.9 CPU s a bit, and two thirds of its devices are in the driver slices, whose tap select slices 6 to 15 never use.
     - medium
     - Main-only slices without tap select, simulated as one instance a side.
     - Not built yet. The replica and comparator add 413 transistors to the transmitter, and the lane's CPU time at tt is stated in the README.
   * - L5
     - The lane printed each eye's width at zero height only, which says nothing about the width at the height the eye row asks for.
     - low
     - The lane also prints ``eye_width_25mv_ui``, the narrowest width at which every eye is open by more than 25 mV.
     - The lane's ``eye_width_25mv_ui`` at every corner, and the measurement tests with ramp eyes of known width at 0, 25 and 50 mV.
