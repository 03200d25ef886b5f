novrlm transmitter lane
=======================

novrlm is one 16 GBd PAM4 transmitter lane (32 Gb/s) on the ASAP7 predictive FinFET kit, for 0.70 V ±5% and 0 to 105 °C. A quarter-rate serialiser and six pulse muxes drive a mostly source-series-terminated (SST) output stage of 16 slices a pad, two of them cut into quarter segments, with a three-tap FFE (main, post-1 and post-2). PMOS currents steered by the MSB and LSB are injected into the pads to raise the swing, and a 1/8-scale replica with a StrongARM comparator trims them so that the four levels stay equally spaced. The lane logic trains the output impedance and the levels by itself after reset, and sends PRBS7, PRBS31, a fixed pattern or your data.

Every figure on this page names its view. Schematic figures are ngspice 45 simulations of the transistors with the kit's BSIM-CMG models and 0.15 fF of wire load on every leaf net, with no layout. Model figures come from the real-number SystemVerilog model around the RTL, on parameter tables that the block benches write at the same corner. Routed-logic figures come from the kit's stock OpenROAD flow. Unless a section names another run, the figures come from one whole run, ``signoff run signoff/novrlm.toml`` in ``bash .ci/run`` on a clean clone of commit e65978d, started on 2026-12-23 at 01:08 UTC (the CI run). Figures of sections that name an earlier run were not made again on this design. Every earlier run named here predates the present comparator input network and reference ladder (Training and wake), except the run that wrote the committed model tables (2026-12-23, 00:16 UTC).

Key figures
-----------

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure (view)
     - tt
     - ss
     - ff
     - Specification
   * - Data rate
     - 32 Gb/s
     - 32 Gb/s
     - 32 Gb/s
     - 16 GBd PAM4
   * - PRBS7 bit errors in 254 compared bits at the far end (schematic)
     - 0
     - 0
     - 0
     - 0
   * - Smallest far-end eye after the 6 dB channel, FFE as chosen below (schematic)
     - 108.4 mV
     - 96.9 mV
     - 117.6 mV
     - at least 25 mV at ss
   * - Narrowest far-end eye width, threshold free at each phase (schematic)
     - 0.560 UI
     - 0.542 UI
     - 0.569 UI
     - at least 0.30 UI at ss
   * - Swing at the pad, FFE off (schematic)
     - 0.738 Vppd
     - 0.704 Vppd
     - 0.781 Vppd
     - at least 0.50 Vppd at ss
   * - RLM after training (schematic)
     - 1.0000
     - 0.998
     - 0.997
     - at least 0.95
   * - Output impedance, both pads, every level, FFE off and each tap at its largest (schematic)
     - 48.9 to 51.7 Ω
     - 46.6 to 50.9 Ω
     - 48.7 to 50.6 Ω
     - 45 to 55 Ω
   * - FFE setting chosen on the corner's model table (model)
     - post-1 12/64, post-2 1/64
     - post-1 12/64, post-2 1/64
     - post-1 12/64, post-2 1/64
     -
   * - De-emphasis, post-1 at its largest, 6 slices and 8 quarters (schematic)
     - 22.4 dB
     - 23.0 dB
     - 22.3 dB
     - 0 to at least 7 dB at ss
   * - De-emphasis, post-2 at 8 quarters and at one (schematic)
     - 2.27 dB, 0.23 dB
     - 2.27 dB, 0.23 dB
     - 2.28 dB, 0.24 dB
     -
   * - Energy per bit, clock buffers in, logic out (schematic)
     - 0.228 pJ
     - 0.204 pJ
     - 0.265 pJ
     - at most 0.5 pJ at tt
   * - Training from reset, and wake from idle (model)
     - 9.16 µs, 7.5 ns
     - 9.23 µs, 7.5 ns
     - 9.21 µs, 7.5 ns
     - at most 10 µs (100 ns stretch)
   * - Model eye against the transistors' (model and schematic)
     - 9.5% (model high)
     - 16.3% (model high)
     - 7.3% (model high)
     - within 20%
   * - Routed logic: violations, worst setup and hold slack at the slow and fast corners with 5% derate
     - 0, 10.8 ps, 19.7 ps, 59.9 ps, 7.7 ps (ck2 with 10 ps of uncertainty)
     -
     -
     - 0 violations, no negative slack

Every far-end eye width on this page from the transistor lane (schematic) is the span of sampling phases, around that eye's best phase, over which its lowest sample of the upper level stays above its highest sample of the lower level, so the threshold is free at each phase, and it is given for the narrowest of the three eyes. It is not the opening at a fixed slicer threshold, which is never wider and which the lane does not measure. The model's eye width at an estimated BER of 1e-12 (Link budget) also puts the threshold at the centre of the eye at each phase.

