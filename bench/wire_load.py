#!/usr/bin/env python3
"""Margins with doubled wire load"""

import argparse
import csv
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "novrlm.toml"
BENCHES = ("blocks", "lane")
DOUBLED = "cwire=0.3e-15"
BASE = ROOT / "build" / "signoff" / "novrlm"
DOUBLED_RUN = ROOT / "build" / "signoff" / "wire_load"


class WireLoadError(Exception):
    pass


def log(text):
    print(f"wire_load: {text}", file=sys.stderr, flush=True)


def rows_of(config):
    """Rows judged on the blocks and lane figures, with their limits"""
    config = Path(config)
    entries = []
    text = tomllib.loads(config.read_text())
    if "include" in text:
        entries += tomllib.loads((ROOT / text["include"]).read_text()).get("spec", [])
    entries += text.get("spec", [])
    rows = []
    for entry in entries:
        bench = entry["figure"].split(".")[0]
        if bench in BENCHES:
            rows.append({"name": entry["name"], "figure": entry["figure"], "min": entry.get("min"), "max": entry.get("max"),
                         "unit": entry.get("unit", ""), "stretch": entry.get("stretch", False),
                         "corners": entry.get("corners")})
    if not rows:
        raise WireLoadError(f"{config}: no rows on the {' or '.join(BENCHES)} figures")
    return rows


def read_values(path):
    """Values by (row, corner) from a run's values.csv; a sweep's setting is dropped from the corner"""
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"{path}: missing (run the sign-off first)")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WireLoadError(f"{path}: header {reader.fieldnames}, expected row, where, value")
        for number, record in enumerate(reader, 2):
            corner = (record["where"] or "").split()[0] if record["where"] else ""
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise WireLoadError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not corner:
                raise WireLoadError(f"{path}:{number}: no corner")
            values[(record["row"], corner)] = value
    if not values:
        raise WireLoadError(f"{path}: no values")
    return values


def add_printed(values, spec_folder, rows):
    """Fill rows missing from values.csv with the figures that their benches printed.

    signoff leaves a row out of values.csv when any of its corners printed nothing (a lane
    whose eye closed prints no model agreement), so the other corners are read from the
    benches' own logs.
    """
    added = 0
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        for log_path in sorted(Path(spec_folder, bench).glob("*/command.log")):
            corner = log_path.parent.name.split("_")[0]
            if (row["name"], corner) in values:
                continue
            for line in log_path.read_text(errors="replace").splitlines():
                name, _, text = line.partition(" = ")
                if name.strip() == figure:
                    try:
                        values[(row["name"], corner)] = float(text)
                    except ValueError:
                        raise WireLoadError(f"{log_path}: {figure} = {text!r} is not a number") from None
                    added += 1
    return added


def margin(row, value):
    """Distance from the limit, positive when met; None for a row with no limit"""
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    return min(margins) if margins else None


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "reported"


def table(rows, base, doubled):
    """Lines of the table, one a row and corner present in either run"""
    corners = sorted({corner for _, corner in list(base) + list(doubled)}, key=["tt", "ss", "ff"].index)
    lines = []
    for row in rows:
        # A run narrowed with --corner gives a row at corners it does not hold, which are left out
        for corner in corners:
            if row.get("corners") and corner not in row["corners"]:
                continue
            key = (row["name"], corner)
            if key not in base and key not in doubled:
                continue
            single, double = base.get(key), doubled.get(key)
            change = double - single if single is not None and double is not None else None
            lines.append([row["name"] + (" (stretch)" if row["stretch"] else ""), corner, limit_text(row),
                          number(single), number(double), number(change),
                          number(margin(row, single) if single is not None else None),
                          number(margin(row, double) if double is not None else None), row["unit"]])
    return lines


def number(value):
    return "no value" if value is None else f"{value:.4g}"


def write(path, lines, base_run, doubled_run):
    heading = ["Row", "Corner", "Limit", "0.15 fF", "0.30 fF", "Change", "Margin at 0.15 fF", "Margin at 0.30 fF",
               "Unit"]
    widths = [max(len(heading[column]), *(len(line[column]) for line in lines)) for column in range(len(heading))]
    rule = " ".join("=" * width for width in widths)

    def formatted(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    text = [".. Generated by bench/wire_load.py (make wire-load). Do not edit.", "", "Doubled wire load",
            "=================", "",
            "Every local net of the leaf cells carries the wire load cwire. The table gives each row that the "
            "blocks and lane benches judge at the normal 0.15 fF and with every wire load doubled to 0.30 fF, "
            "and the margin to the row's limit (negative where the row is missed). Both columns are schematic "
            "simulations. A row reads no value where its bench printed none, for example a lane that stopped.", "",
            f"The 0.15 fF column comes from {base_run}. The 0.30 fF column comes from {doubled_run}.", "",
            rule, formatted(heading), rule] + [formatted(line) for line in lines] + [rule]
    Path(path).write_text("\n".join(text) + "\n")
    log(f"wrote {path}, {len(lines)} rows")


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def stamp(path):
    moment = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return f"{moment:%Y-%m-%d %H:%M} UTC"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Margins at 0.15 and 0.30 fF of wire load")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--base", default=str(BASE), help="folder of a whole signoff run at 0.15 fF")
    parser.add_argument("--doubled", default=str(DOUBLED_RUN), help="folder for the 0.30 fF runs")
    parser.add_argument("--cores", default="6")
    parser.add_argument("--no-run", action="store_true", help="read an earlier 0.30 fF run")
    parser.add_argument("--also", action="append", default=[], metavar="FOLDER",
                        help="a later 0.30 fF signoff sim folder whose rows replace the first run's")
    parser.add_argument("--out", default=str(ROOT / "doc" / "wire_load.rst"))
    options = parser.parse_args(arguments)
    try:
        rows = rows_of(options.config)
        command = ["signoff", "sim", str(Path(options.config).resolve().relative_to(ROOT)), *BENCHES, "--at", DOUBLED,
                   "-j", options.cores, "--out", str(Path(options.doubled).relative_to(ROOT))]
        if not options.no_run:
            log(" ".join(command))
            result = subprocess.run(command, cwd=ROOT)
            if result.returncode != 0:
                log(f"signoff sim exited {result.returncode}; the rows it missed stay in the table")
        base_values = Path(options.base) / "spec" / "values.csv"
        doubled_values = Path(options.doubled) / "spec" / "values.csv"
        base = read_values(base_values)
        doubled = read_values(doubled_values)
        added = add_printed(doubled, Path(options.doubled) / "spec", rows)
        if added:
            log(f"{added} values that values.csv left out read from the benches' logs")
        doubled_run = f"`{' '.join(command)}` ({stamp(doubled_values)})"
        for folder in options.also:
            later = Path(folder) / "spec" / "values.csv"
            replaced = read_values(later)
            doubled.update(replaced)
            doubled_run += (f", with the rows at {', '.join(sorted({corner for _, corner in replaced}))} "
                            f"taken from a later `signoff sim` into {shown(folder)} ({stamp(later)})")
        lines = table(rows, base, doubled)
        if not lines:
            raise WireLoadError("no row of the blocks or lane benches in either run")
        write(options.out, lines,
              f"`signoff run {Path(options.config).resolve().relative_to(ROOT)}` ({stamp(base_values)})", doubled_run)
    except (WireLoadError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
