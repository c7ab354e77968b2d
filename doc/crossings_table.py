#!/usr/bin/env python3
"""Print the results tables of the crossings document from the run folders of make crossings."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

CONFIGURATIONS = ("signoff/azuregauge.limits.toml", "signoff/azuregauge.toml")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def rows():
    found = []
    for path in CONFIGURATIONS:
        with open(path, "rb") as handle:
            found += tomllib.load(handle).get("spec", [])
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"≥ {row['min']:g}{unit}"
    return f"≤ {row['max']:g}{unit}"


def figures(folder):
    """Every 'name = value' that the deck or its post script printed in one corner's run folder."""
    values = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.exists():
            for name, value in PRINTED.findall(path.read_text(errors="replace")):
                try:
                    values[name] = float(value)
                except ValueError:
                    continue
    return values


def corners(folder):
    return sorted(path.name for path in folder.iterdir() if path.is_dir())


def table(bench, folder, spec, crossed):
    """The corners that every bench ran come first, then the bench's own passive crossings."""
    names = sorted(crossed) + [name for name in corners(folder) if name not in crossed]
    values = {corner: figures(folder / corner) for corner in names}
    lines = [f"**{bench}**", "", ".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit"]
    lines += [f"     - {corner}" for corner in names]
    count = 0
    for row in spec:
        owner, _, figure = row["figure"].partition(".")
        if owner != bench:
            continue
        count += 1
        lines += [f"   * - {row['name']}", f"     - {limit(row)}"]
        for corner in names:
            value = values[corner].get(figure)
            if value is None:
                raise SystemExit(f"{bench} at {corner} printed no {figure}")
            lines.append(f"     - {value:.4g}")
    if not count:
        raise SystemExit(f"no row reads {bench}")
    return lines + [""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="?", default="build/crossings", help="make crossings' output folder")
    args = parser.parse_args()
    spec = rows()
    runs = Path(args.runs)
    benches = sorted(path.name for path in runs.iterdir() if (path / "spec" / path.name).is_dir()) if runs.is_dir() else []
    if not benches:
        raise SystemExit(f"{runs} holds no bench; run make crossings first")
    folders = {bench: runs / bench / "spec" / bench for bench in benches}
    crossed = set.intersection(*(set(corners(folder)) for folder in folders.values()))
    lines = []
    for bench in benches:
        lines += table(bench, folders[bench], spec, crossed)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
