# Wire-load table tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import wire_load  # noqa: E402

SWING = {"name": "swing", "min": 0.5, "max": None, "unit": "V", "stretch": False}
ZOUT = {"name": "zout_high", "min": None, "max": 55.0, "unit": "ohm", "stretch": False}
AREA = {"name": "area", "min": None, "max": None, "unit": "um2", "stretch": True}


def write_csv(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n"
                                                                for row, where, value in rows))
    return path


def test_margins_on_both_sides():
    assert wire_load.margin(SWING, 0.62) == pytest.approx(0.12)
    assert wire_load.margin(SWING, 0.45) == pytest.approx(-0.05)
    assert wire_load.margin(ZOUT, 50.0) == pytest.approx(5.0)
    assert wire_load.margin(ZOUT, 57.0) == pytest.approx(-2.0)
    assert wire_load.margin(AREA, 2600.0) is None


def test_values_drop_the_sweep_setting(tmp_path):
    values = wire_load.read_values(write_csv(tmp_path / "v.csv", [("swing", "ss cwire=3e-16", 0.61),
                                                                   ("swing", "tt", 0.7)]))
    assert values == {("swing", "ss"): 0.61, ("swing", "tt"): 0.7}


def test_table_change_and_order(tmp_path):
    base = {("swing", "ss"): 0.62, ("swing", "tt"): 0.70, ("zout_high", "ff"): 52.0}
    doubled = {("swing", "ss"): 0.60, ("zout_high", "ff"): 53.5}
    lines = wire_load.table([SWING, ZOUT], base, doubled)
    assert [line[:2] for line in lines] == [["swing", "tt"], ["swing", "ss"], ["zout_high", "ff"]]
    assert lines[0][4] == "no value"
    assert lines[1][5] == "-0.02" and lines[1][6] == "0.12" and lines[1][7] == "0.1"
    assert lines[2][5] == "1.5" and lines[2][7] == "1.5"


@pytest.mark.parametrize("content", ["row,where\nswing,tt\n", "row,where,value\nswing,tt,fast\n",
                                     "row,where,value\nswing,,0.6\n", "row,where,value\n"])
def test_garbled_values_fail(tmp_path, content):
    path = tmp_path / "v.csv"
    path.write_text(content)
    with pytest.raises(wire_load.WireLoadError):
        wire_load.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(wire_load.WireLoadError, match="missing"):
        wire_load.read_values(tmp_path / "none.csv")


def test_rows_come_from_the_configuration():
    names = {row["name"] for row in wire_load.rows_of(wire_load.CONFIG)}
    assert {"eye_height", "swing", "rlm_trimmed", "zout_low", "energy", "model_agreement"} <= names


def test_rows_keep_to_their_corners():
    energy = {"name": "energy", "min": None, "max": 0.5, "unit": "pJ/b", "stretch": False, "corners": ["tt"]}
    lines = wire_load.table([energy], {("energy", "tt"): 0.20}, {("energy", "tt"): 0.22, ("energy", "ss"): 0.19})
    assert [line[1] for line in lines] == ["tt"]


def test_printed_figures_fill_rows_left_out(tmp_path):
    rows = [{"name": "model_agreement", "figure": "lane.model_agreement_pct", "min": None, "max": 20,
             "unit": "%", "stretch": False, "corners": None}]
    for corner, text in [("tt_cwire_3e-16", "model_agreement_pct = 10.3\n"), ("ss_cwire_3e-16", "eye closed\n")]:
        folder = tmp_path / "lane" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    values = {("model_agreement", "ff"): 8.7}
    assert wire_load.add_printed(values, tmp_path, rows) == 1
    assert values == {("model_agreement", "ff"): 8.7, ("model_agreement", "tt"): 10.3}
    (tmp_path / "lane" / "ss_cwire_3e-16" / "command.log").write_text("model_agreement_pct = abc\n")
    with pytest.raises(wire_load.WireLoadError):
        wire_load.add_printed(values, tmp_path, rows)
