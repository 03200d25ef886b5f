#!/usr/bin/env python3
"""Model parameter table"""

import argparse
import dataclasses
import datetime
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "novrlm.limits.toml"
PULSE_CSV = ROOT / "doc" / "pulse_response.csv"
DRIVER_DECK = ROOT / "bench" / "driver_zout.sp"
BENCHES = ("comparator", "replica", "injection_dac", "driver_zout", "pad_network", "input_noise")
# Comparisons of the sequencer, each with its own network at the comparator's inputs
INPUT_KINDS = ("offset", "zq_up", "zq_down", "level_outer", "level_inner", "pad_outer", "pad_inner")
ZQ_CODES = 32
DAC_BITS = 6
PULSE_MAX = 128
UI_PS = 62.5
PHASE_OFFSETS_PS = [-30.0 + 2.5 * index for index in range(25)]
REXT_OHM = 400.0
LOAD_OHM = 100.0
REPLICA_SCALE = 8.0
REPLICA_DECK = ROOT / "bench" / "replica.sp"
SCALE_CODES = 64
SCALE_MID = 32
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def log(text):
    print(f"make_table: {text}", file=sys.stderr, flush=True)


# Figures

class Figures:
    """Figures of one bench, each read as "name = value" from its log

    A log may print other names many times (loop variables, chatter), so a name is
    judged only when it is asked for: it must be a number, printed with one value.
    """

    def __init__(self, bench, source, values, garbled=None):
        self.bench = bench
        self.source = source
        self.values = {name: value if isinstance(value, list) else [value] for name, value in values.items()}
        self.garbled = garbled or {}

    def __call__(self, name):
        if name in self.garbled:
            raise TableError(f"{self.source}: {self.bench} figure {name} is not a number ({self.garbled[name]!r})")
        if name not in self.values:
            raise TableError(f"{self.source}: {self.bench} printed no figure {name}")
        values = self.values[name]
        if any(value != values[0] for value in values):
            raise TableError(f"{self.source}: {self.bench} printed {name} with {len(set(values))} values, "
                             f"{values[0]} and {next(value for value in values if value != values[0])}")
        return values[0]

    def has(self, name):
        return name in self.values or name in self.garbled

    def names(self):
        return list(self.values) + list(self.garbled)


