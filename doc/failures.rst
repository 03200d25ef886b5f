Design failures
===============

Each failure met while the lane was built and brought to every corner on the logic's codes, with its cause and its fix.

Output stage
------------

Subcircuit multiplier ignored by the transistors
   An instance ``m=2`` on a subcircuit doubled its resistors but left the BSIM-CMG transistors unchanged, because ngspice applies an instance multiplier only to its own device kinds. A unit leg at ``m=2`` measured 1356 ohm instead of 1195 ohm, the SST-only RLM fell to 0.839, and the first MSB injection cell gave an MSB to LSB ratio of 1.000. Cells that are instantiated as parallel copies (sst_leg, predriver, tap_select, injection_dac) now take a ``mult`` parameter that sets every device's ``m``, and the Makefile adds its default to the ``.subckt`` line.

Resistor values lost in the schematic
   A value written ``{2.6k*rscale}`` in an xschem attribute netlisted as the symbol's default of 1k. The braces must be escaped as ``\{2.6k*rscale\}``.

Pull-up impedance low at ss
   At the top level and ss, the pull-up read 44.7 ohm at zq_up 27, because the injection source runs short of headroom there and its output resistance falls. zq_up 24 gives 46.9 ohm. This is the case of finding 2 of the design review, and it is why the impedance is always measured with the injection on.

Impedance misread in a transient
   With the injection on, a current step read 26 to 49 ohm in a transient, because the DAC tail had not settled 130 ps after the level change. The driver deck takes the impedance from DC operating points instead.

Driver deck stopped converging
   With the repaired injection cell, the driver deck's DC sweep failed going from level 0 to level 1 at tt and ff, and so did a fresh operating point with a test current, a transient through the four levels and zero-volt sense sources at the pins. Each level now gets an operating point of its own from source stepping, and the impedance is the small-signal value at 1 MHz for a unit current into either pad, less what flows into the 100 ohm between the pads.

Driver deck operating point lost on a mismatch seed
   With the threshold offsets of one mismatch seed, source stepping hit a singular matrix at the floating inner node of an off leg (``xleg_lsb.up``), and the transient fallback failed too. 1 Tohm from every node to ground (``rshunt=1e12``) fixes it and moves no figure by more than 1e-5 of its value.

Driver deck operating point lost again after the tap select grew
   With the balanced tap select (a 5-fin tap inverter, wider data and enable devices), source stepping failed at level 3 of the impedance deck for mismatch seed 4 at tt with the 1 Tohm shunt, and the replica bench stopped (CI run of 2026-12-21, 08:36 UTC). 10 Gohm converged on that seed but failed the trained codes at tt and ff (CI run of 09:20 UTC), and 100 Gohm failed the reset codes at ff: which shunt converges differs from one setting to the next, while every shunt gives the same figures to six digits. ``bench/blocks.py`` now runs the deck again with the next shunt of the list (1 Tohm, 10 Gohm, 100 Gohm) when source stepping fails, keeps the failed log beside the run, and fails when all three fail. On seed 4 the second run gives 48.9639 to 50.5667 ohm and RLM 0.948121, the figures of the earlier tap select at 1 Tohm. Runs in /tmp/rs (25 decks from those two CI runs and a replica bench run, each at 1 Tohm, 10 Gohm and 100 Gohm).

Main-only slices switching early
   Slices 6 to 15 were first made main-only with no tap select, their predrivers driven from the complement of main data. Their legs then switched one gate ahead of slices 0 to 5, so the post tap landed off its UI: in the lane the eye width fell from 0.519 to 0.457 UI at tt and from 0.498 to 0.402 UI at ss, with 13 mV less height at ss. Each side's main-only group, one instance with mult=10, now keeps a tap select held on main data, and the lane reads 0.532 UI at tt and 0.514 UI at ss.

Quarter gates off the coarse gates
   The first quarter segments used the coarse slices' predriver on a quarter of its gate load, with the segment select's branches made smaller to slow them back. In the order deck at ss with 0.30 fF the narrowest isolated pulse at a quarter LSB gate was 53.7 ps, the widest 68.9 ps, and the quarter gates lay up to 3.0 ps from the coarse gates of the same tap (runs of 2026-12-21 from 23:46 UTC), because the small branches gave unequal rise and fall and their enable lines bounced under the data edges. Each quarter leg now carries a dummy gate load of 20 p and 15 n fins on its own rails, the select takes the coarse select's sizes with wider enables, and the quarter gates on main and post-1 lie within 0.9 ps of the coarse ones at every corner (runs of 2026-12-22 from 00:31 UTC).

Coarse gates narrowed by the segment selects
   Eight segment selects on each mux output in place of the two main-only slices slowed the mux edges, and the isolated 0 at the coarse main gates fell from 56.85 to 56.03 ps at ss with 0.30 fF, under the 56.5 ps row. The predriver's output NMOS went from 6 to 7 fins, which moves about 1.2 ps from isolated 1s to isolated 0s at every leg gate, and the narrowest leg pulse is now 57.0 ps there.

