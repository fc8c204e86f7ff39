"""ngspice runs with the same header that signoff writes for a corner, one thread and one folder a run."""
import os
import shutil
import subprocess
from pathlib import Path

# The kit's sections as signoff selects them for the locked corners.
CORNERS = {
    "typ": {"name": "typ_1p20V_25C", "mos": "mos_tt", "dio": "dio_tt", "temp": 25, "vdd": 1.2},
    "slow": {"name": "slow_1p08V_125C", "mos": "mos_ss", "dio": "dio_ss", "temp": 125, "vdd": 1.08},
}


class SimError(Exception):
    """An ngspice run that did not finish, with the reason."""


def corner(name):
    for key, c in CORNERS.items():
        if name in (key, c["name"]):
            return key, c
    raise SimError(f"no corner '{name}'; the corners are {', '.join(CORNERS)}")


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set; it names the folder that holds ihp-sg13g2")
    path = Path(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not path.is_dir():
        raise SimError(f"{path}: no ngspice folder of the kit")
    return path


def stdcells():
    """The kit's standard cells as SPICE subcircuits, included from where they lie."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimError("PDK_ROOT is not set; it names the folder that holds ihp-sg13g2")
    path = Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    if not path.is_file():
        raise SimError(f"{path}: no SPICE netlist of the kit's standard cells")
    return path.resolve()


def header(name):
    _, c = corner(name)
    models = kit() / "models"
    return "\n".join([
        f"* run at {c['name']}",
        f".lib {models}/cornerMOSlv.lib {c['mos']}",
        f".lib {models}/cornerMOShv.lib {c['mos']}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib {c['dio']}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ])


def run(deck, netlist, folder, corner_name, includes=()):
    """Runs deck on a copy of netlist at a corner in folder; returns the log. The folder is emptied first.
    Each of includes (the kit's own files) is included where it lies."""
    netlist, folder = Path(netlist), Path(folder)
    if not netlist.is_file():
        raise SimError(f"{netlist}: no netlist")
    if not shutil.which("ngspice"):
        raise SimError("ngspice is not on PATH")
    missing = [str(path) for path in includes if not Path(path).is_file()]
    if missing:
        raise SimError(f"{', '.join(missing)}: no file to include")
    spiceinit = kit() / ".spiceinit"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    # ngspice takes its thread count from num_threads, whatever OMP_NUM_THREADS says.
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    shutil.copy(netlist, folder / "cells.spice")
    body = deck.split("\n", 1)[1] if deck.startswith("*") else deck
    own = "".join(f".include {Path(path)}\n" for path in includes)
    (folder / "run.sp").write_text(header(corner_name) + "\n.include cells.spice\n" + own + body)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with (folder / "run.log").open("w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise SimError(f"{folder}/run.log: ngspice exited with {done.returncode}")
    if not text.strip():
        raise SimError(f"{folder}/run.log: ngspice left an empty log")
    return text
