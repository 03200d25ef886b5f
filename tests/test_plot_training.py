# Training trace tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import plot_training  # noqa: E402

HEADER = " ".join(plot_training.COLUMNS)
TRACE = f"""{HEADER}
0.000 13 13 40 43 32 0 0 0 0 0 0 0 32 0
5.625 13 13 40 43 32 0 0 0 1 0 0 0 32 0
1291.625 16 13 40 43 32 1 0 0 1 0 0 0 32 0
1771.625 13 12 40 43 32 2 0 0 1 0 0 0 32 0
2571.625 13 12 40 43 32 3 3 0 1 0 0 0 32 0
5195.625 13 12 40 42 32 3 3 0 1 0 0 0 32 1
7819.625 13 12 40 41 32 0 0 0 0 1 0 0 43 0
"""


def write(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


def test_trace_reads(tmp_path):
    rows = plot_training.read_trace(write(tmp_path, TRACE))
    assert len(rows) == 7
    assert rows[2]["zq_up"] == 16 and rows[2]["replica_mode"] == 1
    assert plot_training.done_ns(rows) == pytest.approx(7819.625)
    assert rows[5]["level_source"] == 1 and rows[6]["ladder_scale"] == 43


def test_loop_spans_follow_the_mode(tmp_path):
    rows = plot_training.read_trace(write(tmp_path, TRACE))
    spans = plot_training.loop_spans(rows, 8000.0)
    assert spans == [(5.625, 1291.625, 0), (1291.625, 1771.625, 1), (1771.625, 2571.625, 2), (2571.625, 5195.625, 3),
                     (5195.625, 7819.625, 7)]


@pytest.mark.parametrize("old, new", [(HEADER, HEADER.replace("dac_lsb", "dac_low")), ("5.625 13 13", "5.625 13 x"),
                                      ("1771.625 13 12", "1771.625 13"), ("2571.625", "1000.000")])
def test_garbled_trace_fails(tmp_path, old, new):
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(write(tmp_path, TRACE.replace(old, new)))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(plot_training.TraceError):
        plot_training.read_trace(tmp_path / "trace.txt")


def test_training_that_never_ends_fails(tmp_path):
    rows = plot_training.read_trace(write(tmp_path, TRACE.replace("0 0 0 0 1 0 0", "0 0 0 0 0 1 0")))
    with pytest.raises(plot_training.TraceError):
        plot_training.done_ns(rows)