Driver deck operating point lost on the quarter segments
   With the quarter segments in the driver, source stepping failed on every one of the three shunts at tt (2026-12-21, 22:49 UTC). A 1 Gohm shunt solves every level at tt, ss and ff and at the trained codes and moves the impedance by 0.1 mohm, so the list is now 1 Gohm, 10 Gohm and 1 Tohm.

Injection
---------

Source resistance too low at ss
   The first cut (lvt sources at 0.5 uA a fin, 160-fin lvt switches) gave only 1.39 kohm at the pad at ss, with 26 mV lost in the switch. rvt sources deeper in weak inversion and slvt switches give 2.3 kohm.

Slow code settling
   A single NMOS pass to each bit gate took 64 ns to settle at ss after a code change, longer than a calibration decision. A PMOS pass with an inverter settles in 6.8 ns.

Injection bias kicked by the pad
   Each DAC bit's source and cascode shared a gate node that reached iref only through a 4-fin pass, so the cascode's gate-drain capacitance moved it whenever the tail followed the pad. I_LSB rose about 250% one UI after a step of txp from level 3 to level 1 and relaxed over nanoseconds, which the old deck missed because both outputs sat on one ideal pad. Every bit now sits on the iref node with a decoupling capacitor of 10 pF a unit cell and is switched at its drain by its own PMOS.

Injection stack too slow after a step
   With the shared bias but the 128-fin stack, the current was still 5 to 12% off one UI after a level step, because the stack's inner node recovers slowly at 0.06 uA a fin. A 32-fin stack brings the error under 2.2% at every corner, at the cost of output resistance at the ss top level (2257 ohm to 1657 ohm).

Code settling misread
   The decoupling capacitor's current, seen at the supply sense source under trapezoidal integration, made a code step read 41.6 ns. Measured on the output currents with Gear integration the code step settles in 0.3 to 4 ns.

Leakage of unused bits
   Unused bits leaked 1.6 uA at ss with lvt sources. rvt sources bring this to 0.5 uA.

Injection settling read at the supply
   The settling row took each DAC's current at its supply, which does not see the charge that the nodes following the pad exchange with it (design review M5). Read at the DAC outputs with the SST legs on the pads, I_LSB was still up to 13.9 %, 10.1 % and 19.3 % off its DC value in the window at tt, ss and ff, where the supply had read 2.0 %, 1.9 % and 2.3 %. Most of it came from the code switches. A pad step carries the tail and the channel of every switch that is on, which kicks the switch gate (bit 5 by 0.17 V at tt), and the 1-fin inverter pulled the gate back with a time constant of about 180 ps, drawing that current out of the bit through the channel (26 uA of bit 5's 238 uA 1 UI after the step). The row now reads the output sense sources, and the gates of bits 3 to 5 take their inverters through 1.25 Mohm, 625 kohm and 312.5 kohm, so they follow the tail (bit 5 by 99 % above 300 MHz) with a time constant of about 10 ns (9.6 ns for an on switch of bit 3 at tt) and draw almost nothing in the window. Bits 1 and 2 have inverters of 2 and 4 fins, which bring their gates back within the edge. The row then reads 3.66 %, 3.45 % and 3.98 %, the output resistance and the currents move by less than 0.3 %, the code step settles in 3.0 to 8.6 ns instead of 0.6 to 5.1 ns, and the area estimate grows by 164 um2. Stiff inverters on every bit left 9 to 12 %, because the pad then charges the whole channel. Switches moved to the source side or between source and stack settled to 4 to 5.5 %, but left the nodes of off bits floating: operating points failed at several codes, and at ss those nodes charged from the tail for hundreds of picoseconds. Smaller steering switches or stacks lowered the output resistance at the ss top level below 1657 ohm. Runs: the bench ``injection_dac`` at tt, ss and ff with the earlier cell (2026-12-21, 14:34 UTC with the supply sense, 16:33 to 16:35 UTC with the output sense) and with this cell (16:47 UTC, and again at 18:58, 19:01 and 19:02 UTC), and probes of the earlier deck at tt in /tmp/m5/work for the gate kick.

