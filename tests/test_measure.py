# Lane measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

UI = 62.5e-12
CASES = ROOT / "tests" / "cases"
CENTRED = (-0.15, -0.05, 0.05, 0.15)


def prbs_levels(symbols=127):
    return measure.gray_levels(measure.prbs7(2 * symbols))


def ramp_waveform(levels, volts, offset, rise, tail=3):
    """Symbol k holds volts[levels[k]] from offset + k to offset + k + 1 UI.

    Each edge is a straight line rise UI long, centred on the symbol boundary.
    """
    times = [0.0]
    values = [volts[levels[0]]]
    for k in range(1, len(levels)):
        times += [offset + k - rise / 2, offset + k + rise / 2]
        values += [volts[levels[k - 1]], volts[levels[k]]]
    times.append(offset + len(levels) + tail)
    values.append(volts[levels[-1]])
    return np.array(times) * UI, np.array(values)


def ramp_width(volts, eye, rise):
    """Eye width in UI of ramp_waveform when every level pair follows every other level."""
    step = volts[eye + 1] - volts[eye]
    slope = (volts[3] - volts[eye]) + (volts[eye + 1] - volts[0])
    return 1 - rise + 2 * rise * step / slope


def triangle_waveform(levels, volts, peaks, tail=3):
    """Symbol k rises from 0 V at the start of its UI to volts[level] at peaks[level] UI.

    It falls back to 0 V at the end of the UI, so no symbol leaks into the next.
    """
    times = [0.0]
    values = [0.0]
    for k, level in enumerate(levels):
        times += [k + peaks[level], k + 1]
        values += [volts[level], 0.0]
    times.append(len(levels) + tail)
    values.append(0.0)
    return np.array(times) * UI, np.array(values)


# PRBS7 and Gray mapping

def test_prbs7_first_bits():
    # b[n] = b[n-7] xor b[n-6], with the seven bits before b[0] all ones
    expected = "0000001" "0000011" "0000101" "0001111" "0010001" "0110011" "1010100"
    assert "".join(map(str, measure.prbs7(49))) == expected


