#!/usr/bin/env python3
"""Print the transfer written by the function bench as a table."""
import math
import sys

sys.path.insert(0, __file__.rsplit("/", 2)[0])

from twila.measure import MeasureError, read_wrdata  # noqa: E402


def main(path):
    columns, _ = read_wrdata(path)
    currents, outputs, rails = columns["ipin"], columns["vout"], columns["vrail"]
    print(f"{'rail (V)':>9} {'pin (uA)':>9} {'out (V)':>8}")
    for current, output, rail in zip(currents, outputs, rails):
        print(f"{rail:9.1f} {current * 1e6:9.3f} {output:8.4f}")
    if not all(math.isfinite(value) for value in outputs):
        sys.exit("transfer: non-finite output")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: transfer.py FUNCTION_TXT")
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"transfer: {error}")
