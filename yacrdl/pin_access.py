"""Judge the report of flow/pin_access.tcl and give its table.

    python3 -m yacrdl.pin_access REPORT [--log LOG] [--pending signoff/pending]
        LOG defaults to openroad.log beside REPORT; a pending list's layout:pin_access rows are known misses
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MINIMUM_ACCESS_POINTS = 1
NO_PATTERN = -1   # a pin's count where the router found no valid access pattern for its cell
ORIENTATIONS = ("R0", "R90", "R180", "R270", "MX", "MY", "MXR90", "MYR90")
SUPPLY_USES = ("POWER", "GROUND")
SETTINGS = {"tech": 1, "kit": 1, "tracks": 1, "neighbour": 1, "rows": 2, "phases": 2}
FIELDS = dict(SETTINGS, lef=2, place=5, pin=3, end=1)


class PinAccessError(Exception):
    """A report, LEF or log that cannot be read."""


@dataclass
class Placement:
    cell: str
    orientation: str
    x_um: float
    y_um: float
    counts: dict = field(default_factory=dict)


@dataclass
class Report:
    path: Path
    settings: dict = field(default_factory=dict)
    lefs: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    placements: dict = field(default_factory=dict)


def signal_pins(lef_path):
    """{macro: [signal pin, ...]} in the LEF's order; a pin without USE is a signal pin."""
    try:
        text = Path(lef_path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise PinAccessError(f"cannot read LEF {lef_path}: {e}") from None
    macros, macro, pin, use = {}, None, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            macro = words[1]
            macros[macro] = []
        elif words[0] == "PIN" and len(words) > 1 and macro:
            pin, use = words[1], "SIGNAL"
        elif words[0] == "USE" and len(words) > 1 and pin:
            use = words[1]
        elif words[0] == "END" and len(words) > 1:
            if pin and words[1] == pin:
                if use not in SUPPLY_USES:
                    macros[macro].append(pin)
                pin = None
            elif words[1] == macro:
                macro = None
    return macros


def number(text, kind, where):
    try:
        value = kind(text)
    except ValueError:
        raise PinAccessError(f"{where}: '{text}' is not a number") from None
    if value < 0:
        raise PinAccessError(f"{where}: '{text}' is negative")
    return value


def read_report(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise PinAccessError(f"cannot read the report: {e}") from None
    report = Report(path)
    ended = None
    pin_lines = 0
    for index, line in enumerate(text.splitlines(), 1):
        where = f"{path}, line {index}"
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if ended is not None:
            raise PinAccessError(f"{where}: text after the end line")
        key = words[0]
        if FIELDS.get(key) != len(words) - 1:
            raise PinAccessError(f"{where}: cannot read '{line.strip()}'")
        values = words[1:]

        if key in ("rows", "phases"):
            report.settings[key] = tuple(number(v, int, where) for v in values)
        elif key in ("tech", "kit", "tracks", "neighbour"):
            report.settings[key] = values[0]
        elif key == "lef":
            cell, lef = values[0], Path(values[1])
            lef = lef if lef.is_absolute() else path.parent / lef
            pins = signal_pins(lef).get(cell)
            if pins is None:
                raise PinAccessError(f"{where}: {lef} has no MACRO {cell}")
            report.lefs[cell] = lef
            report.pins[cell] = pins
        elif key == "place":
            instance, cell, orientation = values[:3]
            if cell not in report.lefs:
                raise PinAccessError(f"{where}: {instance} is a {cell}, which has no lef line above it")
            if orientation not in ORIENTATIONS:
                raise PinAccessError(f"{where}: '{orientation}' is not an orientation")
            if instance in report.placements:
                raise PinAccessError(f"{where}: {instance} is placed twice")
            report.placements[instance] = Placement(
                cell, orientation, number(values[3], float, where), number(values[4], float, where))
        elif key == "pin":
            instance, pin = values[:2]
            placement = report.placements.get(instance)
            if placement is None:
                raise PinAccessError(f"{where}: {instance} has no place line above it")
            if pin not in report.pins[placement.cell]:
                raise PinAccessError(f"{where}: {pin} is no signal pin of {placement.cell}'s LEF")
            if pin in placement.counts:
                raise PinAccessError(f"{where}: {instance} {pin} is given twice")
            # "pattern": access points, but no valid pattern of them for the cell (DRT-0085)
            placement.counts[pin] = NO_PATTERN if values[2] == "pattern" else number(values[2], int, where)
            pin_lines += 1
        elif key == "end":
            ended = number(values[0], int, where)

    if ended is None:
        raise PinAccessError(f"{path}: no end line, so the report is cut short or empty")
    for key in SETTINGS:
        if key not in report.settings:
            raise PinAccessError(f"{path}: no {key} line")
    if ended != pin_lines:
        raise PinAccessError(f"{path}: the end line counts {ended} pins, the report gives {pin_lines}")
    if not report.placements:
        raise PinAccessError(f"{path}: no cell was placed")
    for cell in report.lefs:
        if not any(p.cell == cell for p in report.placements.values()):
            raise PinAccessError(f"{path}: {cell} was never placed")
    for instance, placement in report.placements.items():
        for pin in report.pins[placement.cell]:
            if pin not in placement.counts:
                raise PinAccessError(f"{path}: pin {pin} of {instance} ({placement.cell}) is missing")
    return report


def table_rows(report):
    """(cell, pin, orientation, least, most, placements without access, of them without a valid pattern,
    placements), in LEF order; least and most are None where no placement gave a count."""
    rows = []
    for cell, pins in report.pins.items():
        placed = [p for p in report.placements.values() if p.cell == cell]
        orientations = sorted({p.orientation for p in placed}, key=ORIENTATIONS.index)
        for pin in pins:
            for orientation in orientations:
                counts = [p.counts[pin] for p in placed if p.orientation == orientation]
                found = [c for c in counts if c != NO_PATTERN]
                without = sum(1 for c in counts if c < MINIMUM_ACCESS_POINTS)
                rows.append((cell, pin, orientation, min(found, default=None), max(found, default=None),
                             without, counts.count(NO_PATTERN), len(counts)))
    return rows


def misses(report):
    """One line for each signal pin that lacks an access point in some placement."""
    lines = []
    for cell, pins in report.pins.items():
        placed = [p for p in report.placements.values() if p.cell == cell]
        for pin in pins:
            without = [p for p in placed if p.counts[pin] < MINIMUM_ACCESS_POINTS]
            if without:
                orientations = sorted({p.orientation for p in without}, key=ORIENTATIONS.index)
                patterns = sum(1 for p in without if p.counts[pin] == NO_PATTERN)
                why = f", {patterns} of them with no valid access pattern" if patterns else ""
                lines.append(f"{cell} pin {pin} has no access point in {len(without)} of {len(placed)} "
                             f"placements ({', '.join(orientations)}{why})")
    return lines


def log_errors(log):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as e:
        raise PinAccessError(f"cannot read the openroad log: {e}") from None
    errors = [line.strip() for line in text.splitlines() if "[ERROR " in line or "[CRITICAL " in line]
    if not errors:
        return []
    more = f" (and {len(errors) - 1} more error lines)" if len(errors) > 1 else ""
    return [f"{log}: {errors[0]}{more}"]


def section_text(report):
    rows, all_rows = report.settings["rows"]
    phases, all_phases = report.settings["phases"]
    neighbour = report.settings["neighbour"]
    lines = [
        "## Pin access",
        "",
        f"Access points that the detailed router found on each signal pin (`make pin-access`). Each "
        f"cell is placed between {neighbour} cells in {rows} CoreSite rows, which alternate R0 and MX, "
        f"with the ORFS platform's tracks. The rows meet the tracks at {rows} of the {all_rows} y "
        f"offsets that 3.78 um rows give, and in each row the cell is placed at {phases} of the "
        f"{all_phases} x offsets that its sites give. A pin needs {MINIMUM_ACCESS_POINTS} access point "
        f"in every placement, and the cell a valid pattern of access points (no DRT-0085).",
        "",
        "| cell | pin | orientation | access points | placements without access | of them without a valid pattern |",
        "|---|---|---|---|---|---|",
    ]
    for cell, pin, orientation, least, most, without, patterns, placed in table_rows(report):
        points = "none" if least is None else f"{least}" if least == most else f"{least} to {most}"
        lines.append(f"| {cell} | {pin} | {orientation} | {points} | {without} of {placed} | {patterns} |")
    return "\n".join(lines) + "\n"


def section(report_path):
    """The markdown section of a report, for the layout path report."""
    return section_text(read_report(report_path))


PENDING_KEY = "layout:pin_access:"


def listed(pending):
    """(cell, pin) of every row `layout:pin_access:CELL/PIN` of a pending list."""
    try:
        lines = Path(pending).read_text().splitlines()
    except OSError as e:
        raise PinAccessError(f"cannot read the pending list: {e}") from None
    out = set()
    for line in lines:
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith(PENDING_KEY):
            cell, slash, pin = key[len(PENDING_KEY):].partition("/")
            if not (cell and slash and pin):
                raise PinAccessError(f"{pending}: row key {key} is not {PENDING_KEY}CELL/PIN")
            out.add((cell, pin))
    return out


def judge_listed(report, log, rows):
    """Problems once the listed misses are taken out: a miss without its row, a row whose pin has access
    in every placement, a listed pin the report lacks, and every log error but a listed pin's DRT-0073 or
    the DRT-0085 of a listed pin's own run."""
    problems = []
    missed = set()
    for cell, pins in report.pins.items():
        placed = [p for p in report.placements.values() if p.cell == cell]
        for pin in pins:
            if any(p.counts[pin] < MINIMUM_ACCESS_POINTS for p in placed):
                missed.add((cell, pin))
    known = {(cell, pin) for cell, pins in report.pins.items() for pin in pins}
    for line in misses(report):
        cell, _, rest = line.partition(" pin ")
        if (cell, rest.split()[0]) not in rows:
            problems.append(line)
    for cell, pin in sorted(rows - missed):
        if (cell, pin) in known:
            problems.append(f"{cell} pin {pin} has an access point in every placement: remove its pending row")
        elif cell in report.pins:
            problems.append(f"{cell} has no signal pin {pin}, which the pending list names")
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as e:
        raise PinAccessError(f"cannot read the openroad log: {e}") from None
    running = None   # (cell, pin) of the run the log is in, from the script's "pin_access: INSTANCE/PIN"
    for line in text.splitlines():
        marker = re.match(r"pin_access: (\S+)/(\S+)$", line.strip())
        if marker:
            placement = report.placements.get(marker.group(1))
            running = (placement.cell, marker.group(2)) if placement else None
        if "[ERROR " not in line and "[CRITICAL " not in line:
            continue
        excused = (("DRT-0073" in line and any(f"/{pin} ({cell})" in line for cell, pin in rows))
                   or ("DRT-0085" in line and running in rows))
        if not excused:
            problems.append(f"{log}: {line.strip()}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yacrdl.pin_access")
    parser.add_argument("report", type=Path)
    parser.add_argument("--log", type=Path)
    parser.add_argument("--pending", type=Path, help="a pending list whose layout:pin_access rows are known misses")
    args = parser.parse_args(argv)
    log = args.log or args.report.parent / "openroad.log"
    try:
        report = read_report(args.report)
        if args.pending:
            rows = listed(args.pending)
            problems = judge_listed(report, log, rows)
        else:
            rows = set()
            problems = misses(report) + log_errors(log)
    except PinAccessError as e:
        print(f"pin_access: {e}", file=sys.stderr)
        return 1
    print(section_text(report), end="")
    for cell, pin in sorted(rows):
        print(f"pin_access: {cell} pin {pin}: listed in {args.pending}")
    for problem in problems:
        print(f"pin_access: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
