Block figures
=============

Every transistor figure on this page is from the schematic (ASAP7 BSIM-CMG models in ngspice 45, wire load {cwire*cscale} on every leaf net, no layout), and every model figure from the real-number model around the RTL. Each table names its run. The serialiser and mux section and the table of the blocks stage on the trained codes come from the clean-clone CI run of 2026-12-22, started 00:48 UTC (``signoff run signoff/novrlm.toml`` in ``bash .ci/run`` on commit 60abbe1), unless a paragraph names another run. The tables of the pad network name their own ``signoff sim`` runs. The tables of the driver at the reset codes, the comparator and the replica come from the clean-clone CI run of 2026-12-21, started 03:46 UTC, before the muxes and tap selects were changed for timing margin, before the quarter segments and the post-2 path were added and before the predriver's pull-down gained a fin; they were not made again on this design. The whole results table of the CI run of 00:48 UTC is in doc/results.rst.

Blocks stage
------------

The blocks bench (``bench/blocks.py``) is what carries the logic's codes to the transistors. At the corner that signoff gives, it runs short block decks at the logic's reset codes (13, 13, 40, 43, trim 32), writes the model's parameter table from their figures, trains the real logic on that table in Icarus, and runs the driver, replica and de-emphasis decks again on the codes that the logic found. It also runs the logic bench's half-step and target cases and its 20 cold starts (seeds 1 to 20) on that table, and prints how many cases failed (``model_cases_failed``, row ``model_cases``) and how many starts missed (``cold_starts_missed``). Before training, the stage chooses the FFE setting on the table, as the one with the widest worst-case eye (``bench/link_budget.py``, doc/link_budget.rst), and the train case runs its mission eye on it. The other logic cases stay on the reset setting. The stage prints the setting and its eye on the table as ``ffe_post_slices``, ``ffe_post1_quarters``, ``ffe_post2_quarters`` and ``ffe_eye_mv``. The lane bench runs only the calibration part of this stage (the short decks at the reset codes, the table, the FFE choice and the training) and then the whole transistor lane on the trained codes, with the transmitter's taps held at the chosen setting. ``NOVRLM_FFE`` narrows the lane's choice to the settings without post-2 (``single``) or with it (``two``), or sets it (``3,0,1`` for post_slices, post1_quarters and post2_quarters). The decks on the trained codes run in the blocks bench alone. The two benches share no files.

.. list-table:: Short decks of the blocks stage
   :header-rows: 1

   * - Deck
     - Part run
     - What the stage takes from it
   * - ``bench/comparator.sp``
     - ``part = 1``: codes 0, 32 and 63, resolution and noise
     - offset at code 32, mean trim step, resolve time, noise
   * - ``bench/replica.sp``
     - ``part = 2`` at the reset codes: levels, targets and the rext and pull-down node tables (one DC sweep of a code source each), no comparator
     - replica resistance against the zq codes, targets, level fit
   * - ``bench/injection_dac.sp``
     - ``part = 1``: currents at five codes, ratios, output resistance, code settling
     - the DAC line, ratios and settling
   * - ``bench/driver_zout.sp``
     - at the reset codes with FFE off (``tap_settings = 1``), then at the trained codes with FFE off and both post taps at their largest
     - main driver against replica, RLM before trim, then swing, RLM and impedance after trim
   * - ``bench/channel_bench.sp``
     - whole
     - the pulse response at 25 phases, near-end pads at the corner's cscale
   * - ``bench/pad_network.sp``
     - ``part = 1`` at the reset codes: pad levels 3 and 2 and their line against each DAC, the ladder's scale, and the comparator's input through the pad arms at levels 3 and 2
     - the pad table
   * - ``bench/input_noise.sp``
     - whole, at the reset codes, with the comparator's integration time and the pad voltages of the decks above
     - the input network's noise and time constant for each kind of comparison
   * - ``bench/replica.sp``
     - ``part = 1`` at the trained codes
     - replica against main driver levels
   * - ``bench/deemphasis.sp``
     - at the trained codes
     - de-emphasis with post-1 at its largest and every tap off, and with post-2 at its largest and one step
   * - ``bench/pad_trip.sp``
     - at the trained codes and trim, tt and ss only, one to four runs
     - the code at which the comparator's decision changes in each search of the pad pass, against the model's trip

You set the codes and the part of a deck with its own ``.param`` lines, which the stage rewrites in a copy. The same decks run whole as their own benches.

The logic now ends training with a pad pass on the main pads (doc/registers.rst), so the trained dac_lsb is the pad pass's code, and the lane runs on it. The table below is from ``signoff sim signoff/novrlm.toml blocks`` at each corner, started 2026-12-21 at 20:40 UTC with the pad pass in three rounds (three runs at once on one machine, beside other work). The older table after it is from the sequencer without the pad pass.

.. list-table:: Blocks stage on the pad pass's codes (signoff sim runs of 20:40 UTC)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Trained codes zq_up, zq_down, dac_msb, dac_lsb, comparator trim, ladder scale (model)
     - 14, 13, 40, 41, 32, 43
     - 25, 22, 36, 36, 32, 42
     - 5, 4, 41, 40, 32, 37
   * - PAD_TRIM_MISSED, far end terminated (model)
     - 0
     - 0
     - 0
   * - Cold training (model)
     - 8.48 us
     - 8.48 us
     - 8.48 us
   * - Swing at the pad, FFE off (Vppd)
     - 0.745
     - 0.704
     - 0.770
   * - RLM after trim, and at the reset codes
     - 0.9999, 0.9958
     - 0.9972, 0.9962
     - 0.9985, 0.9967
   * - Single-ended impedance, either pad, any level, injection on (ohm)
     - 47.8 to 50.4
     - 46.6 to 50.8
     - 48.9 to 52.3
   * - De-emphasis, six post slices and post tap off (dB)
     - 9.85, -0.59
     - 9.77, -0.72
     - 9.91, -0.55
   * - Replica against main driver levels (mV)
     - 3.19
     - 3.75
     - 3.14
   * - Model eye, swing and RLM (model)
     - 103.5 mV, 0.745 Vppd, 0.9999
     - 98.5 mV, 0.703 Vppd, 0.9973
     - 106.5 mV, 0.770 Vppd, 0.9980
   * - CPU time of the stage, and of its pad network deck (s)
     - 104, 21
     - 83, 10
     - 166, 21

