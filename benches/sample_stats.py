#!/usr/bin/env python3
# =============================================================================
# sample_stats.py : spread of a figure over mismatch samples
# =============================================================================
"""Reads one figure from every sample's run.log of a signoff sim run and
prints its mean, sigma, |mean| + 3 sigma and worst sample. With --max, exits
1 when |mean| + 3 sigma is over the bound. A sample that printed no figure
(a run refused by its operating point check) is named and fails the run,
after the spread of the others is printed. A figure that does not parse
fails at once."""

import argparse
import math
import pathlib
import re
import sys

LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def read_figure(log, figure):
    """The figure's value, or None when the run printed none."""
    values = []
    for line in log.read_text().splitlines():
        match = LINE.match(line)
        if match and match.group(1) == figure:
            values.append(float(match.group(2)))
    if not values:
        return None
    if len(values) != 1:
        raise ValueError(f"{log}: {len(values)} values of {figure}, expected one")
    if not math.isfinite(values[0]):
        raise ValueError(f"{log}: {figure} is {values[0]}")
    return values[0]


def collect(folder, figure):
    """{sample: value} of the samples with a figure, and the names of those without."""
    logs = sorted(pathlib.Path(folder).glob("*_sample_*/run.log"))
    read = {log.parent.name: read_figure(log, figure) for log in logs}
    values = {name: value for name, value in read.items() if value is not None}
    missing = sorted(name for name, value in read.items() if value is None)
    if len(values) < 2:
        raise ValueError(f"{folder}: {len(values)} samples with {figure}, at least two needed")
    return values, missing


def spread(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, abs(mean) + 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the bench's folder of sample runs")
    parser.add_argument("figure")
    parser.add_argument("--max", type=float, help="bound on |mean| + 3 sigma")
    args = parser.parse_args(argv)
    try:
        by_sample, missing = collect(args.folder, args.figure)
    except (OSError, ValueError) as error:
        print(f"sample_stats: {error}", file=sys.stderr)
        return 2
    mean, sigma, bound = spread(list(by_sample.values()))
    worst = max(by_sample, key=lambda name: abs(by_sample[name]))
    print(f"{args.figure}: {len(by_sample)} samples, mean {mean:.4g}, sigma {sigma:.4g}, "
          f"|mean| + 3 sigma {bound:.4g}, worst {by_sample[worst]:.4g} in {worst}")
    status = 0
    if missing:
        print(f"{args.figure}: no figure in {len(missing)} samples: {' '.join(missing)}")
        status = 1
    if args.max is not None and bound > args.max:
        print(f"{args.figure}: |mean| + 3 sigma {bound:.4g} is over {args.max:g}")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