def test_prbs7_period_and_windows():
    bits = measure.prbs7(127 + 7)
    assert bits[127:] == bits[:7]
    assert sum(bits[:127]) == 64
    windows = {tuple((bits + bits)[n:n + 7]) for n in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


def test_prbs7_seed_order():
    # Bit 0 of the seed is the newest bit, so seed 1 gives b[5] = b[6] = 1 and seed 64 gives b[0] = b[6] = 1
    assert measure.prbs7(7, 0x01) == [0, 0, 0, 0, 0, 1, 1]
    assert measure.prbs7(7, 0x40) == [1, 0, 0, 0, 0, 0, 1]
    for seed in (0, 128, -1):
        with pytest.raises(ValueError):
            measure.prbs7(10, seed)


def test_gray_table():
    assert measure.gray_levels([0, 0, 0, 1, 1, 1, 1, 0]) == [0, 1, 2, 3]
    assert measure.gray_bits([3, 2, 1, 0]) == [1, 0, 1, 1, 0, 1, 0, 0]
    assert measure.level_digits([0, 1, 2, 3, 2]) == ([0, 0, 1, 1, 1], [0, 1, 0, 1, 0])


def test_gray_round_trip():
    bits = measure.prbs7(254)
    assert measure.gray_bits(measure.gray_levels(bits)) == bits
    levels = [0, 3, 1, 2, 2, 0]
    assert measure.gray_levels(measure.gray_bits(levels)) == levels


def test_gray_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.gray_levels([0, 1, 1])
    with pytest.raises(ValueError):
        measure.gray_levels([0, 2])
    with pytest.raises(ValueError):
        measure.gray_bits([4])
    with pytest.raises(ValueError):
        measure.level_digits([-1])


# wrdata files

def test_read_wrdata():
    columns = measure.read_wrdata(CASES / "measure_wrdata.txt", ["V(outp,outn)", "i(vsupply)"])
    assert columns["time"].tolist() == [0, 1e-12, 2e-12, 2e-12, 3.5e-12, 5e-12]
    assert columns["V(outp,outn)"][4] == -0.05
    assert columns["i(vsupply)"][0] == -1e-3


GARBLED = {
    "missing column": ("", ["v(txp)"], KeyError),
    "header only": ("keep 1", ["i(vsupply)"], ValueError),
    "empty": ("keep 0", ["i(vsupply)"], ValueError),
    "no header": ("drop header", ["i(vsupply)"], ValueError),
    "paired scales": ("header time v(outp,outn) time", ["i(vsupply)"], ValueError),
    "text": ("row 3 -2.00000000e-03 -> abc", ["i(vsupply)"], ValueError),
    "nan": ("row 3 -2.00000000e-03 -> nan", ["i(vsupply)"], ValueError),
    "short row": ("row 3 -2.00000000e-03 -> ", ["i(vsupply)"], ValueError),
    "time backwards": ("row 6 5.00000000e-12 -> 1.00000000e-12", ["i(vsupply)"], ValueError),
}


@pytest.mark.parametrize("case", GARBLED)
def test_read_wrdata_garbled(case, tmp_path):
    edit, names, error = GARBLED[case]
    lines = (CASES / "measure_wrdata.txt").read_text().splitlines()

    # Apply the stated edit to the good file
    if edit.startswith("keep"):
        lines = lines[:int(edit.split()[1])]
    elif edit == "drop header":
        lines = lines[1:]
    elif edit.startswith("header"):
        lines[0] = edit.split(" ", 1)[1]
    elif edit.startswith("row"):
        _, row, rest = edit.split(" ", 2)
        old, new = rest.split(" -> ")
        assert old in lines[int(row)]
        lines[int(row)] = lines[int(row)].replace(old, new)
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(error):
        measure.read_wrdata(path, names)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(outp,outn)"])


# Resampling

def test_resample_ramp_with_repeated_point():
    time = np.array([0, 2, 2, 5, 10]) * 1e-12
    value = np.array([0, 2, 2, 5, 10]) * 1e-3
    grid, resampled = measure.resample(time, value, 1e-12)
    assert grid.size == 11
    assert np.allclose(grid, np.arange(11) * 1e-12, rtol=0, atol=1e-24)
    assert np.allclose(resampled, np.arange(11) * 1e-3, rtol=0, atol=1e-15)


def test_sample_keeps_last_of_repeated_time():
    time = np.array([0, 1, 1, 2]) * 1e-12
    value = [0.0, 1.0, 3.0, 4.0]
    assert measure.sample(time, value, [0.5e-12, 1e-12, 1.5e-12]).tolist() == [1.5, 3.0, 3.5]


def test_resample_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.resample([0, 1e-12], [0, 1], 0)
    with pytest.raises(ValueError):
        measure.resample([0, 2e-12, 1e-12], [0, 1, 2], 1e-13)
    with pytest.raises(ValueError):
        measure.resample([0, 1e-12], [0, np.nan], 1e-13)
    with pytest.raises(ValueError):
        measure.sample([0, 1e-12], [0, 1], [2e-12])


# Latency

@pytest.mark.parametrize("offset, symbols, phase", [(23.3, 23, 0.8), (9.05, 9, 0.55)])
def test_latency_known_delay(offset, symbols, phase):
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, CENTRED, offset, rise=0.4)
    found = measure.latency(time, voltage, levels, UI, 0.0)
    assert found.symbols == symbols
    assert found.phase == pytest.approx(phase, abs=1 / 64)
    assert found.correlation == pytest.approx(1.0, abs=1e-9)
    assert found.time == pytest.approx((offset + 0.5) * UI, abs=UI / 64)


def test_latency_uses_start():
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, CENTRED, 23.3, rise=0.4)
    found = measure.latency(time, voltage, levels, UI, 5 * UI)
    assert found.symbols == 18
    assert found.phase == pytest.approx(0.8, abs=1 / 64)


def test_latency_rejects_unrelated_waveform():
    levels = prbs_levels()
    other = np.random.default_rng(7).integers(0, 4, len(levels)).tolist()
    time, voltage = ramp_waveform(other, CENTRED, 23.3, rise=0.4)
    with pytest.raises(ValueError, match="correlation"):
        measure.latency(time, voltage, levels, UI, 0.0)


def test_latency_rejects_inverted_waveform():
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, CENTRED, 23.3, rise=0.4)
    with pytest.raises(ValueError, match="correlation"):
        measure.latency(time, -voltage, levels, UI, 0.0)


