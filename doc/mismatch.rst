Replica mismatch
================

The level and impedance trims work only as well as the devices they rely on are matched. The replica must copy the main driver at one eighth of its size, the comparator must decide near zero, and the MSB injection cell must carry twice the LSB cell's current. The replica bench puts a threshold offset of 20 mV between every pair of matched devices, runs the whole trim for each of 8 fixed seeds, and measures the main driver on the codes that the logic finds. It runs at tt and ss. The impedance over the seeds must stay between 45 and 55 ohm at both corners (rows ``zout_mismatch_low`` and ``zout_mismatch_high``), because the impedance codes come from the same replica and comparator. The trimmed RLM (at least 0.95) and the number of seeds whose calibration ends on a flag (``replica_calibration_failures``, none) are stretch rows, printed only. The RLM row is ``rlm_mismatch`` at tt and ``rlm_mismatch_ss`` at ss, because the locked row names tt alone. The bench does not run at ff.

Each seed runs the trim as the blocks bench does. Short block decks (comparator, replica, injection DAC and driver) characterise the mismatched blocks into a model parameter table, the real logic trains on the model in Icarus, and the codes that the logic leaves go back to the transistor driver deck (``bench/driver_zout.sp``) for the levels, RLM and impedance at the pad. The logic runs its train case (comparator noise seed 1) and ten cold starts (noise seeds 1 to 10), and not the idle and wake case. The channel holds no transistor, so the bench runs it once at the corner, and every seed's table takes the same pulse. The model sees the mismatch only through its table: the replica's node tables against rext and against the pull-up copy, the replica's and the main driver's levels at the fitted codes (below), the comparator's offset, and the injection DAC's line and ratios. The RLM and impedance that the bench reports are measured on transistors.

Level fit at the trained impedance codes
----------------------------------------

The model fits its level errors to one transistor reading of the main driver's and the replica's levels at one set of codes (doc/model.rst). The blocks stage takes that reading at the reset codes. The mismatch bench takes it at the zq codes that the logic trains to, with the DACs at their reset codes, because the replica's load is built from legs on the same zq codes and stands for the 100 ohm termination only near the trained codes. At ss the reset codes (13 and 13) lie 9 to 12 codes below the trained ones. There the replica's outer level reads 11% above the main driver's on every seed, and the injection pairs add the rest, so at seed 4 the inner levels were 101.8 mV on the main driver against 125.8 mV on the replica, more than the 20% that the table allows between a driver and its replica.

For each seed the bench reads the zq codes that the model's ideal searches give from the replica's own node tables (``make_table.ideal_zq_codes``), runs part 1 of the replica deck there (``seedN/replica_fit_UP_DOWN``), writes the table and trains. Where the logic ends on other zq codes, the levels are read again at the trained codes, the table is written again, and the logic trains again before its cold starts. The zq searches run before the level passes and do not read the level fit, so the second training must end on the same zq codes, and the bench stops if it does not. The guard of the table is kept as it was: at the fitted codes, levels 2 and 3 of the main driver and the replica must agree within 20%, or no table is written and the bench stops with no figures. A wrong scale, a missing injection cell or a level read from the wrong node still fails it.

Offset between paired devices
-----------------------------

The offset is applied through the BSIM-CMG instance parameter DELVTRAND. A positive DELVTRAND lowers the magnitude of the threshold on n and p devices alike, so a device whose threshold is raised by 10 mV gets ``delvtrand=-0.01``. One device of a pair is raised by 10 mV and the other lowered by 10 mV. The sign of each group of devices comes from its seed and its name (the lowest bit of the first byte of the SHA-256 of ``SEED:NAME``), so adding a group never changes the signs of the others. A group of more than two devices is split into two sides, and every pair across the sides is exactly 20 mV apart. For example, the four injection cells are split into main MSB and replica LSB on one side, and main LSB and replica MSB on the other.

No product file is changed. For each seed N the bench writes into ``$SIGNOFF_DIR/seedN``:

* ``cells_mismatch.spice``, a copy of ``$SIGNOFF_NETLIST`` with the shifts and nine renamed copies of ``sst_leg`` (``sst_leg_p_msb``, ``sst_leg_n_msb``, ``sst_leg_p_lsb``, ``sst_leg_n_lsb``, ``sst_leg_rext``, ``sst_leg_copy``, ``sst_leg_down``, ``sst_leg_main_p`` and ``sst_leg_main_n``), each with its own shifts;
* ``replica.sp`` and ``driver.sp``, copies of ``spice/replica.sp`` and ``spice/driver.sp`` whose legs use those copies. In the driver's copy, ``driver_slice`` and ``driver_main`` are replaced by one copy for each pad (``driver_slice_p``, ``driver_slice_n``, ``driver_main_p`` and ``driver_main_n``), so that the txp and txn legs take their own shifts.

