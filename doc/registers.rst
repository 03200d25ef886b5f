Lane logic
==========

The lane logic (``rtl/``, top ``novrlm_logic``) feeds the transmitter with Gray-coded symbols and trains its codes through the replica and comparator. It takes the 2 GHz ``clk_ser`` and divides it by four into the 500 MHz word clock ``clk_word``, on which the register bus, the data path and the sequencer run. Each word cycle a 64-bit word is chosen from PRBS7, PRBS31, the ``data_word`` input or a fixed pattern, and mapped to 32 symbols. The 4:1 stage loads that word on ``clk_ser`` and sends eight symbols a cycle.

After reset the sequencer trains by itself, so you need no register write to reach calibrated codes from a cold start. It nulls the comparator offset, calibrates the impedance, trims the levels on the replica and then trims their ratio on the main pads, and the lane goes on to send data. You can read the codes, flags, training time and decision counts over the register bus, retrain, and put the lane in idle.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 8 14 54

   * - Port
     - Direction
     - Clock
     - Meaning
   * - ``clk_ser``
     - in
     - 2 GHz
     - symbol clock, from the same source as ck2
   * - ``reset_n``
     - in
     - async
     - asserted low, released on ``clk_ser`` and then on ``clk_word``
   * - ``clk_word``
     - out
     - 500 MHz
     - ``clk_ser`` divided by four, low while ``reset_n`` is low. The port is the root of the word clock tree, which reaches the word registers 145 to 175 ps later at the fast corner and 240 to 290 ps later at the slow corner of the routed logic, so logic that you clock from this port sees that much less hold margin on ``data_word`` and the register bus.
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     - ``clk_word``
     - register bus (APB style)
   * - ``prdata[31:0]``, ``pready``
     - out
     - ``clk_word``
     - read data, and ``pready`` tied high
   * - ``data_word[63:0]``
     - in
     - ``clk_word``
     - mission data, bit 0 sent first
   * - ``msb[7:0]``, ``lsb[7:0]``
     - out
     - ``clk_ser``
     - symbols, symbol 0 in bit 0
   * - ``tap_post[5:0]``
     - out
     - static
     - post-tap slices as a thermometer
   * - ``post1_quarter[7:0]``, ``post2_quarter[7:0]``
     - out
     - static
     - select lines of the eight quarter segments. Segment k takes post-1 (lines 10) for k < POST1_QUARTERS, post-2 (lines 01) for k ≥ 8 − POST2_QUARTERS and main (lines 00) otherwise.
   * - ``zq_up[4:0]``, ``zq_down[4:0]``
     - out
     - static
     - impedance codes
   * - ``dac_msb[5:0]``, ``dac_lsb[5:0]``
     - out
     - static
     - injection codes
   * - ``comparator_trim[5:0]``
     - out
     - static
     - comparator offset trim
   * - ``ladder_scale[5:0]``
     - out
     - static
     - reference ladder scale, 32 until the pad pass and after a pad miss, the pad pass's code after it
   * - ``level_source``
     - out
     - ``clk_word``
     - high in the pad pass, when mode 11 reads the main pads instead of the replica
   * - ``replica_mode[1:0]``, ``replica_state[1:0]``, ``replica_swap``
     - out
     - ``clk_word``
     - replica setting of the decision in progress
   * - ``comparator_clock``
     - out
     - 125 MHz
     - comparator strobe, ``clk_word`` divided by four while ``cal_enable`` is asserted, low otherwise
   * - ``cal_enable``
     - out
     - ``clk_word``
     - powers the replica, reference ladder and comparator during training
   * - ``decision``, ``valid``
     - in
     - async
     - comparator outputs, each through a two-flop synchroniser
   * - ``cal_done``, ``cal_timeout``, ``cal_range``
     - out
     - ``clk_word``
     - training result (see Failures)

Data path
---------

Bit 0 of a word is sent first, and symbol k takes bits 2k (first) and 2k+1 (second). The Gray map gives ``msb = first`` and ``lsb = first ^ second``, so the level index is 2·msb + lsb. PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1. Each register shifts left and takes in the XOR of its two tapped bits (bits 6 and 5, and bits 30 and 27), which is also the bit sent. Both start from the all-ones seed (0x7F for PRBS7), which is the seed of the lane bench's ``prbs7``, so the first PRBS7 word after training is 0x70BE57344F143040.