def test_latency_rejects_periodic_pattern():
    levels = [0, 2, 1, 3] * 40
    time, voltage = ramp_waveform(levels, CENTRED, 23.3, rise=0.4)
    with pytest.raises(ValueError, match="ambiguous"):
        measure.latency(time, voltage, levels, UI, 0.0)


def test_latency_rejects_short_waveform():
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels[:60], CENTRED, 23.3, rise=0.4)
    with pytest.raises(ValueError, match="inside the waveform"):
        measure.latency(time, voltage, levels, UI, 0.0)


# Eye

EYE_CASES = {
    "equal": (0.0, 0.1, 0.2, 0.3),
    "small top": (0.0, 0.1, 0.2, 0.26),
    "small bottom": (0.0, 0.06, 0.16, 0.26),
}


@pytest.mark.parametrize("case", EYE_CASES)
def test_eye_ramp(case):
    volts = EYE_CASES[case]
    rise = 0.4
    offset = 23.3
    levels = prbs_levels()
    first, count = 8, 110
    window = levels[first - 1:first + count]
    for level in range(3):
        assert (level, 3) in zip(window, window[1:])
        assert (level + 1, 0) in zip(window, window[1:])
    time, voltage = ramp_waveform(levels, volts, offset, rise)

    result = measure.eye(time, voltage, levels, (offset + 0.5) * UI, UI, first, count)

    steps = np.diff(volts)
    widths = [ramp_width(volts, eye, rise) for eye in range(3)]
    assert result.phase == pytest.approx(0.0, abs=1 / 128)
    assert result.height == pytest.approx(steps.min(), abs=1e-12)
    assert result.openings == pytest.approx(tuple(steps), abs=1e-12)
    assert result.widths == pytest.approx(tuple(widths), abs=1e-9)
    assert result.width == pytest.approx(min(widths), abs=1e-9)
    assert result.means == pytest.approx(volts, abs=1e-12)
    assert len(result.samples) == count


@pytest.mark.parametrize("case", ["small top", "small bottom"])
def test_eye_width_at_height(case):
    # Each edge of a ramp eye closes linearly, so at height h it is rise * (step - h) / slope
    # beyond the flat top, and the narrowest eye is the one with the smallest step.
    volts = EYE_CASES[case]
    rise = 0.4
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, volts, 23.3, rise)
    heights = (0.0, 0.025, 0.05)

    result = measure.eye(time, voltage, levels, 23.8 * UI, UI, 8, 110, heights=heights)

    expected = []
    for height in heights:
        widths = []
        for eye in range(3):
            step = volts[eye + 1] - volts[eye]
            slope = (volts[3] - volts[eye]) + (volts[eye + 1] - volts[0])
            widths.append(1 - rise + 2 * rise * (step - height) / slope)
        expected.append(min(widths))
    assert result.widths_at == pytest.approx(tuple(expected), abs=1e-9)
    assert result.widths_at[0] == pytest.approx(result.width, abs=1e-12)
    assert result.widths_at[1] < result.widths_at[0]


def test_eye_width_above_opening_is_zero():
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, EYE_CASES["small top"], 23.3, 0.4)
    result = measure.eye(time, voltage, levels, 23.8 * UI, UI, 8, 110, heights=(0.07, 0.02))
    assert result.widths_at[0] == 0
    assert result.widths_at[1] > 0


def test_eye_width_rejects_negative_height():
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, CENTRED, 23.3, 0.4)
    with pytest.raises(ValueError, match="negative"):
        measure.eye(time, voltage, levels, 23.8 * UI, UI, 8, 110, heights=(-0.01,))


def test_eye_ramp_narrow_eye_position():
    rise = 0.4
    top = measure.eye(*ramp_waveform(prbs_levels(), EYE_CASES["small top"], 23.3, rise),
                      prbs_levels(), 23.8 * UI, UI, 8, 110)
    bottom = measure.eye(*ramp_waveform(prbs_levels(), EYE_CASES["small bottom"], 23.3, rise),
                         prbs_levels(), 23.8 * UI, UI, 8, 110)
    assert top.width == pytest.approx(1 - 0.625 * rise, abs=1e-9)
    assert np.argmin(top.widths) == 2 and np.argmin(top.openings) == 2
    assert bottom.width == pytest.approx(1 - 0.625 * rise, abs=1e-9)
    assert np.argmin(bottom.widths) == 0 and np.argmin(bottom.openings) == 0


