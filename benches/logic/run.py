#!/usr/bin/env python3
"""Compile and run the self-checking twila_ctrl testbench in Icarus, and print its failure counts."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "logic" / "twila_ctrl_tb.sv"
FIGURES = ("failures", "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=os.environ.get("TWILA_CTRL_RTL", "rtl/twila_ctrl.sv"),
                        help="register source, relative to the project's root (default rtl/twila_ctrl.sv)")
    args = parser.parse_args()

    rtl = (ROOT / args.rtl).resolve()
    if not rtl.is_file():
        print(f"error: no RTL file {rtl}", file=sys.stderr)
        return 1

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "twila_ctrl_tb.vvp"
    image.unlink(missing_ok=True)

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(BENCH), str(rtl)],
                              cwd=work, capture_output=True, text=True)
    (work / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        print(f"error: iverilog failed with status {compiled.returncode}", file=sys.stderr)
        return 1

    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    output = simulated.stdout + simulated.stderr
    (work / "vvp.log").write_text(output)
    if simulated.returncode != 0:
        print(output, file=sys.stderr)
        print(f"error: vvp failed with status {simulated.returncode}", file=sys.stderr)
        return 1

    # the bench prints its own reports, then one line for each figure
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            print(output, file=sys.stderr)
            print(f"error: no single summary line for {name}", file=sys.stderr)
            return 1
        values[name] = int(found[0])

    for line in output.splitlines():
        if line.startswith("fail at"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