The generators are held at their seeds outside mission and start on the first mission word, after training and after every wake. ``msb`` and ``lsb`` are held at level 0 in every other state, except in the pad pass, where every symbol carries the replica state of the decision in progress (level 3 for state 11, level 2 for state 10) and ``tap_post``, ``post1_quarter`` and ``post2_quarter`` read 0, so every slice and segment is on main. The first mission word after a pad pass comes one word late, so that one word of level 0 follows the held level out of the 4:1 stage.

The 4:1 stage loads a word when its 2-bit count is 0 and ``clk_word`` rose two ``clk_ser`` cycles earlier, so the word has two ``clk_ser`` cycles of setup and two of hold. The ``msb`` and ``lsb`` ports are driven straight from flops on ``clk_ser``. The serialiser needs them to change between 16 ps and 146 ps after ck2 at its pins, and the logic flow constrains that path at both corners, including the clock insertion delay and 10 ps of uncertainty on ck2 (doc/flow.rst, datasheet Clock budget).

Register bus
------------

A transfer has a setup phase (``psel`` high, ``penable`` low) and an access phase (``penable`` high). Read data is registered in the setup phase and is valid during the access phase. A write takes effect at the end of the access phase. ``pready`` is always high, and addresses are byte addresses of 32-bit registers. Unused bits read as 0 and addresses not in the table read as 0.

.. list-table::
   :header-rows: 1
   :widths: 8 18 30 14 8 22

   * - Address
     - Name
     - Fields
     - Reset
     - Access
     - Notes
   * - 0x00
     - CONTROL
     - [0] TRAIN, [1] IDLE, [5:4] DATA_SELECT
     - 0x0000_0000
     - RW
     - Writing 1 to TRAIN starts training in mission or idle and reads back 0. DATA_SELECT is 0 for PRBS7, 1 for PRBS31, 2 for ``data_word`` and 3 for the fixed pattern.
   * - 0x04
     - STATUS
     - [0] CAL_DONE, [1] CAL_TIMEOUT, [2] CAL_RANGE, [3] CHECK_FAILED, [4] OFFSET_FAILED, [5] IMPEDANCE_FAILED, [6] LEVEL_FAILED, [7] IDLE, [11:8] STATE, [12] PAD_TRIM_MISSED
     - 0x0000_0000
     - RO
     - Flags hold until the next training starts. STATE is numbered as in Sequencer.
   * - 0x08
     - TAP
     - [2:0] POST_SLICES
     - 4
     - RW
     - 0 to 6 slices on the post tap, a write above 6 gives 6
   * - 0x0C
     - CODES
     - [4:0] ZQ_UP, [12:8] ZQ_DOWN, [21:16] DAC_MSB, [29:24] DAC_LSB
     - 0x2B28_0D0D
     - RO
     - codes now driven
   * - 0x10
     - DEFAULTS
     - same fields as CODES
     - 0x2B28_0D0D
     - RW
     - codes loaded when training starts, and kept by a loop that fails
   * - 0x14
     - TRIM
     - [5:0] COMPARATOR_TRIM, [13:8] LADDER_SCALE
     - 0x0000_2020
     - RO
     - trim and ladder scale now driven
   * - 0x18
     - TRIM_DEFAULT
     - [5:0] COMPARATOR_TRIM
     - 32
     - RW
     - trim loaded when training starts, and kept if the offset null fails
   * - 0x1C
     - TRAINING_TIME
     - [15:0] CYCLES
     - 0
     - RO
     - ``clk_word`` cycles from the first cycle of SETTLE to the first cycle of MISSION
   * - 0x20
     - DECISIONS
     - [7:0] OFFSET, [15:8] IMPEDANCE, [23:16] LEVEL, [31:24] PAD
     - 0
     - RO
     - decisions taken in each loop of the last training, checks included
   * - 0x24
     - PATTERN_LOW
     - [31:0] bits 31 to 0 of the fixed pattern
     - 0
     - RW
     -
   * - 0x28
     - PATTERN_HIGH
     - [31:0] bits 63 to 32 of the fixed pattern
     - 0
     - RW
     -
   * - 0x2C
     - FINE_TAP
     - [3:0] POST1_QUARTERS, [11:8] POST2_QUARTERS
     - 0x0000_0000
     - RW
     - quarter segments on post-1 and post-2, each 1/64 of the driver. Both counts are taken from one write. POST1_QUARTERS above 8 gives 8, and POST2_QUARTERS is then limited to 8 − POST1_QUARTERS. The register reads back the clamped counts.

