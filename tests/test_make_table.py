# Model table generator tests

import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_table"
BENCHES = ("comparator", "replica", "injection_dac", "driver_zout", "pad_network", "input_noise")

spec = importlib.util.spec_from_file_location("make_table", ROOT / "model" / "make_table.py")
make_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_table)


def read_table(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        name, value = line.split()[:2]
        assert name not in values, f"{name} written twice"
        values[name] = float(value)
    return values


def generate(tmp_path, **logs):
    paths = {bench: CASES / f"{bench}.log" for bench in BENCHES}
    paths.update({bench: CASES / name for bench, name in logs.items()})
    out = tmp_path / "table.txt"
    arguments = ["--out", str(out), "--pulse", str(CASES / "pulse.csv"),
                 "--driver-deck", str(CASES / "driver_codes.sp"), "--replica-deck", str(CASES / "replica_codes.sp")]
    arguments += [f"--log={bench}={path}" for bench, path in paths.items()]
    return make_table.main(arguments), out


def test_known_answers(tmp_path):
    status, out = generate(tmp_path)
    assert status == 0
    table = read_table(out)
    print(f"test: {len(table)} values read back")

    # Replica legs against rext, and the pull-down against the pull-up at code 13
    assert table["replica_up_ohm_13"] == pytest.approx(400.0, rel=1e-6)
    assert table["replica_up_ohm_0"] == pytest.approx(800.0, rel=1e-6)
    assert table["replica_down_ohm_0"] == pytest.approx(600.0, rel=1e-6)
    assert table["replica_down_ohm_31"] == pytest.approx(600.0 / (1 + 31 / 13), rel=1e-6)

    # Ladder middle, VDD/2 when the deck prints none
    assert table["ladder_middle_mv"] == pytest.approx(350.0, rel=1e-9)

    # Injection line, ratio and settling
    assert table["injection_zero_ua"] == pytest.approx(2.0, abs=1e-6)
    assert table["injection_step_ua"] == pytest.approx(8.0, rel=1e-6)
    assert table["injection_ratio"] == 2.0
    assert table["injection_rout_ohm"] == 5000.0
    assert table["settle_ns"] == 12.0

    # Main driver against the replica, up and down kept apart
    assert table["main_up_factor"] == pytest.approx(1.1, rel=1e-6)
    assert table["main_down_factor"] == pytest.approx(0.9, rel=1e-6)

    # Comparator, offset sign kept
    assert table["trim_step_mv"] == 1.5
    assert table["offset_mid_mv"] == -3.0
    assert table["noise_uv_rms"] == 250.0

    # Input network, each comparison on its own row, none taken for another
    kinds = ("offset", "zq_up", "zq_down", "level_outer", "level_inner", "pad_outer", "pad_inner")
    assert [table[f"input_noise_{kind}_uv_rms"] for kind in kinds] == [700.0 + 100.0 * index for index in range(7)]
    assert [table[f"input_tau_{kind}_ns"] for kind in kinds] == pytest.approx([0.15 + 0.01 * index for index in range(7)])
    assert "input_noise_bandwidth_ghz" not in table

    # Levels to fit, at the replica deck's codes for rscale 1
    assert [table[f"fit_{name}"] for name in ("zq_up", "zq_down", "dac_msb", "dac_lsb")] == [13, 12, 40, 43]
    assert table["fit_main_outer_mv"] == 370.0
    assert table["fit_replica_outer_mv"] == 372.0
    assert table["fit_replica_inner_mv"] == 122.0

    # Pad table: its bit weights as printed, the read error against the replica's targets
    assert [table[f"pad_fit_{name}"] for name in ("zq_up", "zq_down", "dac_msb", "dac_lsb")] == [13, 12, 40, 43]
    assert table["pad_load_ohm"] == 103.4
    assert table["pad_inner_lsb_bit_mv_0"] == -0.21
    assert table["pad_inner_lsb_bit_mv_4"] == pytest.approx(-0.21 * 16 * 1.1, rel=1e-6)
    assert table["pad_outer_msb_bit_mv_5"] == pytest.approx(0.37 * 32, rel=1e-6)
    assert "pad_fit_step" not in table
    assert table["pad_read_error_outer_mv"] == pytest.approx(-0.5, abs=1e-9)
    assert table["pad_read_error_inner_mv"] == pytest.approx(-0.5, abs=1e-9)
    assert table["ladder_scale_0"] == pytest.approx(0.92, rel=1e-9)
    assert table["ladder_scale_32"] == 1.0

    # Pulse from the first nonzero cursor, in order
    assert table["pulse_first_cursor"] == -1
    assert table["pulse_count"] == 4
    assert table["pulse_phases"] == 1
    assert [table[f"pulse_0_{index}"] for index in range(4)] == [0.01, 0.6, 0.1, -0.02]
    assert table["pulse_tail_0"] == 0.005


@pytest.mark.parametrize("case, words", [
    ("comparator_missing.log", "no figure noise_uv_rms"),
    ("comparator_garbled.log", "trim_step_mean_mv is not a number"),
    ("comparator_repeated.log", "printed trim_step_mean_mv with 2 values"),
    ("no_such.log", "no log for bench comparator"),
])
def test_broken_comparator_log_fails(tmp_path, capsys, case, words):
    status, out = generate(tmp_path, comparator=case)
    assert status == 1
    assert words in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("case, words", [
    ("input_noise_missing.log", "printed no figure input_tau_pad_inner_ns"),
    ("input_noise_garbled.log", "input_noise_level_outer_uv_rms is not a number ('-nan')"),
    ("input_noise_negative.log", "input_tau_zq_down_ns = -0.1 must be positive"),
    ("no_such.log", "no log for bench input_noise"),
])
def test_broken_input_noise_log_fails(tmp_path, capsys, case, words):
    status, out = generate(tmp_path, input_noise=case)
    assert status == 1
    assert words in capsys.readouterr().err
    assert not out.exists()
    print(f"test: {case} refused")


def test_flat_ladder_scale_fails(tmp_path, capsys):
    status, out = generate(tmp_path, pad_network="pad_network_flat.log")
    assert status == 1
    assert "ladder_scale_* must rise with the code" in capsys.readouterr().err
    assert not out.exists()


def test_pad_bit_of_wrong_sign_fails(tmp_path, capsys):
    status, out = generate(tmp_path, pad_network="pad_network_sign.log")
    assert status == 1
    assert "pad_inner_lsb_bit_mv_* must all be negative" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("case, words", [("pulse_no_tail.csv", "no line giving the sum"),
                                          ("pulse_garbled.csv", "unreadable row")])
def test_broken_pulse_fails(case, words):
    with pytest.raises(make_table.TableError, match=words):
        make_table.read_pulse(CASES / case)


def test_replica_node_outside_supply_fails(tmp_path, capsys):
    broken = tmp_path / "replica.log"
    broken.write_text((CASES / "replica.log").read_text().replace("up_node_mv_5 =", "up_node_mv_5 = 900\nx ="))
    status, _ = generate(tmp_path, replica=broken)
    assert status == 1
    assert "up_node_mv_5 = 900" in capsys.readouterr().err


def test_replica_levels_without_main_driver_fail(tmp_path, capsys):
    broken = tmp_path / "replica.log"
    broken.write_text((CASES / "replica.log").read_text().replace("main_level3 = 370", "main_level3 = 0"))
    status, _ = generate(tmp_path, replica=broken)
    assert status == 1
    assert "not a driver and its replica" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("old", "new"), ("new", "old")])
