import random
import re
import shutil
from pathlib import Path

import pytest

from yacrdl import blocksim, kit
from yacrdl.blocksim import BlockSimError, Hold

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests/cases/blocksim"
SETTINGS = REPO / "benches/block_function.toml"


def toy():
    return blocksim.settings(CASES / "settings.toml"), blocksim.libraries([CASES / "cells.lib"])


def toy_circuit(text=None):
    conf, libs = toy()
    netlist = blocksim.parse(text if text is not None else (CASES / "valid.v").read_text(), "toy.v")
    return conf, libs, netlist, blocksim.circuit(netlist, libs, CASES / "extracted")


# SETTINGS
def test_words_are_the_committed_draw():
    conf = blocksim.settings(SETTINGS)
    draw = random.Random(conf["seed"])
    assert conf["words"] == [[draw.randrange(256) for _ in range(3)] for _ in range(8)]


@pytest.mark.parametrize("old, new, message", [
    ("width = 2", "width = 1", "word 1 is not 3 values of 1 bits"),
    ("bit = 0", "bit = 2", "bit 2 is not a bit of a 2-bit word"),
    ("read_after_ns = 4", "read_after_ns = 5", "read_after_ns < high_ns < period_ns"),
    ("ck_fall_ns = 5", "ck_fall_ns = 41", "the hazard's CK low ends after the run stops at 45 ns"),
    ("step_ps = 20", "step_ps = \"20\"", "step_ps is missing or not a number"),
    ("[hazard]", "[other]", "no [hazard] table"),
])
def test_faulty_settings_fail(tmp_path, old, new, message):
    text = (CASES / "settings.toml").read_text()
    assert old in text
    (tmp_path / "settings.toml").write_text(text.replace(old, new))
    with pytest.raises(BlockSimError, match=re.escape(message)):
        blocksim.settings(tmp_path / "settings.toml")


# NETLIST
def test_netlist_reads_bus_bits_escaped_names_and_unconnected_pins():
    netlist = blocksim.read_netlist(CASES / "valid.v")
    assert netlist.module == "toy_block"
    assert list(netlist.ports) == ["clk", "rst_n", "a", "b", "c", "y", "y_n"]
    assert netlist.bits("a") == ["a[0]", "a[1]"]
    assert netlist.bits("sum") == ["sum[2]", "sum[3]"]
    cells = {i.name: i for i in netlist.instances}
    assert cells["bit_[0].rank_2"].pins["A"] == "a[0]"
    assert cells["bit_[0].rank_2"].pins["X"] == "\\bit_[0].x2"
    assert cells["bit_[0].rank_2"].pins["EO"] is None
    assert cells["bit_[0].reg_y"].pins["Q_N"] is None
    assert netlist.assigns == [("y_n[0]", "sum[2]", netlist.assigns[0][2])]


def test_fillers_are_left_out_and_counted():
    built = toy_circuit()[3]
    assert built.left_out == {"toy_fill_1": 2}
    assert list(built.cells) == ["toy_crdl_1", "toy_dff_1", "toy_inv_1"]
    assert "FILLER_0_0" not in [i.name for i in built.instances]


def test_deck_ties_assigns_supplies_and_unconnected_outputs():
    conf, libs, _, built = toy_circuit()
    hazard = blocksim.extraction(libs, "toy_crdl_1", CASES / "extracted")
    text = blocksim.deck(built, conf, "slow", hazard)
    lines = text.splitlines()
    assert lines[0].startswith("* block function check of toy_block at slow_1p08V_125C")
    assert "* BLOCK: 6 cells; left out, with no signal pin: toy_fill_1 2" in lines
    assert "Xbit__0__reg_y y_0_ nc_bit__0__reg_y_q_n clk bit__0__x2 rst_n vdd 0 toy_dff_1" in lines
    # sum[2] is y_n[0] through the assign; net1 is driven and read by nothing else
    assert "Xbit__0__reg_y_n y_n_0_ net1 clk bit__0__x2_n rst_n vdd 0 toy_dff_1" in lines
    assert "Xhazard hz_a hz_a_n hz_b hz_b_n hz_ck hz_ei hz_eo hz_x hz_x_n vdd 0 toy_crdl_1" in lines
    assert "Vb_1 b_1_ 0 PWL(0n {vdd} 11n {vdd} 11.1n 0)" in lines
    # word 2 is 3 ^ 0 ^ 2 = 1: bit 0 high, so D of the capture of X leaves it falling
    assert ".meas tran lead0_2 trig v(clk) val={0.5*vdd} rise=1 td=27.5n targ v(bit__0__x2) val={0.9*vdd} " \
           "fall=1 td=27.5n" in lines
    assert "tran 10p 45n 0 20p" in lines


