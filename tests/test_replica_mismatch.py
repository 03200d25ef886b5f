# Replica mismatch bench tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "replica_mismatch" / "cells.spice"

spec = importlib.util.spec_from_file_location("replica_mismatch", ROOT / "bench" / "replica_mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)
MismatchError = mismatch.MismatchError


def transformed(seed):
    table = mismatch.shifts(seed)
    return table, mismatch.read_shifts(mismatch.transform_netlist(CELLS.read_text(), table))


def test_shifts_land_on_their_devices():
    for seed in mismatch.SEEDS:
        table, found = transformed(seed)
        assert found == pytest.approx(table, abs=1e-9), f"seed {seed}"
    print(f"test: {len(table)} shifted devices read back at each of {len(mismatch.SEEDS)} seeds")

    # Check known devices at seed 1, each 10 mV from rest
    table, found = transformed(1)
    for key in [("strongarm_comparator", "MIP", ""), ("strongarm_comparator", "MIN", ""),
                ("sst_leg_p_msb", "M1", ""), ("sst_leg_rext", "M11", ""),
                ("injection_dac", "M60", "msb"), ("replica_injection_dac", "M60", "lsb")]:
        assert abs(found[key]) == pytest.approx(10.0, abs=1e-9), key

    # Check opposite signs across each pair
    assert found[("strongarm_comparator", "MIP", "")] == -found[("strongarm_comparator", "MIN", "")]
    assert found[("sst_leg_p_msb", "M1", "")] == -found[("sst_leg_n_msb", "M1", "")]
    assert found[("sst_leg_p_msb", "M1", "")] == -found[("sst_leg_p_lsb", "M1", "")]
    assert found[("sst_leg_rext", "M3", "")] == -found[("sst_leg_copy", "M3", "")]
    assert found[("sst_leg_rext", "M3", "")] == -found[("sst_leg_main_p", "M3", "")]
    assert found[("sst_leg_main_p", "M3", "")] == -found[("sst_leg_main_n", "M3", "")]
    assert found[("sst_leg_main_n", "M3", "")] == -found[("sst_leg_copy", "M3", "")]
    assert found[("replica_load", "M1", "")] == -found[("replica_load", "M13", "")]
    assert found[("injection_dac", "M50", "msb")] == -found[("injection_dac", "M50", "lsb")]
    assert found[("injection_dac", "M50", "msb")] == -found[("replica_injection_dac", "M50", "msb")]
    assert found[("injection_dac", "M50", "lsb")] == -found[("replica_injection_dac", "M50", "lsb")]

    # Check the pad selects, plus against minus, and the ladder's ends, bit by bit
    for first, second in [("M27", "M31"), ("M28", "M32"), ("M29", "M33"), ("M30", "M34")]:
        assert found[("comparator_input", first, "")] == -found[("comparator_input", second, "")]
        assert abs(found[("comparator_input", first, "")]) == pytest.approx(10.0, abs=1e-9)
    for first, second in [("M3", "M4")] + [(f"M{17 + 2 * bit}", f"M{18 + 2 * bit}") for bit in range(6)]:
        assert found[("reference_ladder", first, "")] == -found[("reference_ladder", second, "")]

    # Check untouched devices and the base leg
    assert not any(cell == "sst_leg" for cell, _, _ in found)
    assert ("strongarm_comparator", "MGP1", "") not in found
    assert ("injection_dac", "M13", "msb") not in found
    assert not any(cell == "reference_ladder" and device in {f"M{index}" for index in (1, 2, *range(5, 17))}
                   for cell, device, _ in found)


def test_devices_and_variants_in_the_text():
    seed = 1
    table = mismatch.shifts(seed)
    text = mismatch.transform_netlist(CELLS.read_text(), table)
    lines = text.splitlines()

    # Write a raised threshold as a negative DELVTRAND on either type
    shift = table[("strongarm_comparator", "MIP", "")]
    line = next(line for line in lines if line.startswith("NMIP "))
    assert line.endswith(f" delvtrand={-shift / 1000:g}")
    assert mismatch.delvtrand(10.0) == "-0.01"
    assert mismatch.delvtrand(-10.0) == "0.01"

    # Take the MSB shift at mult=2
    msb, lsb = table[("injection_dac", "M10", "msb")], table[("injection_dac", "M10", "lsb")]
    assert mismatch.by_mult(msb, lsb) in next(line for line in lines if line.startswith("NM10 inner0"))
    assert mismatch.by_mult(10.0, -10.0) == "{mult > 1.5 ? -0.01 : 0.01}"

    # Place every copy once, after its base
    names = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert names[:len(mismatch.LEG_VARIANTS) + 1] == ["sst_leg"] + list(mismatch.LEG_VARIANTS)
    assert len(names) == len(set(names))


def test_every_pair_is_twenty_millivolts_apart():
    groups = mismatch.matched_groups()
    signs = []
    for seed in mismatch.SEEDS:
        table = mismatch.shifts(seed, groups)
        for group in groups:
            values = {site: table[(site.cell, site.device.upper(), site.role)] for site in group.sites}
            assert all(abs(value) == 10.0 for value in values.values()), group.name
            for first in group.sites:
                for second in group.sites:
                    if first.side != second.side:
                        assert abs(values[first] - values[second]) == 20.0, group.name
        signs.append(tuple(mismatch.group_sign(seed, group.name) for group in groups))
    assert len(set(signs)) == len(signs), "two seeds give the same signs"
    positive = sum(sign > 0 for row in signs for sign in row)
    assert 0.35 < positive / (len(signs) * len(groups)) < 0.65
    print(f"test: {len(groups)} groups, {positive} of {len(signs) * len(groups)} signs positive")


def test_pad_pass_devices_are_grouped():
    groups = {group.name: group for group in mismatch.matched_groups()}
    pad = {name: group for name, group in groups.items() if "pad" in name}
    ladder = {name: group for name, group in groups.items() if name.startswith("reference ladder")}
    assert len(pad) == 4 and len(ladder) == 7
    assert sorted((site.device, site.side) for group in pad.values() for site in group.sites) == sorted(
        [(f"M{index}", 1) for index in range(27, 31)] + [(f"M{index}", -1) for index in range(31, 35)])

    # Pair each top finger switch with the bottom switch of its bit, and nothing else in the ladder
    for bit in range(6):
        sites = ladder[f"reference ladder scale switches, bit {bit}"].sites
        assert [(site.device, site.side) for site in sites] == [(f"M{17 + 2 * bit}", 1), (f"M{18 + 2 * bit}", -1)]
    assert [site.device for site in ladder["reference ladder enable switches"].sites] == ["M3", "M4"]
    devices = sum(len(group.sites) for group in groups.values())
    print(f"test: {len(pad)} pad select pairs and {len(ladder)} ladder pairs, {len(groups)} groups, {devices} devices")


def test_garbled_netlists_fail():
    text = CELLS.read_text()
    table = mismatch.shifts(1)
    cases = {
        "no .ends": text.replace(".ends strongarm_comparator", ""),
        "missing device": "\n".join(line for line in text.splitlines() if not line.startswith("NMIN ")),
        "device twice": text.replace("NMIN ", "NMIP ", 1),
        "shift already there": text.replace("NMXP lp ln dp vss nmos_lvt l=20n nfin=4 m=1",
                                            "NMXP lp ln dp vss nmos_lvt l=20n nfin=4 m=1 delvtrand=0"),
        "not a FET": text.replace("NMIP dp inp tail vss nmos_slvt", "NMIP dp inp tail vss"),
        "missing cell": text.replace("replica_load", "replica_lode"),
        "cell twice": text + ".subckt sst_leg a b\n.ends sst_leg\n",
        "DAC without mult": text.replace("gp gn outp outn vdd vss mult=1", "gp gn outp outn vdd vss"),
        "empty": "",
        "cut short": text[:len(text) // 2],
    }
    for name, garbled in cases.items():
        with pytest.raises(MismatchError):
            mismatch.transform_netlist(garbled, table)
        print(f"test: garbled netlist '{name}' fails")


def subcircuit_lines(text):
    """Lines of each subcircuit of a level, by name"""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = []
        elif words[:1] == [".ends"]:
            name = None
        elif name:
            found[name].append(line)
    return found


def test_levels_move_to_their_variants():
    for level, instances in mismatch.LEVEL_INSTANCES.items():
        text = (ROOT / level).read_text()
        copies = mismatch.LEVEL_COPIES.get(level, {})
        copy = mismatch.transform_level(text, instances, copies=copies)
        cells = subcircuit_lines(copy)
        for (scope, instance), variant in instances.items():
            found = [line for line in cells[scope] if line.startswith(f"{instance} ")]
            assert len(found) == 1 and f" {variant}" in found[0], (scope, instance)
        assert not any(line.startswith("x") and " sst_leg " in f"{line} " for line in copy.splitlines())

        # Replace each copied subcircuit by its copies, which differ only in their legs
        # A copy named as its base keeps the base, with the p pad's legs.
        before = subcircuit_lines(text)
        kept = {base for name, base in copies.items() if name == base}
        for name, base in copies.items():
            assert base in kept or base not in cells
            pad = "p" if name == base else name.rsplit("_", 1)[1]
            assert [line.replace(f"sst_leg_main_{pad}", "sst_leg") for line in cells[name]] == before[base]
        extra = sum(len(before[base]) + 2 for base in copies.values()) - sum(len(before[base]) + 2 for base in set(copies.values()))
        assert len(copy.splitlines()) == len(text.splitlines()) + extra
        print(f"test: {level}, {len(instances)} instances moved, {len(copies)} subcircuits copied")

    # Give every main leg a pad, and every slice of the driver a copy
    driver = mismatch.LEVEL_INSTANCES["spice/driver.sp"]
    assert sorted(variant for (scope, _), variant in driver.items() if scope == "driver").count("driver_slice_p") == 8
    assert {variant for variant in driver.values() if variant.startswith("sst_leg")} == {"sst_leg_main_p", "sst_leg_main_n"}

    # Fail a slice left on the base subcircuit
    text = (ROOT / "spice/driver.sp").read_text()
    spare = text.replace(".ends driver\n", "xslice_spare tap0 mm mpb lm lpb zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zd0 zd1 zd2 zd3 "
                                         "zd4 txp vdd vss driver_slice mult={6 - static_post}\n.ends driver\n")
    assert spare != text
    with pytest.raises(MismatchError, match="xslice_spare is a driver_slice with no variant"):
        mismatch.transform_level(spare, driver, copies=mismatch.LEVEL_COPIES["spice/driver.sp"])
    with pytest.raises(MismatchError, match="no subcircuit driver_main to copy"):
        mismatch.transform_level(text.replace(".subckt driver_main ", ".subckt driver_mains "), driver,
                                 copies=mismatch.LEVEL_COPIES["spice/driver.sp"])

    # Fail a leg with no copy, and a copy with no leg
    replica = (ROOT / "spice/replica.sp").read_text()
    instances = mismatch.LEVEL_INSTANCES["spice/replica.sp"]
    extra = replica.replace(".ends replica_driver",
                            "xleg_spare vdd zu_n0 zu_n1 zu_n2 zu_n3 zu_n4 zq_down0 zq_down1 zq_down2 zq_down3 "
                            "zq_down4 spare vdd vss sst_leg\n.ends replica_driver")
    with pytest.raises(MismatchError):
        mismatch.transform_level(extra, instances)
    missing = "\n".join(line for line in replica.splitlines() if not line.startswith("xleg_copy "))
    with pytest.raises(MismatchError):
        mismatch.transform_level(missing, instances)


def test_threshold_proof_reading():
    figures = {}
    for model in mismatch.PROOF_MODELS:
        sign = 1 if model.startswith("n") else -1
        figures.update({f"vth_{model}_ref": sign * 0.30, f"vth_{model}_up": sign * 0.31,
                        f"vth_{model}_down": sign * 0.29, f"ids_{model}_ref": sign * 1e-5,
                        f"ids_{model}_moved": sign * 1e-5})
    figures.update({"vth_msb_copy": 0.31, "vth_lsb_copy": 0.29})
    errors = mismatch.threshold_errors(figures)
    assert max(abs(value) for value in errors.values()) == pytest.approx(0.0, abs=1e-9)

    # Read a swapped sign as a 20 mV error, and fail a missing figure
    swapped = dict(figures, vth_pmos_lvt_up=-0.29)
    assert mismatch.threshold_errors(swapped)["pmos_lvt +10 mV"] == pytest.approx(-20.0)
    flipped = dict(figures, vth_msb_copy=0.29, vth_lsb_copy=0.31)
    assert mismatch.threshold_errors(flipped)["MSB copy by mult, +10 mV"] == pytest.approx(-20.0)
    with pytest.raises(MismatchError):
        mismatch.threshold_errors({name: value for name, value in figures.items() if name != "ids_nmos_lvt_moved"})


def test_worst_case_in_both_orders():
    first = {"rlm": 0.971, "zout_min_ohm": 47.2, "zout_max_ohm": 52.9}
    second = {"rlm": 0.958, "zout_min_ohm": 48.8, "zout_max_ohm": 53.6}
    for results in ({3: first, 7: second}, {7: second, 3: first}):
        worst = mismatch.worst_case(results)
        assert worst["rlm_mismatch"] == (0.958, 7)
        assert worst["zout_mismatch_min_ohm"] == (47.2, 3)
        assert worst["zout_mismatch_max_ohm"] == (53.6, 7)

    with pytest.raises(MismatchError):
        mismatch.worst_case({})
    with pytest.raises(MismatchError):
        mismatch.worst_case({1: {"rlm": 0.97, "zout_min_ohm": 48.0}})
    with pytest.raises(MismatchError):
        mismatch.worst_case({1: first, 2: dict(second, rlm=float("nan"))})


def seed_result(rlm, calibrated, pad_missed=0):
    result = {name: 20 for name in mismatch.CODE_NAMES}
    result.update({"calibrated": calibrated, "cold_starts_calibrated": 7, "cold_starts_pad_missed": 0, "rlm": rlm,
                   "zout_min_ohm": 48.5, "zout_max_ohm": 51.5, "swing_vppd": 0.74, "rlm_untrimmed": 0.96,
                   "ladder_scale": 32 if pad_missed else 44, "pad_trim_missed": pad_missed, "pad_pass_ran": 1,
                   "replica_dac_lsb": 20, "ideal_ladder_scale": 44, "ideal_dac_lsb": 31,
                   "pad_searches": (("scale", 63 if pad_missed else 44), ("scale average", 63 if pad_missed else 45))})
    return result


def bench_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(mismatch, "prove_shift", lambda folder, header: 0.0)


def test_flagged_calibration_is_a_result(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    results = {1: seed_result(0.97, 1), 2: seed_result(0.93, 0)}
    monkeypatch.setattr(mismatch, "trim_seeds", lambda folder, seeds, text, jobs: results)
    assert mismatch.main(["--seeds", "1,2"]) == 0
    printed = capsys.readouterr().out.splitlines()

    # Print each seed, then the worst and the count of flagged seeds
    assert "seed2_calibrated = 0" in printed
    assert "seed1_rlm = 0.97" in printed
    assert "rlm_mismatch = 0.93" in printed
    assert "calibration_failures = 1" in printed
    print("test: a seed that ends on a flag is printed and counted, exit 0")


def test_pad_miss_is_printed_per_seed(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    results = {1: seed_result(0.99, 1), 2: seed_result(0.95, 0, pad_missed=1)}
    monkeypatch.setattr(mismatch, "trim_seeds", lambda folder, seeds, text, jobs: results)
    assert mismatch.main(["--seeds", "1,2"]) == 0
    printed = capsys.readouterr().out.splitlines()
    for line in ["seed1_ladder_scale = 44", "seed1_pad_trim_missed = 0", "seed1_replica_dac_lsb = 20",
                 "seed2_ladder_scale = 32", "seed2_pad_trim_missed = 1", "pad_trim_missed = 1",
                 "calibration_failures = 1"]:
        assert line in printed, line
    assert not any(line.startswith("seed2_pad_searches") for line in printed)

    # Name the miss and the end of each search in the seed's log line
    mismatch.report(2, results[2])
    logged = capsys.readouterr().err
    assert "pad pass from dac_lsb 20 to ladder_scale 32 dac_lsb 20" in logged
    assert "PAD MISS; searches ended scale 63, scale average 63" in logged
    print("test: a pad miss is printed per seed, counted, and logged with the end of each search")


TRACE_HEADER = ("time_ns zq_up zq_down dac_msb dac_lsb comparator_trim replica_mode replica_state replica_swap "
                "cal_enable cal_done cal_timeout cal_range ladder_scale level_source")


def trace_row(time_ns, dac_lsb, scale, level_source):
    return f"{time_ns} 14 13 40 {dac_lsb} 32 3 3 0 1 0 0 0 {scale} {level_source}"


def test_pad_pass_read_from_the_trace(tmp_path):
    # Keep the last row of a time step, where two outputs changed on one edge
    trace = tmp_path / "trace.txt"
    trace.write_text("\n".join([TRACE_HEADER, trace_row("0.000", 43, 32, 0), trace_row("5000.000", 38, 32, 0),
                                trace_row("5100.000", 38, 32, 1), trace_row("5100.000", 36, 32, 1),
                                trace_row("5200.000", 36, 40, 1), trace_row("6400.000", 29, 44, 1),
                                trace_row("6500.000", 29, 44, 0), trace_row("6500.000", 36, 32, 0)]) + "\n")
    rows = mismatch.read_trace(trace)
    assert len(rows) == 6
    assert mismatch.pad_pass(rows) == {"pad_pass_ran": 1, "replica_dac_lsb": 36, "pad_searches": (("scale", 44),)}

    # Read each search's result on the first row of the next, and list no check
    def pad_row(state, swap, scale, lsb):
        return dict(rows[0], level_source=1, replica_state=state, replica_swap=swap, ladder_scale=scale, dac_lsb=lsb)
    searches = [pad_row(3, 0, 32, 40), pad_row(3, 0, 48, 40), pad_row(3, 1, 47, 40), pad_row(3, 1, 63, 40),
                pad_row(2, 0, 55, 40), pad_row(2, 0, 1, 40), pad_row(2, 1, 55, 0), pad_row(2, 1, 1, 40)]
    assert mismatch.pad_pass(searches)["pad_searches"] == (("scale", 47), ("scale average", 55),
                                                           ("dac_lsb", 0), ("dac_lsb average", 40))
    # A first round without swap, two full rounds, then the checks
    first_round = [pad_row(3, 0, 32, 43), pad_row(3, 0, 40, 43), pad_row(2, 0, 40, 43), pad_row(2, 0, 40, 12)]
    checks = first_round + searches * 2 + [pad_row(3, 0, 55, 40), pad_row(3, 0, 51, 40), pad_row(2, 0, 55, 24)]
    listed = mismatch.pad_pass(checks)["pad_searches"]
    assert len(listed) == 10
    assert listed[:3] == (("scale", 40), ("dac_lsb", 40), ("scale", 47))

    # Take the final dac_lsb where no pad pass ran
    trace.write_text("\n".join([TRACE_HEADER, trace_row("0.000", 43, 32, 0), trace_row("900.000", 43, 32, 0)]) + "\n")
    assert mismatch.pad_pass(mismatch.read_trace(trace)) == {"pad_pass_ran": 0, "replica_dac_lsb": 43,
                                                             "pad_searches": ()}

    # Fail a missing, empty or garbled trace
    for text in (None, "", TRACE_HEADER + "\n1.0 14 13\n", TRACE_HEADER + "\n" + trace_row("1.0", "x", 32, 0)):
        if text is not None:
            trace.write_text(text)
        with pytest.raises(MismatchError):
            mismatch.read_trace(tmp_path / "missing.txt" if text is None else trace)
    print("test: the pad pass's codes come from the settled trace, and a bad trace fails")


def test_ideal_pad_codes_read():
    text = ("tb: flags done/timeout/range 100\n"
            "tb: codes zq_up 14 (ideal 14), zq_down 13 (13), dac_msb 40 (40), dac_lsb 40 (41), trim 32 (32), scale 43 (43)\n")
    assert mismatch.ideal_pad_codes(text) == {"ideal_dac_lsb": 41, "ideal_ladder_scale": 43}
    with pytest.raises(MismatchError):
        mismatch.ideal_pad_codes("tb: codes zq_up 14 (ideal 14)\n")


class FakeLogic:
    """The logic module's simulate, answering each case with a fixed text and trace"""

    def __init__(self, texts, trace=None):
        self.texts, self.trace = texts, trace

    def simulate(self, binary, work, name, table, arguments):
        for argument in arguments:
            if argument.startswith("+trace="):
                Path(argument[len("+trace="):]).write_text(self.trace)
        logic = mismatch.load_blocks().logic
        return logic.Run(name, self.texts[name], 0)


def test_train_and_cold_starts_read_the_pad_pass(monkeypatch, tmp_path):
    train = ("figure pad_trim_missed = 1\nfigure zq_up = 14\nfigure zq_down = 13\nfigure dac_msb = 21\n"
             "figure dac_lsb = 45\nfigure comparator_trim = 14\nfigure ladder_scale = 32\n"
             "tb: codes zq_up 14 (ideal 14), zq_down 13 (13), dac_msb 21 (21), dac_lsb 45 (2), trim 14 (14), scale 32 (60)\n"
             "tb: FAIL train: pad_trim_missed set with the far end terminated\ntb: end\n")
    trace = "\n".join([TRACE_HEADER, trace_row("1.0", 45, 32, 1), trace_row("2.0", 0, 63, 1),
                       trace_row("3.0", 45, 32, 0)]) + "\n"
    texts = {"train": train}
    for seed in range(1, mismatch.COLD_STARTS + 1):
        flags = "1001" if seed in (2, 5) else "1000"
        verdict = "missed" if seed in (2, 5, 7) else "calibrated"
        texts[f"cold_start_{seed}"] = (f"cold_start seed {seed} {verdict} after 7.90 us, flags done/timeout/range/pad "
                                       f"{flags}, RLM 0.9900\ntb: end\n")
    fake = FakeLogic(texts, trace)
    monkeypatch.setattr(mismatch, "load_blocks", lambda real=mismatch.load_blocks(): type(
        "blocks", (), {"logic": type("logic", (), {"simulate": fake.simulate, "COLD_START": real.logic.COLD_START,
                                                    "Run": real.logic.Run})})())

    result = mismatch.train_logic("binary", tmp_path, tmp_path / "table.txt")
    assert result["calibrated"] == 0 and result["pad_trim_missed"] == 1 and result["ladder_scale"] == 32
    assert result["replica_dac_lsb"] == 45 and result["pad_searches"] == (("scale", 63),)
    assert (result["ideal_ladder_scale"], result["ideal_dac_lsb"]) == (60, 2)
    assert "model_rlm" not in result
    assert mismatch.cold_starts("binary", tmp_path, tmp_path / "table.txt") == (7, 2)

    # Fail a cold start whose line carries no flags
    texts["cold_start_4"] = "cold_start seed 4 calibrated after 7.90 us\ntb: end\n"
    with pytest.raises(MismatchError):
        mismatch.cold_starts("binary", tmp_path, tmp_path / "table.txt")
    print("test: the train case gives the pad pass's codes, and cold starts count their pad misses")


def test_bench_errors_exit_nonzero(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)

    # Fail a seed's deck
    def failing(folder, seeds, text, jobs):
        raise MismatchError("seed 3: driver_zout: ngspice reported 'aborted'")
    monkeypatch.setattr(mismatch, "trim_seeds", failing)
    assert mismatch.main(["--seeds", "3"]) == 1
    assert not any(line.startswith("rlm_mismatch") for line in capsys.readouterr().out.splitlines())

    # Fail a run outside signoff
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert mismatch.main(["--seeds", "3"]) == 1
    print("test: a deck error and a missing netlist both exit 1 with no figures")


class FakeBlocks:
    """The blocks functions that trim_seed calls, recording the level fits it asks for"""

    def __init__(self, folder, predicted):
        self.folder, self.predicted, self.fits = folder, predicted, []
        self.BlocksError = type("BlocksError", (Exception,), {})
        self.logic = type("logic", (), {"BenchError": type("BenchError", (Exception,), {})})
        self.make_table = mismatch.load_blocks().make_table

    def table(self, zq):
        path = self.folder / f"table_{zq[0]}_{zq[1]}.txt"
        path.write_text(f"fit_zq_up {zq[0]}\nfit_zq_down {zq[1]}\nfit_main_inner_mv 115\nfit_replica_inner_mv 120\n")
        return path

    def corner_from_environment(self):
        return "corner"

    def reset_codes(self):
        return {"zq_up": 13, "zq_down": 13, "dac_msb": 40, "dac_lsb": 43, "comparator_trim": 32}

    def characterise(self, folder, corner, netlist, levels, codes, channel, fit_zq):
        assert fit_zq
        return self.table(self.predicted), {"driver_zout": None}

    def driver_figures(self, figures):
        return {"rlm": 0.95}

    def fit_levels(self, folder, corner, codes, zq, netlist, levels):
        self.fits.append(zq)
        return zq

    def write_model_table(self, folder, corner, figures, codes, channel, fit):
        return self.table(fit)

    def check_codes(self, folder, corner, codes, netlist, levels):
        return {"rlm": 0.96, "zout_min_ohm": 47.0, "zout_max_ohm": 51.0, "swing_vppd": 0.70}


@pytest.mark.parametrize("predicted, trainings, fits", [((14, 13), [(14, 13)], []),
                                                        ((14, 13), [(13, 12), (13, 12)], [(13, 12)])])
def test_levels_fitted_at_the_trained_zq_codes(monkeypatch, tmp_path, predicted, trainings, fits):
    fake = FakeBlocks(tmp_path, predicted)
    codes = iter(trainings)
    monkeypatch.setattr(mismatch, "load_blocks", lambda: fake)
    monkeypatch.setattr(mismatch, "write_seed", lambda folder, seed, text: ("netlist", {}))
    monkeypatch.setattr(mismatch, "cold_starts", lambda binary, folder, table: (9, 0))

    def train(binary, folder, table):
        up, down = next(codes)
        return {"zq_up": up, "zq_down": down, "dac_msb": 40, "dac_lsb": 43, "comparator_trim": 30, "calibrated": 1}
    monkeypatch.setattr(mismatch, "train_logic", train)

    result = mismatch.trim_seed(tmp_path, 1, "", "binary", ("response", "record"))
    assert fake.fits == fits
    assert (result["fit_zq_up"], result["fit_zq_down"]) == trainings[-1]
    assert (result["zq_up"], result["zq_down"]) == trainings[-1]
    assert result["cold_starts_calibrated"] == 9
    print(f"test: fitted at {predicted}, trained {trainings}, fitted again at {fits}")


def test_zq_codes_that_move_with_the_fit_fail(monkeypatch, tmp_path):
    fake = FakeBlocks(tmp_path, (14, 13))
    codes = iter([(13, 12), (14, 12)])
    monkeypatch.setattr(mismatch, "load_blocks", lambda: fake)
    monkeypatch.setattr(mismatch, "write_seed", lambda folder, seed, text: ("netlist", {}))
    monkeypatch.setattr(mismatch, "train_logic", lambda binary, folder, table: dict(
        zip(("zq_up", "zq_down"), next(codes)), dac_msb=40, dac_lsb=43, comparator_trim=30, calibrated=1))
    with pytest.raises(MismatchError, match="zq codes moved"):
        mismatch.trim_seed(tmp_path, 1, "", "binary", ("response", "record"))
