import math
from pathlib import Path

import numpy as np
import pytest

from twila import psrr
from twila.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


def expected_db(frequency):
    return -20 * math.log10(1e-3 * math.hypot(1, frequency / 1e4))


# ac transfer

def test_transfer_band_takes_the_worst_point():
    frequency, transfer = psrr.read_transfer(CASES / "psrr_transfer.txt")
    assert psrr.rejection_db(frequency, transfer, 1e3, 1e5) == pytest.approx(expected_db(1e5), abs=1e-6)


def test_transfer_point_interpolates():
    frequency, transfer = psrr.read_transfer(CASES / "psrr_transfer.txt")
    assert psrr.rejection_at_db(frequency, transfer, 1e6) == pytest.approx(expected_db(1e6), abs=1e-6)
    between = psrr.rejection_at_db(frequency, transfer, 3e5)
    assert expected_db(3e5) - 0.05 < between < expected_db(3e5) + 0.05


def test_transfer_missing_column():
    with pytest.raises(MeasureError, match="h_im"):
        psrr.read_transfer(CASES / "psrr_no_imag.txt")


def test_transfer_sweep_too_narrow():
    frequency, transfer = psrr.read_transfer(CASES / "psrr_narrow.txt")
    with pytest.raises(MeasureError, match="does not cover"):
        psrr.rejection_db(frequency, transfer, 1e3, 1e5)
    with pytest.raises(MeasureError, match="outside the sweep"):
        psrr.rejection_at_db(frequency, transfer, 1e3)


def test_worst_case_picks_the_least():
    assert psrr.worst_case({"0u5": 32.2, "50u": 21.4}) == ("50u", 21.4)
    with pytest.raises(MeasureError):
        psrr.worst_case({})


# operating point from the ramp

def test_final_voltages():
    voltages = psrr.read_final_voltages(CASES / "psrr_ramp_raw.txt")
    assert voltages == {"out": pytest.approx(1.19), "xdut.xload.sb15": pytest.approx(0.607)}


@pytest.mark.parametrize("name", ["psrr_ramp_short_raw.txt", "psrr_ramp_no_count_raw.txt"])
def test_final_voltages_garbled(name):
    with pytest.raises(MeasureError):
        psrr.read_final_voltages(CASES / name)


def test_final_voltages_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        psrr.read_final_voltages(tmp_path / "none.raw")


@pytest.mark.parametrize("ratio", [0.74, 1.26, float("nan")])
def test_state_outside_the_window_fails(ratio):
    with pytest.raises(MeasureError, match="I_PTAT"):
        psrr.check_state(ratio)


def test_state_inside_the_window():
    assert psrr.check_state(0.9765) == 0.9765


# ripple transient

def test_sine_amplitude_with_drift():
    time = np.linspace(0, 60e-6, 6001)
    values = 0.3 + 2e3 * time + 0.004 * np.sin(2 * math.pi * 1e5 * time + 1.1)
    assert psrr.sine_amplitude(time, values, 1e5) == pytest.approx(0.004, rel=1e-6)


def test_sine_amplitude_short_record():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError, match="fewer than"):
        psrr.sine_amplitude(time, np.sin(2 * math.pi * 1e5 * time), 1e5)


def test_sine_amplitude_not_finite():
    time = np.linspace(0, 60e-6, 601)
    values = np.sin(2 * math.pi * 1e5 * time)
    values[300] = float("nan")
    with pytest.raises(MeasureError, match="not finite"):
        psrr.sine_amplitude(time, values, 1e5)
