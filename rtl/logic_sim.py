"""Icarus runs of the ADC logic's testbenches and reset tests."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"

# every module of the top, in the order that they are compiled
MODULES = ("arbiter", "selftest", "calibration", "decimator", "adc")

# each testbench, the figure that it adds to, and the word that starts its line for each mismatch
BENCHES = (
    ("selftest_tb", "failures", "failure"),
    ("decimator_tb", "failures", "failure"),
    ("adc_tb", "failures", "failure"),
    ("adc_reset_tb", "reset_unknowns", "unknown"),
)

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
    # Icarus prints sorry for a construct that it compiles without simulating it as written,
    # and only a warning for a memory file that it cannot open
    if problem := re.search(r"(?im)^.*\b(sorry|error|warning)\b.*$", text):
        raise LogicError(f"{problem[0].strip()} (see {log})")
    return text


def simulate(rtl, bench, folder):
    sources = [rtl / f"{module}.sv" for module in MODULES] + [RTL / "loop_model.sv", RTL / f"{bench}.sv"]
    for source in sources:
        if not source.is_file():
            raise LogicError(f"no {source}")
    program = folder / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", f"-I{RTL}", "-s", bench, "-o", str(program), *map(str, sources)],
        folder / f"{bench}.compile.log")
    return run(["vvp", "-n", str(program), f"+cases={CASES}"], folder / f"{bench}.log")


def main():
    parser = argparse.ArgumentParser(description="the ADC's logic in Icarus")
    parser.add_argument("--rtl", type=Path, default=RTL, help="folder of the modules under test")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for bench, name, marker in BENCHES:
        text = simulate(args.rtl, bench, folder)
        figures[name] = figures.get(name, 0) + figure(text, name, marker)
        for line in re.findall(rf"(?m)^{marker}: .*$", text)[:SHOWN_LINES]:
            print(f"{bench}: {line}")
    for name, count in figures.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic_sim: {error}")
