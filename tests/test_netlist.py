from pathlib import Path

import pytest

from yacrdl.netlist import NetlistError, check_pins, read, sized_text

REPO = Path(__file__).resolve().parents[1]
HAND = REPO / "cells/crdl_xor2/crdl_xor2.cdl"
CASES = REPO / "tests/cases/netlist"
PORTS = "A A_N B B_N CK EI EO X X_N VDD VSS".split()


def refused(path):
    with pytest.raises(NetlistError) as e:
        read(path)
    return str(e.value)


def test_sized_cdl_reproduces(monkeypatch):
    # The generated header names the hand CDL by the path given, so give it as the Makefile does.
    from yacrdl import loop
    monkeypatch.chdir(REPO)
    committed = Path("cells/crdl_xor2/crdl_xor2_1.cdl").read_text()
    assert loop.sized_cdl("crdl_xor2", "crdl_xor2_1") == committed


def test_hand_cdl_reads_whole():
    cell = read(HAND)
    assert cell.ports == PORTS
    assert len(cell.devices) == 23
    assert all(d.group for d in cell.devices)
    assert cell.directions == {"A": "INPUT", "A_N": "INPUT", "B": "INPUT", "B_N": "INPUT", "CK": "INPUT",
                               "EI": "INPUT", "EO": "OUTPUT", "X": "OUTPUT", "X_N": "OUTPUT",
                               "VDD": "POWER", "VSS": "GROUND"}


def test_valid_case_reads():
    # Each bad case is this cell with one fault.
    cell = read(CASES / "valid_cell.cdl")
    assert [d.group for d in cell.devices] == ["pass", "tail", "pair"]


# Bad hand CDL: case file, what the message must say
BAD = {
    "unknown_model": "unknown device model 'sg13_lv_nmosx'",
    "port_missing_from_pininfo": "missing ['EI']",
    "extra_pin_in_pininfo": "extra ['Y']",
    "device_without_group": "XMN4 has no sizing group",
    "garbled_size": "size 'abc'",
    # A size the pattern half accepts must still be refused as a NetlistError, not escape as a ValueError.
    "size_with_two_points": "0.5.5u",
    # In SPICE a bare number is metres; the project asks for u or n rather than guess.
    "size_without_unit": "'0.5'",
}


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_cdl_is_refused(case):
    assert BAD[case] in refused(CASES / f"{case}.cdl")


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


def test_sizes_with_an_unknown_model_are_refused(monkeypatch):
    monkeypatch.chdir(REPO)
    with pytest.raises(NetlistError, match="unknown model 'sg13_lv_pmos_fast'"):
        sized_text("cells/crdl_xor2/crdl_xor2.cdl", "crdl_xor2_1", {"XMP1": (0.5, 0.3, "sg13_lv_pmos_fast")})


def test_sizes_with_a_model_change_the_model(monkeypatch):
    monkeypatch.chdir(REPO)
    text = sized_text("cells/crdl_xor2/crdl_xor2.cdl", "crdl_xor2_1", {"XMP1": (0.5, 0.3, "sg13_lv_pmos")})
    assert "XMP1 X X_N VDD VDD sg13_lv_pmos w=0.5u l=0.3u" in text
    assert "XMP2 X_N X VDD VDD sg13_hv_pmos w=0.5u l=0.45u" in text


def test_devices_sized_none_are_left_out_with_their_group_lines(monkeypatch):
    monkeypatch.chdir(REPO)
    text = sized_text("cells/crdl_xor2/crdl_xor2.cdl", "crdl_xor2_1", {"XMN8": None})
    assert "XMN8" not in text and "* group s_clear" not in text
    assert "XMP7A S CK VDD VDD" in text and "* group header: XMP7A XMP7B" in text
    # a group left out in part keeps its line
    text = sized_text("cells/crdl_xor2/crdl_xor2.cdl", "crdl_xor2_1", {"XMP7B": None})
    assert "* group header: XMP7A XMP7B" in text and "XMP7B S" not in text


def test_sizes_that_leave_out_every_device_are_refused(monkeypatch):
    monkeypatch.chdir(REPO)
    names = [d.name for d in read(HAND).devices]
    with pytest.raises(NetlistError, match="leave out every device"):
        sized_text("cells/crdl_xor2/crdl_xor2.cdl", "crdl_xor2_1", {n: None for n in names})
