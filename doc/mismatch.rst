Replica mismatch
================

The level and impedance trims work only as well as the devices they rely on are matched. The replica must copy the main driver at one eighth of its size, the comparator must decide near zero, and the MSB injection cell must carry twice the LSB cell's current. The pad pass at the end of training (doc/registers.rst, Pad pass) reads the main pads through their own arms and select gates against the reference ladder at a trimmed scale, so those gates and the ladder's switches must match too. The replica bench puts a threshold offset of 20 mV between every pair of matched devices, runs the whole trim for each of 8 fixed seeds, and measures the main driver on the codes that the logic finds. It runs at tt and ss. The impedance over the seeds must stay between 45 and 55 ohm at both corners (rows ``zout_mismatch_low`` and ``zout_mismatch_high``), because the impedance codes come from the same replica and comparator. The trimmed RLM (at least 0.95) and the number of seeds whose calibration ends on a flag (``replica_calibration_failures``, none) are stretch rows, printed only. The RLM row is ``rlm_mismatch`` at tt and ``rlm_mismatch_ss`` at ss, because the locked row names tt alone. The bench does not run at ff.

Each seed runs the trim as the blocks bench does. Short block decks (comparator, replica, injection DAC and driver) characterise the mismatched blocks into a model parameter table, the real logic trains on the model in Icarus, and the codes that the logic leaves go back to the transistor driver deck (``bench/driver_zout.sp``) for the levels, RLM and impedance at the pad. The logic runs its train case (comparator noise seed 1) and ten cold starts (noise seeds 1 to 10), and not the idle and wake case. The channel holds no transistor, so the bench runs it once at the corner, and every seed's table takes the same pulse. The model sees the mismatch only through its table: the replica's node tables against rext and against the pull-up copy, the replica's and the main driver's levels at the fitted codes (below), the comparator's offset, the injection DAC's line and ratios, and the pad table of the pad network deck (the pads' levels 3 and 2 and their line against each DAC, the ladder's span at every scale code and the read error through the pad arms). The RLM and impedance that the bench reports are measured on transistors.

Level fit at the trained impedance codes
----------------------------------------

The model fits its level errors to one transistor reading of the main driver's and the replica's levels at one set of codes (doc/model.rst). The blocks stage takes that reading at the reset codes. The mismatch bench takes it at the zq codes that the logic trains to, with the DACs at their reset codes, because the replica's load is built from legs on the same zq codes and stands for the 100 ohm termination only near the trained codes. At ss the reset codes (13 and 13) lie 9 to 12 codes below the trained ones. There the replica's outer level reads 11% above the main driver's on every seed, and the injection pairs add the rest, so at seed 4 the inner levels were 101.8 mV on the main driver against 125.8 mV on the replica, more than the 20% that the table allows between a driver and its replica.

For each seed the bench reads the zq codes that the model's ideal searches give from the replica's own node tables (``make_table.ideal_zq_codes``), runs part 1 of the replica deck there (``seedN/replica_fit_UP_DOWN``), writes the table and trains. Where the logic ends on other zq codes, the levels are read again at the trained codes, the table is written again, and the logic trains again before its cold starts. The zq searches run before the level passes and do not read the level fit, so the second training must end on the same zq codes, and the bench stops if it does not. The guard of the table is kept as it was: at the fitted codes, levels 2 and 3 of the main driver and the replica must agree within 20%, or no table is written and the bench stops with no figures. A wrong scale, a missing injection cell or a level read from the wrong node still fails it.

Offset between paired devices
-----------------------------

The offset is applied through the BSIM-CMG instance parameter DELVTRAND. A positive DELVTRAND lowers the magnitude of the threshold on n and p devices alike, so a device whose threshold is raised by 10 mV gets ``delvtrand=-0.01``. One device of a pair is raised by 10 mV and the other lowered by 10 mV. The sign of each group of devices comes from its seed and its name (the lowest bit of the first byte of the SHA-256 of ``SEED:NAME``), so adding a group never changes the signs of the others. A group of more than two devices is split into two sides, and every pair across the sides is exactly 20 mV apart. For example, the four injection cells are split into main MSB and replica LSB on one side, and main LSB and replica MSB on the other.

