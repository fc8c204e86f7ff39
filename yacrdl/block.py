"""The routed block's configuration check and its static timing table.

    python3 -m yacrdl.block check [--config flow/block/config.mk] [--signoff signoff/yacrdl.toml]
    python3 -m yacrdl.block sta [--dir build/block/sta] [--pending signoff/pending] [--out FILE]
"""
import argparse
import os
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

VIEW_VARIABLES = ("ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS")
REQUIRED_VARIABLES = ("DESIGN_NAME", "VERILOG_FILES") + VIEW_VARIABLES
ASSIGNMENT = re.compile(r"^(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(\?=|:=|::=|\+=|=)\s*(.*)$")
EXPORT = re.compile(r"^export\s+[A-Za-z_][A-Za-z0-9_]*$")
REFERENCE = re.compile(r"\$(?:\(([^()$]*)\)|\{([^{}$]*)\})")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class BlockError(Exception):
    """A configuration, netlist, view or report that cannot be read."""


# CONFIGURATION

def read_config(path):
    """{name: value} of a config.mk, its continuation lines joined; any other line is an error."""
    path = Path(path)
    text = read_text(path, "the configuration")
    values = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        number = index + 1
        line = lines[index]
        while line.endswith("\\") and index + 1 < len(lines):
            index += 1
            line = line[:-1] + " " + lines[index]
        index += 1
        line = line.split("#", 1)[0].strip()
        if not line or EXPORT.match(line):
            continue
        match = ASSIGNMENT.match(line)
        if not match:
            raise BlockError(f"{path}, line {number}: cannot read '{line}'")
        name, operator, value = match.groups()
        value = " ".join(value.split())
        if operator == "+=" and name in values:
            values[name] = f"{values[name]} {value}".strip()
        elif operator != "?=" or name not in values:
            values[name] = value
    return values


def expand(text, values, outer, seen=()):
    """text with every $(NAME), ${NAME} and $(NAME:PATTERN=REPLACEMENT) replaced, as make would."""
    def replace(match):
        inner = match.group(1) if match.group(1) is not None else match.group(2)
        name, colon, substitution = inner.partition(":")
        if not NAME.match(name):
            raise BlockError(f"cannot expand $({inner}): only variables and substitution references are read")
        if name in seen:
            raise BlockError(f"$({name}) refers to itself")
        if name in values:
            value = expand(values[name], values, outer, seen + (name,))
        elif name in outer:
            value = outer[name]
        else:
            raise BlockError(f"$({name}) is not set in the configuration")
        if not colon:
            return value
        pattern, equals, replacement = substitution.partition("=")
        if not equals:
            raise BlockError(f"cannot expand $({inner})")
        if "%" not in pattern:
            pattern, replacement = "%" + pattern, "%" + replacement
        return " ".join(substitute(word, pattern, replacement) for word in value.split())

    previous = None
    while previous != text:
        previous, text = text, REFERENCE.sub(replace, text)
    if "$" in text:
        raise BlockError(f"cannot expand '{text}'")
    return text


def substitute(word, pattern, replacement):
    head, _, tail = pattern.partition("%")
    if not (word.startswith(head) and word.endswith(tail) and len(word) >= len(head) + len(tail)):
        return word
    stem = word[len(head):len(word) - len(tail)]
    return replacement.replace("%", stem, 1)


def config_files(path):
    """{variable: [path, ...]} of the configuration's design name, netlist and views, expanded."""
    path = Path(path)
    values = read_config(path)
    outer = {"DESIGN_DIR": str(path.resolve().parent)}
    out = {}
    for name in REQUIRED_VARIABLES:
        if name not in values:
            raise BlockError(f"{path}: {name} is not set")
        try:
            words = [os.path.normpath(word) for word in expand(values[name], values, outer).split()]
        except BlockError as e:
            raise BlockError(f"{path}: {name}: {e}") from None
        if not words:
            raise BlockError(f"{path}: {name} is empty")
        out[name] = words
    return out


