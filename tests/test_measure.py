import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from twila import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def log_line(slope=0.5, points=101):
    i_pin = 0.5e-6 * 10 ** np.linspace(0, 2, points)
    return i_pin, slope * np.log10(i_pin / 0.5e-6) + 0.2


def bump_residual(i_pin, index, bump):
    # residual of a one-point bump after a straight-line fit: bump (1 - leverage)
    decades = np.log10(i_pin)
    centred = decades - decades.mean()
    leverage = 1 / len(i_pin) + centred ** 2 / np.sum(centred ** 2)
    hat_row = 1 / len(i_pin) + centred * centred[index] / np.sum(centred ** 2)
    residuals = -bump * hat_row
    residuals[index] = bump * (1 - leverage[index])
    return np.max(np.abs(residuals))


def first_order(t, t_step, start, stop, tau):
    elapsed = np.clip(t - t_step, 0, None)
    return start + (stop - start) * (1 - np.exp(-elapsed / tau))


def second_order(t, t_step, start, stop, zeta, frequency):
    wn = 2 * math.pi * frequency
    wd = wn * math.sqrt(1 - zeta ** 2)
    elapsed = np.clip(t - t_step, 0, None)
    shape = 1 - np.exp(-zeta * wn * elapsed) * (
        np.cos(wd * elapsed) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * elapsed))
    return start + (stop - start) * shape


