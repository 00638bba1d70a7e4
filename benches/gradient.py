#!/usr/bin/env python3
"""Output change per degree with twila_ptat and twila_load 1 C warmer than twila_diff.

Run by signoff as a command bench: the model header and the cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, and the run works in $SIGNOFF_DIR.

The kit's MOS models (BSIM4v5 in ngspice) take no instance temperature, so each
block is simulated at its own temperature and the blocks are joined where they
meet at DC: twila_ptat drives only gates (vptp, vptpc, vbgp), twila_diff drives
the load's gates (vbpc, ibg) and pushes its output current into out, which the
load turns into V_OUT. The uniform case joined the same way is printed against
the whole circuit, as the method's own error.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from trimmed import SimulationError, environment, model_header, simulate  # noqa: E402

CURRENTS = [0.5e-6, 5e-6, 50e-6]
STEP = 1.0
RAMP = "pwl(0 0 20u {vdd})"
SETTLE = "tran 0.2u 100u"

GAIN_BITS = {"g0": 0, "g1": 0, "g2": 0, "g3": 1}
SLOPE_BITS = {"s0": 0, "s1": 0, "s2": 0, "s3": 1}


def head(title, temp):
    return f"""{title}
{model_header()}
.temp {temp}
.param vdd={environment('SIGNOFF_VDD')} vddl={os.environ.get('SIGNOFF_VDDL', '1.8')}
.include {environment('SIGNOFF_NETLIST')}
vdd vdd 0 {RAMP}
vpd pd 0 0
bpdb pdb 0 v = v(vdd)
"""


def below_vdd(values):
    """Sources for gate lines that sit a fixed drop below vdd, so they ramp with it."""
    return "\n".join(f"b{net} {net} 0 v = v(vdd) - {drop:.9g}" for net, drop in values.items())


def bits(table):
    lines = []
    for net, bit in table.items():
        lines.append(f"b{net} {net} 0 v = {bit}*v(vdd)")
        lines.append(f"b{net}b {net}b 0 v = {1 - bit}*v(vdd)")
    return "\n".join(lines)


def control(runs, probes):
    """One transient a run, each probe read at the end; runs are alterparam lines."""
    lines = [".control", "set num_threads=1"]
    for index, alters in enumerate(runs):
        lines += alters + ["reset", SETTLE, "let last = length(time) - 1"]
        for name, expression in probes.items():
            lines.append(f"let p = {expression}[last]")
            lines.append(f'echo "{name}_{index} = $&p"')
    lines += [".endc", ".end"]
    return "\n".join(lines)


def readings(log, names, count):
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE))
    try:
        return [{name: float(found[f"{name}_{index}"]) for name in names} for index in range(count)]
    except KeyError as missing:
        raise SimulationError(f"reading {missing} is missing from the log") from None


def ptat(work, temp):
    text = head("twila_ptat alone", temp) + "xptat vdd 0 vptp vptpc vbgp pd pdb twila_ptat\n"
    text += control([[]], {net: f"(v(vdd) - v({net}))" for net in ("vptp", "vptpc", "vbgp")})
    log = simulate(work, f"ptat_{temp:g}", text)
    return readings(log, ("vptp", "vptpc", "vbgp"), 1)[0]


def diff(work, temp, gates, outputs, tag):
    text = head("twila_diff alone, output held", temp)
    text += below_vdd({"vptpc": gates["vptpc"], "vbgp": gates["vbgp"]}) + "\n" + bits(GAIN_BITS) + "\n"
    text += """.param pin_current=0.5u vout_forced=0.7
bbias ibias 0 i=20u*tanh(v(ibias)/0.05)
rbias ibias 0 20meg
ipin 0 pin {pin_current}
vout out 0 {vout_forced}
xdiff vdd 0 pin ibias out vbpc vptpc vbgp g0 g0b g1 g1b g2 g2b g3 g3b pd pdb ibg twila_diff
"""
    runs = [[f"alterparam pin_current = {current:g}", f"alterparam vout_forced = {vout:.9g}"]
            for current, vout in zip(CURRENTS, outputs)]
    text += control(runs, {"iout": "i(vout)", "vbpc": "(v(vdd) - v(vbpc))", "ibg": "(v(vdd) - v(ibg))"})
    return readings(simulate(work, f"diff_{tag}", text), ("iout", "vbpc", "ibg"), len(CURRENTS))


def load(work, temp, gates, drive, tag):
    text = head("twila_load alone, fed the difference block's current", temp)
    text += below_vdd({"vptp": gates["vptp"], "vptpc": gates["vptpc"]}) + "\n" + bits(SLOPE_BITS) + "\n"
    text += """.param iout=1u dvbpc=1 dibg=1
bvbpc vbpc 0 v = v(vdd) - dvbpc
bibg ibg 0 v = v(vdd) - dibg
* the output current ramps with vdd, so out is not driven up while the load is still off
bout 0 out i = iout*v(vdd)/vdd
cout out 0 10p
xload vdd 0 out ibg vbpc vptp vptpc vlc s0 s0b s1 s1b s2 s2b s3 s3b pd pdb twila_load
"""
    runs = [[f"alterparam iout = {point['iout']:.9g}", f"alterparam dvbpc = {point['vbpc']:.9g}",
             f"alterparam dibg = {point['ibg']:.9g}"] for point in drive]
    text += control(runs, {"vout": "v(out)"})
    return [point["vout"] for point in readings(simulate(work, f"load_{tag}", text), ("vout",), len(CURRENTS))]


def whole(work, temp):
    text = head("TWILA whole, at one temperature", temp).replace("vpd pd 0 0\nbpdb pdb 0 v = v(vdd)\n", "")
    text += f""".include {ROOT / 'circuit' / 'twila.spice'}
.include {ROOT / 'benches' / 'harness.spice'}
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0 pin_current=0.5u
vddl vddl 0 pwl(0 0 20u {{vddl}})
ipin 0 pin {{pin_current}}
"""
    runs = [[f"alterparam pin_current = {current:g}"] for current in CURRENTS]
    text += control(runs, {"vout": "v(out)"})
    return [point["vout"] for point in readings(simulate(work, "whole", text), ("vout",), len(CURRENTS))]


def main():
    work = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    try:
        reference = whole(work, temp)
        gates = {"cold": ptat(work, temp), "warm": ptat(work, temp + STEP)}
        drives = {state: diff(work, temp, gates[state], reference, state) for state in gates}
        cases = {
            "uniform": ("cold", temp),
            "ptat": ("warm", temp),
            "load": ("cold", temp + STEP),
            "both": ("warm", temp + STEP),
        }
        outputs = {name: load(work, load_temp, gates[state], drives[state], name)
                   for name, (state, load_temp) in cases.items()}
    except SimulationError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1

    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    for cell in ("twila_diff", "twila_ptat", "twila_load"):
        drawn = f"* {cell}, extracted by Magic" in netlist
        print(f"note: {cell} simulated from its {'extracted layout' if drawn else 'schematic'}")
    for index, current in enumerate(CURRENTS):
        label = f"{current * 1e6:g}ua".replace(".", "p")
        base = outputs["uniform"][index]
        print(f"vout_{label} = {reference[index]:.6f}")
        print(f"method_error_{label}_mv = {abs(base - reference[index]) * 1e3:.4f}")
        for name in ("ptat", "load", "both"):
            change = (outputs[name][index] - base) * 1e3 / STEP
            print(f"{name}_warm_{label}_mv_per_c = {change:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
