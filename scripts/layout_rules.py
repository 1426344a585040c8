"""Latch-up and wide-metal rules"""

import argparse
import math
import os
import re
import sys

import klayout.db as db
import numpy

LAYER_PROPERTIES = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
REQUIRED = ["Activ", "pSD", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# Name, layer, width exceeded, parallel run exceeded, least space (um)
SPACINGS = [("Metal1 wide", "Metal1", 0.3, 1.0, 0.22)]
SPACINGS += [(f"Metal{level} wide", f"Metal{level}", 0.39, 1.0, 0.24) for level in range(2, 6)]
SPACINGS += [(f"Metal{level} 10 um", f"Metal{level}", 10.0, 10.0, 0.6) for level in range(1, 6)]
SPACINGS += [("TopMetal2 wide", "TopMetal2", 5.0, 50.0, 5.0)]

TIE_REACH = 20.0
SAMPLE_STEP = 0.25
LISTED = 10


class CannotRun(Exception):
    pass


def layer_numbers(path):
    """{name: (layer, datatype)} of the drawing layers in the kit's layer properties."""
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise CannotRun(f"cannot read the layer map {path}: {error.strerror}") from None
    found = {}
    for name, layer, datatype in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)", text):
        found.setdefault(name, (int(layer), int(datatype)))
    return found


def read_layout(path, top):
    if not os.path.isfile(path):
        raise CannotRun(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    cells = [layout.cell(top)] if top else list(layout.top_cells())
    if len(cells) != 1 or cells[0] is None:
        raise CannotRun(f"{path} needs one top cell, or --top naming one; it has {[cell.name for cell in layout.top_cells()]}")
    return layout, cells[0]


def regions(layout, cell, numbers, unused):
    """Flat, merged regions in um units of every layer that a rule reads."""
    scale = db.ICplxTrans(layout.dbu / 0.001)
    found = {}
    for name in REQUIRED + ["NWell"]:
        if name not in numbers:
            raise CannotRun(f"the layer map has no {name}")
        region = db.Region(cell.begin_shapes_rec(layout.layer(*numbers[name]))).transformed(scale).merged()
        if region.is_empty() and name in REQUIRED and name not in unused:
            raise CannotRun(f"{name} ({numbers[name][0]}/{numbers[name][1]}) has no shapes; name it with --unused if the layout has none")
        found[name] = region
    return found


def place(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


def spacing_rule(shapes, name, width, run, least):
    """Space beside lines wider than width over a parallel run above run, as the kit's deck measures it."""
    half = round(width / 2 * 1000)
    wide = shapes.sized(-half).sized(half)
    window = round(3 * least * 1000)
    pairs = shapes.separation_check(wide, window, False, db.Metrics.Euclidian, None, round(run * 1000) + 1, None)
    spaces = sorted((pair.distance() / 1000, pair.bbox().center()) for pair in pairs.each())
    violations = [(space, (centre.x / 1000, centre.y / 1000)) for space, centre in spaces if space < least - 1e-6]
    return {"rule": name, "checked": wide.count(), "measure": "least space", "limit": least,
            "value": spaces[0][0] if spaces else None, "window": window / 1000, "violations": violations}


def samples(polygon):
    """The corners of a polygon and a grid of points inside it, in um."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    box = polygon.bbox()
    step = round(SAMPLE_STEP * 1000)
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x, y))
    return numpy.array(points, dtype=float) / 1000


def nearest(points, edges):
    """Distance from each point to the nearest of the edges."""
    best = numpy.full(len(points), math.inf)
    for start in range(0, len(edges), 256):
        chunk = edges[start:start + 256]
        origin, direction = chunk[:, :2], chunk[:, 2:] - chunk[:, :2]
        length = numpy.maximum((direction ** 2).sum(axis=1), 1e-12)
        offset = points[:, None, :] - origin[None, :, :]
        along = numpy.clip((offset * direction[None]).sum(axis=2) / length[None], 0, 1)
        gap = offset - along[:, :, None] * direction[None]
        best = numpy.minimum(best, numpy.sqrt((gap ** 2).sum(axis=2)).min(axis=1))
    return best


def tie_rule(layers):
    """LU.b: the farthest point of N+ active outside NWell from a contacted substrate tie."""
    outside = layers["Activ"] - layers["NWell"]
    active = (outside - layers["pSD"]).merged()
    ties = (outside & layers["pSD"]).interacting(layers["Cont"]).merged()
    result = {"rule": "LU.b", "checked": active.count(), "measure": "largest distance to a tie",
              "limit": TIE_REACH, "value": None, "violations": []}
    if active.is_empty():
        return result
    edges = numpy.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges().each()], dtype=float) / 1000
    farthest = []
    for polygon in active.each():
        points = samples(polygon)
        distance = nearest(points, edges) if len(edges) else numpy.full(len(points), math.inf)
        worst = int(numpy.argmax(distance))
        farthest.append((float(distance[worst]), tuple(points[worst])))
    farthest.sort(reverse=True)
    result["value"] = farthest[0][0]
    result["violations"] = [item for item in farthest if item[0] > TIE_REACH]
    return result


def measure(path, top=None, layer_map=None, unused=()):
    """Every rule's result on one layout. Raises CannotRun when a rule cannot be measured."""
    numbers = layer_numbers(os.path.expandvars(layer_map or LAYER_PROPERTIES))
    print(f"layout_rules: reading {path}", flush=True)
    layout, cell = read_layout(path, top)
    layers = regions(layout, cell, numbers, set(unused))
    print(f"layout_rules: measuring LU.b on {cell.name}", flush=True)
    results = [tie_rule(layers)]
    for name, layer, width, run, least in SPACINGS:
        print(f"layout_rules: measuring {name}", flush=True)
        results.append(spacing_rule(layers[layer], name, width, run, least))
    return results


def report(results):
    for result in results:
        value = result["value"]
        if value is None:
            shown = "none found" if result["rule"] == "LU.b" else f"none under {result['window']:.3f} um"
        else:
            shown = f"{value:.3f} um"
        verdict = f"{len(result['violations'])} violations" if result["violations"] else "pass"
        print(f"{result['rule']:16} {result['checked']:6} shapes  {result['measure']} {shown} (limit {result['limit']} um)  {verdict}")
        for value, point in result["violations"][:LISTED]:
            print(f"    {value:.3f} um at {place(point)}")
        if len(result["violations"]) > LISTED:
            print(f"    and {len(result['violations']) - LISTED} more")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="the cell to measure (default: the only top cell)")
    parser.add_argument("--layers", help=f"the kit's layer properties (default: {LAYER_PROPERTIES})")
    parser.add_argument("--unused", nargs="*", default=[], help="layers that the layout may lack")
    arguments = parser.parse_args()
    try:
        results = measure(arguments.gds, arguments.top, arguments.layers, arguments.unused)
    except CannotRun as problem:
        print(f"layout_rules: cannot measure: {problem}", file=sys.stderr)
        return 2
    report(results)
    failed = [result["rule"] for result in results if result["violations"]]
    print(f"layout_rules: {len(results) - len(failed)} rules pass, {len(failed)} fail" + (f": {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
