#!/usr/bin/env python3
"""Die temperature from ATEST's V_PTAT through a sampling ADC, after the tester's slope trim at 27 C.

Run by signoff as a command bench at the run's process and supply. The tester reads V_PTAT with a
meter at the default code and writes the slope code; the 27 C point and every later reading are
then taken by the same sampler, the 27 C point at the tester's 3.3 V and the others at the run's
supply.
"""
import re
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import trimmed  # noqa: E402
from trimmed import ROOT, SimulationError, environment, model_header, simulate  # noqa: E402
from twila import measure, sampling, trim  # noqa: E402

TEMPERATURES = (-40.0, 0.0, 27.0, 85.0, 125.0)

# the host's adc on atest: 5 pF reset to 0 V before the sample, 100 ohm switches, 8 us of a 10 us period;
# atest is back at its settled value within 0.5 us of a window's end, so one sample stands for a train
SAMPLE_CAP = 5e-12
PERIOD = 10e-6
WINDOW = 8e-6
BREAK = 0.1e-6
RAMP = 10e-6
FIRST_SAMPLE = 30e-6
SAMPLES = 1
METER_AT = FIRST_SAMPLE - 1e-6

# 0.1 uA drawn from atest after the last sample gives its source resistance
PROBE = 0.1e-6
PROBE_AT = FIRST_SAMPLE + SAMPLES * PERIOD
STOP = PROBE_AT + 2e-6

# atest must hold within this over the 5 us before the first sample
SETTLED_SPAN = 5e-6
SETTLED_LIMIT = 0.1e-3


def sampler():
    """Sampling capacitor with its track and reset switches, and the probe on atest."""
    track = ["0 0"]
    reset = ["0 1"]
    for index in range(SAMPLES):
        start = FIRST_SAMPLE + index * PERIOD
        end = start + WINDOW
        track.append(f"{start:.6g} 0 {start + 10e-9:.6g} 1 {end:.6g} 1 {end + 10e-9:.6g} 0")
        # break before make against the track switch
        reset.append(f"{start - BREAK:.6g} 1 {start - BREAK + 10e-9:.6g} 0 "
                     f"{end + BREAK:.6g} 0 {end + BREAK + 10e-9:.6g} 1")
    return "\n".join([
        f"csample sample 0 {SAMPLE_CAP:g}",
        "bsample atest sample i=10m*v(track)*v(atest, sample)",
        "breset sample 0 i=10m*v(reset)*v(sample)",
        f"vtrack track 0 pwl({' '.join(track)})",
        f"vreset reset 0 pwl({' '.join(reset)})",
        f"vprobe probe 0 pwl(0 0 {PROBE_AT:.6g} 0 {PROBE_AT + 10e-9:.6g} {PROBE:g})",
        "bprobe atest 0 i=v(probe)",
    ])


def slope_bits(vddl):
    """Control lines that set the slope code nearest the target from the meter reading, as twila.trim does."""
    base, step = trim.PTAT_BASE, trim.PTAT_STEP
    scale = base + step * trim.DEFAULT_CODE
    lines = ["let vmeter = vatest[length(vatest) - 1]",
             f"let code = floor(({trimmed.V_PTAT_TARGET} / vmeter * {scale:.9g} - {base:.9g}) / {step:.9g} + 0.5)",
             "let code = code * (code ge 0) * (code le 15) + 15 * (code gt 15)",
             "echo slope_code_applied $&code"]
    for bit in range(4):
        lines += [f"let level = {vddl} * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))",
                  f"alter vslope{bit} dc = $&level"]
    return lines