Operating points lost to the gate resistors
   The resistors first went into CI on commit 609bf94 (run of 2026-12-21, 16:58 UTC). There the order deck's operating point failed at ff, at both of its points, and the replica deck of mismatch seed 3 aborted at tt on the main driver's level 3, so the change was reverted (commit ec11b85). Both decks reach the driver's operating point only by source stepping: gmin stepping already failed on the order deck at ff with the earlier cell, and the replica deck skips it. Whether source stepping gets through depends on rounding along its path, and a supply moved by 0.1 mV can turn it either way. On the order deck at ff it failed at 4 of 13 supplies from 0.7335 to 0.7365 V. On the replica deck's driver levels at tt it failed at 9 of 246 settings (seeds 1 to 6, supplies from 0.698 to 0.702 V), against none with the earlier cell. The solver's singular-pivot warnings named the new gate nodes most often, above all ``gate4`` of the LSB DAC, an off bit at code 43 whose stack node is held only by leakage, and the switch on ``gate3`` of the MSB DAC.

   Both decks now set a ``.nodeset`` on every code inverter output and switch gate of both DACs, at the level its code gives it. A nodeset only seeds the first iterations of a solve and is released before the solution, and these nodes are static, so it changes the solver's path and not the circuit. With it the order deck converged at all 13 supplies at ff and the replica levels failed at 1 of the 246 settings, but the order deck then failed at ss under the serialiser fault, which converged without it. Which aid converges differs from point to point, as with the shunts of the impedance deck: the nodesets with 1 Tohm from every node failed the order deck at ss, 200 iterations a gmin or source step alone failed it at ff, and the nodesets with 200 iterations converged at all nine points that CI runs (tt, ss and ff, each nominal, with the window, and under the fault) and at the 36 supplies 0.2 and 0.5 mV either side of them. The order deck is a deck bench and cannot run again, so it carries the nodesets and ``itl2=200``, and a later change to the driver or the serialiser needs these nine operating points checked again. The replica deck takes a shunt for the driver levels as the impedance deck does, none at first, and ``bench/blocks.py`` runs it again with 1 Tohm and then 10 Gohm when source stepping fails. Every replica setting that failed with the nodesets converged with the next shunt, and 1 Tohm and 10 Gohm move a level by at most one count in its sixth digit. A 1 Tohm shunt without the nodesets did not help (10 of 246). Runs: operating points of the CI decks by hand in /tmp/m5conv (2026-12-21, 18:28 to 19:38 UTC), and the benches listed under design review M5.

   With the pad arms, the balance selects and the per-pad driver copies of the mismatch bench, the replica deck of seed 7 at tt failed again, at main level 2 with no shunt and at the replica's level 2 with 1 Tohm and 10 Gohm, and 100 Gohm, 1 Gohm and 10 Tohm failed as well (runs on the seed's deck, 2026-12-21 from 20:57 UTC). The run that follows a failed source stepping now keeps ngspice's whole sequence of Newton iteration, gmin stepping and source stepping at every operating point of the deck, with the shunt, and only the first run goes straight to source stepping. On seed 7 that run converged with 1 Tohm and with 10 Gohm and gave the same levels to the printed digit as a run without shunts that kept the whole sequence.

Serialiser and mux
------------------

Mux too slow at ss
   The first sizing never reached full swing at ss and gave a 47.9 ps pulse, because the NAND4 node drove the output pass gate and inverter through 4-fin pull-ups. The chain is now sized for a fan-out of about four.

Pulse width moving with the corner
   The PMOS stages on the window-opening path slowed more at ss than those on the closing path. Balancing the PMOS delay of the two paths cut the tt to ss spread of the pulse width from about 15 ps to 2.6 ps.

Clock duty cycle
   The buffered clocks were high for 127 ps instead of 125 ps, which widened every mux window. The output NMOS of the clock buffer was enlarged.

Stream 1 select
   Stream 1 is retimed on ck4_0, whose rising edges coincide with both ck2 edges, so ck2 cannot select its symbol. It selects on ck2 resampled by ck4_2, made by one more serialiser slice.

Stream 2 wrong at ss with doubled wire load
   With every wire load doubled to 0.30 fF, the lane at ss sent 5 wrong bits in 127 symbols, all at word position 2 (stream 2): level 3 read as -55 mV and level 1 as level 0, so the outer eyes closed (-59.7 and -134.1 mV) while the middle one stayed open. tt and ff carried the data with 92.0 and 98.6 mV of eye. Latch a of stream 2 (symbol 2) was enabled and selected by the same inverted ck2, so it opened at the edge that selected it, and the symbol crossed latch, inverter and select into the flop's master only 11.3 ps before ck4_1 (12 wrong symbols in 384 on the order deck of the time). Latch a was only ever selected while transparent, so it added delay and no function. It is removed: input a is now an inverter into the select, and latch b alone holds symbols 4 to 7. ``make wire-load`` gives the lane at ss with the doubled load (doc/wire_load.rst).