With the pad pass in two rounds, the runs of 18:54 UTC (ff of 19:06 UTC) trained to dac_lsb 40, 35 and 41 at tt, ss and ff in 7.90 us, with RLM after trim of 0.9989, 0.9960 and 0.9996. The lane on those codes (``signoff sim signoff/novrlm.toml lane``, ss started 18:59 UTC, tt and ff 19:27 UTC) carried PRBS7 with no wrong bit in 127 compared symbols at every corner, with eyes of 103.9, 93.0 and 107.3 mV, widths of 0.592, 0.593 and 0.590 UI, and the model's eye within 0.2, 5.6 and 0.4% of the transistors' at tt, ss and ff. The lane has not been run on the codes of three rounds.

In the first run at ff the pad deck's first operating point failed source stepping with a 1 Tohm shunt, and the stage ran the deck again with 10 Gohm, which took 110 CPU s in all. The deck now starts at 10 Gohm, which converged at every corner and gave the same figures to six digits at tt and ff.

.. list-table:: Blocks stage on the trained codes (CI run of 2026-12-22, 00:48 UTC, commit 60abbe1)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Trained codes zq_up, zq_down, dac_msb, dac_lsb, comparator trim, ladder scale (model)
     - 14, 13, 40, 41, 32, 43
     - 25, 22, 36, 36, 32, 43
     - 5, 4, 41, 43, 32, 37
   * - FFE setting chosen on the table, and its worst-case eye there (model)
     - 12/64 and 1/64, 81.4 mV
     - 12/64 and 1/64, 76.1 mV
     - 12/64 and 1/64, 87.1 mV
   * - Cold training and wake (model, us and ns)
     - 8.48, 7.5
     - 8.48, 7.5
     - 8.48, 7.5
   * - Swing at the pad, FFE off (Vppd)
     - 0.745
     - 0.704
     - 0.772
   * - RLM after trim, and at the reset codes
     - 1.000, 0.996
     - 0.997, 0.996
     - 0.997, 0.997
   * - Single-ended impedance, either pad, any level, FFE off and each tap at its largest, injection on (ohm)
     - 47.8 to 50.4
     - 46.6 to 50.9
     - 48.8 to 52.3
   * - De-emphasis, post-1 at its largest and taps off (dB)
     - 22.85, -0.76
     - 23.07, -0.91
     - 22.75, -0.71
   * - De-emphasis, post-2 at eight quarters and at one (dB)
     - 2.28, 0.24
     - 2.27, 0.23
     - 2.29, 0.24
   * - Replica against main driver levels (mV)
     - 3.23
     - 3.78
     - 3.11
   * - Model eye on the chosen FFE, swing and RLM (model)
     - 119.8 mV, 0.745 Vppd, 1.000
     - 112.4 mV, 0.703 Vppd, 0.997
     - 124.5 mV, 0.772 Vppd, 0.997
   * - CPU time of the stage (s)
     - 159
     - 143
     - 128

The stage writes its table to ``table.txt`` in its run folder. The three tables in ``model/tables/`` are those of the CI run in the table above, and ``make model-tables`` copies them from a whole run.

The de-emphasis is the differential level at the centre of the first UI after a full-swing edge over the level at the centre of the last UI of the run, in dB, with the injection on at the trained codes. Each run is 4 UI long, so the last UI is read 3 UI after the edge, where the swing is within 0.7 mV of its value 7 UI after the edge. With the post tap off the first UI sits 0.5 to 1.1 dB below the settled level, because the pad's edge is still settling at the centre of the first UI, so the figure is negative. The rows hold it as printed, and the tap-on figure of the same deck shows the sign.

Post-2 holds the first two UI after an edge at the full swing, so its figures (``deemph_post2_max_db`` with all eight quarter segments on post-2, ``deemph_post2_step_db`` with one) read the second UI against the last. The deck reaches its four settings in one transient, each changed in the middle of a run that is not measured: post-1 at its largest (six slices and eight quarter segments), every tap off, post-2 at its largest and post-2 one step. Its quarter segments are two instances, seven on segment 0's select lines and one on segment 7's. Note that with all eight quarter segments on post-1 the SST part's settled level is zero, so ``deemph_max_db`` reads the injection alone against the full first UI (about 20 dB at ss).

At the trained codes the replica's levels sit 3.1 to 3.8 mV from the main driver's, more than the 2.5 mV target, because the replica's load follows the legs' residual trim error (doc/failures.rst). RLM after trim is still 0.997 or better at every corner, because the pad pass trims the main pads' own levels.

Pad network
-----------

