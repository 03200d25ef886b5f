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
    groups = lane.split_groups()
    # The post-2 group stands only where the transmitter holds the post-2 muxes
    assert set(lane.SUPPLIES) - set(groups) <= {"post2"}
    assert ("post2" in groups) == ("xmux_msb_post2 " in (lane.ROOT / "spice/transmitter.sp").read_text())
    for group in groups:
        where = lane.SUPPLIES[group]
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


# Second post tap

TRANSMITTER = """* transmitter
.subckt transmitter ck4_0 ck4_1 vdd vss static_post=-1
xck4_0 ck4_0 c0 c0b vdd vss clock_buffer
xck4_post2_0 ck4_0 d0 d0b vdd vss clock_buffer
xck4_post2_load0 vss vss vss vss d0 d0 d0 d0 load0 load0b vdd vss pulse_mux
xck2 ck2 k2 k2b vdd vss clock_buffer
xserialiser msb0 k2 ms0 vdd vss serialiser
xmux_msb_main ms0 c0 mm mmb vdd vss pulse_mux
xmux_msb_post2 ms0 d0 mq mqb vdd vss pulse_mux
xmux_lsb_post2 ls0 d0 lq lqb vdd vss pulse_mux
xmux_post2_load_p vss vss mqb vss lqb load_msb load_lsb vdd vss tap_select mult=6
xdriver mm mmb mq mqb txp txn vdd vss driver
xreplica a b vdd vss replica_driver
xcomparator a b vdd vss strongarm_comparator
.ends transmitter
"""

DRIVER = """* driver
.subckt driver mm mq txp txn vdd vss static_post=-1 static_post1_quarters=0 static_post2_quarters=0
xcode zu0 zu_n0 vdd vss code_buffer
xmain_p mm txp vdd vss driver_main mult=8
xquarter_post2_p post2_quarter7 mq txp vdd vss driver_quarter mult={static_post2_quarters}
xsteer_p vss mm vdd vss tap_select mult=4
xdac_msb iref txp txn vdd vss injection_dac mult=2
.ends driver
"""


def test_post2_muxes_and_buffers_take_their_own_supply():
    subckt, groups = lane.SUPPLY_GROUPS["spice/transmitter.sp"]
    lines = lane.split_supplies(TRANSMITTER, subckt, groups).splitlines()
    assert "xck4_0 ck4_0 c0 c0b vdd_clock vss clock_buffer" in lines
    assert "xck4_post2_0 ck4_0 d0 d0b vdd_post2 vss clock_buffer" in lines
    assert "xmux_msb_main ms0 c0 mm mmb vdd_mux vss pulse_mux" in lines
    assert "xmux_msb_post2 ms0 d0 mq mqb vdd_post2 vss pulse_mux" in lines
    assert "xmux_lsb_post2 ls0 d0 lq lqb vdd_post2 vss pulse_mux" in lines
    assert "xck4_post2_load0 vss vss vss vss d0 d0 d0 d0 load0 load0b vdd_post2 vss pulse_mux" in lines
    assert "xmux_post2_load_p vss vss mqb vss lqb load_msb load_lsb vdd_post2 vss tap_select mult=6" in lines
    assert "xdriver mm mmb mq mqb txp txn vdd vss driver" in lines
    assert "Vsupply_post2 vdd_post2 0 {vdd}" in lines


def test_quarter_segments_take_the_driver_supply():
    subckt, groups = lane.SUPPLY_GROUPS["spice/driver.sp"]
    lines = lane.split_supplies(DRIVER, subckt, groups).splitlines()
    assert "xquarter_post2_p post2_quarter7 mq txp vdd_driver vss driver_quarter mult={static_post2_quarters}" in lines
    assert "xdac_msb iref txp txn vdd_injection vss injection_dac mult=2" in lines


@pytest.mark.parametrize("post1, post2, expected_post1, expected_post2",
                         [(0, 0, [], []), (2, 3, [0, 1], [5, 6, 7]), (8, 0, list(range(8)), []),
                          (0, 8, [], list(range(8))), (0, 1, [], [7])])
