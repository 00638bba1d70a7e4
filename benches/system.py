#!/usr/bin/env python3
"""The whole circuit with twila_ctrl acting through d_cosim, against a run whose codes come straight from sources.

Run by signoff as a command bench at the corner it is given.
"""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trimmed import ROOT, SimulationError, core_netlist, environment, measure, model_header, run  # noqa: E402

from twila import system  # noqa: E402

CLOCK_PERIOD = 20e-9
BUS_EDGE = 1e-9
RAIL_EDGE = 1e-6
SUPPLY_RAMP = 20e-6
RESET_RELEASE = 22e-6

TRIM, TEST = 0, 1
TRIM_RESET = 0x88
TRIM_CODE = 0x5B
POWER_DOWN = 0b100
POWER_DOWN_START = 70e-6
POWER_DOWN_STOP = 80e-6
WRITES = ((25e-6, TRIM, TRIM_CODE), (30e-6, TEST, 0b01), (45e-6, TEST, 0b10), (60e-6, TEST, 0b00),
          (POWER_DOWN_START, TEST, POWER_DOWN), (POWER_DOWN_STOP, TEST, 0b00))

PTAT_SAMPLE = 44.5e-6
IDIFF_SAMPLE = 59.5e-6

# the probe current charges only the pin's own capacitance while every gate is open;
# a closed gate holds atest within a few mV of its source
PROBE_CURRENT = 10e-9
PROBE_START = 62e-6
PROBE_STOP = 67e-6
OPEN_SAMPLES = (61.5e-6, 66.9e-6)

# OUT and the supply current near the end of the power-down; the staircase starts at the wake,
# so its first sample is taken 19.5 us after it
POWER_DOWN_SAMPLE = POWER_DOWN_STOP - 0.5e-6
POWER_DOWN_WINDOW = (POWER_DOWN_STOP - 2.5e-6, POWER_DOWN_STOP - 0.5e-6)

STAIR_START = POWER_DOWN_STOP
DWELL = 20e-6
RAILS = [5.0 * 10 ** (step / 5) for step in range(11)]

# the same bounds as the rows system_vout_match, system_atest_ptat, system_atest_idiff and
# system_atest_open of the signoff configuration, which judge each check at every corner
BOUNDS = {
    "vout_match_mv": ("max", 3.0),
    "atest_ptat_error_mv": ("max", 3.0),
    "atest_idiff_error_mv": ("max", 3.0),
    "atest_open_v": ("min", 0.1),
}

SAVED = ("v(out)", "v(atest)", "v(rail)", "v(pin)", "i(vdd)")


def pwl(initial, events, edge):
    points = [f"0 {initial:.6g}"]
    level = initial
    for moment, value in events:
        points.append(f"{moment:.9g} {level:.6g} {moment + edge:.9g} {value:.6g}")
        level = value
    return "pwl(" + " ".join(points) + ")"


def stair_sample_times():
    return [STAIR_START + (step + 1) * DWELL - 0.5e-6 for step in range(len(RAILS))]


def rail_source():
    events = [(STAIR_START + step * DWELL, RAILS[step]) for step in range(1, len(RAILS))]
    return f"vrail rail 0 {pwl(RAILS[0], events, RAIL_EDGE)}"


def bus_events():
    """Level changes of every bus line: clk, rst_n, cfg_we, cfg_addr, cfg_wdata[7:0]."""
    clock, enable, address = [], [], []
    data = [[] for _ in range(8)]
    for moment, target, value in WRITES:
        for cycle in range(-1, 4):
            clock += [(moment + cycle * CLOCK_PERIOD, 1), (moment + (cycle + 0.5) * CLOCK_PERIOD, 0)]
        setup = moment - CLOCK_PERIOD / 4
        enable += [(setup, 1), (moment + CLOCK_PERIOD / 4, 0)]
        address.append((setup, target))
        for bit in range(8):
            data[bit].append((setup, (value >> bit) & 1))
    lines = {"clk": clock, "rst_n": [(RESET_RELEASE, 1)], "cfg_we": enable, "cfg_addr": address}
    for bit in range(8):
        lines[f"cfg_wdata{bit}"] = data[bit]
    return lines


