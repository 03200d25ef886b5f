# Blocks bench tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocks"
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402


def render(**options):
    return blocks.render(CASES / "deck.sp", "/corner/header.spice", "/corner/cells.spice", **options)


def test_render_keeps_title_then_header_and_cells():
    lines = render().splitlines()
    assert lines[0] == "Deck for the rendering tests"
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert f".include {ROOT}/spice/driver.sp" in lines


def test_render_writes_params():
    text = render(params={"zq_up": 24, "part": 1})
    assert ".param zq_up = 24" in text and ".param part = 1" in text
    assert "zq_up = 13" not in text and "part = 3" not in text


def test_render_refuses_a_missing_param():
    with pytest.raises(blocks.BlocksError, match="zq_down"):
        render(params={"zq_down": 5})


def test_render_refuses_a_doubled_param(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "deck.sp").read_text() + ".param zq_up = 7\n")
    with pytest.raises(blocks.BlocksError, match="2 lines"):
        blocks.render(deck, "header", "cells", params={"zq_up": 5})


def test_render_replaces_a_level():
    text = render(levels={"spice/driver.sp": "/seed/driver.sp"})
    assert ".include /seed/driver.sp" in text and "spice/driver.sp" not in text
    assert render(levels={"spice/replica.sp": "/seed/replica.sp"}) == render()


def test_render_refuses_a_doubled_level(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "deck.sp").read_text() + ".include $ROOT/spice/driver.sp\n")
    with pytest.raises(blocks.BlocksError, match="more than once"):
        blocks.render(deck, "header", "cells", levels={"spice/driver.sp": "/seed/driver.sp"})


def test_every_shunted_deck_takes_its_shunt():
    for deck, shunts in blocks.OP_SHUNTS.items():
        for shunt in shunts:
            text = blocks.render(deck, "header", "cells", params={"op_shunt": f"{shunt:g}"})
            assert f".param op_shunt = {shunt:g}" in text
            assert "rshunt=$&op_shunt_ohm" in text
    assert blocks.OP_SHUNTS[blocks.DECKS["replica"]][0] == 0


def test_reset_codes_from_the_package():
    codes = blocks.reset_codes()
    assert codes == {"zq_up": 13, "zq_down": 13, "dac_msb": 40, "dac_lsb": 43, "comparator_trim": 32,
                     "post_slices": 4}


def test_garbled_package_fails(tmp_path):
    package = tmp_path / "pkg.sv"
    package.write_text(blocks.DEFAULTS_PACKAGE.read_text().replace("RESET_DAC_LSB = 6'd43", "RESET_DAC_LSB = 43"))
    with pytest.raises(blocks.BlocksError, match="RESET_DAC_LSB"):
        blocks.reset_codes(package)


class Printed:
    def __init__(self, values):
        self.values = values

    def __call__(self, name):
        return self.values[name]


def test_driver_figures_from_levels():
    levels = {"level0": -0.36, "level1": -0.12, "level2": 0.10, "level3": 0.36}
    figures = blocks.driver_figures(Printed({**levels, "zout_min_ohm": 47.0, "zout_max_ohm": 52.0}))
    assert figures["swing_vppd"] == pytest.approx(0.72)
    # The middle step is the smallest: 3 x 0.22 / 0.72
    assert figures["rlm"] == pytest.approx(3 * 0.22 / 0.72)
    assert (figures["zout_min_ohm"], figures["zout_max_ohm"]) == (47.0, 52.0)


def test_environment_must_come_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlocksError, match="SIGNOFF_HEADER"):
        blocks.corner_from_environment()


# Figures of the comparator and pad network decks that the input noise deck takes
PRINTED = {"integration_ps": 312.5, "pad_p_mv_3": 561.3, "pad_n_mv_3": 183.9, "pad_p_mv_2": 436.4,
           "pad_n_mv_2": 311.1}