# VIEWS

def lef_macros(path):
    return set(re.findall(r"^\s*MACRO\s+(\S+)", read_text(path), re.MULTILINE))


def liberty_cells(path):
    return {name.strip('"') for name in re.findall(r"^\s*cell\s*\(\s*(\S+?)\s*\)", read_text(path), re.MULTILINE)}


def gds_structures(path):
    """Names of the structures of a GDSII stream, from its STRNAME records."""
    try:
        data = Path(path).read_bytes()
    except OSError as e:
        raise BlockError(f"cannot read {path}: {e}") from None
    names = set()
    offset = 0
    ended = False
    while offset + 4 <= len(data):
        length = int.from_bytes(data[offset:offset + 2], "big")
        record = data[offset + 2]
        if length < 4 or offset + length > len(data):
            break
        if record == 0x06:
            names.add(data[offset + 4:offset + length].rstrip(b"\0").decode("ascii", "replace"))
        elif record == 0x04:
            ended = True
            break
        offset += length
    if not ended:
        raise BlockError(f"{path}: not a GDSII stream, or cut short before its ENDLIB")
    return names


def read_text(path, what=None):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise BlockError(f"cannot read {what or path}: {e}") from None


def row_cells(signoff):
    try:
        with Path(signoff).open("rb") as f:
            cells = tomllib.load(f)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise BlockError(f"cannot read [library] cells of {signoff}: {e}") from None
    if not isinstance(cells, list) or not cells or not all(isinstance(c, str) for c in cells):
        raise BlockError(f"{signoff}: [library] cells is not a list of cell names")
    return cells


def instantiated(netlist, design):
    """{cell: instance count} in the netlist's module `design`."""
    text = read_text(netlist)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    match = re.search(rf"\bmodule\s+{re.escape(design)}\b(.*?)\bendmodule\b", text, re.DOTALL)
    if not match:
        raise BlockError(f"{netlist}: no module {design} ... endmodule")
    body = match.group(1)
    if body.count("(") != body.count(")"):
        raise BlockError(f"{netlist}: the parentheses of module {design} do not pair")
    counts = {}
    for statement in re.finditer(r"(?:^|;|\bbegin\b(?:\s*:\s*\w+)?)\s*([A-Za-z_]\w*)\s+([A-Za-z_\\][^\s(]*)\s*\(",
                                 body):
        counts[statement.group(1)] = counts.get(statement.group(1), 0) + 1
    return counts


def check(config, signoff):
    """Problems of the block's configuration: one line each."""
    files = config_files(config)
    design = files["DESIGN_NAME"][0]
    cells = row_cells(signoff)
    problems = []

    missing = [path for name in VIEW_VARIABLES + ("VERILOG_FILES",) for path in files[name]
               if not Path(path).is_file()]
    problems += [f"{config}: {path} does not exist" for path in missing]

    counts = {}
    for netlist in files["VERILOG_FILES"]:
        if netlist not in missing:
            for cell, count in instantiated(netlist, design).items():
                counts[cell] = counts.get(cell, 0) + count
    netlists = ", ".join(files["VERILOG_FILES"])
    problems += [f"row cell {cell} is not instantiated in {netlists}" for cell in cells if not counts.get(cell)]

    readers = {"ADDITIONAL_LEFS": ("LEF", lef_macros), "ADDITIONAL_LIBS": ("Liberty", liberty_cells),
               "ADDITIONAL_GDS": ("GDS", gds_structures)}
    for name, (view, reader) in readers.items():
        held = set()
        for path in files[name]:
            if path not in missing:
                held |= reader(path)
        problems += [f"row cell {cell} has no {view} in {name}" for cell in cells if cell not in held]
    return problems


