"""Serialiser order deck post script"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import serialiser_post as post  # noqa: E402

UI = post.UI
VDD = 0.7
STEP = 0.25e-12


def ramp_wave(time, edges, start_high=False, edge=10e-12):
    """A logic wave with linear edges centred on the given times"""
    wave = np.full_like(time, VDD if start_high else 0.0)
    level = start_high
    for at in edges:
        target = 0.0 if level else VDD
        frac = np.clip((time - (at - edge / 2)) / edge, 0, 1)
        after = time >= at - edge / 2
        wave = np.where(after, (VDD - target) * (1 - frac) + target * frac if level else target * frac, wave)
        level = not level
    return wave


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    at, sense = post.crossings(time, values, 0.5)
    assert at == pytest.approx([0.5, 2.5])
    assert list(sense) == [1, -1]


def test_isolated_pulses_are_measured_on_every_edge():
    time = np.arange(0, 3e-9, STEP)
    edges = [1000e-12, 1062.5e-12, 1200e-12, 1250e-12, 1400e-12, 1600e-12]
    wave = ramp_wave(time, edges)
    ones, zeros = post.pulses(time, wave, VDD / 2)
    assert ones == pytest.approx([62.5e-12, 50e-12], abs=0.1e-12)
    # The 137.5 ps gap is two symbols, not an isolated 0, and the 150 ps gap the same
    assert zeros == []


def test_skew_takes_the_worst_edge():
    time = np.arange(0, 2e-9, STEP)
    out = ramp_wave(time, [1000e-12, 1100e-12])
    outb = ramp_wave(time, [1002e-12, 1105e-12], start_high=True)
    assert post.skews(time, out, outb, VDD / 2) == pytest.approx(5e-12, abs=0.1e-12)


def test_held_excursion_counts_from_the_held_rail():
    time = np.arange(0, 2e-9, STEP)
    enable = ramp_wave(time, [1000e-12, 1250e-12])
    node = np.full_like(time, VDD)
    node[(time > 1100e-12) & (time < 1110e-12)] = VDD * 0.8
    spans = post.held_intervals(time, enable, VDD / 2, True)
    assert spans and spans[0][0] == pytest.approx(1000e-12 + post.SETTLE, abs=0.5e-12)
    assert post.excursion(time, node, spans, VDD) == pytest.approx(0.2 * VDD, rel=1e-6)


def test_retime_margin_is_clock_edge_less_last_change(tmp_path):
    time = np.arange(0, 3e-9, STEP)
    clock_edges = [1000e-12 + k * 4 * UI for k in range(6)]
    clock = ramp_wave(time, sorted(clock_edges + [at + 2 * UI for at in clock_edges]))
    columns = {"time": time}
    for flop, name in post.FLOPS.items():
        columns[name] = clock
        # the master changes 30 ps before the third edge and 45 ps before the fifth
        columns[f"xser.x{flop}.m1"] = ramp_wave(time, [clock_edges[2] - 30e-12, clock_edges[4] - 45e-12])
    margins = post.retime_margins(columns, VDD / 2)
    assert min(margins.values()) == pytest.approx(30e-12, abs=0.2e-12)


def test_read_nodes_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(post.NodesError):
        post.read_nodes(tmp_path / "none.txt")
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 0\n1e-12 0.1\n")
    with pytest.raises(post.NodesError):
        post.read_nodes(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n" + "".join(f"{k}e-12 x\n" for k in range(200)))
    with pytest.raises(post.NodesError):
        post.read_nodes(garbled)


def test_read_nodes_names_columns_without_v(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("time v(xser.ck2d) v(c0)\n" + "".join(f"{k}e-12 0.1 0.2\n" for k in range(200)))
    columns = post.read_nodes(path)
    assert set(columns) == {"time", "xser.ck2d", "c0"}
    with pytest.raises(post.NodesError):
        post.node(columns, "c1")


CASE = Path(__file__).resolve().parent / "cases" / "serialiser_post2" / "serialiser_nodes.txt"


@pytest.fixture
def case_columns():
    return post.read_nodes(CASE)


def test_post2_hold_margin_takes_the_closest_change_after_the_first_word(case_columns):
    # ms0 changes 30, 25, 12 and 30 ps after the close of its window, and 2.5 ps after a
    # close before the first word, which is left out
    margins = post.post2_hold_margins(case_columns, VDD / 2, {"ms0": "c1_post2"})
    assert margins["ms0"] == pytest.approx(12e-12, abs=0.05e-12)


def test_post2_hold_margin_is_negative_for_a_change_before_the_close():
    time = np.arange(0, 2.5e-9, STEP)
    clock = ramp_wave(time, sorted([62.5e-12 + 250e-12 * n for n in range(10)]
                                   + [187.5e-12 + 250e-12 * n for n in range(10)]))
    stream = ramp_wave(time, [1187.5e-12 - 5e-12, 1437.5e-12 + 40e-12])
    margins = post.post2_hold_margins({"time": time, "clk": clock, "stream": stream}, VDD / 2,
                                      {"stream": "clk"})
    assert margins["stream"] == pytest.approx(-5e-12, abs=0.1e-12)


def test_post2_hold_margin_refuses_a_stream_that_never_changes():
    time = np.arange(0, 2e-9, STEP)
    columns = {"time": time, "clk": ramp_wave(time, [1000e-12, 1125e-12]), "stream": np.zeros_like(time)}
    with pytest.raises(post.NodesError):
        post.post2_hold_margins(columns, VDD / 2, {"stream": "clk"})


def test_edge_offsets_pair_every_main_edge_with_the_post_edge_two_ui_later(case_columns):
    offsets = post.edge_offsets(case_columns["time"], case_columns["msb_main"],
                                case_columns["msb_post2"], 2, VDD / 2)
    assert offsets == pytest.approx([-4e-12, -6e-12, -3e-12, -2e-12, -5e-12, -1e-12], abs=0.05e-12)


def test_edge_offsets_give_half_a_ui_to_a_missing_edge():
    time = np.arange(0, 3e-9, STEP)
    main = ramp_wave(time, [1000e-12, 1062.5e-12, 1250e-12, 1312.5e-12])
    # the post-2 copy one UI early, as on the post-1 phases
    early = ramp_wave(time, [1062.5e-12, 1125e-12, 1312.5e-12, 1375e-12])
    offsets = post.edge_offsets(time, main, early, 2, VDD / 2)
    assert max(abs(offset) for offset in offsets) >= UI / 2


def test_gate_skew_compares_edges_of_the_same_sense(case_columns):
    skews = post.gate_skews(case_columns["time"], case_columns["xdriver.xslice_first_p.gate_msb"],
                            case_columns["xdriver.xquarter_post1_p.gate_msb"], VDD / 2)
    assert skews == pytest.approx([0.5e-12, -1.2e-12, 0.8e-12, 0.3e-12], abs=0.05e-12)


def test_lists_carry_the_post2_outputs_and_quarter_gates():
    assert {"msb_post2", "lsb_post2"} <= set(post.MUX_OUTPUTS)
    for group in post.QUARTER_GROUPS:
        assert f"xdriver.x{group}_p.gate_msb" in post.LEG_GATES
        assert f"xdriver.x{group}_n.gate_lsb" in post.LEG_GATES


def mux_lines(path, prefix):
    """Inputs and clocks of every pulse_mux and clock_buffer instance, by name less prefix"""
    found = {}
    for line in (Path(__file__).resolve().parent.parent / path).read_text().splitlines():
        words = line.split()
        if words and words[-1] in ("pulse_mux", "clock_buffer") and words[0].startswith(prefix):
            found[words[0][len(prefix):]] = words[1:9] if words[-1] == "pulse_mux" else words[1:4]
    return found


def test_order_deck_copies_the_transmitters_post2_path():
    # the order deck builds its own copy of these instances, so the two must not drift apart
    transmitter = mux_lines("spice/transmitter.sp", "x")
    deck = mux_lines("bench/serialiser_order.sp", "x")
    pairs = {"mux_msb_post2": "msb_post2", "mux_lsb_post2": "lsb_post2",
             "mux_msb_post": "msb_post", "mux_msb_main": "msb_main"}
    pairs.update({f"ck4_post2_{k}": f"buf_post2_{k}" for k in range(4)})
    pairs.update({f"ck4_post2_load{k}": f"buf_post2_load{k}" for k in range(3)})
    for name, copy in pairs.items():
        assert transmitter[name] == deck[copy], name
