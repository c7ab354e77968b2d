#!/usr/bin/env python3
"""Sizes of the constant-gm bias and its replica from the gm/ID tables."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

CORE_A = 2.5e-6
CORE_N_W = 24.0
LINE_A = 1.25e-6
RATIO = 4
TOP_DENSITY = 10e-6 / 16
SINK_DENSITY = 10e-6 / 14.4
CASCODE_N_DENSITY = 10e-6 / 4
CASCODE_P_DENSITY = 10e-6 / 14
FOLDING_V = 0.3
TOP_MARGIN_V = 0.3
SHEET_OHM = 325.0
HEAD_OHM = 300.0


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/sizing")
    typical = Table(folder, "tt")

    # core pmos at the top-source density, so vbp drives the ota directly
    print(f"core pmos   w={CORE_A / TOP_DENSITY:.3g} l=2   top-source density {TOP_DENSITY * 1e6:.3g} uA/um")

    # constant gm in weak inversion: the narrow device's gm/id is 1 / (n ut), so r = ln(k) / gm
    core = typical.at_density("nfet_01v8", 1.0, CORE_A / CORE_N_W)
    resistance = math.log(RATIO) / (core["gm_id"] * CORE_A)
    squares = (resistance - HEAD_OHM) / SHEET_OHM
    print(f"core nmos   w={CORE_N_W:g} l=1 at {CORE_A * 1e6:g} uA, gm/id {core['gm_id']:.1f}, "
          f"degenerated copy {RATIO} times wider")
    print(f"core r      {resistance / 1e3:.1f} kohm, {squares:.0f} squares of res_high_po at w = 1 um")
    print("            the netlist has l = 36 um, about 4 uA at tt and every current 1.6 times the budget,")
    print("            for integrator 1's settling at ss_cold within the ota's gain over the swing at ff_hot")
    print(f"vbn branch  pmos w=4 l=2 into an nmos diode w=3.6 l=8, one top-source and one sink finger")

    # replica of one ota half at half scale, finger widths kept
    print("replica     tail 8, pair 24 (nf 4), top 8, cascodes 7 and 2, sink parts 7.2 (nf 2): half of one ota side, 10 uA")

    # vbnc puts the folding node near 0.3 V
    cascode = typical.at_density("nfet_01v8", 0.5, CASCODE_N_DENSITY)
    target = FOLDING_V + cascode["vgs"]
    diode = typical.at_vgs("nfet_01v8", 8.0, target)
    print(f"vbnc diode  vgs {target:.3f} V, w={LINE_A / diode['id_per_w']:.2f} l=8 at {LINE_A * 1e6:g} uA "
          f"(no body effect in the table; 0.45 um in the netlist after simulation)")

    # vbpc leaves about 0.3 V across the top sources
    cascode = typical.at_density("pfet_01v8", 0.5, CASCODE_P_DENSITY)
    target = TOP_MARGIN_V + cascode["vgs"]
    diode = typical.at_vgs("pfet_01v8", 4.0, target)
    print(f"vbpc diode  |vgs| {target:.3f} V, w={LINE_A / diode['id_per_w']:.2f} l=4 at {LINE_A * 1e6:g} uA "
          f"(1.4 um in the netlist: 0.5 um left the cascodes in triode at ss_hot)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
