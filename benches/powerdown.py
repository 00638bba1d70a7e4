#!/usr/bin/env python3
"""TWILA in power-down: supply currents, OUT, ATEST and the pin, with vdd present and then absent.

Run by signoff as a command bench at the corner and supplies it is given. The level shifters'
share of the current is read from a copy of the top level without its analog blocks, on supplies
of its own in the same run, so that the rows can be judged whatever the shifters become.
"""
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trimmed import ROOT, SimulationError, core_netlist, environment, model_header, simulate  # noqa: E402

# released from an easy operating point in power-down, run, then powered down again and held
RELEASE = 1e-6
RUN_CHECK = 14.5e-6
ENTRY = 15e-6
MEASURE = (195e-6, 215e-6)
PROBE = (215e-6, 220e-6)
PROBE_CURRENT = 10e-9
SUPPLY_OFF = (221e-6, 222e-6)
PIN_OFF = (226e-6, 230e-6)
EDGE = 10e-9
RAIL = 500.0
RUNNING_UA = 100.0

ANALOG_BLOCKS = ("twila_ptat", "twila_diff", "twila_load", "twila_atest")
FIGURES = ("idd_ua", "iddl_ua", "idd_shifters_ua", "iddl_shifters_ua", "running_ua", "out_mv", "atest_open_v",
           "pin_v", "pin_off_v")


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points) + ")"


def shifters_only(work):
    """The top level without its analog blocks and wire estimates, as a subcircuit of its own."""
    kept = []
    for line in (ROOT / "circuit" / "twila.spice").read_text().splitlines():
        words = line.split()
        if not words:
            kept.append(line)
            continue
        first = words[0].lower()
        if first.startswith("x") and words[-1].lower() in ANALOG_BLOCKS:
            continue
        if first.startswith("c"):
            continue
        if first == ".subckt":
            line = " ".join([words[0], "twila_shifters"] + words[2:])
        elif first == ".ends":
            line = ".ends twila_shifters"
        kept.append(line)
    path = work / "shifters.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def deck(temp, vdd, vddl, shifters):
    pd = [(0, vddl), (RELEASE, vddl), (RELEASE + EDGE, 0), (ENTRY, 0), (ENTRY + EDGE, vddl)]
    supply = [(0, vdd), (SUPPLY_OFF[0], vdd), (SUPPLY_OFF[1], 0)]
    probe = [(0, 0), (PROBE[0], 0), (PROBE[0] + EDGE, PROBE_CURRENT), (PROBE[1], PROBE_CURRENT),
             (PROBE[1] + EDGE, 0)]
    window = f"from={MEASURE[0]:.6g} to={MEASURE[1]:.6g}"
    # both test selects high, so ATEST opens on the power-down gating alone
    return f"""TWILA power-down
{model_header()}
.temp {temp}
.param vdd={vdd} vddl={vddl}
.include {environment('SIGNOFF_NETLIST')}
.include {ROOT / 'circuit' / 'twila.spice'}
.include {shifters}
.include {ROOT / 'benches' / 'harness.spice'}
.param gain=8 slope=8 sel_ptat=1 sel_idiff=1 pdown=1
vdd vdd 0 {pwl(supply)}
vddl vddl 0 {{vddl}}
vrail rail 0 {RAIL:g}
rpin rail pin 10meg
iprobe 0 atest {pwl(probe)}

* the shifters alone on supplies of their own, driven by the same host buffers
vdds vdds 0 {pwl(supply)}
vddls vddls 0 {{vddl}}
xshifters vdds 0 vddls 0 0 0 0 gain0 gain1 gain2 gain3 slope0 slope1 slope2 slope3 sel_ptat sel_idiff pd twila_shifters

.control
set num_threads=1
save v(out) v(atest) v(pin) i(vdd) i(vddlip) i(vdds) i(vddls)
alter @vpd[pwl] = [ {" ".join(f"{moment:.6g} {level:.6g}" for moment, level in pd)} ]
tran 20n {PIN_OFF[1]:.6g} 0 2u

meas tran idd avg i(vdd) {window}
meas tran iddl avg i(vddlip) {window}
meas tran idds avg i(vdds) {window}
meas tran iddls avg i(vddls) {window}
meas tran idd_on find i(vdd) at={RUN_CHECK:.6g}
meas tran out_top max v(out) {window}
meas tran out_low min v(out) {window}
meas tran pin_v avg v(pin) {window}
meas tran atest_before find v(atest) at={PROBE[0]:.6g}
meas tran atest_after find v(atest) at={PROBE[1]:.6g}
meas tran pin_off avg v(pin) from={PIN_OFF[0]:.6g} to={PIN_OFF[1]:.6g}

let idd_ua = abs(idd)*1e6
let iddl_ua = abs(iddl)*1e6
let idd_shifters_ua = abs(idds)*1e6
let iddl_shifters_ua = abs(iddls)*1e6
let running_ua = abs(idd_on)*1e6
let out_mv = max(abs(out_top), abs(out_low))*1e3
let atest_open_v = atest_after - atest_before
let pin_off_v = pin_off
{chr(10).join(f'echo "{name} = $&{name}"' for name in FIGURES)}
.endc
.end
"""


def figures(log):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if not found:
            raise SimulationError(f"the run printed no {name}")
        values[name] = float(found[-1])
    return values


def main():
    source = core_netlist()
    work = Path(environment("SIGNOFF_DIR"))
    temp = float(environment("SIGNOFF_TEMP"))
    vdd = float(environment("SIGNOFF_VDD"))
    vddl = float(environment("SIGNOFF_VDDL"))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = figures(simulate(work, "powerdown", deck(temp, vdd, vddl, shifters_only(work))))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    if values["running_ua"] < RUNNING_UA:
        raise SimulationError(f"the IP drew {values['running_ua']:.3g} uA before power-down, so it was not "
                              "running when power-down was entered")

    print(f"note: twila_diff simulated from its {source}, as read in {environment('SIGNOFF_NETLIST')}")
    print(f"note: cpu time {cpu:.1f} s")
    print(f"note: {values['running_ua']:.4g} uA on vdd before power-down")
    for name in ("idd_ua", "iddl_ua", "idd_shifters_ua", "iddl_shifters_ua"):
        print(f"{name} = {values[name]:.6g}")
    print(f"idd_blocks_ua = {values['idd_ua'] - values['idd_shifters_ua']:.6g}")
    for name in ("out_mv", "atest_open_v", "pin_v"):
        print(f"{name} = {values[name]:.6g}")
    print(f"pin_unpowered_v = {values['pin_off_v']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"powerdown: {error}", file=sys.stderr)
        sys.exit(1)
