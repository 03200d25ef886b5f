# novrlm

novrlm is one 16 GBd PAM4 transmitter lane (32 Gb/s) for the electrical port of a network switch die, on the ASAP7 predictive FinFET kit at 0.70 V ±5% and 0 to 105 °C. It is a quarter-rate, mostly source-series-terminated (SST) driver. Switched PMOS currents proportional to the MSB and LSB are injected into the pads to raise the swing, and a 1/8-scale replica with a StrongARM comparator trims them so that the four levels stay equally spaced. The design follows "A 45 Gb/s PAM-4 Transmitter Delivering 1.3 Vppd Output Swing with 1 V Supply in 28 nm CMOS FDSOI" (ISSCC 2016, section "Proposed Swing-Enhanced PAM-4 TX"), and its 4:1 mux follows "A 40-to-64 Gb/s NRZ Transmitter with Supply-Regulated Front-End in 16 nm FinFET" (ISSCC 2016, section "Transmitter Front-End 4:1 MUX").

```
 logic (rtl/): registers, PRBS7/PRBS31, Gray map, 64-bit word @ 500 MHz, sequencer, 4:1 stage
        |  msb[7:0], lsb[7:0] @ 2 GHz                      ^ decision, valid
 ck2 ---+--> serialiser (9 x serialiser_slice) --> 4 MSB + 4 LSB streams @ 4 GHz
 ck4_0..3 -> clock_buffer                              |
                          pulse_mux x4 (MSB main, MSB post, LSB main, LSB post) @ 16 GBd
                                                       |
                      per pad: 16 x driver_slice (tap_select, predriver, 3 x sst_leg)
                                                       |
 iref --> injection_dac x2 (steered by main data) ---> txp / txn --> pad --> channel --> pad --> 100 ohm
      \-> replica_driver (1/8 legs, 1/8 injection, zq-coded load, ladder, input select) --> strongarm_comparator
                                    rext (off-chip 400 ohm)
```

Leaf cells are xschem schematics in `cells/`, and the levels above them (`spice/serialiser.sp`, `spice/driver.sp`, `spice/replica.sp`, `spice/transmitter.sp`) are hand-written SPICE. The logic is synthesisable SystemVerilog in `rtl/` (doc/registers.rst), and the real-number model that the logic trains against is in `model/` (doc/model.rst).

## Results

Every transistor figure below is from the schematic (transistors, no layout), simulated in ngspice 45 with the kit's BSIM-CMG models and a wire load of 0.15 fF on every leaf net. Figures marked model come from the real-number model around the RTL. The lane runs each corner on that corner's own fixed codes from the driver deck, because the blocks bench that will carry the logic's codes from the model to the transistors is not built yet (see Status).

