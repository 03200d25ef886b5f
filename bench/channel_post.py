# Channel bench post script

import argparse
import datetime
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI = 62.5e-12
SLICES = 16
POST_SETTINGS = range(7)

# Line impedance, return loss band, and the frequencies where the impedance is printed
LINE_OHM = 50
RETURN_LOSS_BAND = (0.1e9, 20e9)
IMPEDANCE_FIGURES = {"zin_100mhz_ohm": 0.1e9, "zin_1ghz_ohm": 1e9, "zin_8ghz_ohm": 8e9}

# Swing at ss from the swing budget, and the share of it that the injection cells give
SWING = 0.67
INJECTION_SHARE = 0.05 / 0.67

S21_FILE = "channel_s21.txt"
S11_FILE = "channel_s11.txt"
PULSE_FILE = "channel_pulse.txt"
EYE_FILE = "channel_eye.csv"
RESPONSE_FILE = "channel_pulse_response.csv"
S21_COLUMNS = ("frequency", "s21", "s21")
S11_COLUMNS = ("frequency", "s11", "s11")
PULSE_COLUMNS = ("time", "source", "bare", "symbol")


class ChannelDataError(Exception):
    pass


@dataclass
class Eye:
    setting: int
    main: float
    post: float
    budget: float
    phase: float
    cursor: float
    isi: float
    tail: float
    samples: np.ndarray
    index: int


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise ChannelDataError(f"{path} is empty")
    header = tuple(lines[0].split())
    if header != tuple(columns):
        raise ChannelDataError(f"{path}: header {' '.join(header)!r}, expected {' '.join(columns)!r}")

    # Parse every row, failing on the first bad one
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise ChannelDataError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ChannelDataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if len(rows) < 2:
        raise ChannelDataError(f"{path}: {len(rows)} rows, need at least 2")
    if not np.all(np.isfinite(table)):
        raise ChannelDataError(f"{path}: holds nan or inf")
    return table


def uniform_step(axis, name):
    step = axis[1] - axis[0]
    if step <= 0:
        raise ChannelDataError(f"{name} axis does not increase")
    if abs(axis[0]) > 1e-6 * step:
        raise ChannelDataError(f"{name} axis starts at {axis[0]:g}, not 0")
    if np.max(np.abs(np.diff(axis) - step)) > 1e-6 * step:
        raise ChannelDataError(f"{name} axis is not uniform")
    return step


