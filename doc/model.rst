Real-number model
=================

The model is real-number SystemVerilog around the unchanged RTL. It stands in for the transmitter as the logic sees it: codes go in, and the comparator's ``decision`` and ``valid`` come back. It also carries the symbols from the RTL 4:1 stage through the channel, so you get the eye and the link budget from the codes that the logic found. Every value the model uses is read at run time from a parameter table, so one compiled model serves every corner.

.. list-table:: Model files
   :header-rows: 1

   * - File
     - Contents
   * - ``model/novrlm_model_pkg.sv``
     - table reader, parameters and the shared equations (levels, injection, replica, tail probability)
   * - ``model/novrlm_replica.sv``
     - comparator inputs against codes, mode, level source and ladder scale, with code settling and the input network's lag
   * - ``model/novrlm_comparator.sv``
     - offset, trim, own noise and input network noise, resolve time, ``valid``
   * - ``model/novrlm_driver.sv``
     - main driver levels and leg impedance against the codes
   * - ``model/novrlm_channel.sv``
     - FIR channel with both post taps, eye and estimated bit error rate
   * - ``model/novrlm_monitor.sv``
     - assertions on the codes and the sequencer's order
   * - ``model/novrlm_model.sv``
     - top level, ports as the transmitter's calibration and data ports
   * - ``model/make_table.py``
     - writes a parameter table from the block benches' figures
   * - ``model/tables/*.txt``
     - parameter tables, one per corner, and ``plan.txt`` from the plan's equations

Equations
---------

Levels
~~~~~~

Each pad is a Thevenin source. A slice has three unit legs, two on the MSB and one on the LSB, so at symbol (M, L) a share s = (2M + L)/3 of the legs pulls up. With pull-up and pull-down resistances R_up and R_down for all legs of one pad, the pad has conductance G = s/R_up + (1 − s)/R_down and open-circuit voltage VDD·(s/R_up)/G. The other pad takes the share 1 − s. The two pads meet across the load (100 Ω), and the injection currents enter the pad that their data bit selects: I_MSB goes to txp when M = 1, I_LSB when L = 1. The model solves the two node equations, recomputing the currents at the new pad voltages, eight passes in all.

With R_up = R_down = 50 Ω and no headroom loss this gives the closed forms of the plan, outer = (VDD + 50·I_S)/2 and inner = (VDD/3 + 50·(I_MSB − I_LSB))/2, and ``tests/test_model.py`` holds the model to them.

The main driver's legs are the replica's legs divided by 8 and scaled by a fitted factor for each side (``main_up_factor``, ``main_down_factor``). The replica uses its own legs, currents divided by 8 and a load of R_up + R_down on the same codes. When it loads the table, the model computes both drivers' outer and inner levels at the replica deck's codes and keeps the difference from the deck's transistor levels as a fixed error of each level, so main driver and replica agree with the transistors where the deck measured them.

Injection
~~~~~~~~~

The LSB cell carries I(code) = I_zero + I_step·code at the injection deck's pad voltage V_ref, and the MSB cell carries ``injection_ratio`` times that. Headroom is a loss proportional to the pad voltage above V_ref:

   I(code, V) = I(code) · (1 − (V − V_ref) / (R_out,42 · I(42)))

where R_out,42 is the output resistance at code 42. The output conductance thus scales with the current, so every code loses the same fraction for the same pad voltage.

Replica and comparator inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Comparator input difference (plus minus minus) by mode
   :header-rows: 1

   * - replica_mode
     - Difference
   * - 00, offset null
     - 0
   * - 01, pull-up against rext
     - VDD·R_ext/(R_ext + R_up,replica) − V_middle
   * - 10, pull-down against the pull-up copy
     - VDD·R_down,replica/(R_down,replica + R_up,replica) − V_middle
   * - 11, levels
     - (replica level − s·target)/2, target outer when replica_state[1] = replica_state[0], inner otherwise
   * - 11 with ``level_source`` high, pad pass
     - (pad level − s·target + read error)/2, with the same targets

Here s is the ladder's scale at ``ladder_scale`` (1 at code 32), from the table's ``ladder_scale_N``. The pad level is the main driver's level computed as above, but across the far-end termination and the channel's DC resistance (``pad_load_ohm``, 103.4 Ω), corrected by the pad table. At the table's codes the model's outer and inner pad levels are made equal to the table's. The weight of every bit of both DACs, the level with the bit set less the level with it clear and the other bits at the table's codes, is then corrected to the table's weight, and at any other code the corrections of the bits that differ from the table's codes are added. A binary DAC under mismatch is the sum of its bits, so this follows unequal steps that a line through two codes would miss. The read error is the table's figure for the outer or inner level, which carries the extra load of the pad arms on the taps and the selects' leakage at scale 32. Levels 1 and 0 are not read in the pad pass.

``replica_swap`` negates the difference. The comparator's inputs sit on averaging nodes of the input network, and each kind of comparison reaches them through its own arms. The replica settings select the kind:

.. list-table:: Kinds of comparison
   :header-rows: 1

   * - Kind
     - replica_mode
     - replica_state
     - level_source
     - Used by
   * - offset
     - 00
     -
     -
     - offset null
   * - zq_up
     - 01
     -
     -
     - ``zq_up`` searches and check
   * - zq_down
     - 10
     -
     -
     - ``zq_down`` searches and check
   * - level_outer
     - 11
     - 11
     - 0
     - ``dac_msb`` searches and check, trim half-step test
   * - level_inner
     - 11
     - 10
     - 0
     - ``dac_lsb`` searches and check of the replica's passes
   * - pad_outer
     - 11
     - 11
     - 1
     - ``ladder_scale`` searches and check
   * - pad_inner
     - 11
     - 10
     - 1
     - ``dac_lsb`` searches and check of the pad pass

States 00 and 01 count as outer and inner, as they do for the targets.

The difference d above is the target of two first-order lags in series. The replica's output x follows d with τ_s = t_1%/ln(100), where t_1% is the 1% settling time in the table (``settle_ns``), and the comparator input y follows x with the kind's time constant τ_n (``input_tau_KIND_ns``):

   dx/dt = (d − x)/τ_s,   dy/dt = (x − y)/τ_n

A change of any setting restarts both from the values they have at that moment, x_0 and y_0, towards the new d, with the τ_n of the kind now selected. With t the time since the change, the model evaluates

   y(t) = d + (y_0 − d)·e^(−t/τ_n) + (x_0 − d)·τ_s·(e^(−t/τ_s) − e^(−t/τ_n))/(τ_s − τ_n)

and its limit (x_0 − d)·(t/τ_s)·e^(−t/τ_s) for the last term where the two time constants are equal. The comparator inputs are vdd/2 ± y/2, updated every 250 ps. A decision taken before both lags have settled therefore sees an unsettled value.

The comparator evaluates on the rising ``comparator_clock`` while ``enable`` is set. It takes

   v = (plus − minus) + offset + trim_step·(trim − 32) + n_c + n_k

and sets ``decision`` to v > 0 and raises ``valid`` one resolve time later, unless the clock or ``enable`` has fallen by then. ``valid`` falls with the clock. With ``enable`` low, ``decision`` and ``valid`` are low.

The comparator's own noise n_c is a fresh Gaussian draw at every strobe with the table's ``noise_uv_rms``. The input network's noise n_k is that of the kind selected at the strobe, differential at the comparator inputs with rms σ_k (``input_noise_KIND_uv_rms``), and first order in time:

   n_k = ρ·n_(k−1) + √(1 − ρ²)·σ_k·w_k,   ρ = e^(−Δt/τ_n)

where w_k is a unit Gaussian draw and Δt the time since the last strobe. Every strobe counts, also those whose result the logic does not take. A strobe of another kind than the last starts the process afresh (ρ = 0). Both draws come from the seeded ``$dist_normal`` of ``+seed``, n_c first, and a kind whose σ_k is zero takes no second draw.

Channel and link budget
~~~~~~~~~~~~~~~~~~~~~~~

The channel is an FIR of the UI-spaced pulse response of driver, pads and channel (the channel bench's pulse response, normalised so that a matched load without channel sees 1). With k slices (1/16 of the driver each) and q1 quarter segments (1/64 each) on post-1 and q2 quarter segments on post-2, the weights are w1 = k/16 + q1/64 and w2 = q2/64, and the level sent in UI n is

   x(n) = (1 − w1 − w2) · SST(n) + INJ(n) − w1 · SST(n − 1) − w2 · SST(n − 2)

where SST is the level with the injection off and INJ the injection's part, because the injection follows main data only. The model counts q1 and q2 from the select lines as the segments decode them, so lines 11 count as main. The received sample at the main cursor is Σ h_j·x(n − j).

The table can hold the pulse at several sampling phases. The channel bench's pulse response file holds the phase that is best with the post tap off, and with four post slices the best phase is about 15 ps earlier, so ``make_table.py`` takes 25 phases from −30 to +30 ps around it out of the channel bench's 0.5 ps record. The model computes the eye at every phase and keeps the widest, as the lane does with its waveform. The eye is the smallest opening between adjacent levels over the compared PRBS7 symbols. The bound for any pattern subtracts, for every cursor but the main one, the spread of that cursor's contribution over the four levels, and the record's tail as one-signed.

The bit error rate is an estimate. At each compared symbol the noise is 1 mV rms at the receiver plus 0.01 UI rms of jitter times the slope of the received signal, taken from the central difference of the UI-spaced pulse. The probability of crossing each adjacent threshold (midway between the level means) is summed, and the symbol error rate is halved for Gray coding.

Assertions
~~~~~~~~~~

The monitor prints ``MODEL ERROR`` and counts every failure, and the testbench fails any case with one:

* every calibration setting is known while the replica is enabled;
* the pull-down search does not begin before the pull-up search has ended;
* no level search begins before the impedance loop has ended or failed, and the impedance codes do not change during it;
* within one search phase (mode, state and swap) the searched code changes only after a fresh ``valid``, one whose evaluation began after the settings last changed and which rose at least two word clocks (the logic's synchroniser) before the change, apart from the first change of the phase, which loads the start code;
* ``dac_msb`` does not change while the pads are read;
* at ``cal_done`` no code sits on a rail unless ``cal_range`` is set.

It also prints ``MODEL WARNING`` when I_S at the top level exceeds 1 mA after training, the headroom limit of the plan's swing budget.

Parameter table
---------------

A table has one ``name value`` pair a line, and ``#`` starts a comment. You name it with ``+table=FILE``. The model stops with an error on a missing name, a name given twice or a value that is not a number, and on an input network whose noise is negative or whose time constant is not positive. A few values can be overridden for a test case with plusargs. ``+noise_uv_rms=X`` puts X µV rms of white noise on every decision and no input network noise, whatever the table gives. The networks' lags stay. ``+input_noise_scale=F`` multiplies the noise of every input network by F, for sweeps. ``+target_outer_mv`` and ``+target_inner_mv`` replace the table's value, ``+target_outer_shift_mv`` and ``+target_inner_shift_mv`` add to its targets, and ``+comparator_offset_mv`` and ``+comparator_offset_steps`` (in trim steps of the table) add to the comparator's offset. ``+replica_inner_shift_mv`` raises the replica's inner level, ``+pad_outer_shift_mv`` and ``+pad_inner_shift_mv`` raise the pads' levels, and ``+far_end_open`` puts 100 kΩ across the pads instead of the termination.

.. list-table:: Table fields
   :header-rows: 1

   * - Field
     - Unit
     - Comes from
   * - vdd
     - V
     - the corner
   * - rext_ohm, load_ohm, replica_scale
     - Ω, Ω, ratio
     - the off-chip resistor, the bench receiver and the replica size (400, 100, 8)
   * - trim_step_mv, offset_mid_mv, resolve_ps, noise_uv_rms
     - mV, mV, ps, µV
     - comparator bench part 1, ``trim_step_mean_mv`` and the figures of the other names
   * - input_noise_KIND_uv_rms, input_tau_KIND_ns
     - µV, ns
     - the comparator input network's noise at each corner, differential rms at the comparator inputs and its first-order correlation time, for each KIND of the table of kinds (offset, zq_up, zq_down, level_outer, level_inner, pad_outer, pad_inner)
   * - injection_zero_ua, injection_step_ua
     - µA
     - injection bench, a line fitted through ``i_code*_ua``
   * - injection_ratio, injection_rout_ohm
     - ratio, Ω
     - injection bench, ``ratio_msb_lsb`` and ``rout_top_ohm``
   * - injection_pad_v
     - V
     - the injection bench's pad voltage
   * - settle_ns
     - ns
     - injection bench, ``settle_ns``
   * - replica_up_ohm_0 to _31
     - Ω
     - replica bench, ``up_node_mv_N``: R = R_ext·(VDD − V)/V
   * - replica_down_ohm_0 to _31
     - Ω
     - replica bench, ``down_node_mv_N`` against the pull-up at ``trip_zq_up``: R = R_up·V/(VDD − V)
   * - ladder_middle_mv, target_outer_mv, target_inner_mv
     - mV
     - replica bench, ``middle_mv``, ``target_outer_mv``, ``target_inner_mv``
   * - fit_zq_up, fit_zq_down, fit_dac_msb, fit_dac_lsb
     - code
     - the replica deck's ``.param`` codes at the corner's rscale, or in the mismatch bench those of its ``replica_fit`` run at the trained zq codes (doc/mismatch.rst)
   * - fit_main_outer_mv, fit_main_inner_mv, fit_replica_outer_mv, fit_replica_inner_mv
     - mV
     - replica bench or ``replica_fit`` run, ``main_level3``, ``main_level2``, ``replica_level3``, ``replica_level2``
   * - deck_trip_zq_up, deck_trip_zq_down, deck_trip_outer_code, deck_trip_inner_code
     - code
     - replica bench, its trip codes, printed beside the model's ideal codes and not used by the model
   * - main_up_factor, main_down_factor
     - ratio
     - driver bench, ``zout_p3`` and ``zout_n0`` (injection taken out) and ``zout_p0`` and ``zout_n3``, over the replica's legs divided by 8 at the deck's codes
   * - pad_load_ohm
     - Ω
     - pad network bench, the receiver plus twice the channel's DC resistance of one line (1.7 Ω)
   * - pad_fit_zq_up, pad_fit_zq_down, pad_fit_dac_msb, pad_fit_dac_lsb
     - code
     - pad network bench, the codes of its levels and bit weights, the blocks stage's codes
   * - pad_outer_mv, pad_inner_mv
     - mV
     - pad network bench, levels 3 and 2 at the pads
   * - pad_outer_msb_bit_mv_B, pad_outer_lsb_bit_mv_B, pad_inner_msb_bit_mv_B, pad_inner_lsb_bit_mv_B
     - mV
     - pad network bench, the weight of bit B (0 to 5) of dac_msb or dac_lsb on level 3 or 2, the level with the bit set less the level with it clear
   * - pad_read_error_outer_mv, pad_read_error_inner_mv
     - mV
     - pad network bench, twice the comparator's input through the pad arms (``pad_read_mv_3`` and ``_2``) less the pad level plus the replica bench's target
   * - ladder_scale_0 to _63
     - ratio
     - pad network bench, the ladder's outer span at each scale code over the span at code 32
   * - pulse_first_cursor, pulse_count, pulse_phases
     - cursor, count, count
     - the channel bench's pulse response, from its first nonzero cursor
   * - pulse_offset_ps_P, pulse_P_K, pulse_tail_P
     - ps, 1, 1
     - phase P's offset from the pulse response's phase, its cursor K (from the first), and the sum beyond the record; from the pulse response alone (one phase) or from the channel bench's ``channel_pulse.txt``

``make_table.py`` writes each value with the figure it came from as a comment, and the runs it read in the first lines. It stops on a missing log, a missing or unreadable figure, a figure printed twice with two values, or a node voltage outside the supply. In normal use the calibration stage of the blocks and lane benches calls it at every corner on the figures of its own short decks and writes ``table.txt`` in its run folder (doc/blocks.rst), so the model that trains the logic for the lane at a corner takes its parameters from the lane's own block runs at that corner. ``make model-tables`` copies the three tables of the last whole sign-off run to ``model/tables/tt.txt``, ``ss.txt`` and ``ff.txt``, and the logic bench uses ``tt.txt``. The tables committed with this page come from ``signoff sim signoff/novrlm.toml blocks`` runs of 2026-12-21 at tt (started 20:21 UTC), ss (20:25 UTC) and ff (20:28 UTC), the first with the pad table's bit weights, whose run folders were under /tmp and are not kept with the project. No whole sign-off run has written tables since the pad pass. The model's trim is linear, so the table takes the comparator's mean step over all 64 codes.

You can also run it by hand after the block benches have run at a corner::

   python3 model/make_table.py --corner tt --out TABLE

It then takes the newest ``run.log`` of each bench under ``build/signoff``, or the one you give with ``--log BENCH=PATH``, and the channel bench's record with ``--channel-record PATH``. ``--from-plan BENCH`` takes one bench's figures from the plan's equations and marks them so in the table, and ``--plan`` writes the whole table from them (``model/tables/plan.txt``).

Logic bench
-----------

``bench/logic.py`` compiles ``rtl/``, ``model/`` and ``tb/`` with ``iverilog -g2012``, runs one simulation for each case below on ``model/tables/tt.txt``, and prints its figures as ``name = value``. It exits non-zero when the compile fails, a simulation ends early, a figure of a passing case is missing, or a cold start's result line is missing or unreadable. Each run also counts output bits of the logic that are X or Z from the second clk_ser cycle after reset is asserted to its end (``reset_unknowns``).

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Passes when
   * - train
     - ``cal_done`` with no flag and no PAD_TRIM_MISSED, impedance codes within 1 of the ideal codes, dac_msb within 4 of the replica's ideal, dac_lsb within 4 and ``ladder_scale`` within 4 of the pad pass's ideal for the trained dac_msb, trim within 2 of the code nearest the null, and the comparator offset left by the trim within half a trim step plus the comparator input of one dac_msb code; then prints the link budget and the code on which each of the pad pass's four searches ends in the model at the trained codes and trim without noise (``model_pad_trip_scale``, ``_scale_swap``, ``_lsb``, ``_lsb_swap``), which the blocks bench holds against the transistors (doc/blocks.rst, Pad pass trips)
   * - prbs
     - msb and lsb carry PRBS7 from its seed after training, equal bit for bit to the PRBS7 and Gray map of the lane's measurement code
   * - offset_plus, offset_minus
     - as train, with the comparator offset at +20 mV and −20 mV
   * - half_step_plus, half_step_minus
     - as train, with the comparator offset at +0.5 and −0.5 trim steps, where the null sits midway between two trim codes
   * - outer_plus, outer_minus, inner_plus, inner_minus
     - as train, with the outer or the inner level target moved by +2 mV or −2 mV
   * - noise
     - with 750 uV rms of white comparator noise and no input network noise (``+noise_uv_rms=750``), training ends with ``cal_done`` and no flag, and at least one check point had three votes that disagree, so the majority decided it
   * - stuck
     - with ``valid`` never rising, training ends with ``cal_timeout``, without ``cal_done``, on the default codes
   * - range
     - with an outer target of 700 mV, training ends with ``cal_range``, the impedance codes trained and the injection codes at their defaults
   * - idle_wake
     - idle keeps every code, the replica off and no data, and data resumes after wake with the same codes
   * - far_end_open
     - with the far end open, training ends with ``cal_done``, PAD_TRIM_MISSED and no other flag, on the replica's codes (dac_lsb within 4 of the replica's ideal, scale 32)
   * - replica_near_rail
     - with the replica's inner level 7 mV high, the replica's dac_lsb ends within 16 codes of 63 and the pad pass still trains as in train
   * - cold starts
     - 20 starts, seeds 1 to 20, with the table's comparator noise and input network noise of each kind, each held to the codes of train. A start that misses fails its run and is listed by seed, and ``cold_starts_missed`` counts the misses (project row ``cold_starts_missed``, at most 1)
   * - select_reset
     - after reset TAP reads 4 and FINE_TAP 0, ``tap_post`` drives 4 slices and every quarter segment is on main. Through training into mission every select stays at that setting outside the pad pass and low in it, and training ends as in train.
   * - select_pad_pass
     - TAP 6 and FINE_TAP 3 and 5 are written before training, which takes every slice and segment off main. Every ``clk_word`` cycle of the pad pass finds ``tap_post``, ``post1_quarter`` and ``post2_quarter`` low, every other cycle finds the written setting, and training ends as in train.
   * - fine_tap
     - in mission, FINE_TAP with both fields at 5 reads back 5 and 3 after either field was written alone, 3 and 8 reads 3 and 5, 9 and 0 reads 8 and 0, and 0 and 12 reads 0 and 8. All 256 pairs of the two fields, with the unused bits set, read back the clamped counts and drive the segment layout. TAP written with 7 reads 6 and leaves FINE_TAP as it was.
   * - reset
     - no output bit of the logic is X or Z after reset

The three select cases are counted as ``select_cases_failed`` (project row ``post_tap_selects``, none).

The train case takes the post tap setting of its link budget from ``+post_slices``, ``+post1_quarters`` and ``+post2_quarters``. It writes TAP and FINE_TAP after training, before the symbols are collected, and a count that is not given keeps its reset value. A setting that the registers would clamp fails the case. The budget file (``+budget=FILE``) records the counts that the logic drove as ``post_slices``, ``post1_quarters`` and ``post2_quarters``. The writes take eight word cycles, so the collected symbols start 64 symbols later than without the plusargs. On ``model/tables/tt.txt`` at 4 slices this moved the error-rate estimate from 1e−143.25 to 1e−143.30 and left the eye at 103.51 mV.

Every case runs with the table's comparator noise and input network noise unless it sets ``+noise_uv_rms``. Each case has its own seed of the noise. The half-step and target cases keep the seed of the case that they vary (train 1, offset_plus 2, offset_minus 3). The noise case runs seed 29, on which the last of three votes at a check point is outvoted, so logic that decides a check point on its last vote alone fails it (fault ``tests/faults/logic_any_vote.patch``). The noise draws follow the comparator clock, and the input network's lag moves them too, so a change in the sequencer's timing or in the tt table moves them. The case then fails when no vote is split any more, and its seed must be chosen again: run the case and the fault's copy over seeds 1 to 100 and take a seed on which the case passes with split votes and the copy fails.

The seed was last chosen on the tables that the CI run of 2026-12-23, 00:16 UTC wrote, with the votes at bits 1 and 0 of the level and pad searches. On that run's tt table seed 31, chosen before on scratch tables, split votes but the single-vote copy passed as well, and the fault went uncaught. Seeds 6, 19, 24, 29, 37, 69 and 97 passed with split votes and failed the copy on the tt table, and seed 29 also on the ff table. The bench runs the case on the tt table only.

The blocks stage also runs the half-step and target cases and the 20 cold starts on the corner's own table, at every corner, and prints how many cases failed as ``model_cases_failed`` (project row ``model_cases``, none) and how many starts missed as ``cold_starts_missed``. There a start that calibrates but fails its run for another reason, such as a model assertion, counts as missed.

The ideal codes come from the same table. The impedance codes are those whose comparator input is nearest zero, and the injection codes solve both level conditions by turns as the loop does. The pad pass's ideal, at the trained dac_msb, solves its two conditions by turns as well, which gives the point where both hold. Its ``ladder_scale`` is held to 4 codes, the step of its check, because its last search comes before the last dac_lsb search, which moves the pads' outer level by about 0.2 mV a code. The scale sets no mission level. Four codes of dac_msb move the outer level by about 1.5 mV (four MSB steps of 14.9 uA through the 25 ohm of the outer-level equation), under 0.01 of RLM.

To run it alone, or through the sign-off command::

   python3 bench/logic.py [--table model/tables/plan.txt]
   signoff sim signoff/novrlm.toml logic --corner tt

Results at tt
-------------

In the clean-clone CI run of 2026-12-23, 01:08 UTC (commit e65978d), the logic bench on the committed ``model/tables/tt.txt``, which the blocks stage of the CI run of 00:16 UTC wrote, passed all 21 cases with no failure and no unknown output bit, and 20 of 20 cold starts calibrated. Training took 9.16 µs and 216 decisions (6 offset, 32 impedance, 82 level and 96 pad) and ended on zq 13 and 12, dac_msb 41, dac_lsb 42, trim 32 and ladder scale 38, with model RLM 0.9999 and a 102.9 mV model eye. The noise case split the votes at two check points. The blocks stage of the same run calibrated 20 of 20 cold starts on each corner's own table (doc/blocks.rst, Input network, has the noise and the longer runs).

Before the input network was mended, tables from blocks runs of 2026-12-22 from 22:03 UTC carried 1702, 1894 and 1626 µV rms on the level and pad comparisons at tt, ss and ff. On them ``python3 bench/logic.py --table`` calibrated 0 of 20 cold starts at every corner. At tt 10 ended on ``cal_done`` with PAD_TRIM_MISSED, 2 on ``cal_done`` off the ideal codes, 6 on CAL_TIMEOUT with CHECK_FAILED and 2 on CAL_RANGE, and 15 cases failed in all.

The votes at bits 1 and 0 were weighed on scratch copies of the earlier committed tables with the fourteen input network keys added by hand: set A with the unmended network (1,710, 1,940 and 1,610 µV rms with 0.15 ns on the level and pad kinds at tt, ss and ff, 700 µV rms with 0.05 ns on the others) and set B with a mended one (200, 215 and 200 µV rms with 7.5, 9.9 and 5.4 ns, 150 µV rms with 0.5 ns on the others).

.. list-table:: Cold starts of seeds 1 to 100 calibrated on scratch tables, without and with the votes (model)
   :header-rows: 1

   * - Tables
     - Network noise
     - tt
     - ss
     - ff
     - Misses with the votes
   * - set A
     - as given
     - 5 and 3
     - 2 and 3
     - 4 and 8
     - failed level check 132, pad miss 87, codes off the ideal 56, level range 11
   * - set B
     - as given
     - 99 and 97
     - 98 and 99
     - 100 and 100
     - dac_msb off 3, dac_lsb off 1
   * - set B
     - 1.3 times (``+input_noise_scale=1.3``)
     - 94 and 95
     - 92 and 96
     - 98 and 100
     - dac_msb off 5, dac_lsb off 4

The misses with the votes are summed over the three corners, and a start whose codes miss is counted once under its first code. At 1.3 times the noise, more seeds give 382 and 387 of 400 at tt (seeds 1 to 400), 921 and 954 of 1,000 at ss and 982 and 988 of 1,000 at ff (seeds 1 to 1,000), without and with the votes. A majority that always takes all three decisions gave 394, 942 and 992 of the same seeds, and training then took 9.63 µs at every table.

The runs in the paragraphs below were made before the input network was modelled and before the votes.

With the pad pass in three rounds, ``signoff sim signoff/novrlm.toml logic --corner tt`` on 2026-12-21 at 20:18 UTC, on the ``model/tables/tt.txt`` that the blocks bench wrote at 18:56 UTC from the present cells, passed 18 cases with no failure and no unknown output bit. Training took 8.48 µs and 173 decisions (6 offset, 32 impedance, 63 level, 72 pad) and ended on zq 14 and 13, dac_msb 40, dac_lsb 41, trim 32 and ladder scale 43, the model's ideal pad codes for that dac_msb, with model RLM 0.9999 and a 103.5 mV model eye. All 20 cold starts calibrated (smallest model RLM 0.9953). The far-end-open case set PAD_TRIM_MISSED and kept the replica's codes, in the near-rail case the replica's dac_lsb ended at 49, and the noise case still split the votes at two check points. With the pad pass in two rounds (18:58 UTC) training took 7.90 µs and 161 decisions and ended on dac_lsb 40, with model RLM 0.9987.

The logic bench run the same way on the committed ``ss.txt`` and ``ff.txt`` (``python3 bench/logic.py --table``, 20:19 and 20:20 UTC) also passed 18 cases with 20 of 20 cold starts. Training took 8.48 µs and 173 decisions at both, and ended on dac_msb 36 and 41, dac_lsb 36 and 40 and ladder scale 42 and 37, and the noise case split the votes at three and at one check point.

The two columns below are from the sequencer before the pad pass.

Both columns below are runs of ``python3 bench/logic.py`` on the committed ``model/tables/tt.txt``, which the blocks stage of the CI run of 2026-12-21, 03:46 UTC wrote (its first lines name the block runs). The first ran on 2026-12-21 at 04:35 UTC with the sequencer before the trim's half-step test and the final-pass range check, when the bench had 9 cases. The second ran on 2026-12-21 at 14:09 UTC with the sequencer and bench described here. The CI run of 10:05 UTC named in the README also predates them.

.. list-table:: Logic bench at tt (model)
   :header-rows: 1

   * - Figure
     - Earlier sequencer, 04:35 UTC
     - Half-step test, 14:09 UTC
   * - Cases, failures, unknown output bits after reset
     - 9, 0, 0
     - 16, 0, 0
   * - Training from reset to ``cal_done``
     - 5.20 µs
     - 5.28 µs
   * - Decisions (offset, impedance, level)
     - 98 (6, 32, 60)
     - 101 (6, 32, 63)
   * - Trained codes zq_up, zq_down, dac_msb, dac_lsb, trim
     - 14, 13, 40, 43, 31
     - 14, 13, 39, 40, 32
   * - Comparator offset left by the trim
     - −1.67 mV
     - −0.11 mV
   * - Trim with the comparator offset at +20 mV and −20 mV
     - 19 and 44
     - 19 and 45
   * - Cold starts at 165 µV rms comparator noise reaching calibrated codes
     - 20 of 20 (seeds 1 to 20), smallest RLM 0.989
     - 20 of 20 (seeds 1 to 20), smallest RLM 0.991
   * - Wake from idle to data
     - 7.5 ns
     - 7.5 ns
   * - PRBS7 bits compared with the lane's sequence
     - 912, 0 wrong
     - 912, 0 wrong

The earlier sequencer's trim 31 comes from the first decision of the null, at code 32, where the comparator sees −0.11 mV and its noise (165 µV rms) gives a 1 about once in four decisions. Its cold starts counted as calibrated then because no case checked the trim's residual offset. With the present bench the earlier sequencer fails train, offset_minus, idle_wake, the four target cases and the noise case, and misses 8 of the 20 cold starts (seeds 1, 6, 10, 13, 16, 18, 19 and 20, each on trim 31).

.. list-table:: Half-step and target cases at tt, 14:09 UTC (model)
   :header-rows: 1

   * - Case
     - Trained codes zq_up, zq_down, dac_msb, dac_lsb, trim
     - Offset left by the trim (allowed)
   * - half_step_plus
     - 14, 13, 39, 40, 32
     - +0.674 mV (0.960 mV)
   * - half_step_minus
     - 14, 13, 42, 46, 33
     - +0.674 mV (0.959 mV)
   * - outer_plus
     - 14, 13, 40, 43, 32
     - −0.108 mV (0.960 mV)
   * - outer_minus
     - 14, 13, 39, 40, 32
     - −0.108 mV (0.960 mV)
   * - inner_plus
     - 14, 13, 44, 40, 32
     - −0.108 mV (0.959 mV)
   * - inner_minus
     - 14, 13, 35, 43, 32
     - −0.108 mV (0.961 mV)

The noise case ended on ``cal_done`` with codes 14, 13, 49, 52 and trim 32 (model RLM 0.996), and two of its check points had split votes. The monitor prints two ``MODEL WARNING`` lines, for I_S at the top level of 1.000 mA in cold start 14 and 1.145 mA in the noise case.

.. list-table:: Link budget at tt, trained codes, 4 post slices (model)
   :header-rows: 1

   * - Item
     - Earlier sequencer, 04:35 UTC
     - Half-step test, 14:09 UTC
   * - Swing at the pad, FFE off
     - 0.746 Vppd
     - 0.744 Vppd
   * - RLM at the pad, FFE off
     - 0.996
     - 0.9999
   * - Single-ended impedance, pull-up and pull-down
     - 47.8 ohm and 50.4 ohm
     - 47.9 ohm and 50.4 ohm
   * - Main cursor with pads and channel, best phase (−15 ps)
     - 0.629 (−4.0 dB)
     - 0.629 (−4.0 dB)
   * - FFE
     - main 0.75, post −0.25 of the SST part
     - main 0.75, post −0.25 of the SST part
   * - Smallest eye over 443 PRBS7 symbols
     - 103.1 mV
     - 103.2 mV
   * - Eye bound for any pattern
     - 63.9 mV
     - 64.0 mV
   * - Estimated bit error rate, 1 mV rms noise at the receiver and 0.01 UI rms jitter
     - 1e-145
     - 1e-142.5

The blocks stage at tt (``signoff sim signoff/novrlm.toml blocks --corner tt``, 2026-12-21, 14:11 UTC) wrote its own table from fresh block runs, trained the same codes (14, 13, 39, 40, trim 32) in 5.28 µs, and passed all six half-step and target cases.

The lane prints the model's eye against the transistor lane's eye twice: ``model_agreement_pct``, the size of the difference that the row ``model_agreement`` holds to 20%, and ``model_error_pct``, the same difference with its sign (positive where the model reads high). In the clean-clone CI run of 2026-12-21, 17:41 UTC, the model read 103.2, 98.1 and 107.5 mV against the lane's 103.8, 94.3 and 107.2 mV at tt, ss and ff, that is −0.6%, +4.0% and +0.3%.

The bit error rate is an estimate from the model and proves nothing about the transistors, whose transient noise ngspice does not simulate. The training time, the wake time and the eye are figures of the model.
