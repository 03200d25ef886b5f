# Crossed corners script tests

import importlib.util
import math
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("crossed_corners", ROOT / "bench" / "crossed_corners.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

DECK = """Driver deck

.param zq_up = {rscale > 1.1 ? 24 : 13}
.param zq_down = 13
.param dac_msb = 40
vsupply vdd 0 {vdd}
"""


# Deck parameters
def test_set_params_replaces_exactly_the_named_lines():
    print("set zq_up and zq_down in a deck")
    text = crossed.set_params(DECK, {"zq_up": 30, "zq_down": 1})
    assert ".param zq_up = 30\n" in text
    assert ".param zq_down = 1\n" in text
    assert ".param dac_msb = 40\n" in text
    assert "rscale > 1.1" not in text
    assert text.splitlines()[0] == "Driver deck"


def test_set_params_fails_on_missing_name():
    print("a missing parameter must fail")
    with pytest.raises(ValueError):
        crossed.set_params(DECK, {"dac_lsb": 43})


def test_set_params_fails_on_doubled_name():
    print("a doubled parameter must fail")
    with pytest.raises(ValueError):
        crossed.set_params(DECK + ".param zq_down = 5\n", {"zq_down": 1})


# Log figures and faults
def test_read_figures_known_answer():
    print("read name = number lines")
    log = "zout_min_ohm = 4.512e+01\nnoise\nvsupply#branch   -5e-05\nzout_max_ohm = 55.25\nlevel = abc\n"
    figures = crossed.read_figures(log)
    assert figures == {"zout_min_ohm": pytest.approx(45.12), "zout_max_ohm": pytest.approx(55.25)}


def test_log_faults_catch_an_aborted_transient():
    print("an aborted run must be caught, a figure named error must not")
    assert crossed.log_faults("doAnalyses: TRAN:  Timestep too small\nsimulation aborted\n")
    assert crossed.log_faults("Error on line 12\n") == ["Error"]
    assert crossed.log_faults("phase_error_ps = 0.369\nlevel_error_max_mv = 1.2\n") == []


# Impedance range
def test_impedance_range_covers_window():
    print("range 40 to 62 ohm covers 45 to 55 ohm")
    result = crossed.impedance_range((58.0, 62.0), (38.0, 41.0))
    assert result["covers_window"] and result["brackets_target"]
    assert result["top_ohm"] == 58.0 and result["bottom_ohm"] == 41.0


def test_impedance_range_short_at_each_end():
    print("a range that stops inside the window does not cover it")
    top_short = crossed.impedance_range((52.0, 60.0), (38.0, 41.0))
    assert not top_short["covers_window"] and top_short["brackets_target"]
    bottom_short = crossed.impedance_range((58.0, 62.0), (44.0, 47.5))
    assert not bottom_short["covers_window"] and bottom_short["brackets_target"]
    above = crossed.impedance_range((70.0, 75.0), (51.0, 53.0))
    assert not above["covers_window"] and not above["brackets_target"]


def test_impedance_range_fails_on_swapped_or_missing_figures():
    print("swapped codes or a missing figure must fail")
    with pytest.raises(ValueError):
        crossed.impedance_range((38.0, 41.0), (58.0, 62.0))
    with pytest.raises(ValueError):
        crossed.impedance_range((None, 62.0), (38.0, 41.0))
    with pytest.raises(ValueError):
        crossed.impedance_range((58.0, 62.0), (math.nan, 41.0))


# Rows and configuration
def test_judge_rows_against_limits():
    print("judge values against min and max")
    record = {"rows": [{"row": "ratio", "where": "ss_cold", "value": "7.9", "unit": ""},
                       {"row": "ratio", "where": "ff_hot_low", "value": "8.3", "unit": ""},
                       {"row": "settle", "where": "ss_cold", "value": "garbled", "unit": "%"}]}
    limits = {"ratio": {"min": 7.84, "max": 8.16}, "settle": {"max": 5}}
    judged = crossed.judge_rows(record, limits)
    assert [row["met"] for row in judged] == [True, False, False]
    assert judged[0]["limit"] == "at least 7.84, at most 8.16"


def test_toml_values_read_back():
    print("write TOML values and read them back")
    entries = {"name": "ss_cold", "vdd": 0.665, "temp": 0, "flag": True,
               "at": {"data_shift": [-15e-12, 0, 100e-12]}, "about": "quote \" and 50 ohm +-10%"}
    text = crossed.toml_table("[[corner]]", entries)
    assert tomllib.loads(text)["corner"][0] == entries


def test_configuration_holds_only_the_crossings(tmp_path, monkeypatch):
    print("write the scratch configuration and read its corners")
    monkeypatch.setattr(crossed, "FOLDER", tmp_path)
    monkeypatch.setattr(crossed, "CONFIG", tmp_path / "crossed.toml")
    path = crossed.write_config(None)
    config = tomllib.loads(path.read_text())
    assert "include" not in config
    assert [corner["name"] for corner in config["corner"]] == list(crossed.CROSSINGS)
    cold = config["corner"][0]
    assert (cold["process"], cold["temp"], cold["vdd"]) == ("ss", 0, 0.665)
    assert all("corners" not in row for row in config["spec"])
    decks = {bench["name"]: bench.get("deck") for bench in config["bench"]}
    assert set(decks) == (set(crossed.SHARED_BENCHES) | set(crossed.DRIVER_BENCHES)
                          | {crossed.SEARCH_BENCH, crossed.TRIMMED_BENCH})
    weak = (tmp_path / ("driver_zout_zq%d.sp" % crossed.ZQ_WEAK)).read_text()
    assert ".param zq_up = %d\n" % crossed.ZQ_WEAK in weak


# Impedance search
def test_nearest_code_in_both_orders():
    print("keep the code nearer 50 ohm whichever comes first")
    assert crossed.nearest_code({20: 50.37, 21: 49.39}) == 20
    assert crossed.nearest_code({21: 49.39, 20: 50.37}) == 20
    assert crossed.nearest_code({5: 51.2, 6: 49.9}) == 6
    with pytest.raises(ValueError):
        crossed.nearest_code({})


def test_search_finds_the_codes_nearest_50_ohm(monkeypatch):
    print("search two known impedance curves bit by bit")
    runs = []

    def step(crossing, step, up, down):
        runs.append((up, down))
        return 90.0 - 1.9 * up, 70.0 - 0.9 * down

    monkeypatch.setattr(crossed, "search_step", step)
    up, down = crossed.search_crossing("ss_cold")
    assert (up, down) == (21, 22)
    assert runs[0] == (16, 16)
    assert len(runs) <= 7


def test_search_fails_when_a_run_fails(monkeypatch):
    print("a failed search run must stop the search")

    def step(crossing, step, up, down):
        raise RuntimeError("search run failed")

    monkeypatch.setattr(crossed, "search_step", step)
    with pytest.raises(RuntimeError):
        crossed.search_crossing("ss_cold")
