#!/usr/bin/env python3
"""Link budget from the model"""

import argparse
import dataclasses
import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import logic  # noqa: E402
import make_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
UI_PS = 62.5
SLICES = 16
NOISE_V = 1e-3
JITTER_UI = 0.01
WIDTH_BER = 1e-12
# Estimates below this are printed as a bound, because nothing in the model is
# known to such depths
SMALLEST_LOG10 = -30.0
PLOT_FLOOR_LOG10 = -40.0
REQUIRED = ("vdd", "pulse_first_cursor", "pulse_count", "pulse_phases")

# FFE ranges: coarse post-1 slices of 1/16, quarter segments of 1/64 shared by both taps
COARSE_MAX = 6
QUARTERS = 8
RESET_SLICES = 4
# Eyes closer than this are taken as equal, so that rounding never picks a larger weight
TIE_V = 1e-6


class BudgetError(Exception):
    pass


def log(text):
    print(f"link_budget: {text}", file=sys.stderr, flush=True)


# Gaussian tail

def log10_q(x):
    """log10 of the Gaussian tail probability Q(x), without underflow"""
    if x < 30.0:
        return math.log10(0.5 * math.erfc(x / math.sqrt(2.0)))
    # Asymptotic series, relative error below 1e-12 from x = 30 on
    series = 1.0 - x ** -2 + 3.0 * x ** -4 - 15.0 * x ** -6 + 105.0 * x ** -8
    return (-0.5 * x * x - math.log(x * math.sqrt(2.0 * math.pi)) + math.log(series)) / math.log(10.0)


