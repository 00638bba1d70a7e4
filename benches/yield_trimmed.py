#!/usr/bin/env python3
"""One mismatch sample trimmed as the tester does, then read at -40, 27 and 125 C."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trimmed  # noqa: E402
from trimmed import SimulationError, environment, measure, trim  # noqa: E402

TEMPERATURES = (-40.0, 125.0)


def main():
    vdd = float(environment("SIGNOFF_VDD"))

    _, codes = trimmed.tester_trim()
    slope_code, gain_code = codes

    data = trimmed.transfer(trimmed.TESTER_TEMP, vdd, codes)
    slope, _, conformance = measure.conformance(data[:, 0], data[:, 1])
    reference = trimmed.forced_outputs(trimmed.TESTER_TEMP, vdd, codes)

    print(f"slope_code = {slope_code}")
    print(f"gain_code = {gain_code}")
    print(f"conformance_pct = {conformance:.6g}")
    print(f"slope_v_per_dec = {slope:.6g}")
    worst = 0.0
    for temp in TEMPERATURES:
        outputs = trimmed.forced_outputs(temp, vdd, codes)
        label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        for current, now, then in zip(("0u5", "50u"), outputs, reference):
            print(f"drift_{current}_t{label}_mv = {(now - then) * 1e3:.6g}")
            worst = max(worst, abs(now - then) * 1e3)
    print(f"drift_mv = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        print(f"yield_trimmed: {error}", file=sys.stderr)
        sys.exit(1)