Serialiser window without margin
   Latch b of streams 2 and 3 closed on ck2 itself, the edge after which the next word arrives, so the window's early end (16 ps after ck2) was a race: at ss the held node swung to 42% of VDD, and 54% at 0.30 fF. The first mend closed latch b on ck2 resampled by ck4_3, a UI earlier. On the order deck at ss with 0.30 fF and ck2 6 ps early, that flop's output, loaded by six latches, switched 66 ps after ck4_3, so latch b still closed as an early word arrived, and a held node swung to 37% of VDD. Latch b of streams 1 to 3 now opens while ck2 resampled by ck4_2 is high (2 to 6 UI), so it closes two UI before the next word, and it opens a clock-to-output after the ck4_2 edge that retimes stream 3's symbol 7. The late end had its own case: with the symbols 152 ps after ck4_0, stream 0's master reached only 74% of VDD by ck4_3 and dipped to 62% as the clock rose (a held node 40% from its rail). The select's four devices went from 2 to 4 fins and the inverters that drive them from 2 to 3, after which the worst held node at ss with 0.30 fF is 21% of VDD and the least setup margin 26 ps (runs in /tmp/ser_work of 2026-12-21, at ss only; the CI run gives every corner). The window is now 16 ps to 146 ps after ck2, and the logic is timed to it with 10 ps of uncertainty on ck2 (datasheet, Clock budget).

Mux pulses distorted on their real load
   Loaded with the driver's tap selects, predrivers and legs instead of 40 fF, an isolated 0 on a mux output was 50 ps at ss and an isolated 1 up to 72 ps (47 and 75 ps with 0.30 fF), against the 62.5 ps UI, and the order deck had looked only at the first isolated 1. Three causes: which place in the NAND4 stack a window drives sets how many of its stack nodes the window's edge must charge or discharge, so the four windows opened and closed up to 4.5 ps apart and closed 5 to 11 ps slower than they opened; each NAND3 pulled its node up with 4 fins against about 30 fins of gate, slowly enough to carry into the next UI; and outb ran about 2 ps ahead of out. The window pull-ups and the NAND4 pull-ups are now sized by the stack nodes that each one charges, the NAND3 pull-down by its window's closing edge, and the outb path by the out path (sizes in the schematic). On the order deck every isolated pulse is then 57.3 to 65.9 ps at tt, ss and ff and with 0.30 fF at ss and ff, and out against outb within 2.2 ps (bench runs of 2026-12-21 in /tmp/mux_runs; the CI run gives the rows).

Tap select and predriver widened the pulses
   Between a mux output and the leg gates it drives, the tap select and predriver added their own distortion: at ss an isolated pulse came out 10 ps narrower or 8 ps wider at a leg gate than at the mux (21 and 15 ps with 0.30 fF). The tap select's PMOS stack made its output rise 2.7 to 4.4 ps slower than it fell, and its 1-fin tap inverter let the tap node bounce 50 to 115 mV through the enable gates, which slowed one edge on the post slices and the other on the main slices. The data PMOS is now 1.5 times the NMOS, the enable devices next to the output are wider than the data devices (they are static, so they load no mux), and the tap inverter has 5 fins; the predriver is unchanged. The chain then adds at most 1.4 ps at ss and 3.5 ps at ss with 0.30 fF, and the tap select's input capacitance grew by 15 to 19% (bench runs of 2026-12-21 in /tmp/tap_runs; the CI run gives the rows).

Post-2 edges early on their own buffers
   With four clock buffers of its own, the post-2 path landed 15 ps ahead of main plus two UI, because its buffers drove two muxes where the main ones drive four and its outputs fed only the quarter segments. Three idle muxes on the post-2 buffers and the post inputs of six coarse selects on each post-2 output (a ``tap_select`` with ``mult=6``) bring it to 7.7 ps early at ss with 0.30 fF, against 6.7 ps for post-1.

Channel and benches
-------------------

Differential measure in an AC analysis
   ``.meas ac`` of ``vdb(outp,outn)`` fails with "no such vector". The channel bench forms the difference with ``let`` and measures it in the control block.

Pulse compared on too coarse a grid
   On a 1 ps grid neither the 62.5 ps symbol nor the pulse corners land on a sample. The channel bench uses 0.5 ps.

Record too short for the tail
   A 5 ns record misses a slow skin-effect tail worth 0.012 of the pulse, about 8 mV of eye, which moved the best post-tap setting. The missing part is known from the DC gain of S21 and is added to the residual ISI.

Channel impedance away from 8 GHz
   The channel model put its whole loss in 24 RLGC sections that held only 60 ps of the 812.5 ps flight, with a lossless line behind them. Below their corners the skin-effect and dielectric branches added reactance that was large against so short a line, and the section L and C were corrected only at 8 GHz, so one line read 57.5 ohm near 1 GHz and its return loss stayed under 30 dB up to 4 GHz (22.7 dB at worst). The loss is now spread over 80 lumped blocks, one every 10 ps, each followed by a T line that gives up the block's reactance at 8 GHz. From 0.5 to 20 GHz the line reads within 1.3 ohm of 50 ohm with at least 35 dB of return loss. The rise to 54.7 ohm at 100 MHz is that of a uniform line with the same loss, and it is kept.

