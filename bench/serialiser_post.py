# Serialiser order deck, post script: retiming margins, held nodes, pulse widths, skews and
# the post taps' timing
#
# Reads serialiser_nodes.txt, which bench/serialiser_order.sp writes in its run folder, and
# prints figures as "name = value". Every figure is the worst case over every edge after the
# first word, not the first edge alone.

import argparse
import os
import sys
from pathlib import Path

import numpy as np

UI = 62.5e-12
NODES_FILE = "serialiser_nodes.txt"

# The first word's symbols leave the muxes at about 880 ps; earlier edges are the bench
# settling, with every stream at 0.
FIRST_EDGE = 800e-12

# A node that has just been driven settles for this long after the edge that closes it
# before its level counts as held.
SETTLE = 8e-12

# Pulses shorter than this are single symbols (isolated 0s and 1s).
ISOLATED = 1.5 * UI

# Each retiming flop, the clock at its clk pin, and its node prefix
FLOPS = {
    "ck2d": "c2",
    "msb0": "c3", "lsb0": "c3", "msb1": "c0", "lsb1": "c0",
    "msb2": "c1", "lsb2": "c1", "msb3": "c2", "lsb3": "c2",
}

# Latch b holds while ck2l is low in streams 1 to 3
LATCHES = ["msb1", "lsb1", "msb2", "lsb2", "msb3", "lsb3"]

MUX_OUTPUTS = ["msb_main", "msb_post", "msb_post2", "lsb_main", "lsb_post", "lsb_post2"]

# Post taps: the suffix of their mux outputs and their lag in UI behind main
POST_TAPS = {"post1": ("post", 1), "post2": ("post2", 2)}

# Slice groups: coarse slices on post-1 and on main, main-only slices, and the quarter
# segments grouped by tap
COARSE_GROUPS = ["slice_first", "slice_rest", "main"]
QUARTER_GROUPS = ["quarter_post1", "quarter_post2", "quarter_main"]
LEG_GATES = [f"xdriver.x{group}_{side}.gate_{bit}" for group in COARSE_GROUPS + QUARTER_GROUPS
             for side in "pn" for bit in ["msb", "lsb"]]

# Each quarter group and the coarse groups that carry the same tap. Post-2 has no coarse
# slices.
QUARTER_PAIRS = {"quarter_post1": ["slice_first"], "quarter_main": ["slice_rest", "main"]}

# Stream k changes on the rising edge of c(k-1), which is also where the post-2 window of
# stream k closes: c(k+1) of the post-2 buffers falls two UI after it rose.
POST2_CLOSE = {f"{bit}{k}": f"c{(k + 1) % 4}_post2" for bit in ["ms", "ls"] for k in range(4)}

# The first word reaches the streams from about 790 ps, before it leaves the muxes.
STREAM_FIRST_EDGE = FIRST_EDGE - 2 * UI


class NodesError(Exception):
    pass


def read_nodes(path):
    """Columns of the wrdata file by vector name"""
    if not path.exists():
        raise NodesError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise NodesError(f"{path} is empty")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise NodesError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 100:
        raise NodesError(f"{path}: {len(rows)} rows do not match the {len(names)} names")
    columns = {}
    for index, name in enumerate(names):
        key = name.lower()
        if key.startswith("v(") and key.endswith(")"):
            key = key[2:-1]
        columns[key] = rows[:, index]
    if "time" not in columns:
        raise NodesError(f"{path} has no time column")
    return columns


def node(columns, name):
    if name not in columns:
        raise NodesError(f"{NODES_FILE} has no column for {name}")
    return columns[name]


def crossings(time, values, level):
    """Times at which values cross level, and +1 for rising or -1 for falling"""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return at, np.where(above[index + 1], 1, -1)


def retime_margins(columns, half):
    """Setup margin at every flop's master: clock edge less the master's last change before it"""
    time = columns["time"]
    margins = {}
    for flop, clock in FLOPS.items():
        edges, sense = crossings(time, node(columns, clock), half)
        rises = edges[(sense > 0) & (edges > FIRST_EDGE)]
        changes, _ = crossings(time, node(columns, f"xser.x{flop}.m1"), half)
        worst = None
        for previous, edge in zip(rises[:-1], rises[1:]):
            # A change in the clock's low half reaches the master in time; one just after the
            # edge is a change in flight as the master closes, and counts as a negative margin.
            late = changes[(changes > edge) & (changes < edge + SETTLE)]
            before = changes[(changes > previous + SETTLE) & (changes <= edge)]
            if len(late):
                margin = edge - late.max()
            elif len(before):
                margin = edge - before.max()
            else:
                continue
            worst = margin if worst is None else min(worst, margin)
        if worst is None:
            raise NodesError(f"the master of {flop} never changed after the first word")
        margins[flop] = worst
    return margins


