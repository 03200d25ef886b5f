# Device area estimate tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "area"
sys.path.insert(0, str(ROOT / "bench"))
import area  # noqa: E402


def estimate(netlist=CASE / "cells.spice"):
    return area.estimate(netlist, levels=[str(CASE / "top.sp")], top="top")


def test_known_counts_and_area():
    totals = estimate()
    # Four copies of leaf: 4 x (4 + 2) fins, 4 resistors of 10 squares, two 20 fF capacitors
    assert totals["transistors"] == 8
    assert totals["fins"] == 24
    assert totals["resistors"] == 4
    assert totals["capacitors"] == 2
    assert totals["transistor_um2"] == pytest.approx(24 * 0.027 * 0.108)
    assert totals["resistor_um2"] == pytest.approx(4 * 10 * 0.01)
    assert totals["capacitor_um2"] == pytest.approx(2.0)
    assert totals["area_um2"] == pytest.approx(totals["transistor_um2"] + 0.4 + 2.0)


def test_the_transmitter_has_its_devices():
    netlists = sorted((ROOT / "build" / "cells").glob("*.spice"))
    if not netlists:
        pytest.fail("no leaf netlists in build/cells: run make cells first")
    joined = Path(ROOT / "build" / "area_test_cells.spice")
    joined.write_text("\n".join(path.read_text() for path in netlists))
    totals = area.estimate(joined)
    assert totals["transistors"] > 3000
    assert 1000 < totals["area_um2"] < 10000


def test_missing_subcircuit_fails(tmp_path):
    broken = tmp_path / "cells.spice"
    broken.write_text((CASE / "cells.spice").read_text().replace(".subckt decap", ".subckt other"))
    with pytest.raises(area.AreaError, match="no subcircuit decap"):
        estimate(broken)


def test_garbled_value_fails(tmp_path):
    broken = tmp_path / "cells.spice"
    broken.write_text((CASE / "cells.spice").read_text().replace("{4k*rscale}", "{4k*rscale"))
    with pytest.raises(area.AreaError):
        estimate(broken)


def test_missing_file_fails(tmp_path):
    with pytest.raises(area.AreaError, match="missing"):
        estimate(tmp_path / "none.spice")


def test_only_the_selected_branch_counts(tmp_path):
    levels = tmp_path / "top.sp"
    levels.write_text("* branches\n"
                      ".subckt middle a b vdd vss copies=-1\n"
                      ".if (copies < 0)\n"
                      "xone a b vdd vss leaf\n"
                      "xtwo a b vdd vss leaf\n"
                      ".else\n"
                      ".if (copies > 0)\n"
                      "xgroup a b vdd vss leaf mult={copies}\n"
                      ".endif\n"
                      ".endif\n"
                      ".ends middle\n"
                      ".subckt top a b vdd vss\n"
                      "x1 a b vdd vss middle\n"
                      "x2 a b vdd vss middle copies=3\n"
                      "x3 a b vdd vss middle copies=0\n"
                      ".ends top\n")
    totals = area.estimate(CASE / "cells.spice", levels=[str(levels)], top="top")
    # Two single leaves, then one group of three, then none: five leaves of two transistors
    assert totals["transistors"] == 10
    assert totals["fins"] == 30


def test_unclosed_branch_fails(tmp_path):
    levels = tmp_path / "top.sp"
    levels.write_text(".subckt top a b vdd vss\n.if (1 > 0)\nx1 a b vdd vss leaf\n.ends top\n")
    with pytest.raises(area.AreaError, match="without .endif"):
        area.estimate(CASE / "cells.spice", levels=[str(levels)], top="top")
