# Channel post script tests

import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LOWPASS = CASES / "channel_lowpass"
GARBLED = CASES / "channel_garbled"

# Low-pass case: first order at 10 GHz, trapezoid with corners on the 0.5 ps grid
CORNER_HZ = 10e9
FREQUENCY_STEP = 250e6
FREQUENCY_COUNT = 1001
TIME_STEP = 0.5e-12
TIME_COUNT = 1001
KNOTS = (10e-12, 25e-12, 73e-12, 88e-12)

# Reflection case: 55 ohm in series with 0.2 nH, on a 50 MHz grid to 25 GHz
LOAD_OHM = 55.0
LOAD_HENRY = 0.2e-9
S11_STEP = 50e6
S11_COUNT = 501

spec = importlib.util.spec_from_file_location("channel_post", ROOT / "bench" / "channel_post.py")
channel_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_post)


def ramp_response(time, start):
    tau = 1 / (2 * math.pi * CORNER_HZ)
    shifted = np.maximum(time - start, 0)
    return shifted - tau * (1 - np.exp(-shifted / tau))


def trapezoid(time, height):
    rise_start, rise_end, fall_start, fall_end = KNOTS
    rise = rise_end - rise_start
    return height * (np.clip((time - rise_start) / rise, 0, 1) - np.clip((time - fall_start) / rise, 0, 1))


def lowpass_answer(time):
    # Sum four ramps, each through the first-order low-pass, for a trapezoid of height 1
    rise_start, rise_end, fall_start, fall_end = KNOTS
    rise = rise_end - rise_start
    ramps = ramp_response(time, rise_start) - ramp_response(time, rise_end)
    ramps -= ramp_response(time, fall_start) - ramp_response(time, fall_end)
    return ramps / rise


def load_s11(frequency):
    load = LOAD_OHM + 2j * math.pi * frequency * LOAD_HENRY
    return (load - 50) / (load + 50)


def write_cases():
    # Write the low-pass records in the bench's format
    LOWPASS.mkdir(parents=True, exist_ok=True)
    frequency = np.arange(FREQUENCY_COUNT) * FREQUENCY_STEP
    s21 = 1 / (1 + 1j * frequency / CORNER_HZ)
    with open(LOWPASS / channel_post.S21_FILE, "w") as out:
        out.write(" frequency         s21               s21              \n")
        for hertz, value in zip(frequency, s21):
            out.write(f" {hertz:.10e} {value.real:.10e} {value.imag:.10e}\n")
    time = np.arange(TIME_COUNT) * TIME_STEP
    source = trapezoid(time, 2.0)
    answer = lowpass_answer(time)
    with open(LOWPASS / channel_post.PULSE_FILE, "w") as out:
        out.write(" time              source            bare              symbol           \n")
        for row in zip(time, source, answer, answer):
            out.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")

    # Write the reflection of the series R and L
    frequency = np.arange(S11_COUNT) * S11_STEP
    with open(LOWPASS / channel_post.S11_FILE, "w") as out:
        out.write(" frequency         s11               s11              \n")
        for hertz, value in zip(frequency, load_s11(frequency)):
            out.write(f" {hertz:.10e} {value.real:.10e} {value.imag:.10e}\n")


def load_lowpass():
    s21_table = channel_post.read_table(LOWPASS / channel_post.S21_FILE, channel_post.S21_COLUMNS)
    pulse_table = channel_post.read_table(LOWPASS / channel_post.PULSE_FILE, channel_post.PULSE_COLUMNS)
    return s21_table[:, 0], s21_table[:, 1] + 1j * s21_table[:, 2], pulse_table


def test_case_files_hold_the_lowpass():
    frequency, s21, pulse_table = load_lowpass()
    assert len(frequency) == FREQUENCY_COUNT and len(pulse_table) == TIME_COUNT
    assert np.allclose(s21, 1 / (1 + 1j * frequency / CORNER_HZ), rtol=1e-9)
    assert np.allclose(pulse_table[:, 1], trapezoid(pulse_table[:, 0], 2.0), atol=1e-9)


def test_case_file_holds_the_reflection():
    table = channel_post.read_table(LOWPASS / channel_post.S11_FILE, channel_post.S11_COLUMNS)
    assert len(table) == S11_COUNT
    assert np.allclose(table[:, 1] + 1j * table[:, 2], load_s11(table[:, 0]), rtol=1e-9)


def test_line_impedance_of_known_loads():
    assert channel_post.line_impedance(np.array([0.0]))[0] == pytest.approx(50.0)
    assert channel_post.line_impedance(np.array([5 / 105]))[0] == pytest.approx(55.0)
    assert channel_post.line_impedance(np.array([-5 / 95]))[0] == pytest.approx(45.0)
    frequency = np.array([1e8, 8e9])
    impedance = channel_post.line_impedance(load_s11(frequency))
    assert np.allclose(impedance, LOAD_OHM + 2j * math.pi * frequency * LOAD_HENRY, rtol=1e-12)


