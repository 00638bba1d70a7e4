#!/usr/bin/env python3
"""Print the rows of a signoff run as a markdown table, one column a corner."""
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "ss_hot", "ff_cold"]


def read(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.exists():
        sys.exit(f"results_table: {path} not found; run signoff first")
    values = defaultdict(lambda: defaultdict(list))
    units, netlists = {}, defaultdict(set)
    with path.open() as handle:
        for record in csv.DictReader(handle):
            corner, _, where = record["where"].partition(" ")
            corner = corner.rstrip(",")
            values[record["row"]][corner].append((where, float(record["value"])))
            units[record["row"]] = record["unit"]
            netlists[record["row"]].add(record["netlist"])
    return values, units, netlists


def command_figures(log_path):
    """Every "name = number" line that a command bench printed to its log."""
    if not Path(log_path).exists():
        sys.exit(f"{log_path} not found; run signoff first")
    found = {}
    for line in Path(log_path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                sys.exit(f"{log_path}: unparsed value in {line!r}")
    return found


def cell(entries):
    if not entries:
        return ""
    if len(entries) == 1:
        return f"{entries[0][1]:.4g}"
    # several supply and temperature points: the two ends of the range
    numbers = [value for _, value in entries]
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def main():
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | Netlist |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    # FOLDER or FOLDER=LABEL, the label naming the netlists when signoff's own word is too short
    for argument in sys.argv[1:]:
        folder, _, label = argument.partition("=")
        values, units, netlists = read(folder)
        for row, corners in values.items():
            cells = [cell(corners.get(corner, [])) for corner in CORNERS]
            netlist = label or ", ".join(sorted(netlists[row]))
            lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + f" | {netlist} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
