import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "benches/probe/tables.py"
spec = importlib.util.spec_from_file_location("probe_tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

CASES = Path(__file__).parent / "cases" / "probe"
VDD, TH = 1.2, 2.5e-9


def read_meas(path):
    return {name: float(value) for name, value in (line.split() for line in path.read_text().splitlines())}


RAILS = read_meas(CASES / "rails_meas.txt")
GARBLED = ["two_values", "equals_sign", "no_value", "volt_suffix", "milli_suffix", "nan", "bad_name",
           "repeated_name"]


def write_run(folder, name, meas, params="th=2.5n", lines=None):
    """A run folder as run.sh leaves it: params.inc and meas.txt ('name value' lines)."""
    d = Path(folder) / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "params.inc").write_text(f"* written by run.sh: run {name}, corner typ, netlist x.cdl\n"
                                  f".lib cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd={VDD} {params}\n")
    text = lines if lines is not None else "".join(f"{k} {v}\n" for k, v in meas.items())
    (d / "meas.txt").write_text(text)
    return d


def chain_meas(**over):
    """Every measure a chain run needs, at plausible values, with some replaced."""
    m = {k: 1e-10 if k.startswith("d_") else 0.6 for k in tables.NEEDS["chain"]}
    m.update({k: 1e-7 for k in m if k.startswith("split")}, eo_idle=0.01, lvl=0.6)
    m.update(over)
    return m


def cli(*args):
    p = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def test_complete_run_passes(tmp_path):
    rc, out, err = cli("check", write_run(tmp_path, "rails_00", RAILS))
    assert (rc, err) == (0, "")
    assert "void" not in out


def test_missing_measure_fails(tmp_path):
    meas = {k: v for k, v in RAILS.items() if k != "ivdd"}
    rc, _, err = cli("check", write_run(tmp_path, "rails_00", meas))
    assert rc == 1 and "ivdd missing" in err


def test_failed_measure_fails(tmp_path):
    rc, _, err = cli("check", write_run(tmp_path, "rails_00", {**RAILS, "ivdd": "failed"}))
    assert rc == 1 and "ivdd failed" in err


def test_opt_measure_none_is_accepted(tmp_path):
    meas = {k: 0.3 for k in tables.NEEDS["ei_early"]}
    meas.update({k: 1e-9 for k in meas if "d_" in k})
    meas.update(opt_d_ck_first="none", opt_x_first="none", opt_xn_first="none", opt_d_ck_b="none")
    rc, _, err = cli("check", write_run(tmp_path, "ei_early_00_held", meas))
    assert (rc, err) == (0, "")


def test_late_b_that_never_falls_fails(tmp_path):
    meas = {k: 0.3 for k in tables.NEEDS["ei_early"]}
    meas.update({k: 1e-9 for k in meas if "d_" in k}, opt_d_ck_b="none")
    rc, _, err = cli("check", write_run(tmp_path, "ei_early_00_late", meas))
    assert rc == 1 and "never crossed" in err


@pytest.mark.parametrize("delay, ok", [(10e-12, True), (-10e-12, False), (TH - 10e-12, True), (TH + 10e-12, False)])
def test_delay_at_each_end_of_the_ck_low_window(tmp_path, delay, ok):
    rc, _, err = cli("check", write_run(tmp_path, "rails_00", {**RAILS, "d_ckeo": delay}))
    assert rc == (0 if ok else 1)
    assert ok or "not inside the CK-low phase" in err


def test_the_minus_5_ns_of_dr2_fails(tmp_path):
    # a 50 % measure on the hv precharge level finds the crossing of the period before: -5 ns
    rc, out, err = cli("check", write_run(tmp_path, "rails_00", {**RAILS, "d_ckeo": -5e-9}))
    assert rc == 1 and "d_ckeo" in err


def test_negative_optional_delay_fails_too(tmp_path):
    meas = {k: 0.3 for k in tables.NEEDS["ei_early"]}
    meas.update({k: 1e-9 for k in meas if "d_" in k}, opt_d_ck_eo=-5e-9)
    rc, _, err = cli("check", write_run(tmp_path, "ei_early_00_held", meas))
    assert rc == 1 and "opt_d_ck_eo" in err