Ports
-----

The lane has two parts: the transmitter (transistors, ``spice/transmitter.sp``) and the lane logic (``rtl/``, top ``novrlm_logic``). You connect the logic's symbol, code and calibration outputs to the transmitter's inputs of the same names, and drive ``clk_ser`` and ``ck2`` from one 2 GHz source, so that both rise together at their pins.

.. list-table:: Transmitter ports
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Meaning
   * - ``vdd``, ``vss``
     - supply
     - 0.70 V ±5%, the transmitter alone
   * - ``ck4_0`` to ``ck4_3``
     - in
     - 4 GHz phases at 0°, 90°, 180° and 270° (one UI apart)
   * - ``ck2``
     - in
     - 2 GHz, rising with ``ck4_0``
   * - ``msb[7:0]``, ``lsb[7:0]``
     - in
     - symbols from the logic, which must change 16 ps to 146 ps after each rising edge of ``ck2`` (Clock budget)
   * - ``iref``
     - in
     - 50 µA reference current into the pin
   * - ``tap_post[5:0]``
     - in
     - coarse post-1 slices, thermometer coded
   * - ``post1_quarter[7:0]``, ``post2_quarter[7:0]``
     - in
     - select lines of the eight quarter segments, decoded in each segment (10 post-1, 01 post-2, 00 and 11 main)
   * - ``zq_up[4:0]``, ``zq_down[4:0]``
     - in
     - pull-up and pull-down impedance codes
   * - ``dac_msb[5:0]``, ``dac_lsb[5:0]``
     - in
     - injection codes
   * - ``comparator_trim[5:0]``
     - in
     - comparator offset trim
   * - ``replica_state[1:0]``, ``replica_swap``, ``replica_mode[1:0]``, ``comparator_clock``, ``enable``
     - in
     - replica setting, comparator strobe and calibration power (``enable`` is the logic's ``cal_enable``)
   * - ``decision``, ``valid``
     - out
     - comparator result
   * - ``rext``
     - inout
     - 400 Ω to ground, off chip
   * - ``txp``, ``txn``
     - out
     - pads, 50 Ω each to a 100 Ω differential receiver

.. list-table:: Lane logic ports
   :header-rows: 1
   :widths: 34 8 12 46

   * - Port
     - Direction
     - Clock
     - Meaning
   * - ``clk_ser``
     - in
     - 2 GHz
     - symbol clock, from the source of ``ck2``
   * - ``reset_n``
     - in
     - async
     - asserted low, released on ``clk_ser`` and then on ``clk_word``
   * - ``clk_word``
     - out
     - 500 MHz
     - ``clk_ser`` divided by four
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``, ``prdata[31:0]``, ``pready``
     - in, out
     - ``clk_word``
     - register bus (APB style), ``pready`` tied high
   * - ``data_word[63:0]``
     - in
     - ``clk_word``
     - your data, bit 0 sent first
   * - ``msb[7:0]``, ``lsb[7:0]``
     - out
     - ``clk_ser``
     - Gray-coded symbols, symbol 0 in bit 0
   * - ``tap_post``, ``post1_quarter``, ``post2_quarter``, ``zq_up``, ``zq_down``, ``dac_msb``, ``dac_lsb``, ``comparator_trim``, ``ladder_scale``
     - out
     - static
     - settings for the transmitter
   * - ``replica_state``, ``replica_swap``, ``replica_mode``, ``level_source``, ``comparator_clock``, ``cal_enable``
     - out
     - ``clk_word``
     - calibration control, ``comparator_clock`` at 125 MHz during training
   * - ``decision``, ``valid``
     - in
     - async
     - comparator result, each through a two-flop synchroniser
   * - ``cal_done``, ``cal_timeout``, ``cal_range``
     - out
     - ``clk_word``
     - training result

Clock budget
------------

One clock source drives the transmitter and the logic. The serialiser retimes each word on the four ``ck4`` phases and selects its symbols with ``ck2``, and the logic launches the words on ``clk_ser``. The table is the budget of skew and jitter that the source and its distribution must hold between the pins. It is an estimate for a source of this kind, one VCO and one divider chain a lane; no clock source is designed here. The four phases and ``ck2`` leave the same dividers, so the jitter between their edges is only the dividers' and buffers' own, a few hundred femtoseconds rms, and their skew is that of matched routes into one lane. ``clk_ser`` goes to the logic's clock tree, whose insertion delay the flow times itself, so its line holds only the skew and jitter between the two pins, over a longer and unmatched route with its own buffers.

.. list-table:: Clock budget at the pins
   :header-rows: 1
   :widths: 30 12 16 12 30

   * - Between
     - Skew
     - Jitter, edge to edge, peak
     - Budget
     - Held by
   * - ``ck4_0`` to ``ck4_3``, one UI apart
     - ±1 ps
     - ±0.5 ps
     - ±1.5 ps
     - a requirement on the source; the order deck runs exact phases and prints the spacing of the buffered phases (``phase_error_ps``, under 1 ps)
   * - ``ck2`` against ``ck4_0``
     - ±5 ps
     - ±1 ps
     - ±6 ps
     - row ``serialiser_window``: the order deck with the words alternating between the window's early end after a ``ck2`` edge 6 ps early and its late end after one 6 ps late, at every corner, wire loads 0.30 fF
   * - ``clk_ser`` at the logic against ``ck2`` at the transmitter
     - ±7 ps
     - ±3 ps
     - ±10 ps
     - ``ck2``'s clock uncertainty in ``flow/constraint.sdc``; rows ``setup_slow`` and ``hold_fast``

``msb`` and ``lsb`` must change between 16 ps and 146 ps after ``ck2`` at the transmitter's pins (``window_early`` and ``window_late`` in ``flow/constraint.sdc``). The logic is timed to that window less the 10 ps of ``ck2``'s uncertainty, and with ``ck2`` 6 ps off the phases the serialiser sees the symbols 10 ps to 152 ps after ``ck4_0``. The early end is no race: latch b of streams 1 to 3 closes on ``ck2`` resampled by ``ck4_2``, two UI before the next word can arrive. The late end is set by stream 0, which retimes symbol 0 on ``ck4_3``. The window was 16 ps to 131 ps while latch b closed on ``ck2`` itself (doc/failures.rst, Serialiser window without margin).

Registers
---------

Addresses are byte addresses of 32-bit registers on the register bus. Unused bits read as 0. doc/registers.rst gives every field, the sequencer and the training time in full.

.. list-table::
   :header-rows: 1
   :widths: 8 16 44 14 8

   * - Address
     - Name
     - Fields
     - Reset
     - Access
   * - 0x00
     - CONTROL
     - [0] TRAIN, [1] IDLE, [5:4] DATA_SELECT (PRBS7, PRBS31, ``data_word``, fixed pattern)
     - 0x0000_0000
     - RW
   * - 0x04
     - STATUS
     - [0] CAL_DONE, [1] CAL_TIMEOUT, [2] CAL_RANGE, [3] CHECK_FAILED, [6:4] failed loops, [7] IDLE, [11:8] STATE, [12] PAD_TRIM_MISSED
     - 0x0000_0000
     - RO
   * - 0x08
     - TAP
     - [2:0] POST_SLICES, coarse post-1 slices, 0 to 6
     - 4
     - RW
   * - 0x0C
     - CODES
     - [4:0] ZQ_UP, [12:8] ZQ_DOWN, [21:16] DAC_MSB, [29:24] DAC_LSB, as driven
     - 0x2B28_0D0D
     - RO
   * - 0x10
     - DEFAULTS
     - same fields as CODES, loaded when training starts
     - 0x2B28_0D0D
     - RW
   * - 0x14
     - TRIM
     - [5:0] COMPARATOR_TRIM, [13:8] LADDER_SCALE, as driven
     - 0x0000_2020
     - RO
   * - 0x18
     - TRIM_DEFAULT
     - [5:0] COMPARATOR_TRIM, loaded when training starts
     - 32
     - RW
   * - 0x1C
     - TRAINING_TIME
     - [15:0] ``clk_word`` cycles of the last training
     - 0
     - RO
   * - 0x20
     - DECISIONS
     - [7:0] OFFSET, [15:8] IMPEDANCE, [23:16] LEVEL, [31:24] PAD
     - 0
     - RO
   * - 0x24, 0x28
     - PATTERN_LOW, PATTERN_HIGH
     - the fixed 64-bit pattern
     - 0
     - RW
   * - 0x2C
     - FINE_TAP
     - [3:0] POST1_QUARTERS, [11:8] POST2_QUARTERS, each 0 to 8 with their sum at most 8, written together and read back clamped
     - 0
     - RW

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Mode
     - What the lane does
     - How you get there
   * - Training
     - nulls the comparator offset, trims the pull-up and pull-down impedance, then the MSB and LSB injection on the replica, then the ratio of the main pads' levels, each search run with the comparator inputs swapped and the codes averaged (except the pad pass's first round), each ended by a check. The replica and comparator are powered only here, and in the pad pass the pads carry the level being read.
     - release ``reset_n``, or write CONTROL.TRAIN
   * - Mission
     - sends the source that DATA_SELECT picks, with the trained codes
     - automatic at the end of training
   * - Idle
     - holds the symbols at level 0 and keeps every code
     - set CONTROL.IDLE in mission
   * - Wake
     - returns to mission without training
     - clear CONTROL.IDLE
   * - Failed loop
     - a loop that times out, ends a search on a rail or fails its check puts its own codes back to DEFAULTS and sets CAL_TIMEOUT or CAL_RANGE, and training goes on, so the lane can still send. A pad pass that fails keeps the replica's codes and sets PAD_TRIM_MISSED, and training ends with CAL_DONE (for example with the far end open).
     - read STATUS after ``cal_done`` would have risen

