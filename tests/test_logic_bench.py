# Logic bench PRBS check tests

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