The blocks functions take them through their ``netlist`` and ``levels`` arguments. Every ``sst_leg`` instance in the two levels, and every instance of a copied subcircuit, must move to a copy, so a leg or slice added later fails the bench instead of running without an offset. The MSB injection cell is the LSB cell's subcircuit at ``mult=2``, and the injection deck instantiates both directly, so each shifted DAC device carries ``delvtrand={mult > 1.5 ? MSB : LSB}``.

Every run starts with one operating point on the corner's models that proves the parameter (``proof/threshold_proof.log``). For each of nmos_slvt, nmos_lvt, pmos_lvt, pmos_rvt and pmos_slvt it reads the threshold at rest and with +10 and -10 mV set, and the current of a +10 mV device whose gate is moved 10 mV further from its source, which must equal the resting current. A cell at ``mult=2`` and ``mult=1`` checks the choice by mult. The bench stops if any error is above 0.05 mV or 0.05%. At tt and ss, in the runs of the results below, every threshold moved by the set amount with the set sign, and every moved device carried the resting current to six digits.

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
     - every device of ``xleg_rext``, ``xleg_down`` and the main driver's txn legs against ``xleg_copy`` and the main driver's txp legs
     - zq_up is found on the rext leg and zq_down against the copy, both codes are applied to the main legs, and txp against txn sets the symmetry of the pads
   * - Injection cells
     - the steering pair ``M3``, ``M4`` and each bit's source, cascode and switch (``M10`` to ``M62``), main MSB and replica LSB against main LSB and replica MSB
     - the 2:1 ratio of MSB to LSB and the 1/8 ratio of replica to main
   * - Injection references
     - ``M1`` and ``M2`` of the main MSB cell against the main LSB cell
     - the two mirror references on the shared iref node

The 72 groups hold 248 shifted devices. The main txp and txn legs must be 20 mV apart, so they cannot both sit opposite the rext leg: the txn legs take the shift of the rext and pull-down legs, and the txp legs that of the copy. Note that the four injection cells form a closed ring of pairs (main MSB, main LSB, replica LSB, replica MSB), so the only way to keep every pair 20 mV apart puts the replica's MSB to LSB ratio in error opposite to the main's, device by device. This is the hardest arrangement for the trim, because the replica is trimmed right and the main then carries both errors. The seeds decide only which bits and devices take which sign.

These carry no offset:

