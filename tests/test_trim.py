import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from twila import trim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXPECTED = json.loads((CASES / "trim_cases.json").read_text())

G = 10e-6
POINTS = [(0.5e-6, 1.00), (50e-6, 1.00), (50e-6, 0.40)]


def build_readings(a, g, d, r_on=0.0):
    readings = []
    for i_pin, v_atest in POINTS:
        log_term = math.log(24 * i_pin / 5e-6)
        i_atest = (a * (log_term + d) - g * v_atest) / (1 - g * r_on)
        readings.append({"i_pin": i_pin, "v_atest": v_atest, "i_atest": i_atest})
    return readings


def nearest_code(values, target):
    return min(range(16), key=lambda code: abs(values(code) - target))


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "twila.trim", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


# case files

def trim_and_convert(name, expected):
    """The trim of a case file, then the conversion of the case's reading if it has one."""
    result = trim.run_trim(trim.load_readings(CASES / name))
    if "reading" not in expected:
        return result, None
    return result, trim.temperature(expected["reading"], result.v_ptat_27c, result.calibration_temp_c)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case_file(name):
    expected = EXPECTED[name]
    if "error" in expected:
        with pytest.raises(trim.TrimError, match=expected["error"]):
            trim_and_convert(name, expected)
    else:
        result, temp = trim_and_convert(name, expected)
        assert (result.slope_code, result.gain_code) == (expected["slope_code"], expected["gain_code"])
        if "temp_c" in expected:
            assert temp == pytest.approx(expected["temp_c"], abs=1e-3)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case_file_cli(name):
    expected = EXPECTED[name]
    extra = ("--v-ptat", expected["reading"]) if "reading" in expected else ()
    result = run_cli(CASES / name, *extra)
    if "error" in expected:
        assert result.returncode != 0
        assert result.stdout == ""
        assert expected["error"] in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        lines = dict(line.split(" = ") for line in result.stdout.splitlines())
        assert int(lines["slope_code"]) == expected["slope_code"]
        assert int(lines["gain_code"]) == expected["gain_code"]
        assert 0.3 < float(lines["slope_v_per_dec_read"]) < 0.7
        if "temp_c" in expected:
            assert float(lines["temperature_c"]) == pytest.approx(expected["temp_c"], abs=1e-3)
            assert "v_ptat_27c_v" in lines


def test_offset_cases_share_code():
    codes = set()
    for name in ("trim_offset_zero.json", "trim_offset_plus_30mv.json", "trim_offset_minus_30mv.json"):
        result = trim.run_trim(trim.load_readings(CASES / name))
        codes.add((result.slope_code, result.gain_code))
    assert len(codes) == 1


def test_missing_file():
    result = run_cli(CASES / "nokit_readings.json")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# extraction of A, G and d

def test_parameters_recovered():
    a, g, d = trim.diff_parameters(build_readings(2.0e-6, 12e-6, 0.05))
    assert a == pytest.approx(2.0e-6, rel=1e-9)
    assert g == pytest.approx(12e-6, rel=1e-9)
    assert d == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("offset_v", [0.030, -0.030])
def test_output_offset_ignored(offset_v):
    a = 0.5 * G / math.log(10) * 64 / 66.6
    plain = trim.gain_code(build_readings(a, G, 0.0), 8)
    shifted = build_readings(a, G, offset_v * G / a)
    assert trim.gain_code(shifted, 8) == plain == 11
    assert trim.diff_parameters(shifted)[2] * a / G == pytest.approx(offset_v, rel=1e-6)


def test_read_slope():
    a = 0.5 * G / math.log(10)
    assert trim.read_slope(build_readings(a, G, 0.0)) == pytest.approx(0.5, rel=1e-9)
    assert trim.read_slope(build_readings(2 * a, G, 0.0)) == pytest.approx(1.0, rel=1e-9)


# code choice against a search over every code

@pytest.mark.parametrize("read_code", [0, 8, 15])
@pytest.mark.parametrize("scale", [0.88, 0.97, 1.0, 1.04, 1.12])
def test_gain_code_is_nearest(read_code, scale):
    a = scale * 0.5 * G / math.log(10)
    slope_read = a * math.log(10) / G
    readings = build_readings(a, G, 0.02)
    if not -0.5 <= (56 + read_code) * 0.5 / slope_read - 56 <= 15.5:
        with pytest.raises(trim.TrimError, match="more than half a step"):
            trim.gain_code(readings, read_code)
    else:
        expected = nearest_code(lambda code: slope_read * (56 + code) / (56 + read_code), 0.5)
        assert trim.gain_code(readings, read_code) == expected


@pytest.mark.parametrize("read_code", [0, 8, 15])
@pytest.mark.parametrize("v_ptat", [0.84, 0.88, 0.90, 0.93, 0.96])
def test_slope_code_is_nearest(read_code, v_ptat):
    def ptat(code):
        base, step = trim.PTAT_BASE, trim.PTAT_STEP
        return v_ptat * (base + step * code) / (base + step * read_code)
    base, step = trim.PTAT_BASE, trim.PTAT_STEP
    if not -0.5 <= (0.90 / v_ptat * (base + step * read_code) - base) / step <= 15.5:
        with pytest.raises(trim.TrimError, match="more than half a step"):
            trim.slope_code(v_ptat, read_code, 0.90)
    else:
        assert trim.slope_code(v_ptat, read_code, 0.90) == nearest_code(ptat, 0.90)


def test_slope_code_direction():
    # a low V_PTAT needs a higher code
    assert trim.slope_code(0.88, 8, 0.90) > 8
    assert trim.slope_code(0.92, 8, 0.90) < 8


