"""Icarus runs of the self-test controller's testbench and reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "selftest.sv"

# each figure's testbench, and the word that starts its line for each mismatch
BENCHES = {
    "failures": ("selftest_tb", "failure"),
    "reset_unknowns": ("selftest_reset_tb", "unknown"),
}

SHOWN_LINES = 20


class LogicError(Exception):
    pass


def figure(text, name, marker):
    """The count that a testbench printed, which must match its own lines of each mismatch."""
    values = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(values) != 1:
        raise LogicError(f"{name} is printed {len(values)} times, once is needed")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise LogicError(f"{name} = {values[0]} is not a count")
    count = int(values[0])
    lines = len(re.findall(rf"(?m)^{marker}: ", text))
    if lines != count:
        raise LogicError(f"{name} = {count}, but the testbench printed {lines} lines of {marker}")
    return count


def run(command, log):
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    # Icarus prints sorry for a construct that it compiles without simulating it as written
    if problem := re.search(r"(?im)^.*\b(sorry|error)\b.*$", text):
        raise LogicError(f"{problem[0].strip()} (see {log})")
    return text


def simulate(design, bench, folder):
    program = folder / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), str(design),
         str(ROOT / "rtl" / f"{bench}.sv")], folder / f"{bench}.compile.log")
    return run(["vvp", "-n", str(program)], folder / f"{bench}.log")


def main():
    parser = argparse.ArgumentParser(description="self-test controller in Icarus")
    parser.add_argument("--design", type=Path, default=DESIGN)
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, (bench, marker) in BENCHES.items():
        text = simulate(args.design, bench, folder)
        figures[name] = figure(text, name, marker)
        for line in re.findall(rf"(?m)^{marker}: .*$", text)[:SHOWN_LINES]:
            print(f"{bench}: {line}")
    for name, count in figures.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic_sim: {error}")
