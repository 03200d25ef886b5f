# Model equation tests

import math
import shutil
import sys
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_levels"
VDD = 0.7
STEP = 10e-6
MSB_CODE, LSB_CODE = 40, 43


def run_check(tmp_path, table):
    binary = tmp_path / "levels.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "levels_tb",
                    str(ROOT / "model" / "novrlm_model_pkg.sv"), str(CASE / "levels_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={table}"], capture_output=True, text=True)
    print(result.stdout)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return result.returncode, values, result.stdout + result.stderr


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    status, values, _ = run_check(tmp_path_factory.mktemp("model"), CASE / "ideal.txt")
    assert status == 0
    return values


def test_levels_match_closed_form(ideal):
    current_msb, current_lsb = 2 * STEP * MSB_CODE, STEP * LSB_CODE
    outer = (VDD + 50 * (current_msb + current_lsb)) / 2
    inner = (VDD / 3 + 50 * (current_msb - current_lsb)) / 2
    assert ideal["outer"] == pytest.approx(outer, abs=1e-9)
    assert ideal["inner"] == pytest.approx(inner, abs=1e-9)
    assert ideal["low_outer"] == pytest.approx(-outer, abs=1e-9)
    assert ideal["low_inner"] == pytest.approx(-inner, abs=1e-9)
    assert ideal["sst_outer"] == pytest.approx(VDD / 2, abs=1e-9)
    assert ideal["replica_outer"] == pytest.approx(outer, abs=1e-9)


def test_comparator_inputs_have_the_right_sign(ideal):
    # A pull-up of 200 ohm against 400 ohm puts rext at two thirds of VDD
    assert ideal["rext_match"] == pytest.approx(0.0, abs=1e-12)
    assert ideal["rext_strong"] == pytest.approx(VDD * 2 / 3 - VDD / 2, abs=1e-9)
    assert ideal["down_weak"] == pytest.approx(VDD * 2 / 3 - VDD / 2, abs=1e-9)

    # Level mode sees half of level minus target (380 and 126 mV)
    current_msb, current_lsb = 2 * STEP * MSB_CODE, STEP * LSB_CODE
    outer = (VDD + 50 * (current_msb + current_lsb)) / 2
    inner = (VDD / 3 + 50 * (current_msb - current_lsb)) / 2
    assert ideal["outer_compare"] == pytest.approx((outer - 0.380) / 2, abs=1e-9)
    assert ideal["inner_compare"] == pytest.approx((inner - 0.126) / 2, abs=1e-9)


def test_tail_probability(ideal):
    assert ideal["q3"] == pytest.approx(1.3499e-3, rel=0.003)
    assert ideal["q7"] == pytest.approx(1.2798e-12, rel=0.003)


def test_rlm_takes_the_smallest_step(ideal):
    assert ideal["rlm_uneven"] == pytest.approx(0.9, abs=1e-9)


def test_fitted_level_error_moves_the_replica(tmp_path):
    table = tmp_path / "offset.txt"
    table.write_text((CASE / "ideal.txt").read_text().replace("fit_replica_outer_mv 380.75", "fit_replica_outer_mv 382.75"))
    status, values, _ = run_check(tmp_path, table)
    assert status == 0
    assert values["replica_outer"] == pytest.approx(0.38275, abs=1e-9)
    assert values["outer"] == pytest.approx(0.38075, abs=1e-9)


@pytest.mark.parametrize("name", ["settle_ns", "input_noise_pad_inner_uv_rms", "input_tau_offset_ns"])
def test_missing_table_value_stops(tmp_path, name):
    table = tmp_path / "broken.txt"
    table.write_text("\n".join(line for line in (CASE / "ideal.txt").read_text().splitlines()
                               if not line.startswith(name + " ")) + "\n")
    status, _, text = run_check(tmp_path, table)
    assert status != 0
    assert f"has no {name}" in text


def test_network_time_constant_of_zero_stops(tmp_path):
    table = tmp_path / "zero.txt"
    table.write_text((CASE / "ideal.txt").read_text().replace("input_tau_pad_outer_ns 8", "input_tau_pad_outer_ns 0"))
    status, _, text = run_check(tmp_path, table)
    assert status != 0
    assert "pad_outer input network" in text


def test_garbled_table_value_stops(tmp_path):
    table = tmp_path / "garbled.txt"
    table.write_text((CASE / "ideal.txt").read_text().replace("settle_ns 10", "settle_ns ten"))
    status, _, text = run_check(tmp_path, table)
    assert status != 0
    assert "no number for settle_ns" in text


# Comparator input