def pwl_spectrum(values, step, count):
    # Use the exact transform of the piecewise-linear waveform, not of its samples
    frequency = np.arange(count // 2 + 1) / (count * step)
    return step * np.sinc(frequency * step) ** 2 * np.fft.rfft(values, count)


def pulse_from_s21(frequency, s21, time, source):
    frequency_step = uniform_step(frequency, "frequency")
    time_step = uniform_step(time, "time")
    count = round(1 / (frequency_step * time_step))
    if abs(count * frequency_step * time_step - 1) > 1e-6:
        raise ChannelDataError("the time step and frequency step are not reciprocal over a whole number of samples")
    if count < len(time) or count // 2 + 1 < len(frequency):
        raise ChannelDataError(f"an FFT of {count} points is shorter than the records")

    # Drive the channel with the incident wave, half the open-circuit source
    spectrum = np.zeros(count // 2 + 1, complex)
    spectrum[: len(frequency)] = s21 * pwl_spectrum(source / 2, time_step, count)[: len(frequency)]
    return np.fft.irfft(spectrum, count)[: len(time)] * count * frequency_step


def pulse_error_pct(simulated, reference):
    peak = np.max(np.abs(reference))
    if not peak > 0:
        raise ChannelDataError("the reference pulse is zero")
    return 100 * np.max(np.abs(simulated - reference)) / peak


def line_impedance(s11, z0=LINE_OHM):
    return z0 * (1 + s11) / (1 - s11)


def return_loss_db(s11):
    magnitude = np.abs(s11)
    if np.any(magnitude >= 1):
        raise ChannelDataError("|S11| reaches 1, so the channel is not a passive match")
    return -20 * np.log10(np.maximum(magnitude, 1e-15))


def return_loss_min(frequency, s11, low=RETURN_LOSS_BAND[0], high=RETURN_LOSS_BAND[1]):
    if frequency[0] > low or frequency[-1] < high:
        raise ChannelDataError(f"S11 runs from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz, "
                               f"short of {low / 1e9:g} to {high / 1e9:g} GHz")
    band = (frequency >= low) & (frequency <= high)
    loss = return_loss_db(s11[band])
    index = int(np.argmin(loss))
    return loss[index], frequency[band][index]


def fir_taps(setting, injection_share=INJECTION_SHARE, slices=SLICES):
    if not 0 <= setting <= slices:
        raise ValueError(f"post-tap setting {setting} outside 0 to {slices}")
    sst = 1 - injection_share
    return sst * (slices - setting) / slices + injection_share, 0.0 - sst * setting / slices


def equalize(samples, main, post):
    output = main * samples
    output[1:] += post * samples[:-1]
    return output


def eye_budget(pulse, step, setting, ui=UI, swing=SWING, injection_share=INJECTION_SHARE, total=None):
    per_ui = round(ui / step)
    if abs(per_ui * step - ui) > 1e-6 * ui:
        raise ChannelDataError(f"the UI is not a whole number of {step:g} s samples")
    if len(pulse) < 2 * per_ui:
        raise ChannelDataError("the pulse is shorter than two UI")
    main, post = fir_taps(setting, injection_share)

    # Try every phase and keep the one with the widest budget
    best = None
    for phase in range(per_ui):
        samples = np.asarray(pulse[phase::per_ui], float)
        response = equalize(samples, main, post)
        index = int(np.argmax(response))
        cursor = response[index]

        # Count the tail beyond the record
        # The samples of the whole response add up to total. The tail that the record misses is
        # taken as one-signed, so its ISI is the magnitude of its equalised sum.
        remainder = 0.0 if total is None else total - np.sum(samples)
        tail = abs((main + post) * remainder + post * samples[-1])

        isi = np.sum(np.abs(response)) - abs(cursor) + tail
        budget = swing * (cursor / 3 - isi)
        if best is None or budget > best.budget:
            best = Eye(setting, main, post, budget, phase * step, cursor, isi, tail, samples, index)
    return best


def best_setting(eyes):
    return max(eyes, key=lambda eye: (eye.budget, -eye.setting)).setting


def write_response(path, eye, total, corner):
    with open(path, "w") as out:
        out.write(f"# Generated by bench/channel_post.py from the channel bench at {corner}, "
                  "and copied to doc/ by make channel-doc. Do not edit.\n")
        out.write("# Far-end differential voltage for one 62.5 ps symbol of unit matched amplitude,\n")
        out.write("# through 50 ohm per side, 200 fF pads at both ends and a floating 100 ohm receiver.\n")
        out.write("# Sampled once a UI at the phase that gives the widest eye with the post tap off.\n")
        out.write(f"# The samples beyond the last row add up to {total - np.sum(eye.samples):.6f}.\n")
        out.write("cursor,time_ps,h\n")
        for number, value in enumerate(eye.samples):
            time = (eye.phase + number * UI) * 1e12
            out.write(f"{number - eye.index},{time:.1f},{value:.6f}\n")


def write_eyes(path, eyes):
    with open(path, "w") as out:
        out.write("setting,main,post,phase_ps,cursor,isi,tail,budget_mv\n")
        for eye in eyes:
            out.write(f"{eye.setting},{eye.main:.4f},{eye.post:.4f},{eye.phase * 1e12:.1f},"
                      f"{eye.cursor:.4f},{eye.isi:.4f},{eye.tail:.4f},{eye.budget * 1e3:.2f}\n")


def post(folder, corner):
    # Read the bench's records
    print(f"channel_post: reading {folder}")
    s21_table = read_table(folder / S21_FILE, S21_COLUMNS)
    pulse_table = read_table(folder / PULSE_FILE, PULSE_COLUMNS)
    frequency, s21 = s21_table[:, 0], s21_table[:, 1] + 1j * s21_table[:, 2]
    time, source, bare, symbol = pulse_table.T
    print(f"channel_post: {len(frequency)} S21 points to {frequency[-1] / 1e9:g} GHz, {len(time)} time points")

    # Find the worst match and the line impedance
    s11_table = read_table(folder / S11_FILE, S11_COLUMNS)
    s11_frequency, s11 = s11_table[:, 0], s11_table[:, 1] + 1j * s11_table[:, 2]
    worst, where = return_loss_min(s11_frequency, s11)
    low, high = RETURN_LOSS_BAND
    print(f"channel_post: return loss at least {worst:.2f} dB from {low / 1e9:g} to {high / 1e9:g} GHz, "
          f"lowest at {where / 1e9:g} GHz")
    print(f"return_loss_min_db = {worst:.3f}")
    for name, hertz in IMPEDANCE_FIGURES.items():
        impedance = line_impedance(s11[point(s11_frequency, hertz)])
        print(f"channel_post: line impedance {impedance.real:.2f} {impedance.imag:+.2f}j ohm at {hertz / 1e9:g} GHz")
        print(f"{name} = {abs(impedance):.3f}")

    # Compare the transient with the FFT of S21
    reference = pulse_from_s21(frequency, s21, time, source)
    error = pulse_error_pct(bare, reference)
    print(f"channel_post: pulse peak {np.max(reference):.4f} from S21, {np.max(bare):.4f} from the transient")
    print(f"pulse_error_pct = {error:.4f}")

    # Find what all UI samples of the symbol response add up to
    # A symbol one UI long puts its spectral zeros on the multiples of the baud rate, so its
    # samples at any phase add up to the DC gain times its area over one UI.
    step = uniform_step(time, "time")
    if abs(s21[0].imag) > 1e-9 or not 0 < s21[0].real <= 1:
        raise ChannelDataError(f"S21 at DC is {s21[0]:g}, not a gain between 0 and 1")
    total = s21[0].real * np.sum(source) / 2 * step / UI
    print(f"channel_post: DC gain {s21[0].real:.4f}, UI samples of the symbol add up to {total:.4f}")

    # Budget the eye for each post-tap setting
    eyes = [eye_budget(symbol, step, setting, total=total) for setting in POST_SETTINGS]
    for eye in eyes:
        print(f"channel_post: {eye.setting} post slices, main {eye.main:.4f}, post {eye.post:.4f}, "
              f"phase {eye.phase * 1e12:.1f} ps, cursor {eye.cursor:.4f}, ISI {eye.isi:.4f} "
              f"with {eye.tail:.4f} beyond the record")
        print(f"eye_budget_tap{eye.setting}_mv = {eye.budget * 1e3:.3f}")
    print(f"best_post_tap = {best_setting(eyes)}")

    # Write the pulse response and the table
    write_response(folder / RESPONSE_FILE, eyes[0], total, corner)
    write_eyes(folder / EYE_FILE, eyes)
    print(f"channel_post: wrote {RESPONSE_FILE} and {EYE_FILE}")


def read_response(path):
    if not path.is_file():
        raise ChannelDataError(f"{path} is missing")
    text = path.read_text()
    rows = [line for line in text.splitlines() if not line.startswith("#")]
    if not rows or rows[0] != "cursor,time_ps,h" or len(rows) < 3:
        raise ChannelDataError(f"{path} is garbled")
    return text


def read_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise ChannelDataError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match[1] in names:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ChannelDataError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def run_folder(config):
    name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
    return Path("build/signoff") / f"{name}.sim.channel" / "spec" / "channel" / "tt"


def plot_loss(path, frequency, s21, s11_frequency, s11):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    # Plot both losses from 0 to 32 GHz
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5, 5), sharex=True)
    shown = frequency <= 32e9
    upper.plot(frequency[shown] / 1e9, -20 * np.log10(np.abs(s21[shown])), color="tab:blue")
    upper.set_ylim(bottom=0)
    upper.set_ylabel("Insertion loss (dB)")
    shown = (s11_frequency > 0) & (s11_frequency <= 32e9)
    lower.plot(s11_frequency[shown] / 1e9, return_loss_db(s11[shown]), color="tab:red")
    lower.set_ylim(0, 60)
    lower.set_ylabel("Return loss (dB)")
    lower.set_xlabel("Frequency (GHz)")
    lower.set_xlim(0, 32)
    for axes in (upper, lower):
        axes.axvline(8, color="gray", linewidth=0.8, linestyle="--")
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": "Generated by make channel-doc (bench/channel_post.py)"})
    pyplot.close(figure)


