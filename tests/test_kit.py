import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from yacrdl import kit, sim
from yacrdl.sim import CORNERS

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "kit"
TOY = CASES / "valid.lib"


def toy_table(cell, pin, name):
    c = kit.read(TOY).cell(cell)
    arc = next(a for a in c.arcs("timing") if a.pin == pin)
    return c.table(arc, name)


def kit_table(corner, cell, pin, when, kind, name):
    c = kit.read(kit.liberty_path(corner)).cell(cell)
    arc = next(a for a in c.arcs(kind) if a.pin == pin and a.when == when)
    return c.table(arc, name)


# TABLE LOOKUP ON THE MADE-UP LIBRARY
# toy_ab's A to Y cell_rise, in ps: index_1 (slew) 10, 50 ps; index_2 (load) 1, 5, 21 fF;
# rows 20 30 60 and 40 50 80.
@pytest.mark.parametrize("slew, load, value", [(10, 1, 20), (10, 21, 60), (50, 5, 50), (50, 21, 80)])
def test_node_gives_table_value(slew, load, value):
    assert toy_table("toy_ab", "A", "cell_rise").at(slew, load) == pytest.approx(value, rel=1e-12)


def test_midpoint_is_bilinear():
    # Load 13 fF is halfway from 5 to 21 fF: 30 + 0.5 * (60 - 30) = 45 ps at 10 ps slew and
    # 50 + 0.5 * (80 - 50) = 65 ps at 50 ps. Slew 20 ps is a quarter of the way: 45 + 0.25 * 20 = 50 ps.
    assert toy_table("toy_ab", "A", "cell_rise").at(20, 13) == pytest.approx(50, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(9.99, 5), (50.01, 5), (20, 0.999), (20, 21.01)])
def test_point_past_index_edge_is_refused(slew, load):
    with pytest.raises(kit.KitError, match="outside the table"):
        toy_table("toy_ab", "A", "cell_rise").at(slew, load)


def test_transposed_template_reads_the_same():
    # toy_swapped_axes holds toy_ab's A tables with load as variable_1.
    lib = kit.read(TOY)
    swapped = kit.figures(lib, "toy_swapped_axes", 13, 20)
    assert (swapped["rise_ps"], swapped["fall_ps"]) == pytest.approx((50, 25), rel=1e-12)


# WORST ARC, BOTH ORDERS
def test_worst_rise_from_first_arc():
    # toy_ab: A rises in 50 ps at (20 ps, 13 fF), B in 25 ps; both fall in 25 ps.
    f = kit.figures(kit.read(TOY), "toy_ab", 13, 20)
    assert (f["rise_ps"], f["rise_arc"]) == (pytest.approx(50), "A->Y")
    assert f["fall_ps"] == pytest.approx(25)
    assert (f["delay_ps"], f["delay_arc"]) == (pytest.approx(50), "A->Y, output rise")


def test_worst_fall_from_second_arc():
    # toy_ba: B falls in 50 ps, A in 25 ps; both rise in 25 ps.
    f = kit.figures(kit.read(TOY), "toy_ba", 13, 20)
    assert (f["fall_ps"], f["fall_arc"]) == (pytest.approx(50), "B->Y")
    assert f["rise_ps"] == pytest.approx(25)
    assert (f["delay_ps"], f["delay_arc"]) == (pytest.approx(50), "B->Y, output fall")


@pytest.mark.parametrize("cell, state", [("toy_ab", "A&B"), ("toy_ba", "!A&!B")])
def test_worst_leakage_both_orders(cell, state):
    # 3 and 7 nW in either order; the library's unit is 1 nW.
    f = kit.figures(kit.read(TOY), cell, 13, 20)
    assert (f["leakage_nw"], f["leakage_state"]) == (pytest.approx(7), state)


def test_toy_energy_by_hand():
    # At (20 ps, 13 fF), VDD 1 V, energy unit 1 V^2 * 1 fF = 1 fJ.
    # A has one group: rise 2 + 0.25 * 2 = 2.5, fall 6 + 0.25 * 2 = 6.5, mean 4.5 fJ.
    # B has states A (1 fJ) and !A (3 fJ); its default group (100 fJ) is not counted.
    # Internal (4.5 + 1 + 3) / 3 = 2.8333 fJ. Load 13 * 1^2 / 2 = 6.5 fJ.
    # Input: A's rise_capacitance 3 fF (not its capacitance 2.5 fF), B 5 fF twice:
    # (3 + 5 + 5) / 3 * 1^2 / 2 = 2.1667 fJ.
    f = kit.figures(kit.read(TOY), "toy_ab", 13, 20)
    assert f["energy_internal_fj"] == pytest.approx(8.5 / 3, rel=1e-9)
    assert f["energy_load_fj"] == pytest.approx(6.5, rel=1e-9)
    assert f["energy_input_fj"] == pytest.approx(13 / 6, rel=1e-9)
    assert f["energy_fj"] == pytest.approx(8.5 / 3 + 6.5 + 13 / 6, rel=1e-9)
    assert f["area_um2"] == 4.5