@pytest.mark.parametrize("name, message", [
    ("garbled_line.v", "garbled_line.v:21: ')' expected, found ','"),
    ("no_extraction.v", "no extraction of toy_buf_1"),
    ("unconnected_input.v", "input RESET_B of bit_[0].reg_y (toy_dff_1) is not connected"),
    ("bit_outside_range.v", "sum[1] is outside sum[3:2]"),
])
def test_faulty_netlist_fails(name, message):
    conf, libs = toy()
    with pytest.raises(BlockSimError, match=re.escape(message)):
        blocksim.prepare(CASES / name, conf, libs, CASES / "extracted")


@pytest.mark.parametrize("old, new, message", [
    (".A(clk), .Y(ck)", "clk, ck", "ck_lag connects a pin by position"),
    (".A(c[1]), .Y(y[1])", ".A(d[1]), .Y(y[1])", "net d is not declared"),
    (".A(c[1]), .Y(y[1])", ".A(c), .Y(y[1])", "vector c is connected whole"),
    (".A(c[1]), .Y(y[1])", ".A(1'b0), .Y(y[1])", "constant 1'b0 is not read"),
    (".A(c[1]), .Y(y[1])", ".A({c[1]}), .Y(y[1])", "a concatenation is not read"),
    (".A(c[1]), .Y(y[1])", ".A(c[1]), .Y(ck)", "net ck is driven by ck_lag/Y and bit_[1].invert/Y"),
    (".A(c[1]), .Y(y[1])", ".A(net1), .Y(y[1])", None),
    (".A(c[1]), .Y(y[1])", ".A(sum[3]), .Y(y[1])", "net sum[3] reaches bit_[1].invert/A but nothing drives it"),
    (".A(c[1]), .Y(y[1])", ".A(c[1]), .Y(y[1]), .Z(ck)", "connects Z, which is no signal pin of toy_inv_1"),
    ("toy_inv_1 ck_lag", "toy_nand_1 ck_lag", "cell toy_nand_1 is in none of the Liberty files"),
    ("toy_fill_1 FILLER_0_1 ()", "toy_fill_1 FILLER_0_1 (.A(clk))", "FILLER_0_1 connects pins of toy_fill_1"),
    ("endmodule", "endmodule\nmodule other(); endmodule", "text after endmodule"),
    ("endmodule", "", "no endmodule"),
    ("  wire ck;", "  wire ck;\n  wire ck;", "wire ck is declared twice"),
    ("  wire [1:0] a;", "  wire [2:0] a;", "a is declared with two ranges"),
    ("  input clk;", "  input clk;\n  reg r;", "toy.v:3: a reg statement is not read"),
])
def test_netlist_fault_fails_by_name(old, new, message):
    text = (CASES / "valid.v").read_text()
    assert old in text
    if message is None:
        # net1 is driven by a Q_N pin, so reading it is legal
        toy_circuit(text.replace(old, new))
        return
    with pytest.raises(BlockSimError, match=re.escape(message)):
        toy_circuit(text.replace(old, new))


def test_extraction_without_its_liberty_pins_fails(tmp_path):
    shutil.copytree(CASES / "extracted", tmp_path, dirs_exist_ok=True)
    (tmp_path / "toy_inv_1.spice").write_text(".subckt toy_inv_1 Y VDD VSS\n.ends\n")
    conf, libs = toy()
    with pytest.raises(BlockSimError, match="toy_inv_1 has no port A, which Liberty gives"):
        blocksim.prepare(CASES / "valid.v", conf, libs, tmp_path)


# HOLD
@pytest.mark.parametrize("cell", ["toy_dff_1", "toy_dff_2"])
@pytest.mark.parametrize("transition, value, table, related", [
    (20, 5, "rise_constraint", 20),      # column 20 ps: the rise table's 5 ps is the greatest
    (20.1, 9, "fall_constraint", 50),    # just past 20 ps takes column 50 ps, where the fall table's 9 ps is
    (50, 9, "fall_constraint", 50),
    (200, 12, "rise_constraint", 200),
])
def test_hold_is_the_greatest_of_the_column_at_or_above(cell, transition, value, table, related):
    hold = blocksim.hold_time(kit.read(CASES / "cells.lib"), cell, transition)
    assert (hold.ps, hold.table, hold.related_ps, hold.constrained_ps) == (value, table, related, 10)