Specification results
---------------------

The table holds every row of the specification and of the project at every corner that it is judged at. The corners are tt (0.70 V, 25 °C), ss (0.665 V, 105 °C, resistors +20%, capacitors +10%) and ff (0.735 V, 0 °C, resistors −20%, capacitors −10%). A stretch row gates nothing.

.. include:: results.rst

FFE
---

The driver's FFE has three taps: main, post-1 and post-2. Each pad has 16 slices of two MSB legs and one LSB leg. Slices 0 to 5 each take main or inverted post-1 data, slices 6 to 13 take main data only, and slices 14 and 15 are cut into eight quarter segments at a quarter of a slice's conductance, each taking main, inverted post-1 or inverted post-2 data. Every slice and segment drives the pad in every setting, so the output impedance does not change with the setting, and each quarter segment keeps the 2 to 1 ratio of its MSB and LSB legs. A tap's weight below is its share of the SST part of the swing. The injection follows main data only and is never de-emphasised. The settings are static, and the pad pass of training puts every slice and segment on main.

.. list-table:: FFE taps
   :header-rows: 1
   :widths: 12 22 14 36 16

   * - Tap
     - Step
     - Range
     - Register field
     - Reset
   * - Post-1
     - 1/16 (slice) and 1/64 (quarter)
     - 0 to 0.5
     - TAP.POST_SLICES, 0 to 6, and FINE_TAP.POST1_QUARTERS, 0 to 8
     - 4/16
   * - Post-2
     - 1/64 (quarter)
     - 0 to 0.125
     - FINE_TAP.POST2_QUARTERS, 0 to 8 less POST1_QUARTERS
     - 0
   * - Main
     - 1/64
     - 0.5 to 1
     - the slices and segments on neither post tap
     - 12/16

