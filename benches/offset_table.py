#!/usr/bin/env python3
"""Offset contributions of TWILA at equal pin and reference currents.

Each MOS threshold and each resistor body is moved by a small step, one device
at a time, and the output's change gives that device's sensitivity. Its
contribution is the sensitivity times the kit's own mismatch sigma for its
size, and the groups add as root sum of squares. Run by signoff as a command
bench, so the models, corner and cells are the ones the offset row uses.
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from trimmed import SimulationError, environment, simulate  # noqa: E402

# kit mismatch: threshold sigma over the root of w l (um), body sigma over the root of w l
SIGMA_VTH = {"nfet": 8.2e-3, "pfet": 12e-3}
SIGMA_BODY = 0.0206
VTH_STEP = 1e-3
BODY_STEP = 0.01

# blocks that carry dc current into the output at the offset point
BLOCKS = {"xdiff": "twila_diff", "xptat": "twila_ptat", "xload": "twila_load"}

# groups, first match wins; the voltage-referred ones reach the output as S V_os/(V_T ln 10)
GROUPS = [
    ("twila_diff", r"xmf[25]$", "followers", True),
    ("twila_diff", r"xmf[0134]$", "follower sources", False),
    ("twila_diff", r"xm[13]$", "converters", True),
    ("twila_diff", r"xm[24]$", "companions", False),
    ("twila_diff", r"xmc[012]$|xmsu$", "companion replica", False),
    ("twila_diff", r"xms[rpab]\d$", "subtracting mirror", True),
    ("twila_diff", r"xmcs[rpab]\d$", "subtracting mirror cascodes", False),
    ("twila_diff", r"xrs[rpab]\d$", "subtracting mirror degeneration", True),
    ("twila_diff", r"xrd$|xmg\d$", "r_d and i_bg units", False),
    ("twila_diff", r"xmo\d$|xmt\d$|xmc[4-7]$|xs[od]\d$", "output mirror", False),
    ("twila_diff", r".", "bias and reference mirror", False),
    ("twila_ptat", r"xmn[12]c?$|xrptat$", "ptat core pair", False),
    ("twila_ptat", r"xmp[12]c?$", "ptat mirror", False),
    ("twila_ptat", r".", "ptat v_be/r_1 branch and start-up", False),
    ("twila_load", r"xm9", "load halves", False),
    ("twila_load", r"xr[34]|xmf\d|xmk[ab]", "tap chains", False),
    ("twila_load", r"xmr", "load replicas", False),
    ("twila_load", r"xrx|xmp\d", "floating strings", False),
    ("twila_load", r".", "load sink and cascode bias", False),
]


def devices(cell):
    """MOS and res_high_po instances of a cell, with their kind and area."""
    text = (ROOT / "circuit" / f"{cell}.spice").read_text()
    parameters = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            parameters.update((key, float(value)) for key, value in re.findall(r"(\w+)=([-0-9.eE+]+)", line))
    found = []
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), "")
        kind = re.search(r"__(nfet|pfet|res_high_po)", model)
        if not kind:
            continue
        # mux switches carry no dc current, so they move nothing
        if cell == "twila_load" and re.match(r"xs[ab]\d", words[0]):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        size = [eval(values[key].strip("{}"), {}, dict(parameters)) for key in ("w", "l")]
        found.append((words[0], kind.group(1), float(size[0]), float(size[1])))
    return found


def device_path(block, name, kind):
    if kind == "res_high_po":
        return f"@r.xdut.{block}.{name}.rbody[resistance]"
    return f"@m.xdut.{block}.{name}.msky130_fd_pr__{kind}_g5v0d10v5[delvto]"


def deck(entries, power_up):
    lines = ["TWILA offset contributions at equal pin and reference currents",
             Path(environment("SIGNOFF_HEADER")).read_text(),
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'circuit' / 'twila.spice'}",
             f".include {ROOT / 'benches' / 'harness.spice'}",
             ".param gain=8 slope=8 sel_ptat=0 sel_idiff=0 pdown=0",
             "rpin rail pin 10meg",
             "vrail rail 0 50.62"]
    if power_up:
        lines += ["vdd vdd 0 pwl(0 0 20u {vdd})", "vddl vddl 0 pwl(0 0 20u {vddl})",
                  ".control", "set num_threads=1", "tran 0.5u 60u",
                  "let settled = v(out)[length(v(out)) - 1]", 'echo "settled_v = $&settled"',
                  ".endc", ".end", ""]
        return "\n".join(lines)

    lines += ["vdd vdd 0 {vdd}", "vddl vddl 0 {vddl}",
              ".control", "set num_threads=1", "op",
              "let base = v(out)", 'echo "base_v = $&base"', 'set base = "$&base"']
    for index, (block, name, kind, _, _) in enumerate(entries):
        path = device_path(block, name, kind)
        step = f"{BODY_STEP} * before" if kind == "res_high_po" else f"{VTH_STEP}"
        lines += [f"let before = {path}",
                  'set before = "$&before"',
                  f"let after = before + {step}",
                  f"alter {path} = $&after",
                  "op",
                  "let change = v(out) - $base",
                  f'echo "change {index} = $&change"',
                  f"alter {path} = $before"]
    lines += ["op", "let again = v(out)", 'echo "again_v = $&again"', ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    entries = []
    for block, cell in BLOCKS.items():
        entries += [(block, name, kind, width, length) for name, kind, width, length in devices(cell)]

    work = Path(environment("SIGNOFF_DIR"))
    log = simulate(work, "offset_power_up", deck(entries, True))
    log += simulate(work, "offset_table", deck(entries, False))

    figures = dict(re.findall(r"^(\w+_v) = (\S+)$", log, re.MULTILINE))
    changes = {int(index): float(value) for index, value in re.findall(r"^change (\d+) = (\S+)$", log, re.MULTILINE)}
    if len(changes) != len(entries) or not {"settled_v", "base_v", "again_v"} <= figures.keys():
        raise SimulationError(f"{len(changes)} of {len(entries)} devices measured; see offset_table.log")
    settled, base, again = (float(figures[name]) for name in ("settled_v", "base_v", "again_v"))
    # the operating point must be the powered-up state, and must come back after the sweep
    if abs(settled - base) > 2e-3 or abs(again - base) > 1e-4:
        raise SimulationError(f"operating point {base:.4f} V against {settled:.4f} V settled, {again:.4f} V after")

    groups = {}
    rows = []
    for index, (block, name, kind, width, length) in enumerate(entries):
        cell = BLOCKS[block]
        group, referred = next((label, voltage) for owner, pattern, label, voltage in GROUPS
                               if owner == cell and re.match(pattern, name))
        if kind == "res_high_po":
            sigma = SIGMA_BODY / math.sqrt(width * length)
            contribution = changes[index] / BODY_STEP * sigma
        else:
            sigma = SIGMA_VTH[kind] / math.sqrt(width * length)
            contribution = changes[index] / VTH_STEP * sigma
        rows.append((cell, name, group, contribution))
        total = groups.setdefault(group, [0.0, referred])
        total[0] += contribution ** 2

    table = ["| group | output sigma (mV) |", "|---|---|"]
    for group, (square, _) in sorted(groups.items(), key=lambda item: -item[1][0]):
        table.append(f"| {group} | {1e3 * math.sqrt(square):.2f} |")
    (work / "offset_table.md").write_text("\n".join(table) + "\n")
    devices_text = [f"{cell} {name} {group} {1e3 * value:.3f}" for cell, name, group, value in rows]
    (work / "offset_devices.txt").write_text("\n".join(devices_text) + "\n")

    total = math.sqrt(sum(square for square, _ in groups.values()))
    voltage = math.sqrt(sum(square for square, referred in groups.values() if referred))
    print("\n".join(table))
    print(f"vout_at_offset_point_v = {base:.6g}")
    print(f"offset_computed_mv = {1e3 * total:.4g}")
    print(f"offset_voltage_referred_mv = {1e3 * voltage:.4g}")
    for group, (square, _) in groups.items():
        print(f"{re.sub(r'[^a-z0-9]+', '_', group)}_mv = {1e3 * math.sqrt(square):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"offset_table: {error}", file=sys.stderr)
        sys.exit(1)
