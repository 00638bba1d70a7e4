#!/usr/bin/env python3
"""Drift contributions of TWILA after the tester's trim at 27 C.

Each device is moved by a small step at every operating point that the trim
and the drift readings use, and the trim is applied to the result as a
linear correction from one-code steps of the slope and gain codes. The
change of the drift at 0.5 and 50 uA, -40 and 125 C, scaled to the device's
own mismatch sigma, is its contribution, and the groups add as root sum of
squares. Run by signoff as a command bench.
"""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trimmed  # noqa: E402
from offset_table import BODY_STEP, SIGMA_BODY, SIGMA_VTH, VTH_STEP, device_path, devices  # noqa: E402
from trimmed import SimulationError, environment, simulate, trim  # noqa: E402

WORKERS = 4
AREA_STEP = 0.01
# kit mismatch of one pnp_05v5 unit
SIGMA_IS = 0.00216
SIGMA_BF = 0.0249

BLOCKS = {"xdiff": "twila_diff", "xptat": "twila_ptat", "xload": "twila_load", "xatest": "twila_atest"}

# pnp arrays, each moved as a whole; a unit's share is the whole over the unit count
ARRAYS = [
    ("xdiff", "twila_diff", "q1", [f"xq1_{index}" for index in range(1, 5)]),
    ("xdiff", "twila_diff", "q2", [f"xq2_{index:02d}" for index in range(1, 97)]),
    ("xptat", "twila_ptat", "q1", ["xq1"]),
    ("xptat", "twila_ptat", "q2", [f"xq2{letter}" for letter in "abcdefgh"]),
    ("xptat", "twila_ptat", "q3", [f"xq3{letter}" for letter in "abcdefgh"]),
]

# groups, first match wins; voltage-referred ones drift as 1/T after trim
GROUPS = [
    ("twila_diff", r"q[12]$", "log diodes", True),
    ("twila_diff", r"xmf[25]$", "followers", True),
    ("twila_diff", r"xmf[0134]$", "follower sources", False),
    ("twila_diff", r"xm[13]$", "converters", True),
    ("twila_diff", r"xm[24]$", "companions", False),
    ("twila_diff", r"xmc[012]$|xmsu$|xm(c?s|rs)[ab]1$|xrs[ab]1$", "replica share", False),
    ("twila_diff", r"xms[rp]\d$", "subtracting mirror", True),
    ("twila_diff", r"xmcs[rp]\d$", "subtracting mirror cascodes", False),
    ("twila_diff", r"xrs[rp]\d$", "subtracting mirror degeneration", True),
    ("twila_diff", r"xrd$", "R_1 against R_D", False),
    ("twila_diff", r"xmg\d$", "I_BG weighting", False),
    ("twila_diff", r"xmo\d$|xmt\d$|xmc[4-7]$|xs[od]\d$", "output mirror", False),
    ("twila_diff", r".", "bias and reference mirror", False),
    ("twila_ptat", r"q[12]$", "PTAT pnp cell", False),
    ("twila_ptat", r"xmn[12]c?$|xrptat$", "PTAT core pair", False),
    ("twila_ptat", r"xmp[12]c?$", "PTAT mirror", False),
    ("twila_ptat", r"xr1[a-j]$", "R_1 against R_D", False),
    ("twila_ptat", r"xmp3c?$|xmpbc?$|xmn3c?$|xre3$|q3$", "I_BG weighting", False),
    ("twila_ptat", r".", "PTAT start-up and cascode bias", False),
    ("twila_load", r"xm9", "load halves", False),
    ("twila_load", r"xr[34]|xmf\d|xmk[ab]|xcp", "tap chains", False),
    ("twila_load", r"xmr", "load replicas", False),
    ("twila_load", r"xrx|xmp\d", "floating strings", False),
    ("twila_load", r".", "load sink and cascode bias", False),
    ("twila_atest", r".", "ATEST replica string", False),
]

