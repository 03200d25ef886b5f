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

    # Check untouched devices and the base leg
    assert not any(cell == "sst_leg" for cell, _, _ in found)
    assert ("strongarm_comparator", "MGP1", "") not in found
    assert ("injection_dac", "M13", "msb") not in found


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
        before = subcircuit_lines(text)
        for name, base in copies.items():
            assert base not in cells
            pad = name.rsplit("_", 1)[1]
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


def seed_result(rlm, calibrated):
    result = {name: 20 for name in mismatch.CODE_NAMES}
    result.update({"calibrated": calibrated, "cold_starts_calibrated": 7, "rlm": rlm, "zout_min_ohm": 48.5,
                   "zout_max_ohm": 51.5, "swing_vppd": 0.74, "rlm_untrimmed": 0.96})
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
    monkeypatch.setattr(mismatch, "cold_starts", lambda binary, folder, table: 9)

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
