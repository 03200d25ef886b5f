#!/usr/bin/env python3
"""Wall time of each run in a signoff run folder"""

import argparse
import collections
import sys
from pathlib import Path

# A run folder holds the deck or the command line that signoff wrote for it
RUN_MARKERS = ("run.sp", "command.log.cmd")


def run_folders(root):
    """Folders of single runs: the first folder on each path that holds a run's deck or command line"""
    pending = [Path(root)]
    while pending:
        folder = pending.pop()
        if any((folder / name).is_file() for name in RUN_MARKERS):
            yield folder
            continue
        pending += sorted(path for path in folder.iterdir() if path.is_dir() and not path.is_symlink())


def span_seconds(folder):
    """Seconds between the first and the last change of any file in a run's folder"""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and not path.is_symlink()]
    if not times:
        raise SystemExit(f"run_times: {folder} holds no file")
    return max(times) - min(times)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run folder, for example build/signoff/novrlm")
    options = parser.parse_args()
    root = Path(options.run)
    if not root.is_dir():
        raise SystemExit(f"run_times: {root} is no folder")

    # Group runs by bench: the run folder's parent, relative to the run
    groups = collections.defaultdict(list)
    for folder in run_folders(root):
        groups[str(folder.parent.relative_to(root))].append(span_seconds(folder))
    if not groups:
        raise SystemExit(f"run_times: no run folder under {root}")
    print(f"{'part':56} {'runs':>5} {'wall s':>8} {'wall min':>9}")
    total = 0.0
    for name, spans in sorted(groups.items(), key=lambda item: -sum(item[1])):
        total += sum(spans)
        print(f"{name:56} {len(spans):5d} {sum(spans):8.0f} {sum(spans) / 60:9.1f}")
    print(f"{'all runs':56} {sum(map(len, groups.values())):5d} {total:8.0f} {total / 60:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
