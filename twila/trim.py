"""Production trim of the TWILA slope and gain codes from ATEST readings at 27 C.

The tester writes its readings to a JSON file. Currents are in amperes,
voltages in volts and resistances in ohms, all as JSON numbers:

    {
      "v_ptat": {"code": 8, "volts": 0.9000},
      "i_diff": {
        "code": 8,
        "slope_code": 8,
        "readings": [
          {"i_pin": 0.5e-6, "v_atest": 1.00, "i_atest": -8.099e-6},
          {"i_pin": 50e-6, "v_atest": 1.00, "i_atest": 1.901e-6},
          {"i_pin": 50e-6, "v_atest": 0.40, "i_atest": 7.901e-6}
        ]
      },
      "thermometer": {"slope_code": 7, "volts": 0.9010, "temp_c": 27.0},
      "procedure": {"v_ptat_target": 0.90, "target_slope": 0.5,
                    "curvature": 1.0, "r_on": 0.0}
    }

"v_ptat.code" is the slope code in force while V_PTAT was read, and
"i_diff.code" the gain code in force during the I_DIFF readings.
"i_diff.slope_code" is optional. When present it must equal the slope code
this procedure computes, because the I_DIFF readings are only valid once the
new slope code has been written. The three readings are listed in the order
the tester takes them: low pin current, high pin current at the same ATEST
voltage, then the high pin current again at the lower ATEST voltage.
"i_atest" is the current flowing out of ATEST into the tester.

"thermometer" is optional. It holds V_PTAT read again after the slope code
was written, through the same sampling path as the readings in use, and is
kept as the thermometer's calibration point. Its "slope_code" must equal the
code this procedure computes, and "temp_c" (default 27) is the temperature
of the die while it was read.

In "procedure", "v_ptat_target" is required (here or on the command line).
The others default to 0.5 V/decade, a curvature factor of 1.0 and no switch
resistance. Unknown keys are rejected so that a misspelt name cannot pass
unnoticed.
"""
import argparse
import json
import math
import sys
from dataclasses import dataclass

CODE_MIN = 0
CODE_MAX = 15
DEFAULT_CODE = 8

GAIN_BASE = 56
# string base and step in kohm, as simulated for the strings that circuit/twila_load.py writes
PTAT_BASE = 109.20
PTAT_STEP = 1.012

I_REF = 5e-6
AREA_RATIO = 24

V_PTAT_MIN = 0.25
V_PTAT_MAX = 1.0
I_ATEST_MAX = 1e-3
PIN_MATCH = 1e-3

READING_KEYS = ("i_pin", "v_atest", "i_atest")

# thermometer: T = (T_CAL + 273.15 K) V_PTAT / V_PTAT(T_CAL) - 273.15 K
KELVIN = 273.15
CALIBRATION_TEMP = 27.0
TEMP_MIN = -55.0
TEMP_MAX = 150.0


class TrimError(ValueError):
    pass


@dataclass
class TrimResult:
    slope_code: int
    gain_code: int
    slope_v_per_dec_read: float
    a_amp_per_neper: float
    g_siemens: float
    offset_neper: float
    v_ptat_27c: float = None
    calibration_temp_c: float = CALIBRATION_TEMP


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name}: value is not finite ({value})")
    return value