def test_newest_log_is_taken(tmp_path, order):
    # Write two runs of one bench, each order of creation, with the newer one dated later
    stamps = {"old": 1_000_000, "new": 2_000_000}
    for config in order:
        log = tmp_path / "build" / "signoff" / f"{config}.sim.comparator" / "spec" / "comparator" / "tt" / "run.log"
        log.parent.mkdir(parents=True)
        shutil.copy(CASES / "comparator.log", log)
        os.utime(log, (stamps[config], stamps[config]))
    found = make_table.find_log("comparator", "tt", tmp_path)
    assert found.parts[-5] == "new.sim.comparator"


def test_no_log_fails(tmp_path):
    with pytest.raises(make_table.TableError, match="no run.log of bench replica at tt"):
        make_table.find_log("replica", "tt", tmp_path)


@pytest.mark.parametrize("rscale, codes", [(1.2, (24, 22)), (0.8, (5, 6)), (1.0, (13, 12))])
def test_replica_codes_follow_the_corner(rscale, codes):
    found = make_table.replica_codes(CASES / "replica_codes.sp", rscale)
    assert (found["zq_up"], found["zq_down"]) == codes
    assert (found["dac_msb"], found["dac_lsb"]) == (40, 43)


@pytest.mark.parametrize("rscale, codes", [(1.2, (24, 22)), (0.8, (5, 6)), (1.0, (13, 12))])
def test_driver_codes_follow_the_corner(tmp_path, rscale, codes):
    deck = tmp_path / "driver.sp"
    deck.write_text((CASES / "replica_codes.sp").read_text().replace("_code =", " ="))
    found = make_table.driver_codes(deck, rscale)
    assert (found["zq_up"], found["zq_down"]) == codes
    assert (found["dac_msb"], found["dac_lsb"]) == (40, 43)


