#!/usr/bin/env python3
"""Trim TWILA as the production tester does, then measure it at the run's corner.

Run by signoff as a command bench: the model header and the cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the run works in $SIGNOFF_DIR.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from twila import measure, trim  # noqa: E402

TESTER_TEMP = 27.0
TESTER_VDD = 3.3
TESTER_READINGS = ((0.5e-6, 1.00), (50e-6, 1.00), (50e-6, 0.40))

# replica V_PTAT at code 8, tt, 27 C, as this bench reads it at tt
V_PTAT_TARGET = 0.5727
CURVATURE = 1.0
R_ON = 0.0

RAILS = [5.0 * 10 ** (step / 10) for step in range(21)]


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; this bench runs under signoff")
    return value


def model_header():
    lines = Path(environment("SIGNOFF_HEADER")).read_text().splitlines()
    kept = [line for line in lines
            if not re.match(r"\s*\.(temp|param\s+vddl?\s*=)", line, re.IGNORECASE)]
    return "\n".join(kept)


FIRST_DWELL = 50e-6
DWELL = 30e-6
EDGE = 1e-6


def pwl(values):
    points = [f"0 {values[0]:.6g}"]
    for index in range(1, len(values)):
        edge_end = FIRST_DWELL + (index - 1) * DWELL + EDGE
        points.append(f"{edge_end - EDGE:.6g} {values[index - 1]:.6g} {edge_end:.6g} {values[index]:.6g}")
    return "pwl(" + " ".join(points) + ")"


def sample_times(count):
    return [FIRST_DWELL + index * DWELL - 0.5e-6 for index in range(count)]


def staircase(name, temp, vdd, codes, sources, probes):
    """Power up from zero, step the sources through their values and sample the probes at each step's end."""
    slope_code, gain_code, sel_ptat, sel_idiff = codes
    count = len(next(iter(sources.values())))
    stop = sample_times(count)[-1] + 0.5e-6
    lines = []
    for source, values in sources.items():
        kind, nodes = {"rail": ("v", "rail 0"), "ipin": ("i", "0 pin"), "vat": ("v", "atest 0")}[source]
        lines.append(f"{kind}{source} {nodes} {pwl(values)}")
    if "rail" in sources:
        lines.append("rpin rail pin 10meg")
    names = " ".join(f"p{index}" for index in range(len(probes)))
    lets = "\n".join(f"let p{index} = {probe}" for index, probe in enumerate(probes))
    text = f"""TWILA trim bench {name}
{model_header()}
.temp {temp}
.param vdd={vdd} vddl={os.environ.get('SIGNOFF_VDDL', '1.8')}
.include {environment('SIGNOFF_NETLIST')}
.include {ROOT / 'circuit' / 'twila.spice'}
.include {ROOT / 'benches' / 'harness.spice'}
.param gain={gain_code} slope={slope_code} sel_ptat={sel_ptat} sel_idiff={sel_idiff} pdown=0
vdd vdd 0 pwl(0 0 20u {{vdd}})
vddl vddl 0 pwl(0 0 20u {{vddl}})
{chr(10).join(lines)}
.control
set num_threads=1
tran 0.5u {stop:.6g}
{lets}
linearize {names}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {names}
.endc
.end
"""
    path = Path(environment("SIGNOFF_DIR")) / f"{name}.sp"
    path.write_text(text)
    run(path)
    try:
        columns, _ = measure.read_wrdata(str(path.with_suffix(".txt")))
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from error
    time = columns["time"]
    picks = [int(numpy.argmin(numpy.abs(time - moment))) for moment in sample_times(count)]
    return numpy.array([[columns[f"p{index}"][pick] for index in range(len(probes))] for pick in picks])


def run(path):
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=path.parent)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed on {path.name}: {errors[:2] or result.returncode}")


def simulate(work, name, text):
    """Write a deck into the run folder, run it, keep its log, and fail on an error line."""
    path = work / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed on {path.name}; see {name}.log")
    return log


