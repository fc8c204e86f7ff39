import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from yacrdl import bench

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "bench"


def claims(tmp_path, case):
    folder = tmp_path / "cells" / "crdl_xor2"
    folder.mkdir(parents=True)
    shutil.copy(CASES / case, folder / "ck_phases.toml")
    return tmp_path


def test_committed_phases_are_the_chosen_points():
    import tomllib
    with (REPO / "cells/crdl_xor2/chosen.toml").open("rb") as f:
        chosen = tomllib.load(f)["crdl_xor2_1"]
    high, low = chosen["high_ns"], chosen["low_ns"]
    assert bench.phases("crdl_xor2_1", REPO) == ((high[0], low[0]), (high[1], low[1]))


@pytest.mark.parametrize("case", ["ck_phases_reversed.toml", "ck_phases_other_drive.toml",
                                  "ck_phases_garbled.toml", "ck_phases_zero.toml",
                                  "ck_phases_one_value.toml"])
def test_bad_phases(tmp_path, case):
    with pytest.raises(bench.BenchError):
        bench.phases("crdl_xor2_1", claims(tmp_path, case))


def test_missing_phases(tmp_path):
    with pytest.raises(bench.BenchError, match="ck_phases.toml"):
        bench.phases("crdl_xor2_1", tmp_path)


@pytest.mark.parametrize("case", ["settings_no_passes.toml", "settings_zero_passes.toml"])
def test_bad_settings(case):
    with pytest.raises(bench.BenchError, match="passes"):
        bench.settings(CASES / case)


def test_unknown_family():
    with pytest.raises(bench.BenchError, match="no family"):
        bench.chain_deck("crdl_nand9_1", ((10, 10),))


def test_precharge_deck_is_the_chain_deck_less_delays():
    # One driver and one stimulus for the loop and signoff: the precharge deck may only drop the
    # delay and energy measures, their integrators and the vectors they save.
    chain = bench.chain_deck("crdl_xor2_1", bench.phases("crdl_xor2_1")).splitlines()[1:]
    pre = bench.precharge_deck(["crdl_xor2_1"]).splitlines()[1:]
    # Both stop a pass before the last after the legal vectors and run the last to the hold run's end
    tran = [line for line in pre if line.startswith("tran ")]
    chain_tran = [line for line in chain if line.startswith("tran ")]
    n = bench.settings()["passes"]
    assert len(tran) == n and tran == chain_tran
    stop = float(tran[-1].split()[2].rstrip("n"))
    assert all(float(line.split()[2].rstrip("n")) < stop for line in tran[:-1])
    pre = [line for line in pre if not line.startswith(("tran ", ".save "))]
    chain = [line for line in chain if not line.startswith(("tran ", ".save "))]
    assert set(pre) <= set(chain)
    kept = {"c1_vdd", "c1_lx", "c1_lxn", "c1_eo", "c1_ei"}
    for line in set(chain) - set(pre):
        if line.startswith((".meas", "meas tran")):
            name = line.split()[2]
            assert not any(name == k or name.startswith(k + "_") and name[len(k) + 1:] in ("idle", "lidle")
                           for k in kept)
        elif line.startswith(".ic"):
            assert all(v.startswith(("v(c1_q_", "v(c1_e_")) for v in line.split()[1:])
        else:
            assert line.split()[2].startswith(("c1_q_", "c1_e_")) or line.split()[1].startswith(("c1_q_", "c1_e_"))


def test_drivers_are_copies_of_the_cell():
    deck = bench.chain_deck("crdl_xor2_1", ((10, 10),), subckt="crdl_xor2")
    instances = [line.split()[-1] for line in deck.splitlines() if line.startswith("X")]
    # the late drivers' driver, two drivers, the cell with held inputs, the cell under test
    assert instances == ["crdl_xor2"] * 5


def test_committed_deck_is_generated(tmp_path):
    subprocess.run([sys.executable, "-m", "yacrdl.cli", "decks", str(tmp_path)], check=True)
    assert (tmp_path / "precharge.sp").read_text() == Path("benches/precharge.sp").read_text()


