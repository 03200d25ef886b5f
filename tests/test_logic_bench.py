# Logic bench PRBS and cold start tests

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_dump"
sys.path.insert(0, str(ROOT / "bench"))

spec = importlib.util.spec_from_file_location("logic", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)
import measure  # noqa: E402


def prbs_levels(symbols, idle=5):
    return [0] * idle + measure.gray_levels(measure.prbs7(2 * symbols))


def test_dump_symbol_order():
    levels = logic.symbols_of(CASES / "good.txt")
    assert levels == [3, 1, 2, 0, 0, 0, 0, 0] + [0] * 7 + [2]


@pytest.mark.parametrize("case", ["short_line.txt", "garbled.txt"])
def test_broken_dump_fails(case):
    with pytest.raises(logic.BenchError):
        logic.symbols_of(CASES / case)


def test_missing_dump_fails():
    with pytest.raises(OSError):
        logic.symbols_of(CASES / "no_such.txt")


def test_prbs_from_seed_passes():
    errors, bits = logic.prbs_mismatches(prbs_levels(200))
    print(f"test: {bits} bits, {errors} wrong")
    assert (errors, bits) == (0, 400)


def test_one_wrong_symbol_is_counted():
    levels = prbs_levels(200)
    levels[100] ^= 1
    errors, _ = logic.prbs_mismatches(levels)
    assert errors == 1


def test_swapped_msb_and_lsb_fail():
    levels = [2 * (level & 1) + (level >> 1) for level in prbs_levels(200)]
    errors, _ = logic.prbs_mismatches(levels)
    assert errors > 50


def test_late_start_fails():
    # PRBS7 from a later state is still PRBS7, but not the lane's sequence
    levels = [0] * 5 + measure.gray_levels(measure.prbs7(2 * 210)[20:])
    errors, _ = logic.prbs_mismatches(levels)
    assert errors > 50


def test_short_or_silent_data_fails():
    with pytest.raises(logic.BenchError, match="fewer than 127"):
        logic.prbs_mismatches(prbs_levels(100))
    with pytest.raises(logic.BenchError, match="no PRBS7 start"):
        logic.prbs_mismatches([0] * 300)


# Cold start results

STARTS = ROOT / "tests" / "cases" / "logic_cold_start"


def start_run(case):
    return logic.Run(case, (STARTS / case).read_text(), 0)


def test_calibrated_start():
    assert logic.cold_start_result(start_run("calibrated.log"), 3) == (True, False)


def test_missed_start_is_a_miss_and_no_failure():
    assert logic.cold_start_result(start_run("missed.log"), 4) == (False, False)


@pytest.mark.parametrize("case, seed, calibrated", [("missed_unknowns.log", 5, False),
                                                    ("calibrated_model_error.log", 6, True)])
def test_other_failures_of_a_start_count(case, seed, calibrated):
    assert logic.cold_start_result(start_run(case), seed) == (calibrated, True)


def test_misses_are_counted_by_seed():
    starts = [(3, start_run("calibrated.log")), (4, start_run("missed.log")), (5, start_run("missed_unknowns.log")),
              (6, start_run("calibrated_model_error.log"))]
    calibrated, missed, failures = logic.tally_cold_starts(starts)
    print(f"test: calibrated {calibrated}, missed {missed}, {failures} failures")
    assert (calibrated, missed, failures) == ([3, 6], [4, 5], 2)


@pytest.mark.parametrize("case, match", [("garbled.log", "unreadable result line"),
                                         ("no_result.log", "0 result lines"),
                                         ("two_results.log", "2 result lines"),
                                         ("missed_passed.log", "missed start whose case passed")])
def test_broken_start_fails(case, match):
    with pytest.raises(logic.BenchError, match=match):
        logic.tally_cold_starts([(3 if "missed" not in case else 4, start_run(case))])


def test_start_of_another_seed_fails():
    with pytest.raises(logic.BenchError, match="seed 3, expected 4"):
        logic.cold_start_result(start_run("calibrated.log"), 4)