The post-2 data come from two more pulse muxes on the ``ck4`` phases rotated by two UI. They read the serialiser's streams directly, on four clock buffers of their own that carry three idle muxes so that their edges match the main buffers'. A post-2 window closes on the clock edge that relaunches the stream it reads, and the stream changes 17.1 ps after that edge at ff and 28.9 ps after it at ss (row ``post2_hold_margin``, at least 10 ps). Post-1 and post-2 edges land at most 7.7 ps ahead of main plus one and two UI, and the leg gates of the quarter segments on main and post-1 within 0.9 ps of the coarse slices' gates on the same tap (the post-2 segments have no coarse twin, and the post-2 offset and the leg-pulse rows hold them), at every corner with 0.30 fF of wire load (doc/blocks.rst).

The blocks and lane benches choose the setting with the widest worst-case eye on the corner's own model table, with the injection on (doc/link_budget.rst, FFE setting), train the logic with it and run the transistor lane on it. The choice is the same at every corner. To use it, write TAP with 3 and FINE_TAP with 0x100 after training.

.. list-table:: Chosen FFE setting and its eye (CI run)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Setting
     - Worst-case eye on the table (model)
     - PRBS7 eye (model)
     - PRBS7 eye at the far end (schematic)
   * - tt
     - post-1 12/64, post-2 1/64
     - 82.2 mV
     - 118.7 mV
     - 108.4 mV
   * - ss
     - post-1 12/64, post-2 1/64
     - 76.0 mV
     - 112.7 mV
     - 96.9 mV
   * - ff
     - post-1 12/64, post-2 1/64
     - 87.0 mV
     - 126.2 mV
     - 117.6 mV

On the tables of the CI run, the best single tap (post-1 14/64) gives a worst-case eye of 73.3, 67.6 and 77.5 mV at tt, ss and ff, and the reset setting 66.1, 63.6 and 70.6 mV. ``make ffe-choice`` prints the table below, here on the tables of the CI run.

