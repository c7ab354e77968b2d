#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lod_check import write_markers  # noqa: E402


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    fingers: int


@dataclass
class Array:
    model: str
    width: float
    length: float
    source: str
    body: str
    dummies: tuple
    order: str
    devices: dict
    matched: bool = True


# sizes of circuits/ota.sp
# Width is per finger, and each letter of an order is two fingers around one drain strip. Source is the
# array's common node, which also takes the end strips and the dummies at the left and right ends.
# The top sources have 4 um fingers so that each has two drain strips for a common centroid, and the
# common-mode array is mirrored against the sink array so that each side has one part on the ends.
ARRAYS = {
    "source": Array("pfet", 4.0, 2.0, "vdda", "vdda", (3, 3), "tpnttnpt",
                    {"t": Device("xtail", "cs", "vbp", 8), "p": Device("xtopp", "tp", "vbtp", 4),
                     "n": Device("xtopn", "tn", "vbtn", 4)}),
    "pcascp": Array("pfet", 7.0, 0.5, "tp", "vdda", (0, 0), "p", {"p": Device("xpcascp", "outp", "vbpc", 2)}, False),
    "pcascn": Array("pfet", 7.0, 0.5, "tn", "vdda", (0, 0), "n", {"n": Device("xpcascn", "outn", "vbpc", 2)}, False),
    "pair": Array("pfet", 6.0, 1.0, "cs", "cs", (4, 4), "abbaabba",
                  {"a": Device("xinp", "fn", "inp", 8), "b": Device("xinn", "fp", "inn", 8)}),
    "ncascp": Array("nfet", 2.0, 0.5, "fp", "vssa", (0, 0), "p", {"p": Device("xncascp", "outp", "vbnc", 2)}, False),
    "ncascn": Array("nfet", 2.0, 0.5, "fn", "vssa", (0, 0), "n", {"n": Device("xncascn", "outn", "vbnc", 2)}, False),
    "sink": Array("nfet", 3.6, 8.0, "vssa", "vssa", (1, 1), "abba",
                  {"a": Device("xsinkp", "fp", "vbn", 4), "b": Device("xsinkn", "fn", "vbn", 4)}),
    "cm": Array("nfet", 3.6, 8.0, "vssa", "vssa", (1, 1), "baab",
                {"a": Device("xcmp", "fp", "vcmfb", 4), "b": Device("xcmn", "fn", "vcmfb", 4)}),
}

# floorplan, top row first, and the side of the block where each net runs vertically
ROWS = [["source"], ["pcascp", "pcascn"], ["pair"], ["ncascp", "ncascn"], ["sink"], ["cm"]]
SIDES = {"vdda": "left", "cs": "left", "tp": "left", "outp": "left", "fp": "left", "inp": "left", "vbp": "left",
         "vbnc": "left", "vcmfb": "left", "vbtp": "left",
         "vssa": "right", "tn": "right", "outn": "right", "fn": "right", "inn": "right", "vbpc": "right",
         "vbn": "right", "vbtn": "right"}
PORTS = ["vdda", "vssa", "inp", "inn", "outp", "outn", "vcmfb", "vbp", "vbpc", "vbnc", "vbn", "vbtp", "vbtn"]

