# Lane waveform measurements

from dataclasses import dataclass
from pathlib import Path

import numpy as np

LEVELS = 4
PRBS7_SEED = 0x7F
PLATEAU_TOLERANCE = 1e-9
MINIMUM_SYMBOLS = 32


@dataclass(frozen=True)
class Latency:
    symbols: int
    phase: float
    correlation: float
    time: float


@dataclass(frozen=True)
class Eye:
    phase: float
    time: float
    height: float
    width: float
    openings: tuple
    widths: tuple
    means: tuple
    samples: np.ndarray
    widths_at: tuple = ()


@dataclass(frozen=True)
class Comparison:
    bit_errors: int
    symbols: int


def prbs7(count, seed=PRBS7_SEED):
    """Bits of x^7 + x^6 + 1. Bit 6 of the seed is the oldest of the seven bits before the first output."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be a nonzero 7-bit value, got {seed}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def _integers(values, allowed, what):
    values = list(values)
    if any(value not in allowed for value in values):
        raise ValueError(f"{what} must be one of {list(allowed)}")
    return [int(value) for value in values]


def _check_bits(bits):
    return _integers(bits, (0, 1), "bits")


def _check_levels(levels):
    return _integers(levels, range(LEVELS), "level indices")


def gray_levels(bits):
    """Level indices of bit pairs, first bit of a pair first (00, 01, 11, 10 give 0, 1, 2, 3)."""
    bits = _check_bits(bits)
    if len(bits) % 2:
        raise ValueError(f"Gray mapping needs an even number of bits, got {len(bits)}")
    return [2 * first + (first ^ second) for first, second in zip(bits[0::2], bits[1::2])]


def gray_bits(levels):
    bits = []
    for level in _check_levels(levels):
        first = level >> 1
        bits += [first, first ^ (level & 1)]
    return bits


def level_digits(levels):
    """Transmitter inputs (msb, lsb) of each level, the binary digits of its index."""
    levels = _check_levels(levels)
    return [level >> 1 for level in levels], [level & 1 for level in levels]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, plus "time"."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no wrdata file")
    text = path.read_text().splitlines()
    lines = [(number, line.split()) for number, line in enumerate(text, 1) if line.split()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # Check the header
    _, header = lines[0]
    header = [name.lower() for name in header]
    if _is_number(header[0]):
        raise ValueError(f"{path}: first line is numeric, so the file has no header (set wr_vecnames)")
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {header[0]!r}, not time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names {header} (set wr_singlescale)")

    # Parse the rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise ValueError(f"{path}:{number}: {len(tokens)} values for {len(header)} columns")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric value in {' '.join(tokens)!r}") from None
    if not rows:
        raise ValueError(f"{path}: header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        number = lines[1 + int(np.argwhere(~np.isfinite(data))[0][0])][0]
        raise ValueError(f"{path}:{number}: NaN or infinite value")
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        raise ValueError(f"{path}:{lines[2 + backwards[0]][0]}: time goes backwards")

    # Select the columns
    columns = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in header:
            raise KeyError(f"{path}: no column {name!r} in {header}")
        columns[name] = data[:, header.index(name.lower())]
    return columns


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError(f"time and value shapes differ: {time.shape} and {value.shape}")
    if time.size < 2:
        raise ValueError("waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")

    # Keep the last value at a repeated time point
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], value[keep]


def sample(time, value, instants):
    """Linear interpolation at the given instants, which must lie inside the waveform."""
    time, value = _waveform(time, value)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError(
            f"instants {instants.min():.6g} to {instants.max():.6g} s lie outside the waveform "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    return np.interp(instants, time, value)


def resample(time, value, step):
    """Uniform grid from the first time point to the last, and the value on it."""
    time, value = _waveform(time, value)
    if not step > 0:
        raise ValueError(f"resample step must be positive, got {step}")
    count = int(np.floor((time[-1] - time[0]) / step * (1 + 1e-12))) + 1
    if count < 2:
        raise ValueError(f"step {step} s is longer than the waveform")
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def _plateau_centre(values, tolerance):
    """Centre, in fractional index, of the longest run of values within tolerance of the best."""
    best = np.max(values)
    good = values >= best - tolerance
    edges = np.diff(np.concatenate(([0], good.astype(int), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1) - 1
    longest = np.argmax(stops - starts)
    return 0.5 * (starts[longest] + stops[longest]), starts[longest], stops[longest]


def _phase_count(phase_step):
    if not 0 < phase_step <= 0.25:
        raise ValueError(f"phase step must be in (0, 0.25] UI, got {phase_step}")
    return int(round(1 / phase_step))


def latency(time, voltage, levels, ui, start, shortest=0, longest=64, phase_step=1 / 32,
            minimum_correlation=0.5, ambiguity=0.1):
    """Delay from symbol 0 sent at start to its best sampling instant, in whole UI plus a phase.

    Every total delay from shortest to longest + 1 UI is tried on the same set of symbols.
    The best correlation must reach minimum_correlation, and no delay a whole UI or more
    away may come within ambiguity of it.
    """
    time, voltage = _waveform(time, voltage)
    levels = np.array(_check_levels(levels), dtype=float)
    if not (0 <= shortest <= longest):
        raise ValueError(f"delay range {shortest} to {longest} UI is not valid")
    steps = _phase_count(phase_step)
    shifts = shortest + np.arange((longest - shortest + 1) * steps) / steps

    # Keep symbols received inside the waveform at every delay
    symbols = np.arange(levels.size)
    first = (time[0] - start) / ui - shortest
    last = (time[-1] - start) / ui - (longest + 1)
    used = (symbols >= first) & (symbols <= last)
    if used.sum() < MINIMUM_SYMBOLS:
        raise ValueError(
            f"only {used.sum()} symbols are received inside the waveform over delays "
            f"{shortest} to {longest} UI, {MINIMUM_SYMBOLS} are needed"
        )
    sent = levels[used] - levels[used].mean()
    if not np.any(sent):
        raise ValueError("sent levels are constant, so no delay can be found")

    # Correlate the sampled waveform with the sent levels
    instants = start + (symbols[used][None, :] + shifts[:, None]) * ui
    received = np.interp(instants, time, voltage)
    received -= received.mean(axis=1, keepdims=True)
    spread = np.sqrt((received**2).sum(axis=1) * (sent**2).sum())
    with np.errstate(invalid="ignore", divide="ignore"):
        correlation = np.where(spread > 0, received @ sent / spread, 0.0)

    # Pick the best delay and reject a weak or ambiguous one
    centre, _, _ = _plateau_centre(correlation, PLATEAU_TOLERANCE)
    best = correlation[int(round(centre))]
    shift = shortest + centre / steps
    if best < minimum_correlation:
        raise ValueError(
            f"best correlation {best:.3f} at {shift:.3f} UI is under {minimum_correlation}, "
            "so the waveform does not carry the sent levels in that delay range"
        )
    distant = np.abs(shifts - shift) >= 1
    if np.any(distant) and correlation[distant].max() > best - ambiguity:
        other = shifts[distant][np.argmax(correlation[distant])]
        raise ValueError(
            f"delay is ambiguous: correlation {best:.3f} at {shift:.3f} UI and "
            f"{correlation[distant].max():.3f} at {other:.3f} UI"
        )
    whole = int(np.floor(shift))
    return Latency(
        symbols=whole,
        phase=float(shift - whole),
        correlation=float(best),
        time=float(start + shift * ui),
    )


def _openings(samples, sent):
    upper = [samples[:, sent == level + 1].min(axis=1) for level in range(LEVELS - 1)]
    lower = [samples[:, sent == level].max(axis=1) for level in range(LEVELS - 1)]
    return np.array(upper) - np.array(lower)


def _symbol_errors(samples, sent):
    means = np.array([samples[:, sent == level].mean(axis=1) for level in range(LEVELS)])
    thresholds = 0.5 * (means[1:] + means[:-1])
    decided = (samples[None, :, :] > thresholds[:, :, None]).sum(axis=0)
    return (decided != sent[None, :]).sum(axis=1)


def _eye_span(openings, centre, start, stop, steps):
    """Width in UI of the positive run of openings around the run start..stop, edges interpolated."""
    if openings[int(round(centre))] <= 0:
        return 0.0
    right = stop
    while right + 1 < openings.size and openings[right + 1] > 0:
        right += 1
    left = start
    while left > 0 and openings[left - 1] > 0:
        left -= 1
    if left == 0 or right + 1 == openings.size:
        raise ValueError(
            "an eye is open at the end of the phase search, "
            "so delay is off the eye centre by half a UI or more"
        )
    upper = right + openings[right] / (openings[right] - openings[right + 1])
    lower = left - openings[left] / (openings[left] - openings[left - 1])
    return min((upper - lower) / steps, 1.0)


def eye(time, voltage, levels, delay, ui, first, count, phase_step=1 / 64, heights=()):
    """Three PAM4 eyes of symbols first to first + count - 1, sampled at delay + (k + phase) * ui.

    delay is the expected sampling instant of symbol 0 in seconds (Latency.time), and must be
    within half a UI of the eye centre, because phases are searched one UI either side of it.
    For each of heights (volts), widths_at holds the narrowest width at which every eye is
    open by more than that height.
    """
    if any(height < 0 for height in heights):
        raise ValueError(f"eye heights for a width must not be negative, got {list(heights)}")
    time, voltage = _waveform(time, voltage)
    levels = _check_levels(levels)
    if first < 0 or count < 1 or first + count > len(levels):
        raise ValueError(f"symbols {first} to {first + count - 1} are not all in the {len(levels)} sent")
    sent = np.array(levels[first:first + count])
    missing = [level for level in range(LEVELS) if not np.any(sent == level)]
    if missing:
        raise ValueError(f"levels {missing} are never sent in the compared symbols")
    steps = _phase_count(phase_step)
    phases = np.arange(-steps, steps + 1) / steps
    symbols = np.arange(first, first + count)

    # Sample every phase over one UI either side
    window = (phases[0] + symbols[0]) * ui + delay, (phases[-1] + symbols[-1]) * ui + delay
    if window[0] < time[0] or window[1] > time[-1]:
        raise ValueError(
            f"eye needs the waveform from {window[0]:.6g} to {window[1]:.6g} s, "
            f"it covers {time[0]:.6g} to {time[-1]:.6g} s"
        )
    samples = np.interp(delay + (symbols[None, :] + phases[:, None]) * ui, time, voltage)
    openings = _openings(samples, sent)
    tolerance = PLATEAU_TOLERANCE * max(np.ptp(voltage), 1e-30)

    # Choose the phase of the best smallest opening
    smallest = openings.min(axis=0)
    if smallest.max() > 0:
        centre, _, _ = _plateau_centre(smallest, tolerance)
    else:
        # Take the fewest symbol errors when every phase is closed. The smallest opening of a
        # closed eye is set by its single worst sample and can pull the phase to the UI edge.
        centre, _, _ = _plateau_centre(-_symbol_errors(samples, sent).astype(float), 0.5)
    phase = phases[0] + centre / steps
    chosen = np.interp(delay + (symbols + phase) * ui, time, voltage)
    chosen_openings = _openings(chosen[None, :], sent)[:, 0]

    # Follow each eye from its own best phase
    widths = _widths(openings, tolerance, steps, 0.0)
    widths_at = tuple(min(_widths(openings, tolerance, steps, height)) for height in heights)

    means = tuple(float(chosen[sent == level].mean()) for level in range(LEVELS))
    return Eye(
        phase=float(phase),
        time=float(delay + phase * ui),
        height=float(chosen_openings.min()),
        width=float(min(widths)),
        openings=tuple(float(value) for value in chosen_openings),
        widths=tuple(float(value) for value in widths),
        means=means,
        samples=chosen,
        widths_at=widths_at,
    )


def _widths(openings, tolerance, steps, height):
    """Width of each eye where its opening exceeds height, around its own best phase."""
    widths = []
    for eye_openings in openings:
        centre, start, stop = _plateau_centre(eye_openings, tolerance)
        widths.append(_eye_span(eye_openings - height, centre, start, stop, steps))
    return widths


def decide(samples, means):
    """Level index of each sample, sliced at the midpoints of the four level means."""
    means = np.asarray(means, dtype=float)
    if means.shape != (LEVELS,) or not np.all(np.diff(means) > 0):
        raise ValueError(f"level means must be four increasing values, got {means.tolist()}")
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold NaN or infinite values")
    thresholds = 0.5 * (means[1:] + means[:-1])
    return np.searchsorted(thresholds, samples).tolist()


def compare(decided, bits):
    """Bit errors of decided levels after Gray decoding, against the sent bits (two a symbol)."""
    received = gray_bits(decided)
    bits = _check_bits(bits)
    if len(bits) != len(received):
        raise ValueError(f"{len(decided)} symbols need {len(received)} sent bits, got {len(bits)}")
    errors = sum(sent != got for sent, got in zip(bits, received))
    return Comparison(bit_errors=errors, symbols=len(decided))


def energy_pj(time, current, vdd, start, stop, bits):
    """Supply energy from start to stop in pJ per bit.

    current is ngspice's current through the supply source, which is negative while the
    source delivers power, so the energy is the integral of -vdd * current. A window in
    which the supply absorbs energy on balance fails, because it points to a reversed source.
    """
    energy = supply_energy_pj(time, -np.asarray(current, dtype=float), vdd, start, stop, bits)
    if energy <= 0:
        raise ValueError(
            f"supply absorbs {-energy * bits * 1e-12:.6g} J over the window, so the current sign looks reversed"
        )
    return energy


def supply_energy_pj(time, current, vdd, start, stop, bits):
    """Energy drawn by a current into a block's supply pin, in pJ per bit, either sign"""
    time, current = _waveform(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(
            f"window {start:.6g} to {stop:.6g} s is not inside the waveform "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    if bits <= 0:
        raise ValueError(f"bit count must be positive, got {bits}")

    # Integrate over the window with its ends interpolated
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    ends = np.interp([start, stop], time, current)
    values = np.concatenate(([ends[0]], current[inside], [ends[1]]))
    energy = vdd * float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(window)))
    return energy / bits * 1e12


def rlm(levels):
    """Ratio of level mismatch of four level voltages VA < VB < VC < VD."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (LEVELS,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"RLM needs four finite level voltages, got {levels.tolist()}")
    steps = np.diff(levels)
    if not np.all(steps > 0):
        raise ValueError(f"level voltages must increase, got {levels.tolist()}")
    return float(3 * steps.min() / (levels[-1] - levels[0]))


def model_error_pct(model, schematic):
    """Model's figure less the schematic's, as a share of the schematic's (positive where the model reads high)"""
    if not schematic > 0:
        raise ValueError(f"schematic figure {schematic} must be positive")
    if not model == model:
        raise ValueError("model figure is not a number")
    return 100.0 * (model - schematic) / schematic


def agreement_pct(model, schematic):
    """Difference of the model's figure from the schematic's, as a share of the schematic's"""
    return abs(model_error_pct(model, schematic))


def print_figures(figures):
    """Figures as the sign-off reads them, one "name = value" a line"""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
