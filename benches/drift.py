"""Offset drift after a calibration at 27 C and 1.8 V, from signoff runs of the offset bench."""

import re
import sys
from pathlib import Path

REFERENCE = (27.0, 1.8)
COLD, HOT = -40.0, 85.0
LOW, HIGH = 1.62, 1.98

# full scale +-0.6 V is +-2^23 codes
CODES_PER_MV = 2**23 / 600.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FOLDER = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
VALUE = re.compile(rf"^vos_mv\s*=\s*(?P<value>{NUMBER})\s*$")

# the lines that may differ between corners of one sample
CORNER_LINES = re.compile(r"^(\* run at |\.temp |\.param vddd?=)")

USAGE = "usage: drift.py CORNERS_RUN PLAIN_RUN SAMPLES"


class DriftError(Exception):
    pass


def runs(folder):
    """{(corner, sample): run folder} under FOLDER/spec/offset."""
    bench = Path(folder) / "spec" / "offset"
    if not bench.is_dir():
        raise DriftError(f"{bench} is missing")
    found = {}
    for path in sorted(bench.iterdir()):
        match = FOLDER.match(path.name)
        if path.is_dir() and match:
            found[match["corner"], int(match["sample"])] = path
    if not found:
        raise DriftError(f"{bench} holds no mismatch samples")
    return found


def offset(path):
    """vos_mv of one run, or None where the run printed none or more than one."""
    log = path / "run.log"
    if not log.is_file():
        return None
    values = []
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("vos_mv"):
            match = VALUE.match(line.strip())
            if not match:
                return None
            values.append(float(match["value"]))
    return values[0] if len(values) == 1 else None


def deck(path):
    """Seed, temperature, supply and the lines that must not move between corners."""
    text = (path / "run.sp").read_text()
    seeds = re.findall(r"^\.option seed=(\d+)\s*$", text, re.M)
    heads = re.findall(rf"^\* run at \w+, ({NUMBER}) V, ({NUMBER}) C\s*$", text, re.M)
    temps = re.findall(rf"^\.temp ({NUMBER})\s*$", text, re.M)
    if len(seeds) != 1 or len(heads) != 1 or len(temps) != 1:
        raise DriftError(f"{path / 'run.sp'}: expected one seed, one corner line and one temperature")
    supply, temp = float(heads[0][0]), float(heads[0][1])

    # the deck sets its own vdd=1.8 and signoff's corner value follows it, so the last one counts
    supplies = re.findall(rf"^\.param vdd=({NUMBER})\s*$", text, re.M)
    if float(temps[0]) != temp or not supplies or float(supplies[-1]) != supply:
        raise DriftError(f"{path / 'run.sp'}: temperature or supply unlike its corner line")
    fixed = [line for line in text.splitlines() if not CORNER_LINES.match(line)]
    cells = (path / "cells.spice").read_text()
    return int(seeds[0]), temp, supply, fixed, cells


def corner_names(decks):
    """Map reference, cold_low ... hot_high to the corner names of the run."""
    wanted = {
        "reference": REFERENCE,
        "cold_low": (COLD, LOW), "cold_high": (COLD, HIGH),
        "hot_low": (HOT, LOW), "hot_high": (HOT, HIGH),
    }
    conditions = {}
    for (corner, _), (_, temp, supply, _, _) in decks.items():
        conditions.setdefault(corner, set()).add((temp, supply))
    names = {}
    for corner, seen in conditions.items():
        if len(seen) != 1:
            raise DriftError(f"corner {corner} ran at more than one temperature or supply")
        condition = seen.pop()
        for key, target in wanted.items():
            if abs(condition[0] - target[0]) < 1e-9 and abs(condition[1] - target[1]) < 1e-9:
                if key in names:
                    raise DriftError(f"corners {names[key]} and {corner} both run at {target}")
                names[key] = corner
    missing = [key for key in wanted if key not in names]
    if missing:
        raise DriftError(f"no corner at {', '.join(missing)}")
    if len(conditions) != len(wanted):
        extra = sorted(set(conditions) - set(names.values()))
        raise DriftError(f"corners outside the drift set: {', '.join(extra)}")
    return names


def same_draw(decks, names, samples):
    """Fail unless each sample has one seed, its own, and one deck apart from temperature and supply."""
    seeds = {}
    for sample in samples:
        reference = decks[names["reference"], sample]
        for key, corner in names.items():
            seed, _, _, fixed, cells = decks[corner, sample]
            if seed != reference[0]:
                raise DriftError(f"sample {sample}: seed {seed} at {corner}, {reference[0]} at the reference")
            if fixed != reference[3] or cells != reference[4]:
                raise DriftError(f"sample {sample}: the deck at {corner} differs in more than temperature and supply")
        seeds[sample] = reference[0]
    if len(set(seeds.values())) != len(seeds):
        raise DriftError("two samples share a seed")
    return seeds