def log10_sum(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BudgetError("no terms to add")
    top = values.max()
    return top + math.log10(np.sum(10.0 ** (values - top)))


def ber_text(ber_log10):
    if ber_log10 < SMALLEST_LOG10:
        return f"below 1e{SMALLEST_LOG10:.0f}"
    mantissa = 10.0 ** (ber_log10 - math.floor(ber_log10))
    return f"{mantissa:.1f}e{math.floor(ber_log10):.0f}"


# Parameter table

@dataclasses.dataclass
class Table:
    path: Path
    heading: list
    values: dict
    offsets: list
    pulses: list
    tails: list
    first: int

    @property
    def run(self):
        """The run that wrote the table, from its first line"""
        line = self.heading[0] if self.heading else ""
        match = re.search(r"on (\d{4}-\d\d-\d\d \d\d:\d\d UTC) from .* in (\S+?):?$", line)
        if match:
            return f"{match.group(2)}, {match.group(1)}"
        if not line:
            raise BudgetError(f"{self.path}: no heading names the run that wrote it")
        return line.rstrip(":")

    def channel_folder(self):
        for line in self.heading:
            match = re.match(r"\s*channel:\s+(\S+)", line)
            if match:
                return Path(match.group(1).rstrip(","))
        raise BudgetError(f"{self.path}: the heading names no channel run")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no parameter table {path}")
    heading, values = [], {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            if not values:
                heading.append(line[1:].strip())
            continue
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BudgetError(f"{path}:{number}: expected a name and a value, got {line!r}")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {name} is not a number ({text!r})") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise BudgetError(f"{path}:{number}: {name} given twice")
        values[name] = value

    # Collect the pulse at every phase
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise BudgetError(f"{path}: no {', '.join(missing)}")
    count, phases = int(values["pulse_count"]), int(values["pulse_phases"])
    if count < 3 or phases < 1:
        raise BudgetError(f"{path}: {count} cursors at {phases} phases")
    offsets, pulses, tails = [], [], []
    for phase in range(phases):
        names = [f"pulse_offset_ps_{phase}", f"pulse_tail_{phase}"] + [f"pulse_{phase}_{k}" for k in range(count)]
        missing = [name for name in names if name not in values]
        if missing:
            raise BudgetError(f"{path}: no {missing[0]}")
        offsets.append(values[names[0]])
        tails.append(values[names[1]])
        pulses.append(np.array([values[name] for name in names[2:]]))
    return Table(path, heading, values, offsets, pulses, tails, int(values["pulse_first_cursor"]))


def channel_loss_db(table, root=ROOT):
    """Loss at 8 GHz from the channel run the table was written from"""
    folder = table.channel_folder()
    if not folder.is_absolute():
        folder = root / folder
    if folder.name.endswith((".csv", ".txt")):
        folder = folder.parent
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise BudgetError(f"{table.path}: its channel run {folder} has no run.log")
    found = set(re.findall(r"^\s*loss_db\s*=\s*(\S+)", log_path.read_text(), re.M))
    if len(found) != 1:
        raise BudgetError(f"{log_path}: loss_db printed with {len(found)} values")
    try:
        loss = float(found.pop())
    except ValueError:
        raise BudgetError(f"{log_path}: loss_db is not a number") from None

    # Refuse a channel run that has been replaced since the table was written
    response = folder / "channel_pulse_response.csv"
    if not response.is_file():
        raise BudgetError(f"{folder}: no channel_pulse_response.csv")
    samples = {}
    for line in response.read_text().splitlines():
        fields = line.split(",")
        if line.startswith("#") or len(fields) != 3 or fields[0] == "cursor":
            continue
        samples[int(fields[0])] = float(fields[2])
    if 0.0 not in table.offsets:
        raise BudgetError(f"{table.path}: no phase at the pulse response's own phase")
    own = table.pulses[table.offsets.index(0.0)]
    for k, value in enumerate(own):
        if abs(samples.get(table.first + k, math.inf) - value) > 1e-5:
            raise BudgetError(f"{response} does not match {table.path} at cursor {table.first + k}, "
                              "so the channel run has changed since the table was written")
    return loss


# Model output

@dataclasses.dataclass
class Trained:
    codes: tuple
    slices: int
    post1_quarters: int
    post2_quarters: int
    levels: tuple
    sst: tuple
    eye_mv: float
    bound_mv: float
    ber_log10: float
    compared: int
    train_us: float
    symbols: list


def read_budget(path):
    """The file the testbench writes under +budget=FILE"""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"the testbench wrote no budget file {path}")
    fields = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        if parts[0] in fields:
            raise BudgetError(f"{path}:{number}: {parts[0]} given twice")
        fields[parts[0]] = parts[1:]
    wanted = {"codes": 5, "post_slices": 1, "post1_quarters": 1, "post2_quarters": 1, "levels": 4, "sst": 4,
              "figures": 4, "train_us": 1}
    try:
        for name, size in wanted.items():
            if len(fields.get(name, [])) != size:
                raise BudgetError(f"{path}: {name} needs {size} values, has {len(fields.get(name, []))}")
        symbols = [int(value) for value in fields.get("symbols", [])]
        if not symbols or symbols[0] != len(symbols) - 1 or any(not 0 <= level <= 3 for level in symbols[1:]):
            raise BudgetError(f"{path}: symbols line garbled")
        figures = [float(value) for value in fields["figures"]]
        return Trained(tuple(int(value) for value in fields["codes"]), int(fields["post_slices"][0]),
                       int(fields["post1_quarters"][0]), int(fields["post2_quarters"][0]),
                       tuple(float(value) for value in fields["levels"]), tuple(float(value) for value in fields["sst"]),
                       figures[0], figures[1], figures[2], int(figures[3]), float(fields["train_us"][0]), symbols[1:])
    except ValueError as error:
        raise BudgetError(f"{path}: unreadable value ({error})") from None


# Channel equations of the model

def tap_weights(slices, post1_quarters=0, post2_quarters=0):
    """Post-1 and post-2 weights as shares of the SST part"""
    return (4 * slices + post1_quarters) / (4 * SLICES), post2_quarters / (4 * SLICES)


def sent_values(symbols, levels, sst, slices, post1_quarters=0, post2_quarters=0):
    """Level sent in each UI, both post taps taken from the SST part and the injection on main data only"""
    post1, post2 = tap_weights(slices, post1_quarters, post2_quarters)
    values = []
    for index, level in enumerate(symbols):
        value = (1.0 - post1 - post2) * sst[level] + (levels[level] - sst[level])
        if index > 0:
            value -= post1 * sst[symbols[index - 1]]
        if index > 1:
            value -= post2 * sst[symbols[index - 2]]
        values.append(value)
    return np.array(values)


@dataclasses.dataclass
class Sampled:
    eye_v: float
    ber_log10: float
    worst_ber_log10: float
    sigma_v: float


def sample_phase(pulse, first, values, symbols, start, stop, noise_v=NOISE_V, jitter_ui=JITTER_UI):
    """Eye and error-rate estimates at one phase, symbols start to stop - 1

    The received sample of symbol n is the sum over cursors of pulse[k] times the
    value sent in UI n - first - k. The slope for the jitter term is the central
    difference of the UI-spaced pulse, as in the model.
    """
    if start - first - len(pulse) + 1 < 0 or stop - first > len(values):
        raise BudgetError(f"symbols {start} to {stop} need samples outside the {len(values)} sent")
    slope_pulse = 0.5 * (np.append(pulse[1:], 0.0) - np.insert(pulse[:-1], 0, 0.0))
    received = np.convolve(values, pulse)
    slopes = np.convolve(values, slope_pulse)
    index = np.arange(start, stop) - first
    received, slopes = received[index], slopes[index]
    sent = np.asarray(symbols[start:stop])

    # Smallest opening between adjacent levels
    if any(not np.any(sent == level) for level in range(4)):
        raise BudgetError("a level is missing from the compared symbols")
    tops = [received[sent == level].max() for level in range(4)]
    bottoms = [received[sent == level].min() for level in range(4)]
    eye = min(bottoms[level + 1] - tops[level] for level in range(3))

    # Average over the symbols, thresholds midway between the level means
    means = [received[sent == level].mean() for level in range(4)]
    sigmas = np.sqrt(noise_v ** 2 + (jitter_ui * slopes) ** 2)
    terms = []
    for value, sigma, level in zip(received, sigmas, sent):
        if level < 3:
            terms.append(log10_q(((means[level] + means[level + 1]) / 2.0 - value) / sigma))
        if level > 0:
            terms.append(log10_q((value - (means[level] + means[level - 1]) / 2.0) / sigma))
    ber_log10 = log10_sum(terms) - math.log10(2.0 * len(sent))
    return Sampled(eye, ber_log10, worst_ber_log10(eye, sigmas.max()), sigmas.max())


def worst_ber_log10(eye_v, sigma_v):
    """Every symbol on the inner edge of the smallest eye, threshold at its centre, Gray coding"""
    if sigma_v <= 0.0:
        raise BudgetError(f"noise of {sigma_v} V")
    return math.log10(0.75) + log10_q(eye_v / (2.0 * sigma_v))


def equalised(pulse, first, tail, weight, weight2=0.0):
    """Pulse of the full swing with post taps of the given weights: main cursor and residual ISI"""
    shaped = ((1.0 - weight - weight2) * np.append(pulse, [0.0, 0.0]) - weight * np.concatenate([[0.0], pulse, [0.0]])
              - weight2 * np.insert(pulse, 0, [0.0, 0.0]))
    main = shaped[-first]
    residual = np.sum(np.abs(shaped)) - abs(main) + abs(tail)
    return main, residual


def phase_for(table, offset_ps):
    """Pulse samples and first cursor at any offset, by whole UI from a table phase"""
    for phase, table_offset in enumerate(table.offsets):
        shift = (offset_ps - table_offset) / UI_PS
        if abs(shift - round(shift)) < 1e-9:
            return table.pulses[phase], table.first - round(shift)
    raise BudgetError(f"{table.path}: no phase at {offset_ps} ps modulo one UI")


# Levels of the model

LEVEL_NAMES = ("vdd", "rext_ohm", "load_ohm", "replica_scale", "ladder_middle_mv", "main_up_factor",
               "main_down_factor", "injection_zero_ua", "injection_step_ua", "injection_ratio", "injection_rout_ohm",
               "injection_pad_v", "target_outer_mv", "target_inner_mv", "fit_zq_up", "fit_zq_down", "fit_dac_msb",
               "fit_dac_lsb", "fit_main_outer_mv", "fit_main_inner_mv")
ZQ_CODES = 32
DAC_CODES = 64


class DriverModel:
    """The model's main driver levels from a table, as model/novrlm_model_pkg.sv computes them"""

    def __init__(self, table):
        names = list(LEVEL_NAMES) + [f"replica_{side}_ohm_{code}" for side in ("up", "down")
                                     for code in range(ZQ_CODES)]
        missing = [name for name in names if name not in table.values]
        if missing:
            raise BudgetError(f"{table.path}: no {missing[0]}, which the driver's levels need")
        self.values = table.values
        self.up = [table.values[f"replica_up_ohm_{code}"] for code in range(ZQ_CODES)]
        self.down = [table.values[f"replica_down_ohm_{code}"] for code in range(ZQ_CODES)]
        self.fit_codes = tuple(int(table.values[f"fit_{name}"]) for name in ("zq_up", "zq_down", "dac_msb", "dac_lsb"))

        # Fit the level errors at the table's codes, from none
        self.outer_error = 0.0
        self.inner_error = 0.0
        self.outer_error = 1e-3 * self.values["fit_main_outer_mv"] - self.level(3, self.fit_codes, True)
        self.inner_error = 1e-3 * self.values["fit_main_inner_mv"] - self.level(2, self.fit_codes, True)

    def injection_a(self, code, is_msb, pad_v):
        values = self.values
        current = 1e-6 * (values["injection_zero_ua"] + values["injection_step_ua"] * code)
        if is_msb:
            current *= values["injection_ratio"]
        reference = 1e-6 * (values["injection_zero_ua"] + 42 * values["injection_step_ua"])
        current *= 1.0 - (pad_v - values["injection_pad_v"]) / (values["injection_rout_ohm"] * reference)
        return max(current, 0.0)

    def level(self, level, codes, injection_on):
        """Differential level into the bench receiver, with the table's fitted error on the full level"""
        zq_up, zq_down, dac_msb, dac_lsb = codes
        values = self.values
        vdd = values["vdd"]
        up_ohm = values["main_up_factor"] * self.up[zq_up] / values["replica_scale"]
        down_ohm = values["main_down_factor"] * self.down[zq_down] / values["replica_scale"]
        msb, lsb = level >> 1, level & 1

        # Thevenin source of each pad, then the injection iterated on the pad voltages
        share_p = (2 * msb + lsb) / 3.0
        share_n = 1.0 - share_p
        conductance_p = share_p / up_ohm + share_n / down_ohm
        conductance_n = share_n / up_ohm + share_p / down_ohm
        source_p = vdd * (share_p / up_ohm) / conductance_p
        source_n = vdd * (share_n / up_ohm) / conductance_n
        load = 1.0 / values["load_ohm"]
        pad_p, pad_n = 0.75 * vdd, 0.25 * vdd
        for _ in range(8):
            current_p = current_n = 0.0
            if injection_on:
                for is_msb, bit, code in ((True, msb, dac_msb), (False, lsb, dac_lsb)):
                    current = self.injection_a(code, is_msb, pad_p if bit else pad_n)
                    if bit:
                        current_p += current
                    else:
                        current_n += current
            a11, a22 = conductance_p + load, conductance_n + load
            b1, b2 = conductance_p * source_p + current_p, conductance_n * source_n + current_n
            determinant = a11 * a22 - load * load
            pad_p = (b1 * a22 + load * b2) / determinant
            pad_n = (a11 * b2 + load * b1) / determinant
        error = {3: self.outer_error, 2: self.inner_error, 1: -self.inner_error, 0: -self.outer_error}[level]
        return pad_p - pad_n + (error if injection_on else 0.0)

    def trained_codes(self):
        """zq codes against rext as the logic trains them, then the DAC codes nearest the targets

        The logic trains the DACs on the replica and trims the pads' levels onto the
        targets, so the main driver's levels at the codes nearest the targets stand in
        for the trained levels without running the logic.
        """
        values = self.values
        vdd, rext, middle = values["vdd"], values["rext_ohm"], 1e-3 * values["ladder_middle_mv"]
        zq_up, zq_down = make_table.nearest_zq_codes(self.up, self.down, rext, middle, vdd)
        outer, inner = 1e-3 * values["target_outer_mv"], 1e-3 * values["target_inner_mv"]
        dac_msb, dac_lsb = self.fit_codes[2:]
        for _ in range(4):
            dac_msb = min(range(DAC_CODES),
                          key=lambda code: abs(self.level(3, (zq_up, zq_down, code, dac_lsb), True) - outer))
            dac_lsb = min(range(DAC_CODES),
                          key=lambda code: abs(self.level(2, (zq_up, zq_down, dac_msb, code), True) - inner))
        return zq_up, zq_down, dac_msb, dac_lsb


def table_levels(table):
    """Full and SST levels of the model at the codes that meet the table's targets"""
    model = DriverModel(table)
    codes = model.trained_codes()
    levels = tuple(model.level(level, codes, True) for level in range(4))
    sst = tuple(model.level(level, codes, False) for level in range(4))
    return levels, sst, codes


# FFE setting

@dataclasses.dataclass(frozen=True)
class Setting:
    post_slices: int
    post1_quarters: int
    post2_quarters: int

    @property
    def weights(self):
        return tap_weights(self.post_slices, self.post1_quarters, self.post2_quarters)

    def plusargs(self):
        return [f"+post_slices={self.post_slices}", f"+post1_quarters={self.post1_quarters}",
                f"+post2_quarters={self.post2_quarters}"]

    def text(self):
        post1 = 4 * self.post_slices + self.post1_quarters
        return (f"post_slices {self.post_slices}, post1_quarters {self.post1_quarters}, "
                f"post2_quarters {self.post2_quarters} (post-1 {post1}/64, post-2 {self.post2_quarters}/64)")


def check_setting(setting):
    if not (0 <= setting.post_slices <= COARSE_MAX and 0 <= setting.post1_quarters <= QUARTERS
            and 0 <= setting.post2_quarters <= QUARTERS):
        raise BudgetError(f"{setting}: counts outside 0 to {COARSE_MAX} slices and 0 to {QUARTERS} quarters")
    if setting.post1_quarters + setting.post2_quarters > QUARTERS:
        raise BudgetError(f"{setting}: {setting.post1_quarters + setting.post2_quarters} quarters, "
                          f"more than the {QUARTERS} segments")
    return setting


def settings():
    """Every setting the driver can take"""
    return [Setting(slices, post1, post2) for slices in range(COARSE_MAX + 1) for post1 in range(QUARTERS + 1)
            for post2 in range(QUARTERS + 1 - post1)]


def worst_case_eye(pulse, first, tail, levels, sst, post1, post2):
    """Smallest opening between adjacent levels over any pattern, at one phase

    Each symbol adds pulse[k] times its main value and takes off the post taps'
    share of its SST level one and two cursors later. The tail beyond the record is
    taken as one-signed and scaled by the FIR's settled value of each level.
    """
    pulse = np.asarray(pulse, dtype=float)
    full, sst = np.asarray(levels, dtype=float), np.asarray(sst, dtype=float)
    cursor = -first
    if not 0 <= cursor < len(pulse):
        raise BudgetError(f"the main cursor is outside the {len(pulse)} cursors from {first}")
    main = full - (post1 + post2) * sst
    delayed = post1 * np.concatenate([[0.0], pulse, [0.0]]) + post2 * np.concatenate([[0.0, 0.0], pulse])
    contributions = np.outer(np.append(pulse, [0.0, 0.0]), main) - np.outer(delayed, sst)
    spread = contributions.max(axis=1) - contributions.min(axis=1)
    settled = full - 2.0 * (post1 + post2) * sst
    distortion = spread.sum() - spread[cursor] + abs(tail) * (settled.max() - settled.min())
    return float(np.min(np.diff(contributions[cursor])) - distortion)


@dataclasses.dataclass
class Choice:
    setting: Setting
    eye_v: float
    offset_ps: float


def setting_eye(table, setting, levels, sst):
    """Worst-case eye of one setting at the table's best phase"""
    post1, post2 = setting.weights
    eyes = [worst_case_eye(pulse, table.first, tail, levels, sst, post1, post2)
            for pulse, tail in zip(table.pulses, table.tails)]
    best = max(range(len(eyes)), key=lambda phase: (eyes[phase], -phase))
    return Choice(setting, eyes[best], table.offsets[best])


def best_of(choices):
    """The widest eye, ties to the smaller total weight, then the smaller post-2, then coarse slices first"""
    widest = max(choice.eye_v for choice in choices)
    return min((choice for choice in choices if choice.eye_v >= widest - TIE_V),
               key=lambda choice: (4 * choice.setting.post_slices + choice.setting.post1_quarters
                                   + choice.setting.post2_quarters, choice.setting.post2_quarters,
                                   choice.setting.post1_quarters))


def choose_setting(table, levels=None, sst=None, candidates=None):
    """The FFE setting with the widest worst-case eye on the table, levels from the table unless given"""
    if levels is None or sst is None:
        levels, sst, _ = table_levels(table)
    candidates = settings() if candidates is None else candidates
    if not candidates:
        raise BudgetError("no FFE setting to choose from")
    return best_of([setting_eye(table, setting, levels, sst) for setting in candidates])


def post2_sweep(table, levels=None, sst=None):
    """Best setting at each post-2 count, post-1 chosen again at each"""
    if levels is None or sst is None:
        levels, sst, _ = table_levels(table)
    return [choose_setting(table, levels, sst, [setting for setting in settings() if setting.post2_quarters == post2])
            for post2 in range(QUARTERS + 1)]


# One corner

@dataclasses.dataclass
class Corner:
    name: str
    table: Table
    trained: Trained
    loss_db: float
    best: int
    phases: list
    formula_eye_v: float = 0.0
    h0: float = 0.0
    main_after: float = 0.0
    residual: float = 0.0
    post1_weight: float = 0.0
    post2_weight: float = 0.0
    choice: Choice = None


def rlm(levels):
    spacing = min(levels[k + 1] - levels[k] for k in range(3))
    return 3.0 * spacing / (levels[3] - levels[0])


def evaluate(name, table, trained, loss_db):
    values = sent_values(trained.symbols, trained.levels, trained.sst, trained.slices, trained.post1_quarters,
                         trained.post2_quarters)
    count = len(table.pulses[0])
    start = count + table.first + 1
    stop = len(trained.symbols) + table.first - 1
    if stop - start != trained.compared:
        raise BudgetError(f"{name}: {stop - start} symbols to compare, the model compared {trained.compared}")

    # Take the widest eye over the table's phases, as the model does
    at_table = [sample_phase(pulse, table.first, values, trained.symbols, start, stop) for pulse in table.pulses]
    best = max(range(len(at_table)), key=lambda phase: (at_table[phase].eye_v, -phase))
    own = at_table[best]
    log(f"{name}: best phase {table.offsets[best]:+.1f} ps, eye {1e3 * own.eye_v:.2f} mV "
        f"(model {trained.eye_mv:.2f}), BER estimate 1e{own.ber_log10:.2f} (model 1e{trained.ber_log10:.2f})")
    if abs(1e3 * own.eye_v - trained.eye_mv) > 0.01:
        raise BudgetError(f"{name}: eye {1e3 * own.eye_v:.4f} mV differs from the model's {trained.eye_mv:.4f} mV")
    model_floor = trained.ber_log10 <= -300.0
    if (model_floor and own.ber_log10 > -300.0) or (not model_floor and abs(own.ber_log10 - trained.ber_log10) > 0.02):
        raise BudgetError(f"{name}: BER estimate 1e{own.ber_log10:.3f} differs from the model's 1e{trained.ber_log10:.3f}")

    # Sweep one UI around the best phase
    step_ps = table.offsets[1] - table.offsets[0] if len(table.offsets) > 1 else 0.0
    if step_ps <= 0.0 or abs(UI_PS / step_ps - round(UI_PS / step_ps)) > 1e-6:
        raise BudgetError(f"{table.path}: phases {table.offsets[0]} to {table.offsets[-1]} ps do not step through one UI")
    steps = round(UI_PS / step_ps)
    phases = []
    for index in range(-(steps // 2), steps - steps // 2):
        offset = table.offsets[best] + index * step_ps
        pulse, first = phase_for(table, offset)
        phases.append((index * step_ps / UI_PS,
                       sample_phase(pulse, first, values, trained.symbols, start, stop)))

    corner = Corner(name, table, trained, loss_db, best, phases)

    # Budget from the channel's cursors
    swing = trained.levels[3] - trained.levels[0]
    sst_share = (trained.sst[3] - trained.sst[0]) / swing
    post1, post2 = tap_weights(trained.slices, trained.post1_quarters, trained.post2_quarters)
    corner.post1_weight, corner.post2_weight = sst_share * post1, sst_share * post2
    corner.h0 = table.pulses[best][-table.first]
    corner.main_after, corner.residual = equalised(table.pulses[best], table.first, table.tails[best],
                                                   corner.post1_weight, corner.post2_weight)
    corner.formula_eye_v = swing * (corner.main_after / 3.0 - corner.residual)
    return corner


def width_ui(phases, ber):
    """Span around the centre phase where the worst-case estimate stays below ber

    Each edge is interpolated in log10 BER between the last phase below and the
    first above; an edge that stays below to the end of the sweep is taken there.
    """
    limit = math.log10(ber)
    values = [sampled.worst_ber_log10 for _, sampled in phases]
    centre = min(range(len(phases)), key=lambda index: abs(phases[index][0]))
    if values[centre] >= limit:
        return 0.0
    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(phases) and values[index + direction] < limit:
            index += direction
        outside = index + direction
        if not 0 <= outside < len(phases):
            edges.append(phases[index][0])
            continue
        share = (limit - values[index]) / (values[outside] - values[index])
        edges.append(phases[index][0] + share * (phases[outside][0] - phases[index][0]))
    return edges[1] - edges[0]


# Document

def corner_rows(corner):
    trained, table = corner.trained, corner.table
    centre = corner.phases[len(corner.phases) // 2][1]
    swing = trained.levels[3] - trained.levels[0]
    return [
        ("Trained codes zq_up, zq_down, dac_msb, dac_lsb, trim", ", ".join(str(code) for code in trained.codes)),
        ("Training from reset to ``cal_done``", f"{trained.train_us:.2f} µs"),
        ("Swing at the pad, FFE off", f"{swing:.3f} Vppd"),
        ("RLM at the pad, FFE off", f"{rlm(trained.levels):.3f}"),
        ("Channel loss at 8 GHz", f"{corner.loss_db:.2f} dB"),
        (f"Main cursor h0 with pads and channel, best phase ({table.offsets[corner.best]:+.1f} ps)",
         f"{corner.h0:.3f} ({20 * math.log10(corner.h0):.1f} dB)"),
        ("FFE", f"post-1 {4 * trained.slices + trained.post1_quarters}/64 ({trained.slices} slices and "
                f"{trained.post1_quarters} quarters), post-2 {trained.post2_quarters}/64, taps "
                f"{corner.post1_weight:.3f} and {corner.post2_weight:.3f} of the swing"),
        ("Main cursor and residual ISI after the post taps", f"{corner.main_after:.3f} and {corner.residual:.3f}"),
        ("Eye from swing × (h0/3 − Σ|hk|) after the post taps", f"{1e3 * corner.formula_eye_v:.1f} mV"),
        ("Eye bound for any pattern (model)", f"{trained.bound_mv:.1f} mV"),
        *([("Worst-case eye of the setting chosen on the table, levels from the table",
            f"{1e3 * corner.choice.eye_v:.1f} mV at {corner.choice.offset_ps:+.1f} ps")] if corner.choice else []),
        (f"Smallest eye over {trained.compared} PRBS7 symbols (model)", f"{trained.eye_mv:.1f} mV"),
        ("Noise and jitter assumed", f"{1e3 * NOISE_V:.0f} mV rms at the receiver, {JITTER_UI:.2f} UI rms"),
        ("Largest total noise over the symbols", f"{1e3 * centre.sigma_v:.3f} mV rms"),
        ("Half the smallest eye over the largest total noise", f"{centre.eye_v / (2 * centre.sigma_v):.1f}"),
        ("Estimated BER, best phase, worst-case inner eye", ber_text(centre.worst_ber_log10)),
        ("Estimated BER, best phase, PRBS7 average (model)", ber_text(centre.ber_log10)),
        (f"Eye width at an estimated BER of {WIDTH_BER:.0e}, worst-case inner eye",
         f"{width_ui(corner.phases, WIDTH_BER):.2f} UI"),
    ]


def list_table(title, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "", "   * - Item", "     - Value"]
    for item, value in rows:
        lines += [f"   * - {item}", f"     - {value}"]
    return "\n".join(lines)


def sweep_table(sweeps):
    """Worst-case eye against the post-2 count at each corner, as a list-table"""
    names = list(sweeps)
    lines = [".. list-table:: Worst-case eye against the post-2 weight, post-1 chosen again at each step (model)",
             "   :header-rows: 1", "", "   * - Post-2 weight"]
    for name in names:
        lines += [f"     - Post-1 at {name}", f"     - Eye at {name}"]
    for post2 in range(QUARTERS + 1):
        lines.append(f"   * - {post2}/64")
        for name in names:
            choice = sweeps[name][post2]
            lines += [f"     - {4 * choice.setting.post_slices + choice.setting.post1_quarters}/64",
                      f"     - {1e3 * choice.eye_v:.1f} mV"]
    return "\n".join(lines)


def document(corners, tables_shown, plot_name, sweeps=None):
    parts = [f".. Generated by bench/link_budget.py (make link-budget) from {tables_shown}. Do not edit."]
    parts += [f".. The {corner.name} table was written from {corner.table.run}." for corner in corners]
    parts += [
        "",
        "Link budget",
        "===========",
        "",
        "The link budget is taken from the real-number model with the codes that the logic trains at each corner. "
        "The logic testbench trains the RTL on the corner's parameter table (case train) and writes the model's "
        "levels and the PRBS7 symbols that reached the channel. The channel equations of the model "
        "(doc/model.rst) are then evaluated at every sampling phase that the table holds. At the best phase they "
        "give the model's own eye and error-rate estimate, and the script stops if the two differ.",
        "",
        "You can rebuild this page and the bathtub with ``make link-budget`` whenever the tables change. "
        "The tables were written by these runs:",
        "",
    ]
    parts += [f"* {corner.name}: ``{shown(corner.table.path)}``, {corner.table.heading[0].rstrip(':')}." for corner in corners]
    for corner in corners:
        parts += ["", list_table(f"Link budget at {corner.name}, trained codes (model)", corner_rows(corner))]
    parts += [
        "",
        "The swing and RLM are those of the model's driver into the 100 Ω receiver without the channel. The channel "
        "loss is the channel bench's own figure (``loss_db``) from the run that the table's pulse response came from, "
        "and the script stops if that run's pulse response no longer matches the table. The main cursor h0 includes "
        "both pads. For the eye formula the post taps are scaled by the SST share of the swing, because the injection "
        "follows main data only and is never de-emphasised. The residual ISI is the sum of the magnitudes of every "
        "cursor but the main one after the post taps, with the record's tail counted as one-signed.",
        "",
        "Error-rate estimate",
        "-------------------",
        "",
        f"Every bit error rate on this page is an estimate and not a measurement. It assumes Gaussian noise of "
        f"{1e3 * NOISE_V:.0f} mV rms at the receiver and Gaussian jitter of {JITTER_UI:.2f} UI rms. The jitter is "
        f"turned into voltage noise through the slope of the received signal at each symbol, taken from the central "
        f"difference of the UI-spaced pulse as in the model. Crosstalk, supply noise, the receiver and the "
        f"transistors' own noise are not included, because neither the model nor the ngspice lane has them. With "
        f"Gray coding a symbol error costs one of its two bits.",
        "",
        "The worst-case figure places every symbol on the inner edge of the smallest of the three eyes, with the "
        "decision threshold at that eye's centre and the largest total noise of any symbol. The estimate is then "
        "0.75·Q(eye/2σ). The PRBS7 average is the model's own figure, which takes each symbol's own sample against "
        "thresholds midway between the level means. "
        f"An estimate below 1e{SMALLEST_LOG10:.0f} is given only as that bound.",
    ]
    if sweeps:
        parts += [
            "",
            "FFE setting",
            "-----------",
            "",
            f"The logic testbench trains with the FFE setting that gives the widest worst-case eye on the corner's "
            f"table. Post-1 takes 0 to {COARSE_MAX} slices of 1/16 and quarters of 1/64, post-2 takes quarters, and "
            f"the two taps share {QUARTERS} quarters. For each setting the eye is the smallest opening between adjacent "
            f"levels over any pattern (peak distortion) at the table's best phase. The levels are the model's at the "
            f"codes that meet the table's targets, with the injection on main data only, and the record's tail is "
            f"counted as one-signed at the settled value of each level. Eyes within {1e6 * TIE_V:.0f} µV are equal, "
            f"and the smaller weights are then taken.",
            "",
            sweep_table(sweeps),
        ]
    if plot_name:
        tt = next((corner for corner in corners if corner.name == "tt"), None)
        if tt is not None:
            parts += [
                "",
                "Bathtub at tt",
                "-------------",
                "",
                f".. figure:: {plot_name}",
                "",
                f"   Estimated BER against sampling phase at tt, across one UI in {UI_PS / len(tt.phases):g} ps steps "
                f"around the best phase, from ``{shown(tt.table.path)}`` (table {tt.table.run}).",
            ]
    return "\n".join(parts) + "\n"


def pyplot_module():
    try:
        import matplotlib
    except ImportError:
        raise BudgetError("matplotlib is not installed in this python3") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def plot_bathtub(corner, path):
    pyplot = pyplot_module()
    phase = [value for value, _ in corner.phases]
    average = [max(sampled.ber_log10, PLOT_FLOOR_LOG10) for _, sampled in corner.phases]
    worst = [max(sampled.worst_ber_log10, PLOT_FLOOR_LOG10) for _, sampled in corner.phases]
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6))
    axes.plot(phase, worst, "o-", markersize=3, label="worst-case inner eye")
    axes.plot(phase, average, "s--", markersize=3, label="PRBS7 average (model)")
    axes.axhline(math.log10(WIDTH_BER), color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(PLOT_FLOOR_LOG10, 0.5)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel(f"Sampling phase from the best ({corner.table.offsets[corner.best]:+.1f} ps), UI")
    axes.set_ylabel("log10 estimated BER")
    axes.set_title(f"Bathtub at {corner.name} (model, {1e3 * NOISE_V:.0f} mV and {JITTER_UI:.2f} UI rms)", fontsize=9)
    axes.legend(fontsize=8, loc="lower center")
    axes.grid(True, linewidth=0.3)
    caption = f"{shown(corner.table.path)}, table {corner.table.run}. Estimates below 1e{PLOT_FLOOR_LOG10:.0f} are drawn at 1e{PLOT_FLOOR_LOG10:.0f}."
    figure.text(0.01, 0.01, caption, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100, metadata={"Description": f"Generated by bench/link_budget.py from {corner.table.path}"})
    pyplot.close(figure)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def choices_report(name, table):
    """Chosen setting, best single tap and reset setting of one table, and its post-2 sweep"""
    levels, sst, codes = table_levels(table)
    chosen = choose_setting(table, levels, sst)
    sweep = post2_sweep(table, levels, sst)
    reset = setting_eye(table, Setting(RESET_SLICES, 0, 0), levels, sst)
    log(f"{name}: levels at codes {'/'.join(str(code) for code in codes)}, "
        f"{', '.join(f'{1e3 * value:.1f}' for value in levels)} mV, SST part "
        f"{', '.join(f'{1e3 * value:.1f}' for value in sst)} mV")
    return chosen, sweep, reset


def choose_main(options):
    """Chosen setting of each table and the eye against the post-2 weight, without the logic"""
    sweeps = {}
    for name in options.corners:
        table = read_table(Path(options.tables) / f"{name}.txt")
        log(f"{name}: table {shown(table.path)} ({table.run})")
        chosen, sweep, reset = choices_report(name, table)
        sweeps[name] = sweep
        print(f"{name}: chosen {chosen.setting.text()}, worst-case eye {1e3 * chosen.eye_v:.1f} mV "
              f"at {chosen.offset_ps:+.1f} ps")
        print(f"{name}: best single tap {sweep[0].setting.text()}, {1e3 * sweep[0].eye_v:.1f} mV; "
              f"reset setting {1e3 * reset.eye_v:.1f} mV")
    print()
    print(sweep_table(sweeps))
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Link budget and bathtub from the model")
    parser.add_argument("--tables", default=str(ROOT / "model" / "tables"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "link_budget.rst"))
    parser.add_argument("--plot", help="bathtub PNG at tt")
    parser.add_argument("--work", default=str(ROOT / "build" / "link_budget"))
    parser.add_argument("--choose", action="store_true",
                        help="print the FFE setting chosen on each table and the eye against post-2, and stop")
    options = parser.parse_args(arguments)

    if options.choose:
        try:
            return choose_main(options)
        except BudgetError as error:
            log(f"error: {error}")
            return 1

    try:
        folder = Path(options.work).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        tables = {name: read_table(Path(options.tables) / f"{name}.txt") for name in options.corners}
        if options.plot:
            pyplot_module()
        binary = logic.compile_bench(folder)
        corners, sweeps = [], {}
        for name, table in tables.items():
            log(f"{name}: table {shown(table.path)} ({table.run})")
            loss = channel_loss_db(table)

            # Train on the setting chosen from the table
            chosen, sweeps[name], _ = choices_report(name, table)
            log(f"{name}: chosen {chosen.setting.text()}, worst-case eye {1e3 * chosen.eye_v:.2f} mV")
            budget_path = folder / f"budget_{name}.txt"
            budget_path.unlink(missing_ok=True)
            run = logic.simulate(binary, folder, f"train_{name}", table.path.resolve(),
                                 ["+case=train", "+seed=1", f"+budget={budget_path}"] + chosen.setting.plusargs())
            if not run.passed:
                raise BudgetError(f"{name}: the train case failed, see {folder / ('train_' + name + '.log')}")
            trained = read_budget(budget_path)
            driven = Setting(trained.slices, trained.post1_quarters, trained.post2_quarters)
            if driven != chosen.setting:
                raise BudgetError(f"{name}: the testbench drove {driven.text()}, not the chosen {chosen.setting.text()}")
            corner = evaluate(name, table, trained, loss)
            corner.choice = chosen
            corners.append(corner)

        # Write the page and the bathtub
        plot_name = None
        if options.plot:
            tt = next((corner for corner in corners if corner.name == "tt"), None)
            if tt is None:
                raise BudgetError("the bathtub needs the tt table")
            plot_bathtub(tt, options.plot)
            plot_name = os.path.relpath(Path(options.plot).resolve(), Path(options.out).resolve().parent)
            log(f"wrote {options.plot}")
        tables_shown = ", ".join(shown(table.path) for table in tables.values())
        Path(options.out).write_text(document(corners, tables_shown, plot_name, sweeps))
        log(f"wrote {options.out}")
    except (BudgetError, logic.BenchError, OSError) as error:
        log(f"error: {error}")
        return 1

    # Report the figures and the CPU time
    for corner in corners:
        centre = corner.phases[len(corner.phases) // 2][1]
        print(f"{corner.name}: eye {corner.trained.eye_mv:.2f} mV, formula {1e3 * corner.formula_eye_v:.1f} mV, "
              f"worst-case BER 1e{centre.worst_ber_log10:.1f}, PRBS7 average 1e{centre.ber_log10:.1f}, "
              f"width {width_ui(corner.phases, WIDTH_BER):.2f} UI")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    log(f"CPU {sum(item.ru_utime + item.ru_stime for item in usage):.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