Supply meters breaking the lane
   A 0 V source in series with each block's supply, added to split the lane's energy between blocks, made gmin stepping fail at the operating point and the transient stop at 218 ps with "Timestep too small" at tt. Each block group now takes its own supply source at vdd, which gives the same far-end waveform within 0.07 mV and the same total energy, and the split is a separate run (``make energy-split``) so that the sign-off lane keeps one supply.

Lane run time
   The first transistor lane ran past 30 minutes at tt. Sparse spent most of the operating point reordering the matrix, and each time point loaded about 3200 BSIM-CMG devices. KLU cut the operating point from about 185 s to 33 s and the transient by a quarter, and the mult parameter cut the devices by a quarter.

Calibration logic
-----------------

Final check failing good parts
   With the level check centred on the averaged code, one cold start in 20 failed at 0.5 mV rms of comparator noise and 0.2 mV a DAC code. The offset null had ended one trim code low, and the residual offset of about 2.5 mV (12 DAC codes) used up most of the 16-code step of the unswapped check decisions. The check now steps around the code that the unswapped search found, so the residual offset moves the trip point and the check together, and the code returns to the average afterwards.

Check step taken from a stale register
   The low point of the first check went to code 0, because it was computed from a register that was loaded in the same cycle. It is now computed from the code that the check is centred on.

Word-clock logic unknown after reset in Icarus
   With reset_n low from time zero and no falling edge, the word-domain reset synchroniser never produced a known value, because clk_word does not run during reset. The word reset is now made on clk_ser, held through two clk_word rising edges and released on a clk_word falling edge, and every output is known eight word clocks after release.

Pad pass in one round
   The pad pass first searched the ladder scale against the pads' outer level and then dac_lsb against the inner taps, once. The pads' outer level rises about 0.2 mV with each dac_lsb code, so when the replica's dac_lsb sat far from the pads' (the near-rail case, the replica at 45 to 59), the scale matched an outer level that the new dac_lsb then moved, and the scale's check 4 codes each way failed, which sent training to PAD_TRIM_MISSED (model, on the plan's table). The pass now runs both searches twice, and the second round leaves dac_lsb within 2 to 4 codes of the point where both conditions hold. Cold training takes 7.90 us instead of the 6.5 us planned.

Pad pass in two rounds
   With two rounds, cold starts in the replica mismatch bench ended on a pad miss where the pads need a dac_lsb 25 codes or more from the replica's (3 of 80 at tt and 6 of 80 at ss, runs of 2026-12-21, 19:57 and 20:05 UTC). The second round's dac_lsb search moved dac_lsb another 11 to 13 codes after the scale's last search, which moved the scale's trip by about 3 codes, so the scale check's high point sat one code above the trip and comparator noise turned its majority. Each round leaves about 0.3 of the error of the round before, so the pass now runs three rounds, the first without swap. The same bench then calibrated every cold start at both corners with no pad miss (runs of 20:21 and 20:31 UTC), and cold training takes 8.48 us.

Pad levels as a straight line
   The model first carried the pads' levels as a straight line through the reset codes and points 8 codes above them. Under 20 mV between paired devices each DAC bit weighs what its own source gives, and a bit can weigh less than the bits below it, so the line missed the levels 9 to 16 codes below the reset codes. The model then sent the pad pass of seed 3 at tt to dac_lsb 34, where the transistors' inner level sat 4.1 mV below the inner taps (RLM 0.962), while dac_lsb 22 gave 0.9997 on the driver deck. The pad network deck now flips each bit from the reset codes, the table carries each bit's weight, and the model sums them. The worst seed then read 0.997 at tt and 0.993 at ss in the CI run of 2026-12-21, 21:06 UTC. The testbench's ideal dac_lsb is now the crossing nearest the trained code, because a level that steps back crosses the taps more than once.

Held level in front of the data
   In the pad pass every symbol holds the level being read. The first mission word followed the last held word straight into the 4:1 stage, so the logic bench's PRBS case found level 2 where it expected level 0 before the sequence's start. The first mission word after a pad pass now comes one word late, and the PRBS case waits for level 0 after training.

Pad arms read away from their levels
   Twice the comparator's input through the pad arms differs from the pads' level less the taps by 0.3 to 0.5 mV at levels 3 and 2, and by up to 2 mV at level 0, at tt and ss. The off selects and the enable pull-downs on each comparator input leak into the 100 kohm of the arms' node, and the plus input carries more of them (the rext and pull-down selects, both at vss in mode 11). At levels 3 and 2 the two inputs sit together and the error stays under the 0.5 mV of the row. At levels 1 and 0 they sit 0.2 to 0.4 V apart. Those levels are never read, so that is not mended.

Comparator
----------