Each main pad reaches the comparator through averaging arms of its own, the same as the replica's: 75 kohm from txp and from the low tap to one averaging node, and 75 kohm from txn and from the high tap to the other, one pair for the outer taps and one for the inner taps (``cells/comparator_input.sch``, R9 to R16). The arms stay on the pads. The 4-fin rvt transmission gates that select them (M27 to M34) sit between the averaging nodes and the comparator's inputs, where no DC current flows, so they add no drop to the read. The comparator's two input nodes carry the same devices: ``plus`` has the selects of the null, up and down inputs (M1 to M6) where ``minus`` has the middle select (M11, M12), so ``minus`` also carries two transmission gates held off (M35 to M38) on rext and the pull-down node, the same 4-fin rvt devices as M3 to M6. Both nodes then take the comparator's kick on the same capacitance and see the same leakage from every off input (Pad pass trips). ``level_source`` moves the comparator from the replica's arms to the pads' arms in mode 11 (``cells/replica_control.sch``). In mission the ladder is off and floats, and the replica's outputs sit at vss, so each pad sees only its two arms into the ladder and the other networks. With 200 kohm arms that was about 300 kohm at level 3 at tt (a one-off run of the deck's earlier form with the calibration blocks disabled, 2026-12-21), and with 75 kohm arms it is estimated at about 110 kohm by the arms' ratio, not measured, which is 0.05% of the 50 ohm termination. The 200 fF pad does not see the gates or the filter capacitors at 8 GHz through 75 kohm and an open select.

The reference ladder takes a 6-bit scale (``ladder_scale``). Each end of the string is a 281 ohm resistor with six binary-weighted fingers of 40.96 kohm/2^N beside it, each switched by a PMOS at the top and an NMOS at the bottom of 4·2^N fins, so the finger's switch scales with it. More fingers draw more current through the string, so every tap moves in proportion about the middle. At code 32 the string is about 1.1 kohm, a quarter of the first ladder, so the currents of the 75 kohm arms move the taps no further than the 200 kohm arms moved the first ladder's. The replica deck's outer target is read with every arm in place and the pads floating on the pad arms, because that deck runs the replica without the main driver, where in the replica's passes the pads sit at level 0. The span runs from 0.912 to 1.071 of code 32's over codes 0 to 63, 0.25% a code on average (blocks run at tt of 2026-12-22, 23:58 UTC).

The pad network deck (``bench/pad_network.sp``) holds the main driver at each level with static data through 50 ohm, {200f*cscale} on each pad and the channel as its DC resistance, 1.7 ohm a line, into the far-end 100 ohm. Its first stage, the driver alone, gives levels 3 and 2 at the deck's codes and the weight of every bit of both DACs on them. A binary DAC under mismatch is the sum of its bits' currents, and its steps are not equal, so a line through two codes misses the levels far from them. A bit's weight is the level with the bit set less the level with it clear, the other bits at the deck's codes. One DC sweep of a path variable flips each bit of dac_lsb and then of dac_msb in turn and back, each in 8 steps, 97 points in all. Steps of a quarter and a half of a flip lost the sweep at tt (at dac_msb bit 5 and dac_lsb bit 4), where the DC sweep's Newton iteration and then source stepping failed from the previous point. A ladder alone then gives the span at each scale code. The last stage adds the replica (following the state), the ladder, both arm networks and the comparator with its clock low, with ``level_source`` high, and reads twice the comparator's input against the pads' level and the taps at the same operating point. The difference is the averaging error, which holds what the selects and their leakage add. The read error that the model takes is the same input against the pads' level and the replica bench's targets, so it also holds the extra load of the pad arms on the taps.

.. list-table:: Pad network at ss, reset codes (signoff sim signoff/novrlm.toml pad_network --corner ss, 2026-12-21, 20:26 UTC)
   :header-rows: 1

   * - Level
     - 3
     - 2
     - 1
     - 0
   * - Pads, and taps as the arms load them (mV)
     - 328.0, 348.7
     - 108.9, 116.2
     - -109.0, 116.7
     - -328.1, 351.0
   * - Averaging error (mV)
     - +0.084
     - +0.029
     - +0.898
     - +2.665

The row ``pad_average_error`` holds levels 3 and 2, the levels that the pad pass reads, to 0.5 mV at ss: 0.084 mV. Before the selects held off on ``minus`` were added, it read -0.425 and -0.476 mV, because the off selects of rext and the pull-down node, both near 0 V in mode 11, leaked out of ``plus`` only (run of 18:58 UTC). At levels 1 and 0 the comparator's two inputs sit 0.2 to 0.4 V apart, and the leakage of the off selects and enable pull-downs into each input then differs, so the error grows to 2.7 mV there. Those levels are never read, and they are printed only. The arms load the taps by about 0.6% of each span (368.2 against 370.5 mV outer at tt), which the pad pass's ratio does not see and the model takes in its read error. The deck at ss takes about 15 CPU s.

Pad pass trips
~~~~~~~~~~~~~~

The trip deck (``bench/pad_trip.sp``) finds the code at which the real comparator decides the other way in each of the pad pass's four searches, at the codes and trim that the logic trained to. In state 11 it moves ``ladder_scale`` with the main driver at level 3 and the trained dac_lsb, and in state 10 it moves dac_lsb at level 2 on the trained scale, each without and with ``replica_swap``. A search's trip is the highest code whose decision, with the swap undone, asks for a higher code next to a code that asks for a lower one. That is where the sequencer's search ends when the decisions fall once with the code. The model's trip is the same search run on the model at the same codes and trim, without noise, on the table that the blocks stage wrote at that corner. The logic testbench's train case prints it (``model_pad_trip_scale``, ``_scale_swap``, ``_lsb`` and ``_lsb_swap``), and the blocks bench runs the deck at tt and ss and prints both trips. The rows ``pad_trip_scale`` and ``pad_trip_lsb`` hold the larger distance of each pair to 8 codes.