def held_intervals(time, enable, half, held_when_high):
    """(start, end) of each span in which a node is held, by its enable's crossings"""
    edges, sense = crossings(time, enable, half)
    keep = edges > FIRST_EDGE - 2 * UI
    edges, sense = edges[keep], sense[keep]
    close = 1 if held_when_high else -1
    spans = []
    for index in range(len(edges) - 1):
        if sense[index] == close and sense[index + 1] == -close:
            spans.append((edges[index] + SETTLE, edges[index + 1]))
    return spans


def excursion(time, values, spans, supply):
    """Largest move of a held node away from the rail that it holds, over every span"""
    worst = 0.0
    for start, end in spans:
        inside = (time >= start) & (time <= end)
        if not inside.any():
            continue
        held = values[inside]
        rail = supply if held[0] > supply / 2 else 0.0
        worst = max(worst, float(np.max(np.abs(held - rail))))
    return worst


def held_excursions(columns, half, supply):
    """Largest excursion of every held node: masters while clk is high, slaves while it is low,
    latch b while ck2l is low"""
    time = columns["time"]
    result = {}
    for flop, clock in FLOPS.items():
        clk = node(columns, clock)
        result[f"{flop} master"] = excursion(time, node(columns, f"xser.x{flop}.m1"),
                                             held_intervals(time, clk, half, True), supply)
        result[f"{flop} slave"] = excursion(time, node(columns, f"xser.x{flop}.s1"),
                                            held_intervals(time, clk, half, False), supply)
    open_b = node(columns, "xser.ck2d")
    for latch in LATCHES:
        result[f"{latch} latch b"] = excursion(time, node(columns, f"xser.x{latch}.lb"),
                                               held_intervals(time, open_b, half, False), supply)
    return result


def pulses(time, values, half):
    """Widths of the isolated 1s and 0s after the first word"""
    edges, sense = crossings(time, values, half)
    keep = edges > FIRST_EDGE
    edges, sense = edges[keep], sense[keep]
    ones, zeros = [], []
    for index in range(len(edges) - 1):
        width = edges[index + 1] - edges[index]
        if width < ISOLATED:
            (ones if sense[index] > 0 else zeros).append(width)
    return ones, zeros


def skews(time, out, outb, half):
    """Worst time between an edge of out and the opposite edge of outb"""
    out_edges, out_sense = crossings(time, out, half)
    b_edges, b_sense = crossings(time, outb, half)
    keep = out_edges > FIRST_EDGE
    worst = 0.0
    for edge, sense in zip(out_edges[keep], out_sense[keep]):
        partners = b_edges[b_sense == -sense]
        if not len(partners):
            raise NodesError("an output edge has no complementary edge")
        worst = max(worst, float(np.min(np.abs(partners - edge))))
    return worst


def matched_offsets(main_edges, main_sense, edges, sense, shift):
    """Offset of the partner of each main edge, the edge of the same sense nearest to it plus
    shift

    An edge with no partner within half a UI gets half a UI, the least that its offset can be.
    """
    offsets = []
    for edge, direction in zip(main_edges, main_sense):
        target = edge + shift
        partners = edges[sense == direction]
        nearest = partners[np.argmin(np.abs(partners - target))] if len(partners) else None
        if nearest is None or abs(nearest - target) > UI / 2:
            offsets.append(UI / 2)
        else:
            offsets.append(nearest - target)
    return offsets


def edge_offsets(time, main, tap, lag, half):
    """Offset of every tap edge from its main edge plus lag UI, over every main edge whose
    partner falls inside the record"""
    main_edges, main_sense = crossings(time, main, half)
    keep = (main_edges > FIRST_EDGE) & (main_edges + (lag + 0.5) * UI < time[-1])
    edges, sense = crossings(time, tap, half)
    if not keep.any():
        raise NodesError("a main output has no edge after the first word")
    return matched_offsets(main_edges[keep], main_sense[keep], edges, sense, lag * UI)


def gate_skews(time, coarse, quarter, half):
    """Quarter gate less coarse gate of the same tap, every coarse edge after the first word"""
    coarse_edges, coarse_sense = crossings(time, coarse, half)
    keep = (coarse_edges > FIRST_EDGE) & (coarse_edges + UI / 2 < time[-1])
    edges, sense = crossings(time, quarter, half)
    if not keep.any():
        raise NodesError("a coarse leg gate has no edge after the first word")
    return matched_offsets(coarse_edges[keep], coarse_sense[keep], edges, sense, 0.0)


