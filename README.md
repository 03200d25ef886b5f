# novrlm

novrlm is one 16 GBd PAM4 transmitter lane (32 Gb/s) for the electrical port of a network switch die, on the ASAP7 predictive FinFET kit at 0.70 V ±5% and 0 to 105 °C. It is a quarter-rate, mostly source-series-terminated (SST) driver. Switched PMOS currents proportional to the MSB and LSB are injected into the pads to raise the swing, and a 1/8-scale replica with a StrongARM comparator trims them so that the four levels stay equally spaced. A last pass then reads the main pads themselves through the same comparator and trims the ratio of their levels against a scaled reference ladder (doc/registers.rst, Pad pass). The driver carries a three-tap FFE (main, post-1 and post-2) in steps of 1/64. The design follows "A 45 Gb/s PAM-4 Transmitter Delivering 1.3 Vppd Output Swing with 1 V Supply in 28 nm CMOS FDSOI" (ISSCC 2016, section "Proposed Swing-Enhanced PAM-4 TX"), and its 4:1 mux follows "A 40-to-64 Gb/s NRZ Transmitter with Supply-Regulated Front-End in 16 nm FinFET" (ISSCC 2016, section "Transmitter Front-End 4:1 MUX").

```
 logic (rtl/): registers, PRBS7/PRBS31, Gray map, 64-bit word @ 500 MHz, sequencer, 4:1 stage
        |  msb[7:0], lsb[7:0] @ 2 GHz                      ^ decision, valid
 ck2 ---+--> serialiser (9 x serialiser_slice) --> 4 MSB + 4 LSB streams @ 4 GHz
 ck4_0..3 -> clock_buffer                              |
                          pulse_mux x6 (MSB and LSB main, post-1, post-2; post-2 on its own clock_buffer x4) @ 16 GBd
                                                       |
       per pad: slices 0 to 5 (tap_select, predriver, 3 x sst_leg), slices 6 to 13 on main data only,
                8 quarter segments (segment_select, predriver, 3 x sst_leg_quarter) on main, post-1 or post-2
                                                       |
 iref --> injection_dac x2 (steered by main data) ---> txp / txn --> pad --> channel --> pad --> 100 ohm
      \-> replica_driver (1/8 legs, 1/8 injection, zq-coded load, scaled ladder, input select, pad arms on txp/txn) --> strongarm_comparator
                                    rext (off-chip 400 ohm)
```

Leaf cells are xschem schematics in `cells/`, and the levels above them (`spice/serialiser.sp`, `spice/driver.sp`, `spice/replica.sp`, `spice/transmitter.sp`) are hand-written SPICE. The logic is synthesisable SystemVerilog in `rtl/` (doc/registers.rst), and the real-number model that the logic trains against is in `model/` (doc/model.rst).

## Results

Every transistor figure below is from the schematic (transistors, no layout), simulated in ngspice 45 with the kit's BSIM-CMG models and a wire load of 0.15 fF on every leaf net. Figures marked model come from the real-number model around the RTL. At every corner the calibration stage characterises the blocks, the comparator's input network included, writes the model's table and trains the real logic on it, and the blocks bench and the lane then run the transistor decks on the codes it finds (doc/blocks.rst). doc/datasheet.rst is the lane's datasheet, with every row of the specification at every corner.