def input_run(tmp_path, *plusargs):
    binary = tmp_path / "input.vvp"
    if not binary.is_file():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "input_tb",
                        *(str(ROOT / "model" / name) for name in ("novrlm_model_pkg.sv", "novrlm_replica.sv",
                                                                   "novrlm_comparator.sv")),
                        str(CASE / "input_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={CASE / 'ideal.txt'}", *plusargs],
                            capture_output=True, text=True, check=True)
    values, strobes = {}, {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
        elif line.startswith(("steady ", "level_outer ", "pad_outer ")):
            kind, network, own = line.split()
            strobes.setdefault(kind, []).append((float(network), float(own)))
    return values, strobes


def table_values():
    return {name: float(value) for name, value in
            (line.split() for line in (CASE / "ideal.txt").read_text().splitlines() if not line.startswith("#"))}


def correlation(samples, lag=1):
    mean = sum(samples) / len(samples)
    variance = sum((value - mean) ** 2 for value in samples) / len(samples)
    return sum((samples[k] - mean) * (samples[k + lag] - mean) for k in range(len(samples) - lag)) / len(samples) / variance


def rms(samples):
    return (sum(value * value for value in samples) / len(samples)) ** 0.5


@pytest.fixture(scope="module")
def inputs(tmp_path_factory):
    return input_run(tmp_path_factory.mktemp("input"))


def two_lags(start, target, settle_ns, network_ns, time_ns, step_ns=5e-4):
    """The comparator input from Runge-Kutta steps of both lags in series"""
    def slope(first, second):
        return (target - first) / settle_ns, (first - second) / network_ns
    first = second = start
    for _ in range(round(time_ns / step_ns)):
        k1 = slope(first, second)
        k2 = slope(first + step_ns / 2 * k1[0], second + step_ns / 2 * k1[1])
        k3 = slope(first + step_ns / 2 * k2[0], second + step_ns / 2 * k2[1])
        k4 = slope(first + step_ns * k3[0], second + step_ns * k3[1])
        first += step_ns / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        second += step_ns / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
    return second


@pytest.mark.parametrize("name, kind", [("outer", "level_outer"), ("inner", "level_inner")])
def test_comparator_input_follows_both_lags(inputs, name, kind):
    # The inner step changes the kind, and its network has the replica's own time constant
    values, _ = inputs
    table = table_values()
    settle_ns = table["settle_ns"] / math.log(100)
    network_ns = table[f"input_tau_{kind}_ns"]
    start, target = values[f"{name}_start"], values[f"{name}_target"]
    assert abs(target - start) > 4e-4
    for sample in (1, 2, 5, 10, 20, 40, 80):
        expected = two_lags(start, target, settle_ns, network_ns, 0.25 * sample)
        print(f"test: {name} at {0.25 * sample:.2f} ns: {1e3 * values[f'{name}_{sample}']:.6f} mV, "
              f"expected {1e3 * expected:.6f} mV")
        assert values[f"{name}_{sample}"] == pytest.approx(expected, abs=1e-9)


def test_network_noise_is_first_order(inputs):
    # 20,000 strobes 4 ns apart on a network of 300 uV and 5 ns: rho = exp(-0.8)
    _, strobes = inputs
    network = [value for value, _ in strobes["steady"]]
    print(f"test: {rms(network):.1f} uV rms, correlation {correlation(network):.4f} at 4 ns, "
          f"{correlation(network, 2):.4f} at 8 ns")
    assert rms(network) == pytest.approx(300, rel=0.04)
    assert correlation(network) == pytest.approx(math.exp(-0.8), abs=0.03)
    assert correlation(network, 2) == pytest.approx(math.exp(-1.6), abs=0.03)
    assert all(own == 0 for _, own in strobes["steady"])


def test_change_of_kind_starts_afresh(inputs):
    # Strobes 8 ns apart on one kind with the other kind between them are uncorrelated
    _, strobes = inputs
    for kind, sigma in (("level_outer", 300), ("pad_outer", 200)):
        network = [value for value, _ in strobes[kind]]
        print(f"test: {kind} {rms(network):.1f} uV rms, correlation {correlation(network):.4f} at 8 ns")
        assert rms(network) == pytest.approx(sigma, rel=0.04)
        assert abs(correlation(network)) < 0.03


def test_white_noise_plusarg_replaces_the_network(tmp_path):
    _, strobes = input_run(tmp_path, "+noise_uv_rms=500")
    own = [value for _, value in strobes["steady"]]
    print(f"test: own noise {rms(own):.1f} uV rms, correlation {correlation(own):.4f}")
    assert rms(own) == pytest.approx(500, rel=0.04)
    assert abs(correlation(own)) < 0.03
    assert all(network == 0 for kind in strobes for network, _ in strobes[kind])


def test_noise_scale_multiplies_the_network(tmp_path):
    _, strobes = input_run(tmp_path, "+input_noise_scale=1.3")
    network = [value for value, _ in strobes["steady"]]
    assert rms(network) == pytest.approx(390, rel=0.04)


# Channel

def channel_run(tmp_path, slices, post1=0, post2=0, lines=()):
    binary = tmp_path / "channel.vvp"
    if not binary.is_file():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "channel_tb",
                        str(ROOT / "model" / "novrlm_model_pkg.sv"), str(ROOT / "model" / "novrlm_channel.sv"),
                        str(CASE / "channel_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={CASE / 'ideal.txt'}", f"+slices={slices}",
                             f"+post1_quarters={post1}", f"+post2_quarters={post2}", *lines],
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}