.. list-table:: Worst-case eye against the post-2 weight, post-1 chosen again at each step (model)
   :header-rows: 1

   * - Post-2 weight
     - Post-1 at tt
     - Eye at tt
     - Post-1 at ss
     - Eye at ss
     - Post-1 at ff
     - Eye at ff
   * - 0/64
     - 14/64
     - 73.3 mV
     - 14/64
     - 67.6 mV
     - 14/64
     - 77.5 mV
   * - 1/64
     - 12/64
     - 82.2 mV
     - 12/64
     - 76.0 mV
     - 12/64
     - 87.0 mV
   * - 2/64
     - 11/64
     - 79.1 mV
     - 11/64
     - 73.3 mV
     - 11/64
     - 84.4 mV
   * - 3/64
     - 11/64
     - 72.8 mV
     - 11/64
     - 69.0 mV
     - 11/64
     - 78.1 mV
   * - 4/64
     - 10/64
     - 67.7 mV
     - 10/64
     - 62.4 mV
     - 10/64
     - 72.8 mV
   * - 5/64
     - 10/64
     - 61.0 mV
     - 10/64
     - 57.7 mV
     - 10/64
     - 66.0 mV
   * - 6/64
     - 10/64
     - 52.4 mV
     - 10/64
     - 50.0 mV
     - 10/64
     - 57.4 mV
   * - 7/64
     - 9/64
     - 44.3 mV
     - 9/64
     - 41.0 mV
     - 9/64
     - 49.3 mV
   * - 8/64
     - 8/64
     - 30.9 mV
     - 8/64
     - 27.8 mV
     - 8/64
     - 34.9 mV

``make ffe-compare`` runs the transistor lane at ss on the best single-tap and the best two-tap setting (2026-12-22, started 00:48 UTC, on commit 74297d2, whose circuits were those of the CI run of that time, before the input network change; doc/ffe_compare.txt). It was not run again on the present circuit. On transistors the chosen setting gained less than the model gave it.

.. list-table:: Lane at ss on one and two post taps (ffe-compare)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Setting
     - Worst-case eye on the table (model)
     - PRBS7 eye (model)
     - PRBS7 eye at the far end (schematic)
     - Narrowest far-end eye (schematic)
   * - Post-1 14/64
     - 67.7 mV
     - 104.6 mV
     - 94.6 mV
     - 0.567 UI
   * - Post-1 12/64, post-2 1/64
     - 76.1 mV
     - 112.4 mV
     - 97.3 mV
     - 0.542 UI

The second tap itself is not the cause. Lane runs at ss on more settings (``NOVRLM_FFE``, ``signoff sim signoff/novrlm.toml lane --corner ss``, 2026-12-22, started 01:12 to 01:30 UTC, on commit 7b25465, before the input network change) and a least-squares fit of a linear channel to each far-end waveform show that one quarter on post-2 adds 7.6 mV of eye on transistors, against 4.7 mV in the model, and that each tap's step moves the far-end response as the model says within 2 to 4%. The difference lies in the response with no tap moved: at every setting the transistors put about 5.5 mV a level step more on the first post cursor than the model, and about 6.5 mV less on the main cursor. Probes of each driver group's pad current put about 45% of that on the quarter segments, which deliver 33% of their charge after their own UI against 16% for the coarse slices, and about 55% on the injection DACs (22%), whose steering gates switch on time. The model takes one pulse response for the whole driver, from an ideal source with 15 ps edges, so it asks for 2/64 too little post-1. Cutting post-1 from 16/64 to 12/64 costs the transistors 3.9 mV where the model gains 9.2 mV.