def point(frequency, hertz):
    index = int(np.argmin(np.abs(frequency - hertz)))
    if abs(frequency[index] - hertz) > 1e-6 * hertz or index == 0:
        raise ChannelDataError(f"S21 has no point at {hertz / 1e9:g} GHz")
    return index


def loss_at(frequency, s21, hertz):
    return -20 * np.log10(abs(s21[point(frequency, hertz)]))


def smoothness(frequency, s21, low=0.5e9, high=40e9):
    band = (frequency >= low) & (frequency <= high)
    loss = -20 * np.log10(np.abs(s21[band]))
    if np.any(np.diff(loss) <= 0):
        raise ChannelDataError(f"the loss does not rise monotonically from {low / 1e9:g} to {high / 1e9:g} GHz")
    basis = np.column_stack([np.ones(band.sum()), np.sqrt(frequency[band]), frequency[band]])
    fit = basis @ np.linalg.lstsq(basis, loss, rcond=None)[0]
    return np.max(np.abs(loss - fit))


def group_delay_at(frequency, s21, hertz):
    index = point(frequency, hertz)
    turn = np.angle(s21[index + 1] / s21[index - 1])
    return -turn / (2 * np.pi * (frequency[index + 1] - frequency[index - 1]))


def document(config, doc_folder):
    folder = run_folder(config)
    print(f"channel_post: documenting the run in {folder}")
    wanted = (["loss_db", "pulse_error_pct", "best_post_tap", "return_loss_min_db"]
              + [f"eye_budget_tap{k}_mv" for k in POST_SETTINGS])
    figures = read_figures(folder / "run.log", wanted) | read_figures(folder / "post.log", wanted)
    if missing := [name for name in wanted if name not in figures]:
        raise ChannelDataError(f"the run in {folder} printed no {', '.join(missing)}")
    s21_table = read_table(folder / S21_FILE, S21_COLUMNS)
    frequency, s21 = s21_table[:, 0], s21_table[:, 1] + 1j * s21_table[:, 2]
    s11_table = read_table(folder / S11_FILE, S11_COLUMNS)
    s11_frequency, s11 = s11_table[:, 0], s11_table[:, 1] + 1j * s11_table[:, 2]
    worst, where = return_loss_min(s11_frequency, s11)
    if abs(worst - figures["return_loss_min_db"]) > 0.01:
        raise ChannelDataError(f"{S11_FILE} gives a return loss of {worst:.3f} dB, the run printed "
                               f"{figures['return_loss_min_db']:.3f} dB")
    eyes = [line.split(",") for line in (folder / EYE_FILE).read_text().splitlines()[1:]]
    if len(eyes) != len(POST_SETTINGS) or any(len(row) != 8 for row in eyes):
        raise ChannelDataError(f"{folder / EYE_FILE} is garbled")
    date = datetime.datetime.fromtimestamp(os.path.getmtime(folder / "run.log"), datetime.timezone.utc).date()
    command = f"signoff sim {config} channel --corner tt"

    # Copy the pulse response and plot the loss
    response = read_response(folder / RESPONSE_FILE)
    (doc_folder / "pulse_response.csv").write_text(response)
    print(f"channel_post: wrote {doc_folder / 'pulse_response.csv'}")
    plot_loss(doc_folder / "channel_loss.png", frequency, s21, s11_frequency, s11)
    print(f"channel_post: wrote {doc_folder / 'channel_loss.png'}")

    # Fill in the document
    loss_rows = "\n".join(f"   * - {hertz / 1e9:g}\n     - {loss_at(frequency, s21, hertz):.2f}"
                          for hertz in (1e9, 4e9, 8e9, 16e9, 24e9, 32e9))
    impedance_rows = []
    for hertz in (0.1e9, 0.3e9, 1e9, 2e9, 4e9, 8e9, 16e9, 20e9):
        index = point(s11_frequency, hertz)
        impedance = line_impedance(s11[index])
        impedance_rows.append(f"   * - {hertz / 1e9:g}\n     - {impedance.real:.1f}\n     - {impedance.imag:.1f}\n"
                              f"     - {return_loss_db(s11[index]):.1f}")
    eye_rows = "\n".join(f"   * - {row[0]}\n     - {float(row[1]):.3f}\n     - {float(row[2]):.3f}\n"
                         f"     - {float(row[3]):.1f}\n     - {float(row[4]):.3f}\n     - {float(row[5]):.3f}\n"
                         f"     - {float(row[6]):.4f}\n     - {figures[f'eye_budget_tap{row[0]}_mv']:.1f}" for row in eyes)
    text = TEMPLATE.format(loss=figures["loss_db"], error=figures["pulse_error_pct"], loss_rows=loss_rows,
                           impedance_rows="\n".join(impedance_rows), worst=worst, where=where / 1e9,
                           low=RETURN_LOSS_BAND[0] / 1e9, high=RETURN_LOSS_BAND[1] / 1e9,
                           eye_rows=eye_rows, best=int(figures["best_post_tap"]),
                           best_mv=figures[f"eye_budget_tap{int(figures['best_post_tap'])}_mv"],
                           delay=group_delay_at(frequency, s21, 8e9) * 1e12, ripple=smoothness(frequency, s21),
                           swing=SWING, share=100 * INJECTION_SHARE, command=command, date=date)
    (doc_folder / "channel.rst").write_text(text)
    print(f"channel_post: wrote {doc_folder / 'channel.rst'}")


