"""Liberty's CK pin capacitance against the gate area of the CK gates and the extracted wiring on CK."""
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from yacrdl.netlist import read

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "tests"))     # the unit tests' gate charge, one formula for both
from test_hand import gate_farads  # noqa: E402
LIB = REPO / "lib/yacrdl_typ_1p20V_25C.lib"
SIZED = REPO / "cells/crdl_xor2/crdl_xor2_1.cdl"
CELL = "crdl_xor2_1"


def wiring_farads(path, net="CK", opposite=("ckb",)):
    """The extraction's capacitors on net to every other node; one to a node that swings against net
    (CKB, the CK inverter's output) counts twice."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not line.startswith("C") or len(words) < 4:
            continue
        a, b = words[1], words[2]
        if (a == net) == (b == net):
            continue
        other = b if a == net else a
        total += float(words[3]) * (2 if other.lower() in opposite else 1)
    return total


def test_ck_capacitance_against_gate_area_and_wiring(extracted):
    gates = [d for d in read(SIZED).devices if d.g == "CK"]
    assert sorted(d.name for d in gates) == ["XMN1", "XMN5", "XMN9", "XMP9"]
    wire_ff = wiring_farads(extracted) * 1e15
    assert wire_ff > 0
    hand_ff = gate_farads(gates) * 1e15 + wire_ff
    cell = parse_liberty(LIB.read_text()).get_group("cell", CELL)
    lib_ff = float(cell.get_group("pin", "CK")["capacitance"]) * 1e3
    # About 0.64: the gates take some 0.64 of Cox W L (tests/test_hand.py) and Liberty counts the
    # charge of the ramp alone, about 0.8 of the chain-state bench's (test_ck_energy.py)
    assert 0.45 <= lib_ff / hand_ff <= 0.9
