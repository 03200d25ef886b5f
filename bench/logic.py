#!/usr/bin/env python3
"""Logic bench"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "model" / "tables" / "tt.txt"
TOP = "novrlm_tb"
COLD_STARTS = 20
OFFSET_MV = 20.0
# An outer target of 0.7 V needs about 14 mA of injection, far beyond the DAC
RANGE_TARGET_MV = 700.0
FIGURE = re.compile(r"^figure (\w+) = (\S+)$")
COLD_START = re.compile(r"^cold_start seed (\d+) +(calibrated|missed) after \S+ us\b")
COLD_START_MISS = "tb: FAIL cold_start: missed"

# Cases that move the trim's residual offset and the level targets
# Each keeps the seed of the case that it varies (train 1, offset_plus 2, offset_minus 3).
# Half a trim step is the most offset that the trim's null may leave, and 2 mV on a
# target is about 0.5% of the outer level.
MARGIN_CASES = [
    ("half_step_plus", ["+case=offset", "+seed=2", "+comparator_offset_steps=0.5"]),
    ("half_step_minus", ["+case=offset", "+seed=3", "+comparator_offset_steps=-0.5"]),
    ("outer_plus", ["+case=target", "+seed=1", "+target_outer_shift_mv=2"]),
    ("outer_minus", ["+case=target", "+seed=1", "+target_outer_shift_mv=-2"]),
    ("inner_plus", ["+case=target", "+seed=1", "+target_inner_shift_mv=2"]),
    ("inner_minus", ["+case=target", "+seed=1", "+target_inner_shift_mv=-2"]),
]

# Comparator noise at which the final checks need their majority of three
# At 750 uV rms of white noise, with no input network noise, a single vote at a dac_lsb
# check point is wrong often enough to split the votes. Seed 29 is a seed on which that
# happens with the majority right, so logic that decides on one vote ends training on a
# failed check there.
NOISE_CASE = ("noise", ["+case=noise", "+seed=29", "+noise_uv_rms=750"])

# Pad pass cases
# With the far end open the pads' outer level is far above any scaled tap, so the pad pass
# must miss and keep the replica's codes. A replica inner level 7 mV high sends the
# replica's dac_lsb within 16 codes of its top, while the pads need a code far below it.
PAD_CASES = [
    ("far_end_open", ["+case=far_end_open", "+seed=7", "+far_end_open"]),
    ("replica_near_rail", ["+case=replica_near_rail", "+seed=8", "+replica_inner_shift_mv=7"]),
]

# Post tap select cases
# The pad pass case sets every quarter segment away from main before training, so a select
# that the pad pass leaves on shows. The FINE_TAP case writes every pair of its two fields.
SELECT_CASES = [
    ("select_reset", ["+case=select_reset", "+seed=1"]),
    ("select_pad_pass", ["+case=select_pad_pass", "+seed=1"]),
    ("fine_tap", ["+case=fine_tap", "+seed=1"]),
]


class BenchError(Exception):
    pass


def log(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def sources(root=ROOT):
    """Package first, then the RTL, the model and the testbench"""
    package = root / "model" / "novrlm_model_pkg.sv"
    # Packages first, because Icarus needs them before their users
    rtl = sorted((root / "rtl").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    model = sorted(path for path in (root / "model").glob("*.sv") if path != package)
    testbench = sorted((root / "tb").glob("*.sv"))
    if not package.is_file() or not rtl or not testbench:
        raise BenchError(f"missing sources: package {package.is_file()}, {len(rtl)} RTL, {len(testbench)} testbench files")
    return [package] + rtl + model + testbench


def compile_bench(folder, root=ROOT):
    binary = folder / f"{TOP}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", TOP] + [str(path) for path in sources(root)]
    log(f"compiling {len(command) - 6} files")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        raise BenchError(f"iverilog exited {result.returncode}:\n{result.stderr.strip()}")
    return binary


class Run:
    """One case: its figures, its verdict and its log"""

    def __init__(self, name, text, returncode):
        self.name = name
        self.text = text
        self.figures = {}
        for line in text.splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    self.figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{name}: unreadable figure line {line!r}") from None
        self.ended = "tb: end" in text
        self.passed = self.ended and returncode == 0 and re.search(r"^tb: case \w+ passed$", text, re.M) is not None
        self.returncode = returncode

    def figure(self, name):
        if name not in self.figures:
            raise BenchError(f"{self.name}: no figure {name}")
        return self.figures[name]


def cold_start_result(run, seed):
    """Whether a cold start calibrated, and whether it failed for any other reason

    A start that misses is a listed miss, which its own figure counts, so only the other
    failures of its run count as bench failures.
    """
    lines = [line.strip() for line in run.text.splitlines() if line.startswith("cold_start")]
    if len(lines) != 1:
        raise BenchError(f"{run.name}: {len(lines)} result lines, expected one")
    match = COLD_START.match(lines[0])
    if match is None:
        raise BenchError(f"{run.name}: unreadable result line {lines[0]!r}")
    if int(match.group(1)) != seed:
        raise BenchError(f"{run.name}: result line of seed {match.group(1)}, expected {seed}")
    calibrated = match.group(2) == "calibrated"
    failed = [line for line in run.text.splitlines() if line.startswith("tb: FAIL")]
    if not calibrated and not any(line.startswith(COLD_START_MISS) for line in failed) and run.passed:
        raise BenchError(f"{run.name}: a missed start whose case passed")
    other = [line for line in failed if not line.startswith(COLD_START_MISS)]
    if calibrated and not run.passed and not other:
        raise BenchError(f"{run.name}: a calibrated start whose case failed with no reason")
    return calibrated, bool(other)


def tally_cold_starts(starts):
    """Seeds calibrated and missed, and the runs that failed for another reason, of (seed, run) pairs"""
    calibrated, missed, failures = [], [], 0
    for seed, run in starts:
        good, other = cold_start_result(run, seed)
        (calibrated if good else missed).append(seed)
        failures += other
    return calibrated, missed, failures


def simulate(binary, folder, name, table, arguments):
    command = ["vvp", "-n", str(binary), f"+table={table}"] + arguments
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    run = Run(name, text, result.returncode)
    if not run.ended:
        raise BenchError(f"{name}: simulation ended early (exit {result.returncode}), see {folder / (name + '.log')}:\n"
                         + "\n".join(text.splitlines()[-5:]))
    for line in text.splitlines():
        if line.startswith(("tb: FAIL", "MODEL ERROR", "MODEL WARNING", "cold_start", "budget:")):
            log(f"  {line}")
    log(f"{name}: {'passed' if run.passed else 'FAILED'}")
    return run


def symbols_of(dump):
    """Levels on msb and lsb, symbol 0 of each clk_ser cycle first"""
    levels = []
    for number, line in enumerate(Path(dump).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise BenchError(f"{dump}:{number}: expected two hex fields, got {line!r}")
        try:
            msb, lsb = int(fields[0], 16), int(fields[1], 16)
        except ValueError:
            raise BenchError(f"{dump}:{number}: unreadable symbols {line!r}") from None
        levels += [2 * ((msb >> position) & 1) + ((lsb >> position) & 1) for position in range(8)]
    return levels


def prbs_mismatches(levels, least_symbols=127):
    """Bit errors against PRBS7 from its seed, after the level-0 symbols sent before mission

    PRBS7 from the all-ones seed starts with six zero bits, so its first nonzero
    symbol is symbol 3; everything before that must be level 0.
    """
    first = next((index for index, level in enumerate(levels) if level != 0), None)
    if first is None or first < 3:
        raise BenchError(f"no PRBS7 start found in {len(levels)} symbols (first nonzero symbol {first})")
    sent = levels[first - 3:]
    if len(sent) < least_symbols:
        raise BenchError(f"only {len(sent)} symbols after the PRBS7 start, fewer than {least_symbols}")
    bits = measure.gray_bits(sent)
    expected = measure.prbs7(len(bits), measure.PRBS7_SEED)
    return sum(sent_bit != expected_bit for sent_bit, expected_bit in zip(bits, expected)), len(bits)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Logic bench around the model")
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--cold-starts", type=int, default=COLD_STARTS)
    options = parser.parse_args(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    table = Path(options.table).resolve()
    try:
        if not table.is_file():
            raise BenchError(f"no parameter table {table}")
        log(f"table {table}")
        binary = compile_bench(folder)
        runs, failures = [], 0

        # Training, link budget and data
        train = simulate(binary, folder, "train", table, ["+case=train", "+seed=1"])
        prbs_dump = folder / "prbs.txt"
        prbs = simulate(binary, folder, "prbs", table, ["+case=prbs", "+seed=1", f"+dump={prbs_dump}"])
        try:
            errors, compared = prbs_mismatches(symbols_of(prbs_dump))
            log(f"prbs: {compared} bits against bench/measure.py's PRBS7, {errors} wrong")
        except (BenchError, OSError) as error:
            log(f"prbs: FAILED, {error}")
            errors, compared = 1, 0
        if errors:
            failures += 1
        runs += [train, prbs]

        # Comparator offset both ways
        plus = simulate(binary, folder, "offset_plus", table,
                        ["+case=offset", "+seed=2", f"+comparator_offset_mv={OFFSET_MV}"])
        minus = simulate(binary, folder, "offset_minus", table,
                         ["+case=offset", "+seed=3", f"+comparator_offset_mv={-OFFSET_MV}"])
        runs += [plus, minus]

        # Calibration that cannot succeed
        runs.append(simulate(binary, folder, "stuck", table, ["+case=stuck", "+seed=4", "+comparator_stuck"]))
        runs.append(simulate(binary, folder, "range", table,
                             ["+case=range", "+seed=5", f"+target_outer_mv={RANGE_TARGET_MV}"]))

        # Idle and wake
        wake = simulate(binary, folder, "idle_wake", table, ["+case=idle_wake", "+seed=6"])
        runs.append(wake)

        # Residual offset, moved targets and a noisy comparator
        for name, arguments in MARGIN_CASES + [NOISE_CASE]:
            runs.append(simulate(binary, folder, name, table, arguments))
        noise = runs[-1]
        far_end, near_rail = (simulate(binary, folder, name, table, arguments) for name, arguments in PAD_CASES)
        runs += [far_end, near_rail]

        # Post tap selects and FINE_TAP
        selects = [simulate(binary, folder, name, table, arguments) for name, arguments in SELECT_CASES]
        runs += selects

        # Cold starts with comparator noise
        starts = [(seed, simulate(binary, folder, f"cold_start_{seed}", table, ["+case=cold_start", f"+seed={seed}"]))
                  for seed in range(1, options.cold_starts + 1)]
        calibrated, missed, start_failures = tally_cold_starts(starts)
        rlm_values = [run.figure("model_rlm") for seed, run in starts if seed in calibrated]
        log(f"cold starts: {len(calibrated)} of {len(starts)} calibrated"
            + (f", MISSED seeds {', '.join(map(str, missed))}" if missed else ""))

        failures += start_failures + sum(not run.passed for run in runs)
        reset_unknowns = max(run.figure("reset_unknowns") for run in runs + [run for _, run in starts])
        # Reset, each named run and the cold starts as one case
        cases = 1 + len({run.name for run in runs}) + 1

        figures = {"failures": failures, "cases": cases, "reset_unknowns": reset_unknowns,
                   "cold_starts_calibrated": len(calibrated), "cold_starts_missed": len(missed),
                   "prbs_bits": compared, "select_cases_failed": sum(not run.passed for run in selects)}
        if rlm_values:
            figures["cold_start_rlm_min"] = min(rlm_values)
        wanted = [(train, name, name) for name in ("train_us", "decisions", "zq_up", "zq_down", "dac_msb",
                                                   "dac_lsb", "comparator_trim", "model_swing_vppd", "model_rlm",
                                                   "model_zout_up_ohm", "model_zout_down_ohm",
                                                   "model_eye_mv", "model_ber_log10_estimate",
                                                   "trim_residual_mv", "ladder_scale", "pad_trim_missed")]
        wanted += [(wake, "wake_ns", "wake_ns"), (plus, "comparator_trim", "trim_offset_plus"),
                   (minus, "comparator_trim", "trim_offset_minus"), (noise, "split_votes", "noise_split_votes"),
                   (far_end, "pad_trim_missed", "far_end_pad_trim_missed"),
                   (near_rail, "replica_dac_lsb", "near_rail_replica_dac_lsb")]
        # A failed case's figures are left out, because the failure count already holds it
        for run, name, printed in wanted:
            if run.passed:
                figures[printed] = run.figure(name)
            else:
                log(f"{printed}: not printed, case {run.name} failed")
    except (BenchError, OSError) as error:
        log(f"error: {error}")
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
