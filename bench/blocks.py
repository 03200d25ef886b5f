#!/usr/bin/env python3
"""Blocks bench"""

import contextlib
import dataclasses
import datetime
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import area  # noqa: E402
import channel_post  # noqa: E402
import link_budget  # noqa: E402
import logic  # noqa: E402
import make_table  # noqa: E402
import measure  # noqa: E402

DEFAULTS_PACKAGE = ROOT / "rtl" / "novrlm_defaults_pkg.sv"
DECKS = {
    "comparator": ROOT / "bench" / "comparator.sp",
    "replica": ROOT / "bench" / "replica.sp",
    "injection_dac": ROOT / "bench" / "injection_dac.sp",
    "driver_zout": ROOT / "bench" / "driver_zout.sp",
    "deemphasis": ROOT / "bench" / "deemphasis.sp",
    "channel": ROOT / "bench" / "channel_bench.sp",
    "pad_network": ROOT / "bench" / "pad_network.sp",
    "pad_trip": ROOT / "bench" / "pad_trip.sp",
    "input_noise": ROOT / "bench" / "input_noise.sp",
}
CODE_NAMES = ("zq_up", "zq_down", "dac_msb", "dac_lsb")
# An aborted transient can still exit 0, so the log is read too
LOG_MARKERS = ("aborted", "Timestep too small", "Error", "error:")

# Operating-point shunts of the decks that solve the driver by source stepping, tried in turn
# (0 is none)
# Source stepping on the driver with its injection cells fails at one level for a few
# settings, and which shunt converges differs between them; these shunts move no figure
# by more than one count in its sixth digit (bench/driver_zout.sp, bench/replica.sp).
SOURCE_STEPPING_FAILED = "source stepping failed"
# The pad network deck starts at 10 Gohm, which converged at every corner where 1 Tohm
# failed at ff (2026-12-21), and gives the same figures to six digits at tt and ff.
# The driver deck starts at 1 Gohm, the only one of the three that solved every level at
# its three tap settings at tt (reset codes), and it moves the impedance by 0.1 mohm.
OP_SHUNTS = {DECKS["driver_zout"]: (1e9, 1e10, 1e12), DECKS["pad_network"]: (1e10, 1e12, 1e11),
             DECKS["replica"]: (0, 1e12, 1e10),
             DECKS["pad_trip"]: (1e10, 1e12, 1e11)}

# Pad pass searches on transistors, in the deck's order: the ladder scale at level 3 and
# dac_lsb at level 2, each without and with swap
PAD_SEARCHES = ("scale", "scale_swap", "lsb", "lsb_swap")
PAD_TRIP_CORNERS = ("tt", "ss")
# Runs of the trip deck before a search that has not closed is given up
PAD_TRIP_RUNS = 4
# First step and resolution of the pads' level that turns a decision over (V). The first
# step is about the move that the comparator's kick needs, and the resolution about half
# a dac_lsb code and a tenth of a scale code.
PAD_TURN_STEP = 2.5e-3
PAD_TURN_RESOLUTION = 0.1e-3


class BlocksError(Exception):
    pass


def log(text):
    print(f"blocks: {text}", file=sys.stderr, flush=True)


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    rscale: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_RSCALE", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlocksError(f"not run by signoff: {', '.join(missing)} unset")
    return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_RSCALE"]),
                  Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                  Path(os.environ["SIGNOFF_DIR"]).resolve())


def reset_codes(package=DEFAULTS_PACKAGE):
    """The logic's reset codes, from its package of localparams"""
    text = Path(package).read_text()
    codes = {}
    for name, key in (("zq_up", "RESET_ZQ_UP"), ("zq_down", "RESET_ZQ_DOWN"), ("dac_msb", "RESET_DAC_MSB"),
                      ("dac_lsb", "RESET_DAC_LSB"), ("comparator_trim", "RESET_TRIM"),
                      ("post_slices", "RESET_POST_SLICES")):
        match = re.search(rf"\b{key}\s*=\s*\d+'d(\d+)\s*;", text)
        if not match:
            raise BlocksError(f"{package}: no {key}")
        codes[name] = int(match.group(1))
    return codes


# Decks

def render(deck, header, netlist, params=None, levels=None):
    """A deck's text with the corner header, the leaf cells and its settings written in"""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BlocksError(f"{deck}: empty deck")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.M)
        found = pattern.findall(body)
        if len(found) != 1:
            raise BlocksError(f"{deck}: {len(found)} lines '.param {name} = ...', expected one")
        body = pattern.sub(f".param {name} = {value}", body)
    # A deck that does not include a level is left as it is
    for level, path in (levels or {}).items():
        line = f".include {ROOT / level}"
        if body.count(line) > 1:
            raise BlocksError(f"{deck}: includes {level} more than once")
        body = body.replace(line, f".include {path}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", body]) + "\n"