def register_events():
    """Register outputs as the directly driven run steps them: gain[3:0], slope[3:0], sel_ptat, sel_idiff, pd."""
    lines = {f"gain{bit}": [] for bit in range(4)}
    lines.update({f"slope{bit}": [] for bit in range(4)})
    lines.update({"sel_ptat": [], "sel_idiff": [], "pd": []})
    test = 0
    for moment, target, value in WRITES:
        if target == TRIM:
            for bit in range(4):
                lines[f"gain{bit}"].append((moment, (value >> bit) & 1))
                lines[f"slope{bit}"].append((moment, (value >> (bit + 4)) & 1))
        elif value & 7 != test:
            # TEST = {pd, mode}: any change drops both selects for two cycles, and none rises in power-down
            test = value & 7
            mode, power_down = test & 3, test >> 2
            lines["pd"].append((moment, power_down))
            lines["sel_ptat"] += [(moment, 0), (moment + 2 * CLOCK_PERIOD, int(mode == 1 and not power_down))]
            lines["sel_idiff"] += [(moment, 0), (moment + 2 * CLOCK_PERIOD, int(mode == 2 and not power_down))]
    return lines


def host_side():
    """The harness without its code sources, which each run replaces with its own drive."""
    text = (ROOT / "benches" / "harness.spice").read_text()
    kept = [line for line in text.splitlines()
            if not re.match(r"\s*v(gain|slope)\d|\s*vsel[pi]\s|\s*vpd\s", line, re.IGNORECASE)]
    return "\n".join(kept)


CODE_NODES = ["lpd", "lsi", "lsp", "ls3", "ls2", "ls1", "ls0", "lg3", "lg2", "lg1", "lg0"]
CODE_LINES = ["pd", "sel_idiff", "sel_ptat", "slope3", "slope2", "slope1", "slope0", "gain3", "gain2", "gain1", "gain0"]


def register_drive(vddl, program):
    bus = bus_events()
    names = ["clk", "rst_n", "cfg_we", "cfg_addr"] + [f"cfg_wdata{bit}" for bit in range(7, -1, -1)]
    sources = [f"vb_{name} b_{name} 0 {pwl(0, [(moment, vddl * level) for moment, level in bus[name]], BUS_EDGE)}"
               for name in names]
    analog = " ".join(f"b_{name}" for name in names)
    digital = " ".join(f"d_{name}" for name in names)
    codes = " ".join(f"d_{name}" for name in CODE_LINES)
    return f"""* bus at vddl levels into the register, its outputs into the host buffers
{chr(10).join(sources)}
abus [{analog}] [{digital}] bus_in
.model bus_in adc_bridge in_low={0.35 * vddl:.4g} in_high={0.65 * vddl:.4g}
actrl [{digital}] [{codes}] twila_ctrl
.model twila_ctrl d_cosim simulation="ivlng" sim_args=["{program}"]
acode [{codes}] [{" ".join(CODE_NODES)}] code_out
.model code_out dac_bridge out_low=0 out_high={vddl:.4g} out_undef={vddl / 2:.4g} t_rise={BUS_EDGE:g} t_fall={BUS_EDGE:g}"""


def direct_drive(vddl):
    events = register_events()
    reset = {**{f"gain{bit}": (TRIM_RESET >> bit) & 1 for bit in range(4)},
             **{f"slope{bit}": (TRIM_RESET >> (bit + 4)) & 1 for bit in range(4)},
             "sel_ptat": 0, "sel_idiff": 0, "pd": 0}
    lines = ["* codes straight from sources, stepped where the register steps them"]
    for node, name in zip(CODE_NODES, CODE_LINES):
        drive = [(moment, vddl * level) for moment, level in events[name]]
        lines.append(f"v_{name} {node} 0 {pwl(vddl * reset[name], drive, BUS_EDGE)}")
    return "\n".join(lines)


