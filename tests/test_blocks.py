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
    assert "13" not in text and "part = 3" not in text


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
