# novrlm

novrlm is one 16 GBd PAM4 transmitter lane (32 Gb/s) for the electrical port of a network switch die, on the ASAP7 predictive FinFET kit at 0.70 V ±5% and 0 to 105 °C. It is a quarter-rate, mostly source-series-terminated (SST) driver. Switched PMOS currents proportional to the MSB and LSB are injected into the pads to raise the swing, and a 1/8-scale replica with a StrongARM comparator trims them so that the four levels stay equally spaced. The design follows "A 45 Gb/s PAM-4 Transmitter Delivering 1.3 Vppd Output Swing with 1 V Supply in 28 nm CMOS FDSOI" (ISSCC 2016, section "Proposed Swing-Enhanced PAM-4 TX"), and its 4:1 mux follows "A 40-to-64 Gb/s NRZ Transmitter with Supply-Regulated Front-End in 16 nm FinFET" (ISSCC 2016, section "Transmitter Front-End 4:1 MUX").

```
 logic (rtl/): registers, PRBS7/PRBS31, Gray map, 64-bit word @ 500 MHz, sequencer, 4:1 stage
        |  msb[7:0], lsb[7:0] @ 2 GHz                      ^ decision, valid
 ck2 ---+--> serialiser (9 x serialiser_slice) --> 4 MSB + 4 LSB streams @ 4 GHz
 ck4_0..3 -> clock_buffer                              |
                          pulse_mux x4 (MSB main, MSB post, LSB main, LSB post) @ 16 GBd
                                                       |
       per pad: slices 0 to 5 (tap_select, predriver, 3 x sst_leg) and slices 6 to 15 on main data only
                                                       |
 iref --> injection_dac x2 (steered by main data) ---> txp / txn --> pad --> channel --> pad --> 100 ohm
      \-> replica_driver (1/8 legs, 1/8 injection, zq-coded load, ladder, input select) --> strongarm_comparator
                                    rext (off-chip 400 ohm)
```

Leaf cells are xschem schematics in `cells/`, and the levels above them (`spice/serialiser.sp`, `spice/driver.sp`, `spice/replica.sp`, `spice/transmitter.sp`) are hand-written SPICE. The logic is synthesisable SystemVerilog in `rtl/` (doc/registers.rst), and the real-number model that the logic trains against is in `model/` (doc/model.rst).

## Results

Every transistor figure below is from the schematic (transistors, no layout), simulated in ngspice 45 with the kit's BSIM-CMG models and a wire load of 0.15 fF on every leaf net. Figures marked model come from the real-number model around the RTL. At every corner the blocks stage characterises the blocks, writes the model's table, trains the real logic on it and hands the codes it finds to the transistor decks and to the lane (doc/blocks.rst).

All figures in the first two tables come from one whole run, `signoff run signoff/novrlm.toml`, started on 2026-12-20 at 09:27 UTC on the design as committed with this README (the sign-off run). It met every row of the specification except the six rows of the logic flow, which is not built yet.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 bit errors, far end (schematic) | 0 | 0 | 0 | 0 |
| Symbols compared after 16 of warm-up | 127 | 127 | 127 | at least 127 |
| Smallest far-end eye height (schematic, mV) | 95.4 | 85.8 | 102.3 | at least 25 at ss |
| Narrowest far-end eye width (schematic, UI) | 0.532 | 0.514 | 0.546 | at least 0.30 at ss |
| Narrowest width at 25 mV of opening (schematic, UI) | 0.445 | 0.422 | 0.464 | |
| Model eye, and its difference from the schematic's | 103.4 mV, 8.5% | 99.5 mV, 15.9% | 109.0 mV, 6.5% | within 20% |
| Energy per bit, clock buffers in, logic out (schematic, pJ) | 0.203 | 0.185 | 0.232 | at most 0.5 at tt |
| Codes zq_up, zq_down, dac_msb, dac_lsb, trim (model) | 13, 12, 40, 42, 32 | 25, 23, 38, 43, 31 | 5, 4, 44, 44, 32 | found by the logic |
| Cold training and wake from idle (model) | 5.20 us, 7.5 ns | 5.20 us, 7.5 ns | 5.20 us, 7.5 ns | at most 10 us and 100 ns |
| Swing at the pad, FFE off (schematic, Vppd) | 0.737 | 0.711 | 0.774 | at least 0.50 at ss |
| RLM after trim, and at the reset codes (schematic) | 0.998, 0.996 | 0.995, 0.996 | 1.000, 0.997 | at least 0.95 (0.97 stretch) |
| Single-ended impedance, all levels, injection on (schematic, ohm) | 48.9 to 51.7 | 46.1 to 50.2 | 48.7 to 52.3 | 45 to 55 |
| De-emphasis, six post slices and tap off (schematic, dB) | 9.75, -0.59 | 9.65, -0.62 | 9.76, -0.51 | 0 to at least 7 at ss |
| Latency, first symbol to far end (UI) | 14.9 | 15.3 | 14.6 | |