* resistors and capacitors, because the specification's mismatch is a threshold offset;
* rail-to-rail logic (code buffers, replica control, predrivers, tap selects, serialiser, muxes, and the comparator's reset switches, SR latch and trim switches);
* the reference ladder, whose taps are resistors and whose two enable switches are of opposite types.

To add a pair, add a group to ``matched_groups()`` in ``bench/replica_mismatch.py``. A leg at a new place takes a variant in ``LEG_VARIANTS`` and an entry in ``LEVEL_INSTANCES``, and a level subcircuit whose copies must differ by place is listed in ``LEVEL_COPIES``. Adding a group changes no other group's signs.

Running the bench
-----------------

The bench is the command ``python3 bench/replica_mismatch.py --jobs 2`` of bench ``replica``, run at tt and ss. It reads ``$SIGNOFF_NETLIST`` and ``$SIGNOFF_HEADER`` and writes each seed into ``$SIGNOFF_DIR/seedN``. While you work you can run it with ``signoff sim signoff/novrlm.toml replica --corner ss --out DIR``, one corner at a time. ``--seeds 1,2`` runs some seeds only, ``--jobs 2`` trims two seeds at once, and ``--write-only`` writes the seed netlists and levels and stops. An error in any deck, in the logic bench or in reading a figure stops the bench with exit code 1 and no figures. A seed whose calibration ends on a flag is a result: its codes are those the logic left, and it counts in ``calibration_failures``.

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
   * - ``seedN_fit_zq_up``, ``seedN_fit_zq_down``, ``seedN_fit_main_inner_mv``, ``seedN_fit_replica_inner_mv``
     - zq codes of the table's level fit, and the inner levels of the main driver and the replica there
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

The figures below come from two runs of the bench alone on this version, ``signoff sim signoff/novrlm.toml replica --corner tt`` started 2026-12-21 18:51 UTC and ``signoff sim signoff/novrlm.toml replica --corner ss`` started 18:45 UTC. All eight seeds ran through every deck at both corners. The comparator offset is the deck's ``offset_mid_mv`` at code 32, the offset that the trim must null. The RLM at the reset codes is taken with every code at reset, so at ss it also carries zq codes 13 and 13.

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
     - 39, 42
     - 24
     - +12.33
     - yes
     - 0.9889
     - 0.9920
     - 49.36 to 51.76
     - 10 of 10
   * - 2
     - 14, 13
     - 43, 44
     - 40
     - -12.58
     - yes
     - 0.9957
     - 0.9994
     - 47.96 to 50.47
     - 10 of 10
   * - 3
     - 14, 13
     - 28, 43
     - 50
     - -27.65
     - yes
     - 0.9681
     - 0.9484
     - 48.00 to 50.47
     - 10 of 10
   * - 4
     - 13, 12
     - 21, 45
     - 14
     - +27.67
     - yes
     - 0.9481
     - 0.9102
     - 49.40 to 51.76
     - 10 of 10
   * - 5
     - 14, 13
     - 28, 46
     - 50
     - -27.92
     - yes
     - 0.9618
     - 0.9497
     - 48.16 to 50.47
     - 10 of 10
   * - 6
     - 13, 12
     - 44, 43
     - 24
     - +12.09
     - yes
     - 0.9969
     - 0.9962
     - 49.15 to 51.76
     - 10 of 10
   * - 7
     - 13, 12
     - 19, 43
     - 14
     - +27.67
     - yes
     - 0.9488
     - 0.9090
     - 49.54 to 51.76
     - 10 of 10
   * - 8
     - 14, 13
     - 30, 46
     - 40
     - -12.58
     - yes
     - 0.9628
     - 0.9398
     - 48.27 to 50.48
     - 10 of 10

.. list-table:: Trim with a 20 mV offset between paired devices, ss, schematic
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
     - 24, 22
     - 39, 43
     - 25
     - +11.01
     - yes
     - 0.9910
     - 0.9959
     - 47.23 to 51.18
     - 10 of 10
   * - 2
     - 25, 23
     - 41, 46
     - 39
     - -11.18
     - yes
     - 0.9931
     - 0.9930
     - 46.41 to 50.22
     - 10 of 10
   * - 3
     - 25, 23
     - 31, 45
     - 50
     - -28.98
     - yes
     - 0.9696
     - 0.9584
     - 46.16 to 50.23
     - 10 of 10
   * - 4
     - 25, 23
     - 26, 45
     - 14
     - +30.24
     - yes
     - 0.9504
     - 0.9297
     - 46.82 to 50.24
     - 10 of 10
   * - 5
     - 25, 23
     - 31, 45
     - 50
     - -30.41
     - yes
     - 0.9624
     - 0.9629
     - 46.73 to 50.17
     - 10 of 10
   * - 6
     - 24, 22
     - 40, 42
     - 26
     - +9.59
     - yes
     - 0.9996
     - 0.9975
     - 47.36 to 51.13
     - 10 of 10
   * - 7
     - 25, 23
     - 26, 45
     - 14
     - +30.24
     - yes
     - 0.9510
     - 0.9303
     - 46.84 to 50.13
     - 10 of 10
   * - 8
     - 25, 23
     - 31, 46
     - 39
     - -11.18
     - yes
     - 0.9625
     - 0.9489
     - 46.85 to 50.28
     - 10 of 10

.. list-table:: Rows
   :header-rows: 1

   * - Row
     - tt
     - ss
     - Limit
     - Result
   * - ``zout_mismatch_low``
     - 47.96 ohm (seed 2)
     - 46.16 ohm (seed 3)
     - at least 45 ohm
     - met at both
   * - ``zout_mismatch_high``
     - 51.76 ohm (seed 7)
     - 51.18 ohm (seed 1)
     - at most 55 ohm
     - met at both
   * - ``rlm_mismatch`` at tt, ``rlm_mismatch_ss`` at ss (stretch)
     - 0.9090 (seed 7)
     - 0.9297 (seed 4)
     - at least 0.95
     - missed at both
   * - ``replica_calibration_failures`` (stretch)
     - 0
     - 0
     - at most 0
     - met at both

The level fit of each seed's table is shown below. At ss the main driver and the replica, both at the reset codes, are up to 23.6% apart on the inner level (seed 4), which the guard refuses. At the fitted codes they are at most 7.4% apart at ss and 12.2% at tt (seed 4 at both).

.. list-table:: Inner levels of the main driver and the replica for the level fit (mV), DACs at 40 and 43
   :header-rows: 1

   * - Seed
     - tt, fit codes
     - tt, main and replica at the fit codes
     - ss, reset codes 13 and 13
     - ss, fit codes
     - ss, main and replica at the fit codes
   * - 1
     - 13, 12
     - 120.5, 123.4
     - 105.6, 119.2
     - 24, 22
     - 116.5, 117.5
   * - 2
     - 14, 13
     - 122.4, 122.3
     - 105.4, 118.8
     - 25, 23
     - 117.2, 117.0
   * - 3
     - 14, 13
     - 120.5, 127.6
     - 104.2, 123.4
     - 25, 23
     - 116.4, 120.7
   * - 4
     - 13, 12
     - 116.3, 130.5
     - 101.8, 125.8
     - 25, 23
     - 114.2, 122.7
   * - 5
     - 14, 13
     - 118.2, 127.1
     - 102.0, 123.1
     - 25, 23
     - 114.0, 120.5
   * - 6
     - 13, 12
     - 121.6, 122.1
     - 106.6, 118.0
     - 24, 22
     - 117.4, 116.5
   * - 7
     - 13, 12
     - 116.7, 130.4
     - 102.4, 125.6
     - 25, 23
     - 114.7, 122.5
   * - 8
     - 14, 13
     - 118.5, 127.1
     - 102.3, 123.2
     - 25, 23
     - 114.4, 120.6

The impedance holds at both corners, because the swapped searches remove the comparator's offset (up to 30.4 mV at ss) and the switches set only a small part of a leg's resistance. At ss the lowest impedance is 46.16 ohm, 1.16 ohm above the limit. Without mismatch ``zout_low`` reads 46.48 ohm at ss, so mismatch costs about 0.3 ohm there. The margin is small because the pull-up is trimmed with the injection off, and the top pad's injection cells then lower its impedance (doc/design_review.rst, M9).

The levels do not hold. The injection DAC's rvt sources run deep in weak inversion, so 10 mV moves a bit's current by about 30%. At code 42 the injection deck reads an MSB to LSB ratio between 1.21 and 2.12 instead of 2.00 at tt, and a main to replica ratio between 4.89 and 8.48 for the MSB cells and between 7.54 and 13.24 for the LSB cells instead of 8. At the reset codes the replica's levels then differ from the main driver's by up to 14.0 mV at tt (seed 7). The trim sets the replica right and the main misses. At seeds 4 and 7 the logic moves dac_msb from 40 to 21 and 19 to correct the replica's inner level, the main driver's inner level falls from 117.2 to 110.2 mV and from 117.6 to 110.1 mV, and the trimmed RLM (0.910 and 0.909) is worse than the untrimmed one (0.948 and 0.949). The same seeds give 0.930 at ss, where dac_msb ends at 26. This is a design limit of the injection cell that the replica trim cannot correct, because main and replica injection no longer keep their ratio. Sources with more overdrive would lower the 30%, at a cost in headroom and output resistance at ss, which is why rvt sources were chosen. The final level pass on the main pads (doc/design_review.rst, M6) is meant to remove it.

Every train run and every cold start calibrated at both corners. In the CI run of 2026-12-21, 03:46 UTC, before the sequencer judged range on the second level pass only and tested the trim's last step with a majority of three (doc/design_review.rst, M7), 3 of the 8 train runs and 19 of 80 cold starts at tt ended on the range flag.

The comparator deck reports where the final decision flips. It first finds where the latch readout crosses zero, at a fixed readout time early in the regeneration, and then brackets the decision read 150 ps after valid within 20 uV at codes 0, 32 and 63. With the latch pairs offset the two trips differ by 2.8 to 6.8 mV over the seeds (``readout_error_mv``), because the latch's own offset keeps acting after the readout. Without mismatch they agree within 0.02 mV at tt, ss and ff in the blocks stage of the CI run of 23:03 UTC.

The driver deck solves each level by source stepping with 1 Tohm from every node to ground. Without the shunt, source stepping failed at level 0 on seed 7's netlist, at a node of an off leg that nothing else holds.

Cost
----

With ``--jobs 2`` the eight seeds took 648 CPU s and 5.6 minutes of wall time at tt, and 647 CPU s and 5.5 minutes at ss, in the runs of the results. The run at ss adds about 11 CPU minutes to a CI run, which by that estimate moves from the 85 to 96 CPU minutes of the recent CI runs to about 96 to 107, against the 150 allowed. No CI run has measured it yet. A seed costs one more part 1 of the replica deck and one more train case where the logic ends on other zq codes than the fit's, which happened at 7 of 8 seeds at tt and 2 of 8 at ss. In the CI run of 03:46 UTC the bench took 927 CPU s and 8.9 minutes at tt on a busier machine.

Per-deck times are not given. The blocks script times a deck by the CPU time of the process's children, and with ``--jobs 2`` the two seeds run as threads of one process, so each deck's time also counts the other seed's decks. The channel runs once for all seeds at each corner.