# PHASES OF A CHAIN RUN FROM THE COMMAND LINE
@pytest.mark.parametrize("words, want", [
    ([], ("", None)),
    (["build/x"], ("build/x", None)),
    (["--phases", "2.5", "2.5", "50", "50"], ("", ((2.5, 2.5), (50.0, 50.0)))),
    (["build/x", "--phases", "5", "2.5", "50", "40"], ("build/x", ((5.0, 2.5), (50.0, 40.0)))),
])
def test_chain_phases_from_the_command_line(words, want):
    from yacrdl import cli
    assert cli.phases_given(words) == want


@pytest.mark.parametrize("words", [["--phases", "2.5", "2.5", "50"], ["--phases", "2.5", "x", "50", "50"],
                                   ["--phases", "0", "2.5", "50", "50"], ["a", "b"]])
def test_chain_phases_that_cannot_be_read_fail(words):
    from yacrdl import cli
    with pytest.raises(cli.StepError):
        cli.phases_given(words)


def test_no_window_of_the_precharge_deck_lies_past_a_pass():
    # ngspice gives 0 for a measure over a window outside the run, which signoff reads as no value: a
    # .meas line finds a point, so it fails where a pass stops short, and a window is measured after
    # the last pass, whose end lies past every measure
    text = bench.precharge_deck(["crdl_xor2_1"])
    lines = text.splitlines()
    stops = [float(line.split()[2].rstrip("n")) for line in lines if line.startswith("tran ")]
    assert all(line.split()[3] == "find" for line in lines if line.startswith(".meas"))
    control = lines[lines.index(".control"):]
    last = max(i for i, line in enumerate(control) if line.startswith("tran "))
    windows = [line for line in control if line.startswith("meas tran") and line.split()[3] == "max"]
    assert windows and all(control.index(line) > last for line in windows)
    times = [float(t.rstrip("n")) for line in lines if "meas tran" in line
             for t in re.findall(r"(?:at|to|td)=\s*([\d.]+n)", line)]
    assert times and stops[-1] > max(times)


# THE SCHEDULE OF A RUN
def stage(ends):
    return bench.Stage("crdl_xor2_1", "c1", ends)


def test_the_hold_run_follows_the_short_periods():
    conf = bench.settings()
    periods = bench.schedule(stage(((5, 5), (50, 40))), conf)
    fam = bench.FAMILIES["crdl_xor2"]
    short = conf["warmup"] + len(fam.vectors) + len(fam.skewed) + 1 + len(fam.hazard)
    assert all((p.high, p.low) == (5, 5) for p in periods[:short])
    # then the short CK highs, each before a long idle CK low
    wide = periods[short:short + len(bench.WIDE_IDLE)]
    assert [p.key for p in wide] == ["widle", "w2idle"]
    assert all((p.high, p.low, p.evaluate, p.hold) == (5, 40, False, False) for p in wide)
    short += len(wide)
    hold = periods[short:]
    assert all(p.hold for p in hold) and not any(p.hold for p in periods[:short])
    # a first long CK high with the last warm-up vector sets the level of the next
    assert (hold[0].key, hold[0].bits) == ("", fam.warmup[conf["warmup"] - 1])
    hold = hold[1:]
    assert [p.key for p in hold] == bench.hold_keys(fam) + bench.hold_skew_keys(fam) + ["lidle"]
    # every vector after a long CK high and in the short CK low, then one long idle period
    assert all((p.high, p.low, p.evaluate) == (50, 5, True) for p in hold[:-1])
    assert (hold[-1].high, hold[-1].low, hold[-1].evaluate) == (50, 40, False)
    assert [p.bits for p in hold[:len(fam.vectors)]] == list(fam.vectors)
    assert all(p.late == fam.late for p in hold[len(fam.vectors):-1])
    assert bench.hold_start(periods) == periods[short].start == periods[short - 1].end
    assert all(b.start == a.end for a, b in zip(periods, periods[1:]))