def test_driver_codes_on_one_line():
    found = make_table.driver_codes(CASES / "driver_codes.sp")
    assert found == {"zq_up": 13, "zq_down": 13, "dac_msb": 40, "dac_lsb": 43}


def test_missing_driver_code_fails(tmp_path):
    deck = tmp_path / "driver.sp"
    deck.write_text((CASES / "driver_codes.sp").read_text().replace(" dac_lsb=43", ""))
    with pytest.raises(make_table.TableError, match="no .param dac_lsb"):
        make_table.driver_codes(deck)


def test_unreadable_replica_codes_fail(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "replica_codes.sp").read_text().replace(".param dac_lsb_code = 43", ".param dac_lsb_code = {n+1}"))
    with pytest.raises(make_table.TableError, match="cannot read .param dac_lsb_code"):
        make_table.replica_codes(deck, 1.0)


def test_plan_table(tmp_path):
    out = tmp_path / "plan.txt"
    assert make_table.main(["--plan", "--out", str(out), "--driver-deck", str(CASES / "driver_codes.sp"),
                            "--replica-deck", str(CASES / "replica_codes.sp")]) == 0
    table = read_table(out)
    assert table["replica_up_ohm_13"] == pytest.approx(400.0, rel=1e-6)
    assert table["main_up_factor"] == pytest.approx(1.0, rel=1e-6)
    assert table["main_down_factor"] == pytest.approx(1.0, rel=1e-6)
    assert table["injection_step_ua"] == pytest.approx(500 / 63, rel=1e-6)
    assert table["input_noise_level_outer_uv_rms"] == 1700.0 and table["input_noise_offset_uv_rms"] == 700.0
    assert table["input_tau_pad_inner_ns"] == 0.15
    assert "assumed" in next(line for line in out.read_text().splitlines() if line.startswith("input_tau_offset_ns "))


def test_phases_from_the_record():
    pulse = make_table.read_pulse(CASES / "pulse_linear.csv")
    phased = make_table.read_record(CASES / "record.txt", pulse)
    offsets = phased.offsets
    assert len(offsets) == 25 and offsets[0] == -30.0 and offsets[-1] == 30.0
    assert phased.first == -2

    # Each sample is its time in ns, and every phase adds up to the same total
    total = 0.1 + sum(time / 1000 for time in (62.5, 125.0, 187.5, 250.0, 312.5))
    for offset, samples, tail in zip(offsets, phased.samples, phased.tails):
        expected = [(time + offset) / 1000 for time in (62.5, 125.0, 187.5, 250.0, 312.5)]
        assert samples == pytest.approx(expected, abs=1e-9)
        assert tail == pytest.approx(total - sum(expected), abs=1e-9)


@pytest.mark.parametrize("pulse, record, words", [
    ("pulse_linear.csv", "record_garbled.txt", "unreadable row"),
    ("pulse_linear_other.csv", "record.txt", "does not match"),
    ("pulse_linear.csv", "no_such.txt", "no channel pulse record"),
    ("pulse.csv", "record.txt", "does not match"),
    ("pulse_linear.csv", "record_short.txt", "no sample at"),
])
def test_broken_record_fails(pulse, record, words):
    with pytest.raises(make_table.TableError, match=words):
        make_table.read_record(CASES / record, make_table.read_pulse(CASES / pulse))


def case_figures(replica_text=None):
    figures = {bench: make_table.read_figures(bench, CASES / f"{bench}.log") for bench in BENCHES}
    if replica_text is not None:
        path = Path(replica_text[0])
        path.write_text(replica_text[1])
        figures["replica"] = make_table.read_figures("replica", path)
    return figures


def fit_run(tmp_path, levels, codes=(25, 23, 40, 43)):
    """A replica run at other codes, printing only its levels"""
    log = tmp_path / "replica_fit.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in levels.items()))
    deck = tmp_path / "replica_fit.sp"
    deck.write_text("Replica levels at other codes\n" + "".join(
        f".param {name}_code = {code}\n" for name, code in zip(("zq_up", "zq_down", "dac_msb", "dac_lsb"), codes)))
    return make_table.read_figures("replica_fit", log), deck


