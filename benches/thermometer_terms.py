#!/usr/bin/env python3
"""Mismatch terms of the die thermometer after the one-point trim at 27 C.

Each device of twila_ptat and twila_atest that carries dc current is moved by a
small step at the 27 C point and at -40 and 125 C, with ATEST in V_PTAT mode at
the trimmed slope code. The change of the temperature read at -40 and 125 C,
scaled to the device's own mismatch sigma, is its term, and the groups add as
root sum of squares. The junction leakage of ATEST's switches at 125 C is
printed beside them. Run by signoff as a command bench.
"""
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import drift_table  # noqa: E402
import trimmed  # noqa: E402
from trimmed import SimulationError, environment, simulate, trim  # noqa: E402

WORKERS = 2
KELVIN = 273.15

# groups, first match wins
GROUPS = [
    ("twila_ptat", r"q[12]$", "PTAT pnp cell"),
    ("twila_ptat", r"xmn[12]c?$|xrptat$", "PTAT core pair"),
    ("twila_ptat", r"xmp[12]c?$", "PTAT mirror"),
    ("twila_ptat", r".", "PTAT start-up, I_BG and cascode bias"),
    ("twila_atest", r"xmptat", "ATEST copy mirror"),
    ("twila_atest", r"xrx", "ATEST string"),
    ("twila_atest", r".", "ATEST switches and power-down gating"),
]

READINGS = {"m40": -40.0, "125": 125.0}

# switches on the tap's path to atest, whose junctions leak into the string
LEAKING = r"xmsel|xmptat[np]$"


def entries():
    """Devices of twila_ptat and twila_atest as drift_table moves them."""
    return [entry for entry in drift_table.all_devices() if entry[0] in ("xptat", "xatest")]


def state(name, temp, slope_code):
    return {"name": name, "temp": temp, "vdd": trimmed.TESTER_VDD,
            "codes": (slope_code, trim.DEFAULT_CODE), "select": (1, 0),
            "pin": 5e-6, "atest": None, "probe": "v(atest)", "steps": []}


def leakage(work, hot, nodes):
    """Sum of drain and source junction currents of the tap's switches at the hot state, in amperes."""
    paths = []
    for name, kind, _, _ in drift_table.devices("twila_atest"):
        if re.match(LEAKING, name):
            device = drift_table.device_path("xatest", name, kind).replace("[delvto]", "")
            paths += [f"{device}[ibd]", f"{device}[ibs]"]
    lines = drift_table.preamble(hot, "TWILA thermometer terms, junction leakage")
    lines += ["vdd vdd 0 {vdd}", "vddl vddl 0 {vddl}"]
    lines += [f".nodeset v({name})={value:.9g}" for name, value in nodes.items()]
    lines += [".control", "set num_threads=1", "op", "let total = 0"]
    lines += [f"let total = total + abs({path})" for path in paths]
    lines += ['echo "leakage = $&total"', ".endc", ".end", ""]
    log = simulate(work, "leakage", "\n".join(lines))
    found = re.findall(r"^leakage = (\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise SimulationError("leakage.log: no leakage printed")
    return float(found[0]), len(paths) // 2


def main():
    work = Path(environment("SIGNOFF_DIR"))
    moved = entries()
    v_ptat = trimmed.read_v_ptat(trim.DEFAULT_CODE)
    slope_code = trim.slope_code(v_ptat, trim.DEFAULT_CODE, trimmed.V_PTAT_TARGET)

    plan = [state("t27", trimmed.TESTER_TEMP, slope_code)]
    plan += [state(f"t{label}", temp, slope_code) for label, temp in READINGS.items()]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip([item["name"] for item in plan],
                           pool.map(lambda item: drift_table.run_state(work, item, moved), plan)))

    reference = results["t27"]
    t_cal = trimmed.TESTER_TEMP + KELVIN
    groups = {}
    rows = []
    for index, (block, cell, name, _, _, step, sigma) in enumerate(moved):
        group = next(label for owner, pattern, label in GROUPS if owner == cell and re.match(pattern, name))
        terms = {}
        for label in READINGS:
            base, change = results[f"t{label}"]["base"], results[f"t{label}"]["changes"][index]
            point, shift = reference["base"], reference["changes"][index]
            # temperature read with the device moved, less the temperature read without
            moved_c = t_cal * ((base + change) / (point + shift) - base / point)
            terms[label] = moved_c / step * sigma
        rows.append((cell, name, group, terms))
        totals = groups.setdefault(group, {label: 0.0 for label in READINGS})
        for label, value in terms.items():
            totals[label] += value ** 2

    table = ["| group | sigma at -40 C (C) | sigma at 125 C (C) |", "|---|---|---|"]
    for group, totals in sorted(groups.items(), key=lambda item: -item[1]["125"]):
        table.append(f"| {group} | {math.sqrt(totals['m40']):.3f} | {math.sqrt(totals['125']):.3f} |")
    (work / "thermometer_terms.md").write_text("\n".join(table) + "\n")
    (work / "thermometer_devices.txt").write_text("\n".join(
        f"{cell} {name} {group} {terms['m40']:.4f} {terms['125']:.4f}" for cell, name, group, terms in rows) + "\n")

    ramped = drift_table.read_ramp(work / "t125_ramp.raw")
    current, count = leakage(work, plan[-1], ramped)
    hot = results["t125"]["base"]
    print("\n".join(table))
    print(f"slope_code = {slope_code}")
    for label in READINGS:
        print(f"sigma_t{label}_c = {math.sqrt(sum(totals[label] for totals in groups.values())):.4g}")
        for group, totals in groups.items():
            print(f"{re.sub(r'[^a-z0-9]+', '_', group.lower())}_t{label}_c = {math.sqrt(totals[label]):.4g}")
    print(f"leakage_t125_pa = {current * 1e12:.4g}")
    print(f"note: junction currents of {count} switches of twila_atest at 125 C")
    print(f"v_ptat_t125_v = {hot:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, trim.TrimError, KeyError, OSError) as error:
        print(f"thermometer_terms: {error}", file=sys.stderr)
        sys.exit(1)