| Figure | Value | Specification | Run |
|---|---|---|---|
| Channel loss at 8 GHz, pulse against S21 | 6.001 dB, 0.036% | 5.7 to 6.3 dB, at most 5% | the sign-off run |
| Serialiser order, symbols changing 16, 31 and 131 ps after ck2 | 0 wrong at every corner | (project row) | the sign-off run |
| Injection, largest deviation 1 to 8 UI after a level step, tt/ss/ff | 1.92, 1.94, 2.20% | at most 5% (project row) | the sign-off run |
| Comparator trim range, tt and least at any corner or crossing | 50.1/48.5 mV, 43.0/41.6 mV at ss and 0 C | at least 40 mV each way (project rows) | the sign-off run |
| Comparator clock to valid with 1 mV, slowest (ss at 0 C) | 807 ps | at most 1 ns (project row) | the sign-off run |
| Replica against main driver at the reset codes, tt | 0.96 mV | at most 2.5 mV (project row) | the sign-off run |
| Logic bench failures, cases, outputs unknown after reset | 0, 9, 0 | 0, at least 5, 0 | the sign-off run (model) |
| Replica mismatch, 8 seeds at tt, 20 mV between paired devices: impedance after trim | 48.0 to 51.8 ohm | 45 to 55 ohm (project rows) | `signoff sim` of bench replica at tt, 2026-12-20 09:52 UTC |
| Replica mismatch: worst RLM after trim, seeds ending on the range flag | 0.912, 3 of 8 | at least 0.95 and none (stretch, missed) | same run (doc/mismatch.rst) |
| Device area estimate of the transmitter | 2615 um2 | (reported) | the sign-off run |
| Logic cells after synthesis, no latch | 2593 | | `make rtl-synth`, yosys 0.69 |

doc/blocks.rst holds every block figure and the blocks stage, doc/wire_load.rst how every margin moves when every wire load doubles, doc/mismatch.rst the replica mismatch bench over eight seeds, doc/crossed_corners.rst the short benches at the crossings of the corners' ranges, doc/channel.rst the channel and its eye budget, doc/model.rst the model and its link budget, and doc/registers.rst the logic's registers and sequencer. The far-end eye picture doc/eye_tt.png is from the first lane run.

With every wire load doubled to 0.30 fF (`make wire-load`, doc/wire_load.rst), the lane at ss sends 5 wrong bits in 127 symbols, all on stream 2 of the serialiser, and its outer eyes close. tt and ff still carry the data with 92.0 and 98.6 mV of eye, and every row of the blocks stage keeps a margin at every corner (doc/failures.rst).

A short run proves no low error rate: the lane compares 127 symbols (254 bits) at each corner, and ngspice's devices are silent in transient, so no error rate is claimed from the transistors. The model's bit error rate is an estimate that assumes 1 mV rms of noise at the receiver and 0.01 UI rms of jitter.

### Lane run time

