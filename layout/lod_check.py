#!/usr/bin/env python3
import argparse
import hashlib
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

DIFF, POLY = (65, 20), (66, 20)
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
    return {cell.name: cell for cell in tops}


def layer(polygons, wanted):
    return [polygon for polygon in polygons if (polygon.layer, polygon.datatype) == wanted]


def markers_path(gds):
    return Path(gds).with_suffix(".lod.json")


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_markers(gds, cell, arrays, dummies, generator):
    """The generator's markers beside its GDS: a named box over each matched array's diffusion and a box
    over each dummy gate, tied to the GDS by its top cell and its SHA-256."""
    path = markers_path(gds)
    head = {"generated_by": generator, "gds": Path(gds).name, "cell": cell, "sha256": digest(gds)}
    lines = [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
    lines.append(' "arrays": [')
    lines.append(",\n".join(f"  {json.dumps({'name': name, 'box': list(box)})}" for name, box in arrays))
    lines.append(" ],")
    lines.append(' "dummies": [')
    lines.append(",\n".join(f"  {json.dumps(list(box))}" for box in dummies))
    lines.append(" ]")
    path.write_text("{\n" + "\n".join(lines) + "\n}\n")
    return path


def box_from(value, what):
    if not (isinstance(value, list) and len(value) == 4 and all(isinstance(x, (int, float)) for x in value)):
        raise LodError(f"the marker file holds a {what} that is not four numbers: {value!r}")
    x0, y0, x1, y1 = value
    if not (x0 < x1 and y0 < y1):
        raise LodError(f"the marker file holds an empty {what}: {value!r}")
    return tuple(value)


def read_markers(gds, path, cells):
    """Array boxes by name and dummy boxes from the marker file, which must belong to exactly this GDS."""
    path = Path(path)
    if not path.is_file():
        raise LodError(f"the marker file {path} does not exist")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LodError(f"the marker file {path} can't be read: {error}") from None
    if not isinstance(record, dict):
        raise LodError(f"the marker file {path} holds no record")
    missing = [key for key in ("cell", "sha256", "arrays", "dummies") if key not in record]
    if missing:
        raise LodError(f"the marker file {path} lacks {', '.join(missing)}")
    if record["sha256"] != digest(gds):
        raise LodError(f"the marker file {path} does not match {gds}: it was written for another GDS")
    if record["cell"] not in cells:
        raise LodError(f"the marker file {path} names cell {record['cell']}, which is no top cell of {gds}")
    if not isinstance(record["arrays"], list) or not isinstance(record["dummies"], list):
        raise LodError(f"the marker file {path} holds arrays or dummies that are not lists")
    arrays = []
    for entry in record["arrays"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise LodError(f"the marker file {path} holds an array without a name: {entry!r}")
        arrays.append((entry["name"], box_from(entry.get("box"), "array box")))
    dummies = [box_from(value, "dummy box") for value in record["dummies"]]
    return cells[record["cell"]], arrays, dummies


def measure(path, markers=None):
    """Every gate of every marked array, with its distance to the diffusion edge on both sides."""
    cells = read(path)
    cell, arrays, dummies = read_markers(path, markers or markers_path(path), cells)
    if not arrays:
        raise LodError("no matched array is marked in the layout")
    polygons = cell.get_polygons()
    diffusions, poly = layer(polygons, DIFF), layer(polygons, POLY)

    gates = []
    for name, marker in arrays:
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
    parser.add_argument("--markers", help="the generator's marker file (default: the GDS's name with .lod.json)")
    parser.add_argument("--limit", type=float, default=LIMIT_UM, help="least distance in um (default 5)")
    args = parser.parse_args(argv)
    try:
        gates = measure(args.gds, args.markers)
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