def expected_channel(slices, symbols=640, pulse=(0.75, 0.1), post1=0, post2=0):
    import math
    sys.path.insert(0, str(ROOT / "bench"))
    import measure
    full = {0: -0.3, 1: -0.1, 2: 0.1, 3: 0.3}
    sent = measure.gray_levels(measure.prbs7(2 * symbols))
    sst = [5 / 6 * full[level] for level in sent]
    w1, w2 = slices / 16 + post1 / 64, post2 / 64
    tx = [(1 - w1 - w2) * sst[n] + full[sent[n]] / 6 - (w1 * sst[n - 1] if n > 0 else 0.0)
          - (w2 * sst[n - 2] if n > 1 else 0.0) for n in range(symbols)]
    first, last = len(pulse) + 1, symbols - 1
    received = {n: sum(pulse[k] * tx[n - k] for k in range(len(pulse))) for n in range(first, last)}
    eye = min(min(received[n] for n in received if sent[n] == level + 1)
              - max(received[n] for n in received if sent[n] == level) for level in range(3))

    # Error rate with 1 mV and 0.01 UI of slope, thresholds midway between the means
    mean = [sum(received[n] for n in received if sent[n] == level) / sum(sent[n] == level for n in received)
            for level in range(4)]
    taps = list(pulse) + [0.0]
    ber = 0.0
    for n, value in received.items():
        slope = sum(0.5 * (taps[k + 1] - (taps[k - 1] if k else 0.0)) * tx[n - k] for k in range(len(pulse)))
        sigma = math.hypot(1e-3, 0.01 * slope)
        level = sent[n]
        if level < 3:
            ber += 0.5 * math.erfc(((mean[level] + mean[level + 1]) / 2 - value) / sigma / math.sqrt(2))
        if level > 0:
            ber += 0.5 * math.erfc((value - (mean[level] + mean[level - 1]) / 2) / sigma / math.sqrt(2))
    return 1e3 * eye, math.log10(ber / (2 * len(received))), len(received)


@pytest.mark.parametrize("slices, hand_mv", [(0, 90.0), (4, 60.0)])
def test_channel_eye_and_error_rate(tmp_path, slices, hand_mv):
    # By hand: 0.75 x 0.2 - 0.1 x 0.6 with the post tap off; with 4 slices the
    # taps become 0.59375, -0.07708 and -0.02083 of the level
    values = channel_run(tmp_path, slices)
    eye_mv, ber_log10, compared = expected_channel(slices)
    assert eye_mv == pytest.approx(hand_mv, abs=1e-6)
    assert values["eye_mv"] == pytest.approx(hand_mv, abs=1e-6)
    assert values["bound_mv"] == pytest.approx(hand_mv, abs=1e-6)
    assert values["compared"] == compared
    assert values["ber_log10"] == pytest.approx(ber_log10, abs=0.01)


def pad_inner(msb_code, lsb_code):
    return (VDD / 3 + 50 * STEP * (2 * msb_code - lsb_code)) / 2


def test_pad_levels_match_closed_form(ideal):
    assert ideal["pad_inner_fit"] == pytest.approx(pad_inner(MSB_CODE, LSB_CODE), abs=1e-9)
    assert ideal["pad_inner_lsb_bit4"] == pytest.approx(pad_inner(MSB_CODE, LSB_CODE + 16), abs=1e-9)
    assert ideal["pad_outer_msb_bit0"] == pytest.approx((VDD + 50 * STEP * (2 * (MSB_CODE + 1) + LSB_CODE)) / 2,
                                                        abs=1e-9)


