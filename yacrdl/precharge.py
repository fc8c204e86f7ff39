"""Post script of signoff's precharge bench: the worst figures over every cell, phase end and way of
driving the data inputs (from driver stages, or held by sources).

    python3 -m yacrdl.precharge [LOG]    LOG defaults to $SIGNOFF_DIR/run.log
"""
import os
import sys
from pathlib import Path

from yacrdl import bench, chain

ROWS = (
    ("worst_split_mv", "split_mv", max),
    ("min_level_pct", "min_level_pct", min),
    ("max_level_pct", "max_level_pct", max),
    ("worst_eo_idle_pct", "eo_idle_pct", max),
)


def pick(entries):
    """entries: (cell, high ns, low ns, precharge figures). Returns [(figure, value, where)]."""
    if not entries:
        raise chain.ChainError("no cell in the log")
    out = []
    for figure, key, better in ROWS:
        cell, high, low, pre = better(entries, key=lambda e: e[3][key])
        out.append((figure, pre[key], f"{cell}, CK high {high:g} ns, low {low:g} ns"))
    return out


def entries_of(log, conf):
    """Per cell and phase end, the cell in the chain state and the cell with its data inputs held at the
    precharge level by sources (DR-24); the rows hold for both."""
    found = chain.figures(log, conf, full=False)
    out = []
    for stage in found.values():
        for end in stage["ends"].values():
            out.append((stage["cell"], end["high_ns"], end["low_ns"], end["precharge"]))
            out.append((f"{stage['cell']} with inputs held", end["high_ns"], end["low_ns"], end["held"]))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        print("precharge: give the log, or run under signoff (SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        conf = bench.settings()
        text = log.read_text(errors="replace")
        rows = pick(entries_of(text, conf))
    except OSError as e:
        print(f"precharge: {e}", file=sys.stderr)
        return 1
    except (chain.ChainError, bench.BenchError) as e:
        print(f"precharge: {log}: {e}", file=sys.stderr)
        return 1
    for figure, value, where in rows:
        print(f"{figure} = {value:.10g}")
        print(f"  from {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
