# FFE comparison tests

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import ffe_compare  # noqa: E402

LANE_OUTPUT = """lane: corner ss
ffe_post_slices = {slices}
ffe_post1_quarters = {post1}
ffe_post2_quarters = {post2}
ffe_eye_mv = {table_eye}
model_eye_mv = 99.1
bit_errors = 0
eye_height_mv = {lane_eye}
eye_width_ui = 0.5912
energy_pj = 0.19876
"""

# A stand-in for signoff that writes the lane's output where signoff sim leaves it
FAKE_SIGNOFF = """#!/bin/sh
out=$7
mkdir -p "$out/spec/lane/ss"
if [ "$NOVRLM_FFE" = single ]; then
  printf 'ffe_post_slices = 3\\nffe_post1_quarters = 2\\nffe_post2_quarters = 0\\nffe_eye_mv = 67.56\\n' > "$out/spec/lane/ss/command.log"
else
  printf 'ffe_post_slices = 3\\nffe_post1_quarters = 0\\nffe_post2_quarters = 1\\nffe_eye_mv = 75.98\\n' > "$out/spec/lane/ss/command.log"
fi
printf 'model_eye_mv = 99\\nbit_errors = 0\\neye_height_mv = 95.5\\neye_width_ui = 0.59\\nenergy_pj = 0.2\\n' >> "$out/spec/lane/ss/command.log"
[ "$NOVRLM_FFE" != "$FAIL_ON" ]
"""


def write_output(path, **values):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(LANE_OUTPUT.format(**{"slices": 3, "post1": 0, "post2": 1, "table_eye": 75.98, "lane_eye": 96.2,
                                          **values}))
    return path


def test_figures_of_a_lane_run(tmp_path):
    figures = ffe_compare.read_figures(write_output(tmp_path / "command.log"))
    assert figures["ffe_post2_quarters"] == 1 and figures["eye_height_mv"] == pytest.approx(96.2)


def test_lane_run_without_a_figure_fails(tmp_path):
    path = write_output(tmp_path / "command.log")
    path.write_text(path.read_text().replace("eye_height_mv", "height"))
    with pytest.raises(ffe_compare.CompareError, match="eye_height_mv"):
        ffe_compare.read_figures(path)
    with pytest.raises(ffe_compare.CompareError):
        ffe_compare.read_figures(tmp_path / "none.log")


def test_summary_rows():
    runs = [("best single tap", {"ffe_post_slices": 3, "ffe_post1_quarters": 2, "ffe_post2_quarters": 0,
                                 "ffe_eye_mv": 67.56, "model_eye_mv": 98.0, "eye_height_mv": 90.04,
                                 "eye_width_ui": 0.5712, "bit_errors": 0, "energy_pj": 0.19}),
            ("best two taps", {"ffe_post_slices": 3, "ffe_post1_quarters": 0, "ffe_post2_quarters": 1,
                               "ffe_eye_mv": 75.98, "model_eye_mv": 99.0, "eye_height_mv": 96.2,
                               "eye_width_ui": 0.5912, "bit_errors": 0, "energy_pj": 0.2})]
    lines = ffe_compare.summary(runs, "heading").splitlines()
    assert lines[0] == "heading"
    assert lines[3].split() == ["best", "single", "tap", "14/64", "0/64", "67.6", "mV", "98.0", "mV", "90.0", "mV",
                                "0.571", "UI", "0", "0.1900", "pJ/b"]
    assert lines[4].split()[3:5] == ["12/64", "1/64"]


def fake_signoff(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(FAKE_SIGNOFF)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_both_runs_written(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch)
    out = tmp_path / "ffe_compare.txt"
    assert ffe_compare.main(["--work", str(tmp_path / "work"), "--out", str(out)]) == 0
    text = out.read_text()
    assert "signoff sim signoff/novrlm.toml lane --corner ss with NOVRLM_FFE=single and two" in text
    rows = text.splitlines()[3:5]
    assert rows[0].startswith("best single tap") and rows[0].split()[3:5] == ["14/64", "0/64"]
    assert rows[1].startswith("best two taps") and rows[1].split()[3:5] == ["12/64", "1/64"]


def test_a_failed_run_writes_nothing(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch)
    monkeypatch.setenv("FAIL_ON", "two")
    out = tmp_path / "ffe_compare.txt"
    assert ffe_compare.main(["--work", str(tmp_path / "work"), "--out", str(out), "--jobs", "1"]) == 1
    assert not out.exists()