# layers
NWELL, DIFF, TAP, POLY, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (95, 20)
NSDM, PSDM, LICON, LI, MCON = (93, 44), (94, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
MET3_LABEL, MET3_PIN = (70, 5), (70, 16)

# rules and pitches (um)
GRID = 0.005
STRIP = 0.29
CONTACT, CONTACT_PITCH, VIA_SIZE, VIA2_SIZE = 0.17, 0.34, 0.15, 0.2
MCON_PITCH = 0.36
STUB = 0.32
GATE_CONTACT = (-0.62, -0.45)
BUS, BUS_PITCH, FIRST_TOP_BUS, FIRST_GATE_BUS = 0.5, 1.0, 1.0, 1.5
RING, RING_CLEARANCE, RING_MARGIN = 0.6, 1.2, 0.8
ARRAY_GAP, ROW_GAP = 2.0, 2.0
TRUNK, TRUNK_PITCH, TRUNK_CLEARANCE = 0.6, 1.2, 1.0
WELL_ENCLOSURE, IMPLANT_ENCLOSURE = 0.3, 0.125


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def floor_snap(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.arrays, self.dummies = [], []

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, pitch, x0, y0, x1, y1):
        """Fill a box with as many square cuts as fit, centred on the grid."""
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = floor_snap(x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2)
        bottom = floor_snap(y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    def frame(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))


def fingers_of(array):
    """Device name of each finger, left to right, with None for a dummy."""
    left, right = array.dummies
    active = [array.devices[letter].name for letter in array.order for _ in range(2)]
    return [None] * left + active + [None] * right


def strip_nets(array):
    left = array.dummies[0]
    nets = []
    for strip in range(len(fingers_of(array)) + 1):
        unit, odd = divmod(strip - left, 2)
        if odd and 0 <= unit < len(array.order):
            nets.append(array.devices[array.order[unit]].drain)
        else:
            nets.append(array.source)
    return nets


def gate_nets(array):
    by_name = {device.name: device for device in array.devices.values()}
    return [by_name[name].gate if name else array.source for name in fingers_of(array)]


def pitch(array):
    return array.length + STRIP


def array_width(array):
    return len(fingers_of(array)) * pitch(array) + STRIP


def check_table():
    for name, array in ARRAYS.items():
        for letter, device in array.devices.items():
            if 2 * array.order.count(letter) != device.fingers:
                raise SystemExit(f"{name}: {device.name} has {device.fingers} fingers but order {array.order} gives it "
                                 f"{2 * array.order.count(letter)}")
        if array.matched and min(array.dummies) < 1:
            raise SystemExit(f"{name}: a matched array needs dummies at both ends")


# one array

def draw_array(layout, name, array, x0, y0):
    """Draw diffusion, gates and contacts; return the strips as (x, net, bottom) and the gates as (x, net)."""
    step, width = pitch(array), array.width
    x1, y1 = x0 + array_width(array), y0 + width
    layout.box(DIFF, x0, y0, x1, y1)
    implant = PSDM if array.model == "pfet" else NSDM
    layout.box(implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)

    strips = []
    for index, net in enumerate(strip_nets(array)):
        left = x0 + index * step
        centre = left + STRIP / 2
        layout.cuts(LICON, CONTACT, CONTACT_PITCH, left + 0.06, y0 + 0.06, left + STRIP - 0.06, y1 - 0.06)
        contacts = int((width - 0.12 - CONTACT) / CONTACT_PITCH + 1e-6)
        span = contacts * CONTACT_PITCH + CONTACT
        bottom = y0 + floor_snap((width - span) / 2) - 0.08
        top = bottom + span + 0.16
        layout.box(LI, centre - CONTACT / 2, bottom, centre + CONTACT / 2, top)
        layout.cuts(MCON, CONTACT, MCON_PITCH, centre - CONTACT / 2, bottom, centre + CONTACT / 2, top)
        strips.append((centre, net, bottom))

    gates = []
    contact_bottom, contact_top = y0 + GATE_CONTACT[0], y0 + GATE_CONTACT[1]
    for index, net in enumerate(gate_nets(array)):
        left = x0 + STRIP + index * step
        right = left + array.length
        centre = (left + right) / 2
        layout.box(POLY, left, contact_bottom - 0.08, right, y1 + 0.13)
        layout.cuts(LICON, CONTACT, CONTACT_PITCH, left + 0.05, contact_bottom, right - 0.05, contact_top)
        columns = max(1, int((array.length - 0.1 - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
        reach = ((columns - 1) * CONTACT_PITCH + CONTACT) / 2 + 0.08
        layout.box(LI, centre - reach, contact_bottom, centre + reach, contact_top)
        layout.box(MCON, centre - CONTACT / 2, contact_bottom, centre + CONTACT / 2, contact_top)
        gates.append((centre, net))
    layout.box(NPC, x0, contact_bottom - 0.1, x1, contact_top + 0.1)

    # the lod check's markers go to their own file, so that the gds holds the kit's layers only
    if array.matched:
        layout.arrays.append((name, (snap(x0), snap(y0), snap(x1), snap(y1))))
        for index, owner in enumerate(fingers_of(array)):
            if owner is None:
                left = x0 + STRIP + index * step
                layout.dummies.append((snap(left), snap(y0), snap(left + array.length), snap(y1)))
    return strips, gates


# rows, buses and rings

def ordered(nets, first):
    seen = [first] if first in nets else []
    return seen + [net for net in dict.fromkeys(nets) if net != first]


def draw_row(layout, names, top):
    """Draw one row of arrays with its buses and ring below y = top; return the buses and the ring."""
    arrays = [ARRAYS[name] for name in names]
    total = sum(array_width(array) for array in arrays) + ARRAY_GAP * (len(arrays) - 1)
    strips, gates = [], []
    height = max(array.width for array in arrays)
    source_nets = [net for array in arrays for net in strip_nets(array)]
    gate_list = [net for array in arrays for net in gate_nets(array)]
    top_nets = ordered(source_nets, arrays[0].source)
    gate_buses = ordered(gate_list, None)

    ring_top = top
    y1 = ring_top - RING - RING_MARGIN - BUS / 2 - FIRST_TOP_BUS - BUS_PITCH * (len(top_nets) - 1)
    y0 = y1 - height
    x = -total / 2
    for name, array in zip(names, arrays):
        found_strips, found_gates = draw_array(layout, name, array, x, y0)
        strips += found_strips
        gates += found_gates
        x += array_width(array) + ARRAY_GAP

    buses = []
    levels = {net: y1 + FIRST_TOP_BUS + BUS_PITCH * index for index, net in enumerate(top_nets)}
    for centre, net, bottom in strips:
        level = levels[net]
        layout.box(MET1, centre - STUB / 2, bottom - 0.06, centre + STUB / 2, level + 0.16)
        layout.box(VIA, centre - VIA_SIZE / 2, level - VIA_SIZE / 2, centre + VIA_SIZE / 2, level + VIA_SIZE / 2)
    for net, level in levels.items():
        xs = [centre for centre, other, _ in strips if other == net]
        buses.append((net, level, min(xs), max(xs)))

    contact_bottom, contact_top = y0 + GATE_CONTACT[0], y0 + GATE_CONTACT[1]
    gate_levels = {net: y0 - FIRST_GATE_BUS - BUS_PITCH * index for index, net in enumerate(gate_buses)}
    for centre, net in gates:
        level = gate_levels[net]
        layout.box(MET1, centre - STUB / 2, level - 0.16, centre + STUB / 2, contact_top + 0.06)
        layout.box(VIA, centre - VIA_SIZE / 2, level - VIA_SIZE / 2, centre + VIA_SIZE / 2, level + VIA_SIZE / 2)
    for net, level in gate_levels.items():
        xs = [centre for centre, other in gates if other == net]
        buses.append((net, level, min(xs), max(xs)))

    # guard ring on the body net, in the well for pfets
    body = arrays[0].body
    well = arrays[0].model == "pfet"
    ring = (-total / 2 - RING_CLEARANCE - RING, min(gate_levels.values()) - BUS / 2 - RING_MARGIN - RING,
            total / 2 + RING_CLEARANCE + RING, ring_top)
    draw_ring(layout, ring, well)
    tab = y0 + height / 2
    side_x = ring[0] + RING / 2 if SIDES[body] == "left" else ring[2] - RING / 2
    layout.box(VIA, side_x - VIA_SIZE / 2, tab - VIA_SIZE / 2, side_x + VIA_SIZE / 2, tab + VIA_SIZE / 2)
    buses.append((body, tab, side_x, side_x))
    if well:
        layout.box(NWELL, ring[0] - WELL_ENCLOSURE, ring[1] - WELL_ENCLOSURE, ring[2] + WELL_ENCLOSURE,
                   ring[3] + WELL_ENCLOSURE)
    return buses, ring


def draw_ring(layout, box, ntap):
    x0, y0, x1, y1 = box
    layout.frame(TAP, x0, y0, x1, y1, RING)
    layout.frame(LI, x0, y0, x1, y1, RING)
    layout.frame(MET1, x0, y0, x1, y1, RING)
    implant = NSDM if ntap else PSDM
    layout.frame(implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE,
                 y1 + IMPLANT_ENCLOSURE, RING + 2 * IMPLANT_ENCLOSURE)
    inset = (RING - CONTACT) / 2
    for layer, step in ((LICON, 2 * CONTACT_PITCH), (MCON, 2 * MCON_PITCH)):
        layout.cuts(layer, CONTACT, step, x0 + 0.2, y0 + inset, x1 - 0.2, y0 + RING - inset)
        layout.cuts(layer, CONTACT, step, x0 + 0.2, y1 - RING + inset, x1 - 0.2, y1 - inset)
        layout.cuts(layer, CONTACT, step, x0 + inset, y0 + RING + 0.2, x0 + RING - inset, y1 - RING - 0.2)
        layout.cuts(layer, CONTACT, step, x1 - RING + inset, y0 + RING + 0.2, x1 - inset, y1 - RING - 0.2)


# vertical trunks on both sides, packed into tracks

def assign_tracks(spans):
    """{net: track} such that no two nets on one track overlap in y."""
    tracks, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + TRUNK_PITCH < low:
                tracks[net], ends[index] = index, high
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks


def draw_trunks(layout, buses, core):
    by_net = {}
    for net, level, low, high in buses:
        by_net.setdefault(net, []).append((level, low, high))
    edges = {"left": core[0] - TRUNK_CLEARANCE - TRUNK / 2, "right": core[2] + TRUNK_CLEARANCE + TRUNK / 2}
    extent, places = [core[0], core[1], core[2], core[3]], {}
    for side, sign in (("left", -1), ("right", 1)):
        spans = {}
        for net, rows in by_net.items():
            if SIDES[net] == side:
                levels = [level for level, _, _ in rows]
                spans[net] = (min(levels) - 1.0, max(levels) + 1.0)
        tracks = assign_tracks(spans)
        for net, track in tracks.items():
            x = edges[side] + sign * track * TRUNK_PITCH
            low, high = spans[net]
            layout.box(MET3, x - TRUNK / 2, low, x + TRUNK / 2, high)
            places[net] = x
            for level, start, end in by_net[net]:
                start, end = (x, x) if start is None else (start, end)
                reach = (min(start, x) - 0.3, max(end, x) + 0.3)
                layout.box(MET2, reach[0], level - BUS / 2, reach[1], level + BUS / 2)
                layout.box(VIA2, x - VIA2_SIZE / 2, level - VIA2_SIZE / 2, x + VIA2_SIZE / 2, level + VIA2_SIZE / 2)
            if net in PORTS:
                layout.box(MET3_PIN, x - TRUNK / 2, low, x + TRUNK / 2, high)
            layout.label(net, x, (low + high) / 2)
            extent[0] = min(extent[0], x - TRUNK / 2)
            extent[2] = max(extent[2], x + TRUNK / 2)
    return extent, places


def draw(name="ota"):
    check_table()
    layout = Layout(name)
    top, buses, rings = 0.0, [], []
    for row in ROWS:
        found, ring = draw_row(layout, row, top)
        buses += found
        rings.append(ring)
        top = ring[1] - ROW_GAP
    core = (min(ring[0] for ring in rings), min(ring[1] for ring in rings),
            max(ring[2] for ring in rings), max(ring[3] for ring in rings))

    # outer guard ring on vssa, joined to the vssa trunk in the gap below the first row
    gap = rings[0][1] - ROW_GAP / 2
    extent, places = draw_trunks(layout, buses + [("vssa", gap, None, None)], core)
    outer = (extent[0] - TRUNK_CLEARANCE - RING, extent[1] - TRUNK_CLEARANCE - RING,
             extent[2] + TRUNK_CLEARANCE + RING, extent[3] + TRUNK_CLEARANCE + RING)
    draw_ring(layout, outer, False)
    side_x = outer[0] + RING / 2 if SIDES["vssa"] == "left" else outer[2] - RING / 2
    trunk_x = places["vssa"]
    layout.box(VIA, side_x - VIA_SIZE / 2, gap - VIA_SIZE / 2, side_x + VIA_SIZE / 2, gap + VIA_SIZE / 2)
    layout.box(MET2, min(side_x, trunk_x) - 0.3, gap - BUS / 2, max(side_x, trunk_x) + 0.3, gap + BUS / 2)
    return layout


# geometry that the schematic carries

def equivalent_distance(distances, fingers, length):
    """sa of a contiguous nf-finger device that gives the model the drawn fingers' mean 1/(sa + l/2)."""
    target = sum(1 / (distance + length / 2) for distance in distances) / len(distances)
    low, high = 0.0, 1e4
    for _ in range(200):
        middle = (low + high) / 2
        value = sum(1 / (middle + length / 2 + index * (STRIP + length)) for index in range(fingers)) / fingers
        low, high = (middle, high) if value > target else (low, middle)
    return (low + high) / 2


def device_lines():
    """SPICE instance lines with the drawn fingers, LOD distances and junctions."""
    lines = []
    for array_name, array in ARRAYS.items():
        fingers, nets, step = fingers_of(array), strip_nets(array), pitch(array)
        total = array_width(array)
        left_count, right_count = array.dummies
        groups = {device.name: device for device in array.devices.values()}
        dummy_groups = {}
        if left_count:
            dummy_groups[f"x{array_name}dummyl"] = range(left_count)
        if right_count:
            dummy_groups[f"x{array_name}dummyr"] = range(len(fingers) - right_count, len(fingers))
        for name in [*groups, *dummy_groups]:
            if name in groups:
                indices = [index for index, owner in enumerate(fingers) if owner == name]
                drain_net, gate_net = groups[name].drain, groups[name].gate
            else:
                indices = list(dummy_groups[name])
                drain_net = gate_net = array.source
            area = {"d": 0.0, "s": 0.0}
            perimeter = {"d": 0.0, "s": 0.0}
            for strip in range(len(nets)):
                neighbours = [finger for finger in (strip - 1, strip) if 0 <= finger < len(fingers)]
                share = sum(finger in indices for finger in neighbours) / len(neighbours)
                if not share:
                    continue
                if name in groups:
                    kind = "d" if nets[strip] == drain_net and nets[strip] != array.source else "s"
                else:
                    outer = indices[0] if name.endswith("l") else indices[-1] + 1
                    kind = "s" if abs(strip - outer) % 2 == 0 else "d"
                area[kind] += share * STRIP * array.width
                perimeter[kind] += share * 2 * (STRIP + array.width)
            lefts = [STRIP + index * step for index in indices]
            rights = [total - (left + array.length) for left in lefts]
            count = len(indices)
            sa = equivalent_distance(lefts, count, array.length)
            sb = equivalent_distance(rights, count, array.length)
            model = f"sky130_fd_pr__{array.model}_01v8"
            nodes = f"{drain_net} {gate_net} {array.source} {array.body}"
            lines.append(f"{name} {nodes} {model} w={fmt(count * array.width)} l={fmt(array.length)} nf={count} "
                         f"sa={sa:.3g} sb={sb:.3g} sd={STRIP} ad={area['d']:.4g} as={area['s']:.4g} "
                         f"pd={perimeter['d']:.4g} ps={perimeter['s']:.4g}")
    return lines


def fmt(value):
    return f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the ota in gdstk")
    parser.add_argument("gds", nargs="?", help="GDS file to write")
    parser.add_argument("--devices", action="store_true", help="print the drawn devices as SPICE instance lines")
    args = parser.parse_args(argv)
    if args.devices:
        check_table()
        print("\n".join(device_lines()))
        return 0
    if not args.gds:
        parser.error("give a GDS file or --devices")
    layout = draw()
    library = gdstk.Library("ota", unit=1e-6, precision=1e-9)
    library.add(layout.cell)
    path = Path(args.gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    markers = write_markers(path, layout.cell.name, layout.arrays, layout.dummies, "layout/ota.py")
    (x0, y0), (x1, y1) = layout.cell.bounding_box()
    print(f"wrote {path}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2, and its LOD markers "
          f"in {markers}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