def run_deck(name, deck, folder, corner, params=None, netlist=None, levels=None):
    """Run one deck in folder/name and read its figures

    A deck with operating-point shunts runs again with the next shunt when source stepping
    fails, keeping each failed log beside the run, and fails when every shunt has failed.
    """
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    shunts = OP_SHUNTS.get(Path(deck), (None,))
    started = child_seconds()
    for attempt, shunt in enumerate(shunts):
        settings = dict(params or {})
        if shunt is not None:
            settings["op_shunt"] = f"{shunt:g}"
        (work / "run.sp").write_text(render(deck, corner.header, netlist or corner.netlist, settings, levels))
        try:
            run_ngspice(name, work / "run.sp", work / "run.log")
            break
        except BlocksError:
            output = (work / "run.log").read_text(errors="replace")
            if attempt == len(shunts) - 1 or SOURCE_STEPPING_FAILED not in output:
                raise
            kept = work / f"run_shunt_{shunt:g}.log"
            (work / "run.log").rename(kept)
            tried = f"with a {shunt:g} ohm shunt" if shunt else "without a shunt"
            log(f"{name}: source stepping failed {tried} ({shown(kept)}), "
                f"running again with {shunts[attempt + 1]:g} ohm")
    log(f"{name}: {child_seconds() - started:.0f} CPU s, {shown(work / 'run.log')}")
    try:
        return make_table.read_figures(name, work / "run.log")
    except make_table.TableError as error:
        raise BlocksError(str(error)) from None


def run_ngspice(name, deck, logfile):
    """ngspice in batch on one deck in its own folder, failing on an error in its log

    An aborted transient can still exit 0, so the log is read as well as the exit code.
    ngspice's notes go to stderr unbuffered, so its stdout is line-buffered to keep a
    note from landing inside a figure's line.
    """
    with open(logfile, "w") as handle:
        result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", Path(deck).name], cwd=Path(deck).parent,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = Path(logfile).read_text(errors="replace")
    for marker in LOG_MARKERS:
        if marker in output:
            raise BlocksError(f"{name}: ngspice reported '{marker}', see {logfile}")
    if result.returncode != 0:
        raise BlocksError(f"{name}: ngspice exited {result.returncode}, see {logfile}")
    return output


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if ROOT in path.parents else str(path)


def code_params(codes, suffix=""):
    return {f"{name}{suffix}": int(codes[name]) for name in CODE_NAMES}


# Model table

def channel_pulse(folder, corner):
    """Channel pulse at the corner's pad capacitance, as the table wants it"""
    run_deck("channel", DECKS["channel"], folder, corner)
    work = Path(folder) / "channel"

    # Keep the post script's figures out of this bench's own
    try:
        with open(work / "post.log", "w") as handle, contextlib.redirect_stdout(handle):
            channel_post.post(work, corner.name)
    except channel_post.ChannelDataError as error:
        raise BlocksError(f"channel: {error}") from None
    return work / channel_post.RESPONSE_FILE, work / channel_post.PULSE_FILE


def characterise(folder, corner, netlist=None, levels=None, codes=None, channel=None, fit_zq=False):
    """Short block decks at the reset codes, and the model table written from them

    channel is the response and record of a channel run at this corner, which holds no
    transistor and so serves every netlist of one corner; without it the channel is run here.
    With fit_zq the table fits the levels at the zq codes that the logic will train to,
    read from the replica's own node tables, instead of at the reset codes.
    """
    folder = Path(folder)
    codes = codes or reset_codes()
    log(f"characterising at {corner.name}, codes " + "/".join(str(codes[name]) for name in CODE_NAMES))

    # Run the driver deck with every tap off alone, the only setting the table reads
    figures = {
        "comparator": run_deck("comparator", DECKS["comparator"], folder, corner, {"part": 1}, netlist, levels),
        "replica": run_deck("replica", DECKS["replica"], folder, corner,
                            {"part": 2, **code_params(codes, "_code"), "trim_code": codes["comparator_trim"]},
                            netlist, levels),
        "injection_dac": run_deck("injection_dac", DECKS["injection_dac"], folder, corner, {"part": 1}, netlist,
                                  levels),
        "driver_zout": run_deck("driver_zout", DECKS["driver_zout"], folder, corner,
                                {**code_params(codes), "tap_settings": 1}, netlist, levels),
        "pad_network": run_deck("pad_network", DECKS["pad_network"], folder, corner,
                                {"part": 1, **code_params(codes, "_code")}, netlist, levels),
    }
    # Run the input noise deck on the comparator's integration time and the pads' levels
    figures["input_noise"] = run_deck("input_noise", DECKS["input_noise"], folder, corner,
                                      input_noise_params(codes, figures["comparator"], figures["pad_network"]),
                                      netlist, levels)
    channel = channel or channel_pulse(folder, corner)
    fit = None
    if fit_zq:
        try:
            zq = make_table.ideal_zq_codes(figures["replica"], corner.vdd)
        except make_table.TableError as error:
            raise BlocksError(f"table: {error}") from None
        if zq != (codes["zq_up"], codes["zq_down"]):
            fit = fit_levels(folder, corner, codes, zq, netlist, levels)
    return write_model_table(folder, corner, figures, codes, channel, fit), figures