def test_return_loss_min_of_series_load():
    # Worst at the top of the band, where 0.2 nH is 25.1 ohm: |S11| = |5 + 25.1j| / |105 + 25.1j|
    frequency = np.arange(S11_COUNT) * S11_STEP
    worst, where = channel_post.return_loss_min(frequency, load_s11(frequency))
    reactance = 2 * math.pi * 20e9 * LOAD_HENRY
    assert where == pytest.approx(20e9)
    assert worst == pytest.approx(-20 * math.log10(abs(5 + 1j * reactance) / abs(105 + 1j * reactance)), abs=1e-9)
    assert worst == pytest.approx(12.49, abs=0.01)

    # A narrower band ends lower, where the reflection is smaller
    worst, where = channel_post.return_loss_min(frequency, load_s11(frequency), 0.1e9, 1e9)
    assert where == pytest.approx(1e9) and worst > 25


def test_return_loss_min_picks_worst_in_both_orders():
    frequency = np.array([0.0, 0.1e9, 10e9, 20e9, 30e9])
    rising = np.array([0.5, 0.01, 0.02, 0.1, 0.9])
    worst, where = channel_post.return_loss_min(frequency, rising)
    assert worst == pytest.approx(20.0) and where == 20e9
    worst, where = channel_post.return_loss_min(frequency, rising[::-1])
    assert worst == pytest.approx(20.0) and where == 0.1e9


def test_return_loss_rejects_short_band_and_full_reflection():
    frequency = np.arange(201) * 50e6
    with pytest.raises(channel_post.ChannelDataError, match="short of"):
        channel_post.return_loss_min(frequency, np.zeros(201, complex))
    frequency = np.arange(501) * 50e6
    with pytest.raises(channel_post.ChannelDataError, match="passive"):
        channel_post.return_loss_min(frequency, np.full(501, -1.0 + 0j))