# BROKEN LIBRARIES
@pytest.mark.parametrize("case, reason", [
    ("garbled_number.lib", r"garbled_number\.lib:42: .*'5O' is not a number"),
    ("ragged_values.lib", "not 2 rows of 3"),
    ("missing_table.lib", "0 cell_fall tables"),
    ("missing_time_unit.lib", "no time_unit"),
    ("unknown_related_pin.lib", "related_pin C is not an input"),
    ("missing_capacitance.lib", "pin B of toy_ab has no capacitance"),
    ("unknown_axis.lib", "constrained_pin_transition"),
    ("unclosed_group.lib", "is not closed"),
    ("truncated.lib", r"truncated\.lib:42: .*is not closed"),
    ("garbled_syntax.lib", r"garbled_syntax\.lib:28: '\(' or ':' expected, found '4\.5'"),
    ("garbled_area.lib", r"garbled_area\.lib:28: area '4\.5O' is not a number"),
    ("empty.lib", "0 library groups, one expected"),
])
def test_broken_library_fails(case, reason):
    with pytest.raises(kit.KitError, match=reason):
        kit.figures(kit.Library(CASES / case), "toy_ab", 13, 20)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(kit.KitError, match="absent.lib"):
        kit.read(tmp_path / "absent.lib")
    with pytest.raises(kit.KitError, match="absent.lib"):
        kit.Library(tmp_path / "absent.lib")

    # not UTF-8
    latin = tmp_path / "latin.lib"
    latin.write_bytes((CASES / "valid.lib").read_bytes().replace(b"made-up", b"made\xe9up"))
    with pytest.raises(kit.KitError, match="latin.lib"):
        kit.Library(latin)


def test_missing_cell_fails():
    with pytest.raises(kit.KitError, match="no cell toy_nand"):
        kit.figures(kit.read(TOY), "toy_nand", 13, 20)


# THE KIT'S OWN LIBERTY
# Numbers read by hand from the typ Liberty, sg13g2_stdcell_typ_1p20V_25C, cell sg13g2_xor2_1.
# Timing group of A with when "!B", cell_rise, row of index_1 0.0966 ns (line 33246):
# "0.108702, 0.241829, ..." at index_2 0.001 and 0.0234 pF; row 0.174 ns (line 33247): "0.133612, 0.266107, ...".
RISE_NODE_PS = 241.829
RISE_NEIGHBOURS_PS = (108.702, 241.829, 133.612, 266.107)
# The same group's cell_fall, row 0.0966 ns (line 33272): "0.116582, 0.179129, ...".
FALL_NODE_PS = 179.129
# The other arcs' cell_rise at the node are 223.767 (A), 236.836 (B when !A) and 215.298 ps (B),
# and their cell_fall at most 176.361 ps, so the A when !B arc is the worst at the node both ways.


def test_kit_table_node():
    table = kit_table("typ", "sg13g2_xor2_1", "A", "!B", "timing", "cell_rise")
    assert table.at(96.6, 23.4) * 1e3 == pytest.approx(RISE_NODE_PS, rel=1e-9)
    f = kit.kit_figures("sg13g2_xor2_1", "typ", 23.4, 96.6)
    assert (f["rise_ps"], f["rise_arc"]) == (pytest.approx(RISE_NODE_PS, rel=1e-9), "A->X when !B")
    assert (f["fall_ps"], f["fall_arc"]) == (pytest.approx(FALL_NODE_PS, rel=1e-9), "A->X when !B")
    assert f["delay_ps"] == pytest.approx(RISE_NODE_PS, rel=1e-9)


def test_kit_interpolation_between_neighbours():
    table = kit_table("typ", "sg13g2_xor2_1", "A", "!B", "timing", "cell_rise")
    value = table.at(100, 5) * 1e3
    assert min(RISE_NEIGHBOURS_PS) < value < max(RISE_NEIGHBOURS_PS)
    assert kit.kit_figures("sg13g2_xor2_1", "typ", 5, 100)["rise_ps"] == pytest.approx(value, rel=1e-12)


def test_kit_energy_by_hand():
    # At the node (96.6 ps, 23.4 fF), typ, VDD 1.2 V. Internal energy in pJ (1 V^2 * 1 pF), second value of
    # each row of index_1 0.0966 ns: A when B rise 0.00518086 (line 33593), fall 0.00473439 (33606);
    # A when !B 0.00697337 (33623), 0.00861515 (33636); B when A 0.00425678 (33682), 0.00393211 (33695);
    # B when !A 0.00663575 (33712), 0.00765531 (33725).
    # Internal: 47.98372 fJ / 8 = 5.997965 fJ.
    # Load: 23.4 fF * 1.2^2 / 2 = 16.848 fJ.
    # Input: rise_capacitance of A 0.00581365 pF (line 33768) and B 0.00521677 pF (line 33777), each pin
    # in two of the four arcs: (5.81365 + 5.21677) / 2 * 1.44 / 2 = 3.9709512 fJ.
    f = kit.kit_figures("sg13g2_xor2_1", "typ", 23.4, 96.6)
    assert f["energy_internal_fj"] == pytest.approx(5.997965, rel=1e-6)
    assert f["energy_load_fj"] == pytest.approx(16.848, rel=1e-9)
    assert f["energy_input_fj"] == pytest.approx(3.9709512, rel=1e-6)
    assert f["energy_fj"] == pytest.approx(5.997965 + 16.848 + 3.9709512, rel=1e-6)


