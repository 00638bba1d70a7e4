"""Supply rejection figures from ngspice AC runs, and the node voltages that seed them."""
import math
import re

import numpy as np

from twila.measure import MeasureError, read_wrdata

STATE_TOLERANCE = 0.25


def read_final_voltages(path):
    """Node voltages at the last point of an ASCII rawfile, keyed by node name."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file ({error})") from error

    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip().lower()] = value.strip()
        index += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: no variable or point count in the header") from error
    if "real" not in header.get("flags", ""):
        raise MeasureError(f"{path}: expected a real rawfile, flags {header.get('flags')!r}")

    variables = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: cannot read variable line {line!r}")
        variables.append((fields[1], fields[2]))
    if len(variables) != count or index + 1 + count >= len(lines) or lines[index + 1 + count] != "Values:":
        raise MeasureError(f"{path}: variable list does not end in Values:")

    values = [word for line in lines[index + 2 + count:] for word in line.split()]
    # each point is its index followed by one value a variable
    if points < 1 or len(values) != points * (count + 1):
        raise MeasureError(f"{path}: expected {points} points of {count} values, got {len(values)} words")
    last = values[-count:]
    try:
        numbers = [float(word) for word in last]
    except ValueError as error:
        raise MeasureError(f"{path}: cannot parse the last point ({error})") from error
    voltages = {}
    for (name, kind), number in zip(variables, numbers):
        match = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and match:
            name = match.group(1)
        if kind == "voltage" and "#" not in name:
            if not math.isfinite(number):
                raise MeasureError(f"{path}: {name} is {number}")
            voltages[name.lower()] = number
    if not voltages:
        raise MeasureError(f"{path}: no node voltages")
    return voltages


def read_transfer(path, real="h_re", imag="h_im"):
    """Frequency and complex transfer from a wrdata file with real and imaginary columns."""
    columns, names = read_wrdata(path)
    lower = {name.lower(): name for name in names}
    for wanted in ("frequency", real, imag):
        if wanted not in lower:
            raise MeasureError(f"{path}: no column {wanted!r} (columns are {', '.join(names)})")
    frequency = columns[lower["frequency"]]
    transfer = columns[lower[real]] + 1j * columns[lower[imag]]
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(transfer)):
        raise MeasureError(f"{path}: values that are not finite")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency must rise over at least two points")
    return frequency, transfer


def rejection_db(frequency, transfer, low, high):
    """Worst rejection (positive dB) from low to high, the least of 1/|H| there."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    worst = float(np.max(magnitude[inside]))
    if worst <= 0:
        raise MeasureError("transfer is zero everywhere in the band")
    return -20 * math.log10(worst)


def rejection_at_db(frequency, transfer, point):
    """Rejection at one frequency, interpolated in dB against log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if not frequency[0] * (1 - 1e-9) <= point <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{point:g} Hz is outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(magnitude <= 0):
        raise MeasureError("transfer is zero at a point of the sweep")
    level = np.interp(math.log10(point), np.log10(frequency), 20 * np.log10(magnitude))
    return float(-level)


def worst_case(figures):
    """The least rejection of several runs, with its label."""
    if not figures:
        raise MeasureError("no runs to pick from")
    label = min(figures, key=lambda key: figures[key])
    return label, figures[label]


def check_state(ratio, tolerance=STATE_TOLERANCE):
    """I_PTAT against design; anything outside the window is the bias core's other state."""
    if not math.isfinite(ratio) or abs(ratio - 1) > tolerance:
        raise MeasureError(f"I_PTAT at {ratio:.3g} of design, outside {1 - tolerance:g} to {1 + tolerance:g}")
    return ratio


def sine_amplitude(time, values, frequency, cycles=4):
    """Amplitude of the component at frequency over the last whole cycles, fitted with an offset and a slope."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be two columns of the same length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise MeasureError("values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    period = 1 / frequency
    start = time[-1] - cycles * period
    if start < time[0] - 1e-12 * period:
        raise MeasureError(f"record of {time[-1] - time[0]:g} s holds fewer than {cycles} cycles of {frequency:g} Hz")
    inside = time >= start
    if np.count_nonzero(inside) < 8 * cycles:
        raise MeasureError(f"{np.count_nonzero(inside)} points over {cycles} cycles, too few for a fit")
    phase = 2 * math.pi * frequency * time[inside]
    offset = time[inside] - start
    basis = np.column_stack([np.ones_like(phase), offset, np.sin(phase), np.cos(phase)])
    solution, *_ = np.linalg.lstsq(basis, values[inside], rcond=None)
    return float(math.hypot(solution[2], solution[3]))