READINGS = [("0u5", "m40"), ("50u", "m40"), ("0u5", "125"), ("50u", "125")]
PIN = {"0u5": 0.5e-6, "50u": 50e-6}
TEMP = {"m40": -40.0, "27": 27.0, "125": 125.0}

RAMP_STOP = 80e-6
VDDL = os.environ.get("SIGNOFF_VDDL", "1.8")


def all_devices():
    """Every MOS, resistor and pnp array that carries dc current, with its path, step and sigma."""
    found = []
    for block, cell in BLOCKS.items():
        for name, kind, width, length in devices(cell):
            # test and tree switches carry no dc current in any state read here
            if cell == "twila_atest" and re.match(r"xmsel|xmptat[np]$|xmdiff", name):
                continue
            path = device_path(block, name, kind)
            if kind == "res_high_po":
                found.append((block, cell, name, [path], "relative", BODY_STEP,
                              SIGMA_BODY / math.sqrt(width * length)))
            else:
                found.append((block, cell, name, [path], "absolute", VTH_STEP,
                              SIGMA_VTH[kind] / math.sqrt(width * length)))
    for block, cell, name, units in ARRAYS:
        paths = [f"@q.xdut.{block}.{unit}.qsky130_fd_pr__pnp_05v5_w3p40l3p40[area]" for unit in units]
        found.append((block, cell, name, paths, "relative", AREA_STEP, SIGMA_IS / math.sqrt(len(units))))
    return found


def states(codes):
    """Operating points: the tester's four readings at 27 C and the outputs at three temperatures."""
    slope_code, gain_code = codes
    found = [{"name": "ptat", "temp": trimmed.TESTER_TEMP, "vdd": trimmed.TESTER_VDD,
              "codes": (trim.DEFAULT_CODE, trim.DEFAULT_CODE), "select": (1, 0),
              "pin": 5e-6, "atest": None, "probe": "v(atest)", "steps": []}]
    for index, (pin, volts) in enumerate(trimmed.TESTER_READINGS):
        found.append({"name": f"idiff{index}", "temp": trimmed.TESTER_TEMP, "vdd": trimmed.TESTER_VDD,
                      "codes": (slope_code, trim.DEFAULT_CODE), "select": (0, 1),
                      "pin": pin, "atest": volts, "probe": "i(vvat)", "steps": ["slope"]})
    vdd = float(environment("SIGNOFF_VDD"))
    for temp in ("27", "m40", "125"):
        for current in ("0u5", "50u"):
            found.append({"name": f"out_{current}_t{temp}", "temp": TEMP[temp], "vdd": vdd,
                          "codes": codes, "select": (0, 0), "pin": PIN[current], "atest": None,
                          "probe": "v(out)", "steps": ["slope", "gain"]})
    return found


def preamble(state, title):
    slope_code, gain_code = state["codes"]
    sel_ptat, sel_idiff = state["select"]
    lines = [title, trimmed.model_header(),
             f".temp {state['temp']:g}",
             f".param vdd={state['vdd']:g} vddl={VDDL}",
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'circuit' / 'twila.spice'}",
             f".include {ROOT / 'benches' / 'harness.spice'}",
             f".param gain={gain_code} slope={slope_code} sel_ptat={sel_ptat} sel_idiff={sel_idiff} pdown=0",
             f"ipin 0 pin {state['pin']:g}"]
    if state["atest"] is not None:
        lines.append(f"vvat atest 0 {state['atest']:g}")
    return lines


