import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "yield_summary.py"

spec = importlib.util.spec_from_file_location("yield_summary", TOOL)
yield_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(yield_summary)


def run_cli(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def table(stdout):
    rows = {}
    for line in stdout.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[0].startswith("yield_"):
            rows[cells[0]] = [float(cell) for cell in cells[1:5]]
    return rows


# statistics

def test_known_statistics():
    result = run_cli(CASES / "yield_known.csv")
    assert result.returncode == 0, result.stderr
    rows = table(result.stdout)
    assert rows["yield_drift_0u5_tm40"] == pytest.approx([5, 1.0, 2.0, 7.0])
    assert rows["yield_drift_50u_tm40"] == pytest.approx([5, -10.0, 4.809, 24.427], abs=1e-3)


def test_misses_listed_not_failed():
    result = run_cli(CASES / "yield_known.csv")
    assert result.returncode == 0
    assert "1 values beyond 15 at tt" in result.stdout
    assert "yield_drift_50u_tm40 sample 5: -16.5" in result.stdout


def test_limit_option():
    result = run_cli(CASES / "yield_known.csv", "--limit", "3")
    assert result.returncode == 0
    assert "5 values beyond 3 at tt" in result.stdout


def test_unsampled_rows_skipped():
    rows, _ = yield_summary.read_values(CASES / "yield_known.csv")
    assert "load_mux_lag" not in rows


def test_single_sample_has_no_sigma():
    with pytest.raises(yield_summary.SummaryError, match="at least 2"):
        yield_summary.summary([1.0])


# bad input

@pytest.mark.parametrize("name, message", [
    ("yield_text_value.csv", "is not a number"),
    ("yield_two_corners.csv", "samples from 2 corners"),
    ("yield_repeated_sample.csv", "appears twice"),
    ("yield_no_header.csv", "header is not"),
    ("yield_missing.csv", "cannot read"),
])
def test_bad_input(name, message):
    result = run_cli(CASES / name)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_no_matching_rows():
    result = run_cli(CASES / "yield_known.csv", "--rows", "offset_")
    assert result.returncode == 1
    assert "no sampled row" in result.stderr
