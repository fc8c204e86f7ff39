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
    """The log with the drivers' level of the last pass moved off the mean precharge level."""
    block = text.split("end 1 high 10n low 10n pass 3")[1]
    block = block.split("chain: end of pass")[0]
    levels = [float(v) for v in re.findall(r"^c1_lxn?_\d +=\s+(\S+)", block, re.M)]
    vpf = (sum(levels) / len(levels) + millivolts * 1e-3) / 1.2
    return re.sub(r"(end 1 high 10n low 10n pass 3 vpf )\S+", rf"\g<1>{vpf!r}", text)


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

# The listing's figures, read by hand from its lines (the last pass, with the hold run): the split at
# the end of the CK high after the idle CK low at 10 ns (X 823.4258 mV, X_N 1295.482 mV), the lowest
# level, X before that idle CK low (627.1973 mV), the highest, X_N after the second 50 ns idle CK low
# (1299.595 mV), and the idle EO at 10 ns (6.884165 mV).
REPORTED = {
    "worst_split_mv": ("472.0562", "crdl_xor2_1, CK high 10 ns, low 10 ns"),
    "min_level_pct": ("52.27", "crdl_xor2_1, CK high 10 ns, low 10 ns"),
    "max_level_pct": ("108.30", "crdl_xor2_1, CK high 10 ns, low 10 ns"),
    "worst_eo_idle_pct": ("0.5737", "crdl_xor2_1, CK high 10 ns, low 10 ns"),
}


def calm(block):
    """The last pass with each read after an idle CK low set to the read before it: the listing's cell,
    the layout of commit bea652d with the thin-oxide restore, does not hold its precharge through an
    idle CK low (DR-30), and those reads would be the worst. The read at the start of the second long
    idle CK low is the read after the first; with held inputs the cell still splits 77 mV at the hold
    run's first read, which follows the long idle CK lows, and it is set to the second's."""
    calmed = {"aidle": "idle", "awidle": "widle", "w2idle": "widle", "aw2idle": "widle", "alidle": "lidle"}
    reads = [(side, after, before) for after, before in calmed.items() for side in ("lx", "lxn", "hlx", "hlxn")]
    for side, after, before in reads + [("hlx", "l1", "l2"), ("hlxn", "l1", "l2")]:
        value = re.search(rf"^c1_{side}_{before} +=\s+(\S+)", block, re.M).group(1)
        block = re.sub(rf"^(c1_{side}_{after} +=\s+)\S+", rf"\g<1>{value}", block, count=1, flags=re.M)
    return block


def test_typ_log_prints_the_reported_figures(capsys):
    assert precharge.main([str(TYP)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines[::2]] == FIGURES
    for line, where in zip(lines[::2], lines[1::2]):
        figure, value = line.split(" = ")
        text, place = REPORTED[figure]
        digits = len(text.split(".")[1])
        assert f"{float(value):.{digits}f}" == text, figure
        assert where == f"  from {place}", figure


def test_the_cell_with_held_inputs_is_judged_too(tmp_path, capsys):
    # A split of 30 mV in the held cell's first vector of end 1 is the worst of the log
    text = TYP.read_text()
    block_start = text.index("end 1 high 10n low 10n pass 3")
    head, block = text[:block_start], calm(text[block_start:])
    block = re.sub(r"^c1_hlxn_1 +=\s+\S+", "c1_hlxn_1           =  6.500000e-01", block, count=1, flags=re.M)
    block = re.sub(r"^c1_hlx_1 +=\s+\S+", "c1_hlx_1            =  6.200000e-01", block, count=1, flags=re.M)
    log = tmp_path / "run.log"
    log.write_text(head + block)
    assert precharge.main([str(log)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert float(lines[0].split(" = ")[1]) == pytest.approx(30.0)
    assert lines[1] == "  from crdl_xor2_1 with inputs held, CK high 10 ns, low 10 ns"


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
