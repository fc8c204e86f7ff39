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
    # delay and energy measures and their integrators.
    chain = bench.chain_deck("crdl_xor2_1", bench.phases("crdl_xor2_1")).splitlines()[1:]
    pre = bench.precharge_deck(["crdl_xor2_1"]).splitlines()[1:]
    # The precharge deck runs every pass to the end; the chain deck stops a pass before the last after
    # the legal vectors, and its last pass is the precharge deck's
    tran = [line for line in pre if line.startswith("tran ")]
    chain_tran = [line for line in chain if line.startswith("tran ")]
    n = bench.settings()["passes"]
    assert len(tran) == len(chain_tran) == 2 * n
    for e in range(2):
        assert tran[e * n:(e + 1) * n] == [chain_tran[(e + 1) * n - 1]] * n
        stop = float(tran[e * n].split()[2].rstrip("n"))
        assert all(float(line.split()[2].rstrip("n")) < stop for line in chain_tran[e * n:(e + 1) * n - 1])
    pre = [line for line in pre if not line.startswith("tran ")]
    chain = [line for line in chain if not line.startswith("tran ")]
    assert set(pre) <= set(chain)
    kept = {"c1_vdd", "c1_lx", "c1_lxn", "c1_eo_idle", "c1_ei_idle"}
    for line in set(chain) - set(pre):
        if line.startswith(".meas"):
            name = line.split()[2]
            assert not any(name == k or name.startswith(k + "_") and name[len(k) + 1:].isdigit() for k in kept)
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


def test_no_measure_of_the_precharge_deck_lies_past_its_passes_end():
    # signoff reads a measure whose window lies outside the run as an error, so every pass of the
    # precharge deck runs past its last measure
    text = bench.precharge_deck(["crdl_xor2_1"])
    ends = bench.phases("crdl_xor2_1")
    stops = [float(line.split()[2].rstrip("n")) for line in text.splitlines() if line.startswith("tran ")]
    conf = bench.settings()
    for e, (high, low) in enumerate(ends):
        per = high + low
        last = (conf["warmup"] + 4 + 2 + 1 + 1) * per      # every period's measures end by then
        assert all(stop > last for stop in stops[e * conf["passes"]:(e + 1) * conf["passes"]])