def read_v_ptat(slope_code):
    values = staircase("vptat", TESTER_TEMP, TESTER_VDD, (slope_code, 8, 1, 0),
                       {"ipin": [5e-6]}, ["v(atest)"])
    return float(values[0, 0])


def read_i_diff(slope_code, gain_code):
    currents = [i_pin for i_pin, _ in TESTER_READINGS]
    voltages = [v_atest for _, v_atest in TESTER_READINGS]
    # the current leaving atest into the tester flows into vvat's positive node
    values = staircase("idiff", TESTER_TEMP, TESTER_VDD, (slope_code, gain_code, 0, 1),
                       {"ipin": currents, "vat": voltages}, ["i(vvat)"])
    return [{"i_pin": i_pin, "v_atest": v_atest, "i_atest": float(current)}
            for (i_pin, v_atest), current in zip(TESTER_READINGS, values[:, 0])]


def transfer(temp, vdd, codes):
    values = staircase(f"transfer_{temp:g}", temp, vdd, codes + (0, 0), {"rail": RAILS},
                       ["(v(rail) - v(pin))/10e6", "v(out)"])
    return values


def forced_outputs(temp, vdd, codes):
    values = staircase(f"forced_{temp:g}", temp, vdd, codes + (0, 0), {"ipin": [0.5e-6, 50e-6]},
                       ["v(out)"])
    return [float(value) for value in values[:, 0]]


def tester_trim():
    """The tester's sequence at 27 C: V_PTAT at the default codes, the slope code, then the gain code."""
    v_ptat = read_v_ptat(trim.DEFAULT_CODE)
    slope_code = trim.slope_code(v_ptat, trim.DEFAULT_CODE, V_PTAT_TARGET)
    readings = read_i_diff(slope_code, trim.DEFAULT_CODE)
    gain_code = trim.gain_code(readings, trim.DEFAULT_CODE, curvature=CURVATURE, r_on=R_ON)
    return v_ptat, (slope_code, gain_code)


def core_netlist():
    """Which twila_diff the run was given: its extracted layout or its schematic."""
    netlist = Path(environment("SIGNOFF_NETLIST"))
    text = netlist.read_text()
    start = text.lower().find(".subckt twila_diff ")
    if start < 0:
        raise SimulationError(f"{netlist} holds no twila_diff")
    body = text[start:text.lower().find(".ends", start)]
    # the schematic names its log diodes; Magic numbers every device
    extracted = "xq1_1 " not in body.lower()
    drawn = (ROOT / "layout" / "twila_diff.tcl").exists()
    if drawn and not extracted:
        raise SimulationError("twila_diff is drawn but the run was given its schematic, not its extracted layout")
    return "extracted layout" if extracted else "schematic"


def main():
    source = core_netlist()
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))

    v_ptat, codes = tester_trim()
    slope_code, gain_code = codes

    data = transfer(temp, vdd, codes)
    slope, _, conformance = measure.conformance(data[:, 0], data[:, 1])
    i_20v = data[RAILS.index(min(RAILS, key=lambda rail: abs(rail - 20.0))), 0]
    _, _, conformance_20v = measure.conformance(data[:, 0], data[:, 1], i_min=i_20v * 0.999)

    at_temp = forced_outputs(temp, vdd, codes)
    at_reference = forced_outputs(TESTER_TEMP, vdd, codes) if temp != TESTER_TEMP else at_temp
    drift = max(abs(now - then) for now, then in zip(at_temp, at_reference)) * 1e3

    print(f"note: twila_diff simulated from its {source}, as read in {environment('SIGNOFF_NETLIST')}")
    print(f"v_ptat_read_v = {v_ptat:.6g}")
    print(f"slope_code = {slope_code}")
    print(f"gain_code = {gain_code}")
    print(f"conformance_pct = {conformance:.6g}")
    print(f"conformance_20v_pct = {conformance_20v:.6g}")
    print(f"slope_v_per_dec = {slope:.6g}")
    print(f"drift_mv = {drift:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, measure.MeasureError) as error:
        print(f"trimmed: {error}", file=sys.stderr)
        sys.exit(1)