@pytest.mark.parametrize("predicted, fitted", [((13, 13), None), ((25, 23), "replica_fit_25_23")])
def test_levels_fitted_at_the_predicted_zq_codes(monkeypatch, tmp_path, predicted, fitted):
    runs, tables = [], []

    def run_deck(name, deck, folder, corner, params=None, netlist=None, levels=None):
        runs.append((name, params))
        return Printed(PRINTED) if name in ("comparator", "pad_network") else name
    monkeypatch.setattr(blocks, "run_deck", run_deck)
    monkeypatch.setattr(blocks.make_table, "ideal_zq_codes", lambda replica, vdd: predicted)
    monkeypatch.setattr(blocks, "write_model_table",
                        lambda folder, corner, figures, codes, channel, fit: tables.append(fit) or "table")
    corner = blocks.Corner("ss", 0.665, 1.2, Path("header"), Path("cells"), tmp_path)
    codes = {"zq_up": 13, "zq_down": 13, "dac_msb": 40, "dac_lsb": 43, "comparator_trim": 32}
    table, figures = blocks.characterise(tmp_path, corner, codes=codes, channel=("response", "record"), fit_zq=True)

    # Run the six decks at the reset codes, and the levels alone at the predicted zq codes
    assert [name for name, _ in runs[:6]] == ["comparator", "replica", "injection_dac", "driver_zout", "pad_network",
                                              "input_noise"]
    assert runs[1][1]["zq_up_code"] == 13
    assert runs[5][1]["integration_ps"] == 312.5 and runs[5][1]["pad_p2_mv"] == 436.4
    if fitted is None:
        assert len(runs) == 6 and tables == [None]
    else:
        name, params = runs[6]
        assert name == fitted and params["part"] == 1
        assert (params["zq_up_code"], params["zq_down_code"], params["dac_msb_code"]) == (25, 23, 40)
        assert tables[0] == (fitted, tmp_path / fitted / "run.sp")
    print(f"test: predicted zq codes {predicted}, level fit {fitted}")


def test_input_noise_takes_the_integration_time_and_pad_levels():
    codes = {"zq_up": 13, "zq_down": 12, "dac_msb": 40, "dac_lsb": 43, "comparator_trim": 31}
    params = blocks.input_noise_params(codes, Printed(PRINTED), Printed(PRINTED))
    assert params["integration_ps"] == 312.5
    assert (params["pad_p3_mv"], params["pad_n3_mv"], params["pad_p2_mv"], params["pad_n2_mv"]) == (561.3, 183.9,
                                                                                                  436.4, 311.1)
    assert (params["zq_down_code"], params["trim_code"]) == (12, 31) and "scale_code" not in params
    text = blocks.render(blocks.DECKS["input_noise"], "header", "cells", params)
    assert ".param integration_ps = 312.5" in text and ".param pad_n2_mv = 311.1" in text
    print("test: input noise deck rendered at 312.5 ps")


@pytest.mark.parametrize("figures, words", [({**PRINTED, "integration_ps": 0.0}, "no noise bandwidth"),
                                            ({"integration_ps": 330.0}, "pad_p_mv_3")])
def test_input_noise_without_its_figures_fails(figures, words):
    codes = {"zq_up": 13, "zq_down": 13, "dac_msb": 40, "dac_lsb": 43, "comparator_trim": 32}

    def printed(name):
        if name not in figures:
            raise blocks.make_table.TableError(f"log: printed no figure {name}")
        return figures[name]
    with pytest.raises(blocks.BlocksError, match=words):
        blocks.input_noise_params(codes, printed, printed)


def test_search_trip_is_the_last_code_that_asks_for_more():
    raises = {40: True, 41: True, 52: True, 53: False}
    assert blocks.search_trip(raises, swapped=False) == (52, None)


@pytest.mark.parametrize("raises, after", [({40: True, 41: True}, [42, 43]), ({40: False, 41: False}, [38, 39]),
                                           ({40: True, 43: False}, [41, 42]), ({40: True, 42: False}, [41])])
def test_search_trip_names_the_codes_to_decide_next(raises, after):
    trip, codes = blocks.search_trip(raises, swapped=False)
    print(f"test: decisions {raises}, next codes {codes}")
    assert trip is None and codes == after


@pytest.mark.parametrize("raises, trip", [({0: False, 1: False}, 0), ({62: True, 63: True}, 63)])
def test_search_trip_ends_on_a_rail(raises, trip):
    assert blocks.search_trip(raises, swapped=True) == (trip, None)


@pytest.mark.parametrize("raises", [{40: False, 41: True}, {40: True, 41: False, 42: True, 43: False},
                                    {30: False, 52: True}])
def test_search_trip_refuses_decisions_that_do_not_fall_once(raises):
    with pytest.raises(blocks.BlocksError, match="do not fall once"):
        blocks.search_trip(raises, swapped=False)


# FFE setting of the train case

TRAINED = {"zq_up": 25, "zq_down": 22, "dac_msb": 36, "dac_lsb": 36, "comparator_trim": 32, "ladder_scale": 42,
           "train_us": 5.2, "decisions": 900, "model_eye_mv": 98.5, "model_rlm": 0.997, "model_swing_vppd": 0.703,
           "pad_trim_missed": 0, "wake_ns": 7.5, **{f"model_pad_trip_{name}": 40 for name in blocks.PAD_SEARCHES}}