No product file is changed. For each seed N the bench writes into ``$SIGNOFF_DIR/seedN``:

* ``cells_mismatch.spice``, a copy of ``$SIGNOFF_NETLIST`` with the shifts and nine renamed copies of ``sst_leg`` (``sst_leg_p_msb``, ``sst_leg_n_msb``, ``sst_leg_p_lsb``, ``sst_leg_n_lsb``, ``sst_leg_rext``, ``sst_leg_copy``, ``sst_leg_down``, ``sst_leg_main_p`` and ``sst_leg_main_n``), each with its own shifts;
* ``replica.sp`` and ``driver.sp``, copies of ``spice/replica.sp`` and ``spice/driver.sp`` whose legs use those copies. In the driver's copy, ``driver_slice`` and ``driver_main`` are replaced by one copy for each pad (``driver_slice_p``, ``driver_slice_n``, ``driver_main_p`` and ``driver_main_n``), so that the txp and txn legs take their own shifts. ``driver_main`` itself is kept too, with the txp legs' shift, because the injection deck steps both pads with it (``xlegs_p`` and ``xlegs_n``). Without it the injection deck stopped on an unknown subcircuit at the first seed (run of 2026-12-21, 20:21 UTC).

The blocks functions take them through their ``netlist`` and ``levels`` arguments. The injection deck alone keeps the product ``spice/driver.sp``, because ngspice resolves the subcircuits of its leg branch (``driver_main``) even when that branch is off, and the copy no longer holds them. The bench runs only its part 1, which drives the pads through 50 ohm, so no leg of it is simulated. Every ``sst_leg`` instance in the two levels, and every instance of a copied subcircuit, must move to a copy, so a leg or slice added later fails the bench instead of running without an offset. The MSB injection cell is the LSB cell's subcircuit at ``mult=2``, and the injection deck instantiates both directly, so each shifted DAC device carries ``delvtrand={mult > 1.5 ? MSB : LSB}``.

Every run starts with one operating point on the corner's models that proves the parameter (``proof/threshold_proof.log``). For each of nmos_slvt, nmos_lvt, nmos_rvt, pmos_lvt, pmos_rvt and pmos_slvt it reads the threshold at rest and with +10 and -10 mV set, and the current of a +10 mV device whose gate is moved 10 mV further from its source, which must equal the resting current. A cell at ``mult=2`` and ``mult=1`` checks the choice by mult. The bench stops if any error is above 0.05 mV or 0.05%. At tt and ss, in the runs of the results below, every threshold moved by the set amount with the set sign, and every moved device carried the resting current to six digits.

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
   * - nmos_rvt
     - 356.825
     - 366.825
     - 346.825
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
     - each plus select against its mirror on minus: ``M1``/``M11`` and ``M2``/``M12`` (null against middle), ``M3``/``M35`` and ``M4``/``M36`` (rext against its off balance), ``M5``/``M37`` and ``M6``/``M38`` (pull-down node against its off balance), the averaging switches ``M7``/``M13``, ``M8``/``M14``, ``M9``/``M15``, ``M10``/``M16``, the enable pull-downs ``M17``/``M18``, the swap switches ``M19``/``M21``, ``M20``/``M22``, ``M23``/``M25``, ``M24``/``M26``
     - the matched paths to the comparator's two inputs. They carry no DC current, so an offset here must not move the codes.
   * - Pad selects
     - ``M27`` against ``M31`` and ``M28`` against ``M32`` (outer), ``M29`` against ``M33`` and ``M30`` against ``M34`` (inner), each an n or p device of a plus select against the same device of the minus select
     - the pad pass's paths from the pads' averaging nodes to the comparator's two inputs, which also carry no DC current
   * - Ladder switches
     - each bit's top finger switch against its bottom one, ``M17`` against ``M18`` up to ``M27`` against ``M28``, and the enable switches ``M3`` against ``M4``
     - the drops at the two ends of the string, which set the taps' symmetry about the middle and the span at each scale code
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