Trim transistors beside the input pair
   A first offset trim made of switched devices beside the input pair was not monotonic and even inverted when driven through the 20 kohm averaging network (code 0 decided 1, and codes 31 and 32 were 80 mV apart the wrong way). The tail charges to about 0.46 V in reset through the conducting input devices, and its fall couples onto their gates, so a code that changes how many devices conduct on one side changes that side's kickback by up to 0.19 V. The trim is now binary-weighted capacitors switched between the two integrating nodes, so both inputs carry the same gates at every code.

Wire load making equal trim units unequal
   The 0.15 fF wire load on each capacitor group's node is a whole unit for bit 0 and 1/32 of a unit for bit 5, which gave 5 mV of offset at code 32 in one version. Each group's capacitor is now its units times 0.5 fF less {cwire}, so every unit is equal once the wire load is added.

Valid ahead of decision
   valid taken as the OR of the latch's set and reset came 7 ps before decision, so the synchroniser could see valid with the old decision. valid now waits for the decision pin to agree with the latch (47 ps after decision at tt, 72 ps at ss).

Trip points read too early at ss
   A fixed 200 ps readout of the latch was still inside integration at ss and moved the trip points by up to 0.4 mV. The deck now takes its readout time from a first decision at code 32 and agrees with a decision-by-decision bisection within 0.03 mV.

Transient time step
   With a largest step of 3.5 ps or more, a Newton iterate at a clock edge or at the latch's decision turns to NaN in the BSIM-CMG devices, and the transient then aborts however far the step is cut. At ff, 17 of 195 short runs through a decision aborted at 4 ps, 7 of 104 at 3.5 ps, and none of 195 at 3 ps or 2 ps. Gear integration, more iterations, tighter tolerances, gmin and rshunt did not remove it. The trip searches stop before the latch output flips, so a whole ff run at 4 ps could still pass. The deck uses 2 ps.

Bench source weaker than the input network
   The comparator deck drove its inputs through 20 kohm, while the replica's 200 kohm averaging arms give 100 kohm. At 100 kohm the resolution time was 13% longer (537 ps at tt, 743 ps at ss) and the trim range 1.6 mV smaller, so the deck now drives its inputs through the input network cell itself.

Trip point missed with the latch offset
   With an offset only on the latch pairs, the trip found from a latch readout at a fixed time missed the final decision by 2.8 to 6.8 mV on the mismatch seeds, because the latch's own offset keeps acting after the readout. The check 1 mV past that trip then decided wrong and the run was void. The deck now brackets the decision read 150 ps after ``valid`` to within 20 uV, starting from the readout's trip. Without mismatch the two agree within 0.04 mV at every corner.

