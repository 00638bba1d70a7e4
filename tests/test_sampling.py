import math

import numpy as np
import pytest

from twila import sampling
from twila.measure import MeasureError

TAU = 0.5e-6
LEVEL = 1.0


def record(windows=(1e-6, 0.5e-6, 2e-6, 9e-6), r_out=40e3, probe=0.2e-6):
    """A sampled output that charges the capacitor with one time constant from 0 V."""
    t = np.arange(0, 150e-6, 5e-9)
    track = np.zeros_like(t)
    sample = np.zeros_like(t)
    for index, window in enumerate(windows):
        start = 20e-6 + 10e-6 * index
        closed = (t >= start) & (t < start + window)
        track[closed] = 1
        sample[closed] = LEVEL * (1 - np.exp(-(t[closed] - start) / TAU))
        held = (t >= start + window) & (t < start + window + 0.1e-6)
        sample[held] = LEVEL * (1 - math.exp(-window / TAU))
    iprobe = np.where(t >= 100e-6, probe, 0.0)
    out = LEVEL - r_out * iprobe
    columns = {"time": t, "vout": out, "vsample": sample, "track": track, "iprobe": iprobe}
    return columns, list(columns)


def test_window_of_one_time_constant():
    figures = sampling.acquisition(*record(), "synthetic")
    assert figures["window_us"] == pytest.approx(TAU * math.log(LEVEL / 1e-3) * 1e6, abs=0.01)


def test_errors_at_the_reported_windows():
    figures = sampling.acquisition(*record(), "synthetic")
    assert figures["error_1us_mv"] == pytest.approx(1e3 * LEVEL * math.exp(-2), rel=0.02)
    assert figures["error_0p5us_mv"] == pytest.approx(1e3 * LEVEL * math.exp(-1), rel=0.02)
    assert figures["error_2us_mv"] == pytest.approx(1e3 * LEVEL * math.exp(-4), rel=0.02)


def test_output_resistance():
    figures = sampling.acquisition(*record(r_out=25e3), "synthetic")
    assert figures["r_out_kohm"] == pytest.approx(25, rel=1e-6)


def test_longest_window_too_short():
    with pytest.raises(MeasureError, match="longest window"):
        sampling.acquisition(*record(windows=(1e-6, 0.5e-6, 2e-6)), "synthetic")


def test_missing_reported_window():
    with pytest.raises(MeasureError, match="0.5 us"):
        sampling.acquisition(*record(windows=(1e-6, 2e-6, 9e-6)), "synthetic")


def test_switch_never_closes():
    columns, names = record()
    columns["track"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="never closes"):
        sampling.acquisition(columns, names, "synthetic")