@pytest.mark.parametrize("dv, void", [(+0.010, False), (-0.010, True)])
@pytest.mark.parametrize("which", ["lx", "lxn"])
def test_void_10_mv_either_side_of_20_percent(tmp_path, dv, void, which):
    rc, out, err = cli("check", write_run(tmp_path, "rails_00", {**RAILS, which: 0.2 * VDD + dv}))
    assert (rc, err) == (0, "")  # a void run is reported, not an error
    assert ("void" in out) == void
    assert not void or f"{which} =" in out


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_line_fails(tmp_path, fault):
    bad = (CASES / "garbled" / f"{fault}.txt").read_text()
    text = "".join(f"{k} {v}\n" for k, v in RAILS.items() if k != "lx") + bad
    rc, out, err = cli("check", write_run(tmp_path, "rails_00", None, lines=text))
    assert rc == 1 and "garbled" in err


def test_value_of_a_missing_or_failed_measure_prints_no_number(tmp_path):
    d = write_run(tmp_path, "rails_00", {**RAILS, "ivdd": "failed"})
    for name in ("ivdd", "nothing"):
        rc, out, err = cli("value", d, name)
        assert rc == 1 and out == "" and "no number" in err


def test_garbled_run_gives_no_number(tmp_path):
    d = write_run(tmp_path, "rails_00", None, lines=(CASES / "decimal_comma_meas.txt").read_text())
    rc, out, err = cli("value", d, "lx")
    assert rc == 1 and out == ""


def test_vp_settles_within_1_mv(tmp_path):
    d = write_run(tmp_path, "chain_typ", chain_meas(lvl=0.5995), params="th=2.5n vp=0.6")
    assert cli("vp", d)[:2] == (0, "settled\n")
    d = write_run(tmp_path, "chain_slow", chain_meas(lvl=0.5985), params="th=2.5n vp=0.6")
    assert cli("vp", d)[:2] == (0, "0.5985\n")
    rc, _, err = cli("check", d)
    assert rc == 1 and "did not settle" in err


def test_vp_without_lvl_fails(tmp_path):
    meas = chain_meas()
    del meas["lvl"]
    rc, out, err = cli("vp", write_run(tmp_path, "chain_typ", meas, params="th=2.5n vp=0.6"))
    assert rc == 1 and out == ""


def test_tables_without_runs_fail(tmp_path):
    netlist = tmp_path / "x.cdl"  # run.sh's copy, in OUT
    netlist.write_text("* empty\n")
    rc, out, err = cli("tables", tmp_path, "cmd", netlist, "x", "chain", "hand")
    assert rc == 1 and "chain_typ: no params.inc" in err
    assert "| typ | 0 0 | no run |" in (tmp_path / "tables.md").read_text()


def picks(tmp_path, values_by_run):
    runs = []
    for name, over in values_by_run:
        d = write_run(tmp_path, name, chain_meas(**over), params="th=2.5n vp=0.6")
        runs.append(tables.Run(d))
    return tables.limit_figures(runs)


def test_picks_do_not_depend_on_order(tmp_path):
    a = {"split_1": 2e-3, "split_3": 1e-3, "lx_2": 0.40, "lxn_4": 0.70}
    b = {"split_1": 1e-3, "split_3": 2e-3, "lx_2": 0.70, "lxn_4": 0.40}
    one = picks(tmp_path / "1", [("chain_typ", a)])
    two = picks(tmp_path / "2", [("chain_typ", b)])
    assert one == two
    assert one["split_mv"] == pytest.approx(2.0)
    assert one["level_low_pct"] == pytest.approx(100 * 0.40 / VDD)
    assert one["level_high_pct"] == pytest.approx(100 * 0.70 / VDD)
    # EO idle peak, worst over corners
    lo, hi = {"eo_idle": 0.05}, {"eo_idle": 0.15}
    one = picks(tmp_path / "3", [("chain_typ", lo), ("chain_slow", hi)])
    two = picks(tmp_path / "4", [("chain_typ", hi), ("chain_slow", lo)])
    assert one["eo_idle_pct"] == two["eo_idle_pct"] == pytest.approx(100 * 0.15 / VDD)
    assert tables.worst([1.0, 2.0]) == tables.worst([2.0, 1.0]) == 2.0
    assert tables.least([1.0, 2.0]) == tables.least([2.0, 1.0]) == 1.0


def test_first_low_picks_the_output_at_20_percent_either_way():
    assert tables.first_low(0.24, 0.30) == "X"
    assert tables.first_low(0.30, 0.24) == "X_N"
    assert tables.first_low(None, 0.24) == "none"


def test_limit_verdicts_at_the_locked_rows():
    fig = {"split_mv": 50.0, "level_low_pct": 30.0, "level_high_pct": 80.0, "eo_idle_pct": 10.0}
    assert all(tables.limit_verdicts(fig).values())
    fig = {"split_mv": 50.01, "level_low_pct": 29.99, "level_high_pct": 80.01, "eo_idle_pct": 10.01}
    assert not any(tables.limit_verdicts(fig).values())