def test_curvature_moves_code():
    a = 0.5 * G / math.log(10)
    readings = build_readings(a, G, 0.0)
    assert trim.gain_code(readings, 8) == 8
    # a least-squares slope 4 % below S needs a larger A
    assert trim.gain_code(readings, 8, curvature=0.96) == 11
    assert trim.gain_code(readings, 8, curvature=1.04) == 6


def test_target_slope():
    a = 0.5 * G / math.log(10)
    assert trim.gain_code(build_readings(a, G, 0.0), 8, target_slope=0.53) == 12


def test_switch_resistance():
    a = 0.5 * G / math.log(10) * 64 / 67
    readings = build_readings(a, G, 0.01, r_on=5e3)
    a_found, g_found, d_found = trim.diff_parameters(readings, r_on=5e3)
    assert (a_found, g_found, d_found) == pytest.approx((a, G, 0.01), rel=1e-9)
    assert trim.gain_code(readings, 8, r_on=5e3) == 11


def test_clamp_both_ends():
    a = 0.5 * G / math.log(10)
    for exact, code in ((-0.45, 0), (0.45, 0), (14.55, 15), (15.45, 15)):
        scaled = a * 64 / (56 + exact)
        assert trim.gain_code(build_readings(scaled, G, 0.0), 8) == code
    for exact in (-0.55, 15.55):
        scaled = a * 64 / (56 + exact)
        with pytest.raises(trim.TrimError, match="more than half a step"):
            trim.gain_code(build_readings(scaled, G, 0.0), 8)


# rejections through the plain functions

@pytest.mark.parametrize("bad", [None, "0.9", float("nan"), float("inf"), True])
def test_bad_v_ptat(bad):
    with pytest.raises(trim.TrimError):
        trim.slope_code(bad, 8, 0.90)


@pytest.mark.parametrize("v_ptat", [0.2, 1.05])
def test_v_ptat_out_of_range(v_ptat):
    with pytest.raises(trim.TrimError, match="outside 0.25 to 1.0 V"):
        trim.slope_code(v_ptat, 8, v_ptat)


@pytest.mark.parametrize("code", [-1, 16, 8.0, "8", None])
def test_bad_read_code(code):
    a = 0.5 * G / math.log(10)
    with pytest.raises(trim.TrimError):
        trim.gain_code(build_readings(a, G, 0.0), code)


def test_readings_as_tuples():
    a = 0.5 * G / math.log(10) * 64 / 61
    readings = [(item["i_pin"], item["v_atest"], item["i_atest"]) for item in build_readings(a, G, 0.0)]
    assert trim.gain_code(readings, 8) == 5


def test_garbled_readings():
    a = 0.5 * G / math.log(10)
    readings = build_readings(a, G, 0.0)
    with pytest.raises(trim.TrimError, match="expected 3 readings"):
        trim.gain_code(readings[:2], 8)
    with pytest.raises(trim.TrimError, match="expected 3 readings"):
        trim.gain_code(None, 8)
    readings[0]["i_atest"] = float("nan")
    with pytest.raises(trim.TrimError, match="not finite"):
        trim.gain_code(readings, 8)


def test_cli_override_target():
    result = run_cli(CASES / "trim_no_target.json", "--v-ptat-target", "0.48")
    assert result.returncode == 0, result.stderr
    assert "slope_code = 8" in result.stdout


# thermometer

def test_temperature_known():
    assert trim.temperature(0.6, 0.6) == pytest.approx(27.0, abs=1e-12)
    assert trim.temperature(0.6 * 398.15 / 300.15, 0.6) == pytest.approx(125.0, abs=1e-9)
    assert trim.temperature(0.6 * 233.15 / 300.15, 0.6) == pytest.approx(-40.0, abs=1e-9)


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_calibration_error_scales_with_temperature(temp):
    # a tester one degree warmer than assumed moves every reading by T / T_cal
    reading = 0.6 * (temp + 273.15) / 300.15
    shift = trim.temperature(reading, 0.6, 28.0) - trim.temperature(reading, 0.6, 27.0)
    assert shift == pytest.approx((temp + 273.15) / 300.15, rel=1e-9)


def test_temperature_without_point():
    with pytest.raises(trim.TrimError, match="no 27 C point"):
        trim.temperature(0.6, None)


@pytest.mark.parametrize("reading", [0.2, 1.05])
def test_temperature_reading_out_of_range(reading):
    with pytest.raises(trim.TrimError, match="outside 0.25 to 1.0 V"):
        trim.temperature(reading, 0.6)


@pytest.mark.parametrize("reading", [0.26, 0.99])
def test_temperature_beyond_range(reading):
    with pytest.raises(trim.TrimError, match="outside -55 to 150 C"):
        trim.temperature(reading, 0.6)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), float("-inf"), "0.6", True])
def test_temperature_not_a_finite_number(bad):
    with pytest.raises(trim.TrimError):
        trim.temperature(bad, 0.6)
    with pytest.raises(trim.TrimError):
        trim.temperature(0.6, bad)
    with pytest.raises(trim.TrimError):
        trim.temperature(0.6, 0.6, bad)


def test_trim_result_keeps_point():
    result = trim.run_trim(trim.load_readings(CASES / "thermometer_known_125c.json"))
    assert result.v_ptat_27c == 0.5727
    assert result.calibration_temp_c == 27.0
    assert trim.run_trim(trim.load_readings(CASES / "trim_offset_zero.json")).v_ptat_27c is None


def test_cli_reading_without_point():
    result = run_cli(CASES / "trim_offset_zero.json", "--v-ptat", "0.6")
    assert result.returncode != 0
    assert "no 27 C point" in result.stderr