def read_figures(bench, path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no log for bench {bench}")
    values, garbled = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            garbled[name] = text
            continue
        if not math.isfinite(value):
            garbled[name] = text
            continue
        values.setdefault(name, []).append(value)
    if not values and not garbled:
        raise TableError(f"{path}: no figures in the log of bench {bench}")
    return Figures(bench, str(path), values, garbled)


def find_log(bench, corner, root=ROOT):
    """Newest run.log of a bench at a corner, from any signoff sim or run folder"""
    candidates = list((root / "build" / "signoff").glob(f"*/spec/{bench}/{corner}/run.log"))
    if not candidates:
        raise TableError(f"no run.log of bench {bench} at {corner} under build/signoff "
                         f"(run signoff sim CONFIG {bench} --corner {corner})")
    return max(candidates, key=lambda path: path.stat().st_mtime)


@dataclasses.dataclass
class Pulse:
    """UI-spaced pulse response at one or more sampling phases"""
    first: int
    main_ps: float
    offsets: list
    samples: list
    tails: list


def read_pulse(path=PULSE_CSV):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no pulse response")
    tail = None
    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            match = re.search(r"beyond the last row add up to\s+(\S+?)\.?$", line)
            if match:
                tail = float(match.group(1))
            continue
        if not line.strip():
            continue
        if header is None:
            header = [name.strip() for name in line.split(",")]
            if header != ["cursor", "time_ps", "h"]:
                raise TableError(f"{path}:{number}: header {header}, expected cursor,time_ps,h")
            continue
        fields = line.split(",")
        if len(fields) != 3:
            raise TableError(f"{path}:{number}: {len(fields)} fields")
        try:
            cursor, time_ps, value = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable row {line!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value {fields[2]!r} is not finite")
        if rows and cursor != rows[-1][0] + 1:
            raise TableError(f"{path}:{number}: cursor {cursor} does not follow {rows[-1][0]}")
        rows.append((cursor, value, time_ps))
    if tail is None:
        raise TableError(f"{path}: no line giving the sum beyond the last row")
    main = [time_ps for cursor, _, time_ps in rows if cursor == 0]
    if not main:
        raise TableError(f"{path}: no main cursor")

    # Drop the zero precursors
    while rows and rows[0][1] == 0.0 and rows[0][0] < 0:
        rows.pop(0)
    if len(rows) > PULSE_MAX:
        tail += sum(value for _, value, _ in rows[PULSE_MAX:])
        rows = rows[:PULSE_MAX]
    return Pulse(rows[0][0], main[0], [0.0], [[value for _, value, _ in rows]], [tail])


def read_record(path, pulse, offsets=PHASE_OFFSETS_PS):
    """The same pulse at several phases, from the channel bench's 0.5 ps record

    Cursor c of a phase is sampled at the csv's main cursor time plus c UI plus the
    phase offset. The sum of all UI samples is the same at every phase, so each
    phase's tail is that sum less its kept samples.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no channel pulse record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != ["time", "source", "bare", "symbol"]:
        raise TableError(f"{path}: header {lines[0] if lines else None}, expected time source bare symbol")
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError:
        raise TableError(f"{path}: unreadable row") from None
    if any(len(row) != 4 or not all(math.isfinite(value) for value in row) for row in rows) or len(rows) < 3:
        raise TableError(f"{path}: rows of the wrong length, or values that are not finite")
    step_ps = 1e12 * (rows[1][0] - rows[0][0])
    if any(abs(1e12 * (rows[index + 1][0] - rows[index][0]) - step_ps) > 1e-6 for index in range(len(rows) - 1)):
        raise TableError(f"{path}: the time step is not uniform")

    total = pulse.tails[0] + sum(pulse.samples[0])
    count = len(pulse.samples[0])
    samples, tails = [], []
    for offset in offsets:
        phase = []
        for cursor in range(pulse.first, pulse.first + count):
            position = (pulse.main_ps + cursor * UI_PS + offset) / step_ps
            index = round(position)
            if abs(index - position) > 1e-6 or not 0 <= index < len(rows):
                raise TableError(f"{path}: no sample at {pulse.main_ps + cursor * UI_PS + offset} ps")
            phase.append(rows[index][3])
        samples.append(phase)
        tails.append(total - sum(phase))
    middle = offsets.index(0.0) if 0.0 in offsets else None
    if middle is not None and any(abs(a - b) > 1e-5 for a, b in zip(samples[middle], pulse.samples[0])):
        raise TableError(f"{path}: the record does not match the pulse response at its own phase")
    return Pulse(pulse.first, pulse.main_ps, list(offsets), samples, tails)


def corner_values(corner):
    """Supply and resistor scale of a corner"""
    limits = tomllib.loads(LIMITS.read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == corner:
            return float(entry["vdd"]), float(entry.get("params", {}).get("rscale", 1.0))
    raise TableError(f"{LIMITS}: no corner {corner}")


def driver_codes(deck=DRIVER_DECK, rscale=1.0):
    """Codes the driver deck runs at, from its .param lines"""
    return deck_codes(deck, rscale, "")


# Fits

def injection_pad_v(vdd):
    """Pad voltage of the injection deck's static figures"""
    return 0.55 if abs(vdd - 0.7) < 1e-3 else 0.75 * vdd + 0.0375


def fit_injection(figures):
    points = []
    for name in figures.names():
        match = re.fullmatch(r"i_code(\d+)_ua", name)
        if match:
            points.append((int(match.group(1)), figures(name)))
    if len(points) < 2:
        raise TableError(f"{figures.source}: injection_dac printed fewer than two i_code*_ua figures")
    points.sort()
    count = len(points)
    mean_code = sum(code for code, _ in points) / count
    mean_current = sum(current for _, current in points) / count
    spread = sum((code - mean_code) ** 2 for code, _ in points)
    step = sum((code - mean_code) * (current - mean_current) for code, current in points) / spread
    zero = mean_current - step * mean_code
    worst = max(abs(current - zero - step * code) for code, current in points)
    if step <= 0:
        raise TableError(f"{figures.source}: injection current does not rise with the code")
    return zero, step, worst, [code for code, _ in points]


def injection_conductance(codes, injection):
    """Output conductance of both cells on the high pad at the driver deck's codes"""
    zero, step, rout = injection["zero"], injection["step"], injection["rout"]
    reference = zero + 42 * step
    current = (zero + step * codes["dac_lsb"]) + injection["ratio"] * (zero + step * codes["dac_msb"])
    return current / (reference * rout)


def replica_resistances(replica, vdd):
    up = []
    for code in range(ZQ_CODES):
        node = 1e-3 * replica(f"up_node_mv_{code}")
        if not 0 < node < vdd:
            raise TableError(f"{replica.source}: up_node_mv_{code} = {node * 1e3} mV is outside 0 to VDD")
        up.append(REXT_OHM * (vdd - node) / node)
    reference_code = int(replica("down_zq_up")) if replica.has("down_zq_up") else int(replica("trip_zq_up"))
    if not 0 <= reference_code < ZQ_CODES:
        raise TableError(f"{replica.source}: zq_up code {reference_code} of the pull-down sweep is out of range")
    down = []
    for code in range(ZQ_CODES):
        node = 1e-3 * replica(f"down_node_mv_{code}")
        if not 0 < node < vdd:
            raise TableError(f"{replica.source}: down_node_mv_{code} = {node * 1e3} mV is outside 0 to VDD")
        down.append(up[reference_code] * node / (vdd - node))
    return up, down, reference_code


def ideal_zq_codes(replica, vdd):
    """zq_up and zq_down that the logic's searches settle on, from the replica's node tables

    These are the codes that the model's ideal search picks: the pull-up whose node
    against rext and the pull-down whose node against the pull-up copy come nearest the
    ladder's middle.
    """
    up, down, _ = replica_resistances(replica, vdd)
    middle = 1e-3 * replica("middle_mv") if replica.has("middle_mv") else vdd / 2
    return nearest_zq_codes(up, down, REXT_OHM, middle, vdd)


def nearest_zq_codes(up, down, rext, middle, vdd):
    """The pull-up whose node against rext, then the pull-down whose node against that pull-up, nearest the middle"""
    zq_up = min(range(len(up)), key=lambda code: abs(vdd * rext / (rext + up[code]) - middle))
    zq_down = min(range(len(down)), key=lambda code: abs(vdd * down[code] / (down[code] + up[zq_up]) - middle))
    return zq_up, zq_down


def check_levels(levels):
    """Fail unless the levels are those of a driver and its replica

    The replica's 1/8 legs and injection copy the main driver's, so at one set of codes
    its levels stay within 20% of the main driver's. A wrong scale, a missing
    injection cell or a pad read from the wrong node puts them far apart.
    """
    for level in (2, 3):
        main, copy = levels(f"main_level{level}"), levels(f"replica_level{level}")
        if main <= 0 or abs(copy - main) > 0.2 * main:
            raise TableError(f"{levels.source}: main_level{level} = {main} mV and replica_level{level} = {copy} mV, "
                             "not a driver and its replica")
    for name in ("main_level0", "main_level1", "replica_level0", "replica_level1"):
        levels(name)


def replica_codes(deck, rscale):
    """Codes of the replica deck's level figures, from its .param lines"""
    return deck_codes(deck, rscale, "_code")


def deck_codes(deck, rscale, suffix):
    """Codes from a deck's .param lines, named zq_up, zq_down, dac_msb and dac_lsb plus suffix

    A code may be written as {rscale > A ? X : (rscale < B ? Y : Z)}.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise TableError(f"{deck}: no such deck")
    text = deck.read_text()
    codes = {}
    for name in ("zq_up", "zq_down", "dac_msb", "dac_lsb"):
        match = re.search(rf"^\.param\b[^\n]*?(?<!\w){name}{suffix}\s*=\s*(\{{[^}}\n]*\}}|\d+)", text, re.M)
        if not match:
            raise TableError(f"{deck}: no .param {name}{suffix}")
        value = match.group(1).strip()
        plain = re.fullmatch(r"\{?\s*(\d+)\s*\}?", value)
        chosen = re.fullmatch(r"\{\s*rscale\s*>\s*([\d.]+)\s*\?\s*(\d+)\s*:\s*\(\s*rscale\s*<\s*([\d.]+)\s*\?\s*(\d+)"
                              r"\s*:\s*(\d+)\s*\)\s*\}", value)
        if plain:
            codes[name] = int(plain.group(1))
        elif chosen:
            high, high_code, low, low_code, middle_code = chosen.groups()
            codes[name] = int(high_code if rscale > float(high) else low_code if rscale < float(low) else middle_code)
        else:
            raise TableError(f"{deck}: cannot read .param {name}{suffix} = {value}")
    return codes


def build_table(figures, pulse, vdd, codes, rscale=1.0, replica_deck=REPLICA_DECK, fit=None):
    """Table rows (name, value, origin) from the figures of the six benches

    fit is the figures and deck of a replica run whose levels the model fits, where they
    are not those of the replica bench itself (for example at the trained zq codes).
    """
    comparator, replica = figures["comparator"], figures["replica"]
    injection_figures, driver = figures["injection_dac"], figures["driver_zout"]
    rows = [("vdd", vdd, "corner supply"), ("rext_ohm", REXT_OHM, "off-chip resistor"),
            ("load_ohm", LOAD_OHM, "bench receiver"), ("replica_scale", REPLICA_SCALE, "replica size")]

    # Comparator
    # The model's trim is linear, so it takes the mean step over all 64 codes
    rows.append(("trim_step_mv", comparator("trim_step_mean_mv"), "comparator.trim_step_mean_mv"))
    rows.append(("offset_mid_mv", comparator("offset_mid_mv"), "comparator.offset_mid_mv"))
    rows.append(("resolve_ps", comparator("resolve_ps"), "comparator.resolve_ps"))
    rows.append(("noise_uv_rms", comparator("noise_uv_rms"), "comparator.noise_uv_rms, its own input pair"))
    if comparator("trim_step_mean_mv") <= 0:
        raise TableError(f"{comparator.source}: trim_step_mean_mv must be positive")

    # Input network's noise at the comparator, one pair of rows a comparison
    rows += input_noise_rows(figures["input_noise"])

    # Injection
    zero, step, worst, points = fit_injection(injection_figures)
    injection = {"zero": zero, "step": step, "ratio": injection_figures("ratio_msb_lsb"),
                 "rout": injection_figures("rout_top_ohm")}
    rows.append(("injection_zero_ua", zero, f"injection_dac.i_code*_ua, line through codes "
                 f"{', '.join(map(str, points))}, worst error {worst:.3f} uA"))
    rows.append(("injection_step_ua", step, "same fit"))
    rows.append(("injection_ratio", injection["ratio"], "injection_dac.ratio_msb_lsb"))
    rows.append(("injection_rout_ohm", injection["rout"], "injection_dac.rout_top_ohm, code 42"))
    rows.append(("injection_pad_v", injection_pad_v(vdd), "pad voltage of the injection deck"))
    rows.append(("settle_ns", injection_figures("settle_ns"), "injection_dac.settle_ns, 1% of a code step"))

    # Replica impedance and levels
    up, down, reference_code = replica_resistances(replica, vdd)
    for code in range(ZQ_CODES):
        rows.append((f"replica_up_ohm_{code}", up[code], f"replica.up_node_mv_{code} against rext"))
    for code in range(ZQ_CODES):
        rows.append((f"replica_down_ohm_{code}", down[code],
                     f"replica.down_node_mv_{code} against the pull-up at code {reference_code}"))
    if replica.has("middle_mv"):
        rows.append(("ladder_middle_mv", replica("middle_mv"), "replica.middle_mv"))
    else:
        rows.append(("ladder_middle_mv", 500 * vdd, "VDD/2, the deck printed no middle_mv"))
    rows.append(("target_outer_mv", replica("target_outer_mv"), "replica.target_outer_mv"))
    rows.append(("target_inner_mv", replica("target_inner_mv"), "replica.target_inner_mv"))
    # Levels of the main driver and the replica at the deck's codes, in mV
    # The model fits its level errors to these at load time.
    levels, levels_deck = fit or (replica, replica_deck)
    check_levels(levels)
    fit_codes = replica_codes(levels_deck, rscale)
    for name, code in fit_codes.items():
        rows.append((f"fit_{name}", code, f"{shown(levels_deck)}, the codes of its level figures"))
    rows.append(("fit_main_outer_mv", levels("main_level3"), f"{levels.bench}.main_level3"))
    rows.append(("fit_main_inner_mv", levels("main_level2"), f"{levels.bench}.main_level2"))
    rows.append(("fit_replica_outer_mv", levels("replica_level3"), f"{levels.bench}.replica_level3"))
    rows.append(("fit_replica_inner_mv", levels("replica_level2"), f"{levels.bench}.replica_level2"))

    # Main pads through the pad arms
    rows += pad_rows(figures["pad_network"], replica)

    # Trip codes the replica deck found on transistors, for comparison with the model's
    # The short replica deck of the blocks stage runs no searches
    for name in ("trip_zq_up", "trip_zq_down", "trip_outer_code", "trip_inner_code"):
        if replica.has(name):
            rows.append((f"deck_{name}", replica(name), f"replica.{name}, not used by the model"))
    for name in ("main_level0", "main_level1", "replica_level0", "replica_level1"):
        replica(name)

    # Main driver against the replica
    # The deck's impedance includes the injection cells on the high pad, which are
    # taken out before the legs are compared with the replica.
    for name in ("level0", "level1", "level2", "level3") + tuple(f"zout_{side}{level}" for side in "pn" for level in range(4)):
        driver(name)
    high = injection_conductance(codes, injection)
    up_main = 0.5 * (1 / (1 / driver("zout_p3") - high) + 1 / (1 / driver("zout_n0") - high))
    down_main = 0.5 * (driver("zout_p0") + driver("zout_n3"))
    rows.append(("main_up_factor", up_main / (up[codes["zq_up"]] / REPLICA_SCALE),
                 f"driver_zout.zout_p3 and zout_n0 at zq_up {codes['zq_up']}, injection taken out"))
    rows.append(("main_down_factor", down_main / (down[codes["zq_down"]] / REPLICA_SCALE),
                 f"driver_zout.zout_p0 and zout_n3 at zq_down {codes['zq_down']}"))

    # Channel
    rows.append(("pulse_first_cursor", pulse.first, "pulse response, first nonzero cursor"))
    rows.append(("pulse_count", len(pulse.samples[0]), "cursors kept"))
    rows.append(("pulse_phases", len(pulse.offsets), "sampling phases"))
    for phase, (offset, samples, tail) in enumerate(zip(pulse.offsets, pulse.samples, pulse.tails)):
        rows.append((f"pulse_offset_ps_{phase}", offset, f"phase {phase}, from the pulse response's own phase"))
        for index, value in enumerate(samples):
            rows.append((f"pulse_{phase}_{index}", value, f"phase {phase}, cursor {pulse.first + index}"))
        rows.append((f"pulse_tail_{phase}", tail, f"phase {phase}, sum of the cursors beyond the record"))
    return rows


def input_noise_rows(noise):
    """Differential rms noise and correlation time at the comparator's inputs for each comparison"""
    rows = []
    for kind in INPUT_KINDS:
        for name in (f"input_noise_{kind}_uv_rms", f"input_tau_{kind}_ns"):
            if noise(name) <= 0:
                raise TableError(f"{noise.source}: {name} = {noise(name)} must be positive")
            rows.append((name, noise(name), f"input_noise.{name}"))
    return rows


def pad_rows(pad, replica):
    """Pad table: levels at the pads and each DAC bit's weight on them, the arms' read and the ladder scale

    A bit's weight is the level with the bit set less the level with it clear, the other
    bits at the deck's codes. The read error is the comparator's input, doubled, less the
    pads' level and plus the replica deck's target, at the ladder's middle code.
    """
    rows = [("pad_load_ohm", pad("pad_load_ohm"), "pad_network.pad_load_ohm, receiver and the channel at DC")]
    for name in ("zq_up", "zq_down", "dac_msb", "dac_lsb"):
        rows.append((f"pad_fit_{name}", pad(f"pad_fit_{name}"), f"pad_network.pad_fit_{name}"))
    for name in ("pad_outer_mv", "pad_inner_mv"):
        rows.append((name, pad(name), f"pad_network.{name}"))
    if pad("pad_outer_mv") <= pad("pad_inner_mv") or pad("pad_inner_mv") <= 0:
        raise TableError(f"{pad.source}: pad levels {pad('pad_outer_mv')} and {pad('pad_inner_mv')} mV are not "
                         "an outer and an inner level")
    weights = {}
    for state in ("outer", "inner"):
        for dac in ("msb", "lsb"):
            name = f"pad_{state}_{dac}_bit_mv"
            weights[state, dac] = [pad(f"{name}_{bit}") for bit in range(DAC_BITS)]
            rows += [(f"{name}_{bit}", weight, f"pad_network.{name}_{bit}")
                     for bit, weight in enumerate(weights[state, dac])]
    # Check the bits' signs
    # Every bit of dac_msb raises both levels, every bit of dac_lsb raises the outer and
    # lowers the inner one.
    signs = {("outer", "msb"): 1, ("inner", "msb"): 1, ("outer", "lsb"): 1, ("inner", "lsb"): -1}
    for (state, dac), sign in signs.items():
        if any(sign * weight <= 0 for weight in weights[state, dac]):
            raise TableError(f"{pad.source}: pad_{state}_{dac}_bit_mv_* must all be "
                             f"{'positive' if sign > 0 else 'negative'}: {weights[state, dac]}")
    for level, state, target in ((3, "outer", "target_outer_mv"), (2, "inner", "target_inner_mv")):
        error = pad(f"pad_read_mv_{level}") - pad(f"pad_{state}_mv") + replica(target)
        rows.append((f"pad_read_error_{state}_mv", error,
                     f"pad_network.pad_read_mv_{level} less pad_{state}_mv plus replica.{target}"))
    ratios = [pad(f"ladder_scale_{code}") for code in range(SCALE_CODES)]
    if abs(ratios[SCALE_MID] - 1) > 1e-6 or any(later <= earlier for earlier, later in zip(ratios, ratios[1:])):
        raise TableError(f"{pad.source}: ladder_scale_* must rise with the code and be 1 at code {SCALE_MID}")
    rows += [(f"ladder_scale_{code}", ratio, f"pad_network.ladder_scale_{code}") for code, ratio in enumerate(ratios)]
    return rows


def benches_of(name):
    """Benches whose figures a table value comes from"""
    if name in ("trim_step_mv", "offset_mid_mv", "resolve_ps", "noise_uv_rms"):
        return {"comparator"}
    if name.startswith(("input_noise_", "input_tau_")):
        return {"input_noise"}
    if name.startswith("injection_") or name == "settle_ns":
        return {"injection_dac"}
    if name.startswith(("replica_up_ohm", "replica_down_ohm", "fit_", "target_", "deck_")) \
            or name == "ladder_middle_mv":
        return {"replica"}
    if name.startswith("pad_read_error"):
        return {"pad_network", "replica"}
    if name.startswith(("pad_", "ladder_scale_")):
        return {"pad_network"}
    if name.startswith("main_"):
        return {"driver_zout", "replica", "injection_dac"}
    return set()


# Plan

def plan_figures(vdd=0.70, deck=DRIVER_DECK):
    """Figures that the plan's equations give at tt, in the benches' names"""
    lsb_step = 500.0 / 63
    rout = 10000.0
    # Targets for I_S = 0.95 mA, under the 1 mA ceiling with room for the legs' spread
    current_msb, current_lsb = 0.95 * 2 / 3, 0.95 / 3

    def replica_ohm(code):
        return 8 * 50.0 / (0.75 + code / 52)

    comparator = {"trim_step_mean_mv": 1.3, "offset_mid_mv": 0.0, "resolve_ps": 1000.0, "noise_uv_rms": 400.0}
    replica = {f"up_node_mv_{code}": 1e3 * vdd * REXT_OHM / (REXT_OHM + replica_ohm(code)) for code in range(ZQ_CODES)}
    replica.update({f"down_node_mv_{code}": 1e3 * vdd * replica_ohm(code) / (replica_ohm(code) + replica_ohm(13))
                    for code in range(ZQ_CODES)})
    outer = (vdd + 50 * 1e-3 * (current_msb + current_lsb)) / 2
    inner = (vdd / 3 + 50 * 1e-3 * (current_msb - current_lsb)) / 2
    replica.update({"middle_mv": 500 * vdd, "down_zq_up": 13, "trip_zq_up": 13, "trip_zq_down": 13, "trip_outer_code": 41,
                    "trip_inner_code": 41, "target_outer_mv": 1e3 * outer, "target_inner_mv": 1e3 * inner})
    for prefix in ("main_level", "replica_level"):
        replica.update({f"{prefix}0": -1e3 * outer, f"{prefix}1": -1e3 * inner, f"{prefix}2": 1e3 * inner,
                        f"{prefix}3": 1e3 * outer})

    injection = {f"i_code{code}_ua": lsb_step * code for code in (0, 1, 21, 42, 63)}
    injection.update({"ratio_msb_lsb": 2.0, "rout_top_ohm": rout, "settle_ns": 10.0})

    # Legs of exactly 50 ohm at code 13, with the injection cells beside them
    codes = driver_codes(deck)
    total = lsb_step * (codes["dac_lsb"] + 2 * codes["dac_msb"])
    high = total / (lsb_step * 42 * rout)
    driver = {f"zout_{side}{level}": 50.0 for side in "pn" for level in range(4)}
    driver["zout_p3"] = driver["zout_n0"] = 1 / (1 / 50.0 + high)
    driver.update({"level0": -outer, "level1": -inner, "level2": inner, "level3": outer})

    # Pads on the same levels through the channel, read without error, and the ladder's
    # end resistors with their scale fingers
    def span(code):
        end = 1 / (1 / 1124.0 + code / 163840.0) + 30.0
        return 1 / (2148.0 + 2 * end)

    pad = {"pad_load_ohm": LOAD_OHM + 2 * 1.7, "pad_outer_mv": 1e3 * outer, "pad_inner_mv": 1e3 * inner,
           "pad_read_mv_3": 0.0, "pad_read_mv_2": 0.0}
    pad.update({f"pad_fit_{name}": code for name, code in codes.items()})
    for bit in range(DAC_BITS):
        weight = 2 ** bit * lsb_step * 1e-3
        pad.update({f"pad_outer_msb_bit_mv_{bit}": 50 * weight, f"pad_outer_lsb_bit_mv_{bit}": 25 * weight,
                    f"pad_inner_msb_bit_mv_{bit}": 50 * weight, f"pad_inner_lsb_bit_mv_{bit}": -25 * weight})
    pad.update({f"ladder_scale_{code}": span(code) / span(SCALE_MID) for code in range(SCALE_CODES)})

    # Input network, 100 kohm arms on the level and pad nodes, selects alone on the others
    noise = {}
    for kind in INPUT_KINDS:
        averaged = kind.startswith(("level_", "pad_"))
        noise[f"input_noise_{kind}_uv_rms"] = 1700.0 if averaged else 700.0
        noise[f"input_tau_{kind}_ns"] = 0.15 if averaged else 0.165
    return {bench: Figures(bench, "plan", values, {}) for bench, values in
            (("comparator", comparator), ("replica", replica), ("injection_dac", injection), ("driver_zout", driver),
             ("pad_network", pad), ("input_noise", noise))}


PLAN_ASSUMED = {
    "trim_step_mv": "plan: at most 2 mV, 1.3 mV gives 41.6 mV each way",
    "resolve_ps": "plan: resolves 1 mV in 1 ns at ss",
    "noise_uv_rms": "assumed, above one level-trim LSB",
    "injection_rout_ohm": "assumed",
    "settle_ns": "assumed, a third of the 32 ns the logic allows",
    "ladder_middle_mv": "plan: VDD/2 from an equal-resistor divider",
    "target_outer_mv": "plan: outer level at I_S = 0.95 mA",
    "target_inner_mv": "plan: inner level at I_S = 0.95 mA, equal spacing",
}
PLAN_ASSUMED.update({f"input_noise_{kind}_uv_rms": "assumed, 100 kohm Thevenin with about 1.5 fF"
                     if kind.startswith(("level_", "pad_")) else "assumed, the selects' own noise"
                     for kind in INPUT_KINDS})
PLAN_ASSUMED.update({f"input_tau_{kind}_ns": "assumed, 100 kohm with about 1.5 fF"
                     if kind.startswith(("level_", "pad_")) else "assumed, white noise up to 1/(2 t_int) at 330 ps"
                     for kind in INPUT_KINDS})


# Output

def shown(path):
    """A path as the project names it"""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def run_command(path, bench, corner):
    """The signoff command that leaves a run.log in this folder, as far as its name tells"""
    parts = Path(path).resolve().parts
    folder, bench = parts[-5], parts[-3]
    config = folder.split(".sim.")[0] if ".sim." in folder else folder
    for candidate in (ROOT / "signoff" / f"{config}.toml", ROOT / "build" / "scratch" / f"{config}.toml"):
        if candidate.is_file():
            return f"signoff {'sim' if '.sim.' in folder else 'run'} {shown(candidate)} {bench} --corner {corner}"
    return f"signoff run of configuration {config}, bench {bench} at {corner}"


def write_table(path, rows, heading, notes=None):
    notes = notes or {}
    lines = [f"# {line}" for line in heading]
    for name, value, origin in rows:
        origin = notes.get(name, origin)
        lines.append(f"{name} {value:.9g}  # {origin}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    log(f"wrote {path}, {len(rows)} values")


def read_table(path):
    """Values of a written table by name"""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values[words[0]] = float(words[1])
        except (IndexError, ValueError):
            raise TableError(f"{path}: unreadable line {line!r}") from None
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the model's parameter table")
    parser.add_argument("--out", required=True, help="table to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plan", action="store_true", help="from the plan's equations, not from bench logs")
    parser.add_argument("--log", action="append", default=[], metavar="BENCH=PATH",
                        help="a bench's run.log, in place of the newest one under build/signoff")
    parser.add_argument("--from-plan", action="append", default=[], metavar="BENCH",
                        help="take one bench's figures from the plan (marked in the table)")
    parser.add_argument("--pulse", default=str(PULSE_CSV))
    parser.add_argument("--channel-record", help="the channel bench's channel_pulse.txt, for pulses at 25 phases")
    parser.add_argument("--driver-deck", default=str(DRIVER_DECK), help="deck whose .param line gives the driver's codes")
    parser.add_argument("--replica-deck", default=str(REPLICA_DECK), help="deck whose .param lines give the replica's codes")
    options = parser.parse_args(arguments)

    try:
        vdd, rscale = corner_values(options.corner)
        pulse = read_pulse(options.pulse)
        if options.channel_record:
            pulse = read_record(options.channel_record, pulse)
        codes = driver_codes(options.driver_deck, rscale)
        if options.plan:
            figures = plan_figures(vdd, options.driver_deck)
            heading = ["Model parameters from the plan's equations at tt, written by model/make_table.py --plan.",
                       "Do not edit; rerun the script."]
            rows = build_table(figures, pulse, vdd, codes, rscale, options.replica_deck)
            notes = {name: f"plan, as {origin}" for name, _, origin in rows if "." in origin}
            notes.update(PLAN_ASSUMED)
            write_table(options.out, rows, heading, notes)
            return 0

        explicit = {}
        for item in options.log:
            bench, _, path = item.partition("=")
            if bench not in BENCHES or not path:
                raise TableError(f"--log {item!r}: expected BENCH=PATH with BENCH one of {', '.join(BENCHES)}")
            explicit[bench] = Path(path)
        for bench in options.from_plan:
            if bench not in BENCHES:
                raise TableError(f"--from-plan {bench!r}: not one of {', '.join(BENCHES)}")

        plan = plan_figures(vdd, options.driver_deck)
        figures, sources = {}, []
        for bench in BENCHES:
            if bench in options.from_plan:
                figures[bench] = plan[bench]
                sources.append(f"{bench}: still from the plan's equations (no run at {options.corner})")
                continue
            path = explicit.get(bench) or find_log(bench, options.corner)
            log(f"{bench}: {path}")
            figures[bench] = read_figures(bench, path)
            stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
            sources.append(f"{bench}: {run_command(path, bench, options.corner)}, {shown(path)}, {stamp:%Y-%m-%d %H:%M} UTC")
        rows = build_table(figures, pulse, vdd, codes, rscale, options.replica_deck)
        heading = [f"Model parameters at {options.corner}, written by model/make_table.py from these runs:"]
        heading += [f"  {line}" for line in sources]
        heading += [f"  channel: {shown(options.pulse)}"
                    + (f", phases from {shown(options.channel_record)} ({run_command(options.channel_record, 'channel', 'tt')})"
                       if options.channel_record else ""),
                    "Do not edit; rerun the script."]
        notes = {}
        for name, _, origin in rows:
            planned = benches_of(name) & set(options.from_plan)
            if name.startswith("main_") and planned and "driver_zout" not in planned:
                notes[name] = f"{origin}, over the plan's replica legs" if "replica" in planned else origin
            elif planned:
                notes[name] = f"plan's equations, as {origin}"
        write_table(options.out, rows, heading, notes)
        return 0
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        log(f"error: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