def input_noise_params(codes, comparator, pad):
    """Settings of the input noise deck: the codes, the comparator's integration time and
    the pads' single-ended levels 3 and 2 from the pad network deck"""
    params = {**code_params(codes, "_code"), "trim_code": codes["comparator_trim"]}
    if "ladder_scale" in codes:
        params["scale_code"] = codes["ladder_scale"]
    try:
        integration = comparator("integration_ps")
        params.update({f"pad_{side}{level}_mv": pad(f"pad_{side}_mv_{level}") for side in "pn" for level in (3, 2)})
    except make_table.TableError as error:
        raise BlocksError(str(error)) from None
    if not integration > 0:
        raise BlocksError(f"comparator: integration_ps = {integration}, which gives no noise bandwidth")
    params["integration_ps"] = integration
    return params


def fit_levels(folder, corner, codes, zq, netlist=None, levels=None):
    """Levels of the main driver and the replica at the codes with zq_up and zq_down replaced"""
    fit_codes = dict(codes, zq_up=zq[0], zq_down=zq[1])
    name = f"replica_fit_{zq[0]}_{zq[1]}"
    log(f"fitting the levels at zq_up {zq[0]}, zq_down {zq[1]}")
    figures = run_deck(name, DECKS["replica"], folder, corner,
                       {"part": 1, **code_params(fit_codes, "_code"), "trim_code": codes["comparator_trim"]},
                       netlist, levels)
    return figures, Path(folder) / name / "run.sp"


def write_model_table(folder, corner, figures, codes, channel, fit=None):
    """The model table from the block decks' figures, its levels fitted to fit where given"""
    folder = Path(folder)
    response, record = channel
    try:
        pulse = make_table.read_record(record, make_table.read_pulse(response))
        rows = make_table.build_table(figures, pulse, corner.vdd, codes, corner.rscale,
                                      folder / "replica" / "run.sp", fit)
    except make_table.TableError as error:
        raise BlocksError(f"table: {error}") from None
    stamp = datetime.datetime.now(datetime.timezone.utc)
    heading = [f"Model parameters at {corner.name}, written by bench/blocks.py through model/make_table.py "
               f"on {stamp:%Y-%m-%d %H:%M} UTC from the short block decks in {shown(folder)}:"]
    heading += [f"  {bench}: {shown(folder / bench / 'run.log')}" for bench in figures]
    if fit is not None:
        heading.append(f"  levels fitted from {shown(fit[1].parent / 'run.log')}")
    heading += [f"  channel: {shown(response)} and {shown(record)}", "Do not edit; rerun the bench."]
    table = folder / "table.txt"
    make_table.write_table(table, rows, heading)
    return table


# Training in the model

def choose_ffe(table, candidates=None):
    """The FFE setting with the widest worst-case eye on the table, among candidates if given"""
    try:
        choice = link_budget.choose_setting(link_budget.read_table(table), candidates=candidates)
    except link_budget.BudgetError as error:
        raise BlocksError(f"ffe: {error}") from None
    log(f"ffe: {choice.setting.text()}, worst-case eye {1e3 * choice.eye_v:.2f} mV on the table")
    return choice


def ffe_figures(choice):
    setting = choice.setting
    return {"ffe_post_slices": setting.post_slices, "ffe_post1_quarters": setting.post1_quarters,
            "ffe_post2_quarters": setting.post2_quarters, "ffe_eye_mv": 1e3 * choice.eye_v}