Each run of the deck is one ngspice run on one thread, in two stages. The first holds the main driver at the state's static level through 50 ohm, with {200f*cscale} on each pad, 1.7 ohm a line of channel and the far-end 100 ohm as in the pad table, and adds the replica in mode 11 following the state, the ladder, the arms, the selects and the comparator with its clock low. It takes one operating point at each code. The second stage keeps the input network (``comparator_input``), the replica's control (``replica_control``) and the comparator on its trained trim, holds the far ends of the arms (pads, ladder taps, replica outputs, rext and the pull-down node) at the first stage's voltages for that code, and clocks the comparator once through 50 ohm with 15 ps edges. The decision is read when ``valid`` rises. The far ends sit at a few kohm or less behind the 200 kohm arms, so the comparator's kick at the clock edge hardly moves them, while everything that the kick passes through (averaging nodes, selects, swap and the comparator's inputs) is the drawn circuit. Every code and trim bit comes from its own source through 50 ohm, as the logic drives it.

A transient of the whole network with the comparator clocked costs about 8 CPU s a decision, so the deck narrows each search first. At the model's trip it reads the difference of the comparator's latch nodes when it reaches 20 mV, early in the regeneration where it is still nearly linear in the input. It then moves the pads' level by secant steps, starting at 2.5 mV, until that difference at the same time crosses zero, to within 0.1 mV. Half of that move, over the input's step a code from the pad network deck, estimates the code where the decision changes, and the next run decides the codes around it, a quarter code and the resolution either side. A search that has not closed then walks on, two codes a run, for at most four runs. Only full decisions at fixed codes make a trip, and the estimate only chooses which codes are decided.

The deck was checked against the whole network. A transient of driver, replica, ladder, arms and comparator together, with the comparator clocked once at 0.1 ns and a largest step of 2 ps, reached its operating point from source stepping with the 10 Gohm shunt and decided the same as the deck at both codes of every trip at tt and ss, 16 decisions (scratch runs of the deck's first stage with the clock running, 2026-12-21 from 19:59 UTC, before M35 to M38 were added, and not repeated since). An earlier form of the second stage drove the comparator alone through 100 kohm from each code's input voltages, as the comparator deck does. It put every trip within 3 codes of the model's, but the whole network decided 1 at every dac_lsb code from 40 to 50 at tt, where that form had decided 0 at 41 already, so it was replaced.

.. list-table:: Pad pass trips on the trained codes (signoff sim signoff/novrlm.toml blocks, tt and ss, started 2026-12-21 20:21 UTC)
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - Trained codes dac_msb, dac_lsb, ladder scale, trim (model)
     - 40, 40, 44, 32
     - 36, 35, 43, 32
   * - Ladder-scale trip without and with swap, transistors
     - 43, 43
     - 42, 42
   * - Ladder-scale trip without and with swap, model
     - 43, 43
     - 42, 42
   * - dac_lsb trip without and with swap, transistors
     - 39, 41
     - 38, 39
   * - dac_lsb trip without and with swap, model
     - 39, 41
     - 36, 38
   * - Move of the comparator's input at which the latch's early difference crosses zero at the model's trip: scale, scale swapped, dac_lsb, dac_lsb swapped (mV)
     - -0.07, -0.32, -0.06, -0.09
     - -0.17, -0.35, -0.25, -0.22
   * - ``pad_trip_scale``, ``pad_trip_lsb`` (codes, at most 8)
     - 0, 0
     - 0, 2
   * - CPU time of the trip deck, two runs (s)
     - 38
     - 41

The transistors trip on the model's codes, or up to 2 dac_lsb codes above them at ss. The input moves in the table are the rest of the comparator's offset through the network, at most 0.35 mV. They include the half code by which the model's trip, the highest code that still asks for a higher one, sits below the point where the decision turns. The trained scale is one code higher than before the change (44 and 43 against 43 and 42), because the read error in the model's table moved by about +0.32 mV at tt with the leakage into the two inputs balanced (``pad_read_error_outer_mv`` from 0.209 to 0.526 mV, ``pad_read_error_inner_mv`` from -0.230 to 0.089 mV, blocks runs at tt of 20:17 and 20:21 UTC).

The comparator's kick at the clock edge is what the input network must absorb. Before the 150 fF filters were placed at the comparator's inputs, each input node carried about 1 fF behind 100 kohm: when the tail turned on, the input pair pulled both of its gates down by about 45 mV, they recovered through the arms over a few hundred ps, and the split between ``plus`` and ``minus`` during the kick followed their capacitance alone. The figures in this part are from that network. The filters now take the kick's charge on 150 fF a side, and the held-off gates M35 to M38 still balance the leakage of the two nodes. The swap sits between these nodes and the comparator, so an unequal split is an offset that the swap and the average of the two searches cannot remove.

Before M35 to M38 were added, ``plus`` carried two more transmission gates than ``minus`` and ended the kick about 1.7 mV above it. The scale searches then tripped 2 to 3 codes and the dac_lsb searches 11 codes above the model's at tt and ss (blocks runs of 20:12 UTC, and a blocks run at tt at 20:17 UTC gave the same trips), which failed ``pad_trip_lsb``. The offset null did not take it out, for two reasons. In mode 00 each input reaches the middle tap, a few kohm, through one select, so the split of the kick peaks nearly as high but drains back within about 10 ps and averages to nothing over the integration, while behind the 100 kohm averaging nodes it holds for hundreds of ps (table below). And the trained trim comes from the model, whose offset is read from the comparator deck with equal ideal sources behind 100 kohm and holds only 0.1 mV at code 32. The replica's level passes read through the averaging nodes too and carried the split: the replica deck's comparator threshold through the arms at trim 32 was -0.77 mV at tt, and it is +0.11 mV with M35 to M38, the comparator deck's 0.1 mV (Replica).

.. list-table:: Input nodes through the kick at tt, state 10, dac_lsb 45, one decision of the trip deck with the nodes probed (scratch runs, 2026-12-21 20:21 to 20:23 UTC)
   :header-rows: 1

   * - ``plus`` less ``minus`` (mV)
     - Before the clock edge
     - 26 ps after it, the kick's low
     - 58 ps after it
     - Mean over the integration, less its value before the edge
   * - Pads through the averaging nodes, before M35 to M38
     - -0.33
     - +1.97
     - +1.01
     - +0.67
   * - Pads through the averaging nodes, with M35 to M38
     - -0.31
     - -0.32
     - -0.23
     - +0.07
   * - Mode 00, both inputs on the middle tap, before M35 to M38
     - 0.00
     - +1.52
     - -0.19
     - +0.00
   * - Mode 00, with M35 to M38
     - 0.00
     - -0.02
     - +0.02
     - +0.00

The trip deck took 38 and 41 CPU s at tt and ss, with both corners running at once on a shared machine, and it adds about that much to each blocks run at those corners, including the blocks runs under the rext fault.

.. list-table:: Bit weights on the pads' levels at the reset codes (mV), same runs
   :header-rows: 1

   * - Level, DAC
     - Bits 0 to 5 at tt
     - Bits 0 to 5 at ss
     - Bits 0 to 5 at ff
   * - 3, dac_msb
     - 0.370, 0.739, 1.476, 2.983, 5.831, 12.146
     - 0.395, 0.788, 1.569, 3.213, 6.098, 13.340
     - 0.324, 0.648, 1.295, 2.609, 5.137, 10.577
   * - 3, dac_lsb
     - 0.185, 0.370, 0.738, 1.486, 2.930, 6.015
     - 0.197, 0.395, 0.784, 1.593, 3.081, 6.544
     - 0.162, 0.325, 0.647, 1.301, 2.577, 5.250
   * - 2, dac_msb
     - 0.405, 0.811, 1.620, 3.255, 6.451, 13.136
     - 0.451, 0.901, 1.800, 3.621, 7.155, 14.645
     - 0.359, 0.718, 1.435, 2.882, 5.716, 11.628
   * - 2, dac_lsb
     - -0.212, -0.425, -0.848, -1.702, -3.384, -6.844
     - -0.233, -0.466, -0.931, -1.868, -3.712, -7.517
     - -0.192, -0.384, -0.766, -1.537, -3.058, -6.180

Without mismatch each bit weighs 1.90 to 2.19 times the bit below it. Under mismatch the steps differ far more (doc/mismatch.rst).

Serialiser and mux
------------------

The serialiser order deck sends words whose eight positions carry distinct codes over several words, and checks the symbol at the centre of every UI at the six mux outputs (MSB and LSB, main, post-1 and post-2), 64 symbols at each. The transient runs 5.1 ns with a largest time step of 2 ps. The bench clocks and the RTL symbols come through 50 ohm with 15 ps edges. Each mux output drives its real next stage, the driver of ``spice/driver.sp`` with its slices grouped by tap setting (``static_post=4``: one instance with ``mult`` for the four slices on post-1 data, the two on main data and the eight main-only slices of each pad, and the quarter segments in three groups, two on post-1, two on post-2 and four on main), the steering selects, predrivers and injection cells, at the logic's reset codes through 50 ohm, into pads with 200 fF and 100 ohm between them, plus a route of eight wire loads. A post script (``bench/serialiser_post.py``) reads every edge after the first word: the least setup margin at the master of every retiming flop (clock edge less the master's last change), the largest move of every held node from its rail (masters while their clock is high, slaves while it is low, latch b while it is closed), the narrowest and widest isolated 0 and 1 on both outputs of every mux and at every leg gate, the worst skew of out against outb, the time from each post-2 window's close (the falling edge of the phase after the one that opened it) to the next change of the stream it read, the worst offset of every post-1 and post-2 edge from the main edge one and two UI before it, and the worst skew of a quarter segment's leg gate against the coarse slice's gate on the same tap.

The nominal run has the words changing 31 ps after an exact ck2 on the corner's wire load. The window run has every wire load doubled to 0.30 fF and the words alternating between the window's ends: each even word 16 ps after a ck2 edge that is 6 ps early against the ck4 phases, each odd word 146 ps after one that is 6 ps late, so every late word is followed by an early one (datasheet, Clock budget). Run: bench ``serialiser_order`` of the CI run.

.. list-table:: Order deck, nominal run and window run at 0.30 fF (schematic, CI run)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Wrong symbols at the six mux outputs (384 compared), nominal and window
     - 0, 0
     - 0, 0
     - 0, 0
   * - Latency, ck2 edge to the first symbol at the mux (ps)
     - 300.9
     - 315.9
     - 292.8
   * - Least setup margin at a retiming flop (ps), nominal and window
     - 50.7, 33.0
     - 46.2, 24.6
     - 53.5, 34.5
   * - Largest held-node move from its rail (% of VDD), nominal and window
     - 13.3, 16.7
     - 14.3, 21.2
     - 10.8, 14.8
   * - Isolated pulse at the mux outputs, narrowest and widest (ps), nominal
     - 59.4, 64.8
     - 58.3, 65.2
     - 59.7, 64.6
   * - Isolated pulse at the mux outputs, narrowest and widest (ps), window
     - 58.8, 65.3
     - 57.0, 65.9
     - 59.3, 64.9
   * - Isolated pulse at the leg gates, narrowest and widest (ps), nominal
     - 59.9, 64.4
     - 57.6, 65.2
     - 60.1, 64.3
   * - Isolated pulse at the leg gates, narrowest and widest (ps), window
     - 59.2, 64.9
     - 57.0, 65.6
     - 59.8, 64.8
   * - Mux output against its complement, worst edge (ps), nominal and window
     - 2.3, 2.9
     - 2.8, 3.8
     - 1.9, 2.2
   * - Post-2 window's close to its stream's change, least (ps), nominal and window
     - 21.1, 26.7
     - 28.9, 37.8
     - 17.1, 20.7
   * - Post-1 edges early against main plus one UI, worst (ps), nominal and window
     - 4.4, 5.0
     - 5.7, 6.6
     - 3.7, 4.1
   * - Post-2 edges early against main plus two UI, worst (ps), nominal and window
     - 5.0, 5.7
     - 6.3, 7.7
     - 4.2, 4.8
   * - Quarter gate against the coarse gate of the same tap, worst (ps), nominal and window
     - 0.61, 0.64
     - 0.87, 0.87
     - 0.44, 0.44
   * - Spacing error of the buffered ck4 phases (ps)
     - 0.63
     - 0.86
     - 0.52

The post-2 muxes read the streams directly, on four clock buffers of their own that carry three idle muxes, and each post-2 output carries the post inputs of six coarse selects, so that the post-2 path sees the loads of the post-1 path. A post-2 window closes on the clock edge that relaunches the stream it reads, so the stream's own clock-to-output is its hold margin. The quarter segments use the coarse slices' predriver and select sizes, with a dummy gate load on each quarter leg that makes up most of the rest of a unit leg's gate, so their gates switch with the coarse gates.

In the window run the least setup margin is stream 0's at tt and ff (32.9 and 34.4 ps), which retimes symbol 0 on ck4_3 and so sets the window's late end, and stream 1's at ss (24.6 ps), whose select, ck2 resampled by ck4_2, also opens latch b of three streams and so switches slowly. The largest held-node excursion is a flop's master that is still finishing its change as its clock rises (msb0 at tt and ff, lsb1 at ss). Latch b of streams 1 to 3 closes on ck2 resampled by ck4_2, two UI before the next word, so the early end is no race. Before the change the window was 16 ps to 131 ps with no skew and latch b closed on ck2 itself: at ss the held node then swung to 42% of VDD, 54% at 0.30 fF, and stream 2 sent 12 wrong symbols in 384 at 0.30 fF (doc/failures.rst). On an earlier order deck a run at tt with the change at 0 ps gave 48 wrong symbols and one at 181 ps gave 184; those decks are not run on the present serialiser.

Driver
------

The driver deck holds static data at each level with FFE off, {200f*cscale} on each pad, a floating 100 ohm between the pads and the injection cells attached and on. Each level is one small-signal solve at 1 MHz whose operating point gives the level, with a test current into each pad in quadrature, so both pads' impedance comes from one solve less the current that flows into the 100 ohm. A DC sweep from one level to the next does not converge with the injection cells. Each side has six slices with a tap select (0 to 5), one main-only group of eight slices as one instance with mult=8, which keeps a tap select held on main data so that its legs switch with the others, and its eight quarter segments as one instance on segment 0's select lines. The deck solves each level with FFE off, then with post-1 at its largest (six slices and eight quarter segments) and with post-2 at its largest (eight quarter segments), with the post data following main data, so that the legs on a post tap pull against main. ``zout_min_ohm`` and ``zout_max_ohm`` are the extremes over every setting run, and ``zout_off_min_ohm``, ``zout_post1_min_ohm`` and ``zout_post2_min_ohm`` (and their maxima) give each setting alone. The table gives the deck at the logic's reset codes, as the blocks stage runs it before training, with FFE off alone.

.. list-table:: Driver at the reset codes 13, 13, 40, 43 (CI run of 03:46 UTC, blocks stage)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lowest and highest impedance, either pad, any level (ohm)
     - 48.9, 50.6
     - 58.5, 62.1
     - 39.2, 40.3
   * - RLM
     - 0.996
     - 0.996
     - 0.997

Injection DAC
-------------

Every bit of a DAC is a 32-fin rvt source and a 32-fin rvt stack whose gates sit on the iref node, which is the diode of the cell and a decoupling capacitor of 10 pF a unit cell. Each bit is switched at its drain by a 16-fin rvt PMOS driven from its own inverter, so no gate of a source is ever switched and the pad cannot kick one. The channel of a switch that is on follows the tail, and so the pad. The switches of bits 3 to 5 therefore take their gates from their inverters through 1.25 Mohm, 625 kohm and 312.5 kohm, about 10 ns with the gate, so that a switch gate rides on the tail through a level step and the bit's current is not spent on charging the channel. Bits 0 to 2 have inverters of 1, 2 and 4 fins, which bring their smaller gates back within the pad's edge. The replica's copy has the same bits at one eighth of every source, stack and switch, on the same iref node. Its switch gates are driven by their enable gates without resistors, because its outputs do not follow a pad, and the resistors carry no DC current, so the copy ratio is kept. The order deck and the replica deck, which solve the whole driver, start every code inverter output and switch gate of both DACs at its code level with a ``.nodeset``, because source stepping failed on them once the gates sat behind resistors. The order deck also allows 200 iterations a gmin or source step, and the replica deck runs again with a shunt when source stepping fails (doc/failures.rst).

The deck takes the currents, ratios and output resistance with each pad driven through 50 ohm from an SST level, with 100 ohm between the pads and {200f*cscale} on each, and the steering gates come from the real tap select and predriver chain. For the level steps the pads are driven instead by 16 slices of SST legs a side on main data at the reset zq codes (13, 13), so the pad edges come from the same data edges as the steering. A DAC's current is the sum of its two output sense sources, and its deviation from the operating point at the new level is read from 1 UI to 8 UI after the pads' difference crosses the middle of its step. The supply of a DAC does not see the charge that its tail, stack nodes and switch channels exchange with the pad, so the current is read at the outputs. Runs: bench ``injection_dac`` at tt, ss and ff, started on 2026-12-21 at 18:58, 19:01 and 19:02 UTC.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Current at code 42 and 63 (uA)
     - 315.0, 467.9
     - 309.9, 453.5
     - 313.7, 467.4
   * - I_MSB over I_LSB at code 42
     - 2.000
     - 2.000
     - 2.000
   * - Main over replica copy at code 42
     - 8.000
     - 7.997
     - 8.000
   * - I_S at level 3, codes 40 and 43 (mA)
     - 0.922
     - 0.908
     - 0.919
   * - Output resistance at code 42, top level (ohm)
     - 3399
     - 1657
     - 4255
   * - Largest deviation at the outputs from DC, 1 to 8 UI after a level step, I_MSB and I_LSB (%)
     - 2.57, 3.66
     - 2.19, 3.45
     - 2.86, 3.98
   * - Worst step for I_LSB
     - 1 to 3
     - 1 to 3
     - 1 to 3
   * - Code step 10 to 42, settling to 1% of the step against the operating point at code 42 (ns)
     - 4.52
     - 8.62
     - 3.04
   * - Gate charge of one LSB unit's steering switch per volt (fF)
     - 12.6
     - 11.4
     - 14.9
   * - Replica copy current with enable low (uA)
     - 0.003
     - 0.128
     - 0.001

The code step is slower than with plain inverters (0.59, 0.67 and 5.10 ns), because bit 5's gate now follows its inverter through 312.5 kohm, and it stays far inside the 32 ns that a calibration decision allows.

Comparator
----------

The comparator is a StrongARM latch with an NMOS slvt input pair of 16 fins a side and an SR latch behind it. Its offset trim is a set of binary-weighted capacitors of 0.6 fF a unit that PMOS switches put on one integrating node or the other, beside 28 fF fixed on each node, so both inputs carry the same gates at every code. ``valid`` rises once the decision pin agrees with the latch, and a disabled comparator ignores its clock and clears its latch, so ``decision`` is 0 while ``enable`` is low. The deck drives the comparator through the input network cell itself (``cells/comparator_input.sch``) on its outer selects without swap: each input is the mean of a replica source and an outer tap source, both through 50 ohm, over the 75 kohm arms, a select and the swap, into the 150 fF filter at the comparator's input. The clock runs through 50 ohm at 125 MHz, and ``decision`` and ``valid`` load the logic's synchroniser inputs. The resolution runs keep the input 1 mV beyond the trip of code 32 and take their first decision at trim code 0 or 63, so the SR latch flips, then step the trim to 32 in the reset phase, because a step of the input would not settle through the filter within one clock period. Its largest time step is 2 ps. At every code the trip search takes Newton steps on the latch readout early in the regeneration, with the slope carried over from the code before. The trim range and the offset come from the final decision, read 150 ps after ``valid`` and bracketed within 20 uV at codes 0, 32 and 63, because a latch offset makes the readout's trip wrong on the mismatch seeds. The largest and smallest trim steps come from the readout's trips, which lay within 0.015 mV of the final decision's at tt, ff and ff at 0.665 V and 105 C (final decision bracketed within 2 uV at every code). When a final trip at code 0, 32 or 63 lies more than 0.1 mV from its readout trip, the deck brackets the final decision at every code and takes the steps from those trips. Two crossings of the corners' ranges are rows of their own: slow transistors at 0 C, where the trim reaches least, and fast transistors at 0.665 V and 105 C, where its step is largest.

.. list-table:: Comparator through the input network (clean-clone CI run of 2026-12-23, 01:08 UTC)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss at 0 C
     - ff at 0.665 V, 105 C
   * - Trim range from code 32, down and up (mV)
     - 51.91, 50.31
     - 54.35, 52.71
     - 53.53, 52.02
     - 44.84, 43.40
     - 56.99, 55.55
   * - Largest and smallest trim step (mV)
     - 1.745, 1.465
     - 1.830, 1.542
     - 1.801, 1.409
     - 1.511, 1.316
     - 1.931, 1.422
   * - Offset at code 32 without mismatch (mV)
     - -0.137
     - -0.105
     - -0.287
     - -0.056
     - -0.383
   * - Clock to valid with 1 mV beyond the trip point (ps)
     - 478
     - 684
     - 337
     - 705
     - 387
   * - Own input noise, estimate (uV rms)
     - 181
     - 200
     - 187
     - 149
     - 229
   * - Integration time t_int (ps)
     - 288
     - 410
     - 201
     - 441
     - 223
   * - Energy per decision (fJ)
     - 59.1
     - 60.7
     - 59.9
     - 56.3
     - 53.1
   * - Supply current with enable low (nA)
     - 78
     - 818
     - 28
     - 234
     - 487

The comparator's own noise is an estimate. It comes from a .noise run of one input device at the start of integration, doubled for the pair and integrated up to 1/(2 t_int), because the whole cell's balanced operating point with the clock held high does not converge. The latch's own noise is left out. The input network's noise is measured apart for each kind of comparison (Input network, below), and the model adds the two.

Input network
-------------

The comparator's inputs are the nodes ``comparator_p`` and ``comparator_n`` of ``cells/comparator_input.sch``. In the level and pad comparisons each reaches an averaging node between two 75 kohm arms through a 4-fin select and an 8-fin swap, and in the offset null and the impedance comparisons it reaches the ladder's middle, rext or the pull-down node through a select. A 150 fF capacitor on each input, after the selects and the swap, filters the arms' and the switches' thermal noise to about kT/C, and its time constant with the arms must settle within the 32 ns that a decision waits.

The input network deck (``bench/input_noise.sp``) runs a .noise of the replica, the ladder, the arms, the selects and the swap, with the comparator enabled and its clock low on the inputs, at the reset codes, for each kind of comparison: the offset null, ``zq_up``, ``zq_down``, the replica's outer and inner levels, and the pads at levels 3 and 2. The pads stand on sources at the pad network deck's voltages through the driver's 50 ohm beside half the termination, with the 200 fF pad, because the driver's operating point does not converge under Sparse, which .noise needs. The output noise of ``comparator_p`` less ``comparator_n`` is integrated from 100 kHz to 1/(2 t_int) with the comparator deck's t_int, and each kind's correlation time is S(f_low)/(4σ²), the time constant of a first-order spectrum with that noise. The model adds each kind's noise to the comparator's own, and its comparator inputs follow the replica with that time constant (doc/model.rst).

.. list-table:: Input network at the reset codes (blocks stage of the CI run of 2026-12-23, 01:08 UTC, and blocks runs at the crossings of 00:09 and 00:12 UTC)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss at 0 C
     - ff at 105 C
   * - Level and pad comparisons, noise (uV rms) and time constant (ns)
     - 231, 6.6
     - 248, 8.9
     - 233, 4.7
     - 210, 9.4
     - 275, 4.6
   * - Offset null and impedance comparisons, noise (uV rms) and time constant (ns)
     - 228, 0.8 to 0.9
     - 241 to 242, 1.2 to 1.3
     - 233 to 235, 0.5
     - 205 to 206, 1.6 to 1.8
     - 274 to 275, 0.5
   * - Comparator's own noise, estimate (uV rms)
     - 181
     - 200
     - 187
     - 149
     - 241
   * - Cold starts of seeds 1 to 20 calibrated (model)
     - 20
     - 20
     - 20
     - 20
     - 20

The crossings ran as ``signoff sim signoff/novrlm.toml blocks --corner ss --at temp=0`` and ``--corner ff --at temp=105``, at 0.665 V and 0.735 V. At ff and 105 C the half-step case ``half_step_minus`` ended with dac_lsb 5 codes from its ideal, the only case of the blocks stage that failed at either crossing. Over seeds 1 to 400 on the tt, ss and ff tables of blocks runs of the same circuit (2026-12-22, from 23:55 UTC), 4, 5 and 4 cold starts missed, each with dac_msb or dac_lsb 5 or 6 codes from the ideal except one at ss that ended on a flag, and over seeds 1 to 200 on the crossings' tables 1 at ss and 0 C and 8 at ff and 105 C (5 with codes off, 1 pad miss, 1 failed check and 1 range flag), where the noise is highest.

With the 200 kohm arms and no filter the same deck gave 1702, 1894 and 1626 uV rms with time constants of 0.31, 0.39 and 0.25 ns on the level and pad comparisons at tt, ss and ff (blocks runs of 2026-12-22 from 22:03 UTC), and no cold start of 20 calibrated at any corner in the model at that noise (doc/failures.rst).

Replica
-------

The replica has six unit legs a side (four on M, two on L) on the same zq codes as the driver, the 1/8 injection copies on the same DAC codes, and a floating load of 400 ohm a side built from one sixth of a leg's resistors, transmission-gate fingers on the zq codes and a series transmission gate in place of the data device, so that the load follows rext after calibration. A 1.1 kohm ladder from vdd to vss gives the outer target pair at 0.537 VDD, the inner pair at a third of it and the middle for the impedance modes. Each replica output is averaged with a ladder tap through matched 75 kohm arms before the selects, the swap and the 150 fF filter at the comparator (Input network). The rext path is its own six-leg group, pulled up only in the pull-up mode, and the pull-down mode sets six pull-down legs against a copy of six pull-up legs. In part 3 the comparator stays at the deck's trim code (32, the reset code), and no offset null is run. The dac_msb search is bit by bit, and the dac_lsb search starts at a code predicted from three operating points and steps one code at a time until the decision changes. Run: the CI run of 2026-12-23, 01:08 UTC, bench ``replica_levels`` at the reset codes. Its clocked comparator holds each setting for three clock cycles, so that the filter settles between settings.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Main driver levels 0 to 3 (mV)
     - -371.3, -123.2, 123.2, 371.3
   * - Replica levels 0 to 3 (mV)
     - -371.6, -124.3, 122.7, 369.3
   * - Largest replica error (mV)
     - 1.99
   * - Load, p and n half (ohm)
     - 399.1, 399.5
   * - Outer and inner targets (mV)
     - 369.4, 123.1
   * - Averaging error at the outer and inner level (mV)
     - 0.85, 0.74
   * - Trip codes zq_up, zq_down
     - 13, 12
   * - Trip codes dac_msb and dac_lsb of the deck's searches
     - 40, 40
   * - Decision flips 16 codes apart, outer, inner, and with the swap
     - yes, yes, yes
   * - Supply current of replica, ladder and comparator with enable low (uA)
     - 0.73

On the network before the filter, M35 to M38 moved the comparator's threshold through the arms, which the outer search finds, from -0.77 to +0.11 mV at tt, and the trip codes at the deck's codes from 32 to 36 (dac_msb) and from 35 to 36 (dac_lsb, predicted and found). Every other figure of the deck moved by 0.001 mV or less, and every row still holds (bench ``replica_levels`` at tt, runs started 2026-12-21 20:30 UTC before and 20:26 UTC after).

The blocks stage runs the deck's DC part at every corner on the trained codes (table above). At ss the load's p half reads 384 ohm there (a run before the filter), which is the largest part of the level error, 4.56 mV in the CI run of 01:08 UTC against 2.66 mV at tt, where the replica's arms add about 1 mV by the reset-code table above (stretch row ``replica_level_error_trained``).
