#!/usr/bin/env python3
"""Measures the latch-up tie distance (LU.b) and the space beside wide metal on drawn cells."""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "build" / "layout" / f"{name}.gds" for name in ("swbank", "biasmir", "iccii")]

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
NEEDED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METAL1}

TIE_DISTANCE = 20.0
PRECISION = 0.005


@dataclass
class WideRule:
    name: str
    layer: tuple
    width: float  # a line wider than this is wide
    run: float  # over a parallel run longer than this
    space: float  # the least space allowed


WIDE_RULES = [
    WideRule("M1.e", (8, 0), 0.3, 1.0, 0.22),
    WideRule("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *[WideRule(f"M{n}.e", (layer, 0), 0.39, 1.0, 0.24) for n, layer in zip(range(2, 6), (10, 30, 50, 67))],
    *[WideRule(f"M{n}.f", (layer, 0), 10.0, 10.0, 0.6) for n, layer in zip(range(2, 6), (10, 30, 50, 67))],
    WideRule("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class Unreadable(Exception):
    pass


def load(path):
    """The flattened polygons of a file's top cell, by layer."""
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise Unreadable(f"{path} can't be read: {error}") from error
    tops = library.top_level()
    named = [cell for cell in tops if cell.name == Path(path).stem]
    if len(named) != 1 and len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells and none named {Path(path).stem}")
    top = named[0] if named else tops[0]
    layers = {}
    for polygon in top.get_polygons():
        layers.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return top.name, layers


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=0.001) if polygons else []


def place(polygons):
    (x0, y0), (x1, y1) = polygons[0].bounding_box()
    return (x0 + x1) / 2, (y0 + y1) / 2


# LU.b

def tie_distance(layers):
    """The largest distance from any part of an N+ area outside an NWell to a substrate
    tie, found by growing the ties until they cover every N+ area."""
    active = merged(layers.get(ACTIV, []))
    implant = merged(layers.get(PSD, []))
    well = merged(layers.get(NWELL, []))
    nplus = gdstk.boolean(gdstk.boolean(active, implant, "not"), well, "not")
    ties = gdstk.boolean(gdstk.boolean(active, implant, "and"), well, "not")
    if not nplus:
        return 0.0, None
    if not ties:
        return float("inf"), place(nplus)

    def uncovered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=PRECISION / 4, precision=0.001)
        return gdstk.boolean(nplus, grown, "not", precision=0.001)

    low, high = 0.0, 1.0
    while uncovered(high):
        low, high = high, 2 * high
    if not uncovered(low):
        return 0.0, None
    while high - low > PRECISION:
        middle = (low + high) / 2
        if uncovered(middle):
            low = middle
        else:
            high = middle
    return high, place(uncovered(low))


# space beside wide lines

def edges(polygons):
    """Axis-parallel boundary pieces as (axis, line, start, end, outward): axis 0 is a
    vertical piece at x = line, and outward is +1 or -1 along its normal. The two sides
    of a cut that joins a hole to the outline cancel, because they face metal."""
    pieces = {}
    for polygon in polygons:
        points = polygon.points
        turn = 1 if sum(points[k - 1][0] * points[k][1] - points[k][0] * points[k - 1][1] for k in range(len(points))) > 0 else -1
        for k in range(len(points)):
            (xa, ya), (xb, yb) = points[k - 1], points[k]
            if abs(xa - xb) < 1e-6 and abs(ya - yb) < 1e-6:
                continue
            if abs(xa - xb) < 1e-6:
                key, outward, interval = (0, round(xa, 4)), (turn if yb > ya else -turn), (min(ya, yb), max(ya, yb))
            elif abs(ya - yb) < 1e-6:
                key, outward, interval = (1, round(ya, 4)), (-turn if xb > xa else turn), (min(xa, xb), max(xa, xb))
            else:
                raise Unreadable(f"a slanted edge at ({xa:.3f}, {ya:.3f}) is not measured")
            pieces.setdefault(key, {1: [], -1: []})[outward].append(interval)

    found = []
    for (axis, line), sides in pieces.items():
        for outward in (1, -1):
            for start, end in sides[outward]:
                kept = [(start, end)]
                for low, high in sides[-outward]:
                    kept = [part for a, b in kept for part in ((a, min(b, low)), (max(a, high), b)) if part[1] - part[0] > 1e-6]
                found += [(axis, line, a, b, outward) for a, b in kept]
    return found


def wide_space(layers, rule):
    """The least space beside a line of the rule's layer wider than rule.width, over a
    parallel run longer than rule.run; None where there is no such pair of edges."""
    metal = merged(layers.get(rule.layer, []))
    if not metal:
        return None, None
    half = rule.width / 2
    core = gdstk.offset(metal, -half, join="miter", precision=0.001)
    wide = gdstk.offset(core, half, join="miter", precision=0.001) if core else []
    if not wide:
        return None, None
    wide = gdstk.boolean(wide, metal, "and", precision=0.001)

    metal_edges = edges(metal)
    by_line = {}
    for edge in metal_edges:
        by_line.setdefault((edge[0], round(edge[1], 4), edge[4]), []).append(edge)

    # sides of the wide parts that are also sides of the metal
    sides = []
    for axis, line, start, end, outward in edges(wide):
        for other in by_line.get((axis, round(line, 4), outward), []):
            low, high = max(start, other[2]), min(end, other[3])
            if high - low > 1e-6:
                sides.append((axis, line, low, high, outward))

    best, where = None, None
    for axis, line, start, end, outward in sides:
        for other_axis, other_line, other_start, other_end, other_outward in metal_edges:
            if other_axis != axis or other_outward != -outward:
                continue
            space = (other_line - line) * outward
            if space <= 1e-6:
                continue
            run = min(end, other_end) - max(start, other_start)
            if run <= rule.run:
                continue
            if best is None or space < best:
                middle = (max(start, other_start) + min(end, other_end)) / 2
                across = line + outward * space / 2
                best, where = space, ((across, middle) if axis == 0 else (middle, across))
    return best, where


# report

def check(path):
    """Prints one cell's figures and returns its failures."""
    failures = []
    try:
        name, layers = load(path)
        missing = [layer for layer, key in NEEDED.items() if not layers.get(key)]
        if missing:
            return [f"{path}: no {', '.join(missing)} drawn"]

        distance, where = tie_distance(layers)
        if where is None:
            print(f"{name} LU.b: no N+ area outside an NWell")
        else:
            verdict = "ok" if distance <= TIE_DISTANCE else "BROKEN"
            print(f"{name} LU.b: {distance:.3f} um from N+ to a substrate tie at ({where[0]:.3f}, {where[1]:.3f}), "
                  f"at most {TIE_DISTANCE} um: {verdict}")
            if distance > TIE_DISTANCE:
                failures.append(f"{name} LU.b: {distance:.3f} um at ({where[0]:.3f}, {where[1]:.3f})")

        for rule in WIDE_RULES:
            space, where = wide_space(layers, rule)
            if space is None:
                print(f"{name} {rule.name}: no line wider than {rule.width} um with a run over {rule.run} um beside another")
                continue
            verdict = "ok" if space >= rule.space - 1e-6 else "BROKEN"
            print(f"{name} {rule.name}: {space:.3f} um beside a line wider than {rule.width} um at "
                  f"({where[0]:.3f}, {where[1]:.3f}), at least {rule.space} um: {verdict}")
            if verdict != "ok":
                failures.append(f"{name} {rule.name}: {space:.3f} um at ({where[0]:.3f}, {where[1]:.3f})")
    except Unreadable as error:
        failures.append(str(error))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", type=Path, default=CELLS)
    args = parser.parse_args(argv)
    failures = []
    for path in args.files:
        if not path.exists():
            failures.append(f"{path}: no such file")
            continue
        failures += check(path)
    for line in failures:
        print(f"FAIL {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