The 83 groups hold 270 shifted devices. The main txp and txn legs must be 20 mV apart, so they cannot both sit opposite the rext leg: the txn legs take the shift of the rext and pull-down legs, and the txp legs that of the copy. Note that the four injection cells form a closed ring of pairs (main MSB, main LSB, replica LSB, replica MSB), so the only way to keep every pair 20 mV apart puts the replica's MSB to LSB ratio in error opposite to the main's, device by device. This is the hardest arrangement for the trim, because the replica is trimmed right and the main then carries both errors. The seeds decide only which bits and devices take which sign.

Each ladder pair is a PMOS at the top of the string against an NMOS at the bottom. No layout matches devices of opposite types, so such a pair stands for an independent offset on each device, drawn so that one end of the string is weakened while the other is strengthened. The finger switches of one string (1 to 32 fins) would be laid out as one ratioed array, but each of them already sits in its bit's pair, and a device can be in one group only. No other pair of the new circuits is drawn. The pad selects and the replica's averaging switches (``M7`` to ``M16``) meet at the same comparator inputs, but they are never on together, and each pass compares its own plus path against its own minus path, which the pairs above already offset.

These carry no offset:

* resistors and capacitors, because the specification's mismatch is a threshold offset. The kit's resistors are ideal elements with no mismatch parameter, so the pad arms (``R9`` to ``R16`` of ``comparator_input``) and the ladder's string and fingers are exact, and no resistor pair is drawn;
* rail-to-rail logic (code buffers, replica control with its ``level_source`` decode, predrivers, tap selects, serialiser, muxes, the ladder's enable and scale inverters ``M1``, ``M2`` and ``M5`` to ``M16``, and the comparator's reset switches, SR latch and trim switches).

To add a pair, add a group to ``matched_groups()`` in ``bench/replica_mismatch.py``. A leg at a new place takes a variant in ``LEG_VARIANTS`` and an entry in ``LEVEL_INSTANCES``, and a level subcircuit whose copies must differ by place is listed in ``LEVEL_COPIES``. Adding a group changes no other group's signs.

Running the bench
-----------------

The bench is the command ``python3 bench/replica_mismatch.py --jobs 2`` of bench ``replica``, run at tt and ss. It reads ``$SIGNOFF_NETLIST`` and ``$SIGNOFF_HEADER`` and writes each seed into ``$SIGNOFF_DIR/seedN``. While you work you can run it with ``signoff sim signoff/novrlm.toml replica --corner ss --out DIR``, one corner at a time. ``--seeds 1,2`` runs some seeds only, ``--jobs 2`` trims two seeds at once, and ``--write-only`` writes the seed netlists and levels and stops. An error in any deck, in the logic bench or in reading a figure stops the bench with exit code 1 and no figures. A seed whose calibration ends on a flag or a pad miss is a result: its codes are those the logic left, and it counts in ``calibration_failures``.