def test_pwl_spectrum_of_trapezoid():
    # A trapezoid is a 63 ps box convolved with a 15 ps box over its width
    time = np.arange(400) * TIME_STEP
    count = 4000
    spectrum = channel_post.pwl_spectrum(trapezoid(time, 1.0), TIME_STEP, count)
    frequency = np.arange(count // 2 + 1) / (count * TIME_STEP)
    rise, wide = 15e-12, 63e-12
    centre = (KNOTS[0] + KNOTS[3]) / 2
    expected = wide * np.sinc(frequency * wide) * np.sinc(frequency * rise) * np.exp(-2j * np.pi * frequency * centre)
    assert abs(spectrum[0] - 63e-12) < 1e-18
    assert np.max(np.abs(spectrum - expected)) < 1e-6 * 63e-12


def test_pulse_from_lowpass_s21_matches_analytic_answer():
    frequency, s21, pulse_table = load_lowpass()
    time, source = pulse_table[:, 0], pulse_table[:, 1]
    answer = lowpass_answer(time)
    pulse = channel_post.pulse_from_s21(frequency, s21, time, source)
    assert np.max(np.abs(pulse - answer)) < 5e-4 * np.max(answer)
    assert channel_post.pulse_error_pct(answer, pulse) < 0.05


def test_wrong_scale_or_phase_sign_is_far_off():
    frequency, s21, pulse_table = load_lowpass()
    time, source = pulse_table[:, 0], pulse_table[:, 1]
    answer = lowpass_answer(time)
    doubled = channel_post.pulse_from_s21(frequency, s21, time, 2 * source)
    conjugate = channel_post.pulse_from_s21(frequency, np.conj(s21), time, source)
    assert channel_post.pulse_error_pct(doubled, answer) > 90
    assert channel_post.pulse_error_pct(conjugate, answer) > 50


def test_pulse_error_is_share_of_reference_peak():
    reference = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert channel_post.pulse_error_pct(np.array([0.0, 1.0, 2.1, 1.0, 0.0]), reference) == pytest.approx(5.0)
    assert channel_post.pulse_error_pct(np.array([0.0, 0.9, 2.0, 1.0, 0.0]), reference) == pytest.approx(5.0)
    assert channel_post.pulse_error_pct(-reference, reference) == pytest.approx(200.0)
    with pytest.raises(channel_post.ChannelDataError):
        channel_post.pulse_error_pct(reference, np.zeros(5))


def test_fir_taps():
    assert channel_post.fir_taps(0, 0.0) == (1.0, 0.0)
    assert channel_post.fir_taps(6, 0.0) == pytest.approx((10 / 16, -6 / 16))
    assert channel_post.fir_taps(6, 0.1) == pytest.approx((0.9 * 10 / 16 + 0.1, -0.9 * 6 / 16))
    main, post = channel_post.fir_taps(4)
    assert main + abs(post) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        channel_post.fir_taps(17)


def test_eye_budget_known_pulse():
    # Four samples a UI; phase 1 sees 0.6 with 0.05 of ISI, the other phases less
    pulse = np.array([0, 0, 0, 0, 0.2, 0.6, 0.3, 0.1, 0.1, 0.05, 0, 0, 0, 0, 0, 0])
    off = channel_post.eye_budget(pulse, 1.0, 0, ui=4.0, swing=1.0, injection_share=0.0)
    assert off.budget == pytest.approx(0.6 / 3 - 0.05)
    assert off.phase == 1.0 and off.cursor == pytest.approx(0.6) and off.isi == pytest.approx(0.05)

    # Four post slices: main 0.75, post -0.25, leaving -0.1125 and -0.0125 behind the cursor
    tapped = channel_post.eye_budget(pulse, 1.0, 4, ui=4.0, swing=1.0, injection_share=0.0)
    assert tapped.budget == pytest.approx(0.45 / 3 - 0.1125 - 0.0125)
    assert tapped.phase == 1.0

    # Swing scales the budget
    scaled = channel_post.eye_budget(pulse, 1.0, 0, ui=4.0, swing=0.67, injection_share=0.0)
    assert scaled.budget == pytest.approx(0.67 * (0.6 / 3 - 0.05))


def test_eye_budget_counts_precursors():
    pulse = np.array([0, 0.1, 0.6, 0, 0, 0])
    eye = channel_post.eye_budget(pulse, 1.0, 0, ui=1.0, swing=1.0, injection_share=0.0)
    assert eye.budget == pytest.approx(0.2 - 0.1)
    assert eye.index == 2


def test_eye_budget_adds_tail_beyond_record():
    # The record holds 1.0 of a response that adds up to 1.1, so 0.1 is missing
    pulse = np.array([0, 0.1, 0.6, 0.2, 0.1])
    off = channel_post.eye_budget(pulse, 1.0, 0, ui=1.0, swing=1.0, injection_share=0.0, total=1.1)
    assert off.tail == pytest.approx(0.1)
    assert off.budget == pytest.approx(0.2 - 0.5)

    # Main 0.75 and post -0.25 leave 0.05 of the missing part, less 0.025 from the last sample
    tapped = channel_post.eye_budget(pulse, 1.0, 4, ui=1.0, swing=1.0, injection_share=0.0, total=1.1)
    assert tapped.cursor == pytest.approx(0.425)
    assert tapped.tail == pytest.approx(0.025)
    assert tapped.budget == pytest.approx(0.425 / 3 - 0.125)


def test_eye_budget_rejects_fractional_ui():
    with pytest.raises(channel_post.ChannelDataError):
        channel_post.eye_budget(np.zeros(1000), 1e-12, 0)


def test_best_setting_in_both_orders():
    def eyes(budgets):
        return [channel_post.Eye(k, 1, 0, value, 0, 0, 0, 0, None, 0) for k, value in enumerate(budgets)]

    assert channel_post.best_setting(eyes([0.01, 0.03, 0.02])) == 1
    assert channel_post.best_setting(eyes([0.03, 0.01, 0.02])) == 0
    assert channel_post.best_setting(eyes([0.01, 0.02, 0.03])) == 2
    assert channel_post.best_setting(eyes([0.02, 0.02, 0.01])) == 0


def test_uniform_step_rejects_bad_axes():
    assert channel_post.uniform_step(np.array([0.0, 2.0, 4.0]), "time") == 2.0
    for axis in ([1.0, 2.0, 3.0], [0.0, 1.0, 3.0], [0.0, 0.0, 0.0]):
        with pytest.raises(channel_post.ChannelDataError):
            channel_post.uniform_step(np.array(axis), "time")


def test_post_on_lowpass_case(tmp_path, capsys):
    shutil.copytree(LOWPASS, tmp_path, dirs_exist_ok=True)
    channel_post.post(tmp_path, "tt")
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["pulse_error_pct"]) < 0.05
    assert {f"eye_budget_tap{k}_mv" for k in range(7)} <= figures.keys()
    assert 0 <= int(figures["best_post_tap"]) <= 6
    assert float(figures["return_loss_min_db"]) == pytest.approx(12.49, abs=0.01)
    assert float(figures["zin_100mhz_ohm"]) == pytest.approx(55.0, abs=0.01)
    assert float(figures["zin_8ghz_ohm"]) == pytest.approx(abs(55 + 2j * math.pi * 8e9 * LOAD_HENRY), abs=0.01)
    response = (tmp_path / channel_post.RESPONSE_FILE).read_text().splitlines()
    assert response[0].startswith("# Generated by bench/channel_post.py")
    assert "cursor,time_ps,h" in response
    assert len((tmp_path / channel_post.EYE_FILE).read_text().splitlines()) == 8