def _code(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TrimError(f"{name}: expected an integer code, got {value!r}")
    if not CODE_MIN <= value <= CODE_MAX:
        raise TrimError(f"{name}: code {value} outside {CODE_MIN} to {CODE_MAX}")
    return value


def _round_code(exact, name):
    # codes within half a step outside the range round onto the end code
    if exact < CODE_MIN - 0.5 or exact > CODE_MAX + 0.5:
        raise TrimError(f"{name}: required code {exact:.2f} is beyond the "
                        f"{CODE_MIN} to {CODE_MAX} range by more than half a step")
    return min(CODE_MAX, max(CODE_MIN, math.floor(exact + 0.5)))


def _reading(entry, index):
    name = f"I_DIFF reading {index + 1}"
    if isinstance(entry, dict):
        missing = [key for key in READING_KEYS if key not in entry]
        if missing:
            raise TrimError(f"{name}: missing {', '.join(missing)}")
        extra = sorted(set(entry) - set(READING_KEYS))
        if extra:
            raise TrimError(f"{name}: unknown keys {', '.join(extra)}")
        values = [entry[key] for key in READING_KEYS]
    elif isinstance(entry, (list, tuple)) and len(entry) == 3:
        values = list(entry)
    else:
        raise TrimError(f"{name}: expected i_pin, v_atest and i_atest, got {entry!r}")
    i_pin, v_atest, i_atest = (_number(value, f"{name} {key}")
                               for key, value in zip(READING_KEYS, values))
    if i_pin <= 0:
        raise TrimError(f"{name}: pin current {i_pin:g} A is not positive")
    if abs(i_atest) > I_ATEST_MAX:
        raise TrimError(f"{name}: ATEST current {i_atest:g} A exceeds 1 mA in magnitude")
    return i_pin, v_atest, i_atest


def slope_code(v_ptat, read_code, target):
    """Slope code that brings V_PTAT nearest target, from V_PTAT read at read_code."""
    v_ptat = _v_ptat(v_ptat, "V_PTAT")
    target = _number(target, "V_PTAT target")
    read_code = _code(read_code, "V_PTAT read code")
    if target <= 0:
        raise TrimError(f"V_PTAT target {target:g} V is not positive")

    # V_PTAT is linear in the code, so the nearest voltage is the nearest code
    scale = target / v_ptat * (PTAT_BASE + PTAT_STEP * read_code)
    exact = (scale - PTAT_BASE) / PTAT_STEP
    return _round_code(exact, "slope code")


def _v_ptat(value, name):
    value = _number(value, name)
    if not V_PTAT_MIN <= value <= V_PTAT_MAX:
        raise TrimError(f"{name} {value:.4f} V outside {V_PTAT_MIN} to {V_PTAT_MAX} V")
    return value


def _calibration_temp(value):
    value = _number(value, "calibration temperature")
    if not TEMP_MIN <= value <= TEMP_MAX:
        raise TrimError(f"calibration temperature {value:g} C outside {TEMP_MIN:g} to {TEMP_MAX:g} C")
    return value


def temperature(v_ptat, v_ptat_27c, calibration_temp=CALIBRATION_TEMP):
    """Die temperature in C from a V_PTAT reading and the reading kept at the calibration temperature."""
    if v_ptat_27c is None:
        raise TrimError("thermometer: no 27 C point was kept at trim")
    point = _v_ptat(v_ptat_27c, "27 C V_PTAT reading")
    reading = _v_ptat(v_ptat, "V_PTAT reading")
    calibration_temp = _calibration_temp(calibration_temp)
    temp = (calibration_temp + KELVIN) * reading / point - KELVIN
    if not TEMP_MIN <= temp <= TEMP_MAX:
        raise TrimError(f"V_PTAT reading {reading:.4f} V against {point:.4f} V at {calibration_temp:g} C "
                        f"gives {temp:.1f} C, outside {TEMP_MIN:g} to {TEMP_MAX:g} C")
    return temp


def diff_parameters(readings, r_on=0.0):
    """Return (A, G, d) from the three I_DIFF readings.

    A is in amperes per neper, G in siemens and d in nepers.
    """
    if not isinstance(readings, (list, tuple)):
        raise TrimError(f"I_DIFF: expected 3 readings in a list, got {readings!r}")
    if len(readings) != 3:
        raise TrimError(f"I_DIFF: expected 3 readings, got {len(readings)}")
    r_on = _number(r_on, "R_ON")
    if r_on < 0:
        raise TrimError(f"R_ON {r_on:g} ohm is negative")
    (pin_1, v_1, i_1), (pin_2, v_2, i_2), (pin_3, v_3, i_3) = (
        _reading(entry, index) for index, entry in enumerate(readings))

    # reading structure
    if abs(pin_3 - pin_2) > PIN_MATCH * pin_2:
        raise TrimError(f"I_DIFF readings 2 and 3 must share one pin current, "
                        f"got {pin_2 * 1e6:g} uA and {pin_3 * 1e6:g} uA")
    if pin_1 >= pin_2:
        raise TrimError(f"I_DIFF readings out of order: reading 1 must be at the lower pin "
                        f"current, got {pin_1 * 1e6:g} uA against {pin_2 * 1e6:g} uA")
    if v_3 >= v_2:
        raise TrimError(f"I_DIFF readings out of order: reading 3 must be at the lower "
                        f"ATEST voltage, got {v_3:g} V against {v_2:g} V")

    # the switch drops I R_ON, so the output sits below ATEST
    out_1 = v_1 - i_1 * r_on
    out_2 = v_2 - i_2 * r_on
    out_3 = v_3 - i_3 * r_on

    g = (i_3 - i_2) / (out_2 - out_3)
    if g <= 0:
        raise TrimError(f"I_DIFF readings out of order: at {pin_2 * 1e6:g} uA the reading at "
                        f"{v_3:g} V gives {i_3 * 1e6:.4g} uA, not more than {i_2 * 1e6:.4g} uA "
                        f"at {v_2:g} V, so G is not positive")
    a = (i_2 - i_1 + g * (out_2 - out_1)) / math.log(pin_2 / pin_1)
    if a <= 0:
        raise TrimError(f"I_DIFF readings out of order: the reading at {pin_2 * 1e6:g} uA gives "
                        f"{i_2 * 1e6:.4g} uA against {i_1 * 1e6:.4g} uA at {pin_1 * 1e6:g} uA, "
                        f"so A is not positive")
    d = (i_1 + g * out_1) / a - math.log(AREA_RATIO * pin_1 / I_REF)
    return a, g, d


def read_slope(readings, r_on=0.0):
    """Slope S = A ln 10 / G in V/decade at the code the readings were taken at."""
    a, g, _ = diff_parameters(readings, r_on)
    return a * math.log(10) / g


def gain_code(readings, read_code, target_slope=0.5, curvature=1.0, r_on=0.0):
    """Gain code that brings the least-squares slope nearest target_slope.

    The least-squares slope over 5 to 500 V is taken as curvature times S.
    """
    read_code = _code(read_code, "I_DIFF read code")
    target_slope = _number(target_slope, "target slope")
    curvature = _number(curvature, "curvature")
    if target_slope <= 0:
        raise TrimError(f"target slope {target_slope:g} V/decade is not positive")
    if curvature <= 0:
        raise TrimError(f"curvature factor {curvature:g} is not positive")
    slope = read_slope(readings, r_on) * curvature

    # A, and so the slope, is linear in the code
    exact = (GAIN_BASE + read_code) * target_slope / slope - GAIN_BASE
    return _round_code(exact, "gain code")


def _section(data, key, allowed, required):
    section = data.get(key)
    if not isinstance(section, dict):
        raise TrimError(f"readings: missing section {key!r}")
    extra = sorted(set(section) - set(allowed))
    if extra:
        raise TrimError(f"readings: unknown keys in {key!r}: {', '.join(extra)}")
    missing = [name for name in required if name not in section]
    if missing:
        raise TrimError(f"readings: {key!r} is missing {', '.join(missing)}")
    return section


def run_trim(data, v_ptat_target=None, target_slope=None, curvature=None, r_on=None):
    """Run the whole sequence on a readings dictionary in the JSON layout.

    Arguments that are not None take precedence over the "procedure" section.
    """
    if not isinstance(data, dict):
        raise TrimError("readings: expected a JSON object at the top level")
    extra = sorted(set(data) - {"v_ptat", "i_diff", "thermometer", "procedure"})
    if extra:
        raise TrimError(f"readings: unknown sections {', '.join(extra)}")
    ptat = _section(data, "v_ptat", ("code", "volts"), ("code", "volts"))
    diff = _section(data, "i_diff", ("code", "slope_code", "readings"), ("code", "readings"))
    thermometer = None
    if "thermometer" in data:
        thermometer = _section(data, "thermometer", ("slope_code", "volts", "temp_c"), ("slope_code", "volts"))
    procedure = {}
    if "procedure" in data:
        procedure = _section(data, "procedure",
                             ("v_ptat_target", "target_slope", "curvature", "r_on"), ())

    def parameter(value, key, default):
        if value is not None:
            return value
        if key in procedure:
            return procedure[key]
        if default is None:
            raise TrimError(f"procedure: {key} is not given")
        return default

    v_ptat_target = parameter(v_ptat_target, "v_ptat_target", None)
    target_slope = parameter(target_slope, "target_slope", 0.5)
    curvature = parameter(curvature, "curvature", 1.0)
    r_on = parameter(r_on, "r_on", 0.0)

    # slope code first, because the I_DIFF readings depend on it
    slope = slope_code(ptat["volts"], ptat["code"], v_ptat_target)
    if "slope_code" in diff:
        written = _code(diff["slope_code"], "I_DIFF slope code")
        if written != slope:
            raise TrimError(f"I_DIFF readings were taken at slope code {written}, "
                            f"but the trimmed slope code is {slope}")

    gain = gain_code(diff["readings"], diff["code"], target_slope, curvature, r_on)
    a, g, d = diff_parameters(diff["readings"], r_on)
    result = TrimResult(slope, gain, a * math.log(10) / g, a, g, d)

    # the calibration point is only valid at the slope code in use
    if thermometer is not None:
        written = _code(thermometer["slope_code"], "thermometer slope code")
        if written != slope:
            raise TrimError(f"thermometer point was read at slope code {written}, "
                            f"but the trimmed slope code is {slope}")
        result.v_ptat_27c = _v_ptat(thermometer["volts"], "27 C V_PTAT reading")
        result.calibration_temp_c = _calibration_temp(thermometer.get("temp_c", CALIBRATION_TEMP))
    return result


def load_readings(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except OSError as error:
        raise TrimError(f"{path}: cannot read ({error.strerror})") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: not valid JSON ({error})") from error


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m twila.trim",
        description="Compute the TWILA slope and gain codes from tester readings.")
    parser.add_argument("readings", help="JSON file of tester readings")
    parser.add_argument("--v-ptat-target", type=float, help="V_PTAT design target in volts")
    parser.add_argument("--target-slope", type=float, help="slope target in V/decade")
    parser.add_argument("--curvature", type=float, help="least-squares slope over S")
    parser.add_argument("--r-on", type=float, help="I_DIFF switch resistance in ohms")
    parser.add_argument("--v-ptat", type=float, metavar="VOLTS",
                        help="a V_PTAT reading in use, converted to a temperature with the file's calibration point")
    args = parser.parse_args(argv)

    try:
        result = run_trim(load_readings(args.readings), args.v_ptat_target,
                          args.target_slope, args.curvature, args.r_on)
        temp = None
        if args.v_ptat is not None:
            temp = temperature(args.v_ptat, result.v_ptat_27c, result.calibration_temp_c)
    except TrimError as error:
        print(f"twila.trim: {error}", file=sys.stderr)
        return 1

    print(f"slope_code = {result.slope_code}")
    print(f"gain_code = {result.gain_code}")
    print(f"slope_v_per_dec_read = {result.slope_v_per_dec_read:.6f}")
    if result.v_ptat_27c is not None:
        print(f"v_ptat_27c_v = {result.v_ptat_27c:.6f}")
    if temp is not None:
        print(f"temperature_c = {temp:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