def test_quarter_selects_follow_the_segment_layout(post1, post2, expected_post1, expected_post2):
    selects = lane.quarter_selects(post1, post2)
    assert len(selects) == 16
    assert [segment for segment in range(8) if selects[f"post1_quarter{segment}"]] == expected_post1
    assert [segment for segment in range(8) if selects[f"post2_quarter{segment}"]] == expected_post2
    assert not any(selects[f"post1_quarter{segment}"] and selects[f"post2_quarter{segment}"] for segment in range(8))


def test_ffe_override():
    assert lane.ffe_candidates(None) is None and lane.ffe_candidates(" ") is None
    single, two = lane.ffe_candidates("single"), lane.ffe_candidates("two")
    assert len(single) == 7 * 9 and all(setting.post2_quarters == 0 for setting in single)
    assert len(two) == 7 * 45 - 7 * 9 and all(setting.post2_quarters > 0 for setting in two)
    assert lane.ffe_candidates("3,0,1") == [lane.link_budget.Setting(3, 0, 1)]


@pytest.mark.parametrize("text", ["3,0", "3,5,4", "a,b,c", "7,0,0", "both"])
def test_ffe_override_outside_the_driver_fails(text):
    with pytest.raises(SystemExit):
        lane.ffe_candidates(text)


INTERFACE_PORTS = (["ck4_0", "ck4_1", "ck4_2", "ck4_3", "ck2"] + [f"msb{index}" for index in range(8)]
                   + [f"lsb{index}" for index in range(8)] + ["iref"] + [f"tap_post{index}" for index in range(6)]
                   + [f"post{tap}_quarter{segment}" for tap in (1, 2) for segment in range(8)]
                   + [f"zq_up{index}" for index in range(5)] + [f"zq_down{index}" for index in range(5)]
                   + [f"dac_msb{index}" for index in range(6)] + [f"dac_lsb{index}" for index in range(6)]
                   + ["replica_state0", "replica_state1", "replica_swap", "replica_mode0", "replica_mode1",
                      "comparator_clock", "enable", "level_source"] + [f"ladder_scale{index}" for index in range(6)]
                   + [f"comparator_trim{index}" for index in range(6)] + ["decision", "valid", "rext", "txp", "txn",
                                                                          "vdd", "vss"])
CODES = {"zq_up": 25, "zq_down": 22, "dac_msb": 36, "dac_lsb": 36, "comparator_trim": 32, "ladder_scale": 42,
         "post_slices": 3, "post1_quarters": 2, "post2_quarters": 1}


def deck_lines(monkeypatch, ports=None):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    if ports is not None:
        monkeypatch.setattr(lane, "transmitter_ports", lambda: list(ports))
    words = [[1, 0, 1, 0, 1, 0, 1, 0]] * 3
    return lane.lane_deck(0.665, CODES, words, words, 2e-9).splitlines()


def undriven_ports(lines):
    """Transmitter ports that no other element of the deck touches"""
    instance = next(line for line in lines if line.startswith("xtx "))
    others = {word for line in lines if line is not instance and not line.startswith(("*", "."))
              for word in line.split()[1:3]}
    return [port for port in instance.split()[1:] if "=" not in port and port != "transmitter"
            and port not in others and port not in ("vdd", "vss", "txp", "txn")]


def test_deck_holds_the_chosen_setting(monkeypatch):
    lines = deck_lines(monkeypatch, INTERFACE_PORTS)
    instance = next(line for line in lines if line.startswith("xtx "))
    assert instance.endswith(" transmitter static_post=3 static_post1_quarters=2 static_post2_quarters=1")
    assert instance.split()[1:-4] == INTERFACE_PORTS
    high = {line.split()[1] for line in lines if line.startswith("V") and line.endswith(" 0 {vdd}")}
    low = {line.split()[1] for line in lines if line.startswith("V") and line.endswith(" 0 {0}")}
    assert {"tap_post0", "tap_post1", "tap_post2", "post1_quarter0", "post1_quarter1", "post2_quarter7"} <= high
    assert {"tap_post3", "post1_quarter2", "post2_quarter6", "post2_quarter0"} <= low
    assert len({f"post{tap}_quarter{segment}" for tap in (1, 2) for segment in range(8)} & (high | low)) == 16
    assert undriven_ports(lines) == []


def test_deck_drives_every_port_of_the_transmitter(monkeypatch):
    assert undriven_ports(deck_lines(monkeypatch)) == []
