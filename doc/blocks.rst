Block figures
=============

Every figure on this page is from the schematic (ASAP7 BSIM-CMG models in ngspice 45, wire load {cwire*cscale} on every leaf net, no layout). Each table names the run that made it. The serialiser figures come from runs of 2026-12-19 and the others from runs of 2026-12-20.

Serialiser and mux
------------------

The serialiser order deck sends words whose eight positions carry distinct codes over several words, and checks the symbol at the centre of every UI at the four mux outputs (MSB and LSB, main and post). The bench clocks and the RTL symbols come through 50 ohm with 15 ps edges, and each mux output is loaded with 40 fF. Run: ``signoff run signoff/novrlm.toml``, bench ``serialiser_order`` with the symbols changing 31 ps after ck2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Wrong symbols (384 compared)
     - 0
     - 0
     - 0
   * - Latency, ck2 pin to first symbol (ps)
     - 305.1
     - 324.2
     - 294.3
   * - Isolated pulse width at the MSB main output (ps)
     - 66.2
     - 63.6
     - 66.1
   * - Skew of out against outb, worst edge (ps)
     - 1.7
     - 4.0
     - 1.0
   * - Spacing error of the buffered ck4 phases (ps)
     - 0.37
     - 0.54
     - 0.27
   * - Clock buffers, serialiser, muxes (mW)
     - 0.072, 0.038, 0.745
     - 0.062, 0.034, 0.683
     - 0.090, 0.044, 0.796

The same run repeats the deck with the symbols changing 16 ps and 131 ps after ck2, and finds no wrong symbol at any corner. A run at tt with the change at 0 ps gave 48 wrong symbols (the latches that close on ck2 lose the old word), and one at 181 ps gave 184 (stream 0 is retimed before the new word arrives). The logic must therefore change msb and lsb between 16 ps and 131 ps after ck2 at the transmitter pins.

Driver
------

The driver deck holds static data at each level with FFE off, {200f*cscale} on each pad, a floating 100 ohm between the pads and the injection cells attached and on. Each level is an operating point of its own, and the impedance of each pad is its small-signal value at 1 MHz for a unit current into that pad, less the current that flows into the 100 ohm. A DC sweep from one level to the next does not converge with the repaired injection cells. Each corner runs on its own fixed codes, which are also the lane's. Run: ``signoff run signoff/novrlm.toml`` by ``bash .ci/run`` on a clean clone, 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Codes zq_up, zq_down, dac_msb, dac_lsb
     - 13, 13, 40, 43
     - 24, 22, 40, 43
     - 5, 5, 40, 43
   * - Lowest and highest impedance, either pad, any level (ohm)
     - 48.94, 50.55
     - 46.73, 51.05
     - 48.91, 50.57
   * - Outer and inner differential level (mV)
     - 371.3, 123.2
     - 353.5, 117.8
     - 388.7, 128.9
   * - Swing at the pad (Vppd)
     - 0.743
     - 0.707
     - 0.777
   * - RLM
     - 0.996
     - 0.999
     - 0.995

A transient of the driver alone at tt (46 symbols, 24 of them random, pads loaded) gave a leg-gate edge of 12 ps (10 to 90%), a pad edge of 12.9 ps between -0.2 V and +0.2 V differential, and 9.9 dB of de-emphasis with six slices on the post tap. It was run on 2026-12-19 from a scratch deck with the first injection cell and is not in CI. The de-emphasis rows at ss wait for the blocks bench.

Injection DAC
-------------

Every bit of a DAC is a 32-fin rvt source and a 32-fin rvt stack whose gates sit on the iref node, which is the diode of the cell and a decoupling capacitor of 10 pF a unit cell. Each bit is switched at its drain by a 16-fin rvt PMOS driven from its own inverter, so no gate node is ever switched and the pad cannot kick one. The deck steers between two pads that are driven through 50 ohm from sources stepping between the SST levels with 15 ps edges, with 100 ohm between the pads and {200f*cscale} on each, and the steering gates come from the real tap select and predriver chain. The replica's copy is the same cell at one eighth of every device, on the same iref node. Run: ``signoff run signoff/novrlm.toml`` by ``bash .ci/run`` on a clean clone, 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Current at code 42 and 63 (uA)
     - 315.0, 467.9
     - 309.9, 453.4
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
     - 3394
     - 1657
     - 4255
   * - Largest deviation from DC, 1 to 8 UI after a level step, I_MSB and I_LSB (%)
     - 1.58, 1.92
     - 1.45, 1.94
     - 2.01, 2.20
   * - Code step 10 to 42, settling to 1% (ns)
     - 0.56
     - 0.67
     - 4.03
   * - Gate charge of one LSB unit's steering switch per volt (fF)
     - 12.7
     - 11.6
     - 14.5
   * - Replica copy current with enable low (uA)
     - 0.003
     - 0.128
     - 0.001