def fake_logic(monkeypatch, calls, missed=(), errors=()):
    """Every case passes, but cold starts of the seeds in missed miss and those in errors
    calibrate with a model error"""
    def simulate(binary, folder, name, table, arguments):
        calls.append((name, arguments))
        text = "".join(f"figure {key} = {value}\n" for key, value in TRAINED.items())
        verdict = "passed"
        if name.startswith("cold_start_"):
            seed = int(name.rsplit("_", 1)[1])
            result = "missed" if seed in missed else "calibrated"
            text += f"cold_start seed {seed} {result} after 9.00 us, flags done/timeout/range/pad 1000\n"
            if seed in missed:
                text += "tb: FAIL cold_start: missed: flags or codes outside the tolerance of the ideal codes\n"
            if seed in errors:
                text += "tb: FAIL cold_start: 1 model assertions failed\n"
            if seed in missed or seed in errors:
                verdict = "failed"
        return blocks.logic.Run(name, text + f"tb: case {name} {verdict}\ntb: end\n", 0)
    monkeypatch.setattr(blocks.logic, "compile_bench", lambda folder: folder / "tb.vvp")
    monkeypatch.setattr(blocks.logic, "simulate", simulate)
    monkeypatch.setattr(blocks, "characterise",
                        lambda folder, corner, codes=None: (ROOT / "tests" / "cases" / "ffe_choice" / "ss.txt", {}))


@pytest.mark.parametrize("candidates, counts", [(None, (3, 0, 1)), ("single", (3, 2, 0))])
def test_train_case_alone_runs_the_chosen_setting(monkeypatch, tmp_path, candidates, counts):
    calls = []
    fake_logic(monkeypatch, calls)
    if candidates == "single":
        candidates = [setting for setting in blocks.link_budget.settings() if setting.post2_quarters == 0]
    corner = blocks.Corner("ss", 0.665, 1.2, Path("header"), Path("cells"), tmp_path)
    figures, codes, _ = blocks.calibrate(corner, candidates=candidates)

    # Plusargs on the train case only, the margin cases and the wake on the reset setting
    plusargs = [f"+post_slices={counts[0]}", f"+post1_quarters={counts[1]}", f"+post2_quarters={counts[2]}"]
    assert calls[0] == ("train", ["+case=train", "+seed=1"] + plusargs)
    assert len(calls) == 2 + len(blocks.logic.MARGIN_CASES) + blocks.logic.COLD_STARTS
    assert not any(argument.startswith("+post") for _, arguments in calls[1:] for argument in arguments)

    assert (figures["ffe_post_slices"], figures["ffe_post1_quarters"], figures["ffe_post2_quarters"]) == counts
    assert (codes["post_slices"], codes["post1_quarters"], codes["post2_quarters"]) == counts
    assert figures["ffe_eye_mv"] == pytest.approx({(3, 0, 1): 75.98, (3, 2, 0): 67.56}[counts], abs=0.01)
    assert "trained_post_slices" not in figures
    assert figures["cold_starts_missed"] == 0
    assert "post2_quarters " + str(counts[2]) in (tmp_path / "codes.txt").read_text()
    print(f"test: chose {counts}, {figures['ffe_eye_mv']:.2f} mV on the table")


def test_cold_starts_count_misses_and_other_failures(monkeypatch, tmp_path):
    calls = []
    fake_logic(monkeypatch, calls, missed=(3, 17), errors=(5,))
    corner = blocks.Corner("tt", 0.7, 1.0, Path("header"), Path("cells"), tmp_path)
    figures, _, _ = blocks.calibrate(corner)
    seeds = [arguments for name, arguments in calls if name.startswith("cold_start_")]
    print(f"test: {len(seeds)} cold starts, {figures['cold_starts_missed']} missed")
    assert seeds == [["+case=cold_start", f"+seed={seed}"] for seed in range(1, 21)]
    assert figures["cold_starts_missed"] == 3


def test_lane_runs_no_cold_starts(monkeypatch, tmp_path):
    calls = []
    fake_logic(monkeypatch, calls)
    corner = blocks.Corner("tt", 0.7, 1.0, Path("header"), Path("cells"), tmp_path)
    figures, _, _ = blocks.calibrate(corner, margins=False)
    assert [name for name, _ in calls] == ["train", "idle_wake"]
    assert "cold_starts_missed" not in figures


def test_chooser_failure_fails_the_stage(monkeypatch, tmp_path):
    calls = []
    fake_logic(monkeypatch, calls)
    table = tmp_path / "table.txt"
    table.write_text("vdd 0.7\n")
    monkeypatch.setattr(blocks, "characterise", lambda folder, corner, codes=None: (table, {}))
    corner = blocks.Corner("ss", 0.665, 1.2, Path("header"), Path("cells"), tmp_path)
    with pytest.raises(blocks.BlocksError, match="ffe"):
        blocks.calibrate(corner)
    assert calls == []
