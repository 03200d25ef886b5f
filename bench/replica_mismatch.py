#!/usr/bin/env python3
"""Replica mismatch bench"""

import argparse
import concurrent.futures
import contextlib
import dataclasses
import hashlib
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
OFFSET_MV = 20.0
FET_MODELS = {"nmos_lvt", "nmos_rvt", "nmos_slvt", "nmos_sram", "pmos_lvt", "pmos_rvt", "pmos_slvt", "pmos_sram"}
PROOF_MODELS = ("nmos_slvt", "nmos_lvt", "nmos_rvt", "pmos_lvt", "pmos_rvt", "pmos_slvt")
PROOF_TOLERANCE_MV = 0.05
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
class MismatchError(Exception):
    pass


def log(text):
    print(f"replica_mismatch: {text}", file=sys.stderr, flush=True)


# Name the matched groups

@dataclasses.dataclass(frozen=True)
class Site:
    """One device of a group: its subcircuit, its name there, and its side of the pair

    role "msb" or "lsb" marks a DAC cell whose MSB copy is the same subcircuit at
    mult=2, so the copy picks the shift from mult.
    """
    cell: str
    device: str
    side: int
    role: str = ""


@dataclasses.dataclass(frozen=True)
class Group:
    name: str
    sites: tuple


# Copy sst_leg for each place that takes its own shift
LEG_VARIANTS = ("sst_leg_p_msb", "sst_leg_n_msb", "sst_leg_p_lsb", "sst_leg_n_lsb",
                "sst_leg_rext", "sst_leg_copy", "sst_leg_down", "sst_leg_main_p", "sst_leg_main_n")
VARIANTS = {name: "sst_leg" for name in LEG_VARIANTS}

# Copy these level subcircuits, which replace their base in the level's copy
# The main driver's slices are copied once for each pad, so that txp and txn take
# legs of their own.
# The injection deck steps both pads with driver_main itself, so that cell is kept beside
# its copies, with the p pad's legs.
LEVEL_COPIES = {
    "spice/driver.sp": {"driver_slice_p": "driver_slice", "driver_slice_n": "driver_slice",
                        "driver_main_p": "driver_main", "driver_main_n": "driver_main",
                        "driver_main": "driver_main"},
}


def pad_instances():
    """The main driver's slices and legs moved to each pad's copies"""
    instances = {}
    for pad in "pn":
        for cell in ("driver_slice", "driver_main"):
            for leg in ("xleg_msb", "xleg_lsb"):
                instances[(f"{cell}_{pad}", leg)] = f"sst_leg_main_{pad}"
        for slice_name in [f"xslice_{pad}{index}" for index in range(6)] + [f"xslice_first_{pad}", f"xslice_rest_{pad}"]:
            instances[("driver", slice_name)] = f"driver_slice_{pad}"
        instances[("driver", f"xmain_{pad}")] = f"driver_main_{pad}"
    for leg in ("xleg_msb", "xleg_lsb"):
        instances[("driver_main", leg)] = "sst_leg_main_p"
    return instances


# Move these level instances to the copies, keyed by enclosing subcircuit
LEVEL_INSTANCES = {
    "spice/replica.sp": {
        ("replica_driver", "xleg_p_msb"): "sst_leg_p_msb",
        ("replica_driver", "xleg_p_lsb"): "sst_leg_p_lsb",
        ("replica_driver", "xleg_n_msb"): "sst_leg_n_msb",
        ("replica_driver", "xleg_n_lsb"): "sst_leg_n_lsb",
        ("replica_driver", "xleg_rext"): "sst_leg_rext",
        ("replica_driver", "xleg_down"): "sst_leg_down",
        ("replica_driver", "xleg_copy"): "sst_leg_copy",
    },
    "spice/driver.sp": pad_instances(),
}


def pair(name, cell, first, second):
    return Group(name, (Site(cell, first, 1), Site(cell, second, -1)))