# STATIC TIMING

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
PATH_SECTIONS = ("setup", "hold")
LIMIT_SECTIONS = ("max_slew", "max_capacitance")
SUMMARY_ROW = re.compile(r"^(\S+) \(([^()]+)\)\s+(\S+) \(([^()]+)\)\s+(-?\d+(?:\.\d+)?)$")
LIMIT_ROW = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((VIOLATED|MET)\)$")
LIMIT_TITLES = {"max_slew": ("max slew", "Slew"), "max_capacitance": ("max capacitance", "Cap")}
PENDING_KEY = "block:sta:"

# A slack printed as -0.000 is a violation that rounds to zero, so the sign is read from the text.
TimingPath = namedtuple("TimingPath", "start end slack violated")
Limit = namedtuple("Limit", "pin limit value slack violated")
Corner = namedtuple("Corner", "name paths limits checks")


def read_sta(path, corner):
    """One corner's report of flow/block/sta.tcl: its sections, each read whole."""
    path = Path(path)
    text = read_text(path, f"the {corner} report")
    report = Corner(corner, {}, {}, {})
    section = None
    named = None
    ended = False
    for index, line in enumerate(text.splitlines(), 1):
        where = f"{path}, line {index}"
        words = line.split()
        if ended:
            if words:
                raise BlockError(f"{where}: text after the end line")
            continue
        if not words or line.startswith("#") or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if words[1:] != [corner]:
                raise BlockError(f"{where}: the report is of corner '{' '.join(words[1:])}', not {corner}")
            named = corner
            continue
        if words[0] in ("spef", "liberty") and len(words) == 2:
            continue
        if words[0] == "section" and len(words) in (2, 3):
            section = open_section(report, words, where)
            continue
        if words == ["end"]:
            ended = True
            continue
        if section is None:
            raise BlockError(f"{where}: cannot read '{line.strip()}' before the first section")
        read_line(section, line.strip(), where)
    if not ended:
        raise BlockError(f"{path}: no end line, so the report is cut short or empty")
    if named is None:
        raise BlockError(f"{path}: no corner line")
    for name in PATH_SECTIONS:
        if name not in report.paths:
            raise BlockError(f"{path}: no section {name}")
    for name in LIMIT_SECTIONS:
        if name not in report.limits:
            raise BlockError(f"{path}: no section {name}")
    if not report.checks:
        raise BlockError(f"{path}: no data check section")
    return report


def open_section(report, words, where):
    kind = words[1]
    if kind in PATH_SECTIONS and len(words) == 2:
        target = report.paths
        name = kind
    elif kind in LIMIT_SECTIONS and len(words) == 2:
        target = report.limits
        name = kind
    elif kind == "check" and len(words) == 3:
        target = report.checks
        name = words[2]
    else:
        raise BlockError(f"{where}: cannot read section '{' '.join(words[1:])}'")
    if name in target:
        raise BlockError(f"{where}: section {name} is given twice")
    target[name] = []
    return (kind, target[name])


def read_line(section, line, where):
    kind, rows = section
    if kind in LIMIT_SECTIONS:
        title, column = LIMIT_TITLES[kind]
        if line == title or line.split() == ["Pin", "Limit", column, "Slack"]:
            return
        match = LIMIT_ROW.match(line)
        if not match:
            raise BlockError(f"{where}: cannot read '{line}'")
        pin, limit, value, slack, verdict = match.groups()
        if slack.startswith("-") != (verdict == "VIOLATED"):
            raise BlockError(f"{where}: slack {slack} and {verdict} disagree")
        rows.append(Limit(pin, float(limit), float(value), float(slack), slack.startswith("-")))
        return
    if line == "No paths found." or line.split() == ["Startpoint", "Endpoint", "Slack"]:
        return
    match = SUMMARY_ROW.match(line)
    if not match:
        raise BlockError(f"{where}: cannot read '{line}'")
    start, _, end, _, slack = match.groups()
    rows.append(TimingPath(start, end, float(slack), slack.startswith("-")))


def read_corners(folder):
    return [read_sta(Path(folder) / f"{corner}.txt", corner) for corner in CORNERS]


