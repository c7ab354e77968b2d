"""Charge that integrator 1 transfers in each integrate phase against Cs/Ci (Vin - Vdac), from the bench's charge.txt."""

import sys

import waves

GAIN = 0.25
# steps whose ideal is below this share of full scale are judged by their absolute error, because their ratio is noise
NULL_SHARE = 0.05
# sample the output just before each phase edge, while the switches are still steady
BEFORE = 1e-9


def pulses(times, values, level):
    """(rise, fall) of every complete high pulse."""
    rises = waves.crossings(times, values, level)
    falls = waves.crossings(times, values, level, rising=False)
    return [(rise, min(fall for fall in falls if fall > rise)) for rise in rises if any(fall > rise for fall in falls)]


def steps(table):
    """(ideal, measured) differential output step of every integrate phase after the release."""
    times, half = table["time"], waves.supply(table) / 2
    releases = waves.crossings(times, table["v(rst)"], half, rising=False)
    if not releases:
        raise waves.WaveError("the reset is never released")
    release = releases[-1]
    samples = [fall for fall in waves.crossings(times, table["v(p1)"], half, rising=False) if fall > release]

    def difference(plus, minus, time):
        return waves.value_at(times, table[plus], time) - waves.value_at(times, table[minus], time)

    found = []
    for rise, fall in pulses(times, table["v(p2)"], half):
        earlier = [sample for sample in samples if sample < rise]
        if rise < release or not earlier:
            continue
        start, end = earlier[-1] - BEFORE, fall - BEFORE
        bit = waves.value_at(times, table["v(bit)"], (rise + fall) / 2) > half
        reference = difference("v(vrefp)", "v(vrefn)", end)
        dac = reference if bit else -reference
        ideal = GAIN * (difference("v(vinp)", "v(vinn)", start) - dac)
        measured = difference("v(y1p)", "v(y1n)", end) - difference("v(y1p)", "v(y1n)", start)
        found.append((ideal, measured, bit, 2 * GAIN * reference))
    if not found:
        raise waves.WaveError("no integrate phase follows the release")
    return found


def figures(table):
    measured_steps = steps(table)
    if len({bit for _, _, bit, _ in measured_steps}) < 2:
        raise waves.WaveError("the bit takes one value only")
    for ideal, measured, _, full in measured_steps:
        if abs(ideal) >= NULL_SHARE * full and not 0.5 < measured / ideal < 1.5:
            raise waves.WaveError(
                f"a step of {ideal:.4f} V moved the output by {measured:.4f} V, so a sign or the bit is swapped"
            )
    ratios = [measured / ideal for ideal, measured, _, full in measured_steps if abs(ideal) >= NULL_SHARE * full]
    nulls = [abs(measured - ideal) / full for ideal, measured, _, full in measured_steps if abs(ideal) < NULL_SHARE * full]
    if len(ratios) < 2:
        raise waves.WaveError(f"{len(ratios)} steps large enough for a ratio, at least 2 are needed")
    mean = sum(ratios) / len(ratios)
    result = {
        "charge_error_spread_pct": 100 * (max(ratios) - min(ratios)),
        "charge_error_max_pct": 100 * max(abs(ratio - mean) for ratio in ratios),
        "charge_gain": mean,
        "charge_steps": len(ratios),
    }
    if nulls:
        result["charge_null_error_pct"] = 100 * max(nulls)
    return result


def main():
    for name, value in figures(waves.read(waves.run_folder() / "charge.txt")).items():
        waves.say(name, value)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        sys.exit(f"charge_transfer: {error}")
