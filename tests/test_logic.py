import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic" / "run.py"


def run_bench(rtl, work):
    result = subprocess.run([sys.executable, str(BENCH), "--rtl", str(rtl)], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(work)},
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and value.isdigit():
            figures[name] = int(value)
    return result, figures


def patched_copy(patch, work):
    """A copy of the register with a deliberate test bug from tests/cases applied to it."""
    copy = work / "rtl" / "twila_ctrl.sv"
    copy.parent.mkdir()
    copy.write_text((ROOT / "rtl" / "twila_ctrl.sv").read_text())
    applied = subprocess.run(["patch", "-p1", "-d", str(work), "-i", str(ROOT / "tests" / "cases" / patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    assert copy.read_text() != (ROOT / "rtl" / "twila_ctrl.sv").read_text()
    return copy


def test_register_passes(tmp_path):
    result, figures = run_bench("rtl/twila_ctrl.sv", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_unreset_select_is_unknown(tmp_path):
    result, figures = run_bench(patched_copy("ctrl_select_unreset.patch", tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] >= 1
    assert figures["failures"] >= 1


def test_dropped_gap_fails(tmp_path):
    result, figures = run_bench(patched_copy("ctrl_gap_dropped.patch", tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] >= 1


def test_select_held_in_power_down_fails(tmp_path):
    result, figures = run_bench(patched_copy("ctrl_select_held_in_pd.patch", tmp_path), tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] >= 1
    assert "in power-down" in result.stdout


@pytest.mark.parametrize("patch", ["tests/faults/ctrl_trim_crossed.patch", "tests/faults/sel_idiff_decode.patch"])
def test_fault_patches_apply(patch):
    applied = subprocess.run(["patch", "--dry-run", "-p1", "-d", str(ROOT), "-i", str(ROOT / patch)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "fuzz" not in applied.stdout and "offset" not in applied.stdout


@pytest.mark.parametrize("rtl", ["rtl/no_such_file.sv", "tests/cases"])
def test_missing_rtl_stops_the_bench(tmp_path, rtl):
    result, figures = run_bench(rtl, tmp_path)
    assert result.returncode != 0
    assert figures == {}
