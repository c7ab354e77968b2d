"""RSTN's release against CLK at the pin, from the bench's release.txt, held to the arrival that the
logic's constraints state for rst_n."""

import re
import sys
from pathlib import Path

import waves

PORT = "rst_n"
CONSTRAINTS = Path(__file__).resolve().parents[1] / "flow" / "constraint.sdc"
NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
COMMAND = re.compile(r"^(set_input_delay|set_input_transition)\s+(.*?)\s*\[get_ports\s+\{?\s*(\S+?)\s*\}?\]\s*$")


class ConstraintError(Exception):
    pass


def stated_arrival(text, port=PORT):
    """The clock edge, arrival window and transition window (ns) that the SDC gives the port."""
    stated = {"edge": set()}
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        match = COMMAND.match(line)
        if not match or match.group(3) != port:
            continue
        command, words = match.group(1), match.group(2).split()
        limits, value, edge = [], None, "rise"
        index = 0
        while index < len(words):
            word = words[index]
            if word in ("-min", "-max"):
                limits.append(word[1:])
            elif word == "-clock_fall":
                edge = "fall"
            elif word == "-clock" and command == "set_input_delay":
                index += 1
            elif re.fullmatch(NUMBER, word) and value is None:
                value = float(word)
            else:
                raise ConstraintError(f"unread word {word!r} in: {line}")
            index += 1
        if value is None:
            raise ConstraintError(f"no value in: {line}")
        prefix = "delay" if command == "set_input_delay" else "transition"
        if command == "set_input_delay":
            stated["edge"].add(edge)
        for limit in limits or ["min", "max"]:
            key = f"{prefix}_{limit}"
            if key in stated:
                raise ConstraintError(f"{key} of {port} is given twice")
            stated[key] = value
    missing = [key for key in ("delay_min", "delay_max", "transition_min", "transition_max") if key not in stated]
    if missing:
        raise ConstraintError(f"the constraints give {port} no {', '.join(missing)}")
    if len(stated["edge"]) != 1:
        raise ConstraintError(f"{port} is timed from both clock edges")
    stated["edge"] = stated["edge"].pop()
    if stated["delay_min"] > stated["delay_max"] or stated["transition_min"] > stated["transition_max"]:
        raise ConstraintError(f"a minimum of {port} lies above its maximum")
    return stated


def release(table, edge):
    """RSTN's first rise after PD falls: its delay from the last CLK edge of the given sense, its 20 to
    80 % edge and its time from PD falling."""
    for name in ("time", "v(clk)", "v(pd)", "v(rstn)"):
        if name not in table:
            raise waves.WaveError(f"{name} is missing from the table")
    times, supply = table["time"], waves.supply(table)
    falls = waves.crossings(times, table["v(pd)"], supply / 2, rising=False)
    if len(falls) != 1:
        raise waves.WaveError(f"expected one PD fall, found {len(falls)}")
    rises = [time for time in waves.crossings(times, table["v(rstn)"], supply / 2) if time > falls[0]]
    if not rises:
        raise waves.WaveError("RSTN never rises after PD falls")
    rise = rises[0]
    clocks = [time for time in waves.crossings(times, table["v(clk)"], supply / 2, rising=edge == "rise")
              if time <= rise]
    if not clocks:
        raise waves.WaveError(f"no {edge} of CLK before RSTN rises")
    low = [time for time in waves.crossings(times, table["v(rstn)"], 0.2 * supply) if time <= rise]
    high = [time for time in waves.crossings(times, table["v(rstn)"], 0.8 * supply) if time >= rise]
    if not low or not high:
        raise waves.WaveError("RSTN's edge does not cross 20 and 80 % of the supply")
    return {
        "rstn_delay_ns": (rise - clocks[-1]) * 1e9,
        "rstn_edge_ns": (high[0] - low[-1]) * 1e9,
        "rstn_release_us": (rise - falls[0]) * 1e6,
    }


def figures(table, constraints):
    stated = stated_arrival(constraints)
    measured = release(table, stated["edge"])
    measured["rstn_early_ns"] = measured["rstn_delay_ns"] - stated["delay_min"]
    measured["rstn_late_ns"] = stated["delay_max"] - measured["rstn_delay_ns"]
    measured["rstn_edge_fast_ns"] = measured["rstn_edge_ns"] - stated["transition_min"]
    measured["rstn_edge_slow_ns"] = stated["transition_max"] - measured["rstn_edge_ns"]
    return measured


def main(arguments):
    path = Path(arguments[1]) if len(arguments) > 1 else waves.run_folder() / "release.txt"
    constraints = Path(arguments[2]) if len(arguments) > 2 else CONSTRAINTS
    if not constraints.is_file():
        raise ConstraintError(f"{constraints} is missing")
    for name, value in figures(waves.read(path), constraints.read_text()).items():
        waves.say(name, value)


if __name__ == "__main__":
    main(sys.argv)
