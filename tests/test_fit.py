import subprocess
import sys
from pathlib import Path

import pytest

from twila import fit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def fitted(name, temperature=27.0):
    return fit.fit(fit.read_blocks(str(CASES / name)), temperature)


def test_known_curve():
    parameters = fitted("fit_known.txt")
    assert parameters.S == pytest.approx(0.5, rel=1e-6)
    assert parameters.V_0 == pytest.approx(0.70, rel=1e-6)
    assert parameters.C == pytest.approx(-0.006, rel=1e-5)
    assert parameters.R_OUT == pytest.approx(30.7e3, rel=1e-6)
    assert parameters.V_PTAT == pytest.approx(0.5727, rel=1e-9)
    assert parameters.V_OVR == pytest.approx(0.0157, rel=1e-9)
    assert parameters.IS == pytest.approx(2.3e-17, rel=1e-5)
    assert parameters.N == pytest.approx(1.016, rel=1e-6)
    assert abs(parameters.A_2) < 1e-6 and abs(parameters.A_3) < 1e-6
    assert parameters.residual_v < 1e-6


def test_known_load_terms():
    parameters = fitted("fit_known_load.txt")
    assert parameters.A_2 == pytest.approx(-0.005, abs=1e-6)
    assert parameters.A_3 == pytest.approx(0.011, abs=1e-6)
    # I_DIFF is fitted as a quadratic, so the transfer comes back to a looser bound
    assert parameters.S == pytest.approx(0.5, rel=1e-3)
    assert parameters.V_0 == pytest.approx(0.70, abs=1e-4)


def test_half_slope_told_apart():
    assert fitted("fit_half_slope.txt").S == pytest.approx(0.25, rel=1e-6)
    assert fitted("fit_known.txt").S / fitted("fit_half_slope.txt").S == pytest.approx(2.0, rel=1e-6)


def test_swapped_curvature_told_apart():
    assert fitted("fit_swapped_curvature.txt").C == pytest.approx(0.006, rel=1e-5)


def test_swapped_slope_fails():
    with pytest.raises(fit.FitError, match="does not rise"):
        fitted("fit_swapped_slope.txt")


@pytest.mark.parametrize("name, message", [
    ("fit_unparsed.txt", "cannot parse"),
    ("fit_missing_column.txt", "missing columns v_ovr"),
    ("fit_short.txt", "at least"),
    ("fit_narrow_range.txt", "must cover"),
    ("fit_absent.txt", "cannot read"),
])
def test_garbled_or_missing_file_fails(name, message):
    with pytest.raises(fit.FitError, match=message):
        fitted(name)


def test_temperature_terms():
    base = fitted("fit_known.txt")
    fits = []
    for temperature, tc1, tc2 in ((-40.0, 1e-4, 2e-7), (27.0, 1e-4, 2e-7), (125.0, 1e-4, 2e-7)):
        offset = temperature - 27.0
        factor = 1 + tc1 * offset + tc2 * offset ** 2
        fits.append(fit.Parameters(**{**base.__dict__, "TNOM": temperature,
                                      "S": base.S * factor, "V_0": base.V_0}))
    reference, terms = fit.temperature_terms(fits)
    assert reference.TNOM == 27.0
    assert terms["TC1_S"] == pytest.approx(1e-4, rel=1e-6)
    assert terms["TC2_S"] == pytest.approx(2e-7, rel=1e-6)
    assert abs(terms["TC1_V0"]) < 1e-12
    assert abs(terms["TC1_C"]) < 1e-12


def test_v_ptat_terms():
    base = fitted("fit_known.txt")
    fits = []
    for temperature in (-40.0, 27.0, 125.0):
        offset = temperature - 27.0
        kelvin = (temperature + 273.15) / 300.15
        fits.append(fit.Parameters(**{**base.__dict__, "TNOM": temperature,
                                      "V_PTAT": base.V_PTAT * kelvin * (1 + 3e-5 * offset + 1e-7 * offset ** 2)}))
    _, terms = fit.temperature_terms(fits)
    assert terms["TC1_VP"] == pytest.approx(3e-5, rel=1e-6)
    assert terms["TC2_VP"] == pytest.approx(1e-7, rel=1e-6)


def test_temperature_terms_need_three_fits():
    with pytest.raises(fit.FitError, match="three temperatures"):
        fit.temperature_terms([fitted("fit_known.txt")])


def test_parameters_round_trip(tmp_path):
    parameters = fitted("fit_known.txt")
    path = tmp_path / "twila_model.json"
    fit.write_parameters(parameters, path, {"TC1_S": 1e-5})
    back, extra = fit.read_parameters(path)
    assert back == parameters
    assert extra == {"TC1_S": 1e-5}


def test_command_line_fails_on_garbled_file():
    result = subprocess.run([sys.executable, "-m", "twila.fit", str(CASES / "fit_unparsed.txt"), "--temp", "27"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "cannot parse" in result.stderr
