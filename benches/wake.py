#!/usr/bin/env python3
"""TWILA waking from power-down pulses of 0.5 us, 20 us and 1 ms, against its output before the first.

Run by signoff as a command bench at the corner it is given.
"""
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trimmed import ROOT, SimulationError, core_netlist, environment, measure, model_header, simulate  # noqa: E402

PULSES = (("500n", 0.5e-6), ("20u", 20e-6), ("1m", 1e-3))
FIRST_PULSE = 10e-6
REFERENCE = (8e-6, 10e-6)
OBSERVE = 20e-6
FINAL = 2e-6
EDGE = 10e-9
BAND = 0.010
RAIL = 500.0
# the step is held near a tick over the first part of each observation window by breakpoints of a
# spare source, and may grow outside, so that the 1 ms pulse costs little; steps of 0.5 us read the
# wake 0.2 us short at ss_hot
TICK = 0.5e-6
TICKED = 12e-6
MAX_STEP = 5e-6

# design string voltage, 5 uA of i_ptat through 124 kohm at 27 C, proportional to T
V_PTAT_27C = 0.622

SAVED = ("v(out)", "v(atest)", "v(xdut.xload.sb15)", "v(xdut.xload.bb)")


def schedule():
    """Rise and release of each pulse, each release followed by its observation window."""
    moments = []
    start = FIRST_PULSE
    for label, width in PULSES:
        moments.append((label, start, start + width))
        start += width + OBSERVE
    return moments


def deck(temp, vdd, vddl):
    pd = [(0, 0)]
    for _, rise, release in schedule():
        pd += [(rise, 0), (rise + EDGE, vddl), (release, vddl), (release + EDGE, 0)]
    stop = schedule()[-1][2] + OBSERVE
    ticks = []
    for start, end in [REFERENCE] + [(release, release + TICKED) for _, _, release in schedule()]:
        count = int(round((end - start) / TICK))
        ticks += [(start + index * TICK, index % 2) for index in range(count + 1)]
    return f"""TWILA wake from power-down
{model_header()}
.temp {temp}
.param vdd={vdd} vddl={vddl}
.include {environment('SIGNOFF_NETLIST')}
.include {ROOT / 'circuit' / 'twila.spice'}
.include {ROOT / 'benches' / 'harness.spice'}
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vddl}}
vrail rail 0 {RAIL:g}
rpin rail pin 10meg
vtick tick 0 pwl({" ".join(f"{moment:.7g} {level}" for moment, level in ticks)})
rtick tick 0 1k
.control
set num_threads=1
save {" ".join(SAVED)}
alter @vpd[pwl] = [ {" ".join(f"{moment:.6g} {level:.6g}" for moment, level in pd)} ]
tran 20n {stop:.6g} 0 {MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata wake.txt {" ".join(SAVED)}
.endc
.end
"""


def last_outside(time, error, start, stop):
    """The last moment in [start, stop] at which |error| exceeds the band, interpolated between samples."""
    inside = (time >= start) & (time <= stop)
    indices = numpy.flatnonzero(inside)
    outside = indices[numpy.abs(error[indices]) > BAND]
    if len(outside) == 0:
        return start
    last = outside[-1]
    if last == indices[-1]:
        raise SimulationError(f"OUT is still more than {BAND * 1e3:g} mV off at {time[last] * 1e6:.4g} us")
    after = last + 1
    fraction = (abs(error[last]) - BAND) / (abs(error[last]) - abs(error[after]))
    return float(time[last] + fraction * (time[after] - time[last]))


def main():
    source = core_netlist()
    work = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    vddl = float(environment("SIGNOFF_VDDL"))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    simulate(work, "wake", deck(temp, vdd, vddl))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    try:
        columns, _ = measure.read_wrdata(str(work / "wake.txt"))
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from error
    missing = [vector for vector in ("time",) + SAVED if vector not in columns]
    if missing:
        raise SimulationError(f"wake.txt lacks {', '.join(missing)}")
    time = columns["time"]
    out = columns["v(out)"]
    atest = columns["v(atest)"]
    v_ptat = columns["v(xdut.xload.sb15)"] - columns["v(xdut.xload.bb)"]

    def average(values, start, stop):
        inner = (time > start) & (time < stop)
        moments = numpy.concatenate(([start], time[inner], [stop]))
        samples = numpy.interp(moments, time, values)
        return float(numpy.trapezoid(samples, moments) / (stop - start))

    out_reference = average(out, *REFERENCE)
    ptat_reference = average(v_ptat, *REFERENCE)
    design = V_PTAT_27C * (temp + 273.15) / 300.15
    if not 0.75 < ptat_reference / design < 1.25:
        raise SimulationError(f"V_PTAT is {ptat_reference / design:.3g} of design before the first pulse, "
                              "so the IP was not at its operating point")

    figures = {}
    worst = 0.0
    out_peak = atest_peak = -numpy.inf
    ptat_error = 0.0
    for label, rise, release in schedule():
        stop = release + OBSERVE
        wake = (last_outside(time, out - out_reference, release, stop) - release) * 1e6
        ratio = average(v_ptat, stop - FINAL, stop) / ptat_reference
        span = (time >= rise) & (time <= stop)
        figures[f"wake_us_{label}"] = wake
        figures[f"i_ptat_ratio_{label}"] = ratio
        worst = max(worst, wake)
        out_peak = max(out_peak, float(out[span].max()))
        atest_peak = max(atest_peak, float(atest[span].max()))
        ptat_error = max(ptat_error, abs(ratio - 1) * 100)

    print(f"note: twila_diff simulated from its {source}, as read in {environment('SIGNOFF_NETLIST')}")
    print(f"note: cpu time {cpu:.1f} s")
    print(f"out_settled_v = {out_reference:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"out_peak_v = {out_peak:.6g}")
    print(f"out_overshoot_mv = {max(0.0, out_peak - out_reference) * 1e3:.6g}")
    print(f"atest_peak_v = {atest_peak:.6g}")
    print(f"i_ptat_error_pct = {ptat_error:.6g}")
    print(f"wake_us = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"wake: {error}", file=sys.stderr)
        sys.exit(1)