def simulate(name, temp, vdd, vddl, drive):
    stop = stair_sample_times()[-1] + 0.5e-6
    probe = pwl(0, [(PROBE_START, PROBE_CURRENT), (PROBE_STOP, 0)], BUS_EDGE)
    text = f"""TWILA system run {name}
{model_header()}
.temp {temp}
.param vdd={vdd} vddl={vddl} pdown=0
.include {environment('SIGNOFF_NETLIST')}
.include {ROOT / 'circuit' / 'twila.spice'}
{host_side()}
vdd vdd 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})
vddl vddl 0 pwl(0 0 {SUPPLY_RAMP:g} {{vddl}})
{rail_source()}
rpin rail pin 10meg
iprobe 0 atest {probe}
{drive}
.control
set num_threads=1
save {" ".join(SAVED)}
tran 0.5u {stop:.6g}
rusage time
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {" ".join(SAVED)}
.endc
.end
"""
    path = Path(environment("SIGNOFF_DIR")) / f"{name}.sp"
    path.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(path)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    try:
        columns, _ = measure.read_wrdata(str(path.with_suffix(".txt")))
    except measure.MeasureError as error:
        raise SimulationError(str(error)) from error
    missing = [vector for vector in ("time",) + SAVED if vector not in columns]
    if missing:
        raise SimulationError(f"{path.with_suffix('.txt').name} lacks {', '.join(missing)}")
    return columns, cpu


def build_register():
    program = Path(environment("SIGNOFF_DIR")) / "twila_ctrl_cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "twila_ctrl_cosim", "-o", str(program),
               str(ROOT / "benches" / "twila_ctrl_cosim.sv"), str(ROOT / "rtl" / "twila_ctrl.sv")]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"iverilog cannot run: {error}") from error
    if result.returncode != 0 or not program.exists():
        raise SimulationError(f"iverilog failed: {(result.stdout + result.stderr).strip()[:400]}")
    return program


def main():
    source = core_netlist()
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    vddl = float(environment("SIGNOFF_VDDL"))

    program = build_register()
    cosim, cosim_cpu = simulate("register", temp, vdd, vddl, register_drive(vddl, program))
    direct, direct_cpu = simulate("direct", temp, vdd, vddl, direct_drive(vddl))

    def sampled(columns, vector, instants):
        return system.at_instants(columns["time"], columns[vector], instants)

    stair = stair_sample_times()
    compared = [PTAT_SAMPLE, IDIFF_SAMPLE, *OPEN_SAMPLES, *stair]
    figures = {
        "vout_match_mv": system.worst_difference_mv(sampled(cosim, "v(out)", compared),
                                                    sampled(direct, "v(out)", compared)),
        "atest_ptat_error_mv": system.worst_difference_mv(sampled(cosim, "v(atest)", PTAT_SAMPLE),
                                                          sampled(direct, "v(atest)", PTAT_SAMPLE)),
        "atest_idiff_error_mv": system.worst_difference_mv(sampled(cosim, "v(atest)", IDIFF_SAMPLE),
                                                           sampled(cosim, "v(out)", IDIFF_SAMPLE)),
    }
    before, after = sampled(cosim, "v(atest)", OPEN_SAMPLES)
    figures["atest_open_v"] = float(after - before)

    # power-down, register run; the supply source reads the current it delivers as negative
    out_power_down = sampled(cosim, "v(out)", POWER_DOWN_SAMPLE)
    supply = system.window_mean(cosim["time"], -cosim["i(vdd)"], *POWER_DOWN_WINDOW)
    power_down = {"pd_out_mv": 1000 * float(abs(out_power_down[0])), "pd_idd_ua": 1e6 * abs(supply)}

    print(f"note: twila_diff simulated from its {source}, as read in {environment('SIGNOFF_NETLIST')}")
    print(f"note: cpu time {cosim_cpu:.1f} s for the register run and {direct_cpu:.1f} s for the direct run")
    print(f"v_ptat_v = {float(sampled(direct, 'v(atest)', PTAT_SAMPLE)[0]):.6g}")
    for name, value in {**figures, **power_down}.items():
        print(f"{name} = {value:.6g}")

    # the simulations ran, so the bench exits 0 and each check's own row judges it; conformance is
    # printed only when every check agrees (R2-5), and the system row fails for want of it otherwise.
    # The power-down figures are left out: the staircase after the wake is judged by vout_match_mv
    failures = system.shortfalls(figures, BOUNDS)
    if failures:
        print("note: conformance_pct withheld: " + "; ".join(failures))
        return

    rail = sampled(cosim, "v(rail)", stair)
    pin = sampled(cosim, "v(pin)", stair)
    slope, _, conformance = measure.conformance((rail - pin) / 10e6, sampled(cosim, "v(out)", stair))
    print(f"conformance_pct = {conformance:.6g}")
    print(f"slope_v_per_dec = {slope:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as error:
        print(f"system: {error}", file=sys.stderr)
        sys.exit(1)
