import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from trimmed import SimulationError  # noqa: E402


def test_error_of_known_pair():
    columns = model.sampled(CASES / "model_pair.txt", 11, ["p0", "p1", "p2", "p3"])
    assert np.allclose(columns["p0"], columns["p2"])
    assert model.worst_error_mv(columns["p1"], columns["p3"]) == pytest.approx(3.2, abs=1e-6)


def test_error_is_a_magnitude():
    circuit = np.linspace(0.2, 1.2, 11)
    assert model.worst_error_mv(circuit - 0.004, circuit) == pytest.approx(4.0, abs=1e-9)
    assert model.worst_error_mv(circuit + 0.004, circuit) == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("model_out, circuit_out", [
    (np.zeros(11), np.zeros(10)),
    (np.array([]), np.array([])),
    (np.array([0.2, np.nan, 0.4]), np.array([0.2, 0.3, 0.4])),
])
def test_error_refuses_unusable_sweeps(model_out, circuit_out):
    with pytest.raises(model.ModelError):
        model.worst_error_mv(model_out, circuit_out)


@pytest.mark.parametrize("name", ["model_pair_garbled.txt", "model_pair_short.txt", "model_pair_absent.txt"])
def test_garbled_sweep_fails(name):
    with pytest.raises(SimulationError):
        model.sampled(CASES / name, 11, ["p0", "p1", "p2", "p3"])


def test_missing_column_fails():
    with pytest.raises(SimulationError, match="no column p4"):
        model.sampled(CASES / "model_pair.txt", 11, ["p4"])


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        model.run_folder()