Comparator
----------

The comparator is a StrongARM latch with an NMOS slvt input pair of 16 fins a side and an SR latch behind it. Its offset trim is a set of binary-weighted capacitors of 0.5 fF a unit that PMOS switches put on one integrating node or the other, so both inputs carry the same gates at every code. ``valid`` rises once the decision pin agrees with the latch, and a disabled comparator ignores its clock and clears its latch, so ``decision`` is 0 while ``enable`` is low. The deck drives each input through a 20 kohm Thevenin source (two 40 kohm averaging arms), the clock through 50 ohm at 125 MHz, and loads ``decision`` and ``valid`` with the logic's synchroniser inputs. Runs: ``signoff run signoff/novrlm.toml`` by ``bash .ci/run`` on a clean clone, 2026-12-20 at tt, and the same deck at ss from a scratch configuration on 2026-12-20 (before the latch clear was added).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss (record)
   * - Trim range from code 32, down and up (mV)
     - 46.63, 45.26
     - 48.66, 47.20
   * - Largest and smallest trim step (mV)
     - 1.551, 1.306
     - 1.616, 1.403
   * - Offset at code 32 without mismatch (mV)
     - -0.175
     - -0.111
   * - Clock to valid with 1 mV beyond the trip point (ps)
     - 474
     - 673
   * - Input noise, estimate (uV rms)
     - 185
     - 200
   * - Energy per decision (fJ)
     - 56.1
     - 57.4
   * - Supply current with enable low (nA)
     - 64
     - 670

The noise is an estimate. It comes from a .noise run of one input device at the start of integration, doubled for the pair and integrated up to 1/(2 t_int) (1.75 GHz at tt), because the whole cell's balanced operating point with the clock held high does not converge. The latch's own noise is left out. The ff corner has no valid run, because two of about 230 short transients aborted there at a 4 ps step.

Replica
-------

The replica has six unit legs a side (four on M, two on L) on the same zq codes as the driver, the 1/8 injection copies on the same DAC codes, and a floating load of 400 ohm a side built from one sixth of a leg's resistors, transmission-gate fingers on the zq codes and a series transmission gate in place of the data device, so that the load follows rext after calibration. A 4 kohm ladder from vdd to vss gives the outer target pair at 0.537 VDD, the inner pair at a third of it and the middle for the impedance modes. Each replica output is averaged with a ladder tap through matched 200 kohm arms before the swap and the comparator. The rext path is its own six-leg group, pulled up only in the pull-up mode, and the pull-down mode sets six pull-down legs against a copy of six pull-up legs. Run: ``signoff run signoff/novrlm.toml`` by ``bash .ci/run`` on a clean clone, 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - Main driver levels 0 to 3 (mV)
     - -371.3, -123.2, 123.2, 371.3
   * - Replica levels 0 to 3 (mV)
     - -371.8, -124.1, 123.3, 370.3
   * - Largest replica error (mV)
     - 0.96
   * - Load, p and n half (ohm)
     - 399.1, 399.5
   * - Outer and inner targets (mV)
     - 369.6, 123.2
   * - Averaging error at the outer and inner level (mV)
     - -0.54, -0.015
   * - Trip codes zq_up, zq_down
     - 13, 13
   * - Trip codes dac_msb (dac_lsb 43), dac_lsb (dac_msb 34)
     - 34, 38
   * - Decision flips 16 codes apart, outer, inner, and with the swap
     - yes, yes, yes
   * - Trim code of the offset null
     - 32
   * - Supply current of replica, ladder and comparator with enable low (uA)
     - 0.57

Runs of the same deck at ss and ff from scratch configurations on 2026-12-20 gave a level error of 2.30 mV and 1.38 mV, trip codes 34/40 and 38/41, and every decision flip as it should be. At ss the load's p half reads 391 ohm, which is the largest part of the level error there.
