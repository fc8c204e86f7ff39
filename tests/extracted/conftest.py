from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[2]
NETLIST = REPO / "build/extracted/crdl_xor2_1.spice"


# These tests stand for checks of the committed Liberty, so a missing extraction fails them and
# never skips them.
@pytest.fixture(scope="session", autouse=True)
def extracted():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(REPO)} is missing: run `signoff extract signoff/yacrdl.toml "
                    "crdl_xor2_1` (make lib-check does) first")
    return NETLIST