.. list-table:: Lane at ss on more FFE settings (schematic, with the model's eye of the same run)
   :header-rows: 1
   :widths: 30 20 20 15 15

   * - Post-1, post-2
     - PRBS7 eye (model)
     - PRBS7 eye at the far end (schematic)
     - Narrowest eye (schematic)
     - Model high by
   * - 16/64, 0 (reset)
     - 98.5 mV
     - 93.6 mV
     - 0.583 UI
     - 5.2%
   * - 12/64, 0
     - 107.7 mV
     - 89.7 mV
     - 0.525 UI
     - 20.0%
   * - 12/64, 1/64 (chosen)
     - 112.4 mV
     - 97.3 mV
     - 0.542 UI
     - 15.5%
   * - 13/64, 1/64
     - 109.0 mV
     - 101.1 mV
     - 0.556 UI
     - 7.9%
   * - 14/64, 1/64
     - 103.4 mV
     - 102.1 mV
     - 0.563 UI
     - 1.3%
   * - 13/64, 2/64
     - 102.1 mV
     - 101.7 mV
     - 0.552 UI
     - 0.5%

A model that gives the quarter segments and the injection their own pulse responses, measured on transistors at each corner, would choose about 14/64 and 1/64, or 13/64 and 2/64, about 4.7 mV more eye at ss than the present choice. Faster quarter legs, whose internal nodes carry the same wire load as a unit leg's behind four times the resistance, and a faster injection DAC would bring the transistors nearer the model. Neither is built yet.

Link budget and error rate
--------------------------

The budget below is the model's, at the codes that the logic trains on each corner's table and the FFE setting chosen on it (FFE, below). The swing and RLM are the model driver's into 100 Ω, the channel's main cursor h0 includes both pads, and the eye formula takes the post taps at their share of the swing, because the injection follows main data only and is never de-emphasised. doc/link_budget.rst gives each corner in full with its table's run, and ``make link-budget`` rebuilds it from the committed tables, which the blocks stage of the clean-clone CI run of 2026-12-23, 00:16 UTC (commit b19152c) wrote. The logic trains to the same codes on them as on the tables of the CI run at every corner.

.. list-table:: Link budget (model, post-1 12/64 and post-2 1/64)
   :header-rows: 1
   :widths: 46 18 18 18

   * - Item
     - tt
     - ss
     - ff
   * - Swing at the pad, FFE off
     - 0.738 Vppd
     - 0.704 Vppd
     - 0.781 Vppd
   * - RLM at the pad
     - 1.000
     - 0.999
     - 0.998
   * - Channel loss at 8 GHz, pads excluded
     - 6.00 dB
     - 6.00 dB
     - 6.00 dB
   * - Main cursor h0 with pads and channel
     - 0.673
     - 0.673
     - 0.674
   * - Main cursor and residual ISI after the post taps
     - 0.545, 0.076
     - 0.545, 0.077
     - 0.546, 0.075
   * - Eye from swing × (h0/3 − Σ|hk|)
     - 78.1 mV
     - 73.4 mV
     - 83.8 mV
   * - Smallest eye over 443 PRBS7 symbols
     - 118.7 mV
     - 112.7 mV
     - 126.2 mV
   * - Largest total noise, 1 mV rms at the receiver and 0.01 UI rms of jitter
     - 2.266 mV rms
     - 2.179 mV rms
     - 2.375 mV rms
   * - Estimated BER at the best phase, worst-case inner eye
     - below 1e-30
     - below 1e-30
     - below 1e-30
   * - Eye width at an estimated BER of 1e-12
     - 0.51 UI
     - 0.51 UI
     - 0.52 UI

Every error rate here is an estimate. It assumes Gaussian noise of 1 mV rms at the receiver and Gaussian jitter of 0.01 UI rms, and leaves out crosstalk, supply noise, the receiver and the transistors' own noise. The worst-case figure puts every symbol on the inner edge of the smallest eye with the largest noise of any symbol, 0.75·Q(eye/2σ).

.. figure:: bathtub_tt.png

   Estimated bit error rate against sampling phase at tt (model, 1 mV rms of noise and 0.01 UI rms of jitter assumed). Drawn by ``make link-budget`` from ``model/tables/tt.txt``, which the blocks stage of the clean-clone CI run of 2026-12-23, 00:16 UTC wrote.

.. figure:: eye_tt.png

   Far-end eye of the transistor lane at tt, PRBS7 on the trained codes (schematic). Drawn by ``make eye-doc`` from the lane bench of the CI run.

.. figure:: channel_loss.png

   Insertion and return loss of the channel model. Drawn by ``make channel-doc`` from ``signoff sim signoff/novrlm.toml channel --corner tt`` on 2026-12-20, with the committed channel model. doc/channel.rst holds the model, the impedance and return loss over frequency and the pulse check.

The lane compares 127 symbols (254 bits) a corner on transistors. That short run proves no low error rate, and ngspice's devices make no noise in transient, so every error rate on this page is an estimate from the model with the noise and jitter that it states.

Training and wake
-----------------

After ``reset_n`` is released the sequencer waits 1 µs for the bias, nulls the comparator offset, trims the pull-up and pull-down impedance and then the MSB and LSB injection in two passes on the replica, and checks each code by stepping it each way. A pad pass then trims the ratio of the main pads' own levels against the reference ladder, with a ladder scale and dac_lsb, so RLM does not rest on the replica's pairing with the main injection (doc/registers.rst, Pad pass). The pad pass runs three rounds of its two searches. Bits 1 and 0 of every 6-bit level and pad search are set by a majority of three decisions at the same code, and the third decision is taken only when the first two disagree. Training therefore takes 209 to 245 decisions and 9.05 to 9.63 µs from reset, depending on the votes, against the 10 µs row (doc/registers.rst, Training time). In the CI run the model trained in 9.16, 9.23 and 9.21 µs with 216, 220 and 219 decisions at tt, ss and ff. Before the votes every corner trained in 8.48 µs with 173 decisions (CI run of 2026-12-22, 00:48 UTC). In the CI run the pad pass ended on ladder scale 38, 42 and 41 and dac_lsb 42, 37 and 46 at tt, ss and ff, with RLM after trim of 1.0000, 0.9983 and 0.9971 on transistors. With two rounds, the blocks runs of 18:54 UTC had trained in 7.90 µs to dac_lsb 40, 35 and 41.

One dac_lsb code moves a pad comparison by only about 0.11 mV at tt (trip deck of the CI run), so noise at the comparator can decide the last bits of a search. The comparator sees the thermal noise of its input network (the replica or the pads, the ladder, the averaging arms, the selects and the swap) as well as its own, and the model adds the two on every decision. In the CI run the input network deck puts 231, 248 and 233 µV rms on the level and pad comparisons at tt, ss and ff, beside the comparator's own estimate of 181, 200 and 187 µV rms. With both, 20 of 20 cold starts calibrate on each corner's table in the blocks bench of the CI run, and 20 of 20 in its logic bench at tt.

Idle keeps every code, so wake returns to data in 7.5 ns with no training. If a loop fails, its codes go back to DEFAULTS and the lane still sends. In the CI run the trained codes were:

.. list-table:: Trained codes (model, CI run)
   :header-rows: 1

   * - Corner
     - zq_up
     - zq_down
     - dac_msb
     - dac_lsb
     - comparator_trim
     - ladder_scale
   * - tt
     - 13
     - 12
     - 41
     - 42
     - 32
     - 38
   * - ss
     - 25
     - 22
     - 36
     - 37
     - 32
     - 42
   * - ff
     - 5
     - 5
     - 44
     - 46
     - 32
     - 41
   * - reset (DEFAULTS, TRIM_DEFAULT)
     - 13
     - 13
     - 40
     - 43
     - 32
     - 32

With eight fixed seeds of a 20 mV threshold offset between paired devices (bench ``replica`` of the CI run, at tt and ss), the trained impedance stays between 47.8 and 51.8 Ω at tt and 46.4 and 51.0 Ω at ss. The worst RLM after the pad pass is 0.990 at tt and 0.994 at ss (seed 7 at both). At ss seed 5 ends training with CAL_TIMEOUT and its injection codes back at DEFAULTS, so its pad pass does not run and its RLM is 0.972. The stretch row of seeds that end on a flag counts it as a miss. The bench offsets the coarse slices' legs but none of the quarter segments' devices. Each seed also trains ten cold starts, and 75 of 80 calibrate at tt and 73 of 80 at ss, one at ss ending on a pad miss. These misses were not traced. Before the input network change, 4 of the 80 cold starts at ss ended off the model's ideal dac_lsb, with model RLM 0.992 to 0.995. doc/mismatch.rst gives each seed of the earlier runs.

.. figure:: training_tt.png

   Codes against time during a cold start at tt (RTL on the model). Drawn by ``make training-doc`` from a cold start of the logic bench (case cold_start, seed 1) on ``model/tables/tt.txt``, which the blocks stage of the clean-clone CI run of 2026-12-23, 00:16 UTC wrote. It ends on the CI run's codes at tt in 9.16 µs. The shaded bands are the loops.

Energy
------

Energy is the IP's own supply energy over the 127 compared PRBS7 symbols of the lane, divided by the bits. The clock and data sources are bench sources on their own supplies, so the logic and the clock distribution ahead of the local buffers are not included. The replica, ladder and comparator are off in mission.

.. list-table:: Energy per bit (schematic, CI run)
   :header-rows: 1

   * - Corner
     - tt
     - ss
     - ff
   * - Energy per bit
     - 0.228 pJ
     - 0.204 pJ
     - 0.265 pJ

The split between blocks comes from ``make energy-split``, which runs the lane at tt with one supply source a block group (``NOVRLM_SUPPLY_SPLIT=1 signoff sim signoff/novrlm.toml lane --corner tt --out build/signoff/energy_split``, 2026-12-22, started 00:48 UTC, on the circuits and codes of the CI run of that time, with the FFE at post-1 12/64 and post-2 1/64). Its total, 0.2310 pJ/b, was that run's figure. It was made before the input network change and not repeated, and the CI run gives 0.228 pJ/b at tt. The second post tap costs 0.0085 pJ/b in its muxes, clock buffers and their matching loads, and the quarter segments' dummy gate loads, their wider selects and the predriver's extra fin together added 0.0062 pJ/b (lanes at tt before and after that change, 2026-12-22, started 00:37 UTC).

.. list-table:: Energy split at tt (schematic, 2026-12-22, before the input network change)
   :header-rows: 1

   * - Block group
     - pJ/b
     - Share
   * - Driver slices and quarter segments: pre-drivers, tap selects and SST legs into the line, code buffers
     - 0.1733
     - 75.0%
   * - Injection DACs and their steering pre-drivers
     - 0.0340
     - 14.7%
   * - Four pulse muxes of main and post-1
     - 0.0113
     - 4.9%
   * - Post-2: two pulse muxes, four clock buffers, three idle muxes and the output loads that match post-1's
     - 0.0085
     - 3.7%
   * - Local clock buffers of main and post-1 (five)
     - 0.0024
     - 1.0%
   * - Serialiser
     - 0.0015
     - 0.7%
   * - Replica, ladder and comparator, off
     - 0.00001
     - 0.0%
   * - Total
     - 0.2310
     - 100%

Area
----

.. list-table:: Area
   :header-rows: 1
   :widths: 50 20 30

   * - Part
     - Area
     - Source
   * - Transmitter devices (fins and resistor estimate)
     - 4166 µm²
     - ``bench/area.py`` on the netlists, blocks bench of the CI run
   * - Lane logic, routed core
     - 1321 µm²
     - bench ``flow`` of the CI run (ORFS asap7, 35% utilisation)

The transmitter figure is an estimate from device sizes, because no block is drawn. The quarter segments raised it from 2840 to 4208 µm² before the input network change, most of it resistor area: a quarter leg's branches have four times the resistance of a unit leg's at the same width, and each pad has 24 quarter legs in place of 6 unit legs. With the present input network and ladder it reads 4166 µm² in the CI run. Their leg wire loads add 2.7 fF to each pad at 0.15 fF a net (5.4 fF at 0.30 fF), about 1.4% of the 200 fF pad. The logic is built from the kit's super-low-threshold standard cells and routed with no violation. Its routed core and the timing at both corners are in doc/flow.rst.

.. figure:: logic_layout.png

   The routed lane logic. Drawn by ``make layout-doc`` with klayout from the GDS of the CI run's flow bench. The symbol outputs and ``clk_ser`` sit on the right edge.

Doubled wire load
-----------------

Every leaf net carries 0.15 fF of wire load. The table below gives every row that the blocks and lane benches judge at 0.15 fF and with every wire load doubled to 0.30 fF (``make wire-load``; its 0.30 fF runs, ``signoff sim signoff/novrlm.toml blocks lane --at cwire=0.3e-15 -j 6``, 2026-12-22, 01:10 to 01:16 UTC, on the transistors of the CI run of 2026-12-22, 00:48 UTC, before the input network change). These runs were not repeated on the present circuit. With the doubled load the lane carries PRBS7 with no error at every corner, the symbols changing 146 ps after ck2 at ss and 16 ps at ff, with 74.0, 95.9 and 105.3 mV of eye at ss, tt and ff, and every binding row of the blocks stage keeps its margin at every corner. The doubled load costs more eye than it did before the second post tap: 23.3 mV at ss against 7.5 mV in the runs of 2026-12-21, 08:32 UTC (87.3 mV then). The model's eye does not see the wire load, so its agreement at 0.30 fF reads 24.8, 51.9 and 18.4% at tt, ss and ff, over the 20% that the row holds at 0.15 fF. At ss with 0.30 fF, the lane gave 81.1 mV on the reset setting (post-1 16/64) and 80.1 mV on the best single tap (14/64) against 74.0 mV on the chosen setting (``NOVRLM_FFE=4,0,0`` and ``3,2,0``, ``signoff sim signoff/novrlm.toml lane --corner ss --at cwire=0.3e-15``, 2026-12-22, started 01:23 UTC). So with doubled wire load the setting that the model chooses is not the transistors' best, and the quarter segments on main cost about 6 mV against the earlier driver. At 0.15 fF the quarter segments already deliver a third of their charge after their own UI (FFE, above), and their internal nodes carry the same wire load as a unit leg's behind four times the resistance, so the doubled load slows them most; the split at 0.30 fF has not been measured. The post-1 and post-2 edges land 6.6 and 7.7 ps ahead of main at ss with 0.30 fF (order deck), and the settling of the first UI after an edge (``deemphasis_off``) moves from -0.91 to -1.58 dB there, against -0.67 to -1.16 dB before. Before the serialiser's latch a was removed, the lane at ss sent 5 wrong bits with the doubled load (doc/failures.rst). The order deck's own rows run at 0.30 fF as well (Specification results, rows ending in ``_window`` and ``_wire``).

.. include:: wire_load.rst
   :start-line: 7
