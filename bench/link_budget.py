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
import logic  # noqa: E402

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
    wanted = {"codes": 5, "post_slices": 1, "levels": 4, "sst": 4, "figures": 4, "train_us": 1}
    try:
        for name, size in wanted.items():
            if len(fields.get(name, [])) != size:
                raise BudgetError(f"{path}: {name} needs {size} values, has {len(fields.get(name, []))}")
        symbols = [int(value) for value in fields.get("symbols", [])]
        if not symbols or symbols[0] != len(symbols) - 1 or any(not 0 <= level <= 3 for level in symbols[1:]):
            raise BudgetError(f"{path}: symbols line garbled")
        figures = [float(value) for value in fields["figures"]]
        return Trained(tuple(int(value) for value in fields["codes"]), int(fields["post_slices"][0]),
                       tuple(float(value) for value in fields["levels"]), tuple(float(value) for value in fields["sst"]),
                       figures[0], figures[1], figures[2], int(figures[3]), float(fields["train_us"][0]), symbols[1:])
    except ValueError as error:
        raise BudgetError(f"{path}: unreadable value ({error})") from None


# Channel equations of the model

def sent_values(symbols, levels, sst, slices):
    """Level sent in each UI, with k of 16 slices on the post tap and the injection on main data only"""
    values = []
    for index, level in enumerate(symbols):
        value = (SLICES - slices) / SLICES * sst[level] + (levels[level] - sst[level])
        if index > 0:
            value -= slices / SLICES * sst[symbols[index - 1]]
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


def equalised(pulse, first, tail, weight):
    """Pulse of the full swing with a post tap of the given weight: main cursor and residual ISI"""
    shaped = (1.0 - weight) * np.append(pulse, 0.0) - weight * np.insert(pulse, 0, 0.0)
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
    post_weight: float = 0.0


def rlm(levels):
    spacing = min(levels[k + 1] - levels[k] for k in range(3))
    return 3.0 * spacing / (levels[3] - levels[0])


def evaluate(name, table, trained, loss_db):
    values = sent_values(trained.symbols, trained.levels, trained.sst, trained.slices)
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
    corner.post_weight = sst_share * trained.slices / SLICES
    corner.h0 = table.pulses[best][-table.first]
    corner.main_after, corner.residual = equalised(table.pulses[best], table.first, table.tails[best], corner.post_weight)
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
        ("FFE", f"{trained.slices} of 16 slices on the post tap, post tap {corner.post_weight:.3f} of the swing"),
        ("Main cursor and residual ISI after the post tap", f"{corner.main_after:.3f} and {corner.residual:.3f}"),
        ("Eye from swing × (h0/3 − Σ|hk|) after the post tap", f"{1e3 * corner.formula_eye_v:.1f} mV"),
        ("Eye bound for any pattern (model)", f"{trained.bound_mv:.1f} mV"),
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


def document(corners, tables_shown, plot_name):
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
        "both pads. For the eye formula the post tap is scaled by the SST share of the swing, because the injection "
        "follows main data only and is never de-emphasised. The residual ISI is the sum of the magnitudes of every "
        "cursor but the main one after the post tap, with the record's tail counted as one-signed.",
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


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Link budget and bathtub from the model")
    parser.add_argument("--tables", default=str(ROOT / "model" / "tables"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "link_budget.rst"))
    parser.add_argument("--plot", help="bathtub PNG at tt")
    parser.add_argument("--work", default=str(ROOT / "build" / "link_budget"))
    options = parser.parse_args(arguments)

    try:
        folder = Path(options.work).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        tables = {name: read_table(Path(options.tables) / f"{name}.txt") for name in options.corners}
        if options.plot:
            pyplot_module()
        binary = logic.compile_bench(folder)
        corners = []
        for name, table in tables.items():
            log(f"{name}: table {shown(table.path)} ({table.run})")
            loss = channel_loss_db(table)
            budget_path = folder / f"budget_{name}.txt"
            budget_path.unlink(missing_ok=True)
            run = logic.simulate(binary, folder, f"train_{name}", table.path.resolve(),
                                 ["+case=train", "+seed=1", f"+budget={budget_path}"])
            if not run.passed:
                raise BudgetError(f"{name}: the train case failed, see {folder / ('train_' + name + '.log')}")
            corners.append(evaluate(name, table, read_budget(budget_path), loss))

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
        Path(options.out).write_text(document(corners, tables_shown, plot_name))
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
