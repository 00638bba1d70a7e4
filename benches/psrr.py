#!/usr/bin/env python3
"""Supply rejection of TWILA from vdd to OUT, with the coupling path (--paths) or a ripple transient (--tran)."""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402
from trimmed import SimulationError, environment, simulate  # noqa: E402

from twila import psrr  # noqa: E402
from twila.measure import MeasureError, read_wrdata  # noqa: E402

RAILS = {"0u5": 5.0, "50u": 500.0}
RAMP_END = 60e-6
BAND = (1e3, 100e3)
POINT = 1e6
SETTLE_TOLERANCE = 3e-3
RIPPLE_V = 0.05
RIPPLE_CYCLES = {1e5: 12, 1e6: 40}

# string drop at 5 uA through 124 kohm at 27 c, proportional to absolute temperature
DESIGN_STRING_V = 0.622

# bias nodes by block, each with the rail that its gates are referred to
SUSPECTS = {
    "ptat": [("xdut.vptp", "vdd"), ("xdut.vptpc", "vdd"), ("xdut.vbgp", "vdd"),
             ("xdut.xptat.gn", "0"), ("xdut.xptat.vnc", "0")],
    "diff_bias": [("xdut.ibg", "vdd"), ("xdut.vbpc", "vdd"), ("xdut.xdiff.vsc", "vdd"),
                  ("xdut.xdiff.nbn", "0")],
    "diff_companion": [("xdut.xdiff.gc", "0"), ("xdut.xdiff.nsd", "0")],
    "diff_mirrors": [("xdut.xdiff.nr", "vdd"), ("xdut.xdiff.n1", "vdd")],
    "load_bias": [("xdut.vlc", "vdd"), ("xdut.xload.nk", "0"), ("xdut.xload.nk0", "vdd")],
    "load_taps": [("xdut.xload.ta", "xdut.xload.mid"), ("xdut.xload.tb", "out")],
}

# signal nodes, watched but never held
WATCH = [("xdut.xload.sb15", "xdut.xload.bb"), ("xdut.xload.sa15", "xdut.xload.ba"),
         ("xdut.xdiff.d3", "0"), ("xdut.xdiff.x", "0")]

# paths that cancel in part, so each one is judged with the others held as well
PTAT_LINES = [("xdut.vptp", "vdd"), ("xdut.vptpc", "vdd"), ("xdut.vbgp", "vdd")]
COMBINED = {
    "ptat_lines": PTAT_LINES,
    "companion_gate": [("xdut.xdiff.gc", "0")],
    "ptat_lines_companion_gate": PTAT_LINES + [("xdut.xdiff.gc", "0")],
    "ptat_lines_companion_gate_vsc": PTAT_LINES + [("xdut.xdiff.gc", "0"), ("xdut.xdiff.vsc", "vdd")],
}


def common(rail):
    return [Path(environment("SIGNOFF_HEADER")).read_text(),
            f".include {environment('SIGNOFF_NETLIST')}",
            f".include {ROOT / 'circuit' / 'twila.spice'}",
            f".include {ROOT / 'benches' / 'harness.spice'}",
            ".param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0",
            "rpin rail pin 10meg",
            f"vrail rail 0 {rail:g}"]


def power_up(work, label, rail):
    lines = [f"TWILA supply rejection, power-up at {rail:g} V"] + common(rail) + [
        "vdd vdd 0 pwl(0 0 20u {vdd})",
        "vddl vddl 0 pwl(0 0 20u {vddl})",
        ".control",
        "set num_threads=1",
        # only the last microsecond is stored, since every node is written
        f"tran 0.5u {RAMP_END:g} {RAMP_END - 1e-6:g} 0.5u",
        "set filetype=ascii",
        f"write ramp_{label}.raw",
        ".endc",
        ".end"]
    simulate(work, f"ramp_{label}", "\n".join(lines) + "\n")
    return psrr.read_final_voltages(work / f"ramp_{label}.raw")


