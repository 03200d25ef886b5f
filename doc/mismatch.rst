Replica mismatch
================

The level and impedance trims work only as well as the devices they rely on are matched. The replica must copy the main driver at one eighth of its size, the comparator must decide near zero, and the MSB injection cell must carry twice the LSB cell's current. The replica bench puts a threshold offset of 20 mV between every pair of matched devices, runs the whole trim for each of 8 fixed seeds, and measures the main driver on the codes that the logic finds. It runs at tt. The impedance over the seeds must stay between 45 and 55 ohm (rows ``zout_mismatch_low`` and ``zout_mismatch_high``), because the impedance codes come from the same replica and comparator. The trimmed RLM (``rlm_mismatch``, at least 0.95) and the number of seeds whose calibration ends on a flag (``replica_calibration_failures``, none) are stretch rows, printed only.

Each seed runs the trim as the blocks bench does. Short block decks (comparator, replica, injection DAC and driver) characterise the mismatched blocks into a model parameter table, the real logic trains on the model in Icarus, and the codes that the logic leaves go back to the transistor driver deck (``bench/driver_zout.sp``) for the levels, RLM and impedance at the pad. The logic runs its train case (comparator noise seed 1) and ten cold starts (noise seeds 1 to 10), and not the idle and wake case. The channel holds no transistor, so the bench runs it once at the corner, and every seed's table takes the same pulse. The model sees the mismatch only through its table: the replica's node tables against rext and against the pull-up copy, the replica's and the main driver's levels at the reset codes, the comparator's offset, and the injection DAC's line and ratios. The RLM and impedance that the bench reports are measured on transistors.

Offset between paired devices
-----------------------------

The offset is applied through the BSIM-CMG instance parameter DELVTRAND. A positive DELVTRAND lowers the magnitude of the threshold on n and p devices alike, so a device whose threshold is raised by 10 mV gets ``delvtrand=-0.01``. One device of a pair is raised by 10 mV and the other lowered by 10 mV. The sign of each group of devices comes from its seed and its name (the lowest bit of the first byte of the SHA-256 of ``SEED:NAME``), so adding a group never changes the signs of the others. A group of more than two devices is split into two sides, and every pair across the sides is exactly 20 mV apart. For example, the four injection cells are split into main MSB and replica LSB on one side, and main LSB and replica MSB on the other.

No product file is changed. For each seed N the bench writes into ``$SIGNOFF_DIR/seedN``:

* ``cells_mismatch.spice``, a copy of ``$SIGNOFF_NETLIST`` with the shifts and eight renamed copies of ``sst_leg`` (``sst_leg_p_msb``, ``sst_leg_n_msb``, ``sst_leg_p_lsb``, ``sst_leg_n_lsb``, ``sst_leg_rext``, ``sst_leg_copy``, ``sst_leg_down`` and ``sst_leg_main``), each with its own shifts;
* ``replica.sp`` and ``driver.sp``, copies of ``spice/replica.sp`` and ``spice/driver.sp`` whose legs use those copies.

The blocks functions take them through their ``netlist`` and ``levels`` arguments. Every ``sst_leg`` instance in the two levels must move to a copy, so a leg added later fails the bench instead of running without an offset. The MSB injection cell is the LSB cell's subcircuit at ``mult=2``, and the injection deck instantiates both directly, so each shifted DAC device carries ``delvtrand={mult > 1.5 ? MSB : LSB}``.

Every run starts with one operating point on the corner's models that proves the parameter (``proof/threshold_proof.log``). For each of nmos_slvt, nmos_lvt, pmos_lvt, pmos_rvt and pmos_slvt it reads the threshold at rest and with +10 and -10 mV set, and the current of a +10 mV device whose gate is moved 10 mV further from its source, which must equal the resting current. A cell at ``mult=2`` and ``mult=1`` checks the choice by mult. The bench stops if any error is above 0.05 mV or 0.05%. At tt, in the run of the results below, every threshold moved by the set amount with the set sign, and every moved device carried the resting current to six digits.

