#!/usr/bin/env python3
"""Sizes of the folded-cascode ota from the gm/ID tables."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table, diffusion  # noqa: E402

TAIL_A = 20e-6
BRANCH_A = 10e-6
SINK_PART_A = 10e-6
PAIR_AREA_UM2 = 48.0
SINK_AREA_UM2 = 230.0
SUPPLY_COLD_V = 1.62
COUPLING_RATIO = 3.7
MIM_F_PER_UM2 = 2e-15
MIM_EDGE_UM = 0.15


def even_up(width):
    return 2 * math.ceil(width / 2 - 1e-9)


def report(name, kind, width, length, fingers, current, tables, note):
    density = current / width
    typical, cold = (table.at_density(kind, length, density) for table in tables)
    ad, as_, pd, ps = diffusion(width, fingers)
    print(f"{name:6s} {kind} w={width:g} l={length:g} nf={fingers} ad={ad:.3g} as={as_:.3g} pd={pd:.3g} ps={ps:.3g}"
          f" | gm/id {typical['gm_id']:.1f} ({cold['gm_id']:.1f} ss_cold)"
          f" vdsat {typical['vdsat'] * 1e3:.0f} mV ({cold['vdsat'] * 1e3:.0f})"
          f" |vgs| {typical['vgs']:.3f} V ({cold['vgs']:.3f}) | {note}")
    return typical, cold


def width_for(table, kind, length, gm_id, current):
    return current / table.density_for(kind, length, gm_id)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/sizing")
    tables = [Table(folder, "tt"), Table(folder, "ss_cold")]

    # input pair, area from the flicker budget, 8 fingers of 6 um
    pair, pair_cold = report("pair", "pfet_01v8", PAIR_AREA_UM2, 1.0, 8, BRANCH_A, tables, "about 50 um2 for flicker noise")
    print(f"       gm {pair['gm_id'] * BRANCH_A * 1e6:.0f} uS, gate capacitance about {pair['cgg_per_w'] * PAIR_AREA_UM2 * 1e15:.0f} fF")

    # tail and top sources share vbp, so one density
    tail_width = even_up(width_for(tables[1], "pfet_01v8", 2.0, 11.0, TAIL_A))
    tail, tail_cold = report("tail", "pfet_01v8", tail_width, 2.0, 4, TAIL_A, tables, "gm/id 11 at ss_cold")
    top, _ = report("top", "pfet_01v8", tail_width // 2, 2.0, 2, BRANCH_A, tables, "half the tail")
    headroom = SUPPLY_COLD_V - pair_cold["vgs"] - tail_cold["vdsat"]
    print(f"       tail vsd - vdsat at ss_cold about {headroom * 1e3:.0f} mV, common source {pair_cold['vgs']:.2f} V")

    # cascodes
    report("pcasc", "pfet_01v8", even_up(width_for(tables[0], "pfet_01v8", 0.5, 14.0, BRANCH_A)), 0.5, 2, BRANCH_A, tables, "gm/id 14")
    report("ncasc", "nfet_01v8", even_up(width_for(tables[0], "nfet_01v8", 0.5, 14.0, BRANCH_A)), 0.5, 2, BRANCH_A, tables, "gm/id 14")

    # each sink is two equal parts (vbn and vcmfb), 4 fingers of 3.6 um at l = 8 um
    part_width = round(SINK_AREA_UM2 / 2 / 8.0 / 0.4) * 0.4
    report("sink", "nfet_01v8", round(part_width, 1), 8.0, 4, SINK_PART_A, tables, "half of 230 um2 for flicker noise")
    # top drive: cb about 3.7 times a top source's gate, so that three quarters of an input step reaches it;
    # at twice the gate integrator 1 settled 5 ns slower at ss_cold on the schematic, at 5.5 times 2 ns faster
    top_gate = top["cgg_per_w"] * (tail_width // 2)
    side = math.sqrt(COUPLING_RATIO * top_gate / MIM_F_PER_UM2) - MIM_EDGE_UM
    print(f"cb     mim w=l={side:.1f} | {COUPLING_RATIO * top_gate * 1e15:.0f} fF against a top gate of {top_gate * 1e15:.0f} fF")
    print("the bias runs every current about 1.6 times these in the netlist at tt, for settling at ss_cold (size_bias.py)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
