import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import run_times  # noqa: E402


def make_run(folder, marker, start, end):
    folder.mkdir(parents=True)
    first, last = folder / marker, folder / "run.log"
    first.write_text("* deck\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (end, end))


def test_spans_and_groups(tmp_path):
    make_run(tmp_path / "spec/lane/tt", "command.log.cmd", 1000, 1600)
    make_run(tmp_path / "spec/lane/ss", "command.log.cmd", 1000, 1100)
    make_run(tmp_path / "spec/order/tt_shift_0", "run.sp", 50, 80)
    folders = sorted(str(path.relative_to(tmp_path)) for path in run_times.run_folders(tmp_path))
    assert folders == ["spec/lane/ss", "spec/lane/tt", "spec/order/tt_shift_0"]
    assert run_times.span_seconds(tmp_path / "spec/lane/tt") == pytest.approx(600)
    assert run_times.span_seconds(tmp_path / "spec/order/tt_shift_0") == pytest.approx(30)


def test_stage_folders_inside_a_run_are_not_runs(tmp_path):
    make_run(tmp_path / "spec/blocks/tt", "command.log.cmd", 0, 100)
    make_run(tmp_path / "spec/blocks/tt/comparator", "run.sp", 10, 400)
    folders = list(run_times.run_folders(tmp_path))
    assert folders == [tmp_path / "spec/blocks/tt"]
    assert run_times.span_seconds(folders[0]) == pytest.approx(400)


def test_table_totals_by_bench(tmp_path):
    make_run(tmp_path / "spec/lane/tt", "command.log.cmd", 0, 600)
    make_run(tmp_path / "spec/lane/ff", "command.log.cmd", 0, 540)
    make_run(tmp_path / "spec/channel/tt", "run.sp", 0, 12)
    output = subprocess.run([sys.executable, str(ROOT / "bench/run_times.py"), str(tmp_path)],
                            capture_output=True, text=True, check=True).stdout
    lines = {line.split()[0]: line.split()[1:] for line in output.splitlines()[1:]}
    assert lines["spec/lane"][:2] == ["2", "1140"]
    assert lines["spec/channel"][:2] == ["1", "12"]
    assert output.splitlines()[-1].split()[2:4] == ["3", "1152"]


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    result = subprocess.run([sys.executable, str(ROOT / "bench/run_times.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench/run_times.py"), str(tmp_path / "nothing")],
                            capture_output=True, text=True)
    assert result.returncode != 0