def test_pad_bit_weight_moves_only_its_bit(tmp_path):
    # dac_lsb bit 4 weighs 1 mV more on the inner level, dac_msb bit 0 0.2 mV more on the outer
    table = tmp_path / "bits.txt"
    text = (CASE / "ideal.txt").read_text()
    text = text.replace("pad_inner_lsb_bit_mv_4 -4.0", "pad_inner_lsb_bit_mv_4 -5.0")
    text = text.replace("pad_outer_msb_bit_mv_0 0.5", "pad_outer_msb_bit_mv_0 0.7")
    table.write_text(text)
    status, values, output = run_check(tmp_path, table)
    assert status == 0, output
    assert values["pad_inner_fit"] == pytest.approx(pad_inner(MSB_CODE, LSB_CODE), abs=1e-9)
    assert values["pad_inner_lsb_bit4"] == pytest.approx(pad_inner(MSB_CODE, LSB_CODE + 16) - 1e-3, abs=1e-9)
    assert values["pad_inner_lsb_bit0"] == pytest.approx(pad_inner(MSB_CODE, LSB_CODE - 1), abs=1e-9)
    assert values["pad_outer_msb_bit0"] == pytest.approx((VDD + 50 * STEP * (2 * (MSB_CODE + 1) + LSB_CODE)) / 2
                                                         + 0.2e-3, abs=1e-9)


# Second post tap

def expected_bound(slices, post1, post2, pulse=(0.75, 0.1)):
    """Smallest opening for any pattern: the main cursor's step less every other cursor's spread"""
    full = [-0.3, -0.1, 0.1, 0.3]
    sst = [5 / 6 * level for level in full]
    w1, w2 = slices / 16 + post1 / 64, post2 / 64
    taps = dict(enumerate(pulse))

    def contribution(level, cursor):
        main = (1 - w1 - w2) * sst[level] + full[level] - sst[level]
        return (taps.get(cursor, 0.0) * main - taps.get(cursor - 1, 0.0) * w1 * sst[level]
                - taps.get(cursor - 2, 0.0) * w2 * sst[level])

    spread = sum(max(contribution(level, cursor) for level in range(4))
                 - min(contribution(level, cursor) for level in range(4)) for cursor in range(1, len(pulse) + 2))
    return 1e3 * min(contribution(level + 1, 0) - contribution(level, 0) - spread for level in range(3))


@pytest.mark.parametrize("slices, post1", [(0, 0), (4, 0), (3, 4), (2, 8)])
def test_post2_off_keeps_the_eye(tmp_path, slices, post1):
    # Post-1 of 16 slices or 64 quarters is the same weight, and post-2 at 0 adds nothing
    reference = channel_run(tmp_path, slices + post1 // 4)
    values = channel_run(tmp_path, slices, post1, 0)
    assert values == reference


@pytest.mark.parametrize("slices, post1, post2", [(4, 0, 4), (3, 2, 3), (0, 0, 8), (6, 8, 0), (2, 5, 3)])
def test_post2_follows_the_fir(tmp_path, slices, post1, post2):
    values = channel_run(tmp_path, slices, post1, post2)
    eye_mv, ber_log10, compared = expected_channel(slices, post1=post1, post2=post2)
    print(f"test: {slices} slices, {post1} and {post2} quarters: eye {eye_mv:.6f} mV, model {values['eye_mv']:.6f} mV")
    assert values["eye_mv"] == pytest.approx(eye_mv, abs=1e-6)
    assert values["bound_mv"] == pytest.approx(expected_bound(slices, post1, post2), abs=1e-6)
    assert values["compared"] == compared
    assert values["ber_log10"] == pytest.approx(ber_log10, abs=0.01)


def test_post2_by_hand(tmp_path):
    # Post-2 of 8 quarters alone: a level sends full - sst/8 in its own UI and -sst/8 two UI
    # later. One level step opens 0.75 x 0.179167 = 134.375 mV at the main cursor, and the
    # spreads of cursors 1 to 3 take 53.75, 46.875 and 6.25 mV of it.
    values = channel_run(tmp_path, 0, 0, 8)
    assert expected_bound(0, 0, 8) == pytest.approx(27.5, abs=1e-9)
    assert values["bound_mv"] == pytest.approx(27.5, abs=1e-6)
    assert values["eye_mv"] >= values["bound_mv"] - 1e-9


def test_both_select_lines_high_is_main(tmp_path):
    # The segment's cell decodes 11 as main, so every segment with both lines high adds no tap
    reference = channel_run(tmp_path, 4)
    values = channel_run(tmp_path, 4, lines=("+post1_lines=ff", "+post2_lines=ff"))
    assert values == reference
    mixed = channel_run(tmp_path, 4, lines=("+post1_lines=0f", "+post2_lines=3c"))
    assert mixed == channel_run(tmp_path, 4, 2, 2)