@pytest.mark.parametrize("shift", [0.2, -0.3])
def test_eye_off_centre_delay(shift):
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, CENTRED, 23.3, 0.4)
    result = measure.eye(time, voltage, levels, (23.8 + shift) * UI, UI, 8, 110)
    assert result.phase == pytest.approx(-shift, abs=1 / 128)
    assert result.time == pytest.approx(23.8 * UI, abs=UI / 128)
    assert result.height == pytest.approx(0.1, abs=1e-12)
    assert result.width == pytest.approx(0.8, abs=1e-9)


@pytest.mark.parametrize("peaks", [(0.2, 0.2, 0.5, 0.5), (0.5, 0.5, 0.2, 0.2)])
def test_eye_phase_maximises_smallest_opening(peaks):
    # The bottom and top eyes open as 0.1 V times their triangles, which peak at different phases.
    # The smallest opening is then largest where the falling edge of one meets the rising edge of the other.
    levels = prbs_levels()
    time, voltage = triangle_waveform(levels, CENTRED, peaks)
    result = measure.eye(time, voltage, levels, 0.5 * UI, UI, 8, 110, phase_step=1 / 256)

    early, late = sorted((peaks[0], peaks[2]))
    crossing = late / (1 - early + late)
    assert result.phase == pytest.approx(crossing - 0.5, abs=1 / 256)
    assert result.height == pytest.approx(0.1 * crossing / late, abs=1e-3)
    assert result.widths == pytest.approx((1.0, 1.0, 1.0), abs=1e-9)


def test_eye_closed_by_wrong_delay():
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, CENTRED, 23.3, 0.4)
    result = measure.eye(time, voltage, levels, 25.8 * UI, UI, 8, 110)
    assert result.height < 0
    assert result.width == 0


@pytest.mark.parametrize("shift", [0.7, -1.0])
def test_eye_rejects_eye_at_search_edge(shift):
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, CENTRED, 23.3, 0.4)
    with pytest.raises(ValueError, match="end of the phase search"):
        measure.eye(time, voltage, levels, (23.8 + shift) * UI, UI, 8, 110)


def test_eye_rejects_bad_input():
    levels = prbs_levels()
    time, voltage = ramp_waveform(levels, CENTRED, 23.3, 0.4)
    short_time, short_voltage = ramp_waveform(levels, CENTRED, 23.3, 0.4, tail=0)
    with pytest.raises(ValueError, match="covers"):
        measure.eye(short_time, short_voltage, levels, 23.8 * UI, UI, 8, 119)
    with pytest.raises(ValueError, match="never sent"):
        measure.eye(time, voltage, [0, 1, 2] * 42, 23.8 * UI, UI, 8, 110)
    with pytest.raises(ValueError):
        measure.eye(time, voltage, levels, 23.8 * UI, UI, 8, 120)


# Decisions and bit compare

def test_decide_midpoints():
    samples = [-0.101, -0.099, -0.001, 0.001, 0.099, 0.101, -1, 1]
    assert measure.decide(samples, CENTRED) == [0, 1, 1, 2, 2, 3, 0, 3]
    assert measure.decide([0.005, 0.015, 0.105, 0.115], (-0.15, -0.05, 0.07, 0.15)) == [1, 2, 2, 3]


def test_decide_rejects_bad_means():
    with pytest.raises(ValueError):
        measure.decide([0.0], CENTRED[::-1])
    with pytest.raises(ValueError):
        measure.decide([0.0], CENTRED[:3])
    with pytest.raises(ValueError):
        measure.decide([np.nan], CENTRED)


@pytest.mark.parametrize("sent, received, errors", [(1, 2, 1), (0, 2, 2), (0, 3, 1), (1, 3, 2), (3, 2, 1)])
def test_compare_planted_symbol(sent, received, errors):
    levels = prbs_levels()
    index = levels.index(sent, 40)
    decided = list(levels)
    decided[index] = received
    result = measure.compare(decided, measure.prbs7(254))
    assert (result.bit_errors, result.symbols) == (errors, 127)


def test_compare_rejects_length_mismatch():
    with pytest.raises(ValueError):
        measure.compare(prbs_levels(), measure.prbs7(252))