def sampled_readings(conditions):
    """The tester's meter reading at the default code, then ATEST through the adc at each (temperature, supply).

    One ngspice run holds every transient, because starting ngspice costs as much as three of them.
    The deck sets the slope code from the meter reading itself, and main checks it against twila.trim.
    """
    work = Path(environment("SIGNOFF_DIR"))
    vddl = environment("SIGNOFF_VDDL")
    runs = [f"option temp={trimmed.TESTER_TEMP:g}",
            f"alter @vdd[pwl] = [ 0 0 {RAMP:g} {trimmed.TESTER_VDD:g} ]",
            f"tran 20n {METER_AT:.6g} 0 0.5u",
            "let vatest = v(atest)",
            "wrdata meter.txt vatest",
            *slope_bits(vddl)]
    for index, (temp, vdd) in enumerate(conditions):
        runs += [f"option temp={temp:g}",
                 f"alter @vdd[pwl] = [ 0 0 {RAMP:g} {vdd:g} ]",
                 f"tran 20n {STOP:.6g} 0 0.5u",
                 "let vatest = v(atest)", "let vsample = v(sample)", "let track = v(track)",
                 f"wrdata readings_{index}.txt vatest vsample track"]
    text = f"""TWILA thermometer readings through a sampling adc
{model_header()}
.temp {trimmed.TESTER_TEMP:g}
.param vdd={trimmed.TESTER_VDD:g} vddl={vddl}
.include {environment('SIGNOFF_NETLIST')}
.include {ROOT / 'circuit' / 'twila.spice'}
.include {ROOT / 'benches' / 'harness.spice'}
.param gain={trim.DEFAULT_CODE} slope={trim.DEFAULT_CODE} sel_ptat=1 sel_idiff=0 pdown=0
vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})
vddl vddl 0 pwl(0 0 {RAMP:g} {{vddl}})
ipin 0 pin 5u
{sampler()}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = simulate(work, "readings", text)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: cpu time {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s in ngspice")
    applied = re.findall(r"^slope_code_applied\s+(\S+)", log, re.MULTILINE)
    if len(applied) != 1:
        raise SimulationError("readings.log: the deck printed no slope code")
    meter = meter_reading(work / "meter.txt")
    return meter, int(float(applied[0])), [acquired(work / f"readings_{index}.txt") for index in range(len(conditions))]


def meter_reading(path):
    try:
        columns, _ = measure.read_wrdata(str(path))
        t = columns["time"]
        atest = columns["vatest"]
    except (measure.MeasureError, KeyError) as error:
        raise SimulationError(f"{path.name}: {error}") from error
    if t[-1] < METER_AT * 0.999:
        raise SimulationError(f"{path.name}: ends at {t[-1] * 1e6:.4g} us, before {METER_AT * 1e6:.4g} us")
    check_settled(path, t, atest, t[-1])
    return float(atest[-1])


def check_settled(path, t, atest, moment):
    drift = abs(numpy.interp(moment, t, atest) - numpy.interp(moment - SETTLED_SPAN, t, atest))
    if drift > SETTLED_LIMIT:
        raise SimulationError(f"{path.name}: ATEST still moves {drift * 1e3:.3g} mV in the "
                              f"{SETTLED_SPAN * 1e6:g} us before {moment * 1e6:.4g} us")


def acquired(path):
    """Held sample, the settled ATEST before it, and ATEST's source resistance from the probe step."""
    try:
        columns, _ = measure.read_wrdata(str(path))
        t = columns["time"]
        atest = columns["vatest"]
        windows = sampling.samples(t, columns["track"])
    except (measure.MeasureError, KeyError) as error:
        raise SimulationError(f"{path.name}: {error}") from error
    if len(windows) != SAMPLES or t[-1] < STOP * 0.999:
        raise SimulationError(f"{path.name}: {len(windows)} samples up to {t[-1] * 1e6:.4g} us, "
                              f"expected {SAMPLES} up to {STOP * 1e6:.4g} us")
    check_settled(path, t, atest, windows[0][0] - sampling.SETTLED_LEAD)
    start, end = windows[-1]
    held = float(numpy.interp(end + sampling.HOLD_DELAY, t, columns["vsample"]))
    settled = float(numpy.interp(start - sampling.SETTLED_LEAD, t, atest))
    before = float(numpy.interp(PROBE_AT - sampling.SETTLED_LEAD, t, atest))
    return {"held": held, "settled": settled, "r_source": (before - float(atest[-1])) / PROBE}


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def main():
    vdd = float(environment("SIGNOFF_VDD"))

    conditions = [(trimmed.TESTER_TEMP, trimmed.TESTER_VDD)] + [(temp, vdd) for temp in TEMPERATURES]
    v_ptat_meter, applied, (calibration, *used) = sampled_readings(conditions)
    slope_code = trim.slope_code(v_ptat_meter, trim.DEFAULT_CODE, trimmed.V_PTAT_TARGET)
    if applied != slope_code:
        raise SimulationError(f"the deck applied slope code {applied}, twila.trim gives {slope_code}")
    v_ptat_27c = calibration["held"]

    print(f"slope_code = {slope_code}")
    print(f"v_ptat_meter_v = {v_ptat_meter:.6g}")
    print(f"v_ptat_27c_v = {v_ptat_27c:.6g}")
    errors = []
    for temp, reading in zip(TEMPERATURES, used):
        estimate = trim.temperature(reading["held"], v_ptat_27c, trimmed.TESTER_TEMP)
        errors.append(estimate - temp)
        print(f"v_ptat_t{label(temp)}_v = {reading['held']:.6g}")
        print(f"error_t{label(temp)}_c = {estimate - temp:.6g}")
    readings = [calibration, *used]
    settling = max(abs(reading["held"] - reading["settled"]) for reading in readings)
    print(f"settling_error_mv = {settling * 1e3:.6g}")
    print(f"atest_source_kohm = {max(reading['r_source'] for reading in readings) / 1e3:.6g}")
    print(f"window_us = {WINDOW * 1e6:g}")
    print(f"error_c = {max(abs(error) for error in errors):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        print(f"thermometer: {error}", file=sys.stderr)
        sys.exit(1)
