#!/usr/bin/env python3
"""Print the tester's readings and codes from the trimmed bench of a signoff run, one row a corner."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from datasheet_plots import staircase  # noqa: E402
from results_table import CORNERS, command_figures  # noqa: E402


def figure(log, name):
    if name not in log:
        sys.exit(f"trim_readings: {name} missing from the trimmed bench's log")
    return log[name]


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: trim_readings.py SIGNOFF_RUN_FOLDER")
    run = Path(argv[1])
    print("| Corner | V_PTAT at code 8 (V) | I_ATEST at 0.5 uA, 1.00 V (uA) | at 50 uA, 1.00 V (uA) "
          "| at 50 uA, 0.40 V (uA) | Slope code | Gain code |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        folder = run / "spec" / "trimmed" / corner
        log = command_figures(folder / "command.log")
        readings = staircase(folder / "idiff.txt")[:, 0] * 1e6
        cells = [f"{figure(log, 'v_ptat_read_v'):.4f}"] + [f"{value:.3f}" for value in readings]
        cells += [f"{figure(log, 'slope_code'):.0f}", f"{figure(log, 'gain_code'):.0f}"]
        print(f"| {corner} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv)
