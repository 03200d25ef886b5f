Design failures
===============

Each failure met while the first lane was built, with its cause and its fix.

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

Injection
---------

Source resistance too low at ss
   The first cut (lvt sources at 0.5 uA a fin, 160-fin lvt switches) gave only 1.39 kohm at the pad at ss, with 26 mV lost in the switch. rvt sources deeper in weak inversion and slvt switches give 2.3 kohm.

Slow code settling
   A single NMOS pass to each bit gate took 64 ns to settle at ss after a code change, longer than a calibration decision. A PMOS pass with an inverter settles in 6.8 ns.

Leakage of unused bits
   Unused bits leaked 1.6 uA at ss with lvt sources. rvt sources bring this to 0.5 uA.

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

Channel and benches
-------------------

Differential measure in an AC analysis
   ``.meas ac`` of ``vdb(outp,outn)`` fails with "no such vector". The channel bench forms the difference with ``let`` and measures it in the control block.

Pulse compared on too coarse a grid
   On a 1 ps grid neither the 62.5 ps symbol nor the pulse corners land on a sample. The channel bench uses 0.5 ps.

Record too short for the tail
   A 5 ns record misses a slow skin-effect tail worth 0.012 of the pulse, about 8 mV of eye, which moved the best post-tap setting. The missing part is known from the DC gain of S21 and is added to the residual ISI.

Lane run time
   The first transistor lane ran past 30 minutes at tt. Sparse spent most of the operating point reordering the matrix, and each time point loaded about 3200 BSIM-CMG devices. KLU cut the operating point from about 185 s to 33 s and the transient by a quarter, and the mult parameter cut the devices by a quarter.
