Design review
=============

The plan was reviewed before design work by reading and arithmetic, without simulation, and each finding below changed the plan. A second reading of the plan later raised four more cases (R1 to R4), a review of the first lane as built raised L1 to L5, and a review of the built IP raised M1 to M12. The last column names the test or run that covers each case. The figures named there come from the whole sign-off run of 2026-12-20 at 09:27 UTC unless the row says otherwise.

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
     - The project's rows ``serialiser_order`` and ``serialiser_window``, which run the order deck at every corner, and the lane.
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
     - ``.ci/run`` prints its CPU minutes and wall time. The logic fault is aimed at the logic bench, the replica fault at the blocks bench's ``zout_low``, the serialiser fault at the order deck's nominal row ``serialiser_order`` (three runs, one a corner) and the layout fault (regular-threshold cells) at the flow's ``setup_slow``. The layout fault reruns the whole flow, 14.0 minutes of wall time on one thread in the CI run of 2026-12-21, 03:46 UTC (doc/flow.rst).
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
     - The project's rows ``serialiser_order`` (31 ps) and ``serialiser_window`` (words alternating between 16 ps and 146 ps, ``ck2`` skewed by its budget, 0.30 fF), at every corner, and the flow's SDC, which holds ``msb`` and ``lsb`` to 16 ps and 146 ps after a virtual ck2 with 10 ps of uncertainty at both corners with the 5% derate. The rows ``setup_slow``, ``hold_slow``, ``setup_fast`` and ``hold_fast`` judge it (doc/flow.rst). The window was 16 ps to 131 ps when this finding was closed; it moved with the findings M1 to M3 below.
   * - R3
     - At the outer level txn sits near an NMOS threshold and txp near VDD, so a comparator pair fed with txp and txn is fully steered and has little gain at its trip point.
     - high
     - Average through matched resistors and compare (txp + low tap)/2 with (txn + high tap)/2 on one pair, so both inputs sit near VDD/2. The model's comparator is taken from transistor runs at these levels.
     - The replica averages each output with a ladder tap through matched 200 kohm arms on one input pair. The rows ``replica_outer_flip`` and ``replica_inner_flip`` take their decisions from the real comparator after ``valid`` at tt, and the averaging shifts the balance by -0.54 mV at the outer level and -0.015 mV at the inner level.
   * - R4
     - A one-LSB step after a level search moves the level by 0.2 to 0.4 mV, below the comparator's input noise, so good parts would often fail the final check.
     - medium
     - Step the level checks about 16 codes each way and take a majority of three decisions. The model's comparator carries input noise and repeated cold starts must pass.
     - The logic steps each DAC check 16 codes each way (each impedance check 2 codes) around the code that its unswapped search found, with a majority of three decisions at each end. The logic bench runs 20 cold starts with the comparator noise of the tt table (165.3 uV rms, an estimate from one input device) and prints how many reach calibrated codes (20 of 20 at tt).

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
     - The README states the lane's time: in the CI run of 2026-12-20, 23:03 UTC, 563 to 600 CPU s of transient a corner (1.6 to 1.7 CPU s a bit) and 85 to 99 s of calibration stage, against about 23 CPU minutes a corner before the change; in the CI run of 2026-12-21, 03:46 UTC, 617 to 631 s and 110 to 120 s of wall time on one thread.
   * - L5
     - The lane printed each eye's width at zero height only, which says nothing about the width at the height the eye row asks for.
     - low
     - The lane also prints ``eye_width_25mv_ui``, the narrowest width at which every eye is open by more than 25 mV.
     - The lane's ``eye_width_25mv_ui`` at every corner, and the measurement tests with ramp eyes of known width at 0, 25 and 50 mV.

Review of the built IP
----------------------