def ac_run(work, name, rail, voltages, quiet, watch=()):
    nodesets = [f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())
                if node not in ("vdd", "vddl", "rail", "0")]
    # a farad across a node holds it to its rail for the ac run and leaves the operating point alone
    missing = [node for pair in quiet for node in pair if node not in voltages and node not in ("0", "vdd")]
    if missing:
        raise SimulationError(f"{name}: no node {', '.join(missing)} in the circuit")
    holds = [f"cquiet{index} {node} {reference} 1" for index, (node, reference) in enumerate(quiet)]
    probes, columns = [], []
    if watch:
        for index, (node, reference) in enumerate(watch):
            difference = f"v({node})" if reference == "0" else f"v({node}) - v({reference})"
            probes += [f"let r{index}_re = real({difference})", f"let r{index}_im = imag({difference})"]
            columns += [f"r{index}_re", f"r{index}_im"]
    lines = [f"TWILA supply rejection, ac {name}"] + common(rail) + [
        "vdd vdd 0 dc {vdd} ac 1",
        "vddl vddl 0 {vddl}"] + holds + nodesets + [
        ".control",
        "set num_threads=1",
        "op",
        "let string = v(xdut.xload.sb15) - v(xdut.xload.bb)",
        'echo "op_string_v = $&string"',
        "let level = v(out)",
        'echo "op_out_v = $&level"',
        "ac dec 20 1k 10meg",
        "let h_re = real(v(out))",
        "let h_im = imag(v(out))"] + probes + [
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt h_re h_im {' '.join(columns)}",
        ".endc",
        ".end"]
    log = simulate(work, name, "\n".join(lines) + "\n")
    found = dict(re.findall(r"^(op_\w+) = (\S+)$", log, re.MULTILINE))
    if set(found) != {"op_string_v", "op_out_v"}:
        raise SimulationError(f"{name}: operating point not printed; see {name}.log")
    transfer = psrr.read_transfer(work / f"{name}.txt")
    for index, (node, reference) in enumerate(watch):
        frequency, ripple = psrr.read_transfer(work / f"{name}.txt", f"r{index}_re", f"r{index}_im")
        levels = " ".join(f"{-psrr.rejection_at_db(frequency, ripple, point):.1f}" for point in (1e4, 1e5, 1e6))
        print(f"note: {name} {node} against {reference}: {levels} dB at 10 kHz, 100 kHz, 1 MHz")
    return float(found["op_string_v"]), float(found["op_out_v"]), transfer


def ripple_run(work, label, rail, frequency, design):
    """OUT's amplitude per volt of a sine on vdd, started after the power-up ramp."""
    period = 1 / frequency
    cycles = RIPPLE_CYCLES[frequency]
    stop = RAMP_END + cycles * period
    name = f"tran_{label}_{frequency:.0f}"
    lines = [f"TWILA supply rejection, ripple of {RIPPLE_V * 1e3:g} mV at {frequency:g} Hz"] + common(rail) + [
        "vramp vramp 0 pwl(0 0 20u {vdd})",
        f"vripple vdd vramp sin(0 {RIPPLE_V:g} {frequency:g} {RAMP_END:g})",
        "vddl vddl 0 pwl(0 0 20u {vddl})",
        ".control",
        "set num_threads=1",
        "save v(out) v(vdd) v(xdut.xload.sb15) v(xdut.xload.bb)",
        f"tran {period / 200:g} {stop:g} {RAMP_END - 1e-6:g} {period / 50:g}",
        "linearize v(out) v(vdd) v(xdut.xload.sb15) v(xdut.xload.bb)",
        "let string = v(xdut.xload.sb15) - v(xdut.xload.bb)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(out) v(vdd) string",
        ".endc",
        ".end"]
    simulate(work, name, "\n".join(lines) + "\n")
    columns, names = read_wrdata(work / f"{name}.txt")
    lower = {column.lower(): column for column in names}
    for wanted in ("time", "v(out)", "v(vdd)", "string"):
        if wanted not in lower:
            raise SimulationError(f"{name}: no column {wanted} in {name}.txt")
    time = columns[lower["time"]]
    # the state is checked on the last point before the ripple starts
    before = np.searchsorted(time, RAMP_END) - 1
    if before < 0:
        raise SimulationError(f"{name}: no point before the ripple starts")
    ratio = psrr.check_state(columns[lower["string"]][before] / design)
    supply = psrr.sine_amplitude(time, columns[lower["v(vdd)"]], frequency)
    output = psrr.sine_amplitude(time, columns[lower["v(out)"]], frequency)
    if abs(supply / RIPPLE_V - 1) > 0.02:
        raise SimulationError(f"{name}: vdd ripple read as {supply * 1e3:.2f} mV against {RIPPLE_V * 1e3:g} mV")
    return ratio, -20 * math.log10(output / supply)