def test_kit_area_and_leakage():
    # area 14.5152 (line 33211); the worst leakage_power state is A&B&!X, 194.606 pW (line 33219).
    f = kit.kit_figures("sg13g2_xor2_1", "typ", 5, 100)
    assert f["area_um2"] == 14.5152
    assert (f["leakage_nw"], f["leakage_state"]) == (pytest.approx(0.194606, rel=1e-9), "A&B&!X")


@pytest.mark.parametrize("corner", list(CORNERS))
def test_kit_vdd_is_the_corner_supply(corner):
    assert kit.kit_figures("sg13g2_xnor2_1", corner, 5, 100)["vdd_v"] == CORNERS[corner]["vdd"]


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="no corner 'nokit'"):
        kit.kit_figures("sg13g2_xor2_1", "nokit", 5, 100)


def test_kit_without_liberty_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no Liberty file"):
        kit.kit_figures("sg13g2_xor2_1", "typ", 5, 100)


def test_command_line():
    done = subprocess.run([sys.executable, "-m", "yacrdl.kit", "sg13g2_xor2_1", "typ", "5", "100"],
                          cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ", 1) for line in done.stdout.splitlines())
    f = kit.kit_figures("sg13g2_xor2_1", "typ", 5, 100)
    assert set(lines) == set(f)
    assert float(lines["delay_ps"]) == pytest.approx(f["delay_ps"], rel=1e-5)

    done = subprocess.run([sys.executable, "-m", "yacrdl.kit", "sg13g2_xor9_1", "typ", "5", "100"],
                          cwd=REPO, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no cell sg13g2_xor9_1" in done.stderr


# SECOND SIMULATION, from the kit's SPICE netlist
# B is held low, so A drives the worst arc at 5 fF and 100 ps both ways. The Liberty slew is the 20 % to
# 80 % time, so the full ramp takes 100 ps / 0.6.
XOR_DECK = """* sg13g2_xor2_1, A to X with B low, 5 fF load, 100 ps input slew
.param ramp={100p/0.6}
VDD vdd 0 {vdd}
VSS vss 0 0
VB b 0 0
VA a 0 PWL(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
X1 x a b vdd vss sg13g2_xor2_1
CL x 0 5f
.tran 0.5p 7n
.meas tran rise_delay TRIG v(a) VAL={vdd/2} RISE=1 TARG v(x) VAL={vdd/2} RISE=1
.meas tran fall_delay TRIG v(a) VAL={vdd/2} FALL=1 TARG v(x) VAL={vdd/2} FALL=1
.meas tran a_slew TRIG v(a) VAL={0.2*vdd} RISE=1 TARG v(a) VAL={0.8*vdd} RISE=1
.meas tran q_vdd INTEG i(VDD) FROM=0.5n TO=6.5n
.meas tran q_a INTEG i(VA) FROM=0.5n TO=3.5n
.end
"""


def measure(log, name):
    m = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert m, f"no measure {name} in the log"
    return float(m.group(1))


def test_xor2_against_ngspice(tmp_path):
    spice = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    log = sim.run(XOR_DECK, spice, tmp_path / "xor2", "typ")
    vdd = CORNERS["typ"]["vdd"]
    assert measure(log, "a_slew") == pytest.approx(100e-12, rel=0.01)

    f = kit.kit_figures("sg13g2_xor2_1", "typ", 5, 100)
    assert f["rise_arc"] == f["fall_arc"] == "A->X when !B"
    assert measure(log, "rise_delay") * 1e12 == pytest.approx(f["rise_ps"], rel=0.15)
    assert measure(log, "fall_delay") * 1e12 == pytest.approx(f["fall_ps"], rel=0.15)

    # Over one rise and one fall of X, VDD gives the arc's two internal energies and C_load * VDD^2 once.
    rise = kit_table("typ", "sg13g2_xor2_1", "A", "!B", "internal_power", "rise_power").at(100, 5)
    fall = kit_table("typ", "sg13g2_xor2_1", "A", "!B", "internal_power", "fall_power").at(100, 5)
    liberty_fj = (rise + fall) * 1e3 + 5 * vdd ** 2
    assert -vdd * measure(log, "q_vdd") * 1e15 == pytest.approx(liberty_fj, rel=0.15)

    # A driver fed from VDD gives A's charge at VDD on the rising edge, once in two evaluations.
    cap_a = kit.read(kit.liberty_path("typ")).cell("sg13g2_xor2_1").input_cap("A")
    assert -vdd * measure(log, "q_a") * 1e15 == pytest.approx(cap_a * vdd ** 2, rel=0.15)
