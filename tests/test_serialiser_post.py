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
