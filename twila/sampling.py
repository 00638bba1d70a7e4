"""Acquisition of TWILA's output by a sampling ADC, from the adc_sample bench's wrdata files.

Each file holds time, out, the sampling capacitor's node, the switch control (0 open, 1 closed)
and the probe current drawn from out (in amperes, written as a voltage). Samples are found
from the switch control's edges, so the schedule lives in the deck alone.
"""
import argparse
import sys

import numpy as np

from twila.measure import MeasureError, _column, _print, read_wrdata

TOLERANCE = 1e-3
SETTLED_LEAD = 0.1e-6
HOLD_DELAY = 0.05e-6
REPORTED_WINDOWS = (0.5e-6, 1e-6, 2e-6)
WINDOW_MATCH = 0.05


def edges(t, control):
    """Times where the control crosses one half, rising and falling."""
    high = control > 0.5
    changes = np.flatnonzero(high[1:] != high[:-1])
    rising, falling = [], []
    for index in changes:
        fraction = (0.5 - control[index]) / (control[index + 1] - control[index])
        moment = t[index] + fraction * (t[index + 1] - t[index])
        (rising if high[index + 1] else falling).append(moment)
    return rising, falling


def samples(t, control):
    """(start, end) of every closed window of the sampling switch."""
    rising, falling = edges(t, control)
    if not rising:
        raise MeasureError("the sampling switch never closes")
    if len(falling) != len(rising) or any(end <= start for start, end in zip(rising, falling)):
        raise MeasureError("the sampling switch does not open after each close")
    return list(zip(rising, falling))


def window_needed(t, v_sample, start, end, settled, tolerance=TOLERANCE):
    """Shortest window after which the capacitor stays within tolerance of the settled output."""
    keep = (t >= start) & (t <= end)
    error = np.abs(v_sample[keep] - settled)
    if error[-1] > tolerance:
        raise MeasureError(f"still {error[-1] * 1e3:.3g} mV from the settled output "
                           f"at the end of the longest window, {(end - start) * 1e6:.3g} us")
    outside = np.flatnonzero(error > tolerance)
    if not len(outside):
        return 0.0
    last = outside[-1]
    times = t[keep]
    # interpolate the last crossing into the band
    fraction = (error[last] - tolerance) / (error[last] - error[last + 1])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


def acquisition(columns, names, path):
    t = _column(columns, names, "time", path)
    out = _column(columns, names, "vout", path)
    v_sample = _column(columns, names, "vsample", path)
    control = _column(columns, names, "track", path)
    probe = _column(columns, names, "iprobe", path)

    windows = samples(t, control)
    settled = np.interp(windows[0][0] - SETTLED_LEAD, t, out)

    figures = {}
    for window in REPORTED_WINDOWS:
        # the last sample of that length, once earlier samples have set the pattern
        matching = [end for start, end in windows if abs(end - start - window) < WINDOW_MATCH * window]
        if not matching:
            raise MeasureError(f"{path}: no sample with a {window * 1e6:g} us window")
        held = np.interp(matching[-1] + HOLD_DELAY, t, v_sample)
        figures[f"error_{window * 1e6:g}us_mv".replace(".", "p")] = abs(held - settled) * 1e3

    longest = max(windows, key=lambda window: window[1] - window[0])
    figures["window_us"] = 1e6 * window_needed(t, v_sample, *longest, settled)

    rising, _ = edges(t, probe / max(np.max(probe), 1e-15))
    if len(rising) != 1 or rising[0] < windows[-1][1]:
        raise MeasureError(f"{path}: expected one probe step after the last sample")
    step = float(np.max(probe))
    before = np.interp(rising[0] - SETTLED_LEAD, t, out)
    after = out[-1]
    figures["r_out_kohm"] = (before - after) / step * 1e-3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twila.sampling",
                                     description="Sampled error and acquisition window of TWILA's output.")
    parser.add_argument("runs", nargs="+", metavar="LABEL=FILE", help="one wrdata file a rail, with its label")
    args = parser.parse_args(argv)
    try:
        results = {}
        for run in args.runs:
            label, separator, path = run.partition("=")
            if not separator or not label:
                raise MeasureError(f"{run!r}: expected LABEL=FILE")
            columns, names = read_wrdata(path)
            results[label] = acquisition(columns, names, path)
    except MeasureError as error:
        print(f"sampling: {error}", file=sys.stderr)
        return 1

    _print("window_us", max(figures["window_us"] for figures in results.values()))
    for label, figures in results.items():
        for name, value in figures.items():
            _print(f"{name.rsplit('_', 1)[0]}_{label}_{name.rsplit('_', 1)[1]}", value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
