#!/usr/bin/env python3
"""Print the slope_terms bench's figures as each term's share of the slope's change from 27 C."""
import re
import sys

TEMPERATURES = ["m40", "0", "27", "85", "125"]


def main(path):
    figures = {}
    for line in open(path):
        match = re.match(r"(\w+)_t(m?\d+) = ([-0-9.eE+]+)", line.strip())
        if match:
            figures.setdefault(match.group(2), {})[match.group(1)] = float(match.group(3))
    if set(figures) != set(TEMPERATURES):
        sys.exit(f"slope_terms_table: {path} lacks some temperatures: {sorted(figures)}")
    reference = figures["27"]
    terms = [
        ("V_DS = R_D I_BG", lambda f: f["vds_v"]),
        ("V_T / V_PTAT", lambda f: 1 / f["vptat_over_vt"]),
        ("V_PTAT / (V_PTAT + V_ovr)", lambda f: f["vptat_v"] / (f["vptat_v"] + f["vovr_v"])),
        ("K/K9 and the rest", lambda f: f["mobility_term"]),
        ("slope", lambda f: f["slope_v_per_dec"]),
    ]
    print("| Term | " + " | ".join(t.replace("m", "-") + " C" for t in TEMPERATURES) + " |")
    print("|---|" + "---|" * len(TEMPERATURES))
    for name, term in terms:
        cells = [f"{100 * (term(figures[t]) / term(reference) - 1):+.2f} %" for t in TEMPERATURES]
        print(f"| {name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1])
