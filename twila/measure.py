"""Bench measurements for TWILA, run on ngspice wrdata files.

The files are written with "set wr_singlescale" and "set wr_vecnames", so the
first line holds the vector names and every later line one row of numbers.
Column names are matched without regard to case. Each command prints its
figures as "name = number" lines and exits non-zero with a message on stderr
when the file or the measurement is unusable. A prefix given to the
conformance command is placed inside the figure names (conformance_20v_pct,
slope_20v_v_per_dec). For drift, the --t column holds the temperature (for
example temp-sweep) and every --y column is one forced operating point.
"""
import argparse
import math
import sys
from collections import namedtuple

import numpy as np

FINAL_WINDOW = 0.05
FINAL_SPREAD = 1e-3
FLAT_FLOOR = 1e-9
TEMPERATURE_MATCH = 1e-3

Conformance = namedtuple("Conformance", "slope intercept conformance_pct")


class MeasureError(ValueError):
    pass


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from error
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasureError(f"{name}: value {array[index]} at index {index} is not finite")
    return array


def _pair(x, y, x_name, y_name):
    x = _array(x, x_name)
    y = _array(y, y_name)
    if len(x) != len(y):
        raise MeasureError(f"{x_name} has {len(x)} points but {y_name} has {len(y)}")
    return x, y


def conformance(i_pin, v_out, i_min=None):
    """Least-squares line of v_out against log10(i_pin) and the worst residual.

    conformance_pct is the worst absolute residual as a percentage of the
    output span of the line over two decades. A flat output gives infinity.
    """
    i_pin, v_out = _pair(i_pin, v_out, "pin current", "output")
    if np.any(i_pin <= 0):
        index = int(np.flatnonzero(i_pin <= 0)[0])
        raise MeasureError(f"pin current {i_pin[index]:g} at index {index} is not positive")
    if i_min is not None:
        keep = i_pin >= i_min
        i_pin, v_out = i_pin[keep], v_out[keep]
    if len(i_pin) < 3:
        raise MeasureError(f"conformance needs at least 3 points, got {len(i_pin)}")

    decades = np.log10(i_pin)
    centred = decades - decades.mean()
    spread = np.sum(centred ** 2)
    if spread == 0:
        raise MeasureError("conformance needs more than one pin current")
    slope = float(np.sum(centred * (v_out - v_out.mean())) / spread)
    intercept = float(v_out.mean() - slope * decades.mean())
    worst = float(np.max(np.abs(v_out - (intercept + slope * decades))))

    # roundoff leaves a flat output with a tiny slope, which must not pass
    span = 2 * abs(slope)
    if span <= FLAT_FLOOR * max(1.0, float(np.max(np.abs(v_out)))):
        return Conformance(slope, intercept, math.inf)
    return Conformance(slope, intercept, 100 * worst / span)


def _edge(t, v, t_step):
    t, v = _pair(t, v, "time", "signal")
    if len(t) < 3:
        raise MeasureError(f"step needs at least 3 points, got {len(t)}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not in increasing order")
    if not t[0] <= t_step < t[-1]:
        raise MeasureError(f"step time {t_step:g} s is outside the record {t[0]:g} to {t[-1]:g} s")

    window_start = t[-1] - FINAL_WINDOW * (t[-1] - t[0])
    if window_start <= t_step:
        raise MeasureError(f"step time {t_step:g} s falls in the last 5 % of the record")
    window = v[t >= window_start]
    final = float(np.mean(window))
    before = float(v[np.flatnonzero(t <= t_step)[-1]])
    step = final - before
    if step == 0 or abs(step) <= FLAT_FLOOR * max(1.0, abs(final)):
        raise MeasureError(f"no step at {t_step:g} s (final value equals the value before it)")

    # a slow tail still moving at the end biases the final value, and the
    # signal would then look settled against it too early
    spread = float(np.max(window) - np.min(window))
    if spread > FINAL_SPREAD * abs(step):
        raise MeasureError(f"the step at {t_step:g} s does not settle within the record "
                           f"(the last 5 % still moves by {100 * spread / abs(step):.2g} % of the step)")
    return t, v, final, step, window_start


def settling(t, v, t_step, tolerance=0.01):
    """Time in seconds after t_step from which v stays within tolerance of the step."""
    t, v, final, step, window_start = _edge(t, v, t_step)
    band = tolerance * abs(step)
    deviation = v - final

    after = np.flatnonzero(t >= t_step)
    outside = after[np.abs(deviation[after]) > band]
    if len(outside) == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(t) - 1:
        raise MeasureError(f"the step at {t_step:g} s never settles within {tolerance:.2%}")

    # interpolate the band crossing between the last sample outside and the next
    edge = math.copysign(band, deviation[last])
    fraction = (edge - deviation[last]) / (deviation[last + 1] - deviation[last])
    settled = t[last] + fraction * (t[last + 1] - t[last])
    if settled >= window_start:
        raise MeasureError(f"the step at {t_step:g} s does not settle before the last 5 % "
                           f"of the record, which sets the final value")
    return float(settled - t_step)


def overshoot_pct(t, v, t_step):
    """Peak excursion beyond the final value in the step direction, in percent of the step."""
    t, v, final, step, _ = _edge(t, v, t_step)
    after = t >= t_step
    excursion = float(np.max(np.sign(step) * (v[after] - final)))
    return 100 * max(0.0, excursion) / abs(step)