@pytest.mark.parametrize("sent, received, errors", [(1, 2, 1), (0, 2, 2)])
def test_lane_chain_planted_error(sent, received, errors):
    levels = prbs_levels()
    bits = measure.prbs7(254)
    first, count = 8, 110
    index = levels.index(sent, 60)
    drawn = list(levels)
    drawn[index] = received
    time, voltage = ramp_waveform(drawn, CENTRED, 23.3, 0.4)

    found = measure.latency(time, voltage, levels, UI, 0.0)
    result = measure.eye(time, voltage, levels, found.time, UI, first, count)
    decided = measure.decide(result.samples, result.means)
    compared = measure.compare(decided, bits[2 * first:2 * (first + count)])

    assert (found.symbols, found.phase) == (23, pytest.approx(0.8, abs=1 / 64))
    assert result.height < 0.1
    assert (compared.bit_errors, compared.symbols) == (errors, count)


# Energy

def test_energy_constant_current():
    time = np.array([0, 0.4, 0.4, 1.0, 2.0]) * 1e-9
    current = np.full(time.size, -2e-3)
    energy = measure.energy_pj(time, current, 0.7, 0.13e-9, 1.13e-9, 32)
    assert energy == pytest.approx(0.7 * 2e-3 * 1e-9 / 32 * 1e12, rel=1e-12)


def test_energy_square_current():
    # 50 ps at -3 mA and 50 ps at +1 mA with 1 ps edges, so the source delivers 1 mA on average
    edges = [0, 1, 50, 51]
    time = np.concatenate([np.array(edges) + 100 * period for period in range(12)]) * 1e-12
    current = np.tile([1e-3, -3e-3, -3e-3, 1e-3], 12)
    energy = measure.energy_pj(time, current, 0.7, 25e-12, 1025e-12, 16)
    assert energy == pytest.approx(0.7 * 1e-3 * 1e-9 / 16 * 1e12, rel=1e-9)


def test_energy_rejects_bad_input():
    time = np.array([0, 1e-9])
    with pytest.raises(ValueError, match="reversed"):
        measure.energy_pj(time, [2e-3, 2e-3], 0.7, 0, 1e-9, 10)
    with pytest.raises(ValueError):
        measure.energy_pj(time, [-2e-3, -2e-3], 0.7, 0, 2e-9, 10)
    with pytest.raises(ValueError):
        measure.energy_pj(time, [-2e-3, -2e-3], 0.7, 0, 1e-9, 0)


# RLM

def test_rlm():
    assert measure.rlm((0.0, 0.1, 0.2, 0.3)) == pytest.approx(1.0)
    assert measure.rlm((0.0, 0.1, 0.19, 0.3)) == pytest.approx(0.9)
    assert measure.rlm((0.0, 0.09, 0.2, 0.3)) == pytest.approx(0.9)
    assert measure.rlm((-0.3, -0.1, 0.1, 0.36)) == pytest.approx(3 * 0.2 / 0.66)


def test_rlm_rejects_bad_levels():
    with pytest.raises(ValueError):
        measure.rlm((0.3, 0.2, 0.1, 0.0))
    with pytest.raises(ValueError):
        measure.rlm((0.0, 0.1, 0.1, 0.3))
    with pytest.raises(ValueError):
        measure.rlm((0.0, 0.1, 0.2))


# Model against schematic

def test_agreement_is_a_share_of_the_schematic():
    assert measure.agreement_pct(80.0, 100.0) == pytest.approx(20.0)
    assert measure.agreement_pct(120.0, 100.0) == pytest.approx(20.0)
    assert measure.agreement_pct(100.0, 80.0) == pytest.approx(25.0)


@pytest.mark.parametrize("model, schematic", [(50.0, 0.0), (50.0, -10.0), (float("nan"), 50.0)])
def test_agreement_refuses_bad_figures(model, schematic):
    with pytest.raises(ValueError):
        measure.agreement_pct(model, schematic)
    with pytest.raises(ValueError):
        measure.model_error_pct(model, schematic)


def test_model_error_keeps_its_sign():
    assert measure.model_error_pct(113.0, 100.0) == pytest.approx(13.0)
    assert measure.model_error_pct(95.0, 100.0) == pytest.approx(-5.0)