def build(figures, fit=None):
    pulse = make_table.read_pulse(CASES / "pulse.csv")
    codes = make_table.driver_codes(CASES / "driver_codes.sp")
    rows = make_table.build_table(figures, pulse, 0.70, codes, 1.0, CASES / "replica_codes.sp", fit)
    return {name: value for name, value, _ in rows}, {name: origin for name, _, origin in rows}


def test_ideal_zq_codes_from_the_node_tables(tmp_path):
    # Pull-up node at the middle on code 13, pull-down nodes 354.5 and 345.6 mV on codes 6 and 7
    replica = case_figures()["replica"]
    assert make_table.ideal_zq_codes(replica, 0.70) == (13, 7)

    # Move the middle to 366 mV: the pull-down is taken against pull-up 15 (code 6), not 13 (code 5)
    moved = tmp_path / "replica.log"
    moved.write_text((CASES / "replica.log").read_text() + "middle_mv = 366\n")
    assert make_table.ideal_zq_codes(make_table.read_figures("replica", moved), 0.70) == (15, 6)


SLOW_LEVELS = {"main_level0": -330.0, "main_level1": -101.9, "main_level2": 101.9, "main_level3": 330.0,
               "replica_level0": -345.0, "replica_level1": -125.8, "replica_level2": 125.8, "replica_level3": 345.0}


def test_levels_fitted_at_other_codes(tmp_path):
    # Fail the reset codes' levels, 23% apart on the inner level
    text = (CASES / "replica.log").read_text()
    for name, value in SLOW_LEVELS.items():
        text = re.sub(rf"^{name} = .*$", f"{name} = {value}", text, flags=re.M)
    figures = case_figures((tmp_path / "replica.log", text))
    with pytest.raises(make_table.TableError, match="not a driver and its replica"):
        build(figures)

    # Fit at the trained zq codes, where the main driver and the replica agree within 20%
    fit = fit_run(tmp_path, {"main_level0": -372.0, "main_level1": -112.0, "main_level2": 112.0, "main_level3": 372.0,
                             "replica_level0": -380.0, "replica_level1": -131.0, "replica_level2": 131.0,
                             "replica_level3": 380.0})
    table, origins = build(figures, fit)
    assert [table[f"fit_{name}"] for name in ("zq_up", "zq_down", "dac_msb", "dac_lsb")] == [25, 23, 40, 43]
    assert (table["fit_main_inner_mv"], table["fit_replica_inner_mv"]) == (112.0, 131.0)
    assert (table["fit_main_outer_mv"], table["fit_replica_outer_mv"]) == (372.0, 380.0)
    assert origins["fit_main_inner_mv"] == "replica_fit.main_level2"

    # Keep the rest of the table on the replica bench's own figures
    assert table["target_inner_mv"] == 123.0
    assert table["replica_up_ohm_13"] == pytest.approx(400.0, rel=1e-6)
    print("test: levels fitted at zq codes 25 and 23, guard held there")


@pytest.mark.parametrize("name, value", [("main_level3", 0.0), ("replica_level2", 150.0), ("main_level2", -112.0)])
def test_fit_that_is_not_a_driver_and_its_replica_fails(tmp_path, name, value):
    levels = {"main_level0": -372.0, "main_level1": -112.0, "main_level2": 112.0, "main_level3": 372.0,
              "replica_level0": -380.0, "replica_level1": -115.0, "replica_level2": 115.0, "replica_level3": 380.0}
    levels[name] = value
    with pytest.raises(make_table.TableError, match="not a driver and its replica"):
        build(case_figures(), fit_run(tmp_path, levels))


def test_fit_without_every_level_fails(tmp_path):
    levels = {"main_level2": 112.0, "main_level3": 372.0, "replica_level2": 115.0, "replica_level3": 380.0}
    with pytest.raises(make_table.TableError, match="printed no figure main_level0"):
        build(case_figures(), fit_run(tmp_path, levels))


def test_written_table_reads_back(tmp_path):
    status, out = generate(tmp_path)
    assert status == 0
    assert make_table.read_table(out) == read_table(out)
    broken = tmp_path / "broken.txt"
    broken.write_text("# heading\nvdd 0.7\nfit_zq_up  # no value\n")
    with pytest.raises(make_table.TableError, match="unreadable line"):
        make_table.read_table(broken)
