#!/usr/bin/env python3
"""Lane at ss on one and two post taps"""

import argparse
import datetime
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import make_table  # noqa: E402

CORNER = "ss"
VARIANTS = (("single", "best single tap"), ("two", "best two taps"))
FIGURES = ("ffe_post_slices", "ffe_post1_quarters", "ffe_post2_quarters", "ffe_eye_mv", "model_eye_mv",
           "eye_height_mv", "eye_width_ui", "bit_errors", "energy_pj")


class CompareError(Exception):
    pass


def log(text):
    print(f"ffe_compare: {text}", file=sys.stderr, flush=True)


def read_figures(path):
    """Figures a lane run printed, every one of FIGURES required"""
    try:
        figures = make_table.read_figures("lane", path)
        return {name: figures(name) for name in FIGURES}
    except make_table.TableError as error:
        raise CompareError(str(error)) from None


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown commit"


def summary(runs, heading):
    """The text file: the run's name, then one row a setting"""
    lines = [heading, "",
             f"{'Setting':<16} {'Post-1':>7} {'Post-2':>7} {'Table eye':>10} {'Model eye':>10} {'Lane eye':>9} "
             f"{'Lane width':>11} {'Bit errors':>11} {'Energy':>12}"]
    for label, figures in runs:
        post1 = 4 * int(figures["ffe_post_slices"]) + int(figures["ffe_post1_quarters"])
        lines.append(f"{label:<16} {post1:>4}/64 {int(figures['ffe_post2_quarters']):>4}/64 "
                     f"{figures['ffe_eye_mv']:>7.1f} mV {figures['model_eye_mv']:>7.1f} mV "
                     f"{figures['eye_height_mv']:>6.1f} mV {figures['eye_width_ui']:>8.3f} UI "
                     f"{int(figures['bit_errors']):>11} {figures['energy_pj']:>6.4f} pJ/b")
    lines += ["",
              "Table eye: worst-case eye of the setting on the lane's own model table, best phase. Model eye: "
              "smallest PRBS7 eye of the train case. Lane eye and width: the transistor lane at the far end."]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Transistor lane at ss on the best single-tap and two-tap settings")
    parser.add_argument("--config", default="signoff/novrlm.toml")
    parser.add_argument("--work", default=str(ROOT / "build" / "signoff" / "ffe_compare"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "ffe_compare.txt"))
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    # Start both lanes, each one ngspice thread
    started = datetime.datetime.now(datetime.timezone.utc)
    work = Path(options.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    pending = list(VARIANTS)
    running = []
    failed = []
    while pending or running:
        while pending and len(running) < max(options.jobs, 1):
            variant, label = pending.pop(0)
            folder = work / variant
            command = ["signoff", "sim", options.config, "lane", "--corner", CORNER, "--out", str(folder)]
            log(f"{label}: NOVRLM_FFE={variant} {' '.join(command)}")
            handle = open(work / f"{variant}.log", "w")
            process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                       env=dict(os.environ, NOVRLM_FFE=variant))
            running.append((variant, label, process, handle))
        variant, label, process, handle = running.pop(0)
        process.wait()
        handle.close()
        log(f"{label}: exit {process.returncode}, see {work / (variant + '.log')}")
        if process.returncode != 0:
            failed.append(label)

    # Read both runs, and write nothing unless both have every figure
    try:
        if failed:
            raise CompareError(f"lane failed for {', '.join(failed)}")
        runs = [(label, read_figures(work / variant / "spec" / "lane" / CORNER / "command.log"))
                for variant, label in VARIANTS]
    except CompareError as error:
        log(f"error: {error}")
        return 1
    heading = (f"FFE on the transistor lane at {CORNER}, from make ffe-compare: signoff sim {options.config} lane "
               f"--corner {CORNER} with NOVRLM_FFE={' and '.join(variant for variant, _ in VARIANTS)}, "
               f"started {started:%Y-%m-%d %H:%M} UTC on {commit()}, runs in {os.path.relpath(work, ROOT)}")
    text = summary(runs, heading)
    Path(options.out).write_text(text)
    print(text, end="")
    log(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
