"""Liberty's CK pin capacitance against the chain-state bench's CK driver on the same extraction."""
from pathlib import Path

from liberty.parser import parse_liberty

from yacrdl import bench, chain, loop, sim

REPO = Path(__file__).resolve().parents[2]
LIB = REPO / "lib/yacrdl_typ_1p20V_25C.lib"
CELL = "crdl_xor2_1"


def test_ck_capacitance_against_the_chain_state_bench(tmp_path, extracted):
    # The bench counts the CK driver's charge while CK rises and stays high, over the swing (ck_ff, as
    # the loop records it); Liberty only that of the ramp, so it reads about 0.8 to 0.9 of it, as X,
    # X_N and EO move after the edge and draw charge through the gate overlaps of MN1 and MN5.
    conf = bench.settings(REPO / bench.SETTINGS)
    key, _ = sim.corner("typ")
    log = sim.run(bench.chain_deck(CELL, ((5, 5),), conf), extracted, tmp_path, key)
    found = chain.figures(log, conf, {"c1": CELL})["c1"]
    bench_ff = loop.summarise(found, loop.phase_energy(log, conf, CELL))["ck_ff"]
    cell = parse_liberty(LIB.read_text()).get_group("cell", CELL)
    lib_ff = float(cell.get_group("pin", "CK")["capacitance"]) * 1e3
    assert 0.7 <= lib_ff / bench_ff <= 1.1
