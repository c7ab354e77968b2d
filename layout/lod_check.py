#!/usr/bin/env python3
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

DIFF, POLY = (65, 20), (66, 20)
# the generator's markers: one box over each matched array's diffusion, named by a label on the same
# layer, and one box over each dummy gate
ARRAY_MARKER, DUMMY_MARKER = (210, 0), (210, 1)
LIMIT_UM = 5.0
TOLERANCE = 1e-6


class LodError(Exception):
    pass


@dataclass
class Gate:
    array: str
    index: int
    dummy: bool
    sides: tuple
    distances: tuple

    @property
    def closest(self):
        return min(self.distances)


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LodError(f"{path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises several kinds on a damaged file
        raise LodError(f"{path} can't be read as GDS: {error}") from None
    tops = library.top_level()
    if not tops:
        raise LodError(f"{path} holds no cell")
    polygons, labels = [], []
    for cell in tops:
        polygons += cell.get_polygons()
        labels += cell.get_labels()
    return polygons, labels


def layer(polygons, wanted):
    return [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == wanted]


def measure(path):
    """Every gate of every marked array, with its distance to the diffusion edge on both sides."""
    polygons, labels = read(path)
    markers = [box_of(polygon) for polygon in layer(polygons, ARRAY_MARKER)]
    if not markers:
        raise LodError("no matched array is marked in the layout")
    dummies = [box_of(polygon) for polygon in layer(polygons, DUMMY_MARKER)]
    diffusions, poly = layer(polygons, DIFF), layer(polygons, POLY)
    names = [(label.text, label.origin) for label in labels if (label.layer, label.texttype) == ARRAY_MARKER]

    gates = []
    for number, marker in enumerate(markers):
        name = next((text for text, origin in names if inside(origin, marker)), f"array{number}")
        found = [polygon for polygon in diffusions if overlaps(box_of(polygon), marker)]
        if len(found) != 1:
            raise LodError(f"{name}: the marker covers {len(found)} diffusion shapes, not one")
        diffusion = found[0]
        x0, y0, x1, y1 = box_of(diffusion)
        if abs(diffusion.area() - (x1 - x0) * (y1 - y0)) > TOLERANCE:
            raise LodError(f"{name}: the diffusion is not a rectangle")
        shapes = gdstk.boolean(poly, [diffusion], "and")
        if not shapes:
            raise LodError(f"{name}: no gate crosses the diffusion")
        boxes = [box_of(shape) for shape in shapes]
        across_x = [abs(box[1] - y0) < TOLERANCE and abs(box[3] - y1) < TOLERANCE for box in boxes]
        across_y = [abs(box[0] - x0) < TOLERANCE and abs(box[2] - x1) < TOLERANCE for box in boxes]
        if all(across_x):
            boxes.sort(key=lambda box: box[0])
            sides = ("left", "right")
            spans = [(box[0] - x0, x1 - box[2]) for box in boxes]
        elif all(across_y):
            boxes.sort(key=lambda box: box[1])
            sides = ("bottom", "top")
            spans = [(box[1] - y0, y1 - box[3]) for box in boxes]
        else:
            raise LodError(f"{name}: a gate does not cross the diffusion from edge to edge")
        for index, (box, distances) in enumerate(zip(boxes, spans), 1):
            centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            dummy = any(inside(centre, other) for other in dummies)
            gates.append(Gate(name, index, dummy, sides, tuple(round(value, 4) for value in distances)))
    if not any(not gate.dummy for gate in gates):
        raise LodError("the marked arrays hold no matched gate, only dummies")
    return gates


def main(argv=None):
    parser = argparse.ArgumentParser(description="distance of every matched gate to its diffusion edge")
    parser.add_argument("gds")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="least distance in um (default 5)")
    args = parser.parse_args(argv)
    try:
        gates = measure(args.gds)
    except LodError as error:
        print(f"lod: FAIL {error}")
        return 2

    failures = []
    for array in dict.fromkeys(gate.array for gate in gates):
        members = [gate for gate in gates if gate.array == array]
        print(f"lod: {array}, {len(members)} gates, {sum(not gate.dummy for gate in members)} matched")
        for gate in members:
            first, second = gate.sides
            print(f"  gate {gate.index:3d} {'dummy  ' if gate.dummy else 'matched'} {first} {gate.distances[0]:7.3f} um"
                  f"  {second} {gate.distances[1]:7.3f} um")
            if gate.dummy:
                continue
            for side, distance in zip(gate.sides, gate.distances):
                if distance < args.limit - TOLERANCE:
                    failures.append(f"{gate.array} gate {gate.index} is {distance:.3f} um from the {side} edge, "
                                    f"closer than {args.limit:g} um to its diffusion edge")
    matched = [gate for gate in gates if not gate.dummy]
    tightest = min(matched, key=lambda gate: gate.closest)
    side = tightest.sides[tightest.distances.index(tightest.closest)]
    print(f"lod: tightest matched gate is {tightest.array} gate {tightest.index}, {tightest.closest:.3f} um from the "
          f"{side} edge")
    for line in failures:
        print(f"lod: FAIL {line}")
    if failures:
        return 1
    print(f"lod: every matched gate lies at least {args.limit:g} um from its diffusion edge")
    return 0


if __name__ == "__main__":
    sys.exit(main())
