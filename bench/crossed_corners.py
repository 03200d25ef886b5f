#!/usr/bin/env python3
# Crossed corners

import argparse
import csv
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossed"
CONFIG = FOLDER / "crossed.toml"
PROJECT_CONFIG = ROOT / "signoff" / "novrlm.toml"
LIMITS = ROOT / "signoff" / "novrlm.limits.toml"
WIRE_LOAD = 0.15e-15

CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": 0.665, "temp": 0, "rscale": 1.2, "cscale": 1.1},
    "ff_hot_low": {"process": "ff", "vdd": 0.665, "temp": 105, "rscale": 0.8, "cscale": 0.9},
    "ss_passive_low": {"process": "ss", "vdd": 0.665, "temp": 105, "rscale": 0.8, "cscale": 0.9},
    "ff_passive_high": {"process": "ff", "vdd": 0.735, "temp": 0, "rscale": 1.2, "cscale": 1.1},
}

# The calibration flags a search that ends on code 0 or 31 as out of range, so
# 1 and 30 are the furthest codes that a passing search can leave.
ZQ_WEAK = 1
ZQ_STRONG = 30
DAC_MSB = 40
DAC_LSB = 43
TRIM = 32
WINDOW_LOW = 45.0
WINDOW_HIGH = 55.0
TARGET = 50.0

SHARED_BENCHES = ["serialiser_order", "injection_dac", "comparator"]
DRIVER_BENCHES = {"driver_zout_zq%d" % ZQ_WEAK: ZQ_WEAK, "driver_zout_zq%d" % ZQ_STRONG: ZQ_STRONG}
REPLICA_BENCH = "replica_dc"
SEARCH_BENCH = "driver_zout_search"
TRIMMED_BENCH = "driver_zout_trimmed"
REPLICA_TRIMMED_BENCH = "replica_dc_trimmed"
RESET_ZQ = 13
LOG_FAULTS = ("aborted", "Timestep too small", "Error", "error:")


