#!/usr/bin/env python3
"""Mean, sigma and |mean| + 3 sigma of each sampled row in a signoff values.csv, with the samples that miss."""
import argparse
import csv
import math
import re
import sys

COLUMNS = ("row", "where", "value", "unit", "netlist")


class SummaryError(ValueError):
    pass


def read_values(path):
    """Rows of values.csv as {row: {(corner, sample): value}}, with each row's unit."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise SummaryError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise SummaryError(f"{path}: not text ({error})") from error
    if not lines or tuple(lines[0]) != COLUMNS:
        raise SummaryError(f"{path}: header is not {','.join(COLUMNS)}")

    rows, units = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(COLUMNS):
            raise SummaryError(f"{path} line {number}: {len(line)} fields, expected {len(COLUMNS)}")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError as error:
            raise SummaryError(f"{path} line {number}: value {text!r} is not a number") from error
        if not math.isfinite(value):
            raise SummaryError(f"{path} line {number}: value {text!r} is not finite")
        match = re.match(r"(\S+) sample (\d+)$", where.strip())
        if not match:
            continue
        key = (match.group(1), int(match.group(2)))
        samples = rows.setdefault(name, {})
        if key in samples:
            raise SummaryError(f"{path} line {number}: {name} at {where} appears twice")
        samples[key] = value
        units[name] = unit
    return rows, units


def summary(values):
    count = len(values)
    if count < 2:
        raise SummaryError(f"{count} sample, at least 2 are needed for a sigma")
    mean = sum(values) / count
    # sample standard deviation
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, abs(mean) + 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/yield_summary.py", description=__doc__)
    parser.add_argument("values", help="values.csv from a signoff run with samples")
    parser.add_argument("--rows", default="yield_drift_",
                        help="prefix of the rows to summarise (default yield_drift_)")
    parser.add_argument("--limit", type=float, default=15.0,
                        help="a sample misses when its magnitude exceeds this (default 15)")
    args = parser.parse_args(argv)

    try:
        rows, units = read_values(args.values)
        chosen = sorted(name for name in rows if name.startswith(args.rows))
        if not chosen:
            raise SummaryError(f"{args.values}: no sampled row starts with {args.rows!r}")
        corners = {corner for name in chosen for corner, _ in rows[name]}
        if len(corners) != 1:
            raise SummaryError(f"{args.values}: samples from {len(corners)} corners ({', '.join(sorted(corners))})")
        results = [(name, *summary(list(rows[name].values()))) for name in chosen]
    except SummaryError as error:
        print(f"yield_summary: {error}", file=sys.stderr)
        return 1

    corner = corners.pop()
    print(f"| Row | Samples | Mean | Sigma | abs(mean) + 3 sigma | Unit |")
    print("|---|---|---|---|---|---|")
    for name, mean, sigma, worst in results:
        print(f"| {name} | {len(rows[name])} | {mean:.3f} | {sigma:.3f} | {worst:.3f} | {units[name]} |")
    misses = [(name, sample, value) for name in chosen for (_, sample), value in sorted(rows[name].items())
              if abs(value) > args.limit]
    print(f"{len(misses)} values beyond {args.limit:g} at {corner}"
          + ("".join(f"\n  {name} sample {sample}: {value:.4g}" for name, sample, value in misses)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