The train case writes its code trace to ``seedN/logic/train_trace.txt``. The bench reads the replica's dac_lsb from it where the pad pass starts, and lists in each seed's log line the code that each of the pad pass's ten searches left: the trip code after a search without swap, and the average of the two after the swapped one. The checks after the last search are not listed. A cold start keeps no trace, so a cold start that ends on a pad miss is counted and can be run again by hand with ``+trace=FILE`` on the seed's ``table.txt``.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``seedN_zq_up``, ``seedN_zq_down``, ``seedN_dac_msb``, ``seedN_dac_lsb``, ``seedN_comparator_trim``, ``seedN_ladder_scale``
     - codes that the logic trained on seed N's table, dac_lsb and the scale after the pad pass
   * - ``seedN_replica_dac_lsb``, ``seedN_pad_pass_ran``
     - dac_lsb that the replica's passes left, and 1 when the pad pass ran (it does not after a failed level loop)
   * - ``seedN_pad_trim_missed``
     - 1 when the pad pass missed, so that dac_lsb is the replica's and the scale 32
   * - ``seedN_ideal_ladder_scale``, ``seedN_ideal_dac_lsb``
     - the model's ideal pad codes at the trained dac_msb, which the train case holds the logic to within 4 codes
   * - ``seedN_model_rlm``
     - the model's RLM on the trained codes, printed only when the train case passed
   * - ``seedN_rlm``, ``seedN_swing_vppd``
     - RLM and swing of the main driver at the pad on those codes, FFE off
   * - ``seedN_zout_min_ohm``, ``seedN_zout_max_ohm``
     - lowest and highest single-ended impedance, either pad, any level, injection on
   * - ``seedN_rlm_untrimmed``
     - RLM at the reset codes on the same netlist
   * - ``seedN_fit_zq_up``, ``seedN_fit_zq_down``, ``seedN_fit_main_inner_mv``, ``seedN_fit_replica_inner_mv``
     - zq codes of the table's level fit, and the inner levels of the main driver and the replica there
   * - ``seedN_calibrated``
     - 1 when the train case ended with ``cal_done``, no pad miss, and codes within its tolerance of the model's ideal codes
   * - ``seedN_cold_starts_calibrated``, ``seedN_cold_starts_pad_missed``
     - cold starts (comparator noise seeds 1 to 10) that calibrated on seed N's table, and those that ended on a pad miss
   * - ``rlm_mismatch``
     - lowest ``seedN_rlm`` over the seeds, seeds whose calibration ended on a flag included
   * - ``calibration_failures``, ``pad_trim_missed``, ``cold_starts_calibrated_min``
     - seeds whose train case did not calibrate, seeds whose train case ended on a pad miss, and the fewest calibrated cold starts of any seed
   * - ``zout_mismatch_min_ohm``, ``zout_mismatch_max_ohm``
     - lowest and highest impedance over the seeds
   * - ``threshold_proof_error``, ``seeds``, ``cpu_s``
     - worst error of the threshold proof, seeds run, CPU seconds of the whole run

Results
-------

In the clean-clone CI run of 2026-12-23, started 01:08 UTC on commit e65978d, the model carries the input network's noise (doc/blocks.rst, Input network), and every seed trains at it. The impedance stayed between 45 and 55 ohm on every seed at tt and ss, and the worst trimmed RLM was 0.990 at tt and 0.972 at ss. At ss seed 5's train case (noise seed 1) ended on CAL_TIMEOUT in the level loop after 77 of its decisions. That seed's ideal dac_msb and dac_lsb are 33 and 32, where the searches' first decisions sit at their trips. The loop kept its default codes, the pad pass did not run, and the stretch row ``replica_calibration_failures`` reads 1 at ss. RLM on those default codes is 0.972. Nine of that seed's ten cold starts calibrated, and at tt every seed's train case calibrated. The tables below are from the earlier run, before the input network was mended and its noise modelled.

The figures below come from the clean-clone CI run of 2026-12-21, started 21:06 UTC on commit eb86578 (``signoff run`` in ``bash .ci/run``), which ran the bench at tt and ss. All eight seeds ran through every deck at both corners, and the threshold proof held within 1e-13 mV at both. The pad pass runs three rounds, the model's pad levels are the sum of each DAC bit's own weight from the pad network deck on the seed's netlist, and the comparator's two input nodes carry the same selects (doc/blocks.rst, Pad network and Pad pass trips).