def run_cli(*args):
    result = subprocess.run([sys.executable, "-m", "twila.measure", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


# conformance

@pytest.mark.parametrize("index", [50, 0, 80])
def test_conformance_bump(index):
    i_pin, v_out = log_line()
    v_out[index] += 0.010
    expected = 100 * bump_residual(i_pin, index, 0.010) / (2 * 0.5)
    result = measure.conformance(i_pin, v_out)
    assert result.conformance_pct == pytest.approx(expected, rel=1e-3)
    assert result.slope == pytest.approx(0.5, rel=0.01)


def test_conformance_centre_bump_value():
    i_pin, v_out = log_line()
    v_out[50] += 0.010
    assert measure.conformance(i_pin, v_out).conformance_pct == pytest.approx(0.990099, rel=1e-3)


def test_conformance_intercept():
    i_pin, v_out = log_line()
    result = measure.conformance(i_pin, v_out)
    assert result.slope == pytest.approx(0.5, rel=1e-9)
    assert result.intercept == pytest.approx(0.2 - 0.5 * math.log10(0.5e-6), rel=1e-9)
    assert result.conformance_pct < 1e-9


def test_conformance_double_slope():
    i_pin, v_out = log_line(slope=1.0)
    v_out[50] += 0.010
    result = measure.conformance(i_pin, v_out)
    assert result.slope == pytest.approx(1.0, rel=1e-3)
    assert result.conformance_pct == pytest.approx(0.990099 / 2, rel=1e-3)


def test_conformance_negative_slope():
    i_pin, v_out = log_line(slope=-0.5)
    v_out[50] += 0.010
    result = measure.conformance(i_pin, v_out)
    assert result.slope == pytest.approx(-0.5, rel=1e-3)
    assert result.conformance_pct == pytest.approx(0.990099, rel=1e-3)


@pytest.mark.parametrize("noise", [0.0, 1e-15])
def test_conformance_flat_fails(noise):
    i_pin, _ = log_line()
    v_out = 1.2 + noise * np.cos(np.arange(len(i_pin)))
    assert measure.conformance(i_pin, v_out).conformance_pct > 1e6


def test_conformance_nearly_flat_is_large():
    i_pin, v_out = log_line(slope=0.001)
    v_out[50] += 0.010
    assert measure.conformance(i_pin, v_out).conformance_pct > 100


def test_conformance_low_end_excluded():
    i_pin, v_out = log_line()
    v_out[i_pin < 2e-6] -= 0.050
    assert measure.conformance(i_pin, v_out).conformance_pct > 2
    result = measure.conformance(i_pin, v_out, i_min=2e-6)
    assert result.conformance_pct < 1e-9
    assert result.slope == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("i_pin, v_out, message", [
    ([1e-6, 1e-5], [0.1, 0.6], "at least 3 points"),
    ([1e-6, 1e-5, 1e-4], [0.1, 0.6], "3 points but"),
    ([1e-6, -1e-5, 1e-4], [0.1, 0.6, 1.1], "not positive"),
    ([1e-6, 1e-5, 1e-4], [0.1, float("nan"), 1.1], "not finite"),
    ([1e-6, 1e-5, float("inf")], [0.1, 0.6, 1.1], "not finite"),
    ([1e-5, 1e-5, 1e-5], [0.1, 0.6, 1.1], "more than one pin current"),
    ([1e-6, 1e-5, 1e-4], ["0.1", "x", "1.1"], "not numeric"),
])
def test_conformance_bad_input(i_pin, v_out, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.conformance(i_pin, v_out)


def test_conformance_filter_leaves_too_few():
    i_pin, v_out = log_line()
    with pytest.raises(measure.MeasureError, match="at least 3 points"):
        measure.conformance(i_pin, v_out, i_min=49.9e-6)


# settling and overshoot

@pytest.mark.parametrize("start, stop", [(0.2, 1.2), (1.2, 0.2)])
@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_settling_first_order(start, stop, tau):
    t = np.linspace(0, 100e-6, 10001)
    v = first_order(t, 10e-6, start, stop, tau)
    assert measure.settling(t, v, 10e-6) == pytest.approx(tau * math.log(100), rel=0.02)
    assert measure.settling(t, v, 10e-6, tolerance=0.1) == pytest.approx(tau * math.log(10), rel=0.02)
    assert measure.overshoot_pct(t, v, 10e-6) < 1e-6


def test_settling_uneven_samples():
    steps = np.tile([5e-9, 40e-9, 120e-9, 15e-9], 600)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    v = first_order(t, t[100], 0.3, 1.1, 1e-6)
    assert measure.settling(t, v, t[100]) == pytest.approx(1e-6 * math.log(100), rel=0.03)


def test_settling_late_excursion():
    t = np.linspace(0, 100e-6, 10001)
    v = first_order(t, 10e-6, 0.0, 1.0, 1e-6)
    v[(t > 30e-6) & (t < 31e-6)] += 0.05
    assert measure.settling(t, v, 10e-6) == pytest.approx(21e-6, rel=0.01)


def test_settling_never():
    t = np.linspace(0, 100e-6, 10001)
    v = first_order(t, 10e-6, 0.0, 1.0, 40e-6)
    with pytest.raises(measure.MeasureError, match="settle"):
        measure.settling(t, v, 10e-6)


def test_settling_ramp_to_end():
    t = np.linspace(0, 100e-6, 10001)
    v = np.clip(t - 10e-6, 0, None) * 1e4
    with pytest.raises(measure.MeasureError, match="settle"):
        measure.settling(t, v, 10e-6)


@pytest.mark.parametrize("start, stop", [(0.2, 1.2), (1.2, 0.2)])
@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_overshoot_second_order(start, stop, zeta):
    t = np.linspace(0, 100e-6, 20001)
    v = second_order(t, 10e-6, start, stop, zeta, 1e6)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert measure.overshoot_pct(t, v, 10e-6) == pytest.approx(expected, rel=0.01)


def test_overshoot_other_direction_ignored():
    # a dip below the start of a rising step is not overshoot
    t = np.linspace(0, 100e-6, 10001)
    v = first_order(t, 10e-6, 0.2, 1.2, 1e-6)
    v[(t > 10e-6) & (t < 10.2e-6)] = 0.1
    assert measure.overshoot_pct(t, v, 10e-6) < 1e-6


@pytest.mark.parametrize("t_step, message", [(150e-6, "outside the record"), (98e-6, "last 5 %")])
def test_step_time_checked(t_step, message):
    t = np.linspace(0, 100e-6, 1001)
    v = first_order(t, 10e-6, 0.0, 1.0, 1e-6)
    with pytest.raises(measure.MeasureError, match=message):
        measure.settling(t, v, t_step)


def test_no_step():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.overshoot_pct(t, np.full_like(t, 0.8), 10e-6)


# drift

@pytest.mark.parametrize("values, expected", [
    ({27: 1.000, -40: 1.008, 125: 0.989}, 11.0),
    ({27: 1.000, -40: 0.989, 125: 1.008}, 11.0),
    ({125: 1.004, 27: 1.000, -40: 0.993}, 7.0),
    ({-40: 1.007, 125: 0.996, 27: 1.000}, 7.0),
])
def test_drift_worst(values, expected):
    assert measure.drift_mv(values) == pytest.approx(expected, rel=1e-6)


def test_drift_several_points():
    values = {27: [0.200, 1.200], -40: [0.207, 1.195], 125: [0.191, 1.212]}
    assert measure.drift_mv(values) == pytest.approx(12.0, rel=1e-6)
    values = {27: [0.200, 1.200], -40: [0.212, 1.195], 125: [0.191, 1.209]}
    assert measure.drift_mv(values) == pytest.approx(12.0, rel=1e-6)


def test_drift_other_reference():
    assert measure.drift_mv({25: 1.0, 85: 1.003, -40: 0.998}, reference_temperature=25) == pytest.approx(3.0)


@pytest.mark.parametrize("values, message", [
    ({}, "two or more"),
    ({-40: 1.0, 125: 1.01}, "exactly one value at 27"),
    ({27: 1.0}, "besides the reference"),
    ({27: [1.0, 0.2], -40: [1.0]}, "against 2"),
    ({27: 1.0, -40: float("nan")}, "not finite"),
])
def test_drift_bad_input(values, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.drift_mv(values)


# command line on wrdata files

def test_cli_conformance():
    result, figures = run_cli("conformance", CASES / "measure_conformance.txt", "--x", "ipin", "--y", "v(out)")
    assert result.returncode == 0, result.stderr
    assert figures["conformance_pct"] > 2
    assert figures["slope_v_per_dec"] == pytest.approx(0.5, rel=0.05)


def test_cli_conformance_prefix():
    i_pin, v_out = log_line()
    keep = i_pin >= 1e-6
    expected = 100 * bump_residual(i_pin[keep], 50 - int(np.argmax(keep)), 0.010)
    result, figures = run_cli("conformance", CASES / "measure_conformance.txt", "--x", "ipin",
                              "--y", "V(OUT)", "--x-min", "1e-6", "--prefix", "20v")
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"conformance_20v_pct", "slope_20v_v_per_dec"}
    assert figures["conformance_20v_pct"] == pytest.approx(expected, rel=1e-3)
    assert figures["slope_20v_v_per_dec"] == pytest.approx(0.5, rel=1e-3)


def test_cli_step():
    result, figures = run_cli("step", CASES / "measure_step.txt", "--t", "time", "--y", "v(out)",
                              "--t-up", "10e-6", "--t-down", "60e-6")
    assert result.returncode == 0, result.stderr
    assert figures["settling_us"] == pytest.approx(1.5 * math.log(100), rel=0.02)
    assert figures["settling_down_us"] == figures["settling_us"]
    assert figures["settling_up_us"] < figures["settling_us"]
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.6 / 0.8), rel=0.01)
    assert figures["overshoot_down_pct"] < 1e-6


def test_cli_step_swapped_edges():
    result, _ = run_cli("step", CASES / "measure_step.txt", "--t", "time", "--y", "v(out)",
                        "--t-up", "60e-6", "--t-down", "10e-6")
    assert result.returncode != 0
    assert "given as --t-down" in result.stderr


def test_cli_drift():
    result, figures = run_cli("drift", CASES / "measure_drift.txt", "--t", "temp-sweep",
                              "--y", "v(lo)", "--y", "v(hi)")
    assert result.returncode == 0, result.stderr
    assert figures["drift_mv"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("nokit.txt", "cannot read"),
    ("measure_unparsed.txt", "cannot parse line"),
    ("measure_short_row.txt", "expected 2 columns"),
    ("measure_no_header.txt", "not vector names"),
    ("measure_header_only.txt", "no data rows"),
])
def test_cli_bad_file(name, message):
    result, figures = run_cli("step", CASES / name, "--t", "time", "--y", "v(out)",
                              "--t-up", "1e-7", "--t-down", "2e-7")
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


@pytest.mark.parametrize("name, message", [
    ("measure_two_points.txt", "at least 3 points"),
    ("measure_not_finite.txt", "not finite"),
])
def test_cli_bad_conformance_data(name, message):
    result, figures = run_cli("conformance", CASES / name, "--x", "ipin", "--y", "v(out)")
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_cli_missing_column():
    result, figures = run_cli("conformance", CASES / "measure_conformance.txt", "--x", "ipin", "--y", "v(vout)")
    assert result.returncode != 0
    assert figures == {}
    assert "no column 'v(vout)'" in result.stderr
