Design review
=============

The plan was reviewed before design work by reading and arithmetic, without simulation, and each finding below changed the plan. A second reading of the plan later raised four more cases (R1 to R4), and a review of the first lane as built raised L1 to L5. The last column names the test or run that covers each case. The figures named there come from the whole sign-off run of 2026-12-20 at 09:27 UTC unless the row says otherwise.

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
     - The specification's rows ``zout_low`` and ``zout_high``: the blocks stage measures both pads at all four levels with the injection on, at the codes the logic trains in the model at every corner (48.9 to 51.7 ohm at tt, 46.1 to 50.2 ohm at ss, 48.7 to 52.3 ohm at ff). The replica's rext-leg fault must fail ``zout_low``.
   * - 3
     - A single-ended level trim follows common mode, which headroom moves between states, and costs up to 0.06 of RLM.
     - high
     - The replica's differential output is compared with a differential pair of ladder taps. Each replica output is averaged with one tap through matched resistors, so one comparator pair sees (txp + low tap)/2 against (txn + high tap)/2 (case R3).
     - The project's rows ``replica_outer_flip``, ``replica_inner_flip`` and ``replica_swap_flip`` (bench ``replica_levels`` at tt): the real comparator's decision flips between DAC codes 16 apart around the trip point at the outer and the inner level, and inverts with the inputs swapped. ``rlm_trimmed`` at every corner on the trained codes (0.998, 0.995 and 1.000 at tt, ss and ff).
   * - 4
     - A replica load made of an on-chip resistor follows rscale while the real termination does not, so trim lands on wrong currents at ss and ff.
     - high
     - The replica load is built from resistors and trim fingers on the zq codes, so it follows rext.
     - ``rlm_trimmed`` at every corner (0.995 or better), the project's row ``replica_level_error`` (0.96 mV at the reset codes at tt) and the stretch row ``replica_level_error_trained``, which the blocks stage prints at every corner on the trained codes: 2.9, 5.5 and 3.1 mV at tt, ss and ff, over its 2.5 mV target, because the load follows the legs' residual trim error (doc/failures.rst).
   * - 5
     - A 20 mV comparator offset moves the impedance trip point by 11% of 400 ohm, and the corner runs have no mismatch.
     - high
     - Both impedance searches run twice with the comparator inputs swapped and average the codes.
     - The logic bench's cases with a comparator offset of +20 mV and -20 mV in the model (row ``logic_bench``): the offset null and the swapped and averaged searches keep the impedance codes within one code of the model's ideal. The replica mismatch bench (``replica``) trims over eight fixed seeds with 20 mV between every matched pair and prints each seed's impedance (rows ``zout_mismatch_low`` and ``zout_mismatch_high``, doc/mismatch.rst).
   * - 6
     - De-emphasis ignored the injection, which follows main data only, so five post slices give 6.8 dB at ss.
     - medium
     - The largest setting is six slices.
     - The specification's rows ``deemphasis_range`` and ``deemphasis_off`` at ss: the blocks stage runs the mux and driver deck with the injection on at the trained codes (9.65 dB with six slices, -0.62 dB with the tap off).
   * - 7
     - The eye budget divided the ISI by three. A PAM4 eye is swing x (h0/3 - sum|hk|).
     - high
     - Budget rewritten, residual ISI after the post tap must be 0.10 or less.
     - The channel bench computes the pulse response with both pads and the budget for post settings 0 to 6 (doc/channel.rst). The lane's eye rows.
   * - 8
     - The CPU budget left out the blocks stage, counted each fault once and ran too few bits.
     - medium
     - Lane about 330 bits, faults aimed at short benches.
     - ``.ci/run`` prints its wall time. The logic fault is aimed at the logic bench, the replica fault at the blocks bench's ``zout_low``, the serialiser fault at the order deck and the layout fault (regular-threshold cells) at the flow's ``setup_slow``. The layout fault reruns the whole flow (13.6 to 19.0 minutes of wall time in the flow runs of doc/flow.rst), so CI runs over its 30-minute aim.
   * - 9
     - The level loop needs 64 decisions, not 56.
     - low
     - Training table corrected.
     - The logic bench prints the decision count (98: 6 for the offset null, 32 for impedance, 60 for levels, because each final check takes six decisions) and the training time (5.20 us in the model at the tt table). The ``cold_training`` row holds the training time in the model on each corner's own table (5.20 us at tt, ss and ff).
   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 20 mV comparator offset is 0.8 mA of injection, more than the range of either DAC search, so every search with swapped inputs ends on a rail and the average says nothing.
     - high
     - The comparator gets its own offset trim of at least 40 mV each way, nulled with equal inputs before the level searches, and swap and average remove only the residue. The logic bench trains with a 20 mV offset.
     - The project's rows ``comparator_trim_range_negative`` and ``comparator_trim_range_positive`` at every corner (50.1 and 48.5 mV at tt), ``comparator_trim_range_cold`` at ss and 0 C (41.6 mV), ``comparator_trim_step``, ``comparator_trim_step_hot`` and ``comparator_trim_monotonic``, and the logic bench's cases at +20 mV and -20 mV, which null the trim to codes 19 and 44.
   * - R2
     - Nothing holds the routed logic's msb and lsb outputs to the time after ck2 that the serialiser expects, so a late change sends the previous word's symbol while the flow reports positive slack.
     - high
     - The symbols must change between 16 ps and 131 ps after ck2 at the transmitter pins. The order deck passes at both ends of that window and at the nominal 31 ps at tt, ss and ff. At tt it fails with the change at 0 ps (48 wrong symbols) and at 181 ps (184 wrong symbols).
     - The project's row ``serialiser_order`` (all three times, every corner), and the flow's SDC, which holds ``msb`` and ``lsb`` to 16 ps and 131 ps after a virtual ck2 at the ``clk_ser`` pin at both corners with the 5% derate. The rows ``setup_slow``, ``hold_slow``, ``setup_fast`` and ``hold_fast`` judge it (doc/flow.rst).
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
     - Every corner runs on the codes that the real logic finds in the model, whose table comes from block runs at that corner in the same run.
     - The lane at every corner (rows ``prbs``, ``eye_height`` and ``eye_width``) on the trained codes (25, 23, 38, 43 at ss and 5, 4, 44, 44 at ff), and the blocks stage's impedance, swing and RLM rows on the same codes.
   * - L3
     - The near-end pads were 200 fF at every corner although they are on the die.
     - low
     - The transmitter's pads are {200f*cscale} in the lane, the driver deck and the injection deck. The far-end pads are the bench receiver's and stay 200 fF.
     - The lane's width rows at ss.
   * - L4
     - The lane costs about 3.9 CPU s a bit, and two thirds of its devices are in the driver slices, whose tap select slices 6 to 15 never use.
     - medium
     - Slices 6 to 15 are main-only, simulated as one instance a side with mult=10. Without a tap select their legs switched one gate early and the eye at ss lost 0.1 UI of width, so the group keeps a tap select held on main data (doc/failures.rst).
     - The README states the lane's CPU time: 14 to 15 CPU minutes a corner with the blocks stage, 2.5 to 2.6 CPU s a bit, against about 23 before.
   * - L5
     - The lane printed each eye's width at zero height only, which says nothing about the width at the height the eye row asks for.
     - low
     - The lane also prints ``eye_width_25mv_ui``, the narrowest width at which every eye is open by more than 25 mV.
     - The lane's ``eye_width_25mv_ui`` at every corner, and the measurement tests with ramp eyes of known width at 0, 25 and 50 mV.
