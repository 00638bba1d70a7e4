#!/usr/bin/env python3
"""Write the values.csv cases for tests/test_yield_summary.py."""
import csv
import os

OUT = os.path.dirname(os.path.abspath(__file__))
HEADER = ["row", "where", "value", "unit", "netlist"]

# known statistics: 0u5 mean 1, sigma 2 (sample), no miss; 50u mean -10, sigma 4.809, sample 5 at -16.5 misses
KNOWN = {
    "yield_drift_0u5_tm40": [3.0, -1.0, 1.0, 3.0, -1.0],
    "yield_drift_50u_tm40": [-10.0, -8.0, -12.0, -3.5, -16.5],
}


def write(name, rows):
    with open(os.path.join(OUT, name), "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        writer.writerows(rows)


def sampled(corner="tt"):
    rows = []
    for row, values in KNOWN.items():
        for sample, value in enumerate(values, start=1):
            rows.append([row, f"{corner} sample {sample}", f"{value:g}", "mV", "schematic"])
    # a row without samples is not summarised
    rows.append(["load_mux_lag", "ss", "24.3", "ns", "schematic"])
    return rows


write("yield_known.csv", sampled())
write("yield_text_value.csv", sampled()[:3] + [["yield_drift_0u5_tm40", "tt sample 9", "12 mV", "mV", "schematic"]])
write("yield_two_corners.csv", sampled() + sampled("fs_low_3v0"))
write("yield_repeated_sample.csv", sampled() + sampled()[:1])
with open(os.path.join(OUT, "yield_no_header.csv"), "w") as handle:
    handle.write("".join(",".join(row) + "\n" for row in sampled()))
