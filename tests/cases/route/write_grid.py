import json
import subprocess
import sys
import types
from dataclasses import asdict
from pathlib import Path

from tests.test_route import grid_record
from yacrdl.layout import fallback

# The last commit with the x-binned index
REFERENCE = "ae46e22af399a715c99e7f15b8991eb79f1bbd86"
CDL = "cells/crdl_xor2/crdl_xor2_1.cdl"
LAYOUT = "cells/crdl_xor2/layout.toml"
OUT = Path(__file__).with_name("xor2_grid.json")


class Captured(Exception):
    pass


class Capture:
    """Stands in for the Router in fallback.draw and stops it with the router's inputs."""

    def __init__(self, xs, ys, rules, fixed):
        raise Captured(sorted(set(xs)), sorted(set(ys)), rules, fixed)


def router_inputs():
    gen = fallback.generator(CDL, LAYOUT)
    fallback.Router = Capture
    try:
        fallback.draw(gen)
    except Captured as stop:
        return stop.args
    raise RuntimeError("fallback.draw finished without building a Router")


def reference_module(revision):
    source = subprocess.run(["git", "show", f"{revision}:yacrdl/layout/route.py"],
                            capture_output=True, text=True, check=True).stdout
    module = types.ModuleType("reference_route")
    exec(compile(source, f"{revision[:7]}:yacrdl/layout/route.py", "exec"), module.__dict__)
    return module


def write(data):
    # One conflict entry a line, so a change of the case shows which resources moved
    fields = [f"  {json.dumps(key)}: {json.dumps(value)}" for key, value in data.items() if key != "conflicts"]
    entries = ",\n    ".join(json.dumps(entry) for entry in data["conflicts"])
    fields.append(f'  "conflicts": [\n    {entries}\n  ]')
    OUT.write_text("{\n" + ",\n".join(fields) + "\n}\n")


def main(revision=REFERENCE):
    xs, ys, rules, fixed = router_inputs()
    reference = reference_module(revision)
    shapes = reference.Shapes(**{layer: [(reference.Box(box.x1, box.y1, box.x2, box.y2), net)
                                          for box, net in fixed.layer(layer)] for layer in ("m1", "m2", "v1")})
    router = reference.Router(xs, ys, reference.Rules(**asdict(rules)), shapes)
    data = {
        "command": "PYTHONPATH=. python3 tests/cases/route/write_grid.py " + revision,
        "cell": f"{CDL} drawn by {LAYOUT}",
        "xs": xs,
        "ys": ys,
        "rules": asdict(rules),
        "fixed": {layer: [[box.x1, box.y1, box.x2, box.y2, net] for box, net in fixed.layer(layer)]
                  for layer in ("m1", "m2", "v1")},
    }
    data.update(grid_record(router.blocked, router.conflicts))
    write(data)


if __name__ == "__main__":
    main(*sys.argv[1:])