All lane and block figures come from one run, `signoff run signoff/novrlm.toml` by `bash .ci/run` on a clean clone on 2026-12-20. The lane prints energy and latency at every corner, and the specification binds energy at tt only.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 bit errors, far end | 0 | 0 | 0 | 0 |
| Symbols compared (after 16 of warm-up) | 127 | 127 | 127 | at least 127 |
| Smallest far-end eye height (mV) | 96.7 | 87.0 | 103.8 | at least 25 at ss |
| Narrowest far-end eye width (UI) | 0.519 | 0.498 | 0.537 | at least 0.30 at ss |
| Narrowest width at 25 mV of opening (UI) | 0.435 | 0.406 | 0.457 | (datasheet figure) |
| Energy per bit, clock buffers in, logic out (pJ) | 0.206 | 0.183 | 0.235 | at most 0.5 at tt |
| Latency, first symbol to far end (UI) | 14.9 | 15.3 | 14.6 | |
| Codes zq_up, zq_down, dac_msb, dac_lsb | 13, 13, 40, 43 | 24, 22, 40, 43 | 5, 5, 40, 43 | (fixed until the blocks bench) |
| Driver impedance, all levels, injection on (ohm) | 48.9 to 50.6 | 46.7 to 51.1 | 48.9 to 50.6 | 45 to 55 (project rows) |
| Swing and RLM at the pad, FFE off, driver deck | 0.743 Vppd, 0.996 | 0.707 Vppd, 0.999 | 0.777 Vppd, 0.995 | (rows at the logic's codes wait for the blocks bench) |
| Injection, largest deviation 1 to 8 UI after a level step (%) | 1.92 | 1.94 | 2.20 | at most 5 (project row) |

| Figure | Value | Specification | Run |
|---|---|---|---|
| Channel loss at 8 GHz | 6.001 dB | 5.7 to 6.3 dB | the CI run above |
| Channel pulse against S21 | 0.036 % | at most 5 % | same run |
| Serialiser order, symbols changing 16, 31 and 131 ps after ck2 | 0 wrong at every corner | (project row) | same run |
| Comparator trim range from code 32, tt | -46.6 mV, +45.3 mV | at least 40 mV each way (project rows) | same run |
| Comparator trim step, largest and smallest, tt | 1.55 mV, 1.31 mV | at most 2 mV, monotonic (project rows) | same run |
| Comparator clock to valid with 1 mV, tt | 474 ps | at most 1 ns (project row) | same run |
| Comparator input noise, tt (estimate from .noise) | 185 uV rms | | same run |
| Replica against main driver levels, tt | 0.96 mV at worst | at most 2.5 mV (project row) | same run |
| Decision flips 16 DAC codes apart at the outer and inner level, and with the swap, tt | all three flip | (project rows) | same run |
| Replica, ladder and comparator supply current with enable low, tt | 0.57 uA | at most 5 uA (project row) | same run |
| Logic bench failures, cases, outputs unknown after reset | 0, 9, 0 | 0, at least 5, 0 | same run (model) |
| Cold training, decisions, wake | 5.20 us, 98, 7.5 ns | at most 10 us and 100 ns (rows wait for the blocks bench) | same run (model, tt table) |
| Cold starts calibrated with 185 uV rms comparator noise | 20 of 20, smallest RLM 0.989 | (figure) | same run (model, tt table) |
| Model eye at tt, estimated BER | 103.1 mV, 10^-145 | (estimate: 1 mV rms noise, 0.01 UI rms jitter) | same run (model, tt table) |
| Logic cells after synthesis, no latch | 2593 | | `make rtl-synth`, yosys 0.69 |

The far-end eye at tt is in doc/eye_tt.png, made by `make eye-doc` from the first lane run. doc/blocks.rst holds the block figures, doc/channel.rst the channel and its eye budget, doc/model.rst the model and its link budget, and doc/registers.rst the logic's registers and sequencer.

![Far-end eye at tt](doc/eye_tt.png)

A short run proves no low error rate: the lane compares 127 symbols (254 bits) at each corner, and ngspice's devices are silent in transient, so no error rate is claimed from the transistors. The model's bit error rate is an estimate that assumes 1 mV rms of noise at the receiver and 0.01 UI rms of jitter.

### Lane run time

The lane at tt simulates 10.8 ns (345 bits). Alone on the machine it took 20.8 minutes of one core (`signoff sim` of the lane at tt from a scratch configuration on 2026-12-20), about 3.6 CPU seconds a bit. In the CI run above, with eight simulations sharing the machine, each lane corner took 28 to 30 minutes. The replica and comparator add 413 transistors and 110 resistors to the transmitter's other 2,380 transistors. They are off in mission, but ngspice evaluates them at every step, which is part of the rise from about 16 to 23 minutes a corner before they were added. The whole CI run took 2082 s of wall time on 8 cores.

### Fixed codes

| Setting | Code | Found by |
|---|---|---|
| tap_post | 4 slices (tap_post[3:0] set) | the eye budget of the channel's pulse response (doc/channel.rst) |
| zq_up, zq_down | 13/13 at tt, 24/22 at ss, 5/5 at ff | DC sweeps of one leg, confirmed by the driver deck at each corner |
| dac_msb, dac_lsb | 40, 43 at every corner | equal level spacing at tt (I_S about 0.92 mA), confirmed by the driver deck |

The logic finds its own codes in the model (13, 12, 39 and 41 at the tt table). They reach the transistor lane with the blocks bench, which is not built yet.

## Using it

You need ngspice 45, xschem, Icarus Verilog 13, Verilator 5, Yosys with read_slang, Python 3.11, and `signoff`, the project's sign-off command, installed on this machine (read `signoff help`). `make setup` installs gawk, numpy and pytest where they are missing and stops with a message when one of the EDA tools is not on the machine, and `make test` and `make lane` run it first. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells into `build/cells/` and adds the wire load {cwire*cscale} to every net |
| `make test` | lints the logic (`verilator --lint-only -Wall`), synthesises it (yosys, no latch allowed) and runs the measurement, model and script tests (pytest) |
| `make lane` | runs the transistor lane at tt through `signoff sim` (about 21 minutes of one core) |
| `make channel-doc` | reruns the channel bench and rewrites doc/channel.rst and its plot |
| `python3 bench/logic.py` | runs the logic bench on the model with the tt table (about a minute) |
| `python3 model/make_table.py --corner tt --out model/tables/tt.txt` | writes the model's table from the newest block runs (doc/model.rst) |
| `signoff run signoff/novrlm.toml` | every bench at every corner, held to the specification |
| `bash .ci/run` | what CI runs: installs, builds, tests, signs off and prints the pending list |

## Benches

| Bench | What it prints |
|---|---|
| lane | bit errors, compared symbols, eye height and width (also at 25 mV), energy per bit and latency of the whole transistor lane with PRBS7 through pads and channel |
| channel | insertion loss at 8 GHz, pulse error against S21, and the eye budget for post-tap settings 0 to 6 |
| serialiser_order | symbol order at the four mux outputs for eight distinct symbols, pulse width and latency |
| driver_zout | single-ended output impedance at all four levels with the injection on, the levels, RLM and swing, on each corner's codes |
| injection_dac | DAC currents at five codes, MSB to LSB and main to replica ratios, output resistance, the largest current deviation 1 to 8 UI after a pad step, and code settling |
| comparator | trim range and steps, offset at code 32, clock to valid with 1 mV, input noise (estimate), energy per decision and current with enable low |
| replica_levels | main and replica levels at the same codes, ladder targets, trip codes with decisions 16 codes apart and with the swap, the rext and pull-down nodes against the zq codes, and the disabled current |
| logic | the logic bench on the model: failures, cases, outputs unknown after reset, training time, decisions, wake time, cold starts calibrated, trained codes and the model's link budget |

## Status

The lane is built on transistors at every block of the data path, and the replica, the comparator, the logic and the model are built and meet their project rows at tt. The logic trains itself in the model, but the codes it finds do not reach the transistor lane yet, and the model is fed from block runs at tt only. The rows and parts that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints. The design review and its coverage are in doc/design_review.rst, and the failures met while building are in doc/failures.rst.