def train(folder, table, margins=True, setting=None):
    """The real logic trained on the model with this table, its wake from idle, and with
    margins the logic bench's cases of residual offset and moved targets and its cold starts

    The train case runs its mission eye on the FFE setting given, and every other case
    on the reset setting. A calibration that ends on a flag leaves codes in place, as it
    would on the chip, so those codes are still returned. Figures of a failed case are left out.
    A cold start that calibrates but fails its run for another reason counts as missed.
    """
    work = Path(folder) / "logic"
    work.mkdir(parents=True, exist_ok=True)
    try:
        binary = logic.compile_bench(work)
        trained = logic.simulate(binary, work, "train", table,
                                 ["+case=train", "+seed=1"] + (setting.plusargs() if setting else []))
        wake = logic.simulate(binary, work, "idle_wake", table, ["+case=idle_wake", "+seed=6"])
        cases = [logic.simulate(binary, work, name, table, arguments)
                 for name, arguments in (logic.MARGIN_CASES if margins else ())]
        starts = [(seed, logic.simulate(binary, work, f"cold_start_{seed}", table,
                                        ["+case=cold_start", f"+seed={seed}"]))
                  for seed in (range(1, logic.COLD_STARTS + 1) if margins else ())]
        missed = [seed for seed, run in starts if logic.cold_start_result(run, seed) != (True, False)]
        result = {name: int(trained.figure(name)) for name in CODE_NAMES + ("comparator_trim", "ladder_scale")}
    except logic.BenchError as error:
        raise BlocksError(f"logic: {error}") from None
    if margins:
        failed = [run.name for run in cases if not run.passed]
        result["model_cases_failed"] = len(failed)
        log(f"logic: {len(cases) - len(failed)} of {len(cases)} offset and target cases passed"
            + (f", FAILED {', '.join(failed)}" if failed else ""))
        result["cold_starts_missed"] = len(missed)
        log(f"logic: {len(starts) - len(missed)} of {len(starts)} cold starts calibrated"
            + (f", MISSED seeds {', '.join(map(str, missed))}" if missed else ""))
    result["calibrated"] = int(trained.passed)
    # A run that stopped before its flags printed no figure, and the row then reads none
    if "pad_trim_missed" in trained.figures:
        result["pad_trim_missed"] = int(trained.figure("pad_trim_missed"))
    if trained.passed:
        result.update({name: trained.figure(name) for name in ("train_us", "decisions", "model_eye_mv", "model_rlm",
                                                               "model_swing_vppd")})
        result.update({f"model_pad_trip_{name}": int(trained.figure(f"model_pad_trip_{name}"))
                       for name in PAD_SEARCHES})
    else:
        log(f"logic: training failed, its codes stay as the logic left them, see {work / 'train.log'}")
    if wake.passed:
        result["wake_ns"] = wake.figure("wake_ns")
    else:
        log(f"logic: idle and wake failed, see {work / 'idle_wake.log'}")
    return result


# Transistor decks on the trained codes

def driver_figures(figures):
    levels = [figures(f"level{level}") for level in range(4)]
    return {"levels": levels, "swing_vppd": levels[3] - levels[0], "rlm": measure.rlm(levels),
            "zout_min_ohm": figures("zout_min_ohm"), "zout_max_ohm": figures("zout_max_ohm")}


def check_codes(folder, corner, codes, netlist=None, levels=None, name="driver_trained"):
    """Levels and impedance of the main driver at the codes"""
    return driver_figures(run_deck(name, DECKS["driver_zout"], folder, corner, code_params(codes), netlist, levels))