.. list-table:: Trim and pad pass with a 20 mV offset between paired devices, tt, schematic
   :header-rows: 1

   * - Seed
     - zq_up, zq_down
     - dac_msb
     - comparator_trim
     - Replica's dac_lsb
     - Pad pass: ladder_scale, dac_lsb
     - Model's ideal pad codes
     - Pad miss
     - Calibrated
     - RLM at reset codes
     - RLM after trim, and the model's
     - Impedance (ohm)
     - Cold starts calibrated, and pad misses
   * - 1
     - 14, 13
     - 39
     - 24
     - 43
     - 39, 39
     - 40, 39
     - no
     - yes
     - 0.9889
     - 0.9982, 0.9951
     - 48.29 to 50.47
     - 10 of 10, 0
   * - 2
     - 14, 13
     - 44
     - 40
     - 47
     - 41, 44
     - 42, 43
     - no
     - yes
     - 0.9957
     - 0.9991, 0.9996
     - 47.94 to 50.47
     - 10 of 10, 0
   * - 3
     - 14, 13
     - 27
     - 50
     - 43
     - 35, 22
     - 35, 25
     - no
     - yes
     - 0.9681
     - 0.9997, 0.9997
     - 48.57 to 50.47
     - 10 of 10, 0
   * - 4
     - 14, 13
     - 18
     - 14
     - 43
     - 29, 10
     - 28, 12
     - no
     - yes
     - 0.9481
     - 0.9977, 0.9953
     - 49.16 to 50.47
     - 10 of 10, 0
   * - 5
     - 14, 13
     - 26
     - 50
     - 44
     - 32, 24
     - 32, 25
     - no
     - yes
     - 0.9618
     - 0.9970, 0.9832
     - 48.84 to 50.47
     - 10 of 10, 0
   * - 6
     - 14, 13
     - 44
     - 24
     - 46
     - 43, 48
     - 44, 47
     - no
     - yes
     - 0.9969
     - 0.9989, 0.9954
     - 47.89 to 50.47
     - 10 of 10, 0
   * - 7
     - 14, 13
     - 20
     - 14
     - 44
     - 30, 14
     - 29, 15
     - no
     - yes
     - 0.9488
     - 0.9984, 0.9988
     - 49.05 to 50.47
     - 10 of 10, 0
   * - 8
     - 14, 13
     - 26
     - 40
     - 44
     - 31, 17
     - 30, 19
     - no
     - yes
     - 0.9628
     - 0.9985, 0.9974
     - 48.90 to 50.47
     - 10 of 10, 0


.. list-table:: Trim and pad pass with a 20 mV offset between paired devices, ss, schematic
   :header-rows: 1

   * - Seed
     - zq_up, zq_down
     - dac_msb
     - comparator_trim
     - Replica's dac_lsb
     - Pad pass: ladder_scale, dac_lsb
     - Model's ideal pad codes
     - Pad miss
     - Calibrated
     - RLM at reset codes
     - RLM after trim, and the model's
     - Impedance (ohm)
     - Cold starts calibrated, and pad misses
   * - 1
     - 25, 22
     - 39
     - 25
     - 46
     - 43, 40
     - 43, 40
     - no
     - yes
     - 0.9910
     - 0.9986, 0.9994
     - 46.49 to 50.92
     - 9 of 10, 0
   * - 2
     - 25, 22
     - 37
     - 39
     - 42
     - 40, 37
     - 40, 36
     - no
     - yes
     - 0.9931
     - 0.9979, 0.9993
     - 47.04 to 50.86
     - 10 of 10, 0
   * - 3
     - 25, 22
     - 29
     - 50
     - 43
     - 37, 27
     - 38, 30
     - no
     - yes
     - 0.9696
     - 0.9983, 0.9991
     - 47.36 to 50.96
     - 9 of 10, 0
   * - 4
     - 25, 22
     - 24
     - 14
     - 44
     - 33, 16
     - 32, 18
     - no
     - yes
     - 0.9504
     - 0.9974, 0.9909
     - 48.37 to 51.01
     - 10 of 10, 0
   * - 5
     - 25, 22
     - 30
     - 50
     - 45
     - 38, 28
     - 37, 31
     - no
     - yes
     - 0.9624
     - 0.9930, 0.9884
     - 47.75 to 50.89
     - 8 of 10, 0
   * - 6
     - 25, 22
     - 40
     - 26
     - 43
     - 43, 43
     - 44, 42
     - no
     - yes
     - 0.9996
     - 0.9988, 0.9991
     - 46.43 to 50.87
     - 10 of 10, 0
   * - 7
     - 25, 22
     - 24
     - 14
     - 44
     - 33, 19
     - 33, 20
     - no
     - yes
     - 0.9510
     - 0.9970, 0.9950
     - 48.28 to 50.88
     - 10 of 10, 0
   * - 8
     - 25, 22
     - 29
     - 39
     - 45
     - 34, 23
     - 34, 24
     - no
     - yes
     - 0.9625
     - 0.9992, 0.9976
     - 47.98 to 51.00
     - 10 of 10, 0


