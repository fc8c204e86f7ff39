import tomllib
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).parent / "cases"

# GDS LAYERS
DRAWING = {
    "activ": (1, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "via1": (19, 0),
    "prboundary": (189, 4),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25)}


def merge(base, change):
    merged = dict(base)
    for key, value in change.items():
        if isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = merge(merged[key], value)
        else:
            merged[key] = value
    return merged


def read(path, base=None):
    with open(path, "rb") as file:
        spec = tomllib.load(file)
    if base is not None:
        spec = merge(read(base), spec)
    return spec


def boxes(spec, layer):
    return [tuple(box) for group in spec.get(layer, {}).values() for box in group]


def labels(spec, layer):
    return [(text, x, y) for text, points in spec.get("labels", {}).get(layer, {}).items()
            for x, y in points]


def write_gds(spec, path):
    # A misspelt layer would leave the cell clean and the case silently void, so refuse it.
    unknown = set(spec) - set(DRAWING) - {"cell", "labels", "pins"}
    unknown |= set(spec.get("labels", {})) - set(TEXT)
    if unknown:
        raise ValueError(f"unknown layers in layout case: {', '.join(sorted(unknown))}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(spec["cell"])
    for layer, number in DRAWING.items():
        for box in boxes(spec, layer):
            top.shapes(layout.layer(*number)).insert(db.Box(*box))
    for layer, number in TEXT.items():
        for text, x, y in labels(spec, layer):
            top.shapes(layout.layer(*number)).insert(db.Text(text, x, y))
    layout.write(str(path))
    return path