def test_hold_past_the_table_fails():
    with pytest.raises(BlockSimError, match="a CLK transition of 200.1 ps is past the table's last, 200 ps"):
        blocksim.hold_time(kit.read(CASES / "cells.lib"), "toy_dff_1", 200.1)


def test_cell_without_hold_arc_fails():
    with pytest.raises(BlockSimError, match="toy_inv_1 has no pin D"):
        blocksim.hold_time(kit.read(CASES / "cells.lib"), "toy_inv_1", 20)


# WORDS
def test_captured_word_and_unresolved_bit():
    vdd = 1.2
    assert blocksim.captured([1.19, 0.0, 1.2, 0.01], vdd) == (0b0101, "0101")
    assert blocksim.captured([0.24, 0.0], vdd) == (0, "00")
    assert blocksim.captured([0.25, 0.0], vdd) == (None, "0x")
    assert blocksim.captured([0.95, 0.0], vdd) == (None, "0x")
    assert blocksim.captured([0.97, 0.0], vdd) == (1, "01")


# LOGS
# typ.txt and slow.txt are the listings of the block's run on the hand netlist (tests/cases/README.md)
HOLD = Hold("sg13g2_dfrbp_1", 70.0, 516.36, 18.6, "fall_constraint")


def run_folder(tmp_path, edit=None, corners=("typ", "slow")):
    for key in corners:
        text = (CASES / f"{key}.txt").read_text()
        if edit:
            text = edit(key, text)
        (tmp_path / key).mkdir(parents=True, exist_ok=True)
        (tmp_path / key / "run.log").write_text(text)
    return tmp_path


def set_measure(text, name, value):
    new, count = re.subn(rf"^{name}(\s+)=\s+\S+", lambda m: f"{name}{m.group(1)}=  {value}", text, flags=re.M)
    assert count == 1
    return new


def value_of(text, name):
    return float(re.search(rf"^{name}\s+=\s+(\S+)", text, re.M).group(1))


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# rows\n" + "".join(f"{row}   a reason\n" for row in rows))
    return path


def check(folder, rows=None, hold=HOLD):
    return blocksim.check(folder, blocksim.settings(SETTINGS), rows, hold_of=lambda cell, ps: hold)


def test_every_word_matches_at_both_corners(tmp_path, capsys):
    assert check(run_folder(tmp_path)) == []
    out = capsys.readouterr().out
    assert "blocksim: typ_1p20V_25C: every word matched" in out
    assert "blocksim: slow_1p08V_125C: every word matched" in out
    assert "| 5 | 11110000 | 10111101 | 00000000 | 01001101 | 01001101 | 10110010 | pass |" in out


