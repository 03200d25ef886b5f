#!/usr/bin/env python3
"""Transistor lane bench"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import link_budget  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
WORD = 8
EDGE = 15e-12
SOURCE_OHM = 50
PAD_FARAD = 200e-15
RECEIVER_OHM = 100
IREF = 50e-6
LOGIC_INPUT_FARAD = 2e-15
TIME_STEP = 1e-12
# A 2 ps largest step moved the eye at tt by 0.6 mV and its width by 0.0003 UI against
# 1 ps, and cut the transient's CPU time by 30%
MAX_STEP = 2e-12
START = 100e-12

EYE_WIDTH_HEIGHT = 0.025

WARMUP_SYMBOLS = 16
COMPARED_SYMBOLS = 127
SPARE_SYMBOLS = 40
PRBS_SEED = 0x7F

# Word 0 is sent from 4 UI after its ck2 edge, so symbol n leaves near (n + 4) UI
FIRST_SYMBOL = START + 4 * UI
STOP = FIRST_SYMBOL + (WARMUP_SYMBOLS + COMPARED_SYMBOLS + 24) * UI

SDC = ROOT / "flow" / "constraint.sdc"
LEVELS = ["spice/serialiser.sp", "spice/driver.sp", "spice/replica.sp", "spice/transmitter.sp",
          "bench/channel.sp"]

# Supply groups of the energy split, by instance name in the transmitter and the driver
# The driver's own instance is split inside it, so it takes no supply at the top. The
# longest prefix that matches wins, so the post-2 muxes and their clock buffers take
# their own group.
SUPPLY_GROUPS = {
    "spice/transmitter.sp": ("transmitter", [("xck", "clock"), ("xserialiser", "serialiser"),
                                             ("xmux", "mux"), ("xdriver", None),
                                             ("xreplica", "calibration"), ("xcomparator", "calibration"),
                                             ("xck4_post2", "post2"), ("xmux_msb_post2", "post2"),
                                             ("xmux_lsb_post2", "post2"), ("xmux_post2", "post2")]),
    "spice/driver.sp": ("driver", [("xcode", "driver"), ("xslice", "driver"), ("xmain", "driver"),
                                   ("xquarter", "driver"), ("xsteer", "injection"), ("xdac", "injection")]),
}
SUPPLIES = {"clock": "xtx", "serialiser": "xtx", "mux": "xtx", "post2": "xtx", "calibration": "xtx",
            "driver": "xtx.xdriver", "injection": "xtx.xdriver"}
FFE_VARIABLE = "NOVRLM_FFE"


def log(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


def transmitter_ports():
    """Port names of the transmitter, in order, from its .subckt line"""
    ports = None
    for line in (ROOT / "spice/transmitter.sp").read_text().splitlines():
        if line.startswith(".subckt transmitter"):
            ports = [word for word in line.split()[2:] if "=" not in word]
        elif ports is not None and line.startswith("+"):
            ports += [word for word in line[1:].split() if "=" not in word]
        elif ports is not None:
            break
    if not ports or "txp" not in ports:
        raise SystemExit("lane: no .subckt transmitter line with ports in spice/transmitter.sp")
    return ports

def bits_of(value, width):
    return [(value >> index) & 1 for index in range(width)]


def clock_source(name, node, vdd, period, delay):
    width = period / 2 - EDGE
    return [
        f"V{name} {node}_src 0 pulse(0 {vdd} {delay:.4e} {EDGE:.4e} {EDGE:.4e} {width:.4e} {period:.4e})",
        f"R{name} {node}_src {node} {SOURCE_OHM}",
    ]


def quarter_selects(post1_quarters, post2_quarters):
    """Select lines of the eight quarter segments: post-1 from the first, post-2 from the last"""
    selects = {}
    for segment in range(link_budget.QUARTERS):
        selects[f"post1_quarter{segment}"] = segment < post1_quarters
        selects[f"post2_quarter{segment}"] = segment >= link_budget.QUARTERS - post2_quarters
    return selects


def ffe_candidates(text):
    """Settings that NOVRLM_FFE leaves to the choice: every one when unset, those without
    post-2 for "single", those with it for "two", or the one given as
    slices,post1_quarters,post2_quarters"""
    if text is None or not text.strip():
        return None
    if text.strip() in ("single", "two"):
        two = text.strip() == "two"
        return [setting for setting in link_budget.settings() if (setting.post2_quarters > 0) == two]
    try:
        counts = [int(word) for word in text.split(",")]
        if len(counts) != 3:
            raise ValueError("three counts needed")
        return [link_budget.check_setting(link_budget.Setting(*counts))]
    except (ValueError, link_budget.BudgetError) as error:
        raise SystemExit(f"lane: {FFE_VARIABLE}={text!r} is not 'single', 'two' or "
                         f"slices,post1_quarters,post2_quarters ({error})") from None


def data_source(name, node, vdd, values, first_change):
    """PWL of one symbol input, changing WORD symbols apart, 50 ohm source"""
    points = [(0.0, values[0] * vdd)]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        start = first_change + (index - 1) * WORD * UI
        points.append((start, values[index - 1] * vdd))
        points.append((start + EDGE, values[index] * vdd))
    text = " ".join(f"{time:.5e} {volts:.4f}" for time, volts in points)
    return [f"V{name} {node}_src 0 pwl({text})", f"R{name} {node}_src {node} {SOURCE_OHM}"]


def static_source(name, node, level):
    return f"V{name} {node} 0 {{{'vdd' if level else 0}}}"


def split_supplies(text, subckt, groups):
    """A subcircuit whose instances take their vdd from one supply source a group.

    Every source is at vdd, so the circuit is unchanged, and their currents split the
    IP's supply current between blocks. A 0 V meter in series with the shared supply was
    tried first and broke the lane's transient at tt, so each group has its own source.
    """
    out, inside, group, used = [], False, None, []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            out += [f"Vsupply_{name} vdd_{name} 0 {{vdd}}" for name in used]
            inside = False
        elif inside and line[:1].lower() == "x":
            matches = [(len(prefix), name) for prefix, name in groups if words[0].startswith(prefix)]
            longest = max((length for length, _ in matches), default=0)
            matches = {name for length, name in matches if length == longest}
            if len(matches) != 1:
                raise SystemExit(f"lane: instance {words[0]} of {subckt} has no single supply group")
            group = matches.pop()
            if group and group not in used:
                used.append(group)
        elif inside and not line.startswith("+"):
            group = None
        if inside and group and (line[:1].lower() == "x" or line.startswith("+")):
            line = " ".join(f"vdd_{group}" if word == "vdd" else word for word in words)
        out.append(line)
    if not used:
        raise SystemExit(f"lane: no .subckt {subckt} with grouped instances")
    return "\n".join(out) + "\n"


def split_levels(folder):
    """The level files, the transmitter and driver replaced by copies with split supplies"""
    paths = []
    for level in LEVELS:
        if level in SUPPLY_GROUPS:
            subckt, groups = SUPPLY_GROUPS[level]
            copy = Path(folder) / f"split_{Path(level).name}"
            copy.write_text(split_supplies((ROOT / level).read_text(), subckt, groups))
            paths.append(copy)
        else:
            paths.append(ROOT / level)
    return paths


def split_groups():
    """Supply groups that the transmitter and the driver hold, in the order of SUPPLIES"""
    texts = "".join(split_supplies((ROOT / level).read_text(), subckt, groups)
                    for level, (subckt, groups) in SUPPLY_GROUPS.items())
    return [group for group in SUPPLIES if f"Vsupply_{group} " in texts]


def supply_vector(group):
    return f"i(v.{SUPPLIES[group]}.vsupply_{group})"


def symbol_window(sdc=SDC):
    """The symbol window's ends after ck2, in seconds, as the logic's constraints hold them"""
    text = Path(sdc).read_text()
    ends = {}
    for name in ("window_early", "window_late"):
        match = re.search(rf"^set {name} (\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
        if not match:
            raise SystemExit(f"lane: {sdc} sets no {name}")
        ends[name] = float(match.group(1)) * 1e-12
    return ends["window_early"], ends["window_late"]


def symbol_delay(corner_name, sdc=SDC):
    """Time from ck2 to the RTL symbols' change: the window's late end at ss, where the logic
    is slowest, its early end at ff, and half a UI at tt"""
    early, late = symbol_window(sdc)
    return {"ss": late, "ff": early}.get(corner_name, 0.5 * UI)


def lane_deck(vdd, codes, msb_words, lsb_words, stop, split_folder=None, delay=0.5 * UI):
    lines = ["* novrlm lane", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    levels = split_levels(split_folder) if split_folder else [ROOT / level for level in LEVELS]
    lines += [f".include {path}" for path in levels]

    # IP supply, kept apart from the bench sources for the energy figure
    lines += ["Vip vdd 0 {vdd}", "Vgnd vss 0 0"]

    # Clocks, 50 ohm and real edges, ck4 phase k rising k UI after ck2
    for phase in range(4):
        lines += clock_source(f"ck4_{phase}", f"ck4_{phase}", vdd, 4 * UI, START + phase * UI - EDGE / 2)
    lines += clock_source("ck2", "ck2", vdd, 8 * UI, START - EDGE / 2)

    # RTL symbols, changing delay after each ck2 rising edge
    first_change = START + WORD * UI + delay - EDGE / 2
    for position in range(WORD):
        lines += data_source(f"msb{position}", f"msb{position}", vdd,
                             [word[position] for word in msb_words], first_change)
        lines += data_source(f"lsb{position}", f"lsb{position}", vdd,
                             [word[position] for word in lsb_words], first_change)

    # Static settings, the FFE as the logic drives it
    statics = {}
    statics.update({f"tap_post{index}": index < codes["post_slices"] for index in range(6)})
    statics.update(quarter_selects(codes["post1_quarters"], codes["post2_quarters"]))
    for name, width in [("zq_up", 5), ("zq_down", 5), ("dac_msb", 6), ("dac_lsb", 6), ("comparator_trim", 6),
                        ("ladder_scale", 6)]:
        statics.update({f"{name}{index}": bit for index, bit in enumerate(bits_of(codes[name], width))})

    # Calibration off in mission, as the logic leaves it after training
    statics.update({name: 0 for name in ["replica_state0", "replica_state1", "replica_swap",
                                         "replica_mode0", "replica_mode1", "comparator_clock",
                                         "enable", "level_source"]})
    lines += [static_source(name, name, level) for name, level in statics.items()]
    lines.append(f"Iref iref 0 {IREF}")
    lines.append("Rext rext 0 400")

    # Transmitter on nodes named as its ports, the logic's inputs on decision and valid
    # The tap inputs are static and follow the segment layout, so the driver groups its
    # slices and quarter segments.
    lines.append("xtx " + " ".join(transmitter_ports()) + f" transmitter static_post={codes['post_slices']}"
                 f" static_post1_quarters={codes['post1_quarters']} static_post2_quarters={codes['post2_quarters']}")
    lines += [f"Cdecision decision 0 {LOGIC_INPUT_FARAD}", f"Cvalid valid 0 {LOGIC_INPUT_FARAD}"]

    # Pads, channel and receiver
    # The near-end pads are on the die, so they follow cscale; the far-end pads are the receiver's.
    lines += [f"Cpad_txp txp 0 {{{PAD_FARAD}*cscale}}", f"Cpad_txn txn 0 {{{PAD_FARAD}*cscale}}",
              "xchannel txp txn rxp rxn channel",
              f"Cpad_rxp rxp 0 {PAD_FARAD}", f"Cpad_rxn rxn 0 {PAD_FARAD}",
              f"Rreceiver rxp rxn {RECEIVER_OHM}"]

    vectors = " ".join(lane_vectors(split_folder is not None))
    lines += [
        f".save {vectors}",
        "* KLU, because Sparse spends most of the operating point reordering this matrix",
        ".options klu",
        f".tran {TIME_STEP} {stop:.4e} 0 {MAX_STEP}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata lane.dat {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_text):
    deck = folder / "lane.sp"
    deck.write_text(deck_text)
    log(f"ngspice {deck}")
    try:
        blocks.run_ngspice("lane", deck, folder / "lane.log")
    except blocks.BlocksError as error:
        raise SystemExit(f"lane: {error}") from None
    return folder / "lane.dat"


def sent_symbols():
    """PRBS7 bits and their Gray-mapped levels, padded to whole words"""
    total = WARMUP_SYMBOLS + COMPARED_SYMBOLS + SPARE_SYMBOLS
    total += -total % WORD
    bits = measure.prbs7(2 * total, PRBS_SEED)
    return bits, measure.gray_levels(bits)


def lane_vectors(split=False):
    vectors = ["v(rxp)", "v(rxn)", "v(txp)", "v(txn)", "i(vip)"]
    return vectors + ([supply_vector(group) for group in split_groups()] if split else [])


def far_end_eye(datafile, stop, split=False):
    """Waveforms, latency and eye of one lane run"""
    waves = measure.read_wrdata(datafile, lane_vectors(split))
    if waves["time"][-1] < stop * 0.999:
        raise SystemExit(f"lane: transient ended at {waves['time'][-1]:.4e} s, short of {stop:.4e} s")
    bits, levels = sent_symbols()
    far = waves["v(rxp)"] - waves["v(rxn)"]
    delay = measure.latency(waves["time"], far, levels, UI, FIRST_SYMBOL)
    eye = measure.eye(waves["time"], far, levels, delay.time, UI, WARMUP_SYMBOLS, COMPARED_SYMBOLS,
                      heights=(EYE_WIDTH_HEIGHT,))
    return waves, delay, eye


def main():
    # Calibration stage: block decks, the model table and training in the model
    # The blocks bench checks the trained codes on its own short decks, so the lane
    # runs only what its transient and model agreement need.
    try:
        corner = blocks.corner_from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        started = blocks.child_seconds()
        candidates = ffe_candidates(os.environ.get(FFE_VARIABLE))
        if candidates is not None:
            log(f"{FFE_VARIABLE}={os.environ[FFE_VARIABLE]}: choosing from {len(candidates)} FFE settings")
        # The offset and target cases belong to the blocks bench, whose row reads them
        block_figures, codes, _ = blocks.calibrate(corner, margins=False, candidates=candidates)
        block_figures["calibration_cpu_s"] = blocks.child_seconds() - started
    except (blocks.BlocksError, OSError) as error:
        raise SystemExit(f"lane: calibration stage failed, {error}")
    folder = corner.folder
    log(f"corner {corner.name}, trained codes " + ", ".join(f"{name} {value}" for name, value in codes.items()))

    # PRBS7 symbols, Gray-mapped, eight to a word
    bits, levels = sent_symbols()
    msb, lsb = measure.level_digits(levels)
    msb_words = [msb[i:i + WORD] for i in range(0, len(levels), WORD)]
    lsb_words = [lsb[i:i + WORD] for i in range(0, len(levels), WORD)]
    log(f"{len(levels)} symbols generated, {COMPARED_SYMBOLS} compared after {WARMUP_SYMBOLS}, "
        f"transient to {STOP * 1e9:.2f} ns")

    # Latency, eye at one phase, slicing and bit compare at the far end
    started = blocks.child_seconds()
    split = os.environ.get("NOVRLM_SUPPLY_SPLIT") == "1"
    symbol_change = symbol_delay(corner.name)
    log(f"symbols change {symbol_change * 1e12:.1f} ps after ck2")
    deck = lane_deck(corner.vdd, codes, msb_words, lsb_words, STOP, folder if split else None, symbol_change)
    datafile = run_ngspice(folder, deck)
    lane_cpu = blocks.child_seconds() - started
    waves, delay, eye = far_end_eye(datafile, STOP, split)
    log(f"latency {delay.symbols + delay.phase:.3f} UI, correlation {delay.correlation:.4f}")
    decided = measure.decide(eye.samples, eye.means)
    sent = bits[2 * WARMUP_SYMBOLS:2 * (WARMUP_SYMBOLS + COMPARED_SYMBOLS)]
    result = measure.compare(decided, sent)
    log("eye openings " + ", ".join(f"{value * 1e3:.1f}" for value in eye.openings) + " mV, widths "
        + ", ".join(f"{value:.3f}" for value in eye.widths) + " UI")

    # Energy over the window in which the compared symbols leave the transmitter
    window = FIRST_SYMBOL + WARMUP_SYMBOLS * UI
    supplies = ["i(vip)"] + ([supply_vector(group) for group in split_groups()] if split else [])
    energy = measure.energy_pj(waves["time"], sum(waves[name] for name in supplies), corner.vdd, window,
                               window + COMPARED_SYMBOLS * UI, 2 * COMPARED_SYMBOLS)
    blocks_energy = {}
    if split:
        blocks_energy = {f"energy_{group}_pj": measure.supply_energy_pj(
                             waves["time"], -waves[supply_vector(group)], corner.vdd, window,
                             window + COMPARED_SYMBOLS * UI, 2 * COMPARED_SYMBOLS)
                         for group in split_groups()}
        log("energy split " + ", ".join(f"{name} {value:.4f}" for name, value in blocks_energy.items()) + " pJ/b")

    figures = dict(block_figures)
    figures.update({
        "bit_errors": result.bit_errors,
        "symbols": result.symbols,
        "eye_height_mv": eye.height * 1e3,
        "eye_width_ui": eye.width,
        "eye_width_25mv_ui": eye.widths_at[0],
        "energy_pj": energy,
        **blocks_energy,
        "latency_ui": delay.symbols + delay.phase,
        "lane_cpu_s": lane_cpu,
        "lane_cpu_s_per_bit": lane_cpu / (2 * STOP / UI),
    })
    # A closed eye or a failed training leaves nothing to compare
    if "model_eye_mv" not in block_figures:
        log("no model eye, because training failed in the model, so no agreement is printed")
    elif eye.height <= 0:
        log(f"eye closed ({eye.height * 1e3:.1f} mV), so no agreement is printed")
    else:
        figures["model_agreement_pct"] = measure.agreement_pct(block_figures["model_eye_mv"], eye.height * 1e3)
        figures["model_error_pct"] = measure.model_error_pct(block_figures["model_eye_mv"], eye.height * 1e3)
    measure.print_figures(figures)


if __name__ == "__main__":
    main()
