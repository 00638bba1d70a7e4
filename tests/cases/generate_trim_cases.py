#!/usr/bin/env python3
"""Write the synthetic test inputs in this folder; rerun after a change of the trim constants."""
import json, math, os, sys
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from twila.trim import PTAT_BASE, PTAT_STEP
OUT = os.path.dirname(os.path.abspath(__file__))
G = 10e-6
TARGET_PTAT = 0.48
POINTS = [(0.5e-6, 1.00), (50e-6, 1.00), (50e-6, 0.40)]

def sig(x, n=6):
    return float(f"{x:.{n}g}")

def readings(a, g, d, r_on=0.0):
    out = []
    for ip, v in POINTS:
        L = math.log(24 * ip / 5e-6)
        # I = A(L+d) - G (V - I R_ON)
        i = (a * (L + d) - g * v) / (1 - g * r_on)
        out.append({"i_pin": ip, "v_atest": v, "i_atest": sig(i)})
    return out

def case(slope_exact, gain_exact, slope_read=8, gain_read=8, offset_v=0.0, slope_code=None):
    v_ptat = TARGET_PTAT * (PTAT_BASE + PTAT_STEP * slope_read) / (PTAT_BASE + PTAT_STEP * slope_exact)
    s_read = 0.5 * (56 + gain_read) / (56 + gain_exact)
    a = s_read * G / math.log(10)
    d = offset_v * G / a
    data = {"v_ptat": {"code": slope_read, "volts": sig(v_ptat)},
            "i_diff": {"code": gain_read, "readings": readings(a, G, d)},
            "procedure": {"v_ptat_target": TARGET_PTAT}}
    if slope_code is not None:
        data["i_diff"]["slope_code"] = slope_code
    return data

cases = {}
def add(name, data, expect):
    with open(os.path.join(OUT, name), "w") as f:
        json.dump(data, f, indent=2); f.write("\n")
    cases[name] = expect

def codes(s, g): return {"slope_code": s, "gain_code": g}

add("trim_known_5_11.json", case(5.3, 11.2, slope_code=5), codes(5, 11))
add("trim_known_13_3.json", case(12.7, 2.8, slope_code=13), codes(13, 3))
add("trim_read_code_3.json", case(10.2, 9.1, slope_read=3, gain_read=3, slope_code=10), codes(10, 9))
add("trim_read_code_15.json", case(1.6, 4.4, slope_read=15, gain_read=15), codes(2, 4))
add("trim_offset_zero.json", case(8.1, 6.4), codes(8, 6))
add("trim_offset_plus_30mv.json", case(8.1, 6.4, offset_v=0.030), codes(8, 6))
add("trim_offset_minus_30mv.json", case(8.1, 6.4, offset_v=-0.030), codes(8, 6))
add("trim_gain_0_from_above.json", case(8, 0.3), codes(8, 0))
add("trim_gain_0_from_below.json", case(8, -0.3), codes(8, 0))
add("trim_gain_15_from_below.json", case(8, 14.7), codes(8, 15))
add("trim_gain_15_from_above.json", case(8, 15.3), codes(8, 15))
add("trim_slope_0_from_above.json", case(0.3, 8), codes(0, 8))
add("trim_slope_0_from_below.json", case(-0.3, 8), codes(0, 8))
add("trim_slope_15_from_below.json", case(14.7, 8), codes(15, 8))
add("trim_slope_15_from_above.json", case(15.3, 8), codes(15, 8))
add("trim_gain_below_range.json", case(8, -0.8), {"error": "gain code"})
add("trim_gain_above_range.json", case(8, 15.8), {"error": "gain code"})
add("trim_slope_below_range.json", case(-0.8, 8), {"error": "slope code"})
add("trim_slope_above_range.json", case(15.8, 8), {"error": "slope code"})

base = case(8.1, 6.4)
def variant(name, change, error):
    data = json.loads(json.dumps(base)); change(data); add(name, data, {"error": error})

