#!/usr/bin/env python3
"""Records too long for CI, run on the compiled TWILA model with fitted parameters.

Each record reads twila_model.json files written by the model bench, so the
bench must have run first (make model-fits).
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twila import fit, measure, trim  # noqa: E402

WORK = ROOT / "build" / "model_records"
R_PIN = 10e6
VDD = 3.3

# tester sequence, as benches/trimmed.py runs it on transistors
TESTER_TEMP = 27.0
V_PTAT_TARGET = 0.5727
TESTER_READINGS = ((0.5e-6, 1.00), (50e-6, 1.00), (50e-6, 0.40))

# spreads measured on transistors at tt: offset row (30 samples, twila_diff extracted) and the
# code spreads of the yield_trimmed record (30 samples, schematic), less the rounding of a code
OFFSET_SIGMA = 15.9e-3
SLOPE_CODE_SIGMA = 1.38
GAIN_CODE_SIGMA = 1.02
SEED = 1

# trimmed drift over 30 mismatch samples at tt (runs/yield/tt.txt, schematic): mean and sigma in V
# a reading, keyed by pin current and temperature
DRIFT_RECORD = {("0u5", -40.0): (5.508e-3, 3.521e-3), ("50u", -40.0): (-9.645e-3, 4.805e-3),
                ("0u5", 125.0): (-2.848e-3, 2.712e-3), ("50u", 125.0): (1.757e-3, 4.816e-3)}
# thermometer error over 30 mismatch samples at tt (runs/thermometer/tt.txt, schematic): mean and
# sigma in C a temperature
THERMOMETER_RECORD = {-40.0: (0.246, 0.695), 125.0: (0.199, 1.120)}
READ_TEMPS = (-40.0, 125.0)
CURRENTS = {"0u5": 0.5e-6, "50u": 50e-6}

CONFORMANCE_MAX = 3.0
SLOPE_RANGE = (0.485, 0.515)
DRIFT_MAX = 15.0


class RecordError(RuntimeError):
    pass


def compile_model():
    WORK.mkdir(parents=True, exist_ok=True)
    target = WORK / "twila.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "twila.va"), "-o", str(target)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"openvaf failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return target


def read_raw(path):
    """Vectors of a one-point ascii raw file written by ngspice after an op."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        values_at = lines.index("Values:") + 1
        fields = " ".join(lines[values_at:values_at + count]).split()
        values = [float(field) for field in fields[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise RecordError(f"{path}: not an ascii raw file of one point ({error})") from error
    if len(values) != count:
        raise RecordError(f"{path}: {len(values)} values for {count} vectors")
    return dict(zip(names, values))


def run_ops(name, body, conditions):
    """Run one deck through a list of conditions, an op each, and return the vectors of each op."""
    osdi = compile_model()
    control = ["set num_threads=1", f"pre_osdi {osdi}", "set filetype=ascii"]
    for index, condition in enumerate(conditions):
        control += condition
        control += ["op", f"write {name}_{index}.raw"]
    deck = WORK / f"{name}.sp"
    deck.write_text("\n".join([f"TWILA model record {name}", *body, ".control", *control, ".endc", ".end"]) + "\n")
    for stale in WORK.glob(f"{name}_*.raw"):
        stale.unlink()
    result = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, cwd=WORK)
    output = result.stdout + result.stderr
    (WORK / f"{name}.log").write_text(output)
    errors = [line for line in output.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise RecordError(f"ngspice failed on {deck.name}: {errors[:2] or result.returncode}")
    return [read_raw(WORK / f"{name}_{index}.raw") for index in range(len(conditions))]


def card(name, parameters, extra):
    return fit.model_card(parameters, name, extra)


def rail_body(parts):
    """Each part on its own 10 MOhm from one rail."""
    lines = [f"vdd vdd 0 {VDD}", "vrail rail 0 5"]
    for index, (parameters, extra) in enumerate(parts):
        lines += [f"rpin{index} rail pin{index} {R_PIN:g}", f"cout{index} out{index} 0 10p",
                  f"n{index} vdd 0 pin{index} out{index} atest{index} 0 twila_{index}", card(f"twila_{index}", parameters, extra)]
    return lines


def rail_sweep(name, parts, rails, temp):
    conditions = [([f"option temp={temp:g}"] if step == 0 else []) + [f"alter vrail dc = {rail:.9g}"]
                  for step, rail in enumerate(rails)]
    results = run_ops(name, rail_body(parts), conditions)
    currents = numpy.array([[(rail - op[f"v(pin{index})"]) / R_PIN for index in range(len(parts))]
                            for rail, op in zip(rails, results)])
    outputs = numpy.array([[op[f"v(out{index})"] for index in range(len(parts))] for op in results])
    return currents, outputs


def forced_body(parts):
    lines = [".param ipin=0.5u vat=1.0", f"vdd vdd 0 {VDD}"]
    for index, (parameters, extra) in enumerate(parts):
        lines += [f"ipin{index} 0 pin{index} {{ipin}}", f"vat{index} out{index} 0 {{vat}}",
                  f"n{index} vdd 0 pin{index} out{index} atest{index} 0 twila_{index}", card(f"twila_{index}", parameters, extra)]
    return lines


def forced_outputs_body(parts):
    lines = [".param ipin=0.5u", f"vdd vdd 0 {VDD}"]
    for index, (parameters, extra) in enumerate(parts):
        lines += [f"ipin{index} 0 pin{index} {{ipin}}", f"cout{index} out{index} 0 10p",
                  f"n{index} vdd 0 pin{index} out{index} atest{index} 0 twila_{index}", card(f"twila_{index}", parameters, extra)]
    return lines


def forced_sweep(name, parts, currents, temperatures, node="out"):
    conditions, keys = [], []
    for temp in temperatures:
        for current in currents:
            # reset puts the temperature back to the deck's, so the option comes after it
            conditions.append([f"alterparam ipin={current:.6g}", "reset", f"option temp={temp:g}"])
            keys.append((temp, current))
    results = run_ops(name, forced_outputs_body(parts), conditions)
    return {key: numpy.array([op[f"v({node}{index})"] for index in range(len(parts))])
            for key, op in zip(keys, results)}


def tt_fit(paths):
    """The fit nearest 27 C with the temperature terms of all, or that fit alone."""
    fits = [fit.read_parameters(path)[0] for path in paths]
    if len(fits) == 1:
        return fits[0], {}
    reference, terms = fit.temperature_terms(fits)
    return reference, terms


def staircase(args):
    rails = 5.0 * 10 ** (numpy.arange(201) / 100)
    for path in args.fit:
        parameters, _ = fit.read_parameters(path)
        name = Path(path).parent.name
        currents, outputs = rail_sweep("staircase", [(parameters, {})], rails, parameters.TNOM)
        slope, _, conformance = measure.conformance(currents[:, 0], outputs[:, 0])
        i_20v = currents[numpy.argmin(numpy.abs(rails - 20.0)), 0]
        _, _, conformance_20v = measure.conformance(currents[:, 0], outputs[:, 0], i_min=i_20v * 0.999)
        print(f"{name}: TNOM {parameters.TNOM:g} C, 201 steps, default codes")
        print(f"  {name}.conformance_pct = {conformance:.6g}")
        print(f"  {name}.conformance_20v_pct = {conformance_20v:.6g}")
        print(f"  {name}.slope_v_per_dec = {slope:.6g}")
        print(f"  {name}.vout_5v_v = {outputs[0, 0]:.6g}")
        print(f"  {name}.vout_500v_v = {outputs[-1, 0]:.6g}")


def temperature(args):
    parameters, terms = tt_fit(args.fit)
    temperatures = sorted(set(range(-40, 130, 5)) | {27})
    outputs = forced_sweep("temperature", [(parameters, terms)], (0.5e-6, 50e-6), temperatures)
    print(f"fit at {parameters.TNOM:g} C with terms " + ", ".join(f"{key} {value:.4g}" for key, value in terms.items()))
    print(f"{'temp (C)':>9} {'out 0.5 uA (V)':>15} {'out 50 uA (V)':>14} {'drift 0.5 uA (mV)':>18} {'drift 50 uA (mV)':>17}")
    low_ref = outputs[(27, 0.5e-6)][0]
    high_ref = outputs[(27, 50e-6)][0]
    worst = 0.0
    for temp in temperatures:
        low, high = outputs[(temp, 0.5e-6)][0], outputs[(temp, 50e-6)][0]
        worst = max(worst, abs(low - low_ref), abs(high - high_ref))
        print(f"{temp:9d} {low:15.5f} {high:14.5f} {(low - low_ref) * 1e3:18.3f} {(high - high_ref) * 1e3:17.3f}")
    print(f"drift_mv = {worst * 1e3:.6g}")


def nominal_readings(parameters, terms):
    """Drift a reading and thermometer error a temperature of the undrawn part at the default codes."""
    part = [(parameters, {**terms, "TEST_MODE": 1})]
    temps = (*READ_TEMPS, TESTER_TEMP)
    outputs = forced_sweep("nominal_out", part, tuple(CURRENTS.values()), temps)
    atest = forced_sweep("nominal_atest", part, (CURRENTS["0u5"],), temps, node="atest")
    drift = {(label, temp): float(outputs[(temp, current)][0] - outputs[(TESTER_TEMP, current)][0])
             for label, current in CURRENTS.items() for temp in READ_TEMPS}
    error = {temp: trim.temperature(atest[(temp, CURRENTS["0u5"])][0], atest[(TESTER_TEMP, CURRENTS["0u5"])][0])
             - temp for temp in READ_TEMPS}
    return drift, error


def temperature_terms_drawn(count, rng, nominal_drift, nominal_error):
    """Per-part terms of the temperature law, drawn about the transistors' means less the model's own."""
    draws = [{} for _ in range(count)]
    for temp, end in zip(READ_TEMPS, ("COLD", "HOT")):
        low = rng.normal(DRIFT_RECORD[("0u5", temp)][0] - nominal_drift[("0u5", temp)],
                         DRIFT_RECORD[("0u5", temp)][1], count)
        high = rng.normal(DRIFT_RECORD[("50u", temp)][0] - nominal_drift[("50u", temp)],
                          DRIFT_RECORD[("50u", temp)][1], count)
        mean, sigma = THERMOMETER_RECORD[temp]
        kelvin = temp + trim.KELVIN
        v_ptat = rng.normal((mean - nominal_error[temp]) / kelvin, sigma / kelvin, count)
        # the drift at 0.5 and 50 uA is the intercept one decade either side of I_0
        for index in range(count):
            draws[index].update({f"DV0_{end}": (high[index] + low[index]) / 2,
                                 f"DS_{end}": (high[index] - low[index]) / 2,
                                 f"DVP_{end}": v_ptat[index]})
    return draws


def draw_parts(parameters, count, rng):
    """Parts drawn from the spreads measured on transistors."""
    step = trim.PTAT_STEP / (trim.PTAT_BASE + trim.PTAT_STEP * trim.DEFAULT_CODE)
    rounding = 1 / 12
    ptat_sigma = (SLOPE_CODE_SIGMA ** 2 - rounding) ** 0.5 * step
    slope_sigma = (GAIN_CODE_SIGMA ** 2 - rounding) ** 0.5 / (trim.GAIN_BASE + trim.DEFAULT_CODE)
    parts = []
    for _ in range(count):
        v_ptat = parameters.V_PTAT * (1 + rng.normal(0, ptat_sigma))
        # the read string and the load's own string are taken to track
        ratio = (1 + rng.normal(0, slope_sigma)) * (parameters.V_PTAT + parameters.V_OVR) / (v_ptat + parameters.V_OVR)
        part = fit.Parameters(**{**parameters.__dict__, "V_PTAT": v_ptat, "S": parameters.S * ratio,
                                 "C": parameters.C * ratio,
                                 "V_0": parameters.V_0 * ratio + rng.normal(0, OFFSET_SIGMA)})
        parts.append(part)
    return parts, ptat_sigma, slope_sigma


def tester_readings(parts, terms, slope_codes):
    extras = [{**terms, "SLOPE_CODE": code, "GAIN_CODE": trim.DEFAULT_CODE} for code in slope_codes]
    conditions = [[f"alterparam ipin={current:.6g}", f"alterparam vat={volts:.6g}", "reset",
                   f"option temp={TESTER_TEMP:g}"] for current, volts in TESTER_READINGS]
    results = run_ops("readings", forced_body(list(zip(parts, extras))), conditions)
    return [[{"i_pin": current, "v_atest": volts, "i_atest": op[f"i(vat{index})"]}
             for (current, volts), op in zip(TESTER_READINGS, results)] for index in range(len(parts))]


def ptat_readings(parts, slope_codes, temp):
    """ATEST in V_PTAT mode for each part at its slope code, as the tester reads it."""
    extras = [{**extra, "SLOPE_CODE": code, "GAIN_CODE": trim.DEFAULT_CODE, "TEST_MODE": 1}
              for (_, extra), code in zip(parts, slope_codes)]
    conditions = [["reset", f"option temp={temp:g}"]]
    op, = run_ops("ptat", forced_outputs_body([(part, extra) for (part, _), extra in zip(parts, extras)]),
                  conditions)
    return [op[f"v(atest{index})"] for index in range(len(parts))]


def spread(values):
    values = numpy.asarray(values)
    return f"mean {values.mean():+.3f}, sigma {values.std(ddof=1):.3f}"


def trim_yield(args):
    parameters, terms = tt_fit(args.fit)
    rng = numpy.random.default_rng(SEED)
    parts, ptat_sigma, slope_sigma = draw_parts(parameters, args.parts, rng)
    nominal_drift, nominal_error = nominal_readings(parameters, terms)
    drawn = temperature_terms_drawn(len(parts), rng, nominal_drift, nominal_error)
    parts = [(part, {**terms, **extra}) for part, extra in zip(parts, drawn)]

    # the tester reads V_PTAT on ATEST at the default code, then writes the slope code
    slope_codes, failures = [], 0
    for v_ptat in ptat_readings(parts, [trim.DEFAULT_CODE] * len(parts), TESTER_TEMP):
        try:
            slope_codes.append(trim.slope_code(v_ptat, trim.DEFAULT_CODE, V_PTAT_TARGET))
        except trim.TrimError:
            slope_codes.append(trim.DEFAULT_CODE)
            failures += 1
    readings = tester_readings([part for part, _ in parts], terms, slope_codes)
    codes = []
    trimmed_ok = []
    for slope_code, reading in zip(slope_codes, readings):
        try:
            codes.append((trim.gain_code(reading, trim.DEFAULT_CODE), slope_code))
            trimmed_ok.append(True)
        except trim.TrimError:
            codes.append((trim.DEFAULT_CODE, slope_code))
            trimmed_ok.append(False)
    trimmed_parts = [(part, {**extra, "GAIN_CODE": gain, "SLOPE_CODE": slope, "TEST_MODE": 1})
                     for (part, extra), (gain, slope) in zip(parts, codes)]

    rails = 5.0 * 10 ** (numpy.arange(21) / 10)
    temps = (*READ_TEMPS, TESTER_TEMP)
    currents, outputs = rail_sweep("yield_transfer", trimmed_parts, rails, TESTER_TEMP)
    forced = forced_sweep("yield_drift", trimmed_parts, tuple(CURRENTS.values()), temps)
    atest = forced_sweep("yield_atest", trimmed_parts, (CURRENTS["0u5"],), temps, node="atest")

    conformances, slopes, drifts = [], [], []
    signed = {key: [] for key in DRIFT_RECORD}
    errors = {temp: [] for temp in READ_TEMPS}
    for index in range(len(parts)):
        slope, _, conformance = measure.conformance(currents[:, index], outputs[:, index])
        for label, current in CURRENTS.items():
            for temp in READ_TEMPS:
                signed[(label, temp)].append(forced[(temp, current)][index] - forced[(TESTER_TEMP, current)][index])
        point = atest[(TESTER_TEMP, CURRENTS["0u5"])][index]
        for temp in READ_TEMPS:
            errors[temp].append(trim.temperature(atest[(temp, CURRENTS["0u5"])][index], point) - temp)
        conformances.append(conformance)
        slopes.append(slope)
        drifts.append(max(abs(values[-1]) for values in signed.values()) * 1e3)
    conformances, slopes, drifts = map(numpy.array, (conformances, slopes, drifts))
    passed_conformance = conformances <= CONFORMANCE_MAX
    passed_slope = (slopes >= SLOPE_RANGE[0]) & (slopes <= SLOPE_RANGE[1])
    passed_drift = drifts <= DRIFT_MAX
    passed = passed_conformance & passed_slope & passed_drift & numpy.array(trimmed_ok)

    gains = numpy.array([gain for gain, _ in codes])
    slope_code_array = numpy.array(slope_codes)
    print(f"{len(parts)} parts, seed {SEED}, fit at {parameters.TNOM:g} C")
    print(f"spreads drawn: offset {OFFSET_SIGMA * 1e3:.1f} mV, V_PTAT {ptat_sigma * 100:.3f} %, "
          f"slope {slope_sigma * 100:.3f} % (one sigma)")
    print("temperature terms drawn about the transistors' mean less the model's own drift (mV) "
          "and thermometer error (C):")
    for (label, temp), (mean, sigma) in DRIFT_RECORD.items():
        print(f"  drift {label} {temp:g} C: transistors mean {mean * 1e3:+.3f}, sigma {sigma * 1e3:.3f}; "
              f"model undrawn {nominal_drift[(label, temp)] * 1e3:+.3f}; "
              f"model drawn {spread(numpy.array(signed[(label, temp)]) * 1e3)}")
    for temp in READ_TEMPS:
        mean, sigma = THERMOMETER_RECORD[temp]
        print(f"  thermometer {temp:g} C: transistors mean {mean:+.3f}, sigma {sigma:.3f}; "
              f"model undrawn {nominal_error[temp]:+.3f}; model drawn {spread(errors[temp])}")
    print(f"trim failures: {failures + trimmed_ok.count(False)}")
    print(f"slope_code = {slope_code_array.min()}..{slope_code_array.max()} (sigma {slope_code_array.std():.3g})")
    print(f"gain_code = {gains.min()}..{gains.max()} (sigma {gains.std():.3g})")
    print(f"conformance_pct = {conformances.min():.4g}..{conformances.max():.4g}, "
          f"{passed_conformance.sum()} within {CONFORMANCE_MAX:g}")
    print(f"slope_v_per_dec = {slopes.min():.5g}..{slopes.max():.5g} (sigma {slopes.std():.3g}), "
          f"{passed_slope.sum()} within {SLOPE_RANGE[0]:g} to {SLOPE_RANGE[1]:g}")
    print(f"drift_mv = {drifts.min():.4g}..{drifts.max():.4g}, {passed_drift.sum()} within {DRIFT_MAX:g}")
    worst = numpy.max(numpy.abs(numpy.array(list(errors.values()))), axis=0)
    print(f"thermometer_c = {worst.min():.3g}..{worst.max():.3g}, {(worst <= 2.0).sum()} within 2")
    print(f"yield_pct = {100 * passed.mean():.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/model_records.py",
                                     description="Records of the TWILA model with fitted parameters.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run in (("staircase", staircase), ("temperature", temperature), ("yield", trim_yield)):
        command = commands.add_parser(name)
        command.add_argument("fit", nargs="+", help="twila_model.json files of the model bench")
        command.set_defaults(run=run)
        if name == "yield":
            command.add_argument("--parts", type=int, default=1000)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (RecordError, fit.FitError, measure.MeasureError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