def post2_hold_margins(columns, half, streams=None):
    """Time from the close of each post-2 window to the change of the stream it read

    Each change of a stream is paired with the nearest closing edge of its window, so a
    change that comes before the close reads as a negative margin.
    """
    time = columns["time"]
    margins = {}
    for stream, clock in (streams or POST2_CLOSE).items():
        edges, sense = crossings(time, node(columns, clock), half)
        closes = edges[sense < 0]
        changes, _ = crossings(time, node(columns, stream), half)
        changes = changes[changes > STREAM_FIRST_EDGE]
        if not len(changes) or not len(closes):
            raise NodesError(f"stream {stream} or its post-2 clock {clock} never switched")
        margins[stream] = min(change - closes[np.argmin(np.abs(closes - change))] for change in changes)
    return margins


def post(folder):
    columns = read_nodes(folder / NODES_FILE)
    time = columns["time"]
    supply = float(node(columns, "vdd_mux")[0])
    half = supply / 2
    figures = {}

    margins = retime_margins(columns, half)
    for flop, margin in margins.items():
        figures[f"retime_margin_{flop}_ps"] = margin * 1e12
    figures["retime_margin_ps"] = min(margins.values()) * 1e12

    held = held_excursions(columns, half, supply)
    worst_node = max(held, key=held.get)
    figures["held_excursion_pct"] = 100 * held[worst_node] / supply
    print(f"held_excursion_node: {worst_node}")

    widths = []
    for mux in MUX_OUTPUTS:
        for output in [mux, mux + "b"]:
            ones, zeros = pulses(time, node(columns, output), half)
            if not ones or not zeros:
                raise NodesError(f"{output} carried no isolated 1 or no isolated 0")
            figures[f"{output}_one_min_ps"] = min(ones) * 1e12
            figures[f"{output}_zero_min_ps"] = min(zeros) * 1e12
            widths += ones + zeros
        figures[f"{mux}_skew_ps"] = skews(time, node(columns, mux), node(columns, mux + "b"), half) * 1e12
    figures["pulse_min_ps"] = min(widths) * 1e12
    figures["pulse_max_ps"] = max(widths) * 1e12
    figures["mux_skew_ps"] = max(figures[f"{mux}_skew_ps"] for mux in MUX_OUTPUTS)

    gate_widths = []
    for gate in LEG_GATES:
        ones, zeros = pulses(time, node(columns, gate), half)
        gate_widths += ones + zeros
    if not gate_widths:
        raise NodesError("no leg gate carried an isolated pulse")
    figures["leg_pulse_min_ps"] = min(gate_widths) * 1e12
    figures["leg_pulse_max_ps"] = max(gate_widths) * 1e12

    # post taps against main at the mux outputs
    for tap, (output, lag) in POST_TAPS.items():
        offsets = []
        for bit in ["msb", "lsb"]:
            for suffix in ["", "b"]:
                offsets += edge_offsets(time, node(columns, f"{bit}_main{suffix}"),
                                        node(columns, f"{bit}_{output}{suffix}"), lag, half)
        figures[f"{tap}_offset_min_ps"] = min(offsets) * 1e12
        figures[f"{tap}_offset_max_ps"] = max(offsets) * 1e12
        figures[f"{tap}_offset_ps"] = max(abs(offset) for offset in offsets) * 1e12

    # quarter gates against coarse gates of the same tap
    skews_all = []
    for quarter, coarse_groups in QUARTER_PAIRS.items():
        for coarse in coarse_groups:
            for side in "pn":
                for bit in ["msb", "lsb"]:
                    skews_all += gate_skews(time, node(columns, f"xdriver.x{coarse}_{side}.gate_{bit}"),
                                            node(columns, f"xdriver.x{quarter}_{side}.gate_{bit}"), half)
    figures["quarter_skew_min_ps"] = min(skews_all) * 1e12
    figures["quarter_skew_max_ps"] = max(skews_all) * 1e12
    figures["quarter_skew_ps"] = max(abs(skew) for skew in skews_all) * 1e12

    # post-2 windows against the streams they read
    hold = post2_hold_margins(columns, half)
    for stream, margin in hold.items():
        figures[f"post2_hold_{stream}_ps"] = margin * 1e12
    figures["post2_hold_margin_ps"] = min(hold.values()) * 1e12

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("serialiser_post: SIGNOFF_DIR is not set and no folder was given")
    try:
        post(Path(folder))
    except NodesError as error:
        sys.exit(f"serialiser_post: {error}")


if __name__ == "__main__":
    main()