def drift_mv(values_by_temperature, reference_temperature=27):
    """Worst magnitude of V(T) - V(reference) in mV over the other temperatures.

    A value may be a single voltage or a sequence of voltages, one per
    operating point, compared point by point.
    """
    if not values_by_temperature:
        raise MeasureError("drift needs values at two or more temperatures")
    reference = [temperature for temperature in values_by_temperature
                 if abs(float(temperature) - reference_temperature) <= TEMPERATURE_MATCH]
    if len(reference) != 1:
        raise MeasureError(f"drift needs exactly one value at {reference_temperature:g} C, "
                           f"found {len(reference)}")
    base = _array(np.atleast_1d(values_by_temperature[reference[0]]),
                  f"value at {reference_temperature:g} C")

    worst = None
    for temperature, values in values_by_temperature.items():
        if temperature == reference[0]:
            continue
        values = _array(np.atleast_1d(values), f"value at {float(temperature):g} C")
        if len(values) != len(base):
            raise MeasureError(f"{len(values)} values at {float(temperature):g} C "
                               f"against {len(base)} at {reference_temperature:g} C")
        shift = float(np.max(np.abs(values - base)))
        worst = shift if worst is None else max(worst, shift)
    if worst is None:
        raise MeasureError("drift needs a temperature besides the reference")
    return 1000 * worst


def read_wrdata(path):
    """Columns of an ngspice wrdata file, keyed by vector name."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file ({error})") from error

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")
    names = rows[0][1]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line holds numbers, not vector names "
                           f"(write the file with wr_vecnames set)")

    data = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: expected {len(names)} columns, got {len(fields)}")
        try:
            data.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot parse line ({error})") from error
    if not data:
        raise MeasureError(f"{path}: no data rows")
    table = np.array(data)
    return {name: table[:, index] for index, name in enumerate(names)}, names


def _column(columns, names, wanted, path):
    matches = [name for name in names if name.lower() == wanted.lower()]
    if not matches:
        raise MeasureError(f"{path}: no column {wanted!r} (columns are {', '.join(names)})")
    if len(matches) > 1:
        raise MeasureError(f"{path}: column {wanted!r} appears {len(matches)} times")
    return columns[matches[0]]


def _print(name, value):
    print(f"{name} = {value:.6g}")


def _conformance_command(args):
    columns, names = read_wrdata(args.file)
    result = conformance(_column(columns, names, args.x, args.file),
                         _column(columns, names, args.y, args.file), args.x_min)
    infix = f"_{args.prefix}" if args.prefix else ""
    _print(f"conformance{infix}_pct", result.conformance_pct)
    _print(f"slope{infix}_v_per_dec", result.slope)


def _step_command(args):
    columns, names = read_wrdata(args.file)
    t = _column(columns, names, args.t, args.file)
    v = _column(columns, names, args.y, args.file)
    if args.t_up == args.t_down:
        raise MeasureError("--t-up and --t-down must differ")

    # each edge is measured on the record between its neighbours
    edges = sorted([(args.t_up, "up"), (args.t_down, "down")])
    figures = {}
    for index, (t_step, direction) in enumerate(edges):
        start = edges[index - 1][0] if index > 0 else t[0]
        stop = edges[index + 1][0] if index + 1 < len(edges) else math.inf
        keep = (t >= start) & (t < stop)
        final_step = _edge(t[keep], v[keep], t_step)[3]
        if (final_step > 0) != (direction == "up"):
            raise MeasureError(f"the edge at {t_step:g} s goes {'down' if final_step < 0 else 'up'}, "
                               f"but it was given as --t-{direction}")
        figures[f"settling_{direction}_us"] = 1e6 * settling(t[keep], v[keep], t_step, args.tolerance)
        figures[f"overshoot_{direction}_pct"] = overshoot_pct(t[keep], v[keep], t_step)

    _print("settling_us", max(figures["settling_up_us"], figures["settling_down_us"]))
    _print("overshoot_pct", max(figures["overshoot_up_pct"], figures["overshoot_down_pct"]))
    for name in ("settling_up_us", "settling_down_us", "overshoot_up_pct", "overshoot_down_pct"):
        _print(name, figures[name])


def _drift_command(args):
    columns, names = read_wrdata(args.file)
    temperatures = _column(columns, names, args.t, args.file)
    outputs = np.column_stack([_column(columns, names, name, args.file) for name in args.y])
    if len(np.unique(temperatures)) != len(temperatures):
        raise MeasureError(f"{args.file}: a temperature appears more than once")
    values = {float(temperature): row for temperature, row in zip(temperatures, outputs)}
    _print("drift_mv", drift_mv(values, args.reference))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twila.measure",
                                     description="Measure TWILA bench results.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("conformance", help="slope and conformance to a log line")
    command.add_argument("file")
    command.add_argument("--x", required=True, help="pin current column")
    command.add_argument("--y", required=True, help="output voltage column")
    command.add_argument("--x-min", type=float, help="lowest pin current in the fit")
    command.add_argument("--prefix", help="name placed inside the figure names")
    command.set_defaults(run=_conformance_command)

    command = commands.add_parser("step", help="settling and overshoot of an up and a down step")
    command.add_argument("file")
    command.add_argument("--t", required=True, help="time column")
    command.add_argument("--y", required=True, help="output column")
    command.add_argument("--t-up", type=float, required=True, help="time of the rising step")
    command.add_argument("--t-down", type=float, required=True, help="time of the falling step")
    command.add_argument("--tolerance", type=float, default=0.01, help="settling band, share of the step")
    command.set_defaults(run=_step_command)

    command = commands.add_parser("drift", help="output shift against the reference temperature")
    command.add_argument("file")
    command.add_argument("--t", required=True, help="temperature column")
    command.add_argument("--y", required=True, action="append", help="output column, repeatable")
    command.add_argument("--reference", type=float, default=27.0, help="reference temperature")
    command.set_defaults(run=_drift_command)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"twila.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