def coefficients(row):
    """Temperature slopes (uV/C) from the reference, each the mean over both supplies, and the
    supply slopes (uV/V) at each temperature, from the offsets of one sample in mV."""
    cold = (row["cold_low"] + row["cold_high"]) / 2
    hot = (row["hot_low"] + row["hot_high"]) / 2
    return {
        "tc_cold": 1e3 * (cold - row["reference"]) / (COLD - REFERENCE[0]),
        "tc_hot": 1e3 * (hot - row["reference"]) / (HOT - REFERENCE[0]),
        "sc_cold": 1e3 * (row["cold_high"] - row["cold_low"]) / (HIGH - LOW),
        "sc_hot": 1e3 * (row["hot_high"] - row["hot_low"]) / (HIGH - LOW),
    }


def worst(values):
    return max(values, key=abs)


def analyse(corners_run, plain_run, count):
    found = runs(corners_run)
    plain = runs(plain_run)
    decks = {key: deck(path) for key, path in found.items()}
    names = corner_names(decks)

    samples = list(range(1, count + 1))
    problems = []
    for key, corner in names.items():
        have = sorted(sample for name, sample in found if name == corner)
        if have != samples:
            problems.append(f"corner {corner} ran samples {have}, others {samples}")
    if problems:
        raise DriftError("; ".join(problems))
    seeds = same_draw(decks, names, samples)

    table, missing = {}, []
    for sample in samples:
        row = {}
        for key, corner in names.items():
            value = offset(found[corner, sample])
            if value is None:
                missing.append(f"{corner} sample {sample}")
            row[key] = value
        table[sample] = row

    # the plain tt run must repeat the reference of every sample
    plain_corners = {corner for corner, _ in plain}
    if len(plain_corners) != 1:
        raise DriftError(f"the plain run holds corners {sorted(plain_corners)}, expected tt alone")
    plain_corner = plain_corners.pop()
    mismatched = []
    for sample in samples:
        if (plain_corner, sample) not in plain:
            missing.append(f"plain {plain_corner} sample {sample}")
            continue
        plain_seed = deck(plain[plain_corner, sample])[0]
        plain_value = offset(plain[plain_corner, sample])
        if plain_value is None:
            missing.append(f"plain {plain_corner} sample {sample}")
        elif plain_seed != seeds[sample] or plain_value != table[sample]["reference"]:
            mismatched.append(f"sample {sample} (seed {plain_seed}, {plain_value} mV against "
                              f"seed {seeds[sample]}, {table[sample]['reference']} mV)")
    return names, seeds, table, missing, mismatched


def text(value, form):
    return f"{'none':>14}" if value is None else f"{value:>14{form}}"


def report(names, seeds, table):
    extremes = ["cold_low", "cold_high", "hot_low", "hot_high"]
    header = ["sample", "seed", "vos_mv at ref"] + [f"{names[key]} uV" for key in extremes]
    header += ["tc_cold uV/C", "tc_hot uV/C", "sc_cold uV/V", "sc_hot uV/V"]
    lines = ["  ".join(f"{title:>14}" for title in header)]
    residuals, slopes = [], {name: [] for name in ("tc_cold", "tc_hot", "sc_cold", "sc_hot")}
    for sample, row in table.items():
        if row["reference"] is None:
            drift = dict.fromkeys(extremes)
        else:
            drift = {key: None if row[key] is None else 1e3 * (row[key] - row["reference"])
                     for key in extremes}
        residuals += [(abs(value), value, names[key], sample)
                      for key, value in drift.items() if value is not None]

        # a sample with a run missing gets no coefficients
        slope = dict.fromkeys(slopes) if None in row.values() else coefficients(row)
        for name, value in slope.items():
            if value is not None:
                slopes[name].append(value)
        cells = [f"{sample:>14d}", f"{seeds[sample]:>14d}", text(row["reference"], ".5f")]
        cells += [text(drift[key], ".1f") for key in extremes]
        cells += [text(slope[name], ".2f") for name in slopes]
        lines.append("  ".join(cells))
    if not residuals:
        return "\n".join(lines)
    _, value, corner, sample = max(residuals)
    lines.append("worst " + ", ".join(f"{name} = {worst(values):.2f}" for name, values in slopes.items()))
    lines.append(f"largest residual = {value / 1e3:.4f} mV ({value / 1e3 * CODES_PER_MV:.0f} codes), "
                 f"sample {sample} at {corner}")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4 or not argv[3].isdigit() or int(argv[3]) < 1:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        names, seeds, table, missing, mismatched = analyse(argv[1], argv[2], int(argv[3]))
    except (DriftError, OSError) as error:
        print(f"offset drift: {error}", file=sys.stderr)
        return 1
    print(report(names, seeds, table))
    if missing:
        print("offset drift: no vos_mv from " + ", ".join(missing), file=sys.stderr)
        return 1
    if mismatched:
        print("offset drift: the reference differs from the plain tt run for " + "; ".join(mismatched),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