def calibrate(corner, margins=True, candidates=None):
    """Block decks at the reset codes, the model table, the FFE setting chosen on it, and the
    logic trained on it

    candidates narrows the FFE settings that the choice takes from.
    """
    folder = corner.folder
    table, characterised = characterise(folder, corner, codes=reset_codes())
    choice = choose_ffe(table, candidates)
    trained = train(folder, table, margins, choice.setting)
    codes = {name: trained[name] for name in CODE_NAMES + ("comparator_trim", "ladder_scale")}
    log("trained codes " + ", ".join(f"{name} {value}" for name, value in codes.items())
        + (f" in {trained['train_us']:.2f} us" if trained["calibrated"] else ", calibration failed"))

    figures = {"model_calibrated": trained["calibrated"]}
    if margins:
        figures["model_cases_failed"] = trained["model_cases_failed"]
        figures["cold_starts_missed"] = trained["cold_starts_missed"]
    if "pad_trim_missed" in trained:
        figures["pad_trim_missed"] = trained["pad_trim_missed"]
    # A failed case prints no model figure, so its rows read as not measured
    for name, key in (("model_train_us", "train_us"), ("model_wake_ns", "wake_ns"), ("model_eye_mv", "model_eye_mv"),
                      ("model_rlm", "model_rlm"), ("model_swing_vppd", "model_swing_vppd")):
        if key in trained:
            figures[name] = trained[key]
    figures.update({f"trained_{name}": value for name, value in codes.items()})
    figures.update({f"pad_trip_{name}_model": trained[f"model_pad_trip_{name}"] for name in PAD_SEARCHES
                    if f"model_pad_trip_{name}" in trained})

    # FFE setting of the mission eye
    figures.update(ffe_figures(choice))
    codes.update(post_slices=choice.setting.post_slices, post1_quarters=choice.setting.post1_quarters,
                 post2_quarters=choice.setting.post2_quarters)
    (folder / "codes.txt").write_text("".join(f"{name} {value}\n" for name, value in codes.items()))
    return figures, codes, characterised


def search_trip(raises, swapped):
    """Trip of one search from its decisions so far, or the codes to decide next

    raises maps each decided code to whether its decision, with the swap undone, asks for
    a higher code. The decisions must fall once with the code, as the sequencer's search
    assumes. The trip is the highest code that asks for a higher one next to a code that
    asks for a lower one, or a rail. Returns (trip, None), or (None, codes) with the next
    codes to decide.
    """
    decided = sorted(raises)
    order = [raises[code] for code in decided]
    if order != sorted(order, reverse=True):
        raise BlocksError(f"pad_trip: decisions {'with' if swapped else 'without'} swap do not fall once with the "
                          f"code: " + ", ".join(f"{code} {int(raises[code])}" for code in decided))
    higher = [code for code in decided if raises[code]]
    lower = [code for code in decided if not raises[code]]
    if higher and lower and lower[0] == higher[-1] + 1:
        return higher[-1], None
    if not higher and lower[0] == 0:
        return 0, None
    if not lower and higher[-1] == 63:
        return 63, None
    if higher and lower:
        return None, [higher[-1] + 1] if lower[0] == higher[-1] + 2 else [higher[-1] + 1, higher[-1] + 2]
    if higher:
        return None, [code for code in (higher[-1] + 1, higher[-1] + 2) if code <= 63]
    return None, [code for code in (lower[0] - 2, lower[0] - 1) if code >= 0]


