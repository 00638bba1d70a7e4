import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from twila import measure, system

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def record(name):
    columns, _ = measure.read_wrdata(str(CASES / name))
    return columns


def bench():
    spec = importlib.util.spec_from_file_location("system_bench", ROOT / "benches" / "system.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# sampling

def test_at_instants_interpolates():
    direct = record("system_direct.txt")
    values = system.at_instants(direct["time"], direct["v(out)"], [10e-6, 40.1e-6])
    assert values == pytest.approx([0.210, 0.2401], abs=1e-9)


def test_at_instants_outside_record():
    truncated = record("system_truncated.txt")
    with pytest.raises(measure.MeasureError, match="outside the record"):
        system.at_instants(truncated["time"], truncated["v(out)"], [20e-6, 70e-6])


def test_at_instants_not_finite():
    broken = record("system_not_finite.txt")
    with pytest.raises(measure.MeasureError, match="not finite"):
        system.at_instants(broken["time"], broken["v(out)"], [20e-6])


def test_at_instants_time_reversed():
    with pytest.raises(measure.MeasureError, match="increasing"):
        system.at_instants([0, 2e-6, 1e-6], [0, 1, 2], [0.5e-6])


def test_window_mean_of_a_ramp():
    direct = record("system_direct.txt")
    assert system.window_mean(direct["time"], direct["v(out)"], 10.1e-6, 19.9e-6) == pytest.approx(0.215, abs=1e-9)


def test_window_mean_of_a_step():
    time = [0, 1e-6, 1e-6, 3e-6]
    assert system.window_mean(time, [0, 0, 2, 2], 0, 2e-6) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("start, stop", [(20e-6, 20e-6), (30e-6, 10e-6), (90e-6, 110e-6)])
def test_window_mean_unusable(start, stop):
    direct = record("system_direct.txt")
    with pytest.raises(measure.MeasureError):
        system.window_mean(direct["time"], direct["v(out)"], start, stop)


# differences

@pytest.mark.parametrize("instants", [[40e-6, 70e-6, 20e-6], [70e-6, 40e-6]])
def test_worst_difference_both_signs(instants):
    register, direct = record("system_register.txt"), record("system_direct.txt")
    first = system.at_instants(register["time"], register["v(out)"], instants)
    second = system.at_instants(direct["time"], direct["v(out)"], instants)
    assert system.worst_difference_mv(first, second) == pytest.approx(5.0, abs=1e-6)
    assert system.worst_difference_mv(second, first) == pytest.approx(5.0, abs=1e-6)


def test_worst_difference_positive_only():
    register, direct = record("system_register.txt"), record("system_direct.txt")
    first = system.at_instants(register["time"], register["v(out)"], [40e-6, 20e-6])
    second = system.at_instants(direct["time"], direct["v(out)"], [40e-6, 20e-6])
    assert system.worst_difference_mv(first, second) == pytest.approx(2.0, abs=1e-6)


def test_worst_difference_scalar():
    register, direct = record("system_register.txt"), record("system_direct.txt")
    first = system.at_instants(register["time"], register["v(atest)"], 30e-6)
    second = system.at_instants(direct["time"], direct["v(atest)"], 30e-6)
    assert system.worst_difference_mv(first, second) == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("first, second", [([0.1, 0.2], [0.1]), ([], [])])
def test_worst_difference_unusable(first, second):
    with pytest.raises(measure.MeasureError):
        system.worst_difference_mv(first, second)


# bounds

BOUNDS = {"vout_match_mv": ("max", 3.0), "atest_open_v": ("min", 0.1)}


def test_shortfalls_none():
    assert system.shortfalls({"vout_match_mv": 3.0, "atest_open_v": 0.1}, BOUNDS) == []


@pytest.mark.parametrize("figures, culprit", [
    ({"vout_match_mv": 3.5, "atest_open_v": 0.8}, "vout_match_mv"),
    ({"vout_match_mv": 0.1, "atest_open_v": 0.05}, "atest_open_v"),
    ({"vout_match_mv": 0.1, "atest_open_v": -0.8}, "atest_open_v"),
    ({"vout_match_mv": 0.1}, "atest_open_v"),
    ({"vout_match_mv": math.nan, "atest_open_v": 0.8}, "vout_match_mv"),
])
def test_shortfalls_named(figures, culprit):
    messages = system.shortfalls(figures, BOUNDS)
    assert len(messages) == 1 and messages[0].startswith(culprit)


@pytest.mark.parametrize("bounds", [{}, {"vout_match_mv": ("below", 3.0)}])
def test_shortfalls_bad_bounds(bounds):
    with pytest.raises(measure.MeasureError):
        system.shortfalls({"vout_match_mv": 1.0}, bounds)


# direct drive against the register's own timing

def level_at(events, initial, moment):
    level = initial
    for time, value in events:
        if time <= moment:
            level = value
    return level


def test_direct_drive_codes():
    module = bench()
    events = module.register_events()
    settled = module.STAIR_START
    gain = sum(level_at(events[f"gain{bit}"], 0, settled) << bit for bit in range(4))
    slope = sum(level_at(events[f"slope{bit}"], 0, settled) << bit for bit in range(4))
    assert (slope, gain) == (5, 11)


def test_direct_drive_break_before_make():
    module = bench()
    events = module.register_events()
    period = module.CLOCK_PERIOD
    ptat_write, idiff_write, normal_write = (moment for moment, target, _ in module.WRITES[1:4])
    assert level_at(events["sel_ptat"], 0, ptat_write + 1.5 * period) == 0
    assert level_at(events["sel_ptat"], 0, ptat_write + 2 * period) == 1
    assert level_at(events["sel_ptat"], 0, idiff_write) == 0
    assert level_at(events["sel_idiff"], 0, idiff_write + 1.5 * period) == 0
    assert level_at(events["sel_idiff"], 0, idiff_write + 2 * period) == 1
    assert level_at(events["sel_idiff"], 0, normal_write) == 0
    assert level_at(events["sel_ptat"], 0, normal_write + 3 * period) == 0
    assert level_at(events["sel_idiff"], 0, normal_write + 3 * period) == 0


def test_direct_drive_power_down():
    module = bench()
    events = module.register_events()
    period = module.CLOCK_PERIOD
    start, stop = module.POWER_DOWN_START, module.POWER_DOWN_STOP
    assert level_at(events["pd"], 0, start - period) == 0
    assert level_at(events["pd"], 0, start) == 1
    assert level_at(events["pd"], 0, module.POWER_DOWN_SAMPLE) == 1
    assert level_at(events["pd"], 0, stop) == 0
    for select in ("sel_ptat", "sel_idiff"):
        assert level_at(events[select], 0, start + 3 * period) == 0
        assert level_at(events[select], 0, stop + 3 * period) == 0
    assert module.POWER_DOWN_WINDOW[1] <= module.POWER_DOWN_SAMPLE < stop
    assert module.stair_sample_times()[0] - stop >= 10e-6


def test_power_down_wake_gap():
    """On the release of pd with a mode set, the mode's select rises two cycles later."""
    module = bench()
    writes = ((10e-6, module.TEST, 0b01), (20e-6, module.TEST, 0b101), (30e-6, module.TEST, 0b001))
    saved = module.WRITES
    module.WRITES = writes
    try:
        events = module.register_events()
    finally:
        module.WRITES = saved
    period = module.CLOCK_PERIOD
    assert level_at(events["sel_ptat"], 0, 20e-6 - period) == 1
    assert level_at(events["sel_ptat"], 0, 20e-6 + 3 * period) == 0
    assert level_at(events["sel_ptat"], 0, 30e-6 + 1.5 * period) == 0
    assert level_at(events["sel_ptat"], 0, 30e-6 + 2 * period) == 1


def test_host_side_leaves_pd_to_the_run():
    module = bench()
    lines = module.host_side().lower().splitlines()
    assert not any(line.split()[:1] == ["vpd"] for line in lines)
    assert any(line.startswith("xbpd lpd ") for line in lines)
    assert not any(line.split()[:1] in (["vselp"], ["vseli"], ["vgain0"]) for line in lines)


def test_register_drive_carries_pd():
    module = bench()
    assert module.CODE_LINES[0] == "pd" and module.CODE_NODES[0] == "lpd"
    assert len(module.CODE_LINES) == len(module.CODE_NODES) == 11
    cosim = (ROOT / "benches" / "twila_ctrl_cosim.sv").read_text()
    assert "output logic [10:0] code" in cosim and ".pd        (code[10])" in cosim
