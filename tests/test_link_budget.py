# Link budget tests

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ffe_choice"
sys.path.insert(0, str(ROOT / "bench"))
import link_budget  # noqa: E402

OFFSETS = [-30.0 + 2.5 * index for index in range(25)]


def write_table(path, pulses=None, first=-1, extra=""):
    """A table with one distinct pulse per phase, heading as the blocks stage writes it"""
    if pulses is None:
        pulses = [[0.05, 0.6 - 0.001 * phase, 0.2, 0.05] for phase in range(len(OFFSETS))]
    lines = ["# Model parameters at tt, written by bench/blocks.py through model/make_table.py on 2026-12-20 09:29 UTC"
             " from the short block decks in build/signoff/novrlm/spec/blocks/tt:",
             "#   channel: build/channel/channel_pulse_response.csv and build/channel/channel_pulse.txt",
             "vdd 0.7  # corner supply",
             f"pulse_first_cursor {first}",
             f"pulse_count {len(pulses[0])}",
             f"pulse_phases {len(pulses)}"]
    for phase, pulse in enumerate(pulses):
        lines.append(f"pulse_offset_ps_{phase} {OFFSETS[phase]}")
        lines.append(f"pulse_tail_{phase} 0.01")
        lines += [f"pulse_{phase}_{k} {value}" for k, value in enumerate(pulse)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# Gaussian tail

@pytest.mark.parametrize("x, expected", [(0.0, -0.301029995664), (1.0, -0.799545541492), (5.0, -6.542645672391),
                                         (25.0, -137.514747650996), (29.99, -197.178798162940),
                                         (30.01, -197.439663741894), (40.0, -349.437006459346)])
def test_log10_q_known_answers(x, expected):
    assert link_budget.log10_q(x) == pytest.approx(expected, abs=1e-9)


def test_log10_q_negative_argument():
    assert 10 ** link_budget.log10_q(-1.0) == pytest.approx(1 - 10 ** link_budget.log10_q(1.0), rel=1e-12)


def test_worst_case_ber_known_answer():
    # 0.75 Q(5): half of a 10 mV eye over 1 mV rms
    assert link_budget.worst_ber_log10(10e-3, 1e-3) == pytest.approx(math.log10(2.149886789e-7), abs=1e-8)
    assert link_budget.worst_ber_log10(20e-3, 1e-3) < link_budget.worst_ber_log10(10e-3, 1e-3) - 10
    assert link_budget.worst_ber_log10(1e-3, 10e-3) == pytest.approx(math.log10(0.75 * 0.480061194), abs=1e-8)


def test_worst_case_without_noise_fails():
    with pytest.raises(link_budget.BudgetError):
        link_budget.worst_ber_log10(10e-3, 0.0)


def test_ber_text():
    assert link_budget.ber_text(-31.0) == "below 1e-30"
    assert link_budget.ber_text(math.log10(2.1e-7)) == "2.1e-7"


# Channel equations

def test_sent_values_with_post_tap():
    levels = (-0.3, -0.1, 0.1, 0.3)
    sst = (-0.2, -0.07, 0.07, 0.2)
    values = link_budget.sent_values([3, 0], levels, sst, 4)
    assert values == pytest.approx([0.75 * 0.2 + 0.1, 0.75 * -0.2 - 0.1 - 0.25 * 0.2])


def test_sent_values_with_both_taps():
    # Post-1 3/16 + 2/64 = 14/64, post-2 1/64, main 49/64 of the SST part
    levels = (-0.3, -0.1, 0.1, 0.3)
    sst = (-0.2, -0.07, 0.07, 0.2)
    values = link_budget.sent_values([3, 0, 2], levels, sst, 3, 2, 1)
    assert values == pytest.approx([49 / 64 * 0.2 + 0.1,
                                    49 / 64 * -0.2 - 0.1 - 14 / 64 * 0.2,
                                    49 / 64 * 0.07 + 0.03 + 14 / 64 * 0.2 - 1 / 64 * 0.2])


def flat_levels(spread_low, spread_high):
    """Received samples equal to the sent values, level 1 spread down and level 2 up"""
    symbols = [0, 1, 2, 3] * 4
    base = {0: -0.03, 1: -0.01, 2: 0.01, 3: 0.03}
    values = []
    for index, level in enumerate(symbols):
        value = base[level]
        if level == 1 and index % 8 == 1:
            value -= spread_low
        if level == 2 and index % 8 == 2:
            value += spread_high
        values.append(value)
    return symbols, np.array(values)


@pytest.mark.parametrize("spread_low, spread_high, expected", [(0.004, 0.001, 0.016), (0.001, 0.006, 0.014)])
def test_eye_is_the_smallest_opening(spread_low, spread_high, expected):
    symbols, values = flat_levels(spread_low, spread_high)
    sampled = link_budget.sample_phase(np.array([1.0]), 0, values, symbols, 0, len(symbols))
    assert sampled.eye_v == pytest.approx(expected, abs=1e-12)


def test_prbs_average_known_answer():
    # Symbols on their means, 10 mV from each threshold, no slope: six terms over 2 x 4 bits
    symbols, values = flat_levels(0.0, 0.0)
    sampled = link_budget.sample_phase(np.array([1.0]), 0, values, symbols, 0, len(symbols))
    assert sampled.ber_log10 == pytest.approx(math.log10(0.75) + link_budget.log10_q(10.0), abs=1e-9)
    assert sampled.sigma_v == pytest.approx(1e-3)


def test_jitter_follows_the_slope():
    symbols, values = flat_levels(0.0, 0.0)
    pulse = np.array([0.0, 1.0, 0.0])
    sampled = link_budget.sample_phase(pulse, -1, values, symbols, 2, len(symbols) - 1)
    # Largest step between the neighbours of one symbol is 40 mV
    steepest = 0.5 * 0.04
    assert sampled.sigma_v == pytest.approx(math.hypot(1e-3, 0.01 * steepest))


def test_samples_outside_the_record_fail():
    symbols, values = flat_levels(0.0, 0.0)
    with pytest.raises(link_budget.BudgetError):
        link_budget.sample_phase(np.array([0.0, 1.0, 0.0]), -1, values, symbols, 0, len(symbols))


def test_equalised_pulse_known_answer():
    main, residual = link_budget.equalised(np.array([0.1, 0.6, 0.2, 0.05]), -1, 0.01, 0.25)
    assert main == pytest.approx(0.425)
    assert residual == pytest.approx(0.075 + 0.0125 + 0.0125 + 0.01)


def test_equalised_pulse_with_post2_known_answer():
    # Taps 0.7, -0.2, -0.1: cursors 0.07, 0.4, 0.01, -0.065, -0.03, -0.005
    main, residual = link_budget.equalised(np.array([0.1, 0.6, 0.2, 0.05]), -1, 0.01, 0.2, 0.1)
    assert main == pytest.approx(0.40)
    assert residual == pytest.approx(0.07 + 0.01 + 0.065 + 0.03 + 0.005 + 0.01)


def test_phase_wraps_by_whole_ui(tmp_path):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    later, first_later = link_budget.phase_for(table, 45.0)
    earlier, first_earlier = link_budget.phase_for(table, -45.0)
    assert later[1] == pytest.approx(0.6 - 0.001 * OFFSETS.index(-17.5)) and first_later == -2
    assert earlier[1] == pytest.approx(0.6 - 0.001 * OFFSETS.index(17.5)) and first_earlier == 0
    with pytest.raises(link_budget.BudgetError):
        link_budget.phase_for(table, 1.0)


def bathtub(values):
    step = 1.0 / len(values)
    return [((index - len(values) // 2) * step, link_budget.Sampled(0.0, 0.0, value, 1e-3))
            for index, value in enumerate(values)]


def test_width_interpolates_each_edge():
    phases = bathtub([-2.0, -2.0, -10.0, -20.0, -30.0, -14.0, -0.5])
    # Left edge 0.8 of a step outside the centre, right edge 2/13.5 of a step beyond the fifth phase
    assert link_budget.width_ui(phases, 1e-12) == pytest.approx((2 + 0.8 + 2 / 13.5) / 7)


def test_closed_centre_has_no_width():
    assert link_budget.width_ui(bathtub([-30.0, -0.1, -30.0]), 1e-12) == 0.0


# Inputs

def test_table_reads_and_names_its_run(tmp_path):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    assert len(table.pulses) == 25 and table.first == -1
    assert table.run == "build/signoff/novrlm/spec/blocks/tt, 2026-12-20 09:29 UTC"
    assert table.channel_folder() == Path("build/channel/channel_pulse_response.csv")


@pytest.mark.parametrize("extra", ["vdd 0.75\n", "replica_up_ohm_0 six\n", "replica_up_ohm_0 1 2\n", "pulse_3_9 nan\n"])
def test_garbled_table_fails(tmp_path, extra):
    with pytest.raises(link_budget.BudgetError):
        link_budget.read_table(write_table(tmp_path / "tt.txt", extra=extra))


def test_table_without_a_cursor_fails(tmp_path):
    path = write_table(tmp_path / "tt.txt")
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("pulse_7_2 ")))
    with pytest.raises(link_budget.BudgetError):
        link_budget.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(link_budget.BudgetError):
        link_budget.read_table(tmp_path / "ss.txt")


def write_channel(folder, loss_lines, pulse):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice\n" + "".join(f"loss_db             =  {value}\n" for value in loss_lines))
    rows = [f"{cursor},{62.5 * (cursor + 20):.1f},{value:.6f}" for cursor, value in zip(range(-1, 3), pulse)]
    (folder / "channel_pulse_response.csv").write_text("# The samples beyond the last row add up to 0.01\n"
                                                        "cursor,time_ps,h\n" + "\n".join(rows) + "\n")


def test_channel_loss_from_the_tables_run(tmp_path):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    write_channel(tmp_path / "build" / "channel", ["6.001022e+00", "6.001022e+00"], table.pulses[12])
    assert link_budget.channel_loss_db(table, root=tmp_path) == pytest.approx(6.001022)


@pytest.mark.parametrize("loss_lines, change", [([], 0.0), (["6.0", "6.5"], 0.0), (["six"], 0.0), (["6.0"], 0.01)])
def test_channel_loss_fails(tmp_path, loss_lines, change):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    write_channel(tmp_path / "build" / "channel", loss_lines, table.pulses[12] + change)
    with pytest.raises(link_budget.BudgetError):
        link_budget.channel_loss_db(table, root=tmp_path)


def test_channel_run_missing_fails(tmp_path):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    with pytest.raises(link_budget.BudgetError):
        link_budget.channel_loss_db(table, root=tmp_path)


BUDGET = """table model/tables/tt.txt
codes 13 12 40 42 32
post_slices 4
post1_quarters 2
post2_quarters 1
levels -0.368 -0.122 0.122 0.368
sst -0.345 -0.115 0.115 0.345
figures 103.4 66.2 -146.1 443
train_us 5.195625
symbols 6 3 2 0 1 1 2
"""


def test_budget_file_reads(tmp_path):
    path = tmp_path / "budget.txt"
    path.write_text(BUDGET)
    trained = link_budget.read_budget(path)
    assert trained.codes == (13, 12, 40, 42, 32) and trained.slices == 4
    assert (trained.post1_quarters, trained.post2_quarters) == (2, 1)
    assert trained.symbols == [3, 2, 0, 1, 1, 2] and trained.compared == 443


@pytest.mark.parametrize("old, new", [("symbols 6", "symbols 7"), (" 1 2\n", " 1 4\n"), ("-0.368 ", "x "),
                                      ("post_slices 4\n", ""), ("post1_quarters 2\n", ""),
                                      ("post2_quarters 1\n", ""), ("post2_quarters 1", "post2_quarters one"),
                                      ("train_us 5.195625", "train_us")])
def test_garbled_budget_file_fails(tmp_path, old, new):
    path = tmp_path / "budget.txt"
    path.write_text(BUDGET.replace(old, new))
    with pytest.raises(link_budget.BudgetError):
        link_budget.read_budget(path)


def test_missing_budget_file_fails(tmp_path):
    with pytest.raises(link_budget.BudgetError):
        link_budget.read_budget(tmp_path / "budget.txt")


# The model's figures must be reproduced

def trained_on(table, eye_shift_mv=0.0, setting=(4, 0, 0)):
    rng = np.random.default_rng(7)
    symbols = [int(value) for value in rng.integers(0, 4, 200)]
    levels, sst = (-0.36, -0.12, 0.12, 0.36), (-0.34, -0.113, 0.113, 0.34)
    values = link_budget.sent_values(symbols, levels, sst, *setting)
    count = len(table.pulses[0])
    start, stop = count + table.first + 1, len(symbols) + table.first - 1
    best = max((link_budget.sample_phase(pulse, table.first, values, symbols, start, stop) for pulse in table.pulses),
               key=lambda sampled: sampled.eye_v)
    return link_budget.Trained((13, 12, 40, 42, 32), *setting, levels, sst, 1e3 * best.eye_v + eye_shift_mv, 60.0,
                               best.ber_log10, stop - start, 5.2, symbols)


def test_evaluate_matches_the_model(tmp_path):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    corner = link_budget.evaluate("tt", table, trained_on(table), 6.0)
    assert table.offsets[corner.best] == -30.0
    assert len(corner.phases) == 25 and corner.phases[12][0] == 0.0
    rows = dict(link_budget.corner_rows(corner))
    assert rows["Channel loss at 8 GHz"] == "6.00 dB"


def test_evaluate_takes_both_taps(tmp_path):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    corner = link_budget.evaluate("tt", table, trained_on(table, setting=(3, 0, 1)), 6.0)
    share = (0.34 + 0.34) / 0.72
    assert corner.post1_weight == pytest.approx(share * 12 / 64) and corner.post2_weight == pytest.approx(share / 64)
    assert "post-1 12/64 (3 slices and 0 quarters), post-2 1/64" in dict(link_budget.corner_rows(corner))["FFE"]
    levels, sst = (-0.36, -0.12, 0.12, 0.36), (-0.34, -0.113, 0.113, 0.34)
    corner.choice = link_budget.choose_setting(table, levels, sst)
    page = link_budget.document([corner], "tt.txt", None, {"tt": link_budget.post2_sweep(table, levels, sst)})
    assert "FFE setting\n-----------" in page and "Worst-case eye of the setting chosen on the table" in page
    assert page.count("     - Eye at tt") == 1

    # The model's eye on one setting must not pass for another's
    with pytest.raises(link_budget.BudgetError):
        link_budget.evaluate("tt", table, dataclasses.replace(trained_on(table, setting=(3, 0, 1)), post1_quarters=1,
                                                              post2_quarters=0), 6.0)


def test_evaluate_refuses_a_different_eye(tmp_path):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    with pytest.raises(link_budget.BudgetError):
        link_budget.evaluate("tt", table, trained_on(table, eye_shift_mv=0.5), 6.0)


def test_phases_short_of_one_ui_fail(tmp_path):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    table.offsets = [-30.0 + 3.0 * index for index in range(25)]
    with pytest.raises(link_budget.BudgetError):
        link_budget.evaluate("tt", table, trained_on(table), 6.0)


# FFE setting chosen on a table

# Levels, SST levels and bound that the model's train case printed on the case's table
# (four post slices, seed 1, codes 25, 22, 36, 36)
MODEL_LEVELS = (-0.351676651, -0.117851789, 0.117851789, 0.351676652)
MODEL_SST = (-0.329015798, -0.109670096, 0.109670096, 0.329015798)
MODEL_BOUND_MV = 60.854645


def test_worst_case_eye_is_the_models_bound():
    # The model counts the tail at the full swing, so it is scaled here to the settled values
    table = link_budget.read_table(CASES / "ss.txt")
    phase = table.offsets.index(-15.0)
    levels, sst = np.array(MODEL_LEVELS), np.array(MODEL_SST)
    settled = levels - 2 * 0.25 * sst
    tail = table.tails[phase] * (levels[3] - levels[0]) / (settled.max() - settled.min())
    eye = link_budget.worst_case_eye(table.pulses[phase], table.first, tail, levels, sst, 0.25, 0.0)
    assert 1e3 * eye == pytest.approx(MODEL_BOUND_MV, abs=1e-6)


def test_worst_case_eye_known_answer():
    # Pulse 0.1, 0.6, 0.2 from cursor -1, equal levels and SST, post-1 0.25 and post-2 0.125:
    # a symbol's weights are 0.0625, 0.35 (main), -0.0375, -0.125 and -0.025 of its level, and
    # the tail's 0.25, so the eye is closed
    levels = (-0.3, -0.1, 0.1, 0.3)
    eye = link_budget.worst_case_eye([0.1, 0.6, 0.2], -1, 0.01, levels, levels, 0.25, 0.125)
    assert eye == pytest.approx(0.2 * 0.35 - 0.6 * (0.0625 + 0.0375 + 0.125 + 0.025) - 0.01 * 0.6 * 0.25)


def test_levels_from_the_table():
    levels, sst, codes = link_budget.table_levels(link_budget.read_table(CASES / "ss.txt"))
    assert codes == (25, 23, 32, 37)
    # Within 1.5% of the levels that the logic trained to on the same table
    assert levels == pytest.approx(MODEL_LEVELS, rel=0.015)
    assert sst == pytest.approx(MODEL_SST, rel=0.015)
    print(f"test: levels {levels}, SST {sst} at codes {codes}")


def test_levels_need_the_driver_values(tmp_path):
    table = link_budget.read_table(write_table(tmp_path / "tt.txt"))
    with pytest.raises(link_budget.BudgetError, match="driver's levels"):
        link_budget.table_levels(table)


def test_chosen_setting_on_the_reviewed_table():
    # Design review F9: post-1 12/64 and post-2 1/64 at ss
    table = link_budget.read_table(CASES / "ss.txt")
    levels, sst, _ = link_budget.table_levels(table)
    chosen = link_budget.choose_setting(table, levels, sst)
    assert chosen.setting == link_budget.Setting(3, 0, 1)
    assert 1e3 * chosen.eye_v == pytest.approx(75.98, abs=0.01) and chosen.offset_ps == -7.5
    sweep = link_budget.post2_sweep(table, levels, sst)
    assert [choice.setting.post2_quarters for choice in sweep] == list(range(9))
    assert sweep[0].setting == link_budget.Setting(3, 2, 0) and 1e3 * sweep[0].eye_v == pytest.approx(67.56, abs=0.01)
    assert sweep[1] == chosen
    reset = link_budget.setting_eye(table, link_budget.Setting(4, 0, 0), levels, sst)
    assert 1e3 * reset.eye_v == pytest.approx(63.60, abs=0.01)
    print(f"test: chosen {chosen.setting.text()} {1e3 * chosen.eye_v:.2f} mV, single tap "
          f"{1e3 * sweep[0].eye_v:.2f} mV, reset {1e3 * reset.eye_v:.2f} mV")


def test_reviewers_levels_give_the_reviewed_eyes():
    # Equal steps of 0.711 Vppd and 7.5% injection, as the review assumed
    table = link_budget.read_table(CASES / "ss.txt")
    levels = tuple(0.711 / 2 * step for step in (-1, -1 / 3, 1 / 3, 1))
    sst = tuple(0.925 * level for level in levels)
    eyes = {setting: 1e3 * link_budget.setting_eye(table, link_budget.Setting(*setting), levels, sst).eye_v
            for setting in ((4, 0, 0), (3, 3, 0), (3, 0, 1))}
    assert eyes == pytest.approx({(4, 0, 0): 67.8, (3, 3, 0): 70.8, (3, 0, 1): 75.9}, abs=0.05)


def test_every_setting_keeps_to_the_segments():
    grid = link_budget.settings()
    assert len(grid) == 7 * 45 and len(set(grid)) == len(grid)
    assert all(setting.post1_quarters + setting.post2_quarters <= 8 for setting in grid)
    assert {link_budget.Setting(6, 8, 0), link_budget.Setting(0, 0, 8), link_budget.Setting(0, 0, 0)} <= set(grid)
    for setting in grid:
        link_budget.check_setting(setting)


@pytest.mark.parametrize("counts", [(0, 5, 4), (7, 0, 0), (0, 9, 0), (0, 0, -1), (-1, 0, 0)])
def test_settings_outside_the_driver_fail(counts):
    with pytest.raises(link_budget.BudgetError):
        link_budget.check_setting(link_budget.Setting(*counts))


def test_setting_as_plusargs():
    setting = link_budget.Setting(3, 0, 1)
    assert setting.plusargs() == ["+post_slices=3", "+post1_quarters=0", "+post2_quarters=1"]
    assert setting.weights == (12 / 64, 1 / 64)


def test_ties_go_to_the_smaller_weights():
    # Pulse 1, x with x = 152/612 puts post-1 12/64 and 13/64 on the same eye
    table = link_budget.Table(Path("tie"), ["tie"], {}, [0.0], [np.array([1.0, 152 / 612])], [0.0], 0)
    levels = (-0.3, -0.1, 0.1, 0.3)
    eyes = [link_budget.setting_eye(table, link_budget.Setting(3, quarters, 0), levels, levels).eye_v
            for quarters in (0, 1)]
    assert eyes[0] == pytest.approx(eyes[1], abs=1e-12)
    assert link_budget.choose_setting(table, levels, levels).setting == link_budget.Setting(3, 0, 0)


def test_no_setting_to_choose_from_fails():
    table = link_budget.read_table(CASES / "ss.txt")
    with pytest.raises(link_budget.BudgetError):
        link_budget.choose_setting(table, MODEL_LEVELS, MODEL_SST, candidates=[])


def test_equal_weights_take_coarse_slices_first():
    choices = [link_budget.Choice(link_budget.Setting(*counts), 0.05, 0.0)
               for counts in ((1, 8, 0), (2, 4, 1), (3, 0, 1), (2, 4, 0), (3, 0, 0))]
    assert link_budget.best_of(choices).setting == link_budget.Setting(3, 0, 0)
    assert link_budget.best_of(choices[:3]).setting == link_budget.Setting(1, 8, 0)
    assert link_budget.best_of(choices[1:3]).setting == link_budget.Setting(3, 0, 1)
    # A wider eye wins whatever its weights
    wider = link_budget.Choice(link_budget.Setting(6, 8, 0), 0.05 + 2 * link_budget.TIE_V, 0.0)
    assert link_budget.best_of(choices + [wider]) is wider


def test_choose_mode_prints_the_setting_and_the_sweep(capsys):
    assert link_budget.main(["--choose", "--tables", str(CASES), "--corners", "ss"]) == 0
    printed = capsys.readouterr().out
    assert "ss: chosen post_slices 3, post1_quarters 0, post2_quarters 1 (post-1 12/64, post-2 1/64), " \
           "worst-case eye 76.0 mV at -7.5 ps" in printed
    assert "ss: best single tap post_slices 3, post1_quarters 2, post2_quarters 0" in printed
    rows = [line for line in printed.splitlines() if line.startswith("   * - ") and line.endswith("/64")]
    assert rows == [f"   * - {post2}/64" for post2 in range(9)]


def test_choose_mode_fails_without_a_table(tmp_path):
    assert link_budget.main(["--choose", "--tables", str(tmp_path), "--corners", "ss"]) == 1
