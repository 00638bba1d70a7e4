#!/usr/bin/env python3
"""Print every row of a signoff run with its limit, its figure at each corner and its worst margin.

    python3 tools/datasheet_table.py LIMITS_TOML[,LIMITS_TOML...] FOLDER=NETLIST [FOLDER=NETLIST ...]

FOLDER is a signoff run folder (build/signoff/NAME); NETLIST says what its benches simulated.
"""
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from results_table import CORNERS, cell, read  # noqa: E402


# what the rows of a bench without corners were run on, in place of the run's netlist
NO_CORNERS = {
    "logic": "twila_ctrl RTL in Icarus, no corners",
    "flow": "twila_ctrl through the stock sky130hd flow, its own slow and fast corners",
}


def limits(paths):
    specs = {}
    for path in paths.split(","):
        data = tomllib.loads(Path(path).read_text())
        specs.update({spec["name"]: spec for spec in data.get("spec", [])})
    return specs


def bench_of(spec):
    return spec.get("figure", "").partition(".")[0]


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"at most {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return ""


def margin(spec, numbers):
    """Worst distance to the limit over every figure, in the row's unit; negative when missed."""
    gaps = []
    if "max" in spec:
        gaps += [spec["max"] - value for value in numbers]
    if "min" in spec:
        gaps += [value - spec["min"] for value in numbers]
    return min(gaps) if gaps else None


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: datasheet_table.py LIMITS_TOML FOLDER=NETLIST ...")
    specs = limits(argv[1])
    print("| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Margin | Netlist |")
    print("|---|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for argument in argv[2:]:
        folder, _, netlist = argument.partition("=")
        if not netlist:
            sys.exit(f"datasheet_table: {argument} names no netlist")
        values, units, _ = read(folder)
        for row, corners in values.items():
            spec = specs.get(row, {})
            numbers = [value for entries in corners.values() for _, value in entries]
            worst = margin(spec, numbers)
            stretch = " (stretch)" if spec.get("stretch") else ""
            cells = [cell(corners.get(corner, [])) for corner in CORNERS]
            bench = bench_of(spec)
            where = f"model against {netlist}" if bench == "model" else NO_CORNERS.get(bench, netlist)
            print(f"| {row}{stretch} | {limit_text(spec)} | {units[row]} | " + " | ".join(cells)
                  + f" | {'' if worst is None else f'{worst:.3g}'} | {where} |")


if __name__ == "__main__":
    main(sys.argv)
