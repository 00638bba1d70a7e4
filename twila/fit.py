"""Parameters of the TWILA Verilog-A model, fitted to block benches at one corner.

The block file is an ngspice wrdata file with one row a step and these columns:

    i_pin   current forced into the pin (A)
    v_pin   pin voltage (V)
    i_diff  current that twila_diff drives into its output, held by a source (A)
    v_load  voltage forced across twila_load (V)
    i_load  current that twila_load takes at v_load (A)
    v_ptat  string voltage of the load at slope code 8 (V)
    v_ovr   replica overdrive of the load (V)

twila_diff and twila_load are stepped together but independently, so i_diff
and v_pin belong to i_pin, and i_load to v_load. The output is where both
currents are equal, and V_0, S and C are fitted to that solution against
log10(I_PIN / I_0). The transfer coefficients are in volts, volts a decade and
volts a decade squared. The load's own rise in conductance with its voltage
(A_2, A_3) is kept apart, because it does not follow the slope code.
"""
import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass

import numpy as np

from twila import measure

COLUMNS = ("i_pin", "v_pin", "i_diff", "v_load", "i_load", "v_ptat", "v_ovr")
I_0 = 5e-6
I_RANGE = (0.5e-6, 50e-6)
GRID = 201
DIFF_ORDER = 2
LOAD_ORDER = 3
MIN_POINTS = 6
BOLTZMANN_OVER_Q = 8.617333262e-5


class FitError(ValueError):
    pass


@dataclass
class Parameters:
    S: float
    V_0: float
    C: float
    I_0: float
    R_OUT: float
    A_2: float
    A_3: float
    V_LOAD_MAX: float
    V_PTAT: float
    V_OVR: float
    IS: float
    N: float
    TNOM: float
    residual_v: float


def read_blocks(path):
    """Columns of a block file, checked for count, sign and order."""
    try:
        columns, names = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise FitError(str(error)) from error
    lowered = {name.lower(): name for name in names}
    missing = [name for name in COLUMNS if name not in lowered]
    if missing:
        raise FitError(f"{path}: missing columns {', '.join(missing)}")
    data = {name: np.asarray(columns[lowered[name]], dtype=float) for name in COLUMNS}
    check_blocks(data, path)
    return data


def check_blocks(data, source="block data"):
    count = len(data["i_pin"])
    if count < MIN_POINTS:
        raise FitError(f"{source}: {count} steps, at least {MIN_POINTS} are needed")
    for name in COLUMNS:
        values = np.asarray(data[name], dtype=float)
        if len(values) != count:
            raise FitError(f"{source}: column {name} has {len(values)} values against {count}")
        if not np.all(np.isfinite(values)):
            raise FitError(f"{source}: column {name} holds a value that is not finite")
    if np.any(data["i_pin"] <= 0):
        raise FitError(f"{source}: a pin current is not positive")
    if np.any(np.diff(data["i_pin"]) <= 0) or np.any(np.diff(data["v_load"]) <= 0):
        raise FitError(f"{source}: pin currents and load voltages must rise step by step")
    if np.any(np.diff(data["i_diff"]) <= 0):
        raise FitError(f"{source}: I_DIFF does not rise with the pin current")
    if np.any(np.diff(data["i_load"]) <= 0):
        raise FitError(f"{source}: the load current does not rise with its voltage")
    if np.any(data["v_ptat"] <= 0):
        raise FitError(f"{source}: V_PTAT is not positive")
    low, high = I_RANGE
    if data["i_pin"][0] > low * 1.001 or data["i_pin"][-1] < high * 0.999:
        raise FitError(f"{source}: pin currents must cover {low * 1e6:g} to {high * 1e6:g} uA")


def solve_output(diff_poly, load_poly, decades, v_range):
    """Output voltage at which the load takes exactly I_DIFF, for each decade value."""
    outputs = []
    low, high = v_range
    for value in decades:
        target = np.polyval(diff_poly, value)
        roots = np.roots(np.polysub(load_poly, [target]))
        real = roots[np.abs(roots.imag) < 1e-9].real
        inside = real[(real >= low) & (real <= high)]
        if len(inside) != 1:
            raise FitError(f"no single output between {low:g} and {high:g} V at "
                           f"{I_0 * 10 ** value * 1e6:.3g} uA (I_DIFF {target * 1e6:.4g} uA)")
        outputs.append(inside[0])
    return np.array(outputs)