Trim range short when slow and cold
   At ss transistors and 0 C (a crossing of the corners' ranges, outside the locked corners) the trim reached only 38.6 mV at code 0 and 37.3 mV at code 63, against 40 mV each way. The same crossing at 105 C gave 47.3 and 45.9 mV, so the cold alone took about a fifth of the reach. The trim unit is now 0.6 fF instead of 0.5 fF, with the fixed capacitance on each integrating node kept at 28 fF, which gives 43.0 and 41.6 mV there. The largest step grew to 1.90 mV at ff, 0.665 V and 105 C, under 2 mV. Both crossings are rows of their own (``comparator_trim_range_cold`` and ``comparator_trim_step_hot``).

No balanced operating point for the noise analysis
   With the clock held high the whole cell's operating point does not converge with Sparse, KLU, a nodeset or a DC sweep of the clock. The noise figure is therefore an estimate from a copy of one input device at the start of integration, and the latch's own noise is left out.

Kick split by unequal input nodes
   Through the pad network the transistors' comparator tripped 11 dac_lsb codes above the model's at tt and ss, with and without swap, and failed ``pad_trip_lsb``. At the clock edge the input pair pulls both inputs down by about 45 mV, and ``plus``, which carried the null, up and down selects where ``minus`` carries only the middle select, has more capacitance, so it ended the kick about 1.7 mV above ``minus``. Behind the 100 kohm averaging nodes that split holds through the integration, and since it follows ``plus`` and ``minus`` the swap keeps its sign. The offset null did not see it, because in mode 00 both inputs sit on the middle tap through one select each and the split drains within about 10 ps. Two 2-fin rvt transmission gates held off on ``minus`` (M35 to M38, on rext and the pull-down node like M3 to M6) now balance the nodes, and the trips sit 0 codes from the model's at tt and at most 2 at ss (doc/blocks.rst, Pad pass trips).

Input network noise left out of the model
   The model's comparator carried only the comparator's own noise (165 µV rms at tt), because the comparator deck marks its averaging resistors noiseless and counts one input device. Each level and pad comparison sat on 100 kohm with about 1 fF, which a .noise of the replica, ladder, arms, selects and swap put at 1.70, 1.89 and 1.63 mV rms at tt, ss and ff. With that noise in the model, 0 of 20 cold starts calibrated at any corner: one dac_lsb code moves the comparison by about 0.1 mV, so the searches ended codes off and the 16-code checks failed. The input network deck (``bench/input_noise.sp``) now gives each kind of comparison its noise and time constant, and the cold starts run at it. The fix is a 150 fF capacitor on each comparator input after the swap, arms of 75 kohm, selects and swap of twice the fins and a ladder of a quarter the resistance, with a majority of three at the last two bits of each level and pad search. At 200 fF the filter's 11.8 ns at ss left the pad pass's dac_lsb searches biased low and missed 2 of the 20 cold starts there, so the capacitor is 150 fF.

Replica
-------

Replica off its main driver at the trained codes
   The replica's load follows the legs' residual trim error, while the real termination is a fixed 100 ohm. At the codes the logic finds (13/12 at tt, 25/23 at ss, 5/4 at ff) the replica's levels sit 2.9, 5.5 and 3.1 mV from the main driver's, against 0.96 mV at the reset codes at tt. A zq code moves the load by about 2.5%, and at ss the load's up half reads 384 ohm against the legs' 399 ohm. The trimmed RLM stays 0.995 or better at every corner, so this is held as a target (stretch row ``replica_level_error_trained``) and not mended. A finer zq step or a load built from the legs' own structure would bring it under 2.5 mV.

Injection copies far apart under mismatch
   The rvt injection sources run deep in weak inversion, so 10 mV of threshold moves a bit's current by about 30%. Over the eight mismatch seeds the injection deck reads MSB to LSB ratios of 1.22 to 2.12 and main to replica ratios of 4.9 to 13.2, against 2 and 8. At two seeds the logic moves dac_msb from 40 to 21 to set the replica right, the main driver's inner level falls from 117.3 to 110.4 mV, and RLM after trim is 0.912, under the 0.95 target of the mismatch row. The trim cannot correct a replica that no longer copies the driver. It is not mended: sources nearer strong inversion, or degenerated, would hold the ratios at some cost in output resistance at ss.

Level search on a rail after the offset null
   The offset null ended on the highest trim code whose decision was 0, so it left up to one trim step of offset (1.56 mV at tt). At tt its first decision, at code 32, sees only −0.11 mV, and a noisy 1 there left −1.67 mV on code 31. That much offset splits the level searches without and with swap by about 30 codes, and the range flag was judged on every pass, also on the first, whose searches start from the other DAC's default code. With the outer target 2 mV high the first pass averaged dac_msb to 45 and its swapped dac_lsb search reached 63, so 2 of 6 cold starts ended on cal_range without any mismatch. Under mismatch the same split set the flag in 3 of 8 seeds and 19 of 80 cold starts of the replica bench (doc/mismatch.rst, runs made before the fix). The range flag is now judged on the second level pass only, and a first-pass search keeps its rail code with no flag. After the first pass's dac_msb searches the loop tests the trim's last step with a majority of three decisions (doc/registers.rst, Trim half-step test), so the null leaves at most half a trim step plus the comparator input of one dac_msb code. The logic bench's cases with a level target moved by 2 mV either way and with half a trim step of offset either way pass at tt, and the blocks stage runs them on its own table at every corner (row ``model_cases``). Training takes 40 word cycles more (5.28 µs from reset). The replica mismatch bench has not been rerun with this sequencer.

Replica load sized from single devices
   The first series transmission gates of the load (240 and 208 fins) were sized from single-device probes at fixed voltages and gave 409.9 and 396.8 ohm a side at tt, because the p half works at 0.37 to 0.55 V where the gate is weaker. At 300 and 196 fins the halves read 399.1 and 399.5 ohm. At ss the p half still reads 391 ohm.

Input mux leakage
   With lvt transmission gates, the unselected inputs held at 0 V in the level mode (rext and the pull-down node) leaked into the 100 kohm averaging nodes and moved the comparator's balance by 0.16 mV at tt. The mux uses rvt gates, whose off current is ten times lower.

Replica deck convergence
   The main driver's operating point converged under KLU only without the replica beside it, and the comparator under KLU gave NaN at its internal nodes. The replica deck therefore runs in three stages: the main driver alone with one operating point a level, the replica alone under Sparse, and the replica with the comparator for the searches.

Comparator read as drawing current while disabled
   The replica deck read 31 uA from the disabled comparator. Its operating point had settled the SR latch between its two states, where both NOR gates conduct. A disabled comparator now clears the latch through a third input of the NOR gate on q, so decision is 0 while enable is low and the deck reads 0.57 uA for replica, ladder and comparator together.

Model and logic bench
---------------------

Icarus and unknown values
   In Icarus 13, ``$isunknown`` of a concatenation inside a condition reports unknown although every bit is known, so the replica model never took a new target and the comparator saw 0 V. Every unknown check uses an XOR reduction compared with ``1'bx`` instead.

Table keys read as numbers
   Icarus's ``%d`` takes an underscore as a digit separator, so the table key ``pulse_3_14`` read as 314 and the table reader ran out of name slots. The pulse keys are split character by character.

Injection above 1 mA on the first plan table
   The first plan table aimed at 0.98 mA with an assumed 4 kohm of injection output resistance and trained to 1.02 to 1.06 mA. The plan table now aims at 0.95 mA with 10 kohm.

Assertion on decisions too weak
   The first check that no decision is taken without valid needed only one valid per code change, although the comparator clock runs free. A copy of the logic that used the late valid of an evaluation started before a code change passed it. The assertion now needs a valid from an evaluation that began after the last setting change and rose at least two word clocks before the next one.

Model eye from one sampling phase
   The channel's pulse response file holds the phase that is best with the post tap off, and with four post slices the best phase is about 15 ps earlier, so the model's eye read 66 mV against the lane's 94 mV at tt. The table now holds the pulse at 25 phases from -30 to +30 ps, and the model keeps the widest eye.

Logic layout
------------

Word clock on the divider's register
   A generated clock defined on the output of the divider's own register stopped the clock tree builder. Defined on a gate with ``ser_reset_n``, it made OpenSTA trace the word clock's latency through the ``ser_reset_n`` register, about 1.2 ns too long. ``clk_word`` is now ``phase[1] & reset_n``, which changes no function because the count is cleared while ``reset_n`` is low, and the clock is defined on that gate.

Port buffer on the word clock
   The flow's port buffering put a buffer on the ``clk_word`` output. The tree builder then skipped the word clock (CTS-0105), and hold repair ran out of buffers (RSZ-0060). Port buffers are now left out, which also saves about 20 ps on each symbol output.

Symbol outputs late with regular-threshold cells
   With the platform's regular-threshold cells the symbol flops' clock-to-output alone was about 80 ps at the slow corner, and the outputs changed up to 207 ps after ck2 against the 131 ps limit. With super-low-threshold cells and a port buffer they still missed by 7 ps. Super-low-threshold cells with no port buffer, and ``clk_ser``, ``msb`` and ``lsb`` on one edge, give 124.4 ps.

Detailed routing over the whole die twice
   The logic's flow took 26 to 44 CPU minutes, nearly all of it in detailed routing. The router's first pass left about 800 violations, mostly end-of-line keep-outs on M2 and connectivity rechecks, spread over every 4 um routing window, so its second pass rerouted the whole die, and each pass took 6 to 9 CPU minutes although global routing used at most 24% of any layer. The router also found the pin access points twice, at about 2 CPU minutes each, mostly by checking abutting cells against each other. One free site beside every cell, reuse of global routing's access points, a placement density of 0.40 and one thread cut the flow from 29.8 to 23.5 CPU minutes in two runs started together. Its second and third passes still rerouted every window that held a violation, whole. The flow now drives the router's passes itself (``flow/route_passes.tcl``): windows of ten global-routing cells, and after the first pass only the nets in violations are rerouted, which took routing on one placement from 1,055 to 707 CPU s; with signals up to M5 and no stage metrics the flow took 18.3 CPU minutes. The router's cost follows the wire it lays, about 25 ms a micrometre here and in ORFS's own ``gcd``, and this logic needs 12 to 14 mm of wire, so its first pass alone takes 5 to 7.5 CPU minutes and the 8 minutes aimed at for the whole flow are out of reach (doc/flow.rst, Run time).

Hold check on the word reset
   The hold check of ``word_reset_n`` from ``clk_ser`` into the word domain was made at the same edge and missed by 184 ps at the fast corner. That reset changes two ``clk_ser`` cycles away from every ``clk_word`` edge, so the SDC moves its hold check one cycle, as it does for the word into the output stage.

Injection just above 1 mA at ff
   At ff the logic trained dac_msb 44 and dac_lsb 43, and the model reported I_S of 1.002 mA, just above the 1 mA that the headroom budget allows (an earlier table gave 44 and 44, and 1.010 mA). With the pad pass, the train case at ff ends on dac_msb 41 and dac_lsb 43 with no warning, but the idle and wake case (noise seed 6) warns 1.002 mA and the cases with the targets 2 mV higher warn up to 1.025 mA (blocks stage of the CI run of 2026-12-21, 21:06 UTC). The impedance rows still hold at ff (48.8 to 52.3 ohm), because ff has the most headroom. It is not mended. The level targets, not a code limit, set I_S.


Area estimate counting both branches
   When the driver's slice groups were put under ``.if`` blocks, ``bench/area.py`` read every line of the subcircuit and counted the six separate slices and the grouped ones together, so the CI run of 2026-12-21, 13:48 UTC printed 2904 um2 instead of 2619. The estimate now evaluates ``.if``, ``.elseif``, ``.else`` and ``.endif`` with the instance's parameters, and tests hold it.