.. list-table:: Rows
   :header-rows: 1

   * - Row
     - tt
     - ss
     - Limit
   * - ``zout_mismatch_low``
     - 47.89 ohm
     - 46.43 ohm
     - at least 45 ohm
   * - ``zout_mismatch_high``
     - 50.47 ohm
     - 51.01 ohm
     - at most 55 ohm
   * - ``rlm_mismatch`` at tt, ``rlm_mismatch_ss`` at ss (stretch)
     - 0.9970 (seed 5)
     - 0.9930 (seed 5)
     - at least 0.95, met
   * - ``replica_calibration_failures`` (stretch)
     - 0
     - 0
     - none, met

No train case ended on a pad miss or on a flag at either corner, so ``pad_trim_missed`` reads 0 at both. Every cold start calibrated at tt (80 of 80). At ss 76 of 80 did (Cold starts, below).

Pad pass under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

The replica's trim alone does not hold the levels. The injection DAC's rvt sources run deep in weak inversion, so 10 mV moves a bit's current by about 30%. At code 42 the injection deck reads an MSB to LSB ratio between 1.21 and 2.12 instead of 2.00 at tt, and a main to replica ratio between 4.89 and 8.48 for the MSB cells and between 7.54 and 13.24 for the LSB cells instead of 8. The replica is then trimmed right and the main driver misses: before the pad pass, seeds 4 and 7 ended at RLM 0.910 and 0.909 at tt and 0.930 at ss, worse than at the reset codes (``signoff sim`` runs of 18:51 and 18:45 UTC). The pad pass trims the ratio of the main pads' own levels instead, and at tt it moves dac_lsb 20 to 33 codes from the replica's at seeds 3, 4, 5, 7 and 8.

The same offsets make each DAC bit weigh what its own source gives, so the DAC's steps are not equal and a bit can weigh less than the bits below it. At seed 1 at ss, dac_lsb bit 5 moves the pads' inner level by 6.67 mV against 7.70 mV for bits 0 to 4 together, so the level steps back at code 32. With the pad table as a straight line through the reset codes and points 8 codes above them, the model had sent the pad pass 9 to 16 codes from where the transistors' pads meet the taps at seeds 3 and 8 (worst RLM 0.962 at tt in the ``signoff sim`` run of 20:21 UTC). The pad network deck now flips each bit from the reset codes and the table carries each bit's weight, and the worst trimmed RLM is 0.997 at tt and 0.993 at ss.

The new pairs hardly move the pass. The ladder's switch pairs move the scale by less than a hundredth of a code over the seeds, and the pad network deck's averaging error at levels 3 and 2 stays within the row's 0.5 mV at every seed now that the comparator's input nodes are balanced (0.084 mV at ss without mismatch).

Cold starts
~~~~~~~~~~~

