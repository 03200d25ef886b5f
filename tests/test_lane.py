"""Lane bench helpers"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402
import measure  # noqa: E402

TOP = """* top
.subckt top a b vdd vss
xbuffer a n vdd vss buffer
* drive
xout n b
+ vdd vss driver mult=2
xspare a vdd vss spare
.ends top
"""


def test_supplies_split_by_group():
    text = lane.split_supplies(TOP, "top", [("xbuffer", "clock"), ("xout", "driver"), ("xspare", None)])
    lines = text.splitlines()
    assert "xbuffer a n vdd_clock vss buffer" in lines
    assert "+ vdd_driver vss driver mult=2" in lines
    assert "xspare a vdd vss spare" in lines
    assert ".subckt top a b vdd vss" in lines
    assert lines.index("Vsupply_clock vdd_clock 0 {vdd}") < lines.index(".ends top")
    assert "Vsupply_driver vdd_driver 0 {vdd}" in lines
    assert not any("vsupply_none" in line.lower() for line in lines)


def test_every_instance_needs_a_group():
    with pytest.raises(SystemExit):
        lane.split_supplies(TOP, "top", [("xbuffer", "clock"), ("xout", "driver")])
    with pytest.raises(SystemExit):
        lane.split_supplies(TOP, "other", [("x", "clock")])


def test_split_levels_cover_the_transmitter(tmp_path):
    paths = lane.split_levels(tmp_path)
    assert len(paths) == len(lane.LEVELS)
    transmitter = (tmp_path / "split_transmitter.sp").read_text()
    driver = (tmp_path / "split_driver.sp").read_text()
    for group, where in lane.SUPPLIES.items():
        text = transmitter if where == "xtx" else driver
        assert f"Vsupply_{group} vdd_{group} 0 {{vdd}}" in text
        assert lane.supply_vector(group) == f"i(v.{where}.vsupply_{group})"


def test_block_energy_keeps_its_sign():
    time = np.linspace(0, 2e-9, 201)
    drawn = measure.supply_energy_pj(time, np.full(201, 1e-3), 0.7, 0.5e-9, 1.5e-9, 10)
    assert drawn == pytest.approx(0.7 * 1e-3 * 1e-9 / 10 * 1e12, rel=1e-9)
    returned = measure.supply_energy_pj(time, np.full(201, -1e-6), 0.7, 0.5e-9, 1.5e-9, 10)
    assert returned == pytest.approx(-0.7 * 1e-6 * 1e-9 / 10 * 1e12, rel=1e-9)
    with pytest.raises(ValueError):
        measure.supply_energy_pj(time, np.full(201, 1e-3), 0.7, 0.5e-9, 2.5e-9, 10)


def test_symbol_window_read_from_the_constraints(tmp_path):
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text("set serial_period 500\nset window_early 16\nset window_late 146\n")
    assert lane.symbol_window(sdc) == pytest.approx((16e-12, 146e-12))
    assert lane.symbol_delay("ss", sdc) == pytest.approx(146e-12)
    assert lane.symbol_delay("ff", sdc) == pytest.approx(16e-12)
    assert lane.symbol_delay("tt", sdc) == pytest.approx(lane.UI / 2)


def test_symbol_window_missing_end_fails(tmp_path):
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text("set window_early 16\n")
    with pytest.raises(SystemExit):
        lane.symbol_window(sdc)


def test_project_constraints_hold_a_window():
    early, late = lane.symbol_window()
    assert 0 < early < late < 8 * lane.UI


def test_transmitter_ports_leave_out_parameters():
    ports = lane.transmitter_ports()
    assert not any("=" in port for port in ports)
    assert ports[-3:] == ["txn", "vdd", "vss"]
    assert ports.count("tap_post0") == 1


def test_grouped_slices_take_the_driver_supply(tmp_path):
    lane.split_levels(tmp_path)
    driver = (tmp_path / "split_driver.sp").read_text().splitlines()
    grouped = [line for line in driver if line.startswith(("xslice_first", "xslice_rest"))]
    assert len(grouped) == 4
    assert all(" vdd_driver vss driver_slice mult=" in line for line in grouped)
