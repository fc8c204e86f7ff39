"""Reading the hand CDL of crdl_xor2: the sized CDL reproduces, the cell reads whole, bad CDLs are refused."""

from pathlib import Path

import pytest

from yacrdl.netlist import NetlistError, check_pins, read, sized_text

REPO = Path(__file__).resolve().parents[1]
HAND = REPO / "cells/crdl_xor2/crdl_xor2.cdl"
PORTS = "A A_N B B_N CK EI EO X X_N VDD VSS".split()


def variant(tmp_path, old, new):
    """The hand CDL with one edit, written to tmp_path."""
    text = HAND.read_text()
    assert old in text
    path = tmp_path / "crdl_xor2.cdl"
    path.write_text(text.replace(old, new, 1))
    return path


def refused(path):
    with pytest.raises(NetlistError) as e:
        read(path)
    return str(e.value)


def test_sized_cdl_reproduces(monkeypatch):
    # The generated header names the hand CDL by the path given, so give it as the Makefile does.
    monkeypatch.chdir(REPO)
    committed = Path("cells/crdl_xor2/crdl_xor2_1.cdl").read_text()
    assert sized_text("cells/crdl_xor2/crdl_xor2.cdl", "crdl_xor2_1") == committed


def test_hand_cdl_reads_whole():
    cell = read(HAND)
    assert cell.ports == PORTS
    assert len(cell.devices) == 15
    assert all(d.group for d in cell.devices)
    assert cell.directions == {"A": "INPUT", "A_N": "INPUT", "B": "INPUT", "B_N": "INPUT", "CK": "INPUT",
                               "EI": "INPUT", "EO": "OUTPUT", "X": "OUTPUT", "X_N": "OUTPUT",
                               "VDD": "POWER", "VSS": "GROUND"}


# Each bad hand CDL: (text to replace, its replacement, what the message must say).
BAD = {
    "unknown_model": ("XMNA X B A_N VSS sg13_lv_nmos", "XMNA X B A_N VSS sg13_lv_nmosx",
                      "unknown device model 'sg13_lv_nmosx'"),
    "port_missing_from_pininfo": (" EI:I", "", "missing ['EI']"),
    "extra_pin_in_pininfo": (" VSS:G", " VSS:G Y:O", "extra ['Y']"),
    "device_without_group": ("* group tail: XMN4\n", "", "XMN4 has no sizing group"),
    "garbled_size": ("EI VSS VSS sg13_lv_nmos w=0.5u", "EI VSS VSS sg13_lv_nmos w=abc", "size 'abc'"),
    # A size the pattern half accepts must still be refused as a NetlistError, not escape as a ValueError.
    "size_with_two_points": ("EI VSS VSS sg13_lv_nmos w=0.5u", "EI VSS VSS sg13_lv_nmos w=0.5.5u", "0.5.5u"),
    # In SPICE a bare number is metres; the project asks for u or n rather than guess.
    "size_without_unit": ("EI VSS VSS sg13_lv_nmos w=0.5u", "EI VSS VSS sg13_lv_nmos w=0.5 ", "'0.5'"),
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_cdl_is_refused(tmp_path, case):
    old, new, says = BAD[case]
    assert says in refused(variant(tmp_path, old, new))


def test_missing_file(tmp_path):
    assert "no such CDL file" in refused(tmp_path / "crdl_none.cdl")


def test_check_pins_accepts_the_ports():
    check_pins(read(HAND), PORTS)


def test_check_pins_missing_pin():
    with pytest.raises(NetlistError, match=r"missing \['Y'\]"):
        check_pins(read(HAND), PORTS + ["Y"])


def test_check_pins_extra_pin():
    with pytest.raises(NetlistError, match=r"extra \['EI'\]"):
        check_pins(read(HAND), [p for p in PORTS if p != "EI"])
