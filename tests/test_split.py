import json
from pathlib import Path

import pytest

from yacrdl import bench, chain, cli, split

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "split"
HAND = CASES / "hand_cell.sp"
LISTING = (CASES / "hand_typ.txt").read_text()
# A sized crdl_xor2_1 with the gated restore, so that every role of a branch is there
SIZED = CASES / "gated_restore.cdl"
CELL = "crdl_xor2_1"
CONF = bench.settings(REPO / bench.SETTINGS)
VDD = 1.2


def last_pass(text, change):
    """The listing with change applied to each line of the last pass."""
    lines, inside = text.splitlines(), False
    for i, line in enumerate(lines):
        if line.startswith("chain: c1 "):
            inside = f" pass {CONF['passes']} " in line
        elif line.startswith("chain: "):
            inside = False
        elif inside:
            lines[i] = change(line)
    return "\n".join(line for line in lines if line is not None) + "\n"


def measure(text, name):
    _, passes = chain.parse(text)
    return chain.final_passes(passes, CONF["passes"])[1].meas[name]


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("split") / "hand"
    split.run(CELL, HAND, folder)
    return json.loads((folder / "split.json").read_text())


# BRANCHES AND AMMETERS
def test_branches_of_the_sized_cell():
    pl = split.plan(SIZED)
    got = {b.device: (b.terminal, b.net, b.node, b.role) for b in pl.branches}
    assert got == {
        "XMP1": ("s", "VDD", "X", "supply"), "XMP2": ("s", "VDD", "X_N", "supply"),
        "XMP3": ("s", "VDD", "EO", "supply"), "XMP4": ("s", "VDD", "EO", "supply"),
        "XMP7A": ("s", "VDD", "S", "supply"), "XMP7B": ("s", "VDD", "S", "supply"),
        "XMP5": ("s", "S", "X", "restore"), "XMP6": ("s", "S", "X_N", "restore"),
        "XMN2": ("d", "X", "T", "inner"), "XMN3": ("d", "X_N", "T", "inner"),
        "XMN6": ("d", "EO", "H", "inner"),
    }


def test_each_branch_gets_one_ammeter_on_its_terminal():
    pl = split.plan(SIZED)
    text = split.probed(pl)
    sources = [line.split() for line in text.splitlines() if line.startswith("Vsplit_")]
    assert len(sources) == len(pl.branches)
    assert ["Vsplit_xmp1_s", "VDD", "split_xmp1_s", "0"] in sources
    assert ["Vsplit_xmp5_s", "S", "split_xmp5_s", "0"] in sources
    assert ["XMP1", "X", "X_N", "split_xmp1_s", "VDD"] in [line.split()[:5] for line in text.splitlines()]


def test_the_restore_option_none_leaves_out_s():
    pl = split.plan(CASES / "restore_none.sp")
    assert "S" not in pl.nets and "S" not in pl.terminals
    assert {b.role for b in pl.branches} == {"supply", "inner"}
    assert {b.node for b in pl.branches if b.role == "supply"} == {"X", "X_N", "EO"}


def test_a_missing_node_fails():
    with pytest.raises(split.SplitError, match="no node H"):
        split.plan(CASES / "no_node_h.sp")


def test_a_resistor_in_the_netlist_fails():
    with pytest.raises(split.SplitError, match="C-only"):
        split.plan(CASES / "with_resistor.sp")


def test_the_command_fails_on_a_missing_node(tmp_path):
    assert cli.main(["split", CELL, str(CASES / "no_node_h.sp"), str(tmp_path / "run")]) == 1


# DECK
def test_the_split_adds_lines_to_the_chain_deck_and_changes_none():
    ends = (bench.phases(CELL)[0],)
    plain = bench.chain_deck(CELL, ends, CONF, subckt="split_hand")
    inst, pins = split.under_test(plain, bench.FAMILIES["crdl_xor2"].ports)
    assert inst == "xc1_c" and pins["X_N"] == "c1_xn" and pins["CK"] == "c1_ckc"
    extra = split.extra_lines(split.plan(HAND), inst, pins, split.legal_periods(CELL, ends, CONF))
    deck = bench.chain_deck(CELL, ends, CONF, subckt="split_hand", extra=extra)
    at = deck.index("\n.control\n")
    assert deck[:at].rstrip("\n").endswith("\n".join(extra))
    assert deck.replace("\n\n" + "\n".join(extra), "", 1) == plain


# THE HAND CELL
# Each of X and X_N holds 50 fF and the bench's 5 fF load, and S holds 50 fF. All three rise from VSS
# to VDD once a period, so each takes C VDD. The devices add about 2 fF to each node.
@pytest.mark.parametrize("node, farads", [("X", 55e-15), ("X_N", 55e-15), ("S", 50e-15)])
def test_hand_cell_against_c_times_vdd(hand_run, node, farads):
    hand = farads * VDD * 1e15
    assert hand_run["mean"]["rows_fc"][node]["charge"] == pytest.approx(hand, rel=0.1)


@pytest.mark.parametrize("node", ["X", "X_N", "S"])
def test_hand_cell_by_branch_against_capacitance_times_swing(hand_run, node):
    figures = hand_run["mean"]["nodes"][node]
    assert figures["measured"] == pytest.approx(figures["estimate"], rel=0.05)


def test_hand_cell_rows_add_up_to_the_bench(hand_run):
    mean, vdd = hand_run["mean"], hand_run["vdd"]
    summed = sum(row["charge"] for row in mean["rows_fc"].values()) * vdd
    assert summed == pytest.approx(mean["energy_fj"], rel=1e-6)
    assert abs(mean["rows_fc"]["VDD"]["charge"]) < 0.01


# THE LOG
def test_the_listing_gives_each_row_from_its_ammeters():
    found = split.figures(LISTING, split.plan(HAND), CONF, CELL)
    first = found["vectors"][0]["rows_fc"]

    def q(name):
        return measure(LISTING, f"c1_sq_{name}") * 1e15

    assert first["X"]["charge"] == pytest.approx(q("xmp1_s_1b") - q("xmp1_s_1a"))
    # the restore counts in CK low only, for X_N and against S
    assert first["X_N"]["charge"] == pytest.approx(q("xmp6_s_1b") - q("xmp6_s_1m"))
    assert first["S"]["charge"] == pytest.approx(q("xmp7_s_1b") - q("xmp7_s_1a") - (q("xmp6_s_1b") - q("xmp6_s_1m")))


def test_a_missing_measure_fails():
    text = last_pass(LISTING, lambda line: None if line.startswith("c1_sq_xmp6_s_3b ") else line)
    with pytest.raises(chain.ChainError, match="no measure c1_sq_xmp6_s_3b"):
        split.figures(text, split.plan(HAND), CONF, CELL)


def test_a_garbled_line_fails():
    # a letter O for a zero in S's swing
    def garble(line):
        name, _, value = line.partition("=")
        return f"{name}={value.replace('0', 'O', 1)}" if name.strip() == "c1_sv_s_2end" else line

    text = last_pass(LISTING, garble)
    assert text != LISTING
    with pytest.raises(chain.ChainError, match="not a number"):
        split.figures(text, split.plan(HAND), CONF, CELL)
