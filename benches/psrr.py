#!/usr/bin/env python3
"""Supply rejection of TWILA from vdd to OUT, 1 kHz to 10 MHz.

The operating point comes from a power-up ramp, whose final node voltages seed
a .nodeset for the AC run, because a bare operating point can land the bias
core in its second state. The pin is fed from a 5 V and a 500 V rail through
10 MOhm. With --paths the bench also quiets each block's bias nodes in turn
and prints the rejection that remains.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from trimmed import SimulationError, environment  # noqa: E402

from twila import psrr  # noqa: E402
from twila.measure import MeasureError  # noqa: E402

RAILS = {"0u5": 5.0, "50u": 500.0}
RAMP_END = 60e-6
BAND = (1e3, 100e3)
POINT = 1e6
SETTLE_TOLERANCE = 3e-3

# string drop at 5 uA through 124 kohm at 27 c, proportional to absolute temperature
DESIGN_STRING_V = 0.622

# bias nodes by block, each with the rail that its gates are referred to
SUSPECTS = {
    "ptat": [("xdut.vptp", "vdd"), ("xdut.vptpc", "vdd"), ("xdut.vbgp", "vdd"),
             ("xdut.xptat.gn", "0"), ("xdut.xptat.vnc", "0")],
    "diff_bias": [("ibias", "vdd"), ("xdut.vbpc", "vdd"), ("xdut.xdiff.vsc", "vdd"),
                  ("xdut.xdiff.nbn", "0")],
    "diff_companion": [("xdut.xdiff.gc", "0"), ("xdut.xdiff.nsd", "0")],
    "diff_mirrors": [("xdut.xdiff.nr", "vdd"), ("xdut.xdiff.n1", "vdd")],
    "load_bias": [("xdut.vlc", "vdd"), ("xdut.xload.nk", "0"), ("xdut.xload.nk0", "vdd")],
    "load_taps": [("xdut.xload.ta", "xdut.xload.mid"), ("xdut.xload.tb", "out")],
}


BLOCKS = {"ptat": "xptat", "diff": "xdiff", "load": "xload", "atest": "xatest", "shift": "xsh"}


def split_top():
    """twila with each block's vdd pin behind its own zero-volt source, so one block's supply can ripple alone."""
    lines = []
    for line in (ROOT / "circuit" / "twila.spice").read_text().splitlines():
        words = line.split()
        block = next((name for name, prefix in BLOCKS.items() if words and words[0].startswith(prefix)), None)
        if block and words[1] == "vdd":
            words[1] = f"vdd_{block}"
            line = " ".join(words)
        lines.append(line)
        if line.startswith(".subckt twila "):
            lines += [f"vsplit_{block} vdd_{block} vdd dc 0 ac {{ac_{block}}}" for block in BLOCKS]
    return lines


def common(rail, source=None):
    levels = " ".join(f"ac_{block}={int(block == source)}" for block in BLOCKS)
    top = [f".param {levels}"] + split_top() if source else [
        f".include {ROOT / 'circuit' / 'twila.spice'}"]
    return [Path(environment("SIGNOFF_HEADER")).read_text(),
            f".include {environment('SIGNOFF_NETLIST')}"] + top + [
            f".include {ROOT / 'benches' / 'harness.spice'}",
            ".param gain=8 slope=8 sel_ptat=0 sel_idiff=0",
            "rpin rail pin 10meg",
            f"vrail rail 0 {rail:g}"]


def simulate(work, name, lines):
    path = work / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=work)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed on {path.name}; see {name}.log")
    return log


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
    simulate(work, f"ramp_{label}", lines)
    return psrr.read_final_voltages(work / f"ramp_{label}.raw")


def ac_run(work, name, rail, voltages, quiet, watch=(), source=None):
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
    lines = [f"TWILA supply rejection, ac {name}"] + common(rail, source) + [
        f"vdd vdd 0 dc {{vdd}} ac {0 if source else 1}",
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
    log = simulate(work, name, lines)
    found = dict(re.findall(r"^(op_\w+) = (\S+)$", log, re.MULTILINE))
    if set(found) != {"op_string_v", "op_out_v"}:
        raise SimulationError(f"{name}: operating point not printed; see {name}.log")
    transfer = psrr.read_transfer(work / f"{name}.txt")
    for index, (node, reference) in enumerate(watch):
        frequency, ripple = psrr.read_transfer(work / f"{name}.txt", f"r{index}_re", f"r{index}_im")
        levels = " ".join(f"{-psrr.rejection_at_db(frequency, ripple, point):.1f}" for point in (1e4, 1e5, 1e6))
        print(f"note: {name} {node} against {reference}: {levels} dB at 10 kHz, 100 kHz, 1 MHz")
    return float(found["op_string_v"]), float(found["op_out_v"]), transfer


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--paths", action="store_true", help="also quiet each block's bias nodes")
    args = parser.parse_args()

    work = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    design = DESIGN_STRING_V * (temp + 273.15) / 300.15
    groups = {"all": []}
    if args.paths:
        groups.update(SUSPECTS)
        groups.update({f"from_{block}": [] for block in BLOCKS})
        groups.update({node: [(node, reference)] for pairs in SUSPECTS.values() for node, reference in pairs})

    band, point = {}, {}
    for label, rail in RAILS.items():
        voltages = power_up(work, label, rail)
        for group, quiet in groups.items():
            name = f"ac_{label}_{group}"
            watch = [pair for pairs in SUSPECTS.values() for pair in pairs] if args.paths and group == "all" else ()
            source = group[len("from_"):] if group.startswith("from_") else None
            string, level, (frequency, transfer) = ac_run(work, name, rail, voltages, quiet, watch, source)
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

    worst = {}
    for group in groups:
        _, worst_band = psrr.worst_case({label: band[group, label] for label in RAILS})
        _, worst_point = psrr.worst_case({label: point[group, label] for label in RAILS})
        worst[group] = worst_band, worst_point
        if group == "all" or group in SUSPECTS or group.startswith("from_"):
            suffix = "" if group == "all" else f"_{group}" if group.startswith("from_") else f"_{group}_quiet"
            print(f"psrr_100k{suffix}_db = {worst_band:.4g}")
            print(f"psrr_1m{suffix}_db = {worst_point:.4g}")
        else:
            print(f"note: {group} alone held to its rail gives {worst_band:.4g} dB to 100 kHz and {worst_point:.4g} dB at 1 MHz")
    nodes = [group for group in groups if group != "all" and group not in SUSPECTS and not group.startswith("from_")]
    if nodes:
        for index, frequency in enumerate(("100 kHz", "1 MHz")):
            node = max(nodes, key=lambda name: worst[name][index])
            print(f"note: largest coupling {'to' if index == 0 else 'at'} {frequency} through {node}, "
                  f"{worst[node][index] - worst['all'][index]:+.3g} dB when it is held")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"psrr: {error}", file=sys.stderr)
        sys.exit(1)
