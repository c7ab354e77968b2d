#!/usr/bin/env python3
"""Draws the datasheet's curves from one signoff run's folder (the one holding spec/)."""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import modulator  # noqa: E402
import wake_cm  # noqa: E402
import waves  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SIZE = (5.6, 3.4)
DPI = 90


class PlotError(Exception):
    pass


def values(spec):
    path = spec / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            found.setdefault(line["row"], {})[line["where"]] = float(line["value"])
    return found


def corner_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


def spectrum(spec, table, output, run):
    sndr = table.get("sndr")
    if not sndr:
        raise PlotError("no sndr row in values.csv")
    worst = min(sndr, key=sndr.get)
    data = np.loadtxt(corner_folder(spec, "model", worst) / "spectrum.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(data[1:, 0], data[1:, 1], linewidth=0.6)
    axes.axvline(1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(10, 1e5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (hann)")
    axes.set_title(f"model, -6 dBFS, {worst}: SNDR {sndr[worst]:.1f} dB to 1 kHz ({run})", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def density(spec, table, output, run):
    folder = corner_folder(spec, "model", "tt")
    parameters = json.loads((folder / "parameters.json").read_text())
    outputs, inputs = (np.array(part) for part in parameters["gain"])
    model = modulator.Modulator()
    for stage, step in ((model.first, parameters["step1"]), (model.second, parameters["step2"])):
        stage.gain_table = (outputs, inputs)
        stage.step_error = (step,)
    model.comparator_offset = max(parameters["comparator_offsets"], key=abs)
    shares = np.linspace(-0.9, 0.9, 181)
    line = [model.run(np.full(256, share * modulator.FULL_SCALE)).mean() for share in shares]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(shares, line, linewidth=0.8, label="model, tt parameters, 256 clocks")
    points = [(0.45, value, where) for where, value in table.get("ones_density", {}).items()]
    points += [(-0.45, value, where) for where, value in table.get("ones_density_negative", {}).items()]
    if not points:
        raise PlotError("no ones density rows in values.csv")
    axes.plot([p[0] for p in points], [p[1] for p in points], "o", markersize=4, fillstyle="none",
              label="transistors, every corner at +0.45, tt at -0.45")
    axes.set_xlabel("DC input (share of full scale)")
    axes.set_ylabel("ones density, 256 clocks from reset")
    axes.set_title(f"ones density against DC input ({run})", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def wake(spec, table, output, run):
    """Common mode sampled as the wake bench samples it, just before each phase ends, from 1 us before PD falls."""
    wake_us = table.get("wake")
    if not wake_us:
        raise PlotError("no wake row in values.csv")
    worst = max(wake_us, key=wake_us.get)
    data = waves.read(corner_folder(spec, "wake", worst) / "wake.txt")
    falls = waves.crossings(data["time"], data["v(pd)"], waves.supply(data) / 2, rising=False)
    if not falls:
        raise PlotError("PD never falls in the wake run")
    samples = wake_cm.strobes(data, falls[0])
    figure, axes = plt.subplots(figsize=SIZE)
    for name, label in (("int1", "integrator 1"), ("int2", "integrator 2")):
        outputs = wake_cm.OUTPUTS[name]
        errors = [1e3 * wake_cm.common_mode(data, outputs, time) for time in samples]
        axes.plot([1e6 * (time - falls[0]) for time in samples], errors, ".-", markersize=2, linewidth=0.6, label=label)
    for level in (-10, 10):
        axes.axhline(level, color="black", linestyle=":", linewidth=0.6)
    axes.axvline(wake_us[worst], color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlim(0, 1e6 * (samples[-1] - falls[0]))
    axes.set_ylim(-60, 60)
    axes.set_xlabel("time from PD fall (us)")
    axes.set_ylabel("output common mode - VCM (mV)")
    axes.set_title(f"wake at {worst}: {wake_us[worst]:.2f} us ({run})", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def margins(spec, table, output, run):
    rows = ["pm_int1_sample", "pm_int1_integrate", "pm_int2_sample", "pm_int2_integrate", "cm_pm_int1", "cm_pm_int2"]
    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(CORNERS))
    for index, row in enumerate(rows):
        if row not in table:
            raise PlotError(f"no {row} row in values.csv")
        axes.plot(positions, [table[row][corner] for corner in CORNERS], "o-", markersize=3, linewidth=0.7, label=row)
    axes.axhline(55, color="black", linestyle=":", linewidth=0.8)
    axes.axhline(45, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("phase margin (deg)")
    axes.set_ylim(40, 95)
    axes.set_title(f"loop phase margins, extracted OTA ({run})", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


PLOTS = {"spectrum": spectrum, "density": density, "wake": wake, "margins": margins}


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw the datasheet's curves from a signoff run")
    parser.add_argument("run_folder", help="build/signoff/azuregauge of a run")
    parser.add_argument("name", help="the run's name as the datasheet gives it")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    spec = Path(args.run_folder) / "spec"
    table = values(spec)
    for name, draw in PLOTS.items():
        draw(spec, table, Path(args.out) / f"datasheet_{name}.png", args.name)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, waves.WaveError, KeyError) as error:
        sys.exit(f"plots: {error}")
