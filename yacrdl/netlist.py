"""Read a hand-written cell CDL: its ports, their directions and its devices with their sizing groups."""
import re
from dataclasses import dataclass, field
from pathlib import Path

# The kit's MOS models that the project draws. Anything else is refused before layout starts.
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_pmos": "p"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "POWER", "G": "GROUND"}


class NetlistError(Exception):
    """A CDL the project cannot use, with the file and the reason."""


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float  # um
    l: float  # um
    group: str = ""

    @property
    def kind(self):
        return MODELS[self.model]

    @property
    def hv(self):
        return self.model.startswith("sg13_hv")


@dataclass
class Cell:
    name: str
    ports: list
    directions: dict
    devices: list = field(default_factory=list)

    def nets(self):
        out = set()
        for d in self.devices:
            out |= {d.d, d.g, d.s, d.b}
        return out


def _um(text, where):
    m = re.fullmatch(r"(\d+(?:\.\d*)?|\.\d+)(u|n)", text.strip().lower())
    if not m:
        raise NetlistError(f"{where}: size '{text}' is not a number with u or n")
    value = float(m.group(1))
    return value * 1e-3 if m.group(2) == "n" else value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such CDL file")
    lines = path.read_text().splitlines()
    pininfo, groups, cell = {}, {}, None
    for no, raw in enumerate(lines, 1):
        where = f"{path}:{no}"
        line = raw.strip()
        if line.upper().startswith("*.PININFO"):
            for item in line.split()[1:]:
                name, _, kind = item.partition(":")
                if kind.upper() not in DIRECTIONS:
                    raise NetlistError(f"{where}: pin '{item}' has no direction I, O, B, P or G")
                pininfo[name] = DIRECTIONS[kind.upper()]
        elif line.startswith("* group "):
            gname, _, names = line[len("* group "):].partition(":")
            for n in names.split():
                groups[n] = gname.strip()
        elif not line or line.startswith("*"):
            continue
        elif line.upper().startswith(".SUBCKT"):
            if cell:
                raise NetlistError(f"{where}: a second .SUBCKT; one cell per CDL")
            words = line.split()
            if len(words) < 3:
                raise NetlistError(f"{where}: .SUBCKT without a name and ports")
            cell = Cell(words[1], words[2:], {})
        elif line.upper().startswith(".ENDS"):
            break
        elif line[0] in "Xx":
            if not cell:
                raise NetlistError(f"{where}: a device outside .SUBCKT")
            words = line.split()
            if len(words) < 6:
                raise NetlistError(f"{where}: a device needs D G S B and a model")
            name, d, g, s, b, model = words[:6]
            if model not in MODELS:
                raise NetlistError(f"{where}: unknown device model '{model}' (known: {', '.join(sorted(MODELS))})")
            params = dict(p.split("=", 1) for p in words[6:] if "=" in p)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: device {name} needs w= and l=")
            cell.devices.append(Device(name, d, g, s, b, model, _um(params["w"], where), _um(params["l"], where)))
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if not cell:
        raise NetlistError(f"{path}: no .SUBCKT")
    if not cell.devices:
        raise NetlistError(f"{path}: {cell.name} has no devices")
    _check_ports(path, cell, pininfo)
    for dev in cell.devices:
        dev.group = groups.get(dev.name, "")
        if not dev.group:
            raise NetlistError(f"{path}: device {dev.name} has no sizing group (a '* group NAME: ...' line)")
    return cell


def _check_ports(path, cell, pininfo):
    ports = set(cell.ports)
    if len(ports) != len(cell.ports):
        raise NetlistError(f"{path}: a port is listed twice in .SUBCKT {cell.name}")
    missing = sorted(ports - set(pininfo))
    extra = sorted(set(pininfo) - ports)
    if missing or extra:
        raise NetlistError(f"{path}: *.PININFO and .SUBCKT disagree: missing {missing}, extra {extra}")
    used = cell.nets()
    unused = sorted(ports - used)
    if unused:
        raise NetlistError(f"{path}: port(s) {unused} connect to no device")
    cell.directions = {p: pininfo[p] for p in cell.ports}
    for rail, kind in (("VDD", "POWER"), ("VSS", "GROUND")):
        if cell.directions.get(rail) != kind:
            raise NetlistError(f"{path}: {rail} must be a port of kind {kind}")


def check_pins(cell, expected):
    """Compare the CDL's ports with the pins that the cell's entry expects; both directions fail."""
    missing = sorted(set(expected) - set(cell.ports))
    extra = sorted(set(cell.ports) - set(expected))
    if missing or extra:
        raise NetlistError(f"{cell.name}: pins differ from the expected list: missing {missing}, extra {extra}")


def sized_text(hand_path, cell_name, sizes=None, source="hand sizes"):
    """The sized CDL of one drive: the hand CDL with its .SUBCKT renamed and, per device, W and L from
    `sizes` ({device: (w, l)} in um, or (w, l, model) where the device option changes the model) where
    given; a device sized None is left out (a group whose option is none), and so is the group line of a
    group left out whole. Of the hand CDL's comments only *.PININFO and the group lines are kept."""
    cell = read(hand_path)
    sizes = sizes or {}
    unknown = sorted(set(sizes) - {d.name for d in cell.devices})
    if unknown:
        raise NetlistError(f"sizes name devices not in {hand_path}: {unknown}")
    left_out = {n for n, v in sizes.items() if v is None}
    if left_out and len(left_out) == len(cell.devices):
        raise NetlistError(f"sizes leave out every device of {hand_path}")
    out = [f"* {cell_name}: generated by yacrdl.netlist from {Path(hand_path).as_posix()} with {source}; "
           "do not edit, regenerate."]
    for raw in Path(hand_path).read_text().splitlines():
        line = raw.strip()
        words = line.split()
        if line.upper().startswith(".SUBCKT"):
            out.append(" ".join([words[0], cell_name] + words[2:]))
        elif line.upper().startswith(".ENDS"):
            out.append(f".ENDS {cell_name}")
        elif words and words[0] in left_out:
            continue
        elif line.startswith("* group ") and set(line.partition(":")[2].split()) <= left_out:
            continue
        elif words and words[0] in sizes:
            w, l, *model = sizes[words[0]]
            if model and model[0] not in MODELS:
                raise NetlistError(f"sizes give {words[0]} the unknown model '{model[0]}'")
            keep = [p for p in words[6:] if not p.startswith(("w=", "l="))]
            out.append(" ".join(words[:5] + [model[0] if model else words[5], f"w={w:g}u", f"l={l:g}u"] + keep))
        elif line.startswith("*") and not line.upper().startswith(("*.PININFO", "* GROUP ")):
            continue  # the hand CDL's notes are on the hand point, not on these sizes
        else:
            out.append(raw)
    return "\n".join(out) + "\n"

