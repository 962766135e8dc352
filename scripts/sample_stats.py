#!/usr/bin/env python3
"""Mean and three sigma of figures printed by the samples of a mismatch run."""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class StatsError(ValueError):
    pass


def figures(log_path):
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise StatsError(f"{log_path}: cannot read: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StatsError(f"{log_path}: {match.group(1)} is not a number: {match.group(2)}") from None
    return found


def statistics(values):
    if len(values) < 2:
        raise StatsError(f"{len(values)} samples, at least 2 are needed")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def collect(folders, names):
    if not folders:
        raise StatsError("no sample folders")
    table = {name: [] for name in names}
    for folder in sorted(folders):
        found = figures(Path(folder) / "run.log")
        for name in names:
            if name not in found or not math.isfinite(found[name]):
                raise StatsError(f"{folder}: no finite figure {name}")
            table[name].append(found[name])
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--figure", action="append", required=True, help="figure name, repeatable")
    parser.add_argument("folders", nargs="*", help="one run folder for each sample")
    args = parser.parse_args(argv)
    try:
        table = collect(args.folders, args.figure)
        print(f"samples = {len(args.folders)}")
        for name, values in table.items():
            mean, sigma = statistics(values)
            print(f"{name}: mean {mean:.6g}, sigma {sigma:.4g}, mean - 3 sigma {mean - 3 * sigma:.6g}, "
                  f"mean + 3 sigma {mean + 3 * sigma:.6g}, min {min(values):.6g}, max {max(values):.6g}")
    except StatsError as error:
        raise SystemExit(f"sample_stats: {error}") from None
    return 0


if __name__ == "__main__":
    sys.exit(main())
