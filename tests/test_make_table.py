# Model table generator tests

import importlib.util
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_table"
BENCHES = ("comparator", "replica", "injection_dac", "driver_zout")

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

    # Levels to fit, at the replica deck's codes for rscale 1
    assert [table[f"fit_{name}"] for name in ("zq_up", "zq_down", "dac_msb", "dac_lsb")] == [13, 12, 40, 43]
    assert table["fit_main_outer_mv"] == 370.0
    assert table["fit_replica_outer_mv"] == 372.0
    assert table["fit_replica_inner_mv"] == 122.0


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
