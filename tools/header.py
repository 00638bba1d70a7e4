#!/usr/bin/env python3
"""Print the model header of one corner for block benches run outside signoff."""
import os
import sys

CORNERS = {
    "tt": ("tt", "nom", "nom", 3.3, 27, 1.8),
    "ss": ("ss", "high", "high", 3.0, -40, 1.6),
    "ff": ("ff", "low", "low", 3.6, 125, 1.95),
}

MODELS = ["models_global", "models_fet", "models_bjt", "models_diodes",
          "models_resistors", "models_capacitors"]


def header(corner, temp=None, vdd=None):
    process, res, cap, corner_vdd, corner_temp, vddl = CORNERS[corner]
    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    lines = [f"* {corner}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines.append(f".include {base}/continuous/parameters_fet_{process}.spice")
    lines.append(f".include {base}/continuous/parameters_res_{res}.spice")
    lines.append(f".include {base}/continuous/parameters_cap_{cap}.spice")
    lines += [f".include {base}/continuous/{name}.spice" for name in MODELS]
    lines.append(f".temp {corner_temp if temp is None else temp}")
    lines.append(f".param vdd={corner_vdd if vdd is None else vdd} vddl={vddl}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in CORNERS:
        sys.exit("usage: header.py tt|ss|ff [temp] [vdd]")
    temp = float(sys.argv[2]) if len(sys.argv) > 2 else None
    vdd = float(sys.argv[3]) if len(sys.argv) > 3 else None
    sys.stdout.write(header(sys.argv[1], temp, vdd))
