#!/usr/bin/env python3
"""Saturation margin of every current source and cascode of twila_diff, at 0.5 and 50 uA after a ramp."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from trimmed import SimulationError, environment, model_header, run  # noqa: E402
from twila import saturation  # noqa: E402

BLOCK = "xdut.xdiff"
CURRENTS = {"low": 0.5e-6, "high": 50e-6}

DEVICES = [
    # bias mirror and reference
    "xmb1", "xmb3", "xmr0", "xmr1",
    # cascode bias stack sink
    "xmb6",
    # follower sources and cascodes
    "xmf0", "xmf3", "xmf1", "xmf4",
    # companions and replica sinks
    "xm2", "xm4", "xmc1", "xmc2",
    # i_bg units and cascodes
    "xmg0", "xmg1", "xmg2", "xmg3", "xmg4", "xmg5", "xmg6", "xmg7",
    # subtracting mirror units and cascodes
    "xmsr1", "xmsr2", "xmsr3", "xmsr4", "xmsp1", "xmsp2", "xmsp3", "xmsp4", "xmsa1", "xmsb1",
    "xmcsr1", "xmcsr2", "xmcsr3", "xmcsr4", "xmcsp1", "xmcsp2", "xmcsp3", "xmcsp4", "xmcsa1", "xmcsb1",
    # output mirror and trim
    "xmo1", "xmo2", "xmt0", "xmt1", "xmt2", "xmt3", "xmc4", "xmc5", "xmc6", "xmc7",
]


def located(names=DEVICES):
    """Each named schematic device with the name of one of its fingers in the run's netlist."""
    schematic = saturation.mos_devices((ROOT / "circuit" / "twila_diff.spice").read_text(), "twila_diff")
    by_name = {device[0]: device for device in schematic}
    netlist = saturation.mos_devices(Path(environment("SIGNOFF_NETLIST")).read_text(), "twila_diff")
    found = []
    for name in names:
        if name not in by_name:
            raise saturation.SaturationError(f"{name} is not in circuit/twila_diff.spice")
        wanted = by_name[name]
        found.append((name, saturation.find(netlist, wanted), wanted[5]))
    return found


def deck(devices, startup):
    lines = []
    for label, current in CURRENTS.items():
        lines += [f"alterparam pin_current = {current:g}", "reset", "tran 0.5u 60u"]
        for index, (_, finger, model) in enumerate(devices):
            for parameter in ("vds", "vdsat"):
                lines.append(f"let p = {saturation.probe(BLOCK, finger, model, parameter)}")
                lines.append(f'echo "{parameter}_{label}_{index} = $&p"')
        lines.append(f"let p = {saturation.probe(BLOCK, startup[1], startup[2], 'id')}")
        lines.append(f'echo "leak_{label} = $&p"')
    control = "\n".join(lines)
    return f"""TWILA saturation of the difference block's current sources and cascodes
{model_header()}
.temp {environment('SIGNOFF_TEMP')}
.param vdd={environment('SIGNOFF_VDD')} vddl={os.environ.get('SIGNOFF_VDDL', '1.8')}
.include {environment('SIGNOFF_NETLIST')}
.include {ROOT / 'circuit' / 'twila.spice'}
.include {ROOT / 'benches' / 'harness.spice'}
.param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0 pin_current=0.5u

* powered up by a ramp, because a bare operating point can find the second state
vdd vdd 0 pwl(0 0 20u {{vdd}})
vddl vddl 0 pwl(0 0 20u {{vddl}})
ipin 0 pin {{pin_current}}

.control
set num_threads=1
{control}
.endc
.end
"""


def main():
    devices = located()
    startup = located(["xmsu"])[0]
    path = Path(environment("SIGNOFF_DIR")) / "saturation.sp"
    path.write_text(deck(devices, startup))
    run(path)

    expected = [f"{parameter}_{label}_{index}" for label in CURRENTS
                for index in range(len(devices)) for parameter in ("vds", "vdsat")]
    expected += [f"leak_{label}" for label in CURRENTS]
    values = saturation.read_probes(path.with_suffix(".log").read_text(), expected)
    worst = None
    for label in CURRENTS:
        for index, (name, finger, _) in enumerate(devices):
            margin = saturation.margin(values[f"vds_{label}_{index}"], values[f"vdsat_{label}_{index}"]) * 1e3
            print(f"{name}_{label}_mv = {margin:.4g}")
            worst = margin if worst is None else min(worst, margin)
    print(f"margin_mv = {worst:.4g}")
    leak = max(abs(values[f"leak_{label}"]) for label in CURRENTS) * 1e9
    print(f"startup_leak_na = {leak:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, saturation.SaturationError) as error:
        print(f"saturation: {error}", file=sys.stderr)
        sys.exit(1)