All figures in the first two tables come from one whole run, `signoff run signoff/novrlm.toml` in `bash .ci/run` on a clean clone of commit e65978d with an empty HOME, started on 2026-12-23 at 01:08 UTC (the CI run). It met every binding row of the specification at every corner, and all seven faults were caught. The lane ran the FFE setting chosen on each corner's model table, post-1 12/64 and post-2 1/64 at every corner (FFE, below).

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| PRBS7 bit errors, far end (schematic) | 0 | 0 | 0 | 0 |
| Symbols compared after 16 of warm-up | 127 | 127 | 127 | at least 127 |
| Smallest far-end eye height (schematic, mV) | 108.4 | 96.9 | 117.6 | at least 25 at ss |
| Narrowest far-end eye width, threshold free at each phase (schematic, UI) | 0.560 | 0.542 | 0.569 | at least 0.30 at ss |
| Narrowest width at 25 mV of opening, threshold free at each phase (schematic, UI) | 0.475 | 0.452 | 0.490 | |
| Model eye, and its difference from the schematic's (positive where the model reads high) | 118.7 mV, +9.5% | 112.7 mV, +16.3% | 126.2 mV, +7.3% | within 20% |
| Energy per bit, clock buffers in, logic out (schematic, pJ) | 0.228 | 0.204 | 0.265 | at most 0.5 at tt |
| Symbols change after ck2 in the lane (ps) | 31.25 | 146 (window's late end) | 16 (early end) | 16 to 146 |
| Codes zq_up, zq_down, dac_msb, dac_lsb, trim, ladder scale (model) | 13, 12, 41, 42, 32, 38 | 25, 22, 36, 37, 32, 42 | 5, 5, 44, 46, 32, 41 | found by the logic |
| Cold training and wake from idle (model) | 9.16 us, 7.5 ns | 9.23 us, 7.5 ns | 9.21 us, 7.5 ns | at most 10 us and 100 ns |
| Comparator decisions in training (model) | 216 | 220 | 219 | |
| Cold starts of 20 on the corner's table that missed (model, blocks bench) | 0 | 0 | 0 | at most 1 (project row) |
| Comparator noise, input network on level and pad comparisons and the comparator's own estimate (schematic, uV rms) | 231, 181 | 248, 200 | 233, 187 | |
| Swing at the pad, FFE off (schematic, Vppd) | 0.738 | 0.704 | 0.781 | at least 0.50 at ss |
| RLM after trim, and at the reset codes (schematic) | 1.000, 0.996 | 0.998, 0.996 | 0.997, 0.997 | at least 0.95 (0.97 stretch) |
| Single-ended impedance, all levels, injection on, FFE off and each tap at its largest (schematic, ohm) | 48.9 to 51.7 | 46.6 to 50.9 | 48.7 to 50.6 | 45 to 55 |
| De-emphasis, post-1 at its largest (6 slices and 8 quarters) and taps off (schematic, dB) | 22.4, -0.81 | 23.0, -0.91 | 22.3, -0.69 | 0 to at least 7 at ss |
| De-emphasis, post-2 at 8 quarters and at one (schematic, dB) | 2.27, 0.23 | 2.27, 0.23 | 2.28, 0.24 | |
| Latency, first symbol to far end (UI) | 15.0 | 15.4 | 14.8 | |

An eye's width in this table is the span of sampling phases, around that eye's best phase, over which its lowest sample of the upper level stays above its highest sample of the lower level (by more than 25 mV in the second width row), so the threshold is free at each phase; each row gives the narrowest of the three eyes. It is not the opening at a fixed slicer threshold, which is never wider and which the lane does not measure.

| Figure | Value | Specification | Run |
|---|---|---|---|
| Routed logic: routing violations, derate | 0, 5% | 0, at least 5% | the CI run (bench flow) |
| Routed logic: worst setup and hold slack, slow corner, ck2 uncertainty 10 ps | 10.8 ps, 19.7 ps | no negative slack | the CI run |
| Routed logic: worst setup and hold slack, fast corner, ck2 uncertainty 10 ps | 59.9 ps, 7.7 ps | no negative slack | the CI run |
| Routed logic: msb and lsb change after ck2, earliest at fast and latest at slow | 63.5 ps, 125.2 ps | 26 ps to 136 ps (the window 16 to 146 ps less 10 ps of uncertainty) | the CI run |
| Routed logic core area | 1321 um2 | (reported) | the CI run |
| Channel loss at 8 GHz, pulse against S21 | 6.000 dB, 0.024% | 5.7 to 6.3 dB, at most 5% | the CI run |
| Channel return loss 0.1 to 20 GHz, one line at 100 MHz | 26.4 dB, 54.7 ohm | (stretch rows, 25 dB, 45 to 55 ohm) | the CI run |
| Serialiser order, symbols 31 ps after ck2, and alternating between the window's ends with ck2 6 ps off and 0.30 fF | 0 wrong at every corner, post-2 included | (project rows serialiser_order and serialiser_window) | the CI run |
| Serialiser: least setup margin at a retiming flop, nominal and window | 46.2 ps, 24.6 ps at ss (worst corner) | at least 10 ps (project rows) | the CI run |
| Serialiser: largest held-node excursion, nominal and window | 14.27%, 21.15% of VDD at ss | at most 33% (project rows) | the CI run |
| Isolated pulses at the mux outputs and the leg gates, every corner, 0.15 and 0.30 fF | 57.0 to 65.9 ps and 57.0 to 65.6 ps | 56.5 to 68.5 ps (project rows) | the CI run |
| Injection, largest deviation 1 to 8 UI after a level step, at each DAC's outputs, tt/ss/ff | 3.40, 3.20, 3.76% | at most 5% (project row) | the CI run |
| Comparator trim range, tt and least at any corner or crossing | 51.9/50.3 mV, 43.4 mV at ss and 0 C | at least 40 mV each way (project rows) | the CI run |
| Replica against main driver at the reset codes, tt | 1.99 mV | at most 2.5 mV (project row) | the CI run |
| Logic bench failures, cases, outputs unknown after reset, cold starts missed of 20 | 0, 21, 0, 0 | 0, at least 5, 0, at most 1 | the CI run (model) |
| Replica mismatch, 8 seeds, 20 mV between paired devices: impedance after trim, tt and ss | 47.8 to 51.8 ohm, 46.4 to 51.0 ohm | 45 to 55 ohm (project rows) | the CI run (bench replica) |
| Replica mismatch: worst RLM after trim, seeds ending on a flag, tt and ss | 0.990 and 0.972, 0 of 8 and 1 of 8 | at least 0.95 and none (stretch rows, the second missed at ss) | the CI run (bench replica) |
| Replica against main driver at the trained codes, worst corner | 4.56 mV at ss | at most 2.5 mV (stretch, missed) | the CI run |
| Pad pass: averaging error through the pad arms at ss, levels 3 and 2 | 0.035 mV | at most 0.5 mV (project row) | the CI run |
| Pad pass: transistor trips against the model's, scale and dac_lsb, tt and ss | 0 and 0 codes, 0 and 2 codes | at most 8 codes (project rows) | the CI run |
| Pad pass missed with the far end terminated, every corner | 0 | 0 (project row) | the CI run (model) |
| Device area estimate of the transmitter | 4166 um2 | (reported) | the CI run |

`make release` runs the same command with the release bars, which fail while any item stays open. The CI run ended `SIGNOFF PASS` (specification 79 of 79, faults 7 of 7), so no binding row stood open. The stretch rows that it missed gate nothing and are listed above.

The comparator sees the thermal noise of its input network (replica or pads, ladder, averaging arms, selects and swap) as well as its own. The input network deck gives each kind of comparison its noise and time constant at every corner, and the model adds that noise to the comparator's own on every decision. In the CI run the level and pad comparisons carry 231, 248 and 233 uV rms at tt, ss and ff, against the comparator's own estimate of 181, 200 and 187 uV rms. The sequencer takes a majority of three decisions at bits 1 and 0 of every level and pad search, so training takes 9.05 to 9.63 us depending on the votes (doc/registers.rst, Training time).

The logic bench in the CI run trained on the committed model tables, which the blocks stage of the clean-clone CI run of 2026-12-23, 00:16 UTC (commit b19152c) wrote. It found the lane's codes at tt (13, 12, 41, 42, trim 32 and scale 38) in 9.16 us with 216 decisions, and all 20 of its cold starts calibrated. The lane and blocks benches train on the tables of their own block runs at every corner, and the blocks bench's 20 cold starts on each corner's table all calibrated.

In `make energy-split` (2026-12-22, 00:48 UTC, on the circuits and codes of the CI run of that time, before the input network change) the energy splits at tt into 75.0% for the driver slices and quarter segments (pre-drivers, tap selects and the SST legs into the line), 14.7% for the injection DACs and their steering, 4.9% for the muxes of main and post-1, 3.7% for the post-2 muxes with their clock buffers and matching loads, 1.0% for the other local clock buffers and 0.7% for the serialiser (doc/datasheet.rst, Energy).

With every wire load doubled to 0.30 fF (`make wire-load`, doc/wire_load.rst, 0.30 fF runs of 2026-12-22, 01:10 to 01:16 UTC, on the circuit before the input network change), the lane carried PRBS7 with no error at every corner, with 74.0, 95.9 and 105.3 mV of eye at ss, tt and ff, and every binding row of the blocks stage kept a margin at every corner. The doubled load cost 23.3 mV of eye at ss, against 7.5 mV before the second post tap, and there the chosen FFE setting gave less eye than the reset setting (74.0 against 81.1 mV). The model, which does not see the wire load, then read 51.9% high at ss (doc/datasheet.rst, Doubled wire load). These runs were not repeated after the input network change. The serialiser order deck's window rows run at 0.30 fF in CI.

A short run proves no low error rate: the lane compares 127 symbols (254 bits) at each corner, and ngspice's devices are silent in transient, so no error rate is claimed from the transistors. The model's bit error rate is an estimate that assumes 1 mV rms of noise at the receiver and 0.01 UI rms of jitter (doc/link_budget.rst).

### FFE

The driver's FFE has three taps, each a static setting of the register block. Slices 0 to 5 of each pad take main or inverted post-1 data, slices 6 to 13 main data only, and slices 14 and 15 are cut into eight quarter segments that each take main, inverted post-1 or inverted post-2 data. A tap's weight is its share of the SST part of the swing, and the injection follows main data only. Every slice and segment drives the pad in every setting, so the impedance does not change with it.

| Tap | Step | Range | Register field | Reset |
|---|---|---|---|---|
| Post-1 | 1/16 (slice), 1/64 (quarter) | 0 to 0.5 | TAP.POST_SLICES [2:0] 0 to 6, FINE_TAP.POST1_QUARTERS [3:0] 0 to 8 | 4/16 |
| Post-2 | 1/64 (quarter) | 0 to 0.125 | FINE_TAP.POST2_QUARTERS [11:8], 0 to 8 less POST1_QUARTERS | 0 |
| Main | 1/64 | 0.5 to 1 | the rest | 12/16 |

The blocks and lane benches choose the setting with the widest worst-case eye on the corner's model table (`make ffe-choice`). On the CI run's tables that is post-1 12/64 and post-2 1/64 at every corner (TAP 3, FINE_TAP 0x100), with 82.2, 76.0 and 87.0 mV of worst-case eye on the tables at tt, ss and ff, against 73.3, 67.6 and 77.5 mV for the best single tap (post-1 14/64) and 66.1, 63.6 and 70.6 mV for the reset setting. In the CI run the lane gives 96.9 mV of far-end PRBS7 eye at ss on the chosen setting, where the model gives 112.7 mV. The comparison with the best single tap was made on the circuit before the input network change and was not repeated. There the gain on transistors at ss was smaller than in the model, 97.3 mV of eye on the chosen setting against 94.6 mV on the best single tap (`make ffe-compare`, 2026-12-22 00:48 UTC, doc/ffe_compare.txt), where the model gave 112.4 and 104.6 mV. Lane runs on more settings of that circuit showed that one quarter on post-2 adds 7.6 mV on transistors, and that the transistors carry about 5.5 mV a level step more first-post-cursor ISI than the model, from the quarter segments' and the injection DACs' slower charge, so the model asks for too little post-1. Post-1 14/64 with post-2 1/64 gave 102.1 mV at ss (doc/datasheet.rst, FFE). The post-2 path (two pulse muxes, four clock buffers and their matching loads) cost 0.0085 pJ/b at tt in the energy split of that circuit.

### Run time

`bash .ci/run` prints the CPU minutes of everything that it ran (user and system time, faults and OpenROAD's threads included) beside its wall time, against the 150 CPU minutes that the project allows itself. The CI run printed "ci: wall time 1174 s (19 min), CPU time 6454 s (107 min)", with little else on the machine. Beside the work of the earlier runs below, it runs the input network deck in the calibration stage of every blocks and lane run, 20 cold starts on each corner's table in the blocks bench, and the majority votes in every training of the model, and the comparator deck drives the comparator through the input network. Side by side on the same machine, a clean-clone CI run of commit ff0f199 (before the input network change), started right after it at 01:32 UTC with little else running, printed "ci: wall time 933 s (15 min), CPU time 5473 s (91 min)", so the change costs about 16 CPU minutes (18%). Most of it is the replica deck's clocked comparator, which now holds each setting for three clock cycles (569 s of its run against 244 s), the mismatch bench and the blocks runs under the rext fault with the input network deck on every seed and corner, and the comparator deck's larger netlist. The CI run of 2026-12-22, 00:48 UTC (commit 60abbe1), on the circuit before the input network change, printed "ci: wall time 1181 s (19 min), CPU time 6069 s (101 min)" with three more lanes (`make ffe-compare` and `make energy-split`) running beside it. The quiet CI run before the second post tap (2026-12-21, 21:06 UTC, commit eb86578) printed "ci: wall time 844 s (14 min), CPU time 4283 s (71 min)". The second tap added the quarter segments to every deck that holds the driver, two muxes and four clock buffers with their loads to the order deck and the lane, a longer de-emphasis transient and a seventh fault on the order deck. The 21:06 UTC run had the replica mismatch bench at tt and ss, the pad network and trip decks and a sixth fault added since the quiet CI run of 13:48 UTC on commit dacee26, which printed "ci: wall time 936 s (15 min), CPU time 4774 s (79 min)". The runs of 16:35 and 17:18 UTC, with other work beside them, printed 94 and 96 CPU minutes. The same work printed 142 CPU minutes on a fresh machine and 164 on a loaded one before the two cuts below, and the benches that did not change ran about 1.7 times faster at 13:48 UTC than on that fresh machine (comparator deck 4.7 against 7.9 minutes, replica_levels 5.1 against 8.9), so absolute CPU time moves a lot between machines. The cuts:

- The flow stops before routing a layout whose setup slack at the slow corner is below -30 ps after the clock tree (doc/flow.rst). The layout fault's flow, which fails there at -75.3 ps, took 2.1 minutes instead of 14.4 to 16.7.
- The driver groups its six tap-selectable slices into two instances with `mult` when its tap setting is static (`static_post` in `spice/driver.sp`), which removes about 400 of the lane's 1,807 devices. The lane's transient at tt took 384 CPU s instead of 489 s (`signoff sim signoff/novrlm.toml lane --corner tt`, runs of 13:10 and 13:23 UTC), its eye moved by 0.1 mV, and the order deck's figures did not move beyond 0.01 ps. The driver, de-emphasis and replica decks tie every tap input to one node and group the six slices into one instance.

`python3 bench/run_times.py RUN` lists the wall time of each run in a signoff run folder. Runs on one thread read close to their CPU time on a quiet machine, and the replica mismatch bench (two seeds at once) prints its own CPU time. From the CI run, with little else on the machine:

| Part | Runs | Wall min |
|---|---|---|
| lane (calibration stage and transient) | 3 | 22.4 |
| serialiser order deck under each of its two faults | 6 | 18.8 |
| serialiser order deck, nominal and window runs | 6 | 14.3 |
| replica mismatch bench at tt and ss, 8 seeds two at a time | 2 | 14.2 |
| blocks bench under the rext fault | 3 | 11.1 |
| flow | 1 | 9.7 |
| replica_levels deck | 1 | 9.5 |
| blocks bench | 3 | 8.5 |
| comparator deck, three corners and two crossings | 5 | 4.6 |
| injection deck | 3 | 2.3 |
| logic bench and its two faults | 3 | 1.6 |
| flow under the layout fault, stopped before routing | 1 | 1.4 |
| pad network deck and its fault | 2 | 0.4 |
| channel | 1 | 0.1 |
| all runs | 40 | 118.8 |

The lane simulates 10.8 ns (345 bits) at a largest step of 2 ps, which moved the eye at tt by 0.6 mV and its width by 0.0003 UI against 1 ps. In the CI run its transient took 310, 304 and 321 CPU s at tt, ss and ff (about 0.9 s a bit), and the calibration stage before it, without the offset and target cases and the cold starts that only the blocks bench runs, 61 to 66 s. The replica mismatch bench printed 696 and 685 CPU s at tt and ss. Slices 6 to 13 of each pad are one instance with mult=8, slices 0 to 5 two instances and the quarter segments at most three on the lane's static tap setting.

## Using it

You need ngspice 45, xschem, Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3.11, and `signoff`, the project's sign-off command, installed on this machine (read `signoff help`). `make setup` installs gawk, numpy and pytest where they are missing and stops with a message when one of the EDA tools is not on the machine, and `make test` and `make lane` run it first. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells into `build/cells/` and adds the wire load {cwire*cscale} to every net |
| `make test` | lints the logic (`verilator --lint-only -Wall`), synthesises it (yosys, no latch allowed) and runs the measurement, model and script tests (pytest) |
| `make lane` | runs the calibration stage and the transistor lane at tt through `signoff sim` (about 11 minutes of one core) |
| `make blocks` | runs the blocks bench alone at tt (about 3 minutes) |
| `make wire-load` | runs blocks and lane at every corner with every wire load doubled, and writes doc/wire_load.rst against the last whole signoff run |
| `make model-tables` | copies the model tables of the last whole signoff run to `model/tables/` |
| `make crossed-corners` | runs the short block benches at the crossings of the corners' ranges (doc/crossed_corners.rst) |
| `make flow` | runs the logic's OpenROAD flow and its slow and fast timing into `build/flow` (about 25 minutes on one thread, or 15 with `FLOW_CORES=2`, doc/flow.rst) |
| `make energy-split` | runs the lane at tt with one supply source a block group, and prints the energy of each |
| `make ffe-choice` | prints the FFE setting chosen on each committed model table and the worst-case eye against the post-2 weight |
| `make ffe-compare` | runs the lane at ss on the best single-tap and the best two-tap FFE setting (`NOVRLM_FFE=single` and `two`) and writes both eyes to doc/ffe_compare.txt (two lane runs at once on two cores, not run in CI) |
| `make model-tables`, `make link-budget`, `make training-doc`, `make eye-doc`, `make layout-doc`, `make datasheet-tables` | after a whole signoff run: copy its model tables, then rewrite the link budget and bathtub, the training trace, the eye picture, the routed-logic picture and the results table of the datasheet |
| `make release` | `signoff run signoff/novrlm.toml --release`, which fails while any item stays open |
| `make channel-doc` | reruns the channel bench and rewrites doc/channel.rst and its plot |
| `python3 bench/logic.py` | runs the logic bench on the model with the tt table (about a minute) |
| `signoff run signoff/novrlm.toml` | every bench at every corner, held to the specification |
| `bash .ci/run` | what CI runs: installs, builds, tests, signs off, prints the pending list and its CPU and wall time |
| `python3 bench/run_times.py build/signoff/novrlm` | after a whole signoff run: the wall time of each of its runs, bench by bench |

## Benches

| Bench | What it prints |
|---|---|
| blocks | the calibration stage and the trained-code decks: the input network's noise and time constant for each kind of comparison, trained codes, the FFE setting chosen on the corner's table and its worst-case eye there, swing, RLM before and after trim, impedance, de-emphasis, replica against main levels, training and wake time, the model's eye, the logic bench's half-step and target cases and 20 cold starts on the corner's table (cold starts missed), the pad pass's trip codes on transistors against the model's at tt and ss, and the area estimate |
| lane | the calibration stage and its FFE setting, then bit errors, compared symbols, eye height and width (also at 25 mV), energy per bit, latency and the model's agreement of the whole transistor lane with PRBS7 through pads and channel |
| replica | the trim over eight fixed seeds with a 20 mV threshold offset between paired devices: each seed's codes with its pad pass (ladder scale, the replica's and the pads' dac_lsb, pad miss), RLM, impedance and ten cold starts, and the worst |
| channel | insertion loss at 8 GHz, pulse error against S21, and the eye budget for post-tap settings 0 to 6 |
| serialiser_order | symbol order at the six mux outputs for eight distinct symbols into the driver's slices and quarter segments, the time from each post-2 window's close to its stream's change, the post edges against main, the quarter gates against the coarse gates, the least setup margin at every retiming flop, the largest held-node excursion, the narrowest and widest isolated pulses at the mux outputs and leg gates, out-to-outb skew, and latency; nominal, and with the words alternating between the window's ends, ck2 skewed and 0.30 fF |
| injection_dac | DAC currents at five codes, MSB to LSB and main to replica ratios, output resistance, the largest current deviation 1 to 8 UI after a pad step, and code settling |
| comparator | the comparator driven through the input network cell on its outer selects: trim range and steps, offset at code 32, clock to valid with 1 mV, its own input noise (estimate), energy per decision and current with enable low, also at two crossings of the corners |
| replica_levels | main and replica levels at the same codes, ladder targets, trip codes with decisions 16 codes apart and with the swap, the rext and pull-down nodes against the zq codes, and the disabled current |
| pad_network | the main pads' levels 3 and 2 through the channel at DC and the weight of every bit of both DACs on them, the ladder's scale at every code, and the comparator's input through the pad arms at all four levels with its averaging error |
| logic | the logic bench on the model: failures, cases, outputs unknown after reset, training time, decisions, wake time, cold starts calibrated and missed, trained codes, the trim's residual offset, split votes in the noise case and the model's link budget |
| flow | the logic through the stock OpenROAD flow on asap7: routing violations, the derate, the symbol window and ck2's uncertainty, setup and hold slack at the slow and fast corners, the core area and the output window of msb and lsb after ck2 |

## Status

The lane carries PRBS7 on transistors at every corner on the codes that the real logic finds in the model, the model takes its table from block runs at the same corner in the same run, and the logic goes through the stock OpenROAD flow with no violation and no negative slack at the slow and fast corners. Every binding row of the specification is met at its corners. The driver runs a three-tap FFE in steps of 1/64 on the setting chosen from each corner's model table. The model's comparator carries the noise of its input network as well as its own, and in the CI run every train case and all 20 cold starts on each corner's table calibrate. Training ends with a pad pass that trims the ratio of the main pads' own levels against the reference ladder, so the trimmed RLM no longer rests on the replica's injection matching the main driver's. With 20 mV between paired devices the worst seed reads 0.990 at tt and 0.972 at ss in the CI run, against 0.912 before the pad pass (doc/mismatch.rst). In that run one seed at ss (seed 5) ends training with CAL_TIMEOUT and its injection codes back at DEFAULTS (dac_msb 40, dac_lsb 43), so its pad pass does not run and the stretch row that counts such seeds is missed. Of the ten cold starts of each seed, 75 of 80 at tt and 73 of 80 at ss calibrate, and one at ss ends on a pad miss. No row holds these cold starts, and the misses of this run were not traced. On the circuit before the input network change, 4 of 80 cold starts at ss ended off the model's ideal dac_lsb, because a DAC bit can then weigh less than the bits below it and the swapped searches may end on different crossings (doc/mismatch.rst, Cold starts). The stretch rows that are missed (replica against main driver at the trained codes, and seeds ending on a flag under mismatch) are printed and gate nothing, and `signoff/pending` lists what stays open. The design review and its coverage are in doc/design_review.rst, and the failures met while building are in doc/failures.rst. The CI run cost 107 CPU minutes with little else on the machine, under the 150 that leave a 2-core machine room to spare (Run time). On the circuit before the input network change the chosen FFE gained 2.7 mV of eye at ss on transistors over the best single tap, where the model gave 7.8 mV. The model's agreement at ss is 16.3% in the CI run against the 20% row, because the model's single pulse response misses the slower charge of the quarter segments and the injection DACs (doc/datasheet.rst, FFE). The logic flow takes about 9 to 18 CPU minutes against the 8 that were aimed at, which is out of reach with the stock router on this logic, and `signoff/pending` lists it (Run time, doc/flow.rst).