def set_params(text, values):
    lines = text.splitlines(keepends=True)
    for name, value in values.items():
        pattern = re.compile(r"^\.param\s+%s\s*=" % re.escape(name), re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise ValueError("deck has %d lines .param %s = ..., needs exactly one" % (len(found), name))
        lines[found[0]] = ".param %s = %s\n" % (name, value)
    return "".join(lines)


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def log_faults(text):
    return [word for word in LOG_FAULTS if word in text]


def impedance_range(weak, strong):
    if any(value is None or math.isnan(value) for value in (*weak, *strong)):
        raise ValueError("impedance figure missing")
    weak_low, weak_high = weak
    strong_low, strong_high = strong
    if weak_low < strong_high:
        raise ValueError("weak code reads lower than strong code (%.2f < %.2f ohm)" % (weak_low, strong_high))
    return {
        "covers_window": weak_low >= WINDOW_HIGH and strong_high <= WINDOW_LOW,
        "brackets_target": weak_low > TARGET and strong_high < TARGET,
        "top_ohm": weak_low,
        "bottom_ohm": strong_high,
    }


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join("%s = %s" % (key, toml_value(item)) for key, item in value.items()) + "}"
    raise TypeError("no TOML form for %r" % (value,))


def toml_table(header, entries):
    lines = [header]
    lines += ["%s = %s" % (key, toml_value(value)) for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def write_driver_deck(up, down, name=None):
    deck = (ROOT / "bench" / "driver_zout.sp").read_text()
    codes = {"zq_up": up, "zq_down": down, "dac_msb": DAC_MSB, "dac_lsb": DAC_LSB}
    path = FOLDER / ((name or "driver_zout_zq%d" % up) + ".sp")
    path.write_text(set_params(deck, codes))
    return path


def write_replica_deck(up=RESET_ZQ, down=RESET_ZQ, name=REPLICA_BENCH):
    deck = (ROOT / "bench" / "replica.sp").read_text()
    if not re.search(r"^\.param\s+part\s*=", deck, re.IGNORECASE | re.MULTILINE):
        return None
    codes = {"part": 1, "zq_up_code": up, "zq_down_code": down, "dac_msb_code": DAC_MSB,
             "dac_lsb_code": DAC_LSB, "trim_code": TRIM}
    path = FOLDER / (name + ".sp")
    path.write_text(set_params(deck, codes))
    return path


def write_config(replica):
    project = tomllib.loads(PROJECT_CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    parts = ["# Crossed corners of novrlm, scratch configuration\n"]

    # Copy kind, kit and models from the limits
    # The locked file can't be included, because its tt, ss and ff corners would
    # stand beside the crossings and no included corner can be replaced.
    parts.append("\n".join("%s = %s" % (key, toml_value(limits[key])) for key in ("kind", "kit")) + "\n")
    parts.append(toml_table("[models]", limits["models"]))
    parts.append(toml_table("[library]", project["library"]))
    parts.append(toml_table("[spice]", project["spice"]))

    # List the crossings
    for name, crossing in CROSSINGS.items():
        parts.append(toml_table("[[corner]]", {
            "name": name, "process": crossing["process"], "vdd": crossing["vdd"], "temp": crossing["temp"],
            "params": {"rscale": crossing["rscale"], "cscale": crossing["cscale"], "cwire": WIRE_LOAD}}))

    # Copy the short benches and their rows, every row at every crossing
    for bench in project["bench"]:
        if bench["name"] in SHARED_BENCHES:
            parts.append(toml_table("[[bench]]", bench))
    for row in project["spec"]:
        if row["figure"].split(".")[0] in SHARED_BENCHES:
            kept = {key: value for key, value in row.items() if key not in ("corners", "reason")}
            parts.append(toml_table("[[spec]]", kept))

    # Add the driver at the ends of the impedance trim
    for name, code in DRIVER_BENCHES.items():
        deck = write_driver_deck(code, code)
        parts.append(toml_table("[[bench]]", {"name": name, "deck": os.path.relpath(deck, ROOT)}))
    parts.append(toml_table("[[spec]]", {
        "name": "zout_trim_top", "figure": "driver_zout_zq%d.zout_min_ohm" % ZQ_WEAK, "min": WINDOW_HIGH,
        "unit": "ohm", "about": "schematic: lowest impedance of either pad at any level, zq %d/%d, "
        "injection on, above the top of 50 ohm +-10%%" % (ZQ_WEAK, ZQ_WEAK)}))
    parts.append(toml_table("[[spec]]", {
        "name": "zout_trim_bottom", "figure": "driver_zout_zq%d.zout_max_ohm" % ZQ_STRONG, "max": WINDOW_LOW,
        "unit": "ohm", "about": "schematic: highest impedance of either pad at any level, zq %d/%d, "
        "injection on, below the bottom of 50 ohm +-10%%" % (ZQ_STRONG, ZQ_STRONG)}))

    # Add the replica's operating points where the deck has its part switch
    if replica is not None:
        parts.append(toml_table("[[bench]]", {"name": REPLICA_BENCH, "deck": os.path.relpath(replica, ROOT),
                                              "minutes": 10}))
        row = next(row for row in project["spec"] if row["name"] == "replica_level_error")
        kept = {key: value for key, value in row.items() if key not in ("corners", "reason")}
        kept["figure"] = REPLICA_BENCH + ".level_error_max_mv"
        parts.append(toml_table("[[spec]]", kept))

    # Add the decks that follow the impedance search
    # Their codes change with the crossing, so one crossing at a time rewrites and runs them.
    for name in (SEARCH_BENCH, TRIMMED_BENCH):
        deck = FOLDER / (name + ".sp")
        if not deck.exists():
            write_driver_deck(RESET_ZQ, RESET_ZQ, name)
        parts.append(toml_table("[[bench]]", {"name": name, "deck": os.path.relpath(deck, ROOT)}))
    for name, key, limit in (("zout_trimmed_low", "min", WINDOW_LOW), ("zout_trimmed_high", "max", WINDOW_HIGH)):
        figure = "zout_min_ohm" if key == "min" else "zout_max_ohm"
        parts.append(toml_table("[[spec]]", {
            "name": name, "figure": "%s.%s" % (TRIMMED_BENCH, figure), key: limit, "unit": "ohm",
            "about": "schematic: impedance of either pad at any level, injection on, at the codes of the search"}))
    if replica is not None:
        deck = FOLDER / (REPLICA_TRIMMED_BENCH + ".sp")
        if not deck.exists():
            write_replica_deck(name=REPLICA_TRIMMED_BENCH)
        parts.append(toml_table("[[bench]]", {"name": REPLICA_TRIMMED_BENCH, "deck": os.path.relpath(deck, ROOT),
                                              "minutes": 10}))
        kept = dict(kept, name="replica_level_error_trimmed", figure=REPLICA_TRIMMED_BENCH + ".level_error_max_mv")
        parts.append(toml_table("[[spec]]", kept))

    CONFIG.write_text("\n".join(parts))
    return CONFIG


def deck_of(bench):
    config = tomllib.loads(CONFIG.read_text())
    for entry in config["bench"]:
        if entry["name"] == bench:
            return ROOT / entry["deck"]
    raise KeyError("bench %s not in %s" % (bench, CONFIG))


def run_one(crossing, bench, cores, label=None, extra=None):
    out = FOLDER / "runs" / crossing / (label or bench)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", crossing,
               "-j", str(cores), "--out", str(out.relative_to(ROOT))]
    deck = deck_of(bench)
    out.parent.mkdir(parents=True, exist_ok=True)
    print("start %s at %s: %s" % (bench, crossing, " ".join(command)), flush=True)
    started = time.time()
    with open(str(out) + ".out", "w") as printed:
        process = subprocess.Popen(command, cwd=ROOT, stdout=printed, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    record = {
        "crossing": crossing, "bench": bench, "command": " ".join(command),
        "exit": process.returncode, "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "wall_s": round(time.time() - started, 1),
        "deck_sha1": hashlib.sha1(deck.read_bytes()).hexdigest()[:10],
        "finished": time.strftime("%H:%M UTC", time.gmtime()),
        **(extra or {}),
    }
    (FOLDER / "runs" / crossing / ((label or bench) + ".json")).write_text(json.dumps(record, indent=1))
    print("done %s at %s: exit %d, %.0f CPU s" % (bench, crossing, record["exit"], record["cpu_s"]), flush=True)
    return record


def nearest_code(impedance):
    codes = sorted(impedance)
    if not codes:
        raise ValueError("no impedance measured")
    return min(codes, key=lambda code: (abs(impedance[code] - TARGET), code))


def search_step(crossing, step, up, down):
    write_driver_deck(up, down, SEARCH_BENCH)
    label = "%s_%d_%d" % (SEARCH_BENCH, up, down)
    run_one(crossing, SEARCH_BENCH, 1, label, {"zq_up": up, "zq_down": down, "step": step})
    record = collect(crossing, label)
    figures = next(iter(record["figures"].values()), {})
    problems = [problem for problem in record["problems"] if problem != "no row value"]
    if problems or "zout_p3" not in figures or "zout_n3" not in figures:
        raise RuntimeError("search run %s at %s failed: %s" % (label, crossing, problems))
    return figures["zout_p3"], figures["zout_n3"]


def search_crossing(crossing):
    # Search both codes bit by bit, as the sequencer does
    # At level 3 the pad txp is pulled up by every leg and txn pulled down, so zout_p3
    # follows zq_up and zout_n3 follows zq_down. A larger code lowers the impedance.
    up_code = down_code = 0
    up_seen = {}
    down_seen = {}
    for step, bit in enumerate(range(4, -1, -1)):
        up_trial = up_code | (1 << bit)
        down_trial = down_code | (1 << bit)
        up_ohm, down_ohm = search_step(crossing, step, up_trial, down_trial)
        up_seen[up_trial] = up_ohm
        down_seen[down_trial] = down_ohm
        if up_ohm > TARGET:
            up_code = up_trial
        if down_ohm > TARGET:
            down_code = down_trial
        print("search at %s: zq %d/%d gives %.2f/%.2f ohm" % (crossing, up_trial, down_trial, up_ohm, down_ohm),
              flush=True)

    # Measure each code's neighbour above, then keep the nearer
    up_next = min(up_code + 1, 31)
    down_next = min(down_code + 1, 31)
    if up_next not in up_seen or down_next not in down_seen or up_code not in up_seen or down_code not in down_seen:
        for up, down in {(up_code, down_code), (up_next, down_next)}:
            up_ohm, down_ohm = search_step(crossing, 5, up, down)
            up_seen[up] = up_ohm
            down_seen[down] = down_ohm
    up_chosen = nearest_code({code: up_seen[code] for code in (up_code, up_next)})
    down_chosen = nearest_code({code: down_seen[code] for code in (down_code, down_next)})
    print("search at %s: zq_up %d, zq_down %d" % (crossing, up_chosen, down_chosen), flush=True)
    return up_chosen, down_chosen


def run_trimmed(crossing, replica):
    up, down = search_crossing(crossing)
    codes = {"zq_up": up, "zq_down": down}
    write_driver_deck(up, down, TRIMMED_BENCH)
    run_one(crossing, TRIMMED_BENCH, 1, extra=codes)
    if replica is not None:
        write_replica_deck(up, down, REPLICA_TRIMMED_BENCH)
        run_one(crossing, REPLICA_TRIMMED_BENCH, 1, extra=codes)


def collect(crossing, bench):
    base = FOLDER / "runs" / crossing
    record_path = base / (bench + ".json")
    if not record_path.exists():
        return None
    record = json.loads(record_path.read_text())
    record["rows"] = []
    record["problems"] = []

    # Read each run's log
    logs = sorted((base / bench / "spec").glob("*/*/run.log"))
    record["figures"] = {}
    if not logs:
        record["problems"].append("no run.log")
    for log in logs:
        text = log.read_text(errors="replace")
        where = log.parent.name
        for word in log_faults(text):
            record["problems"].append("%s: log says %s" % (where, word))
        record["figures"][where] = read_figures(text)

    # Read the rows' values
    values = base / bench / "spec" / "values.csv"
    if values.exists():
        with open(values) as handle:
            for line in csv.DictReader(handle):
                record["rows"].append({"row": line["row"], "where": line["where"], "value": line["value"],
                                       "unit": line["unit"]})
    if not record["rows"]:
        record["problems"].append("no row value")
    return record


def judge_rows(record, limit_of):
    judged = []
    for row in record["rows"]:
        limit = limit_of.get(row["row"])
        try:
            value = float(row["value"])
        except ValueError:
            value = float("nan")
        met = limit is not None and not math.isnan(value) and (
            ("min" not in limit or value >= limit["min"]) and ("max" not in limit or value <= limit["max"]))
        judged.append({**row, "met": met, "limit": describe_limit(limit)})
    return judged


def describe_limit(limit):
    if limit is None:
        return "none"
    words = []
    if "min" in limit:
        words.append("at least %g" % limit["min"])
    if "max" in limit:
        words.append("at most %g" % limit["max"])
    return ", ".join(words)


def write_results(benches):
    config = tomllib.loads(CONFIG.read_text())
    limit_of = {row["name"]: {key: row[key] for key in ("min", "max") if key in row} for row in config["spec"]}
    table = []
    runs = []
    for crossing in CROSSINGS:
        for bench in benches:
            record = collect(crossing, bench)
            if record is None:
                table.append([crossing, bench, "-", "-", "", "", "NOT RUN"])
                continue
            runs.append(record)
            # A missed row makes signoff exit 1, so a non-zero exit is a fault only when every row is met
            judged = judge_rows(record, limit_of)
            if record["exit"] != 0 and all(row["met"] for row in judged):
                record["problems"].append("signoff exit %d" % record["exit"])
            for row in judged:
                status = "met" if row["met"] and not record["problems"] else "FAILED"
                table.append([crossing, row["row"], row["where"].replace(crossing, "").strip() or "-",
                              row["value"], row["unit"], row["limit"], status])
            if not record["rows"]:
                table.append([crossing, bench, "-", "-", "", "", "FAILED"])

    # Judge the impedance range at each crossing
    ranges = []
    weak_name, strong_name = list(DRIVER_BENCHES)
    for crossing in CROSSINGS:
        weak = collect(crossing, weak_name)
        strong = collect(crossing, strong_name)
        entry = {"crossing": crossing}
        if weak is None or strong is None:
            entry["fault"] = "not run"
            ranges.append(entry)
            continue
        try:
            if weak["problems"] or strong["problems"]:
                raise ValueError("; ".join(weak["problems"] + strong["problems"]))
            weak_figures = next(iter(weak["figures"].values()))
            strong_figures = next(iter(strong["figures"].values()))
            entry.update(impedance_range(
                (weak_figures.get("zout_min_ohm"), weak_figures.get("zout_max_ohm")),
                (strong_figures.get("zout_min_ohm"), strong_figures.get("zout_max_ohm"))))
        except (ValueError, StopIteration) as fault:
            entry["fault"] = str(fault)
        ranges.append(entry)

    # Write the tables
    with open(FOLDER / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "row", "at", "value", "unit", "limit", "status"])
        writer.writerows(table)
    searches = []
    for crossing in CROSSINGS:
        for path in sorted((FOLDER / "runs" / crossing).glob(SEARCH_BENCH + "_*.json")):
            record = collect(crossing, path.stem)
            record["problems"] = [problem for problem in record["problems"] if problem != "no row value"]
            searches.append(record)
    with open(FOLDER / "runs.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "zq_up", "zq_down", "exit", "cpu_s", "wall_s", "deck_sha1",
                         "problems", "command"])
        for record in runs + searches:
            writer.writerow([record["crossing"], record["bench"], record.get("zq_up", ""),
                             record.get("zq_down", ""), record["exit"], record["cpu_s"], record["wall_s"],
                             record["deck_sha1"], "; ".join(record["problems"]), record["command"]])
    (FOLDER / "ranges.json").write_text(json.dumps(ranges, indent=1))
    (FOLDER / "figures.json").write_text(json.dumps(
        {"%s/%s" % (record["crossing"], record["bench"]): record["figures"] for record in runs}, indent=1))

    # Print a summary
    for line in table:
        print("%-16s %-32s %-16s %-14s %-4s %-26s %s" % tuple(line))
    for entry in ranges:
        print("impedance range at %s: %s" % (entry["crossing"], entry))
    failed = [line for line in table if line[-1] != "met"]
    failed += [entry for entry in ranges if "fault" in entry or not entry["covers_window"]]
    return not failed


def main():
    parser = argparse.ArgumentParser(description="Short benches at the crossed corners")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, one core each")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="only these crossings")
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--table-only", action="store_true", help="write the results from earlier runs")
    options = parser.parse_args()

    # Write the scratch configuration and the private decks
    FOLDER.mkdir(parents=True, exist_ok=True)
    if options.table_only:
        replica = FOLDER / "replica_dc.sp" if (FOLDER / "replica_dc.sp").exists() else None
    else:
        replica = write_replica_deck()
        write_config(replica)
        print("wrote %s" % CONFIG.relative_to(ROOT), flush=True)
    if replica is None:
        print("bench/replica.sp has no .param part line, so its DC part is left out", flush=True)
    benches = SHARED_BENCHES + list(DRIVER_BENCHES) + [TRIMMED_BENCH]
    if replica:
        benches += [REPLICA_BENCH, REPLICA_TRIMMED_BENCH]

    # Run every bench at every crossing
    if not options.table_only:
        chosen = options.bench or benches
        missing = set(chosen) - set(benches)
        if missing:
            sys.exit("unknown bench: %s" % ", ".join(sorted(missing)))
        crossings = options.crossing or list(CROSSINGS)
        searched = [TRIMMED_BENCH, REPLICA_TRIMMED_BENCH]
        tasks = [(crossing, bench) for bench in chosen if bench not in searched for crossing in crossings]
        with ThreadPoolExecutor(max_workers=options.jobs) as pool:
            list(pool.map(lambda task: run_one(task[0], task[1], 1), tasks))

        # Search the impedance codes one crossing at a time
        if set(searched) & set(chosen):
            for crossing in crossings:
                run_trimmed(crossing, replica if REPLICA_TRIMMED_BENCH in chosen else None)

    passed = write_results(benches)
    print("crossed corners: %s" % ("every row met" if passed else "some rows failed or did not run"))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