The reset value of DEFAULTS is zq_up 13, zq_down 13, dac_msb 40 and dac_lsb 43, which are the typical corner's codes.

Sequencer
---------

The sequencer runs on ``clk_word``. Training loads every code from DEFAULTS and TRIM_DEFAULT, clears the flags and counts, and asserts ``cal_enable``.

.. list-table::
   :header-rows: 1
   :widths: 6 18 56 20

   * - STATE
     - Name
     - What it does
     - Time-out
   * - 0
     - RESET
     - one cycle after reset, then training starts
     -
   * - 1
     - SETTLE
     - waits 500 cycles (1 µs) for the replica and reference bias
     -
   * - 2
     - OFFSET
     - replica_mode 00 (equal inputs), 6-bit search of ``comparator_trim``
     - 2,048 cycles
   * - 3
     - IMPEDANCE
     - replica_mode 01, 5-bit search of ``zq_up`` without and with swap, codes averaged, then replica_mode 10, the same for ``zq_down``
     - 2,048 cycles for states 3 and 4 together
   * - 4
     - IMPEDANCE_CHECK
     - check of ``zq_up`` (mode 01) and ``zq_down`` (mode 10), 2 codes each way
     -
   * - 5
     - LEVEL
     - two passes of: replica_mode 11 and state 11, 6-bit search of ``dac_msb`` against the outer target without and with swap, averaged, then state 10, the same for ``dac_lsb`` against the inner target. The first pass's ``dac_msb`` searches are followed by the trim's half-step test.
     - 2,048 cycles for states 5 and 6 together
   * - 6
     - LEVEL_CHECK
     - check of ``dac_msb`` (state 11) and ``dac_lsb`` (state 10), 16 codes each way
     -
   * - 10
     - PAD
     - ``level_source`` high, replica_mode 11. Three rounds of: state 11, 6-bit search of ``ladder_scale`` against the pads' outer level, then state 10, 6-bit search of ``dac_lsb`` against the inner taps at that scale. The first round searches each code once without swap, and the second and third search each code without and with swap and take the average. ``dac_msb`` is not touched.
     - 2,048 cycles for states 10 and 11 together, counted from the start of PAD
   * - 11
     - PAD_CHECK
     - check of ``ladder_scale`` (state 11, 4 codes each way) and ``dac_lsb`` (state 10, 16 codes each way)
     -
   * - 7
     - MISSION
     - sends data, ``cal_enable`` low
     -
   * - 8
     - IDLE
     - entered from MISSION while CONTROL.IDLE is set. Data is held at level 0 and every code is kept.
     -
   * - 9
     - WAKE
     - one cycle after CONTROL.IDLE is cleared, then MISSION with no training
     -

Each decision waits 16 cycles after any change of code or mode for the replica to settle, then takes the first comparator evaluation that starts after that. The synchronised ``valid`` must rise within 64 cycles of the end of settling, and the decision is captured two cycles after it rises. A repeated decision at an unchanged code does not wait to settle.

A search sets one bit a decision from the top bit down. With ``replica_swap`` set the decision is inverted before it is used. The decision polarities are:

.. list-table::
   :header-rows: 1

   * - Search
     - Decision 1 means
   * - ``comparator_trim`` (mode 00)
     - lower the code
   * - ``zq_up`` (mode 01)
     - lower the code
   * - ``zq_down`` (mode 10)
     - raise the code
   * - ``dac_msb`` (mode 11, state 11)
     - lower the code
   * - ``dac_lsb`` (mode 11, state 10, replica or pads)
     - raise the code
   * - ``ladder_scale`` (mode 11, state 11, pads)
     - raise the code

The average of the two searches of a code is rounded half up. The comparator trim is searched once, because swapping equal inputs changes nothing.

