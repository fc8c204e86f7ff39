import re
from pathlib import Path

import pytest

from yacrdl import precharge

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "bench"
TYP = CASES / "xor2_1_typ.txt"
# The post script reads only the precharge measures, so the missing one is a level here.
BROKEN = ["garbled_number", "missing_level", "failed_level", "truncated", "two_passes"]
FIGURES = ["worst_split_mv", "min_level_pct", "max_level_pct", "worst_eo_idle_pct"]


@pytest.fixture(autouse=True)
def at_repo(monkeypatch):
    monkeypatch.chdir(REPO)


def figures(**values):
    out = {"split_mv": 20.0, "min_level_pct": 50.0, "max_level_pct": 55.0, "eo_idle_pct": 1.0}
    out.update(values)
    return out


def rows(entries):
    return {figure: (value, where) for figure, value, where in precharge.pick(entries)}


def drivers_apart(text, millivolts):
    """The log with the drivers' level of the last pass of end 2 moved off the mean precharge level."""
    block = text.split("end 2 high 50n low 50n pass 3")[1]
    block = block.split("chain: end of pass")[0]
    levels = [float(v) for v in re.findall(r"^c1_lxn?_\d +=\s+(\S+)", block, re.M)]
    vpf = (sum(levels) / len(levels) + millivolts * 1e-3) / 1.2
    return re.sub(r"(end 2 high 50n low 50n pass 3 vpf )\S+", rf"\g<1>{vpf!r}", text)


# WORST OF SEVERAL ENTRIES

@pytest.mark.parametrize("figure, key, worse, milder", [
    ("worst_split_mv", "split_mv", 31.5, 12.0),
    ("min_level_pct", "min_level_pct", 41.0, 48.0),
    ("max_level_pct", "max_level_pct", 62.0, 55.0),
    ("worst_eo_idle_pct", "eo_idle_pct", 4.0, 1.5),
])
@pytest.mark.parametrize("worse_first", [True, False])
def test_pick_finds_the_worst_entry(figure, key, worse, milder, worse_first):
    entries = [("crdl_xor2_2", 50, 50, figures(**{key: worse})),
               ("crdl_xor2_1", 10, 10, figures(**{key: milder}))]
    if not worse_first:
        entries.reverse()
    assert rows(entries)[figure] == (worse, "crdl_xor2_2, CK high 50 ns, low 50 ns")


# VALUES PAST THE LIMITS

def test_values_past_limits_are_reported_unrounded(monkeypatch, capsys):
    past = figures(split_mv=50.01, min_level_pct=29.99, max_level_pct=80.01, eo_idle_pct=10.01)
    entries = [("crdl_xor2_1", 10, 10, past)]
    assert {k: v for k, (v, _) in rows(entries).items()} == dict(zip(FIGURES, [50.01, 29.99, 80.01, 10.01]))

    # Signoff judges the limits, so the script still exits 0.
    monkeypatch.setattr(precharge, "entries_of", lambda log, conf: entries)
    assert precharge.main([str(TYP)]) == 0
    out = capsys.readouterr().out
    for line in ("worst_split_mv = 50.01", "min_level_pct = 29.99", "max_level_pct = 80.01",
                 "worst_eo_idle_pct = 10.01"):
        assert line in out.splitlines()


# WHOLE LOGS

# The extracted crdl_xor2_1 at typ in reports/chain_state.md, as printed there, with the phase end of each
REPORTED = {
    "worst_split_mv": ("0.0174", 10),
    "min_level_pct": ("51.5", 10),
    "max_level_pct": ("58.0", 50),
    "worst_eo_idle_pct": ("1.06", 10),
}


def test_typ_log_prints_the_reported_figures(capsys):
    assert precharge.main([str(TYP)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines[::2]] == FIGURES
    for line, where in zip(lines[::2], lines[1::2]):
        figure, value = line.split(" = ")
        text, ns = REPORTED[figure]
        digits = len(text.split(".")[1])
        assert f"{float(value):.{digits}f}" == text, figure
        assert where == f"  from crdl_xor2_1, CK high {ns} ns, low {ns} ns", figure


@pytest.mark.parametrize("name", BROKEN)
def test_broken_log_gives_no_number(name, capsys):
    assert precharge.main([str(CASES / f"{name}.txt")]) == 1
    out, err = capsys.readouterr()
    assert "=" not in out
    assert err.startswith("precharge: ")


@pytest.mark.parametrize("apart_mv, code", [(4, 0), (6, 1)])
def test_unsettled_drivers_level(apart_mv, code, tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(drivers_apart(TYP.read_text(), apart_mv))
    assert precharge.main([str(log)]) == code
    out = capsys.readouterr().out
    assert ("=" in out) == (code == 0)