Each seed trains ten more times with comparator noise seeds 1 to 10. At ss four of these 80 cold starts ended with every flag right but dac_lsb more than 4 codes from the model's ideal at the dac_msb that they trained: seed 1 (noise seed 7, dac_lsb 32 against 39), seed 3 (noise seed 4, 24 against 30) and seed 5 (noise seeds 2 and 4, 26 and 25 against 31). Their model RLM is 0.9924 to 0.9951. These seeds' bit weights step back or jump at the codes in between (seed 1's bit 5 above), so the two swapped searches can end on different sides of such a step, and their average is not a crossing. The codes and each seed's bit weights were read from the run, and the searches of these four cold starts were not traced. The testbench takes the crossing nearest the trained code as the ideal (doc/model.rst), so a code on another crossing counts as calibrated and one between crossings as missed. No row holds the cold starts of this bench, and they are listed here as misses.

With the pad pass in two rounds, cold starts had ended on a pad miss (the scale check after the last search) at the seeds whose pad pass moves dac_lsb 25 codes or more, 3 of 80 at tt and 6 of 80 at ss (runs of 19:57 and 20:05 UTC). Each round leaves about 0.3 of the scale error of the round before, so the pass runs three rounds, the first without swap (doc/registers.rst, Pad pass), and no cold start has ended on a pad miss since.

Level fit and impedance
~~~~~~~~~~~~~~~~~~~~~~~

Each seed's table fits the levels at the zq codes that the logic trains to, 14 and 13 at tt and 25 and 22 at ss at every seed. At the reset codes, in the runs of 18:45 UTC, the main driver and the replica were up to 23.6% apart on the inner level at ss (seed 4), which the guard refuses. At the fitted codes they are at most 8.1% apart at ss and 10.5% at tt (seed 4 at both).

.. list-table:: Inner levels of the main driver and the replica at the fitted codes (mV), DACs at 40 and 43
   :header-rows: 1

   * - Seed
     - tt, main and replica
     - ss, main and replica
   * - 1
     - 121.9, 123.2
     - 116.9, 117.4
   * - 2
     - 122.4, 122.3
     - 116.6, 117.1
   * - 3
     - 120.5, 127.6
     - 115.8, 120.8
   * - 4
     - 117.7, 130.1
     - 113.6, 122.8
   * - 5
     - 118.2, 127.1
     - 113.4, 120.5
   * - 6
     - 123.0, 122.0
     - 117.8, 116.5
   * - 7
     - 118.2, 130.0
     - 114.1, 122.6
   * - 8
     - 118.5, 127.1
     - 113.8, 120.6

The impedance holds at both corners, because the swapped searches remove the comparator's offset (up to 30.4 mV at ss) and the switches set only a small part of a leg's resistance. At ss the lowest impedance is 46.43 ohm, 1.43 ohm above the limit. The lowest impedance comes with a high dac_lsb, because the pull-up is trimmed with the injection off and the top pad's injection cells then lower its impedance (doc/design_review.rst, M9). Without mismatch ``zout_low`` reads 46.62 ohm at ss in the CI run.

The comparator deck reports where the final decision flips. It first finds where the latch readout crosses zero, at a fixed readout time early in the regeneration, and then brackets the decision read 150 ps after valid within 20 uV at codes 0, 32 and 63. With the latch pairs offset the two trips differ by 2.8 to 6.8 mV over the seeds (``readout_error_mv``), because the latch's own offset keeps acting after the readout. Without mismatch they agree within 0.02 mV at tt, ss and ff in the blocks stage of the CI run of 23:03 UTC.

The driver deck solves each level by source stepping with 1 Tohm from every node to ground. Without the shunt, source stepping failed at level 0 on seed 7's netlist, at a node of an off leg that nothing else holds.

Cost
----

With ``--jobs 2`` the eight seeds took 727 CPU s at tt and 467 CPU s at ss in the CI run, on a quiet machine, and 13.3 minutes of wall time for both corners. Work runs of the same bench beside other work took 709 to 1110 CPU s a corner, so the machine sets most of the spread. Before the pad pass the bench took 648 and 647 CPU s. A seed costs one more part 1 of the replica deck and one more train case where the logic ends on other zq codes than the fit's.

Per-deck times are not given. The blocks script times a deck by the CPU time of the process's children, and with ``--jobs 2`` the two seeds run as threads of one process, so each deck's time also counts the other seed's decks. The channel runs once for all seeds at each corner.
