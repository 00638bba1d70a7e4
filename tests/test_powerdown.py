import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# wake

def test_last_outside_interpolates_the_band_edge():
    wake = bench("wake")
    time = np.linspace(0, 20e-6, 201)
    error = 0.5 * np.exp(-time / 2e-6)
    crossing = wake.last_outside(time, error, 0, 20e-6)
    assert crossing == pytest.approx(2e-6 * np.log(0.5 / wake.BAND), rel=1e-3)


def test_last_outside_inside_from_the_start():
    wake = bench("wake")
    time = np.linspace(0, 10e-6, 11)
    assert wake.last_outside(time, np.zeros(11), 2e-6, 8e-6) == 2e-6


def test_last_outside_fails_when_never_settled():
    wake = bench("wake")
    time = np.linspace(0, 10e-6, 11)
    error = np.full(11, 0.05)
    with pytest.raises(wake.SimulationError):
        wake.last_outside(time, error, 0, 10e-6)


def test_schedule_leaves_each_wake_its_window():
    wake = bench("wake")
    moments = wake.schedule()
    assert [label for label, _, _ in moments] == ["500n", "20u", "1m"]
    assert moments[0][1] == wake.FIRST_PULSE > wake.REFERENCE[1] - 1e-12
    for (_, rise, release), (_, width) in zip(moments, wake.PULSES):
        assert release - rise == pytest.approx(width)
    for (_, _, release), (_, rise, _) in zip(moments, moments[1:]):
        assert rise == pytest.approx(release + wake.OBSERVE)


# power-down

def test_shifters_only_keeps_the_shifters_alone(tmp_path):
    powerdown = bench("powerdown")
    lines = powerdown.shifters_only(tmp_path).read_text().splitlines()
    words = [line.split() for line in lines if line.strip() and not line.startswith("*")]
    assert words[0][:2] == [".subckt", "twila_shifters"]
    assert words[0][2:] == (ROOT / "circuit" / "twila.spice").read_text().split("\n")[0].split()[2:]
    assert words[-1] == [".ends", "twila_shifters"]
    models = [line[-1] for line in words[1:-1]]
    assert models.count("twila_shift") == 11
    assert not set(models) & set(powerdown.ANALOG_BLOCKS)
    assert not [line for line in words if line[0].lower().startswith("c")]