def pad_trips(folder, corner, codes, model_trips, pad):
    """Transistor trip of each pad pass search at the trained codes, against the model's

    The first run of bench/pad_trip.sp decides the model's trip of every search and
    estimates how far the pads' level must move to turn that decision over. The input's
    step a code from the pad network deck (pad) then gives the code where the decision
    changes, and later runs decide the codes around it until two adjacent codes decide
    apart.
    """
    began = child_seconds()
    try:
        # Mean step a dac_lsb code, from the sum of the bits' weights on the inner level
        lsb_step = sum(pad(f"pad_inner_lsb_bit_mv_{bit}") for bit in range(6)) / 63 / 2
        taps = pad("pad_taps_mv_3")
        ratios = [pad(f"ladder_scale_{code}") for code in range(64)]
    except make_table.TableError as error:
        raise BlocksError(str(error)) from None
    windows = {index: [model_trips[name]] for index, name in enumerate(PAD_SEARCHES)}
    raises = {index: {} for index in windows}
    trips = {}
    for attempt in range(PAD_TRIP_RUNS):
        if not windows:
            break
        params = {"zq_up_code": codes["zq_up"], "zq_down_code": codes["zq_down"], "dac_msb_code": codes["dac_msb"],
                  "dac_lsb_code": codes["dac_lsb"], "scale_code": codes["ladder_scale"],
                  "trim_code": codes["comparator_trim"]}
        for index in range(len(PAD_SEARCHES)):
            window = windows.get(index, [])
            params[f"low_{index}"] = window[0] if window else 0
            params[f"count_{index}"] = len(window)
            params[f"bracket_{index}"] = int(attempt == 0)
        params.update({"bracket_step": PAD_TURN_STEP, "bracket_resolution": PAD_TURN_RESOLUTION})
        figures = run_deck(f"pad_trip_{attempt}", DECKS["pad_trip"], folder, corner, params)
        following = {}
        try:
            for index, window in windows.items():
                name = PAD_SEARCHES[index]
                swapped = index % 2 == 1
                for code in window:
                    raises[index][code] = bool(figures(f"pad_trip_decision_{index}_{code}")) != swapped
                trip, after = search_trip(raises[index], swapped)
                if trip is not None:
                    trips[name] = trip
                    continue

                # Code where the input has moved by the turn, on the input's step a code
                # The pads' level reaches the comparator at half its change, whichever the swap.
                if attempt == 0:
                    code = window[0]
                    upper = min(code + 1, 63)
                    step = lsb_step if index > 1 else -taps * (ratios[upper] - ratios[upper - 1]) / 2
                    turn = figures(f"pad_trip_turn_mv_{index}") / 2
                    change = code + turn / step
                    log(f"pad_trip: {name} turns over {turn:+.3f} mV of input from code {code}, "
                        f"{step:+.4f} mV a code, near code {change:.2f}")
                    # The latch's early difference puts the turn a few % further out than
                    # the final decision does, so a quarter code is added each way.
                    margin = 1e3 * PAD_TURN_RESOLUTION / 4 / abs(step) + 0.25
                    first = min(max(math.floor(change - margin), 0), 62)
                    after = list(range(first, min(max(math.floor(change + margin) + 1, first + 1), 63) + 1))
                after = [code for code in after if code not in raises[index]]
                if not after:
                    raise BlocksError(f"pad_trip: {name} has nothing left to decide")
                following[index] = after
        except make_table.TableError as error:
            raise BlocksError(str(error)) from None
        windows = {index: list(range(min(after), max(after) + 1)) for index, after in following.items()}

    result = {}
    for name in PAD_SEARCHES:
        if name in trips:
            result[f"pad_trip_{name}"] = trips[name]
        log(f"pad_trip: {name} trips at {trips.get(name, 'no code')} on transistors, {model_trips[name]} in the model")
    for group in ("scale", "lsb"):
        names = (group, f"{group}_swap")
        if all(name in trips for name in names):
            result[f"pad_trip_{group}_codes"] = max(abs(trips[name] - model_trips[name]) for name in names)
    result["pad_trip_cpu_s"] = child_seconds() - began
    return result


def blocks(corner):
    """Every block figure at the corner, on the codes the logic finds in the model"""
    folder = corner.folder
    began = child_seconds()
    figures, codes, characterised = calibrate(corner)
    before = driver_figures(characterised["driver_zout"])

    # Transistor decks on the trained codes, which no lane row reads
    after = check_codes(folder, corner, codes)
    replica = run_deck("replica_trained", DECKS["replica"], folder, corner,
                       {"part": 1, **code_params(codes, "_code"), "trim_code": codes["comparator_trim"]})
    emphasis = run_deck("deemphasis", DECKS["deemphasis"], folder, corner, code_params(codes))

    figures.update({
        "swing_vppd": after["swing_vppd"],
        "rlm_trimmed": after["rlm"],
        "rlm_untrimmed": before["rlm"],
        "zout_min_ohm": after["zout_min_ohm"],
        "zout_max_ohm": after["zout_max_ohm"],
        "deemph_max_db": emphasis("deemph_max_db"),
        "deemph_off_db": emphasis("deemph_off_db"),
        "deemph_post2_max_db": emphasis("deemph_post2_max_db"),
        "deemph_post2_step_db": emphasis("deemph_post2_step_db"),
        "replica_level_error_mv": replica("level_error_max_mv"),
        "area_estimate_um2": area.estimate_um2(corner.netlist),
    })

    # Pad pass trips on transistors against the model's
    # A deck that fails leaves its rows unmeasured, and the other figures still print.
    model_trips = {name: figures[f"pad_trip_{name}_model"] for name in PAD_SEARCHES
                   if f"pad_trip_{name}_model" in figures}
    if corner.name in PAD_TRIP_CORNERS:
        if len(model_trips) == len(PAD_SEARCHES):
            try:
                figures.update(pad_trips(folder, corner, codes, model_trips, characterised["pad_network"]))
            except BlocksError as error:
                log(f"pad_trip: {error}")
        else:
            log("pad_trip: not run, training printed no model trips")
    figures["blocks_cpu_s"] = child_seconds() - began
    return figures, codes


def main():
    try:
        corner = corner_from_environment()
        corner.folder.mkdir(parents=True, exist_ok=True)
        figures, _ = blocks(corner)
    except (BlocksError, area.AreaError, OSError) as error:
        log(f"error: {error}")
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