def matched_groups():
    """Every matched group, each side of a pair 20 mV from the other

    A group with more than two sites is two-coloured, so every pair in it is exactly
    20 mV apart: a site's shift is its side times 10 mV times the group's sign.
    """
    groups = []

    # Pair the comparator's input and latch devices
    comparator = "strongarm_comparator"
    groups += [pair("comparator input pair", comparator, "MIP", "MIN"),
               pair("comparator latch, n pair", comparator, "MXP", "MXN"),
               pair("comparator latch, p pair", comparator, "MYP", "MYN")]

    # Pair each plus select with its mirror on minus: the middle select, and the off
    # selects that balance rext and the pull-down node
    network = "comparator_input"
    for name, first, second in [("null against middle select, n", "M1", "M11"),
                                ("null against middle select, p", "M2", "M12"),
                                ("rext select against its balance, n", "M3", "M35"),
                                ("rext select against its balance, p", "M4", "M36"),
                                ("pull-down select against its balance, n", "M5", "M37"),
                                ("pull-down select against its balance, p", "M6", "M38"),
                                ("outer average switch, n", "M7", "M13"), ("outer average switch, p", "M8", "M14"),
                                ("inner average switch, n", "M9", "M15"), ("inner average switch, p", "M10", "M16"),
                                ("enable pull-down", "M17", "M18"),
                                ("swap straight, n", "M19", "M21"), ("swap straight, p", "M20", "M22"),
                                ("swap crossed, n", "M23", "M25"), ("swap crossed, p", "M24", "M26"),
                                ("pad outer select, n", "M27", "M31"), ("pad outer select, p", "M28", "M32"),
                                ("pad inner select, n", "M29", "M33"), ("pad inner select, p", "M30", "M34")]:
        groups.append(pair(f"input network {name}", network, first, second))

    # Pair the ladder's top and bottom switches, bit by bit, and its enable switches
    # Each pair is a PMOS at the top of the string against an NMOS at the bottom, so the
    # draw makes one end of the string stronger and the other weaker.
    ladder = "reference_ladder"
    groups.append(pair("reference ladder enable switches", ladder, "M3", "M4"))
    for bit in range(6):
        groups.append(pair(f"reference ladder scale switches, bit {bit}", ladder, f"M{17 + 2 * bit}", f"M{18 + 2 * bit}"))

    # Pair the replica load halves
    for index in range(1, 13):
        groups.append(pair(f"replica load p half against n half, M{index}", "replica_load",
                           f"M{index}", f"M{index + 12}"))

    # Pair the replica's level legs in a ring, p against n and MSB against LSB
    # Set the rext, pull-down and txn legs against the copy and the txp legs
    for index in range(1, 13):
        device = f"M{index}"
        groups.append(Group(f"replica level legs, {device}",
                            (Site("sst_leg_p_msb", device, 1), Site("sst_leg_n_msb", device, -1),
                             Site("sst_leg_p_lsb", device, -1), Site("sst_leg_n_lsb", device, 1))))
        groups.append(Group(f"impedance legs, {device}",
                            (Site("sst_leg_rext", device, 1), Site("sst_leg_copy", device, -1),
                             Site("sst_leg_main_p", device, -1), Site("sst_leg_main_n", device, 1),
                             Site("sst_leg_down", device, 1))))

    # Pair the four injection cells in a ring, main MSB, main LSB, replica LSB, replica MSB
    for device in ["M3", "M4"] + [f"M{bit + 1}{part}" for bit in range(6) for part in range(3)]:
        groups.append(Group(f"injection cells, {device}",
                            (Site("injection_dac", device, 1, "msb"), Site("injection_dac", device, -1, "lsb"),
                             Site("replica_injection_dac", device, -1, "msb"),
                             Site("replica_injection_dac", device, 1, "lsb"))))

    # Pair the main cells' mirror references on the shared iref
    for device in ("M1", "M2"):
        groups.append(Group(f"injection reference, {device}",
                            (Site("injection_dac", device, 1, "msb"), Site("injection_dac", device, -1, "lsb"))))
    return groups


def group_sign(seed, name):
    """Sign of one group at one seed, independent of the order of the groups"""
    digest = hashlib.sha256(f"{seed}:{name}".encode()).digest()
    return 1 if digest[0] & 1 else -1


def shifts(seed, groups=None, offset_mv=OFFSET_MV):
    """Threshold shift in mV of every site at one seed, positive for a higher |Vth|"""
    table = {}
    for group in groups or matched_groups():
        sign = group_sign(seed, group.name)
        for site in group.sites:
            key = (site.cell, site.device.upper(), site.role)
            if key in table:
                raise MismatchError(f"{site.cell} {site.device} {site.role} is in two groups")
            table[key] = site.side * sign * offset_mv / 2
    return table


def delvtrand(shift_mv):
    """DELVTRAND for a threshold shift; a positive DELVTRAND lowers |Vth| on both types"""
    return f"{-shift_mv * 1e-3:.6g}"