The IP as it stood when every row of the specification was first met was read by three reviewers, one for the data path's timing, one for the output stage and calibration, and one for the logic, model, flow and tests. Each worked concrete cases with short decks, logic-bench runs or one-flop timing checks in a copy of the project. The figures in the first column are from the sign-off run of 2026-12-20 at 13:46 UTC or from the reviewers' runs. Where a finding is still open, the last column names the part of the IP that must change and the figure that shows the fault today.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Serialiser stream 2 at ss with every wire load at 0.30 fF. Latch a (symbol 2, enabled and selected by ck2b) opens at the edge that selects it, so the new symbol reaches the flop's master 11.3 ps before c1 (27.2 ps at 0.15 fF), and the order deck sends 12 wrong symbols in 384. The lane at ss sends 5 wrong bits. Latch a is only ever selected while it is transparent, so it adds delay and no function.
     - high
     - Latch a of streams 2 and 3 held transparent or removed and latch b kept (a copy reached 29.8 ps and no error at 0.30 fF). The order deck takes ``{cwire}`` so that a row can run it at 0.30 fF.
     - Mended. Latch a is removed (input a is an inverter into the select) and latch b alone holds symbols 4 to 7. The order deck takes ``{cwire}``, and the row ``serialiser_window`` runs it at 0.30 fF at every corner with 0 wrong symbols; ``retime_margin`` and ``retime_margin_window`` hold the least setup margin at any retiming flop to at least 10 ps (ss: 46.1 ps nominal, 24.6 ps in the window run). ``make wire-load`` gives the lane at every corner with 0.30 fF (doc/wire_load.rst). Figures: the CI run of 2026-12-21, 10:05 UTC.
   * - M2
     - The 16 ps early edge of the symbol window is a race with latch b closing. At ss the held node swings to 42% of VDD at 0.15 fF and 54% at 0.30 fF. Stream 2 tolerates only about 15 ps of ck2 lateness against the ck4 phases, and no skew between ck2, the ck4 phases and clk_ser is budgeted.
     - medium
     - A skew and jitter budget for ck2, ck4 and clk_ser in the datasheet, and latch b closed earlier or the window moved (the late side has about 30 ps to spare).
     - Mended. The datasheet gives a clock budget (Clock budget: ``ck2`` ±6 ps against the phases, ``clk_ser`` ±10 ps against ``ck2``). Latch b of streams 1 to 3 closes on ``ck2`` resampled by ``ck4_2``, two UI before the next word, and the window is 16 ps to 146 ps. The row ``serialiser_window`` (words alternating between 16 ps after a ``ck2`` edge 6 ps early and 146 ps after one 6 ps late, 0.30 fF) finds no wrong symbol at any corner, and ``held_excursion`` and ``held_excursion_window`` hold every held node within 33% of VDD (worst 21.1% at ss in the window run). Figures: the CI run of 2026-12-21, 10:05 UTC.
   * - M3
     - The logic's 16 to 131 ps window is timed against the virtual clock ck2, which carries no uncertainty, so the setup slack at slow (6.6 ps) is exactly 131 − 124.4 ps with none. With 10 ps it is −3.4 ps.
     - high
     - Uncertainty on ck2 from the budget of M2, and timing closed again.
     - Mended. ``flow/constraint.sdc`` gives ck2 10 ps of uncertainty and the window 16 ps to 146 ps, and ``setup_slow`` and ``hold_fast`` are met with it (11.6 and 10.1 ps; latest change at slow 124.4 ps, earliest at fast 63.3 ps). The lane runs its symbols at the window's late end at ss and its early end at ff. Figures: the CI run of 2026-12-21, 10:05 UTC.
   * - M4
     - Mux pulse distortion. At ss an isolated 0 is 38.6 ps on msb_mainb and 49.4 ps on msb_main, 44.7 ps at a driver leg gate (0.72 UI), and 37.9 ps with 0.30 fF. The order deck prints only the first isolated 1 (63.6 ps) on equal 40 fF loads.
     - medium
     - The outb path and the NAND4 pull-down balanced, and the deck loads each mux output with its real next stage and prints the narrowest isolated 0 and 1 on both outputs and the worst skew.
     - Mended. The pulse mux and the tap select are balanced on their real loads (doc/failures.rst). The order deck loads every mux output with the driver's tap selects, predrivers and legs, and the rows ``mux_pulse_narrowest``, ``mux_pulse_widest``, ``leg_pulse_narrowest`` and ``leg_pulse_widest``, with their ``_wire`` rows at 0.30 fF, hold every isolated pulse on both outputs of every mux and at every leg gate within 62.5 ± 6 ps at every corner (worst 56.8 ps at a leg gate at ss with 0.30 fF); ``mux_skew`` and ``mux_skew_wire`` hold out against outb within 5 ps (worst 2.9 ps). Figures: the CI run of 2026-12-21, 10:05 UTC.
   * - M5
     - The injection settling row senses current at the DAC supply. At the outputs, 1 UI after a pad step 3→1 or 1→3, I_LSB is 12 to 15% and I_MSB 6 to 10% off its DC value at tt and ss, while the row reads 1.9 to 2.2%. The charge of the tail and stack nodes reaches the pad but not the supply.
     - high
     - The row measures the output currents, and the cell is fixed at the cause (tail capacitance, cascode drains that follow the pad).
     - Mended. The injection deck takes each DAC's current at its two outputs, with the pads stepped by 16 slices of real SST legs a side, where the old cell read 13.9, 10.1 and 19.3% at tt, ss and ff. Most of it came from the code switches: a pad step moves the tail and the channel of every switch that is on, which kicks its gate, and the 1-fin inverter took that charge back out of the bit over about 180 ps. The gates of bits 3 to 5 now reach their switches through 1.25 Mohm, 625 kohm and 312.5 kohm (about 10 ns with the gate of a switch that is on), and bits 1 and 2 have 2- and 4-fin inverters. ``injection_settling`` reads 3.66, 3.45 and 3.98% at tt, ss and ff, the output resistance at the ss top level stays 1657 ohm, and code settling takes 3.0 to 8.6 ns against 32. This cell failed the order deck's operating point at ff and a mismatch seed's replica deck in the CI run of 16:58 UTC (commit 609bf94) and was taken out. The order and replica decks now start the DACs' code inverters and switch gates at their code levels with nodesets, the order deck allows 200 iterations a gmin or source step, and ``bench/blocks.py`` runs the replica deck again with a shunt when source stepping fails (doc/failures.rst). Every other row holds as on main. Runs (``signoff sim`` on a copy, 2026-12-21, UTC): ``injection_dac`` at tt, ss and ff from 18:58, ``serialiser_order`` at tt, ss and ff with the window points from 19:25, ``blocks`` at tt, ss and ff from 19:05, ``replica_levels`` at tt at 19:05, ``replica`` at tt at 19:11 and ``lane`` at ss at 19:18, where no wrong symbol was sent and the eye was 94.6 mV.
   * - M6
     - Under 20 mV between paired devices the injection sources (gm/Id 23 to 30 /V, weak inversion) move 1.6 to 1.8 times per pair, so the replica stops copying the driver. RLM after trim is 0.912 on two seeds (0.949 at the reset codes), and 3 of 8 seeds end on the range flag. At ss the top level leaves 118 mV across the source, so no sizing or degeneration reaches the gm/Id of 7 to 11 /V that RLM 0.95 needs.
     - high
     - The pairing between main and replica injection removed (for example the replica's injection taken from a switched segment of the main array during training, or the levels trimmed on the main driver), with the range fix of M7.
     - Mended. The logic ends training with a pad pass that trims the ratio of the main pads' own levels through pad arms of 200 kohm, with a ladder scale in place of the absolute targets and dac_lsb searched over its whole range, in three rounds (doc/registers.rst, Pad pass, and doc/blocks.rst, Pad network). The model's pad levels are the sum of each DAC bit's weight from the pad network deck, and the comparator's input nodes carry the same selects, so its kick does not split them. In the clean-clone CI run of 2026-12-21, 21:06 UTC (commit eb86578), the blocks stage trains it at every corner (RLM after trim 0.9999, 0.9972 and 0.9966 at tt, ss and ff, ``pad_trim_missed`` 0), the transistors' trips through the pad arms lie 0 codes from the model's at tt and 1 (scale) and 2 (dac_lsb) at ss (``pad_trip_scale``, ``pad_trip_lsb``), and the replica mismatch bench, which offsets the pad selects, the balance selects and the ladder's switches too, gives a worst RLM after trim of 0.997 at tt and 0.993 at ss (0.912 and 0.930 before the pad pass), no seed on a flag or a pad miss, and 47.89 to 50.47 ohm at tt and 46.43 to 51.01 ohm at ss (doc/mismatch.rst). Under that mismatch 4 of 80 cold starts at ss end off the model's ideal dac_lsb, with model RLM 0.992 to 0.995, where a DAC bit weighs less than the bits below it (doc/mismatch.rst, Cold starts). Training takes 8.48 us.
   * - M7
     - Without any mismatch, a level target 2 mV higher sends 2 of 6 cold starts to cal_range. The trim search rounds down and leaves −1.67 mV of offset, the swapped searches split by about 30 codes, and range is judged on the first pass, whose LSB search runs on a first-pass dac_msb of 45 and reaches 63.
     - high
     - Range judged on the final pass only with the earlier passes clamped, and the trim's last bit decided by a half-step test or a vote.
     - Mended. Range is judged on the second level pass only, and a first-pass search on a rail keeps its code with no flag. After the first pass's dac_msb searches the loop tests the trim's last step: at the code that the search without swap found, with the trim one code up and the inputs swapped, a majority of three decides whether to go back down, which leaves at most half a trim step (0.11 mV of offset at tt, against 1.67 mV before). The logic bench's cases with the outer and inner targets moved by 2 mV each way and with half a trim step of offset each way pass, and the row ``model_cases`` runs them on each corner's own table (0 of 6 failed at tt, ss and ff in ``signoff sim`` runs of 2026-12-21, 14:11 to 14:16 UTC). Cold training took 5.28 us then, and takes 8.48 us with the pad pass of M6.
   * - M8
     - A missed cold start fails nothing (the case passes and only a count is printed), and majority-of-three is never exercised. A copy that takes any one of three votes passes every case.
     - medium
     - A missed cold start is a listed miss with a figure that a row reads, and a case at high comparator noise needs the vote.
     - Mended. A missed cold start fails its run and is listed by seed, and the row ``cold_starts_missed`` holds the count over 20 fixed seeds to at most 1 (0 in the bench run of 2026-12-21, 14:19 UTC). The noise case (750 uV rms, now seed 29) needs the majority: ``tests/faults/logic_any_vote.patch``, which decides each check point on its last vote, fails ``logic_bench`` through that case alone. Over seeds 1 to 100 at that noise the real logic failed a check 4 times and the single-vote copy 11 times, so one random training cannot tell the two apart in general, and the case rests on its fixed seed. The testbench fails the case when no vote splits, so a change of timing that moves the noise draws shows as a failure and the seed is then chosen again.
   * - M9
     - The top pad's injection conductance is outside the zq trim, which runs with the injection off. 50 ∥ 627 Ω = 46.3 Ω at ss, and the row reads 46.1 Ω, 1.1 Ω above the limit, with mismatch run only at tt.
     - medium
     - The pull-up calibrated with the injection on at the top level, or the margin shown under mismatch at ss.
     - Mended by the margin under mismatch at ss. The model table fits each seed's levels at the zq codes that the logic trains to, with its guard unchanged (P4, doc/mismatch.rst), and the bench ``replica`` runs at tt and ss with ``zout_mismatch_low`` and ``zout_mismatch_high`` at both corners. In the CI run of 2026-12-21, 21:06 UTC, the 8 seeds read 46.43 to 51.01 ohm at ss, 1.43 ohm above the lower limit, and ``zout_low`` without mismatch reads 46.62 ohm at ss. The pull-up is still calibrated with the injection off, so the margin stays about 1.5 ohm, and mismatch at ff, where the impedance is highest (52.27 ohm without mismatch), is not run.
   * - M10
     - The PMOS-only injection lifts the high pad by 37.5 Ω·I_S but the differential by only 25 Ω·I_S, so the injection adds 7% of swing against the 28 to 30% of the reference design. Push-pull injection (PMOS into the high pad, an NMOS sink on the low pad) adds 50 Ω·I per side with no common-mode lift, about 0.80 Vppd at ss for about 0.04 pJ/b.
     - medium
     - A push-pull injection mode, after the modes of the specification's later work.
     - Open. The injection DAC and the driver's low pad are still to change. The row ``swing`` reads 0.711 Vppd at ss with PMOS injection alone.
   * - M11
     - The whole CI run took 47 to 51 min on 8 cores and 323 CPU minutes. A machine of this kind may have only 2 cores, where the same work runs past the 120-minute limit of a CI run. The flow alone took 29 to 44 CPU min (the first iteration of detailed routing 10.5 CPU min with 804 violations on 2,600 cells, not from congestion) and runs twice.
     - high
     - A CPU budget for the whole CI run, printed by ``.ci/run``, that fits 2 cores in well under the limit.
     - ``.ci/run`` prints its CPU minutes beside its wall time. The CI run of 2026-12-21, started 13:48 UTC on a clean clone of commit dacee26, ended SIGNOFF PASS in 79.6 CPU minutes and 15.6 minutes of wall time on 8 cores, against 142 to 164 for the same work on slower machines earlier that day and 323 before the first cuts: about 40 minutes of wall time on 2 cores. The flow drives the router's passes itself (``flow/route_passes.tcl``), the layout fault stops at the routing gate after the clock tree (2.1 minutes instead of a whole flow), and the lane and the driver decks group the driver's slices on a static tap setting. The logic flow alone still takes 11 to 18 CPU minutes against the plan's 8, listed in ``signoff/pending``.
   * - M12
     - Half-rate mode as planned counts training in word clocks, so at a 250 MHz word clock the 5.2 µs cold training becomes 10.4 µs, over the 10 µs row. The post-2 copy of a second tap, on clocks rotated two phases, reads stream 0 while it is relaunched, with only the serialiser's clock-to-output as hold margin.
     - medium
     - Settling counted in time, not cycles, and the post-2 path retimed one phase later.
     - Open. The sequencer's settling counts and the serialiser's post-2 path are still to be built with those modes. The row ``cold_training`` runs in the full-rate mode only. With the pad pass of M6, full-rate training takes 8.48 us in 4,238 word clocks, so counted in word clocks it would take about 17 us at half rate, and the pad pass's own 2,048-cycle time-out would also double in time. The second tap is built (Review of the second post tap, below): the post-2 muxes read the streams directly on clock buffers of their own, and the rows ``serialiser_post2_order``, ``serialiser_post2_window``, ``post2_hold_margin`` and ``post2_hold_margin_window`` hold its order and its margin at every corner and at 0.30 fF. In the CI run of 2026-12-22, 00:48 UTC, each post-2 stream changed at least 17.1 ps after the window that read it closed (ff), and no post-2 symbol was wrong. The half-rate part is still open.
   * - M13
     - Level and pad comparisons sat on 100 kohm with 1 fF, 1.7 mV rms of noise, and no cold start calibrated at it.
     - high
     - 150 fF filters, 75 kohm arms, stiffer ladder, votes.
     - Rows ``cold_starts_missed`` and ``cold_starts_corner``.

Review of the level-trim change
-------------------------------

A switched segment of the main array in the replica would still pair that segment with the rest of the array, and 20 mV between them splits the ratio as before, so the plan for M6 keeps the 1/8 replica and its trim as the first level pass and adds a final pass that compares the main pads themselves with the reference ladder. As first written, that pass searched dac_msb and dac_lsb within 16 codes of the replica's codes against the ladder's absolute outer and inner targets, through new 2-fin transmission gates from txp and txn into 200 kohm averaging resistors, with a status bit ``pad_trim_missed`` when a pad search ended on its limit. A reviewer who had no part in the plan worked it through with the real driver, ladder, channel and comparator network at every corner, in decks of 2026-12-21 from 14:15 to 15:35 UTC on a scratch copy. The project's files were not changed by that work.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix to the plan
     - Test or run that must cover it
   * - P1. The pad pass runs out of its window with no mismatch. Over the whole DAC range the outer level at ss moves only 21.7 mV (0.34 mV a code) and the inner 13.1 mV (0.21 mV a code), so 16 codes are 5.5 and 3.3 mV. The window must absorb the main level 3 sitting 5.4 mV above target at the replica's codes, 5.8 mV from the channel's 1.7 ohm a line, and 16.5 codes each way of the comparator's residual offset. On 100 ohm with ideal gates the searches end at dac_msb 13.6 and 33.0 and dac_lsb 35.7 and 2.5 at ss, outside 22 to 53 and 27 to 58. Under 20 mV of mismatch at ss, 7 of 8 seeds leave the window, and seeds 3, 4 and 7 need dac_lsb below 0. With dac_lsb clamped at 0 those seeds reach RLM 0.976 to 0.978, against 0.917 at the replica's codes, so the pads can correct what the replica cannot.
     - high
     - The pad pass trims the ratio of the levels, not their absolute values. The replica's passes keep setting dac_msb (the swing). In state 11 a new ladder-scale code, which moves every ladder tap in proportion, is searched until the outer taps match the pads' own outer level; in state 10 dac_lsb is then searched over its full 6-bit range, clamped to 0 and 63, against the inner taps at that scale. The channel's resistance and the impedance residual then move both sides of each comparison alike. The trim's half-step test of M7 keeps the swapped searches within a few codes, and the pad pass gets its own loop time-out, because with 6-bit searches the level loop's count would reach its 2,048-cycle limit exactly.
     - Logic bench at the tt, ss and ff tables built on the lane's load, with cold starts; the mismatch bench at tt and ss printing each seed's pad searches and ``pad_trim_missed``; a row holding ``pad_trim_missed`` at 0 with the far end terminated.
   * - P2. The gates read their own drop. Each 2-fin gate at a pad carries (pad - tap)/400 kohm, about 0.78 uA at ss, and drops 6.6 mV on txp and 4.2 mV on txn, so the network reads the outer level 10.8 mV low and the inner 5.3 mV low (about 32 dac_msb and 25 dac_lsb codes). The swap comes after the gates and does not remove it.
     - medium
     - The 200 kohm resistors stay on the pads and the select gates sit at the averaging nodes, where the replica path's gates carry no DC current. An off gate adds 0.045 fF at 8 GHz and the resistors 0.025% of load to the 200 fF pad.
     - A deck of the pad network at ss that prints the averaging error at all four levels, held by a row to at most 0.5 mV.
   * - P3. The range case loses its flag. If range is no longer judged on the replica passes, an outer target of 700 mV rails dac_msb at 63, the pad window runs past 63, and a pad miss only sets ``pad_trim_missed`` and ends with cal_done, so the logic bench's range case, which the specification requires, fails.
     - high
     - Range and checks are still judged on the replica's final pass (M7). After a pad miss the replica's codes stay only if that pass was in range and its checks passed; otherwise the defaults return and cal_range is set.
     - The range case unchanged; a new case with the far end open (``pad_trim_missed``, cal_done, the replica's codes); a case with a replica code within 16 of a rail.
   * - P4. The mismatch bench cannot run at ss today. At seed 4 the model table's guard stops it (main level 2 at 101.9 mV against the replica's 125.8 mV, more than 20% apart), so it exits with no figures. With the guard relaxed in a copy, ss gave RLM 0.917 (seed 4), 2 calibration failures (seeds 5 and 8) and 46.7 to 51.2 ohm.
     - medium
     - The table fits the main levels at the trained zq codes for a mismatch seed before the rows move to ss.
     - The bench ``replica`` at ss in CI, with ``zout_mismatch_low`` and ``zout_mismatch_high`` at tt and ss.
   * - P5. CPU time. Eight seeds at ss cost 645 CPU s, and a pad table of 128 operating points through the channel's 80 sections 88 CPU s at ss. Twenty-five tables a CI run (blocks, lane and the rext fault at three corners, 16 mismatch seeds) would bring the run to about 127 CPU minutes, 146 to 165 on slower machines.
     - medium
     - The pad table takes a few codes of each DAC and a linear fit, with the channel as its DC resistance (1.7 ohm a line) and the far-end termination: about 6 CPU s a table.
     - ``.ci/run``'s CPU minutes and ``bench/run_times.py`` against the 150-minute budget.
   * - P6. The model cannot reproduce the pass. It would not know the network's read error, the driver sweep lost 0 to 9% of its points to source stepping with the 1 Tohm shunt, and the testbench's ideal codes come from the replica, 9 to 31 codes from the pad codes.
     - medium
     - The table carries the network's read error for each state, each failed point is retried with the next shunt, and the ideal pad codes come from the pad table.
     - Transistor rows that flip the real comparator through the pad network within 8 codes of the model's trip at tt and ss; the logic bench's train case within its tolerance.

Coverage as built
~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Case
     - How the built change covers it
   * - P1
     - The pad pass searches ``ladder_scale`` (6 bits, 0.912 to 1.071 of the middle code's span) against the pads' outer level and then dac_lsb over 0 to 63 against the inner taps, in three rounds, because the pads' outer level moves about 0.2 mV with each dac_lsb code, and each round leaves about 0.3 of the error of the round before (doc/failures.rst). The logic bench's train case and the blocks stage at tt, ss and ff train on tables built on the lane's load with 20 cold starts at tt (20 of 20), and the row ``pad_trim_missed`` holds the blocks stage's training at 0 with the far end terminated. The mismatch bench, with the pad selects and the ladder's switches offset, prints each seed's pad pass and ``pad_trim_missed``. In the CI run of 2026-12-21, 21:06 UTC, RLM after trim is 0.997 to 0.9997 at tt and 0.993 to 0.9992 at ss over its 8 seeds, and neither a train case nor a cold start ends on a pad miss (doc/mismatch.rst).
   * - P2
     - The arms stay on the pads and the selects sit at the averaging nodes. The row ``pad_average_error`` holds levels 3 and 2 of the pad network deck at ss to 0.5 mV: 0.476 mV at first (2026-12-21, 18:58 UTC), and 0.084 mV in the CI run of 21:06 UTC since the comparator's input nodes carry the same selects. Levels 1 and 0, which the pass never reads, are printed only (doc/blocks.rst, Pad network). The fault ``tests/faults/pad_select_swapped.patch`` moves the figure to 233 mV.
   * - P3
     - Range and checks are judged on the replica's second pass. A failed level loop puts the defaults back with CAL_RANGE and skips the pad pass, and a pad miss keeps the replica's codes with PAD_TRIM_MISSED and CAL_DONE. The range case is unchanged, and the logic bench has a far-end-open case and a case whose replica dac_lsb ends within 16 codes of 63 (49 at tt).
   * - P4
     - The model table fits each seed's levels at its trained zq codes (M9), and the bench ``replica`` holds ``zout_mismatch_low`` and ``zout_mismatch_high`` at tt and ss. On the pad pass's codes it reads 47.89 to 50.47 ohm at tt and 46.43 to 51.01 ohm at ss in the CI run of 2026-12-21, 21:06 UTC.
   * - P5
     - The pad table is the first part of the pad network deck in the blocks stage: one DC sweep a level that flips each DAC bit from the reset codes, a ladder sweep and the operating points through the arms. It took 11 to 15 CPU s a table (doc/blocks.rst, Pad network), against the 6 s aimed at, and the whole CI run of 21:06 UTC took 71 CPU minutes.
   * - P6
     - The table carries the read error of each state and the line's slopes, the pad deck retries a failed operating point with the next shunt, and the testbench's ideal pad codes come from the pad table through the model. The trip deck (``bench/pad_trip.sp``, doc/blocks.rst, Pad pass trips) runs in the blocks bench at tt and ss: an operating point of the whole pad network at each code, then the input network, the replica's control and the comparator on its trained trim, clocked once, with the arms' far ends at those voltages. The whole network clocked in one transient decided the same at both codes of every trip (16 decisions, scratch runs of 2026-12-21 from 19:59 UTC). On the blocks runs of 20:12 UTC the scale searches tripped 2 to 3 codes and the dac_lsb searches 11 codes above the model's at tt and ss, because the comparator's kick at the clock edge left the ``plus`` node, which carried two more selects than ``minus``, about 1.7 mV above it whichever the swap. The offset null could not see it, since in mode 00 the split drains into the middle tap within about 10 ps, and the model's offset, from the comparator driven by ideal sources, held none of it. ``minus`` now carries two transmission gates held off (M35 to M38, on rext and the pull-down node like M3 to M6), so both nodes take the kick on the same capacitance. On ``signoff sim`` blocks runs started at 2026-12-21 20:21 UTC the scale searches trip at 43 and 43 against the model's 43 and 43 at tt, and at 42 and 42 against 42 and 42 at ss, and the dac_lsb searches at 39 and 41 against 39 and 41 at tt, and at 38 and 39 against 36 and 38 at ss, so ``pad_trip_scale`` reads 0 codes at both corners and ``pad_trip_lsb`` 0 at tt and 2 at ss. The blocks runs at tt, ss and ff (20:21 and 20:27 UTC) meet every binding row with ``pad_trim_missed`` 0, and the stretch row ``replica_level_error_trained`` stays missed as before (3.19, 3.75 and 3.14 mV), and ``pad_average_error`` (bench pad_network at ss, 20:26 UTC) fell from 0.476 to 0.084 mV, because the leakage of the off selects is now balanced as well. The replica's passes carried the split as well: the replica deck's comparator threshold through the arms at tt moved from -0.77 to +0.11 mV, and its trips from 32 to 36 (dac_msb) and 35 to 36 (dac_lsb), with every row of bench ``replica_levels`` held (runs started 20:30 and 20:26 UTC). The trip deck took 38 and 41 CPU s at tt and ss. The check against the whole network clocked in one transient was not repeated with M35 to M38. The earlier DC check at the trained codes (pads less taps +0.06 and +0.12 mV at tt, +0.03 and +0.66 mV at ss) holds, but a DC balance does not show the kick. In the CI run of 21:06 UTC, with the model's pad levels from each bit's weight, the trips lie 0 and 0 codes from the model's at tt and 1 and 2 at ss.

The reviewer found sound: cold training of about 6.5 us against the 10 us row; the comparator's input range, 0.26 to 0.41 V at the averaging nodes; the injection's headroom in the pad pass, 130 mV at ss; settling of the pads and the network well inside the 32 ns wait (a channel round trip of 1.6 ns, by calculation); and the pads' loading in mission. Not checked: a transient of the pad pass, mismatch at ff, M9's calibration with the injection on, the flow on the new logic and a lane on pad codes. A 20 mV offset between the main txp and txn legs moves RLM only to 0.995 at ss, and that pair joins the mismatch bench. The change is built after this review, with the fixes above in its plan.

Review of the second post tap
-----------------------------

The second post tap (later work in the specification, review M12) is planned as follows. Slices 14 and 15 of each pad become eight quarter segments, each with two MSB legs and one LSB leg at a quarter of the unit leg's conductance (data devices of 8 and 6 fins, branches of four times the resistance, trim enables of a quarter of the fins and 1 fin for bits 0 and 1) and a static three-way tap select (main, inverted post-1, inverted post-2). Two more pulse muxes on the phases rotated by two UI carry post-2. Post-1 takes 0 to 6 coarse slices and 0 to 8 quarters, post-2 0 to 8 quarters (steps of 1/64 of the driver), register fields hold the counts, the pad pass forces every segment to main, the model's FIR and link budget take both taps, and the lane runs the setting that the model chooses at each corner. As first written the plan also put eight retiming latches ahead of the post-2 muxes, shared the ck4 clock buffers, left the quarter segments' predriver open and named the select an AOI222. A reviewer who had no part in the plan worked it through at ss and ff with 0.30 fF, in scratch decks of 2026-12-21 from 21:29 to 21:39 UTC on a copy of the project (quarter legs against unit legs over the zq codes, the select and predriver chain, the order deck with post-2 muxes with and without latches and buffers, and the eye against the weights from the committed model tables). The project's files were not changed by that work.

.. list-table::
   :header-rows: 1
   :widths: 34 8 34 24

   * - Failing case
     - Severity
     - Fix to the plan
     - Test or row that must cover it
   * - F1. The post-2 muxes (and latches) load the shared ck4 buffers, whose phases move 2.2 to 3.3 ps later, rising edges more than falling ones. At ss with 0.30 fF and the window's ends the narrowest mux pulse falls from 57.61 to 56.13 ps with the muxes and 55.61 ps with the latches, and the narrowest leg-gate pulse from 56.85 to 55.29 and 54.75 ps, against 56.5 ps.
     - high
     - The post-2 muxes get four clock buffers of their own. With them the pulses return to 57.64 and 56.86 ps.
     - The mux-pulse and leg-pulse rows at 0.15 and 0.30 fF, with the post-2 outputs and the quarter segments' gates added to ``bench/serialiser_post.py``.
   * - F2. Lighter-loaded post-2 buffers put post-2's edges 6.5 to 14.5 ps early against main plus 2 UI (post-1 is 0.5 to 6.9 ps early today).
     - medium
     - The post-2 buffers carry the main buffers' load (sized or with a dummy load).
     - An order-deck row for the post-1 and post-2 edge offsets against main.
   * - F3. The quarter segments' predriver was not named. A quarter-sized predriver reaches the leg gate 5.7 to 6.5 ps after the coarse main path (40.7 and 39.3 ps at ss) and narrows an isolated pulse by about 2 ps, to about 54.6 to 55.0 ps. Today's predriver on a quarter segment arrives 3.1 to 3.4 ps early and keeps the pulse within 0.3 ps.
     - high
     - The quarter segments use a predriver whose delay matches the coarse path within about 1 ps at ss.
     - The leg-pulse rows with the quarter gates, and a gate-skew row (quarter against coarse) at ss and ff.
   * - F4. An AOI222 select with three series PMOS gives a post-1 pulse of 57.3 ps at the quarter gate against 62.2 ps on the coarse path, with rise and fall 6.2 ps apart.
     - high
     - The select is three tristate branches built as today's two-branch select, which stay within 0.5 ps.
     - As F3.
   * - F5. Two enabled branches of a tristate select fight (a crowbar current and a leg gate at mid-rail), and the plan names no decode for the select code that enables two.
     - medium
     - A one-hot decode a segment, with every other code on main; the pad pass forces main.
     - Logic bench cases for every segment's select after reset, in the pad pass and with counts above 8; the new outputs among the static outputs of ``flow/constraint.sdc``.
   * - F6. Two fine fields clamped to a sum of 8 but written separately give a setting that depends on the order of writes. The coarse field is a 3-bit count decoded to a thermometer, not a 6-bit thermometer.
     - low
     - Both fine counts in one register, with the clamp rule stated and the clamped value read back.
     - A logic case that writes 5 and 5 in both orders.
   * - F7. CPU: the order deck at ss took 57 s today, 91 to 94 s with the latches, and the lane gains about 340 to 510 of its 1,407 devices. Estimated, not run: 12 to 17 more CPU minutes a CI run.
     - medium
     - No latches (F8), de-emphasis at the ends of each tap's range and one step, and the fault aimed at a short deck.
     - ``.ci/run``'s CPU minutes against 150.
   * - F8. The latches are not needed. On the raw streams the data change 38.5 to 41.7 ps after the post-2 window closes at ss and 18.9 ps at ff with 0.15 fF (20.9 ps with 0.30 fF), and no post-2 symbol was wrong in any variant. A latch clocked one phase either side of c_k repeats the race.
     - medium
     - The post-2 muxes read the four streams directly, on their own buffers.
     - A row for the time from the post-2 window's close to the stream's change, at least 10 ps at ff with 0.15 fF, and the post-2 order rows at every corner and at 0.30 fF.
   * - F9. The eye gain is smaller than first stated. At ss with the injection on, the worst-case eye is 67.8 mV with whole slices (today), 70.8 mV for the best single tap in 1/64 steps, 75.9 mV in the plan's steps (post-1 12/64, post-2 1/64) and 80.4 mV with free weights. Leaving the injection out of the choice costs 1.6 mV.
     - low
     - The link budget keeps the injection in its choice, and the datasheet quotes about 8 mV over today's setting and 5 mV over the best single tap.
     - The model's chosen setting at each corner and the lane's eye on it.
   * - F10. The quarter legs add 2.7 fF a pad at 0.15 fF of wire load and 5.4 fF at 0.30 fF, 1 to 2.5% of the 200 fF pad.
     - low
     - The pad's capacitance budget states it.
     - The driver deck's impedance and the lane's eye.

The reviewer found sound: four quarter legs match one unit leg within 0.22% at the codes that ss, tt and ff train to and 0.68% at worst (code 3, from the 1-fin enables of bits 0 and 1), at most 0.085% at the pad, with monotonic trim steps; a quarter segment keeps MSB to LSB at exactly 2 to 1; the new selects move the mux outputs by about 2 ps; the tap ranges cover the best weights; and reset keeps today's setting. Not checked: the lane, the driver and de-emphasis decks, energy and area, the logic and its flow, mismatch on the quarter legs, gate timing at tt and 0.15 fF, and the order deck with the quarter segments inside the driver. The change is to be built after this review, with the fixes above in its plan: post-2 muxes on the raw streams with four clock buffers of their own loaded like the main ones, no retiming latches, quarter segments with a predriver matched to the coarse path and a three-branch tristate select behind a one-hot decode, both fine counts in one register.


Coverage as built
~~~~~~~~~~~~~~~~~

The figures below come from the CI run of 2026-12-22, started 00:48 UTC on a clean clone of commit 60abbe1, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Case
     - How the built change covers it
   * - F1
     - The post-2 muxes run on four clock buffers of their own (``xck4_post2_0`` to ``xck4_post2_3``). The order deck's pulse rows read all six muxes and the leg gates of every slice group and quarter group. The narrowest mux pulse is 57.02 ps and the narrowest leg pulse 57.01 ps at ss with 0.30 fF (rows ``mux_pulse_narrowest_wire`` and ``leg_pulse_narrowest_wire``, at least 56.5 ps). As first built, the quarter segments' LSB gates gave 53.7 ps there and the coarse main gates 56.0 ps (doc/failures.rst, Quarter gates off the coarse gates, and Coarse gates narrowed by the segment selects).
   * - F2
     - The post-2 buffers carry three idle muxes and each post-2 output the post inputs of six coarse selects, so they carry what the main buffers and the post-1 outputs carry. The rows ``post1_edge_offset`` and ``post2_edge_offset`` hold every post edge within 9 ps of main plus one or two UI at every corner, with their ``_window`` rows at 0.30 fF: post-1 lands at most 6.65 ps and post-2 7.68 ps early, both at ss with 0.30 fF.
   * - F3
     - The quarter segments use the coarse slices' predriver, and each quarter leg carries a dummy gate load of 20 p and 15 n fins on its own rails, a little under the other three quarters of a unit leg's gate, so the predriver drives the load it drives on a unit leg. The rows ``quarter_gate_skew`` and ``quarter_gate_skew_window`` hold each quarter gate on main or post-1 within 2 ps of the coarse gate of the same tap: at most 0.87 ps at ss. The post-2 segments have no coarse gate to compare with; the post-2 offset and the leg-pulse rows hold them. The dummies, the wider selects and the predriver's extra fin cost 0.0062 pJ/b at tt.
   * - F4
     - ``cells/segment_select.sch`` is three tristate branches at the coarse select's sizes, as F3's rows show.
   * - F5
     - The one-hot decode sits in each segment's select: lines 10 take post-1, 01 post-2, and 00 and 11 main, and each branch's enable waits for the others' to turn off. The logic drives every line low in the pad pass. The logic bench's cases ``select_reset``, ``select_pad_pass`` and ``fine_tap`` check every segment's lines after reset, through every pad-pass cycle and for every written pair of counts, and the new ports are static outputs in ``flow/constraint.sdc`` (row ``post_tap_selects``).
   * - F6
     - Both fine counts are in FINE_TAP (0x2C), taken from one write: POST1_QUARTERS is clamped to 8 and POST2_QUARTERS to 8 less POST1_QUARTERS, and the register reads back the clamped counts. The case ``fine_tap`` writes {5, 5}, {3, 8}, {9, 0} and every other pair. TAP stays a 3-bit count clamped at 6.
   * - F7
     - No latches. The de-emphasis deck measures post-1 at its largest and off and post-2 at eight quarters and at one, in one transient. The post-2 fault is aimed at the order deck's post-2 row. The CI run took 101 CPU minutes (72 before the change), with three more lanes running beside it: the order deck 955 s of its runs' wall time against 502 s before, its two faults 655 and 652 s, the three lanes 1,883 s against 996 s and the blocks bench 619 s against 301 s (``bench/run_times.py``).
   * - F8
     - The post-2 muxes read the four streams directly. Row ``post2_hold_margin`` (at least 10 ps) reads, at every edge, the time from each post-2 window's close to the change of the stream it read: 21.1, 28.9 and 17.1 ps at tt, ss and ff, and 26.7, 37.8 and 20.7 ps with 0.30 fF. The post-2 order rows read 0 wrong symbols at every corner.
   * - F9
     - The link budget chooses the setting on each corner's table with the injection on (doc/link_budget.rst, FFE setting). It chooses post-1 12/64 and post-2 1/64 at every corner: 76.1 mV of worst-case eye at ss on the table, against 67.7 mV for the best single tap and 63.3 mV for the reset setting. The transistor lane at ss gives 97.3 mV on the chosen setting and 94.6 mV on the best single tap (``make ffe-compare``, doc/ffe_compare.txt), so the chosen setting gains less on transistors than in the model, and the model's agreement at ss moved from 5.2% to 15.5% (row ``model_agreement``, at most 20%). Lane runs on seven settings at ss with a linear channel fitted to each far-end waveform (2026-12-22, from 01:12 UTC) show that one post-2 quarter adds 7.6 mV on transistors, and that the transistors carry about 5.5 mV a level step more first-post-cursor ISI than the model at every setting, from the quarter segments' and the injection DACs' slower charge, so the model asks for 2/64 too little post-1. Post-1 14/64 with post-2 1/64 gives 102.1 mV at ss (doc/datasheet.rst, FFE). A model with the quarter segments' and the injection's own pulse responses is still to be built.
   * - F10
     - The datasheet's Area section states the quarter legs' wire load on the pad. The driver deck's impedance rows now take the worst over FFE off and each tap at its largest: 46.61 to 50.93 ohm at ss.

Found on the built tap and not yet mended: with every wire load doubled to 0.30 fF, the lane at ss gives 74.0 mV of eye on the chosen setting, 80.1 mV on the best single tap and 81.1 mV on the reset setting, against 87.3 mV on the driver before the quarter segments (doc/datasheet.rst, Doubled wire load). The model's choice, which does not see the wire load, is then not the transistors' best, and the post edges land 6.6 and 7.7 ps ahead of main there. The quarter segments deliver a third of their charge after their own UI already at 0.15 fF, and their internal nodes carry a unit leg's wire load behind four times the resistance, so the doubled load slows them most; the split at 0.30 fF has not been measured, and no row covers the lane's eye at 0.30 fF against the setting.