def fit(data, temperature):
    check_blocks(data)
    decades = np.log10(data["i_pin"] / I_0)

    diff_poly = np.polyfit(decades, data["i_diff"], DIFF_ORDER)
    load_poly = np.polyfit(data["v_load"], data["i_load"], LOAD_ORDER)

    # output over the pin range, kept inside the load's swept span
    grid = np.linspace(math.log10(I_RANGE[0] / I_0), math.log10(I_RANGE[1] / I_0), GRID)
    span = (data["v_load"][0], data["v_load"][-1])
    margin = 0.25 * (span[1] - span[0])
    outputs = solve_output(diff_poly, load_poly, grid, (span[0] - margin, span[1] + margin))
    if outputs.min() < span[0] - 0.02 or outputs.max() > span[1] + 0.02:
        raise FitError(f"the output runs from {outputs.min():.3f} to {outputs.max():.3f} V, "
                       f"beyond the load's swept {span[0]:.3f} to {span[1]:.3f} V")

    c, s, v_0 = np.polyfit(grid, outputs, 2)
    residual = float(np.max(np.abs(outputs - np.polyval([c, s, v_0], grid))))

    # load as G (V + A_2 V^2 + A_3 V^3) plus an offset that the transfer absorbs
    g_3, g_2, g_1, _ = load_poly
    conductance = np.polyval(np.polyder(load_poly), v_0)
    if g_1 <= 0 or conductance <= 0:
        raise FitError(f"load conductance {conductance:g} S at {v_0:.3f} V is not positive")

    # pin junction, v_pin = N V_T ln(I / IS)
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    n_vt, offset = np.polyfit(np.log(data["i_pin"]), data["v_pin"], 1)
    if n_vt <= 0:
        raise FitError(f"pin voltage falls with the pin current ({n_vt:g} V a neper)")

    return Parameters(S=float(s), V_0=float(v_0), C=float(c), I_0=I_0,
                      R_OUT=float(1 / conductance), A_2=float(g_2 / g_1), A_3=float(g_3 / g_1),
                      V_LOAD_MAX=float(span[1]),
                      V_PTAT=float(np.mean(data["v_ptat"])), V_OVR=float(np.mean(data["v_ovr"])),
                      IS=float(math.exp(-offset / n_vt)), N=float(n_vt / thermal),
                      TNOM=float(temperature), residual_v=residual)


def temperature_terms(fits):
    """First and second order residual terms of S, V_0 and C about the fit nearest 27 C.

    S and V_0 follow V_T / (V_PTAT + V_ovr) in the model, which is flat, so
    whatever they move over temperature is residual.
    """
    if len(fits) < 3:
        raise FitError(f"temperature terms need fits at three temperatures, got {len(fits)}")
    fits = sorted(fits, key=lambda entry: entry.TNOM)
    reference = min(fits, key=lambda entry: abs(entry.TNOM - 27))
    offsets = np.array([entry.TNOM - reference.TNOM for entry in fits])
    if len(set(offsets)) != len(offsets):
        raise FitError("two fits share one temperature")
    terms = {}
    for name, key in (("S", "S"), ("V0", "V_0")):
        ratios = np.array([getattr(entry, key) / getattr(reference, key) - 1 for entry in fits])
        tc2, tc1, _ = np.polyfit(offsets, ratios, 2)
        terms[f"TC1_{name}"] = float(tc1)
        terms[f"TC2_{name}"] = float(tc2)

    # the curvature can cross zero, so its terms are in V/decade^2 a kelvin and not relative
    changes = np.array([entry.C - reference.C for entry in fits])
    tc2, tc1, _ = np.polyfit(offsets, changes, 2)
    terms["TC1_C"] = float(tc1)
    terms["TC2_C"] = float(tc2)

    # V_PTAT against absolute temperature, for ATEST's reading
    kelvin = np.array([entry.TNOM + 273.15 for entry in fits]) / (reference.TNOM + 273.15)
    ratios = np.array([entry.V_PTAT / reference.V_PTAT for entry in fits]) / kelvin - 1
    tc2, tc1, _ = np.polyfit(offsets, ratios, 2)
    terms["TC1_VP"] = float(tc1)
    terms["TC2_VP"] = float(tc2)
    return reference, terms


def model_card(parameters, name="twila_model", extra=None):
    """An ngspice .model card for the compiled module."""
    values = asdict(parameters)
    values.pop("residual_v")
    values.update(extra or {})
    fields = " ".join(f"{key}={value:.8g}" if isinstance(value, float) else f"{key}={value}"
                      for key, value in values.items())
    return f".model {name} twila {fields}"


def write_parameters(parameters, path, extra=None):
    values = asdict(parameters)
    values.update(extra or {})
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(values, handle, indent=2)
        handle.write("\n")


def read_parameters(path):
    try:
        with open(path, encoding="utf-8") as handle:
            values = json.load(handle)
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not valid JSON ({error})") from error
    if not isinstance(values, dict):
        raise FitError(f"{path}: expected a JSON object")
    known = {key: values.pop(key) for key in list(values) if key in Parameters.__dataclass_fields__}
    missing = sorted(set(Parameters.__dataclass_fields__) - set(known))
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return Parameters(**known), values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m twila.fit",
                                     description="Fit the TWILA model to a block file.")
    parser.add_argument("blocks", help="wrdata file of the block benches")
    parser.add_argument("--temp", type=float, required=True, help="temperature of the run in C")
    parser.add_argument("--json", help="write the parameters to this file")
    args = parser.parse_args(argv)
    try:
        parameters = fit(read_blocks(args.blocks), args.temp)
    except FitError as error:
        print(f"twila.fit: {error}", file=sys.stderr)
        return 1
    if args.json:
        write_parameters(parameters, args.json)
    print(model_card(parameters))
    return 0


if __name__ == "__main__":
    sys.exit(main())