def by_mult(msb_mv, lsb_mv):
    """DELVTRAND that takes the MSB shift at mult=2 and the LSB shift at mult=1"""
    return f"{{mult > 1.5 ? {delvtrand(msb_mv)} : {delvtrand(lsb_mv)}}}"


# Transform the netlist

@dataclasses.dataclass
class Subcircuit:
    name: str
    header: str
    body: list
    ends: str


def logical_lines(text):
    """Lines with + continuations joined"""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_netlist(text):
    """Subcircuits by name, and the order of everything, from a flat leaf netlist"""
    items, subcircuits, current = [], {}, None
    for number, line in enumerate(logical_lines(text), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise MismatchError(f"line {number}: .subckt {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 2:
                raise MismatchError(f"line {number}: .subckt without a name")
            name = words[1].lower()
            if name in subcircuits:
                raise MismatchError(f"line {number}: subcircuit {name} defined twice")
            current = Subcircuit(name, line, [], "")
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(f"line {number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1].lower() != current.name:
                raise MismatchError(f"line {number}: .ends {words[1]} closes {current.name}")
            current.ends = line
            subcircuits[current.name] = current
            items.append(current)
            current = None
        elif current is not None:
            current.body.append(line)
        else:
            items.append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current.name} has no .ends")
    if not subcircuits:
        raise MismatchError("no subcircuit in the netlist")
    return items, subcircuits


def device_name(word):
    """A device's schematic name, without the N that signoff puts before an M"""
    name = word.upper()
    return name[1:] if name.startswith("NM") else name


def find_device(subcircuit, device):
    """Index of a FET in a subcircuit's body, exactly one"""
    found = [index for index, line in enumerate(subcircuit.body)
             if line.split() and device_name(line.split()[0]) == device]
    if len(found) != 1:
        raise MismatchError(f"subcircuit {subcircuit.name}: {len(found)} devices named {device}")
    words = subcircuit.body[found[0]].split()
    if len(words) < 6 or words[5].lower() not in FET_MODELS:
        raise MismatchError(f"subcircuit {subcircuit.name}: {device} is not a FET line: {subcircuit.body[found[0]]!r}")
    if any(word.lower().startswith("delvtrand=") for word in words):
        raise MismatchError(f"subcircuit {subcircuit.name}: {device} already has a DELVTRAND")
    return found[0]


def renamed(subcircuit, name):
    header = subcircuit.header.split()
    header[1] = name
    ends = subcircuit.ends.split()
    return Subcircuit(name, " ".join(header), list(subcircuit.body), " ".join(ends[:1] + [name] * (len(ends) > 1)))


def transform_netlist(text, table):
    """The leaf netlist with each site's shift, and the variants added after their base"""
    items, subcircuits = parse_netlist(text)
    variants = {}
    for variant, base in VARIANTS.items():
        if variant in subcircuits:
            raise MismatchError(f"the netlist already has a subcircuit {variant}")
        if base not in subcircuits:
            raise MismatchError(f"no subcircuit {base} for variant {variant}")
        variants[variant] = renamed(subcircuits[base], variant)
    cells = dict(subcircuits, **variants)

    # Add the plain shifts, then the DAC shifts chosen by mult
    roles = {}
    for (cell, device, role), shift in table.items():
        if cell not in cells:
            raise MismatchError(f"no subcircuit {cell} for {device}")
        if role:
            roles.setdefault((cell, device), {})[role] = shift
            continue
        subcircuit = cells[cell]
        index = find_device(subcircuit, device)
        subcircuit.body[index] += f" delvtrand={delvtrand(shift)}"
    for (cell, device), pair_shifts in roles.items():
        if set(pair_shifts) != {"msb", "lsb"}:
            raise MismatchError(f"{cell} {device}: roles {sorted(pair_shifts)}, expected msb and lsb")
        subcircuit = cells[cell]
        if not re.search(r"(?<!\S)mult=", subcircuit.header):
            raise MismatchError(f"subcircuit {cell} takes no mult, so its MSB copy cannot be told apart")
        index = find_device(subcircuit, device)
        subcircuit.body[index] += f" delvtrand={by_mult(pair_shifts['msb'], pair_shifts['lsb'])}"

    lines = []
    for item in items:
        if isinstance(item, str):
            lines.append(item)
            continue
        for subcircuit in [item] + [variant for variant in variants.values() if VARIANTS[variant.name] == item.name]:
            lines += [subcircuit.header] + subcircuit.body + [subcircuit.ends, ""]
    return "\n".join(lines) + "\n"


def read_shifts(text):
    """DELVTRAND of every device of a transformed netlist, as shifts in mV

    A DAC device picked by mult gives two entries, role msb and lsb.
    """
    found = {}
    _, subcircuits = parse_netlist(text)
    for subcircuit in subcircuits.values():
        for line in subcircuit.body:
            match = re.search(r"delvtrand=(\{[^}]*\}|\S+)", line, re.I)
            if not match:
                continue
            device = device_name(line.split()[0])
            value = match.group(1)
            chosen = re.fullmatch(r"\{mult > 1\.5 \? (\S+) : (\S+)\}", value)
            if chosen:
                found[(subcircuit.name, device, "msb")] = -1e3 * float(chosen.group(1))
                found[(subcircuit.name, device, "lsb")] = -1e3 * float(chosen.group(2))
            else:
                found[(subcircuit.name, device, "")] = -1e3 * float(value)
    return found


def statements(text):
    """Physical lines grouped into statements, a + line belonging to the one before"""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def copy_subcircuits(groups, copies):
    """Statements with each copied subcircuit replaced by its copies, in the order given"""
    found, result, block = set(), [], None
    for group in groups:
        words = group[0].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in copies.values():
            block = [group]
            continue
        if block is None:
            result.append(group)
            continue
        block.append(group)
        if keyword != ".ends":
            continue
        base = block[0][0].split()[1].lower()
        for name in [name for name, source in copies.items() if source == base]:
            header = block[0][0].split(" ")
            header[header.index(block[0][0].split()[1])] = name
            ends = block[-1][0].split()
            result.append([" ".join(header)] + block[0][1:])
            result += [list(statement) for statement in block[1:-1]]
            result.append([" ".join(ends[:1] + [name] * (len(ends) > 1))])
        found.add(base)
        block = None
    if block is not None:
        raise MismatchError(f"subcircuit {block[0][0].split()[1]} has no .ends")
    missing = set(copies.values()) - found
    if missing:
        raise MismatchError(f"no subcircuit {', '.join(sorted(missing))} to copy")
    return result


def transform_level(text, instances, variants=VARIANTS, copies=None):
    """A level with the named instances moved to their variants, other lines kept as they are

    Every instance of a base cell that has variants, or of a subcircuit that is copied,
    must be among them, so a leg or slice added later cannot stay without its shift.
    """
    lines, scope, done = [], None, set()
    copies = copies or {}
    bases = set(variants.values()) | set(copies.values())
    for group in copy_subcircuits(statements(text), copies):
        words = " ".join(line.lstrip("+") for line in group).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            scope = words[1].lower()
        elif keyword == ".ends":
            scope = None
        elif keyword.startswith("x"):
            cell = re.sub(r"\s\w+\s*=\s*(\{[^}]*\}|\S+)", "", " ".join(words)).split()[-1]
            key = (scope, keyword)
            if key in instances:
                if cell.lower() not in bases:
                    raise MismatchError(f"{scope} {keyword} is a {cell}, not one of {sorted(bases)}")
                if key in done:
                    raise MismatchError(f"{scope} {keyword} appears twice")
                # Replace the cell name on the physical line that carries it
                for index in reversed(range(len(group))):
                    tokens = group[index].split(" ")
                    if cell in tokens:
                        position = len(tokens) - 1 - tokens[::-1].index(cell)
                        tokens[position] = instances[key]
                        group[index] = " ".join(tokens)
                        break
                done.add(key)
            elif cell.lower() in bases:
                raise MismatchError(f"{scope} {keyword} is a {cell} with no variant")
        lines += group
    missing = set(instances) - done
    if missing:
        raise MismatchError(f"instances not found: {', '.join(f'{scope} {name}' for scope, name in sorted(missing))}")
    return "\n".join(lines) + "\n"


def write_seed(folder, seed, netlist_text, root=ROOT):
    """The seed's netlist and level copies; returns (netlist, levels)"""
    folder.mkdir(parents=True, exist_ok=True)
    table = shifts(seed)
    netlist = folder / "cells_mismatch.spice"
    netlist.write_text(f"* Leaf cells with a {OFFSET_MV:g} mV threshold offset between paired devices, seed {seed}\n"
                       + transform_netlist(netlist_text, table))
    levels = {}
    for level, instances in LEVEL_INSTANCES.items():
        copy = folder / Path(level).name
        copy.write_text(transform_level((root / level).read_text(), instances, copies=LEVEL_COPIES.get(level)))
        levels[level] = copy
    return netlist, levels


# Prove the threshold shift

def proof_deck(header):
    """Each device type at rest, with +10 and -10 mV of shift, and shifted with its gate moved as far

    The moved device must carry the resting current, which shows that the shift acts
    as a threshold and not only as a reported value. A DAC-style subcircuit at mult=2
    and mult=1 checks the choice by mult.
    """
    lines = ["* Threshold shift proof", f".include {header}", "vdrain drain 0 0.05", "vgate gate 0 0.35",
             "vgate_up gate_up 0 0.36", "vsource source 0 0.7", "vpdrain pdrain 0 0.65", "vpgate pgate 0 0.35",
             "vpgate_up pgate_up 0 0.34"]
    names = []
    for model in PROOF_MODELS:
        nmos = model.startswith("n")
        drain, gate, source = ("drain", "gate", "0") if nmos else ("pdrain", "pgate", "source")
        for label, shift in (("ref", None), ("up", 10.0), ("down", -10.0), ("moved", 10.0)):
            name = f"N{model}_{label}"
            extra = f" delvtrand={delvtrand(shift)}" if shift is not None else ""
            node = f"{gate}_up" if label == "moved" else gate
            lines.append(f"{name} {drain} {node} {source} {source} {model} l=20n nfin=4 m=1{extra}")
            names.append((name.lower(), f"{model}_{label}"))

    # Check the choice by mult
    lines += [".subckt proof_cell drain gate source mult=1",
              f"Nm1 drain gate source source nmos_lvt l=20n nfin=4 m={{mult}} delvtrand={by_mult(10.0, -10.0)}",
              ".ends proof_cell",
              "xmsb drain gate 0 proof_cell mult=2", "xlsb drain gate 0 proof_cell"]
    names += [("n.xmsb.nm1", "msb_copy"), ("n.xlsb.nm1", "lsb_copy")]

    lines += [".control", "set num_threads=1", "op"]
    for name, label in names:
        for quantity in ("vth", "ids"):
            vector = f"{quantity}_{label}"
            lines += [f"let {vector} = @{name}[{quantity}]", f"echo \"{vector} = $&{vector}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MismatchError(f"unreadable figure line {line!r}") from None
    return figures


def run_ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    blocks = load_blocks()
    try:
        return blocks.run_ngspice(name, folder / f"{name}.sp", folder / f"{name}.log")
    except blocks.BlocksError as error:
        raise MismatchError(str(error)) from None


def threshold_errors(figures):
    """Error of each set shift in mV, and of the moved gate's current in percent"""
    errors = {}
    try:
        for model in PROOF_MODELS:
            rest, up, down = (abs(figures[f"vth_{model}_{label}"]) for label in ("ref", "up", "down"))
            current, moved = figures[f"ids_{model}_ref"], figures[f"ids_{model}_moved"]
            if current == 0:
                raise MismatchError(f"threshold proof: no current in {model}")
            errors[f"{model} +10 mV"] = 1e3 * (up - rest) - 10.0
            errors[f"{model} -10 mV"] = 1e3 * (down - rest) + 10.0
            errors[f"{model} current with the gate moved 10 mV, in %"] = 100 * (moved / current - 1)
        rest = figures["vth_nmos_lvt_ref"]
        errors["MSB copy by mult, +10 mV"] = 1e3 * (figures["vth_msb_copy"] - rest) - 10.0
        errors["LSB copy by mult, -10 mV"] = 1e3 * (figures["vth_lsb_copy"] - rest) + 10.0
    except KeyError as missing:
        raise MismatchError(f"threshold proof printed no {missing.args[0]}") from None
    return errors


def prove_shift(folder, header):
    text = run_ngspice(folder, "threshold_proof", proof_deck(header))
    errors = threshold_errors(read_log_figures(text))
    worst = max(errors, key=lambda key: abs(errors[key]))
    log(f"threshold proof: worst error {errors[worst]:+.4f} ({worst})")
    if abs(errors[worst]) > PROOF_TOLERANCE_MV:
        raise MismatchError(f"DELVTRAND missed its shift: {worst}, error {errors[worst]:+.3f}")
    return abs(errors[worst])


# Pick the worst case

def worst_case(results):
    """Worst RLM and impedance extremes over the seeds, with the seed of each"""
    if not results:
        raise MismatchError("no seed results")
    for seed, result in results.items():
        for name in ("rlm", "zout_min_ohm", "zout_max_ohm"):
            if name not in result:
                raise MismatchError(f"seed {seed}: no {name}")
            if not math.isfinite(result[name]):
                raise MismatchError(f"seed {seed}: {name} is {result[name]}")
    rlm_seed = min(results, key=lambda seed: results[seed]["rlm"])
    low_seed = min(results, key=lambda seed: results[seed]["zout_min_ohm"])
    high_seed = max(results, key=lambda seed: results[seed]["zout_max_ohm"])
    return {"rlm_mismatch": (results[rlm_seed]["rlm"], rlm_seed),
            "zout_mismatch_min_ohm": (results[low_seed]["zout_min_ohm"], low_seed),
            "zout_mismatch_max_ohm": (results[high_seed]["zout_max_ohm"], high_seed)}


# Trim one seed

CODE_NAMES = ("zq_up", "zq_down", "dac_msb", "dac_lsb", "comparator_trim")
PAD_NAMES = ("ladder_scale", "pad_trim_missed")
PAD_SEARCHES = 10
COLD_STARTS = 10
IDEAL_CODES = re.compile(r"^tb: codes .*, dac_lsb \d+ \((\d+)\), .*, scale \d+ \((\d+)\)\s*$")
COLD_START_FLAGS = re.compile(r"flags done/timeout/range/pad ([01]{4})\b")


def load_blocks():
    sys.path.insert(0, str(ROOT / "bench"))
    import blocks  # noqa: E402
    return blocks


def read_trace(path):
    """The logic's code trace as rows of integers, one row a time step as it settled

    Several outputs can change on one edge and each change writes a row, so only the
    last row of each time step is kept.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MismatchError(f"no code trace: {error}") from None
    if not lines:
        raise MismatchError(f"{path}: empty code trace")
    names = lines[0].split()
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MismatchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows[fields[0]] = dict(zip(names[1:], map(int, fields[1:])))
        except ValueError:
            raise MismatchError(f"{path}:{number}: unreadable row {line!r}") from None
    return list(rows.values())


def pad_pass(rows):
    """dac_lsb as the replica's passes left it, and the code that each pad search left

    Each run of one replica state and swap setting in the pad pass is one search, state 11
    on the ladder scale and state 10 on dac_lsb. A search writes its result on the edge
    that starts the next one, so its code is read from the next run's first row: the trip
    code after a search without swap, and the average of the two after the swapped one.
    The three rounds take ten searches, the first round's two without swap, and the checks
    that follow are not listed. Where the pad pass never ran, the replica's dac_lsb is the
    final one.
    """
    pad = [row for row in rows if row["level_source"] == 1]
    if not pad:
        return {"pad_pass_ran": 0, "replica_dac_lsb": rows[-1]["dac_lsb"], "pad_searches": ()}
    runs = []
    for row in pad:
        key = (row["replica_state"], row["replica_swap"])
        if not runs or runs[-1][0] != key:
            runs.append((key, []))
        runs[-1][1].append(row)
    searches = []
    for index, ((state, swap), run) in enumerate(runs[:PAD_SEARCHES]):
        code = "ladder_scale" if state == 3 else "dac_lsb"
        last = runs[index + 1][1][0] if index + 1 < len(runs) else run[-1]
        searches.append((("scale" if state == 3 else "dac_lsb") + (" average" if swap else ""), last[code]))
    return {"pad_pass_ran": 1, "replica_dac_lsb": pad[0]["dac_lsb"], "pad_searches": tuple(searches)}


def ideal_pad_codes(text):
    """The model's ideal dac_lsb and ladder scale, as the train case printed them"""
    match = next(filter(None, map(IDEAL_CODES.match, text.splitlines())), None)
    if match is None:
        raise MismatchError("the train case printed no ideal codes")
    return {"ideal_dac_lsb": int(match.group(1)), "ideal_ladder_scale": int(match.group(2))}


def train_logic(binary, folder, table):
    """Codes of the logic's train case on the table, with its pad pass

    A run whose loop ends on a flag still leaves codes in place (the defaults of the
    failed loop), and those are the codes the transistors are checked on. A pad miss
    leaves the replica's codes and fails the case.
    """
    logic = load_blocks().logic
    work = folder / "logic"
    work.mkdir(parents=True, exist_ok=True)
    trace = work / "train_trace.txt"
    run = logic.simulate(binary, work, "train", table, ["+case=train", "+seed=1", f"+trace={trace}"])
    result = {name: int(run.figure(name)) for name in CODE_NAMES + PAD_NAMES}
    result["calibrated"] = int(run.passed)
    # A failed case stops before the model's figures, so its RLM is left out
    if "model_rlm" in run.figures:
        result["model_rlm"] = run.figures["model_rlm"]
    result.update(pad_pass(read_trace(trace)))
    result.update(ideal_pad_codes(run.text))
    return result


def cold_starts(binary, folder, table):
    """Cold starts on the table that calibrate, and those that ended on a pad miss"""
    logic = load_blocks().logic
    work = folder / "logic"
    calibrated = pad_missed = 0
    for seed in range(1, COLD_STARTS + 1):
        start = logic.simulate(binary, work, f"cold_start_{seed}", table, ["+case=cold_start", f"+seed={seed}"])
        lines = start.text.splitlines()
        match = next(filter(None, map(logic.COLD_START.match, lines)), None)
        flags = next(filter(None, map(COLD_START_FLAGS.search, lines)), None)
        if match is None or flags is None:
            raise MismatchError(f"{work}: cold start {seed} printed no result line with its flags")
        calibrated += match.group(2) == "calibrated"
        pad_missed += flags.group(1)[3] == "1"
    return calibrated, pad_missed


def fitted_zq(table):
    values = load_blocks().make_table.read_table(table)
    return int(values["fit_zq_up"]), int(values["fit_zq_down"])


def trim_seed(folder, seed, netlist_text, binary, channel):
    """Characterise, train and check the main driver on one seed's netlist

    The table fits the levels at the zq codes that the logic trains to. Those codes come
    from the node tables alone, so a second training on a table fitted again at the
    trained codes must find the same ones.
    """
    blocks = load_blocks()
    netlist, levels = write_seed(folder, seed, netlist_text)
    try:
        corner = blocks.corner_from_environment()
        codes = blocks.reset_codes()
        table, figures = blocks.characterise(folder, corner, netlist=netlist, levels=levels, codes=codes,
                                             channel=channel, fit_zq=True)
        untrimmed = blocks.driver_figures(figures["driver_zout"])
        result = train_logic(binary, folder, table)
        trained = (result["zq_up"], result["zq_down"])
        if trained != fitted_zq(table):
            log(f"seed {seed}: trained zq codes {trained[0]}, {trained[1]}, not the fitted "
                f"{'/'.join(map(str, fitted_zq(table)))}; fitting again and training again")
            fit = blocks.fit_levels(folder, corner, codes, trained, netlist, levels)
            table = blocks.write_model_table(folder, corner, figures, codes, channel, fit)
            result = train_logic(binary, folder, table)
            if (result["zq_up"], result["zq_down"]) != trained:
                raise MismatchError(f"seed {seed}: the zq codes moved from {trained} to "
                                    f"{(result['zq_up'], result['zq_down'])} when only the level fit changed")
        result["cold_starts_calibrated"], result["cold_starts_pad_missed"] = cold_starts(binary, folder, table)
        checked = blocks.check_codes(folder, corner, result, netlist=netlist, levels=levels)
    except (blocks.BlocksError, blocks.logic.BenchError, blocks.make_table.TableError, KeyError) as error:
        raise MismatchError(f"seed {seed}: {error}") from None
    values = blocks.make_table.read_table(table)
    for name in ("fit_zq_up", "fit_zq_down", "fit_main_inner_mv", "fit_replica_inner_mv"):
        result[name] = values[name]
    result.update({name: checked[name] for name in ("rlm", "zout_min_ohm", "zout_max_ohm", "swing_vppd")})
    result["rlm_untrimmed"] = untrimmed["rlm"]
    return result


def pad_summary(result):
    """The pad pass in words, for the log"""
    if not result["pad_pass_ran"]:
        return "pad pass did not run"
    text = (f"pad pass from dac_lsb {result['replica_dac_lsb']} to ladder_scale {result['ladder_scale']} "
            f"dac_lsb {result['dac_lsb']} (model's ideal {result['ideal_ladder_scale']}, {result['ideal_dac_lsb']})")
    if result["pad_trim_missed"]:
        text += ", PAD MISS"
    return text + "; searches ended " + ", ".join(f"{name} {code}" for name, code in result["pad_searches"])


def report(seed, result):
    log(f"seed {seed}: codes " + " ".join(f"{name} {result[name]:g}" for name in CODE_NAMES)
        + f"{'' if result['calibrated'] else ' (calibration failed)'}, {pad_summary(result)}, "
        f"RLM {result['rlm']:.4f} (untrimmed {result['rlm_untrimmed']:.4f}), zout {result['zout_min_ohm']:.2f} to "
        f"{result['zout_max_ohm']:.2f} ohm, {result['cold_starts_calibrated']} of {COLD_STARTS} cold starts "
        f"calibrated, {result['cold_starts_pad_missed']} ended on a pad miss")


def trim_seeds(folder, seeds, netlist_text, jobs):
    """Results of every seed, in seed order; the first failure stops the rest"""
    blocks = load_blocks()
    logic = blocks.logic
    try:
        (folder / "logic").mkdir(parents=True, exist_ok=True)
        binary = logic.compile_bench(folder / "logic")
    except logic.BenchError as error:
        raise MismatchError(f"logic: {error}") from None

    # Run the channel once, because it holds no transistor that a seed shifts
    try:
        channel = blocks.channel_pulse(folder, blocks.corner_from_environment())
    except blocks.BlocksError as error:
        raise MismatchError(f"channel: {error}") from None

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        running = {pool.submit(trim_seed, folder / f"seed{seed}", seed, netlist_text, binary, channel): seed
                   for seed in seeds}
        for done in concurrent.futures.as_completed(running):
            seed = running[done]
            try:
                results[seed] = done.result()
            except MismatchError:
                for future in running:
                    future.cancel()
                raise
            report(seed, results[seed])
    return {seed: results[seed] for seed in seeds}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Trim over fixed seeds with a threshold offset between paired devices")
    parser.add_argument("--seeds", default=",".join(map(str, SEEDS)), help="comma-separated seeds, for working runs")
    parser.add_argument("--jobs", type=int, default=1, help="seeds trimmed at once, one ngspice run each")
    parser.add_argument("--write-only", action="store_true", help="write each seed's netlist and levels, and stop")
    options = parser.parse_args(arguments)
    started = time.time()

    try:
        seeds = [int(seed) for seed in options.seeds.split(",")]
        folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "replica_mismatch")).resolve()
        corner = os.environ.get("SIGNOFF_CORNER", "")
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
            if not os.environ.get(name):
                raise MismatchError(f"{name} is not set; run the bench through signoff")
        netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        groups = matched_groups()
        log(f"corner {corner}, {len(groups)} matched groups, {OFFSET_MV:g} mV between paired devices, "
            f"seeds {' '.join(map(str, seeds))}")
        proof_error = prove_shift(folder / "proof", os.environ["SIGNOFF_HEADER"])

        # Write the seed netlists and levels
        for seed in seeds:
            write_seed(folder / f"seed{seed}", seed, netlist_text)
        if options.write_only:
            log(f"wrote {len(seeds)} seeds under {folder}")
            return 0

        # Trim each seed on one compiled logic bench
        # The channel post-processing prints figures of its own, which signoff would read
        # from this bench's log, so what the seeds print on stdout goes to a file.
        with open(folder / "seeds_stdout.txt", "w") as quiet, contextlib.redirect_stdout(quiet):
            results = trim_seeds(folder, seeds, netlist_text, options.jobs)
        worst = worst_case(results)
    except (MismatchError, OSError, ValueError) as error:
        log(f"error: {error}")
        return 1

    # Print each seed's figures, then the worst
    for seed, result in results.items():
        for name, value in result.items():
            if isinstance(value, (int, float)):
                print(f"seed{seed}_{name} = {value:.6g}")
    for name, (value, seed) in worst.items():
        log(f"{name} {value:.6g} at seed {seed}")
        print(f"{name} = {value:.6g}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"calibration_failures = {sum(not result['calibrated'] for result in results.values())}")
    print(f"pad_trim_missed = {sum(result['pad_trim_missed'] for result in results.values())}")
    print(f"cold_starts_calibrated_min = {min(result['cold_starts_calibrated'] for result in results.values())}")
    print(f"threshold_proof_error = {proof_error:.4g}")
    print(f"seeds = {len(results)}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    log(f"{len(results)} seeds in {time.time() - started:.0f} s wall, {cpu.ru_utime + cpu.ru_stime:.0f} CPU s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