Near its trip point a search sees a comparator input of a few tenths of a millivolt a code, which the input network's noise at the comparator's averaging nodes can turn. Bits 1 and 0 of every 6-bit search of the level loop and the pad pass (``dac_msb``, ``dac_lsb`` and ``ladder_scale``) are therefore set by a majority of three decisions at the same code, each inverted for the swap as above. A third decision is taken only when the first two disagree, because it cannot outvote two that agree. The higher bits, the offset null and the 5-bit impedance searches take one decision a bit.

A search of the first level pass that ends on a rail keeps its rail code and sets no flag, because that pass starts from the other DAC's default code. Only the impedance searches and the second level pass can set CAL_RANGE. The pad pass treats its first two rounds the same way.

Pad pass
~~~~~~~~

The replica's passes set ``dac_msb``, and with it the swing, through the replica's pairing with the main injection cells, which mismatch can split (doc/mismatch.rst). The pad pass then trims the ratio of the main pads' own levels, so RLM no longer rests on that pairing. Each pad reaches the comparator's averaging nodes through its own 200 kohm arm, and ``level_source`` moves the comparator's selects from the replica's arms to the pads' arms. The replica keeps following the state, so its arms load the ladder as they do in its own passes.

In state 11 the sequencer searches ``ladder_scale``, which moves every ladder tap in proportion about the middle, about 0.25% a code (0.91 to 1.07 of the middle code's span), until the outer taps match the pads' outer level. In state 10 it then searches ``dac_lsb`` over its whole range against the inner taps at that scale. The channel's resistance and the impedance residual move both sides of each comparison alike, so the pass trims the ratio of the inner to the outer level and leaves the swing to the replica. The two searches pull on each other. The pads' outer level moves about 0.2 mV with each ``dac_lsb`` code, which moves the outer trip by about 0.25 scale codes, and one scale code moves the inner taps by about 1.2 ``dac_lsb`` codes. Each round therefore leaves about 0.3 of the error of the round before, and the pass runs three rounds. Where the pads need a ``dac_lsb`` 25 codes or more from the replica's, two rounds left the scale about 3 codes from its trip, only one code inside the scale check's step, and comparator noise then failed that check in some cold starts (doc/mismatch.rst). After three rounds the scale sits within about one code of its trip. The first round only brings both codes near, so it searches each code once without swap, and the averaged searches of the two later rounds remove the residual offset that it leaves. Only the third round can end in a miss. The searches run on the trim that the level loop's half-step test left.

Range and checks are judged on the replica's second pass. A level loop that fails puts the defaults back and sets CAL_RANGE or CAL_TIMEOUT as before, and the pad pass does not run. A pad pass that fails (a search of its third round on a rail, a failed check or its own time-out) is a miss: ``dac_lsb`` goes back to the replica's code, ``ladder_scale`` to 32, PAD_TRIM_MISSED is set and training ends with CAL_DONE, because the replica's codes passed their own range and checks. A far end left open sends the scale search to 63 in this way.

Trim half-step test
~~~~~~~~~~~~~~~~~~~

The offset null ends on the highest trim code whose decision is 0, so it can leave up to one trim step of offset (1.56 mV at tt), and a noisy decision near the trip point can leave more. One trim step of offset moves each of the two ``dac_lsb`` searches, without and with swap, about 14 codes away from their average (0.11 mV of comparator input a code at tt), which is enough to run one of them onto a rail when a level target sits a little off its nominal value.

The level loop therefore tests the trim's last step once, after the two ``dac_msb`` searches of the first pass. It sets ``dac_msb`` back to the code that the search without swap found, where the comparator input cancels the residual offset o. With ``replica_swap`` still set it raises ``comparator_trim`` by one, so the comparator sees 2o plus one trim step, and takes three decisions (16 cycles of settling, then repeated votes). If at least two of them are 1, the offset was under half a step and the trim goes back to its code. Otherwise the trim keeps the higher code. ``dac_msb`` then returns to the average of the two searches, which both ran on one trim, and the loop goes on with ``dac_lsb``.

The test resolves half a step to within the comparator input of one ``dac_msb`` code (about 0.18 mV at tt), so the null leaves at most half a trim step plus that. It is skipped when the search without swap ended on a rail or the trim is already 63. A level loop that fails keeps the tested trim.

Final checks
~~~~~~~~~~~~

One DAC code moves a level by only 0.2 to 0.4 mV, which is below the comparator's noise, so a one-code step cannot show that a search found its trip point. Each check therefore sets the code 16 codes below and 16 codes above the trip point (2 codes for the impedance codes, where one code moves the comparator input by several millivolts), clamped to the code range. It takes a majority of three decisions at each point, and passes only if the low point asks for a higher code and the high point for a lower one. The code then goes back to the averaged value.

The check is centred on the code found by the search without swap and is decided without swap. The comparator's residual offset after the trim null then shifts the trip point and the check together. A check centred on the averaged code would lose that offset from its step, and one trim code (up to 2 mV, or 10 DAC codes) could fail a good part.

Failures
~~~~~~~~

A loop that fails puts its own codes back to their defaults and training goes on with the next loop, so the lane can still be used.

.. list-table::
   :header-rows: 1

   * - Failure
     - Flags set
   * - ``valid`` does not rise within 64 cycles of a decision's settling
     - CAL_TIMEOUT and the loop's FAILED bit
   * - a loop runs for 2,048 cycles
     - CAL_TIMEOUT and the loop's FAILED bit
   * - a search ends at code 0 or at the largest code, or the average of two searches does (in the level loop, on the second pass only)
     - CAL_RANGE and the loop's FAILED bit
   * - a final check does not see the decision change
     - CAL_TIMEOUT, CHECK_FAILED and the loop's FAILED bit
   * - any of the above in the pad pass
     - PAD_TRIM_MISSED only, with the replica's ``dac_lsb`` back in place

``cal_done`` is asserted on entry to MISSION when every loop passed (a pad miss included), and stays asserted through idle and wake. A comparator whose ``valid`` never rises ends every loop with CAL_TIMEOUT. A comparator whose ``valid`` toggles but whose decision never changes ends every search on a rail, so it sets CAL_RANGE.

Training time
-------------

With a working comparator a decision that follows a code change takes 24 cycles (the first of the offset null 23), and each repeated vote of a search, a check or the half-step test takes 8 cycles. Each of the 36 voted bits (18 searches of two bits) takes one or two repeated votes, so the level loop and the pad pass take a range of decisions and cycles, the first figure where every pair agrees and the second where every pair splits. The counts below follow from the state machine and match the state times and the DECISIONS register read in simulation. TRAINING_TIME reads one cycle more than the sum of the steps (4,523 in a training where every pair agreed).

.. list-table::
   :header-rows: 1

   * - Step
     - Decisions
     - Cycles
     - Time
   * - Bias settle
     -
     - 500
     - 1.00 µs
   * - Offset null, one 6-bit search
     - 6
     - 143
     - 0.29 µs
   * - Impedance, four 5-bit searches, two checks of six votes
     - 32
     - 640
     - 1.28 µs
   * - Levels, eight 6-bit searches with votes at two bits, a half-step test of three votes, two checks of six votes
     - 79 to 95
     - 1,480 to 1,608
     - 2.96 to 3.22 µs
   * - Pad pass, ten 6-bit searches with votes at two bits, two checks of six votes
     - 92 to 112
     - 1,759 to 1,919
     - 3.52 to 3.84 µs
   * - Training (TRAINING_TIME)
     - 209 to 245
     - 4,522 to 4,810
     - 9.04 to 9.62 µs

The specification's cold training row allows 10 µs. From the release of ``reset_n`` the sequencer reaches MISSION after 4,526 to 4,814 word cycles (9.05 to 9.63 µs). Because a loop never runs longer than 2,048 cycles, training ends within 500 + 4 × 2,048 = 8,692 cycles (17.4 µs) whatever the comparator does.

Idle and wake
-------------

Set CONTROL.IDLE in mission to enter IDLE. Clear it to wake. WAKE lasts one cycle and restarts the generators from their seeds, so the first symbols of the first mission word reach ``msb`` and ``lsb`` 7.8 ns after the ``clk_word`` edge that ends the write. The specification's stretch row for wake allows 100 ns. No code changes over idle and wake.