def test_kit_hold_from_the_command_line(tmp_path, capsys):
    folder = run_folder(tmp_path)
    assert blocksim.main(["--settings", str(SETTINGS), "check", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "| hold of sg13g2_dfrbp_1 (hold_rising, CLK to D), fall_constraint | 69.6 | related 516.4 ps" in out


def flip(text, name):
    value = value_of(text, name)
    return set_measure(text, name, f"{1.2 - value:.6e}")


def test_one_wrong_bit_is_a_mismatch(tmp_path, capsys):
    folder = run_folder(tmp_path, lambda key, text: flip(text, "w3_o0_b5") if key == "slow" else text)
    problems = check(folder)
    assert problems == ["slow_1p08V_125C: words 3 do not match"]
    assert "| 3 | 00001100 | 00010011 | 00110011 | 00101100 | 00001100 | 11010011 | mismatch |" in \
        capsys.readouterr().out


def test_y_n_equal_to_y_is_a_mismatch(tmp_path):
    def same(key, text):
        for i in range(8):
            text = set_measure(text, f"w2_o1_b{i}", f"{value_of(text, f'w2_o0_b{i}'):.6e}")
        return text
    assert check(run_folder(tmp_path, same)) == [
        "typ_1p20V_25C: words 2 do not match", "slow_1p08V_125C: words 2 do not match"]


def test_missing_corner_fails(tmp_path):
    problems = check(run_folder(tmp_path, corners=("typ",)))
    assert len(problems) == 1 and "slow/run.log" in problems[0]


def test_listed_mismatch_passes_and_says_so(tmp_path, capsys):
    folder = run_folder(tmp_path / "run", lambda key, text: flip(text, "w3_o0_b5"))
    rows = pending(tmp_path, "block:function:typ_1p20V_25C", "block:function:slow_1p08V_125C")
    assert check(folder, rows) == []
    assert "blocksim: slow_1p08V_125C: words 3 do not match; a listed miss (block:function:slow_1p08V_125C)" in \
        capsys.readouterr().out


def test_unlisted_corner_of_a_mismatch_fails(tmp_path):
    folder = run_folder(tmp_path / "run", lambda key, text: flip(text, "w3_o0_b5"))
    assert check(folder, pending(tmp_path, "block:function:typ_1p20V_25C")) == [
        "slow_1p08V_125C: words 3 do not match"]


def test_listed_row_without_mismatch_fails(tmp_path):
    folder = run_folder(tmp_path / "run")
    assert check(folder, pending(tmp_path, "block:function:slow_1p08V_125C")) == [
        "slow_1p08V_125C: the function holds: remove the pending row block:function:slow_1p08V_125C"]


def test_listed_lead_within_the_hold_passes_and_says_so(tmp_path, capsys):
    hold = Hold("sg13g2_dfrbp_1", least_lead("typ") + 1, 516.36, 18.6, "fall_constraint")
    rows = pending(tmp_path, "block:lead:typ_1p20V_25C")
    assert check(run_folder(tmp_path / "run"), rows, hold) == []
    assert "within the hold time of" in capsys.readouterr().out


def test_pending_row_of_unknown_corner_fails(tmp_path):
    with pytest.raises(BlockSimError, match="block:function:typ is not block:function:CORNER"):
        check(run_folder(tmp_path / "run"), pending(tmp_path, "block:function:typ"))


def least_lead(key):
    text = (CASES / f"{key}.txt").read_text()
    return min(value_of(text, f"lead{k}_{w}") for k in (0, 1) for w in range(1, 9)) * 1e12


@pytest.mark.parametrize("key", ["typ", "slow"])
@pytest.mark.parametrize("past, fails", [(-0.01, False), (0.01, True)])
def test_lead_against_hold_just_past_each_side(tmp_path, key, past, fails):
    hold = Hold("sg13g2_dfrbp_1", least_lead(key) + past, 516.36, 18.6, "fall_constraint")
    problems = check(run_folder(tmp_path), hold=hold)
    corner = blocksim.CORNERS[key]["name"]
    assert any(p.startswith(f"{corner}: D of capture") and "within the hold time" in p for p in problems) == fails


def test_least_lead_in_either_order(tmp_path):
    conf = blocksim.settings(SETTINGS)
    text = (CASES / "typ.txt").read_text()
    low, high = value_of(text, "lead0_2"), value_of(text, "lead1_7")
    assert low < high == min(value_of(text, f"lead{k}_{w}") for k in (0, 1) for w in range(1, 9) if (k, w) != (0, 2))
    for first, second in (("lead0_2", "lead1_7"), ("lead1_7", "lead0_2")):
        edited = set_measure(set_measure(text, first, f"{low:.6e}"), second, f"{high:.6e}")
        (tmp_path / "run.log").write_text(edited)
        verdict = blocksim.judge_corner(blocksim.read_log(tmp_path / "run.log"), conf, lambda cell, ps: HOLD)
        assert (verdict.worst.capture, verdict.worst.word) == ((0, 2) if first == "lead0_2" else (1, 7))
        assert verdict.worst.ps == pytest.approx(low * 1e12)


def test_least_ck_lead_in_either_order(tmp_path):
    conf = blocksim.settings(SETTINGS)
    text = (CASES / "typ.txt").read_text()
    for word in (3, 5):
        (tmp_path / "run.log").write_text(set_measure(text, f"cklead_{word}", "7.000000e-10"))
        verdict = blocksim.judge_corner(blocksim.read_log(tmp_path / "run.log"), conf, lambda cell, ps: HOLD)
        assert (verdict.ck.word, verdict.ck.ck_ps) == (word, pytest.approx(700))


@pytest.mark.parametrize("cells", [("toy_slow", "toy_fast"), ("toy_fast", "toy_slow")])
def test_greater_hold_of_two_capture_cells_stands(tmp_path, cells):
    holds = {"toy_fast": Hold("toy_fast", 50.0, 516.36, 18.6, "rise_constraint"),
             "toy_slow": Hold("toy_slow", 80.0, 516.36, 18.6, "fall_constraint")}
    text = (CASES / "typ.txt").read_text()
    for k, cell in enumerate(cells):
        text = re.sub(rf"^blocksim: capture {k} \S+", f"blocksim: capture {k} {cell}", text, flags=re.M)
    (tmp_path / "run.log").write_text(text)
    verdict = blocksim.judge_corner(blocksim.read_log(tmp_path / "run.log"), blocksim.settings(SETTINGS),
                                    lambda cell, ps: holds[cell])
    assert verdict.hold.cell == "toy_slow"


def test_d_off_its_rail_at_the_edge_is_a_lead_failure(tmp_path):
    folder = run_folder(tmp_path, lambda key, text: set_measure(text, "level0_4", "1.300000e-01")
                        if key == "typ" else text)
    assert check(folder) == ["typ_1p20V_25C: D of capture 0 stood at 0.130 V at the edge of word 4, "
                             "not within 10 % of VDD of 0 V"]


@pytest.mark.parametrize("edit, message", [
    (lambda t: set_measure(t, "w4_o1_b2", "1.1O0000e+00"), "'1.1O0000e+00' is not a number"),
    (lambda t: set_measure(t, "lead1_4", "failed"), "measure lead1_4 failed"),
    (lambda t: re.sub(r"^hz_eo_a .*\n", "", t, flags=re.M), "no measure hz_eo_a"),
    (lambda t: re.sub(r"^hz_eo80 .*\n", "", t, flags=re.M), "no measure hz_eo80"),
    (lambda t: t.replace("blocksim: done\n", ""), "the run did not finish"),
    (lambda t: t[:t.index("blocksim: end")], "the run did not finish"),
    (lambda t: re.sub(r"blocksim: end \S+", "blocksim: end 9.0E-08", t), "stopped at 90 ns of 95 ns"),
    (lambda t: t.replace("blocksim: stop", "doAnalyses: TRAN:  Timestep too small\nblocksim: stop"),
     "Timestep too small"),
    (lambda t: re.sub(r"blocksim: word 3 12 ", "blocksim: word 3 13 ", t), "its words are not the settings' words"),
    (lambda t: re.sub(r"^(w1_o0_b0 .*\n)", r"\1\1", t, flags=re.M), "w1_o0_b0 is printed twice"),
    (lambda t: t.replace("typ_1p20V_25C", "slow_1p08V_125C"), "a run at slow_1p08V_125C, not typ_1p20V_25C"),
    (lambda t: re.sub(r"^blocksim: capture 1 .*\n", "", t, flags=re.M), "no corner, stop or two capture lines"),
])
def test_garbled_or_unfinished_log_fails(tmp_path, edit, message):
    folder = run_folder(tmp_path, lambda key, text: edit(text) if key == "typ" else text)
    problems = check(folder)
    assert len(problems) == 1 and message in problems[0], problems


def test_hazard_crossing_that_never_comes_is_reported(tmp_path, capsys):
    def never(key, text):
        return re.sub(r"^hz_eo80 .*$", "Error: measure  hz_eo80  trig(TARG) : out of interval\n"
                      " .meas tran hz_eo80 trig v(hz_b) val={0.5*vdd} rise=1 targ v(hz_eo) val={0.8*vdd} rise=1 "
                      "failed!", text, flags=re.M)
    assert check(run_folder(tmp_path, never)) == []
    assert "| after B rises: X, X_N to 20 %, EO to 80 % | 60 ps | 58 ps | not crossed |" in capsys.readouterr().out


def test_hazard_figures_are_reported(tmp_path, capsys):
    check(run_folder(tmp_path))
    out = capsys.readouterr().out
    assert "| DR-26, crdl_xor2_1 | X (V) | X_N (V) | EO (V) |" in out
    assert re.search(r"\| A rising, 1 ns after B \| 0\.\d{3} \| 0\.\d{3} \| 1\.\d{3} \|", out)


def test_needed_cells_come_from_the_netlist_before_any_extraction(tmp_path):
    # the cells a run needs are known before signoff extract has written any of them
    conf, libs = toy()
    names = blocksim.needed_cells(CASES / "valid.v", conf, libs)
    assert conf["hazard"]["cell"] in names
    assert not any(blocksim.liberty_cell(libs, name).pins == {} for name in names)
    assert set(names) <= {i.cell for i in blocksim.read_netlist(CASES / "valid.v").instances} | {conf["hazard"]["cell"]}
    assert blocksim.main(["--settings", str(CASES / "settings.toml"), "cells", str(CASES / "valid.v"),
                          "--liberty", str(CASES / "cells.lib"), "--extracted", str(tmp_path / "none")]) == 0