.. list-table:: Threshold at tt, drain at 50 mV from the source (mV)
   :header-rows: 1

   * - Device
     - At rest
     - Set +10 mV (``delvtrand=-0.01``)
     - Set -10 mV (``delvtrand=0.01``)
   * - nmos_slvt
     - 231.393
     - 241.393
     - 221.393
   * - nmos_lvt
     - 291.807
     - 301.807
     - 281.807
   * - pmos_lvt
     - -266.159
     - -276.159
     - -256.159
   * - pmos_rvt
     - -323.548
     - -333.548
     - -313.548
   * - pmos_slvt
     - -206.361
     - -216.361
     - -196.361

Pairs that carry the offset
---------------------------

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Why
   * - Comparator input pair
     - ``MIP`` against ``MIN``
     - sets the comparator's offset, which the trim null and the swapped searches must remove
   * - Comparator latch
     - ``MXP`` against ``MXN``, ``MYP`` against ``MYN``
     - adds to the offset through the regeneration
   * - Input network
     - ``M11`` against ``M1``, ``M3`` and ``M5`` (and ``M12`` against ``M2``, ``M4``, ``M6``), the averaging switches ``M7``/``M13``, ``M8``/``M14``, ``M9``/``M15``, ``M10``/``M16``, the enable pull-downs ``M17``/``M18``, the swap switches ``M19``/``M21``, ``M20``/``M22``, ``M23``/``M25``, ``M24``/``M26``
     - the matched paths to the comparator's two inputs. They carry no DC current, so an offset here must not move the codes.
   * - Replica load halves
     - p half ``M1`` to ``M12`` against n half ``M13`` to ``M24``
     - sets the replica's differential level and its symmetry
   * - Replica level legs
     - every device of ``xleg_p_msb`` and ``xleg_n_lsb`` against ``xleg_n_msb`` and ``xleg_p_lsb``
     - p against n sets the replica's symmetry, and MSB against LSB its 2:1 spacing
   * - Impedance legs
     - every device of ``xleg_rext`` and ``xleg_down`` against ``xleg_copy`` and the main driver's legs
     - zq_up is found on the rext leg, zq_down against the copy, and both codes are applied to the main legs
   * - Injection cells
     - the steering pair ``M3``, ``M4`` and each bit's source, cascode and switch (``M10`` to ``M62``), main MSB and replica LSB against main LSB and replica MSB
     - the 2:1 ratio of MSB to LSB and the 1/8 ratio of replica to main
   * - Injection references
     - ``M1`` and ``M2`` of the main MSB cell against the main LSB cell
     - the two mirror references on the shared iref node

The 72 groups hold 236 shifted devices. Note that the four injection cells form a closed ring of pairs (main MSB, main LSB, replica LSB, replica MSB), so the only way to keep every pair 20 mV apart puts the replica's MSB to LSB ratio in error opposite to the main's, device by device. This is the hardest arrangement for the trim, because the replica is trimmed right and the main then carries both errors. The seeds decide only which bits and devices take which sign.

These carry no offset:

* resistors and capacitors, because the specification's mismatch is a threshold offset;
* rail-to-rail logic (code buffers, replica control, predrivers, tap selects, serialiser, muxes, and the comparator's reset switches, SR latch and trim switches);
* the reference ladder, whose taps are resistors and whose two enable switches are of opposite types;
* the main driver's txp legs against its txn legs, which all take the same ``sst_leg_main`` offset.

Running the bench
-----------------

The bench is the command ``python3 bench/replica_mismatch.py --jobs 2`` of bench ``replica``, run at tt. It reads ``$SIGNOFF_NETLIST`` and ``$SIGNOFF_HEADER`` and writes each seed into ``$SIGNOFF_DIR/seedN``. While you work you can run it with ``signoff sim CONFIG replica --corner tt`` on your own copy of the configuration. ``--seeds 1,2`` runs some seeds only, ``--jobs 2`` trims two seeds at once, and ``--write-only`` writes the seed netlists and levels and stops. An error in any deck, in the logic bench or in reading a figure stops the bench with exit code 1 and no figures. A seed whose calibration ends on a flag is a result: its codes are those the logic left, and it counts in ``calibration_failures``.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``seedN_zq_up``, ``seedN_zq_down``, ``seedN_dac_msb``, ``seedN_dac_lsb``, ``seedN_comparator_trim``
     - codes that the logic trained on seed N's table
   * - ``seedN_rlm``, ``seedN_swing_vppd``
     - RLM and swing of the main driver at the pad on those codes, FFE off
   * - ``seedN_zout_min_ohm``, ``seedN_zout_max_ohm``
     - lowest and highest single-ended impedance, either pad, any level, injection on
   * - ``seedN_rlm_untrimmed``
     - RLM at the reset codes on the same netlist
   * - ``seedN_calibrated``
     - 1 when the train case ended with ``cal_done`` and codes within its tolerance of the model's ideal codes
   * - ``seedN_cold_starts_calibrated``
     - cold starts (comparator noise seeds 1 to 10) that calibrated on seed N's table
   * - ``rlm_mismatch``
     - lowest ``seedN_rlm`` over the seeds, seeds whose calibration ended on a flag included
   * - ``calibration_failures``, ``cold_starts_calibrated_min``
     - seeds whose train case did not calibrate, and the fewest calibrated cold starts of any seed
   * - ``zout_mismatch_min_ohm``, ``zout_mismatch_max_ohm``
     - lowest and highest impedance over the seeds
   * - ``threshold_proof_error``, ``seeds``, ``cpu_s``
     - worst error of the threshold proof, seeds run, CPU seconds of the whole run

Results
-------

The figures below come from bench ``replica`` of the clean-clone CI run of 2026-12-21, started 03:46 UTC (``signoff run signoff/novrlm.toml`` in ``bash .ci/run``). All eight seeds ran through every deck. The earlier run of the bench alone, ``signoff sim build/scratch/h7_replica.toml replica --corner tt`` on 2026-12-20 (09:52 to 10:06 UTC), ran the block decks as they stood before they were shortened for CI, and its two tables differ from these only at seeds 4 and 7. There the comparator offset read +27.68 mV, and at seed 4 the logic trained dac_lsb to 44, with an RLM after trim of 0.9124 and a lowest impedance of 49.54 ohm, so ``rlm_mismatch`` was seed 7's 0.9123. The comparator offset is the deck's ``offset_mid_mv`` at code 32, the offset that the trim must null.

.. list-table:: Trim with a 20 mV offset between paired devices, tt, schematic
   :header-rows: 1

   * - Seed
     - zq_up, zq_down
     - dac_msb, dac_lsb
     - comparator_trim
     - Comparator offset (mV)
     - Calibrated
     - RLM at reset codes
     - RLM after trim
     - Impedance (ohm)
     - Cold starts calibrated
   * - 1
     - 13, 12
     - 40, 41
     - 24
     - +12.33
     - yes
     - 0.9890
     - 0.9925
     - 49.51 to 51.76
     - 9 of 10
   * - 2
     - 14, 13
     - 40, 43
     - 39
     - -12.58
     - no, range flag
     - 0.9957
     - 0.9957
     - 48.22 to 50.41
     - 6 of 10
   * - 3
     - 14, 13
     - 28, 42
     - 49
     - -27.65
     - yes
     - 0.9681
     - 0.9505
     - 48.02 to 50.40
     - 10 of 10
   * - 4
     - 13, 12
     - 21, 45
     - 14
     - +27.67
     - yes
     - 0.9481
     - 0.9102
     - 49.51 to 51.76
     - 10 of 10
   * - 5
     - 14, 13
     - 40, 43
     - 49
     - -27.92
     - no, range flag
     - 0.9618
     - 0.9622
     - 48.27 to 50.40
     - 1 of 10
   * - 6
     - 13, 12
     - 44, 44
     - 24
     - +12.09
     - yes
     - 0.9970
     - 0.9962
     - 49.24 to 51.76
     - 9 of 10
   * - 7
     - 13, 12
     - 21, 44
     - 14
     - +27.67
     - yes
     - 0.9488
     - 0.9123
     - 49.43 to 51.76
     - 10 of 10
   * - 8
     - 14, 13
     - 40, 43
     - 39
     - -12.58
     - no, range flag
     - 0.9628
     - 0.9632
     - 48.27 to 50.48
     - 6 of 10

.. list-table:: Rows at tt
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
   * - ``zout_mismatch_low``
     - 48.02 ohm (seed 3)
     - at least 45 ohm
     - met
   * - ``zout_mismatch_high``
     - 51.76 ohm (seed 7)
     - at most 55 ohm
     - met
   * - ``rlm_mismatch`` (stretch)
     - 0.9102 (seed 4)
     - at least 0.95
     - missed
   * - ``replica_calibration_failures`` (stretch)
     - 3 (seeds 2, 5 and 8)
     - at most 0
     - missed

Where the calibration ends on its range flag, the logic keeps dac_msb 40 and dac_lsb 43, and the RLM is that of the reset codes. Without mismatch the blocks decks give an RLM of 0.996 at the reset codes.

The impedance holds, because the swapped searches remove the comparator's offset (up to 27.9 mV here) and the switches set only a small part of a leg's resistance. The levels do not hold, for two reasons.

* The injection DAC's rvt sources run deep in weak inversion, so 10 mV moves a bit's current by about 30%. At code 42 the injection deck reads an MSB to LSB ratio between 1.22 and 2.12 instead of 2.00, and a main to replica ratio between 4.89 and 8.48 for the MSB cells and between 7.54 and 13.23 for the LSB cells instead of 8. At the reset codes the replica's levels then differ from the main driver's by up to 13.8 mV (seed 4). The trim sets the replica right and the main misses. At seeds 4 and 7 the replica's inner level is 13 mV off at the reset codes, the logic moves dac_msb from 40 to 21 to correct it, the main driver's inner level falls from 117.2 to 110.2 mV (seed 4) and from 117.3 to 110.4 mV (seed 7), and the trimmed RLM (0.910 and 0.912) is worse than the untrimmed one (0.948 and 0.949). At seed 3 the same happens with less (0.968 to 0.951).
* The comparator's null leaves up to one trim step (1.56 mV) of offset, which is about 16 codes of the inner search (0.1 mV a code at the comparator). The swapped search then runs into code 63 or 0 and the loop sets its range flag, in 3 of the 8 train runs and in 19 of 80 cold starts. Every miss ended on the range flag. The nearer the injection mismatch puts the inner code to a rail, the more often this happens (seed 5, ideal dac_lsb 60, 1 of 10 cold starts).

The sequencer has since changed for the second reason: it judges range on the second level pass only and tests the trim's last step with a majority of three (doc/design_review.rst, M7). The tables above predate that change.

The first reason is a design limit of the injection cell and is not something the trim can correct, because main and replica injection no longer keep their ratio. Sources with more overdrive would lower the 30%, at a cost in headroom and output resistance at ss, which is why rvt sources were chosen. The second needs a finer comparator trim or a level search that widens its window by the residual offset.

The comparator deck reports where the final decision flips. It first finds where the latch readout crosses zero, at a fixed readout time early in the regeneration, and then brackets the decision read 150 ps after valid within 20 uV at codes 0, 32 and 63. With the latch pairs offset the two trips differ by 2.8 to 6.8 mV over the seeds (``readout_error_mv``), because the latch's own offset keeps acting after the readout. Without mismatch they agree within 0.02 mV at tt, ss and ff in the blocks stage of the CI run of 23:03 UTC.

The driver deck solves each level by source stepping with 1 Tohm from every node to ground. Without the shunt, source stepping failed at level 0 on seed 7's netlist, at a node of an off leg that nothing else holds.

Cost
----

In the CI run the eight seeds took 927 CPU s (116 s a seed) and 8.9 minutes of wall time with ``--jobs 2`` (912 CPU s and 8.8 minutes in the CI run of 2026-12-20, 23:03 UTC). The earlier run of the bench alone took 1513 CPU s (189 s a seed) and 13.7 minutes.

Per-deck times are not given. The blocks script times a deck by the CPU time of the process's children, and with ``--jobs 2`` the two seeds run as threads of one process, so each deck's time also counts the other seed's decks. The channel runs once for all seeds, and in the CI run it took 14 CPU s in this bench and 13 CPU s in the blocks stage at tt.