def test_missing_file_fails(tmp_path):
    shutil.copytree(LOWPASS, tmp_path, dirs_exist_ok=True)
    (tmp_path / channel_post.PULSE_FILE).unlink()
    with pytest.raises(channel_post.ChannelDataError, match="missing"):
        channel_post.post(tmp_path, "tt")


def test_missing_s11_fails(tmp_path):
    shutil.copytree(LOWPASS, tmp_path, dirs_exist_ok=True)
    (tmp_path / channel_post.S11_FILE).unlink()
    with pytest.raises(channel_post.ChannelDataError, match="channel_s11.txt is missing"):
        channel_post.post(tmp_path, "tt")


def test_garbled_s11_fails(tmp_path):
    shutil.copytree(LOWPASS, tmp_path, dirs_exist_ok=True)
    shutil.copy(GARBLED / channel_post.S11_FILE, tmp_path)
    with pytest.raises(channel_post.ChannelDataError, match=":3: not a number"):
        channel_post.post(tmp_path, "tt")


def test_garbled_files_fail():
    with pytest.raises(channel_post.ChannelDataError, match=":4: not a number"):
        channel_post.read_table(GARBLED / channel_post.S21_FILE, channel_post.S21_COLUMNS)
    with pytest.raises(channel_post.ChannelDataError, match=":3: 3 fields"):
        channel_post.read_table(GARBLED / channel_post.PULSE_FILE, channel_post.PULSE_COLUMNS)
    with pytest.raises(channel_post.ChannelDataError, match="header"):
        channel_post.read_table(GARBLED / channel_post.PULSE_FILE, channel_post.S21_COLUMNS)


def test_nan_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" time source bare symbol\n 0 0 0 0\n 1e-12 nan 0 0\n")
    with pytest.raises(channel_post.ChannelDataError, match="nan"):
        channel_post.read_table(path, channel_post.PULSE_COLUMNS)


def test_group_delay_of_pure_delay():
    frequency = np.arange(401) * 50e6
    s21 = 0.5 * np.exp(-2j * np.pi * frequency * 812.5e-12)
    assert channel_post.group_delay_at(frequency, s21, 8e9) == pytest.approx(812.5e-12, rel=1e-9)
    assert channel_post.loss_at(frequency, s21, 8e9) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(channel_post.ChannelDataError):
        channel_post.loss_at(frequency, s21, 8.01e9)


def test_smoothness():
    frequency = np.arange(1001) * 50e6
    loss = 0.2 + 1.5e-5 * np.sqrt(frequency) + 3e-10 * frequency
    s21 = 10 ** (-loss / 20)
    assert channel_post.smoothness(frequency, s21) < 1e-9
    rippled = s21 * (1 + 0.01 * np.sin(frequency / 1e9))
    assert channel_post.smoothness(frequency, rippled) > 0.05
    notched = s21.copy()
    notched[400] *= 1.2
    with pytest.raises(channel_post.ChannelDataError, match="monotonically"):
        channel_post.smoothness(frequency, notched)


def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 25.000000\nloss_db             =  6.001022e+00\nother = 3\n")
    assert channel_post.read_figures(log, ["loss_db"]) == {"loss_db": pytest.approx(6.001022)}
    log.write_text("loss_db             =   failed\n")
    with pytest.raises(channel_post.ChannelDataError, match="not a number"):
        channel_post.read_figures(log, ["loss_db"])
    with pytest.raises(channel_post.ChannelDataError, match="missing"):
        channel_post.read_figures(tmp_path / "post.log", ["loss_db"])


def run_script(folder):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "channel_post.py")], cwd=ROOT, capture_output=True,
                          text=True, env=environment)


def test_script_exits_nonzero_on_garbled_run():
    done = run_script(GARBLED)
    assert done.returncode != 0
    assert "error: channel_post:" in done.stderr


def test_script_exits_nonzero_without_run_folder():
    done = run_script(None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_script_runs_on_lowpass_case(tmp_path):
    shutil.copytree(LOWPASS, tmp_path, dirs_exist_ok=True)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "pulse_error_pct = " in done.stdout


# Rewrite the low-pass case when run as a script
if __name__ == "__main__":
    write_cases()
    print(f"wrote {LOWPASS}")
