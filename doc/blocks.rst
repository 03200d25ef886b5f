Block figures
=============

Every figure on this page is from the schematic (ASAP7 BSIM-CMG models in ngspice 45, wire load {cwire*cscale} on every leaf net, no layout). Each table names the run that made it. All runs were made on 2026-12-19.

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

The driver deck holds static data at each level with FFE off, 200 fF on each pad, a floating 100 ohm between the pads and the injection cells attached and on. The impedance is the change of pad voltage over the change of the current that enters the pad under a small test step, taken from DC operating points because the injection tail settles too slowly for a transient step. Codes: zq_up 13, zq_down 13, dac_msb 40, dac_lsb 43. Run: ``signoff sim signoff/novrlm.toml driver_zout --corner tt``.

.. list-table::
   :header-rows: 1

   * - Level
     - 0
     - 1
     - 2
     - 3
   * - txp impedance (ohm)
     - 50.44
     - 50.66
     - 50.64
     - 49.74
   * - txn impedance (ohm)
     - 49.59
     - 50.63
     - 50.66
     - 50.44
   * - Differential level (mV)
     - -372.5
     - -123.5
     - 123.5
     - 372.5

The swing at the pad is 0.745 Vppd and the RLM is 0.995, both at tt with the codes above. The codes that reach 50 ohm at the other corners come from a DC sweep of one leg and were each confirmed by one driver run: zq_up 24 and zq_down 22 at ss (46.9 to 51.2 ohm, RLM 0.998, 0.709 Vppd) and 5 and 5 at ff (49.6 to 50.6 ohm, RLM 0.994, 0.780 Vppd), with the same DAC codes. Those runs used scratch configurations and are not repeated in CI.

A transient of the driver alone at tt (46 symbols, 24 of them random, pads loaded) gave a leg-gate edge of 12 ps (10 to 90%), a pad edge of 12.9 ps between -0.2 V and +0.2 V differential, and 9.9 dB of de-emphasis with six slices on the post tap. It was run from a scratch deck and is not in CI. The de-emphasis rows at ss wait for the blocks bench.

Injection DAC
-------------

One unit cell on the shared iref net carries 16.7 uA of the bench's 50 uA in its diode, and its bit sources mirror about 30 times that at full scale. Each bit source is a stack of rvt PMOS in weak inversion, so that it still delivers its current with the 0.13 V that the top level leaves at ss. Runs: ``signoff sim`` of the bench ``injection_dac`` at tt, ss and ff, on copies of ``signoff/novrlm.toml`` that differ only in their name so that the three could run at once, with the pad at 0.55 V at tt and at 0.75 VDD + 37.5 mV at ss and ff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Current at code 42 (uA)
     - 333.2
     - 325.0
     - 331.5
   * - Current at code 63 (uA)
     - 498.8
     - 482.6
     - 496.6
   * - I_MSB over I_LSB at code 42
     - 2.000
     - 2.000
     - 2.000
   * - Output resistance at code 42, top level (ohm)
     - 7788
     - 2344
     - 8386
   * - Steering time (ps)
     - 6.8
     - 6.9
     - 7.0