The lane simulates 10.8 ns (345 bits) at a largest step of 2 ps, which moved the eye at tt by 0.6 mV and its width by 0.0003 UI against 1 ps. In the sign-off run the transient took 626, 566 and 627 CPU seconds at tt, ss and ff (1.6 to 1.8 CPU s a bit), and the blocks stage before it 255 to 270 s, so a whole lane corner costs 14 to 15 CPU minutes, or 2.5 to 2.6 CPU s a simulated bit. A profiled lane at ss with a 1 ps step spent 90% of its transient in device evaluation, on 11,865 time points with none rejected, so the cost follows the transistor instances that ngspice evaluates at every point. Slices 6 to 15 of each pad are one instance with mult=10, which cut the instances from 2,761 to 1,861 and the lane's CPU time by about 28%.

## Using it

You need ngspice 45, xschem, Icarus Verilog 13, Verilator 5, Yosys with read_slang, Python 3.11, and `signoff`, the project's sign-off command, installed on this machine (read `signoff help`). `make setup` installs gawk, numpy and pytest where they are missing and stops with a message when one of the EDA tools is not on the machine, and `make test` and `make lane` run it first. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells into `build/cells/` and adds the wire load {cwire*cscale} to every net |
| `make test` | lints the logic (`verilator --lint-only -Wall`), synthesises it (yosys, no latch allowed) and runs the measurement, model and script tests (pytest) |
| `make lane` | runs the blocks stage and the transistor lane at tt through `signoff sim` (about 15 minutes of one core) |
| `make blocks` | runs the blocks stage alone at tt (about 4 minutes) |
| `make wire-load` | runs blocks and lane at every corner with every wire load doubled, and writes doc/wire_load.rst against the last whole signoff run |
| `make model-tables` | copies the model tables of the last whole signoff run to `model/tables/` |
| `make crossed-corners` | runs the short block benches at the crossings of the corners' ranges (doc/crossed_corners.rst) |
| `make channel-doc` | reruns the channel bench and rewrites doc/channel.rst and its plot |
| `python3 bench/logic.py` | runs the logic bench on the model with the tt table (about a minute) |
| `signoff run signoff/novrlm.toml` | every bench at every corner, held to the specification |
| `bash .ci/run` | what CI runs: installs, builds, tests, signs off and prints the pending list |

## Benches

| Bench | What it prints |
|---|---|
| blocks | the blocks stage: trained codes, swing, RLM before and after trim, impedance, de-emphasis, replica against main levels, training and wake time and the model's eye, and the area estimate |
| lane | the blocks stage, then bit errors, compared symbols, eye height and width (also at 25 mV), energy per bit, latency and the model's agreement of the whole transistor lane with PRBS7 through pads and channel |
| replica | the trim over eight fixed seeds with a 20 mV threshold offset between paired devices: each seed's codes, RLM and impedance, and the worst |
| channel | insertion loss at 8 GHz, pulse error against S21, and the eye budget for post-tap settings 0 to 6 |
| serialiser_order | symbol order at the four mux outputs for eight distinct symbols, pulse width and latency |
| injection_dac | DAC currents at five codes, MSB to LSB and main to replica ratios, output resistance, the largest current deviation 1 to 8 UI after a pad step, and code settling |
| comparator | trim range and steps, offset at code 32, clock to valid with 1 mV, input noise (estimate), energy per decision and current with enable low, also at two crossings of the corners |
| replica_levels | main and replica levels at the same codes, ladder targets, trip codes with decisions 16 codes apart and with the swap, the rext and pull-down nodes against the zq codes, and the disabled current |
| logic | the logic bench on the model: failures, cases, outputs unknown after reset, training time, decisions, wake time, cold starts calibrated, trained codes and the model's link budget |

## Status

The lane carries PRBS7 on transistors at every corner on the codes that the real logic finds in the model, and the model takes its table from block runs at the same corner in the same run. Every row of the specification is met at its corners except those of the logic's OpenROAD flow, which is not built yet, and the layout fault and the datasheet wait for it. Those items stand in `signoff/pending`, which CI prints. The design review and its coverage are in doc/design_review.rst, and the failures met while building are in doc/failures.rst.