def violations(report):
    """{kind: (count, worst figure, where)} of every kind with a violation, worst taken by value."""
    out = {}
    for name, rows in list(report.paths.items()) + list(report.checks.items()):
        bad = [row for row in rows if row.violated]
        if bad:
            worst = min(bad, key=lambda row: row.slack)
            out[name] = (len(bad), f"{worst.slack:.3f} ns", f"{worst.start} to {worst.end}")
    for name, rows in report.limits.items():
        bad = [row for row in rows if row.violated]
        if bad:
            worst = min(bad, key=lambda row: row.slack)
            unit = "ns" if name == "max_slew" else "pF"
            out[name] = (len(bad), f"{worst.value:.3f} {unit} against {worst.limit:.3f} {unit}", worst.pin)
    return out


def listed(pending):
    """{(corner, kind)} of every row `block:sta:CORNER:KIND` of a pending list."""
    rows = set()
    for key in re.findall(rf"^({PENDING_KEY}\S*)", read_text(pending), re.MULTILINE):
        match = re.fullmatch(rf"{PENDING_KEY}([^:]+):([^:]+)", key)
        if not match:
            raise BlockError(f"{pending}: row key {key} is not {PENDING_KEY}CORNER:KIND")
        rows.add(match.groups())
    return rows


def judge_listed(reports, rows):
    """A violation without its pending row, and a pending row without its violation."""
    found = {(report.name, kind) for report in reports for kind in violations(report)}
    problems = [f"{corner}: {kind} is violated and no row {PENDING_KEY}{corner}:{kind} lists it"
                for corner, kind in sorted(found - rows)]
    problems += [f"{PENDING_KEY}{corner}:{kind} is listed, but {corner} has no {kind} violation: remove its row"
                 for corner, kind in sorted(rows - found)]
    return problems


def path_row(name, rows):
    if not rows:
        return f"| {name} | no path | 0 |  |"
    worst = min(rows, key=lambda row: row.slack)
    count = sum(1 for row in rows if row.violated)
    return f"| {name} | {worst.slack:.3f} | {count} | {worst.start} to {worst.end} |"


def limit_row(name, rows, unit):
    bad = [row for row in rows if row.violated]
    if not bad:
        return f"| {name} |  | 0 |  |"
    worst = min(bad, key=lambda row: row.slack)
    return (f"| {name} | {worst.slack:.3f} | {len(bad)} | "
            f"{worst.value:.3f} {unit} at {worst.pin}, limit {worst.limit:.3f} {unit} |")


def table(reports):
    """A markdown table for each corner: the worst of each check and its count of violations."""
    lines = []
    for report in reports:
        lines += [f"### {report.name}", "",
                  "| check | worst slack (ns) | violations | worst path or pin |", "|---|---|---|---|"]
        lines += [path_row(name, report.paths[name]) for name in PATH_SECTIONS]
        lines += [limit_row(name, report.limits[name], unit) for name, unit in zip(LIMIT_SECTIONS, ("ns", "pF"))]
        lines += [path_row(f"data check {name}", rows) for name, rows in report.checks.items()]
        lines.append("")
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yacrdl.block")
    commands = parser.add_subparsers(dest="command", required=True)
    check_parser = commands.add_parser("check", help="the block's configuration against the row cells")
    check_parser.add_argument("--config", type=Path, default=Path("flow/block/config.mk"))
    check_parser.add_argument("--signoff", type=Path, default=Path("signoff/yacrdl.toml"))
    sta_parser = commands.add_parser("sta", help="the STA table of both corners")
    sta_parser.add_argument("--dir", type=Path, default=Path("build/block/sta"))
    sta_parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    sta_parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "check":
            problems = check(args.config, args.signoff)
            if not problems:
                print(f"block: {args.config} names every row cell's views, and the netlist uses every row cell")
        else:
            reports = read_corners(args.dir)
            problems = judge_listed(reports, listed(args.pending))
            text = table(reports)
            if args.out:
                args.out.write_text(text)
            print(text, end="")
    except BlockError as e:
        print(f"block: {e}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"block: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