variant("trim_missing_reading.json", lambda d: d["i_diff"]["readings"].pop(1), "expected 3 readings")
variant("trim_missing_field.json", lambda d: d["i_diff"]["readings"][2].pop("i_atest"), "missing i_atest")
variant("trim_text_reading.json", lambda d: d["i_diff"]["readings"][1].__setitem__("i_atest", "1.9 uA"), "expected a number")
variant("trim_missing_v_ptat.json", lambda d: d.pop("v_ptat"), "missing section 'v_ptat'")
variant("trim_v_ptat_high.json", lambda d: d["v_ptat"].__setitem__("volts", 1.05), "outside 0.25 to 1.0 V")
variant("trim_current_too_large.json", lambda d: d["i_diff"]["readings"][0].__setitem__("i_atest", -2e-3), "exceeds 1 mA")
def swap_currents(d):
    r = d["i_diff"]["readings"]; r[0]["i_atest"], r[1]["i_atest"] = r[1]["i_atest"], r[0]["i_atest"]
variant("trim_order_pin_current.json", swap_currents, "A is not positive")
def swap_voltages(d):
    r = d["i_diff"]["readings"]; r[1]["i_atest"], r[2]["i_atest"] = r[2]["i_atest"], r[1]["i_atest"]
variant("trim_order_voltage.json", swap_voltages, "G is not positive")
variant("trim_misspelt_key.json", lambda d: d["v_ptat"].__setitem__("vols", d["v_ptat"].pop("volts")), "unknown keys")
variant("trim_slope_code_mismatch.json", lambda d: d["i_diff"].__setitem__("slope_code", 9), "slope code 9")
variant("trim_no_target.json", lambda d: d.pop("procedure"), "v_ptat_target")

# thermometer: the 27 C point kept at trim and a reading in use; "reading" and "temp_c" are the
# conversion that the test runs after the trim
KELVIN = 273.15
def hot(volts, temp, calibration=27.0):
    return sig(volts * (temp + KELVIN) / (calibration + KELVIN), 9)

def point(data, code=8, volts=0.5727, **extra):
    data["thermometer"] = {"slope_code": code, "volts": volts, **extra}

def thermometer(name, change, expect):
    data = json.loads(json.dumps(base)); change(data); add(name, data, expect)

thermometer("thermometer_known_125c.json", point, {**codes(8, 6), "reading": hot(0.5727, 125), "temp_c": 125.0})
thermometer("thermometer_known_m40c.json", point, {**codes(8, 6), "reading": hot(0.5727, -40), "temp_c": -40.0})
thermometer("thermometer_point_at_30c.json", lambda d: point(d, temp_c=30.0),
            {**codes(8, 6), "reading": hot(0.5727, 125, 30.0), "temp_c": 125.0})
thermometer("thermometer_no_point.json", lambda d: None, {"reading": 0.60, "error": "no 27 C point"})
thermometer("thermometer_reading_high.json", point, {"reading": 1.2, "error": "outside 0.25 to 1.0 V"})
thermometer("thermometer_reading_too_hot.json", point, {"reading": hot(0.5727, 160), "error": "outside -55 to 150 C"})
thermometer("thermometer_reading_nan.json", point, {"reading": float("nan"), "error": "not finite"})
thermometer("thermometer_point_low.json", lambda d: point(d, volts=0.21), {"error": "27 C V_PTAT reading 0.2100 V outside"})
thermometer("thermometer_point_text.json", lambda d: point(d, volts="0.5727 V"), {"error": "expected a number"})
thermometer("thermometer_point_missing_volts.json", lambda d: d.__setitem__("thermometer", {"slope_code": 8}),
            {"error": "'thermometer' is missing volts"})
thermometer("thermometer_point_code_mismatch.json", lambda d: point(d, code=9), {"error": "read at slope code 9"})
thermometer("thermometer_point_cold_tester.json", lambda d: point(d, temp_c=-80.0), {"error": "calibration temperature -80"})

# NaN, Infinity and a truncated file are written as text
text = json.dumps(base, indent=2)
first = base["i_diff"]["readings"][1]["i_atest"]
def raw(name, body, error):
    with open(os.path.join(OUT, name), "w") as f: f.write(body)
    cases[name] = {"error": error}
raw("trim_nan_reading.json", text.replace(json.dumps(first), "NaN", 1), "not finite")
raw("trim_infinite_reading.json", text.replace(json.dumps(first), "-Infinity", 1), "not finite")
raw("trim_truncated.json", text[: len(text) // 2], "not valid JSON")
pointed = json.loads(text); point(pointed)
raw("thermometer_point_nan.json", json.dumps(pointed, indent=2).replace("0.5727", "NaN", 1), "not finite")

with open(os.path.join(OUT, "trim_cases.json"), "w") as f:
    json.dump(cases, f, indent=2); f.write("\n")