def ramp_deck(state):
    lines = preamble(state, f"TWILA drift table, power-up of {state['name']}")
    lines += ["vdd vdd 0 pwl(0 0 20u {vdd})", "vddl vddl 0 pwl(0 0 20u {vddl})",
              ".control", "set num_threads=1",
              f"tran 0.5u {RAMP_STOP:g} {RAMP_STOP - 1e-6:g}",
              "set filetype=ascii", f"write {state['name']}_ramp.raw",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_ramp(path):
    """Node voltages at the end of the ramp, from an ascii raw file."""
    text = path.read_text()
    head, _, data = text.partition("\nValues:\n")
    match = re.search(r"^No\. Variables: (\d+)$", head, re.MULTILINE)
    if not match or "\nVariables:\n" not in head:
        raise SimulationError(f"{path.name}: no variable list")
    count = int(match.group(1))
    names = [line.split()[1:3] for line in head.partition("\nVariables:\n")[2].strip().splitlines()]
    numbers = data.split()
    # each point is an index followed by its values
    points = len(numbers) // (count + 1)
    if len(names) != count or points < 1 or len(numbers) != points * (count + 1):
        raise SimulationError(f"{path.name}: {len(numbers)} numbers for {count} vectors")
    last = numbers[(points - 1) * (count + 1) + 1:points * (count + 1)]
    nodes = {}
    for (name, kind), value in zip(names, last):
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if kind == "voltage" and match:
            nodes[match.group(1)] = float(value)
    if "xdut.vptp" not in nodes:
        raise SimulationError(f"{path.name}: no node voltages")
    return nodes


def code_sources(code, prefix):
    return [(f"v{prefix}{bit}", (code >> bit) & 1) for bit in range(4)]


def op_deck(state, nodes, entries):
    lines = preamble(state, f"TWILA drift table at {state['name']}")
    lines += ["vdd vdd 0 {vdd}", "vddl vddl 0 {vddl}"]
    lines += [f".nodeset v({name})={value:.9g}" for name, value in nodes.items()]
    probe = state["probe"]
    lines += [".control", "set num_threads=1", "op",
              f"let base = {probe}", 'echo "base = $&base"', 'set base = "$&base"',
              "let rail = v(xdut.vptp)", 'echo "vptp = $&rail"']
    for index, (_, _, _, paths, mode, step, _) in enumerate(entries):
        for number, path in enumerate(paths):
            lines += [f"let before{number} = {path}", f'set before{number} = "$&before{number}"']
            after = f"before{number} * (1 + {step})" if mode == "relative" else f"before{number} + {step}"
            lines += [f"let after = {after}", f"alter {path} = $&after"]
        lines += ["op", f"let change = {probe} - $base", f'echo "change {index} = $&change"']
        lines += [f"alter {path} = $before{number}" for number, path in enumerate(paths)]
    slope_code, gain_code = state["codes"]
    for step in state["steps"]:
        code = slope_code if step == "slope" else gain_code
        prefix = "slope" if step == "slope" else "gain"
        new = code + 1 if code < trim.CODE_MAX else code - 1
        lines += [f"alter {source} = {float(VDDL) * bit:g}" for source, bit in code_sources(new, prefix)]
        lines += ["op", f"let change = ({probe} - $base) / ({new} - {code})", f'echo "step {step} = $&change"']
        lines += [f"alter {source} = {float(VDDL) * bit:g}" for source, bit in code_sources(code, prefix)]
    lines += ["op", f"let again = {probe}", 'echo "again = $&again"', ".endc", ".end", ""]
    return "\n".join(lines)


def run_state(work, state, entries):
    simulate(work, f"{state['name']}_ramp", ramp_deck(state))
    nodes = read_ramp(work / f"{state['name']}_ramp.raw")
    log = simulate(work, f"{state['name']}_op", op_deck(state, nodes, entries))

    figures = dict(re.findall(r"^(base|again|vptp) = (\S+)$", log, re.MULTILINE))
    changes = {int(index): float(value) for index, value in re.findall(r"^change (\d+) = (\S+)$", log, re.MULTILINE)}
    steps = {name: float(value) for name, value in re.findall(r"^step (\w+) = (\S+)$", log, re.MULTILINE)}
    if len(changes) != len(entries) or set(steps) != set(state["steps"]) or len(figures) != 3:
        raise SimulationError(f"{state['name']}: {len(changes)} of {len(entries)} devices measured; "
                              f"see {state['name']}_op.log")
    base, again, vptp = (float(figures[name]) for name in ("base", "again", "vptp"))
    # the solved point must be the ramped state, and must come back after the sweep
    scale = 1e-5 if state["probe"].startswith("i(") else 1.0
    if abs(vptp - nodes["xdut.vptp"]) > 5e-3 or abs(again - base) > 1e-4 * scale:
        raise SimulationError(f"{state['name']}: vptp {vptp:.4f} V against {nodes['xdut.vptp']:.4f} V ramped, "
                              f"reading {base:.6g} then {again:.6g}")
    return {"base": base, "changes": changes, "steps": steps}


def slope_exact(v_ptat):
    scale = trimmed.V_PTAT_TARGET / v_ptat * (trim.PTAT_BASE + trim.PTAT_STEP * trim.DEFAULT_CODE)
    return (scale - trim.PTAT_BASE) / trim.PTAT_STEP


def gain_exact(currents):
    readings = [(pin, volts, current) for (pin, volts), current in zip(trimmed.TESTER_READINGS, currents)]
    slope = trim.read_slope(readings, trimmed.R_ON) * trimmed.CURVATURE
    return (trim.GAIN_BASE + trim.DEFAULT_CODE) * 0.5 / slope - trim.GAIN_BASE


def trimmed_changes(results, changes):
    """Output changes after the continuous trim, from raw changes at every state."""
    slope_move = slope_exact(results["ptat"]["base"] + changes["ptat"]) - slope_exact(results["ptat"]["base"])
    names = [f"idiff{index}" for index in range(3)]
    base = [results[name]["base"] for name in names]
    moved = [results[name]["base"] + changes[name] + slope_move * results[name]["steps"]["slope"] for name in names]
    gain_move = gain_exact(moved) - gain_exact(base)
    outputs = {}
    for name, result in results.items():
        if name.startswith("out_"):
            outputs[name] = (changes[name] + slope_move * result["steps"]["slope"]
                             + gain_move * result["steps"]["gain"])
    return outputs


def drift_of(outputs, current, temp):
    return outputs[f"out_{current}_t{temp}"] - outputs[f"out_{current}_t27"]


def group_of(cell, name):
    return next((label, referred) for owner, pattern, label, referred in GROUPS
                if owner == cell and re.match(pattern, name))


def main():
    work = Path(environment("SIGNOFF_DIR"))
    entries = all_devices()
    _, codes = trimmed.tester_trim()
    plan = states(codes)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip([state["name"] for state in plan],
                           pool.map(lambda state: run_state(work, state, entries), plan)))

    nominal = {name: result["base"] for name, result in results.items()}
    groups = {}
    rows = []
    for index, (block, cell, name, _, _, step, sigma) in enumerate(entries):
        raw = {state: results[state]["changes"][index] / step * sigma for state in results}
        outputs = trimmed_changes(results, raw)
        drift = [drift_of(outputs, current, temp) for current, temp in READINGS]
        group, referred = group_of(cell, name)
        rows.append((cell, name, group, drift))
        total = groups.setdefault(group, [[0.0] * len(READINGS), referred])
        total[0] = [square + value ** 2 for square, value in zip(total[0], drift)]

    # rounding of the discrete codes, uniform over one code
    rounding = {}
    for step in ("slope", "gain"):
        outputs = {name: result["steps"][step] for name, result in results.items() if name.startswith("out_")}
        # a slope code off by one also moves the gain code the tester then writes
        if step == "slope":
            names = [f"idiff{index}" for index in range(3)]
            base = [results[name]["base"] for name in names]
            moved = [results[name]["base"] + results[name]["steps"]["slope"] for name in names]
            gain_move = gain_exact(moved) - gain_exact(base)
            outputs = {name: results[name]["steps"]["slope"] + gain_move * results[name]["steps"]["gain"]
                       for name in outputs}
        rounding[step] = [abs(drift_of(outputs, current, temp)) / math.sqrt(12) for current, temp in READINGS]

    systematic = [(nominal[f"out_{current}_t{temp}"] - nominal[f"out_{current}_t27"]) for current, temp in READINGS]
    mismatch = [math.sqrt(sum(square[column] for square, _ in groups.values())) for column in range(len(READINGS))]
    referred = [math.sqrt(sum(square[column] for square, voltage in groups.values() if voltage))
                for column in range(len(READINGS))]
    tilting = [math.sqrt(sum(square[column] for square, voltage in groups.values() if not voltage))
               for column in range(len(READINGS))]
    with_rounding = [math.sqrt(value ** 2 + rounding["slope"][column] ** 2 + rounding["gain"][column] ** 2)
                     for column, value in enumerate(mismatch)]

    heading = ["0.5 uA, -40 C", "50 uA, -40 C", "0.5 uA, 125 C", "50 uA, 125 C"]
    table = ["| Group | " + " | ".join(heading) + " |", "|---|" + "---|" * len(heading)]
    for group, (square, _) in sorted(groups.items(), key=lambda item: -max(item[1][0])):
        table.append(f"| {group} | " + " | ".join(f"{1e3 * math.sqrt(value):.2f}" for value in square) + " |")

    def line(label, values):
        return f"| {label} | " + " | ".join(f"{1e3 * value:.2f}" for value in values) + " |"

    table.append(line("voltage-referred groups", referred))
    table.append(line("groups that tilt the null", tilting))
    table.append(line("mismatch, root sum of squares", mismatch))
    table.append(line("slope code rounding", rounding["slope"]))
    table.append(line("gain code rounding", rounding["gain"]))
    table.append(line("sigma with rounding", with_rounding))
    table.append(line("systematic (nominal drift)", systematic))
    table.append(line("abs(systematic) + 3 sigma", [abs(mean) + 3 * sigma
                                                     for mean, sigma in zip(systematic, with_rounding)]))
    # systematic part split into a level (0.5 uA) and the slope's change over the two decades
    span = nominal["out_50u_t27"] - nominal["out_0u5_t27"]
    table += ["", "| Systematic | -40 C | 125 C |", "|---|---|---|"]
    parts = {}
    for temp in ("m40", "125"):
        level = nominal[f"out_0u5_t{temp}"] - nominal["out_0u5_t27"]
        tilt = nominal[f"out_50u_t{temp}"] - nominal["out_50u_t27"] - level
        parts[temp] = (level, tilt, 100 * tilt / span)
    table.append("| level at 0.5 uA (mV) | " + " | ".join(f"{1e3 * parts[temp][0]:.2f}" for temp in parts) + " |")
    table.append("| change from 0.5 to 50 uA (mV) | " + " | ".join(f"{1e3 * parts[temp][1]:.2f}" for temp in parts) + " |")
    table.append("| slope change (%) | " + " | ".join(f"{parts[temp][2]:+.2f}" for temp in parts) + " |")
    (work / "drift_table.md").write_text("\n".join(table) + "\n")
    devices_text = [f"{cell} {name} {group} " + " ".join(f"{1e3 * value:.3f}" for value in drift)
                    for cell, name, group, drift in rows]
    (work / "drift_devices.txt").write_text("\n".join(devices_text) + "\n")

    print("\n".join(table))
    print(f"slope_code = {codes[0]}")
    print(f"gain_code = {codes[1]}")
    for (current, temp), mean, sigma, voltage, tilt in zip(READINGS, systematic, with_rounding, referred, tilting):
        label = f"{current}_t{temp}"
        print(f"drift_nominal_{label}_mv = {1e3 * mean:.4g}")
        print(f"drift_sigma_{label}_mv = {1e3 * sigma:.4g}")
        print(f"drift_voltage_referred_{label}_mv = {1e3 * voltage:.4g}")
        print(f"drift_tilt_{label}_mv = {1e3 * tilt:.4g}")
        print(f"drift_worst_{label}_mv = {1e3 * (abs(mean) + 3 * sigma):.4g}")
    for temp, (level, tilt, percent) in parts.items():
        print(f"systematic_level_t{temp}_mv = {1e3 * level:.4g}")
        print(f"systematic_slope_t{temp}_pct = {percent:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, KeyError, OSError) as error:
        print(f"drift_table: {error}", file=sys.stderr)
        sys.exit(1)