@pytest.mark.parametrize("ends", [((5, 5), (50, 40)), ((10, 10),)])
def test_precharge_is_read_after_each_idle_ck_low(ends):
    # At the end of the CK high that follows each idle CK low, which the last pass reaches: a short CK
    # high after the short idle period and after each long idle CK low of the short run, 50 ns after the
    # hold run's 40 ns idle CK low, which ends the run
    conf = bench.settings()
    periods = bench.schedule(stage(ends), conf)
    deck = bench.chain_deck("crdl_xor2_1", ends, conf)
    idle = [p for p in periods if p.key.endswith("idle")]
    assert [p.key for p in idle] == (["idle", "widle", "w2idle", "lidle"] if len(ends) > 1 else ["idle"])
    stop = float([line for line in deck.splitlines() if line.startswith("tran ")][-1].split()[2].rstrip("n"))
    # one long idle CK low and a short CK high, then a second long idle CK low after that short CK high
    if len(ends) > 1:
        widle, w2idle = idle[1:3]
        assert (widle.low, w2idle.low) == (ends[1][1], ends[1][1]) and w2idle.start == widle.end
        assert bench.after_idle(widle) == w2idle.fall
    for q in idle:
        at = q.end + (ends[-1][0] if q.key == "lidle" else ends[0][0])
        assert bench.after_idle(q) == at
        for name, node in (("lx", "x"), ("lxn", "xn"), ("hlx", "h_x"), ("hlxn", "h_xn")):
            assert f".meas tran c1_{name}_a{q.key} find v(c1_{node}) at={at:g}n" in deck
        assert stop >= at
    # the CK high after the long idle CK low is the last edge of the clock
    ck = next(line for line in deck.splitlines() if line.startswith("VCK_c1"))
    assert ck.endswith(f"{periods[-1].end:g}n 0 {periods[-1].end + conf['ck_edge_ps'] / 1000:g}n {{vdd}})")


def test_one_phase_end_has_no_hold_run():
    periods = bench.schedule(stage(((10, 10),)), bench.settings())
    assert bench.hold_start(periods) is None
    assert not any(p.key.startswith("l") for p in periods)
    assert [p.key for p in periods if p.key.endswith("idle")] == ["idle"]
    deck = bench.chain_deck("crdl_xor2_1", ((10, 10),))
    assert " hold " not in deck and "u(time" not in deck


def test_three_phase_ends_fail():
    with pytest.raises(bench.BenchError, match="at most one long end"):
        bench.chain_deck("crdl_xor2_1", ((5, 5), (20, 20), (50, 50)))


def test_the_level_tracks_the_cell_only_in_the_hold_run():
    deck = bench.chain_deck("crdl_xor2_1", ((5, 5), (50, 50)))
    periods = bench.schedule(stage(((5, 5), (50, 50))), bench.settings())
    level = next(line for line in deck.splitlines() if line.startswith("Bc1_lvl "))
    held = next(line for line in deck.splitlines() if line.startswith("Bc1_hold "))
    after = f"u(time - {bench.hold_start(periods) * 1e-9:.6g})"
    assert level.count(after) == 2 and "v(c1_x)" in level and "v(c1_ck)" in level
    assert held.count(after) == 2 and "v(c1_lvl)" in held and "v(c1_ck)" in held
    sources = [line for line in deck.splitlines() if line.startswith("B") and " v = " in line]
    assert all("vpf" not in line and "v(c1_lvl)" not in line for line in sources)
    assert 'hold 50n 50n"' in deck


def test_clock_times_rise():
    text = bench.chain_deck("crdl_xor2_1", ((5, 5), (50, 50)))
    for line in text.splitlines():
        if " PWL(" in line:
            words = line[line.index("PWL(") + 4:-1].split()
            times = [float(w.rstrip("n")) for w in words[::2]]
            assert all(b > a for a, b in zip(times, times[1:])), line.split()[0]