def main():
    parser = argparse.ArgumentParser()
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--paths", action="store_true", help="also hold bias nodes to their rails in turn")
    mode.add_argument("--tran", action="store_true", help="also drive a sine on vdd at 100 kHz and 1 MHz")
    args = parser.parse_args()

    work = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    design = DESIGN_STRING_V * (temp + 273.15) / 300.15
    groups = {"all": []}
    if args.paths:
        groups.update(SUSPECTS)
        groups.update({node: [(node, reference)] for pairs in SUSPECTS.values() for node, reference in pairs})
        groups.update(COMBINED)

    band, point = {}, {}
    for label, rail in RAILS.items():
        voltages = power_up(work, label, rail)
        for group, quiet in groups.items():
            name = f"ac_{label}_{group}"
            watch = [pair for pairs in SUSPECTS.values() for pair in pairs] + WATCH if args.paths and group == "all" else ()
            string, level, (frequency, transfer) = ac_run(work, name, rail, voltages, quiet, watch)
            # the ac run must sit in the state that the ramp reached
            ratio = psrr.check_state(string / design)
            print(f"note: {name} out {level:.5f} V, ramp {voltages['out']:.5f} V")
            if abs(level - voltages["out"]) > SETTLE_TOLERANCE:
                raise SimulationError(f"{name}: operating point out {level:.4f} V against {voltages['out']:.4f} V "
                                      "after the ramp")
            band[group, label] = psrr.rejection_db(frequency, transfer, *BAND)
            point[group, label] = psrr.rejection_at_db(frequency, transfer, POINT)
            if group == "all":
                print(f"i_ptat_ratio_{label} = {ratio:.4g}")
                print(f"out_{label}_v = {level:.6g}")
                print(f"psrr_100k_{label}_db = {band[group, label]:.4g}")
                print(f"psrr_1m_{label}_db = {point[group, label]:.4g}")
                if args.tran:
                    for ripple in RIPPLE_CYCLES:
                        ac = psrr.rejection_at_db(frequency, transfer, ripple)
                        tran_ratio, tran = ripple_run(work, label, rail, ripple, design)
                        tag = f"{ripple / 1e3:.0f}k" if ripple < 1e6 else f"{ripple / 1e6:.0f}m"
                        print(f"note: tran_{label}_{tag} i_ptat ratio {tran_ratio:.4g} before the ripple")
                        print(f"psrr_ac_{tag}_{label}_db = {ac:.4g}")
                        print(f"psrr_tran_{tag}_{label}_db = {tran:.4g}")
                        print(f"psrr_tran_error_{tag}_{label}_db = {abs(tran - ac):.3g}")

    worst = {}
    for group in groups:
        _, worst_band = psrr.worst_case({label: band[group, label] for label in RAILS})
        _, worst_point = psrr.worst_case({label: point[group, label] for label in RAILS})
        worst[group] = worst_band, worst_point
        if group == "all":
            print(f"psrr_100k_db = {worst_band:.4g}")
            print(f"psrr_1m_db = {worst_point:.4g}")
        elif group in SUSPECTS or group in COMBINED:
            print(f"psrr_100k_{group}_held_db = {worst_band:.4g}")
            print(f"psrr_1m_{group}_held_db = {worst_point:.4g}")
        else:
            print(f"note: {group} alone held to its rail gives {worst_band:.4g} dB to 100 kHz "
                  f"and {worst_point:.4g} dB at 1 MHz")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        sys.exit(1)
