# novrlm

novrlm is one 16 GBd PAM4 transmitter lane (32 Gb/s) for the electrical port of a network switch die, on the ASAP7 predictive FinFET kit at 0.70 V ±5% and 0 to 105 °C. It is a quarter-rate, mostly source-series-terminated (SST) driver. Switched PMOS currents proportional to the MSB and LSB are injected into the pads to raise the swing, and a 1/8-scale replica trims them so that the four levels stay equally spaced. The design follows "A 45 Gb/s PAM-4 Transmitter Delivering 1.3 Vppd Output Swing with 1 V Supply in 28 nm CMOS FDSOI" (ISSCC 2016, section "Proposed Swing-Enhanced PAM-4 TX"), and its 4:1 mux follows "A 40-to-64 Gb/s NRZ Transmitter with Supply-Regulated Front-End in 16 nm FinFET" (ISSCC 2016, section "Transmitter Front-End 4:1 MUX").

```
 msb[7:0], lsb[7:0] @ 2 GHz (from the RTL 4:1 stage)
        |
 ck2 ---+--> serialiser (9 x serialiser_slice) --> 4 MSB + 4 LSB streams @ 4 GHz
 ck4_0..3 -> clock_buffer                              |
                          pulse_mux x4 (MSB main, MSB post, LSB main, LSB post) @ 16 GBd
                                                       |
                      per pad: 16 x driver_slice (tap_select, predriver, 3 x sst_leg)
                                                       |
 iref --> injection_dac x2 (steered by main data) ---> txp / txn --> pad --> channel --> pad --> 100 ohm
```

Leaf cells are xschem schematics in `cells/`, and the levels above them (`spice/serialiser.sp`, `spice/driver.sp`, `spice/transmitter.sp`) are hand-written SPICE. The replica, the comparator, the logic and the model are not built yet (see Status).

## Results

Every figure below is from the schematic (transistors, no layout), simulated in ngspice 45 with the kit's BSIM-CMG models and a wire load of 0.15 fF on every leaf net. The lane runs at every corner on the fixed codes below, which are the typical corner's, because the calibration logic that will find codes at each corner is not built yet.

All lane figures come from one run, `signoff run signoff/novrlm.toml` on 2026-12-19. The lane prints energy and latency at every corner, and the specification binds energy at tt only.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 bit errors, far end | 0 | 0 | 0 | 0 |
| Symbols compared (after 16 of warm-up) | 127 | 127 | 127 | at least 127 |
| Smallest far-end eye height (mV) | 93.9 | 77.3 | 106.3 | at least 25 at ss |
| Narrowest far-end eye width (UI) | 0.524 | 0.502 | 0.543 | at least 0.30 at ss |
| Energy per bit, clock buffers in, logic out (pJ) | 0.207 | 0.164 | 0.271 | at most 0.5 at tt |
| Latency, first symbol to far end (UI) | 14.9 | 15.3 | 14.6 | |

| Figure | Value | Specification | Run |
|---|---|---|---|
| Channel loss at 8 GHz | 6.001 dB | 5.7 to 6.3 dB | `signoff run signoff/novrlm.toml`, 2026-12-19 |
| Channel pulse against S21 | 0.036 % | at most 5 % | same run |
| Serialiser order, symbols changing 16, 31 and 131 ps after ck2 | 0 wrong at every corner | (project row) | same run |
| Driver impedance at tt, all levels, injection on | 49.6 to 50.7 ohm | 45 to 55 ohm | `signoff sim signoff/novrlm.toml driver_zout --corner tt`, 2026-12-19 |
| Swing and RLM at the pad at tt, FFE off | 0.745 Vppd, 0.995 | (binding at ss after trim) | same run |

The far-end eye at tt is in doc/eye_tt.png, made by `make eye-doc` from the run above. doc/blocks.rst holds the block figures and doc/channel.rst the channel and its eye budget.

![Far-end eye at tt](doc/eye_tt.png)

A short run proves no low error rate: the lane compares 127 symbols (254 bits) at each corner, and ngspice's devices are silent in transient, so no error rate is claimed.

### Fixed codes

| Setting | Code | Found by |
|---|---|---|
| tap_post | 4 slices (tap_post[3:0] set) | the eye budget of the channel's pulse response (doc/channel.rst) |
| zq_up, zq_down | 13, 13 | a DC sweep of one leg at tt, confirmed by the driver deck |
| dac_msb, dac_lsb | 40, 43 | equal level spacing at tt (I_S about 0.98 mA), confirmed by the driver deck |

## Using it

You need ngspice 45, xschem, Python 3.11 with numpy and pytest, and `signoff`, the project's sign-off command, installed on this machine (read `signoff help`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells into `build/cells/` and adds the wire load {cwire*cscale} to every net |
| `make test` | runs the measurement and script tests (pytest) |
| `make lane` | runs the transistor lane at tt through `signoff sim` (about 20 minutes of one core) |
| `make channel-doc` | reruns the channel bench and rewrites doc/channel.rst and its plot |
| `signoff run signoff/novrlm.toml` | every bench at every corner, held to the specification |
| `bash .ci/run` | what CI runs: installs, builds, tests, signs off and prints the pending list |

## Benches

| Bench | What it prints |
|---|---|
| lane | bit errors, compared symbols, eye height and width, energy per bit and latency of the whole transistor lane with PRBS7 through pads and channel |
| channel | insertion loss at 8 GHz, pulse error against S21, and the eye budget for post-tap settings 0 to 6 |
| serialiser_order | symbol order at the four mux outputs for eight distinct symbols, pulse width and latency |
| driver_zout | single-ended output impedance at all four levels with the injection on, the levels, RLM and swing |
| injection_dac | DAC currents at five codes, output resistance at the pad, MSB to LSB ratio and steering time |

## Status

The first lane is built on transistors at every block of the data path. The rows and parts that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints. The design review and its coverage are in doc/design_review.rst, and the failures met while building are in doc/failures.rst.