TEMPLATE = """\
.. Generated by make channel-doc (bench/channel_post.py). Do not edit.

Channel model
=============

The channel is 2 cm of package trace and 10 cm of board stripline between
the transmitter pads and a 100 Ω differential receiver. The model in
``bench/channel.sp`` carries the odd mode of the pair on two uncoupled 50 Ω
lines, both returned to the global ground. Each line is a chain of 80
sections, and every section is a small lumped RLGC loss block followed by a
lossless ``T`` line (``rel=10``) that holds the rest of its delay. The group
delay at 8 GHz is {delay:.1f} ps, about 13 UI. The model is a passive bench
part, so its resistors and capacitors do not follow ``rscale`` and
``cscale``.

.. list-table:: Ports of ``channel``
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - inp, inn
     - in
     - near end, at the transmitter pads
   * - outp, outn
     - out
     - far end, at the receiver pads

You instantiate it as ``xchannel txp txn rxp rxn channel`` after
``.include $ROOT/bench/channel.sp``. The pads are not part of the model.

Make-up
-------

The loss at 8 GHz is split as below. DC resistance is 1.7 Ω a line.

.. list-table:: Loss budget at 8 GHz, one line
   :header-rows: 1

   * - Part
     - Copper (dB)
     - Dielectric (dB)
   * - Package trace, 2 cm
     - 0.95
     - 0.25
   * - Board stripline, 10 cm
     - 2.0
     - 2.8
   * - Channel
     - 2.95
     - 3.05

The 80 sections divide the 812.5 ps flight time evenly, one every 10.2 ps,
and each carries 1/80 of the loss. The skin effect is eight R ∥ L branches
with corners from 7.8 MHz to 128 GHz, a factor of 4 apart, so the resistance
grows as √f. Neighbouring sections take turns. One holds the branches with
corners at 7.8 MHz, 125 MHz, 2 GHz and 32 GHz, the next the other four, each
at twice its value. Both hold their share of the DC resistance. The shunt
arm of every section holds six R + C dielectric branches with corners from
125 MHz to 128 GHz, so the conductance grows as f. Below its corner each
branch also adds inductance or capacitance. The share of both at 8 GHz is
taken out of the section's ``T`` line, which is therefore slightly above
50 Ω and slightly shorter than the section. Both budgets are scaled by one
fit factor (``channel_fit``) so that the insertion loss at 8 GHz is 6.0 dB.
Every element is an R, L, C or lossless line, so the model is causal.

Because the loss is spread over the whole flight, each block is small
against the line around it, and the chain behaves as a uniform lossy line up
to 40 GHz. The blocks repeat every 10 ps, which puts the band edge of the
chain near 50 GHz. Alternating the skin-effect branches makes a transient of
the model about 40 % cheaper than a full set in every section would. The
``T`` lines use ``rel=10``, so they set no breakpoints and do not limit the
time step.

Fitted loss
-----------

The insertion loss is measured between 100 Ω differential terminations with
the pads excluded. The channel bench reads {loss:.3f} dB at 8 GHz, and the
specification holds it between 5.7 and 6.3 dB. From 0.5 to 40 GHz the loss
rises monotonically and departs from a fit of a + b√f + c·f by at most
{ripple:.2f} dB.

.. image:: channel_loss.png
   :alt: Differential insertion loss and return loss from 0 to 32 GHz

.. list-table:: Insertion loss
   :header-rows: 1

   * - Frequency (GHz)
     - Loss (dB)
{loss_rows}

Impedance and return loss
-------------------------

The channel bench also records S11 of the bare channel with its far end
matched. The table gives the input impedance of one line, which is half the
differential impedance, and the return loss. From {low:g} to {high:g} GHz the
return loss is at least {worst:.1f} dB, lowest at {where:g} GHz.

.. list-table:: Input impedance of one line, far end matched
   :header-rows: 1

   * - Frequency (GHz)
     - Real (Ω)
     - Imaginary (Ω)
     - Return loss (dB)
{impedance_rows}

Below about 400 MHz the impedance departs from 50 Ω by a few ohms, and the
return loss reaches its lowest value there. This is a property of a lossy
line and not of the sections. At low frequency the skin-effect branches add
internal inductance, which grows as 1/√f, and the series resistance becomes
a noticeable part of ωL. The dielectric branches raise the capacitance by
less. A uniform line with the same loss shows the same rise.

Pulse check
-----------

One isolated 62.5 ps symbol with 15 ps edges is sent through the bare
channel in a transient run. The post script computes the same symbol from
the FFT of S21 (50 MHz steps up to 200 GHz) on the same 0.5 ps grid, taking
the exact spectrum of the recorded source. The largest difference is
{error:.3f} % of the pulse peak, and the specification allows 5 %.

Eye budget
----------

The pulse response is the far-end differential voltage for one symbol sent
through 50 Ω per side, a 200 fF pad on each line at both ends, the channel
and a floating 100 Ω receiver. It is normalised so that a matched load with
no channel would see 1, and ``pulse_response.csv`` holds it once a UI at the
best phase with the post tap off. The bench runs at tt, so the near pads
have their nominal capacitance.

The eye is swing × (h0/3 − Σ|hk|), where hk are the UI-spaced samples of the
equalised pulse response and h0 is its largest one. The swing is
{swing:.2f} Vppd, the expected swing at ss in the swing budget of the
architecture (section "Levels and swing"). With k of the 16 slices on the
inverted post tap, the SST part of the swing gives a main tap of (16 − k)/16
and a post tap of −k/16. The injection follows main data only and is added
to the main tap. It is taken as {share:.1f} % of the swing (0.05 of
0.67 Vppd). Each setting is sampled at its own best phase, which the table
gives as the first sampling instant of the record.

The transient record ends 5 ns after the symbol, and the slow skin-effect
tail goes on beyond it. Because the UI samples of a one-UI symbol add up to
the DC gain of S21, the part of the sum that the record misses is known. It
is taken as one-signed and added to Σ|hk|, and the table gives it as the
tail. Note that the near-end pad is counted twice, once in the swing budget
and once in the pulse response, so the budget is slightly pessimistic.

.. list-table:: Eye budget at the far end
   :header-rows: 1

   * - Post slices
     - Main
     - Post
     - Phase (ps)
     - h0
     - Σ|hk|
     - Tail
     - Eye (mV)
{eye_rows}

The widest eye is {best_mv:.1f} mV, with {best} slices on the post tap.

Regenerating
------------

``channel.rst``, ``channel_loss.png`` and ``pulse_response.csv`` are
generated by ``make channel-doc``. The figures above come from
``{command}``, run on {date}.
"""


def main():
    parser = argparse.ArgumentParser(description="Channel bench post script")
    parser.add_argument("--doc", metavar="CONFIG", help="write the channel's documents in doc/ from the last run at tt")
    arguments = parser.parse_args()
    try:
        if arguments.doc:
            document(arguments.doc, Path("doc"))
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ChannelDataError("SIGNOFF_DIR is not set")
            post(Path(folder), os.environ.get("SIGNOFF_CORNER", "unknown"))
    except ChannelDataError as error:
        print(f"error: channel_post: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
